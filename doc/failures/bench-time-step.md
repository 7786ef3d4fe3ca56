# Conversion runs too slow at a fine time step

The first free-running run of the whole converter, with a 2 ps maximum step, took 7 min 22 s for 16 ns, and a bench with a trim search and three conversions would not fit the CI budget.

Cause: the maximum step bounds every time point, including the long stretches where only CLK moves. With the expansion fixed (bench-netlist-expansion.md), a 45 ns conversion still took 214 s at a 20 ps maximum step (2384 time points, about 84 ms each) and 109 s at 50 ps.

Fix: the benches use a 20 ps maximum step, the trim search runs on the qualifier, DAC and core alone, and each conversion ends a few CLK cycles after the expected DONE. The step was chosen on the free-running rings at code 12 (tt, `sawvern.top.ring_periods`): the LSB was 19.97 ps at 2 ps, 19.96 ps at 10 ps, 19.91 ps at 20 ps and 18.78 ps at 50 ps, so 20 ps keeps it within 0.3% while 50 ps does not.
