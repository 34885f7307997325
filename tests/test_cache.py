import json
import threading
import time

import pytest

import cache
import spice

NETLIST = """.subckt inner a b
r1 a b 1k
.ends inner
.subckt outer a b
xi a b inner $ one inner
+ 
.ends outer
.subckt unused a b
r1 a b 2k
.ends unused
"""


def deck(netlist, table="wave.txt", extra=""):
    return f"""test deck
.include {netlist}
xo in 0 outer
v1 in 0 1
{extra}
.control
op
wrdata {table} v(in)
.endc
.end
"""


@pytest.fixture
def netlist(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    monkeypatch.setenv(cache.VARIABLE, str(tmp_path / "cache"))
    return path


def test_reachable_cells_follow_the_instances_through_subcircuits():
    blocks = cache.subcircuits(NETLIST)
    found = cache.reachable("xo a b outer\n", blocks)
    assert [block.split()[1] for block in found] == ["inner", "outer"]
    assert cache.reachable("xu a b unused w=1\n", blocks)[0].split()[1] == "unused"


def test_a_changed_unused_cell_keeps_the_key_and_a_used_one_does_not(netlist):
    before = cache.key(deck(netlist), "init")
    netlist.write_text(NETLIST.replace("2k", "3k"))
    assert cache.key(deck(netlist), "init") == before
    netlist.write_text(NETLIST.replace("1k", "10k"))
    assert cache.key(deck(netlist), "init") != before


def test_the_deck_its_init_and_the_extra_part_each_move_the_key(netlist):
    base = cache.key(deck(netlist), "init", "batch")
    assert cache.key(deck(netlist, extra=".temp 125"), "init", "batch") != base
    assert cache.key(deck(netlist), "other init", "batch") != base
    assert cache.key(deck(netlist), "init", "staged") != base


def test_an_included_project_file_is_read_into_the_key(netlist, tmp_path):
    part = tmp_path / "part.sp"
    part.write_text("r9 in 0 5k\n")
    text = deck(netlist, extra=f".include {part}")
    before = cache.key(text, "init")
    part.write_text("r9 in 0 6k\n")
    assert cache.key(text, "init") != before
    part.unlink()
    with pytest.raises(cache.CacheError):
        cache.key(text, "init")


def test_a_netlist_with_an_open_subcircuit_fails_and_a_doubled_one_keeps_both():
    with pytest.raises(cache.CacheError):
        cache.subcircuits(".subckt a x\nr1 x 0 1\n")
    doubled = cache.subcircuits(".subckt a x\nr1 x 0 1\n.ends\n.subckt a x\nr1 x 0 2\n.ends\n")
    assert "r1 x 0 1" in doubled["a"] and "r1 x 0 2" in doubled["a"]


def test_outputs_are_the_tables_and_a_path_outside_the_folder_is_not_cached(tmp_path):
    assert cache.outputs("wrdata b.txt v(x)\nwrdata a.txt v(y)\nwrdata b.txt v(z)\n") == ["b.txt", "a.txt"]
    assert cache.outputs("wrdata /tmp/run/start.txt v(x)\n") is None


def test_runs_named_apart_share_a_key_and_tables_in_another_order_do_not(netlist):
    assert cache.key(deck(netlist, "band5_045.txt"), "init") == cache.key(deck(netlist, "tune_b5_v0450.txt"), "init")
    one = "wrdata a.txt v(x)\nwrdata b.txt v(y)\n"
    other = "wrdata a.txt v(y)\nwrdata b.txt v(x)\n"
    assert cache.key(one, "init") != cache.key(other, "init")


def test_a_stored_run_comes_back_with_its_tables_log_and_stop(netlist, tmp_path):
    first = tmp_path / "first"
    first.mkdir()
    (first / "wave.txt").write_text("time v(in)\n0 1\n")
    (first / "run.log").write_text("ngspice output\n")
    cache.store(first, "abc", ["wave.txt"], "run", {"ended": 1.5e-8})
    second = tmp_path / "second"
    second.mkdir()
    content, meta = cache.fetch(second, "abc", ["band3.txt"], "run")
    assert (second / "band3.txt").read_text() == "time v(in)\n0 1\n"
    assert "ngspice output" in content and "simulation cache" in (second / "run.log").read_text()
    assert meta == {"ended": 1.5e-8}


def test_an_entry_with_a_missing_table_is_a_miss(netlist, tmp_path):
    entry = tmp_path / "cache" / "abc"
    entry.mkdir(parents=True)
    (entry / "run.log").write_text("log\n")
    (entry / "meta.json").write_text(json.dumps({}))
    assert cache.fetch(tmp_path, "abc", ["wave.txt"], "run") is None


def test_nothing_is_cached_without_the_variable(tmp_path, monkeypatch):
    monkeypatch.delenv(cache.VARIABLE, raising=False)
    assert spice.cached(tmp_path, "run", "wrdata a.txt v(x)\n", "batch") is None


def test_machine_tokens_let_one_simulation_a_core_run(tmp_path, monkeypatch):
    monkeypatch.setenv(spice.MACHINE_TOKENS, str(tmp_path / "tokens"))
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 1)
    monkeypatch.setattr(spice, "TOKEN_WAIT", 0.01)
    order = []
    inside = threading.Event()
    release = threading.Event()

    def first():
        with spice.machine_token():
            order.append("first in")
            inside.set()
            release.wait(5)
            order.append("first out")

    def second():
        inside.wait(5)
        with spice.machine_token():
            order.append("second in")

    threads = [threading.Thread(target=first), threading.Thread(target=second)]
    for thread in threads:
        thread.start()
    inside.wait(5)
    time.sleep(0.1)
    assert order == ["first in"]
    release.set()
    for thread in threads:
        thread.join(5)
    assert order == ["first in", "first out", "second in"]


def test_without_the_token_variable_nothing_waits(monkeypatch):
    monkeypatch.delenv(spice.MACHINE_TOKENS, raising=False)
    with spice.machine_token():
        with spice.machine_token():
            pass


def test_a_first_bench_takes_the_token_before_others_that_wait(tmp_path, monkeypatch):
    monkeypatch.setenv(spice.MACHINE_TOKENS, str(tmp_path / "tokens"))
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 1)
    monkeypatch.setattr(spice, "TOKEN_WAIT", 0.01)
    waiting = tmp_path / "tokens" / "waiting"
    waiting.mkdir(parents=True)
    (waiting / f"0.{spice.os.getpid()}.1").touch()
    taken = threading.Event()

    def other():
        with spice.machine_token():
            taken.set()

    thread = threading.Thread(target=other)
    thread.start()
    time.sleep(0.1)
    assert not taken.is_set()
    (waiting / f"0.{spice.os.getpid()}.1").unlink()
    thread.join(5)
    assert taken.is_set()


def test_the_mark_of_a_dead_process_holds_no_one_back(tmp_path):
    waiting = tmp_path / "waiting"
    waiting.mkdir()
    (waiting / "0.999999999.1").touch()
    assert not spice.waiting_before(waiting, None)
    assert not any(waiting.iterdir())


def test_a_level_waits_for_earlier_levels_only(tmp_path):
    waiting = tmp_path / "waiting"
    waiting.mkdir()
    (waiting / f"1.{spice.os.getpid()}.1").touch()
    assert spice.waiting_before(waiting, None)
    assert spice.waiting_before(waiting, 2)
    assert not spice.waiting_before(waiting, 1)
    assert not spice.waiting_before(waiting, 0)
    (waiting / f"0.{spice.os.getpid()}.2").touch()
    assert spice.waiting_before(waiting, 1)
    assert not spice.waiting_before(waiting, 0)


def test_a_garbled_mark_fails(tmp_path):
    waiting = tmp_path / "waiting"
    waiting.mkdir()
    (waiting / "loop").touch()
    with pytest.raises(spice.SimulationError):
        spice.waiting_before(waiting, None)
