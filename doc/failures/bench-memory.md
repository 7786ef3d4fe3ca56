# CI run killed for memory

The first clean-clone CI run lost the conversions of the convert bench at tt and ss_cold: ngspice exited on signal 9, and the kernel log named the out-of-memory killer, with 2.1 GB resident in the killed process.

Cause: a whole-converter ngspice run holds about 1.85 GB before it saves any vector (the free-running rings alone hold 0.56 GB), and signoff starts every bench at every corner at once. With three conversions side by side in each convert and deadtime bench, about twenty such runs met on a 24 GB machine.

Fix: the decks save only the vectors the benches read, and the signed-off benches convert one interval at a time (`PARALLEL_RUNS` in `sawvern/top.py`). The review sweeps, which run alone through `make review`, still run three at a time.
