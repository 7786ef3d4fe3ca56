# Time step too small with mismatch

The first runs of trim DAC, core and detect with kit mismatch (tt, code 12, seed 1, schematic, KLU, trapezoidal integration) stopped with "Timestep too small". With a 2 ps maximum step the run stopped at 0.41 ns on the body node of an hvt PMOS in a detect set flop (xdet.xg5), after 11 min of CPU. With a 5 ps maximum step the locate run of the decision-offset testbench stopped at 2.11 ns on the fast launch source. The same deck without mismatch ran through at 5 ps.

Fix: the decision-offset, false-FIRE and arbiter testbenches set `.option method=gear`. The locate run then completed at 5 ps (719 time points, 33 s) and at 10 ps. The node edges of lap 1 agreed between Gear at 5 ps and trapezoidal at 10 ps within 0.1 ps, so the benches use a 10 ps maximum step for the offset bisection. A 20 ps step moved the same edges by 1.6 to 2.6 ps and is used only where a case is judged to a fraction of an LSB (false FIRE).
