import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit

F_REFERENCE = 125e6
RATIO = 32
F_TARGET = RATIO * F_REFERENCE
PERIOD = 1 / F_REFERENCE
ICP_CODE = fit.PUMP_CODE
START_ERROR = 1e-9
FILTER_NODES = ("xdut.xlf.hold", "xdut.cp_out", "xdut.vctrl")


def bits(code, width):
    return [(code >> k) & 1 for k in range(width)]


def control_sources(vdd, band, icp_code):
    lines = []
    for k, bit in enumerate(bits(band, 3)):
        lines.append(f"vband{k} band{k} 0 {vdd if bit else 0}")
    for k, bit in enumerate(bits(icp_code, 4)):
        lines.append(f"vicp{k} icp{k} 0 {vdd if bit else 0}")
    return "\n".join(lines)


def reference_source(vdd, first_edge):
    # the reference reaches the pfd through 50 ohm and two kit inverters, so the
    # source edge is placed one inverter pair early
    high = PERIOD / 2 - 50e-12
    return f"""vref ref_source 0 pulse(0 {vdd} {first_edge - 60e-12:.6e} 50p 50p {high:.6e} {PERIOD:.6e})
rref ref_source ref_a 50
xref_a ref_a 0 0 vload vload ref_b sky130_fd_sc_hd__clkinv_2
xref_b ref_b 0 0 vload vload ref sky130_fd_sc_hd__clkinv_4"""


def detector_start(vdd, top="xdut."):
    # Both PFD flip-flops start cleared. Left to the operating point, the dn flop
    # settles set while the divider in reset holds fb high, and dn then pumps for
    # the 4.5 ns up to the first reference edge, which no running loop does.
    # The nodes are the kit cell's master and slave of sky130_fd_sc_hd__dfrtp_1.
    levels = {"a_543_47#": vdd, "a_761_289#": 0, "a_1108_47#": 0, "a_1283_21#": vdd}
    return ".ic " + " ".join(
        f"v({top}xpfd.{flop}.{node})={level}" for flop in ("xflop_up", "xflop_dn") for node, level in levels.items()
    )
