# Core layout

The core cell holds both rings, their tap buffers, the seven arbiters and the kit cells that drive the taps. `make layout` draws it with `layout/core.py` into build/gds/core.gds. The script runs Magic's SKY130 device procedures in batch for every transistor size it needs (it writes the Tcl into build/gds/devices), reads those cells and the kit's standard cells with gdstk, and places and wires them on a fixed grid. It reads every device size from the schematics in circuits/, so a resized device is redrawn at its new size. Neither the GDS nor the extraction is committed. `make picture` renders doc/layout.png with KLayout (layout/plot.py), and `make node-caps` extracts the core and prints the table of node capacitances below.

![Core layout](layout.png)

## Floorplan

The core is seven slices of 10.58 µm (23 kit-cell sites), one per ring stage, in the folded order 0, 6, 1, 5, 2, 4, 3 from the left, and 75 µm by 55 µm in all. Every ring node except nodes 3 and 6 runs from its stage's slice to the slice two places on, and the tracks of nodes 3 and 6 run on by one slice, so every ring node has the same length of track. A slice is ten device columns, and its rows are, from the top:

| row | contents |
|---|---|
| kit cells | inv_1 load of SF, buf_2 drivers of CS and TS, taps and fill |
| slow ring, PMOS | tap-buffer input, stage pull-ups, tap-buffer output |
| ring channel | the slow ring's node tracks, with VDD and VSS between nodes that follow each other |
| slow ring, NMOS | footer (three parts), tap-buffer input, stage stack, tap-buffer output |
| arbiter, PMOS | both halves of the arbiter, the B half mirrored about the slice centre |
| arbiter gate channel | the latch and grant nets, and the two ring nodes at the arbiter inputs |
| arbiter, NMOS | as the PMOS row |
| fast ring, NMOS and PMOS | the slow ring's rows turned about the slice centre, without the footer |
| kit cells | buf_2 drivers of CF and TF, taps and fill |

The fast half is the slow half turned about the centre of the slice and the middle of the core, so each fast node sees the same devices, tracks and neighbours as its slow partner. Each arbiter sits in one row pair with its inputs, so its latch nets stay inside that pair, and its B half is the mirror image of its A half.

## Devices and wiring

The transistors come from the kit's generators without guard rings, so a device is about 1 µm wide. Each row has one tap strip along its outer edge and one implant layer over all its devices, and each PMOS row sits in one n-well. The footer is drawn as three devices of W/3, so that the slow ring's NMOS row is no taller than the fast ring's, and the partner rows of the two halves are drawn equally high.

Gate pads of a PMOS and an NMOS that share a gate face each other across their channel and are joined by one met1 stub, which lands on the net's met2 track. Source and drain strips leave their rows on met1 stubs to tracks in the channel on the other side. A ring node's drains are joined by a met3 drop from the PMOS strip through the ring channel and the NMOS strip down to the arbiter's gate channel, landing on the node's ring track and on its arbiter input on the way. The tap buffer's output stage takes its gate on a met3 link through both of its gate pads, so that the ring channel carries nothing but ring tracks and supplies. Ring tracks are 0.14 µm wide with pads at their vias, and nodes whose tracks never overlap share a track. Nets that cross rows use met3 links at fixed places in the slice. Port labels sit on met1 over the kit cells' outputs (TS, TF, CS0, CF0) and on met2 tracks (EN_S, EN_F, VBN, FF, VDD, VSS).

## Checks

`signoff run signoff/core.toml` runs DRC in KLayout's and Magic's decks, LVS with Magic and netgen, and capacitance extraction, and simulates the `lsb` row on the extracted core. The qualifier and the trim DAC are schematic fixtures of that bench, since neither is part of the drawn core. signoff/sawvern.toml lists the core with the same layout, so every conversion row simulates the extracted core beside the schematic blocks around it.

## Extracted capacitance

The table is the output of `make node-caps` (tools/node_caps.py on build/extracted/core.spice, the extraction of commit af34aac). Each figure is the sum of every extracted capacitor on the net, to the supplies and to other nets, and leaves out the devices' own junction and gate capacitance. The schematic assumed 2 fF of wire on each ring node and 3 fF on each tap net.

| slow net | C (fF) | fast net | C (fF) | slow - fast (fF) |
|---|---|---|---|---|
| S0 | 13.28 | F0 | 13.57 | -0.30 |
| S1 | 12.70 | F1 | 12.99 | -0.28 |
| S2 | 13.30 | F2 | 13.59 | -0.28 |
| S3 | 12.46 | F3 | 12.71 | -0.25 |
| S4 | 12.01 | F4 | 12.26 | -0.25 |
| S5 | 13.01 | F5 | 13.28 | -0.27 |
| S6 | 11.61 | F6 | 11.85 | -0.25 |
| AS0 | 7.79 | AF0 | 7.48 | +0.32 |
| AS1 | 7.82 | AF1 | 7.50 | +0.32 |
| AS2 | 7.82 | AF2 | 7.50 | +0.32 |
| AS3 | 7.78 | AF3 | 7.45 | +0.33 |
| AS4 | 7.81 | AF4 | 7.49 | +0.32 |
| AS5 | 7.81 | AF5 | 7.48 | +0.33 |
| AS6 | 7.81 | AF6 | 7.49 | +0.32 |

Every slow and fast ring-node pair is within 0.30 fF (the worst is S0 and F0, −0.295 fF) and every tap-net pair within 0.33 fF. The ring nodes span 11.6 to 13.6 fF from node to node, because the tracks of different nodes have different neighbours. The arbiter's latch nets carry 11.2 fF (LA) and 11.8 fF (LB), its filter nets 7.0 and 7.1 fF, its grant-bar nets 5.3 to 5.5 fF and its source nodes MA and MB 2.0 fF. LB carries 0.6 fF more than LA because its track in the channel above the arbiter lies one place further from the PMOS row.

## Before and after extraction

| figure | schematic (CI of bc5e70e) | extracted (af34aac) |
|---|---|---|
| ring-node wiring (fF) | 2 (estimate) | 11.6 to 13.6 |
| fast stage delay at tt (ps) | 76.6 | 131.1 |
| LSB at the trimmed code, tt, ss_cold, ss_hot, ff_cold, ff_hot (ps) | 19.37, 20.27, 19.55, 20.52, 20.27 | 19.55, 20.23, 20.64, 20.31, 20.55 |
| TRIM code, same corners | 10, 5, 3, 19, 17 | 10, 5, 3, 18, 17 |
| conversion error at tt, 0.1, 2.5, 4.9 ns (LSB) | +0.34, +0.15, −0.04 | +0.39, +95.4, +2.68 |
| worst conversion error over the five corners (LSB) | +1.18 (ss_cold, 4.9 ns) | +95.4 (tt, 2.5 ns); no reading at ss_hot 2.5 ns |

The extracted figures need the 6 µm footer and the 1.0 µm arbiter input PMOS, which the schematic column did not have (doc/failures/core-wiring-capacitance.md, doc/failures/arbiter-restore.md). The conversion failures on the extracted core are described in doc/failures/extracted-conversions.md.
