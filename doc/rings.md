# Rings and trim DAC

Both rings have seven NAND2 stages of the same size. Stage k takes node k − 1 on its A input (node 6 for stage 0) and EN (stage 0) or VDD (the others) on its B input. With EN low the rings rest at 1, 0, 1, 0, 1, 0, 1 on nodes 0 to 6, and a rising EN makes node 0 fall first. Each slow stage has an NMOS footer at the bottom of its pull-down stack, with its gate on VBN, so only the falling edge is starved. The LSB is therefore the added fall delay of one slow stage, (T_S − T_F)/7. The trim DAC sets VBN from a 5-bit code. VBN falls as the code rises, so the LSB rises with the code.

Every figure below is from the schematic, with junction areas and the estimated wire loads of the core. Nothing here has been simulated with mismatch or after extraction.

## Interfaces

| subcircuit | ports |
|---|---|
| ring_fast | EN N0 N1 N2 N3 N4 N5 N6 VDD VSS |
| ring_slow | EN VBN N0 N1 N2 N3 N4 N5 N6 VDD VSS |
| tapbuf | A Y VDD VSS |
| trim_dac | T0 T1 T2 T3 T4 VBN VDD VSS (T0 is the LSB of TRIM[4:0]) |

Each ring node must be loaded exactly as in the core: the next stage, one tapbuf input and 1.5 fF of wire. Each tapbuf output drives one arbiter input (3 fF until the arbiter is placed), one sky130_fd_sc_hd__buf_2 and 3 fF of wire. VBN drives the seven footer gates of ring_slow and nothing else.

## Sizes

All lengths and widths are in µm. The tables are written by `python3 tools/tables.py --out doc/tables` (about 2 min 40 s with two ngspice processes).

| device | W | L | reason |
|---|---|---|---|
| stage PMOS (A and B) | 2.5 | 0.2 | L sets t_f in its window (doc/tables/nand_delay.csv), W above minimum for matching |
| stage NMOS (A and B) | 2.0 | 0.2 | same stack in both rings |
| footer NMOS | 4.0 | 0.15 | wide, so that the LSB at the top code stays under 16 ps at ss_hot (doc/tables/footer_delay.csv) |
| tapbuf input PMOS, NMOS | 0.84, 0.42 | 0.15 | small load on the ring node |
| tapbuf output PMOS, NMOS | 2.0, 1.0 | 0.15 | fan-out of about 3, drives about 10 fF |
| string unit, res_high_po | 1.41 | 1 | 320 equal units, about 510 Ω each at tt |
| select switches, NMOS and PMOS | 1.5 | 0.15 | five in series add about 50 kΩ at ss_hot |
| code inverters | 0.84, 0.42 | 0.15 | static lines |
| cap_mim_m3_1 | 25 | 25 | two plates, 1250 µm² |

## Trim string

The 32 taps sit on a string of 320 equal units, so the tap ratios do not depend on the resistor corner or on temperature. Tap 0 is 20 units below VDD (VBN/VDD 0.9375) and tap 31 is 164 units above VSS (VBN/VDD 0.5125). The taps are spaced unevenly, from 25 units near the top to one unit near the bottom, because the LSB moves much faster with VBN at the fast corners (doc/tables/dac_taps.csv). A uniform string could not hold the step under 2 ps, as recorded in doc/failures/dac-uniform-string.md.

The string current, from benches/blocks/dac_vbn.sp, is 11.1 µA at tt, 9.2 µA at ss_hot and 13.6 µA at ff_cold (1.89 V, low resistor corner, −40 °C).

The MIM capacitance is 2.53 pF at the nominal capacitor corner and 2.23 pF at the low one, from the kit's model parameters. That gives kT/C of 44 µV and 47 µV rms at 85 °C. The .noise run of benches/blocks/dac_noise.sp at code 16 shows a flat output density, as thermal noise of the string and switches gives (about 43 nV/√Hz at 85 °C, equal to 4kTR of about 90 kΩ). Its integrated output noise is 41.5 µV rms (ss models with nominal passives), 39.3 µV rms (ss_hot passives) and 45.0 µV rms (ff_hot passives).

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

At every corner the fast stage delay is inside its window, some code gives 16 ps or less and some code gives 24 ps or more, and the step inside the band is at most 1.48 ps. The string current is at most 13.6 µA, and the MIM capacitance is at least 2.23 pF.

What has not been run: mismatch of the stages, the footers, the tap buffers or the string units (the stage mismatch budget of 0.2 LSB at 4.9 ns is still open), jitter from .noise of the ring stages, and any extracted layout. The trim sweep uses a fixed 3 fF capacitor in place of the arbiter input.
