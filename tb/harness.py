import ctypes
import os
from pathlib import Path

import cocotb
from cocotb.task import bridge, resume
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.types import LogicArray
from cocotb.utils import get_sim_time

from plant import Controls, Plant

ROOT = Path(__file__).resolve().parent.parent
TARGET = 4.0e9
LOCK_LIMIT_US = 20.0
HOLD_US = 2.0
LOCKED = 0

CTRL = 0x00
STATUS = 0x02
BAND = 0x04
LOCK_CFG = 0x06
SEARCH_CFG = 0x08
COUNT = 0x0A
PWIN = 0x0C
ICP0 = 0x10
NAMES = {CTRL: "CTRL", STATUS: "STATUS", BAND: "BAND", LOCK_CFG: "LOCK_CFG", SEARCH_CFG: "SEARCH_CFG", COUNT: "COUNT", PWIN: "PWIN"}
NAMES.update({ICP0 + 2 * band: f"ICP{band}" for band in range(8)})

STATE_NAMES = ["IDLE", "BIAS", "START", "RESTART", "SEARCH", "ACQUIRE", "LOCKED", "FAULT"]
CAUSES = {0: "NONE", 1: "FAST", 2: "SLOW", 3: "ORDER"}


def status_fields(value):
    return {
        "state": value & 0xF,
        "lock": (value >> 4) & 1,
        "lost": (value >> 5) & 1,
        "fault": (value >> 6) & 1,
        "cause": (value >> 7) & 3,
        "searched": (value >> 9) & 1,
        "order": (value >> 10) & 1,
        "timed_out": (value >> 11) & 1,
    }


def now_us():
    return get_sim_time("ns") / 1000


class ApbError(RuntimeError):
    pass


class Apb:
    def __init__(self, dut, back_to_back=False):
        self.dut = dut
        self.clock = dut.clk_logic
        self.trace = []
        # with back_to_back set, a transfer asked for on the edge that ends the last one starts its setup there
        self.back_to_back = back_to_back
        self.chained = 0
        self.ended = None
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    async def transfer(self, address, write, data=0):
        dut = self.dut
        if self.back_to_back and self.ended == get_sim_time("ps"):
            self.chained += 1
        else:
            await RisingEdge(self.clock)
        dut.paddr.value = address
        dut.pwrite.value = int(write)
        dut.pwdata.value = data if write else 0
        dut.psel.value = 1
        dut.penable.value = 0
        await RisingEdge(self.clock)
        dut.penable.value = 1
        await ReadOnly()
        if not dut.pready.value.is_resolvable or not dut.pslverr.value.is_resolvable:
            raise ApbError(f"unknown pready or pslverr at {address:#04x}")
        error = int(dut.pslverr.value)
        value = None
        if not write:
            if not dut.prdata.value.is_resolvable:
                raise ApbError(f"unknown prdata from {address:#04x}")
            value = int(dut.prdata.value)
        await RisingEdge(self.clock)
        dut.psel.value = 0
        dut.penable.value = 0
        self.ended = get_sim_time("ps")
        self.trace.append((now_us(), "W" if write else "R", NAMES.get(address, f"{address:#04x}"), data if write else value, error))
        return value, error

    async def read(self, address):
        value, error = await self.transfer(address, False)
        if error:
            raise ApbError(f"pslverr reading {address:#04x}")
        return value

    async def write(self, address, data):
        _, error = await self.transfer(address, True, data)
        if error:
            raise ApbError(f"pslverr writing {address:#04x}")


def read_bit(signal):
    value = signal.value
    return int(value) if value.is_resolvable else 0


class Harness:
    def __init__(self, dut, params):
        self.dut = dut
        self.plant = Plant(params)
        self.period_ps = round(self.plant.period * 1e12)
        self.cycle_index = 0
        self.forced_pwin = set()
        self.unknown_pwin = set()
        self.order_low = set()
        self.reference = True
        self.lock_times = []
        self.clk_en_times = []
        self.band_trace = []
        self.history = []
        self.pwin_driven = 0
        dut.clk_ref.value = 0
        dut.rst_n.value = 0
        dut.fb.value = 0
        dut.pwin.value = 0
        dut.order.value = 0

    def controls(self):
        dut = self.dut
        return Controls(
            en_bias=read_bit(dut.en_bias),
            en_vco=read_bit(dut.en_vco),
            rst_div=read_bit(dut.rst_div),
            preset=read_bit(dut.preset),
            band=int(dut.band.value) if dut.band.value.is_resolvable else 0,
            icp=int(dut.icp.value) if dut.icp.value.is_resolvable else 0,
        )

    async def run(self):
        dut = self.dut
        now = 0
        pwin = 0
        unknown = False
        lock = 0
        clk_en = 0
        # the first cycle must see the outputs after the asynchronous reset, not those left by an earlier test
        await Timer(1, "ns")
        while True:
            controls = self.controls()
            reference = self.reference
            cycle = self.plant.cycle(controls, reference)
            index = self.cycle_index
            self.band_trace.append((index, controls.band, controls.preset, controls.rst_div))
            plant = self.plant
            frequency = plant.frequency(controls.band, plant.vctrl) if plant.running else 0.0
            self.history.append((plant.time * 1e6, controls.band, plant.vctrl, frequency))
            order = 0 if index in self.order_low else cycle.order
            events = [(1000, "pwin", LogicArray("X") if unknown else pwin), (1000, "order", order)]
            if reference:
                events += [(0, "clk_ref", 1), (self.period_ps // 2, "clk_ref", 0)]
            events += [(round(offset * 1e12), "fb", level) for offset, level in cycle.edges]
            events.sort(key=lambda event: event[0])
            for offset, name, level in events:
                if offset > now:
                    await Timer(offset - now, "ps")
                    now = offset
                getattr(dut, name).value = level
            self.pwin_driven += pwin
            if self.period_ps > now:
                await Timer(self.period_ps - now, "ps")
            now = 0
            # the flag of this cycle is driven through the next one, as the PFD holds it
            unknown = index + 1 in self.unknown_pwin
            pwin = 0 if unknown else cycle.pwin or int(index + 1 in self.forced_pwin)
            self.cycle_index += 1
            current = read_bit(dut.lock)
            if current != lock:
                self.lock_times.append((now_us(), current))
                lock = current
            current = read_bit(dut.clk_en)
            if current != clk_en:
                self.clk_en_times.append((now_us(), current))
                clk_en = current

    async def reset(self, cycles=8):
        self.dut.rst_n.value = 0
        for _ in range(cycles):
            await RisingEdge(self.dut.clk_ref)
        self.dut.rst_n.value = 1
        for _ in range(4):
            await RisingEdge(self.dut.clk_ref)


class BringUp:
    READ = ctypes.CFUNCTYPE(ctypes.c_uint16, ctypes.c_void_p, ctypes.c_uint8)
    WRITE = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint8, ctypes.c_uint16)

    class Settings(ctypes.Structure):
        _fields_ = [
            ("icp_code", ctypes.c_uint8),
            ("count_tolerance", ctypes.c_uint8),
            ("pwin_limit", ctypes.c_uint8),
            ("lock_windows", ctypes.c_uint8),
            ("long_final", ctypes.c_uint8),
            ("reach", ctypes.c_uint8),
            ("settle", ctypes.c_uint8),
            ("relock", ctypes.c_uint8),
        ]

    class Result(ctypes.Structure):
        _fields_ = [
            ("status", ctypes.c_uint16),
            ("band", ctypes.c_uint8),
            ("count", ctypes.c_uint16),
            ("polls", ctypes.c_uint32),
        ]

    def __init__(self, apb, path=None):
        path = path or os.environ.get("BLOQUAD_BRINGUP")
        if not path or not Path(path).is_file():
            raise FileNotFoundError(f"bring-up library not found: {path}")
        self.library = ctypes.CDLL(str(path))
        self.library.bloquad_bring_up.argtypes = [self.READ, self.WRITE, ctypes.c_void_p, ctypes.POINTER(self.Settings), ctypes.POINTER(self.Result)]
        self.library.bloquad_bring_up.restype = ctypes.c_int
        self.library.bloquad_wait_lock.argtypes = [self.READ, ctypes.c_void_p, ctypes.POINTER(self.Result)]
        self.library.bloquad_wait_lock.restype = ctypes.c_int
        self.library.bloquad_default_settings.argtypes = [ctypes.POINTER(self.Settings)]
        self.library.bloquad_code_name.argtypes = [ctypes.c_int]
        self.library.bloquad_code_name.restype = ctypes.c_char_p
        self.apb = apb

    def settings(self, **changes):
        settings = self.Settings()
        self.library.bloquad_default_settings(ctypes.byref(settings))
        for key, value in changes.items():
            setattr(settings, key, value)
        return settings

    def code_name(self, code):
        return self.library.bloquad_code_name(code).decode()

    def callbacks(self, errors):
        read_cycle = resume(self.apb.read)
        write_cycle = resume(self.apb.write)

        # ctypes prints and swallows an exception raised in a callback and hands C a zero,
        # so each one is kept here and raised again once the library returns
        def read(context, address):
            try:
                return read_cycle(address)
            except BaseException as error:
                errors.append(error)
                return 0

        def write(context, address, value):
            try:
                write_cycle(address, value)
            except BaseException as error:
                errors.append(error)

        return self.READ(read), self.WRITE(write)

    async def bring_up(self, settings):
        result = self.Result()
        errors = []
        read, write = self.callbacks(errors)

        @bridge
        def call():
            return self.library.bloquad_bring_up(read, write, None, ctypes.byref(settings), ctypes.byref(result))

        code = await call()
        if errors:
            raise errors[0]
        return code, result

    async def wait_lock(self):
        result = self.Result()
        errors = []
        read, _ = self.callbacks(errors)

        @bridge
        def call():
            return self.library.bloquad_wait_lock(read, None, ctypes.byref(result))

        code = await call()
        if errors:
            raise errors[0]
        return code, result


class Checks:
    def __init__(self, dut):
        self.dut = dut
        self.failed = []

    def check(self, label, condition, detail=""):
        if condition:
            self.dut._log.info("pass: %s %s", label, detail)
        else:
            self.dut._log.error("FAIL: %s %s", label, detail)
            self.failed.append(f"{label} {detail}".strip())

    def finish(self):
        assert not self.failed, "failed checks: " + "; ".join(self.failed)


class Bench:
    def __init__(self, dut, params, offset=0.0, back_to_back=False, checks=None):
        self.dut = dut
        self.harness = Harness(dut, params)
        self.plant = self.harness.plant
        self.plant.offset = offset
        self.apb = Apb(dut, back_to_back)
        self.bringup = BringUp(self.apb)
        self.checks = checks or Checks(dut)
        self.edges = 0
        self.tasks = []

    async def count_edges(self):
        while True:
            await RisingEdge(self.dut.clk_logic)
            self.edges += 1

    async def start(self):
        self.tasks.append(cocotb.start_soon(self.harness.run()))
        await self.harness.reset()
        self.started_us = now_us()
        self.tasks.append(cocotb.start_soon(self.count_edges()))

    def stop(self):
        for task in self.tasks:
            task.cancel()
        self.tasks = []

    async def until_edge(self, edge):
        await ReadOnly()
        while self.edges < edge:
            await RisingEdge(self.dut.clk_logic)
            await ReadOnly()

    async def watch(self, signal, seen):
        # the clk_logic edges after which signal reads high
        while True:
            await RisingEdge(self.dut.clk_logic)
            await ReadOnly()
            if read_bit(signal):
                seen.append(self.edges)

    async def status(self):
        return status_fields(await self.apb.read(STATUS))

    async def wait_us(self, duration):
        await Timer(round(duration * 1000), "ns")

    async def bring_up(self, **settings):
        return await self.bringup.bring_up(self.bringup.settings(**settings))

    def check_locked(self, code, result, band=None, bands=None, limit_us=LOCK_LIMIT_US):
        checks = self.checks
        fields = status_fields(result.status)
        checks.check("bring-up locked", code == LOCKED, f"code {code} ({self.bringup.code_name(code)}) state {STATE_NAMES[fields['state']]}")
        lock_us = self.lock_us()
        checks.check("lock time", lock_us is not None and lock_us <= limit_us, f"{lock_us:.3f} us, limit {limit_us}" if lock_us is not None else "no lock")
        expected = [band] if band is not None else (bands or [])
        if expected:
            checks.check("band kept", result.band in expected, f"band {result.band}, expected {expected}")
        frequency = self.plant.frequency(result.band, self.plant.vctrl)
        checks.check("locked frequency", abs(frequency / TARGET - 1) < 1e-3, f"{frequency / 1e9:.5f} GHz")
        low, high = self.plant.window
        checks.check("vctrl in window", low < self.plant.vctrl < high, f"{self.plant.vctrl:.3f} V")
        checks.check("lock pin", int(self.dut.lock.value) == 1)
        checks.check("clk_en with lock", int(self.dut.clk_en.value) == 1)
        return lock_us

    def lock_us(self):
        rises = [time for time, level in self.harness.lock_times if level]
        return rises[0] - self.started_us if rises else None

    async def check_held(self, duration=HOLD_US):
        await self.wait_us(duration)
        fields = await self.status()
        self.checks.check("lock held", fields["lock"] == 1 and fields["lost"] == 0, str(fields))
