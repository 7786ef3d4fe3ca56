# Logic blocks

Three blocks of Sawvern are built from sky130_fd_sc_hd cells. The coincidence detect (circuits/detect.spice) turns the arbiter grants into FIRE and a position, the lap counters (circuits/laps.spice) count node-0 edges of both rings, and the control (circuits/control.spice) runs the conversion on CLK. Each is a hand-written subcircuit of kit cells, simulated on the kit's transistor netlists. The kit's cell netlists carry no junction areas, and no wire load has been added to any of the three blocks yet.

All figures below are from the schematic, that is, the kit cell netlists in ngspice with the benches in benches/blocks. Each names the deck and corner that made it.

## Coincidence detect

| port | direction | function |
|---|---|---|
| TS0 to TS6 | input | slow-ring taps, buffered copies of slow nodes 0 to 6 |
| TF0 to TF6 | input | fast-ring taps, buffered copies of fast nodes 0 to 6 |
| FF0 to FF6 | input | fast-first grant of arbiter k, which sits on ring nodes S_k and F_k in the core |
| ARM | input | armed, from the control |
| CLR_N | input | clear, active low |
| FIRE | output | coincidence found, held until CLR_N |
| POS0 to POS2 | output | binary index k of the coincidence, held until CLR_N |
| QARM | output | ARM and not CLOSED, to the qualifier |
| CLOSED | input | every lap-counter gate holds FIRE, from the lap counters |
| VDD, VSS | supply | |

Each fast tap enters through one clkbuf_1, so the seven fast tap drivers of the core carry equal loads. The lap counters take the node-0 taps from separate drivers in the core (CS0 and CF0), so no store clock carries their load. Each arbiter output and each slow tap enters through one or2_1, for the same reason.

Every position k stores two bits on the rising edge of tap k + 4, four fast stage delays after fast node k rose. Both are dfsbp_1 flops, and CLR_N sets them.

| bit | flop | stored value | used as |
|---|---|---|---|
| B_k | xb_k | FF_k through or2_1 | the fast-first grant, and the previous comparison for position k + 2 |
| S_k | xg_k | TS_k through or2_1 | slow tap k still high at the store |

A rule on B alone fired false coincidences once the slow lead passed about half a slow lap, when the grant moves to the fast input after the slow input falls, and a rule on G alone moved its step with the tap buffers. The Detection guide gives the reasons (Why two bits). The first store of positions 4 and 6 comes from taps 1 and 3 before fast nodes 4 and 6 have risen, so a seen flop (dfrbp_1) on each of those taps forces both bits of that first store to 1.

The grant G_k, fast first while slow tap k is still high, is B_k AND S_k. It is formed after the flops, so a grant that changes at the store edge is sampled once. When G_k came from its own flop, a late grant was stored as B_k = 1 and G_k = 0 and no coincidence fired at all (doc/failures/detect-split-grant-sample.md).

Coincidence flop C_k (dfrtp_1) samples B_k AND S_k AND NOT B_k-2 (one nor3_1 on Q_N of B_k and S_k and Q of B_k-2) on the falling edge of tap k + 1, 15 fast stage delays after fast node k rose. B_k-2 is overwritten on the next rising edge of tap k + 2, one stage delay and a clock-to-Q later. Every compare clock is a NOR of its buffered tap and FIRE, so no compare clock can rise once FIRE is high and the set flop holds without a feedback term. FIRE is a NOR4, NOR3 and NAND2 of C_0 to C_6, POS is three OR3 gates, and QARM is ARM and not CLOSED through an inverter, an AND2 and a buffer. CLOSED rises once every lap-counter gate holds FIRE, up to half a slow lap after FIRE, so no edge made by the ring stop can be counted (doc/failures/laps-stop-pulse.md).

Cells: 7 clkbuf_1, 14 or2_1, 14 dfsbp_1, 7 dfrbp_1, 7 nor3_1, 7 nor2_1, 7 dfrtp_1, nor4_1, nor3_1, nand2_2, 3 or3_1, inv_1, and2_1, buf_2, conb_1. Five of the dfrbp_1 are clock loads only, so that every buffered tap carries the same pins as taps 1 and 3, which also clock the seen flops (see False coincidence from unequal store-clock loads).

The detect benches (detect_tt.sp, detect_ss_cold.sp and detect_ff_cold.sp, sharing detect_common.sp) drive the seven fast taps and the seven slow taps through 50 Ω with the ring timing of the corner. The slow stage delay is t_f + 10 ps. Seven stand-in arbiters of kit NAND2 cells sit on the fast and slow tap sources, and arbiters 0, 2, 4 and 6 start with the grant on the slow side. The expected comparison is the first at which the fast edge leads the slow edge, counting the slow lead modulo one slow lap. The latency is taken from the 50% point of the coincidence fast tap edge at the detect input to the 50% point of FIRE. The setup margin is the time by which the C_k data precedes its clock, less the setup time of the same flop found by bisection in that deck (clock-to-Q within 10% of nominal).

| deck | t_f | interval | comparison | POS | FIRE latency | in comparisons | setup margin | data hold after clock |
|---|---|---|---|---|---|---|---|---|
| detect_tt | 60 ps | 0.11 ns | 5 | 4 | 1411 ps | 11.76 | 497 ps | 449 ps |
| detect_tt | 60 ps | 0.51 ns | 25 | 2 | 1403 ps | 11.69 | 260 ps | 450 ps |
| detect_tt | 60 ps | 2.25 ns | 14 | 1 | 1407 ps | 11.72 | 260 ps | 450 ps |
| detect_tt | 60 ps | 4.89 ns | 48 | 6 | 1415 ps | 11.79 | 260 ps | 450 ps |
| detect_ss_cold | 80 ps | 0.11 ns | 5 | 4 | 1917 ps | 11.98 | 615 ps | 706 ps |
| detect_ss_cold | 80 ps | 0.51 ns | 25 | 2 | 1905 ps | 11.91 | 254 ps | 707 ps |
| detect_ss_cold | 80 ps | 2.25 ns | 49 | 1 | 1909 ps | 11.93 | 254 ps | 707 ps |
| detect_ss_cold | 80 ps | 4.89 ns | 55 | 6 | 1928 ps | 12.05 | 254 ps | 707 ps |
| detect_ff_cold | 45 ps | 0.11 ns | 5 | 4 | 1087 ps | 12.08 | 380 ps | 325 ps |
| detect_ff_cold | 45 ps | 0.51 ns | 25 | 2 | 1080 ps | 12.00 | 205 ps | 325 ps |
| detect_ff_cold | 45 ps | 2.25 ns | 35 | 1 | 1082 ps | 12.03 | 205 ps | 326 ps |
| detect_ff_cold | 45 ps | 4.89 ns | 13 | 6 | 1094 ps | 12.15 | 206 ps | 325 ps |

These figures are from the schematic, with the two-bit detect and the slow taps driven, each from one run of the deck named in its row (`ngspice -b detect_tt.sp` and so on). The setup time found by bisection was 37.5 ps in detect_tt, 62.5 ps in detect_ss_cold and 25.0 ps in detect_ff_cold.

FIRE came at the expected comparison with the expected POS in all twelve runs. The latency spans 11.69 to 12.15 comparisons over the three corners, which the decoder must allow for when it picks a counter pair. At 0.11 ns the coincidence is position 4 at its first comparison, whose first store is forced, and its C_4 data rose about 240 ps (tt), 360 ps (ss_cold) and 175 ps (ff_cold) earlier than at the other intervals. The hold column is the time from the compare clock to the next change of the C_k data, with no hold time subtracted. QARM fell 225 to 226 ps after FIRE in detect_tt, 343 ps in detect_ss_cold and 161 ps in detect_ff_cold.

## Lap counters

| port | direction | function |
|---|---|---|
| TS0, TF0 | input | node-0 taps of the slow and fast ring |
| FIRE | input | stops every count |
| CLR_N | input | clears every count, active low |
| CLOSED | output | every count gate holds FIRE, so the rings can stop |
| NS_R0 to NS_R5 | output | rising edges of TS0 |
| NS_F0 to NS_F5 | output | falling edges of TS0 |
| NF_R0 to NF_R5 | output | rising edges of TF0 |
| NF_F0 to NF_F5 | output | falling edges of TF0 |
| VDD, VSS | supply | |

Each count is a 6-bit ripple counter of dfrbp_1 flops, bit 0 first, with Q_N fed back to D and on to the next clock. Each count clock passes through a clock gate built from a transparent-low latch (dlxtn_1) on not FIRE and an and2_1, fed with the tap for rising edges and with the inverted tap for falling edges. The latch holds FIRE while the count clock is high, so a count pulse that has started always completes, and FIRE rising is never counted. A latch takes FIRE only in its clock's low phase, so a gate can stay open for up to half a lap after FIRE. CLOSED, a nor4_1 of the four latch outputs, rises when every gate holds FIRE, and the rings are stopped from it. The gates were kit clock-gating cells (dlclkp_1) until a ring stopped three gates after FIRE cut a node-0 phase short and the narrow pulse was counted (doc/failures/laps-stop-pulse.md). The first build gated the clocks with NOR gates, which cut a pulse short and lost a count (doc/failures/laps-truncated-count.md); the lap-bench figures below were taken with that first build. The first falling edge of TF0 comes at launch and is counted. The counts ripple for up to six clock-to-Q delays after the last edge, which is 2.6 ns at ss_cold, so read them only after FIRE.

Cells: 3 inv_1, 4 dlxtn_1, 4 and2_1, nor4_1, 24 dfrbp_1.

The lap benches (laps_ss_cold.sp, laps_ss_hot.sp and laps_ff_cold.sp, sharing laps_common.sp) drive TS0 and TF0 through 50 Ω at the fastest design point (t_f of 80 ps at ss, so T_F is 1.12 ns, and 45 ps at ff), count 64 fast laps and raise FIRE a quarter lap later. A copy of the NF_R gate and first flop then runs eight clock periods per trial, and bisection finds the shortest period at which it still counts and its clock-to-Q stays within 10% of the value at T_F. That period is the clock-to-Q plus setup of the first flop.

| deck | T_F | counts NF_R, NF_F, NS_R, NS_F (expected) | first-flop clock-to-Q | shortest period | margin |
|---|---|---|---|---|---|
| laps_ss_cold | 1.12 ns | 0, 1, 57, 58 (0, 1, 57, 58) | 439 ps | 825 ps | 26.4% |
| laps_ss_hot | 1.12 ns | 0, 1, 57, 58 (0, 1, 57, 58) | 426 ps | 820 ps | 26.8% |
| laps_ff_cold | 0.63 ns | 0, 1, 53, 53 (0, 1, 53, 53) | 219 ps | 426 ps | 32.4% |

The 64 rising edges of TF0 wrap NF_R to 0, and bit 5 of NF_R fell 2.6 ns after the 64th edge in laps_ss_cold.

The rows above are from the NOR-gated first build. With the clock-gating latches, laps_ss_cold and laps_ss_hot were run again: the first flop still counted at 0.562 ns, the shortest period the bisection tries, so its margin is at least 49.8% at both corners, and its clock-to-Q at the lap rate was 420 ps (ss_cold) and 408 ps (ss_hot). Both runs end in FAIL, which is kept as a listed miss: NS_R read 58 against the 57 slow rising edges before FIRE, because the 58th edge comes 190 ps after FIRE and the gating latch still passes it. The decoder takes its gate time from the whole converter, where the counts are compared with the ring-node edges, so this shifts no reading. laps_ff_cold was not run again.

## Control

| port | direction | function |
|---|---|---|
| CLK | input | 200 MHz reference clock |
| RST_N | input | asynchronous reset, active low |
| FREE | input | both rings run free for calibration, holds the control as in reset |
| FIRE | input | from the detect, asynchronous |
| LAUNCH_S | input | slow-ring enable, asynchronous |
| LAUNCH_F | input | fast-ring enable, asynchronous |
| ARM | output | armed, low in reset, in FREE and in the clear cycle |
| CLR_N | output | clears detect, lap counters and its own synchronisers, low in reset, in FREE and in the clear cycle |
| DONE | output | result held, one CLK cycle |
| READY | output | converter armed and idle |
| VALID | output | the last DONE came from FIRE with both rings launched, held until the next DONE, reset or FREE |
| VDD, VSS | supply | |

Each launch clocks its own catch flop (dfrtp_1 with D tied high), because FIRE drops both enables through QARM as little as 2 ns after STOP, which a CLK sample can miss. The two launch nets therefore carry the same load, one clock pin each, and the launch offset t_0 sees no imbalance from the control. Each caught launch and FIRE then pass two dfrtp_1 flops. While the synchronised slow launch is high a 4-bit counter runs, and a count of eleven is the timeout, where the counter stops. The count was six until the drawn core's slower rings stretched the longest catch-up to about 40 ns at ss_cold (doc/failures/control-timeout.md). At DONE, VALID is loaded with the AND of the synchronised FIRE and both synchronised launches, so a ring launched alone never gives a valid result. The sequence is as follows.

| CLK edge | state |
|---|---|
| RST_N low or FREE high | ARM, CLR_N, DONE, READY and VALID low |
| first edge after RST_N rises or FREE falls | ARM, CLR_N and READY high |
| second edge after LAUNCH_S | slow launch synchronised, timeout count starts |
| third edge after LAUNCH_S | READY low |
| second edge after FIRE | FIRE synchronised |
| third edge after FIRE, or the edge after a count of eleven | DONE high for one cycle, VALID loaded with FIRE and both launches |
| next edge | DONE low, CLR_N and ARM low for one cycle, catch flops, synchronisers and count cleared |
| next edge | ARM, CLR_N and READY high |

VALID is reset by RST_N and FREE only, so it holds through the clear. Because READY is registered, it falls one cycle after the synchronised slow launch. A launch always comes at least 1 ns before the FIRE it causes, so both synchronised launches are high by the edge at which the synchronised FIRE rises. The clear drives ARM low and resets FIRE in the same cycle, and QARM cannot glitch high because FIRE falls through the C_k reset and two gates after ARM has already fallen. One flop drives both ARM and CLR_N, through a buf_2 and a buf_4.

Cells: clkbuf_2, conb_1, 15 dfrtp_1, dfrbp_1, 3 xor2_1, 2 and2_1, a21o_1, 2 and2b_1, 2 and3_1, o21a_1, mux2_1, nor3_1, buf_4, buf_2.

The control bench (control_tt.sp) drives CLK, RST_N and FREE through 50 Ω with 100 ps edges and uses kit flops as stand-ins for the qualifier and the detect. Each launch holds from its edge until FIRE or ARM drops QARM (and2b_1), FREE raises both launches through an or2_2, and FIRE holds from a hit until CLR_N falls. It runs a conversion, a timeout, a second conversion, a FIRE with only the fast ring launched, a reset during a conversion, 100 ns of idle, 37 ns of FREE with a START, a STOP and a hit inside it, and a conversion after FREE, with CLR_N loaded by twelve inv_4 inputs. The DUT has its own supply.

The figures below are from one run of the deck at tt (`ngspice -b control_tt.sp` in a run folder, schematic, commit 03b89ac). The deck and control of commit 557a3fa, before FREE reached the control, gave the same timing in the phases they share, and idle and busy power within 0.01 µW of these.

| quantity (control_tt, tt) | result |
|---|---|
| FIRE to DONE | third CLK edge, 2.40 cycles for this FIRE phase |
| FIRE to READY | fifth CLK edge, 4.39 cycles, and fifth edge again in the second conversion |
| DONE, CLR_N and ARM low widths | 1.00, 1.02 and 1.00 cycles |
| VALID at the end of DONE | high after FIRE with both launches, low after the timeout |
| FIRE with only the fast ring launched | VALID low, READY back on the fifth edge after FIRE |
| LAUNCH_S to DONE with no FIRE | fourteenth CLK edge, READY back on the sixteenth |
| outputs during reset | all under 2 mV, ARM and READY high after release |
| outputs during FREE, from 0.8 ns after it rose | ARM, CLR_N, DONE, READY and VALID all under 5 mV, LAUNCH_S high |
| FREE fall to READY | first CLK edge |
| conversion after FREE | VALID high, READY back on the fifth edge after FIRE |
| average power at 200 MHz | 62.6 µW idle, 83.8 µW during the timeout conversion |

Until this run the deck still expected the six-cycle timeout (DONE on the eighth to tenth edge), so it failed on the eleven-cycle count (failure note Timeout shorter than the catch-up). Its check now expects the fourteenth edge, as the Icarus bench does. The earlier idle and busy power of 58.6 and 82.5 µW were from the control before that count grew to four bits.

The reference sequence is also written in rtl/control.sv with a self-checking Icarus bench (rtl/control_tb.sv) that checks reset, a conversion, a timeout, FIRE with only the fast ring and with only the slow ring launched, a reset during a conversion and FREE, and fails on any unknown output after reset. Its stand-in launches drop with FIRE as the real ones do and rise with FREE. FREE is held for 40 cycles after a valid conversion with a FIRE pulse in every cycle that bypasses the clear, and again from the cycle after a FIRE was caught until past the cycle its DONE was due. The bench fails if DONE, VALID, READY or ARM rises while FREE is high, if any of them or CLR_N is high in FREE, or if the first edge after FREE falls does not bring back ARM, CLR_N and READY, and it converts after each FREE. Run it with `python3 -m pytest -q tests/test_control_rtl.py`. It reports FIRE to DONE in 3 cycles and FIRE to READY in 5, and checks that a START without STOP or FIRE raises DONE 14 cycles after the event. It has not been through the OpenROAD flow.

### FREE mode

FREE is the start-up calibration mode. It raises both launch outputs of the qualifier whatever ARM is, so both rings run free and the calibration can count their node-0 taps against CLK. The control holds itself in reset while FREE is high. An and2b_1 forms RST_N and not FREE, and it resets the DONE, VALID, clear and READY registers, so ARM and CLR_N are low. CLR_N low holds every detect flop in its clear state, so FIRE and POS stay low, and it holds the lap counters at zero and the control's catch flops, synchronisers and timeout count clear. DONE, READY and VALID stay low, and a VALID left high by the last conversion is cleared. The lap counters therefore do not count in FREE, and the calibration must count the node-0 taps through its own prescaler. When FREE falls, the converter re-arms on the next CLK edge as after reset, and the rings are stopped because their launch outputs fall with FREE. The TRIM code and the calibrated periods hold only at the supply and temperature at which the calibration ran, so repeat the calibration whenever either has moved.

Before this, FREE did not reach the control. With the detect armed, a coincidence of the free-running rings fired about once a relative lap, and the control raised DONE for each (failure note Conversions in FREE mode).

FREE releases the reset asynchronously, so it must fall away from a CLK edge, as RST_N must. FREE should therefore come from a CLK flop in the calibration logic, which leaves the rest of the cycle for the release. The and2b_1 adds one gate input to the FREE net, which feeds the B1 input of both launch gates, so it adds no imbalance between LAUNCH_S and LAUNCH_F.

The free bench (benches/free.py) runs the whole converter in FREE, with the core extracted and the other blocks from their schematics, at the TRIM code that the trim search finds. CLK runs from the start, RST_N is released at 4 ns, FREE is high from 10.3 to 170.3 ns, and a 0.1 ns conversion starts 10 ns after FREE falls. The bench counts the rises of DONE, VALID and FIRE while FREE is high and the node-0 rises of both rings, and it times the mean lap from the second rise to the last. It fails if DONE, VALID or FIRE rises in FREE, if READY is high from 1 ns after FREE rose, if READY is not back within two CLK cycles of FREE falling, if the conversion after FREE is not valid, or if a waveform is missing. Run it with `signoff sim signoff/sawvern.toml free --corner tt` (`make review` runs it at tt and ff_cold).

The first two columns are from `signoff sim signoff/sawvern.toml free --corner tt` and `--corner ff_cold` on commit 03b89ac. The last column is the same bench on the control and top level of commit 557a3fa, before FREE reached the control. The conversion after FREE is decoded with the trim search's periods, not with the calibrated ones, so its error is only a check that the converter re-armed.

| figure (free bench, extracted core) | tt | ff_cold | tt, before the fix |
|---|---|---|---|
| TRIM code | 6 | 15 | 6 |
| DONE, VALID and FIRE rises in 160 ns of FREE | 0, 0, 0 | 0, 0, 0 | 4, 1, 4 |
| FREE rise to READY fall (ns) | 0.27 | 0.21 | |
| FREE fall to READY rise (ns) | 2.55, first CLK edge | 2.48, first CLK edge | |
| slow node-0 rises, mean lap (ns) | 84, 1.89767 | 106, 1.50618 | 84, 1.89767 |
| fast node-0 rises, mean lap (ns) | 91, 1.75700 | 117, 1.37130 | 91, 1.75700 |
| LSB from those laps (ps) | 20.095 | 19.268 | 20.096 |
| LAUNCH_F less LAUNCH_S at the FREE rise (ps) | −0.38 | −0.31 | −0.38 |
| 0.1 ns conversion after FREE | valid, POS 4, +0.61 LSB | valid, POS 4, +0.42 LSB | valid, POS 4, +0.61 LSB |

The lap periods in FREE do not depend on the fix, since the rings run from FREE either way. At tt they agree with the convert bench's calibration on the same commit, which times two relative laps of the qualifier, trim DAC and core alone (1.89795 and 1.75730 ns, 20.094 ps). The hot corners and ss_cold were not run.

## Running the benches

Run every deck from your own run folder, for example `ngspice -b benches/blocks/detect_ss_cold.sp`. Each deck loads the PDK library for its corner, prints its progress and figures on lines that start with the block name, and ends with PASS or FAIL. A failed measure counts as a failure.

## Not yet run

- No bench has estimated wire loads, and the blocks are not drawn.
- The detect is run at tt, ss_cold and ff_cold only, and the lap counters at ss_cold, ss_hot and ff_cold only. The control is run at tt only.
- FREE on the whole converter is run at tt and ff_cold only, for 160 ns, not for a calibration window of microseconds.
- The detect is driven by ideal tap waveforms and kit-cell stand-in arbiters, not by the rings and arbiters of the core. An arbiter resolving late near metastability is not exercised.
- The hold time of the coincidence flop is not characterised, so the hold column has no margin subtracted.
- Power of the detect and the lap counters is not measured.
