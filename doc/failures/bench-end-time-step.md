# Ring bench stopped at its end time

The first run of the floor bench (benches/rings.py at code 0, `signoff sim signoff/core.toml floor --corner ss_hot` on the extracted core of commit 557a3fa) ran its transient to 29.0 ns. ngspice measured every rise the bench reads and then stopped at 29.0 ns with "Timestep too small ... trouble with node vtrim4#branch", so the run exited 1 and the bench failed. The same deck ended cleanly at 28.97 ns and at 22.0 ns.

Cause: not found. The time step collapsed at the end time itself, on the branch of a constant PWL source, after the rings had run normally.

Fix: the bench runs to 1 ns plus seven laps of at most 3 ns (22 ns), which fits a slow period of up to 3 ns, and to 57 ns for code 31, where the slow ring is most starved. Every run since ended cleanly, and a run that stops early still fails the bench.
