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
| slow ring, NMOS | footer (five parts), tap-buffer input, stage stack, tap-buffer output |
| arbiter, PMOS | both halves of the arbiter, the B half mirrored about the slice centre, the inputs under the ring-node drops |
| arbiter gate channel | the slow ring node at the top, the latch and grant nets, and the fast ring node at the bottom |
| arbiter, NMOS | as the PMOS row |
| fast ring, NMOS and PMOS | the slow ring's rows turned about the slice centre, without the footer |
| kit cells | buf_2 drivers of CF and TF, taps and fill |

The fast half is the slow half turned about the centre of the slice and the middle of the core, so each fast node sees the same devices, tracks and neighbours as its slow partner. Each arbiter sits in one row pair with its inputs, so its latch nets stay inside that pair, and its B half is the mirror image of its A half. The arbiter's own arrangement, and why, is given in the arbiter notes (Arbiter, Drawn arbiter).

## Devices and wiring

The transistors come from the kit's generators without guard rings, so a device is about 1 µm wide. Each row has one tap strip along its outer edge and one implant layer over all its devices, and each PMOS row sits in one n-well. The footer is drawn in parts no wider than the stage NMOS, five of 2 µm for its 10 µm, so that the slow ring's NMOS row is no taller than the fast ring's, and the partner rows of the two halves are drawn equally high. The parts take the slice's free columns of that row from the left (0, 5, 6, 7 and 8), and the fast ring's row leaves the same columns empty.

Gate pads of a PMOS and an NMOS that share a gate face each other across their channel and are joined by one met1 stub, which lands on the net's met2 track. Source and drain strips leave their rows on met1 stubs to tracks in the channel on the other side. A ring node's drains are joined by a met3 drop from the PMOS strip through the ring channel and the NMOS strip down to the arbiter's gate channel, landing on the node's ring track and on its arbiter input on the way. The tap buffer's output stage takes its gate on a met3 link through both of its gate pads, so that the ring channel carries nothing but ring tracks and supplies. Ring tracks are 0.14 µm wide with pads at their vias, and nodes whose tracks never overlap share a track. Nets that cross rows use met3 links at fixed places in the slice. The arbiter's latch and grant links sit in the middle of the slice, and a VSS shield link, which stops at the channels on either side of the arbiter rows, runs between each ring-node drop and them. Port labels sit on met1 over the kit cells' outputs (TS, TF, CS0, CF0) and on met2 tracks (EN_S, EN_F, VBN, FF, VDD, VSS).

## Checks

`signoff run signoff/core.toml` runs DRC in KLayout's and Magic's decks, LVS with Magic and netgen, and capacitance extraction, and simulates the `lsb` row on the extracted core. The qualifier and the trim DAC are schematic fixtures of that bench, since neither is part of the drawn core. signoff/sawvern.toml lists the core with the same layout, so every conversion row simulates the extracted core beside the schematic blocks around it.

## Extracted capacitance

The table is the output of `make node-caps` (tools/node_caps.py on build/extracted/core.spice, the extraction of commit 5df0397, with the 10 µm footer). Each figure is the sum of every extracted capacitor on the net, to the supplies and to other nets, and leaves out the devices' own junction and gate capacitance. The schematic assumed 2 fF of wire on each ring node and 3 fF on each tap net.

| slow net | C (fF) | fast net | C (fF) | slow - fast (fF) |
|---|---|---|---|---|
| S0 | 12.64 | F0 | 12.44 | +0.20 |
| S1 | 12.06 | F1 | 11.86 | +0.20 |
| S2 | 12.67 | F2 | 12.46 | +0.21 |
| S3 | 11.82 | F3 | 11.58 | +0.24 |
| S4 | 11.38 | F4 | 11.14 | +0.23 |
| S5 | 12.37 | F5 | 12.16 | +0.21 |
| S6 | 10.97 | F6 | 10.73 | +0.24 |
| AS0 | 7.80 | AF0 | 7.47 | +0.32 |
| AS1 | 7.83 | AF1 | 7.50 | +0.33 |
| AS2 | 7.83 | AF2 | 7.50 | +0.33 |
| AS3 | 7.79 | AF3 | 7.45 | +0.34 |
| AS4 | 7.81 | AF4 | 7.48 | +0.33 |
| AS5 | 7.82 | AF5 | 7.48 | +0.33 |
| AS6 | 7.82 | AF6 | 7.49 | +0.33 |

Every slow and fast ring-node pair is within 0.30 fF (the worst is S6 and F6, +0.24 fF) and every tap-net pair within 0.34 fF. The ring nodes span 10.7 to 12.7 fF from node to node, because the tracks of different nodes have different neighbours. The arbiter's latch nets carry 10.1 fF (LA) and 10.3 fF (LB), its grant nets 7.2 and 7.3 fF, its grant-bar nets 6.1 fF and its source nodes MA and MB 2.2 fF. Each stage's foot node carries 6.2 fF and VBN 21.2 fF, against 4.8 and 17.8 fF with the three footer parts of commit 557a3fa.

In the extraction of commit af34aac, before the arbiter was rearranged, the ring nodes carried 11.6 to 13.6 fF with every fast node 0.25 to 0.30 fF above its slow partner, because the fast node's drop then ran on through the arbiter's gate channel to a track shared with the slow node. The latch nets carried 11.2 and 11.8 fF. The fast nodes lost more wiring than the slow ones, so the trim codes fell, as the table below gives (`signoff run signoff/core.toml` on commit 69ff21d), until ss_hot trimmed at code 0 with no code left below it. Commit 5df0397 widened the footer from 6 to 10 µm and placed the taps on the drawn core's own curve (doc/failures/trim-floor-ss-hot.md), which gives the last two columns.

| corner | TRIM code, af34aac | LSB (ps), af34aac | TRIM code, 69ff21d | LSB (ps), 69ff21d | TRIM code, 5df0397 | LSB (ps), 5df0397 |
|---|---|---|---|---|---|---|
| tt | 10 | 19.55 | 6 | 20.45 | 12 | 19.47 |
| ss_cold | 5 | 20.23 | 2 | 20.40 | 6 | 20.41 |
| ss_hot | 3 | 20.64 | 0 | 19.97 | 4 | 19.72 |
| ff_cold | 18 | 20.31 | 15 | 19.68 | 20 | 20.47 |
| ff_hot | 17 | 20.55 | 12 | 19.67 | 20 | 19.61 |

The fast stage delay T_F/14 at tt fell from 131.1 to 125.3 ps.

## Before and after extraction

| figure | schematic (CI of bc5e70e) | extracted (af34aac) |
|---|---|---|
| ring-node wiring (fF) | 2 (estimate) | 11.6 to 13.6 |
| fast stage delay at tt (ps) | 76.6 | 131.1 |
| LSB at the trimmed code, tt, ss_cold, ss_hot, ff_cold, ff_hot (ps) | 19.37, 20.27, 19.55, 20.52, 20.27 | 19.55, 20.23, 20.64, 20.31, 20.55 |
| TRIM code, same corners | 10, 5, 3, 19, 17 | 10, 5, 3, 18, 17 |
| conversion error at tt, 0.1, 2.5, 4.9 ns (LSB) | +0.34, +0.15, −0.04 | +0.39, +95.4, +2.68 |
| worst conversion error over the five corners (LSB) | +1.18 (ss_cold, 4.9 ns) | +95.4 (tt, 2.5 ns); no reading at ss_hot 2.5 ns |

The extracted figures are from the core before the arbiter was rearranged. They need the 6 µm footer and the 1.0 µm arbiter input PMOS, which the schematic column did not have (doc/failures/core-wiring-capacitance.md, doc/failures/arbiter-restore.md). The conversion failures on the extracted core are described in doc/failures/extracted-conversions.md.
