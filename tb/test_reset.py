import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.types import LogicArray

from harness import NAMES, Apb, ApbError

OUTPUTS = ("clk_logic", "prdata", "pready", "pslverr", "en_bias", "en_vco", "rst_div", "preset", "clk_en", "band", "icp",
           "lock", "fault")
RESET_CYCLES = 8
# the PFD's flag flip-flop has no reset, so pwin stays unknown until the reference has clocked it
UNKNOWN_CYCLES = 4
AFTER_CYCLES = 64


def unknown_bits(dut):
    found = set()
    for name in OUTPUTS:
        value = getattr(dut, name).value
        text = str(value)
        for position, bit in enumerate(reversed(text)):
            if bit not in "01":
                found.add(f"{name}[{position}]")
    return found


def record(unknown):
    path = os.environ.get("BLOQUAD_RESET_RESULT")
    if path:
        with open(path, "w") as output:
            json.dump({"unknown_outputs": len(unknown), "bits": sorted(unknown)}, output)


# bounded in simulated time, so that a stalled read fails the test
@cocotb.test(timeout_time=20, timeout_unit="us")
async def reset_outputs(dut):
    unknown = set()
    dut.rst_n.value = 0
    apb = Apb(dut)

    # analog inputs unknown through reset and a few cycles beyond
    dut.fb.value = LogicArray("X")
    dut.pwin.value = LogicArray("X")
    dut.order.value = LogicArray("X")
    Clock(dut.clk_ref, 8, "ns").start()

    await Timer(1, "ns")
    await ReadOnly()
    unknown |= unknown_bits(dut)
    for _ in range(RESET_CYCLES):
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        unknown |= unknown_bits(dut)

    await RisingEdge(dut.clk_ref)
    dut.rst_n.value = 1
    for cycle in range(AFTER_CYCLES):
        await RisingEdge(dut.clk_ref)
        if cycle == UNKNOWN_CYCLES:
            dut.fb.value = 0
            dut.pwin.value = 0
            dut.order.value = 0
        await ReadOnly()
        unknown |= unknown_bits(dut)

    record(unknown)

    # every register read back, which needs a running logic clock
    if any(name.startswith("clk_logic") for name in unknown):
        raise AssertionError("clk_logic unknown after reset")
    # a refused read stops in its access phase, after ReadOnly has been reached
    for address in sorted(NAMES):
        try:
            await apb.transfer(address, False)
            await ReadOnly()
        except ApbError:
            pass
        unknown |= unknown_bits(dut)

    record(unknown)
    assert not unknown, "unknown outputs after reset: " + " ".join(sorted(unknown))
