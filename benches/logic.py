import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tb"))
import runs
import spice
from plant import PlantError, load_params

CASES = ROOT / "tests" / "cases" / "logic_plant.json"


def read_reset(path):
    path = Path(path)
    try:
        result = json.loads(path.read_text())
        unknown = int(result["unknown_outputs"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise runs.BenchError(f"no reset result in {path}: {error}") from None
    if unknown < 0:
        raise runs.BenchError(f"{path}: negative unknown_outputs")
    return unknown


def main():
    started = os.times()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    load_params(CASES)

    library = runs.build_library(folder)
    results = runs.run_cocotb("test_logic", folder / "bench", {"BLOQUAD_BRINGUP": str(library)})
    cases, failed = runs.read_results(results)
    for name in failed:
        print(f"failed case: {name}")

    reset_file = folder / "reset" / "reset.json"
    if reset_file.exists():
        reset_file.unlink()
    reset_results = runs.run_cocotb("test_reset", folder / "reset", {"BLOQUAD_RESET_RESULT": str(reset_file)})
    unknown = read_reset(reset_file)
    # a reset test that stopped early may have recorded too few unknown bits, so its failure counts here
    _, reset_failed = runs.read_results(reset_results)
    for name in reset_failed:
        print(f"failed case: {name}")
    failed += reset_failed

    spice.figure("failures", len(failed))
    spice.figure("cases", cases)
    spice.figure("unknown_outputs", unknown)
    spice.figure("cpu_minutes", spice.cpu_minutes(started))


if __name__ == "__main__":
    try:
        main()
    except (runs.BenchError, spice.SimulationError, PlantError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
