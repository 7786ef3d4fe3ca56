# Detection

The detection path finds the comparison at which the fast edge catches up with the slow edge and reports it as FIRE and POS. It starts at the seven arbiters in the core and ends in the detect block (circuits/core.spice and circuits/detect.spice).

Arbiter k sits directly on its two ring nodes, with slow node S_k on input A and fast node F_k on input B, so every decision is taken on the ring edges themselves. Each ring node also carries one tap buffer, and the tap buffer feeds two buf_2 drivers. These drive only the digital taps: TS_k and TF_k for the detect block, and CS0 and CF0 for the lap counters. A tap buffer's delay mismatch therefore moves clock and sample times, where the margins are hundreds of picoseconds, but it never moves a decision.

## Signals

| signal | from | to | meaning |
|---|---|---|---|
| FF_k | arbiter k, B_FIRST | detect, one or2_1 input | high while the fast edge holds the grant |
| SF_k | arbiter k, A_FIRST | one inv_1 (load only) | high while the slow edge holds the grant |
| TS_k | slow tap driver k (buf_2) | detect, one or2_1 input | slow node k, buffered |
| TF_k | fast tap driver k (buf_2) | detect, one clkbuf_1 | fast node k, buffered, clocks the stores and compares |
| CLR_N | control | detect | low sets every stored bit to 1 and clears the coincidences |
| FIRE, POS[2:0] | detect | lap counters, control, decoder | coincidence found and its node |

## Decision bits

Every position stores two bits on the rising edge of fast tap k + 4 (TF_(k+4) through its clkbuf_1). Both go into sky130_fd_sc_hd__dfsbp_1 flip-flops, which CLR_N sets to 1.

| bit | stored value | meaning |
|---|---|---|
| B_k | FF_k (or2_1) | fast-first grant at the store |
| S_k | TS_k (or2_1) | slow tap k still high at the store |

The fast-first grant while slow tap k is still high is G_k = B_k AND S_k, formed after the flip-flops so that a grant arriving at the store edge is sampled once.

A coincidence at position k is registered (dfrtp_1) on the falling edge of fast tap k + 1 when G_k = 1 and B_(k−2) = 0. Comparison k − 2 is the comparison before k in the rising-edge order 1, 3, 5, 0, 2, 4, 6. FIRE is the OR of the seven coincidence flip-flops, POS encodes the one that is set, and FIRE blocks every compare clock once it is high, so FIRE and POS hold until the next clear.

Because the cleared state of every B is 1, the first comparison after the fast launch cannot fire. It is blanked, and a residue under one LSB is caught a relative lap later. Taps 1 and 3 clock the stores of positions 4 and 6 once before fast nodes 4 and 6 have risen, so two seen flip-flops force that first store to 1.

## Timing

The store clock of position k comes 4 t_f after fast node k rises, plus the tap buffer, the buf_2 driver and the clkbuf_1. By then the arbiter has resolved unless the two edges were within a fraction of a picosecond. The compare clock comes 15 t_f after fast node k rises, after both bits of position k and B_(k−2) are stored and before B_(k−2) is overwritten a lap later.

| quantity | tt | ss_cold |
|---|---|---|
| fast node k to its store clock (ps) | 543 to 584 | 708 to 771 |
| T_F (ps) | 1074 to 1089 | 1323 to 1345 |
| T_S (ps) | 1244 to 1248 | 1492 to 1497 |
| LSB (ps) | 22.1 to 24.7 | 20.9 to 24.8 |

These figures are from the schematic with kit mismatch, seeds 1 to 5 of the decision-offset runs (store clock, seven positions a seed) and of the false-FIRE runs (periods and LSB), both described below, at code 12 (tt) and code 6 (ss_cold). Note that at a fixed code the LSB moves by several picoseconds with mismatch, which the start-up calibration takes out.

## Counter gate

The lap counters stop when FIRE reaches their clock gates, and the decoder takes off the node-0 edges that they counted after the coincidence. It needs the delay from the coincidence fast edge to the gate, in fast comparisons, as the counters see the ring nodes through the tap buffer and their own drivers (FIRE_LATENCY in sawvern/decoder.py). For each conversion the convert bench prints the range of assumed latencies that decode the laps read from the ring-node edges. On the extracted core (convert bench at tt, ss_cold and ss_hot, nine conversions, with the detect and lap counters of doc/failures/detect-split-grant-sample.md and doc/failures/laps-stop-pulse.md) these ranges all hold 7.8 to 11.75 comparisons, and FIRE itself came 10.5 to 12.5 comparisons after the coincidence ring-node edge. The decoder uses 9.8, the middle of that range. On the schematic core the figure was 11.8.

The positions bench (`signoff sim signoff/sawvern.toml positions`, seven conversions from 2.5 ns in steps of one LSB, runs pos2 on the extracted core with the circuits of commit 61996c0) puts the coincidence at every position, and across node 0, at the corners where the latency moves most. Every one of the 21 conversions decoded the laps that the ring nodes show.

| corner | fast lead at the coincidence (ps) | registered one comparison late | error (LSB) |
|---|---|---|---|
| ss_cold | 5.1 to 17.5 | 7 of 7 | +2.07 each |
| ss_hot | 2.9 to 18.8 | 5 of 7 (the two at node 0 on time) | +0.99 on time, +1.99 late |
| ff_cold | 2.1 to 5.8 | 5 of 7 (the two with 5.8 ps on time) | +0.86 on time, +1.86 late |

The late registrations are the arbiter's slow grant, and the rest of each error is the ring periods moving with the arbiter states (doc/failures/extracted-conversions.md).

## Why two bits

The arbiter sees only rising edges, and it keeps a grant for as long as the holder's input is high. When the slow edge leads by more than about half a slow lap minus the hand-over time, the slow input falls while the fast input is high and the grant passes to the fast input some hundreds of picoseconds later (see the arbiter page for the hand-over times). If that hand-over comes before the store, B_k reads fast-first although the slow edge came first. The lead at which this starts is X = H_s + t_handover − t_store (H_s the time slow node k is high). X varies from position to position with the mismatch of each arbiter's hand-over, and with a rule on B alone the event model fires a false coincidence at this step whenever X(k−2) − X(k) is larger than one LSB. G_k is 0 there, because the slow tap has fallen by the time of the store, so a coincidence needs G_k.

The previous comparison is read from B_(k−2) and not from G_(k−2). Near a whole slow lap of residue the next slow edge comes just after the store, and the point at which G changes there moves with the delays of two tap buffers, so a rule on G alone fires there in the event model. The event model (sawvern/events.py, rule "paired") carries both effects, and tests/test_events.py shows the other rules failing and this one holding.

Because the arbiters sit on the ring nodes, the only mismatch that enters a decision is the arbiter's own offset at the ring-node edges, which the next section measures.

## Decision offset with mismatch

The mismatch runs of this section and the next use the schematic core of that time (0.42 µm arbiter input PMOS, 4 µm footer, 2 fF of estimated wire on each ring node). They were not repeated on the drawn core.

The decision-offset testbench (benches/blocks/decision_offset.sp, driven by tools/decision_offset.py) instantiates the trim DAC at a fixed code, circuits/core.spice and circuits/detect.spice, with every core output loaded as in the converter. It turns on the kit's mismatch with `.param MC_MM_SWITCH=1` after the model line and a fixed `.option seed=N`. Both launches, ARM and CLR_N come from testbench sources through 50 Ω with 100 ps edges.

A first run launches both rings together and locates lap 1 of every node. For each position the fast launch is then moved by a bisection (the `alter` command, which keeps the mismatch draw) until the stored B_k of lap 1 flips. The figure reported is the lead of slow node k over fast node k, each at its 50 % crossing, halfway between the last run that stored fast-first and the last run that stored slow-first. The final bracket is at most 1.5 ps wide. A positive flip lead means that the slow edge must lead by that much before B_k reads slow-first.

The runs were made with `python3 tools/decision_offset.py tt ss_cold` over seeds 1 to 5 (schematic, tt at 1.8 V and 27 °C, ss_cold at 1.71 V and −40 °C with high resistors and capacitors). Seeds 1 and 2 at tt used a 24 ps bracket and six bisection steps, the others a 24 ps bracket and four.

Flip lead in ps at tt (code 12), decision-offset testbench, schematic with kit mismatch, seeds 1, 2, 3, 4, 5.

| seed | k = 1 | k = 3 | k = 5 | k = 0 | k = 2 | k = 4 | k = 6 |
|---|---|---|---|---|---|---|---|
| 1 | +1.76 | +1.38 | +1.97 | -0.34 | -2.06 | -0.23 | +0.27 |
| 2 | +1.17 | +3.40 | -1.78 | -3.34 | +4.79 | -2.27 | -0.43 |
| 3 | -4.31 | -2.44 | +3.63 | -1.72 | +1.63 | -0.07 | +0.20 |
| 4 | -0.07 | +3.11 | -1.03 | +0.96 | -1.96 | +0.70 | +2.60 |
| 5 | +1.87 | +0.58 | +0.73 | +2.77 | +1.34 | +6.93 | -0.32 |
| mean | +0.08 | +1.20 | +0.70 | -0.33 | +0.75 | +1.01 | +0.46 |
| sigma | 2.57 | 2.35 | 2.20 | 2.36 | 2.86 | 3.48 | 1.23 |

Over all 35 samples at tt the mean is +0.55 ps, the standard deviation 2.34 ps and the rms 2.37 ps.

Flip lead in ps at ss_cold (code 6), decision-offset testbench, schematic with kit mismatch, seeds 1, 2, 3, 4, 5.

| seed | k = 1 | k = 3 | k = 5 | k = 0 | k = 2 | k = 4 | k = 6 |
|---|---|---|---|---|---|---|---|
| 1 | +2.70 | +1.69 | +3.31 | -1.03 | -3.31 | +0.01 | +0.10 |
| 2 | +1.06 | +4.56 | -2.53 | -4.20 | +5.71 | -2.87 | -0.99 |
| 3 | -6.49 | -3.57 | +4.56 | -2.51 | +0.28 | -0.47 | +1.85 |
| 4 | -0.19 | +4.97 | -2.02 | +0.76 | -2.89 | -0.70 | +2.69 |
| 5 | +2.43 | +0.34 | +0.99 | +2.96 | +1.18 | +8.02 | -0.59 |
| mean | -0.10 | +1.60 | +0.86 | -0.80 | +0.19 | +0.80 | +0.61 |
| sigma | 3.76 | 3.48 | 3.14 | 2.79 | 3.65 | 4.19 | 1.59 |

Over all 35 samples at ss_cold the mean is +0.45 ps, the standard deviation 3.10 ps and the rms 3.09 ps.

The offset therefore misses the 1.5 ps rms budget for the arbiter offset at both corners, as recorded in the failure note on the decision offset. No device has been resized. The spread about each seed's own mean is the same within 0.05 ps, so a common shift between the rings does not explain it, and it counts in full against the DNL. The mean stays within 0.6 ps of zero, so the offset adds spread and hardly any systematic error.

Note that the node lead near a tie came out 6.9 to 9.0 ps (tt) and 8.1 to 12.1 ps (ss_cold) above the launch shift predicted from the locate run, in which both rings launch together. The node delays depend on the other ring's phase through the arbiter loads (see the failure note on the ring period and the arbiter state). The figures above are leads at the nodes and include that effect.

## False FIRE with mismatch

The false-FIRE testbench (benches/blocks/false_fire.sp, driven by tools/false_fire.py) has the same circuit and sources. A first run locates the comparisons and the ring periods of the seed. Each case then launches the fast ring one residue after the slow ring and runs until the FIRE latency has passed. The position that POS reports is compared with the coincidence that the detection rule finds on the ring-node edges of the same run (sawvern.events, as the converter benches apply it, with the decision threshold at zero lead).

A case is correct when POS equals that position. It is a tie when FIRE comes one comparison early or late and the node lead of the comparison that it turned on lies within 8 ps of zero, on the side that the arbiter's offset can explain. The 8 ps window is about three standard deviations of the decision offset at tt and two and a half at ss_cold, and it also covers the edge error of the 20 ps time step that these runs use. The table of ties below checks each one against the offset measured for its position. Any other difference in position is a false FIRE, and so is a second FIRE edge or a FIRE before the coincidence edge. A missing FIRE is a miss.

| cases | residue |
|---|---|
| 0 to 6 | mid-bin at each of the seven positions, one LSB apart (coincidence at comparisons 1 to 7) |
| 7 to 9 | half a slow lap plus 300 ps, in three steps of a third of an LSB, so that some comparison of every run passes the old X step, in three phases |
| 10 | a whole slow lap less half the store delay |
| 11 | half an LSB, which is blanked and caught a relative lap later |

The mid-bin residues are aimed from the locate run. Because the node delays depend on the other ring's phase, the coincidence leads came out up to about 11 ps off that aim, most at comparison 7, so some of those cases ended near a tie as well.

The runs were made with `python3 tools/false_fire.py ss_cold tt` over seeds 1 to 5 (schematic, the same corners and codes as the offset runs). Every case of every seed gave exactly one FIRE, and none came before its coincidence edge.

| corner | seed | cases | correct | tie | false FIRE | missed |
|---|---|---|---|---|---|---|
| ss_cold | 1 | 12 | 11 | 1 | 0 | 0 |
| ss_cold | 2 | 12 | 10 | 2 | 0 | 0 |
| ss_cold | 3 | 12 | 9 | 3 | 0 | 0 |
| ss_cold | 4 | 12 | 12 | 0 | 0 | 0 |
| ss_cold | 5 | 12 | 12 | 0 | 0 | 0 |
| tt | 1 | 12 | 12 | 0 | 0 | 0 |
| tt | 2 | 12 | 10 | 2 | 0 | 0 |
| tt | 3 | 12 | 11 | 1 | 0 | 0 |
| tt | 4 | 12 | 12 | 0 | 0 | 0 |
| tt | 5 | 12 | 11 | 1 | 0 | 0 |

No false FIRE was found. The ties are listed below. In every one the node lead of the disputed comparison lies between zero and the flip lead that the decision-offset testbench measured for the same position, seed and corner, so the arbiter decided exactly as its offset predicts (the two decks have the same netlist, so one seed gives the same mismatch draw in both). A tie therefore moves a reading by one code at the edge of a bin and belongs to the offset above, not to the detection rule.

| corner | seed | case | residue (ps) | POS | node rule | disputed position | its node lead (ps) | its flip lead (ps) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 1 | 7 (boundary) | 1048.2 | 1 | 3 | 1 | +0.04 | +2.70 |
| ss_cold | 2 | 7 (boundary) | 1047.5 | 3 | 5 | 3 | +0.87 | +4.56 |
| ss_cold | 2 | 10 (whole lap) | 1124.3 | 2 | 4 | 2 | +2.40 | +5.71 |
| ss_cold | 3 | 6 (coincidence) | 162.1 | 3 | 1 | 1 | -1.54 | -6.49 |
| ss_cold | 3 | 9 (boundary) | 1059.7 | 5 | 0 | 5 | +2.80 | +4.56 |
| ss_cold | 3 | 11 (under 1 LSB) | 10.4 | 5 | 0 | 5 | +1.74 | +4.56 |
| tt | 2 | 8 (boundary) | 931.1 | 2 | 0 | 0 | -3.17 | -3.34 |
| tt | 2 | 10 (whole lap) | 960.9 | 2 | 4 | 2 | +3.55 | +4.79 |
| tt | 3 | 6 (coincidence) | 172.9 | 3 | 1 | 1 | -1.86 | -4.31 |
| tt | 5 | 7 (boundary) | 923.6 | 4 | 6 | 4 | +6.17 | +6.93 |

The boundary cases passed the comparisons at which the old rule on B alone fired. Since the false FIRE at the X step needs two arbiters whose X differ by more than an LSB and a residue that places a comparison in that window, three phases per seed sample it only in part. The event model sweeps it in 2 ps steps.

## Running the testbenches

You can run the two testbenches with

```
python3 tools/decision_offset.py tt ss_cold --seeds 8
python3 tools/false_fire.py ss_cold tt --seeds 8
```

Each script writes its decks, logs and a CSV table into runs/scratch/arbiter/ (offset/ and fire/), runs at most three ngspice processes, prints the tables above and exits non-zero when a measure fails, a position does not flip inside its bracket or a case is neither correct nor a tie. `--from-logs` prints the tables again from the logs of an earlier run, so you can add seeds 6 to 8 with `--first 6 --seeds 3` and then print all eight with `--from-logs`. One seed takes one ngspice process for about 15 min (offset, tt), 20 min (offset, ss_cold) and 10 to 14 min (false FIRE). Both decks use Gear integration, because trapezoidal integration with mismatch stopped twice on a time step too small (see the failure note on the time step with mismatch).
