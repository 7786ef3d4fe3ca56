# Rejected STOP edges drew power while the converter waited

## Failure

In the application STOP is the local 200 MHz clock, so about 11 of the 20 STOP edges in each 100 ns at 10 MS/s meet the armed, idle converter and are rejected. The power bench drove one STOP pulse a conversion and took the idle current with STOP still, so it never counted them. With STOP running (power bench of commit c3ebde8, `signoff sim signoff/sawvern.toml power --corner tt`, extracted core, circuits of commit 8771af6, TRIM code 13) it read 1.0202 mW against the 1 mW row, with 78.03 µA idle, where the bench with one STOP pulse a conversion had read 0.9866 mW.

## Cause

Each rejected STOP edge set the STOP one-shot, won the mutex, ran the seven-buffer line, was cleared by the re-arm gate and ran the line again. A scratch deck of the qualifier alone at tt (STOP as the 200 MHz clock, ARM high, no START, each part on its own supply, not kept) put 286 fJ on each such edge: receiver 25.5, one-shot 68.8, line 119.9, mutex 60.6 and re-arm gate 11.6 fJ.

## Fix

An AND gate now sits between each receiver and its one-shot, behind a buf_1 that holds the edge (Qualifier, STOP gate). The STOP gate is opened by a NAND latch that START sets one gate after its receiver's first stage and that ARM low clears, so a STOP edge before START stops at the gate. The same scratch deck takes 49 fJ for such an edge. The START side has the same buffer and an always-open twin of the gate.

## Result

The power bench on the circuit with the gate (runs S3, README) reads 1.0632 mW, idle 51.44 µA, because the error model's search now trims tt to code 12 (counted LSB 19.489 ps) where it took code 13 (20.542 ps) before. The two codes lie almost equally far from 20 ps. Between the two circuits, whose rings and DAC are the same, the model's slow-ring periods at codes 4 and 24 moved by +0.6 and −1.0 ps a lap; the launch comes 137 ps later, and the block runs take 20 ps steps. At code 12 the 4.9 ns conversion runs its rings longer, as traced in doc/failures/trim-floor-ss-hot.md. Copies of the power deck (scratch, not kept) read:

| circuit | TRIM code 12 | TRIM code 13 |
|---|---|---|
| before the gate | 1.0788 mW | 1.0202 mW (power bench) |
| with the gate | 1.0632 mW (power bench) | 1.0016 mW |

With the qualifier on its own supply in the code 13 copies, its charge from 12.3 to 92.3 ns fell from 1689 fC to 1073 fC. Of what is left, STOP edges during a conversion pass the open gate and clock the set one-shot, which costs 117 fC more from STOP to DONE than before the gate, and the STOP edge 0.1 ns before START, which the bench places there, passes the gate as it opens and is rejected by the mutex. Closing the gate once the STOP one-shot is set would save at least those 117 fC, about 2 µW; it was not tried, since the row would then be met by under 1 µW at code 13 and still missed by about 60 µW at code 12. The power row stays on the pending list.

The error model's bench was run at the five corners, nominal and eight samples each, on the circuits before the gate and with it, both with the qualifier after the core in the model's deck (commit c61648d), so that the core draws the same mismatch in both. The worst DNL over the 45 runs was +1.29 LSB before the gate and +1.18 LSB with it. The worst INL was −2.82 LSB before and −3.03 LSB with it, both at ss_cold. The nominal runs at ss_cold read −2.52 and −2.42 LSB, and the eight samples there moved by −0.30 to +0.29 LSB, 0.04 LSB better on average; the qualifier's own devices draw other mismatch with the gate, which moves the launches of each sample. At ff_hot one sample before the gate stopped on a time step too small and gave no figures. The convert bench read the same conversions within 0.05 LSB at ss_hot, ff_cold and ff_hot, and at ss_cold 2.5 ns one comparison later (+0.88 LSB against −0.14), where the S2 run had registered the coincidence one comparison before the ring nodes showed it. At tt, code 12, it read +0.256, +1.554 and +1.853 LSB at 0.1, 2.5 and 4.9 ns, against −0.38, +1.29 and +1.96 LSB before the gate at code 13 and +0.254, +1.539 and +1.824 LSB before the gate with code 12 forced (a scratch copy of the bench).

## Cost

The gate adds a buf_1 and an and2_1 to each path, so both launches come about 137 ps later at tt. The gate opens about 40 ps before a STOP edge 25 ps after START reaches it, and the STOP path is 2.2 ps slower there than for STOP 0.2 ns or more after START (scratch deck of the qualifier at tt, not kept). The thresholds of the order bench fell by 2.4 to 4.1 ps, and it reads launches 1.5 to 2.5 ps late 2 ps past the threshold and up to 8.5 ps late 0.01 ps past it, at ss_hot (Qualifier, Order decision). A STOP edge that is high when START comes passes the gate as it opens, 1.6 ps ahead of START's edge at the one-shots, and is rejected about 27 ps from the order threshold at tt.

## Attempts

- Two hold buffers on each path, with inv_1 as the second receiver stage so that the latch opens sooner, put the gate's opening about 105 ps ahead of a STOP edge 25 ps after START (0.1 ps of slowing there) and a STOP edge passed as the gate opens 65 ps ahead of START's at the one-shots, at 56 fJ an idle edge and 0.9993 mW at code 13 in a copy of the power deck. The order bench read −0.72 to +4.06 ps of lateness over the five corners. It was left out because the convert bench at tt read +1.255, +2.551 and +1.846 LSB at 0.1, 2.5 and 4.9 ns at code 12, and +0.626, +2.297 and +1.969 LSB with code 13 forced, against −0.38, +1.29 and +1.96 LSB before the gate (code 13) and +0.254, +1.539 and +1.824 LSB before the gate with code 12 forced. The other four corners read within 0.01 LSB of runs S2. With 2 ps steps at code 12 (scratch copies of the convert bench, one interval a run), the two circuits read +0.255 and +0.254 LSB at 0.1 ns and +1.846 and +1.824 LSB at 4.9 ns, with t_0 0.6 to 0.8 ps apart. At 2.5 ns both rings met at node 6 with the fast edge 15.8 and 16.6 ps ahead; the circuit with two buffers registered node 6 and read +2.551 LSB, the circuit before the gate registered node 4, one comparison early, and read +1.539 LSB. With 20 ps steps the two-buffer circuit put t_0 at 0.1 ns at 9.96 ps against 4.52 ps before the gate.
- The same two buffers with inv_2 as the second stage (convert bench at tt, codes 12 and 13 forced) read +0.255, +2.551 and +1.846 LSB and +0.626, +2.297 and +1.969 LSB, with t_0 at 0.1 ns of 9.4 ps.
