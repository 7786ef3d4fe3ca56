# Ring period depends on the arbiter state

With the arbiters moved onto the ring nodes, the 4.9 ns conversion at ss_cold read +1.17 LSB (schematic, `signoff sim signoff/sawvern.toml convert --corner ss_cold`), against −0.44 and +0.62 LSB at 0.1 and 2.5 ns. The coincidence itself was right: the ring nodes gave the same node and laps as the outputs, and the fast edge led by 19.1 ps, which accounts for 0.44 LSB.

Cause: a ring node now drives an arbiter input, and the charge it draws depends on the arbiter's state. An input whose own grant swings its latch node sees the Miller charge of the input PMOS, and a blocked input does not. The periods therefore move with the lead between the rings. Free-running at ss_cold, code 5 (both rings launched together through FREE, 16 slow and 18 fast laps, a rings-only deck like the trim search's, run by hand), T_F ranged from 1326.3 to 1330.5 ps and T_S from 1467.4 to 1472.9 ps, both highest about nine laps in, where the edges meet again. In the 4.9 ns conversion the slow ring ran its three laps before STOP at about 1466.6 ps, 2.3 ps under the calibrated 1469.0 ps, and the fast ring ran at about 1329.6 ps, 2.5 ps over its calibrated 1327.1 ps. With N_S = 7 and N_F = 4 that is about 19 ps, or 0.95 LSB, of the error. Loading the core's outputs with the detect and lap-counter blocks did not change the free-running periods by 0.1 ps.

Fix: none yet. The conversion rows still hold at tt, ss_cold and ff_cold on the schematic, with the worst reading 1.17 LSB. The error model must carry a state-dependent period, and an input stage whose charge does not depend on the grant (the restore PMOS is the likely path) is the direction for the arbiter.
