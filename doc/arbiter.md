# Arbiter

The arbiter decides which of two rising edges came first. Input A is a slow-ring tap and input B the fast-ring tap of the same number, each from its own tap buffer. A cross-coupled pair of NAND2 gates forms a mutex whose outputs (LA, LB) idle high. The input that rises first pulls its own output low and blocks the other. A Seitz filter follows the mutex. Each filter inverter has its PMOS source on the opposite latch output, so a grant node rises only when the two latch outputs differ by more than a PMOS threshold, and both grants stay low while the latch is metastable. A two-inverter buffer on each grant keeps the external load off the latch and gives both outputs the same load.

The circuit is in circuits/arbiter.spice and is symmetric device for device.

| port | direction | function |
|---|---|---|
| A | input | slow-ring tap, rising edge compared |
| B | input | fast-ring tap of the same number, rising edge compared |
| A_FIRST | output | high while A holds the grant (slow first) |
| B_FIRST | output | high while B holds the grant (fast first) |
| VDD, VSS | supply | 1.71 to 1.89 V |

## Operation

With both inputs low both grants are low. The input that rises first while the other is low gets its grant and holds it for as long as it stays high, even after the other input rises. If the holder falls while the other input is high, the grant passes to the other input. When both inputs are low again both grants fall. Only rising edges are compared, so you can leave both inputs idling high or low.

Note that with both inputs high at power-up the mutex state is undefined until one input falls. The coincidence logic must not read the arbiter before the rings have launched.

## Sizes

Every device has L = 0.15 µm. The widths below came from sizing runs at tt with the lead-sweep testbench, which measure the grant delay at 100, 10, 1 and 0.1 ps of lead.

| devices | W (µm) | reason |
|---|---|---|
| cross-coupled NMOS (output end of the stack) | 1.26 | regenerative gain, latch time constant about 27 ps at tt |
| input NMOS (source end of the stack) | 0.84 | pulls the latch down within one input edge, small pin load |
| cross-coupled PMOS | 0.84 | the other half of the regenerative gain |
| input PMOS | 0.42 | only restores the latch output after the input falls |
| filter PMOS | 0.84 | speeds the grant-node rise without loading the latch much |
| filter NMOS | 0.42 | holds the grant node low while LA and LB are together |
| buffer inverter 1 | N 0.84, P 0.42 | low trip point catches the slow filter edge early |
| buffer inverter 2 | P 2.0, N 0.42 | fast grant rise into a flip-flop D pin, a gate input and 5 fF |

The buffers are skewed for a fast rising grant because only the rising grant is timed. The first sizing was too slow for the coincidence clock, as described in the failure note on the slow grant.

## Results

All figures are from the schematic, with the lead-sweep testbench (benches/blocks/arbiter_sweep.sp) run at each corner by tools/arbiter_sweep.py. Each input is driven through 50 Ω and a two-inverter tap buffer, and each grant carries a sky130_fd_sc_hd__dfxtp_1 D pin and 5 fF. The lead is the time by which A's 50 % crossing at the arbiter pin precedes B's.

| corner | input edge, 10 to 90 % (ps) | threshold (ps) | registered flip (ps) | clock after B (ps) |
|---|---|---|---|---|
| tt | 43.3 | 0.000 | −4.18 | 236.3 (4 t_f = 240) |
| ss_cold | 64.8 | 0.000 | −2.64 | 354.6 (4 t_f = 360) |
| ff_cold | 32.1 | 0.000 | −3.90 | 176.8 (4 t_f = 180) |

The threshold is found by bisection to 0.001 ps. The circuit and its drivers are symmetric, so it sits at zero without mismatch. The registered flip is the lead at which the flip-flop on B_FIRST, clocked by a tap-buffered edge about 4 t_f after B, changes its stored value. It lies within ±5 ps of the threshold at all three corners. Note that the bench clock arrives 3.7 to 5.4 ps before 4 t_f, which makes the check slightly harder than the budget. The margin at tt is 0.8 ps.

Resolution time is measured from the earlier input's 50 % crossing to the winning grant's 50 % crossing.

| lead (ps) | tt (ps) | ss_cold (ps) | ff_cold (ps) |
|---|---|---|---|
| ±300 | 155.4 | 208.9 | 119.4 |
| ±100 | 156.2 | 215.8 | 119.3 |
| ±20 | 168.6 | 232.0 | 129.5 |
| ±10 | 179.4 | 247.1 | 134.9 |
| ±5 | 197.1 | 275.5 | 148.2 |
| ±2 | 222.5 | 324.8 | 167.0 |
| ±1 | 242.4 | 372.0 | 181.3 |
| ±0.5 | 262.6 | 427.1 | 195.7 |

At exactly zero lead the latch stays balanced for a long time (A granted after 745 ps at tt, B after 554 ps at ff_cold, and still no grant 1.8 ns after the edges at ss_cold). Both grants stayed below 20 % of VDD at every point of the sweep, so the filter passed no runt. At every point the grant moved to B after A fell, and both grants were low once both inputs were low.

The input load, taken as the charge drawn through the pin during the rising edge divided by VDD, is 1.67 fF on A and 1.70 fF on B at tt.

### Mismatch

The offset testbench (benches/blocks/arbiter_mismatch.sp) turns on the kit's mismatch with `.param MC_MM_SWITCH=1` after the `.lib` line and seeds it with `.option seed=N`. A quick check showed that this gives the same draws as the tt_mm section and that the draws change with the seed. The threshold is bisected for each seed and then referred to the arbiter pins, because the tap buffers of the bench mismatch as well (by up to 6.7 ps).

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| threshold at the pins (ps) | −0.124 | 1.728 | −0.053 | 1.548 | 1.529 | 0.982 | 0.401 | 1.020 |

Over the eight seeds at tt the mean is 0.88 ps, the standard deviation 0.73 ps and the rms 1.11 ps, under the 1.5 ps rms budget for the arbiter offset. Eight samples bound the spread only loosely (the one-sided 90 % upper limit on the standard deviation is about 1.15 ps), and the mean is further from zero than eight samples of a symmetric circuit would suggest. A longer run is needed before the offset figure is used in the error model.

## Running the testbenches

You can run a corner sweep with `python3 tools/arbiter_sweep.py --corners tt ss_cold ff_cold`, and add `--mismatch 8` for eight seeds at tt. The script writes its decks and logs to build/helper_arbqual/, runs at most two ngspice processes, prints every table above and exits non-zero when a measure fails or a check does not hold. A sweep takes about two minutes per corner and a seed about 40 s. Either deck also runs on its own with `ngspice -b`, at tt.
