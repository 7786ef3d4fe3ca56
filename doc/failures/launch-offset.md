# Launch offset larger than its budget

The conversion errors of the whole converter sit below zero at every corner run so far: −0.52, −0.76 and 0.00 LSB at tt, −0.75 and −0.39 LSB at ss_cold (2.61 and 4.9 ns), and −0.45, −0.93 and −0.68 LSB at ff_hot (all schematic, `convert` and `deadtime` benches). Quantization alone would centre them on zero, so the launch offset t_0 is about −10 ps, against a budget of 6 ps (0.3 LSB). The fifteen readings of the clean-clone CI run (five corners, current netlist) average −0.54 LSB.

The ring-node edges of the ff_hot conversions were fitted with a straight line per ring. The slow ring's edges extrapolate to a launch 440 ps after START and the fast ring's to 430 ps after STOP, the same at 0.1, 2.5 and 4.9 ns. With both rings launched together through FREE at tt, code 12, the slow ring's edges extrapolate to a launch 6.3 ps after its enable and the fast ring's to 0.6 ps, so most of the offset comes from the rings' first stages and not from the qualifier.

Cause: not found yet. The first slow edge (enable to node 0 falling) is 71.8 ps against a steady slow fall of about 77 ps, which suggests that the late start lies in the stages after it.

Fix: none yet. The conversion-error rows still hold with margin, and the offset stays on the pending list as launch_offset.
