# Trim DAC noise timed on the starved fall alone

The first estimate of the DAC's share timed only the 50 % delay of the slow stage's fall. At tt, code 6 (extracted core, uncommitted run of model/noise.py), that delay moved from 111.94 to 112.31 ps between VBN 1.2656 and 1.2375 V, 13 ps/V, while the `lsb` run of the same core moved the LSB by 0.91 ps from code 6 to code 7, about 32 ps/V.

Cause: a starved fall also has a slower slope, which delays the next stage's rise. The LSB counts both, and the 50 % delay of the fall does not.

Fix: the DAC deck times the delay from the rise of the stage input to the rise of the next node, over both stages. It gives 27.3 ps/V at tt. The remaining difference to the `lsb` run is the ring, in which every stage's input edge is itself starved.
