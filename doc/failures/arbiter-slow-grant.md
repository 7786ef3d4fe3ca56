# Arbiter grant too slow for the coincidence clock

The first arbiter had equal 0.84 µm NMOS in both stack positions, 0.55 µm PMOS, a minimum filter and a balanced two-inverter output buffer. In the lead sweep at tt (schematic, arbiter lead-sweep bench) the grant came 200 ps after a clean input edge and the latch time constant was about 30 ps. The flip-flop clocked 4 t_f (240 ps) after the B edge then stored a decision that flipped between 5 and 10 ps of lead from the arbiter's own threshold, which is outside the ±5 ps that the coincidence sampling needs.

Most of the delay was the filter. Its 0.42 µm PMOS raised the grant node with a 136 ps edge, and the balanced buffer switched late on that slow edge.

The fix widened the regenerative devices (1.26 µm cross-coupled NMOS at the output end of the stack, 0.84 µm cross-coupled PMOS) and kept the input devices small, doubled the filter PMOS to 0.84 µm, and skewed the buffer (strong pull-down in the first inverter, strong pull-up in the second) because only the rising grant is timed. The grant now comes 155 ps after a clean edge at tt, and the registered decision flips within 4.2 ps of the threshold at tt.
