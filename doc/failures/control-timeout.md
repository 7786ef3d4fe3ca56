# Timeout shorter than the catch-up

The abnormal bench on the extracted core at ss_cold (`signoff sim signoff/sawvern.toml abnormal --corner ss_cold`, run ab1 on commit 751f66d) launched both rings in the STOP, START, STOP case, which is a 4.7 ns conversion, and VALID stayed low. READY came back 52.67 ns after the first STOP, on the timeout.

Cause: the drawn core's rings run at T_S = 2.451 ns and T_F = 2.309 ns at ss_cold (code 5), so one relative lap takes T_S T_F / (T_S − T_F) = 40 ns, and a residue of 2.25 ns needs about 111 comparisons of 330 ps, or 37 ns, to catch up. The timeout came six CLK cycles after the synchronised slow launch, about 40 ns after START, while the coincidence was due about 42 ns after START. On the schematic core the relative lap was about 14 ns, well inside the timeout.

The dead-time bench did not show it. It converts at twice the calibrated slow period less half an LSB, meant as the longest catch-up. Before the fast ring starts, the slow ring runs its laps 13 to 16 ps faster than the calibration measured, so two laps were over before STOP and the residue was about 20 ps. That conversion took 17.8 ns and the dead time read 27.78 ns, the same as at 4.9 ns.

Fix: the control counts eleven cycles instead of six (circuits/control.spice, rtl/control.sv), which leaves room for a 5 ns interval, a whole relative lap and the FIRE synchroniser, and still brings READY back within 80 ns of a START that never gets a STOP. The dead-time bench converts three LSB under two slow laps, which stays a near-whole catch-up whether or not the slow ring runs fast before STOP, and fails when VALID is low.

With the fix (runs ab2 and dt2 at ss_cold, extracted core, commit 61996c0), the STOP, START, STOP case read a valid 4.7473 ns, +2.34 LSB, which is the conversion error of doc/failures/extracted-conversions.md. READY came back 77.68 ns after a START alone or a START after an early STOP. The dead-time interval of 4.8411 ns caught up in full (DONE 57.88 ns after STOP) and READY came 67.84 ns after STOP, against 27.78 ns at 4.9 ns.
