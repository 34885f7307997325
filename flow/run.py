import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
MEASURE = ROOT / "flow" / "measure.tcl"
DESIGN = "bloquad_logic"
PLATFORM = "sky130hd"
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
CHECKS = ("slew_violations", "capacitance_violations", "fanout_violations")

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$", re.MULTILINE)
COUNT = re.compile(r"^([a-z_]+) = (\d+)\s*$", re.MULTILINE)


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"no report {path}: {error}") from None


def read_slack(path):
    slacks = [float(value) for value in SLACK.findall(read_text(path))]
    if not slacks:
        raise FlowError(f"{path}: no slack line")
    return min(slacks)


def read_counts(path, names):
    found = dict(COUNT.findall(read_text(path)))
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    return {name: int(found[name]) for name in names}


def read_drc(path):
    try:
        metrics = json.loads(read_text(path))
        count = metrics["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{path}: no routing drc count ({error})") from None
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"{path}: routing drc count {count!r}")
    return count


def worst(folder, kind):
    slacks = {corner: read_slack(Path(folder) / f"{kind}_{corner}.rpt") for corner in CORNERS}
    return min(slacks.values()), slacks


def violations(folder, route_metrics):
    folder = Path(folder)
    counts = {"drc_violations": read_drc(route_metrics)}
    for corner in CORNERS:
        for name, value in read_counts(folder / f"checks_{corner}.rpt", CHECKS).items():
            counts[name] = counts.get(name, 0) + value
    # antennas do not change with the corner, so only the first corner's session counts them
    first = next(iter(CORNERS))
    counts.update(read_counts(folder / f"checks_{first}.rpt", ["antenna_violations"]))
    return sum(counts.values()), counts


def run(command, log, environment=None):
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    except OSError as error:
        raise FlowError(f"cannot run {command[0]}: {error}") from None
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command))} failed with {result.returncode}, see {log}")


def measure(corner, folder, results):
    environment = dict(os.environ)
    environment.update({
        "MEASURE_CORNER": corner,
        "MEASURE_DIR": str(folder),
        "MEASURE_DB": str(results / "5_route.odb"),
        "MEASURE_SDC": str(results / "5_route.sdc"),
        "MEASURE_LIB": str(Path(os.environ["PDK_ROOT"]) / LIBRARY.format(CORNERS[corner])),
        "MEASURE_RCX": str(Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "rcx_patterns.rules"),
        "MEASURE_ANTENNAS": "1" if corner == next(iter(CORNERS)) else "0",
    })
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(MEASURE)]
    run(command, folder / f"measure_{corner}.log", environment)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    started = os.times()
    start = time.monotonic()
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = base / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    make = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "route"]
    run(make, work / "flow.log")

    results = work / "results" / PLATFORM / DESIGN / "base"
    measured = work / "measured"
    measured.mkdir()
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        for done in [pool.submit(measure, corner, measured, results) for corner in CORNERS]:
            done.result()

    setup, setup_corners = worst(measured, "setup")
    hold, hold_corners = worst(measured, "hold")
    total, counts = violations(measured, work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json")

    for corner in CORNERS:
        figure(f"setup_slack_{corner}_ns", setup_corners[corner])
        figure(f"hold_slack_{corner}_ns", hold_corners[corner])
    for name, value in counts.items():
        figure(name, value)
    figure("setup_slack_ns", setup)
    figure("hold_slack_ns", hold)
    figure("violations", total)

    spent = os.times()
    cpu = sum(getattr(spent, key) - getattr(started, key) for key in ("user", "system", "children_user", "children_system"))
    figure("cpu_minutes", cpu / 60)
    figure("wall_minutes", (time.monotonic() - start) / 60)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
