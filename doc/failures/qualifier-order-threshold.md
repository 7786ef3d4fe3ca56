# Qualifier order threshold below zero

The first qualifier delayed each edge by four sky130_fd_sc_hd__buf_1 cells. In the interval sweep (schematic, qualifier interval-sweep bench) the order threshold came out at −3.49 ps at tt and −1.16 ps at ss_cold. A STOP edge a few picoseconds before START was therefore accepted, although the threshold must lie between 0 and 50 ps at every corner. STOP 20 ps before START was still rejected.

Cell swaps did not help. Two inv_2 or two inv_1 cells in place of the fourth buffer made the delay the same or longer, and so did a pair of hand-sized inverters. Three buffers alone moved the threshold to +50.3 ps at tt, which is too high because the launch offset only settles about 90 ps past the threshold at ss_cold.

The fix is three buffers with one unused inv_1 input on the first buffer output of each line, which adds about 29 ps at tt. The probe runs of the same testbench gave thresholds of 21.0 ps at tt, 30.3 ps at ss_cold and 4.5 ps at ff_cold.
