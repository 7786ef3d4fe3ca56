# Fast ring slower while its arbiters lose

With the arbiter's wiring moved away from the ring-node drops, the slow ring's period moved less between arbiter states, but the fast ring's moved more. On the extracted core of commit 422a15b at tt, code 6 (`python3 tools/arbiter_core.py period`, laps 2 to 6 after the launch), T_F was 1752.1 ps with both rings launched together, when every fast input wins, and 1764.1 ps with STOP 1.35 slow laps after START, when every fast input loses. Before the change the two states gave 1831.5 and 1829.4 ps. The slow ring's spread over its three states fell from 10.3 to 4.3 ps.

Cause, as far as these runs show: the coupling of each ring node to its arbiter's switching nets fell from 2.2 to 2.5 fF to about 1.0 fF, so what is left is mostly the input devices themselves. When an input loses, its cross NMOS is already off and the input NMOS discharges the floating source node (MA or MB) within the node's own rising edge, so the ring node carries that charge. When it wins, the source node falls with the 14 fF latch net after the edge. Before the change, the fast node's 2.5 fF of coupling to GB, GBB and LB loaded the winning state and roughly balanced that, which is why the fast ring's spread was small. The runs do not separate the two parts, and the new layout with the old device sizes was extracted but not simulated.

Two variants were run at tt and not kept. With a 0.64 µm input PMOS the fast ring's spread was 13.2 ps and the latch came back only to 1.29 V before the next comparison with the slow edges leading. With the cross NMOS back at 1.26 µm and the cross PMOS at 2.0 µm it was 11.3 ps, and that arbiter's grant is slower.

Fix: none yet. The input stage must draw the same charge within its edge whether its input wins or loses. A stack whose inner node starts every edge at the same voltage, or a matched load that the losing side switches, are the directions to try.
