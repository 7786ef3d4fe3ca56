# Coincidence flop setup at ss_cold

## Failure

The planned detect had each coincidence flop C_k as a dfrtn_1 on the falling edge of fast tap k + 6, 13 fast stage delays after fast node k rose, with D = C_k or (D_k and not D_k-2 and not FIRE) in one a31o_1. That leaves nine stage delays for the D_k clock-to-Q, the a31o_1 and the setup time. With t_f at 80 ps at ss_cold (1.71 V, −40 °C) that version was run in detect_ss_cold.sp at two intervals (schematic). At 0.51 ns the a31o_1 output rose 12 ps after the compare clock, a setup margin of −107 ps against a setup time of 95 ps, and FIRE came at the right position only because the flop resolved the late edge. At 4.89 ns the margin was −139 ps and FIRE never came.

## Fix

C_k is now a dfrtp_1 on the falling edge of tap k + 1, 15 stage delays after fast node k rose, with a NOR2 of tap and FIRE as its clock. Once FIRE is high no compare clock can rise, so the hold-once-set term and the a31o_1 are gone, and the data is one NOR2 of D_k's Q_N and D_k-2. D_k-2 is overwritten on the next rising edge of tap k + 2, so the data still holds for a clock-to-Q after the compare clock. The setup margin at ss_cold is now 260 to 297 ps outside the first lap (schematic, detect_ss_cold.sp), and the FIRE latency grew by one comparison.
