# Sawvern

Sawvern is a Vernier ring-oscillator time-to-digital converter for SKY130 at 1.8 V. It measures the interval between a rising START edge and a rising STOP edge with a 20 ps LSB over a 5 ns range, and it is meant for timestamping a recovered frame edge against the local clock in an optical-link transceiver. A 5-bit trim DAC sets the slow ring's stage delay so that the LSB is 20 ps at every corner.

```
make convert
make test
```

The first command installs the Python packages, draws the core, runs the error model's block runs on its extraction at the typical corner and takes the TRIM code from the model's search, calibrates the ring periods over two relative laps and converts 0.1, 2.5 and 4.9 ns, printing each reading, its error, the model's reading beside it, the launch offset t_0 and the FIRE-latency margin. The second runs the tests: the decoder and its seam rule, the event-level model, the error model's ring timing, block-run readers, calibration and linearity, the ring-stage jitter estimate, the waveform reader, the launch-edge reader of the order bench, the STOP clock drive, the repeat of a run whose time step stalls, the launch-offset fit, the coincidence helper, the node-capacitance reader of the extraction, the crossed-corner and ring-mismatch readers, the arbiter-core readers, the gain calibration and the control reference in Icarus.

The project needs `signoff`, the sign-off command installed on this machine, ngspice with the SKY130 PDK under `$PDK_ROOT`, and Magic, whose device generators the layout script runs (gdstk comes from PyPI). `make signoff` draws the core (`make layout`) and runs `signoff run signoff/sawvern.toml` and `signoff run signoff/core.toml` (the drawn core alone: DRC, LVS, extraction and its `lsb` row). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`, which CI prints.

## Block diagram

```
 START ─► ┌────────────┐ LAUNCH_S ┌──────────────────── core ─────────────────────────┐
          │ qualifier  │ ───────► │ slow ring: 7 starved NAND2 ─ S0..S6 ─┬─► 7 arbiters ─► FF0..FF6
 STOP  ─► │ one-shots, │ LAUNCH_F │ fast ring: 7 plain NAND2  ─ F0..F6 ─┘   on the nodes    │
          │ order mutex│ ───────► │ tap buffers ─► tap drivers TS0..TS6, TF0..TF6, CS0, CF0  │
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

Every figure below names its run. Runs S4 are `signoff sim signoff/sawvern.toml BENCH --corner CORNER` on the circuits as they are (the qualifier with its order mutex, the circuit of commit 8771af6) and the benches of commit 2069c42: the core drawn and extracted, the qualifier, trim DAC, detect, lap counters and control from their schematics, each bench at the corners of its rows, and the error model's bench at five corners with eight mismatch samples each. Runs R2 are the `residues` bench at ss_cold and ss_hot on the same circuits, run on commit 8771af6 (`make review`). The schematic column is from the clean-clone run of `.ci/run` on commit bc5e70e, before the core was drawn. Every bench takes its TRIM code from the error model's search (the model counts the free-running rings as the start-up calibration will); the convert bench then calibrates the periods on transistors over two relative laps.

| figure | source | schematic, tt | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|---|---|
| TRIM code | model search, S4 | 10 | 13 | 6 | 5 | 20 | 21 | |
| LSB at that code (ps) | extracted, lsb bench, S4 | 19.37 | 20.83 | 20.40 | 20.69 | 20.47 | 20.56 | 18 to 22 |
| LSB calibrated over two relative laps (ps) | extracted, convert bench, S4 | | 20.51 | 19.93 | 20.08 | 20.05 | 20.12 | |
| LSB of the model's counted calibration (ps) | model, convert bench, S4 | | 20.54 | 19.74 | 19.82 | 20.11 | 20.14 | |
| conversion error at 0.1, 2.5, 4.9 ns (LSB) | extracted, convert bench, S4 | +0.34, +0.15, −0.04 | −0.38, +1.29, +1.96 | +0.48, −0.14, +1.23 | +0.52, +0.86, +1.21 | +0.51, +1.20, +1.30 | +0.53, +1.30, +0.13 | ±1.5 |
| model reading less transistors' at 0.1, 2.5, 4.9 ns (LSB) | model against extracted, convert bench, S4 | | −0.01, −0.05, −0.09 | +0.05, −0.81, −0.66 | +0.07, +0.22, +0.36 | −0.02, −0.19, −0.13 | −0.01, −0.05, −0.01 | ±1 |
| launch offset t_0 at 0.1 ns (ps) | extracted, convert bench, S4 | +3.1 | +4.52 | +3.65 | +4.02 | +9.33 | +4.54 | 6 (budget) |
| STOP to READY at 2 T_S − 3 LSB and at 4.9 ns (ns) | extracted, deadtime bench, S4 | | | 63.05, 32.78 | 63.05, 32.78 | | | 80 |
| average power at 10 MS/s, 4.9 ns intervals, STOP the running 200 MHz clock, one inv_1 on each output (mW) | extracted, power bench, S4 | | 1.0202 | | | | | 1 |
| order threshold, and LAUNCH_F 0.01 to 2 ps past it | qualifier schematic, order bench, S4 | | 27.51 ps, one launch each within 1.1 ps | 32.82 ps, within 0.8 ps | 35.07 ps, within 3.8 ps | 21.88 ps, within 0.5 ps | 24.29 ps, within 2.9 ps | one launch within 20 ps |
| DNL, worst of nominal and eight samples (LSB) | model, S4 | | +1.29 | +0.99 | +0.97 | +0.96 | −0.86 (seven samples) | ±0.9 |
| INL, worst of nominal and eight samples (LSB) | model, S4 | | −1.59 | −2.82 | −2.34 | −1.23 | −1.23 (seven samples) | ±2 |
| single-shot precision at 4.9 ns, nominal (ps rms) | model with .noise jitter estimate, S4 | | 6.32 | 5.85 | 6.27 | 5.71 | 5.80 | 20 |
| frac(T_S/LSB) error with 64 µs windows, worst run (LSB) | model, S4 | | 0.052 | 0.092 | 0.119 | 0.030 | 0.037 | 0.05 (plan) |

The conversion at tt reads +1.96 LSB at 4.9 ns and fails its row; the error model reads the same conversions within 0.09 LSB there and within 0.81 LSB at every corner (at ss_cold the transistors registered the 2.5 ns conversion at POS 1, where the ring nodes show node 3 with the fast edge 18.4 ps ahead, and at tt at POS 5, where they show node 0 with the fast edge 19.3 ps ahead; the model has no decision offsets). With an 11 ps step limit and STOP the running 200 MHz clock (`convert_fine_clock` bench, with its own row at tt, S4) the tt conversions read +0.63, +2.23 and +1.84 LSB at the search's code 13 and +0.26, +2.48 and +1.70 LSB at code 12; the 2.5 ns conversion at code 13 registers at POS 0 there, the node that the ring nodes show. The cause that the model names is the arbiters' state-dependent load on the ring nodes (finding D1 of the review of the drawn core): a conversion catches up with its slow edges leading, where the losing fast input slows its stage, while the calibration averages every lead (doc/model.md, doc/failures/model-rows.md). The same cause gives the INL of −1.97 to −2.82 LSB at the slow corners, where the three test intervals leave only 100 to 225 ps of residue: in runs R2, a slow lap plus 0.6 ns (2.945 ns) read +2.50 LSB at ss_cold and +2.72 LSB at ss_hot on transistors (model +3.10 and +2.23), and two slow laps less three LSB (4.63 ns) read +0.87 and +0.79 LSB (model +1.67 and +0.21). The DNL misses come from the ring-stage mismatch of the drawn edges and from seam codes; the model's figures leave out the decision offsets of the drawn arbiters, which were not measured on the extraction (doc/failures/arbiter-offset-cost.md). The jitter of one ring edge, estimated from .noise of a loaded stage at its operating point, is 0.04 to 0.14 ps (model bench, S4; doc/jitter.md). With 64 µs calibration windows frac(T_S/LSB) is known within 0.05 LSB only at the fast corners; with 256 µs windows it is within 0.029 LSB in every run of S4. The qualifier comes after the core in the model's deck, so its devices do not move the core's mismatch draw; the nominal runs draw none. At ff_hot the core run of sample 6 stops on a time step too small at 25.06 ns and gives no figures, so that corner has seven samples.

The launch offset at ff_cold, +9.33 ps, is over its 6 ps budget; the qualifier sweep puts the qualifier's own share there at 3.5 to 4.6 ps (doc/qualifier.md). On the whole converter at ss_cold (extracted core, STOP clock running, `order_convert` bench on the same circuits), STOP 0.01 ps and 2 ps past the converter's own order threshold of 32.773 ps each launched both rings once and read 29.89 ps with VALID high. With STOP running as the 200 MHz clock, the power row is missed at tt: each STOP edge that meets the armed, idle converter sets the STOP one-shot, runs its line and the mutex and is cleared again, 286 fJ an edge; three attempts to keep those edges out were left out (doc/failures/qualifier-idle-stop-energy.md).

The extracted core is 75 µm by 55 µm, and its ring nodes carry 10.7 to 12.7 fF of wiring each, with every slow and fast pair within 0.24 fF (doc/layout.md, extraction of commit 69ff21d). Its own sign-off (`signoff run signoff/core.toml`) holds DRC, LVS, extraction and the lsb row. FREE mode on the whole converter gives no DONE, VALID or FIRE in 160 ns at tt and ff_cold (`free` bench on the circuits of commit 8771af6; doc/logic.md describes it).

The whole converter with kit mismatch was run at tt on the schematic before the core was drawn, and at ss_cold on the extracted core before the arbiter was rearranged (commit 18ab166, `make mismatch`, second half). The block-level runs (doc/rings.md, doc/arbiter.md, doc/detection.md, doc/qualifier.md, doc/logic.md and doc/crossed_corners.md) are from the schematic core unless they say otherwise. Every miss is on the list in `signoff/pending`.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; core.spice and sawvern.spice are the levels above the leaf blocks |
| layout/ | the core's layout script (gdstk and Magic's device generators) and its picture script |
| benches/ | command benches that signoff runs (convert, lsb, deadtime, power, order, model, abnormal, order_convert), and block decks in benches/blocks/ |
| sawvern/ | decoder, event-level model and the ngspice runner used by the benches |
| model/ | error model of the converter (doc/model.md), its block runs of the extracted core and the ring-stage jitter estimate from .noise (doc/jitter.md) |
| tools/ | sizing-table generator, block sweep drivers, crossed-corner and mismatch runners |
| doc/ | block notes, sizing tables, design review, design failures in doc/failures/ |
| rtl/ | SystemVerilog reference of the control sequence and its Icarus bench |
| signoff/ | configurations (the converter, and the core alone), locked limits and the pending list |
| tests/ | pytest tests; inputs written here go in tests/cases/, files from elsewhere in tests/fixtures/, planted faults in tests/faults/ |

The sizing tables in doc/tables/ are generated by `make tables` (`tools/tables.py`), and `make check-tables` regenerates them into build/ and compares (`make build` draws the core and does both). CI (`.ci/run`) draws the core, starts both sign-off runs side by side in the background, and runs the tests and the table check beside them; it prints each sign-off's log when it ends.
