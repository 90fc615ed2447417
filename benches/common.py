import argparse
import atexit
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STD_CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
KIT_SPINIT = PDK_ROOT / "sky130A" / "libs.tech" / "ngspice" / "spinit"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


HARMLESS = re.compile(r"error: time reversal \([^)]*\) in icarus shim vpi!")

# Benches with a make target of their own; the others run through make sim BENCH=...
MAKE_TARGETS = {name: f"make {name} CORNER=tt" for name in ("loop", "ring", "divider", "fvc", "bias")} | {"sizing": "make sizing"}


class BenchError(RuntimeError):
    """A simulation or measurement that could not be completed."""


def how_to_run(bench):
    make = MAKE_TARGETS.get(bench, f"make sim BENCH={bench} CORNER=tt")
    return (f"{make}, or signoff sim signoff/rentrack.toml {bench} --corner tt "
            f"(add --at temp=125 --at vdd=1.62 for other conditions, --samples 8 for mismatch)")


# CPU TIME
def cpu_seconds():
    """(user, system) seconds of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + children.ru_utime, own.ru_stime + children.ru_stime


def cpu_line(bench, seconds=None):
    """The line a bench ends on: its own and its simulations' user and system time."""
    user, system = cpu_seconds() if seconds is None else seconds
    if not (math.isfinite(user) and math.isfinite(system)) or user < 0 or system < 0:
        raise BenchError(f"cpu time of bench {bench} is not a time: {user!r}, {system!r}")
    return f"{bench} bench cpu time: {user + system:.1f} s (user {user:.1f} s, system {system:.1f} s, simulations included)"


def report_cpu_time(bench):
    """Print cpu_line when the bench exits, after a failure too, since the sign-off's work is judged by it."""
    atexit.register(lambda: print(cpu_line(bench), flush=True))


def bench_parser(bench, description=None):
    """Options of a bench; signoff sets its corner, and the epilog says how to run it."""
    parser = argparse.ArgumentParser(description=description, epilog=f"Runs under signoff only: {how_to_run(bench)}.")

    class Moved(argparse.Action):
        def __call__(self, parser, namespace, values, option_string=None):
            parser.error(f"signoff sets what {option_string} did: {how_to_run(bench)}")

    parser.add_argument("--corner", "--temp", "--vdd", "--mismatch", nargs="?", action=Moved, help=argparse.SUPPRESS)
    return parser


class Corner:
    """The corner that signoff runs a bench at, from the environment that it sets."""

    def __init__(self, bench, name=None):
        self.bench = bench
        if not os.environ.get("SIGNOFF_DIR"):
            raise BenchError(f"bench {bench} runs under signoff, which gives it the corner's models "
                             f"and the kit's start-up settings: {how_to_run(bench)}")
        try:
            self.name = os.environ.get("SIGNOFF_CORNER", "tt")
            self.process = os.environ.get("SIGNOFF_PROCESS", self.name)
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.seed = os.environ.get("SIGNOFF_SEED") or "1"
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.dir = Path(os.environ["SIGNOFF_DIR"])
        except (KeyError, ValueError) as exc:
            raise BenchError(f"signoff's environment is incomplete ({exc}): {how_to_run(bench)}") from None
        if name is not None and name != self.name:
            raise BenchError(f"bench {bench} asked for corner {name} in a run at {self.name}")
        if not self.header.is_file() or not self.netlist.is_file():
            raise BenchError(f"missing header or netlist for corner {self.name}")

    def includes(self):
        # The kit's cells that the bench itself uses (drivers, loads) come from the kit's own
        # netlist; ngspice keeps the first definition of a cell that both files hold.
        return f".include {self.header}\n.include {self.netlist}\n.include {STD_CELLS}\n"

    def workdir(self, name):
        path = self.dir / name
        path.mkdir(parents=True, exist_ok=True)
        return path


# START-UP SETTINGS
def kit_settings():
    """The set lines of the kit's ngspice start-up file."""
    try:
        text = KIT_SPINIT.read_text()
    except OSError as exc:
        raise BenchError(f"the kit's start-up file {KIT_SPINIT} can't be read: {exc.strerror}") from None
    lines = [" ".join(line.split()) for line in text.splitlines() if line.split()[:1] == ["set"]]
    if not lines:
        raise BenchError(f"the kit's start-up file {KIT_SPINIT} holds no set line")
    return lines


def check_startup():
    """Raise unless ngspice will read the kit's start-up settings from SPICE_USERINIT_DIR."""
    # Without set ngbehavior=hsa a device of nf fingers carries more than nf devices of one
    # finger (1.426 against 1.257 mA for w = 50, nf = 25 at tt), so no run may go without it.
    hint = "run the bench through signoff sim signoff/rentrack.toml BENCH --corner tt, or its make target"
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder:
        raise BenchError(f"SPICE_USERINIT_DIR is not set, so ngspice would start without the kit's "
                         f"start-up settings ({KIT_SPINIT}); {hint}")
    path = Path(folder) / ".spiceinit"
    try:
        present = {" ".join(line.split()) for line in path.read_text().splitlines()}
    except OSError:
        raise BenchError(f"SPICE_USERINIT_DIR={folder} holds no readable .spiceinit, so ngspice would "
                         f"start without the kit's start-up settings ({KIT_SPINIT}); {hint}") from None
    missing = [line for line in kit_settings() if line not in present]
    if missing:
        raise BenchError(f"{path} lacks the kit's start-up settings {'; '.join(missing)} (from {KIT_SPINIT}); {hint}")


# The opening and loop benches' simulations of the whole top level are the sign-off's longest single
# runs. With more runs than processors (.ci/run) the other benches start theirs at this lower
# priority, so that those runs are not stretched by them; those two benches set 0. With nothing else
# running it changes nothing.
NICENESS = 10
# Runs that wait for memory queue by this rank, then in the order they asked (memory): the opening
# bench, whose chain ended the sign-off runs of 95c4469 and 06795f6, sets 0, the loop bench 1.
QUEUE_RANK = 10


def run_ngspice(deck, workdir, name="run"):
    """Run one deck in batch mode with one thread, under the kit's start-up settings; return its output or raise."""
    check_startup()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = workdir / f"{name}.log"
    # no wall-clock limit: a deck's work is bounded by its stop time and step, and signoff's own
    # per-bench limit stops a run that hangs
    command = ["ngspice", "-b", deck_path.name]
    if NICENESS:
        command = ["nice", "-n", str(int(NICENESS)), *command]
    import memory  # it takes BenchError and PDK_ROOT from here

    try:
        need = memory.estimate_mb(memory.kit_devices(deck, workdir))
    except BenchError as exc:
        # ngspice judges the deck itself; unknown memory only means no other run goes beside it
        need = math.inf
        print(f"  {deck_path}: memory not estimated ({exc}); it runs with no other ngspice run beside it",
              flush=True)
    with memory.admitted(need, rank=QUEUE_RANK):
        proc = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    log_path.write_text(out)
    if proc.returncode != 0:
        raise BenchError(f"{deck_path}: ngspice exit {proc.returncode}, see {log_path}")
    for line in out.splitlines():
        # d_cosim's Icarus shim reports a few ps of time reversal at some edges; the codes stay right
        low = HARMLESS.sub("", line.lower())
        if any(word in low for word in ("error", "fatal", "could not find a valid modelname",
                                        "undefined parameter", "cannot compute substitute")):
            raise BenchError(f"{deck_path}: {line.strip()} (see {log_path})")
    return out


def rtl_parameter(name, module="rentrack_logic", path=ROOT / "rtl" / "rentrack_logic.sv"):
    """The default of an integer parameter of the logic's top module, which benches time their runs by."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise BenchError(f"the logic's source {path} can't be read: {exc.strerror}") from None
    header = re.search(rf"^module\s+{re.escape(module)}\s*#\((.*?)\)\s*\(", text, re.M | re.S)
    if not header:
        raise BenchError(f"{path} has no parameterised module {module}")
    found = re.findall(rf"\bparameter\s+int\s+{re.escape(name)}\s*=\s*(\d+)\b", header.group(1))
    if len(found) != 1:
        raise BenchError(f"module {module} declares parameter {name} {len(found)} times, not once")
    return int(found[0])


def fast_start_source(vdd, name="Vfast", node="fast_start"):
    """fast_start high through the operating point and low from 1 ns on.

    Closed, the switch across each 8 Mohm gate-line filter leaves the same DC solution, since
    no current flows in the filter, and spares the solver: with the filter open, gmin stepping
    pulls the filtered lines down and at ff one point ended on a false state of 2.3 uA.
    """
    return f"{name} {node} 0 PWL(0 {vdd:g} 1n {vdd:g} 1.1n 0)\n"


def finite(value, what):
    """value as a finite float, or a BenchError that names what it was."""
    try:
        value = float(value)
    except (TypeError, ValueError) as exc:
        raise BenchError(f"{what} is not a number") from exc
    if not math.isfinite(value):
        raise BenchError(f"{what} is not finite")
    return value


def values(text, names=None):
    """The last value printed under each name; every name asked for must be there."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    for name in names or ():
        if name not in found:
            raise BenchError(f"no value printed for '{name}'")
    return found


def emit(name, value, note=""):
    """Print one figure as signoff reads it."""
    if value is None or value != value:
        raise BenchError(f"figure {name} has no value")
    # signoff reads the bare name; the bench's own name is the figure's prefix in the limits
    print(f"{name.split('.', 1)[-1]} = {value:.6g}")
    if note:
        print(f"  ({name}: {note})")
    sys.stdout.flush()


# KLU factors and solves the matrix in less time than the default solver, most on the larger
# decks. It spoils .noise, so a noise deck writes its own control lines.
CONTROL_PREAMBLE = "set num_threads=1\noption method=trap\noption klu\n"

# With the ring's line filters open, nothing conducts into nf and pf, so they keep only the charge
# that each time point's Newton solve leaves them: within reltol of their 0.72 V, and of one
# sign, which only R_f takes away. At the default reltol that builds into a drift of the lines,
# so every transistor run that reads a figure with the lines open, and the shorted runs it is
# read against, runs at reltol 1e-6, with trtol raised by the same factor so that the time points
# stay where the default puts them (the line opening failure note).
OPEN_LINES_OPTIONS = ("option reltol=1e-6", "option trtol=7000")
