import json
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge

from harness import (LOCK_LIMIT_US, BAND, CAUSES, COUNT, CTRL, ICP0, LOCK_CFG, LOCKED, PWIN, SEARCH_CFG, STATE_NAMES, STATUS,
                     TARGET, ApbError, Bench, now_us, status_fields)

ROOT = Path(__file__).resolve().parent.parent
PLANT = ROOT / "tests" / "cases" / "logic_plant.json"
STEP_FRACTIONS = (0.1, 0.5, 0.9)
# simulated time, so that a case that hangs fails instead of running on
CASE_LIMIT_US = 200
LOCK_TIME_US = 16.0
LONG_HOLD_US = 30.0
WATCHDOG_US = 0.5
WINDOW_US = 0.256
LOGIC_CYCLE_US = 0.016
SLOW_LOCK_WINDOWS = 255
SLOW_SETTLE = 255
WINDOW_CYCLES = 32
ACQUIRE_SPARE_WINDOWS = 8
ORDER_LOW_READS = 4
# a burst of flagged cycles that fails at least one window at the largest fail limit of 15
LARGE_BURST = 40
BURST_WINDOWS = 128
# a trial settles for 17 logic cycles and counts for 128, 290 reference cycles in all
SHORTEST_TRIAL = 250
BURST = 11
# the pump code that brings the loop gain back with the narrow bands
NARROW_GAIN = 0.3
NARROW_ICP_CODE = 13
BURST_CYCLE = 2200

NO_BAND_FAST = 1
NO_BAND_SLOW = 2
ORDER_REVERSED = 3
BAD_SETTINGS = 5
NO_LOCK = 8

CTRL_START = 0x1
CTRL_RELOCK = 0x2
CTRL_MANUAL = 0x4
LOST = 0x20


def base_params():
    return json.loads(PLANT.read_text())


def vmid_frequency(params, band):
    return float(np.interp(params["vmid"], params["controls"], params["bands"][band]))


def band_step(params, band):
    return vmid_frequency(params, band + 1) - vmid_frequency(params, band)


async def lock_case(dut, offset, band=None, bands=None, **settings):
    bench = Bench(dut, base_params(), offset)
    await bench.start()
    code, result = await bench.bring_up(**settings)
    bench.check_locked(code, result, band=band, bands=bands)
    await bench.check_held()
    bench.checks.finish()
    return bench


async def fault_case(dut, offset, expected_code, cause):
    bench = Bench(dut, base_params(), offset)
    await bench.start()
    code, result = await bench.bring_up()
    checks = bench.checks
    fields = status_fields(result.status)
    checks.check("fault code", code == expected_code, f"code {code} ({bench.bringup.code_name(code)})")
    checks.check("fault cause", CAUSES[fields["cause"]] == cause, f"cause {CAUSES[fields['cause']]}")
    checks.check("fault pin", int(dut.fault.value) == 1)
    checks.check("lock pin low", int(dut.lock.value) == 0)
    await bench.wait_us(1.0)
    checks.check("oscillator stopped", int(dut.en_vco.value) == 0 and int(dut.en_bias.value) == 0)
    checks.check("sequence stopped", STATE_NAMES[(await bench.status())["state"]] == "FAULT")
    checks.finish()


# lock at the ends and in the middle

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def lock_band0(dut):
    params = base_params()
    await lock_case(dut, TARGET - (vmid_frequency(params, 0) - 30e6), band=0)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def lock_band7(dut):
    params = base_params()
    await lock_case(dut, TARGET - (vmid_frequency(params, 7) + 30e6), band=7)


# 120 MHz is 7.7 counts, inside the default reach of 9 counts
@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def lock_band0_near_reach(dut):
    params = base_params()
    await lock_case(dut, TARGET - (vmid_frequency(params, 0) - 120e6), band=0)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def lock_band7_near_reach(dut):
    params = base_params()
    await lock_case(dut, TARGET - (vmid_frequency(params, 7) + 120e6), band=7)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def lock_middle_band(dut):
    params = base_params()
    await lock_case(dut, TARGET - vmid_frequency(params, 3), band=3)


# the target a fraction of a band step either side of band 4

def side_case(fraction, side):
    async def case(dut):
        params = base_params()
        step = band_step(params, 4) if side > 0 else band_step(params, 3)
        target = vmid_frequency(params, 4) + side * fraction * step
        if fraction < 0.5:
            expected = [4]
        elif fraction > 0.5:
            expected = [4 + side]
        else:
            expected = [4, 4 + side]
        await lock_case(dut, TARGET - target, bands=expected)

    case.__name__ = f"target_{'above' if side > 0 else 'below'}_{round(fraction * 100)}_percent"
    case.__qualname__ = case.__name__
    return case


for _fraction in STEP_FRACTIONS:
    for _side in (1, -1):
        _case = side_case(_fraction, _side)
        globals()[_case.__name__] = cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")(_case)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def long_final_counts(dut):
    params = base_params()
    step = band_step(params, 4)
    offset = TARGET - (vmid_frequency(params, 4) + 0.9 * step)
    bench = await lock_case(dut, offset, band=5, long_final=1)

    # the last count is of band 4 or band 5, whichever the search counted last
    count = await bench.apb.read(COUNT)
    expected = [(vmid_frequency(params, band) + offset) / TARGET * 512 for band in (4, 5)]
    bench.checks.check("512-cycle count", any(abs(count - value) <= 1 for value in expected), f"COUNT {count}, expected one of {expected}")
    bench.checks.finish()


# calibration that cannot succeed

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def no_band_reaches_down(dut):
    params = base_params()
    await fault_case(dut, TARGET + 250e6 - vmid_frequency(params, 0), NO_BAND_FAST, "FAST")


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def no_band_reaches_up(dut):
    params = base_params()
    await fault_case(dut, TARGET - 250e6 - vmid_frequency(params, 7), NO_BAND_SLOW, "SLOW")


# phase window flags counted exactly

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def pwin_single_cycles(dut):
    params = base_params()
    bench = Bench(dut, params, TARGET - vmid_frequency(params, 3))
    await bench.start()
    code, result = await bench.bring_up(relock=0)
    bench.check_locked(code, result, band=3)
    checks = bench.checks
    harness = bench.harness

    await bench.check_held(1.0)
    total = await bench.apb.read(PWIN)
    checks.check("every flagged cycle counted", total == harness.pwin_driven % 4096, f"PWIN {total}, driven {harness.pwin_driven}")
    for parity in ("odd", "even", "odd", "even"):
        before = await bench.apb.read(PWIN)
        driven = harness.pwin_driven
        index = harness.cycle_index + 20
        if (index % 2 == 1) != (parity == "odd"):
            index += 1
        harness.forced_pwin.add(index)
        await bench.wait_us(1.0)
        after = await bench.apb.read(PWIN)
        checks.check(f"one {parity} pwin cycle driven", harness.pwin_driven - driven == 1, f"{harness.pwin_driven - driven} driven")
        checks.check(f"one {parity} pwin cycle counted once", (after - before) % 4096 == 1, f"PWIN {before} -> {after}")
        fields = await bench.status()
        checks.check(f"one {parity} cycle within the limit keeps lock", fields["lock"] == 1 and fields["lost"] == 0, str(fields))

    # with no cycle allowed, one flagged cycle of either parity must drop lock
    await bench.apb.write(LOCK_CFG, (await bench.apb.read(LOCK_CFG)) & ~0xF0)
    for parity in ("odd", "even"):
        await bench.apb.write(STATUS, LOST)
        index = harness.cycle_index + 20
        if (index % 2 == 1) != (parity == "odd"):
            index += 1
        harness.forced_pwin.add(index)
        await bench.wait_us(1.0)
        fields = await bench.status()
        checks.check(f"one {parity} cycle over the limit is a loss of lock", fields["lost"] == 1, str(fields))
        code, result = await bench.bringup.wait_lock()
        checks.check(f"relock after the {parity} cycle", code == LOCKED and result.band == 3, f"code {code} band {result.band}")
    await bench.wait_us(1.0)
    total = await bench.apb.read(PWIN)
    checks.check("no flag missed", total == harness.pwin_driven % 4096, f"PWIN {total}, driven {harness.pwin_driven}")
    checks.finish()


# quadrature order

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def reversed_start(dut):
    params = base_params()
    params["reverse_starts"] = 1
    bench = Bench(dut, params, TARGET - vmid_frequency(params, 3))
    await bench.start()
    code, result = await bench.bring_up()
    bench.check_locked(code, result, band=3)
    bench.checks.check("oscillator restarted once", bench.plant.starts == 2, f"{bench.plant.starts} starts")
    bench.checks.finish()


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def two_reversed_starts(dut):
    params = base_params()
    params["reverse_starts"] = 2
    bench = Bench(dut, params, TARGET - vmid_frequency(params, 3))
    await bench.start()
    code, result = await bench.bring_up()
    bench.check_locked(code, result, band=3)
    bench.checks.check("third start kept", bench.plant.starts == 3, f"{bench.plant.starts} starts")
    bench.checks.finish()


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def three_reversed_starts(dut):
    params = base_params()
    params["reverse_starts"] = 3
    bench = Bench(dut, params, TARGET - vmid_frequency(params, 3))
    await bench.start()
    code, result = await bench.bring_up()
    checks = bench.checks
    fields = status_fields(result.status)
    checks.check("order fault code", code == ORDER_REVERSED, f"code {code} ({bench.bringup.code_name(code)})")
    checks.check("order cause", CAUSES[fields["cause"]] == "ORDER", CAUSES[fields["cause"]])
    checks.check("three starts", bench.plant.starts == 3, f"{bench.plant.starts} starts")
    checks.check("fault pin", int(dut.fault.value) == 1 and int(dut.lock.value) == 0)
    checks.finish()


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def reversal_while_locked(dut):
    params = base_params()
    bench = Bench(dut, params, TARGET - vmid_frequency(params, 3))
    await bench.start()
    code, result = await bench.bring_up()
    bench.check_locked(code, result, band=3)
    checks = bench.checks
    await bench.apb.write(STATUS, LOST)
    bench.plant.reverse()
    await bench.wait_us(0.4)
    fields = await bench.status()
    checks.check("reversal is a loss of lock", fields["lost"] == 1 and fields["lock"] == 0, str(fields))
    code, result = await bench.bringup.wait_lock()
    checks.check("relock after the restart", code == LOCKED and result.band == 3, f"code {code} band {result.band}")
    checks.check("order restored", bench.plant.starts == 2 and not bench.plant.reversed, f"{bench.plant.starts} starts")
    levels = [level for _, level in bench.harness.clk_en_times]
    checks.check("clk_en falls with the restart and returns with lock", levels == [1, 0, 1], str(bench.harness.clk_en_times))
    checks.finish()


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def reversal_during_search(dut):
    params = base_params()
    bench = Bench(dut, params, TARGET - vmid_frequency(params, 3))
    await bench.start()
    await bench.apb.write(CTRL, CTRL_RELOCK | CTRL_START)
    checks = bench.checks
    for _ in range(200):
        if STATE_NAMES[(await bench.status())["state"]] == "SEARCH":
            break
    await bench.wait_us(3.0)
    bench.plant.reverse()
    await bench.wait_us(0.4)
    checks.check("search abandoned for a restart", bench.plant.starts == 2, f"{bench.plant.starts} starts")
    code, result = await bench.bringup.wait_lock()
    checks.check("lock after the restart", code == LOCKED and result.band == 3, f"code {code} band {result.band}")
    checks.finish()


# order low for fewer logic cycles than the sequencer waits for is ignored

async def order_low_for(bench, logic_cycles):
    first = bench.harness.cycle_index + 20
    bench.harness.order_low.update(range(first, first + 2 * logic_cycles))
    await bench.wait_us(2.0)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def order_glitch_while_locked(dut):
    params = base_params()
    bench = Bench(dut, params, TARGET - vmid_frequency(params, 3))
    await bench.start()
    code, result = await bench.bring_up()
    bench.check_locked(code, result, band=3)
    checks = bench.checks
    harness = bench.harness
    await bench.apb.write(STATUS, LOST)

    for cycles in (1, ORDER_LOW_READS - 1):
        since = now_us()
        await order_low_for(bench, cycles)
        fields = await bench.status()
        falls = [time for time, level in harness.lock_times if not level and time > since]
        checks.check(f"order low for {cycles} logic cycles ignored",
                     bench.plant.starts == 1 and not falls and fields["lock"] == 1 and fields["lost"] == 0,
                     f"{bench.plant.starts} starts, lock fell at {falls} us, {fields}")
    checks.check("clk_en held through the glitches", [level for _, level in harness.clk_en_times] == [1], str(harness.clk_en_times))

    await order_low_for(bench, ORDER_LOW_READS)
    fields = await bench.status()
    checks.check(f"order low for {ORDER_LOW_READS} logic cycles restarts", bench.plant.starts == 2 and fields["lost"] == 1,
                 f"{bench.plant.starts} starts, {fields}")
    code, result = await bench.bringup.wait_lock()
    checks.check("relock after the restart", code == LOCKED and result.band == 3, f"code {code} band {result.band}")
    checks.finish()


# loss of lock and relock

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def loss_and_relock(dut):
    params = base_params()
    offset = TARGET - vmid_frequency(params, 3)
    bench = Bench(dut, params, offset)
    await bench.start()
    code, result = await bench.bring_up()
    bench.check_locked(code, result, band=3)
    checks = bench.checks
    await bench.apb.write(STATUS, LOST)

    # the bands move three steps down, past the reach of band 3
    bench.plant.offset = offset - 3 * band_step(params, 3)
    await bench.wait_us(1.5)
    fields = await bench.status()
    checks.check("loss of lock flagged", fields["lost"] == 1, str(fields))
    code, result = await bench.bringup.wait_lock()
    checks.check("relocked in a new band", code == LOCKED and result.band == 6, f"code {code} band {result.band}")
    frequency = bench.plant.frequency(result.band, bench.plant.vctrl)
    checks.check("relocked frequency", abs(frequency / TARGET - 1) < 1e-3, f"{frequency / 1e9:.5f} GHz")
    await bench.apb.write(STATUS, LOST)
    await bench.check_held()
    checks.finish()


# registers

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def registers(dut):
    bench = Bench(dut, base_params())
    await bench.start()
    apb = bench.apb
    checks = bench.checks
    resets = {CTRL: 0x0002, BAND: 0, LOCK_CFG: 0x0411, SEARCH_CFG: 0x1090, COUNT: 0, PWIN: 0}
    resets.update({ICP0 + 2 * band: 4 for band in range(8)})
    for address, expected in resets.items():
        value = await apb.read(address)
        checks.check(f"reset value at {address:#04x}", value == expected, f"{value:#06x}")
    fields = await bench.status()
    checks.check("reset state", STATE_NAMES[fields["state"]] == "IDLE" and fields["lock"] == 0 and fields["fault"] == 0
                 and fields["timed_out"] == 0, str(fields))
    checks.check("clk_en low", int(dut.clk_en.value) == 0)

    await apb.write(CTRL, CTRL_RELOCK | CTRL_MANUAL)
    for address, value in ((LOCK_CFG, 0x0823), (SEARCH_CFG, 0x2071), (ICP0 + 10, 0x9), (BAND, 0x5)):
        await apb.write(address, value)
        readback = await apb.read(address)
        checks.check(f"write and read {address:#04x}", readback == value, f"{readback:#06x}")
    checks.check("icp follows the band", int(dut.band.value) == 5 and int(dut.icp.value) == 0x9, f"band {dut.band.value} icp {dut.icp.value}")

    for address, write in ((0x3E, False), (0x01, False), (COUNT, True), (PWIN, True)):
        _, error = await apb.transfer(address, write, 0x1234)
        checks.check(f"pslverr at {address:#04x}", error == 1)
    checks.check("outputs idle", int(dut.en_bias.value) == 0 and int(dut.en_vco.value) == 0 and int(dut.rst_div.value) == 1 and int(dut.preset.value) == 1)
    checks.finish()


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def manual_band(dut):
    params = base_params()
    bench = Bench(dut, params, TARGET - vmid_frequency(params, 2) + 40e6)
    await bench.start()
    await bench.apb.write(CTRL, CTRL_RELOCK | CTRL_MANUAL)
    await bench.apb.write(BAND, 2)
    await bench.apb.write(CTRL, CTRL_RELOCK | CTRL_MANUAL | CTRL_START)
    code, result = await bench.bringup.wait_lock()
    checks = bench.checks
    checks.check("manual band locks", code == LOCKED and result.band == 2, f"code {code} band {result.band}")
    checks.check("no search", (await bench.status())["searched"] == 0)
    checks.finish()


# a second bring-up with APB transfers back to back

async def first_status_after_start(bench, before):
    # the STATUS read in the cycle after the start write must already see the new sequence
    await bench.apb.write(CTRL, CTRL_RELOCK | CTRL_START)
    chained = bench.apb.chained
    fields = await bench.status()
    bench.checks.check(f"first STATUS after a start from {before}",
                       bench.apb.chained == chained + 1 and STATE_NAMES[fields["state"]] == "BIAS" and not fields["lock"]
                       and not fields["fault"], str(fields))

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def second_bring_up_after_lock(dut):
    params = base_params()
    bench = Bench(dut, params, TARGET - vmid_frequency(params, 3), back_to_back=True)
    await bench.start()
    code, result = await bench.bring_up()
    bench.check_locked(code, result, band=3)
    checks = bench.checks

    await first_status_after_start(bench, "LOCKED")
    started = now_us()
    code, result = await bench.bring_up()
    rises = [time for time, level in bench.harness.lock_times if level and time > started]
    checks.check("transfers back to back", bench.apb.chained > 0, f"{bench.apb.chained} chained")
    checks.check("second bring-up locked", code == LOCKED and result.band == 3, f"code {code} band {result.band}")
    checks.check("second bring-up waited for a new lock", len(rises) == 1 and int(dut.lock.value) == 1,
                 f"lock rises {rises}, {result.polls} polls")
    checks.finish()


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def second_bring_up_after_fault(dut):
    params = base_params()
    bench = Bench(dut, params, TARGET + 250e6 - vmid_frequency(params, 0), back_to_back=True)
    await bench.start()
    code, _ = await bench.bring_up()
    checks = bench.checks
    checks.check("first bring-up fault", code == NO_BAND_FAST, f"code {code} ({bench.bringup.code_name(code)})")

    bench.plant.offset = TARGET - vmid_frequency(params, 3)
    await first_status_after_start(bench, "FAULT")
    code, result = await bench.bring_up()
    checks.check("transfers back to back", bench.apb.chained > 0, f"{bench.apb.chained} chained")
    checks.check("second bring-up locked", code == LOCKED and result.band == 3,
                 f"code {code} ({bench.bringup.code_name(code)}) band {result.band}")
    checks.check("lock pin", int(dut.lock.value) == 1 and int(dut.fault.value) == 0)
    checks.finish()


# lock held for long

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def long_hold(dut):
    params = base_params()
    bench = Bench(dut, params, TARGET - vmid_frequency(params, 3))
    await bench.start()
    code, result = await bench.bring_up()
    bench.check_locked(code, result, band=3)
    await bench.apb.write(STATUS, LOST)
    held_from = now_us()
    await bench.check_held(LONG_HOLD_US)
    falls = [time for time, level in bench.harness.lock_times if not level and time > held_from]
    bench.checks.check(f"no loss in {LONG_HOLD_US} us", not falls, f"lock fell at {falls} us")
    bench.checks.finish()


# writes as band search ends

async def search_end(dut, params, offset):
    # the clk_logic edge on which busy falls, with no APB traffic after the start
    bench = Bench(dut, params, offset)
    await bench.start()
    busy = []
    bench.tasks.append(cocotb.start_soon(bench.watch(dut.search.busy, busy)))
    await bench.apb.write(CTRL, CTRL_RELOCK | CTRL_START)
    await bench.wait_us(LOCK_TIME_US)
    band = int(dut.band.value)
    bench.stop()
    return max(busy) + 1, band


def band_write_case(delay):
    async def case(dut):
        params = base_params()
        offset = TARGET - vmid_frequency(params, 3)
        falls, kept = await search_end(dut, params, offset)

        bench = Bench(dut, params, offset)
        await bench.start()
        checks = bench.checks
        await bench.apb.write(CTRL, CTRL_RELOCK | CTRL_START)
        await bench.until_edge(falls + delay - 3)
        checks.check("write placed", bench.edges == falls + delay - 3, f"edge {bench.edges}")
        _, error = await bench.apb.transfer(BAND, True, (kept + 4) % 8)
        checks.check("BAND write outside manual mode refused", error == 1)
        await bench.wait_us(LOCK_TIME_US)
        checks.check("search result kept", int(dut.band.value) == kept == 3, f"band {int(dut.band.value)}, searched {kept}")
        checks.check("lock in the searched band", int(dut.lock.value) == 1)
        checks.finish()

    case.__name__ = f"band_write_{delay}_cycles_after_search"
    case.__qualname__ = case.__name__
    return case


for _delay in (0, 1, 2):
    _case = band_write_case(_delay)
    globals()[_case.__name__] = cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")(_case)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def sticky_set_beats_clear(dut):
    params = base_params()
    offset = TARGET - vmid_frequency(params, 3)

    async def lose_lock(bench):
        await bench.start()
        await bench.apb.write(CTRL, CTRL_RELOCK | CTRL_START)
        await bench.wait_us(LOCK_TIME_US)
        bench.harness.forced_pwin.update(range(BURST_CYCLE, BURST_CYCLE + BURST))

    bench = Bench(dut, params, offset)
    lost = []
    bench.tasks.append(cocotb.start_soon(bench.watch(dut.registers.lost, lost)))
    await lose_lock(bench)
    await bench.wait_us(2.0)
    bench.stop()
    checks = bench.checks
    checks.check("loss found", len(lost) == 1, f"lost after edges {lost}")

    bench = Bench(dut, params, offset, checks=checks)
    await lose_lock(bench)
    sets = lost[0] + 1
    await bench.until_edge(sets - 3)
    checks.check("write placed", bench.edges == sets - 3, f"edge {bench.edges}")
    await bench.apb.write(STATUS, LOST)
    fields = await bench.status()
    checks.check("set wins over a clear on the same edge", fields["lost"] == 1, str(fields))
    checks.finish()


# acquisition that cannot lock

def acquire_time_us(lock_windows):
    return (2 * lock_windows + ACQUIRE_SPARE_WINDOWS) * WINDOW_US


async def record_falls(signal, times):
    while True:
        await FallingEdge(signal)
        times.append(now_us())


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def acquire_times_out_to_fault(dut):
    params = base_params()
    bench = Bench(dut, params, TARGET - vmid_frequency(params, 3))
    await bench.start()
    checks = bench.checks
    acquire_entries = []
    oscillator_stops = []
    bench.tasks.append(cocotb.start_soon(record_falls(dut.preset, acquire_entries)))
    bench.tasks.append(cocotb.start_soon(record_falls(dut.en_vco, oscillator_stops)))
    await bench.apb.write(CTRL, CTRL_RELOCK | CTRL_MANUAL)
    await bench.apb.write(BAND, 0)

    # the default lock windows and the largest LOCK_CFG
    for lock_cfg in (0x0411, 0xFFFF):
        await bench.apb.write(LOCK_CFG, lock_cfg)
        await bench.apb.write(CTRL, CTRL_RELOCK | CTRL_MANUAL | CTRL_START)
        code, result = await bench.bringup.wait_lock()
        fields = status_fields(result.status)
        checks.check(f"no lock code at {lock_cfg:#06x}", code == NO_LOCK, f"code {code} ({bench.bringup.code_name(code)})")
        checks.check(f"fault with timeout at {lock_cfg:#06x}", fields["fault"] == 1 and fields["timed_out"] == 1, str(fields))
        checks.check(f"oscillator stopped at {lock_cfg:#06x}",
                     int(dut.en_vco.value) == 0 and int(dut.fault.value) == 1 and int(dut.clk_en.value) == 0)
        expected = acquire_time_us(lock_cfg >> 8)
        spent = oscillator_stops[-1] - acquire_entries[-1] if acquire_entries and oscillator_stops else None
        checks.check(f"acquisition time at {lock_cfg:#06x}", spent is not None and abs(spent - expected) < 1e-3,
                     f"{spent} us, expected {expected:.3f} us")
    checks.finish()


# lock at the largest LOCK_CFG after a bad window in the middle of the count

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def largest_lock_cfg(dut):
    params = base_params()
    bench = Bench(dut, params, TARGET - vmid_frequency(params, 3))
    await bench.start()
    checks = bench.checks
    harness = bench.harness
    period_us = bench.plant.period * 1e6
    acquire = []

    async def burst_in_acquire():
        await FallingEdge(dut.preset)
        delay = BURST_WINDOWS * WINDOW_CYCLES
        acquire.append((now_us(), now_us() + delay * period_us, harness.cycle_index))
        first = harness.cycle_index + delay
        harness.forced_pwin.update(range(first, first + LARGE_BURST))

    bench.tasks.append(cocotb.start_soon(burst_in_acquire()))
    code, result = await bench.bring_up(count_tolerance=15, pwin_limit=15, lock_windows=SLOW_LOCK_WINDOWS)
    limit_us = LOCK_LIMIT_US + (BURST_WINDOWS + SLOW_LOCK_WINDOWS) * WINDOW_US
    bench.check_locked(code, result, band=3, limit_us=limit_us)
    lock_cfg = await bench.apb.read(LOCK_CFG)
    checks.check("largest LOCK_CFG", lock_cfg == 0xFFFF, f"{lock_cfg:#06x}")

    locked = [time for time, level in harness.lock_times if level]
    if acquire and locked:
        entered, burst, entry_index = acquire[0]
        restarted = locked[0] - burst
        margin = entered + acquire_time_us(SLOW_LOCK_WINDOWS) - locked[0]
        searched = [index for index, _, preset, _ in harness.band_trace if index > entry_index and preset]
        checks.check("count restarted by the burst", restarted >= SLOW_LOCK_WINDOWS * WINDOW_US,
                     f"lock {restarted:.2f} us after the burst")
        checks.check("lock in the first acquisition", not searched, f"preset high in {len(searched)} cycles")
        checks.check("lock before acquisition gives up", margin >= ACQUIRE_SPARE_WINDOWS * WINDOW_US,
                     f"{locked[0] - entered:.2f} us after entry, {margin:.2f} us to spare")
    else:
        checks.check("acquisition and lock seen", False, f"acquire {acquire}, lock {locked}")
    await bench.check_held()
    checks.finish()


# the bank's band each reference cycle

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def band_each_cycle(dut):
    params = base_params()
    bench = Bench(dut, params, TARGET - vmid_frequency(params, 3))
    await bench.start()
    code, result = await bench.bring_up()
    bench.check_locked(code, result, band=3)

    trace = bench.harness.band_trace
    first = next(index for index, (_, _, _, rst_div) in enumerate(trace) if not rst_div)
    runs = []
    for _, band, preset, _ in trace[first:]:
        if runs and runs[-1][0] == band:
            runs[-1][1] += 1
        else:
            runs.append([band, 1])
    short = [run for run in runs[:-1] if run[1] < SHORTEST_TRIAL]
    bench.checks.check("every band held for a whole trial", not short, f"runs {runs}")
    bench.checks.check("kept band last", runs[-1][0] == 3, f"runs {runs}")
    bench.checks.finish()


# unknown phase window flag

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def unknown_pwin_cycle(dut):
    params = base_params()
    bench = Bench(dut, params, TARGET - vmid_frequency(params, 3))
    await bench.start()
    code, result = await bench.bring_up()
    bench.check_locked(code, result, band=3)
    checks = bench.checks
    harness = bench.harness

    harness.unknown_pwin.add(harness.cycle_index + 20)
    await bench.wait_us(1.0)
    try:
        total = await bench.apb.read(PWIN)
    except ApbError as error:
        total = None
        checks.check("PWIN known", False, str(error))
    checks.check("unknown cycle not counted", total == harness.pwin_driven % 4096, f"PWIN {total}, driven {harness.pwin_driven}")
    await bench.wait_us(2.0)
    fields = await bench.status()
    checks.check("lock kept", fields["lock"] == 1, str(fields))
    checks.finish()


# lock thresholds

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def zero_thresholds(dut):
    bench = Bench(dut, base_params())
    await bench.start()
    checks = bench.checks
    for setting in ("count_tolerance", "lock_windows"):
        code, _ = await bench.bring_up(**{setting: 0})
        checks.check(f"library refuses {setting} 0", code == BAD_SETTINGS and not bench.apb.trace,
                     f"code {code}, {len(bench.apb.trace)} transfers")
    for value in (0x0410, 0x0011):
        _, error = await bench.apb.transfer(LOCK_CFG, True, value)
        readback = await bench.apb.read(LOCK_CFG)
        checks.check(f"LOCK_CFG {value:#06x} refused", error == 1 and readback == 0x0411, f"pslverr {error}, {readback:#06x}")
    checks.finish()


# reference stopped while locked

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def stopped_reference(dut):
    params = base_params()
    bench = Bench(dut, params, TARGET - vmid_frequency(params, 3))
    await bench.start()
    code, result = await bench.bring_up()
    bench.check_locked(code, result, band=3)
    checks = bench.checks
    harness = bench.harness
    await bench.apb.write(STATUS, LOST)

    stopped = now_us()
    harness.reference = False
    await bench.wait_us(2.0)
    falls = [time - stopped for time, level in harness.lock_times if not level and time > stopped]
    checks.check("lock cleared after the reference stops", falls and falls[0] <= WATCHDOG_US, f"lock fell after {falls} us")

    harness.reference = True
    code, result = await bench.bringup.wait_lock()
    fields = status_fields(result.status)
    checks.check("relock once the reference returns", code == LOCKED and result.band == 3 and fields["lost"] == 1,
                 f"code {code} band {result.band} {fields}")
    checks.finish()


# losses from the phase window alone

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def pwin_burst_keeps_band(dut):
    params = base_params()
    bench = Bench(dut, params, TARGET - vmid_frequency(params, 3))
    await bench.start()
    code, result = await bench.bring_up()
    bench.check_locked(code, result, band=3)
    checks = bench.checks
    harness = bench.harness
    await bench.apb.write(STATUS, LOST)

    burst = harness.cycle_index + 20
    burst_us = now_us() + 20 * bench.plant.period * 1e6
    harness.forced_pwin.update(range(burst, burst + BURST))
    await bench.wait_us(1.0)
    code, result = await bench.bringup.wait_lock()
    fields = await bench.status()
    relocked = [time for time, level in harness.lock_times if level][-1]
    searched = [index for index, _, preset, _ in harness.band_trace if index > burst and preset]
    checks.check("burst is a loss of lock", fields["lost"] == 1, str(fields))
    checks.check("relock in the same band", code == LOCKED and result.band == 3, f"code {code} band {result.band}")
    checks.check("no band search", not searched, f"preset high in {len(searched)} cycles")
    checks.check("relock within 3 us", relocked - burst_us < 3.0, f"{relocked - burst_us:.2f} us after the burst")
    checks.check("clk_en held", [level for _, level in harness.clk_en_times] == [1], str(harness.clk_en_times))
    checks.finish()


def narrow_params():
    # each band reaches about 0.65 of a band step either side of vmid, at 0.3 of the gain
    params = base_params()
    for band in range(8):
        middle = vmid_frequency(params, band)
        params["bands"][band] = [middle + NARROW_GAIN * (frequency - middle) for frequency in params["bands"][band]]
    return params


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def bands_move_one_step(dut):
    params = narrow_params()
    offset = TARGET - vmid_frequency(params, 3)
    bench = Bench(dut, params, offset)
    await bench.start()
    code, result = await bench.bring_up(icp_code=NARROW_ICP_CODE)
    bench.check_locked(code, result, band=3)
    checks = bench.checks
    harness = bench.harness
    await bench.apb.write(STATUS, LOST)

    moved = harness.cycle_index
    moved_us = now_us()
    bench.plant.offset = offset - band_step(params, 3)
    await bench.wait_us(1.0)
    code, result = await bench.bringup.wait_lock()
    fields = await bench.status()
    searched = [index for index, _, preset, _ in harness.band_trace if index > moved and preset]
    relocked = [time for time, level in harness.lock_times if level][-1]
    checks.check("loss of lock flagged", fields["lost"] == 1, str(fields))
    after_us = (searched[0] - moved) * bench.plant.period * 1e6 if searched else None
    checks.check("band searched again", bool(searched), f"search from {after_us:.2f} us after the move" if searched else "no search")
    checks.check("relock in the next band", code == LOCKED and result.band == 4,
                 f"code {code} band {result.band}, {relocked - moved_us:.2f} us after the move")
    frequency = bench.plant.frequency(result.band, bench.plant.vctrl)
    checks.check("relocked frequency", abs(frequency / TARGET - 1) < 1e-3, f"{frequency / 1e9:.5f} GHz")
    checks.finish()


# the longest settle and lock detection, which the library's poll limit must cover

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def slow_lock_detection(dut):
    params = base_params()
    bench = Bench(dut, params, TARGET - vmid_frequency(params, 3), back_to_back=True)
    await bench.start()
    code, result = await bench.bring_up(lock_windows=SLOW_LOCK_WINDOWS, settle=SLOW_SETTLE)
    limit_us = LOCK_LIMIT_US + SLOW_LOCK_WINDOWS * WINDOW_US + 4 * SLOW_SETTLE * LOGIC_CYCLE_US
    bench.check_locked(code, result, band=3, limit_us=limit_us)
    bench.checks.check("polls back to back", bench.apb.chained > result.polls // 2, f"{bench.apb.chained} chained, {result.polls} polls")
    bench.checks.finish()
