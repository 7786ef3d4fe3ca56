# Trim switches too resistive at ss_hot

## Failure

The first tap-select switches were W 0.5 um, L 0.5 um. The .noise run of benches/blocks/dac_noise.sp (schematic, ss models at 1.71 V and 85 C, code 16) gave a flat output noise density of 130 nV/rtHz, which is the thermal noise of about 850 kohm. The string itself is about 45 kohm at that tap.

## Cause

At code 16 VBN is about 1.0 V at 1.71 V, so both halves of each transmission gate have only about 0.7 V of gate drive. Five such gates in series dominate the source resistance. The integrated noise is still kT/C, but the settling time constant with 2.5 pF was about 2 us, which eats into the calibration window after each code change.

## Fix

The switches are W 1.5 um, L 0.15 um. The same run then gives 43 nV/rtHz (about 90 kohm) and a time constant near 0.25 us. The DC value of VBN is unchanged because the switches carry no DC current.
