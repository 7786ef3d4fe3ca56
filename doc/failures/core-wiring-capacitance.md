# Ring nodes too heavy in the first drawn core

The first floorplan drew every transistor with its own guard ring, one slice of 22 µm per stage holding both rings and the arbiter side by side, and carried every ring node through four channels and a met3 link. Its extraction gave 22 to 26 fF of wiring on each ring node against the 2 fF that the schematic assumed, and 12 fF on the arbiter latch nodes. A second floorplan with stacked rings still gave 17 to 19 fF. With that core the trim search at tt ran to code 0 and still read 29.0 ps (`signoff sim`, lsb bench, extracted core), and the fast ring's stage delay rose from 76.6 to 151 ps.

Cause: a generated device with its guard ring is about 2 µm wide, so a slice of ten devices spans 22 µm and a ring node that runs two slices carries over 40 µm of track. Most of the rest came from the gate stubs crossing a channel of eleven tracks and from neighbouring ring tracks of consecutive stages, which couple by 2.6 fF.

Fix: the devices are drawn without guard rings on a column grid of about 1.05 µm, with one tap strip and one implant over each row. Each ring node's drains are joined by a met3 drop through the ring channel, which holds only the ring tracks and the shields between consecutive stages, and ring nodes whose tracks never overlap share a track. The ring tracks are 0.14 µm wide with pads at their vias. The extracted ring nodes then carried 8.3 to 9.9 fF and the latch nodes 15.4 to 15.6 fF. Placing each arbiter in one row pair with its inputs (design review C11) took the latch nodes down to 11.2 and 11.8 fF and the ring nodes, which now run on to the arbiter inputs, up to 11.6 to 13.6 fF.

That is still four to six times the schematic's estimate, so the trim at ss_hot ran out at code 0 (24.6 ps with the 8.3 to 9.9 fF core). The footer was widened from 4 to 6 µm, drawn in three parts so that the slow ring's n row stays as low as the fast ring's, and the final extracted core trims to 19.55 to 20.64 ps at the five corners with codes 3 to 18 (README, Results). The trim DAC's taps were placed for the 4 µm footer and were not moved then. That left ss_hot trimming at code 0, and the footer was later widened to 10 µm with the taps placed on the drawn core's own curve (doc/failures/trim-floor-ss-hot.md).
