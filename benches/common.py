import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
STD_CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

# Corners of the specification, for runs outside signoff
CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, rescap="res_typical__cap_typical"),
    "ss": dict(process="ss", vdd=1.71, temp=125, rescap="res_high__cap_high"),
    "ff": dict(process="ff", vdd=1.89, temp=-40, rescap="res_low__cap_low"),
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


HARMLESS = re.compile(r"error: time reversal \([^)]*\) in icarus shim vpi!")


class BenchError(RuntimeError):
    """A simulation or measurement that could not be completed."""


class Corner:
    """Where a bench runs: under signoff (environment) or standalone (--corner)."""

    def __init__(self, bench, name=None):
        self.bench = bench
        if name is None and os.environ.get("SIGNOFF_DIR"):
            self.name = os.environ.get("SIGNOFF_CORNER", "tt")
            self.process = os.environ.get("SIGNOFF_PROCESS", self.name)
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.seed = os.environ.get("SIGNOFF_SEED") or "1"
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.standalone = False
        else:
            name = name or "tt"
            if name not in CORNERS:
                raise BenchError(f"unknown corner '{name}' (known: {', '.join(CORNERS)})")
            spec = CORNERS[name]
            self.name, self.process = name, spec["process"]
            self.vdd, self.temp, self.seed = spec["vdd"], spec["temp"], "1"
            self.dir = ROOT / "build" / "bench" / bench / name
            self.dir.mkdir(parents=True, exist_ok=True)
            self.header = self.dir / "header.spice"
            self.header.write_text(_standalone_header(spec))
            self.netlist = self.dir / "cells.spice"
            self.netlist.write_text(_standalone_netlist())
            self.standalone = True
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


def _standalone_header(spec):
    base = COMBINED / "continuous"
    corner = spec["process"]
    res, cap = {"res_typical__cap_typical": ("nom", "nom"),
                "res_high__cap_high": ("high", "high"),
                "res_low__cap_low": ("low", "low")}[spec["rescap"]]
    lines = [
        f"* standalone {corner}",
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {base}/parameters_fet_{corner}.spice",
        f".include {base}/parameters_res_{res}.spice",
        f".include {base}/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {base}/models_{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{corner}.spice",
        f".include {COMBINED}/corners/{corner}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{spec['rescap']}.spice",
        f".include {COMBINED}/rescap/{spec['rescap']}__lin.spice",
        ".option seed=1",
        f".temp {spec['temp']}",
        f".param vdd={spec['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def _standalone_netlist():
    parts = [f"* cells of the project\n.include {STD_CELLS}\n"]
    for path in sorted((ROOT / "cells").glob("*.spice")):
        if path.name != "rentrack.spice":
            parts.append(f".include {path}\n")
    return "".join(parts)


def run_ngspice(deck, workdir, name="run", timeout=1800):
    """Run one deck in batch mode with one thread; return its output or raise."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = workdir / f"{name}.log"
    try:
        proc = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"{deck_path}: ngspice passed {timeout} s") from exc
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


CONTROL_PREAMBLE = "set num_threads=1\noption method=trap\n"
