import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spice

PARTS = ["oscillator", "divider", "pfd", "pump"]


def deck(name, kvco=460e6, start_error=1e-9, stop=2e-6, icp=200e-6, c_control=1.8e-12):
    parts = "\n".join(f".include {spice.ROOT / 'benches/behavioural' / part}.sp" for part in PARTS)
    first_fb = 2e-9
    return f"""{name}: loop of behavioural blocks
{parts}

vdd vdd 0 1.8
vref ref_source 0 pulse(0 1.8 {first_fb - start_error - 25e-12:.6e} 50p 50p 3.95n 8n)
rref ref_source ref 50
cref ref 0 5f
xosc vctrl excess 0 behavioural_oscillator v_lock=0.85 kvco={kvco:.6e} c_control={c_control:.4e}
xdiv excess fb vdd 0 behavioural_divider delay={first_fb:.6e}
xpfd ref fb up dn 0 behavioural_pfd
xcp up dn in vdd 0 behavioural_pump icp={icp:.6e}

* plan values of the filter; the oscillator's control input is c3
r1 in n1 7k
c1 n1 0 60p
c2 in 0 1.2p
r3 in vctrl 1.1k

.ic v(vctrl)=0.85 v(in)=0.85 v(n1)=0.85 v(excess)=0
.options method=trap
.control
tran 20p {stop:.6e} uic
wrdata {name}.txt v(ref) v(fb) v(vctrl)
.endc
.end
"""


def phase_errors(folder, name):
    table = measure.read_table(Path(folder) / f"{name}.txt")
    t = table["time"]
    return measure.phase_errors(measure.crossings(t, table["v(ref)"], 0.9), measure.crossings(t, table["v(fb)"], 0.9))


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/behavioural_loop")
    spice.run(folder, "loop", deck("loop"))
    errors = phase_errors(folder, "loop")
    spice.figure("lock_error_ps", 1e12 * measure.lock_error(errors, 16))


if __name__ == "__main__":
    main()
