"""Modulator RTL co-simulated in ngspice against the bit-exact model"""

import os
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from model import mash, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "test_cosim"
SOURCES = [ROOT / "rtl" / name for name in ("cosim_top.sv", "mash.sv", "modulus.sv")]
FRACTION = 0x4CCD
INTEGER = 15
STEPS = 50
VDD = 1.2
PERIOD = 10e-9
FIRST_EDGE = 5e-9
RELEASE = 22e-9

DECK = """\
Modulator co-simulation against the model
.lib "{pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.include "{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "{netlist}"
.option method=trap seed=1
.temp 27
.param vdd={vdd}

.model modulator_rtl d_cosim simulation="ivlng" delay=180p
+ sim_args=["{program}" "+fraction={fraction}" "+integer={integer}"]

vsupply vdd 0 {{vdd}}

* Clock and reset through 50 ohm and a kit buffer
vclock clock_source 0 pulse(0 {{vdd}} {first_edge} 100p 100p {high} {period})
rclock clock_source clock_pad 50
xclock fb clock_pad vdd 0 sg13g2_buf_1
cwire_fb fb 0 20f
vreset reset_source 0 pwl(0 0 {release} 0 {release_end} {{vdd}})
rreset reset_source reset_pad 50
xreset rst_n reset_pad vdd 0 sg13g2_buf_1

xmodulator fb rst_n m0 m1 m2 m3 m4 vdd 0 modulator_cosim

* Read the modulus back through kit buffers
xread0 read0 m0 vdd 0 sg13g2_buf_1
xread1 read1 m1 vdd 0 sg13g2_buf_1
xread2 read2 m2 vdd 0 sg13g2_buf_1
xread3 read3 m3 vdd 0 sg13g2_buf_1
xread4 read4 m4 vdd 0 sg13g2_buf_1

.control
set wr_vecnames
set wr_singlescale
set numdgt=15
tran 5p {stop}
wrdata {waveform} v(fb) v(rst_n) v(read0) v(read1) v(read2) v(read3) v(read4)
.endc
.end
"""

RUNNER = """\
source {{{helpers}}}
set bench::dir {{{folder}}}
bench::spiceinit
bench::ngspice cosim
"""


def say(message):
    print(f"test_cosim: {message}", flush=True)


def require(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH, the co-simulation cannot run")


def run(folder, fraction, integer, steps):
    """Compile the RTL, run the deck through the bench helpers and return the result."""
    for tool in ("iverilog", "ngspice", "tclsh"):
        require(tool)
    pdk = os.environ.get("PDK_ROOT", "")
    if not pdk or not pathlib.Path(pdk, "ihp-sg13g2").is_dir():
        pytest.fail(f"PDK_ROOT ({pdk!r}) holds no ihp-sg13g2 kit")
    folder.mkdir(parents=True, exist_ok=True)

    # Compile the RTL for d_cosim
    program = folder / "cosim_top.vvp"
    say(f"compiling {program}")
    subprocess.run(["iverilog", "-g2012", "-s", "cosim_top", "-o", str(program),
                    *map(str, SOURCES)], check=True)

    # Write the deck and run it
    path = folder / "cosim.data"
    path.unlink(missing_ok=True)
    (folder / "cosim.cir").write_text(DECK.format(
        pdk=pdk, netlist=ROOT / "circuits" / "modulator_cosim.spice", vdd=VDD,
        program=program, fraction=fraction, integer=integer,
        first_edge=FIRST_EDGE, high=PERIOD / 2 - 100e-12, period=PERIOD,
        release=RELEASE, release_end=RELEASE + 100e-12,
        stop=FIRST_EDGE + (steps + 3) * PERIOD, waveform=path.name))
    say(f"running ngspice for {steps} clock cycles")
    result = subprocess.run(["tclsh"], input=RUNNER.format(
        helpers=ROOT / "benches" / "lib" / "bench.tcl", folder=folder),
        capture_output=True, text=True, timeout=600)
    say(result.stderr.strip())
    return result, path


@pytest.fixture(scope="module")
def waveform():
    result, path = run(BUILD, FRACTION, INTEGER, STEPS)
    assert result.returncode == 0, f"ngspice run failed: {result.stderr}"
    return waves.load(path)


def modulus_at(table, time):
    """Decode m4..m0 at a time and insist on CMOS levels."""
    value = 0
    for bit in range(5):
        level = float(np.interp(time, table["time"], waves.column(table, f"v(read{bit})")))
        assert level < 0.1 * VDD or level > 0.9 * VDD, \
            f"m{bit} at {level:.3f} V at {time * 1e9:.2f} ns is not a CMOS level"
        value |= (level > VDD / 2) << bit
    return value


def active_edges(table):
    time = table["time"]
    release = waves.edges(time, waves.column(table, "v(rst_n)"), VDD / 2, "rise", least=1)[0]
    return waves.edges(time, waves.column(table, "v(fb)"), VDD / 2, "rise", after=release,
                       least=STEPS)[:STEPS]


def test_sequence_matches_model(waveform):
    edges = active_edges(waveform)
    assert np.allclose(np.diff(edges), PERIOD, atol=20e-12), "the clock is not 100 MHz"

    # Sample each modulus late in its cycle
    measured = [modulus_at(waveform, edge + 0.8 * PERIOD) for edge in edges]
    expected = [modulus for _, modulus in mash.moduli(INTEGER, FRACTION, STEPS)]
    say(f"measured {measured}")
    say(f"expected {expected}")
    assert measured == expected
    assert modulus_at(waveform, edges[0] - 0.2 * PERIOD) == mash.RESET_MODULUS


def test_modulus_changes_after_rising_edge(waveform):
    time = waveform["time"]
    edges = active_edges(waveform)
    clock = waves.edges(time, waves.column(waveform, "v(fb)"), VDD / 2, "rise")
    delays = []
    for bit in range(5):
        signal = waves.column(waveform, f"v(read{bit})")
        for edge in ("rise", "fall"):
            for change in waves.crossings(time, signal, VDD / 2, edge):
                if change > edges[0]:
                    delays.append(change - clock[clock <= change][-1])
    assert delays, "the modulus never changed"
    say(f"modulus changes {min(delays) * 1e12:.0f} to {max(delays) * 1e12:.0f} ps "
        "after the rising edge of fb")

    # Expect the flip-flop delay plus three kit buffers, well inside the high phase
    assert 0.15e-9 < min(delays) and max(delays) < 0.8e-9


def test_wrong_fraction_stops_the_run():
    result, _ = run(BUILD / "refused", 0x10000, INTEGER, 2)
    assert result.returncode != 0
    assert "fraction 65536 is outside 0 to 65535" in result.stderr
