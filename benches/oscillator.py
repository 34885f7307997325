import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spice

MIDDLE = 0.85
FASTEST = 5.0e9
STEP = 1 / (50 * FASTEST)
TANK_WIRE = "12f"
MINIMUM_AMPLITUDE = 0.05
SAVED = ("v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "i(vsupply)")

# A run ends once two windows of 10 i-tank cycles agree within 2e-4, checked every
# nanosecond from 5 ns. Read again on the vco bench's tables of a whole run at the
# three corners, this ends the runs at 6 to 8 ns, within 1.1 MHz of the reading of
# two 20-cycle windows at 11 to 15 ns. A run that is still moving at its stop fails.
STOP = 20e-9
FIRST_CHECK = 5e-9
CHECK_EVERY = 1e-9
SETTLE_CYCLES = 10
SETTLED = 2e-4


def preset_source(vdd, release):
    if release is None:
        return ["* preset low, so the bias filters are in as in acquisition and lock", "vpreset preset 0 0"]
    # the sequencer holds preset through the start and band search, so the filters settle shorted
    return ["* preset released after the start, as by the sequencer", f"vpreset preset 0 pwl(0 {vdd} {release:.4e} {vdd} {release + 1e-10:.4e} 0)"]


def deck(corner, band, control, order=1, stop=STOP, temp=None, split=0.0, step=STEP, probes=(), start=0.025, preset_release=None, saved=SAVED, klu=False, supply=None):
    vdd = corner["vdd"]
    # a supply waveform moves both supplies and the logic levels together
    high = f"{vdd}" if supply is None else supply
    lines = [
        f"* vco band {band} vctrl {control} order {order}",
        spice.includes("spice/qvco.sp"),
        spice.standard_cells(),
        "",
        "* supplies, the loads on their own so the supply current is the oscillator's",
        f"vsupply vdd 0 {vdd + split:.4f}" if supply is None else f"vsupply vdd 0 {supply}",
        f"vload vdd_load 0 {high}",
        "vground vss 0 0",
        "",
        "* bias",
        "xbias en ib_vco ib_cp ib_div ib_buf vmid vb_var0 vb_var1 vb_var2 vb_tap vdd_load vss bias",
        "rpump ib_cp vdd_load 20k",
        f"venable en 0 {high}",
        f"vclock_enable clk_en 0 {high}",
        "",
        *preset_source(vdd, preset_release),
        "",
        "* oscillator and coils",
        "xqvco i_p i_n q_p q_n vctrl band0 band1 band2 vb_var0 vb_var1 vb_var2 ib_vco en preset vdd vss qvco",
        "xcoil_i i_p i_n vdd vdd vss coil",
        "xcoil_q q_p q_n vdd vdd vss coil",
        "",
        "* tank loads as in the macro",
        "xbuf0 i_p i_n clk0 ib_buf vb_tap en clk_en vdd_load vss cml2cmos",
        "xbuf180 i_n i_p clk180 ib_buf vb_tap en clk_en vdd_load vss cml2cmos",
        "xbuf90 q_p q_n clk90 ib_buf vb_tap en clk_en vdd_load vss cml2cmos",
        "xbuf270 q_n q_p clk270 ib_buf vb_tap en clk_en vdd_load vss cml2cmos",
        "xdiv i_p i_n d_p d_n ib_div vb_tap vss vdd_load vss cml_div2",
        "xdummy q_p q_n ib_div vb_tap vdd_load vss cml_div2_dummy",
        "xbufdiv d_p d_n div2 ib_buf vb_tap en vdd_load vdd_load vss cml2cmos",
        "cdiv2 div2 vss 10f",
        "xqorder i_p i_n q_p q_n order vb_tap vdd_load vss qorder",
        "xsync order vss vss vdd_load vdd_load order_b sky130_fd_sc_hd__inv_1",
        "cw_order order vss 10f",
    ]
    for clock in ("clk0", "clk90", "clk180", "clk270"):
        lines.append(f"xinv_{clock} {clock} vss vss vdd_load vdd_load {clock}_b sky130_fd_sc_hd__clkinv_4")
        lines.append(f"cwire_{clock} {clock} vss 30f")
    lines += [
        "",
        "* tank wiring to the coils and taps",
    ]
    for node in ("i_p", "i_n", "q_p", "q_n"):
        lines.append(f"cwire_{node} {node} vss {TANK_WIRE}")
    lines += [
        "",
        "* control, as the filter drives it",
        f"vcontrol control 0 {control}",
        "rcontrol control vctrl 1k",
        "ccontrol vctrl vss 0.6p",
        "",
        "* band code",
    ]
    for bit in range(3):
        lines.append(f"vband{bit} band{bit} 0 {high if (band >> bit) & 1 else 0}")
    # The i coil starts with a current and the q tank is kicked a quarter cycle
    # apart, because a node .ic alone can only set the tanks in or out of phase.
    # The kick's sign chooses the phase order; it is zero after 10 ps.
    # With a split supply the tanks still start at the bias cell's vdd, so their
    # common mode steps at start as it does when an IR drop appears with the current.
    kick = 40e-3 * order * start / 0.025
    lines += [
        "",
        "* start-up in the chosen order",
        f".ic v(i_p)={vdd + start:.4f} v(i_n)={vdd - start:.4f} v(q_p)={vdd} v(q_n)={vdd}",
        f"ikick q_n q_p pwl(0 0 1p {kick} 9p {kick} 10p 0)",
        "",
        ".options method=trap",
    ]
    if klu:
        lines.append(".options klu")
    # a later .temp overrides the header's
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [
        ".control",
        " ".join(["save", *saved, *probes]),
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        " ".join(["wrdata wave.txt", *saved, *probes]),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


BUFFERS = ("xbuf0", "xbuf180", "xbuf90", "xbuf270", "xbufdiv")


def with_buffer_enable(lines, net):
    """the five buffers' en on net, as en_vco drives them in the macro"""
    lines = list(lines)
    for name in BUFFERS:
        found = [k for k, line in enumerate(lines) if line.split()[:1] == [name]]
        if len(found) != 1 or lines[found[0]].split()[-5] != "en":
            raise spice.SimulationError(f"the oscillator deck has no single {name} line with en at -5")
        words = lines[found[0]].split()
        words[-5] = net
        lines[found[0]] = " ".join(words)
    return lines


def without_klu(text):
    lines = text.split("\n")
    if ".options klu" not in lines:
        raise spice.SimulationError("the deck does not run under KLU")
    lines.remove(".options klu")
    return "\n".join(lines)


# A run that fails under KLU is run once more with the default solver. At ss_hot in band 1
# at 0.45 V the first step under KLU took a varactor gate to -754 V, its cosh overflowed
# and the step shrank to nothing, while the default solver ran the same deck through.
def fall_back(function, folder, name, text, *arguments):
    try:
        return function(folder, name, text, *arguments)
    except spice.SimulationError as error:
        if ".options klu" not in text.split("\n"):
            raise
        print(f"{name}: run again with the default solver after {error}", file=sys.stderr, flush=True)
        return function(folder, name, without_klu(text), *arguments)


def under_klu(jobs):
    return any(".options klu" in text.split("\n") for _, text in jobs)


def run_many(folder, jobs, workers=2):
    """spice.run_many, each deck that fails under KLU run again without it"""
    if not under_klu(jobs):
        return spice.run_many(folder, jobs, workers)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [spice.submit(pool, fall_back, spice.run, folder, name, text) for name, text in jobs]
        return [future.result() for future in futures]


def run_many_until(folder, jobs, checks, settled, workers=2):
    """spice.run_many_until, each deck that fails under KLU run again without it"""
    if not under_klu(jobs):
        return spice.run_many_until(folder, jobs, checks, settled, workers)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [spice.submit(pool, fall_back, spice.run_until, folder, name, text, checks, settled) for name, text in jobs]
        return [future.result()[1] for future in futures]


def check_times(stop=STOP, first=FIRST_CHECK, every=CHECK_EVERY):
    count = int(round((stop - first) / every))
    return [first + k * every for k in range(count)]


def frequency_change(table, cycles=SETTLE_CYCLES):
    """relative change of the i tank's frequency between the last two windows of cycles"""
    t = table["time"]
    edges = measure.crossings(t, table["v(i_p)"] - table["v(i_n)"], 0.0, "rise")
    if edges.size < 2 * cycles + 1:
        raise measure.MeasureError(f"{edges.size} cycles, {2 * cycles + 1} wanted")
    last = cycles / (edges[-1] - edges[-1 - cycles])
    before = cycles / (edges[-1 - cycles] - edges[-1 - 2 * cycles])
    return float(abs(last / before - 1))


def settled(path, cycles=SETTLE_CYCLES, tolerance=SETTLED):
    """true once the i tank's frequency has settled; false too while too few cycles are in"""
    table = measure.read_table(path)
    try:
        return frequency_change(table, cycles) <= tolerance
    except measure.MeasureError:
        return False


def check_settled(path, cycles=SETTLE_CYCLES, tolerance=SETTLED):
    """the table of a finished run, refused while its frequency still moves"""
    table = measure.read_table(path)
    change = frequency_change(table, cycles)
    if change > tolerance:
        raise measure.MeasureError(f"{path}: the frequency still moves by {change:.2g} at {table['time'][-1]:.3g} s")
    return table


def settled_runs(folder, jobs, stop=STOP, workers=2):
    """oscillator decks run until settled, as {name: stop time}, each table checked"""
    folder = Path(folder)
    texts = []
    for name, text in jobs:
        if "wave.txt" not in text:
            raise spice.SimulationError("the oscillator deck writes no wave.txt")
        texts.append((name, text.replace("wave.txt", f"{name}.txt")))
    stops = run_many_until(folder, texts, check_times(stop), settled, workers)
    for name, _ in texts:
        check_settled(folder / f"{name}.txt")
    return {name: value for (name, _), value in zip(texts, stops)}
