"""Oscillator tuning: bank capacitance to frequency, bands and gain"""

import math
import sys

import numpy as np
from scipy.interpolate import PchipInterpolator

from model import waves
from measure.bank import read_caps as read_bank_caps
from model.waves import MeasureError

WINDOW = (0.3, 0.9)
VMID = 0.6
TARGET_HZ = 3.125e9


# Inputs

def read_caps(path):
    """Bank capacitance by code, from lines "coarse|medium CODE FARADS"."""
    caps = {"coarse": {}, "medium": {}}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in caps:
            raise MeasureError(f"{path}:{number}: expected 'coarse|medium CODE FARADS', got {line!r}")
        try:
            code, value = int(fields[1]), float(fields[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line!r}")
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{path}:{number}: capacitance must be positive, got {value}")
        caps[fields[0]][code] = value
    for bank in caps:
        if sorted(caps[bank]) != list(range(16)):
            raise MeasureError(f"{path}: {bank} bank needs codes 0 to 15, has {sorted(caps[bank])}")
    return caps


def read_runs(path):
    """Transient runs, from lines "ROLE COARSE MEDIUM VTUNE FILE"."""
    runs = []
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 5 or fields[0] not in ("fit", "check"):
            raise MeasureError(f"{path}:{number}: expected 'fit|check COARSE MEDIUM VTUNE FILE', got {line!r}")
        try:
            coarse, medium, vtune = int(fields[1]), int(fields[2]), float(fields[3])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line!r}")
        runs.append({"role": fields[0], "coarse": coarse, "medium": medium,
                     "vtune": vtune, "file": fields[4]})
    if not runs:
        raise MeasureError(f"{path} lists no run")
    return runs


# Waveforms

def differential(path):
    table = waves.load(path)
    time = table[next(iter(table))]
    return time, waves.column(table, "v(tank_p)") - waves.column(table, "v(tank_n)"), table


def settled(time, share=0.5):
    """Start of the last part of a run, where the oscillation is measured."""
    return time[0] + share * (time[-1] - time[0])


def run_frequency(path):
    time, value, _ = differential(path)
    return waves.frequency(time, value, 0.0, settled(time))


def swing(path):
    """Differential amplitude, tank node levels and supply current over the last half of a run."""
    time, value, table = differential(path)
    keep = time >= settled(time)
    positive = waves.column(table, "v(tank_p)")[keep]
    negative = waves.column(table, "v(tank_n)")[keep]
    supply = waves.column(table, "i(vtank)")[keep]
    if np.ptp(value[keep]) <= 0:
        raise MeasureError(f"{path}: the tank does not oscillate")
    return {
        "amplitude_mv": 1e3 * 0.5 * float(np.ptp(value[keep])),
        "tank_mean_v": float(0.5 * (np.mean(positive) + np.mean(negative))),
        "tank_peak_v": float(max(np.max(positive), np.max(negative))),
        "tank_trough_v": float(min(np.min(positive), np.min(negative))),
        "tank_current_ma": 1e3 * float(abs(np.trapezoid(supply, time[keep]) / (time[keep][-1] - time[keep][0]))),
    }


def startup_ns(path, share=0.5):
    """Time for the differential envelope to first reach a share of its final amplitude."""
    time, value, _ = differential(path)
    last = time >= time[0] + 0.8 * (time[-1] - time[0])
    final = 0.5 * float(np.ptp(value[last]))
    if final < 0.05:
        raise MeasureError(f"{path}: no oscillation, final amplitude {1e3 * final:.3g} mV")
    above = np.nonzero(np.abs(value) >= share * final)[0]
    return 1e9 * float(time[above[0]] - time[0]), 1e3 * final


# Capacitance to frequency

class Fit:
    """f^-2 = a(vtune) + b(vtune) Cbank + e Cbank^2, fitted on transient runs.

    The slope b takes a value at each vtune with two bank settings or more, because
    the varactor's share of the swing changes from band to band, and e bends the map
    when some vtune has three settings, because the bank's large-signal capacitance
    does not follow its small-signal value exactly across the range. Between those
    vtune values b is interpolated linearly and a by a monotone cubic.
    """

    def __init__(self, caps, runs):
        self.caps = caps
        points = [run for run in runs if run["role"] == "fit"]
        voltages = sorted({run["vtune"] for run in points})
        if len(voltages) < 2:
            raise MeasureError("the fit needs runs at two vtune values at least")
        settings = {vtune: {self.bank(run["coarse"], run["medium"]) for run in points if run["vtune"] == vtune}
                    for vtune in voltages}
        sloped = [vtune for vtune in voltages if len(settings[vtune]) >= 2]
        if not sloped:
            raise MeasureError("the fit needs runs at two bank settings at one vtune at least")
        bent = any(len(settings[vtune]) >= 3 for vtune in voltages)
        columns = len(voltages) + len(sloped) + (1 if bent else 0)
        matrix = np.zeros((len(points), columns))
        target = np.zeros(len(points))
        for row, run in enumerate(points):
            bank = self.bank(run["coarse"], run["medium"])
            matrix[row, voltages.index(run["vtune"])] = 1.0
            for index, weight in self._weights(sloped, run["vtune"]):
                matrix[row, len(voltages) + index] = weight * bank
            if bent:
                matrix[row, -1] = bank ** 2
            target[row] = run["frequency"] ** -2
        # Scale the columns first, because offsets and capacitances differ by 12 decades
        scale = np.linalg.norm(matrix, axis=0)
        if np.any(scale == 0) or np.linalg.matrix_rank(matrix / scale) < columns:
            raise MeasureError("the runs leave the fit undetermined")
        solution, _, _, _ = np.linalg.lstsq(matrix / scale, target, rcond=None)
        solution = solution / scale
        self.voltages = np.array(voltages)
        self.offsets = solution[:len(voltages)]
        self.sloped = np.array(sloped)
        self.slopes = solution[len(voltages):len(voltages) + len(sloped)]
        self.bend = float(solution[-1]) if bent else 0.0
        self.offset = PchipInterpolator(self.voltages, self.offsets, extrapolate=False)
        banks = [self.bank(coarse, medium) for coarse in range(16) for medium in range(16)]
        for vtune in sloped:
            for bank in (min(banks), max(banks)):
                if self._slope(vtune) + 2 * self.bend * bank <= 0:
                    raise MeasureError("more bank capacitance gives a higher frequency, the runs are inconsistent")
        residual = matrix @ solution - target
        self.worst_residual_pct = float(np.max(np.abs(0.5 * residual / target))) * 100

    @staticmethod
    def _weights(sloped, vtune):
        """Linear interpolation weights of the sloped vtune values, held flat beyond the ends."""
        if vtune <= sloped[0]:
            return [(0, 1.0)]
        if vtune >= sloped[-1]:
            return [(len(sloped) - 1, 1.0)]
        upper = next(index for index, value in enumerate(sloped) if value >= vtune)
        if sloped[upper] == vtune:
            return [(upper, 1.0)]
        share = (vtune - sloped[upper - 1]) / (sloped[upper] - sloped[upper - 1])
        return [(upper - 1, 1.0 - share), (upper, share)]

    def _slope(self, vtune):
        return float(np.interp(vtune, self.sloped, self.slopes))

    def bank(self, coarse, medium):
        return self.caps["coarse"][coarse] + self.caps["medium"][medium]

    def frequency(self, coarse, medium, vtune):
        return self.frequency_of(self.bank(coarse, medium), vtune)

    def frequency_of(self, bank, vtune):
        offset = self.offset(vtune)
        if np.any(np.isnan(offset)):
            raise MeasureError(f"vtune {vtune} is outside the fitted {self.voltages[0]} to {self.voltages[-1]} V")
        return (offset + self._slope(vtune) * bank + self.bend * bank ** 2) ** -0.5

    def inductance(self, coarse=8, medium=7, vtune=VMID):
        """Effective tank inductance from the local slope at one band."""
        bank = self.bank(coarse, medium)
        return (self._slope(vtune) + 2 * self.bend * bank) / (2 * math.pi) ** 2


# Bands

def band(fit, coarse, medium):
    ends = [float(fit.frequency(coarse, medium, vtune)) for vtune in WINDOW]
    return min(ends), max(ends)


def overlap_pct(first, second):
    """Overlap of two frequency ranges as a share of the narrower, negative for a gap."""
    narrower = min(first[1] - first[0], second[1] - second[0])
    if narrower <= 0:
        raise MeasureError("a band of zero width")
    return 100.0 * (min(first[1], second[1]) - max(first[0], second[0])) / narrower


def medium_codes():
    """Medium codes that make distinct bands (14 and 15 both turn on every unit)."""
    return range(15)


def coarse_band(fit, coarse):
    """Everything that one coarse code reaches over the medium codes and the window."""
    ranges = [band(fit, coarse, medium) for medium in medium_codes()]
    return min(low for low, _ in ranges), max(high for _, high in ranges)


def overlaps(fit):
    """Least overlap of medium neighbours and of coarse neighbours, in percent."""
    medium = min(overlap_pct(band(fit, coarse, step), band(fit, coarse, step + 1))
                 for coarse in range(16) for step in range(14))
    coarse = min(overlap_pct(coarse_band(fit, step), coarse_band(fit, step + 1))
                 for step in range(15))
    return medium, coarse


def vtune_for(fit, coarse, medium, frequency, points=241):
    """Control voltage that puts a band on a frequency, or None outside the window."""
    grid = np.linspace(WINDOW[0], WINDOW[1], points)
    values = np.array([float(fit.frequency(coarse, medium, vtune)) for vtune in grid]) - frequency
    for index in range(points - 1):
        if values[index] == 0:
            return float(grid[index])
        if values[index] * values[index + 1] < 0:
            share = values[index] / (values[index] - values[index + 1])
            return float(grid[index] + share * (grid[index + 1] - grid[index]))
    if values[-1] == 0:
        return float(grid[-1])
    return None


def centre_band(fit, frequency=TARGET_HZ, middle=7):
    """Band codes that put a frequency nearest vmid, in the order of the band search.

    The coarse code is the one whose middle medium code lands nearest the frequency
    at vmid, and the medium code is then the one that puts the frequency nearest
    vmid. Ranking every pair alone would be ambiguous, because the medium bank
    spans several coarse steps.
    """
    coarse = min(range(16), key=lambda code: abs(float(fit.frequency(code, middle, VMID)) - frequency))
    best = None
    for medium in medium_codes():
        vtune = vtune_for(fit, coarse, medium, frequency)
        if vtune is None:
            continue
        if best is None or abs(vtune - VMID) < abs(best[1] - VMID) - 1e-12:
            best = (medium, vtune)
    if best is None:
        raise MeasureError(f"no band reaches {frequency / 1e9:g} GHz")
    return coarse, best[0], best[1]


def extremes(fit):
    values = [float(fit.frequency(coarse, medium, vtune))
              for coarse in range(16) for medium in range(16) for vtune in WINDOW]
    return min(values), max(values)


# Gain

def gain(runs, coarse, medium):
    """Oscillator gain in Hz/V at vmid, vlo and vhi from runs of one band."""
    found = {}
    for run in runs:
        if run["coarse"] == coarse and run["medium"] == medium:
            found[round(run["vtune"], 6)] = run["frequency"]
    needed = (0.3, 0.45, 0.6, 0.75, 0.9)
    missing = [vtune for vtune in needed if vtune not in found]
    if missing:
        raise MeasureError(f"band ({coarse}, {medium}) has no run at vtune {missing}")
    return {
        "vmid": (found[0.75] - found[0.45]) / 0.3,
        "vlo": (found[0.6] - found[0.3]) / 0.3,
        "vhi": (found[0.9] - found[0.6]) / 0.3,
    }


def middle_gain(runs, coarse, medium):
    found = {round(run["vtune"], 6): run["frequency"] for run in runs
             if run["coarse"] == coarse and run["medium"] == medium}
    if 0.45 not in found or 0.75 not in found:
        raise MeasureError(f"band ({coarse}, {medium}) needs runs at 0.45 and 0.75 V")
    return (found[0.75] - found[0.45]) / 0.3


# Drawn against schematic

SHIFT_CODES = (0, 7, 14)


def medium_shift(fit, reference, coarse, vtune=VMID, codes=SHIFT_CODES):
    """Frequency of the simulated medium bank less that of a reference bank, in Hz, by medium code.

    Both are read from one fit, so the figure is the move that the bank's own capacitance makes.
    """
    shifts = {}
    for medium in codes:
        if medium >= len(reference):
            raise MeasureError(f"the reference bank has no code {medium}")
        simulated = float(fit.frequency(coarse, medium, vtune))
        drawn_out = float(fit.frequency_of(fit.caps["coarse"][coarse] + reference[medium], vtune))
        shifts[medium] = simulated - drawn_out
    return shifts


# Command line

def measure_runs(runs):
    for run in runs:
        run["frequency"] = run_frequency(run["file"])
    return runs


def bands_report(caps, runs, codes=None):
    fit = Fit(caps, runs)
    low, high = extremes(fit)
    medium, coarse = overlaps(fit)
    if codes is None:
        code_coarse, code_medium, vtune = centre_band(fit)
    else:
        code_coarse, code_medium = codes
        vtune = vtune_for(fit, code_coarse, code_medium, TARGET_HZ)
        if vtune is None:
            raise MeasureError(f"band ({code_coarse}, {code_medium}) does not reach {TARGET_HZ / 1e9:g} GHz")
    lines = [
        f"fmin_ghz = {low / 1e9:.6g}",
        f"fmax_ghz = {high / 1e9:.6g}",
        f"overlap_min_pct = {min(medium, coarse):.4g}",
        f"overlap_medium_min_pct = {medium:.4g}",
        f"overlap_coarse_min_pct = {coarse:.4g}",
        f"code_coarse = {code_coarse}",
        f"code_medium = {code_medium}",
        f"vtune_centre_v = {vtune:.4g}",
        f"fit_inductance_nh = {fit.inductance() * 1e9:.4g}",
        f"fit_residual_pct = {fit.worst_residual_pct:.3g}",
    ]
    checks = [run for run in runs if run["role"] == "check"]
    if checks:
        error = max(abs(float(fit.frequency(run["coarse"], run["medium"], run["vtune"])) - run["frequency"])
                    for run in checks)
        lines.append(f"fit_error_mhz = {error / 1e6:.4g}")
    return lines


def _main(argv):
    if not argv:
        raise MeasureError("usage: tuning.py bands|gain|shift|swing|startup ...")
    command = argv[0]
    if command == "bands":
        caps, runs = read_caps(argv[1]), measure_runs(read_runs(argv[2]))
        codes = (int(argv[3]), int(argv[4])) if len(argv) > 3 else None
        lines = bands_report(caps, runs, codes)
    elif command == "gain":
        runs = measure_runs(read_runs(argv[1]))
        coarse, medium = int(argv[2]), int(argv[3])
        middle_coarse, middle_medium = int(argv[4]), int(argv[5])
        slopes = gain(runs, coarse, medium)
        lines = [
            f"kvco_mhz_per_v = {slopes['vmid'] / 1e6:.4g}",
            f"kvco_vlo_mhz_per_v = {slopes['vlo'] / 1e6:.4g}",
            f"kvco_vhi_mhz_per_v = {slopes['vhi'] / 1e6:.4g}",
            f"kvco_middle_code_mhz_per_v = {middle_gain(runs, middle_coarse, middle_medium) / 1e6:.4g}",
        ]
    elif command == "shift":
        caps, runs = read_caps(argv[1]), measure_runs(read_runs(argv[2]))
        shifts = medium_shift(Fit(caps, runs), read_bank_caps(argv[3]), int(argv[4]))
        lines = [f"medium_shift_{medium}_mhz = {shift / 1e6:.4g}" for medium, shift in shifts.items()]
    elif command == "swing":
        lines = [f"{name} = {value:.4g}" for name, value in swing(argv[1]).items()]
    elif command == "startup":
        time, amplitude = startup_ns(argv[1])
        lines = [f"startup_ns = {time:.4g}", f"startup_amplitude_mv = {amplitude:.4g}"]
    else:
        raise MeasureError(f"unknown measurement {command}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except (MeasureError, IndexError, ValueError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        sys.exit(1)
