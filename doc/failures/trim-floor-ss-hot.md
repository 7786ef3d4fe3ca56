# Trim floor over 16 ps at ss_hot

The lsb row on the drawn core of commit 69ff21d trimmed ss_hot to code 0, the top tap, at 19.97 ps (19.94 ps in the convert runs cv4 on commit 72e7cca). The trim span must reach 16 ps or less at code 0 at every corner, so the span failed at ss_hot, and with the ring-mismatch sigma of the LSB (1.54 ps at ss_cold, schematic) about 9 % of parts would have read over 22 ps at code 0 and could not be trimmed into the lsb row.

Cause: the taps were placed on the schematic footer sweep (doc/tables/footer_delay.csv), with a 4 µm footer and 1.5 fF on each ring node, where code 0 gave 13 ps at ss_hot. The drawn core carries 10.7 to 12.7 fF on each ring node, and the footer had been widened only to 6 µm, so code 0 (VBN/VDD 0.9375) still gave about 20 ps at ss_hot.

Two levers were tried by hand on the extraction of commit 557a3fa, in copies of the floor bench's deck at ss_hot with VBN held by a source (extracted layout, not committed). Holding VBN at VDD, the top tap's limit, lowered the LSB only from 19.84 to 18.72 ps. Scaling the footer devices of the extracted netlist to 9 and 12 µm gave 14.62 and 12.22 ps at VBN/VDD 0.9375, but with 10 µm the LSB at the bottom tap (VBN/VDD 0.5125) fell from 35.0 to 19.0 ps at ff_hot, under the 24 ps that the top of the span must reach.

Fix: the footer is 10 µm (circuits/ring_slow.spice), drawn as five parts of 2 µm in the slow ring's NMOS row, which stays as high as the fast ring's (doc/layout.md). The taps are placed by tools/tables.py on the drawn core's own curve, a footer sweep of the extracted core at the five corners (`make footer-core`, doc/sweeps/footer_core.csv, commit 5df0397), instead of the schematic sweep. Tap 0 stays at VBN/VDD 0.9375, where the worst corner gives 14 ps, and tap 31 moves from 0.5125 to 0.4719 (doc/tables/dac_taps.csv).

Results on the extracted core of commit 5df0397, from the lsb row of `signoff run signoff/core.toml` and the span bench (`make trim-span`):

| corner | trimmed code, lsb row | LSB (ps) | code 0 (ps) | code 31 (ps) | largest step in the band (ps) |
|---|---|---|---|---|---|
| tt | 12 | 19.47 | 10.32 | 91.65 | 1.47 |
| ss_cold | 6 | 20.41 | 12.46 | 635.9 | 1.44 |
| ss_hot | 4 | 19.72 | 13.98 | 169.9 | 1.48 |
| ff_cold | 20 | 20.47 | 7.46 | 48.30 | 1.53 |
| ff_hot | 20 | 19.61 | 8.68 | 29.55 | 1.41 |

With eight mismatch samples at ss_hot and code 0 (`make floor-mismatch`), the LSB read 11.61 to 14.29 ps (sigma 1.10 ps), under 18 ps in every sample.

The fix cost the power row its pass. `signoff sim signoff/sawvern.toml power --corner tt` read 1.0506 mW on commit 5df0397 against 0.9873 mW on commit 557a3fa, over the 1 mW limit. The free-running rings draw the same current as before (1.965 mA against 1.971 mA from 6 to 16 ns, in copies of the two runs' trim decks at their trimmed codes with the supply current averaged), and READY comes back at the same 42.65 ns after STOP. The 4.9 ns conversion catches up for about 1 ns longer, because tt now trims to 19.47 ps (code 12) where it trimmed to 20.44 ps (code 6), so the 1.12 ns residue takes 57.5 comparisons instead of 54.1. A copy of the new power deck at code 13 (20.85 ps) read 0.9865 mW, with FIRE 1.24 ns earlier than at code 12. The row therefore follows the trimmed LSB, and interpolating between codes 12 and 13 puts an LSB of exactly 20 ps at about 1.03 mW, so the earlier pass rested on tt trimming 0.44 ps high. The power row is left failing, and is not mended by placing a tap to push tt's trim above 20 ps.

The wider trim span also takes up the planted footer-length slip. With the footer length typed as 0.25 µm the faulted core trimmed to 19.4 to 21.0 ps at every corner (`signoff run signoff/sawvern.toml --only faults` on commit 766eb71, stopped once the faulted lsb row had run), so the lsb row no longer caught it. The slip is now 0.45 µm, which gives 27.6 ps at code 0 at ss_hot and fails the row there (`signoff sim signoff/core.toml lsb` in a patched copy of commit 766eb71). A length of 0.51 µm cannot be drawn in the slice's columns, and the layout script stops there. signoff/core.toml lists the fault too, and `signoff run signoff/core.toml` on commit 98cfa0d passed its faults check along with DRC, LVS, extraction and the lsb row, with the same trimmed codes as above.
