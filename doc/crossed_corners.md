# Crossed corners

The five locked corners pair slow transistors with 1.71 V and high resistor and capacitor corners, and fast transistors with 1.89 V and low ones. The specification's ranges (1.71 to 1.89 V, −40 to 85 °C) also allow the crossings below, which CI does not run. The shortest bench of each block was run once at the crossings listed in its table, on the schematic, and the figures are held to the architecture's Budgets table. They are a record, not locked rows, and the last section lists what was not run.

| corner | transistors | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| sf_cold, sf_hot | sf | 1.80 V | −40, 85 °C | nominal |
| fs_cold, fs_hot | fs | 1.80 V | −40, 85 °C | nominal |
| ss_1v89_cold, ss_1v89_hot | ss | 1.89 V | −40, 85 °C | high |
| ff_1v71_cold, ff_1v71_hot | ff | 1.71 V | −40, 85 °C | low |
| ff_rchigh_cold, ff_rchigh_hot | ff | 1.89 V | −40, 85 °C | high |
| ss_rclow_cold, ss_rclow_hot | ss | 1.71 V | −40, 85 °C | low |

## Running the crossings

The corner table is in tools/ring_trim.py, and tools/crossed.py uses it for the other decks. Each deck is copied into the run folder with the corner's library section (the resistor and capacitor sections swapped as for the trim sweep), its `.temp` and its supply parameter. The lap and detect benches are written as wrappers in the form of the locked ones. Their tap sources take t_f from the trim sweep at the same corner, rounded down to 5 ps and less 5 ps. That keeps them 5 to 10 ps under the ring, close to the 4 to 7 ps of the locked wrappers. The tap edge is 60 ps at ss, 30 ps at ff and 40 ps at sf and fs.

| what | command | time on one thread |
|---|---|---|
| trim sweep, all twelve crossings | `python3 tools/ring_trim.py --crossed --run runs/scratch/crossed` | 4 to 8 min a corner |
| every other block, all crossings | `python3 tools/crossed.py --block dac laps detect control --all` | dac 20 s, control 6 min, laps about 13 min a corner |
| everything, trim sweep first | `python3 tools/crossed.py --all` | |
| one block at one corner | `python3 tools/crossed.py --block laps --corner fs_cold` | |
| tables again from finished sweeps | `python3 tools/crossed.py --block rings --reuse-rings --all` | |

Both scripts run two ngspice processes at a time, print one line per deck, write the decks, logs and CSV tables into runs/scratch/crossed, and exit non-zero when any bench fails or any figure misses its budget. The logic benches contain no kit resistor or capacitor, so tools/crossed.py does not run them at ff_rchigh and ss_rclow, which give the same netlists as ff_cold, ff_hot, ss_cold and ss_hot.

## Rings and trim DAC

Run: benches/blocks/ring_trim.sp through `python3 tools/ring_trim.py --crossed`, schematic, one transient per code. The budget is a span from 16 ps or less to 24 ps or more and a DAC step of at most 2 ps between codes inside the band (the lower code under 24 ps and the upper over 16 ps).

| corner | t_f (T_F/14) | LSB at code 0 | LSB at code 31 | codes from 16 to 24 ps | code nearest 20 ps | largest step in the band | result |
|---|---|---|---|---|---|---|---|
| sf_cold | 69.4 ps | 8.3 ps | 58.0 ps | 11 to 16 | 14 (20.2 ps) | 2.39 ps (16 to 17) | miss |
| sf_hot | 71.0 ps | 9.8 ps | 38.7 ps | 10 to 17 | 14 (20.4 ps) | 1.49 ps (16 to 17) | pass |
| fs_cold | 62.4 ps | 8.6 ps | 126.8 ps | 8 to 12 | 11 (20.1 ps) | 2.75 ps (12 to 13) | miss |
| fs_hot | 67.7 ps | 10.1 ps | 67.9 ps | 7 to 13 | 11 (19.9 ps) | 1.60 ps (11 to 12) | pass |
| ss_1v89_cold | 66.1 ps | 8.6 ps | 76.4 ps | 10 to 15 | 12 (19.2 ps) | 1.61 ps (12 to 13) | pass |
| ss_1v89_hot | 71.3 ps | 10.4 ps | 47.2 ps | 7 to 16 | 12 (20.2 ps) | 1.84 ps (16 to 17) | pass |
| ff_1v71_cold | 64.3 ps | 7.2 ps | 84.1 ps | 11 to 15 | 13 (20.0 ps) | 1.85 ps (12 to 13) | pass |
| ff_1v71_hot | 66.8 ps | 9.7 ps | 56.5 ps | 8 to 15 | 12 (20.3 ps) | 1.43 ps (11 to 12) | pass |
| ff_rchigh_cold | 52.0 ps | 6.0 ps | 34.6 ps | 18 to 24 | 20 (19.4 ps) | 1.49 ps (20 to 21) | pass |
| ff_rchigh_hot | 56.8 ps | 8.0 ps | 29.2 ps | 15 to 25 | 20 (20.4 ps) | 1.35 ps (25 to 26) | pass |
| ss_rclow_cold | 83.8 ps | 10.9 ps | no figure | 4 to 9 | 6 (19.4 ps) | 1.42 ps (6 to 7) | pass |
| ss_rclow_hot | 85.4 ps | 12.9 ps | 104.4 ps | 3 to 9 | 5 (19.6 ps) | 1.34 ps (2 to 3) | pass |

Every sweep is monotonic. At ss_rclow_cold codes 28 to 31 give no figure because four rising crossings do not fit in the 9 ns transient, as at ss_cold, and those codes are far above the band. The string ratios do not depend on the resistor corner and the MIM capacitor does not enter the period, so ff_rchigh and ss_rclow repeat ff_cold, ff_hot, ss_cold and ss_hot to within 0.1 ps.

The two misses are recorded in doc/failures/trim-step-crossed-corners.md. At fs_cold the three steps from code 10 to 13 are 2.22, 2.53 and 2.75 ps, and at sf_cold the step from code 16 to 17 is 2.39 ps. The code nearest 20 ps still lies within 0.3 ps of it at both corners. At ff and 1.71 V the 20 ps point moves to code 13 at −40 °C (12 at 85 °C) with steps of at most 1.85 ps, and at ss and 1.89 V codes 10 to 13 step by 1.51, 1.60 and 1.61 ps (−40 °C) and 1.24, 1.22 and 1.15 ps (85 °C). Neither crossing misses the step budget in this sweep.

## DAC operating point

Run: benches/blocks/dac_vbn.sp through `python3 tools/crossed.py --block dac`, schematic, operating point at each code. The budget is a string current under 40 µA.

| corner | VBN at code 0 | VBN at code 31 | largest string current | result |
|---|---|---|---|---|
| sf_cold | 1.6875 V | 0.9225 V | 11.3 µA | pass |
| sf_hot | 1.6875 V | 0.9225 V | 10.9 µA | pass |
| fs_cold | 1.6875 V | 0.9225 V | 11.3 µA | pass |
| fs_hot | 1.6875 V | 0.9225 V | 11.0 µA | pass |
| ss_1v89_cold | 1.7719 V | 0.9686 V | 10.5 µA | pass |
| ss_1v89_hot | 1.7719 V | 0.9686 V | 10.2 µA | pass |
| ff_1v71_cold | 1.6031 V | 0.8764 V | 12.3 µA | pass |
| ff_1v71_hot | 1.6031 V | 0.8764 V | 12.0 µA | pass |
| ff_rchigh_cold | 1.7719 V | 0.9686 V | 10.4 µA | pass |
| ff_rchigh_hot | 1.7719 V | 0.9686 V | 10.2 µA | pass |
| ss_rclow_cold | 1.6031 V | 0.8764 V | 12.5 µA | pass |
| ss_rclow_hot | 1.6031 V | 0.8764 V | 12.1 µA | pass |

VBN falls with the code at every corner. It stays at the string's tap ratio (0.9375 and 0.5125 of VDD at codes 0 and 31), so the supply alone sets it.

## Lap counters

Run: benches/blocks/laps_common.sp in a corner wrapper through `python3 tools/crossed.py --block laps`, schematic. The bench counts 64 fast laps and then finds the shortest clock period at which a copy of the first NF_R flop still counts. The budget is a clock-to-Q plus setup at least 15% under T_F. The bisection's shortest trial is half of T_F, so a flop that counts at every trial is reported as a margin of at least 49.8%.

| corner | t_f of the taps (ring) | T_F | counts NF_R, NF_F, NS_R, NS_F (edges before FIRE) | first-flop clock-to-Q | shortest period | margin | bench | result |
|---|---|---|---|---|---|---|---|---|
| sf_cold | 60 ps (69.4 ps) | 0.84 ns | 0, 1, 56, 56 (0, 1, 55, 56) | 319 ps | 422 ps | at least 49.8% | FAIL | margin pass, NS_R miss |
| fs_cold | 55 ps (62.4 ps) | 0.77 ns | 0, 1, 55, 55 (0, 1, 55, 55) | 269 ps | 387 ps | at least 49.8% | PASS | pass |
| ff_1v71_cold | 55 ps (64.3 ps) | 0.77 ns | 0, 1, 55, 55 (0, 1, 55, 55) | 254 ps | 387 ps | at least 49.8% | PASS | pass |

At sf_cold NS_R read one count over the slow rising edges before FIRE. This is the listed miss of the lap benches at ss_cold and ss_hot in the Logic blocks guide (Lap counters): the 56th slow rising edge comes 120 ps after FIRE and the gating latch still passes it. The decoder takes its gate time from the ring nodes, so the miss shifts no reading.

## Coincidence detect

Run: benches/blocks/detect_common.sp in a corner wrapper through `python3 tools/crossed.py --block detect --corner sf_cold --run runs/scratch/detect`, schematic. The bench drives the fast and the slow taps of the two-bit detect and runs the four intervals of the locked decks (0.11, 0.51, 2.25 and 4.89 ns). The budget is FIRE at the expected comparison and POS at every interval, with a positive setup margin and data hold at the coincidence flop.

| corner | t_f of the taps (ring) | FIRE as expected | FIRE latency in comparisons | smallest setup margin | smallest data hold after clock | bench | result |
|---|---|---|---|---|---|---|---|
| sf_cold | 60 ps (69.4 ps) | 4 of 4 | 12.23 to 12.39 | 163 ps | 571 ps | PASS | pass |

The bisection put the setup time of the coincidence flop at 26.6 ps and QARM fell 255 ps after FIRE. The taps run at the 60 ps of detect_tt, and the latency of 1468 to 1487 ps is 64 to 72 ps longer than there, so the cells alone add about half a comparison. The detect was not run at fs_cold, ss_1v89_cold or ff_1v71_hot, which the last section lists.

## Control

Run: benches/blocks/control_tt.sp through `python3 tools/crossed.py --block control`, schematic, CLK at 200 MHz through 50 Ω with 100 ps edges. The control netlist and its bench were the working-tree versions with uncommitted changes (`circuits/control.spice | 37`, a catch flop on each launch enable, and the matching bench with LAUNCH_S and LAUNCH_F). The budgets are FIRE to READY within 5 CLK cycles and CLK-driven power under 0.3 mW.

| corner | FIRE to DONE, CLK edge | FIRE to READY, CLK edges (both conversions) | timeout DONE, CLK edge | DONE, clear and ARM widths in cycles | power idle, during timeout | bench | result |
|---|---|---|---|---|---|---|---|
| sf_cold | 3 (2.40 cycles) | 5, 5 | 9 | 1.01, 1.04, 0.99 | 57.3 µW, 80.7 µW | PASS | pass |
| sf_hot | 3 (2.39 cycles) | 5, 5 | 9 | 1.01, 1.03, 0.99 | 60.1 µW, 85.0 µW | PASS | pass |
| fs_cold | 3 (2.39 cycles) | 5, 5 | 9 | 1.00, 1.01, 1.00 | 57.3 µW, 80.3 µW | PASS | pass |
| fs_hot | 3 (2.39 cycles) | 5, 5 | 9 | 1.00, 1.01, 1.00 | 59.7 µW, 84.4 µW | PASS | pass |
| ss_1v89_cold | 3 (2.40 cycles) | 5, 5 | 9 | 1.01, 1.02, 0.99 | 62.2 µW, 87.1 µW | PASS | pass |
| ss_1v89_hot | 3 (2.40 cycles) | 5, 5 | 9 | 1.01, 1.02, 1.00 | 64.0 µW, 90.6 µW | PASS | pass |
| ff_1v71_cold | 3 (2.39 cycles) | 5, 5 | 9 | 1.00, 1.03, 1.00 | 53.1 µW, 74.2 µW | PASS | pass |
| ff_1v71_hot | 3 (2.39 cycles) | 5, 5 | 9 | 1.00, 1.02, 1.00 | 55.9 µW, 78.8 µW | PASS | pass |

VALID was high after both conversions and low after the timeout, and every output stayed under 0.2 V during the reset at every corner, as the bench checks.

## Not run

- The detect bench was run at sf_cold only. It was not run at fs_cold, ss_1v89_cold and ff_1v71_hot, which take about 20 min each, nor at the hot crossings. `python3 tools/crossed.py --block detect --corner fs_cold ss_1v89_cold ff_1v71_hot` runs them.
- The lap bench was run at sf_cold, fs_cold and ff_1v71_cold only. It was not run at sf_hot, fs_hot, ss_1v89_cold, ss_1v89_hot and ff_1v71_hot, which take about 13 min each. `python3 tools/crossed.py --block laps --corner sf_hot fs_hot ss_1v89_cold ss_1v89_hot ff_1v71_hot` runs them.
- The arbiter and qualifier benches were not run at the crossings, because both blocks are being redesigned.
- No crossing has been simulated with mismatch, with .noise or after extraction. The trim sweep still loads each tap with a 3 fF arbiter capacitor as in the committed core, not with an arbiter on the ring node.
