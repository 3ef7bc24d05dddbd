"""Draw the datasheet plots from the run folders of signoff sim"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import tuning, waves
from model.settle import time_errors

HERE = pathlib.Path(__file__).resolve().parent
RUNS = HERE.parent.parent / "build" / "signoff"


def run_folder(bench, corner):
    return RUNS / f"pll.sim.{bench}" / "spec" / bench / corner


def plot_tuning(folder, output):
    caps = tuning.read_caps(folder / "tuning_caps.txt")
    runs = tuning.read_runs(folder / "tuning_runs.txt")
    for run in runs:
        run["file"] = str(folder / pathlib.Path(run["file"]).name)
    runs = tuning.measure_runs(runs)
    fit = tuning.Fit(caps, runs)
    vtune = np.linspace(*tuning.WINDOW, 25)
    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for coarse in range(16):
        low = [float(fit.frequency(coarse, 14, value)) / 1e9 for value in vtune]
        high = [float(fit.frequency(coarse, 0, value)) / 1e9 for value in vtune]
        axis.fill_between(vtune, low, high, alpha=0.25, color=f"C{coarse % 10}")
        axis.plot(vtune, [float(fit.frequency(coarse, 7, value)) / 1e9 for value in vtune],
                  color=f"C{coarse % 10}", linewidth=0.8)
    for limit in (3.05, 3.20):
        axis.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("oscillator frequency (GHz)")
    axis.set_title("Coarse bands over the medium codes, typical corner (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_lock(settle_folder, cycles_folder, output):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 6.0), dpi=100)

    settle = waves.load(settle_folder / "settle.dat")
    time = settle["time"]
    reference = waves.crossings(time, settle["v(ref_clk)"], 0.6, "rise")
    feedback = waves.crossings(time, settle["v(fb)"], 0.6, "rise")
    times, errors = time_errors(reference, feedback, 10e-9)
    upper.plot(times * 1e6, errors * 1e12, ".", markersize=2, label="detector time error")
    upper.set_ylabel("fb - ref (ps)")
    twin = upper.twinx()
    twin.plot(time * 1e6, settle["v(vtune)"], color="C1", linewidth=0.8, label="vtune")
    twin.set_ylabel("vtune (V)")
    upper.set_title("Settling run after a phase step, typical (behavioural oscillator)", fontsize=10)

    cycles = waves.load(cycles_folder / "cycles.dat")
    time = cycles["time"]
    lower.plot(time * 1e9, cycles["v(xtop.vtune)"], linewidth=0.8, label="vtune")
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("vtune (V)")
    twin = lower.twinx()
    twin.plot(time * 1e9, cycles["i(v.xtop.vprobe_cp)"] * 1e6, color="C2", linewidth=0.5)
    twin.set_ylabel("pump current (uA)")
    lower.set_title("Whole loop on transistors, started in lock, typical", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_phase_noise(model_folder, output):
    path = model_folder / "phase_noise.txt"
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise waves.MeasureError(f"cannot read {path}: {error}")
    header = [line for line in lines if line.startswith("#")]
    rows = [line.split() for line in lines if not line.startswith("#")]
    if not header or "at" not in header[0] or len(rows) < 3:
        raise waves.MeasureError(f"{path} is not a phase noise table")
    carrier = float(header[0].split()[-2])
    names = rows[0][1:]
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError:
        raise waves.MeasureError(f"{path} holds a value that is not a number")
    if data.shape[1] != len(names) + 1:
        raise waves.MeasureError(f"{path} has rows of unequal length")
    frequency = data[:, 0]

    # convert each time-error density to dBc/Hz at the quadrature clock
    scale = (2 * np.pi * carrier) ** 2 / 2
    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    # draw the tail and its bias apart, and the rest of the oscillator as one curve
    oscillator = np.zeros_like(frequency)
    for index, name in enumerate(names, start=1):
        if name.startswith("oscillator_") and name != "oscillator_tail_and_bias":
            oscillator += data[:, index]
            continue
        axis.semilogx(frequency, 10 * np.log10(np.maximum(data[:, index] * scale, 1e-30)),
                      linewidth=0.9, label=name.replace("_", " "))
    axis.semilogx(frequency, 10 * np.log10(np.maximum(oscillator * scale, 1e-30)), linewidth=0.9,
                  label="oscillator, other devices")
    total = data[:, 1:].sum(axis=1)
    axis.semilogx(frequency, 10 * np.log10(total * scale), color="black", linewidth=1.4, label="total")
    axis.set_ylim(-170, -70)
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title(f"Phase noise by source at {carrier / 1e9:.4g} GHz, typical (model estimate)", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2, loc="upper right")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("--tuning", type=pathlib.Path, default=run_folder("tuning", "typ"))
    parser.add_argument("--settle", type=pathlib.Path, default=run_folder("settle", "typ"))
    parser.add_argument("--cycles", type=pathlib.Path, default=run_folder("cycles", "typ"))
    parser.add_argument("--model", type=pathlib.Path, default=run_folder("model", "typ"))
    arguments = parser.parse_args(argv)
    print("plots: tuning curves", flush=True)
    plot_tuning(arguments.tuning, HERE / "tuning.png")
    print("plots: lock transient", flush=True)
    plot_lock(arguments.settle, arguments.cycles, HERE / "lock.png")
    print("plots: phase noise by source", flush=True)
    plot_phase_noise(arguments.model, HERE / "phase_noise.png")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (waves.MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
