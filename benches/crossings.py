import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "crossings"

CROSSINGS = [
    {"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    {"name": "ss_passives_low", "process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    {"name": "ff_passives_high", "process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
]

BENCHES = ["bias", "tspc_div2", "cml_div2", "pfd_cp", "pump", "quad"]


def corner_block(corner):
    return (
        "\n[[corner]]\n"
        f'name = "{corner["name"]}"\n'
        f'process = "{corner["process"]}"\n'
        f"vdd = {corner['vdd']}\n"
        f"temp = {corner['temp']}\n"
        f'res = "{corner["res"]}"\n'
        f'cap = "{corner["cap"]}"\n'
    )


def write_configuration():
    # copies outside the tree that CI reads, because the crossings lie outside the locked corners
    FOLDER.mkdir(parents=True, exist_ok=True)
    limits = (ROOT / "signoff" / "bloquad.limits.toml").read_text()
    limits += "".join(corner_block(corner) for corner in CROSSINGS)
    (FOLDER / "crossings.limits.toml").write_text(limits)

    configuration = (ROOT / "signoff" / "bloquad.toml").read_text()
    old = 'include = "signoff/bloquad.limits.toml"'
    if old not in configuration:
        raise SystemExit("crossings: signoff/bloquad.toml does not include its limits as expected")
    configuration = configuration.replace(old, 'include = "build/crossings/crossings.limits.toml"\nname = "crossings"', 1)
    path = FOLDER / "crossings.toml"
    path.write_text(configuration)
    return path


def simulate(configuration, bench):
    names = ",".join(corner["name"] for corner in CROSSINGS)
    log = FOLDER / f"{bench}.log"
    with open(log, "w") as output:
        result = subprocess.run(
            ["signoff", "sim", str(configuration.relative_to(ROOT)), bench, "--corner", names,
             "-j", "2", "--samples", "0", "--out", str((FOLDER / bench).relative_to(ROOT))],
            cwd=ROOT, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
        )
    text = log.read_text(errors="replace").splitlines()
    found = []
    for corner in CROSSINGS:
        lines = [line for line in text if line.startswith(f"{bench} {corner['name']}:")]
        found.append((corner["name"], lines[-1] if lines else "no figures"))
    return result.returncode, found


def main():
    benches = sys.argv[1:] or BENCHES
    configuration = write_configuration()
    failed = 0
    with open(FOLDER / "summary.txt", "w") as summary:
        for bench in benches:
            code, found = simulate(configuration, bench)
            failed += code != 0
            for corner, line in found:
                text = f"{bench:10s} {corner:17s} exit {code}  {line}"
                print(text, flush=True)
                summary.write(text + "\n")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
