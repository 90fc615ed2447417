"""Passives check: every resistor, capacitor, inductor and source in the project's own
subcircuits must be a kit device, except the estimated wire loads named Cw_ with their routes.

The specification takes resistors and capacitors from the kit wherever it has them, and allows
plain capacitors only as the estimated wire loads. The check reads every .subckt of the cell
files, follows continuation lines, and counts each element line of the plain kinds.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from common import ROOT, BenchError, bench_parser, emit  # noqa: E402

CELLS = ROOT / "cells"
# SPICE's own element letters for resistors, capacitors, inductors, and every kind of source
PLAIN = set("RCLVIEGFHB")
WIRE = re.compile(r"^Cw_\S+$", re.I)


def logical_lines(text):
    """The deck's lines with continuation lines joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if line.lstrip().startswith("+"):
            if not lines:
                raise BenchError(f"a continuation line comes first: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        elif line.strip():
            lines.append(line.strip())
    return lines


def plain_elements(text, source="netlist"):
    """(subcircuit, element line) of every plain resistor, capacitor, inductor or source inside a
    .subckt, other than the Cw_ wire estimates."""
    found, inside = [], None
    for line in logical_lines(text):
        word = line.split()[0]
        lower = word.lower()
        if lower == ".subckt":
            if inside is not None:
                raise BenchError(f"{source}: .subckt {line.split()[1]} opens inside {inside}")
            if len(line.split()) < 2:
                raise BenchError(f"{source}: a .subckt line without a name")
            inside = line.split()[1]
        elif lower == ".ends":
            if inside is None:
                raise BenchError(f"{source}: .ends with no .subckt open")
            inside = None
        elif inside is not None and word[0].upper() in PLAIN and not WIRE.match(word):
            found.append((inside, line))
    if inside is not None:
        raise BenchError(f"{source}: .subckt {inside} is never closed")
    return found


def main():
    parser = bench_parser("passives")
    parser.parse_args()
    common.report_cpu_time("passives")
    files = sorted(CELLS.glob("*.spice"))
    if not files:
        raise BenchError(f"no cell files in {CELLS}")
    total, cells = [], 0
    for path in files:
        text = path.read_text()
        cells += sum(1 for line in logical_lines(text) if line.split()[0].lower() == ".subckt")
        for subckt, line in plain_elements(text, path.name):
            total.append((path.name, subckt, line))
    for name, subckt, line in total:
        print(f"  {name}, {subckt}: {line}")
    print(f"passives check: {len(files)} cell files, {cells} subcircuits, {len(total)} plain resistor, "
          f"capacitor, inductor or source lines besides the Cw_ wire estimates")
    emit("passives.plain_count", len(total), "every .subckt in cells/, Cw_ wire estimates left out")


if __name__ == "__main__":
    try:
        main()
    except BenchError as exc:
        print(f"passives check failed: {exc}", file=sys.stderr)
        sys.exit(1)
