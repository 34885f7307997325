from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# still a KeyError for callers that look a column up and catch that
class MissingColumn(MeasureError, KeyError):
    __str__ = Exception.__str__


class Table(dict):
    def __missing__(self, name):
        raise MissingColumn(f"no column {name}")


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines")
    names = lines[0]
    try:
        rows = [[float(word) for word in line] for line in lines[1:]]
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: a row has the wrong number of columns")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if "time" in names:
        time = data[:, names.index("time")]
        if np.any(np.diff(time) < 0):
            raise MeasureError(f"{path}: time runs backwards")
        # ngspice can write a breakpoint twice; the later point stands
        data = data[np.append(np.diff(time) > 0, True)]
        if data.shape[0] < 2:
            raise MeasureError(f"{path}: too few time points")
    return Table((name, data[:, column]) for column, name in enumerate(names))


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a value is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise")
    return t, v


def crossings(t, v, level, edge="rise"):
    t, v = _check(t, v)
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    v0 = v[index]
    v1 = v[index + 1]
    return t[index] + (level - v0) * (t[index + 1] - t[index]) / (v1 - v0)


def periods(t, v, level, edge="rise"):
    return np.diff(crossings(t, v, level, edge))


def frequency(t, v, level, cycles, edge="rise"):
    edges = crossings(t, v, level, edge)
    if cycles < 1 or edges.size < cycles + 1:
        raise MeasureError(f"{edges.size} edges, {cycles} cycles wanted")
    return cycles / (edges[-1] - edges[-1 - cycles])


def amplitude(t, v, start):
    t, v = _check(t, v)
    window = v[t >= start]
    if window.size < 2:
        raise MeasureError("nothing after the start time")
    return 0.5 * (window.max() - window.min())


def duty(t, v, level, cycles):
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < cycles + 1:
        raise MeasureError(f"{rises.size} rising edges, {cycles} cycles wanted")
    start, stop = rises[-1 - cycles], rises[-1]
    inside = falls[(falls > start) & (falls < stop)]
    if inside.size != cycles:
        raise MeasureError("falling edges do not alternate with rising edges")
    highs = inside - rises[-1 - cycles:-1]
    return float(highs.sum() / (stop - start))


def delay(reference_edges, edges):
    reference_edges = np.asarray(reference_edges, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if reference_edges.size == 0 or edges.size == 0:
        raise MeasureError("no edges")
    position = np.clip(np.searchsorted(edges, reference_edges), 1, edges.size - 1)
    if edges.size == 1:
        return edges[0] - reference_edges
    before = edges[position - 1]
    after = edges[position]
    nearest = np.where(
        np.abs(reference_edges - before) <= np.abs(after - reference_edges), before, after
    )
    return nearest - reference_edges


def average(t, v, start, stop):
    t, v = _check(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start} to {stop} is outside {t[0]} to {t[-1]}")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, v)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))


def phase_deg(t, a, b, level, cycles):
    a_edges = crossings(t, a, level, "rise")
    b_edges = crossings(t, b, level, "rise")
    if a_edges.size < cycles + 1 or b_edges.size < 2:
        raise MeasureError("too few edges for a phase")
    period = np.diff(a_edges)[-cycles:]
    starts = a_edges[-1 - cycles:-1]
    following = np.searchsorted(b_edges, starts)
    if np.any(following >= b_edges.size):
        raise MeasureError("b has no edge after a's last edges")
    lag = (b_edges[following] - starts) / period
    angles = 2 * np.pi * np.mod(lag, 1.0)
    mean = np.angle(np.mean(np.exp(1j * angles)))
    return float(np.mod(np.degrees(mean), 360.0))


def farthest(values, target, period=None):
    """the value farthest from target, on a circle of the given period if one is given"""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to choose from")
    distance = np.abs(values - target)
    if period is not None:
        distance = np.mod(distance, period)
        distance = np.minimum(distance, period - distance)
    return float(values[np.argmax(distance)])


def phase_errors(reference_edges, feedback_edges):
    """fb edge minus ref edge for each reference edge; positive when fb is late"""
    return delay(reference_edges, feedback_edges)


def lock_error(errors, cycles=16):
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise MeasureError(f"{errors.size} reference cycles, {cycles} wanted")
    return float(np.max(np.abs(errors[-cycles:])))


def cycles_between(edges, start, stop):
    """fractional count of the periods of edges between two times"""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or start < edges[0] or stop > edges[-1] or stop <= start:
        raise MeasureError("the edges do not span the window")
    index = np.arange(edges.size, dtype=float)
    return float(np.interp(stop, edges, index) - np.interp(start, edges, index))


def ratio_error_ppm(oscillator_edges, feedback_edges, ratio=32, cycles=8):
    """largest deviation of oscillator periods per feedback period from the ratio"""
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if feedback_edges.size < cycles + 1:
        raise MeasureError(f"{feedback_edges.size} feedback edges, {cycles + 1} wanted")
    spans = zip(feedback_edges[-1 - cycles:-1], feedback_edges[-cycles:])
    counts = np.array([cycles_between(oscillator_edges, a, b) for a, b in spans])
    return float(np.max(np.abs(counts / ratio - 1.0)) * 1e6)


def correction_sign(errors, charges, gain_sign=1, floor=5e-12, centre=0.0):
    """1 when the net pump charge of each cycle pushes the error back to centre

    errors are fb minus ref per cycle, charges the net charge into the filter in
    the same cycles, gain_sign the sign of the oscillator's gain and centre the
    loop's lock point. Cycles within the floor of the centre carry no sign and
    are left out; -1 if any counted cycle pushes the wrong way, 0 if none is
    counted.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.size == 0:
        raise MeasureError("errors and charges must be equal, non-empty arrays")
    if not np.isfinite(centre):
        raise MeasureError("the centre is not finite")
    offsets = errors - centre
    counted = np.abs(offsets) > floor
    if not np.any(counted):
        return 0
    agree = np.sign(charges[counted]) * gain_sign == np.sign(offsets[counted])
    return 1 if np.all(agree) else -1


def charge_zero(errors, charges):
    """phase error at which the net charge of a cycle crosses zero, rising with the error

    Where the charges split cleanly by error, the zero is interpolated between
    the two cycles either side of the split. Where cycles of both signs overlap,
    a straight line is fitted through the overlap and one cycle beyond it on
    each side.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape:
        raise MeasureError("errors and charges must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasureError("a value is not finite")
    order = np.argsort(errors, kind="stable")
    errors, charges = errors[order], charges[order]
    positive = charges > 0
    if positive.all() or not positive.any():
        raise MeasureError("the cycles do not carry charge of both signs")
    first_positive = int(np.argmax(positive))
    last_negative = int(np.nonzero(~positive)[0][-1])
    if last_negative < first_positive:
        below, above = first_positive - 1, first_positive
        e0, e1, q0, q1 = errors[below], errors[above], charges[below], charges[above]
        return float(e0 - q0 * (e1 - e0) / (q1 - q0))
    band = slice(max(first_positive - 1, 0), last_negative + 2)
    if np.ptp(errors[band]) == 0:
        raise MeasureError("the overlapping cycles have one error")
    slope, intercept = np.polyfit(errors[band], charges[band], 1)
    if slope <= 0:
        raise MeasureError("the net charge does not rise with the error")
    return float(-intercept / slope)


def relative_difference(reference, compared, floor):
    """largest |compared - reference| / |reference| over the points where |reference| exceeds the floor"""
    reference = np.asarray(reference, dtype=float)
    compared = np.asarray(compared, dtype=float)
    if reference.ndim != 1 or reference.shape != compared.shape:
        raise MeasureError("reference and compared must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(compared))):
        raise MeasureError("a value is not finite")
    beyond = np.abs(reference) > floor
    if not np.any(beyond):
        raise MeasureError(f"no point exceeds the floor of {floor:.3g}")
    return float(np.max(np.abs(compared[beyond] - reference[beyond]) / np.abs(reference[beyond])))


def charges_around(t, current, reference_edges):
    """net charge of the current around each inner reference edge

    Each window runs from the midpoint before the edge to the midpoint after it,
    because a pump pulse for an early fb starts before its reference edge. The
    first and last edges get no window.
    """
    t, current = _check(t, current)
    reference_edges = np.asarray(reference_edges, dtype=float)
    if reference_edges.size < 3:
        raise MeasureError("fewer than three reference edges")
    middles = 0.5 * (reference_edges[1:] + reference_edges[:-1])
    return np.array([average(t, current, a, b) * (b - a) for a, b in zip(middles[:-1], middles[1:])])


def passing_range(values, passing, centre):
    """lowest and highest of the unbroken run of passing values around centre"""
    values = list(values)
    passing = [bool(flag) for flag in passing]
    if len(values) != len(passing) or centre not in values:
        raise MeasureError(f"{centre} is not among {len(values)} points with {len(passing)} results")
    middle = values.index(centre)
    if not passing[middle]:
        raise MeasureError(f"the point at {centre} does not pass")
    low = high = middle
    while low > 0 and passing[low - 1]:
        low -= 1
    while high < len(values) - 1 and passing[high + 1]:
        high += 1
    return values[low], values[high]
