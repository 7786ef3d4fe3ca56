# Qualifier

The qualifier turns the START and STOP edges into the two ring launch enables. Each input passes through the same receiver (inv_1, inv_2) into the clock of a one-shot, a sky130_fd_sc_hd__dfrtp_1 whose D input is ARM. The one-shot takes the first rising edge after ARM rises and holds a full level until its clear. Because the received edge reaches this one flop and nothing else, a runt either sets the one-shot, which then both marks the edge and launches its ring, or leaves it clear.

Each one-shot output runs down a line of six buf_1 cells to its launch gate (a21o_2). The order flop (dfrbp_1) samples the START one-shot on the rising edge of the STOP one-shot. Its output drives the second input of the LAUNCH_F gate, so a STOP that came first is blocked. The order flop has the whole line to settle, so even a late decision near the threshold never moves the LAUNCH_F edge. A blocked STOP also clears its own one-shot when its edge reaches the end of the line (a21boi_0 on the reset), and the next STOP edge, one CLK period later in the application, is taken. The START path carries a twin of every load on the STOP path, so both edges see the same delay.

ARM low clears both one-shots and the order flop and pulls both launch outputs low at any time, including while the rings run. FREE high forces both launch outputs high through the third gate input, which lets both rings run free for calibration. In FREE the control holds ARM low, so both one-shots and the order flop stay clear and the launch outputs follow FREE alone (Logic blocks, FREE mode).

A small NMOS gate load on LAUNCH_F delays the fast launch by about 4 ps at tt on purpose. It offsets the slow ring's launch stage, which must drain a precharged stack node through its starved footer before node 0 falls (see the failure note on the launch offset). The block testbench, with its lighter loads, therefore reads a t_0 of about +3 ps at tt, and the rings read close to zero.

```
START ─ inv_1 ─ inv_2 ─► shot_s (dfrtp_1, D = ARM) ─┬─ 6 × buf_1 ─ start_d ─► a21o_2 (A2 = ARM, B1 = FREE) ─► LAUNCH_S
                                                   └──► D
                                                        order (dfrbp_1) ── accept ─────┐
                                                   ┌──► CLK                             │
STOP  ─ inv_1 ─ inv_2 ─► shot_f (dfrtp_1, D = ARM) ─┴─ 6 × buf_1 ─ stop_d ──► a21o_2 (A2 = accept, B1 = FREE) ─► LAUNCH_F
                           ▲ clear                                │
                           └── a21boi_0: ARM and not (stop_d and not accept)
```

| port | direction | function |
|---|---|---|
| START | input | interval start, rising, driven through 50 Ω |
| STOP | input | interval stop, rising, driven through 50 Ω (a CLK edge in the application) |
| ARM | input | high to accept edges, low clears and holds both launch outputs low (QARM from the detect) |
| FREE | input | high forces both launch outputs high (calibration) |
| LAUNCH_S | output | slow-ring enable, also clocks a catch flop in the control |
| LAUNCH_F | output | fast-ring enable, also clocks a catch flop in the control |
| VDD, VSS | supply | 1.71 to 1.89 V |

## Order decision

A STOP edge is accepted when the START one-shot has risen at least one setup time before the STOP one-shot. The threshold is therefore the setup time of the dfrbp_1, since both one-shots have the same delay. It must lie between 0 and 70 ps at every corner, so that STOP 20 ps before START is rejected and STOP 100 ps after START is accepted with room for mismatch. Near the threshold the order flop's clock-to-Q delay grows sharply, which is why its output only gates the launch and never times it. The line of six buffers must outlast the order flop's clock-to-Q delay at every interval from 0.1 ns. The testbench reports the time from the order flop's output to the STOP edge at the end of the line as the settling margin.

## Sizes

| instance | cell | reason |
|---|---|---|
| receiver stage 1 | inv_1 | smallest load on the 50 Ω line |
| receiver stage 2 | inv_2 | sharp edge into the one-shot clock |
| one-shots | dfrtp_1 | regenerating latch pair with an asynchronous clear, so a runt resolves to a full level or none |
| delay lines | 6 × buf_1 | longer than the order flop's clock-to-Q delay at ss_cold, with margin (table below) |
| order flop and its twin | dfrbp_1 | setup time gives a threshold between 0 and 70 ps, Q_N feeds the re-arm directly |
| re-arm gate and its twin | a21boi_0 | one reset pin of load, inverted ARM input in the same cell |
| launch gates | a21o_2 | drive for the ring enable, the control's catch flop and wire, with the AND input for the order decision |

## Results

All figures are from the schematic. The block testbench (benches/blocks/qualifier_sweep.sp, run by tools/qualifier_sweep.py) drives START and STOP through 50 Ω with 100 ps edges. STOP is a 5 ns clock whose first edge sets the interval, and each launch output drives a fast-ring first stage, a dfrtp_1 clock pin and 10 fF of wire. Block t_0 is the STOP to LAUNCH_F delay minus the START to LAUNCH_S delay at the pins, so it contains the deliberate skew of those runs (an NMOS gate on LAUNCH_F, since taken out for the drawn core, doc/failures/launch-offset.md). The tables below are from the runs at tt and ss_cold. The runt rows at these two corners come from a second run of the runt section alone, after a fix to the deck's vector scope, on the same circuit.

| interval (ps) | accepted STOP edge at tt | t_0 at tt (ps) | accepted STOP edge at ss_cold | t_0 at ss_cold (ps) |
|---|---|---|---|---|
| −1000 | second | 2.82 | second | 3.47 |
| −20 | second | 2.40 | second | 3.06 |
| 0 | second | 2.58 | second | 3.21 |
| 20 | second | 2.81 | second | 3.44 |
| 40 | first | 3.02 | second | 3.55 |
| 60 | first | 3.02 | first | 4.58 |
| 100 | first | 2.77 | first | 4.01 |
| 150 | first | 2.99 | first | 3.61 |
| 400 | first | 3.05 | first | 3.98 |
| 1000 | first | 3.03 | first | 3.97 |
| 2500 | first | 3.02 | first | 3.93 |
| 4900 | first | 3.00 | first | 3.90 |

| figure | tt | ss_cold |
|---|---|---|
| START to LAUNCH_S (ps) | 759.1 | 1054.2 |
| order threshold (ps) | 35.41 | 54.95 |
| t_0 spread from 0.1 to 4.9 ns (ps) | 0.32 | 0.40 |
| order flop settled before the STOP edge left the line, 0.1 to 4.9 ns (ps) | 129.9 | 182.3 |
| ARM fall to LAUNCH fall (ps) | 214 to 368 | 301 to 523 |
| FREE rise, LAUNCH_F minus LAUNCH_S (ps) | 2.50 | 3.50 |
| lowest 150 ps runt height that set the one-shot | 0.56 VDD | 0.70 VDD |

At both corners STOP 1 ns and 20 ps before START, and together with START, was rejected and the next STOP edge, 5 ns later, launched the fast ring with the same delay as an accepted first edge. Each runt from 0.35 VDD to full height either set the one-shot and both launch outputs to the full supply or left all three below 5 mV. No launch output dropped before ARM fell, and both were low 1.3 ns after ARM fell.

The launch offset testbench (benches/blocks/launch_offset.sp, run by tools/launch_offset.py) places the qualifier, the trim DAC, the core (both rings, tap buffers, arbiters and tap drivers) and the control's catch flops as in the top level, with the detect and lap-counter input cells on the core outputs. START and STOP come through 50 Ω with 100 ps edges. It fits a straight line to the rising edges of all seven nodes of each ring over three laps, and t_0 is the fast ring's fitted launch after STOP minus the slow ring's after START. The TRIM code is the one nearest 20 ps in the earlier trim sweep of the rings, and the tt code for the crossed corners, so the LSB printed with the fit is not exactly 20 ps on the current core.

| corner | code | LSB at the code (ps) | t_0 at 0.1 ns (ps) | t_0 at 2.5 ns (ps) | t_0 at 4.9 ns (ps) |
|---|---|---|---|---|---|
| tt | 12 | 22.7 | 0.75 | 0.27 | −0.77 |
| ss_cold | 6 | 21.7 | 5.36 | 1.55 | 0.54 |
| ss_hot | 5 | 22.1 | 3.84 | −0.25 | −1.58 |
| ff_cold | 20 | 22.0 | −1.46 | −3.24 | −2.57 |
| ff_hot | 19 | 22.3 | −0.55 | −3.92 | −2.65 |
| sf | 12 | 20.9 | 3.49 | 2.82 | 1.80 |
| fs | 12 | 25.2 | −1.78 | −2.20 | −3.01 |
| tt, first-built qualifier, control load and launch stage | 12 | 22.8 | −9.53 | −10.33 | −11.39 |

The worst |t_0| is 5.36 ps, at ss_cold with a 0.1 ns interval. Most of the spread with interval comes from the rings and not from the qualifier (block t_0 moves by at most 0.4 ps from 0.1 to 4.9 ns). A ring's fitted launch moves by up to 3 ps depending on whether the other ring runs during its first laps, which points at the coupling between the rings through the arbiters that now sit on the ring nodes.

The `abnormal` bench runs the whole converter (`signoff sim signoff/sawvern.toml abnormal --corner tt` and `--corner ss_cold`, schematic, with the core, arbiter and detect of the tree at the time of the run). It trims first and then runs five cases from a 10.3 ns event. The runt is half the supply for 150 ps with 100 ps edges. In the last case STOP comes 0.3 ns before START and again 5 ns after the first STOP, so the reading must be 4.7 ns.

| case | tt: rings launched | tt: VALID | tt: READY back after the event | ss_cold: rings launched | ss_cold: VALID | ss_cold: READY back after the event |
|---|---|---|---|---|---|---|
| STOP 20 ps before START | slow only | low | 52.54 ns | slow only | low | 52.67 ns |
| START alone | slow only | low | 52.54 ns | slow only | low | 52.67 ns |
| runt START alone | none | low | never fell | none | low | never fell |
| runt START, STOP 2 ns later | none | low | never fell | none | low | never fell |
| STOP, START 0.3 ns later, STOP 5 ns after the first | both | high | 37.54 ns | both | high | 32.67 ns |

At tt (code 10, LSB 19.37 ps) the last case read 4.7181 ns, +0.93 LSB from START to the second STOP, with quantization and t_0 included. At ss_cold (code 5, LSB 20.27 ps) it read 4.7212 ns, +1.05 LSB. The fast ring never ran without the slow ring in any case.

## Not run

- The block testbench at ff_cold, sf, fs, ss at 1.89 V and ff at 1.71 V (27 °C). Its runs at ff_cold and sf were stopped part way to make room for the whole-converter runs, and the others were not started.
- The `abnormal` bench at corners other than tt and ss_cold, and the `convert` bench with the rebuilt qualifier.
- Device mismatch between the two paths. It adds to t_0 and to the threshold, and a mismatch run is needed before the t_0 budget can be called met.
- The launch offset testbench with the first-built circuits at any corner other than tt.


## Running the testbenches

You can run the block testbench with `python3 tools/qualifier_sweep.py --corners tt ss_cold ff_cold sf fs ss_1v89 ff_1v71`. The script writes decks and logs to build/qualifier_sweep/, runs at most two ngspice processes, prints the tables above with a met or not met line for each rule, and exits non-zero when a measure fails or a rule does not hold. One corner took about 18 minutes here.

You can run the launch offset testbench with `python3 tools/launch_offset.py`, which runs all seven corners, two at a time, and writes to build/launch_offset/. It exits non-zero when a fit fails or |t_0| exceeds 6 ps. One corner took about 7 minutes here. The fit is tested by tests/test_launch_offset.py.
