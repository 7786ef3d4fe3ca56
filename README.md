# Sawvern

Sawvern is a Vernier ring-oscillator time-to-digital converter for SKY130 at 1.8 V. It measures the interval between a rising START edge and a rising STOP edge with a 20 ps LSB over a 5 ns range, and it is meant for timestamping a recovered frame edge against the local clock in an optical-link transceiver. A 5-bit trim DAC sets the slow ring's stage delay so that the LSB is 20 ps at every corner.

```
make convert
make test
```

The first command installs the Python packages, searches the TRIM code on transistors at the typical corner and converts 0.1, 2.5 and 4.9 ns, printing each reading, its error, the launch offset t_0 and the FIRE-latency margin. The second runs the tests: the decoder, the event-level model, the waveform reader, the launch-offset fit, the crossed-corner and ring-mismatch readers and the control reference in Icarus.

The project needs `signoff`, the sign-off command installed on this machine, and ngspice with the SKY130 PDK under `$PDK_ROOT`. `make signoff` runs `signoff run signoff/sawvern.toml` and `signoff run signoff/core.toml` (the core alone, which becomes the drawn block). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`, which CI prints.

## Block diagram

```
 START ─► ┌────────────┐ LAUNCH_S ┌──────────────────── core ─────────────────────────┐
          │ qualifier  │ ───────► │ slow ring: 7 starved NAND2 ─ S0..S6 ─┬─► 7 arbiters ─► FF0..FF6
 STOP  ─► │ one-shots, │ LAUNCH_F │ fast ring: 7 plain NAND2  ─ F0..F6 ─┘   on the nodes    │
          │ order flop │ ───────► │ tap buffers ─► tap drivers TS0..TS6, TF0..TF6, CS0, CF0  │
          └────▲───────┘          └────────────────────────────────────────────────────┘    ▼
               │ QARM                   │ TF taps clock the stores and compares     detect: B_k, G_k,
 TRIM[4:0] ─► trim DAC ─► VBN           │ TS taps are sampled with the grants       FIRE, POS
              res_high_po string, MIM   │ CS0, CF0 ─► laps: four 6-bit ripple counters ◄── FIRE gates
 CLK, RST_N ─► control: FIRE and launch synchronisers, DONE, clear, re-arm, timeout ◄────────┘
```

Both rings rest with even nodes high. START launches the slow ring and STOP the fast ring, and every comparison of a node's rising edges gains one LSB, LSB = (T_S − T_F)/7. Arbiter k judges slow node k against fast node k on the ring nodes themselves. On fast tap k + 4 the detect block stores two bits of it: the fast-first grant B_k, and G_k, the grant while slow tap k is high. A coincidence at position k is registered when G_k is set while B_(k−2), the previous comparison, is slow-first. FIRE then gates the lap counters, stops both rings and is synchronised to CLK, after which DONE is high for one cycle with the counts and POS held. The interval is

    Δt = N_S·T_S − N_F·T_F + (j − 3.5)·LSB + t_0

where j is the position in comparison order from the rising node-0 tap and t_0 is the untrimmed launch offset. `sawvern/decoder.py` chooses, for each j, the counter pair whose edges lie away from the counter gate and takes off the laps it counted after the coincidence. doc/detection.md explains why a coincidence needs both bits.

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

The core is not drawn yet, so every figure below is from the schematic (transistor netlists with junction areas and estimated wire loads) and the extracted column is empty. The first table is from the clean-clone run of `.ci/run` on commit bc5e70e (`signoff run signoff/sawvern.toml`, which runs the `convert`, `lsb`, `deadtime` and `power` benches at the corners of their rows). The circuits have not changed since that commit.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | extracted | limit |
|---|---|---|---|---|---|---|---|
| conversion error at 0.1, 2.5, 4.9 ns (LSB) | +0.34, +0.15, −0.04 | +0.57, +0.64, +1.18 | +0.38, +0.68, +1.06 | −0.37, −0.09, +0.19 | −0.43, −0.35, −0.27 | not drawn | ±1.5 |
| launch offset t_0 at 0.1, 2.5, 4.9 ns (ps) | +3.1, +2.8, +2.3 | +4.7, +1.0, +1.6 | +3.7, −0.6, +1.7 | −0.4, −2.8, −1.7 | +1.6, −2.1, −3.5 | not drawn | 6 (budget) |
| LSB at the trimmed code (ps) | 19.37 | 20.27 | 19.55 | 20.52 | 20.27 | not drawn | 18 to 22 |
| TRIM code found | 10 | 5 | 3 | 19 | 17 | | |
| STOP to READY at 2 T_S − LSB/2 and at 4.9 ns (ns) | | 39.75, 32.77 | 39.70, 32.77 | | | not drawn | 80 |
| average power at 10 MS/s, 4.9 ns intervals (mW) | 0.302 | | | | | | 1 |
| supply current idle after reset, CLK running (µA) | 43.7 | | | | | | |

In all fifteen conversions the node, N_S and N_F decoded from the outputs equal those read from the ring-node waveforms, except the 2.5 ns conversion at ff_hot, where a near tie at the coincidence was decided slow-first and registered one comparison later (−0.35 LSB). In the other fourteen, every assumed FIRE latency within 1.5 comparisons of the decoder's 11.8 decodes the laps read from the ring nodes. The readings at 4.9 ns at ss_cold and ss_hot sit about 1.1 LSB high because the ring periods move with the arbiter states (doc/failures/arbiter-node-period.md). The power figure is the conversion window of 50 ns plus the idle current for the rest of the 100 ns cycle.

The whole converter with kit mismatch was run with `signoff sim signoff/sawvern.toml convert --corner tt --samples 4` (the first half of `make mismatch`, schematic). The ss_cold half was not run.

| run | TRIM code, LSB (ps) | error at 0.1, 2.5, 4.9 ns (LSB) | t_0 at 0.1, 2.5, 4.9 ns (ps) |
|---|---|---|---|
| tt, no mismatch | 10, 19.37 | +0.34, +0.15, −0.04 | +3.1, +2.8, +2.3 |
| tt, sample 1 | 10, 19.37 | +1.34, +1.40, +1.47 | +22.1, +21.1, +20.6 |
| tt, sample 2 | 10, 19.62 | −0.60, +0.44, +0.48 | −0.2, −1.0, −1.7 |
| tt, sample 3 | 11, 20.31 | −0.42, +0.07, +0.24 | +0.7, −0.7, +0.5 |
| tt, sample 4 | 11, 20.71 | −0.33, +0.08, +0.34 | −0.1, −2.2, −3.0 |

Sample 1 launches the fast ring about 21 ps late through the mismatch of the qualifier's launch paths, which takes its readings to within 0.03 LSB of the row's limit. The detection held in every mismatch run: the block-level runs of doc/detection.md (five seeds at tt and at ss_cold, 120 cases) gave no false FIRE.

Block-level results are in the block notes: doc/rings.md (trim, DAC, stage mismatch), doc/arbiter.md, doc/detection.md (node-to-decision offset, false FIRE), doc/qualifier.md (t_0 at seven corners, runts), doc/logic.md (detect, lap counters, control) and doc/crossed_corners.md (twelve crossings of process, supply, temperature and passives). Every miss is on the list in `signoff/pending`.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; core.spice and sawvern.spice are the levels above the leaf blocks |
| benches/ | command benches that signoff runs (convert, lsb, deadtime, power, abnormal), and block decks in benches/blocks/ |
| sawvern/ | decoder, event-level model and the ngspice runner used by the benches |
| tools/ | sizing-table generator, block sweep drivers, crossed-corner and mismatch runners |
| doc/ | block notes, sizing tables, design review, design failures in doc/failures/ |
| rtl/ | SystemVerilog reference of the control sequence and its Icarus bench |
| signoff/ | configurations (the converter, and the core alone), locked limits and the pending list |
| tests/ | pytest tests; inputs written here go in tests/cases/, files from elsewhere in tests/fixtures/, planted faults in tests/faults/ |

The sizing tables in doc/tables/ are generated by `make tables` (`tools/tables.py`), and `make build` regenerates them into build/ and compares.
