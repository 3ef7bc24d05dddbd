"""MASH modulator: Icarus against the bit-exact model"""

import importlib.util
import pathlib
import re
import shutil
import subprocess

import pytest

from model import mash

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "test_mash"
SOURCES = [ROOT / "rtl" / name for name in ("mash.sv", "modulus.sv", "cosim_top.sv")]
STEPS = 10_000
FRACTIONS = [0x0000, 0x0001, 0x4CCD, 0x8000, 0xFFFF]
INTEGER = 15

# The sum of N outputs from reset is N f / 2^16 - r1 / 2^16 + c2 + c3 - c3' (r1 the
# first residue, c2 and c3 the last carries), so it stays within 2 of N f / 2^16.
SUM_BOUND = 2

BENCH = """\
`timescale 1ns / 1ps

module mash_bench;
    logic              clk = 1'b0, rst_n, enable = 1'b1;
    logic signed [3:0] y;
    logic [4:0]        modulus_q, top_m;
    int                fraction_value, integer_value, steps, hold_from, hold_count;

    mash dut (.clk(clk), .rst_n(rst_n), .enable(enable), .fraction(fraction_value[15:0]), .y(y));
    modulus register (.clk(clk), .rst_n(rst_n), .integer_part(integer_value[4:0]), .y(y),
                      .modulus(modulus_q));
    cosim_top top (.control({clk, rst_n}), .m(top_m));

    // Assert reset from unknown, since a declaration value makes no edge
    initial rst_n = 1'b0;

    initial begin
        if (!$value$plusargs("fraction=%d", fraction_value) ||
            !$value$plusargs("integer=%d", integer_value) ||
            !$value$plusargs("steps=%d", steps))
            $fatal(1, "bench needs +fraction, +integer and +steps");
        if (!$value$plusargs("hold_from=%d", hold_from))
            hold_from = 0;
        if (!$value$plusargs("hold_count=%d", hold_count))
            hold_count = 0;

        // Check each signal alone, since Icarus flags any concatenation as unknown
        #3;
        if ($isunknown(y) || $isunknown(modulus_q) || $isunknown(top_m))
            $display("unknown after reset: y %b modulus %b top %b", y, modulus_q, top_m);
        $display("reset %0d %0d %0d", y, modulus_q, top_m);
        #7 rst_n = 1'b1;

        for (int edge_count = 1; edge_count <= steps; edge_count++) begin
            enable = !(edge_count >= hold_from && edge_count < hold_from + hold_count);
            #5 clk = 1'b1;
            #1 $display("%0d %0d %0d %0d", edge_count, y, modulus_q, top_m);
            #4 clk = 1'b0;
        end
        $finish;
    end
endmodule
"""


def say(message):
    print(f"test_mash: {message}", flush=True)


@pytest.fixture(scope="module")
def bench():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, the RTL cannot be checked")
    BUILD.mkdir(parents=True, exist_ok=True)
    source = BUILD / "mash_bench.sv"
    source.write_text(BENCH)
    program = BUILD / "mash_bench.vvp"
    say(f"compiling {program}")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "mash_bench", "-o", str(program),
                             str(source), *map(str, SOURCES)], capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return program


def simulate(program, fraction, integer=INTEGER, steps=STEPS, hold=None):
    """Run the bench and return its reset line and one (y, modulus, top) row an edge."""
    arguments = ["vvp", "-n", str(program), f"+fraction={fraction}", f"+integer={integer}",
                 f"+steps={steps}"]
    if hold:
        arguments += [f"+hold_from={hold[0]}", f"+hold_count={hold[1]}"]
    say(f"simulating fraction {fraction:#06x}, integer {integer}, {steps} edges")
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=300)
    lines = result.stdout.splitlines()
    errors = [line for line in lines if "error" in line.lower() or "unknown" in line.lower()]
    if result.returncode != 0 or errors:
        raise AssertionError(f"bench failed: {errors or result.stderr}")
    reset = [line.split()[1:] for line in lines if line.startswith("reset ")]
    rows = []
    for line in lines:
        fields = line.split()
        if len(fields) == 4 and fields[0].isdigit():
            assert int(fields[0]) == len(rows) + 1, f"edge {fields[0]} out of order"
            rows.append(tuple(int(field) for field in fields[1:]))
    assert len(rows) == steps, f"bench printed {len(rows)} edges, expected {steps}"
    return reset[0], rows


def mismatches(model, integer, fraction, rows, hold=()):
    expected = model.moduli(integer, fraction, len(rows), hold)
    return [(edge, want, got[:2]) for edge, (want, got) in enumerate(zip(expected, rows), start=1)
            if tuple(want) != got[:2]]


# Agreement, range and mean

@pytest.mark.parametrize("fraction", FRACTIONS, ids=lambda value: f"0x{value:04X}")
def test_icarus_matches_model(bench, fraction):
    reset, rows = simulate(bench, fraction)
    assert reset == ["0", str(mash.RESET_MODULUS), str(mash.RESET_MODULUS)]

    wrong = mismatches(mash, INTEGER, fraction, rows)
    assert not wrong, f"{len(wrong)} edges differ, first {wrong[:3]}"
    assert all(top == modulus for _, modulus, top in rows), "cosim_top differs from its parts"
    say(f"0x{fraction:04X}: {len(rows)} edges agree")

    outputs = [y for y, _, _ in rows]
    assert min(outputs) >= -3 and max(outputs) <= 4, f"output spans {min(outputs)} to {max(outputs)}"

    error = sum(outputs) - len(outputs) * fraction / mash.FRACTION_STEPS
    say(f"0x{fraction:04X}: mean {sum(outputs) / len(outputs):.6f}, sum error {error:+.4f}")
    assert abs(error) <= SUM_BOUND


def test_full_swing_is_used(bench):
    _, rows = simulate(bench, 0x4CCD)
    outputs = {y for y, _, _ in rows}
    assert outputs == set(range(-3, 5)), f"0x4CCD reaches only {sorted(outputs)}"


def test_enable_holds_state(bench):
    hold = (100, 7)
    _, rows = simulate(bench, 0x4CCD, steps=300, hold=hold)
    held = range(hold[0], hold[0] + hold[1])
    wrong = mismatches(mash, INTEGER, 0x4CCD, rows, hold=held)
    assert not wrong, f"{len(wrong)} edges differ with enable low, first {wrong[:3]}"

    # Resume exactly where the modulator stopped
    free = mash.outputs(0x4CCD, 300)
    outputs = [y for y, _, _ in rows]
    assert outputs[hold[0] + hold[1] - 1:] == free[hold[0] - 1:300 - hold[1]]
    assert outputs[hold[0] - 1:hold[0] + hold[1] - 1] == [free[hold[0] - 2]] * hold[1]


def test_integer_shifts_modulus(bench):
    _, rows = simulate(bench, 0x4CCD, integer=16, steps=200)
    assert not mismatches(mash, 16, 0x4CCD, rows)
    assert [modulus for _, modulus, _ in rows] == [16 + y for y in [0] + mash.outputs(0x4CCD, 199)]


# Refusals

@pytest.mark.parametrize("fraction", [-1, 0x10000, 0x1FFFF, 1.5, "0x4CCD", True, None])
def test_model_refuses_fraction(fraction):
    with pytest.raises(ValueError, match="fraction"):
        mash.Mash(fraction)


@pytest.mark.parametrize("integer", [7, 32, -15, 15.0])
def test_model_refuses_integer(integer):
    with pytest.raises(ValueError, match="integer part"):
        mash.Modulus(integer)


def test_model_refuses_modulus_out_of_range():
    mash.moduli(8, 0, 100)
    with pytest.raises(ValueError, match="outside 8 to 31"):
        mash.moduli(8, 0x4CCD, 100)
    with pytest.raises(ValueError, match="outside 8 to 31"):
        mash.moduli(31, 0x4CCD, 100)


@pytest.mark.parametrize("fraction, integer, message", [
    (0x10000, 15, "fraction 65536 is outside"),
    (-1, 15, "fraction -1 is outside"),
    (0x4CCD, 7, "integer 7 is outside"),
    (0x4CCD, 10, "10 + -3 is outside 8 to 31"),
])
def test_rtl_refuses_setting(bench, fraction, integer, message):
    with pytest.raises(AssertionError, match=re.escape(message)):
        simulate(bench, fraction, integer=integer, steps=1000)


def test_rtl_needs_setting(bench):
    result = subprocess.run(["vvp", "-n", str(bench), "+steps=10", "+fraction=1", "+integer=15"],
                            capture_output=True, text=True)
    assert result.returncode == 0 and "error" not in result.stdout
    program = BUILD / "cosim_top.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "cosim_top", "-o", str(program),
                    *map(str, SOURCES)], check=True)
    result = subprocess.run(["vvp", "-n", str(program), "+integer=15"], capture_output=True,
                            text=True)
    assert "needs +fraction" in result.stdout


# Planted bug

def test_planted_sign_error_is_caught(bench):
    text = (ROOT / "model" / "mash.py").read_text()
    wrong = "+ carry2 - self.carry2_delayed"
    assert text.count(wrong) == 1, "the cancellation line of the model has changed"
    copy = BUILD / "mash_planted.py"
    copy.write_text("# Deliberate test bug: the sign of the delayed second carry is swapped.\n"
                    + text.replace(wrong, "+ carry2 + self.carry2_delayed"))
    specification = importlib.util.spec_from_file_location("mash_planted", copy)
    planted = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(planted)

    _, rows = simulate(bench, 0x4CCD, steps=2000)
    assert not mismatches(mash, INTEGER, 0x4CCD, rows)
    wrong_edges = mismatches(planted, INTEGER, 0x4CCD, rows)
    say(f"planted bug differs on {len(wrong_edges)} of {len(rows)} edges")
    assert wrong_edges

    outputs = planted.outputs(0x4CCD, 2000)
    assert abs(sum(outputs) - 2000 * 0x4CCD / mash.FRACTION_STEPS) > SUM_BOUND
