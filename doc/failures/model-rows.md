# DNL and INL rows of the error model

## Failure

The error model on the extracted core misses both linearity rows of the specification. In the sign-off run on commit cefb3e3 (`signoff run signoff/sawvern.toml`, extracted core, nominal and eight mismatch samples at each of five corners, 45 model runs) the DNL spans -0.99 to +1.15 LSB, with 13 runs outside ±0.9 LSB (4 at tt, 4 at ss_cold, 5 at ss_hot, none at ff_cold or ff_hot), and the INL spans -0.98 to -2.83 LSB, with all 18 runs at ss_cold and ss_hot outside ±2 LSB (the nearest at -2.003 LSB) and none at the other corners. The precision row holds (5.78 to 6.42 ps at the five nominal runs against 20 ps), and so does the agreement with the transistors: the convert bench of the same run reads its conversions within 0.96 LSB of the model at every corner.

## Cause

The INL comes from the arbiters' state-dependent load on the ring nodes (finding D1 of the review of the drawn core, doc/design_review.rst). While a conversion catches up, the slow edge leads at every comparison, and in the contest window the losing fast input slows its stage: the lead sweeps of the sign-off run delay a fast rise by up to 2.34 ps at tt and 3.18 ps at ss_cold, at slow leads of about 200 ps (`python3 tools/model_shifts.py build/signoff/sawvern/spec`). The calibration counts the free-running rings, which pass through every lead of the lap, so it measures the average period, and a conversion whose residue runs through the window reads late by the excess over the average. The error grows with the residue and with the laps, which the test intervals only sample (finding D2), and the INL over the whole range reaches -2.0 to -2.8 LSB at the slow corners.

The DNL comes from three sources: the mismatch of the ring stages, whose rise and fall delays of 130 to 200 ps on the drawn nodes spread the gain of a comparison by several picoseconds; the seam codes, which the state-dependent drift moves further than the seam rule allows for; and the decision offsets, which these figures leave out (see below).

## Attempts

Each attempt changes what the ring node sets and was judged by the model before anything was drawn. The predictions come from `python3 tools/model_attempts.py` on the block runs of the sign-off run named in the table, with the arbiters' state-dependent load scaled to zero (an isolated arbiter input, the two-inverter buffer of finding D1) and the stage mismatch halved (ring devices of four times the area). Rows that the model does not predict are named in the last column.

Predictions of `python3 tools/model_attempts.py build/signoff/sawvern/spec --workers 4` on the 45 model runs of the sign-off run on commit cefb3e3 (worst over the nominal run and eight samples of each corner; the errors are the nominal run's):

| attempt | corner | DNL (LSB) | INL (LSB) | error at 0.1, 2.5, 4.9 ns (LSB) |
|---|---|---|---|---|
| none (drawn) | tt | +1.05 | -1.80 | -0.37, +1.34, +2.04 |
| | ss_cold | +1.13 | -2.83 | +0.42, +0.65, +1.87 |
| | ss_hot | +1.15 | -2.36 | +0.52, +0.82, +1.13 |
| | ff_cold | +0.88 | -1.26 | +0.53, +1.38, +1.42 |
| | ff_hot | -0.86 | -1.26 | +0.54, +1.38, +0.14 |
| 1, isolated arbiter inputs | tt | -0.96 | +0.73 | -0.64, -0.78, +0.08 |
| | ss_cold | -0.97 | +1.09 | -0.32, +0.35, +0.02 |
| | ss_hot | +1.14 | +0.38 | -0.50, -0.32, -0.14 |
| | ff_cold | +0.68 | +0.28 | -0.48, +0.13, -0.03 |
| | ff_hot | -0.61 | +0.26 | -0.47, +0.15, -0.28 |
| 2, ring stages of four times the area | tt | +0.99 | -1.73 | -0.37, +1.34, +2.04 |
| | ss_cold | +1.13 | -2.69 | +0.42, +0.65, +1.87 |
| | ss_hot | +1.05 | -2.36 | +0.51, +0.81, +1.11 |
| | ff_cold | -0.85 | -1.14 | +0.53, +1.38, +1.42 |
| | ff_hot | -0.87 | -1.24 | +0.54, +1.38, +0.14 |
| 3, both | tt | -0.60 | +0.26 | -0.37, -0.76, -0.16 |
| | ss_cold | -0.73 | +0.41 | -0.32, +0.35, +0.02 |
| | ss_hot | +0.79 | -0.22 | -0.50, -0.32, -0.14 |
| | ff_cold | +0.49 | +0.16 | -0.48, +0.13, -0.03 |
| | ff_hot | -0.52 | +0.22 | -0.47, +0.15, -0.28 |

1. Isolated arbiter inputs. The model predicts the INL within +1.09 LSB at every corner and the nominal conversion errors within ±0.8 LSB, so the INL row and both conversion rows would hold. The DNL still reaches +1.14 LSB at ss_hot and about ±0.97 at tt and ss_cold. The precision is not predicted here. The two-inverter buffer in front of each of the fourteen arbiter inputs draws about 85 µW in the block deck of finding D1, which takes the power row from 0.987 to about 1.07 mW against its 1 mW limit, and it delays each grant by about 52 ps, which the grant margin of at least 223 ps covers. Not drawn.
2. Ring stages of four times the area. The model predicts that the DNL barely moves (+0.99 to +1.13 LSB at tt and the slow corners) and the INL not at all, so the stage mismatch alone is not what limits the DNL while the arbiters' drift is in. The larger devices add drain and gate capacitance on every ring node, slowing the rings and raising their power, which the model does not predict. Not drawn.
3. Both. The model predicts the DNL within ±0.79 LSB and the INL within ±0.41 LSB at every corner, so both linearity rows and both conversion rows would hold, with the power cost of the first attempt and the node load of the second, neither of which it predicts.

## Status

Both rows stay in `signoff/pending` with these figures. In the model the DNL needs both levers, an arbiter input whose load does not depend on its state and ring stages with less mismatch, and the INL the first; the power row has no room for the first as a two-inverter buffer, so the ring node's redesign has to find that input at a lower power. The node-to-decision offsets of the drawn arbiters are not in the model's figures, because measuring them on the extraction costs several times the model's budget (doc/failures/arbiter-offset-cost.md); they would widen the DNL.
