# Ring stage mismatch over the DNL budget at ss_cold

## Failure

The ring mismatch bench (benches/blocks/ring_mismatch.sp through `python3 tools/ring_mismatch.py`, schematic, seeds 1 to 8) gives a per-comparison gain error with a sigma of 0.134 LSB at ss_cold, code 6, over 56 comparisons, and a largest error of −0.307 LSB. At 3σ that is 0.40 LSB. The architecture's DNL budget gives stage mismatch and arbiter offset together 0.3 LSB at 3σ. At tt, code 12, the sigma is 0.090 LSB (0.27 LSB at 3σ), which leaves almost nothing for the arbiter offset.

The gain of comparison k is the fall delay of slow stage k − 1 plus the rise delay of slow stage k, less the same sum in the fast ring, and the error is taken against the sample's own LSB. The core was the working-tree version with the arbiters on the ring nodes.

## Cause

Each comparison's gain combines four edge delays of 75 to 128 ps, two from each ring. At ss_cold their sigmas are about 1.8 ps (rise) and 1.1 ps (fall), and the four add in quadrature to about 3 ps, which is 0.13 LSB of 21.9 ps.

## Status

Not fixed, and the DNL row has not been judged with these figures. Eight seeds give the pooled sigma to about ±10%.
