# Rings and trim DAC

Both rings have seven NAND2 stages of the same size. Stage k takes node k − 1 on its A input (node 6 for stage 0) and EN (stage 0) or VDD (the others) on its B input. With EN low the rings rest at 1, 0, 1, 0, 1, 0, 1 on nodes 0 to 6, and a rising EN makes node 0 fall first. Each slow stage has an NMOS footer at the bottom of its pull-down stack, with its gate on VBN, so only the falling edge is starved. The LSB is therefore the added fall delay of one slow stage, (T_S − T_F)/7. The trim DAC sets VBN from a 5-bit code. VBN falls as the code rises, so the LSB rises with the code.

Every figure below is from the schematic, with junction areas and estimated wire loads, and describes the rings before the core was drawn, except in the section Trim on the drawn core, which is from the extracted layout. The drawn core's other figures are in doc/layout.md and the README.

## Interfaces

| subcircuit | ports |
|---|---|
| ring_fast | EN N0 N1 N2 N3 N4 N5 N6 VDD VSS |
| ring_slow | EN VBN N0 N1 N2 N3 N4 N5 N6 VDD VSS |
| tapbuf | A Y VDD VSS |
| trim_dac | T0 T1 T2 T3 T4 VBN VDD VSS (T0 is the LSB of TRIM[4:0]) |

In the core each ring node carries the next stage, one tapbuf input and one arbiter input. The schematic estimated 2 fF of wire on each node and 3 fF on each tapbuf output, which drives two sky130_fd_sc_hd__buf_2; the drawn core carries 11.6 to 13.6 fF and about 7.5 fF (doc/layout.md). VBN drives the seven footer gates of ring_slow and nothing else. The trim sweep and the sizing tables below still load each node as the first core did (one tapbuf and 1.5 fF, with 3 fF on the tap output in place of the arbiter), and the Mismatch section gives the difference.

## Sizes

All lengths and widths are in µm. The tables are written by `python3 tools/tables.py --out doc/tables` (about 2 min 40 s with two ngspice processes).

| device | W | L | reason |
|---|---|---|---|
| stage PMOS (A and B) | 2.5 | 0.2 | L sets t_f in its window (doc/tables/nand_delay.csv), W above minimum for matching |
| stage NMOS (A and B) | 2.0 | 0.2 | same stack in both rings |
| footer NMOS | 10.0 | 0.15 | 4.0 in the schematic tables (doc/tables/footer_delay.csv); on the drawn core 10.0 keeps code 0 near 14 ps at ss_hot, under the 16 ps floor of the trim span, and is drawn as five parts of 2.0 (doc/failures/trim-floor-ss-hot.md) |
| tapbuf input PMOS, NMOS | 0.84, 0.42 | 0.15 | small load on the ring node |
| tapbuf output PMOS, NMOS | 2.0, 1.0 | 0.15 | fan-out of about 3, drives about 10 fF |
| string unit, res_high_po | 1.41 | 1 | 320 equal units, about 510 Ω each at tt |
| select switches, NMOS and PMOS | 1.5 | 0.15 | five in series add about 50 kΩ at ss_hot |
| code inverters | 0.84, 0.42 | 0.15 | static lines |
| cap_mim_m3_1 | 25 | 25 | two plates, 1250 µm² |

## Trim string

The 32 taps sit on a string of 320 equal units, so the tap ratios do not depend on the resistor corner or on temperature. Tap 0 is 20 units below VDD (VBN/VDD 0.9375) and tap 31 is 151 units above VSS (VBN/VDD 0.4719). The taps are spaced unevenly, from 35 units near the top to one unit near the bottom, because the LSB moves much faster with VBN at the fast corners. A uniform string could not hold the step under 2 ps, as recorded in doc/failures/dac-uniform-string.md.

tools/tables.py places the taps on the drawn core's own LSB curve, doc/sweeps/footer_core.csv (see Trim on the drawn core). Tap 0 is the lowest position where every corner gives 14 ps or less, and each following tap is placed as far down as a predicted step of 1.5 ps allows at every corner still under 24.5 ps. The table of positions is doc/tables/dac_taps.csv, and `python3 tools/trim_string.py` checks that the string in circuits/trim_dac.spice has exactly those taps.

The string current, from benches/blocks/dac_vbn.sp, is 11.1 µA at tt, 9.2 µA at ss_hot and 13.6 µA at ff_cold (1.89 V, low resistor corner, −40 °C). VBN settles slowly after power-up and after every TRIM change, because the string charges the MIM capacitor through the tap switches. Start a calibration window, and any conversion, only after VBN has settled.

The MIM capacitance is 2.53 pF at the nominal capacitor corner and 2.23 pF at the low one, from the kit's model parameters. That gives kT/C of 44 µV and 47 µV rms at 85 °C. The .noise run of benches/blocks/dac_noise.sp at code 16 shows a flat output density, as thermal noise of the string and switches gives (about 43 nV/√Hz at 85 °C, equal to 4kTR of about 90 kΩ). Its integrated output noise is 41.5 µV rms (ss models with nominal passives), 39.3 µV rms (ss_hot passives) and 45.0 µV rms (ff_hot passives). The current and noise runs were made on the earlier string, whose tap 31 sat at VBN/VDD 0.5125. The string still has 320 units, and they were not run again.

## Trim on the drawn core

The taps are placed from a footer sweep of the extracted core. `make footer-core` runs benches/footer.py at each locked corner (`signoff sim signoff/core.toml footer`), which holds VBN at a fraction of VDD in place of the DAC, lets both rings run free from FREE and times four laps of node 0 after a settling lap. The sweep runs from VBN/VDD 0.94 down in steps of 0.02 to 0.60 and of 0.01 below, and stops once the LSB is over 40 ps. tools/footer_core.py collects the five corners into doc/sweeps/footer_core.csv. The forced bias is used for this sizing sweep only, and every other bench takes VBN from the DAC.

The span bench (`make trim-span`, benches/rings.py with `--band`) then times the rings through the DAC itself at codes 0 and 31 and at every code across the band, and prints each step. A step counts when the lower code is under 24 ps and the upper one over 16 ps. The table is from those runs and from the lsb row of `signoff run signoff/core.toml`, on the extracted core of commit 5df0397 (10 µm footer).

| corner | code 0 (ps) | code 31 (ps) | codes across the band | largest step (ps) | smallest step (ps) | trimmed code | LSB at the trimmed code (ps) |
|---|---|---|---|---|---|---|---|
| tt | 10.32 | 91.65 | 8 to 16 | 1.47 | 0.38 | 12 | 19.47 |
| ss_cold | 12.46 | 635.9 | 2 to 9 | 1.44 | 1.12 | 6 | 20.41 |
| ss_hot | 13.98 | 169.9 | 1 to 9 | 1.48 | 0.87 | 4 | 19.72 |
| ff_cold | 7.46 | 48.30 | 16 to 24 | 1.53 | 0.91 | 20 | 20.47 |
| ff_hot | 8.68 | 29.55 | 15 to 26 | 1.41 | 0.47 | 20 | 19.61 |

Every corner reaches 16 ps or less at code 0 and 24 ps or more at code 31, every step across the band is positive and at most 1.53 ps, and ss_hot trims at code 4. The span bench times four laps and the trim search three, so the same code reads up to 0.2 ps apart in the two (19.65 and 19.47 ps at tt, code 12).

`make floor-mismatch` runs the floor bench (benches/rings.py at code 0) with eight mismatch samples at ss_hot. T_S, T_F and the LSB in ps, extracted core of commit 5df0397:

| sample | T_S | T_F | LSB |
|---|---|---|---|
| 1 | 2306.95 | 2224.71 | 11.75 |
| 2 | 2297.89 | 2210.80 | 12.44 |
| 3 | 2296.93 | 2215.66 | 11.61 |
| 4 | 2310.74 | 2216.38 | 13.48 |
| 5 | 2290.37 | 2190.36 | 14.29 |
| 6 | 2303.10 | 2207.04 | 13.72 |
| 7 | 2307.21 | 2207.52 | 14.24 |
| 8 | 2297.31 | 2212.14 | 12.17 |

The LSB at code 0 has a sigma of 1.10 ps over the eight samples, and its largest value is 14.29 ps. The samples average 12.96 ps, under the 13.98 ps of the nominal span run.

What has not been run on the drawn core: the trim sweep at the crossed corners (doc/crossed_corners.md is of the schematic and the earlier string), mismatch at other corners or codes, and the DAC with its own mismatch.

## Stage delays

The stage delays at tt come from tools/tables.py (doc/tables/nand_delay.csv, L 0.2, Wn 2.0, core load) and the periods from benches/blocks/ring_trim.sp at code 0.

| corner | t_f (T_F/14) | T_F |
|---|---|---|
| tt | 67.4 ps | 944.0 ps |
| ss_cold | 83.8 ps | 1173.3 ps |
| ss_hot | 85.4 ps | 1195.4 ps |
| ff_cold | 52.0 ps | 728.1 ps |
| ff_hot | 56.8 ps | 794.5 ps |

At tt the fast stage rises in 78.5 ps and falls in 56.4 ps. At code 12 (LSB 20.0 ps) T_S is 1084.0 ps, so t_s is 77.4 ps.

## LSB against code

You can run the sweep at one corner with `ngspice -b benches/blocks/ring_trim.sp` (tt) from benches/blocks, or at every corner with `python3 tools/ring_trim.py --run build/ring_trim`, which writes the corner's models (ss with high and ff with low resistor and capacitor corners), temperature and supply into a copy of the deck. Each code is one transient from the operating point, with EN raised through 50 Ω with a 100 ps edge. T is measured from the third to the fourth rising crossing of VDD/2 at node 0. The deck uses KLU because the default solver gave a false operating point once (doc/failures/ring-trim-false-op.md).

The table is the schematic sweep of the earlier string, whose taps were placed for the 4 µm footer (tap 31 at VBN/VDD 0.5125), and was not run again with the present string and footer.

LSB in ps, from ring_trim.sp at each corner, schematic.

| code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 9.4 | 10.9 | 12.9 | 6.0 | 8.0 |
| 1 | 10.4 | 12.4 | 14.4 | 6.4 | 8.7 |
| 2 | 11.3 | 13.8 | 15.8 | 6.8 | 9.3 |
| 3 | 12.2 | 15.2 | 17.2 | 7.3 | 9.9 |
| 4 | 13.0 | 16.6 | 18.4 | 7.7 | 10.4 |
| 5 | 13.7 | 18.0 | 19.6 | 8.1 | 10.9 |
| 6 | 14.5 | 19.4 | 20.8 | 8.6 | 11.3 |
| 7 | 15.2 | 20.8 | 21.9 | 9.0 | 11.8 |
| 8 | 15.9 | 22.2 | 23.0 | 9.3 | 12.2 |
| 9 | 16.5 | 23.3 | 23.9 | 9.7 | 12.5 |
| 10 | 17.1 | 24.7 | 24.8 | 10.0 | 12.9 |
| 11 | 18.5 | 28.1 | 27.1 | 10.8 | 13.7 |
| 12 | 20.0 | 32.2 | 29.5 | 11.6 | 14.5 |
| 13 | 21.4 | 36.8 | 31.9 | 12.4 | 15.2 |
| 14 | 22.7 | 41.3 | 34.0 | 13.1 | 15.8 |
| 15 | 23.6 | 45.1 | 35.6 | 13.7 | 16.3 |
| 16 | 24.7 | 49.5 | 37.4 | 14.3 | 16.8 |
| 17 | 27.3 | 61.1 | 41.9 | 15.7 | 17.9 |
| 18 | 29.8 | 72.7 | 46.3 | 17.0 | 18.8 |
| 19 | 31.7 | 82.1 | 49.9 | 18.1 | 19.6 |
| 20 | 34.0 | 93.2 | 54.1 | 19.4 | 20.4 |
| 21 | 36.8 | 106.2 | 59.0 | 20.9 | 21.3 |
| 22 | 38.3 | 113.6 | 61.8 | 21.7 | 21.8 |
| 23 | 40.0 | 121.5 | 64.8 | 22.6 | 22.3 |
| 24 | 41.8 | 130.2 | 68.1 | 23.6 | 22.9 |
| 25 | 43.7 | 139.5 | 71.6 | 24.6 | 23.5 |
| 26 | 48.1 | 160.6 | 79.4 | 27.0 | 24.8 |
| 27 | 50.5 | 172.5 | 83.7 | 28.3 | 25.6 |
| 28 | 53.2 | n/a | 88.4 | 29.7 | 26.4 |
| 29 | 56.0 | n/a | 93.4 | 31.2 | 27.3 |
| 30 | 59.0 | n/a | 98.8 | 32.8 | 28.2 |
| 31 | 62.3 | n/a | 104.5 | 34.5 | 29.2 |

At ss_cold, codes 28 to 31 starve the slow ring so far that four rising crossings do not fit in the 9 ns transient, so they have no figure. These codes are far above the band at that corner.

| corner | codes from 16 to 24 ps | largest step inside the band | monotonic |
|---|---|---|---|
| tt | 9 to 15 | 1.47 ps | yes |
| ss_cold | 4 to 9 | 1.42 ps | yes |
| ss_hot | 3 to 9 | 1.34 ps | yes |
| ff_cold | 18 to 24 | 1.48 ps | yes |
| ff_hot | 15 to 25 | 1.35 ps | yes |

The largest step counts every pair of adjacent codes with the lower LSB under 24 ps and the upper one over 16 ps.

## Budgets

On the schematic of the earlier string, at every corner the fast stage delay is inside its window, some code gives 16 ps or less and some code gives 24 ps or more, and the step inside the band is at most 1.48 ps. The drawn core's span and steps are in Trim on the drawn core. The string current is at most 13.6 µA, and the MIM capacitance is at least 2.23 pF.

What has not been run here: mismatch of the footers, the tap buffers or the string units, and any extracted layout. The stage mismatch is in the Mismatch section below, and the jitter of a ring stage, estimated from .noise with the extracted wiring, is on the Ring-stage jitter page.

## Mismatch

benches/blocks/ring_mismatch.sp runs the whole core subcircuit (circuits/core.spice and the blocks it instantiates) with the kit's device mismatch on (`.param MC_MM_SWITCH=1` after the `.lib` line and a fixed `.option seed`). The trim DAC is set to a fixed code through 50 Ω, and FREE rises through 50 Ω with a 100 ps edge into two or2_2 launch gates like the qualifier's, so both rings run free. Each fast tap drives one clkbuf_1 input as in the detect, and every other core output (CS0, CF0, TS0 to TS6 and FF0 to FF6) drives one inv_1.

The rise delay of stage k runs from the 50% fall of node k − 1 to the 50% rise of node k, and the fall delay from the 50% rise of node k − 1 to the 50% fall of node k (node 6 feeds stage 0). Both are averaged over laps 3 to 6. The stage delay is their mean, so a ring period is twice the sum of its seven stage delays. T_S and T_F are taken from the rising edges of node 0 over the same four laps, and LSB = (T_S − T_F)/7. The deck checks every edge it reads and ends with PASS or FAIL.

Run it with `python3 tools/ring_mismatch.py`, which writes one deck per seed into runs/scratch/mismatch with the corner's models (resistor and capacitor sections as in tools/ring_trim.py), runs seeds 1 to 8 at tt (code 12) and ss_cold (code 6) two at a time, and prints the tables below. One sample takes 1.5 to 2 min on one thread. `python3 tools/ring_mismatch.py --reuse` prints the tables again from the logs, and `--code` and a corner name run another case.

The core simulated was the working-tree version with uncommitted changes (`circuits/core.spice | 57 +++++++++++++++++++++++++++--------------------------`), in which the arbiters sit on the ring nodes and each node carries 2 fF of estimated wire. All figures in this section are from the schematic with mismatch.

Stage delay (mean of rise and fall) in ps per seed, tt, code 12.

| seed | s0 | s1 | s2 | s3 | s4 | s5 | s6 | f0 | f1 | f2 | f3 | f4 | f5 | f6 | T_S | T_F | LSB |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 87.8 | 87.7 | 87.6 | 86.9 | 87.4 | 88.6 | 88.8 | 77.4 | 76.5 | 76.5 | 75.6 | 76.5 | 75.6 | 76.4 | 1229.7 | 1069.3 | 22.91 |
| 2 | 88.2 | 87.9 | 86.7 | 87.1 | 87.5 | 88.0 | 88.2 | 76.8 | 76.7 | 77.3 | 75.6 | 75.4 | 75.9 | 76.1 | 1227.0 | 1068.1 | 22.70 |
| 3 | 88.2 | 88.3 | 87.2 | 86.5 | 88.0 | 88.0 | 89.2 | 75.7 | 74.9 | 76.6 | 76.7 | 76.2 | 76.3 | 76.5 | 1231.2 | 1066.2 | 23.57 |
| 4 | 87.6 | 87.5 | 87.9 | 87.7 | 88.6 | 87.9 | 88.1 | 76.6 | 75.8 | 75.5 | 75.1 | 75.0 | 75.8 | 76.2 | 1230.7 | 1060.5 | 24.31 |
| 5 | 87.3 | 88.9 | 87.6 | 86.8 | 87.8 | 87.2 | 88.0 | 76.4 | 76.2 | 76.2 | 77.1 | 77.2 | 76.0 | 76.0 | 1227.2 | 1070.3 | 22.42 |
| 6 | 87.4 | 86.1 | 87.4 | 87.1 | 87.0 | 87.5 | 86.7 | 76.2 | 76.0 | 75.8 | 76.3 | 75.6 | 75.4 | 75.3 | 1218.6 | 1061.4 | 22.46 |
| 7 | 86.5 | 86.7 | 87.8 | 86.7 | 85.8 | 87.0 | 88.1 | 75.7 | 77.9 | 76.3 | 76.3 | 76.6 | 76.2 | 75.1 | 1217.3 | 1068.3 | 21.29 |
| 8 | 86.5 | 87.8 | 87.6 | 87.1 | 87.5 | 88.2 | 87.9 | 76.9 | 78.3 | 75.7 | 76.2 | 76.4 | 77.0 | 75.5 | 1225.2 | 1072.2 | 21.86 |

Stage delay (mean of rise and fall) in ps per seed, ss_cold, code 6.

| seed | s0 | s1 | s2 | s3 | s4 | s5 | s6 | f0 | f1 | f2 | f3 | f4 | f5 | f6 | T_S | T_F | LSB |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 105.7 | 105.3 | 105.6 | 104.5 | 104.8 | 106.6 | 107.4 | 96.5 | 95.1 | 94.8 | 93.3 | 94.7 | 93.4 | 94.7 | 1479.8 | 1325.3 | 22.07 |
| 2 | 106.7 | 105.9 | 104.1 | 104.4 | 105.0 | 105.9 | 106.2 | 95.5 | 95.3 | 96.2 | 93.6 | 93.0 | 93.7 | 94.2 | 1476.5 | 1323.1 | 21.91 |
| 3 | 106.6 | 106.6 | 105.0 | 103.7 | 105.8 | 106.1 | 108.3 | 93.6 | 92.5 | 95.0 | 95.2 | 94.3 | 94.1 | 94.8 | 1484.3 | 1318.8 | 23.65 |
| 4 | 105.0 | 104.8 | 106.0 | 105.7 | 107.0 | 105.7 | 105.8 | 94.9 | 93.6 | 93.3 | 92.5 | 92.7 | 93.7 | 94.3 | 1480.2 | 1310.1 | 24.30 |
| 5 | 105.0 | 107.4 | 105.8 | 104.5 | 105.9 | 105.1 | 106.1 | 94.7 | 94.8 | 94.3 | 95.7 | 96.4 | 94.4 | 94.1 | 1479.5 | 1328.7 | 21.54 |
| 6 | 105.1 | 103.3 | 105.0 | 104.6 | 104.6 | 105.1 | 104.2 | 94.3 | 94.2 | 94.0 | 94.6 | 93.8 | 93.2 | 93.0 | 1463.8 | 1314.1 | 21.39 |
| 7 | 103.9 | 104.4 | 105.5 | 104.2 | 102.9 | 104.5 | 106.2 | 93.9 | 97.1 | 94.9 | 94.5 | 95.0 | 94.5 | 92.8 | 1462.8 | 1325.4 | 19.63 |
| 8 | 103.8 | 105.5 | 105.2 | 104.7 | 105.7 | 106.6 | 105.9 | 95.6 | 97.8 | 93.7 | 94.4 | 95.0 | 95.7 | 93.6 | 1474.5 | 1331.3 | 20.45 |

Mean and sigma over the eight seeds in ps, rise, fall and stage delay.

| stage | tt rise | tt fall | tt σ rise, fall, stage | ss_cold rise | ss_cold fall | ss_cold σ rise, fall, stage |
|---|---|---|---|---|---|---|
| s0 | 99.67 | 75.22 | 1.03, 0.81, 0.68 | 125.57 | 84.86 | 1.72, 1.21, 1.08 |
| s1 | 100.15 | 75.06 | 1.33, 0.85, 0.87 | 126.43 | 84.34 | 2.14, 1.12, 1.28 |
| s2 | 100.08 | 74.86 | 1.27, 0.96, 0.38 | 126.24 | 84.34 | 1.93, 1.17, 0.59 |
| s3 | 99.40 | 74.58 | 0.62, 0.86, 0.38 | 125.26 | 83.84 | 0.88, 1.05, 0.57 |
| s4 | 99.96 | 74.94 | 1.12, 0.95, 0.81 | 126.15 | 84.28 | 1.86, 1.22, 1.21 |
| s5 | 100.63 | 74.94 | 0.78, 0.81, 0.52 | 127.12 | 84.26 | 1.22, 0.96, 0.76 |
| s6 | 101.15 | 75.09 | 1.44, 0.63, 0.73 | 127.89 | 84.64 | 2.43, 0.86, 1.21 |
| f0 | 88.30 | 64.64 | 1.13, 0.64, 0.60 | 114.56 | 75.20 | 1.89, 0.81, 0.97 |
| f1 | 88.09 | 65.00 | 1.18, 1.30, 1.12 | 114.21 | 75.89 | 2.01, 1.87, 1.74 |
| f2 | 87.54 | 64.92 | 0.97, 1.00, 0.60 | 113.34 | 75.70 | 1.66, 1.35, 0.92 |
| f3 | 87.36 | 64.84 | 1.20, 0.52, 0.66 | 112.95 | 75.47 | 1.92, 0.81, 1.03 |
| f4 | 87.83 | 64.41 | 1.09, 1.11, 0.72 | 113.77 | 74.92 | 1.78, 1.49, 1.18 |
| f5 | 87.19 | 64.84 | 0.64, 0.68, 0.50 | 112.68 | 75.51 | 1.10, 0.81, 0.79 |
| f6 | 87.37 | 64.42 | 0.61, 0.86, 0.53 | 112.99 | 74.93 | 1.00, 1.08, 0.73 |

| quantity | tt mean | tt σ | ss_cold mean | ss_cold σ |
|---|---|---|---|---|
| T_S | 1225.86 ps | 5.28 ps | 1475.17 ps | 7.85 ps |
| T_F | 1067.04 ps | 4.13 ps | 1322.10 ps | 7.27 ps |
| LSB | 22.69 ps | 0.94 ps | 21.87 ps | 1.54 ps |

The sample-to-sample spread of the LSB is removed by the calibration, which measures T_S and T_F. What it cannot remove is the error of each comparison. The gain of comparison k is the fall delay of stage k − 1 plus the rise delay of stage k, slow ring less fast ring, and its error against the sample's own LSB is the stage-mismatch part of the DNL. Over the 56 comparisons of each corner that error has a sigma of 0.090 LSB at tt (largest −0.195 LSB) and 0.134 LSB at ss_cold (largest −0.307 LSB). At 3σ the ss_cold figure is 0.40 LSB, over the 0.3 LSB that the DNL budget gives stage mismatch and arbiter offset together, so this is a listed miss (doc/failures/ring-stage-mismatch.md). Eight seeds give each per-stage sigma to about ±25% and the pooled comparison sigma to about ±10%.

A copy of the tt seed 1 deck with `.param MC_MM_SWITCH=0`, run once in ngspice, gives slow stages from 87.56 to 87.63 ps and fast stages from 76.25 to 76.31 ps, with T_S 1226.7 ps, T_F 1068.3 ps and LSB 22.63 ps, so the spread in the tables comes from mismatch and not from the measurement. Laps 3 to 6 cover only one range of lead between the rings, so the dependence of the period on the arbiter state (doc/failures/arbiter-node-period.md) is not separated from the mismatch here.

With the arbiters on the ring nodes the stages are slower than in the trim sweep above, which still loads each tap with a 3 fF capacitor. The fast stage delay is 76.2 ps at tt (76.3 ps with mismatch off), above the 55 to 70 ps window of the Budgets table, and 94.4 ps at ss_cold, inside its 80 to 100 ps window. The LSB at code 12 (tt) is 22.7 ps against 20.0 ps in the trim table, and at code 6 (ss_cold) 21.9 ps against 19.4 ps, so the trim sweep must be run again with this load before its table stands for the new core.

What has not been run with mismatch: any other corner or code, the tap buffers' and arbiters' own timing, and any extracted layout.
