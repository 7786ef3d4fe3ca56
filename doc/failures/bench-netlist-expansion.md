# Whole-converter runs spent minutes before the first time step

The first runs of the whole converter took minutes for a 16 ns free-running transient. ngspice's own statistics (`rusage all`) showed 140 s of subcircuit and parameter expansion before the operating point, which itself took 7 s.

Cause: ngspice expands the kit's parameterised device subcircuits slowly unless it runs in its HSPICE-compatible mode, which signoff's own decks switch on in `.spiceinit`.

Fix: the bench runner (`sawvern/spice.py`) writes the same `.spiceinit` (`set ngbehavior=hsa`, `set ng_nomodcheck`, one thread) into every run folder. Expansion then takes 6 s. The free-running trim search also simulates the qualifier, trim DAC and core alone, not the whole converter.
