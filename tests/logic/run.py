"""Build and run the logic testbench on Icarus"""

import json
import pathlib
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl" / name for name in
           ("pll_control.sv", "sequencer.sv", "registers.sv", "lock_detect.sv", "divider_domain.sv", "mash.sv", "modulus.sv")]
BENCH = ROOT / "tests" / "logic" / "logic_bench.sv"
FIGURES = ("failures", "cases", "cold_start_us", "wake_lock_us", "first_edge_ns")


def say(message):
    print(f"logic run: {message}", file=sys.stderr, flush=True)


def fail(message):
    say(message)
    sys.exit(1)


def read_figures(path):
    """Read the bench's figures, refusing a missing or incomplete file"""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"the bench left no results in {path}")
    try:
        figures = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"unreadable results in {path}: {error}") from None
    if not isinstance(figures, dict):
        raise ValueError(f"unreadable results in {path}")
    for name in FIGURES:
        value = figures.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ValueError(f"the bench gave no {name}")
    if not isinstance(figures.get("misses"), list):
        raise ValueError("the bench gave no list of missed cases")
    return figures


def main():
    if len(sys.argv) != 2:
        fail("usage: run.py BUILD_DIRECTORY")
    build = pathlib.Path(sys.argv[1]).resolve()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        fail(f"cocotb is not installed in this Python ({error})")
    for source in SOURCES + [BENCH]:
        if not source.is_file():
            fail(f"missing source {source}")

    # Build with the bench's own timescale
    build.mkdir(parents=True, exist_ok=True)
    results = build / "logic_results.json"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    say("building")
    try:
        runner.build(sources=[*SOURCES, BENCH], hdl_toplevel="logic_bench", build_dir=build,
                     build_args=["-g2012"], always=True, log_file=build / "build.log")
    except Exception as error:
        fail(f"build failed: {error}")

    # Run the cases with a fixed seed
    say("running the cases")
    try:
        report = runner.test(test_module="logic_cases", hdl_toplevel="logic_bench", build_dir=build,
                             test_dir=build, seed=1, extra_env={"LOGIC_RESULTS": str(results),
                                                               "PYTHONPATH": str(ROOT / "tests" / "logic")},
                             log_file=build / "test.log")
    except Exception as error:
        fail(f"simulation failed: {error}")
    try:
        figures = read_figures(results)
    except ValueError as error:
        fail(f"{error} (see {build / 'test.log'})")
    from cocotb_tools.runner import get_results
    tests, failed = get_results(report)
    if tests != 1 or failed != 0:
        fail(f"cocotb ran {tests} tests with {failed} failed, expected one test that completes")
    print(f"failures = {figures['failures']}")
    print(f"cases = {figures['cases']}")
    print(f"cold_start_us = {figures['cold_start_us']:.1f}")
    print(f"wake_lock_us = {figures['wake_lock_us']:.2f}")
    print(f"first_edge_ns = {figures['first_edge_ns']:.3f}")
    say("first_edge_ns, the first paired time error's worst distance from the balance, is printed and not judged")
    if figures["misses"]:
        say("missed cases: " + ", ".join(figures["misses"]))


if __name__ == "__main__":
    main()
