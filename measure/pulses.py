"""Detector pulse widths"""

import argparse
import sys

from model import pump, waves
from model.waves import MeasureError


def _main(argv):
    parser = argparse.ArgumentParser(description="detector pulse widths and reset path")
    parser.add_argument("waves")
    parser.add_argument("--level", type=float, required=True)
    parser.add_argument("--after", type=float, required=True)
    arguments = parser.parse_args(argv)
    table = waves.load(arguments.waves)
    up, down, delay = pump.pulses(waves.column(table, "time"), waves.column(table, "v(up)"),
                                  waves.column(table, "v(dn)"), arguments.level, arguments.after)
    print(f"reset_path_ns = {delay * 1e9:.6g}")
    print(f"up_width_ns = {up * 1e9:.6g}")
    print(f"down_width_ns = {down * 1e9:.6g}")


if __name__ == "__main__":
    try:
        _main(sys.argv[1:])
    except (MeasureError, OSError) as error:
        print(f"pulses: {error}", file=sys.stderr)
        sys.exit(1)
