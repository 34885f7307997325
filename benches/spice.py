import math
import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
set wr_singlescale
set wr_vecnames
set numdgt=10
"""

# ngspice reports trouble in its log and still exits 0 for several of them
FAILURES = re.compile(
    r"^\s*(error|fatal)\b|\berror:|timestep too small|singular matrix|"
    r"no such vector|could not find a valid modelname|unknown subckt|"
    r"measure .* failed|simulation\(s\) aborted|doAnalyses: ",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(RuntimeError):
    pass


def corner():
    keys = {
        "name": "SIGNOFF_CORNER",
        "process": "SIGNOFF_PROCESS",
        "vdd": "SIGNOFF_VDD",
        "temp": "SIGNOFF_TEMP",
        "dir": "SIGNOFF_DIR",
        "header": "SIGNOFF_HEADER",
        "netlist": "SIGNOFF_NETLIST",
    }
    missing = [variable for variable in keys.values() if not os.environ.get(variable)]
    if missing:
        raise SimulationError("not set: " + " ".join(missing))
    values = {key: os.environ[variable] for key, variable in keys.items()}
    values["vdd"] = float(values["vdd"])
    values["temp"] = float(values["temp"])
    values["seed"] = os.environ.get("SIGNOFF_SEED", "")
    for key in ("header", "netlist"):
        if not Path(values[key]).is_file():
            raise SimulationError(f"no file {values[key]}")
    Path(values["dir"]).mkdir(parents=True, exist_ok=True)
    return values


def includes(*paths):
    lines = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable)
        if not path:
            raise SimulationError(f"{variable} is not set")
        lines.append(f".include {path}")
    for path in paths:
        full = Path(path) if Path(path).is_absolute() else ROOT / path
        if not full.is_file():
            raise SimulationError(f"no file {full}")
        lines.append(f".include {full}")
    return "\n".join(lines)


def standard_cells():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise SimulationError(f"no file {path}")
    return f".include {path}"


def run(folder, name, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.is_file() or init.read_text() != SPICEINIT:
        # written aside and renamed, because parallel runs share the folder
        temporary = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        temporary.write_text(SPICEINIT)
        os.replace(temporary, init)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            stdout=output,
            stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL,
        )
    content = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exit {result.returncode}, see {log}")
    found = FAILURES.search(content)
    if found:
        raise SimulationError(f"{deck}: '{found.group(0).strip()}' in {log}")
    return content


def run_many(folder, jobs, workers=2):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, folder, name, text) for name, text in jobs]
        return [future.result() for future in futures]


def figure(name, value):
    if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        raise SimulationError(f"bad figure name {name!r}")
    value = float(value)
    if not math.isfinite(value):
        raise SimulationError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)
