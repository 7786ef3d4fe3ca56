# Drop shield carried to the supply rails

The first shield between a ring-node drop and the arbiter's latch links was drawn as one more VSS link in the slice. The layout script carries every supply link on to the rails of both rows of kit cells, so the shield ran the whole height of the core beside the drop. Placed 0.63 µm from the drop, it added 1.1 fF to every ring node and 0.9 fF to each latch net (`make node-caps`, extracted core, not committed). Moved to 1.575 µm left of the slice centre, the same full-height link put its rail via stack on a tap-net pad, and LVS found AS and AF of every slice shorted to VSS.

Fix: a shield link now stops at the VSS tracks of the two channels beside the arbiter rows (`shield()` in the layout script), so it runs beside the drops only where the latch and grant links do. It sits 0.825 µm from each drop, where it costs the ring node about 0.26 fF and takes 0.3 fF of latch and grant coupling off it.
