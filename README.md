# Sawvern

Sawvern is a Vernier ring-oscillator time-to-digital converter for SKY130 at 1.8 V. It measures the interval between a rising START edge and a rising STOP edge with a 20 ps LSB over a 5 ns range, and it is meant for timestamping a recovered frame edge against the local clock in an optical-link transceiver. A 5-bit trim DAC sets the slow ring's stage delay so that the LSB is 20 ps at every corner.

```
make convert
make test
```

The first command installs the Python packages, searches the TRIM code on transistors at the typical corner and converts 0.1, 2.5 and 4.9 ns, printing each reading and its error. The second runs the tests of the decoder and of the event-level model.

The project needs `signoff`, the sign-off command installed on this machine, and ngspice with the SKY130 PDK under `$PDK_ROOT`. `make signoff` runs `signoff run signoff/sawvern.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`, which CI prints.

## Block diagram

```
 START ─► ┌────────────┐ LAUNCH_S ┌──────────────────── core ─────────────────────┐
          │ qualifier  │ ───────► │ slow ring: 7 starved NAND2 ─ S0..S6 ─► tap buffers ─► 7 arbiters ─► FF0..FF6
 STOP  ─► │ one-shots, │ LAUNCH_F │ fast ring: 7 plain NAND2  ─ F0..F6 ─► tap buffers ─┘               │
          │ order flop │ ───────► │ tap drivers ─► TF0..TF6, counter taps CS0, CF0   │                  ▼
          └────▲───────┘          └──────────────────────────────────────────────────┘           detect: stored
               │ QARM                   │ TF taps clock the decisions and coincidences    decisions, FIRE, POS
 TRIM[4:0] ─► trim DAC ─► VBN           │ CS0, CF0 ─► laps: four 6-bit ripple counters ◄── FIRE gates
              res_high_po string, MIM   │                                                     │
 CLK, RST_N ─► control: FIRE and launch synchronisers, DONE, clear, re-arm, timeout ◄────────┘
```

Both rings rest with even nodes high. START launches the slow ring and STOP the fast ring, and every comparison of a node's rising edges gains one LSB, LSB = (T_S − T_F)/7. Arbiter k judges slow tap k against fast tap k. Its decision is stored once, on fast tap k + 4, and a coincidence at position k is registered when decision k is fast-first while decision k − 2, the previous comparison, is slow-first. FIRE then gates the lap counters, stops both rings and is synchronised to CLK, after which DONE is high for one cycle with the counts and POS held. The interval is

    Δt = N_S·T_S − N_F·T_F + (j − 3.5)·LSB + t_0

where j is the position in comparison order from the rising node-0 tap and t_0 is the untrimmed launch offset. `sawvern/decoder.py` chooses, for each j, the counter pair whose edges lie away from the counter gate and takes off the laps it counted after the coincidence.

## Ports

| port | direction | function |
|---|---|---|
| START, STOP | input | interval edges, rising |
| CLK | input | 200 MHz reference clock |
| RST_N | input | asynchronous reset, active low |
| FREE | input | both rings run free, for calibration |
| TRIM[4:0] | input | DAC code, LSB rises with the code |
| NS_R, NS_F, NF_R, NF_F [5:0] | output | node-0 counts of the slow (S) and fast (F) rings, rising (R) and falling (F) edges |
| POS[2:0] | output | node of the coincidence |
| DONE | output | counts and POS are valid for this CLK cycle |
| READY | output | converter armed |
| VALID | output | the last result came from a coincidence, not from the 6-cycle timeout |
| VDD, VSS | supply | 1.71 to 1.89 V |

## Results

Every figure below is from the schematic (transistor netlists with junction areas and estimated wire loads), from the run named beside it. Nothing has been drawn or extracted yet.

| figure | value | limit | run |
|---|---|---|---|
| conversion error at 0.1, 2.5, 4.9 ns, tt | −0.52, −0.76, +0.01 LSB | ±1.5 LSB | `signoff sim signoff/sawvern.toml convert --corner tt` |
| conversion error over one slow lap (nine intervals, 0.1 to 1.41 ns), ss_cold | −0.67 to +0.05 LSB | ±1.5 LSB | `lapsweep --corner ss_cold` |
| conversion error at one-LSB steps from 2.5 ns, all seven positions, tt | −0.76 LSB each | ±1.5 LSB | `positions --corner tt` |
| LSB at the trimmed code | 19.91 ps (tt, code 12), 19.35 ps (ss_cold, code 6), 20.19 ps (ff_hot, code 20) | 18 to 22 ps | trim searches of the runs above and of `convert --corner ff_hot` |
| T_S, T_F at the trimmed code, tt | 1.0882 ns, 0.9489 ns | | `convert --corner tt` |
| STOP to READY, ss_cold, at 2.61 ns (worst residue) and 4.9 ns | 35.0 ns, 32.8 ns | 80 ns | `deadtime --corner ss_cold`, earlier netlist |
| return to READY after STOP 20 ps early or START alone, ss_cold | 52.7 ns, VALID low | 80 ns | `abnormal --corner ss_cold`, earlier netlist |
| average power at 10 MS/s, 4.9 ns intervals, tt | 0.375 mW | 1 mW | `power --corner tt`, earlier netlist |
| supply current idle after reset, CLK running, tt | 38.9 µA | | `power --corner tt`, earlier netlist |

Rows marked "earlier netlist" were run before the lap counters got their own tap drivers (doc/failures/detect-store-clock-load.md), and the deadtime and power rows also before the counter clocks got their gating latches (doc/failures/laps-truncated-count.md). The other rows are from the current netlists.
The readings sit 0.4 to 0.6 LSB low on average because the launch offset t_0 is about −10 ps, larger than its 6 ps budget (doc/failures/launch-offset.md). The corners not listed here are run by `make signoff` and CI, and their figures are in `build/signoff/sawvern/spec/table.md` after a run. Block results are in doc/rings.md, doc/arbiter.md, doc/qualifier.md and doc/logic.md.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; core.spice and sawvern.spice are the levels above the leaf blocks |
| benches/ | command benches that signoff runs (convert, lsb, deadtime, power, abnormal), and block decks in benches/blocks/ |
| sawvern/ | decoder, event-level model and the ngspice runner used by the benches |
| tools/ | sizing-table generator and block sweep drivers |
| doc/ | block notes, sizing tables, design review, design failures in doc/failures/ |
| rtl/ | SystemVerilog reference of the control sequence and its Icarus bench |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | pytest tests; inputs written here go in tests/cases/, files from elsewhere in tests/fixtures/ |

The sizing tables in doc/tables/ are generated by `make tables` (`tools/tables.py`), and `make build` regenerates them into build/ and compares.
