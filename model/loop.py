import numpy as np
from scipy import optimize

REQUIRED = ("icp", "kvco", "ratio", "f_ref", "r1", "c1", "c2", "r3", "c3")


def check(params):
    missing = [name for name in REQUIRED if name not in params]
    if missing:
        raise ValueError("loop parameters missing: " + " ".join(missing))
    for name in REQUIRED:
        value = params[name]
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"loop parameter {name} must be a positive number, not {value!r}")
    if params.get("delay", 0.0) < 0:
        raise ValueError("the loop delay must not be negative")
    if "charge_slope" in params:
        slope = params["charge_slope"]
        if not np.isfinite(slope) or slope <= 0:
            raise ValueError(f"the pump's charge slope must be a positive number, not {slope!r}")
    if "charge_law" in params:
        check_law(*params["charge_law"])
    return params


def check_law(errors, charges):
    """the measured charge law as rising errors (s) and their charges (C) per reference cycle"""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 2:
        raise ValueError("a charge law needs equal lists of at least two errors and charges")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise ValueError("a charge law holds a value that is not finite")
    if np.any(np.diff(errors) <= 0):
        raise ValueError("the errors of a charge law must rise")
    if charges[-1] <= charges[0]:
        raise ValueError("a charge law must deliver more charge for a later fb")
    return errors, charges


def detector_current(params):
    """Kpd * 2pi = dQ/de at lock (A): the pump's measured charge slope, else Icp"""
    return params.get("charge_slope", params["icp"])


def pump_charge(error, params):
    """Q(e) (C), the net charge into the filter in a reference cycle at phase error e (s)

    Q is interpolated in the measured law where one is given, else Icp e. An error
    outside the measured law is refused rather than extrapolated.
    """
    if "charge_law" not in params:
        return params["icp"] * error
    errors, charges = check_law(*params["charge_law"])
    if not errors[0] <= error <= errors[-1]:
        raise ValueError(f"a phase error of {error * 1e12:.1f} ps is outside the measured charge law")
    return float(np.interp(error, errors, charges))


def filter_impedance(s, params):
    """vctrl per unit of pump current, through the ripple pole"""
    r1, c1, c2, r3, c3 = (params[name] for name in ("r1", "c1", "c2", "r3", "c3"))
    zero_branch = r1 + 1 / (s * c1)
    ripple_branch = r3 + 1 / (s * c3)
    z_in = 1 / (s * c2 + 1 / zero_branch + 1 / ripple_branch)
    return z_in / (1 + s * r3 * c3)


def open_loop(s, params):
    """G(s) = Kpd * Z(s) * 2pi Kvco / s / N with Kpd = detector_current / 2pi, with an optional delay"""
    check(params)
    s = np.asarray(s, dtype=complex)
    gain = detector_current(params) * filter_impedance(s, params) * params["kvco"] / (s * params["ratio"])
    return gain * np.exp(-s * params.get("delay", 0.0))


def gain_db(f, params):
    return 20 * np.log10(np.abs(open_loop(2j * np.pi * f, params)))


def bandwidth(params):
    """the open loop's unity-gain frequency in Hz"""
    check(params)
    low, high = 1e3, params["f_ref"] / 2
    if gain_db(low, params) <= 0 or gain_db(high, params) >= 0:
        raise ValueError("the open loop does not cross unity between 1 kHz and half the reference")
    log_f = optimize.brentq(lambda x: gain_db(10**x, params), np.log10(low), np.log10(high), xtol=1e-12)
    return float(10**log_f)


def filter_poles(s, params):
    """P(s) in Z(s) = (1 + s R1 C1) / (s Ctotal P(s)), so P(0) = 1 and P holds the two poles"""
    c_total = params["c1"] + params["c2"] + params["c3"]
    return (1 + s * params["r1"] * params["c1"]) / (s * c_total * filter_impedance(s, params))


def phase_margin(params):
    """180 degrees plus the open loop's phase at its unity-gain frequency"""
    w = 2 * np.pi * bandwidth(params)
    # taken term by term, because the phase of G itself wraps at -180
    margin = np.arctan(w * params["r1"] * params["c1"]) - np.angle(filter_poles(1j * w, params)) - w * params.get("delay", 0.0)
    return float(np.degrees(margin))


def filter_matrices(params):
    """the filter as dv/dt = F v + b i, v = (v_hold, v_in, v_ctrl)"""
    r1, c1, c2, r3, c3 = (params[name] for name in ("r1", "c1", "c2", "r3", "c3"))
    f = np.array(
        [
            [-1 / (r1 * c1), 1 / (r1 * c1), 0],
            [1 / (r1 * c2), -(1 / r1 + 1 / r3) / c2, 1 / (r3 * c2)],
            [0, 1 / (r3 * c3), -1 / (r3 * c3)],
        ]
    )
    return f, np.array([0, 1 / c2, 0])


def first_integral(rate, width):
    """the integral of exp(rate t) from 0 to width"""
    x = rate * width
    series = width * (1 + x / 2 + x**2 / 6 + x**3 / 24)
    return np.where(np.abs(x) < 1e-4, series, np.expm1(x) / np.where(x == 0, 1, rate))


def second_integral(rate, width):
    """the integral of first_integral(rate, t) from 0 to width"""
    x = rate * width
    series = width**2 * (0.5 + x / 6 + x**2 / 24 + x**3 / 120)
    safe = np.where(x == 0, 1, rate)
    return np.where(np.abs(x) < 1e-4, series, (np.expm1(x) - x) / safe**2)


class Modes:
    """the filter in its own modes, the oscillator's excess cycles integrated exactly"""

    def __init__(self, params):
        f, b = filter_matrices(params)
        rates, vectors = np.linalg.eig(f)
        # F is C^-1 G with G symmetric, so its modes are real
        self.rates = rates.real
        self.input = np.linalg.solve(vectors.real, b)
        self.output = params["kvco"] * vectors.real[2]

    def hold(self, state, current, width):
        """(modes, excess cycles) after a constant current for the given time"""
        modes, cycles = state
        if width <= 0:
            return state
        e1 = first_integral(self.rates, width)
        e2 = second_integral(self.rates, width)
        cycles = cycles + self.output @ (modes * e1 + self.input * current * e2)
        modes = modes * np.exp(self.rates * width) + self.input * current * e1
        return modes, cycles


def step_errors(params, step, cycles):
    """phase error at the PFD (fb minus ref, seconds) at each reference edge after a step

    The pump drives one pulse a cycle as wide as that cycle's error, up for a late
    fb and down for an early one, then both sources for the reset delay. Optional
    parameters: icp_up, icp_dn, leakage (A into the filter) and t_reset (s).
    With a measured charge_law, each cycle's pulse is Icp wide enough to carry Q(e)
    instead, and the law's own charge stands for the reset, mismatch and leakage.
    """
    check(params)
    if cycles < 1:
        raise ValueError("at least one cycle is needed")
    period = 1 / params["f_ref"]
    f_vco = params["ratio"] * params["f_ref"]
    icp_up = params.get("icp_up", params["icp"])
    icp_dn = params.get("icp_dn", params["icp"])
    leakage = params.get("leakage", 0.0)
    t_reset = params.get("t_reset", 0.0)
    modes = Modes(params)

    state = (np.zeros(3), 0.0)
    errors = np.empty(cycles)
    for k in range(cycles):
        error = step - state[1] / f_vco
        errors[k] = error
        if "charge_law" in params:
            state = law_cycle(modes, state, pump_charge(error, params), params["icp"], period)
            continue
        width = min(abs(error), period - t_reset)
        pump = icp_up if error > 0 else -icp_dn
        state = modes.hold(state, pump + leakage, width)
        state = modes.hold(state, icp_up - icp_dn + leakage, t_reset)
        state = modes.hold(state, leakage, period - width - t_reset)
    return errors


def law_cycle(modes, state, charge, icp, period):
    """one reference cycle that delivers the charge as a pulse of Icp, width |Q| / Icp"""
    width = abs(charge) / icp
    if width > period:
        raise ValueError(f"{charge:.3e} C does not fit in one reference cycle at {icp:.3e} A")
    state = modes.hold(state, np.copysign(icp, charge), width)
    return modes.hold(state, 0.0, period - width)
