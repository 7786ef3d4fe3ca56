# Trim step over 2 ps at the sf and fs cold crossings

## Failure

The trim sweep at two crossed corners (benches/blocks/ring_trim.sp through `python3 tools/ring_trim.py --crossed`, schematic) has DAC steps inside the 16 to 24 ps band above the 2 ps budget of the architecture's Budgets table.

| corner | codes | LSB | step |
|---|---|---|---|
| sf_cold (sf, 1.80 V, −40 °C, nominal R and C) | 16 to 17 | 22.10 to 24.49 ps | 2.39 ps |
| fs_cold (fs, 1.80 V, −40 °C, nominal R and C) | 10 to 11 | 17.87 to 20.09 ps | 2.22 ps |
| fs_cold | 11 to 12 | 20.09 to 22.62 ps | 2.53 ps |
| fs_cold | 12 to 13 | 22.62 to 25.37 ps | 2.75 ps |

The span still covers the band at both corners, the sweep is monotonic, and the code nearest 20 ps gives 20.24 ps (sf_cold, code 14) and 20.09 ps (fs_cold, code 11). The 1.71 V ff and 1.89 V ss crossings stay inside the budget (largest steps 1.85 ps and 1.84 ps).

## Cause

The taps were placed on the string from the footer sweeps of the five locked corners only (doc/tables/dac_taps.csv). Codes 10 to 13 are 6, 5 and 4 units apart because tt, which is in the band there, moves by about 0.25 to 0.37 ps per unit. At fs_cold the same codes move the LSB by 0.37 to 0.69 ps per unit. At sf_cold code 16 to 17 is 4 units, where tt and sf_hot leave the band but sf_cold does not.

## Status

Not fixed. A fix places the taps in tools/tables.py with the crossed corners included, which changes the string and every locked corner's table. Until then these two corners stand as listed misses in the crossed-corner record.

The string has since been replaced by taps placed on the drawn core's curve at the five locked corners (doc/failures/trim-floor-ss-hot.md). The crossed corners have not been run on it, so the steps above are of the earlier string.
