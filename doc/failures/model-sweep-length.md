# Lead sweep too short at ss_hot

The first lead sweeps of the error model planned their length from the LSB of the slow ring alone and a 12 % margin. At ss_hot, code 0 (extracted core, `signoff sim signoff/sawvern.toml model --corner ss_hot --samples 0`), the run stopped at a slow lead of -0.06 ns instead of -0.30 ns, and the model bench failed.

Cause: the lead falls by less than the LSB alone. At ss_hot the slow ring alone gave 22.9 ps, while the sweep's leads fell by 16 to 20 ps a comparison, because the slow ring runs faster beside the fast ring than alone and the fast ring slows while its arbiter inputs lose. A second try that took the slow ring's lap beside the fast ring from the code-9 run still planned 23 ps a comparison, since that lap was timed at far leads only.

Fix: the sweep now plans 1.35 times the comparisons that the LSB alone needs, and counts the fast launch delay through the qualifier in its length. The analysis still fails a sweep whose leads do not reach -0.30 ns, so a short run can never pass unnoticed.

Follow-up: once the footer was widened to 10 µm (finding D5 of the review of the drawn core), no corner trims at code 0 any more, and over the 45 model runs of the sign-off run on commit 19c6137 (extracted core, nominal and eight samples at five corners) the 1.35 margin took every sweep down to slow leads of -0.64 to -0.81 ns; the leads fell by 0.92 of the LSB alone on average in the worst of them (ff_hot, sample 2). A margin of 1.2 was tried to shorten each sweep by about 3 ns (commit 2477e20, `signoff run signoff/sawvern.toml`, stopped after the lsb bench). It reached the -0.30 ns that the analysis asks for, but at ss_cold the model's search moved from code 6 to code 7 and gave 20.74 ps there, while the transistors read 21.61 ps at code 7 in the lsb bench and 21.24 ps calibrated over two relative laps in the convert bench. The calibration averages the shifts over every slow lead from -0.35 to +0.65 of a lap, which is -0.82 to +1.53 ns at ss_cold, and holds them at their end values past the swept leads, so a shorter sweep leaves more of that average to the held value. The margin is back at 1.35.
