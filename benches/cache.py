import functools
import hashlib
import json
import os
import re
import shutil
import tempfile
from pathlib import Path

VARIABLE = "BLOQUAD_SIM_CACHE"
VERSION = "1"
BENCHES = Path(__file__).resolve().parent

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
WRDATA = re.compile(r"^\s*wrdata\s+(\S+)", re.IGNORECASE | re.MULTILINE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


class CacheError(RuntimeError):
    pass


def directory():
    """the cache's folder, or None when the runs are not cached"""
    value = os.environ.get(VARIABLE)
    return Path(value) if value else None


def joined_lines(text):
    """the lines of a netlist with continuations joined and inline comments dropped"""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ", 1)[0].rstrip()
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    return lines


def instance_cells(text):
    """names of the subcircuits that the x lines of a netlist instantiate"""
    names = set()
    for line in joined_lines(text):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        ports = [word for word in words[1:] if "=" not in word]
        if ports:
            names.add(ports[-1].lower())
    return names


def subcircuits(text):
    """each .subckt block of a netlist by its lower-case name

    ngspice keeps the first of two blocks of one name and warns; both go into the key.
    """
    blocks = {}
    name, body = None, []
    for line in text.splitlines():
        if name is None:
            found = SUBCKT.match(line)
            if found:
                name, body = found.group(1).lower(), [line]
            continue
        body.append(line)
        if ENDS.match(line):
            blocks[name] = blocks.get(name, "") + "\n".join(body) + "\n"
            name = None
    if name is not None:
        raise CacheError(f"the netlist's {name} has no .ends")
    return blocks


def reachable(text, blocks):
    """the blocks that text instantiates, directly or through other blocks, in name order"""
    wanted = sorted(instance_cells(text))
    found = set()
    while wanted:
        name = wanted.pop()
        if name in found or name not in blocks:
            continue
        found.add(name)
        wanted.extend(instance_cells(blocks[name]))
    return [blocks[name] for name in sorted(found)]


def kit_path(path):
    root = os.environ.get("PDK_ROOT")
    return bool(root) and Path(path).resolve().is_relative_to(Path(root).resolve())


def expanded(text, netlist, depth=0):
    """the deck with every include written out, except the kit's files and the netlist

    The kit's files are named by path, since they do not change within a run. The
    netlist of every cell is left out here and the cells the deck uses are added by
    the caller, so a change to an unused cell keeps the key.
    """
    if depth > 8:
        raise CacheError("the includes nest deeper than 8")
    lines = []
    for line in text.splitlines():
        found = INCLUDE.match(line)
        if not found:
            lines.append(line)
            continue
        path = Path(found.group(1))
        if netlist is not None and path.resolve() == netlist.resolve():
            lines.append("* cell netlist")
        elif kit_path(path):
            lines.append(line)
        elif path.is_file():
            lines.append(expanded(path.read_text(), netlist, depth + 1))
        else:
            raise CacheError(f"no file {path}")
    return "\n".join(lines)


@functools.lru_cache(maxsize=1)
def bench_sources():
    digest = hashlib.sha256()
    for path in sorted(BENCHES.rglob("*.py")):
        digest.update(path.relative_to(BENCHES).as_posix().encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


@functools.lru_cache(maxsize=1)
def simulator():
    path = shutil.which("ngspice")
    if path is None:
        raise CacheError("ngspice is not on the path")
    status = Path(path).resolve().stat()
    return f"{Path(path).resolve()} {status.st_size} {status.st_mtime_ns}"


def key(text, init, extra=""):
    """a digest of all that a run's output follows from"""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    netlist = Path(netlist) if netlist else None
    deck = expanded(unnamed(text), netlist)
    cells = []
    if netlist is not None and "* cell netlist" in deck:
        cells = reachable(deck, subcircuits(netlist.read_text()))
    digest = hashlib.sha256()
    for part in (VERSION, simulator(), bench_sources(), init, extra, deck, *cells):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def outputs(text):
    """the tables a deck writes, in the order it first names them, or None when one lies outside its folder"""
    names = list(dict.fromkeys(WRDATA.findall(text)))
    if any("/" in name or "{" in name for name in names):
        return None
    return names


def unnamed(text):
    """the deck with its tables named by their order, so that benches which name one run
    differently share it"""
    names = outputs(text) or []
    return WRDATA.sub(lambda found: f"wrdata table{names.index(found.group(1))}", text) if names else text


def fetch(folder, digest, names, name):
    """copy a stored run into folder, giving its log and what it stored beside, or None"""
    root = directory()
    if root is None:
        return None
    entry = root / digest
    log = entry / "run.log"
    meta = entry / "meta.json"
    stored = [entry / f"table{k}" for k in range(len(names))]
    if not (log.is_file() and meta.is_file() and all(path.is_file() for path in stored)):
        return None
    for path, table in zip(stored, names):
        shutil.copyfile(path, Path(folder) / table)
    content = f"* from the simulation cache, entry {digest}\n" + log.read_text(errors="replace")
    (Path(folder) / f"{name}.log").write_text(content)
    return content, json.loads(meta.read_text())


def store(folder, digest, names, name, meta=None):
    """keep a finished run's tables and log; a run stored by another process first stands"""
    root = directory()
    if root is None:
        return
    root.mkdir(parents=True, exist_ok=True)
    entry = root / digest
    if entry.exists():
        return
    temporary = Path(tempfile.mkdtemp(prefix=".entry.", dir=root))
    try:
        for k, table in enumerate(names):
            shutil.copyfile(Path(folder) / table, temporary / f"table{k}")
        shutil.copyfile(Path(folder) / f"{name}.log", temporary / "run.log")
        (temporary / "meta.json").write_text(json.dumps(meta or {}))
        os.rename(temporary, entry)
    except OSError:
        shutil.rmtree(temporary, ignore_errors=True)
        if not entry.exists():
            raise
