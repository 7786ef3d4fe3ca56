# Qualifier

The qualifier turns the START and STOP edges into the two ring launch enables. Each input passes through the same receiver (inv_1, inv_2) into the clock of a one-shot, a sky130_fd_sc_hd__dfrtp_1 whose D input is ARM. The one-shot takes the first rising edge after ARM rises and holds a full level until its clear. Because the received edge reaches this one flop and nothing else, a runt either sets the one-shot, which then both claims the order and launches its ring, or leaves it clear.

Each one-shot output runs down a line of seven buf_1 cells to its launch gate (a31o_2), and the line end times the launch. A mutex between the two one-shots decides which came first, and its START grant is the second input of the LAUNCH_F gate, so a STOP that came first is blocked. The grant only opens the gate ahead of the STOP edge, which is still in the line. A STOP that lost the mutex clears its own one-shot when its edge reaches the end of the line (a21boi_0 on the reset), and the next STOP edge, one CLK period later in the application, is taken. Both paths have the same receiver, one-shot, line, re-arm gate (a tied twin on the START side) and launch gate, so both edges see nearly the same delay; they differ in the mutex inputs (an RC on the START claim, low-VT inputs for STOP) and in the second launch gate input (the grant against a tie cell). Each line end also carries a PMOS gate on the other side's latch node of the mutex, so both line ends see the same load in every state of the mutex.

ARM low clears both one-shots and pulls both launch outputs low at any time, including while the rings run. FREE high forces both launch outputs high through the fourth gate input, which lets both rings run free for calibration. In FREE the control holds ARM low, so both one-shots stay clear and the launch outputs follow FREE alone (Logic blocks, FREE mode).

While the converter is armed and waits for START, STOP runs on as the local clock, and each of its edges sets the STOP one-shot, wins the mutex, runs the line and is cleared again, about 11 edges in each 100 ns at 10 MS/s. A scratch deck of the qualifier alone at tt (STOP as the 200 MHz clock, ARM high, no START, not kept) put 286 fJ on each such edge, and the power row is missed at tt (README, Results; doc/failures/qualifier-idle-stop-energy.md).

```
START ─ inv_1 ─ inv_2 ─► shot_s (dfrtp_1, D = ARM) ─┬─ 7 × buf_1 ─ start_d ─┬─► a31o_2 (A2 high, A3 = ARM, B1 = FREE) ─► LAUNCH_S
                                                   └─ 8 kΩ ─┐              │
                                         order mutex: START side (claim, start_d)
                                                      STOP side (shot_f, stop_d) ── START grant ──┐
                                                   ┌────────┘              │                      │
STOP  ─ inv_1 ─ inv_2 ─► shot_f (dfrtp_1, D = ARM) ─┴─ 7 × buf_1 ─ stop_d ──┴─► a31o_2 (A2 = grant, A3 = ARM, B1 = FREE) ─► LAUNCH_F
                           ▲ clear                                │
                           └── a21boi_0: ARM and not (stop_d and STOP grant)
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

The mutex is a cross-coupled pair of NAND-like gates with a Seitz filter on each grant. Each side pulls its latch node low when its one-shot or its line end is high and the other node is still high, so the side whose one-shot rose first takes the grant and keeps it until both its inputs are low. A STOP that lost therefore keeps its claim until its edge has left the line, and a START that came meanwhile is granted only after the STOP line end has fallen, which keeps a late grant from opening the gate on a STOP edge already rejected. The filter holds both grants low while the latch is undecided.

A STOP edge is accepted when the START claim reached the mutex first. The START claim passes through an 8 kΩ res_high_po into the mutex input, and the STOP inputs are low-VT NMOS, which turn on earlier in the edge. STOP must therefore follow START by the RC delay and that lead to lose the mutex to it, and the threshold lies between 21.9 and 35.1 ps over the corners (table below). It must lie between 0 and 70 ps at every corner, so that STOP 20 ps before START is rejected and STOP 100 ps after START is accepted with room for mismatch.

Near the threshold the mutex takes longer to decide. Its regenerative NMOS are low-VT, and a low-VT PMOS (for gain at ss_cold) and a standard-VT PMOS (for gain at ss_hot) sit in parallel, so the grant comes before the STOP edge leaves the line at every step of the order bench. Note that the launch gate only needs the grant before the line end: a grant that comes later delays the launch, and a STOP grant that comes later only delays the clear. Neither cuts a launch.

The order bench (`benches/order.py`) runs the qualifier alone. START and STOP come through 50 Ω with 100 ps edges, STOP is the running 200 MHz clock, ARM comes from a buf_2 as from the detect, and each launch output drives its ring's first stage, a dfrtp_1 clock pin and 10 fF of wire. It finds the threshold to 0.01 ps, then steps STOP 0.01, 0.03, 0.1, 0.3, 1 and 2 ps past it. For each step it prints the LAUNCH_F edges at 10, 50 and 90 % of the supply, the lateness of each launch against a launch 1 ns after START, and the time by which the START grant came before the STOP line end (grant margin). Two rows hold it: exactly one launch edge, within 20 ps (one LSB) of on time.

| corner | threshold (ps) | STOP to LAUNCH_F (ps) | grant margin 0.01 ps past (ps) | grant margin 2 ps past (ps) | lateness, every step (ps) |
|---|---|---|---|---|---|
| tt | 27.51 | 861.4 | 87.2 | 221.2 | −0.42 to +1.11 |
| ss_cold | 32.82 | 1196.7 | 156.9 | 348.7 | −0.77 to −0.58 |
| ss_hot | 35.07 | 1172.4 | 88.7 | 276.6 | −0.46 to +3.79 |
| ff_cold | 21.88 | 666.3 | 95.0 | 188.0 | −0.43 to −0.21 |
| ff_hot | 24.29 | 704.7 | 53.7 | 171.8 | −0.25 to +2.93 |

Every step at every corner gave exactly one launch edge, on the first STOP edge (order bench, runs S4 on the qualifier as it is, the circuit of commit 8771af6; README, Results). The grant margin grows by 17 ps (ff_cold) to 35 ps (ss_cold and ss_hot) for each factor of e that STOP moves away from the threshold. Extrapolated from these runs, a launch comes more than one LSB late only within about 4·10⁻⁴ ps of the threshold at ss_hot, 3·10⁻⁴ ps at ff_hot and 1.4·10⁻⁴ ps or less at the other corners. With START at a random phase to the 5 ns STOP clock, that is an estimate of one conversion in about 10⁷ at ss_hot, read with VALID high. Nothing in the converter flags such a conversion.

The `order_convert` bench runs the whole converter at ss_cold with the extracted core and the STOP clock running, finds the converter's own threshold to 0.01 ps by bisection and converts 0.01 ps and 2 ps past it, with a 2 ps step limit. On the circuit of commit 8771af6 it trimmed to code 6 and put the threshold at 32.773 ps. Both conversions launched each ring once and gave the same counts, reading 29.89 ps (−0.15 and −0.25 LSB against their STOP edges) with VALID high (`signoff sim signoff/sawvern.toml order_convert --corner ss_cold`, about an hour of three cores).

## Sizes

| instance | cell or device | reason |
|---|---|---|
| receiver stage 1 | inv_1 | smallest load on the 50 Ω line |
| receiver stage 2 | inv_2 | sharp edge into the one-shot clock |
| one-shots | dfrtp_1 | regenerating latch pair with an asynchronous clear, so a runt resolves to a full level or none |
| delay lines | 7 × buf_1 | outlast the mutex 0.01 ps past its threshold at every corner, with 53 ps or more to spare (table above) |
| START claim | res_high_po, W 0.35 µm, L 8 µm | about 8 kΩ into the mutex input, half the threshold |
| mutex regenerative NMOS | nfet_01v8_lvt, W 2 µm, L 0.15 µm | gain near mid-supply at the slow corners |
| mutex regenerative PMOS | pfet_01v8_lvt W 1 µm L 0.35 µm with pfet_01v8 W 0.7 µm L 0.15 µm | the first for ss_cold, the second for ss_hot |
| mutex input NMOS | W 1 µm, low-VT on the STOP one-shot | half the regenerative width, a light load on the one-shots and line ends; the low-VT STOP input gives the other half of the threshold |
| mutex restore PMOS, filter NMOS | W 0.42 µm | restore and hold only |
| mutex filter PMOS | pfet_01v8_lvt, W 0.5 µm, L 0.35 µm | the grant rises sooner after the latch splits, and drives one gate input |
| line-end twins | pfet_01v8, W 0.42 µm, source and drain on the other side's latch node | the same load on both line ends in every mutex state |
| re-arm gate and its twin | a21boi_0 | one reset pin of load, inverted ARM input in the same cell |
| launch gates | a31o_2 | drive for the ring enable, the control's catch flop and wire, with AND inputs for the grant and ARM |

## Results

All figures are from the schematic. The block testbench (benches/blocks/qualifier_sweep.sp, run by tools/qualifier_sweep.py) drives START and STOP through 50 Ω with 100 ps edges. STOP is a 5 ns clock whose first edge sets the interval, and each launch output drives a fast-ring first stage, a dfrtp_1 clock pin and 10 fF of wire. Block t_0 is the STOP to LAUNCH_F delay minus the START to LAUNCH_S delay at the pins. The tables below are from its runs at tt and ss_cold on the circuit of commit 8771af6. For accepted STOP edges the same sweep reads t_0 of 3.5 to 4.6 ps at ff_cold, and it read 0.2 to 0.5 ps at tt and 0.3 to 0.6 ps at ff_cold for the qualifier with the order flop (commit 35ba437).

| interval (ps) | accepted STOP edge at tt | t_0 at tt (ps) | accepted STOP edge at ss_cold | t_0 at ss_cold (ps) |
|---|---|---|---|---|
| −1000 | second | 1.27 | second | −1.44 |
| −20 | second | 1.09 | second | −2.12 |
| 0 | second | 1.31 | second | −1.89 |
| 20 | second | 1.40 | second | −1.74 |
| 40 | first | 2.30 | first | −0.67 |
| 60 | first | 2.95 | first | 0.25 |
| 100 | first | 3.05 | first | 0.47 |
| 150 | first | 2.40 | first | 0.19 |
| 400 | first | 2.20 | first | −0.71 |
| 1000 | first | 2.23 | first | −0.64 |
| 2500 | first | 2.20 | first | −0.67 |
| 4900 | first | 2.18 | first | −0.70 |

| figure | tt | ss_cold |
|---|---|---|
| START to LAUNCH_S (ps) | 859.1 | 1196.8 |
| order threshold (ps) | 27.51 | 29.29 |
| t_0 spread from 0.1 to 4.9 ns (ps) | 0.95 | 1.18 |
| START granted before the STOP edge left the line, 0.1 to 4.9 ns (ps) | 353.2 | 498.5 |
| ARM fall to LAUNCH fall (ps) | 233 to 234 | 330 to 332 |
| FREE rise, LAUNCH_F minus LAUNCH_S (ps) | −0.10 | 0.00 |
| lowest 150 ps runt height that set the one-shot | 0.56 VDD | 0.70 VDD |

At both corners STOP 1 ns and 20 ps before START, and together with START, was rejected and the next STOP edge, 5 ns later, launched the fast ring. Each runt from 0.35 VDD to full height either set the one-shot and both launch outputs to the full supply or left all three low.

The `abnormal` bench runs the whole converter with the extracted core (`signoff sim signoff/sawvern.toml abnormal --corner tt` and `--corner ss_cold`, circuit of commit 8771af6). It trims by its own search on transistors and then runs five cases from a 10.3 ns event. The runt is half the supply for 150 ps with 100 ps edges. In the last case STOP comes 0.3 ns before START and again 5 ns after the first STOP, so the reading must be 4.7 ns.

| case | tt: rings launched | tt: VALID | tt: READY back after the event | ss_cold: rings launched | ss_cold: VALID | ss_cold: READY back after the event |
|---|---|---|---|---|---|---|
| STOP 20 ps before START | slow only | low | 77.55 ns | slow only | low | 77.68 ns |
| START alone | slow only | low | 77.55 ns | slow only | low | 77.68 ns |
| runt START alone | none | low | never fell | none | low | never fell |
| runt START, STOP 2 ns later | none | low | never fell | none | low | never fell |
| STOP, START 0.3 ns later, STOP 5 ns after the first | both | high | 42.55 ns | both | high | 67.68 ns |

The fast ring never ran without the slow ring. In the last case the converter took the second STOP edge at both corners. At ss_cold (code 6, calibrated LSB 19.84 ps) it read 4.6977 ns, −0.11 LSB from START to the second STOP. At tt (code 12, calibrated LSB 19.06 ps) it read 4.7442 ns, +2.32 LSB, over the bench's 1.5 LSB, so the bench fails at tt. The 4.9 ns conversion at tt reads +1.96 LSB in the convert bench too, from the arbiters' state-dependent load on the ring nodes (README, Results).

The launch offset testbench (benches/blocks/launch_offset.sp, run by tools/launch_offset.py) fits a line to the rising node edges of both rings launched through the qualifier. Its runs are from the schematic core and an earlier qualifier (the order flop, with a deliberate NMOS load on LAUNCH_F since taken out), at the TRIM code nearest 20 ps in the earlier trim sweep. They gave t_0 within 5.36 ps at every corner and interval, and showed that most of the spread with interval comes from the rings, whose fitted launches move by up to 3 ps with whether the other ring runs during their first laps. It was not rerun with the mutex. The convert bench prints t_0 at 0.1 ns for the whole converter on the extracted core (README, Results).

## Not run

- The block testbench at ff_cold, sf, fs, ss at 1.89 V and ff at 1.71 V (27 °C).
- Device mismatch between the two paths and in the mutex. It adds to t_0 and to the threshold, and a mismatch run is needed before the t_0 budget can be called met.
- The launch offset testbench with the mutex.

## Running the testbenches

You can run the order bench at one corner with `signoff sim signoff/sawvern.toml order --corner ss_hot`, which takes about five minutes of one core. `make review` also converts just past the whole converter's own threshold at ss_cold (`order_convert` bench).

You can run the block testbench with `python3 tools/qualifier_sweep.py --corners tt ss_cold ff_cold sf fs ss_1v89 ff_1v71`. The script writes decks and logs to build/qualifier_sweep/, runs at most two ngspice processes, prints the tables above with a met or not met line for each rule, and exits non-zero when a measure fails or a rule does not hold. One corner took about 10 minutes here.

You can run the launch offset testbench with `python3 tools/launch_offset.py`, which runs all seven corners, two at a time, and writes to build/launch_offset/. It exits non-zero when a fit fails or |t_0| exceeds 6 ps. The fit is tested by tests/test_launch_offset.py.
