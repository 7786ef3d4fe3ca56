# Lead pairing past the end of a waveform

The first analysis of a lead sweep gave two fast rises a slow lead of +1.49 ns, beyond the pairing window of 0.6 T_S, and their excess delays fell into the shift function's last bins.

Cause: a fast rise takes the lead against the last slow rise at its node up to 0.4 T_S after it. At the end of the run that later slow rise had not been simulated, so the rise was paired with the slow rise a lap earlier.

Fix: a fast rise is paired only when the slow ring's timeline reaches 0.4 T_S past it (`model/timing.py`, `_pairs`). The same rule keeps the model's own timelines from pairing across their ends, and the test of the lead stopping at the end of the other ring's timeline covers it.
