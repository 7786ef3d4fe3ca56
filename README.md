# Sawvern

Sawvern is a Vernier ring-oscillator time-to-digital converter for SKY130 at 1.8 V. It measures the interval between a rising START edge and a rising STOP edge with a 20 ps LSB over a 5 ns range, and it is meant for timestamping a recovered frame edge against the local clock in an optical-link transceiver. A 5-bit trim DAC sets the slow ring's stage delay so that the LSB is 20 ps at every corner.

```
make convert
make test
```

The first command installs the Python packages, draws the core, runs the error model's block runs on its extraction at the typical corner and takes the TRIM code from the model's search, calibrates the ring periods over two relative laps and converts 0.1, 2.5 and 4.9 ns, printing each reading, its error, the model's reading beside it, the launch offset t_0 and the FIRE-latency margin. The second runs the tests: the decoder and its seam rule, the event-level model, the error model's ring timing, block-run readers, calibration and linearity, the ring-stage jitter estimate, the waveform reader, the launch-offset fit, the coincidence helper, the node-capacitance reader of the extraction, the crossed-corner and ring-mismatch readers, the arbiter-core readers, the gain calibration and the control reference in Icarus.

The project needs `signoff`, the sign-off command installed on this machine, ngspice with the SKY130 PDK under `$PDK_ROOT`, and Magic, whose device generators the layout script runs (gdstk comes from PyPI). `make signoff` draws the core (`make layout`) and runs `signoff run signoff/sawvern.toml` and `signoff run signoff/core.toml` (the drawn core alone: DRC, LVS, extraction and its `lsb` row). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`, which CI prints.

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

The core is drawn (doc/layout.md) and every conversion row simulates its extraction beside the schematic of the other blocks. The schematic column is from the clean-clone run of `.ci/run` on commit bc5e70e, before the core was drawn, with estimated wire loads. The extracted columns are from `signoff sim signoff/sawvern.toml convert` at each corner on commit 72e7cca (runs cv4), and the dead time and power from `signoff sim ... deadtime` and `... power` on the same circuits (runs f5). The convert bench picks the TRIM code with the trim search and then calibrates the periods over two relative laps, as the start-up calibration will.

| figure | schematic, tt | extracted, tt | extracted, ss_cold | extracted, ss_hot | extracted, ff_cold | extracted, ff_hot | limit |
|---|---|---|---|---|---|---|---|
| conversion error at 0.1, 2.5, 4.9 ns (LSB) | +0.34, +0.15, −0.04 | +0.52, +1.54, +1.55 | +0.44, +0.75, +1.05 | +0.27, +0.13, +0.99 | +0.30, +0.85, +1.66 | +0.31, +2.00, +1.03 | ±1.5 |
| launch offset t_0 at 0.1 ns (ps) | +3.1 | +3.67 | +4.85 | +3.19 | +3.15 | +2.45 | 6 (budget) |
| LSB at the trimmed code, trim search (ps) | 19.37 | 20.44 | 20.36 | 19.94 | 19.67 | 19.66 | 18 to 22 |
| LSB calibrated over two relative laps (ps) | | 20.09 | 19.78 | 19.11 | 19.24 | 19.25 | |
| TRIM code found | 10 | 6 | 2 | 0 | 15 | 12 | |
| fast stage delay t_f = T_F/14 (ps) | 76.6 | 125.3 | 157.5 | 157.4 | 97.7 | 104.7 | |
| STOP to READY at 2 T_S − 3 LSB and at 4.9 ns (ns) | | | 63.05, 32.78 | 63.05, 32.78 | | | 80 |
| average power at 10 MS/s, 4.9 ns intervals (mW) | 0.302 | 0.987 (run f6) | | | | | 1 |

The schematic figures at the other corners are in the history of this file (commit e4727d9). On the extracted core every conversion decodes the laps that the ring nodes show, the coincidence registers at its own comparison except for near ties, and the readings hold at ss_cold and ss_hot. At tt, ff_cold and ff_hot they miss by up to 0.5 LSB, because the ring periods move with the arbiter states: a conversion runs with every fast input losing, and the fast ring then laps up to 15 ps slower than with its inputs winning (doc/failures/extracted-conversions.md, doc/failures/arbiter-losing-input-period.md). The t_0 fits at 2.5 and 4.9 ns are left out, because those laps run at periods that move with the arbiter state. The dead time grew from 39.75 ns on the schematic, because the drawn rings take about 40 ns for a relative lap at the slow corners (doc/failures/control-timeout.md). The power is 1.3 % under its limit. It was 0.850 mW on the first drawn core, and since then the 4.9 ns conversion at tt catches up for about 14 ns at code 6, the rings run up to half a lap longer after FIRE and the arbiter's latch devices are wider; the share of each was not traced.

The extracted core is 75 µm by 55 µm, and its ring nodes carry 10.7 to 12.7 fF of wiring each, with every slow and fast pair within 0.24 fF (doc/layout.md, extraction of commit 69ff21d).

The whole converter with kit mismatch was run at tt on the schematic before the core was drawn, and at ss_cold on the extracted core before the arbiter was rearranged (commit 18ab166, `make mismatch`, second half). At ss_cold the nominal run and samples 2 to 4 read +0.31 to +0.65 LSB at 0.1 ns, +1.04 to +2.42 LSB at 2.5 ns and +1.50 to +2.52 LSB at 4.9 ns, and sample 1 gave no reading because its run ended before the outputs were sampled, which the bench no longer does. The block-level runs (doc/rings.md, doc/arbiter.md, doc/detection.md, doc/qualifier.md, doc/logic.md and doc/crossed_corners.md) are from the schematic core unless they say otherwise. Every miss is on the list in `signoff/pending`.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; core.spice and sawvern.spice are the levels above the leaf blocks |
| layout/ | the core's layout script (gdstk and Magic's device generators) and its picture script |
| benches/ | command benches that signoff runs (convert, lsb, deadtime, power, model, abnormal), and block decks in benches/blocks/ |
| sawvern/ | decoder, event-level model and the ngspice runner used by the benches |
| model/ | error model of the converter (doc/model.md), its block runs of the extracted core and the ring-stage jitter estimate from .noise (doc/jitter.md) |
| tools/ | sizing-table generator, block sweep drivers, crossed-corner and mismatch runners |
| doc/ | block notes, sizing tables, design review, design failures in doc/failures/ |
| rtl/ | SystemVerilog reference of the control sequence and its Icarus bench |
| signoff/ | configurations (the converter, and the core alone), locked limits and the pending list |
| tests/ | pytest tests; inputs written here go in tests/cases/, files from elsewhere in tests/fixtures/, planted faults in tests/faults/ |

The sizing tables in doc/tables/ are generated by `make tables` (`tools/tables.py`), and `make check-tables` regenerates them into build/ and compares (`make build` draws the core and does both). CI (`.ci/run`) draws the core, starts both sign-off runs side by side in the background, and runs the tests and the table check beside them; it prints each sign-off's log when it ends.
