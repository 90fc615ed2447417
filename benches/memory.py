"""Memory admission of ngspice runs.

Under the kit's start-up settings every instance of a kit device holds its own copy of the
kit's model cards once parsed: a deck of 100 nfet_01v8 of one size took 94 MB, one of 400 took
320 MB, and the whole top level 1.35 GB. On 26 December 2026 a machine of 23 GB, running a
sign-off beside single benches, ran out of memory: the kernel ended eight ngspice runs of the
whole top level and re-read the simulator's own pages again and again, so that every run slowed.
So a run's memory is estimated from its count of kit devices once flattened, and a run starts
when the estimates of the runs going, of those queued before it and its own fit within SHARE of
the machine's memory, or at once when nothing runs and none is queued before it. The benches
whose runs are the sign-off's longest chains queue first (common.QUEUE_RANK). The runs'
figures do not depend on when they start.
"""
import fcntl
import os
import re
import threading
import time
from contextlib import contextmanager
from pathlib import Path

from common import BenchError, PDK_ROOT

KIT_PREFIX = "sky130_fd_pr__"
# fitted to ngspice's own size once a deck is parsed, under the kit's start-up settings (ff, 26
# December 2026): 363 kit devices (a ring deck) took 229 MB, 826 (the ring's current deck) 455 MB
# and 2341 (the whole top level) 1352 MB, 0.55 to 0.63 MB a device; 400 nfet_01v8 alone took
# 320 MB. The estimate lies 11 to 22% above the mixed decks.
BASE_MB = 20.0
DEVICE_MB = 0.65
# of the machine's memory, leaving the benches' own processes and the simulator's pages room
SHARE = 0.8
POLL_SECONDS = 1.0
LEDGER = Path(os.environ.get("TMPDIR") or "/tmp") / "rentrack-ngspice-memory"

_INCLUDE = re.compile(r"^\.inc(?:lude)?\s+\"?([^\s\"]+)\"?", re.I)
_files = {}


# COUNT

def logical_lines(text):
    """The deck's lines with continuations joined, comments and control sections dropped."""
    lines, control = [], False
    for raw in text.splitlines():
        line = "" if raw[:1] == "*" else re.split(r"\s\$\s|\s\$$|;", raw)[0].strip()
        if not line:
            continue
        word = line.split()[0].lower()
        if word == ".control" or control:
            control = word != ".endc"
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"a continuation line opens the deck: {raw.strip()[:60]}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def kit_file(path):
    """A file of the kit's models, which defines its devices rather than instancing them."""
    try:
        relative = Path(path).resolve().relative_to(PDK_ROOT.resolve())
    except ValueError:
        return False
    return "libs.tech" in relative.parts


def file_lines(path):
    """logical_lines of a file, read once for each version of it."""
    try:
        status = path.stat()
        key = (str(path), status.st_mtime_ns, status.st_size)
        if key not in _files:
            _files[key] = logical_lines(path.read_text())
    except OSError as exc:
        raise BenchError(f"the deck includes {path}, which can't be read: {exc.strerror}") from None
    return _files[key]


def gather(lines, folder, seen=None):
    """The logical lines with those of every file they include, the kit's model files left out."""
    seen = set() if seen is None else seen
    found = []
    for line in lines:
        match = _INCLUDE.match(line)
        if not match:
            found.append(line)
            continue
        path = Path(match.group(1))
        path = path if path.is_absolute() else Path(folder) / path
        if kit_file(path) or path in seen:
            continue
        seen.add(path)
        found += gather(file_lines(path), path.parent, seen)
    return found


def instanced(line):
    """The subcircuit an X line instances: its last field before the parameters."""
    names = [field for field in line.split()[1:] if "=" not in field and field.lower() != "params:"]
    if len(names) < 2:
        raise BenchError(f"instance line without nodes and subcircuit: {line[:80]}")
    return names[-1].lower()


def kit_devices(text, folder):
    """The number of kit device instances in a deck once flattened: its X lines that instance the
    kit's devices, through the subcircuits that it and the files it includes define. The first
    definition of a subcircuit counts, as in ngspice."""
    bodies, top, current, body = {}, [], None, None
    for line in gather(logical_lines(text), folder):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            if current is not None:
                raise BenchError(f"subcircuit {fields[1]} opens inside {current}")
            current = fields[1]
            body = bodies.setdefault(current, []) if current not in bodies else None
        elif fields[0] == ".ends":
            if current is None:
                raise BenchError(".ends without a subcircuit")
            current = body = None
        elif fields[0][0] == "x":
            if current is None:
                top.append(instanced(line))
            elif body is not None:
                body.append(instanced(line))
    if current is not None:
        raise BenchError(f"subcircuit {current} has no .ends")
    counts = {}

    def count(name, path=()):
        if name.startswith(KIT_PREFIX):
            return 1
        if name in path:
            raise BenchError(f"subcircuit {name} instances itself")
        if name not in counts:
            if name not in bodies:
                raise BenchError(f"the deck instances subcircuit {name}, which neither it nor its includes define")
            counts[name] = sum(count(child, path + (name,)) for child in bodies[name])
        return counts[name]

    return sum(count(name) for name in top)


def estimate_mb(devices):
    """ngspice's memory for a deck of this many kit devices, in MB."""
    if devices < 0:
        raise BenchError(f"a deck of {devices} kit devices")
    return BASE_MB + DEVICE_MB * devices


# ADMISSION

def machine_mb(meminfo):
    """The machine's memory in MB from the text of /proc/meminfo."""
    match = re.search(r"^MemTotal:\s+(\d+)\s+kB\s*$", meminfo, re.M)
    if not match or int(match.group(1)) <= 0:
        raise BenchError("/proc/meminfo gives no MemTotal in kB")
    return int(match.group(1)) / 1024.0


def read_budget(path="/proc/meminfo"):
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise BenchError(f"{path} can't be read, so no run's memory can be admitted: {exc.strerror}") from None
    return SHARE * machine_mb(text)


def parse_ledger(text, path=LEDGER):
    """Entries (rank, seq, pid, state, mb) of the ledger; state is run or wait."""
    entries = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        try:
            rank, seq, pid, state, mb = int(fields[0]), int(fields[1]), int(fields[2]), fields[3], float(fields[4])
            if len(fields) != 5 or state not in ("run", "wait") or pid <= 0 or not mb >= 0:
                raise ValueError
        except (ValueError, IndexError):
            raise BenchError(f"{path} line {number} is not 'rank seq pid run|wait MB': {line[:60]!r}") from None
        entries.append((rank, seq, pid, state, mb))
    return entries


def ledger_text(entries):
    return "".join(f"{rank} {seq} {pid} {state} {mb:.1f}\n" for rank, seq, pid, state, mb in entries)


def may_start(entries, seq, budget):
    """Whether the waiting entry seq may start. Waiting entries queue by rank, then by when they
    asked; it may start when the running entries' memory, that of every entry queued before it
    and its own fit the budget, or when nothing runs and none is queued before it. A small run
    thus goes past a large one only where it leaves the large one's room."""
    mine = [entry for entry in entries if entry[1] == seq]
    if len(mine) != 1 or mine[0][3] != "wait":
        raise BenchError(f"the ledger holds no one waiting entry {seq}")
    claimed = sum(entry[4] for entry in entries if entry[3] == "run")
    first = True
    for entry in sorted(entry for entry in entries if entry[3] == "wait"):
        if entry[1] == seq:
            return claimed + entry[4] <= budget or (first and claimed == 0)
        claimed += entry[4]
        first = False
    raise BenchError(f"the ledger holds no one waiting entry {seq}")


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


@contextmanager
def _locked(path):
    lock = Path(f"{path}.lock")
    with open(lock, "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            text = Path(path).read_text() if Path(path).exists() else ""
            entries = [entry for entry in parse_ledger(text, path) if alive(entry[2])]
            box = [entries]
            yield box
            # a poll that starts nothing and finds no ended process leaves the file as it was
            if ledger_text(box[0]) != text:
                temporary = Path(f"{path}.{os.getpid()}.{threading.get_ident()}")
                temporary.write_text(ledger_text(box[0]))
                temporary.replace(path)
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


@contextmanager
def admitted(mb, rank=0, path=None, budget=None, poll=POLL_SECONDS):
    """Hold the run's place in the ledger from when it may start until it ends. A lower rank
    queues first."""
    path = LEDGER if path is None else path
    budget = read_budget() if budget is None else budget
    pid = os.getpid()
    # each _locked opens the lock file anew, so its flock excludes this process's other threads too
    with _locked(path) as box:
        seq = max([entry[1] for entry in box[0]], default=0) + 1
        box[0].append((int(rank), seq, pid, "wait", float(mb)))
    try:
        while True:
            with _locked(path) as box:
                if may_start(box[0], seq, budget):
                    box[0] = [(r, s, p, "run" if s == seq else state, m) for r, s, p, state, m in box[0]]
                    break
            time.sleep(poll)
        yield
    finally:
        with _locked(path) as box:
            box[0] = [entry for entry in box[0] if entry[1] != seq]
