#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import common  # noqa: E402

LENGTH = 0.3
VOLTS = 0.9
DEVICES = {"wide": (50, 25), "unit": (2, 1)}  # w in um, fingers


def deck(corner):
    lines = [f"* nfet_01v8 of w = 50, nf = 25 against w = 2, nf = 1 at {corner.name}",
             f".include {corner.header}", f"Vg g 0 {VOLTS}"]
    for name, (width, fingers) in DEVICES.items():
        lines += [f"V{name} d_{name} 0 {VOLTS}",
                  f"X{name} d_{name} g 0 0 sky130_fd_pr__nfet_01v8 w={width} l={LENGTH} nf={fingers}"]
    lines += [".control", "op"]
    for name in DEVICES:
        lines += [f"let i_{name} = -i(v{name})", f"echo i_{name} = $&i_{name}"]
    return "\n".join(lines + [".endc", ".end", ""])


def main():
    corner = common.Corner("fingers")
    out = common.run_ngspice(deck(corner), corner.workdir("op"), "fingers")
    found = common.values(out, [f"i_{name}" for name in DEVICES])
    print(f"fingers: {corner.name} ({corner.process}, {corner.temp:g} C), l = {LENGTH} um, "
          f"Vgs = Vds = {VOLTS} V, one operating point")
    common.emit("fingers.wide_ma", found["i_wide"] * 1e3, "w = 50, nf = 25")
    common.emit("fingers.unit_ma", found["i_unit"] * 1e3, "w = 2, nf = 1")
    common.emit("fingers.ratio", found["i_wide"] / found["i_unit"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except common.BenchError as exc:
        print(f"fingers: {exc}", file=sys.stderr)
        sys.exit(1)
