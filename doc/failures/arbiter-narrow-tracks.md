# Narrow arbiter tracks failed the met2 spacing rule

To take wiring off the latch nets, the arbiter's tracks in its three channels were drawn 0.14 µm wide with pads at their vias, as the ring tracks are. The latch nets lost only 0.2 fF, and DRC reported 140 met2 spacing errors in KLayout's deck (m2.2) and 1260 in Magic's (met2.2), all along the arbiter's channels (`signoff run signoff/core.toml --only drawn`, not committed).

Cause: not traced. The first errors reported lie on one track height (y 34.63 µm) in several slices, and the change was dropped before they were looked at.

Fix: the arbiter keeps its 0.30 µm tracks. Most of the latch nets' wiring was in the stubs to the channels, and it was taken off by putting the latch tracks next to the arbiter rows (Arbiter, Drawn arbiter).
