# Arbiter

The arbiter decides which of two rising edges came first. Input A is slow ring node S_k and input B is fast ring node F_k of the same number, taken directly from the ring with no buffer between. A cross-coupled pair of NAND2 gates forms a mutex whose outputs (LA, LB) idle high. The input that rises first pulls its own output low and blocks the other. A Seitz filter follows the mutex. Each filter inverter has its PMOS source on the opposite latch output, so a grant node rises only when the two latch outputs differ by more than a PMOS threshold, and both grants stay low while the latch is metastable. A two-inverter buffer on each grant keeps the external load off the latch and gives both outputs the same load.

The circuit is in circuits/arbiter.spice and is symmetric device for device. The detection page describes how the grants are stored and read.

| port | direction | function |
|---|---|---|
| A | input | slow ring node k, rising edge compared |
| B | input | fast ring node k, rising edge compared |
| A_FIRST | output | high while A holds the grant (slow first), loaded by one inv_1 |
| B_FIRST | output | high while B holds the grant (fast first), drives FF_k to the detect block |
| VDD, VSS | supply | 1.71 to 1.89 V |

## Operation

With both inputs low both grants are low. The input that rises first while the other is low gets its grant and holds it for as long as it stays high, even after the other input rises. If the holder falls while the other input is high, the grant passes to the other input after the hand-over time. When both inputs are low again both grants fall. Only rising edges are compared, so you can leave both inputs idling high or low.

Note that with both inputs high at power-up the mutex state is undefined until one input falls. The coincidence logic must not read the arbiter before the rings have launched.

## Change of input point

The arbiters used to take their inputs from the tap buffer outputs. They now sit on the ring nodes, and the tap buffers drive only the digital taps. Two effects made the change necessary. The delay mismatch of the tap buffers' input devices entered every decision, and past about half a slow lap of lead the grant that the arbiter hands to the fast input after the slow input falls fired false coincidences when the decision was stored from the grant alone. The detection page gives the decision bits that cover the second effect.

The arbiter circuit is unchanged. Its inputs now see ring-node edges (about 110 ps from 10 to 90 % at tt in the sweep below, against 43 ps from the old tap buffer in the earlier sweep), so the offset from its own mismatch grows (see Mismatch below). Each ring node now carries the arbiter's input devices itself, and its wire estimate in the core is 2 fF.

## Sizes

Every device has L = 0.15 µm. The first widths came from sizing runs at tt with the lead-sweep testbench below. The cross pair, the filter PMOS and the first buffer's pull-down were widened for the drawn latch and grant nets (see Drawn arbiter), and the input PMOS for the latch restore.

| devices | W (µm) | reason |
|---|---|---|
| cross-coupled NMOS (output end of the stack) | 2.0 | regenerates against about 10 fF of drawn wiring on each latch net, and is no taller than the 2 µm output PMOS that sets the row height |
| input NMOS (source end of the stack) | 0.84 | pulls the latch down within one input edge, small pin load |
| cross-coupled PMOS | 2.0 | the other half of the regenerative gain, and holds the latch net up as the source of the other side's filter while that side is granted |
| input PMOS | 1.0 | restores the latch output after the input falls, within a lap with the drawn wiring (Arbiter latch not restored between laps) |
| filter PMOS | 2.0 | charges about 7 fF of drawn wiring on the grant node |
| filter NMOS | 0.42 | holds the grant node low while LA and LB are together |
| buffer inverter 1 | N 2.0, P 0.42 | low trip point catches the slow filter edge early, and drives 6 fF of drawn wiring |
| buffer inverter 2 | P 2.0, N 0.42 | fast grant rise into the detect gates |

The buffers are skewed for a fast rising grant because only the rising grant is timed. The first sizing was too slow for the coincidence clock, as described in the failure note on the slow grant.

## Drawn arbiter

Each arbiter fills one PMOS row and one NMOS row of its slice, with the gate channel between them, and its B half is the mirror image of its A half about the slice centre. From the slice edge the A half holds the second output inverter, the first output inverter, the input pair, the cross pair and the filter in columns 0 to 4. The input pair stands under the ring node's met3 drop, with its supply strip directly beneath the drop, so that the drop passes over no latch or grant strip. The slow node lands on the top track of the gate channel, next to the PMOS row that its drop comes through, and the fast node on the bottom track, so neither drop runs through the channel. The latch nets take the tracks next to the arbiter rows in the channels above and below. Their met3 links and those of the grant nets sit in the middle of the slice, and a VSS shield link runs between each drop and them over the height of the arbiter.

The table compares the extraction of the drawn core before this arrangement (commit af34aac, same layout as a636940) with the current one (commit 69ff21d), both from `make node-caps`. The arbiter figures are those of slice 3 and are the same in every slice within 0.05 fF. The state-dependent coupling is the sum of a ring node's capacitance to its arbiter's latch, grant, grant-bar, source and output nets.

| net | before (fF) | after (fF) |
|---|---|---|
| latch LA, LB | 11.23, 11.81 | 10.11, 10.30 |
| LA to LB | 3.35 | 1.77 |
| LA to GA | 2.20 | 2.39 |
| grant GA, GB | 6.99, 7.11 | 7.21, 7.28 |
| grant-bar GAB, GBB | 5.40, 5.39 | 6.11, 6.06 |
| S3 to GA, GAB, LB, LA | 0.77, 0.50, 0.52, 0.27 | 0.26, 0.37, 0.19, 0.11 |
| F3 to GB, GBB, LB, LA | 1.02, 0.67, 0.50, 0.29 | 0.27, 0.38, 0.03, 0.19 |
| state-dependent coupling of S_k, F_k | 2.20 to 2.23, 2.51 | 1.06 to 1.09, 1.01 |
| ring nodes S_k, F_k | 11.61 to 13.30, 11.85 to 13.59 | 10.97 to 12.66, 10.73 to 12.46 |

## Results on the extracted core

The core testbench (tools/arbiter_core.py) simulates the extracted core with the schematics of the qualifier, the trim DAC, the detect block and the lap counters around it, at the corner's trimmed code. START and STOP come through 50 Ω with 100 ps edges, ARM and CLR_N rise at 2 ns, and every output of the detect block and the lap counters carries an inv_1. Edges are read at 50 % of VDD.

### Grant margin

The margin is the time from the 50 % rise of FF_k to the 50 % rise of TF_k+4 at the core's ports, for a comparison in which fast node k rises ahead of slow node k by the given lead. A first conversion with STOP 0.3 ns after START finds the first comparison past the first lap with the fast edge ahead. STOP is then moved by the difference between its lead and the wanted one, up to three times, until that comparison's lead is within 0.3 ps of it. The table gives the margin in ps and, in parentheses, the lead reached in ps.

| corner | TRIM | lead 2 ps | lead 5 ps | lead 10 ps | lead 20 ps |
|---|---|---|---|---|---|
| tt, before | 10 | no grant (2.06) | −254.3 (5.02) | 76.7 (10.07) | 168.5 (19.96) |
| ss_cold, before | 5 | no grant (1.96) | no grant (4.99) | −172.8 (9.82) | 91.6 (19.75) |
| ss_hot, before | 3 | no grant (2.00) | no grant (4.98) | 3.2 (9.74) | 174.7 (19.87) |
| ff_cold, before | 18 | no grant (1.88) | −20.4 (5.12) | 85.9 (10.16) | 145.9 (20.07) |
| ff_hot, before | 17 | no grant (2.22) | 6.7 (5.22) | 123.3 (10.04) | 184.6 (19.71) |
| tt | 6 | 294.7 (2.11) | 318.0 (4.82) | 344.7 (9.87) | 374.9 (20.26) |
| ss_cold | 2 | 304.8 (1.88) | 357.5 (4.94) | 409.3 (10.29) | 458.1 (20.04) |
| ss_hot | 0 | 380.0 (1.97) | 411.3 (5.24) | 440.2 (9.87) | 478.8 (20.22) |
| ff_cold | 16 | 222.9 (1.88) | 246.1 (4.94) | 267.2 (10.04) | 289.7 (20.15) |
| ff_hot | 13 | 248.3 (1.98) | 272.0 (5.06) | 293.1 (10.03) | 316.2 (20.20) |

The rows without a note are from the extraction of commit 69ff21d (`python3 tools/arbiter_core.py margin`, position 5 at tt and the fast corners, position 0 at the slow ones). The "before" rows are from the extraction of commit a636940, whose layout is that of af34aac, at position 4 at tt, 5 at the slow corners and 3 at the fast ones, run with the same tool (tt at 5 ps steps and a 0.5 ns first interval, with an earlier version of the tool). There the slow input still won at a 2 ps fast lead at every corner, and at 5 ps at the slow corners, so the store found no fast-first grant, and where a grant came it was mostly after the store clock or less than 200 ps ahead of it even at a 20 ps lead. The margin must be at least 200 ps at a 2 ps lead, and the lowest is 222.9 ps at ff_cold. The fast corners ran one code above the one that the `lsb` row trims to on this extraction (15 and 12), which moves only the slow ring's falling edges.

### Ring period and arbiter state

Each ring node drives its arbiter's input devices directly and couples to its internal nets, so the ring periods depend on which input wins. The period testbench times laps 2 to 6 of node 0 after the launch in three states: both rings launched together through FREE, so that the fast edges lead by 0.2 to 0.8 ns and every fast input wins; STOP 1.35 slow laps after START, so that the slow edges lead by 0.45 ns at the start of the timed laps and the edges meet at their end, with every slow input winning until then; and the slow ring alone. Note that the idle fast ring rests with its even nodes high, so with the slow ring alone the slow input loses at positions 0, 2, 4 and 6 and wins at the others. The spread is the largest difference between the mean lap periods of a ring's states.

| corner, extraction | ring | together (ps) | slow leads (ps) | slow alone (ps) | spread (ps) |
|---|---|---|---|---|---|
| tt, before | T_S | 1970.03 | 1965.19 | 1959.70 | 10.33 |
| tt, before | T_F | 1831.45 | 1829.39 | | 2.06 |
| ss_cold, before | T_S | 2448.27 | 2444.91 | 2434.44 | 13.83 |
| ss_cold, before | T_F | 2307.54 | 2305.35 | | 2.19 |
| tt | T_S | 1895.51 | 1896.74 | 1892.88 | 3.85 |
| tt | T_F | 1751.16 | 1763.87 | | 12.71 |
| ss_cold | T_S | 2346.48 | 2346.18 | 2341.47 | 5.01 |
| ss_cold | T_F | 2203.04 | 2218.29 | | 15.25 |

The "before" rows are from the extraction of commit a636940 at codes 10 (tt) and 5 (ss_cold) and the others from that of commit 69ff21d at codes 6 and 2, all with `python3 tools/arbiter_core.py period`. Within one state the laps also move by up to 12 ps at tt, because the edges of the two rings slide past each other by one LSB a comparison.

The spread is not under 1.5 ps. The slow ring's fell by a factor of 2.7 at tt and 2.8 at ss_cold, with the ring node's coupling to the arbiter's switching nets down from 2.2 to 1.1 fF, but the fast ring's rose from 2.1 to 12.7 ps at tt and from 2.2 to 15.3 ps at ss_cold. What is left is mostly the input devices: a losing input discharges its stack node within its own edge and a winning one does not, and before the change the fast node's coupling to GB, GBB and LB happened to offset that (Fast ring slower while its arbiters lose). A smaller input PMOS did not help and slowed the latch restore.

### Latch restore

The period testbench also reads both latch nets of arbiter 0 150 ps ahead of the first input edge of every comparison after the first fast lap. With both rings launched together they were at least 1.66 V at tt and 1.70 V at ss_cold. With the slow edges leading they were at 1.78 V or more at tt at every comparison with a slow lead under 0.4 ns. At the first timed comparison (slow lead 0.45 ns) LB was at 1.47 V, because the grant had passed to B after the slow input fell in the comparison before, with a lead of 0.59 ns, and LB had not come back by the next slow edge. The lowest at ss_cold was 1.65 V, against 1.66 V before the change. A latch net left that low favours its own side only at the next comparison, where the slow edge still leads by hundreds of picoseconds.

## Lead-sweep testbench

The lead-sweep testbench (benches/blocks/arbiter_sweep.sp) gives each input a ring-like node. A testbench source drives, through 50 Ω with a 100 ps edge, two ring stages in series (ring_slow_stage for A, with VBN from the trim DAC at the corner's code, and ring_fast_stage for B). The second stage's output is the arbiter input and is loaded as a ring node is: the next ring stage, one tapbuf and 2 fF of wire. The first stage's output carries the same loads and 2 fF more for its own arbiter pin. Each node's tap buffer drives two buf_2 drivers, as in the core.

The registered decision is the detect path. B_FIRST drives an or2_1 (B) and an a21o_1 with the A node's slow tap (G), and both go into sky130_fd_sc_hd__dfsbp_1 flip-flops. Their clock comes from a third fast ring-like node that rises 4 t_f after node B (t_f is measured on the B chain in a first run), through its tapbuf, buf_2 and a clkbuf_1 that also drives a dfrbp_1 clock pin and a nor2_1 input. A_FIRST carries one inv_1.

The lead is the time by which node A's 50 % crossing precedes node B's. The bench bisects on the source timing corrected for the two chains' delay difference, and then refers each threshold to the nodes with the leads measured at the sweep points within 1 ps of it.

## Results on the schematic

The runs below were made on the schematic with the 0.42 µm input PMOS and the first sizes, before the core was drawn. They were not repeated with the 1.0 µm device or on the extracted core.

All figures are from the schematic, with the lead-sweep testbench run by `python3 tools/arbiter_sweep.py` at the corners below. The first three are the corners of the corner list (tt, ss_cold and ff_cold). The crossed ones are sf and fs at 1.8 V and 27 °C with nominal resistors and capacitors, ss at 1.89 V and −40 °C with high ones (ss_1v89_cold) and ff at 1.71 V and 85 °C with low ones (ff_1v71_hot).

| corner | t_f (ps) | node edge, 10 to 90 % (ps) | store clock after node B (ps) | threshold at the nodes (ps) | B flip − threshold (ps) | G flip − threshold (ps) | hand-over A to B (ps) | hand-over B to A (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 75.0 | 109.5 | 545.1 | +0.315 | -0.001 | -0.002 | 347.3 | 332.0 |
| ss_cold | 93.5 | 134.7 | 713.6 | +0.097 | -0.103 | -0.117 | 491.6 | 475.2 |
| ff_cold | 57.8 | 90.8 | 422.7 | +0.112 | 0.000 | 0.000 | 264.2 | 250.3 |
| sf | 78.1 | 124.3 | 561.6 | +0.032 | -0.001 | -0.002 | 395.6 | 380.6 |
| fs | 72.9 | 100.0 | 540.3 | +0.726 | -0.001 | -0.001 | 320.7 | 304.8 |
| ss_1v89_cold | 73.7 | 109.0 | 568.7 | +0.086 | -0.007 | -0.010 | 392.1 | 380.2 |
| ff_1v71_hot | 74.0 | 107.9 | 522.2 | +0.699 | 0.000 | -0.001 | 310.3 | 288.9 |

The threshold is bisected to 0.001 ps and lies within 0.73 ps of zero at every corner. It is not exactly zero because the two inputs see different edges (the slow node's rise follows a starved fall). The registered flips of both B and G lie within 0.12 ps of the threshold, far inside the ±5 ps that the coincidence sampling needs, because the store clock comes 4 t_f plus three buffer delays after node B, which leaves the arbiter 420 to 710 ps. The hand-over time runs from the holder's 50 % fall to the new grant's 50 % rise and does not depend on the lead.

Resolution time is measured from the earlier node's 50 % crossing to the winning grant's 50 % crossing, for A first and B first (ps).

| lead from threshold (ps) | tt | ss_cold | ff_cold | sf | fs | ss_1v89_cold | ff_1v71_hot |
|---|---|---|---|---|---|---|---|
| ±0.5 | 271.4 / 274.4 | 458.7 / 463.0 | 198.5 / 201.2 | 283.0 / 286.5 | 268.7 / 271.5 | 306.5 / 310.1 | 248.6 / 251.6 |
| ±1 | 251.3 / 254.3 | 400.2 / 404.6 | 184.4 / 187.4 | 261.6 / 265.3 | 249.2 / 251.9 | 279.5 / 283.0 | 230.8 / 233.6 |
| ±2 | 231.5 / 234.6 | 349.1 / 353.4 | 169.7 / 172.6 | 240.8 / 244.3 | 230.1 / 232.8 | 253.6 / 257.0 | 213.0 / 216.0 |
| ±5 | 205.9 / 208.9 | 294.2 / 298.5 | 151.6 / 154.5 | 213.9 / 217.2 | 205.2 / 207.7 | 221.3 / 225.2 | 190.5 / 193.4 |
| ±10 | 187.6 / 190.6 | 261.7 / 266.1 | 137.9 / 140.7 | 194.2 / 197.8 | 187.8 / 190.0 | 199.7 / 203.1 | 174.2 / 176.8 |
| ±20 | 172.4 / 175.2 | 239.1 / 242.9 | 128.6 / 131.0 | 176.6 / 179.5 | 174.4 / 176.9 | 184.1 / 187.3 | 160.1 / 162.3 |
| ±100 | 160.9 / 164.4 | 229.0 / 233.9 | 117.6 / 120.4 | 162.9 / 166.7 | 163.7 / 166.7 | 173.4 / 177.2 | 148.1 / 151.1 |
| ±300 | 156.4 / 159.2 | 212.0 / 216.2 | 117.3 / 119.4 | 157.4 / 160.5 | 159.3 / 161.5 | 166.5 / 169.8 | 145.3 / 147.4 |

Both grants stayed below 20 % of VDD at every point of every sweep, so the filter passed no runt. At every point B held the grant after A fell, and both grants were low once both inputs were low. With B first by 300 ps the G flip-flop stored 0 at tt, ff_cold, fs, ss_1v89_cold and ff_1v71_hot, where slow tap A was not yet high at the store, and 1 at ss_cold and sf, where it was. Both are correct for G.

### Mismatch

The offset testbench (benches/blocks/arbiter_mismatch.sp) turns on the kit's mismatch with `.param MC_MM_SWITCH=1` after the model line and seeds it with `.option seed=N`. It bisects the arbiter threshold and the registered flip of B for each seed and refers both to the nodes, because the driving stages mismatch as well. It has been run for three seeds at tt only (`python3 tools/arbiter_sweep.py --corners --mismatch 3`, schematic).

| seed | 1 | 2 | 3 |
|---|---|---|---|
| threshold at the nodes (ps) | −0.432 | −2.913 | +1.320 |
| registered flip at the nodes (ps) | −0.434 | −2.915 | +1.318 |

The standard deviation over the three seeds is 2.13 ps. Three samples bound it only loosely, but they agree with the core figures below.

The offset that the converter sees is measured on the whole core as well, with every arbiter on its own ring nodes and the detect block storing the decisions. Its standard deviation over seven positions and five seeds is 2.34 ps at tt and 3.10 ps at ss_cold (schematic), over the 1.5 ps rms budget. The detection page gives the figures and their runs.

## Running the testbenches

You can run the sweep with `python3 tools/arbiter_sweep.py --corners tt ss_cold ff_cold`, or add `sf fs ss_1v89_cold ff_1v71_hot` for the crossed corners. `--mismatch N` adds N seeds of benches/blocks/arbiter_mismatch.sp at each corner of `--mismatch-corners` (tt by default). The script takes the corner's models (ss with high and ff with low resistor and capacitor corners) from tools/ring_trim.py, writes its decks and logs to runs/scratch/arbiter/sweep/, runs at most three ngspice processes, prints the tables above and exits non-zero when a measure fails or a check does not hold. A corner takes 3 to 12 min in one ngspice process. The decks are written for tt with relative includes, so you can also run one with `ngspice -b` from benches/blocks.

The core testbench runs with `make arbiter-core`, which extracts the core (`make node-caps`) and then calls `python3 tools/arbiter_core.py margin` at the five corners and `python3 tools/arbiter_core.py period` at tt and ss_cold. Each corner first searches its TRIM code on the extraction, as the `lsb` bench does; `ARBITER_CODES="--code tt=6 --code ss_cold=2"` skips that search. `--netlist` runs another extraction (or `schematic`, the schematic core) and `--out` sets the run folder (build/arbiter_core by default). The tool writes its decks, logs and waveforms there, runs at most three ngspice processes, prints the tables above, writes them to margin.json or period.json, and exits 1 when a grant margin at a 2 ps lead is under 200 ps or a grant is missing, and 2 when a run or a measure fails. A margin corner takes 20 to 30 min and a period corner about 10 min.
