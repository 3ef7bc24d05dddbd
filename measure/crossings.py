"""Crossing corners table"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from model.waves import MeasureError

ROW = re.compile(
    r"^row (?P<name>\w+), (?P<result>met|missed)(?: [^:]+)?: "
    r"(?P<value>\S+)(?: (?P<unit>[^(]*?))? \((?P<limit>[^)]*)\) at (?P<corner>[\w,]+)(?:;.*)?$"
)
UNMEASURED = re.compile(r"^row (?P<name>\w+), not measured: (?P<message>.*)$")
STOPPED = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+): (?P<message>the command of bench .*)$")
ABSOLUTE = re.compile(r"/\S*?/(build/)")
NUMBER = re.compile(r"^(?P<key>exit|cpu_user_seconds|cpu_system_seconds) = (?P<value>\S+)$")


def read_log(path, bench, corner):
    """Return the rows, stops, exit status and CPU seconds of one signoff sim log."""
    rows = []
    stops = []
    numbers = {}
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.startswith("row "):
                match = ROW.match(line)
                if match:
                    if match["corner"] != corner:
                        raise MeasureError(f"{path}: row {match['name']} is at {match['corner']}, not {corner}")
                    rows.append({
                        "name": match["name"],
                        "result": match["result"],
                        "value": match["value"],
                        "unit": (match["unit"] or "").strip(),
                        "limit": match["limit"],
                    })
                    continue
                match = UNMEASURED.match(line)
                if match:
                    rows.append({
                        "name": match["name"],
                        "result": "not measured",
                        "value": "",
                        "unit": "",
                        "limit": "",
                    })
                    continue
                raise MeasureError(f"{path}: unparsed row line {line!r}")
            match = STOPPED.match(line)
            if match and match["bench"] == bench and match["corner"] == corner:
                stops.append(ABSOLUTE.sub(r"\1", match["message"]))
                continue
            match = NUMBER.match(line)
            if match:
                try:
                    numbers[match["key"]] = float(match["value"])
                except ValueError:
                    raise MeasureError(f"{path}: unparsed line {line!r}") from None
    if "exit" not in numbers:
        raise MeasureError(f"{path}: the run has no exit status, so it did not finish")
    for key in ("cpu_user_seconds", "cpu_system_seconds"):
        if key not in numbers:
            raise MeasureError(f"{path}: no {key}")
    return {
        "rows": rows,
        "stops": stops,
        "exit": int(numbers["exit"]),
        "cpu_seconds": numbers["cpu_user_seconds"] + numbers["cpu_system_seconds"],
    }


def verdict(run):
    """Return the failures of one run: stops, rows not met, and an exit with neither."""
    failures = list(run["stops"])
    failures += [f"row {row['name']} {row['result']}" for row in run["rows"] if row["result"] != "met"]
    if not run["rows"] and not failures:
        failures.append("no row was judged")
    if run["exit"] != 0 and not failures:
        failures.append(f"signoff sim exited with {run['exit']}")
    return failures


def read_corners(config):
    """Return the name and a description of each corner that a configuration adds."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    corners = []
    for corner in data.get("corner", []):
        passives = {corner.get(key, "") for key in ("res", "cap", "hbt")}
        if len(passives) != 1:
            raise MeasureError(f"{config}: corner {corner['name']} mixes its passives")
        corners.append((corner["name"], f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, "
                        f"res, cap and hbt {passives.pop()}"))
    if not corners:
        raise MeasureError(f"{config} adds no corner")
    return corners


def cell(text, width):
    return text.ljust(width)


def table(corners, benches, runs):
    """Return the text of the table, and the count of failed runs."""
    lines = []
    failed = 0
    widths = (9, 22, 12, 9, 26, 12)
    heading = ("Bench", "Row", "Figure", "Unit", "Limit", "Result")
    for name, description in corners:
        lines.append(f"{name}: {description}")
        lines.append("")
        lines.append("  " + "".join(cell(text, width) for text, width in zip(heading, widths)).rstrip())
        for bench in benches:
            run = runs.get((bench, name))
            if run is None:
                lines.append("  " + cell(bench, widths[0]) + "FAILED: not run")
                failed += 1
                continue
            for row in run["rows"]:
                fields = (bench, row["name"], row["value"], row["unit"], row["limit"], row["result"])
                lines.append("  " + "".join(cell(text, width) for text, width in zip(fields, widths)).rstrip())
            for message in run["stops"]:
                lines.append("  " + cell(bench, widths[0]) + "FAILED: " + message)
            if verdict(run):
                failed += 1
                if not run["stops"] and not any(row["result"] != "met" for row in run["rows"]):
                    lines.append("  " + cell(bench, widths[0]) + "FAILED: " + "; ".join(verdict(run)))
        lines.append("")
    return lines, failed


def _main(argv):
    parser = argparse.ArgumentParser(description="crossing corners table from the signoff sim logs")
    parser.add_argument("logs", help="folder of BENCH.CORNER.log files")
    parser.add_argument("output", help="text table to write")
    parser.add_argument("--config", default="benches/crossings.toml")
    parser.add_argument("--benches", default="tuning,pump,chain,divider,wake,refbuf,hold,bias,bank")
    arguments = parser.parse_args(argv)

    corners = read_corners(arguments.config)
    benches = arguments.benches.split(",")

    # Read every log of the expected runs
    runs = {}
    cpu = {}
    for bench in benches:
        for name, _ in corners:
            path = Path(arguments.logs) / f"{bench}.{name}.log"
            if not path.exists():
                print(f"crossings: no log for {bench} at {name}", file=sys.stderr)
                continue
            runs[(bench, name)] = read_log(path, bench, name)
            cpu[bench] = cpu.get(bench, 0.0) + runs[(bench, name)]["cpu_seconds"]
            print(f"crossings: read {path}")

    # Write the table
    body, failed = table(corners, benches, runs)
    total = sum(cpu.values()) / 60
    lines = [
        "Crossing corners: each block's shortest bench",
        "",
        "Generated by measure/crossings.py from the signoff sim logs that benches/crossings.tcl",
        "writes under build/crossings (make crossings). Do not edit by hand.",
        "Rows and limits are those of signoff/pll.toml and signoff/medium_bank.toml. Every bench",
        "simulates the schematic, with the extracted medium bank in the tuning and pump benches.",
        "The bank bench simulates the extracted medium bank alone. The divider runs without its",
        "mismatch samples. A bench that stops is listed as FAILED with its message.",
        "",
    ]
    lines += body
    lines.append("CPU minutes (user and system, signoff sim and everything it ran)")
    lines.append("")
    for bench in benches:
        if bench in cpu:
            lines.append(f"  {cell(bench, 9)}{cpu[bench] / 60:6.1f}")
    lines.append(f"  {cell('total', 9)}{total:6.1f}")
    lines.append("")
    lines.append(f"Runs with a failure: {failed} of {len(benches) * len(corners)}")
    Path(arguments.output).write_text("\n".join(lines) + "\n")
    print(f"crossings: wrote {arguments.output}, {failed} runs with a failure, {total:.1f} CPU minutes")


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except MeasureError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
