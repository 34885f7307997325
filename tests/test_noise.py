import sys
import threading
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from model import loop as loop_model
from model import noise as noise_model

import noise as noise_bench
import noise_decks
import spice
from measure import MeasureError
from model.noise import NoiseError
from spice import SimulationError

F0 = 4e9
LOW, HIGH = noise_model.BAND
PARAMS = dict(icp=200e-6, kvco=450e6, ratio=32, f_ref=125e6, r1=7e3, c1=60e-12, c2=1.2e-12, r3=1.1e3, c3=1.8e-12)


def open_loop_of(gain):
    """a loop whose open-loop gain is one constant, so every transfer is known"""
    return SimpleNamespace(
        check=lambda params: params,
        open_loop=lambda s, params: np.full(np.shape(s), gain, dtype=complex),
        detector_current=loop_model.detector_current,
    )


def flat(kind, level):
    return {"kind": kind, "offsets": [1e3, 1e9], "density": [level, level]}


def seconds(variance):
    return np.sqrt(variance) / (2 * np.pi * F0)


# impulse sensitivity to phase noise


def test_white_noise_through_a_sinusoidal_isf_matches_hajimiri():
    x = 2 * np.pi * np.arange(64) / 64
    amplitude, dc = 0.8, 0.1
    white, qmax, f = 1e-22, 1e-12, 1e6
    s_phi = noise_model.isf_phase_noise(f, amplitude * np.cos(x) + dc, qmax, white)

    # L = rms^2 (i^2/df) / (2 qmax^2 dw^2), and S_phi is twice L
    rms_squared = amplitude**2 / 2 + dc**2
    ssb = rms_squared * white / (2 * qmax**2 * (2 * np.pi * f) ** 2)
    assert s_phi == pytest.approx(2 * ssb, rel=1e-9)
    assert noise_model.ssb_dbc(s_phi) == pytest.approx(10 * np.log10(ssb), abs=1e-9)


def test_flicker_noise_is_upconverted_by_the_isf_mean():
    x = 2 * np.pi * np.arange(64) / 64
    dc, flicker, qmax, f = 0.15, 1e-13, 1e-12, 1e5
    s_phi = noise_model.isf_phase_noise(f, 0.8 * np.cos(x) + dc, qmax, 0.0, flicker)

    # Hajimiri's 1/f^3 region with c0 = 2 dc and (i^2/df) w_corner = 2 pi flicker
    c0 = 2 * dc
    ssb = c0**2 * 2 * np.pi * flicker / (8 * qmax**2 * (2 * np.pi * f) ** 3)
    assert s_phi == pytest.approx(2 * ssb, rel=1e-9)


def test_an_isf_without_mean_upconverts_no_flicker():
    x = 2 * np.pi * np.arange(64) / 64
    with_mean = noise_model.isf_phase_noise(1e5, np.cos(x) + 0.1, 1e-12, 0.0, 1e-13)
    without = noise_model.isf_phase_noise(1e5, np.cos(x), 1e-12, 0.0, 1e-13)
    assert without < 1e-9 * with_mean


def test_noise_on_half_the_cycle_weights_the_isf():
    x = 2 * np.pi * np.arange(4000) / 4000
    on = (np.cos(x) > 0).astype(float)
    s_phi = noise_model.isf_phase_noise(1e6, np.cos(x), 1.0, 1e-22 * on)
    # the mean of cos^2 over the half cycle where the noise is on is 1/4, not 1/2
    assert s_phi == pytest.approx(0.25 * 1e-22 / (4 * np.pi**2 * 1e12), rel=1e-3)


def test_slow_noise_of_any_shape_sees_the_isf_mean():
    x = 2 * np.pi * np.arange(64) / 64
    isf = 0.8 * np.cos(x) + 0.15
    f = np.geomspace(1e3, 1e8, 11)
    flicker = noise_model.isf_phase_noise(f, isf, 1e-12, 0.0, 1e-13)
    same = noise_model.upconverted(f, isf, 1e-12, 1e-13 / 1e3, 1e3 / f)
    assert same == pytest.approx(flicker, rel=1e-9)
    # a level on half the cycle only halves the mean in amplitude
    half = noise_model.upconverted(f, np.ones(64), 1.0, (np.arange(64) < 32).astype(float), np.ones(f.size))
    assert half == pytest.approx(0.25 / (4 * np.pi**2 * f**2), rel=1e-9)
    with pytest.raises(NoiseError):
        noise_model.upconverted(f, isf, 1.0, 1.0, np.ones(3))


def test_isf_refuses_bad_input():
    x = 2 * np.pi * np.arange(16) / 16
    with pytest.raises(NoiseError):
        noise_model.isf_phase_noise(1e6, np.cos(x), 0.0, 1e-22)
    with pytest.raises(NoiseError):
        noise_model.isf_phase_noise(1e6, np.cos(x), 1.0, -1e-22)
    with pytest.raises(NoiseError):
        noise_model.isf_phase_noise(1e6, np.full(16, np.nan), 1.0, 1e-22)
    with pytest.raises(NoiseError):
        noise_model.isf_phase_noise(1e6, [1.0, 2.0], 1.0, 1e-22)


# integration


def test_integral_of_white_and_of_falling_noise():
    f = noise_model.grid()
    assert noise_model.integrate(f, np.full(f.size, 1e-12)) == pytest.approx(np.sqrt(1e-12 * (HIGH - LOW)), rel=1e-9)
    falling = noise_model.integrate(f, 1e-2 / f**2)
    assert falling == pytest.approx(np.sqrt(1e-2 * (1 / LOW - 1 / HIGH)), rel=1e-3)


def test_integral_refuses_a_spectrum_that_misses_the_band():
    f = np.geomspace(1e5, 1e8, 100)
    with pytest.raises(NoiseError):
        noise_model.integrate(f, np.ones(f.size))
    f = noise_model.grid()
    with pytest.raises(NoiseError):
        noise_model.integrate(f, np.where(f > 1e6, np.nan, 1.0))
    with pytest.raises(NoiseError):
        noise_model.integrate(f[::-1], np.ones(f.size))


# jitter through the loop


def test_open_loop_passes_the_oscillator_noise_whole(monkeypatch):
    monkeypatch.setattr(noise_model, "loop", open_loop_of(0.0))
    result = noise_model.jitter({"vco": flat("oscillator", 1e-12)}, PARAMS)
    assert result["jitter"] == pytest.approx(seconds(1e-12 * (HIGH - LOW)), rel=1e-6)
    assert result["shares"] == {"vco": pytest.approx(1.0)}


def test_frequency_noise_integrates_as_phase_noise_over_f_squared(monkeypatch):
    monkeypatch.setattr(noise_model, "loop", open_loop_of(0.0))
    result = noise_model.jitter({"bias": flat("frequency", 100.0)}, PARAMS)
    assert result["jitter"] == pytest.approx(seconds(100.0 * (1 / LOW - 1 / HIGH)), rel=1e-3)


def test_high_loop_gain_multiplies_reference_and_pump_noise(monkeypatch):
    monkeypatch.setattr(noise_model, "loop", open_loop_of(1e9))
    reference = noise_model.jitter({"divider": flat("reference", 1e-15)}, PARAMS)
    assert reference["jitter"] == pytest.approx(seconds(32**2 * 1e-15 * (HIGH - LOW)), rel=1e-6)
    pump = noise_model.jitter({"pump": flat("pump", 1e-23)}, PARAMS)
    gain = 2 * np.pi * 32 / PARAMS["icp"]
    assert pump["jitter"] == pytest.approx(seconds(gain**2 * 1e-23 * (HIGH - LOW)), rel=1e-6)
    # a measured charge slope of twice Icp halves the pump's share in band
    steeper = noise_model.jitter({"pump": flat("pump", 1e-23)}, {**PARAMS, "charge_slope": 2 * PARAMS["icp"]})
    assert steeper["jitter"] == pytest.approx(pump["jitter"] / 2, rel=1e-6)
    # the oscillator's own noise is held down by the same gain
    vco = noise_model.jitter({"vco": flat("oscillator", 1e-12)}, PARAMS)
    assert vco["jitter"] < 1e-6 * seconds(1e-12 * (HIGH - LOW))


def test_resistor_transfers_divide_by_the_capacitors_at_low_frequency():
    through_r1, through_r3 = noise_model.resistor_transfer(2j * np.pi * 1.0, PARAMS)
    total = PARAMS["c1"] + PARAMS["c2"] + PARAMS["c3"]
    assert abs(through_r1) == pytest.approx(PARAMS["c1"] / total, rel=1e-4)
    assert abs(through_r3) == pytest.approx((PARAMS["c1"] + PARAMS["c2"]) / total, rel=1e-4)


def test_resistor_noise_is_four_k_t_r(monkeypatch):
    monkeypatch.setattr(noise_model, "loop", open_loop_of(0.0))
    cold = noise_model.jitter({"filter": {"kind": "resistors", "temperature": 150.0}}, PARAMS)
    hot = noise_model.jitter({"filter": {"kind": "resistors", "temperature": 300.0}}, PARAMS)
    assert hot["jitter"] / cold["jitter"] == pytest.approx(np.sqrt(2), rel=1e-9)
    doubled = noise_model.jitter({"filter": {"kind": "resistors", "temperature": 150.0}}, dict(PARAMS, r1=14e3, r3=2.2e3))
    assert doubled["jitter"] > cold["jitter"]


def test_shares_do_not_depend_on_the_order_of_the_sources():
    large = flat("oscillator", 1e-10)
    small = flat("pump", 1e-24)
    first = noise_model.jitter({"vco": large, "pump": small}, PARAMS)
    second = noise_model.jitter({"pump": small, "vco": large}, PARAMS)
    assert first["jitter"] == pytest.approx(second["jitter"], rel=1e-12)
    assert first["shares"] == pytest.approx(second["shares"], rel=1e-12)
    assert first["shares"]["vco"] > first["shares"]["pump"]
    assert sum(first["shares"].values()) == pytest.approx(1.0)
    assert first["jitter"] ** 2 == pytest.approx(sum(part**2 for part in first["parts"].values()), rel=1e-9)


@pytest.mark.parametrize(
    "sources",
    [
        {},
        {"vco": {"kind": "oscillator", "offsets": [1e3, 1e9]}},
        {"vco": {"kind": "oscillator", "offsets": [1e3, 1e9], "density": ["high", "low"]}},
        {"vco": {"kind": "thermal", "offsets": [1e3, 1e9], "density": [1.0, 1.0]}},
        {"vco": {"kind": "oscillator", "offsets": [1e5, 1e9], "density": [1.0, 1.0]}},
        {"vco": {"kind": "oscillator", "offsets": [1e3, 1e9], "density": [1.0, np.nan]}},
        {"vco": {"kind": "oscillator", "offsets": [1e3, 1e9], "density": [1.0, -1.0]}},
        {"filter": {"kind": "resistors"}},
        {"vco": [1.0, 2.0]},
    ],
)
def test_missing_or_garbled_sources_fail(sources):
    with pytest.raises(NoiseError):
        noise_model.jitter(sources, PARAMS)


def test_missing_loop_parameter_fails():
    params = dict(PARAMS)
    del params["c3"]
    with pytest.raises(ValueError):
        noise_model.jitter({"vco": flat("oscillator", 1e-12)}, params)


# bench measurements


def edges_with_step(delay, period=249.6e-12, kick_cycle=10.3):
    edges = 1e-9 + period * np.arange(40)
    kick = edges[0] + kick_cycle * period
    edges = np.where(edges > kick, edges + delay, edges)
    # the cycles right after a kick ring and must not be read
    settling = (edges > kick) & (edges < kick + noise_bench.SETTLE * period)
    edges = np.where(settling, edges + 3 * delay, edges)
    return edges, kick, period


@pytest.mark.parametrize("delay", [0.5e-12, -0.2e-12])
def test_kick_response_reads_the_step_and_its_sign(delay):
    edges, kick, period = edges_with_step(delay)
    phase, shift = noise_bench.kick_response(edges, kick, edges[-1] + 1e-12, noise_bench.SETTLE * period)
    assert phase == pytest.approx(0.3 * 2 * np.pi, abs=1e-6)
    assert shift == pytest.approx(-2 * np.pi * delay / period, rel=1e-6)


def test_kick_response_leaves_a_drifting_period_out():
    # the period shortens by 0.02 ps a cycle; a fit with one period reads 4.7 ps here
    edges, kick, period = edges_with_step(0.3e-12)
    cycles = np.arange(edges.size)
    edges = edges - 0.5 * 0.02e-12 * cycles * (cycles - 1)
    kick = kick - 0.5 * 0.02e-12 * 10.3 * 9.3
    _, shift = noise_bench.kick_response(edges, kick, edges[-1] + 1e-12, noise_bench.SETTLE * period)
    assert -shift * period / (2 * np.pi) == pytest.approx(0.3e-12, rel=0.05)


def test_kick_response_leaves_out_an_edge_under_the_kick():
    # the kick centre falls 2.5 ps after an edge that it has already moved by half the step
    edges, kick, period = edges_with_step(0.4e-12, kick_cycle=10.01)
    last = np.nonzero(edges < kick)[0][-1]
    edges[last] += 0.2e-12
    _, shift = noise_bench.kick_response(edges, kick, edges[-1] + 1e-12, noise_bench.SETTLE * period, guard=3e-12)
    assert -shift * period / (2 * np.pi) == pytest.approx(0.4e-12, rel=0.02)
    _, unguarded = noise_bench.kick_response(edges, kick, edges[-1] + 1e-12, noise_bench.SETTLE * period)
    assert abs(-unguarded * period / (2 * np.pi) - 0.4e-12) > 0.1e-12


def test_kick_response_needs_edges_on_both_sides():
    edges, kick, period = edges_with_step(0.5e-12)
    with pytest.raises(MeasureError):
        noise_bench.kick_response(edges, kick, kick + 3 * period, noise_bench.SETTLE * period)
    with pytest.raises(MeasureError):
        noise_bench.kick_response(edges[edges > kick], kick, edges[-1] + 1e-12, noise_bench.SETTLE * period)


def test_scattered_kicks_make_an_even_isf():
    phases = np.mod(1.0 + 2 * np.pi * np.arange(30) / 29.3, 2 * np.pi)
    grid, isf = noise_bench.uniform_isf(phases, np.sin(phases), points=20)
    assert grid == pytest.approx(2 * np.pi * np.arange(20) / 20)
    assert isf == pytest.approx(np.sin(grid), abs=0.03)
    with pytest.raises(MeasureError):
        noise_bench.uniform_isf([0.1, 0.1, 1.0, 2.0], [1.0, 1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        noise_bench.uniform_isf([0.1, 1.0, 2.0], [1.0, 2.0, 3.0])


def test_gated_pump_noise():
    offsets = np.geomspace(1e3, 1e9, 31)
    duty = 0.04
    on_time = duty / noise_bench.REFERENCE
    white = noise_bench.gated(offsets, np.full(offsets.size, 1e-22), on_time)
    assert white == pytest.approx(duty * 1e-22 * np.ones(offsets.size), rel=1e-9)
    # flicker far above the white level passes at the square of the duty cycle
    flicker = noise_bench.gated(offsets, 1e-22 + 1e-10 / offsets, on_time)
    assert flicker[0] == pytest.approx(duty**2 * (1e-22 + 1e-13), rel=1e-3)
    with pytest.raises(MeasureError):
        noise_bench.gated(offsets, np.ones(offsets.size), 2 / noise_bench.REFERENCE)
    with pytest.raises(MeasureError):
        noise_bench.gated(offsets[:20], np.ones(20), on_time)


@pytest.mark.parametrize("background", ["white", "falling"])
def test_peak_window_finds_a_resonance(background):
    f = np.geomspace(1e3, 1e8, 101)
    base = np.full(f.size, 1e-20) if background == "white" else 1e-14 / f
    resonance = 1e-18 / (1 + (20 * (f / 2.04e6 - 2.04e6 / f)) ** 2)
    low, high = noise_bench.peak_window(f, base + resonance)
    assert low < 2.04e6 < high
    assert high / low == pytest.approx(noise_bench.PEAK_SPAN**2)
    with pytest.raises(MeasureError):
        noise_bench.peak_window(f[:5], base[:5])


def test_coarse_and_fine_sweeps_merge_in_order(tmp_path):
    write_table(tmp_path / "coarse.txt", {"frequency": np.array([1e3, 1e6, 1e8]), "onoise_spectrum": np.array([3.0, 2.0, 1.0])})
    write_table(tmp_path / "fine.txt", {"frequency": np.array([8e5, 1e6, 1.2e6]), "onoise_spectrum": np.array([5.0, 6.0, 5.0])})
    f, density = noise_bench.read_density(tmp_path / "coarse.txt", tmp_path / "fine.txt")
    assert f == pytest.approx([1e3, 8e5, 1e6, 1.2e6, 1e8])
    assert density == pytest.approx([9.0, 25.0, 36.0, 25.0, 1.0])
    write_table(tmp_path / "zero.txt", {"frequency": np.array([1e3, 1e6]), "onoise_spectrum": np.array([0.0, 1.0])})
    with pytest.raises(MeasureError):
        noise_bench.read_density(tmp_path / "zero.txt")


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_coil_copy_has_its_temperature_written_in():
    netlist = (
        ".subckt other a b\nr1 a b 1k\n.ends other\n"
        ".subckt coil a b ct vdd vss\n"
        "r_a na ct r={2*pi*1*(1 + 3.5e-3*(temper - 27))}\n"
        ".ends coil\n"
    )
    text = noise_decks.thermal_coil(netlist, 125.0)
    assert text.startswith(".subckt coil_thermal a b ct vdd vss")
    assert "temper" not in text
    assert "(125)" in text and ".param pi=" in text
    assert text.rstrip().endswith(".ends coil_thermal")
    assert "other" not in text
    with pytest.raises(SimulationError):
        noise_decks.thermal_coil(".subckt other a b\n.ends other\n", 125.0)


def pulses(t, period, start, width):
    position = np.mod(t - start, period)
    return np.where(position < width, 1.8, 0.0)


def test_overlap_is_the_mean_pulse_width(tmp_path):
    period = 1 / noise_bench.REFERENCE
    t = np.arange(0, 3 * period + 1e-9, 1e-12)
    write_table(
        tmp_path / "overlap.txt",
        {"time": t, "v(up)": pulses(t, period, 1.1e-9, 150e-12), "v(dn)": pulses(t, period, 1.1e-9, 170e-12)},
    )
    assert noise_bench.measure_overlap(tmp_path / "overlap.txt", 1.8) == pytest.approx(160e-12, abs=2e-12)

    write_table(tmp_path / "stuck.txt", {"time": t, "v(up)": np.where(t > 2e-9, 1.8, 0.0), "v(dn)": pulses(t, period, 1.1e-9, 170e-12)})
    with pytest.raises(MeasureError):
        noise_bench.measure_overlap(tmp_path / "stuck.txt", 1.8)
    (tmp_path / "garbled.txt").write_text("time v(up) v(dn)\n0 0 x\n1e-9 0 0\n")
    with pytest.raises(MeasureError):
        noise_bench.measure_overlap(tmp_path / "garbled.txt", 1.8)


def test_section_gains_add_up_to_kvco():
    nominal = 4.0e9
    shifted = nominal + noise_decks.SHIFT * np.array([-90e6, -190e6, -210e6])
    assert noise_bench.section_gains(nominal, shifted, 490e6) == pytest.approx([-90e6, -190e6, -210e6])
    # a gain of the wrong sign, a sum far from Kvco and a missing section all fail
    with pytest.raises(MeasureError):
        noise_bench.section_gains(nominal, nominal + noise_decks.SHIFT * np.array([90e6, -190e6, -210e6]), 490e6)
    with pytest.raises(MeasureError):
        noise_bench.section_gains(nominal, shifted, 245e6)
    with pytest.raises(MeasureError):
        noise_bench.section_gains(nominal, shifted[:2], 490e6)


OSCILLATOR_DECK = """* vco
xqvco i_p i_n q_p q_n vctrl band0 band1 band2 vb_var0 vb_var1 vb_var2 ib_vco en preset vdd vss qvco
xcoil_i i_p i_n vdd vdd vss coil
xcoil_q q_p q_n vdd vdd vss coil
.ic v(i_p)=1.825 v(i_n)=1.775
.options method=trap
.end
"""


def test_pump_code_follows_the_current():
    assert noise_bench.pump_code({"icp": 200e-6}) == 4
    assert noise_bench.pump_code({"icp": 181e-6}) == 4
    assert noise_bench.pump_code({"icp": 181e-6, "code": 5}) == 5
    with pytest.raises(MeasureError):
        noise_bench.pump_code({"icp": 1e-3})
    with pytest.raises(MeasureError):
        noise_bench.pump_code({"icp": 10e-6})
    with pytest.raises(MeasureError):
        noise_bench.pump_code({"icp": 200e-6, "code": 0})


def test_pushing_is_frequency_per_tail_current_and_gate_voltage():
    raised = {"frequency": 4.001e9, "tail_current": 7.1e-3, "tail_gate": 0.702}
    lowered = {"frequency": 4.003e9, "tail_current": 6.9e-3, "tail_gate": 0.698}
    push = noise_bench.pushing(raised, lowered)
    assert push["per_ampere"] == pytest.approx(-2e6 / 0.2e-3)
    assert push["per_volt"] == pytest.approx(-2e6 / 4e-3)
    with pytest.raises(MeasureError):
        noise_bench.pushing(lowered, raised)


def test_weighted_sum_keeps_correlation(tmp_path):
    # one resistor reaches two weighted nodes, two others one node each
    k, temperature = 1.380649e-23, 300.15
    resistors = {"c": 1e3, "a": 2e3, "b": 3e3}
    deck = "\n".join([
        "weighted sum of correlated and independent sources",
        f".options temp={temperature - 273.15}",
        "rc c 0 1k",
        "ra a 0 2k",
        "rb b 0 3k",
        "ex x 0 c 0 1",
        "ey y 0 c 0 1",
        "vin in 0 dc 0 ac 1",
        noise_decks.weighted_sum("sum", ["x", "y", "a", "b", "in"], [1.0, 2.0, 3.0, -1.0, 1.0]),
        ".control",
        *noise_decks.noise_lines("sum", "vin", "lin 3 1e3 1e4", "weighted"),
        ".endc",
        ".end",
        "",
    ])
    spice.run(tmp_path, "weighted", deck)
    _, density = noise_bench.read_density(tmp_path / "weighted.txt")
    white = 4 * k * temperature
    correlated = (1.0 + 2.0) ** 2 * white * resistors["c"]
    expected = correlated + 3.0**2 * white * resistors["a"] + 1.0**2 * white * resistors["b"]
    assert density == pytest.approx(expected, rel=0.01)
    # rc's two copies added in power, as if independent, would read 20 % low
    independent = expected - correlated + (1.0 + 2.0**2) * white * resistors["c"]
    assert density[0] > 1.15 * independent


def test_linearity_reads_doubled_kicks_against_their_neighbours():
    phases = np.linspace(0, 2 * np.pi, 20, endpoint=False)
    sensitivities = np.sin(phases)
    doubled_phases = np.array([0.5, 1.6, 4.0])
    departures = noise_bench.linearity(phases, sensitivities, doubled_phases, np.sin(doubled_phases))
    assert np.all(np.abs(departures) < 0.02)
    # a doubled kick that moves the phase 10 % further departs by about 0.1 on its own scale
    raised = np.sin(doubled_phases) * np.array([1.0, 1.1, 1.0])
    departures = noise_bench.linearity(phases, sensitivities, doubled_phases, raised)
    assert departures[1] == pytest.approx(0.1, abs=0.01) and abs(departures[0]) < 0.02
    with pytest.raises(MeasureError):
        noise_bench.linearity(phases, sensitivities, doubled_phases, np.sin(doubled_phases) * 1.3)
    # near a zero of the ISF the rms sets the scale, so a small absolute difference passes
    near_zero = np.array([np.pi])
    assert abs(noise_bench.linearity(phases, sensitivities, near_zero, np.array([0.05]))[0]) < 0.1


# the bench's chains

def test_isf_deck_puts_klu_on_the_line_that_the_fallback_takes_out(monkeypatch):
    monkeypatch.setattr(noise_decks.oscillator, "deck", lambda *arguments, **options: "* deck\n.options method=trap\n.end\n")
    lines = noise_decks.isf_deck({"vdd": 1.8}, 5, 0.8).splitlines()
    assert ".options klu" in lines
    assert ".options method=trap" in lines
    assert ".options klu" not in noise_decks.oscillator.without_klu("\n".join(lines)).splitlines()


def test_a_failed_isf_run_ends_the_measure_and_does_not_hold_the_edge_chain(monkeypatch, tmp_path):
    for name in ("isf_deck", "tank_noise_deck", "short_deck", "frequency_deck", "overlap_deck", "pump_noise_deck"):
        monkeypatch.setattr(noise_bench.decks, name, lambda *arguments, **options: "* deck\n.end\n")

    def failed(folder, name, *arguments, **options):
        raise spice.SimulationError(f"{name}: failed")

    monkeypatch.setattr(noise_bench.spice, "run", failed)
    monkeypatch.setattr(noise_bench.spice, "run_many", lambda folder, jobs, workers=2: failed(folder, jobs[0][0]))
    monkeypatch.setattr(noise_bench.edge_noise, "measure_chain", lambda corner, folder, waveform, workers=2: waveform)
    outcome = {}

    def measured():
        try:
            noise_bench.measure({"vdd": 1.8}, tmp_path, {"band": 5, "v_lock": 0.8, "kvco": 4e8, "code": 4})
        except spice.SimulationError as error:
            outcome["error"] = str(error)

    thread = threading.Thread(target=measured, daemon=True)
    thread.start()
    thread.join(30)
    assert not thread.is_alive()
    assert "failed" in outcome["error"]
