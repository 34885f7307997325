import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_parts as parts
import spice

BEHAVIOURAL = ["benches/behavioural/oscillator.sp", "benches/behavioural/divider.sp"]

# the stand-in is a sine with no reset, so fb's first rising edge comes at the
# divider delay. A quarter of the fb period starts fb at the bottom of its swing,
# where the operating point cannot leave the pfd half set, and the reference must
# lead that first edge, or the pfd holds dn for most of a cycle at start.
DIVIDER_DELAY = 2e-9
VECTORS = "v(ref) v(fb) v(vctrl) v(xlf.hold) v(cp_out)"
# Over the whole run at tt, 20 ps steps moved each phase error by 3.6 ps at most against
# 10 ps steps and the lock point by -3.3 ps, in a little over half the time; 40 ps steps
# moved the first 300 ns by 11 ps
STEP = 20e-12


def deck(corner, name, fit, stop):
    vdd = corner["vdd"]
    first_fb = DIVIDER_DELAY
    return f"""{name}: settling run, behavioural oscillator and dividers fitted at {corner["name"]}
{spice.includes(*BEHAVIOURAL)}
{spice.standard_cells()}

vsupply vdd 0 {vdd}
vloads vload 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 0
{parts.control_sources(vdd, fit["band"], parts.ICP_CODE)}
{parts.reference_source(vdd, first_fb - parts.START_ERROR)}
* pad capacitance, so the 50 ohm pole is slower than the time step and trap does not ring on it
cref_pad ref_a 0 0.4p

xbias en ib_vco ib_cp ib_div ib_buf vmid vb_var0 vb_var1 vb_var2 vb_tap vdd 0 bias
xpfd ref fb up upb dn dnb pwin vdd 0 pfd
xcp up upb dn dnb cp_out icp0 icp1 icp2 icp3 ib_cp en vdd 0 cp
xlf cp_out vctrl vmid preset vdd 0 loop_filter
cw_cp_out cp_out 0 5f
cw_vctrl vctrl 0 10f

* outputs of the bias cell that feed the absent blocks, loaded as by them
rload_vco ib_vco vdd 20k
rload_div ib_div vdd 20k
rload_buf ib_buf vdd 8k

xosc vctrl excess 0 behavioural_oscillator f_lock={parts.F_TARGET} v_lock={fit["v_lock"]:.6f}
+ kvco={fit["kvco"]:.6e} curvature={fit["curvature"]:.6e} c_control={fit["c_control"]:.4e}
xdiv excess fb_raw vload 0 behavioural_divider f_nominal={parts.F_TARGET} delay={DIVIDER_DELAY:.6e}
xfb_a fb_raw 0 0 vload vload fb_b sky130_fd_sc_hd__clkinv_1
xfb_b fb_b 0 0 vload vload fb sky130_fd_sc_hd__clkinv_2
xpwin pwin 0 0 vload vload nc_pwin sky130_fd_sc_hd__inv_1

.ic v(excess)=0 {" ".join(f"v({node.replace('xdut.', '')})={fit['v_lock']:.6f}" for node in parts.FILTER_NODES)}
* the step starts from lock, so the pfd starts cleared and not in the operating point's state
{parts.detector_start(vdd, top="")}
.options method=trap klu
.control
save {VECTORS}
tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}
wrdata {name}.txt {VECTORS}
.endc
.end
"""
