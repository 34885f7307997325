import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import loop
import measure
import spice
from loop_parts import F_TARGET, ICP_CODE, PERIOD

MACRO = spice.ROOT / "spice" / "bloquad.sp"

# instances of the macro by block, each instance on its own supply branch
BLOCKS = {
    "bias": ("xbias",),
    "qvco": ("xqvco",),
    "coil_taps": ("xcoil_i", "xcoil_q"),
    "output_buffers": ("xbuf0", "xbuf90", "xbuf180", "xbuf270"),
    "qorder": ("xqorder",),
    "cml_div2": ("xdiv",),
    "dummy": ("xdummy",),
    "divider_buffer": ("xbufdiv",),
    "tspc": ("xtspc1", "xtspc2", "xtspc3", "xtspc4"),
    "fb_driver": ("xfb_a", "xfb_b"),
    "pfd": ("xpfd",),
    "cp": ("xcp",),
    "loop_filter": ("xlf",),
}

WHOLE = "i(vsupply)"
CYCLES = loop.TRANSISTOR_CYCLES
# the row power reads the last four whole reference cycles of a ten-cycle run
MEAN_CYCLES = 4
# the branches and the supply are one node, so their sum may differ only by rounding
SUM_TOLERANCE = 1e-6


class SplitError(ValueError):
    pass


def feed(instance):
    return "vfeed_" + instance.removeprefix("x")


def branch_current(instance, top="xdut"):
    return f"i(v.{top}.{feed(instance)})"


def instances():
    return [instance for members in BLOCKS.values() for instance in members]


def split_macro(text, blocks=BLOCKS):
    """the macro with each listed instance's vdd pins on a net of its own, fed from vdd by a 0 V source"""
    wanted = {instance for members in blocks.values() for instance in members}
    lines = text.replace("\n+", " ").splitlines()
    try:
        first = next(k for k, line in enumerate(lines) if re.match(r"\.subckt\s+bloquad\s", line, re.IGNORECASE))
        last = next(k for k in range(first, len(lines)) if re.match(r"\.ends\b", lines[k], re.IGNORECASE))
    except StopIteration:
        raise SplitError("no .subckt bloquad ... .ends in the macro") from None

    body = []
    found = set()
    for line in lines[first + 1 : last]:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*") or "vdd" not in words[1:]:
            body.append(line)
            continue
        name = words[0].lower()
        if name not in wanted:
            raise SplitError(f"{words[0]} is on vdd and belongs to no block")
        if name in found:
            raise SplitError(f"{words[0]} appears twice in the macro")
        found.add(name)
        net = "vdd_" + name.removeprefix("x")
        body.append(" ".join(net if word == "vdd" else word for word in words))
        body.append(f"{feed(name)} vdd {net} 0")

    missing = sorted(wanted - found)
    if missing:
        raise SplitError("not on vdd in the macro: " + " ".join(missing))
    return "\n".join([lines[first], *body, lines[last]]) + "\n"


def block_powers(table, vdd, start, stop, blocks=BLOCKS):
    """mean power of each block, their sum and the whole supply's, in mW over start to stop"""
    t = table["time"]
    powers = {}
    for block, members in blocks.items():
        powers[block] = 1e3 * vdd * sum(measure.average(t, table[branch_current(instance)], start, stop) for instance in members)
    total = sum(powers.values())
    whole = 1e3 * vdd * -measure.average(t, table[WHOLE], start, stop)
    if whole <= 0:
        raise measure.MeasureError(f"the supply delivers {whole:.4g} mW")
    if abs(total - whole) > SUM_TOLERANCE * whole:
        raise measure.MeasureError(f"the blocks draw {total:.6g} mW and the supply gives {whole:.6g} mW")
    return powers, total, whole


def mean_window(table, vdd, cycles=MEAN_CYCLES):
    """the last whole reference cycles of a run, from the reference's rising edges"""
    reference = measure.crossings(table["time"], table["v(ref)"], 0.5 * vdd, "rise")
    if reference.size < cycles + 1:
        raise measure.MeasureError(f"{reference.size} reference edges, {cycles + 1} wanted")
    return float(reference[-1 - cycles]), float(reference[-1])


def on_split_macro(deck, macro_path, vectors=None):
    """a loop deck with the split macro in place of the macro, saving vectors beside its own"""
    include = f".include {MACRO}"
    if deck.count(include) != 1:
        raise SplitError("the loop deck does not include the macro once")
    deck = deck.replace(include, f".include {macro_path}")
    if vectors:
        if deck.count(loop.VECTORS) != 2:
            raise SplitError("the loop deck does not save its vectors in one save and one wrdata line")
        deck = deck.replace(loop.VECTORS, loop.VECTORS + " " + " ".join(vectors))
    return deck


def locked_deck(corner, oscillator, found, levels, first_feedback):
    """the ten-cycle run's deck with fb aimed at the reference's second edge"""
    step = 1 / (F_TARGET * 200)
    first_period = (found["fb"][1] - found["fb"][0]) * found["frequency"] / F_TARGET
    first = first_feedback + first_period - PERIOD - found["reference_lag"]
    stop = first + (CYCLES + 0.5) * PERIOD
    return loop.transistor_deck(corner, "locked", oscillator["band"], levels, ICP_CODE, stop, first, step)


def main():
    corner = spice.corner()
    folder = Path(corner["dir"])
    vdd = corner["vdd"]
    started = os.times()
    spice.share(2)

    macro_path = folder / "bloquad_split.sp"
    macro_path.write_text(split_macro(MACRO.read_text()))

    # lock point from the oscillator fit and the probe
    oscillator = loop.fit_oscillator(corner, folder)
    probe = on_split_macro(loop.probe_deck(corner, oscillator), macro_path)
    spice.run_until(folder, "probe", probe, loop.probe_checks(), loop.probe_ended)
    found = loop.probe_figures(measure.read_table(folder / "probe.txt"), vdd)
    levels = loop.sign_levels(oscillator, {"levels": [oscillator["v_lock"]] * 3}, found)

    start = on_split_macro(loop.start_deck(corner, oscillator, levels), macro_path)
    spice.run_until(folder, "start", start, loop.start_checks(), loop.start_ended)
    first_feedback = loop.start_edge(measure.read_table(folder / "start.txt"))

    # the locked run
    vectors = [branch_current(instance) for instance in instances()]
    deck = on_split_macro(locked_deck(corner, oscillator, found, levels, first_feedback), macro_path, vectors)
    spice.run(folder, "locked", deck)
    table = measure.read_table(folder / "locked.txt")
    start_time, stop_time = mean_window(table, vdd)
    powers, total, whole = block_powers(table, vdd, start_time, stop_time)

    reference = measure.crossings(table["time"], table["v(ref)"], 0.5 * vdd, "rise")
    feedback = measure.crossings(table["time"], table["v(fb)"], 0.5 * vdd, "rise")
    errors = measure.phase_errors(reference, feedback)
    spice.figure("lock_error_ps", 1e12 * np.max(np.abs(errors[-1 - MEAN_CYCLES :])))
    spice.figure("band", oscillator["band"])
    spice.figure("start_vctrl_v", levels[-1])
    for block, power in powers.items():
        spice.figure(f"power_{block}_mw", power)
    spice.figure("power_total_mw", total)
    spice.figure("power_whole_mw", whole)

    spice.figure("cpu_minutes", spice.cpu_minutes(started))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, SplitError, OSError) as error:
        print(f"power_split: {error}", file=sys.stderr)
        sys.exit(1)
