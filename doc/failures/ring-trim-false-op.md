# False VBN operating point in the trim sweep

## Failure

In the first full run of benches/blocks/ring_trim.sp at ss_hot (schematic), code 24 gave VBN = 0.9375 V where the string tap is at 0.919 V, and its LSB (58.0 ps) fell below that of code 23 (64.8 ps). The sweep looked non-monotonic. benches/blocks/dac_vbn.sp at the same corner, with the DAC alone, gave the right 0.919 V.

## Cause

The operating point of the whole deck (DAC, both rings and their tap loads) was solved with ngspice's default SPARSE 1.3 solver, which returned a wrong solution with a small current into the tap path. The same deck with the slow ring alone, or solved with KLU, gives 0.919 V. Round values such as 0.9375 V and 0.875 V (with a smaller gmin) point to the solver, not to the circuit.

## Fix

The trim deck selects KLU (`option klu`). KLU must not be used in .noise decks, so dac_noise.sp keeps the default solver. Each code's VBN is printed in the trim sweep so that you can compare it with the tap voltage from dac_vbn.sp.
