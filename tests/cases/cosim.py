#!/usr/bin/env python3
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import common  # noqa: E402

DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
SOURCES = [ROOT / "rtl" / name for name in ("rentrack_integral.sv", "rentrack_lock_detect.sv", "rentrack_line_control.sv",
                                           "rentrack_loop_logic.sv")]


def main():
    corner = common.Corner("cosim")
    folder = corner.workdir("smoke")
    started = time.time()
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "rentrack_loop_logic", "-o",
                               str(folder / "rentrack_loop_logic.vvp"), *map(str, SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise common.BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    title, body = DECK.read_text().split("\n", 1)
    common.run_ngspice(f"{title}\n{corner.includes()}{body}", folder, "cosim_smoke")
    table = folder / "cosim_smoke.txt"
    if not table.is_file():
        raise common.BenchError(f"ngspice wrote no {table.name}")
    print(f"cosim: rentrack_loop_logic through d_cosim at {corner.name}, 500 ns, "
          f"wall time {time.time() - started:.0f} s")
    common.emit("cosim.points", len(table.read_text().splitlines()) - 1, "rows of cosim_smoke.txt")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except common.BenchError as exc:
        print(f"cosim: {exc}", file=sys.stderr)
        sys.exit(1)
