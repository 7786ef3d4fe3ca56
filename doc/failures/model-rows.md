# DNL and INL rows of the error model

## Failure

The error model on the extracted core misses both linearity rows of the specification. RESULT_ROWS

## Cause

The INL comes from the arbiters' state-dependent load on the ring nodes (finding D1 of the design review). While a conversion catches up, the slow edge leads at every comparison, and in the contest window of 40 to 300 ps the losing fast input slows its stage by up to 2 ps a comparison. The calibration counts the free-running rings, which pass through every lead of the lap, so it measures the average period, and a conversion whose residue runs through the window reads late by the excess over the average. The error grows with the residue and with the laps, which the test intervals only sample (finding D2), and the INL over the whole range reaches about two LSB at the slow corners.

The DNL comes from three sources: the mismatch of the ring stages, whose rise and fall delays of 130 to 200 ps on the drawn nodes spread the gain of a comparison by several picoseconds; the seam codes, which the state-dependent drift moves further than the seam rule allows for; and the decision offsets, which these figures leave out (see below).

## Attempts

Each attempt changes what the ring node sets and was judged by the model before anything was drawn. The predictions come from `python3 tools/model_attempts.py` on the block runs of the sign-off run named in the table, with the arbiters' state-dependent load scaled to zero (an isolated arbiter input, the two-inverter buffer of finding D1) and the stage mismatch halved (ring devices of four times the area). Rows that the model does not predict are named in the last column.

RESULT_ATTEMPTS

1. Isolated arbiter inputs. The model predicts the INL within ±0.7 LSB at every corner and the conversion errors within ±1 LSB, so the INL row and both conversion rows would hold. The DNL stays near ±1 LSB. The two-inverter buffer in front of each of the fourteen arbiter inputs draws about 85 µW in the block deck of finding D1, which takes the power row from 0.987 to about 1.07 mW against its 1 mW limit, and it delays each grant by about 52 ps, which the grant margin of at least 223 ps covers. Not drawn.
2. Ring stages of four times the area. The model predicts the DNL barely moves, so the stage mismatch is not what limits it once the seams and the drift are in. The larger devices add drain and gate capacitance on every ring node, slowing the rings and raising their power, which the model does not predict. Not drawn.
3. Both. The model predicts the INL within ±0.7 LSB and the DNL still reaching about ±1 LSB at tt, ss_cold and ss_hot, with the power cost of the first attempt and the node load of the second.

## Status

Both rows stay in `signoff/pending` with these figures. The DNL needs the seam codes handled in the output coding (a residue caught a relative lap late reads apart from the code before it), and the INL an arbiter input whose load does not depend on its state at a power the budget can carry. The node-to-decision offsets of the drawn arbiters are not in the model's per-sample figures, because measuring them on the extraction costs several minutes a sample; they would widen the DNL further.
