# Conversions in FREE mode

FREE is the start-up calibration mode, in which both rings run free so that the calibration can count their node-0 taps against CLK. On the drawn core the design review found that FREE mode could not be counted. FREE raised both launch outputs (LAUNCH = start_d·ARM + FREE in the qualifier) and reached nothing else, so ARM stayed high and the detect stayed armed on the free-running rings. Their edges slip by one LSB a comparison, so a coincidence fired about once a relative lap. FIRE gated the lap counters, the control raised DONE and VALID, cleared the counters and re-armed, and the next coincidence fired again. The review put this at about 360 DONE pulses in a 16 µs window at tt. No run had put FREE on the whole converter, because the benches' calibration times a deck of the qualifier, the trim DAC and the core alone.

The whole-converter FREE bench shows it on the circuits of commit 557a3fa at tt (`signoff sim signoff/sawvern.toml free --corner tt` on a copy of commit 03b89ac with circuits/control.spice and circuits/sawvern.spice of 557a3fa, extracted core, schematic of the other blocks). With FREE high from 10.3 to 170.3 ns, FIRE rose 4 times, first 26.6 ns after FREE, and DONE rose 4 times. VALID rose at the first DONE and fell at the second, because the launches rose only once and the clear had dropped the caught launches. READY rose and fell with each conversion. Four conversions in 160 ns scale to about 400 in 16 µs, near the review's estimate.

Cause: FREE reached only the launch gates. Neither the detect nor the control had a FREE input, and FIRE depends on ARM only through the clear.

Fix: FREE resets the control's DONE, VALID, clear and READY registers through an and2b_1 with RST_N (circuits/control.spice, rtl/control.sv). ARM and CLR_N are low while FREE is high, so every detect flop is held in its clear state and FIRE cannot rise, the lap counters are held at zero, and DONE, READY and VALID stay low. When FREE falls, the converter re-arms on the next CLK edge as after reset. The launch gates still take FREE alone, and the new gate input on the FREE net is shared by both launch gates, so LAUNCH_S and LAUNCH_F carry the same loads as before. Because the lap counters are held in FREE, the calibration must count the node-0 taps through its own prescaler.

With the fix (commit 03b89ac, same bench, extracted core), FIRE, DONE and VALID did not rise in 160 ns of FREE at tt or at ff_cold, and READY fell 0.27 ns (tt) and 0.21 ns (ff_cold) after FREE rose and came back on the first CLK edge after FREE fell. Both rings ran 84 slow and 91 fast node-0 laps at tt and 106 and 117 at ff_cold, and a 0.1 ns conversion after FREE was valid at both corners. The figures are in the Logic blocks guide (FREE mode).
