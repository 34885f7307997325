import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

REQUIRED = ("f_ref", "ratio", "controls", "bands", "icp", "icp_code", "r1", "c1", "c2", "r3", "c3", "vmid", "window", "reverse_starts")


class PlantError(ValueError):
    pass


def check_params(params):
    if not isinstance(params, dict):
        raise PlantError("plant parameters must be a JSON object")
    missing = [key for key in REQUIRED if key not in params]
    if missing:
        raise PlantError("missing: " + " ".join(missing))
    try:
        controls = np.asarray(params["controls"], dtype=float)
        bands = np.asarray(params["bands"], dtype=float)
        scalars = {key: float(params[key]) for key in ("f_ref", "ratio", "icp", "r1", "c1", "c2", "r3", "c3", "vmid")}
        window = [float(value) for value in params["window"]]
        reverse_starts = int(params["reverse_starts"])
        icp_code = params["icp_code"]
    except (TypeError, ValueError) as error:
        raise PlantError(f"unreadable value: {error}") from None
    if controls.ndim != 1 or controls.size < 2 or np.any(np.diff(controls) <= 0):
        raise PlantError("controls must be at least two rising voltages")
    if bands.shape != (8, controls.size):
        raise PlantError(f"bands must be 8 lists of {controls.size} frequencies, got shape {bands.shape}")
    if not np.all(np.isfinite(bands)) or np.any(bands <= 0):
        raise PlantError("band frequencies must be positive")
    if np.any(np.diff(bands, axis=0) <= 0):
        raise PlantError("frequencies must rise with the band code at every control, as band search assumes")
    for key, value in scalars.items():
        if not math.isfinite(value) or value <= 0:
            raise PlantError(f"{key} must be positive, got {value}")
    if len(window) != 2 or not window[0] < scalars["vmid"] < window[1]:
        raise PlantError("window must hold two voltages either side of vmid")
    if reverse_starts < 0:
        raise PlantError("reverse_starts must not be negative")
    if isinstance(icp_code, bool) or not isinstance(icp_code, int) or not 1 <= icp_code <= 15:
        raise PlantError(f"icp_code must be a pump code from 1 to 15, got {icp_code!r}")
    return params


def load_params(path):
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except OSError as error:
        raise PlantError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise PlantError(f"{path} is not JSON: {error}") from None
    return check_params(params)


def reach_counts(params):
    # least reach of any band from vmid to either end of the window, in counts of 256 cycles
    controls = params["controls"]
    vmid = params["vmid"]
    low, high = params["window"]
    reach = min(
        min(np.interp(vmid, controls, band) - np.interp(low, controls, band),
            np.interp(high, controls, band) - np.interp(vmid, controls, band))
        for band in params["bands"]
    )
    count = params["f_ref"] * params["ratio"] / 256
    return int(max(0, min(15, reach // count)))


@dataclass
class Controls:
    en_bias: int = 0
    en_vco: int = 0
    rst_div: int = 1
    preset: int = 1
    band: int = 0
    icp: int = 0


@dataclass
class Cycle:
    # fb edges as (seconds after the reference edge, level)
    edges: list = field(default_factory=list)
    pwin: int = 0
    order: int = 0


# pump node with R1 C1 and C2 to ground, then R3 into C3 on vctrl
class LoopFilter:
    def __init__(self, r1, c1, c2, r3, c3):
        a = np.array([
            [-1 / (r1 * c1), 1 / (r1 * c1), 0.0],
            [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2)],
            [0.0, 1 / (r3 * c3), -1 / (r3 * c3)],
        ])
        self.b = np.array([0.0, 1 / c2, 0.0])
        eigenvalues, vectors = np.linalg.eig(a)
        self.eigenvalues = eigenvalues.real
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)
        self.b_modal = self.inverse @ self.b

    def step(self, state, current, duration):
        if duration <= 0:
            return state
        decay = np.exp(self.eigenvalues * duration)
        # the network has one pole at DC, where the integral of the exponential is the duration itself
        with np.errstate(divide="ignore", invalid="ignore"):
            integral = np.where(np.abs(self.eigenvalues) * duration < 1e-12, duration, (decay - 1) / self.eigenvalues)
        modal = self.inverse @ state
        return self.vectors @ (decay * modal + integral * self.b_modal * current)


class Plant:
    def __init__(self, params):
        check_params(params)
        self.period = 1 / float(params["f_ref"])
        self.ratio = float(params["ratio"])
        self.controls = np.asarray(params["controls"], dtype=float)
        self.bands = np.asarray(params["bands"], dtype=float)
        self.icp = float(params["icp"])
        self.icp_code = int(params["icp_code"])
        self.vmid = float(params["vmid"])
        self.window = tuple(float(value) for value in params["window"])
        self.rails = tuple(params.get("rails", (0.2, 1.6)))
        self.pwin_window = float(params.get("pwin_window", 1e-9))
        self.reverse_ratio = float(params.get("reverse_ratio", 1.08))
        self.reverse_starts = int(params["reverse_starts"])
        self.filter = LoopFilter(*(float(params[key]) for key in ("r1", "c1", "c2", "r3", "c3")))
        self.offset = 0.0
        self.state = np.full(3, self.vmid)
        self.time = 0.0
        self.running = False
        self.reversed = False
        self.phase = 0.0
        self.level = 0
        self.pump = 0
        self.pump_since = 0.0
        self.starts = 0

    @property
    def vctrl(self):
        return float(self.state[2])

    def frequency(self, band, vctrl):
        frequency = float(np.interp(vctrl, self.controls, self.bands[band])) + self.offset
        return frequency * self.reverse_ratio if self.reversed else frequency

    def reverse(self):
        if self.running:
            self.reversed = True

    def cycle(self, controls, reference=True):
        result = Cycle()
        start = self.time
        end = start + self.period
        wide = False

        # oscillator and divider
        powered = bool(controls.en_bias and controls.en_vco)
        if powered and not self.running:
            self.starts += 1
            self.reversed = self.reverse_starts > 0
            if self.reversed:
                self.reverse_starts -= 1
        self.running = powered
        if not powered:
            self.reversed = False
        if controls.rst_div or not powered:
            self.phase = 0.0
            if self.level:
                result.edges.append((0.0, 0))
            self.level = 0
        counting = powered and not controls.rst_div

        # reference edge at the start of the cycle
        if controls.en_bias and reference:
            if self.pump < 0:
                wide |= self.close_pulse(start)
            elif self.pump == 0:
                self.pump = 1
                self.pump_since = start
        current_unit = self.icp / self.icp_code * controls.icp if controls.en_bias else 0.0

        now = start
        while now < end:
            rate = self.frequency(controls.band, self.vctrl) / self.ratio if counting else 0.0
            if rate > 0:
                # next half cycle of fb
                to_edge = (math.floor(self.phase * 2) + 1 - self.phase * 2) / (2 * rate)
            else:
                to_edge = math.inf
            step = min(to_edge, end - now)
            self.advance(controls, current_unit, step)
            now += step
            half = math.floor(self.phase * 2)
            self.phase += rate * step

            # an edge that rounding carries just past the end of the cycle is still an edge
            if step == to_edge:
                self.phase = (half + 1) / 2
            for boundary in range(half + 1, math.floor(self.phase * 2) + 1):
                self.level = 1 if boundary % 2 == 0 else 0
                result.edges.append((now - start, self.level))
                if self.level and controls.en_bias:
                    if self.pump > 0:
                        wide |= self.close_pulse(now)
                    elif self.pump == 0:
                        self.pump = -1
                        self.pump_since = now
        self.time = end

        if self.pump and end - self.pump_since > self.pwin_window:
            wide = True
        result.pwin = int(wide)
        result.order = int(self.running and not self.reversed)
        return result

    def close_pulse(self, now):
        width = now - self.pump_since
        self.pump = 0
        return width > self.pwin_window

    def advance(self, controls, current_unit, duration):
        if controls.preset:
            self.state[:] = self.vmid
            return
        self.state = self.filter.step(self.state, self.pump * current_unit, duration)
        np.clip(self.state, self.rails[0], self.rails[1], out=self.state)
