import numpy as np
from scipy import constants

from model import loop

# integration band of the jitter row
BAND = (10e3, 62.5e6)
POINTS = 2000

BOLTZMANN = constants.k

# what each kind of source is, and its unit
KINDS = {
    "oscillator": "open-loop phase noise of the oscillator, rad^2/Hz",
    "frequency": "frequency noise at the oscillator, Hz^2/Hz",
    "pump": "current noise at the pump output, A^2/Hz",
    "reference": "phase noise at the PFD inputs in reference radians, rad^2/Hz",
    "resistors": "thermal noise of the filter's R1 and R3 at a temperature in kelvin",
}


class NoiseError(ValueError):
    pass


def isf_phase_noise(offsets, isf, qmax, white, flicker=0.0):
    """single-sided phase noise S_phi (rad^2/Hz) that one node's noise current gives

    isf holds the impulse sensitivity function at equally spaced phases of one cycle.
    The current noise at each phase is white + flicker / f (A^2/Hz), so a cyclostationary
    source weights the ISF by its own level at that phase. White noise folds in through
    the rms of the weighted ISF, flicker noise through its mean.
    """
    f = np.asarray(offsets, dtype=float)
    gamma = np.asarray(isf, dtype=float)
    white = np.broadcast_to(np.asarray(white, dtype=float), gamma.shape)
    flicker = np.broadcast_to(np.asarray(flicker, dtype=float), gamma.shape)
    if gamma.ndim != 1 or gamma.size < 4:
        raise NoiseError("the ISF needs at least four phases of one cycle")
    if not (np.all(np.isfinite(gamma)) and np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))):
        raise NoiseError("the ISF or a noise density is not finite")
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("a noise density is negative")
    if not qmax > 0:
        raise NoiseError("qmax must be positive")
    if np.any(f <= 0):
        raise NoiseError("offsets must be positive")

    gamma_white_sq = np.mean(gamma**2 * white)
    gamma_flicker_sq = np.mean(gamma * np.sqrt(flicker)) ** 2
    return (gamma_white_sq + gamma_flicker_sq / f) / (4 * np.pi**2 * qmax**2 * f**2)


def upconverted(offsets, isf, qmax, level, shape):
    """phase noise (rad^2/Hz) from slow noise at one node whose density at each phase
    of the cycle is level (A^2/Hz) times one common shape over the offsets

    Slow noise sees the ISF's mean, weighted by the noise amplitude at each phase.
    isf_phase_noise's flicker term is the case shape = f_level / f.
    """
    f = np.asarray(offsets, dtype=float)
    gamma = np.asarray(isf, dtype=float)
    level = np.broadcast_to(np.asarray(level, dtype=float), gamma.shape)
    shape = np.asarray(shape, dtype=float)
    if gamma.ndim != 1 or gamma.size < 4:
        raise NoiseError("the ISF needs at least four phases of one cycle")
    if shape.shape != f.shape:
        raise NoiseError("the shape must have one value an offset")
    if not (np.all(np.isfinite(gamma)) and np.all(np.isfinite(level)) and np.all(np.isfinite(shape))):
        raise NoiseError("the ISF, a level or the shape is not finite")
    if np.any(level < 0) or np.any(shape < 0):
        raise NoiseError("a noise density is negative")
    if not qmax > 0 or np.any(f <= 0):
        raise NoiseError("qmax and the offsets must be positive")
    return np.mean(gamma * np.sqrt(level)) ** 2 * shape / (4 * np.pi**2 * qmax**2 * f**2)


def edge_phase_noise(offsets, variance, flicker, rate):
    """phase noise at the PFD (reference rad^2/Hz) of an edge whose timing error is drawn
    once a reference cycle, with a white variance (s^2) and a flicker part of flicker / f
    (s^2/Hz)

    A white sequence sampled at the reference rate spreads its variance evenly to half
    that rate, so its single-sided density is 2 variance / rate.
    """
    f = np.asarray(offsets, dtype=float)
    if not (np.isfinite(variance) and np.isfinite(flicker)) or variance < 0 or flicker < 0:
        raise NoiseError("an edge's variance and flicker part must be finite and not negative")
    if not rate > 0 or np.any(f <= 0):
        raise NoiseError("the rate and the offsets must be positive")
    return (2 * np.pi * rate) ** 2 * (2 * variance / rate + flicker / f)


def ssb_dbc(s_phi):
    """L(f) in dBc/Hz from the single-sided phase noise"""
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


def integrate(offsets, s_phi, band=BAND):
    """rms phase (rad) of a single-sided phase noise over the band, trapezoids in f"""
    f = np.asarray(offsets, dtype=float)
    s = np.asarray(s_phi, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise NoiseError("offsets and densities must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise NoiseError("an offset or a density is not finite")
    if np.any(np.diff(f) <= 0):
        raise NoiseError("offsets must rise")
    if np.any(s < 0):
        raise NoiseError("a density is negative")
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise NoiseError(f"offsets {f[0]:.3g} to {f[-1]:.3g} Hz do not cover {band[0]:.3g} to {band[1]:.3g} Hz")
    inside = (f >= band[0]) & (f <= band[1])
    grid = np.concatenate(([band[0]], f[inside], [band[1]]))
    values = np.interp(grid, f, s)
    return float(np.sqrt(np.trapezoid(values, grid)))


def grid(band=BAND, points=POINTS):
    return np.geomspace(band[0], band[1], points)


def tabulated(source, f):
    """a source's density at f, log-log between its points"""
    try:
        offsets = np.asarray(source["offsets"], dtype=float)
        density = np.asarray(source["density"], dtype=float)
    except KeyError as error:
        raise NoiseError(f"a source has no {error}") from None
    except (TypeError, ValueError):
        raise NoiseError("a source's offsets or density are not numbers") from None
    if offsets.ndim != 1 or offsets.shape != density.shape or offsets.size < 2:
        raise NoiseError("offsets and density must be equal lists of two or more")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(density))):
        raise NoiseError("an offset or a density is not finite")
    if np.any(offsets <= 0) or np.any(np.diff(offsets) <= 0):
        raise NoiseError("offsets must be positive and rise")
    if np.any(density <= 0):
        raise NoiseError("a density is not positive")
    if offsets[0] > f[0] * (1 + 1e-9) or offsets[-1] < f[-1] * (1 - 1e-9):
        raise NoiseError(f"offsets {offsets[0]:.3g} to {offsets[-1]:.3g} Hz do not cover the band")
    return np.exp(np.interp(np.log(f), np.log(offsets), np.log(density)))


def resistor_transfer(s, params):
    """vctrl per volt of thermal noise in series with R1 and with R3, pump open"""
    r1, c1, c2, r3, c3 = (params[name] for name in ("r1", "c1", "c2", "r3", "c3"))
    zero_branch = r1 + 1 / (s * c1)
    ripple_branch = r3 + 1 / (s * c3)

    # R1 sees C2 and the ripple branch in parallel, then R3 and C3 divide
    rest = 1 / (s * c2 + 1 / ripple_branch)
    through_r1 = rest / (rest + zero_branch) / (1 + s * r3 * c3)

    # R3 sees C3 on one side and the zero branch with C2 on the other
    node_in = 1 / (s * c2 + 1 / zero_branch)
    through_r3 = (1 / (s * c3)) / (1 / (s * c3) + r3 + node_in)
    return through_r1, through_r3


def output_noise(source, f, params):
    """a source's phase noise at the oscillator output (rad^2/Hz), loop closed"""
    if not isinstance(source, dict):
        raise NoiseError("a source must be a table of kind, offsets and density")
    kind = source.get("kind")
    if kind not in KINDS:
        raise NoiseError(f"unknown source kind {kind!r}")
    s = 2j * np.pi * f
    g = loop.open_loop(s, params)
    n = params["ratio"]
    high_pass = np.abs(1 / (1 + g)) ** 2
    low_pass = np.abs(g / (1 + g)) ** 2

    if kind == "resistors":
        try:
            temperature = float(source.get("temperature", np.nan))
        except (TypeError, ValueError):
            raise NoiseError("the resistors' temperature is not a number") from None
        if not np.isfinite(temperature) or temperature <= 0:
            raise NoiseError("the resistors need a temperature in kelvin")
        through_r1, through_r3 = resistor_transfer(s, params)
        s_vctrl = 4 * BOLTZMANN * temperature * (
            params["r1"] * np.abs(through_r1) ** 2 + params["r3"] * np.abs(through_r3) ** 2
        )
        return s_vctrl * (params["kvco"] / f) ** 2 * high_pass

    density = tabulated(source, f)
    if kind == "oscillator":
        return density * high_pass
    if kind == "frequency":
        return density / f**2 * high_pass
    if kind == "pump":
        return density * (2 * np.pi * n / loop.detector_current(params)) ** 2 * low_pass
    return density * n**2 * low_pass


def jitter(sources, params):
    """integrated rms jitter (s) over the band and each source's share of its variance"""
    if not sources:
        raise NoiseError("no noise source")
    loop.check(params)
    f = grid()
    period = 1 / (params["ratio"] * params["f_ref"])

    spectra = {name: output_noise(source, f, params) for name, source in sources.items()}
    variances = {name: integrate(f, spectrum) ** 2 for name, spectrum in spectra.items()}
    total = sum(variances.values())
    if not total > 0:
        raise NoiseError("the sources integrate to no noise")
    return {
        "jitter": float(np.sqrt(total) * period / (2 * np.pi)),
        "shares": {name: variance / total for name, variance in variances.items()},
        "parts": {name: float(np.sqrt(variance) * period / (2 * np.pi)) for name, variance in variances.items()},
        "offsets": f,
        "spectra": spectra,
    }
