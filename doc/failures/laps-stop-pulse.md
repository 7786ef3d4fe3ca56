# A count from the ring stop

On the extracted core at ff_cold the 4.9 ns conversion read +79.1 LSB (`signoff run signoff/sawvern.toml`, clean clone of a636940). POS and the fast laps were right, but the slow rising-edge counter held 7 against the 6 node-0 rises that came before FIRE.

The ring nodes showed where the seventh came from. FIRE rose at 20.148 ns, while slow node 0 was high. Node 0 fell at 20.383 ns, and the ring stop, which the detect started three gates after FIRE, forced it high again at 20.575 ns. The low phase of 192 ps was too short for the gating latch of the rising-edge counter to take FIRE, because that latch is transparent only while its tap is low, but the gate passed the rising edge that ended it.

Cause: the rings were stopped a fixed delay after FIRE, shorter than the half lap that a gating latch can wait for its clock's low phase. A gate whose clock was high at FIRE was still open when the stop cut the next phase short.

Fix: each count gate is a transparent-low latch (dlxtn_1) and an AND gate, which behaves as the clock-gating cell did and makes the latch's state visible. A NOR of the four latch outputs (CLOSED) tells when every gate holds FIRE, and the rings are stopped from CLOSED instead of FIRE (circuits/laps.spice, circuits/detect.spice). The rings now run up to half a slow lap longer after FIRE.
