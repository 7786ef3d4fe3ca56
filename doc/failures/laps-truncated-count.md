# A lap count lost just before FIRE

In the positions bench at tt (schematic, seven one-LSB steps from 2.5 ns) the conversion at 2.6194 ns, coincidence at node 1 (j = 4), read 46.9 LSB high. The ring-node edges showed five fast node-0 rises before FIRE, the last 10.0 comparisons after the coincidence edge and FIRE 12.35 comparisons after it, but the rising fast counter held 4.

Cause: the count clocks were NOR gates of the tap and FIRE, so FIRE rising 320 ps after a tap edge cut that count pulse to about 200 ps, under what the first ripple flop needs, and the edge was lost. A counter therefore stopped counting up to two comparisons before FIRE, and the decoder's choice of counter, which assumes the gate at FIRE, picked a counter whose last edge fell in that window.

Fix: each count clock goes through a clock-gating latch (sky130_fd_sc_hd__dlclkp_1) that holds FIRE while the tap is high, so a pulse that has started always completes and the gate acts at FIRE for every counter.
