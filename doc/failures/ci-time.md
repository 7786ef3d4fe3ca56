# CI over its 40 minutes

## Failure

Once the error model's bench ran at five corners with eight mismatch samples each, the clean-clone CI took 2999 s (the CI run on record for commit 996753b), over the 40 minutes it has on 8 cores: 656 s for the tests, the table check and the core's sign-off one after another, and 2163 s for the converter's sign-off checks.

## Cause

The converter's sign-off is work-bound. In the sign-off run on commit cefb3e3 its benches took 16,370 s of one core (convert 5,900, model 6,200 over 45 runs, dead time 2,430, lsb 1,070, power 790) and ended after 2,102 s with all eight cores busy. Two measurements on this machine showed where the time goes. A whole-converter run costs about as much for each nanosecond before START as after it (the first 10.2 ns of a 0.1 ns conversion took 71 s of its 203 s alone, 24 s of them for the netlist and the operating point), because the 20 ps step limit sets the step count. A conversion ran 3 to 7 ns past the sample of its outputs, the room that the worst corner needs. A larger step limit was no way out: the same lead sweep with a 40 ps limit moved the slow ring's period by 7.5 ps.

## Fix

Each sign-off configuration now starts in the background as soon as the core is drawn, and the tests and the table check run beside them (`.ci/run`), so that their work fills the cores while the converter's runs go on. A conversion arms one CLK period earlier (RST_N at 1 ns, START at 5.3 ns, the same phase to CLK as before) and pauses when DONE rises, ending 1.2 ns later or when READY is back (`sawvern/top.py`); nothing pauses before FIRE, so the readings and t_0 are those of the full runs (0.1 ns at tt: the same counts, DONE 17.474 ns after STOP and t_0 3.902 ps, with and without READY). The lead sweep's margin was not cut (doc/failures/model-sweep-length.md).

The clean-clone CI on commit 71b1997 took 2319 s. On that run the planted footer-length fault ended early because its lsb bench failed (see the note on the sweep length); its fix makes that fault's sweeps longer. The clean-clone CI on commit a976221 passed (the core signed off, the converter open on its pending rows, the fault caught) in 2679 s, still over the 40 minutes: the converter's benches took 18,742 s of one core there against 16,370 s in the sign-off run on commit cefb3e3, for the same figures to the last digit (the model's block runs averaged 162 s against 128 s), so this machine ran about 15 % slower in that run than in the sign-off run.

The clean-clone CI on commit b9ae304, which differs from a976221 in its documents only, passed in 2322 s with the same figures again.

## Status

Not settled: the three clean-clone runs here took 2319 s (with the fault's lsb runs ending early), 2679 s and 2322 s, so the 40 minutes hold only when the machine runs at its faster speed. What is left is the work itself. The 40 mismatch samples each run the whole lead sweep (about 60 % of a sample's block runs), because benches share no results; a sweep that only the nominal run makes, or a per-sample run of the far-lead delays alone, would take most of that out, and neither is built. Dropping one of the three probe codes in the samples, or calibrating the convert bench over one relative lap instead of two, would each take out 2 to 3 % and change the figures.
