# Qualifier

The qualifier turns the START and STOP edges into the two ring launch enables. Each input passes through the same receiver (inv_1, inv_2) and the same delay line (three buf_1 cells) into the clock of a sky130_fd_sc_hd__dfrtp_1. The START flip-flop captures ARM, so it fires on the first START edge after ARM rises. The STOP flip-flop captures a START mark, a second dfrtp_1 that the undelayed START edge sets. A STOP edge therefore fires the STOP flip-flop only if it comes later than START by more than the order threshold, and the flip-flop itself is the order arbiter. A rejected STOP edge leaves the STOP flip-flop low, so the next STOP edge (one CLK period later in the application) is taken.

ARM drives the reset of every flip-flop, so ARM low clears both launch outputs at any time, including while the rings run. An OR2 on each side forces its launch output high while FREE is high, which lets both rings run free for calibration.

The circuit is in circuits/qualifier.spice. The START and STOP paths use the same cells with the same loads, including a STOP mark that is never read, so the launch offset t_0 is close to zero.

| port | direction | function |
|---|---|---|
| START | input | interval start, rising, driven through 50 Ω |
| STOP | input | interval stop, rising, driven through 50 Ω (a CLK edge in the application) |
| ARM | input | high to accept edges, low clears and holds both launch outputs low |
| FREE | input | high forces both launch outputs high (calibration) |
| LAUNCH_S | output | slow-ring enable (EN of the slow ring's first NAND2) |
| LAUNCH_F | output | fast-ring enable (EN of the fast ring's first NAND2) |
| VDD, VSS | supply | 1.71 to 1.89 V |

## Order threshold

A STOP edge is accepted when the START mark has risen before the STOP flip-flop's setup window. The threshold is therefore the mark's clock-to-Q delay plus the setup time, minus the delay line. It must lie between 0 and 50 ps at every corner, so that STOP 20 ps before START is rejected and STOP 100 ps after START is accepted with a settled t_0. Near the threshold the STOP flip-flop's clock-to-Q delay is pushed out, and at ss_cold it only settles to within 1 ps about 90 ps past the threshold.

Four buffers put the threshold just below zero and three put it at about 50 ps at tt, so the line has three buffers and one unused inv_1 input on the first buffer output, which adds about 29 ps at tt. See the failure note on the order threshold.

## Sizes

| instance | cell | reason |
|---|---|---|
| receiver stage 1 | inv_1 | smallest load on the 50 Ω line |
| receiver stage 2 | inv_2 | sharp edge into the delay line and the mark's clock |
| START mark, STOP twin | dfrtp_1 | edge-triggered mark with asynchronous clear by ARM |
| delay line | 3 × buf_1 and an inv_1 load | order threshold between 0 and 50 ps |
| launch flip-flops | dfrtp_1 | the same cell as the mark, so the setup time tracks it |
| launch gates | or2_2 | drive for the ring enable pin and about 10 fF of wire |

## Results

All figures are from the schematic, with the interval-sweep testbench (benches/blocks/qualifier_sweep.sp) run at each corner by tools/qualifier_sweep.py. START and STOP are driven through 50 Ω with 100 ps edges, STOP is a 5 ns clock whose first edge sets the interval, and each launch output drives a NAND2 input (sky130_fd_sc_hd__nand2_1) and 5 fF of wire. t_0 is the STOP to LAUNCH_F delay minus the START to LAUNCH_S delay, each from the pin's 50 % crossing.

| interval (ps) | t_0 at tt (ps) | t_0 at ss_cold (ps) | t_0 at ff_cold (ps) |
|---|---|---|---|
| 60 | 3.06 | 18.79 | 0.08 |
| 80 | 0.52 | 7.48 | −0.04 |
| 100 | 0.00 | 2.69 | 0.00 |
| 120 | −0.03 | 0.83 | 0.02 |
| 150 | 0.01 | 0.20 | 0.04 |
| 200 | 0.05 | 0.14 | 0.04 |
| 400 | 0.05 | 0.12 | 0.03 |
| 1000 | 0.02 | 0.04 | 0.01 |
| 2500 | −0.02 | −0.02 | 0.00 |
| 4900 | −0.04 | −0.07 | −0.01 |

| figure | tt | ss_cold | ff_cold |
|---|---|---|---|
| START to LAUNCH_S (ps) | 520.16 | 726.29 | 401.46 |
| order threshold (ps) | 21.03 | 30.34 | 4.49 |
| t_0 spread from 0.1 to 4.9 ns (ps) | 0.09 | 2.76 | 0.05 |
| ARM fall to LAUNCH fall (ps) | 393 to 395 | 584 to 587 | 291 to 292 |

The spread at ss_cold is ±1.38 ps about its middle. Note that t_0 at 0.1 ns is 2.6 ps above its value at long intervals at ss_cold, because 100 ps is only 70 ps past the threshold there. The largest t_0 magnitude from 0.1 to 4.9 ns is 2.69 ps, within the 6 ps that the budget allows for t_0.

At every corner run (tt, ss_cold and ff_cold), STOP 1 ns, 20 ps and 10 ps before START was rejected and the next STOP edge, 5 ns later, launched the fast ring with the same delay as an accepted first edge. STOP 100 ps or more after START was always accepted. A second START edge 3.5 ns after the first did not disturb LAUNCH_S, neither output dropped before ARM fell, and both outputs were low 1.3 ns after ARM fell. With FREE high and ARM low both outputs rose together (skew under 0.01 ps).

Device mismatch between the two paths was not simulated. It adds to t_0 and to the threshold, and a mismatch run is needed before the t_0 budget can be called met.

## Running the testbench

You can run it with `python3 tools/qualifier_sweep.py --corners tt ss_cold ff_cold`. The script writes decks and logs to build/helper_arbqual/, runs at most two ngspice processes, prints the tables above with a met or not met line for each rule, and exits non-zero when a measure fails or a rule does not hold. One corner takes about 7 minutes.
