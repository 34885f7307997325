import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from model import noise as noise_model

import edge_noise
import noise as noise_bench
from measure import MeasureError
from model.noise import NoiseError
from spice import SimulationError

WINDOW = np.linspace(0.0, 100e-12, 11)


def test_white_variance_is_half_the_integral_of_h_squared_times_density():
    h = np.full(WINDOW.size, 2e3)
    assert edge_noise.edge_variance(WINDOW, h, np.full(WINDOW.size, 1e-24)) == pytest.approx(0.5 * 4e6 * 1e-24 * 100e-12)


def test_white_variance_follows_the_density_where_the_sensitivity_is():
    h = np.where(WINDOW < 50e-12, 1e3, 0.0)
    quiet = edge_noise.edge_variance(WINDOW, h, np.where(WINDOW < 50e-12, 0.0, 1e-24))
    loud = edge_noise.edge_variance(WINDOW, h, np.where(WINDOW < 50e-12, 1e-24, 0.0))
    assert loud > 10 * quiet


def test_white_variance_refuses_bad_input():
    h = np.ones(WINDOW.size)
    with pytest.raises(MeasureError):
        edge_noise.edge_variance(WINDOW[::-1], h, h)
    with pytest.raises(MeasureError):
        edge_noise.edge_variance(WINDOW, h[:-1], h)
    with pytest.raises(MeasureError):
        edge_noise.edge_variance(WINDOW, h, -h)
    with pytest.raises(MeasureError):
        edge_noise.edge_variance(WINDOW, np.full(WINDOW.size, np.nan), h)


def test_flicker_takes_the_square_of_the_weighted_mean():
    h = np.full(WINDOW.size, 2e3)
    assert edge_noise.edge_flicker(WINDOW, h, np.full(WINDOW.size, 4e-20)) == pytest.approx((2e3 * 2e-10 * 100e-12) ** 2)
    # opposite halves cancel in the slow part
    mixed = np.where(WINDOW < 50e-12, 1.0, -1.0)
    assert edge_noise.edge_flicker(WINDOW, mixed, np.ones(WINDOW.size)) < 0.05 * edge_noise.edge_flicker(WINDOW, np.abs(mixed), np.ones(WINDOW.size))


def test_density_splits_into_white_and_flicker():
    f = np.array([1e4, 1e5, 1e6, 1e7, 1e8, 1e9])
    white, flicker = edge_noise.split_density(f, 3e-24 + 5e-19 / f)
    assert white == pytest.approx(3e-24 + 5e-28)
    assert flicker == pytest.approx(5e-19, rel=1e-3)
    with pytest.raises(MeasureError):
        edge_noise.split_density(f[1:], (3e-24 + 5e-19 / f)[1:])


def test_pulse_widths_give_up_less_down_in_either_order():
    t = np.linspace(0, 4e-9, 4001)
    up = np.where(((t > 1e-9) & (t < 1.1e-9)) | ((t > 3e-9) & (t < 3.1e-9)), 1.8, 0.0)
    down = np.where(((t > 1e-9) & (t < 1.06e-9)) | ((t > 3e-9) & (t < 3.06e-9)), 1.8, 0.0)
    assert edge_noise.pulse_widths(t, up, down, 0.9) == pytest.approx([40e-12, 40e-12], abs=2e-12)
    assert edge_noise.pulse_widths(t, down, up, 0.9) == pytest.approx([-40e-12, -40e-12], abs=2e-12)


def test_pulse_widths_refuse_unequal_pulse_counts():
    t = np.linspace(0, 4e-9, 4001)
    up = np.where(((t > 1e-9) & (t < 1.1e-9)) | ((t > 3e-9) & (t < 3.1e-9)), 1.8, 0.0)
    down = np.where((t > 1e-9) & (t < 1.06e-9), 1.8, 0.0)
    with pytest.raises(MeasureError):
        edge_noise.pulse_widths(t, up, down, 0.9)


def test_kick_window_spans_the_unit_from_before_its_input():
    offsets = edge_noise.kick_window(1.0e-9, 1.1e-9, 1.1e-9, 5)
    assert offsets[0] == pytest.approx(-150e-12)
    assert offsets[-1] == pytest.approx(10e-12)
    with pytest.raises(MeasureError):
        edge_noise.kick_window(1.1e-9, 1.1e-9, 1.0e-9)


def test_linearity_passes_equal_kicks_and_refuses_a_departure():
    assert edge_noise.linearity([2.0, 1.0], [2.1, 1.0], [0.5, 0.5]) == pytest.approx([0.05, 0.0])
    # a net that barely moves the edge is judged on the largest net's scale
    edge_noise.linearity([10.0, 0.1], [10.0, 0.3], [0.9, 0.1])
    with pytest.raises(MeasureError):
        edge_noise.linearity([2.0, 1.0], [1.0, 0.5], [0.5, 0.5])
    with pytest.raises(MeasureError):
        edge_noise.linearity([0.0, 0.0], [0.0, 0.0], [0.5, 0.5])
    with pytest.raises(MeasureError):
        edge_noise.linearity([2.0, 1.0], [2.0, 1.0], [0.5])


def test_linearity_refuses_one_departing_net_that_carries_variance_in_either_order():
    # one of ten nets departs by 0.6 of the largest: rms 0.19, within 0.3
    single = [1.0] * 10
    doubled = [1.0] * 9 + [1.6]
    quiet = [0.1] * 9 + [0.01]
    edge_noise.linearity(single, doubled, quiet)
    edge_noise.linearity(single[::-1], doubled[::-1], quiet[::-1])
    loud = [0.05] * 9 + [0.55]
    with pytest.raises(MeasureError):
        edge_noise.linearity(single, doubled, loud)
    with pytest.raises(MeasureError):
        edge_noise.linearity(single[::-1], doubled[::-1], loud[::-1])


def test_noise_blocks_are_read_in_order_with_their_vectors(tmp_path):
    path = tmp_path / "unit_noise.txt"
    path.write_text(
        "frequency frequency onoise_spectrum onoise.m.xun.x1.mn\n1e4 1e4 2e-12 1e-12\n1e9 1e9 1e-12 5e-13\n"
        "frequency frequency onoise_spectrum onoise.m.xun.x2.mn\n1e4 1e4 4e-12 2e-12\n1e9 1e9 3e-12 1e-12\n"
    )
    blocks = edge_noise.read_blocks(path, 2)
    assert blocks[1][0] == pytest.approx([1e4, 1e9])
    assert blocks[1][1]["onoise.m.xun.x2.mn"] == pytest.approx([4e-24, 1e-24])
    assert "onoise.m.xun.x1.mn" not in blocks[1][1]
    with pytest.raises(MeasureError):
        edge_noise.read_blocks(path, 3)
    with pytest.raises(MeasureError):
        edge_noise.read_blocks(tmp_path / "missing.txt", 2)
    path.write_text("frequency onoise_spectrum\n1e4 2e-12 7\n1e9 1e-12\n")
    with pytest.raises(MeasureError):
        edge_noise.read_blocks(path, 1)


def test_a_device_density_leaves_its_parts_and_its_neighbours_out():
    vectors = {
        "onoise.m.xun.xs.x1.mn": np.array([4.0]),
        "onoise.m.xun.xs.x1.mn.id": np.array([3.0]),
        "onoise.m.xun.xs.x1.mn.1overf": np.array([1.0]),
        "onoise.m.xun.xs.x11.mn": np.array([7.0]),
        "onoise_r.xun.xs.x2.x0.rbody": np.array([2.0]),
        "onoise_r.xun.xs.x2.x0.rbody_thermal": np.array([1.5]),
        "onoise_r.xun.xs.x2.x0.rhead": np.array([0.5]),
    }
    assert edge_noise.device_density(vectors, "xun", "xs.x1") == pytest.approx([4.0])
    # a resistor's segments add
    assert edge_noise.device_density(vectors, "xun", "xs.x2") == pytest.approx([2.5])
    with pytest.raises(MeasureError):
        edge_noise.device_density(vectors, "xun", "xs.x3")


NETLIST = """
.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 $ pull-down
.ends inv
.subckt pair in out vdd vss
x1 in mid vdd vss inv
x2 mid out vdd vss inv
xr out tail vss sky130_fd_pr__res_high_po_0p35 l=2
cw_gate gate vss 1f
.ends pair
"""


def test_nets_are_flattened_and_only_device_ends_are_noisy():
    cells = edge_noise.library(NETLIST)
    nets, noisy = edge_noise.flat_nets("pair", cells)
    assert set(nets) == {"in", "mid", "out", "tail", "gate", "vdd", "vss"}
    assert set(noisy) == {"mid", "out", "tail", "vdd", "vss"}


def test_devices_are_flattened_with_their_ends():
    cells = edge_noise.library(NETLIST)
    devices = edge_noise.flat_devices("pair", cells)
    assert ("x1.xp", "mid", "vdd") in devices
    assert ("x2.xn", "out", "vss") in devices
    assert ("xr", "out", "tail") in devices
    assert len(devices) == 5


def test_noise_is_read_once_a_device_at_a_kicked_end():
    devices = [("x1.xp", "mid", "vdd"), ("x2.xn", "vss", "out"), ("xr", "out", "tail")]
    probes, chosen = edge_noise.probe_nets(devices, ["out", "mid"])
    assert probes == ["out", "mid"]
    assert chosen == {"x1.xp": "mid", "x2.xn": "out", "xr": "out"}
    with pytest.raises(MeasureError):
        edge_noise.probe_nets([("x3", "vdd", "vss")], ["out"])


class Plain:
    name = "u"
    mirror = None


def unit_case(h_a, h_b):
    offsets = np.linspace(0.0, 100e-12, 5)
    found = {
        "check": 2,
        "offsets": offsets,
        "noisy": ["a", "b"],
        "probes": ["a"],
        "chosen": {"xs.x1": "a", "xs.x2": "a"},
        "devices": [("xs.x1", "a", "b"), ("xs.x2", "a", "vss")],
    }
    shifts = {"a": np.append(np.full(5, h_a), h_a), "b": np.append(np.full(5, h_b), h_b)}
    # white 1e-24 and 4e-24 A^2/Hz, no flicker
    vectors = {"onoise.m.xun.xs.x1.mn": np.array([1e-24, 1e-24]), "onoise.m.xun.xs.x2.mn": np.array([4e-24, 4e-24])}
    blocks = [(np.array([1e4, 1e9]), vectors)] * 5
    return edge_noise.unit_figures(Plain(), found, shifts, blocks)


def test_a_device_between_two_nets_moves_the_edge_by_their_difference():
    # the series device sees h_a - h_b, the device to ground h_a alone
    figures = unit_case(3e3, 1e3)
    assert figures["devices"]["xs.x1"]["variance"] == pytest.approx(0.5 * (2e3) ** 2 * 1e-24 * 100e-12)
    assert figures["devices"]["xs.x2"]["variance"] == pytest.approx(0.5 * (3e3) ** 2 * 4e-24 * 100e-12)
    assert figures["variance"] == pytest.approx(0.5 * (4e6 * 1e-24 + 9e6 * 4e-24) * 100e-12)
    # equal ends cancel, and the sign of the difference does not matter
    assert unit_case(3e3, 3e3)["devices"]["xs.x1"]["variance"] == pytest.approx(0.0, abs=1e-40)
    assert unit_case(1e3, 3e3)["devices"]["xs.x1"]["variance"] == pytest.approx(figures["devices"]["xs.x1"]["variance"])


def test_the_detector_mirrors_its_down_side_devices():
    assert edge_noise.mirrored("xstage.xflop_dn.x26") == "xstage.xflop_up.x26"
    assert edge_noise.mirrored("xstage.xdnn_tgn") == "xstage.xupn_tgn"
    assert edge_noise.mirrored("xstage.xdn2.x0") == "xstage.xup2.x0"
    assert edge_noise.mirrored("xfb_b.x0") is None


def test_a_subcircuit_with_the_wrong_node_count_is_refused():
    cells = edge_noise.library(NETLIST.replace("x2 mid out vdd vss inv", "x2 mid out vdd inv"))
    with pytest.raises(SimulationError):
        edge_noise.flat_nets("pair", cells)


def test_detector_path_drops_the_window_and_its_floating_loads():
    text = """.subckt pfd ref fb up upb dn dnb pwin vdd vss
xflop_up ref vdd reset_b vss vss vdd vdd up_q sky130_fd_sc_hd__dfrtp_1
xwin_ref1 ref vss vss vdd vdd ref_d1 sky130_fd_sc_hd__clkdlybuf4s50_1
cw_up_q up_q vss 2f
cw_ref ref_d1 vss 2f
.ends pfd
"""
    path = edge_noise.detector_path(text)
    assert "xflop_up" in path and "xwin_ref1" not in path
    assert "cw_up_q" in path and "cw_ref" not in path
    assert path.splitlines()[0].startswith(".subckt pfd_path")


def test_tank_sources_rebuild_the_samples():
    phase = 2 * np.pi * np.arange(20) / 20
    tanks = {"i_p": 1.8 + 0.3 * np.cos(phase - 0.5), "i_n": 1.8 - 0.3 * np.cos(phase - 0.5)}
    lines = edge_noise.tank_sources(tanks, 4e9, ["p", "n"])
    # time starts where the fundamental crosses the mean, so both nodes begin at 1.8 V
    assert "1.800000 + 0.300000*cos(2.51327412e+10*time+1.570796)" in lines[0]
    assert "0.300000*cos(2.51327412e+10*time+4.712389)" in lines[1]
    with pytest.raises(MeasureError):
        edge_noise.tank_sources({"i_p": tanks["i_p"][:4], "i_n": tanks["i_n"][:4]}, 4e9, ["p", "n"])


def test_edge_phase_noise_spreads_the_variance_to_half_the_rate():
    f = np.array([1e4, 1e6])
    density = noise_model.edge_phase_noise(f, 1e-26, 0.0, 125e6)
    assert density == pytest.approx((2 * np.pi * 125e6) ** 2 * 2e-26 / 125e6)
    with_flicker = noise_model.edge_phase_noise(f, 0.0, 1e-30, 125e6)
    assert with_flicker[0] == pytest.approx(100 * with_flicker[1])
    with pytest.raises(NoiseError):
        noise_model.edge_phase_noise(f, -1e-26, 0.0, 125e6)


def test_edge_source_sums_the_units():
    edges = {"a": {"variance": 1e-26, "flicker": 0.0}, "b": {"variance": 3e-26, "flicker": 0.0}}
    source = noise_bench.edge_source(edges)
    assert source["kind"] == "reference"
    assert source["density"][0] == pytest.approx((2 * np.pi * 125e6) ** 2 * 8e-26 / 125e6)
    with pytest.raises(MeasureError):
        noise_bench.edge_source({})


def test_lingering_shift_is_taken_from_the_unkicked_cycles_before():
    # a kick every other cycle, each leaving 10 for good, and an own shift of 3
    shift = np.array([0.0, 0.0, 3.0, 10.0, 13.0, 20.0, 23.0, 30.0])
    cycles = np.array([2, 4, 6])
    assert shift[cycles] - edge_noise.lingering(shift, cycles) == pytest.approx([3.0, 3.0, 3.0])
    with pytest.raises(MeasureError):
        edge_noise.lingering(shift, np.array([0, 2]))


def test_end_share_reads_the_window_edges():
    offsets = np.linspace(0, 1, 5)
    assert edge_noise.end_share(offsets, {"a": np.ones(5)}, {"a": np.ones(5)}) == pytest.approx(0.5)
    assert edge_noise.end_share(offsets, {"a": np.array([0, 0, 1, 0, 0.0])}, {"a": np.ones(5)}) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        edge_noise.end_share(offsets, {"a": np.zeros(5)}, {"a": np.ones(5)})


def test_the_doubled_kick_goes_next_to_the_input_edge():
    offsets = np.array([-150e-12, -110e-12, -70e-12, -30e-12, 10e-12])
    assert edge_noise.checked_kick(offsets, -100e-12) == 1
    assert edge_noise.checked_kick(offsets, -60e-12) == 2
    with pytest.raises(MeasureError):
        edge_noise.checked_kick(offsets, np.nan)


def test_kicks_gather_where_the_nets_move():
    times = np.linspace(0, 1, 1001)
    activity = np.where((times > 0.4) & (times < 0.5), 10.0, 0.0)
    offsets = edge_noise.spread_offsets(times, activity, 11)
    assert offsets[0] == pytest.approx(0) and offsets[-1] == pytest.approx(1)
    assert np.count_nonzero((offsets > 0.4) & (offsets < 0.5)) >= 5
    with pytest.raises(MeasureError):
        edge_noise.spread_offsets(times[::-1], activity, 11)
