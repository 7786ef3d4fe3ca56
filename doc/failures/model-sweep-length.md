# Lead sweep too short at ss_hot

The first lead sweeps of the error model planned their length from the LSB of the slow ring alone and a 12 % margin. At ss_hot, code 0 (extracted core, `signoff sim signoff/sawvern.toml model --corner ss_hot --samples 0`), the run stopped at a slow lead of -0.06 ns instead of -0.30 ns, and the model bench failed.

Cause: the lead falls by less than the LSB alone. At ss_hot the slow ring alone gave 22.9 ps, while the sweep's leads fell by 16 to 20 ps a comparison, because the slow ring runs faster beside the fast ring than alone and the fast ring slows while its arbiter inputs lose. A second try that took the slow ring's lap beside the fast ring from the code-9 run still planned 23 ps a comparison, since that lap was timed at far leads only.

Fix: the sweep now plans 1.35 times the comparisons that the LSB alone needs, and counts the fast launch delay through the qualifier in its length. The analysis still fails a sweep whose leads do not reach -0.30 ns, so a short run can never pass unnoticed.

Follow-up: once the footer was widened to 10 µm (finding D5 of the review of the drawn core), no corner trims at code 0 any more, and over the 45 model runs of the sign-off run on commit 19c6137 (extracted core, nominal and eight samples at five corners) the 1.35 margin took every sweep down to slow leads of -0.64 to -0.81 ns; the leads fell by 0.92 of the LSB alone on average in the worst of them (ff_hot, sample 2). A margin of 1.2 was tried to shorten each sweep by about 3 ns (commit 2477e20, `signoff run signoff/sawvern.toml`, stopped after the lsb bench). It reached the -0.30 ns that the analysis asks for, but at ss_cold the model's search moved from code 6 to code 7 and gave 20.74 ps there, while the transistors read 21.61 ps at code 7 in the lsb bench and 21.24 ps calibrated over two relative laps in the convert bench. The calibration averages the shifts over every slow lead from -0.35 to +0.65 of a lap, which is -0.82 to +1.53 ns at ss_cold, and holds them at their end values past the swept leads, so a shorter sweep leaves more of that average to the held value. The margin is back at 1.35.

Second follow-up: in the clean-clone CI run on commit 71b1997 the planted footer-length slip (tests/faults/footer_length.patch) was not caught, because the lsb bench failed instead of reading an LSB. With the slip every corner but the fast ones needs code 0, where the slow ring alone gives 29.3 ps at tt, 34.3 ps at ss_cold and 43.0 ps at ss_hot, and the sweep planned on those reached slow leads of only -0.05, +0.21 and +0.14 ns: beside the fast ring the lead fell by about 16 to 22 ps a comparison, about half the LSB alone (estimated from the planned comparisons and the leads reached). Fix: a code whose LSB alone lies over a fifth above the 20 ps target is off the trim range, and the sweep plans on the target there, which leaves every sweep within the range as it was; a sweep that still stops short is made once more, as much longer as its leads fell short, and fails if it is short again. In a patched copy (`signoff sim signoff/sawvern.toml lsb --corner CORNER` at tt, ss_cold and ss_hot) the sweeps reached -0.30 ns at the first try, and the lsb bench read 19.56, 20.92 and 27.63 ps at code 0, so the row catches the slip at ss_hot.
