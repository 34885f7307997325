import numpy as np
import pytest

import power_split
from measure import MeasureError, Table, read_table
from power_split import SplitError

MACRO = """* a small macro
.subckt bloquad ref fb vdd
+ vss
* bias
xbias en ib vdd vss bias
xcore i_p i_n ib vdd vss core $ the core
xbuf_a i_p i_n clk_a vdd vss buffer
xbuf_b i_n i_p clk_b vdd vss buffer
cw_i_p i_p vss 12f
.ends bloquad
"""

BLOCKS = {"bias": ("xbias",), "core": ("xcore",), "buffers": ("xbuf_a", "xbuf_b")}


def test_split_macro_gives_each_instance_its_own_branch():
    text = power_split.split_macro(MACRO, BLOCKS)
    lines = text.splitlines()
    assert lines[0].split() == [".subckt", "bloquad", "ref", "fb", "vdd", "vss"]
    assert "xbias en ib vdd_bias vss bias" in lines
    assert "vfeed_bias vdd vdd_bias 0" in lines
    assert "xcore i_p i_n ib vdd_core vss core" in lines
    assert "vfeed_buf_b vdd vdd_buf_b 0" in lines
    assert "cw_i_p i_p vss 12f" in lines
    assert lines[-1] == ".ends bloquad"
    assert sum(" vdd " in f" {line} " for line in lines[1:-1]) == 4


def test_split_macro_refuses_an_instance_on_vdd_outside_every_block():
    with pytest.raises(SplitError, match="xbuf_b"):
        power_split.split_macro(MACRO, {"bias": ("xbias",), "core": ("xcore",), "buffers": ("xbuf_a",)})


def test_split_macro_refuses_a_block_missing_from_the_macro():
    with pytest.raises(SplitError, match="xqorder"):
        power_split.split_macro(MACRO, {**BLOCKS, "qorder": ("xqorder",)})


def test_split_macro_refuses_a_text_without_the_macro():
    with pytest.raises(SplitError, match="subckt"):
        power_split.split_macro(MACRO.replace(".ends bloquad", ""), BLOCKS)


def test_the_project_macro_splits_into_every_block():
    text = power_split.split_macro(power_split.MACRO.read_text())
    for instance in power_split.instances():
        assert f"{power_split.feed(instance)} vdd vdd_{instance[1:]} 0" in text


def supply_table(currents, period=8e-9, cycles=6):
    """constant branch currents in A, with the supply giving their sum, and a reference square wave"""
    t = np.linspace(0, cycles * period, 4801)
    table = {"time": t, "v(ref)": np.where(np.mod(t - 1e-9, period) < period / 2, 1.8, 0.0)}
    for instance, current in currents.items():
        table[power_split.branch_current(instance)] = np.full_like(t, current)
    table[power_split.WHOLE] = np.full_like(t, -sum(currents.values()))
    return Table(table)


CURRENTS = {"xbias": 1e-3, "xcore": 10e-3, "xbuf_a": 2e-3, "xbuf_b": 3e-3}


def test_block_powers_group_the_branches():
    table = supply_table(CURRENTS)
    start, stop = power_split.mean_window(table, 1.8)
    assert stop - start == pytest.approx(4 * 8e-9, rel=1e-3)
    powers, total, whole = power_split.block_powers(table, 1.8, start, stop, BLOCKS)
    assert powers == pytest.approx({"bias": 1.8, "core": 18.0, "buffers": 9.0})
    assert total == pytest.approx(28.8)
    assert whole == pytest.approx(28.8)


def test_block_powers_follow_a_current_that_changes_within_the_window():
    table = supply_table(CURRENTS)
    pulse = np.where(np.mod(table["time"], 8e-9) < 2e-9, 4e-3, 0.0)
    table["i(v.xdut.vfeed_core)"] = table["i(v.xdut.vfeed_core)"] + pulse
    table[power_split.WHOLE] = table[power_split.WHOLE] - pulse
    powers, _, whole = power_split.block_powers(table, 1.8, 8e-9, 40e-9, BLOCKS)
    assert powers["core"] == pytest.approx(1.8 * (10 + 1), rel=1e-3)
    assert whole == pytest.approx(1.8 * 17, rel=1e-3)


def test_block_powers_refuse_a_sum_that_misses_the_supply():
    table = supply_table(CURRENTS)
    table[power_split.WHOLE] = table[power_split.WHOLE] * 1.01
    with pytest.raises(MeasureError, match="supply gives"):
        power_split.block_powers(table, 1.8, 8e-9, 40e-9, BLOCKS)


def test_block_powers_refuse_a_supply_of_the_wrong_sign():
    table = supply_table(CURRENTS)
    for name in table:
        if name.startswith("i("):
            table[name] = -table[name]
    with pytest.raises(MeasureError, match="delivers"):
        power_split.block_powers(table, 1.8, 8e-9, 40e-9, BLOCKS)


def test_block_powers_refuse_a_missing_branch():
    table = supply_table({"xbias": 1e-3, "xcore": 10e-3, "xbuf_a": 2e-3})
    with pytest.raises(MeasureError, match="vfeed_buf_b"):
        power_split.block_powers(table, 1.8, 8e-9, 40e-9, BLOCKS)


def test_a_garbled_table_is_refused(tmp_path):
    path = tmp_path / "locked.txt"
    path.write_text("time i(vsupply)\n0 -1e-3\n1e-9 nonsense\n2e-9 -1e-3\n")
    with pytest.raises(MeasureError, match="unparsed"):
        read_table(path)


def test_a_missing_table_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="no file"):
        read_table(tmp_path / "locked.txt")


def test_mean_window_needs_enough_reference_edges():
    table = supply_table(CURRENTS, cycles=3)
    with pytest.raises(MeasureError, match="reference edges"):
        power_split.mean_window(table, 1.8)


def test_the_loop_deck_takes_the_split_macro(tmp_path):
    deck = f"""t
.include {power_split.MACRO}
.control
save {power_split.loop.VECTORS}
wrdata locked.txt {power_split.loop.VECTORS}
.endc
"""
    changed = power_split.on_split_macro(deck, tmp_path / "split.sp", ["i(v.xdut.vfeed_bias)"])
    assert f".include {tmp_path / 'split.sp'}" in changed
    assert str(power_split.MACRO) not in changed
    assert changed.count("i(vsupply) i(v.xdut.vfeed_bias)") == 2
    with pytest.raises(SplitError, match="once"):
        power_split.on_split_macro(deck.replace(str(power_split.MACRO), "other.sp"), tmp_path / "split.sp")
