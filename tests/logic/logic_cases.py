"""Self-checking cases of the control logic around the plant"""

import json
import os

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

import plant

CTRL, FRAC, INT, BAND, STATUS = range(5)
RESET, BIAS, SEARCH, GAIN, CAL_FAIL, CLOSE, LOCKED, STANDBY, WAKE = range(9)
ENABLE, STANDBY_BIT, RESTART, BAND_OVERRIDE, TRIM_OVERRIDE = 1, 2, 4, 8, 16

LOCK_LIMIT_US = 2000
RELOCK_LIMIT_US = 60
RELOCK_TIMER_US = 4.5
RELOCK_SPEC_US = 5.0
TAIL_STEP_KHZ = 45_000
PHASE_LIMIT = 0.03
WINDOW_NS = (0.0, 5.0)
SEARCH_WINDOW = 1024
BOOST_CYCLES = 300
WAKE_CYCLES = 16
WAKE_OFFSET = 1


def say(message):
    print(f"logic bench: {message}", flush=True)


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.failures = 0
        self.cases = 0
        self.misses = []
        self.cold_start_us = []
        self.wake_cases = 0
        self.wake_lock_us = []
        self.wake_settled_us = []
        self.first_edge_ns = []
        self.balance_ns = None
        self.seed = 12345

    # Count a check and print it when it fails
    def check(self, case, name, passed, detail=""):
        if not passed:
            self.failures += 1
            say(f"  {case}: {name} failed {detail}")
        return passed

    def now_us(self):
        return get_sim_time("ns") / 1000.0

    def state(self):
        return int(self.dut.dut.control.state.value)

    async def write(self, address, value):
        await FallingEdge(self.dut.ref_clk)
        self.dut.bus_address.value = address
        self.dut.bus_write_data.value = value
        self.dut.bus_write.value = 1
        await FallingEdge(self.dut.ref_clk)
        self.dut.bus_write.value = 0

    async def read(self, address):
        await FallingEdge(self.dut.ref_clk)
        self.dut.bus_address.value = address
        await FallingEdge(self.dut.ref_clk)
        return int(self.dut.bus_read_data.value)

    async def status(self):
        value = await self.read(STATUS)
        return {"lock": value & 1, "searching": (value >> 1) & 1, "cal_fail": (value >> 2) & 1,
                "refused": (value >> 3) & 1, "state": (value >> 4) & 15, "loss": value >> 8}

    # Poll every microsecond until a condition holds or the limit passes
    async def wait_for(self, condition, limit_us, step_us=1.0):
        start = self.now_us()
        while not condition():
            if self.now_us() - start > limit_us:
                return None
            await Timer(step_us, "us")
        return self.now_us() - start

    async def wait_lock(self, limit_us=LOCK_LIMIT_US):
        return await self.wait_for(lambda: int(self.dut.lock.value) == 1, limit_us)

    # Accumulate the I phase against the reference over some cycles
    async def measure(self, cycles=512):
        self.dut.measure.value = 1
        await ClockCycles(self.dut.ref_clk, cycles)
        self.dut.measure.value = 0
        await Timer(1, "ns")
        return {"psi": int(self.dut.psi_ppm.value) / 1e6,
                "ratio_ppb": int(self.dut.ratio_error_ppb.value),
                "te_min": int(self.dut.te_min_ps.value) / 1e3,
                "te_max": int(self.dut.te_max_ps.value) / 1e3,
                "te_mean": int(self.dut.te_mean_ps.value) / 1e3,
                "average_min_ppb": int(self.dut.average_min_ppb.value),
                "average_max_ppb": int(self.dut.average_max_ppb.value),
                "slip": int(self.dut.slip.value)}

    def next_start_phase(self):
        self.seed = (self.seed * 1103515245 + 12345) % (1 << 31)
        self.dut.start_phase_ppm.value = self.seed % 1_000_000

    def setting(self):
        return int(self.dut.dut.integer_part.value), int(self.dut.dut.fraction.value)

    # Check a locked loop: ratio, detector window, no slip
    def check_locked(self, case, figures):
        self.check(case, "frequency within 10 ppm", abs(figures["ratio_ppb"]) < 10_000, f"({figures['ratio_ppb']} ppb)")
        self.check(case, "time error inside the lock window",
                   WINDOW_NS[0] < figures["te_min"] and figures["te_max"] < WINDOW_NS[1],
                   f"({figures['te_min']:.3f} to {figures['te_max']:.3f} ns)")
        self.check(case, "feedback edge paired with its reference edge", figures["slip"] == 1,
                   f"(reference minus feedback edges {figures['slip']})")

    # Check the band against the rule with the count's resolution
    def check_band(self, case, gain=1.0):
        integer, fraction = self.setting()
        goal = plant.target(integer, fraction)
        coarse = int(self.dut.coarse_code.value)
        medium = int(self.dut.medium_code.value)
        expected = plant.band_search(lambda c, m: plant.frequency(c, m, plant.VMID, gain), goal)
        if expected is None:
            return self.check(case, "band", False, "(the rule finds no band)")
        chosen_error = abs(plant.frequency(coarse, medium, plant.VMID, gain) - goal)
        expected_error = abs(plant.frequency(*expected, plant.VMID, gain) - goal)
        margin = 2 * plant.count_resolution(integer, SEARCH_WINDOW)
        return self.check(case, "band by the rule", (coarse, medium) == expected or chosen_error <= expected_error + margin,
                          f"(chose {coarse}, {medium}, rule {expected[0]}, {expected[1]})")

    def check_trim(self, case, gain, direction=None):
        integer, fraction = self.setting()
        goal = plant.target(integer, fraction)
        coarse = int(self.dut.coarse_code.value)
        medium = int(self.dut.medium_code.value)
        trim = int(self.dut.trim.value)
        vlock = plant.lock_voltage(coarse, medium, goal, gain)
        error = plant.product_error(plant.local_gain(coarse, medium, vlock, gain), trim)
        self.check(case, "gain times current within 25% of nominal", abs(error) <= 0.25,
                   f"(trim {trim}, {100 * error:+.1f}% at {vlock:.3f} V)")
        if direction == "up":
            self.check(case, "trim raised for a low gain", trim > plant.NOMINAL_TRIM, f"(trim {trim})")
        if direction == "down":
            self.check(case, "trim lowered for a high gain", trim < plant.NOMINAL_TRIM, f"(trim {trim})")
        return trim, error

    async def run_case(self, name, body):
        self.cases += 1
        before = self.failures
        say(f"case {name}")
        try:
            await body(name)
        except Exception as error:
            self.failures += 1
            say(f"  {name}: raised {type(error).__name__}: {error}")
        passed = self.failures == before
        if not passed:
            self.misses.append(name)
        say(f"case {name}: {'pass' if passed else 'MISS'} at {self.now_us():.1f} us")

    # Start from disabled with a ratio and wait for lock
    async def cold_start(self, integer, fraction, limit_us=LOCK_LIMIT_US):
        await self.write(CTRL, 0)
        await ClockCycles(self.dut.ref_clk, 4)
        await self.write(FRAC, 0)
        await self.write(INT, integer)
        await self.write(FRAC, fraction)
        self.next_start_phase()
        start = self.now_us()
        await self.write(CTRL, ENABLE)
        waited = await self.wait_lock(limit_us)
        return None if waited is None else self.now_us() - start

    async def restart(self, control=ENABLE):
        await self.write(CTRL, control | RESTART)
        seen = await self.wait_for(lambda: self.state() in (SEARCH, GAIN), 20, 0.1)
        return seen is not None and await self.wait_lock() is not None

    # Standby for some reference cycles, wake, and compare the I phase
    async def standby_case(self, case, cycles):
        self.wake_cases += 1
        await Timer(30, "us")
        before = await self.measure()
        self.check_locked(case, before)
        spread = before["average_max_ppb"] - before["average_min_ppb"]
        self.check(case, "plant's averaged frequency steady in lock", 0 <= spread < 10_000,
                   f"({before['average_min_ppb']} to {before['average_max_ppb']} ppb)")
        self.dut.reference_ppb.value = (before["average_min_ppb"] + before["average_max_ppb"]) // 2
        self.next_start_phase()
        powered_down = []

        boost_cycles = []
        wake_cycles = []
        first_moduli = []

        async def watch_power():
            await FallingEdge(self.dut.en)
            powered_down.append((int(self.dut.dut.feedback.gate_active.value), int(self.dut.hold.value),
                                 int(self.dut.rst_pfd.value), int(self.dut.en_bias.value)))
            await RisingEdge(self.dut.en)
            await ReadOnly()
            powered_up = int(self.dut.ref_edges.value)
            await FallingEdge(self.dut.rst_div)
            await ReadOnly()
            released = int(self.dut.ref_edges.value)
            wake_cycles.append(released - powered_up)

            # Read the modulus that the chain loads, and the one that it takes after the first edge
            integer = int(self.dut.dut.integer_part.value)
            held = self.dut.dut.feedback.y.value.to_signed()
            loaded = int(self.dut.modulus.value)
            await FallingEdge(self.dut.fb)
            await ReadOnly()
            first_moduli.append((integer, held, loaded, int(self.dut.modulus.value)))
            if int(self.dut.boost.value) == 1:
                await FallingEdge(self.dut.boost)
                boost_cycles.append(int(self.dut.ref_edges.value) - released)

        watcher = cocotb.start_soon(watch_power())
        self.dut.standby.value = 1
        if cycles > 20:
            await Timer(cycles * 10, "ns")
        else:
            await ClockCycles(self.dut.ref_clk, cycles)
        self.dut.standby.value = 0
        wake = self.now_us()
        dropped = await self.wait_for(lambda: int(self.dut.lock.value) == 0, 1, 0.01)
        self.check(case, "lock dropped for standby", dropped is not None)
        await First(RisingEdge(self.dut.lock), Timer(RELOCK_LIMIT_US, "us"))
        relock = self.now_us() - wake if int(self.dut.lock.value) == 1 else None
        watcher.cancel()
        self.check(case, "modulator gated before power-down, with hold, detector reset and bias on",
                   powered_down == [(1, 1, 1, 1)], f"({powered_down})")
        self.check(case, "divider released 16 cycles after the oscillator", wake_cycles == [WAKE_CYCLES],
                   f"({wake_cycles} cycles)")
        self.check(case, "boost from its own timer after the wake", boost_cycles == [BOOST_CYCLES],
                   f"({boost_cycles} cycles)")
        if self.check(case, "first moduli read after the release", len(first_moduli) == 1, f"({first_moduli})"):
            integer, held, loaded, third = first_moduli[0]
            say(f"  {case}: modulus {loaded} at the release, then {third}, held output {held:+d}")
            self.check(case, "INT + wake offset for the first two periods, then INT + held output",
                       (loaded, third) == (min(integer + WAKE_OFFSET, 31), integer + held),
                       f"(INT {integer}, {loaded} then {third}, held output {held:+d})")
        if not self.check(case, "relock", relock is not None, f"(no lock within {RELOCK_LIMIT_US} us)"):
            return
        say(f"  {case}: lock {relock:.2f} us after the wake request")
        self.wake_lock_us.append(relock)
        self.check(case, "lock held for the relock timer", relock >= RELOCK_TIMER_US, f"({relock:.2f} us)")

        # Print the first paired time error after the release, not judged
        first_ns = int(self.dut.first_te_ps.value) / 1e3
        second_ns = int(self.dut.second_te_ps.value) / 1e3
        say(f"  {case}: first paired time error {first_ns:.3f} ns, second {second_ns:.3f} ns, "
            f"balance {self.balance_ns:.3f} ns, mean in lock {before['te_mean']:.3f} ns (printed, not checked)")
        if self.check(case, "detector paired edges after the release", int(self.dut.pairs.value) >= 2,
                      f"({int(self.dut.pairs.value)} pairs)"):
            self.first_edge_ns.append(first_ns)

        # The plant's own relock, judged once the run has gone on
        await Timer(40, "us")
        settled_us = plant.relock_time(wake * 1000.0, int(self.dut.unsettled_ns.value))
        say(f"  {case}: plant within 10 ppm {settled_us:.2f} us after the wake request")
        self.wake_settled_us.append(settled_us)
        self.check(case, "lock not before the plant has relocked", relock >= settled_us,
                   f"(lock {relock:.2f} us, plant {settled_us:.2f} us)")
        if settled_us <= RELOCK_SPEC_US:
            self.check(case, "lock within the relock limit", relock <= RELOCK_SPEC_US, f"({relock:.2f} us)")
        after = await self.measure()
        self.check_locked(case, after)
        shift = plant.phase_difference(before["psi"], after["psi"])
        say(f"  {case}: I phase {before['psi']:.4f} before, {after['psi']:.4f} after, shift {shift * 640:+.1f} ps")
        self.check(case, "I phase kept through standby", abs(shift) <= PHASE_LIMIT, f"({shift:+.4f} cycles)")


@cocotb.test()
async def logic_cases(dut):
    bench = Bench(dut)
    for name, value in plant.TANK.items():
        getattr(dut, name).value = value
    dut.gain_permille.value = 1000
    dut.offset_khz.value = 0
    dut.droop_uv_per_ms.value = 0
    dut.tail_step_khz.value = TAIL_STEP_KHZ
    dut.measure.value = 0
    dut.rst_n.value = 0
    await Timer(100, "ns")
    dut.rst_n.value = 1
    await ClockCycles(dut.ref_clk, 4)
    bench.balance_ns = int(dut.balance_ps.value) / 1e3

    # Cold starts
    async def cold(case, integer, fraction):
        took = await bench.cold_start(integer, fraction)
        if not bench.check(case, "lock", took is not None, f"(no lock within {LOCK_LIMIT_US} us)"):
            return
        bench.cold_start_us.append(took)
        say(f"  {case}: lock {took:.1f} us after enable, band {int(dut.coarse_code.value)}, "
            f"{int(dut.medium_code.value)}, trim {int(dut.trim.value)}")
        bench.check_band(case)
        bench.check_trim(case, 1.0)
        await Timer(30, "us")
        bench.check_locked(case, await bench.measure(1024))

    await bench.run_case("cold start INT 16 FRAC 0x0000", lambda case: cold(case, 16, 0x0000))
    await bench.run_case("cold start INT 15 FRAC 0x4CCD", lambda case: cold(case, 15, 0x4CCD))

    # Calibration that cannot succeed
    async def above_range(case):
        took = await bench.cold_start(18, 0x0000, 300)
        bench.check(case, "no lock", took is None)
        status = await bench.status()
        bench.check(case, "cal_fail set", status["cal_fail"] == 1 and status["state"] == CAL_FAIL, f"({status})")
        bench.check(case, "codes at the fast extreme", int(dut.coarse_code.value) == 0 and int(dut.medium_code.value) == 0)
        await Timer(400, "us")
        bench.check(case, "stays in CAL_FAIL", bench.state() == CAL_FAIL and int(dut.lock.value) == 0)
        took = await bench.cold_start(15, 0x4CCD)
        bench.check(case, "a new enable leaves CAL_FAIL and locks", took is not None)
        status = await bench.status()
        bench.check(case, "cal_fail cleared", status["cal_fail"] == 0)

    await bench.run_case("target above the range", above_range)

    # Standby and wake at FRAC 0x4CCD
    for cycles in (1, 2, 17):
        await bench.run_case(f"standby {cycles} cycles", lambda case, cycles=cycles: bench.standby_case(case, cycles))

    async def long_standby(case):
        dut.droop_uv_per_ms.value = 3000
        refreshes = []
        gated = []

        async def watch():
            await RisingEdge(dut.standby)
            while int(dut.standby.value) == 1:
                await RisingEdge(dut.en)
                if int(dut.standby.value) == 1:
                    refreshes.append(bench.now_us())
                    gated.append(int(dut.out_en.value) == 0 and int(dut.lock.value) == 0)

        watcher = cocotb.start_soon(watch())
        await bench.standby_case(case, 1_050_000)
        watcher.cancel()
        dut.droop_uv_per_ms.value = 0
        say(f"  {case}: refreshes at {[round(time) for time in refreshes]} us")
        bench.check(case, "refresh relock during standby", len(refreshes) >= 1)
        bench.check(case, "outputs gated and lock low in the refresh", all(gated))

    await bench.run_case("standby past one refresh", long_standby)

    # Tail trim written while locked, taken at the next standby
    async def tail_write(case):
        await Timer(10, "us")
        loss = (await bench.status())["loss"]
        moves = int(dut.tail_moves_running.value)
        applied = int(dut.tail.value)
        written = 6 if applied != 6 else 2
        await bench.write(CTRL, ENABLE | (written << 8))
        control = await bench.read(CTRL)
        bench.check(case, "tail trim reads back", (control >> 8) & 7 == written, f"(CTRL {control:#06x})")
        await Timer(50, "us")
        bench.check(case, "tail code held while en is high", int(dut.tail.value) == applied,
                    f"(tail {int(dut.tail.value)}, written {written})")
        status = await bench.status()
        bench.check(case, "lock held through the write", status["lock"] == 1 and status["loss"] == loss,
                    f"({status})")
        bench.check_locked(case, await bench.measure())

        # The code reaches the core while en is low
        dut.standby.value = 1
        asleep = await bench.wait_for(lambda: int(dut.en.value) == 0, 5, 0.05)
        await ClockCycles(dut.ref_clk, 4)
        bench.check(case, "tail code taken in standby", asleep is not None and int(dut.tail.value) == written,
                    f"(tail {int(dut.tail.value)})")
        dut.standby.value = 0
        took = await bench.wait_lock(RELOCK_LIMIT_US)
        bench.check(case, "relock after the wake", took is not None)
        bench.check(case, "tail code never moved with the core running", int(dut.tail_moves_running.value) == moves,
                    f"({int(dut.tail_moves_running.value) - moves} moves)")
        await Timer(30, "us")
        bench.check_locked(case, await bench.measure())
        say(f"  {case}: tail {applied} held while locked, {int(dut.tail.value)} after the standby")

    await bench.run_case("tail write while locked", tail_write)

    # Writes while locked
    async def write_locked(case, address, value, integer, fraction):
        await bench.write(address, value)
        seen = await bench.wait_for(lambda: bench.state() in (SEARCH, GAIN), 20, 0.1)
        bench.check(case, "search restarted", seen is not None)
        took = await bench.wait_lock()
        if not bench.check(case, "relock", took is not None):
            return
        bench.check(case, "setting taken", bench.setting() == (integer, fraction), f"({bench.setting()})")
        bench.check_band(case)
        await Timer(30, "us")
        bench.check_locked(case, await bench.measure())

    await bench.run_case("FRAC write while locked", lambda case: write_locked(case, FRAC, 0x8000, 15, 0x8000))
    await bench.run_case("INT write while locked", lambda case: write_locked(case, INT, 16, 16, 0x8000))
    await bench.run_case("BAND write while locked", lambda case: write_locked(case, BAND, 0x00F3, 16, 0x8000))

    # Writes during standby
    async def write_standby(case, address, value, integer, fraction):
        dut.standby.value = 1
        entered = await bench.wait_for(lambda: bench.state() == STANDBY and int(dut.en.value) == 0, 5, 0.05)
        bench.check(case, "standby entered", entered is not None)
        await bench.write(address, value)
        await Timer(2, "us")
        bench.check(case, "still in standby", bench.state() == STANDBY)
        dut.standby.value = 0
        seen = await bench.wait_for(lambda: bench.state() in (SEARCH, GAIN), 5, 0.05)
        bench.check(case, "wake goes to SEARCH", seen is not None)
        took = await bench.wait_lock()
        if not bench.check(case, "relock", took is not None):
            return
        bench.check(case, "setting taken", bench.setting() == (integer, fraction), f"({bench.setting()})")
        await Timer(30, "us")
        bench.check_locked(case, await bench.measure())

    await bench.run_case("INT write in standby", lambda case: write_standby(case, INT, 15, 15, 0x8000))
    await bench.run_case("FRAC write in standby", lambda case: write_standby(case, FRAC, 0x4CCD, 15, 0x4CCD))
    await bench.run_case("BAND write in standby", lambda case: write_standby(case, BAND, 0x0000, 15, 0x4CCD))

    # Gain trim at a low and a high oscillator gain
    async def gain_case(case, permille, direction):
        dut.gain_permille.value = permille
        locked = await bench.restart()
        if not bench.check(case, "relock", locked):
            return
        trim, error = bench.check_trim(case, permille / 1000, direction)
        say(f"  {case}: trim {trim}, product {100 * error:+.1f}% from nominal")
        bench.check_band(case, permille / 1000)
        await Timer(30, "us")
        bench.check_locked(case, await bench.measure())

    await bench.run_case("gain 0.75 of nominal", lambda case: gain_case(case, 750, "up"))
    await bench.run_case("gain 1.25 of nominal", lambda case: gain_case(case, 1250, "down"))
    dut.gain_permille.value = 1000

    # Lock test at both ends of the pump trim
    async def trim_case(case, trim):
        control = ENABLE | TRIM_OVERRIDE | (trim << 5)
        locked = await bench.restart(control)
        if not bench.check(case, "lock", locked):
            return
        bench.check(case, "trim applied", int(dut.trim.value) == trim)
        loss = (await bench.status())["loss"]
        await Timer(30, "us")
        figures = await bench.measure(4096)
        say(f"  {case}: time error {figures['te_min']:.3f} to {figures['te_max']:.3f} ns")
        bench.check_locked(case, figures)
        await Timer(100, "us")
        status = await bench.status()
        bench.check(case, "lock held", status["lock"] == 1 and status["loss"] == loss, f"({status})")

    await bench.run_case("lock test at pump trim 0", lambda case: trim_case(case, 0))
    await bench.run_case("lock test at pump trim 7", lambda case: trim_case(case, 7))
    await bench.write(CTRL, ENABLE)

    # Lock test at fractions that swing the feedback edge furthest
    async def fraction_case(case, fraction):
        await bench.write(FRAC, fraction)
        seen = await bench.wait_for(lambda: bench.state() in (SEARCH, GAIN), 20, 0.1)
        bench.check(case, "search restarted", seen is not None)
        took = await bench.wait_lock()
        if not bench.check(case, "lock", took is not None and bench.setting() == (15, fraction)):
            return
        loss = (await bench.status())["loss"]
        await Timer(30, "us")
        figures = await bench.measure(4096)
        say(f"  {case}: time error {figures['te_min']:.3f} to {figures['te_max']:.3f} ns")
        bench.check_locked(case, figures)
        await Timer(100, "us")
        status = await bench.status()
        bench.check(case, "lock held", status["lock"] == 1 and status["loss"] == loss, f"({status})")

    await bench.run_case("lock test at FRAC 0xF830", lambda case: fraction_case(case, 0xF830))
    await bench.run_case("lock test at FRAC 0xA000", lambda case: fraction_case(case, 0xA000))
    await bench.write(FRAC, 0x4CCD)

    # CLOSE must time out when the forced band cannot reach the target
    async def close_timeout(case):
        await bench.write(CTRL, ENABLE | BAND_OVERRIDE)
        await bench.write(BAND, 0x00EF)
        closing = await bench.wait_for(lambda: bench.state() == CLOSE, 400, 0.5)
        if not bench.check(case, "CLOSE reached with the forced band", closing is not None):
            return
        entered = bench.now_us()
        again = await bench.wait_for(lambda: bench.state() in (SEARCH, GAIN) or int(dut.lock.value) == 1, 400, 0.5)
        waited = bench.now_us() - entered
        say(f"  {case}: left CLOSE {waited:.1f} us after entering it")
        bench.check(case, "back to SEARCH without lock", again is not None and int(dut.lock.value) == 0)
        bench.check(case, "after 32 windows", 0.95 * 32 * SEARCH_WINDOW * 0.01 <= waited <= 1.05 * 32 * SEARCH_WINDOW * 0.01,
                    f"({waited:.1f} us)")
        await bench.write(CTRL, ENABLE)
        bench.check(case, "relock once the override is cleared", await bench.restart())

    await bench.run_case("CLOSE timeout with a forced band", close_timeout)

    # Refused ratios
    async def refused(case):
        locked = await bench.restart()
        if not bench.check(case, "lock", locked):
            return
        loss = (await bench.status())["loss"]
        for value in (28, 14, 10):
            await bench.write(INT, value)
            status = await bench.status()
            bench.check(case, f"INT {value} flagged", status["refused"] == 1, f"({status})")
            bench.check(case, f"INT {value} not taken", await bench.read(INT) == 15)
        await Timer(50, "us")
        status = await bench.status()
        bench.check(case, "loop runs on", status["lock"] == 1 and status["state"] == LOCKED and status["loss"] == loss,
                    f"({status})")
        await bench.write(INT, 15)
        status = await bench.status()
        bench.check(case, "flag cleared by an accepted write", status["refused"] == 0)
        bench.check(case, "relock after the accepted write", await bench.wait_lock() is not None)

    await bench.run_case("INT write outside the supported ratio", refused)

    # Loss of lock
    async def loss(case):
        before = (await bench.status())["loss"]
        dut.offset_khz.value = 40_000
        lost = await bench.wait_for(lambda: int(dut.lock.value) == 0, 20, 0.1)
        bench.check(case, "lock lost", lost is not None)
        seen = await bench.wait_for(lambda: bench.state() in (SEARCH, GAIN), 5, 0.1)
        bench.check(case, "search rerun", seen is not None)
        took = await bench.wait_lock()
        if bench.check(case, "relock after the search", took is not None):
            status = await bench.status()
            bench.check(case, "loss counted", status["loss"] == before + 1, f"({before} to {status['loss']})")
            await Timer(30, "us")
            bench.check_locked(case, await bench.measure())
        dut.offset_khz.value = 0

    await bench.run_case("loss of lock", loss)

    say(f"misses: {', '.join(bench.misses) if bench.misses else 'none'}")
    # Give the wake figures only when every wake case made them
    complete = bench.wake_cases > 0
    first_edge = None
    if complete and len(bench.first_edge_ns) == bench.wake_cases:
        first_edge = abs(plant.worst_offset(bench.first_edge_ns, bench.balance_ns))
    wake_lock = max(bench.wake_lock_us) if complete and len(bench.wake_lock_us) == bench.wake_cases else None
    results = {"failures": bench.failures, "cases": bench.cases,
               "cold_start_us": max(bench.cold_start_us) if bench.cold_start_us else None,
               "wake_lock_us": wake_lock,
               "first_edge_ns": first_edge,
               "misses": bench.misses}
    say(f"wake to lock {', '.join(f'{value:.2f}' for value in bench.wake_lock_us)} us, "
        f"plant relocked {', '.join(f'{value:.2f}' for value in bench.wake_settled_us)} us")
    say(f"first paired errors {', '.join(f'{value:.3f}' for value in bench.first_edge_ns)} ns "
        f"against a balance of {bench.balance_ns:.3f} ns, printed only and not counted in the failures")
    path = os.environ.get("LOGIC_RESULTS")
    if path:
        with open(path, "w") as handle:
            json.dump(results, handle)
    say(f"failures = {bench.failures}")
