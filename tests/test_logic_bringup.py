import ctypes
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import runs
from harness import BringUp

LOCKED, NO_BAND_FAST, NO_BAND_SLOW, ORDER_REVERSED, TIMEOUT, BAD_SETTINGS, READBACK, UNKNOWN_FAULT, NO_LOCK, DEAD_BUS = range(10)
STATUS_LOCKED = 0x0616
TIMED_OUT = 0x0800


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    path = runs.build_library(tmp_path_factory.mktemp("bringup"))
    library = ctypes.CDLL(str(path))
    library.bloquad_bring_up.argtypes = [BringUp.READ, BringUp.WRITE, ctypes.c_void_p,
                                         ctypes.POINTER(BringUp.Settings), ctypes.POINTER(BringUp.Result)]
    library.bloquad_default_settings.argtypes = [ctypes.POINTER(BringUp.Settings)]
    library.bloquad_lock_polls.argtypes = [ctypes.c_uint16, ctypes.c_uint16]
    library.bloquad_lock_polls.restype = ctypes.c_uint32
    library.bloquad_wait_lock.argtypes = [BringUp.READ, ctypes.c_void_p, ctypes.POINTER(BringUp.Result)]
    return library


class Part:
    # STATUS gives a fixed word once a number of polls after start have gone by

    def __init__(self, final_status, polls_to_final=5, drops_writes=False, dead=()):
        self.registers = {0x04: 6, 0x0A: 0x104}
        self.writes = []
        self.final_status = final_status
        self.polls_to_final = polls_to_final
        self.drops_writes = drops_writes
        self.started = False
        self.polls = 0
        # addresses that read all ones, as from a bus with nothing behind it
        self.dead = dead

    def read(self, context, address):
        if address in self.dead:
            if address == 0x02 and self.started:
                self.polls += 1
            return 0xFFFF
        if address == 0x02:
            if not self.started:
                return 0
            self.polls += 1
            return self.final_status if self.polls >= self.polls_to_final else 0x0404
        return self.registers.get(address, 0)

    def write(self, context, address, value):
        self.writes.append((address, value))
        if address == 0x00 and value & 1:
            self.started = True
        if not self.drops_writes and address != 0x00:
            self.registers[address] = value


def bring_up(library, part, **changes):
    settings = BringUp.Settings()
    library.bloquad_default_settings(ctypes.byref(settings))
    for key, value in changes.items():
        setattr(settings, key, value)
    result = BringUp.Result()
    read = BringUp.READ(part.read)
    write = BringUp.WRITE(part.write)
    code = library.bloquad_bring_up(read, write, None, ctypes.byref(settings), ctypes.byref(result))
    return code, result


def wait_lock(library, part):
    part.started = True
    result = BringUp.Result()
    read = BringUp.READ(part.read)
    code = library.bloquad_wait_lock(read, None, ctypes.byref(result))
    return code, result


def test_lock_writes_the_registers_in_order(library):
    part = Part(STATUS_LOCKED)
    code, result = bring_up(library, part, icp_code=5)
    assert code == LOCKED
    assert part.writes[:8] == [(0x10 + 2 * band, 5) for band in range(8)]
    assert part.writes[8:] == [(0x06, 0x0411), (0x08, 0x1091), (0x02, 0x0020), (0x00, 0x0003)]
    assert (result.status, result.band, result.count, result.polls) == (STATUS_LOCKED, 6, 0x104, 5)


def test_fields_land_in_their_bits(library):
    part = Part(STATUS_LOCKED)
    bring_up(library, part, count_tolerance=2, pwin_limit=3, lock_windows=7, long_final=1, reach=12, settle=32, relock=0)
    assert (0x06, 0x0732) in part.writes
    assert (0x08, 0x20C1) in part.writes
    assert part.writes[-1] == (0x00, 0x0001)


@pytest.mark.parametrize("status, code", [(0x0047 | 1 << 7, NO_BAND_FAST), (0x0047 | 2 << 7, NO_BAND_SLOW),
                                          (0x0047 | 3 << 7, ORDER_REVERSED), (0x0047, UNKNOWN_FAULT),
                                          (0x0047 | TIMED_OUT, NO_LOCK)])
def test_fault_causes(library, status, code):
    assert bring_up(library, Part(status))[0] == code


# start 173 cycles; each count settle + 2 plus its window; acquisition (2 x windows + 8) x 16;
# two searches with their acquisitions; two cycles a poll
@pytest.mark.parametrize("lock_cfg, search_cfg, polls", [
    (0x0411, 0x1091, (173 + 2 * (2 * 146 + 2 * 274 + 16 * 16)) // 2 + 1),
    (0x0411, 0x1090, (173 + 2 * (4 * 146 + 16 * 16)) // 2 + 1),
    (0xFF11, 0xFF91, (173 + 2 * (2 * 385 + 2 * 513 + 518 * 16)) // 2 + 1),
    (0x01F1, 0x0001, (173 + 2 * (2 * 130 + 2 * 258 + 10 * 16)) // 2 + 1),
])
def test_poll_limit_from_the_registers(library, lock_cfg, search_cfg, polls):
    assert library.bloquad_lock_polls(lock_cfg, search_cfg) == polls


def test_no_lock_stops_at_the_poll_limit(library):
    part = Part(STATUS_LOCKED, polls_to_final=10**6)
    code, result = bring_up(library, part, lock_windows=9, settle=40)
    assert code == TIMEOUT
    assert result.polls == library.bloquad_lock_polls(0x0911, 0x2891) == part.polls


def test_dropped_writes_are_found(library):
    assert bring_up(library, Part(STATUS_LOCKED, drops_writes=True))[0] == READBACK


@pytest.mark.parametrize("changes", [{"icp_code": 16}, {"reach": 16}, {"long_final": 2}, {"count_tolerance": 0},
                                     {"lock_windows": 0}, {"count_tolerance": 16}])
def test_bad_settings_write_nothing(library, changes):
    part = Part(STATUS_LOCKED)
    assert bring_up(library, part, **changes)[0] == BAD_SETTINGS
    assert part.writes == []


# a dead bus reads all ones, and STATUS bits 3 and 15:12, SEARCH_CFG bits 3:1 and ICP bits 15:4 always read 0

ALL = (0x00, 0x02, 0x04, 0x06, 0x08, 0x0A, 0x0C) + tuple(0x10 + 2 * band for band in range(8))


def test_dead_bus_in_bring_up(library):
    code, result = bring_up(library, Part(STATUS_LOCKED, dead=ALL))
    assert code == DEAD_BUS


def test_dead_bus_in_wait_lock_polls_nothing(library):
    part = Part(STATUS_LOCKED, dead=ALL)
    code, result = wait_lock(library, part)
    assert (code, result.polls, part.polls) == (DEAD_BUS, 0, 0)


def test_bus_dying_while_polled(library):
    part = Part(STATUS_LOCKED, polls_to_final=10**6)
    part.started = True
    read = part.read

    def dying(context, address):
        if part.polls == 7:
            part.dead = ALL
        return read(context, address)

    part.read = dying
    code, result = wait_lock(library, part)
    assert (code, result.polls, result.status) == (DEAD_BUS, 8, 0xFFFF)


@pytest.mark.parametrize("bit", [3, 12, 13, 14, 15])
def test_each_status_bit_that_reads_0(library, bit):
    code, result = wait_lock(library, Part(0x0404 | 1 << bit, polls_to_final=3))
    assert (code, result.polls) == (DEAD_BUS, 3)


def test_every_status_bit_that_can_read_1(library):
    assert wait_lock(library, Part(0x0FF7, polls_to_final=3))[0] == NO_LOCK


@pytest.mark.parametrize("dead", [(0x08,), (0x1E,)])
def test_dead_read_back_in_bring_up(library, dead):
    assert bring_up(library, Part(STATUS_LOCKED, dead=dead))[0] == DEAD_BUS


def test_bus_reading_zeros_is_a_read_back_error(library):
    part = Part(STATUS_LOCKED)
    part.read = lambda context, address: 0
    assert bring_up(library, part)[0] == READBACK
