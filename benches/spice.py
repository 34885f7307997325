import contextvars
import fcntl
import heapq
import itertools
import math
import os
import re
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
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


# A kit expression that leaves its range on a trial step of the operating point's search
# fails that step alone, and ngspice retries it. The search goes from dynamic gmin stepping
# to true gmin stepping and then source stepping, and a singular matrix on a source step is
# retried too, so such messages before a stepping that completes are no failure. The quad
# run of ss_hot sample 1 met a varactor's cosh inside dynamic stepping, the pushing run at
# ff_cold and the noise bench's gain deck just before it, and tt sample 2 with the 50 uA
# strings inside true gmin stepping, which failed before source stepping completed.
RANGE_ERROR = r"Error: [^\n]* out of range for \w+\n[ \t]+in line [^\n]*\n\n"
RETRIED = (
    rf"(?:{RANGE_ERROR}|Warning: (?:Dynamic|True) gmin stepping failed\n|"
    r"Note: Starting (?:true gmin|source) stepping\n|Warning: singular matrix:[^\n]*\n\n)"
)
SEARCH = re.compile(
    rf"^(?:{RANGE_ERROR})*Note: Starting dynamic gmin stepping\n{RETRIED}*"
    r"(Note: (?:Dynamic gmin|True gmin|Source) stepping completed)$",
    re.MULTILINE,
)


def failure(content):
    """the line of an ngspice log that marks a failed simulation, or None"""
    found = FAILURES.search(SEARCH.sub(r"\1", content))
    return found.group(0).strip() if found else None


# At a halt ngspice reports the pause, or the last message of a step it has already
# retried, on the doAnalyses line after the condition. The halt time is checked instead.
PAUSE = re.compile(r"^(\d+\s*: condition met: stop [^\n]*\n)doAnalyses: [^\n]*$", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


class Slots:
    """at most count simulations at once, a waiter of lower rank first and equal ranks in turn"""

    def __init__(self, count):
        if count < 1:
            raise SimulationError(f"{count} simulation slots, at least one wanted")
        self.free = count
        self.waiting = []
        self.turns = itertools.count()
        self.condition = threading.Condition()
        self.closed = False

    def acquire(self, rank):
        with self.condition:
            ticket = (rank, next(self.turns))
            heapq.heappush(self.waiting, ticket)
            while not self.closed and (self.free == 0 or self.waiting[0] != ticket):
                self.condition.wait()
            if self.closed:
                self.waiting.remove(ticket)
                heapq.heapify(self.waiting)
                raise SimulationError("no simulation starts after another has failed")
            heapq.heappop(self.waiting)
            self.free -= 1

    def close(self):
        """refuse every waiting and later simulation, so a failed bench ends soon"""
        with self.condition:
            self.closed = True
            self.condition.notify_all()

    def release(self):
        with self.condition:
            self.free += 1
            self.condition.notify_all()


# a bench that runs several parts at once shares its simulations out through SLOTS
SLOTS = None
RANK = contextvars.ContextVar("rank", default=0)


def share(count):
    """limit this process to count simulations at once, served by rank"""
    global SLOTS
    SLOTS = Slots(count)


def at_rank(rank, function, *args, **kwargs):
    """function called with every simulation it starts queued at rank"""
    token = RANK.set(rank)
    try:
        return function(*args, **kwargs)
    finally:
        RANK.reset(token)


# Set for a whole run of every bench: then all the benches together run one simulation
# a core at most. Sixteen copies of one oscillator deck on the eight cores took 1.56 times
# the CPU time of one alone, and eight copies 1.36 times.
MACHINE_TOKENS = "BLOQUAD_SIM_TOKENS"
TOKEN_WAIT = 0.5
# A bench on one of the run's long chains takes a free token before the benches of later
# levels and the unranked ones that wait: the loop bench's chain is the longest, and the
# model and order benches come next. Unranked, the model bench at tt had not ended after
# 110 minutes in the run of 20e9118. The pump bench at a third level ended 10 minutes
# sooner in the run of ef7f105, but the spec check ended 4 minutes later, so it is unranked.
LEVEL = None


def first(level=0):
    """give this process's simulations the free tokens before later levels and unranked benches"""
    global LEVEL
    LEVEL = level


def waiting_before(waiting, level):
    """whether a live process of an earlier level waits for a token; a dead one's mark is cleared"""
    for mark in waiting.iterdir():
        fields = mark.name.split(".")
        if len(fields) != 3 or not all(field.isdigit() for field in fields):
            raise SimulationError(f"{mark}: not a waiting mark (level.pid.thread)")
        if level is not None and int(fields[0]) >= level:
            continue
        try:
            os.kill(int(fields[1]), 0)
        except ProcessLookupError:
            mark.unlink(missing_ok=True)
            continue
        except PermissionError:
            pass
        return True
    return False


@contextmanager
def machine_token():
    """one of the machine's simulation tokens, a locked file each, while the variable is set"""
    value = os.environ.get(MACHINE_TOKENS)
    if not value:
        yield
        return
    folder = Path(value)
    folder.mkdir(parents=True, exist_ok=True)
    count = os.cpu_count() or 1
    start = os.getpid() % count
    waiting = folder / "waiting"
    waiting.mkdir(exist_ok=True)
    level = LEVEL
    mark = waiting / f"{level}.{os.getpid()}.{threading.get_ident()}"
    if level is not None:
        mark.touch()
    try:
        while True:
            if not waiting_before(waiting, level):
                for k in range(count):
                    handle = open(folder / f"token{(start + k) % count}", "a")
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        handle.close()
                        continue
                    mark.unlink(missing_ok=True)
                    try:
                        yield
                    finally:
                        fcntl.flock(handle, fcntl.LOCK_UN)
                        handle.close()
                    return
            time.sleep(TOKEN_WAIT)
    finally:
        mark.unlink(missing_ok=True)


@contextmanager
def slot():
    slots = SLOTS
    if slots is not None:
        slots.acquire(RANK.get())
    try:
        with machine_token():
            yield
    finally:
        if slots is not None:
            slots.release()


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
    with slot():
        return run_now(folder, name, text)


# CPU seconds of each finished ngspice run, by the path of its deck without the suffix
CPU_SECONDS = {}
CPU_LOCK = threading.Lock()


def waited(process, key):
    """the exit code of a started ngspice, with its own CPU time recorded under key"""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    with CPU_LOCK:
        CPU_SECONDS[str(key)] = usage.ru_utime + usage.ru_stime
    return process.returncode


def cpu_seconds(folder, names=None):
    """CPU seconds of the runs recorded in a folder, all of them or those named"""
    folder = str(Path(folder))
    with CPU_LOCK:
        found = {key: value for key, value in CPU_SECONDS.items() if str(Path(key).parent) == folder}
    if names is None:
        return sum(found.values())
    missing = [name for name in names if str(Path(folder) / name) not in found]
    if missing:
        raise SimulationError(f"no CPU time recorded for {' '.join(missing)} in {folder}")
    return sum(found[str(Path(folder) / name)] for name in names)


def run_now(folder, name, text):
    folder = Path(folder)
    deck = prepare(folder, name, text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            stdout=output,
            stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL,
        )
        code = waited(process, folder / name)
    content = log.read_text(errors="replace")
    if code != 0:
        raise SimulationError(f"{deck}: ngspice exit {code}, see {log}")
    found = failure(content)
    if found:
        raise SimulationError(f"{deck}: '{found}' in {log}")
    return content


def prepare(folder, name, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.is_file() or init.read_text() != SPICEINIT:
        # written aside and renamed, because parallel runs share the folder
        temporary = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        temporary.write_text(SPICEINIT)
        os.replace(temporary, init)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(word):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", word.lower())
    if not found:
        raise SimulationError(f"unparsed number {word!r}")
    return float(found.group(1)) * SCALES.get(found.group(2), 1.0)


def control_lines(text):
    """the circuit of a deck, and the save, tran and wrdata lines of its control block"""
    circuit, marker, rest = text.partition("\n.control\n")
    control, ended, _ = rest.partition("\n.endc")
    if not marker or not ended:
        raise SimulationError("the deck has no .control block")
    found = {"save": [], "tran": [], "wrdata": []}
    for line in control.splitlines():
        words = line.split()
        if not words or words[0] not in found:
            raise SimulationError(f"a staged run takes save, tran and wrdata lines only, not {line.strip()!r}")
        found[words[0]].append(line.strip())
    if len(found["tran"]) != 1 or len(found["wrdata"]) != 1:
        raise SimulationError("a staged run needs one tran and one wrdata line")
    return circuit + "\n.end\n", found


class Session:
    """ngspice in pipe mode, each command followed by an echoed mark so its end is seen"""

    def __init__(self, folder, log, key=None):
        self.log = log
        self.count = 0
        self.key = key
        self.process = subprocess.Popen(
            ["ngspice", "-p"],
            cwd=folder,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            bufsize=1,
        )

    def send(self, command):
        self.count += 1
        mark = f"staged_mark_{self.count}"
        self.process.stdin.write(f"{command}\necho {mark}\n")
        self.process.stdin.flush()
        for line in self.process.stdout:
            if line.strip() == mark:
                return
            self.log.write(line)
        raise SimulationError(f"ngspice ended during {command!r}")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.log.write(self.process.stdout.read())
        if self.key is None:
            return self.process.wait()
        return waited(self.process, self.key)


def reached(table, time):
    """refuse a table whose last time falls short of a halt, as after an aborted step"""
    try:
        last = Path(table).read_text().rstrip().rsplit("\n", 1)[-1].split()[0]
        value = float(last)
    except (OSError, IndexError, ValueError):
        raise SimulationError(f"{table} is missing or unreadable") from None
    if value < time * (1 - 1e-6):
        raise SimulationError(f"{table} ends at {value:.4g} s, before {time:.4g} s")


def run_until(folder, name, text, checks, settled):
    with slot():
        return run_until_now(folder, name, text, checks, settled)


def run_until_now(folder, name, text, checks, settled):
    """run a transient deck in stages, and end it at the first check time where settled(table) holds

    The tran line gives the longest run. At each check time the run halts, writes
    its wrdata file and is resumed only while settled() is false, so it runs past
    its last check to the tran's stop at most. Returns the log and the stop time.
    """
    folder = Path(folder)
    circuit, found = control_lines(text)
    deck = prepare(folder, name, circuit)
    words = found["tran"][0].split()
    if len(words) < 3:
        raise SimulationError(f"{deck}: unparsed tran line")
    stop = number(words[2])
    wrdata = found["wrdata"][0].split()
    table = folder / wrdata[1]
    log = folder / f"{name}.log"
    ended = stop
    with open(log, "w") as output:
        session = Session(folder, output, folder / name)
        try:
            session.send(f"source {deck.name}")
            for line in found["save"]:
                session.send(line)
            times = [time for time in checks if time < stop]
            for index, time in enumerate(times):
                session.send(f"stop when time > {time:.6e}")
                session.send(found["tran"][0] if index == 0 else "resume")
                session.send(found["wrdata"][0])
                session.send("delete all")
                reached(table, time)
                if settled(table):
                    ended = time
                    break
            else:
                session.send(found["tran"][0] if not times else "resume")
                session.send(found["wrdata"][0])
                reached(table, stop)
        finally:
            code = session.close()
    # each halt at a check time is logged as a requested pause, which is no failure
    content = PAUSE.sub(r"\1", log.read_text(errors="replace"))
    if code != 0:
        raise SimulationError(f"{deck}: ngspice exit {code}, see {log}")
    found_error = failure(content)
    if found_error:
        raise SimulationError(f"{deck}: '{found_error}' in {log}")
    return content, ended


def submit(pool, function, *args):
    """pool.submit with the caller's rank carried to the worker"""
    return pool.submit(contextvars.copy_context().run, function, *args)


def run_many(folder, jobs, workers=2):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [submit(pool, run, folder, name, text) for name, text in jobs]
        return [future.result() for future in futures]


def run_many_until(folder, jobs, checks, settled, workers=2):
    """run_until over (name, text) jobs on a pool, giving the stop time of each"""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [submit(pool, run_until, folder, name, text, checks, settled) for name, text in jobs]
        return [future.result()[1] for future in futures]


def cpu_minutes(started):
    """CPU minutes of this process and every simulation it waited for, since os.times() gave started"""
    spent = os.times()
    fields = ("user", "system", "children_user", "children_system")
    return sum(getattr(spent, field) - getattr(started, field) for field in fields) / 60


def figure(name, value):
    if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        raise SimulationError(f"bad figure name {name!r}")
    value = float(value)
    if not math.isfinite(value):
        raise SimulationError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)
