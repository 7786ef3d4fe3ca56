# Power window shorter than the conversion

The power bench simulates one conversion of 4.9 ns in a window from START and counts the rest of the 100 ns cycle at the idle current, so READY must be back a CLK cycle before the window closes. With the rearranged arbiter the TRIM code at tt became 6, a 4.9 ns interval left a residue of 1.1 ns, and the catch-up took about 14 ns. READY came back 47.6 ns after START, past the ten-cycle window, and the bench stopped without a figure (`signoff sim signoff/sawvern.toml power --corner tt`, run f5 on commit 72e7cca).

Fix: the window is fourteen cycles (benches/power.py). Run f6 on the same circuits then read 0.987 mW, with READY back 42.65 ns after STOP.
