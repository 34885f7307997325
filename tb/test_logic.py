import json
from pathlib import Path

import cocotb
import numpy as np

from harness import (BAND, CAUSES, COUNT, CTRL, ICP0, LOCK_CFG, LOCKED, PWIN, SEARCH_CFG, STATE_NAMES, STATUS,
                     TARGET, Bench, status_fields)

ROOT = Path(__file__).resolve().parent.parent
PLANT = ROOT / "tests" / "cases" / "logic_plant.json"
STEP_FRACTIONS = (0.1, 0.5, 0.9)
# simulated time, so that a case that hangs fails instead of running on
CASE_LIMIT_US = 200

NO_BAND_FAST = 1
NO_BAND_SLOW = 2
ORDER_REVERSED = 3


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
        await bench.apb.write(STATUS, 0x20)
        index = harness.cycle_index + 20
        if (index % 2 == 1) != (parity == "odd"):
            index += 1
        harness.forced_pwin.add(index)
        await bench.wait_us(1.0)
        fields = await bench.status()
        checks.check(f"one {parity} cycle over the limit is a loss of lock", fields["lost"] == 1, str(fields))
        code, result = await bench.bringup.wait_lock(2000)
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
    await bench.apb.write(STATUS, 0x20)
    bench.plant.reverse()
    await bench.wait_us(0.2)
    fields = await bench.status()
    checks.check("reversal is a loss of lock", fields["lost"] == 1 and fields["lock"] == 0, str(fields))
    code, result = await bench.bringup.wait_lock(2000)
    checks.check("relock after the restart", code == LOCKED and result.band == 3, f"code {code} band {result.band}")
    checks.check("order restored", bench.plant.starts == 2 and not bench.plant.reversed, f"{bench.plant.starts} starts")
    checks.finish()


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def reversal_during_search(dut):
    params = base_params()
    bench = Bench(dut, params, TARGET - vmid_frequency(params, 3))
    await bench.start()
    await bench.apb.write(CTRL, 0x3)
    checks = bench.checks
    for _ in range(200):
        if STATE_NAMES[(await bench.status())["state"]] == "SEARCH":
            break
    await bench.wait_us(3.0)
    bench.plant.reverse()
    await bench.wait_us(0.2)
    checks.check("search abandoned for a restart", bench.plant.starts == 2, f"{bench.plant.starts} starts")
    code, result = await bench.bringup.wait_lock(2000)
    checks.check("lock after the restart", code == LOCKED and result.band == 3, f"code {code} band {result.band}")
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
    await bench.apb.write(STATUS, 0x20)

    # the bands move three steps down, past the reach of band 3
    bench.plant.offset = offset - 3 * band_step(params, 3)
    await bench.wait_us(1.5)
    fields = await bench.status()
    checks.check("loss of lock flagged", fields["lost"] == 1, str(fields))
    code, result = await bench.bringup.wait_lock(2000)
    checks.check("relocked in a new band", code == LOCKED and result.band == 6, f"code {code} band {result.band}")
    frequency = bench.plant.frequency(result.band, bench.plant.vctrl)
    checks.check("relocked frequency", abs(frequency / TARGET - 1) < 1e-3, f"{frequency / 1e9:.5f} GHz")
    await bench.apb.write(STATUS, 0x20)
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
    checks.check("reset state", STATE_NAMES[fields["state"]] == "IDLE" and fields["lock"] == 0 and fields["fault"] == 0, str(fields))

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
    await bench.apb.write(BAND, 2)
    await bench.apb.write(CTRL, 0x4 | 0x1)
    code, result = await bench.bringup.wait_lock(2000)
    checks = bench.checks
    checks.check("manual band locks", code == LOCKED and result.band == 2, f"code {code} band {result.band}")
    checks.check("no search", (await bench.status())["searched"] == 0)
    checks.finish()
