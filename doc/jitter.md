# Ring-stage jitter

The error model needs the random timing jitter that each ring stage adds to an edge. ngspice has no periodic noise analysis, and its devices are silent in a transient, so the jitter of the rings cannot be simulated directly. It is estimated instead from a `.noise` run of one loaded stage at its operating point. Every jitter figure on this page, and every figure the model prints from `model/noise.py`, is such an estimate and must be quoted as one.

## Estimate

During an edge the output node of a stage is charged or discharged by a current I, while the devices that conduct inject a white noise current of one-sided density S_i (A²/Hz). Over a window t_w the charge error has a variance of S_i·t_w/2, so the edge moves by

    sigma_t = sqrt(S_i · t_w / 2) / I

The three quantities come from two small decks, which you can run from Python with `stage_jitter(context, code)` (a `sawvern.spice.Context` and the TRIM code). It returns the four edge types `slow_rise`, `slow_fall`, `fast_rise` and `fast_fall`, each with S_i, I, t_w and the flicker figures below, and `describe()` prints one line for each.

| quantity | where it comes from |
|---|---|
| S_i | `.noise` with the stage input at its final rail and the output held at VDD/2 through a 1 H inductor, read as the input-referred noise of a current source on the output node (`inoise`), squared |
| white floor | the lowest S_i between 100 MHz and 1/(2 t_w), above the flicker and inside the noise bandwidth of the window |
| I | the operating-point current through the hold inductor, positive for a rising edge and negative for a falling one |
| t_w | the 50 % delay of the edge in a transient of the same loaded stage, from its input (the previous stage's output) to its output |

The inductor is a short at DC and open at the noise frequencies, so the node is free where the noise is read, and input referral takes the node impedance out of S_i. The current is that of the conducting network at mid-swing with its gate fully on, which is where the output crosses its threshold.

## Testbench

Both decks build one three-stage chain for each edge type from the schematics (circuits/ring_slow.spice, circuits/ring_fast.spice): a previous stage driven through 50 Ω, the stage under test and its next stage. Each of the three nodes is loaded as a ring node of the drawn core:

- the next ring stage,
- one tap buffer (circuits/tapbuf.spice) driving two sky130_fd_sc_hd__buf_2 inputs,
- one arbiter input (circuits/arbiter.spice), both grants loaded by an inv_1,
- the mean extracted wiring capacitance of the seven slow or seven fast ring nodes, and of the tap nets, lumped to VSS.

The capacitances are read from the `core` subcircuit of the context's netlist with the same reader as `make node-caps`. A netlist whose core has no extracted capacitors on the ring nodes (a schematic core) is refused, because the estimate is judged on the extraction. For the runs below the means are 11.98 fF on the slow nodes and 11.77 fF on the fast ones.

The other input of each arbiter is held through 50 Ω as in a conversion, where the slow edges lead until the coincidence: the fast node is low while a slow node switches, and the slow node is high while a fast node switches. The slow stages take VBN from the trim DAC (circuits/trim_dac.spice), with TRIM[4:0] through 50 Ω at the given code.

The `.noise` deck holds four chains, one for each edge type, and sweeps from 1 Hz to 100 GHz at 10 points a decade with the default solver (KLU breaks `.noise`). The window deck is a 2.6 ns transient of one slow and one fast chain with KLU and a 20 ps maximum step, whose input pulse makes the stage output rise and then fall. The default solver once gave a false VBN in a deck with the DAC and the rings, so VBN from the `.noise` operating point must agree with the transient's within 1 mV or the estimate fails. One call took 10.4 s of one core at ss_cold (commit 248249a).

To reproduce a row of the tables below, draw the core, run the `lsb` bench for the TRIM code and the periods, and then run the script:

```
make layout
signoff sim signoff/sawvern.toml lsb --corner tt --out build/noise/lsb_tt
python3 model/noise.py build/noise/lsb_tt --corner tt --vdd 1.8 --code 6 \
    --slow-period 1.897 --fast-period 1.7539 --folder build/noise/run_tt
```

The script also runs the two DAC decks described under Trim DAC noise.

## Results

All figures below are estimates from `.noise`. They come from `python3 model/noise.py` at commit 248249a, one run at each corner with the code and periods that `signoff sim signoff/sawvern.toml lsb --corner CORNER --out build/noise/lsb_CORNER` printed at the same commit. The stages, loads and DAC are the schematics, with the mean wiring capacitance of the extracted core drawn by `make layout` at that commit (its layout is unchanged from commit 557a3fa). The bench that calls `stage_jitter` in the model has not been run.

RMS jitter of one edge (ps):

| corner | TRIM | slow rise | slow fall | fast rise | fast fall |
|---|---|---|---|---|---|
| tt | 6 | 0.102 | 0.067 | 0.098 | 0.062 |
| ss_cold | 2 | 0.140 | 0.074 | 0.134 | 0.069 |
| ss_hot | 0 | 0.139 | 0.100 | 0.135 | 0.094 |
| ff_cold | 15 | 0.070 | 0.043 | 0.067 | 0.039 |
| ff_hot | 12 | 0.081 | 0.062 | 0.078 | 0.054 |

The quantities they came from, S_i in 10⁻²⁴ A²/Hz, I in µA and t_w in ps:

| corner | slow rise | slow fall | fast rise | fast fall |
|---|---|---|---|---|
| tt | 9.90, 265.5, 147.3 | 11.74, 384.4, 111.9 | 9.80, 265.5, 137.2 | 14.60, 444.9, 102.6 |
| ss_cold | 6.85, 182.1, 188.8 | 11.12, 363.0, 130.2 | 6.73, 182.1, 178.0 | 13.19, 411.6, 121.5 |
| ss_hot | 10.30, 217.8, 177.3 | 11.46, 286.9, 142.5 | 10.24, 217.8, 168.3 | 13.43, 318.5, 133.5 |
| ff_cold | 8.87, 327.6, 118.5 | 12.50, 536.9, 84.7 | 8.73, 327.6, 109.8 | 15.69, 635.5, 76.8 |
| ff_hot | 13.48, 350.4, 120.4 | 12.45, 404.2, 101.7 | 13.46, 350.4, 110.5 | 15.20, 484.3, 90.9 |

The rising edges, charged by one PMOS, carry the most jitter, because their current is the smallest and their window the longest. The largest figure is 0.140 ps at ss_cold, under the architecture's budget of 0.3 ps rms per stage at every corner.

### A 4.9 ns conversion

The reading's jitter is the root-sum-square over every edge that both rings pass through from their launches to the coincidence, 14 edges a lap. The slow ring runs for the interval and the catch-up, the fast ring for the catch-up alone, both taken with `sawvern.top.catch_up` at the `lsb` run's periods. The number of laps depends on where 4.9 ns falls within a slow period, which is why tt, with a residue of 1.1 ns, runs the longest.

| corner | T_S, T_F (ns) | slow laps | fast laps | jitter (ps) | with the flicker excess (ps) | LSB/√12 (ps) |
|---|---|---|---|---|---|---|
| tt | 1.8970, 1.7539 | 9.98 | 8.00 | 1.33 | 1.88 | 5.90 |
| ss_cold | 2.3478, 2.2053 | 3.70 | 1.71 | 0.96 | 1.09 | 5.88 |
| ss_hot | 2.3428, 2.2033 | 3.70 | 1.71 | 1.04 | 1.22 | 5.75 |
| ff_cold | 1.5052, 1.3675 | 5.98 | 3.00 | 0.64 | 0.78 | 5.68 |
| ff_hot | 1.6038, 1.4661 | 3.84 | 0.86 | 0.58 | 0.68 | 5.68 |

With quantization, the root-sum-square of the last two columns is 6.19 ps at tt and at most 5.98 ps at the other corners, against the specification's 20 ps rms at 4.9 ns. Quantization dominates, and the ring jitter adds less than 0.3 ps to it at every corner.

### Flicker noise

The flicker corner, where S_i rises to twice the white floor, lies at 1.6 to 2.9 MHz for the rising edges and at 76 to 190 MHz for the falling edges, whose NMOS stacks have the higher flicker. To see whether it matters at the time scale of one edge, the script also integrates the whole sampled spectrum from 1 Hz against the window, S(f)·(sin(π f t_w)/(π f))². That charge variance is 1.03 to 1.05 times the white estimate for the rising edges and 1.22 to 1.36 times for the falling edges. The flicker therefore adds up to 36 % to the variance of one falling edge (17 % to its rms), and nothing that changes the per-edge figures materially.

Over a conversion it counts for more. Noise well below the inverse of the conversion time (about 50 MHz at tt) is nearly constant over one conversion, so it repeats on every pass of a stage instead of averaging. The "with the flicker excess" column adds the whole excess over the white as if it repeated on every pass and were independent between stages, which bounds it from above. At tt, with about nine laps, this nearly equals the white part. Even so, the total stays under 1.9 ps at every corner.

### Trim DAC noise

The DAC's noise on VBN is common to every slow stage and lies below 1 MHz (about 90 kΩ of string and switches on 2.5 pF, see Rings and trim DAC, Trim string), so over one conversion it shifts every slow falling edge by the same amount. It is not added to the per-edge figures. The script takes its size from the kit's models: the integrated VBN noise from a `.noise` run of the DAC with the seven footers on it (1 Hz to 100 GHz), and the slope of the delay from the rise of the stage input to the rise of the next node's output, from two chains on DACs at the code and the code above. That delay counts the next stage's slower rise after a starved fall, as the LSB does.

| corner | VBN noise (µV rms) | delay slope (ps/V) | per slow fall (fs) | over the slow falls of a 4.9 ns conversion (ps) |
|---|---|---|---|---|
| tt | 38.5 | −27.3 | 1.05 | 0.074 |
| ss_cold | 31.9 | −22.8 | 0.73 | 0.019 |
| ss_hot | 39.3 | −12.2 | 0.48 | 0.013 |
| ff_cold | 35.3 | −38.7 | 1.37 | 0.057 |
| ff_hot | 44.8 | −35.0 | 1.57 | 0.042 |

The last column adds the shift over all the slow falls of the conversion in the same direction. It stays under 0.1 ps.

## Limits of the estimate

The estimate assumes a constant charging current and stationary white noise over the window, and reads both at one operating point per edge. The wiring capacitance is the mean over the seven nodes of a ring, lumped to VSS, so the coupling to neighbouring ring nodes, which switch the other way, is counted once rather than with its Miller factor. The other arbiter input is held only in the state of a conversion before the coincidence. No mismatch was run, and noise below 1 Hz is left out of the flicker check.
