# Error model

The error model predicts what the converter reads for any interval, at one corner and one mismatch sample, from short block runs of the extracted core. It is the Python package model/, and the command bench `model` in signoff/sawvern.toml runs it. The bench prints the DNL, INL and single-shot precision that the specification judges on the model, and the convert bench prints the model's reading of each test interval beside the transistors' own.

## How a sample is modelled

Each ring is a single edge running round seven stages, so its switching times follow from the rise and fall delay of each stage. A stage's delay depends on the state of the arbiter on its node, which is set by the slow lead of the comparison at that node (fast rise less slow rise at the node, positive when the slow edge comes first). The model gives each stage:

| term | ring | from |
|---|---|---|
| delay alone, per stage, rise and fall | slow | the slow ring running with the fast ring at rest, at codes 4, 14 and 24 and at the sweep's code |
| delay at far leads, per stage, rise and fall | fast | the lead sweep, leads of 0.45 to 0.90 ns |
| step from alone to far leads, per stage | slow | the lead sweep |
| shift against the lead, shared by the stages | both | the lead sweep, in 20 ps bins from -0.3 to about +1.0 ns |
| first lap after the launch, per transition | both | the lead sweep |
| launch delay, START or STOP to the first edge | both | the lead sweep |
| tap delay, ring node to fast tap | fast | the lead sweep |
| jitter of one edge, four kinds | both | .noise of a loaded stage (doc/jitter.md), an estimate |

Before a comparison exists at a node (the fast ring not yet launched) the slow stage runs at its delay alone. Once both rings run, a stage takes its far delay plus the shift at its comparison's lead. A rise pairs with the other ring's rise at its node whose slow lead lies between -0.35 and +0.65 of a slow lap, and a fall takes the lead of the rise before it at the same node. The two rings depend on each other through the leads, so the model settles them in four passes. Beyond the swept leads the shift is held at its end values, which is the model's largest assumption: the free-running average of the calibration covers every lead of the lap, and the sweep covers about 1.3 ns of a 1.5 to 2.4 ns lap.

The slow ring's delays at other codes come from the code runs, interpolated against VBN with a monotone cubic and extended straight past the end codes. VBN at every code comes from a DC run of the trim DAC with the sample's own mismatch. The probe codes 4, 14 and 24 bracket the codes that every corner trims to.

The detection is the event model of sawvern/events.py with the rule of the detect block (G_k and not B_k-2), the decoder is sawvern/decoder.py, and the output coding applies the seam rule (`coded_reading`). The counter gate is placed at the decoder's FIRE latency (9.8 fast comparisons after the coincidence edge), so the model always decodes its laps. The lap decoding on transistors is checked by the convert, positions and lap-sweep benches instead.

## Block runs

All core runs of a sample are one ngspice session on the extracted core in pipe mode (`sawvern.spice.Session`), so the netlist and its mismatch draw are read once. The deck holds the trim DAC, the core, the qualifier (after the core, so that the core's mismatch draw does not depend on the qualifier's devices), and the next stage of every core output and launch net (the detect's clkbuf_1 and or2_1 inputs, the lap counters' inverter, latch and AND inputs, and the control's launch flops). START and STOP come through 50 ohm with 100 ps edges. The DAC's DC run is a separate deck whose DAC is the first instance, as in the session, so both see the same mismatch draw.

| run | what it does | result |
|---|---|---|
| DAC levels | DC at each of the 32 codes | VBN against the code |
| slow ring alone | START only, at codes 4 and 24, a lap and a half | slow stage delays alone, START to the first edge |
| fast ring beside it | START, then STOP a lap and a half later, at code 14 | slow delays alone at code 14, and a fast period that places the sweep |
| lead sweep | at the code of a first search on the delays alone, START, a lap and a half of the slow ring alone, then STOP so that the fast ring's leads after its first lap start near 1.0 ns, until the lead falls below -0.3 ns | every term of the table above |

The fast ring can only run with the slow ring through the qualifier, so the fast ring's delays are taken at far leads, where the arbiters' contest is long over.

## Calibration and trim

The start-up calibration is modelled as it will be built. Both rings run free in FREE mode, where they slip past each other by one LSB a comparison, so over a calibration window every comparison sees every slow lead equally often. The model averages each ring's running delays over one slow lap of leads, counts the rising node-0 edges in a window of 12,800 CLK cycles (64 us) at a window phase, and takes T = window / count. The TRIM search is the bisection of `sawvern.decoder.search_code` on the LSB measured that way, and the code nearest 20 ps is kept.

The bench prints the largest error of frac(T_S/LSB) over 100 window phases (`fraction_error_lsb`), which the seam rule needs within 0.05 LSB.

## Figures

| figure | meaning |
|---|---|
| `code`, `lsb_ps` | TRIM code of the model's search and its measured LSB |
| `error_lsb` | reading less interval at 0.1, 2.5 and 4.9 ns, noiseless, in LSB |
| `dnl_lsb` | the DNL of largest magnitude over every whole code of a sweep of 0 to 5 ns, with the seam rule, gain set by the measured LSB |
| `inl_lsb` | the INL of largest magnitude over the same codes: a code's reading less the middle of the intervals that give it, with the mean offset removed |
| `precision_ps` | rms of 1,000 single readings at 4.9 ns, each interval drawn evenly over one LSB, with the jitter estimated from .noise |
| `dnl_mismatch_pass_probability` | share of 1,000 draws of stage and offset mismatch, at this sample's own spread of comparison gains and offsets, whose first-order code widths stay within ±0.9 LSB |

The sweep's code edges are found on an 8 ps grid and bisected to 0.4 ps. A code's width is the total width of the intervals that read it, so a curve that is not monotonic is judged by what each code occupies, and a reading that falls as the interval grows is printed. Readings within a tenth of an LSB of each other count as one code, because the output word rounds them alike: near a whole slow lap a residue caught a relative lap late can read within a fraction of a picosecond of the next residue's code.

## Running it

`signoff sim signoff/sawvern.toml model --corner tt` (or `make model CORNER=tt`) runs the bench at one corner, nominal and eight mismatch samples, and `--samples 0` the nominal run alone. One run took 1.5 to 3 minutes of one core with eight runs side by side in the sign-off run on commit cefb3e3, most of it in the lead sweep. A mismatch sample leaves out the jitter and the precision, which only the nominal run's row judges. The convert bench runs the same block runs for its model readings and takes its TRIM code from the model's search, and so do the lsb, dead-time and power benches.

Each run keeps its block results in `sample.pickle` in its folder, for a look by hand. `python3 tools/model_attempts.py build/signoff/sawvern/spec` reads them and prints the model's predictions for the attempts on the linearity rows: arbiters whose inputs draw no state-dependent charge (`--arbiter-load 0` of the bench), ring stages with half the mismatch (`--stage-mismatch 0.5`), and both.

## Results

From the sign-off run on commit cefb3e3 (`signoff run signoff/sawvern.toml`, run S1 of the README) and the residues runs R1 on the same commit (`signoff sim signoff/sawvern.toml residues --corner ss_cold` and `--corner ss_hot`), all on the extracted core. Transistor readings are the convert bench's, after its calibration over two relative laps on transistors; the model's readings beside them use the same calibration.

| corner | interval (ns) | transistors (LSB) | model (LSB) | transistors less model (LSB) |
|---|---|---|---|---|
| tt | 0.1, 2.5, 4.9 | -0.37, +1.31, +1.99 | -0.37, +1.34, +2.05 | -0.00, -0.03, -0.06 |
| ss_cold | 0.1, 2.5, 4.9 | +0.49, +0.89, +1.28 | +0.42, +0.65, +1.87 | +0.07, +0.25, -0.57 |
| ss_hot | 0.1, 2.5, 4.9 | +0.52, -0.14, +1.21 | +0.52, +0.82, +1.13 | +0.01, -0.96, +0.08 |
| ff_cold | 0.1, 2.5, 4.9 | +0.51, +1.20, +1.30 | +0.53, +1.38, +1.42 | -0.02, -0.19, -0.13 |
| ff_hot | 0.1, 2.5, 4.9 | +0.53, +1.30, +0.12 | +0.54, +1.38, +0.14 | -0.01, -0.09, -0.02 |
| ss_cold, R1 | T_S + 0.6 = 2.945, 2 T_S - 3 LSB = 4.631 | +2.59, +0.15 | +3.05, +1.47 | -0.42, -1.29 |
| ss_hot, R1 | 2.946, 4.632 | +2.65, +0.69 | +2.59, +0.56 | +0.06, +0.13 |

The model reads every locked interval within 0.96 LSB of the transistors, which holds the model_agreement row. The worst, at ss_hot and 2.5 ns, is a comparison that the transistors registered one position early, where the ring nodes show the slow edge about 4 ps ahead, close to where the drawn arbiter's decision flips; the model has no decision offsets. At ss_cold the model reads the 17-lap residue of 4.631 ns 1.29 LSB high, over the ±1 LSB that the row asks at the locked intervals, and its counted calibration gives an LSB of 19.70 ps where the transistors' two relative laps give 19.97 ps (T_S 2.34526 against 2.34793 ns); the cause of that difference was not traced. The linearity, precision and calibration figures are in the README's results table and in doc/failures/model-rows.md.

