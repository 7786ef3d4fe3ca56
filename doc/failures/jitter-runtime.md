# Jitter estimate too slow for the model bench

The model bench calls the stage-jitter estimate 45 times, and the first version took 36 s of one core a call at tt. Its window transient ran 7 ns at a 2 ps maximum step and took 27 s, and the `.noise` deck echoed its 4 × 111 spectrum points one at a time, which took about 2 s.

Cause: most of the transient's time points fell where nothing moves, and every point carries the trim DAC's string and switches. Each echo in a control loop is interpreted separately.

Fix: the transient runs 2.6 ns at a 20 ps maximum step, with windows within 0.35 ps of the 2 ps run at tt, and each spectrum is echoed as two whole vectors. One call now takes 10.4 s of one core at ss_cold, about 4.8 s of which is subcircuit expansion in the two decks.
