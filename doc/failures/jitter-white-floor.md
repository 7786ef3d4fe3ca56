# Jitter white floor read above the window's bandwidth

The first version of the jitter estimate took the white noise density of a stage as the lowest point of its `.noise` spectrum between 100 MHz and 10 GHz. At tt, code 6, on the extracted core drawn from the layout of commit 557a3fa, that gave the slow rise 8.78 × 10⁻²⁴ A²/Hz and 0.096 ps, against 9.90 × 10⁻²⁴ A²/Hz and 0.102 ps with the band used now. That version was not committed.

Cause: the input-referred density of a stage is flat from a few MHz to about 1 GHz and then dips by 10 to 20 % towards 10 GHz. The per-device `.noise` totals of the slow fall show part of the dip to be the previous stage's noise on the stage's gate, which the gate node's capacitance filters out at those frequencies. A window of 77 to 189 ps integrates white noise only up to about 1/(2 t_w), 2.6 to 6.5 GHz, so the dip lies mostly outside it.

Fix: the floor is read between 100 MHz and 1/(2 t_w). Each edge also reports the charge variance of its whole sampled spectrum against the window, relative to the white estimate, so that a floor read too low or too high shows up beside the figure.
