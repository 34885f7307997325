import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
from plant import Controls, LoopFilter, Plant, PlantError, check_params, load_params, reach_counts

CASE = ROOT / "tests" / "cases" / "logic_plant.json"
C_TOTAL = 60e-12 + 1.2e-12 + 1.8e-12


@pytest.fixture
def params():
    return json.loads(CASE.read_text())


def running(band, preset=1, icp=4):
    return Controls(en_bias=1, en_vco=1, rst_div=0, preset=preset, band=band, icp=icp)


def rising_edges(plant, controls, cycles):
    return sum(level for _ in range(cycles) for _, level in plant.cycle(controls).edges)


def test_filter_keeps_the_pump_charge():
    network = LoopFilter(7e3, 60e-12, 1.2e-12, 1.1e3, 1.8e-12)
    state = network.step(np.zeros(3), 100e-6, 10e-9)
    state = network.step(state, 0.0, 20e-6)
    assert state == pytest.approx(np.full(3, 100e-6 * 10e-9 / C_TOTAL), rel=1e-4)


def test_filter_charges_c2_first():
    network = LoopFilter(7e3, 60e-12, 1.2e-12, 1.1e3, 1.8e-12)
    state = network.step(np.zeros(3), 1e-6, 1e-12)
    assert state[1] == pytest.approx(1e-6 * 1e-12 / 1.2e-12, rel=1e-2)
    assert abs(state[0]) < 1e-3 * state[1]
    assert abs(state[2]) < 1e-3 * state[1]


@pytest.mark.parametrize("band", [0, 7])
def test_fb_edges_follow_the_band_table(params, band):
    plant = Plant(params)
    frequency = np.interp(params["vmid"], params["controls"], params["bands"][band])
    expected = 1000 * frequency / 32 / 125e6
    assert abs(rising_edges(plant, running(band), 1000) - expected) <= 1


def test_divider_in_reset_gives_no_edges(params):
    plant = Plant(params)
    controls = running(3)
    controls.rst_div = 1
    assert rising_edges(plant, controls, 100) == 0


@pytest.mark.parametrize("band", [3, 4])
def test_loop_settles_where_the_table_gives_the_target(params, band):
    plant = Plant(params)
    plant.cycle(running(band, preset=1))
    for _ in range(500):
        plant.cycle(running(band, preset=0))
    row = np.asarray(params["bands"][band], dtype=float)
    v_lock = np.interp(4.0e9, row, params["controls"])
    assert plant.vctrl == pytest.approx(v_lock, abs=5e-3)
    # band 3 sits below the target and band 4 above it, so vctrl must move opposite ways
    assert (plant.vctrl > params["vmid"]) == (band == 3)


@pytest.mark.parametrize("lag, flagged", [(1.5e-9, 1), (0.5e-9, 0), (-1.5e-9, 1), (-0.5e-9, 0)])
def test_pwin_marks_errors_beyond_one_nanosecond(params, lag, flagged):
    plant = Plant(params)
    plant.offset = 4.0e9 - np.interp(params["vmid"], params["controls"], params["bands"][3])
    controls = running(3)
    plant.cycle(controls)

    # the next rising fb edge comes lag after the next reference edge, and a leading fb
    # has already set the down pulse that this reference edge ends
    plant.phase = 1 - (lag % 8e-9) / 8e-9
    plant.pump = -1 if lag < 0 else 0
    plant.pump_since = plant.time + lag
    flags = [plant.cycle(controls).pwin for _ in range(20)]
    assert flags == [flagged] * 20


def test_reversed_start_runs_high_and_clears_order(params):
    params["reverse_starts"] = 1
    plant = Plant(params)
    assert plant.cycle(running(3)).order == 0
    reversed_frequency = plant.frequency(3, params["vmid"])
    plant.cycle(Controls(en_bias=1, en_vco=0))
    assert plant.cycle(running(3)).order == 1
    assert reversed_frequency / plant.frequency(3, params["vmid"]) == pytest.approx(1.08)
    assert plant.starts == 2


def test_reach_in_counts(params):
    # 440 MHz/V with -60 MHz/V^2 gives 166.4 MHz up to 1.25 V, and one count is 15.625 MHz
    assert reach_counts(params) == 10
    params["bands"] = [[row[4] + (control - 0.85) * 250e6 for control in params["controls"]] for row in params["bands"]]
    assert reach_counts(params) == 6


def test_missing_key_fails(params):
    del params["c3"]
    with pytest.raises(PlantError, match="c3"):
        check_params(params)


def test_short_band_list_fails(params):
    params["bands"] = params["bands"][:7]
    with pytest.raises(PlantError):
        check_params(params)


def test_bands_in_falling_order_fail(params):
    params["bands"] = params["bands"][::-1]
    with pytest.raises(PlantError, match="band code"):
        check_params(params)


def test_falling_controls_fail(params):
    params["controls"] = params["controls"][::-1]
    with pytest.raises(PlantError):
        check_params(params)


def test_garbled_and_missing_files_fail(tmp_path):
    broken = tmp_path / "broken.json"
    broken.write_text('{"f_ref": 125e6, "ratio": ')
    with pytest.raises(PlantError):
        load_params(broken)
    with pytest.raises(PlantError):
        load_params(tmp_path / "absent.json")
    text = tmp_path / "text.json"
    text.write_text('{"f_ref": "fast"}')
    with pytest.raises(PlantError):
        load_params(text)


@pytest.mark.parametrize("code", [None, 0, 16, 4.0, "4"])
def test_pump_code_missing_or_out_of_range_fails(params, code):
    if code is None:
        del params["icp_code"]
    else:
        params["icp_code"] = code
    with pytest.raises(PlantError, match="icp_code"):
        check_params(params)


def test_pump_code_sets_the_current_step(params):
    # the same current at code 8 of a 25 uA step as at code 4 of a 50 uA step
    plants = []
    for code in (4, 8):
        params["icp_code"] = code
        plant = Plant(params)
        plant.cycle(running(3))
        plant.cycle(running(3, preset=0, icp=code))
        plants.append(plant.vctrl)
    assert plants[0] == pytest.approx(plants[1], rel=1e-9)
    assert plants[0] != pytest.approx(params["vmid"], abs=1e-4)


@pytest.mark.parametrize("cycles", [1000, 4000])
def test_fb_aligned_with_the_reference_keeps_every_edge(params, cycles):
    # fb at exactly the reference rate puts every edge on a cycle boundary, where rounding
    # can carry the phase past the half cycle within a step
    plant = Plant(params)
    plant.offset = 4.0e9 - np.interp(params["vmid"], params["controls"], params["bands"][3])
    assert rising_edges(plant, running(3), cycles) in (cycles - 1, cycles)
    assert plant.phase == pytest.approx(cycles, abs=1e-6)
