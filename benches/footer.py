"""LSB against the footer bias on the drawn core, for placing the trim taps"""

import _path  # noqa: F401
from rings import LAPS, LONGEST_SLOW, MEASURES, controls, figures
from sawvern.spice import bench_arguments, bench_context, bench_main, run
from sawvern.top import SOURCE_OHMS, pwl_steps

# VBN/VDD from the top down, finer where the fast corners cross the band
FRACTIONS = ([0.94, 0.88, 0.82, 0.78, 0.74, 0.70, 0.68, 0.66, 0.64, 0.62, 0.60]
             + [round(0.59 - 0.01 * step, 2) for step in range(16)])
# the sweep stops past this LSB, well above the band
CEILING_PS = 40.0


def deck(context, fraction, stop):
    """Qualifier and core, both rings free-running, with VBN held at a fraction of VDD."""
    vdd = context.vdd
    lines = [context.preamble(f"footer bias sweep, VBN/VDD {fraction:.2f}")]
    lines.append(f"vsupply vdd 0 {vdd}")
    drives = {"FREE": pwl_steps([1.0], vdd), "START": "0 0", "STOP": "0 0", "ARM": "0 0"}
    for name, pwl in drives.items():
        lines.append(f"v{name.lower()} {name.lower()}_source 0 pwl({pwl})")
        lines.append(f"r{name.lower()} {name.lower()}_source {name.lower()} {SOURCE_OHMS}")

    # The bias stands in for the trim DAC only in this sizing sweep, so that the taps can be placed
    # on the drawn core's curve; every bench of the converter takes VBN from the DAC itself.
    lines.append(f"vbias vbn 0 {fraction * vdd:.5f}")
    lines.append("xqualifier start stop arm free launch_s launch_f vdd 0 qualifier")
    taps = " ".join([f"ts{k}" for k in range(7)] + [f"tf{k}" for k in range(7)] + [f"ff{k}" for k in range(7)])
    lines.append(f"xcore launch_s launch_f vbn cs0 cf0 {taps} vdd 0 core")
    lines.append(".save v(xcore.s0) v(xcore.f0)")
    lines += [".control", "set num_threads=1", f"tran 0.02n {stop}n"] + controls(vdd) + [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    parser = bench_arguments(__doc__)
    args = parser.parse_args()
    context = bench_context(args)

    # sweep down until the LSB is well over the band
    stop = 1.0 + (LAPS + 3) * LONGEST_SLOW
    for fraction in FRACTIONS:
        name = f"footer_{fraction:.2f}".replace(".", "p")
        calibration = figures(run(context, name, deck(context, fraction, stop), MEASURES))
        lsb = calibration.lsb * 1e3
        print(f"VBN/VDD {fraction:.2f}: T_S {calibration.slow_period * 1e3:.2f} ps, "
              f"T_F {calibration.fast_period * 1e3:.2f} ps, LSB {lsb:.3f} ps", flush=True)
        print(f"lsb_{name}_ps = {lsb:.3f}")
        if lsb > CEILING_PS:
            break
    else:
        print(f"the sweep ended at VBN/VDD {FRACTIONS[-1]:.2f} under {CEILING_PS:g} ps", flush=True)
    return 0


if __name__ == "__main__":
    bench_main(main)
