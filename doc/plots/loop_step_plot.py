"""Draw the whole transistor loop's phase step against the model"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import waves
from model.loop import Filter, Loop, ModelError, fit_filter, hold_error_ps
from model.loop_run import own_errors
from model.settle import read_filter

HERE = pathlib.Path(__file__).resolve().parent
RUN = HERE.parent.parent / "build" / "signoff" / "loop_full.sim.loop" / "spec" / "loop" / "typ"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=pathlib.Path, default=RUN, help="run folder of the loop bench")
    parser.add_argument("--start", type=float, required=True, help="reference edge of the step, s")
    parser.add_argument("--kvco", type=float, required=True, help="oscillator gain, Hz/V")
    parser.add_argument("--icp", type=float, required=True, help="pump current, A")
    parser.add_argument("--ratio", type=float, default=31.25)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--output", type=pathlib.Path, default=HERE / "loop_step.png")
    arguments = parser.parse_args(argv)

    # Read the run and fit the model's step to it, as the bench does
    print(f"reading {arguments.run}", flush=True)
    table = waves.load(arguments.run / "loop.dat")
    times, own = own_errors(table, arguments.vdd / 2, arguments.start, arguments.ratio, 100e6)
    frequency, input_impedance, impedance = read_filter(arguments.run / "filter.dat")
    guess = Filter(c1=40e-12, r1=32e3, c2=1.0e-12, r3=33e3, c3=0.6e-12)
    loop = Loop(kvco=arguments.kvco, icp=arguments.icp, ratio=arguments.ratio, reference=100e6,
                filter=fit_filter(frequency, input_impedance, impedance, guess))
    unit = loop.error_step(times - times[0], 1.0)
    (final, step), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(unit), unit]), own, rcond=None)

    # Draw the time errors over the model, and vtune
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), dpi=100, sharex=True)
    after = (times - times[0]) * 1e6
    upper.plot(after, own * 1e12, ".", markersize=2.5, label="transistor loop, less quantization")
    upper.plot(after, (final + step * unit) * 1e12, linewidth=1.0, label="model, fitted step and balance")
    upper.axvspan(after[-32], after[-1], color="0.85", label="hold window, 32 cycles")
    upper.set_ylabel("fb - ref (ps)")
    upper.legend(fontsize=8)
    upper.set_title("Whole transistor loop after a phase step, typical (schematic, extracted bank)", fontsize=10)
    time = waves.column(table, "time")
    keep = time >= times[0] - 20e-9
    lower.plot((time[keep] - times[0]) * 1e6, waves.column(table, "v(xtop.vtune)")[keep], linewidth=0.5)
    lower.set_xlabel("time from the step (us)")
    lower.set_ylabel("vtune (V)")
    figure.tight_layout()
    figure.savefig(arguments.output)
    plt.close(figure)
    print(f"wrote {arguments.output}", flush=True)
    print(f"cycles = {len(own)}")
    print(f"hold_error_ps = {hold_error_ps(own):.4g}")
    print(f"first_error_ps = {(own[0] - own[-32:].mean()) * 1e12:.4g}")
    print(f"fitted_step_ps = {step * 1e12:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ModelError, waves.MeasureError, OSError) as error:
        print(f"loop_step_plot: {error}", file=sys.stderr)
        sys.exit(1)
