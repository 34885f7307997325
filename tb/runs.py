import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
LIBRARY_SOURCE = ROOT / "bringup" / "bloquad_bringup.c"
TOP = "bloquad_logic"


class BenchError(RuntimeError):
    pass


def build_library(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("g++") is None:
        raise BenchError("g++ is not installed")
    output = folder / "libbloquad_bringup.so"
    command = ["g++", "-std=c++17", "-O2", "-Wall", "-Wextra", "-Werror", "-shared", "-fPIC",
               "-o", str(output), "-x", "c++", str(LIBRARY_SOURCE)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"g++ failed:\n{result.stderr}")
    return output


def run_cocotb(module, folder, environment=None, sources=None):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    runner.build(
        sources=list(sources or SOURCES),
        hdl_toplevel=TOP,
        build_dir=folder / "sim",
        timescale=("1ps", "1ps"),
        build_args=["-Wall"],
        always=True,
        log_file=folder / "build.log",
    )
    path = os.pathsep.join([str(TB)] + [entry for entry in os.environ.get("PYTHONPATH", "").split(os.pathsep) if entry])
    extra = {"PYTHONPATH": path}
    extra.update(environment or {})
    # under pytest the runner stops on a failed case itself, and the bench must count them instead
    hidden = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        runner.test(
            test_module=module,
            hdl_toplevel=TOP,
            build_dir=folder / "sim",
            test_dir=folder,
            results_xml=str(results),
            extra_env=extra,
            seed=1,
            log_file=folder / f"{module}.log",
        )
    except SystemExit as error:
        raise BenchError(f"{module}: simulator stopped ({error}), see {folder / (module + '.log')}") from None
    finally:
        if hidden is not None:
            os.environ["PYTEST_CURRENT_TEST"] = hidden
    if not results.is_file():
        raise BenchError(f"{module}: no results file, see {folder / (module + '.log')}")
    return results


def read_results(path):
    path = Path(path)
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    cases = tree.getroot().findall(".//testcase")
    if not cases:
        raise BenchError(f"{path} holds no test case")
    failed = []
    for case in cases:
        name = case.get("name")
        if not name:
            raise BenchError(f"{path}: a test case has no name")
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(name)
        elif case.find("skipped") is not None:
            # a case that did not run counts against the bench
            failed.append(name)
    return len(cases), failed


if __name__ == "__main__":
    print(build_library(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "logic"))
