# Arbiter latch not restored between laps

On the first extracted core that trimmed at every corner, the 2.5 ns conversion at tt read +5.5 LSB and the 4.9 ns one +12.0 LSB (`signoff sim signoff/sawvern.toml convert --corner tt`). The detect fired three comparisons after the coincidence that the ring-node edges show, at a lead of about 70 ps instead of 14.5 ps.

Cause: the latch node of the side that won the last comparison must be pulled back to VDD through its input PMOS while both ring nodes are low. That PMOS was the minimum width, 0.42 µm, and the drawn latch node carries 15.6 fF of wiring. In a rerun of the 2.5 ns conversion that saved the arbiter nodes, LA of position 1 was still at 1.12 V half a lap after its input fell and at 1.53 V when the next edges arrived, while LB, which had lost, sat at 1.76 V. The partly low latch node favoured the last winner by tens of picoseconds, so every position kept granting the slow ring well past the coincidence.

Fix: the input PMOS of each side is 1.0 µm wide, which restores the latch node within a lap and adds about 0.8 fF of gate to each ring node, an estimate from its area. The restore was checked in the rerun of the tt conversion only. The same effect, smaller, is the arbiter-state dependence of the ring periods in doc/failures/arbiter-node-period.md.
