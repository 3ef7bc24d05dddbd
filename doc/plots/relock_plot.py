"""Draw the relock transient from a run folder of the standby bench"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import waves

HERE = pathlib.Path(__file__).resolve().parent
RUNS = HERE.parent.parent / "build" / "signoff" / "standby-run" / "spec" / "standby"
STARTS = {"standby": "after 10 ms of droop", "low": "from 0.3 V", "high": "from 0.9 V"}
CORNERS = {"typ": "typical", "slow": "slow", "fast": "fast"}
SUPPLIES = {"typ": 1.2, "slow": 1.14, "fast": 1.26}


def read_errors(path):
    """Time from wake (us) and the 64-cycle frequency error (ppm) that measure/standby.py wrote."""
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        raise waves.MeasureError(f"cannot read {path}: {error}")
    if data.shape[1] != 2 or data.shape[0] < 10:
        raise waves.MeasureError(f"{path} holds no error trace")
    return data[:, 0], data[:, 1]


def wake_vtune(path, vdd):
    """vtune against time from the wake's rise of en, thinned to every tenth point."""
    table = waves.load(path)
    time = waves.column(table, "time")
    en = waves.column(table, "v(en)")
    falls = waves.crossings(time, en, vdd / 2, "fall")
    rises = waves.crossings(time, en, vdd / 2, "rise")
    rises = rises[rises > falls[0]] if falls.size else rises
    if not rises.size:
        raise waves.MeasureError(f"{path} has no wake")
    return (time[::10] - rises[0]) * 1e6, waves.column(table, "v(vtune)")[::10]


def plot(runs, output):
    """One trace for each run folder and start that the bench left."""
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=100, sharex=True)
    drawn = 0
    for corner, folder in runs:
        for start, label in STARTS.items():
            if not (folder / f"standby_{start}.errors.txt").exists():
                continue
            colour = f"C{drawn}"
            name = f"{CORNERS.get(corner, corner)}, {label}"
            time, vtune = wake_vtune(folder / f"standby_{start}.dat", SUPPLIES.get(corner, 1.2))
            upper.plot(time, vtune, color=colour, linewidth=0.8, label=name)
            time, error = read_errors(folder / f"standby_{start}.errors.txt")
            lower.semilogy(time, np.maximum(np.abs(error), 1e-2), color=colour, linewidth=0.8, label=name)
            drawn += 1
    if drawn == 0:
        raise waves.MeasureError("no standby run found in the folders given")
    upper.set_xlim(-0.5, 5.6)
    upper.set_ylabel("vtune (V)")
    upper.legend(fontsize=8)
    lower.axhline(10, color="black", linestyle="--", linewidth=0.8)
    lower.axvline(5, color="black", linestyle=":", linewidth=0.8)
    lower.set_ylim(0.1, 1e5)
    lower.set_xlabel("time from the wake (us)")
    lower.set_ylabel("|frequency error| over 64 cycles (ppm)")
    upper.set_title("Relock from standby, standby bench (transistor front end and bias)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv):
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("--run", nargs=2, action="append", metavar=("CORNER", "FOLDER"),
                         help="a corner and its run folder, by default each corner's under build/signoff")
    options.add_argument("--output", type=pathlib.Path, default=HERE / "relock_transient.png")
    arguments = options.parse_args(argv)
    runs = [(corner, pathlib.Path(folder)) for corner, folder in arguments.run] if arguments.run else \
        [(corner, RUNS / corner) for corner in CORNERS]
    print(f"relock_plot: drawing {arguments.output} from {', '.join(str(folder) for _, folder in runs)}")
    plot(runs, arguments.output)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except waves.MeasureError as error:
        print(f"relock_plot: {error}", file=sys.stderr)
        sys.exit(1)
