# Rejected STOP edges drew power while the converter waited

## Failure

In the application STOP is the local 200 MHz clock, so about 11 of the 20 STOP edges in each 100 ns at 10 MS/s meet the armed, idle converter and are rejected. The power bench drove one STOP pulse a conversion and took the idle current with STOP still, so it never counted them. With STOP running (power bench of commit c3ebde8, `signoff sim signoff/sawvern.toml power --corner tt`, extracted core, circuits of commit 8771af6, TRIM code 13) it read 1.0202 mW against the 1 mW row, with 78.03 µA idle, where the bench with one STOP pulse a conversion had read 0.9866 mW.

## Cause

Each rejected STOP edge set the STOP one-shot, won the mutex, ran the seven-buffer line, was cleared by the re-arm gate and ran the line again. A scratch deck of the qualifier alone at tt (STOP as the 200 MHz clock, ARM high, no START, each part on its own supply, not kept) put 286 fJ on each such edge: receiver 25.5, one-shot 68.8, line 119.9, mutex 60.6 and re-arm gate 11.6 fJ.

## Status

Not fixed. The qualifier is the circuit of commit 8771af6, and the power row stays on the pending list: the power bench reads 1.0202 mW at tt, TRIM code 13, idle 78.03 µA (runs S4, README). The three attempts below were each left out. Runs S3 are `signoff sim` of every row's bench at its corners on the circuits of commit df6d729, with the STOP gate; runs S2 the same on the circuits of commit 8771af6, which the qualifier is again ("before the gate" below); runs S4 are described in the README.

## Attempt 1: a STOP gate before the one-shot (commit df6d729)

An AND gate sat between each receiver and its one-shot, behind a buf_1 that held the edge. It was opened by a NAND latch that START set one gate after its receiver's first stage and that ARM low cleared, so a STOP edge before START stopped at the gate. The same scratch deck took 49 fJ for such an edge. The START side had the same buffer and an always-open twin of the gate.

The power bench on the circuit with the gate (runs S3) read 1.0632 mW, idle 51.44 µA, because the error model's search trimmed tt to code 12 (counted LSB 19.489 ps) where it took code 13 (20.542 ps) before. The two codes lie almost equally far from 20 ps. Between the two circuits, whose rings and DAC are the same, the model's slow-ring periods at codes 4 and 24 moved by +0.6 and −1.0 ps a lap; the launch came 137 ps later, and the block runs take 20 ps steps. At code 12 the 4.9 ns conversion runs its rings longer, as traced in doc/failures/trim-floor-ss-hot.md. Copies of the power deck (scratch, not kept) read:

| circuit | TRIM code 12 | TRIM code 13 |
|---|---|---|
| before the gate | 1.0788 mW | 1.0202 mW (power bench) |
| with the gate | 1.0632 mW (power bench) | 1.0016 mW |

With the qualifier on its own supply in the code 13 copies, its charge from 12.3 to 92.3 ns fell from 1689 fC to 1073 fC. Of what was left, STOP edges during a conversion passed the open gate and clocked the set one-shot, which cost 117 fC more from STOP to DONE than before the gate, and the STOP edge 0.1 ns before START, which the bench places there, passed the gate as it opened and was rejected by the mutex. Closing the gate once the STOP one-shot was set would have saved at least those 117 fC, about 2 µW; it was not tried, since the row would then be met by under 1 µW at code 13 and still missed by about 60 µW at code 12.

The error model's bench was run at the five corners, nominal and eight samples each, on the circuits before the gate and with it, both with the qualifier after the core in the model's deck (commit c61648d), so that the core draws the same mismatch in both. The worst DNL over the 45 runs was +1.29 LSB before the gate and +1.18 LSB with it. The worst INL was −2.82 LSB before and −3.03 LSB with it, both at ss_cold. The nominal runs at ss_cold read −2.52 and −2.42 LSB, and the eight samples there moved by −0.30 to +0.29 LSB, 0.04 LSB better on average; the qualifier's own devices drew other mismatch with the gate, which moved the launches of each sample. At ff_hot one sample before the gate stopped on a time step too small and gave no figures (sample 6 does so again in runs S4). The convert bench read the same conversions within 0.05 LSB at ss_hot, ff_cold and ff_hot, and at ss_cold 2.5 ns one comparison later (+0.88 LSB against −0.14), where the S2 run had registered the coincidence one comparison before the ring nodes showed it. At tt, code 12, it read +0.256, +1.554 and +1.853 LSB at 0.1, 2.5 and 4.9 ns, against −0.38, +1.29 and +1.96 LSB before the gate at code 13 and +0.254, +1.539 and +1.824 LSB before the gate with code 12 forced (a scratch copy of the bench).

The gate added a buf_1 and an and2_1 to each path, so both launches came about 137 ps later at tt. The gate opened about 40 ps before a STOP edge 25 ps after START reached it, and the STOP path was 2.2 ps slower there than for STOP 0.2 ns or more after START (scratch deck of the qualifier at tt, not kept). The thresholds of the order bench fell by 2.4 to 4.1 ps, and it read launches 1.5 to 2.5 ps late 2 ps past the threshold and up to 8.5 ps late 0.01 ps past it, at ss_hot (runs S3). A STOP edge that was high when START came passed the gate as it opened, 1.6 ps ahead of START's edge at the one-shots, and was rejected about 27 ps from the order threshold at tt.

Left out, because a whole-converter deck run outside this project at tt (STOP the running clock aligned with CLK, TRIM code 13, 11 ps steps) read the 2.5 ns conversion one comparison later with the gate than without it, and out of the conversion row, where it held without the gate. The conversion row binds at every corner, and the power row was missed both before the gate and with it, at either code around 20 ps, so the gate came out.

This project's own bench does not show that loss. The `convert_fine_clock` bench at tt (11 ps step limit, STOP the running 200 MHz clock with each START the interval before its rising edge at 12.5 ns, extracted core, runs S4) read, in LSB:

| circuit | TRIM code | 0.1 ns | 2.5 ns | 4.9 ns |
|---|---|---|---|---|
| with the gate (circuits of commit 2069c42) | 12, the search's | +0.261 (POS 4) | +1.496 (POS 4) | +1.731 (POS 2) |
| with the gate | 13 | −0.370 (POS 2) | +1.237 (POS 5) | +1.844 (POS 6) |
| before the gate (the circuit as it is) | 13, the search's | +0.630 (POS 4) | +2.233 (POS 0) | +1.837 (POS 6) |
| before the gate | 12 | +0.259 (POS 4) | +2.481 (POS 6) | +1.702 (POS 2) |

At code 13 and 2.5 ns the ring nodes show node 0 in both circuits, with the fast edge 18.7 ps ahead with the gate and 15.6 ps without it. With the gate the detect registered node 5 and read +1.237 LSB; without it, node 0 and +2.233 LSB. In this bench the 2.5 ns conversion therefore holds the row with the gate and misses it without, the other way from the deck outside. The two decks differ at least in the calibration, which spans four later relative laps there and two here; what sets the side of that decision was not found. Both circuits miss the row at tt, at worst by +1.844 LSB with the gate and +2.481 LSB without it, and the conversion_fine_clock row stays pending.

## Attempt 2: two hold buffers, inv_1 second stage

Two hold buffers on each path, with inv_1 as the second receiver stage so that the latch opens sooner, put the gate's opening about 105 ps ahead of a STOP edge 25 ps after START (0.1 ps of slowing there) and a STOP edge passed as the gate opens 65 ps ahead of START's at the one-shots, at 56 fJ an idle edge and 0.9993 mW at code 13 in a copy of the power deck. The order bench read −0.72 to +4.06 ps of lateness over the five corners. It was left out because the convert bench at tt read +1.255, +2.551 and +1.846 LSB at 0.1, 2.5 and 4.9 ns at code 12, and +0.626, +2.297 and +1.969 LSB with code 13 forced, against −0.38, +1.29 and +1.96 LSB before the gate (code 13) and +0.254, +1.539 and +1.824 LSB before the gate with code 12 forced. The other four corners read within 0.01 LSB of runs S2. With 2 ps steps at code 12 (scratch copies of the convert bench, one interval a run), the two circuits read +0.255 and +0.254 LSB at 0.1 ns and +1.846 and +1.824 LSB at 4.9 ns, with t_0 0.6 to 0.8 ps apart. At 2.5 ns both rings met at node 6 with the fast edge 15.8 and 16.6 ps ahead; the circuit with two buffers registered node 6 and read +2.551 LSB, the circuit before the gate registered node 4, one comparison early, and read +1.539 LSB. With 20 ps steps the two-buffer circuit put t_0 at 0.1 ns at 9.96 ps against 4.52 ps before the gate.

## Attempt 3: two hold buffers, inv_2 second stage

The same two buffers with inv_2 as the second stage (convert bench at tt, codes 12 and 13 forced) read +0.255, +2.551 and +1.846 LSB and +0.626, +2.297 and +1.969 LSB, with t_0 at 0.1 ns of 9.4 ps.
