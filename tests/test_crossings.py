"""Crossing corners table"""

import subprocess
import sys

import pytest

from measure.crossings import read_corners, read_log, table, verdict
from model.waves import MeasureError

CONFIG = """include = "signoff/pll.toml"

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.14
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.14
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"
"""

MET = """command = signoff sim benches/crossings.toml refbuf --corner slow_cold
refbuf slow_cold: refbuf_duty_pct=50.1, refbuf_small_duty_pct=50.2
row refbuf_duty, met on the schematic: 50.1 % (at least 40) at slow_cold
row refbuf_small_duty, met on the schematic: 50.2 % (at least 40) at slow_cold
Not a sign-off. Schematic of refbuf; runs in build/crossings/refbuf/slow_cold/spec
cpu_user_seconds = 30.5
cpu_system_seconds = 1.5
exit = 0
"""

MISSED = """command = signoff sim benches/crossings.toml hold --corner slow_cold
hold slow_cold: hold_droop_mv_10ms=8236
row hold_droop, missed on the schematic: 8236 mV (at most 150) at slow_cold
Command exited with non-zero status 1
cpu_user_seconds = 20
cpu_system_seconds = 1
exit = 1
"""

STOPPED = """command = signoff sim benches/crossings.toml bias --corner slow_cold
bias slow_cold: the command of bench bias exited with 1: bench: measurement failed: ends at 18.1448
row bias_start, not measured: 1 of 1 runs gave no value: at slow_cold, the command of bench bias exited with 1
cpu_user_seconds = 10
cpu_system_seconds = 0.5
exit = 1
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_met_rows_are_read_with_their_limits(tmp_path):
    print("two met rows")
    run = read_log(write(tmp_path, "refbuf.slow_cold.log", MET), "refbuf", "slow_cold")
    assert [row["name"] for row in run["rows"]] == ["refbuf_duty", "refbuf_small_duty"]
    assert run["rows"][0]["value"] == "50.1"
    assert run["rows"][0]["unit"] == "%"
    assert run["rows"][0]["limit"] == "at least 40"
    assert run["cpu_seconds"] == pytest.approx(32.0)
    assert verdict(run) == []


def test_missed_row_fails(tmp_path):
    print("a missed row")
    run = read_log(write(tmp_path, "hold.slow_cold.log", MISSED), "hold", "slow_cold")
    assert run["rows"][0]["result"] == "missed"
    assert run["rows"][0]["limit"] == "at most 150"
    assert verdict(run) == ["row hold_droop missed"]


def test_stopped_bench_keeps_its_message(tmp_path):
    print("a bench that stops")
    run = read_log(write(tmp_path, "bias.slow_cold.log", STOPPED), "bias", "slow_cold")
    assert run["stops"] == ["the command of bench bias exited with 1: bench: measurement failed: ends at 18.1448"]
    assert run["rows"][0]["result"] == "not measured"
    failures = verdict(run)
    assert failures[0].startswith("the command of bench bias")
    assert "row bias_start not measured" in failures


def test_nonzero_exit_alone_fails(tmp_path):
    print("met rows but a failed exit")
    run = read_log(write(tmp_path, "refbuf.slow_cold.log", MET.replace("exit = 0", "exit = 2")), "refbuf", "slow_cold")
    assert verdict(run) == ["signoff sim exited with 2"]


def test_run_without_rows_fails(tmp_path):
    print("no rows at all")
    text = "command = x\ncpu_user_seconds = 1\ncpu_system_seconds = 0\nexit = 0\n"
    run = read_log(write(tmp_path, "refbuf.slow_cold.log", text), "refbuf", "slow_cold")
    assert verdict(run) == ["no row was judged"]


def test_unfinished_log_fails(tmp_path):
    print("a log cut before the exit status")
    text = MET.split("cpu_user_seconds")[0]
    with pytest.raises(MeasureError, match="exit status"):
        read_log(write(tmp_path, "refbuf.slow_cold.log", text), "refbuf", "slow_cold")


def test_garbled_row_fails(tmp_path):
    print("a row line that does not parse")
    text = MET.replace("(at least 40) at slow_cold\nrow refbuf_small", "at least 40 slow_cold\nrow refbuf_small")
    with pytest.raises(MeasureError, match="unparsed row"):
        read_log(write(tmp_path, "refbuf.slow_cold.log", text), "refbuf", "slow_cold")


def test_row_of_another_corner_fails(tmp_path):
    print("a log of the wrong corner")
    with pytest.raises(MeasureError, match="not fast_hot"):
        read_log(write(tmp_path, "refbuf.fast_hot.log", MET), "refbuf", "fast_hot")


def test_corners_are_described(tmp_path):
    print("corner descriptions from the configuration")
    corners = read_corners(write(tmp_path, "crossings.toml", CONFIG))
    assert corners == [
        ("slow_cold", "ss, 1.14 V, -40 C, res, cap and hbt wcs"),
        ("fast_hot", "ff, 1.14 V, 125 C, res, cap and hbt bcs"),
    ]


def test_mixed_passives_fail(tmp_path):
    print("a corner with wcs resistors and bcs capacitors")
    with pytest.raises(MeasureError, match="mixes"):
        read_corners(write(tmp_path, "crossings.toml", CONFIG.replace('cap = "wcs"', 'cap = "bcs"', 1)))


@pytest.mark.parametrize("order", [("refbuf", "hold"), ("hold", "refbuf")])
def test_table_counts_failures_in_either_order(tmp_path, order):
    print(f"benches in the order {order}")
    runs = {
        ("refbuf", "slow_cold"): read_log(write(tmp_path, "a.log", MET), "refbuf", "slow_cold"),
        ("hold", "slow_cold"): read_log(write(tmp_path, "b.log", MISSED), "hold", "slow_cold"),
    }
    corners = [("slow_cold", "ss"), ("fast_hot", "ff")]
    lines, failed = table(corners, list(order), runs)
    text = "\n".join(lines)
    # one missed row, and two runs that were never made at fast_hot
    assert failed == 3
    assert "at most 150" in text and "missed" in text
    assert text.count("FAILED: not run") == 2


def test_command_writes_the_table(tmp_path):
    print("the whole command on two logs")
    logs = tmp_path / "logs"
    logs.mkdir()
    config = write(tmp_path, "crossings.toml", CONFIG)
    write(logs, "refbuf.slow_cold.log", MET)
    write(logs, "refbuf.fast_hot.log", MET.replace("slow_cold", "fast_hot"))
    output = tmp_path / "crossings.txt"
    result = subprocess.run([sys.executable, "-m", "measure.crossings", str(logs), str(output),
                             "--config", str(config), "--benches", "refbuf"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert "Generated by measure/crossings.py" in text
    assert "Runs with a failure: 0 of 2" in text
    assert "total       1.1" in text


def test_command_fails_on_a_garbled_log(tmp_path):
    print("the whole command on a garbled log")
    logs = tmp_path / "logs"
    logs.mkdir()
    config = write(tmp_path, "crossings.toml", CONFIG)
    write(logs, "refbuf.slow_cold.log", MET.replace("exit = 0\n", ""))
    result = subprocess.run([sys.executable, "-m", "measure.crossings", str(logs), str(tmp_path / "out.txt"),
                             "--config", str(config), "--benches", "refbuf"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "exit status" in result.stderr


def test_stop_message_loses_the_absolute_path(tmp_path):
    print("a stop message with an absolute path")
    text = STOPPED.replace("ends at 18.1448", "in /tmp/x/project/build/crossings/bias/a.log")
    run = read_log(write(tmp_path, "bias.slow_cold.log", text), "bias", "slow_cold")
    assert run["stops"][0].endswith("in build/crossings/bias/a.log")
