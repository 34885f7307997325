import argparse
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runs
from plant import PlantError, load_params

ROOT = Path(__file__).resolve().parent.parent


def trace_lines(trace):
    # equal reads of one register in a row fold into the first
    lines = []
    previous = None
    repeats = 0
    for time, kind, name, value, error in trace:
        key = (kind, name, value, error)
        if kind == "R" and key == previous:
            repeats += 1
            continue
        if repeats:
            lines[-1] += f" ({repeats + 1} reads)"
        repeats = 0
        previous = key
        lines.append(f"trace {time:9.3f} us {kind} {name:<10} {value:#06x}{' pslverr' if error else ''}")
    if repeats:
        lines[-1] += f" ({repeats + 1} reads)"
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description="cold start of the logic and the bring-up library around the plant")
    parser.add_argument("params", help="plant parameters (JSON)")
    parser.add_argument("--folder", help="run folder (default: beside the parameters)")
    options = parser.parse_args(arguments)

    params_path = Path(options.params).resolve()
    load_params(params_path)
    if options.folder:
        folder = Path(options.folder)
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "coldstart"
    else:
        folder = ROOT / "build" / "coldstart" / params_path.stem
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "coldstart.json"
    if output.exists():
        output.unlink()

    library = runs.build_library(folder)
    results = runs.run_cocotb("test_coldstart", folder / "run", {
        "BLOQUAD_BRINGUP": str(library),
        "BLOQUAD_PLANT": str(params_path),
        "BLOQUAD_COLDSTART_RESULT": str(output),
    })
    _, failed = runs.read_results(results)
    if failed or not output.is_file():
        raise runs.BenchError(f"cold start did not finish, see {folder / 'run'}")
    record = json.loads(output.read_text())

    for line in trace_lines(record["trace"]):
        print(line)
    print(f"state {record['state']}, bring-up {record['code_name']}, settings {record['settings']}")
    if record["code"] != 0 or record["lock_us"] is None:
        raise runs.BenchError(f"no lock: {record['code_name']} (code {record['code']})")
    print(f"lock_us = {record['lock_us']:.4g}")
    print(f"band = {record['band']}")


if __name__ == "__main__":
    try:
        main()
    except (runs.BenchError, PlantError) as error:
        print(f"coldstart: {error}", file=sys.stderr)
        sys.exit(1)
