# Table sweeps too slow with many rings in one deck

## Failure

The first version of tools/tables.py placed all 24 NAND2 test rings in one deck and all 27 footer rings of a corner in another. The NAND deck took 155 s and a single footer corner did not finish in 4 minutes, far beyond the 3 minute budget of the make target.

## Cause

Rings of unequal period share one time axis, so every ring forces the time steps of all the others and the work grows with the square of the ring count.

## Fix

The NAND table uses one deck per device size (four rings each), and the footer sweep steps VBN with alter in one ngspice run per corner, with one slow and one fast ring. The whole script now runs in about 2 min 40 s with two ngspice processes.
