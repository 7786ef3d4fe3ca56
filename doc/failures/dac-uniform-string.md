# Uniform trim string steps too coarse

## Failure

A string of 32 equally spaced taps cannot hold the DAC step at 2 ps of LSB or less. The footer sweep in doc/tables/footer_delay.csv (schematic, all five corners) shows that the LSB rises steeply with falling VBN/VDD at the fast corners. At ff_cold it goes from 16 to 24 ps between VBN/VDD 0.57 and 0.54. The slow corners need VBN/VDD from 0.66 to 0.83 for the same band. An equal spacing that covers the whole range is about 0.01 of VDD per code, which moves the LSB at ff_cold by more than 2.5 ps per code.

## Cause

The footer adds delay roughly in proportion to 1/(VBN - Vth), so the band is narrow in volts where the stage is fast and the footer must be nearly off.

## Fix

The string is built from 320 equal unit resistors, and the taps are placed on it unevenly by tools/tables.py (doc/tables/dac_taps.csv). A tap is placed as far down as every corner inside the band still allows, with a step of at most 1.5 ps predicted. Steps are one unit (1/320 of VDD) where the fast corners are in the band and up to 25 units near the top. Equal units keep the tap ratios independent of the resistor corner and of temperature.
