# Decision offset over the arbiter budget

## Failure

The budget for the arbiter offset from mismatch is 1.5 ps rms (Sawvern architecture, Budgets). The decision-offset testbench (benches/blocks/decision_offset.sp through `python3 tools/decision_offset.py tt ss_cold`, schematic, trim DAC, core and detect with kit mismatch) measures, for each of the seven positions, the lead at the ring nodes at which the stored B_k flips. Over seeds 1 to 5 (35 samples a corner) the standard deviation is 2.34 ps at tt (code 12) and 3.10 ps at ss_cold (code 6), with means of +0.55 and +0.45 ps. The per-position figures are on the detection page.

## Cause

The arbiters now sit on the ring nodes, whose rising edges take 110 ps from 10 to 90 % at tt and 135 ps at ss_cold in the arbiter lead sweep, against 43 and 65 ps from the old tap buffers. The threshold-voltage mismatch of the arbiter's input devices turns into a time offset in proportion to the edge time, so the same arbiter gives a larger offset at the node. The tap buffers' own mismatch no longer enters a decision, which was the purpose of the move.

## Status

Not fixed, and no device has been resized. In LSB the standard deviation is about 0.10 at tt and 0.14 at ss_cold (LSB 21 to 25 ps in these runs). The architecture's DNL budget gives arbiter offset and stage mismatch together 0.3 LSB at 3σ, and the ring stage mismatch alone already takes 0.27 to 0.40 LSB (failure note on ring stage mismatch). The DNL row has not been judged with these figures. The error model should take the per-position offsets from the detection page.
