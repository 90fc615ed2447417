#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

ROOT = common.ROOT
CONFIG = ROOT / "flow" / "config.mk"
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"
DESIGN = "rentrack_logic"
PLATFORM = "sky130hd"
LIBERTY = common.PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNER_LIBERTY = {
    "slow": LIBERTY / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": LIBERTY / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

VIOLATION_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
SLACK_LINE = re.compile(r"^rentrack (setup|hold) slack ([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*$", re.M)
REPORT_DETAIL = ("srcs:", "bbox", "congestion information", "comment:")

TIMING_SCRIPT = """\
read_db {odb}
read_liberty {liberty}
set ::clock_tree_built 1
read_spef {spef}
read_sdc {sdc}
read_spef {spef}
report_checks -path_delay max -format full_clock_expanded -digits 4 > {folder}/setup_{corner}.rpt
report_checks -path_delay min -format full_clock_expanded -digits 4 > {folder}/hold_{corner}.rpt
puts "rentrack setup slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "rentrack hold slack [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "rentrack timing done"
"""


# PARSERS

def route_violations(report_text, log_text):
    """Violations in the detailed router's final DRC report, checked against its log.

    The router leaves the report empty when it ends clean, so its last
    'Number of violations' line must agree with the report's count.
    """
    count = 0
    for number, line in enumerate(report_text.splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            count += 1
        elif not text.startswith(REPORT_DETAIL):
            raise common.BenchError(f"DRC report line {number} not understood: {line!r}")
    logged = VIOLATION_COUNT.findall(log_text)
    if not logged:
        raise common.BenchError("detailed route log has no violation count")
    if int(logged[-1]) != count:
        raise common.BenchError(f"DRC report holds {count} violations, the router's log {logged[-1]}")
    return count


def slacks(log_text):
    """Worst setup and hold slack in ns from one corner's timing log."""
    if "rentrack timing done" not in log_text:
        raise common.BenchError("timing script did not finish")
    found = {}
    for kind, value in SLACK_LINE.findall(log_text):
        if kind in found:
            raise common.BenchError(f"two {kind} slack lines")
        found[kind] = float(value)
    for kind in ("setup", "hold"):
        if kind not in found:
            raise common.BenchError(f"no {kind} slack line")
    return found["setup"], found["hold"]


# FLOW

def run_flow(work, flow_home, cores):
    for part in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / part / PLATFORM / DESIGN, ignore_errors=True)
    environment = dict(os.environ, FLOW_HOME=str(flow_home), WORK_HOME=str(work), NUM_CORES=str(cores),
                       PDK_ROOT=str(common.PDK_ROOT))
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}"]
    with open(work / "flow.log", "w") as log:
        finished = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if finished.returncode != 0:
        raise common.BenchError(f"flow exit {finished.returncode}, see {work / 'flow.log'}")


def read_text(path):
    if not path.is_file():
        raise common.BenchError(f"missing {path}")
    return path.read_text(errors="replace")


def time_corner(work, corner, odb, spef):
    folder = work / "timing"
    folder.mkdir(exist_ok=True)
    liberty = CORNER_LIBERTY[corner]
    if not liberty.is_file():
        raise common.BenchError(f"missing Liberty {liberty}")
    script = folder / f"{corner}.tcl"
    script.write_text(TIMING_SCRIPT.format(odb=odb, liberty=liberty, spef=spef, sdc=CONSTRAINTS,
                                           folder=folder, corner=corner))
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{corner}.log").write_text(log)
    if run.returncode != 0:
        raise common.BenchError(f"openroad exit {run.returncode} timing the {corner} corner, see {folder}")
    for line in log.splitlines():
        if line.startswith("[ERROR") or "Segmentation" in line:
            raise common.BenchError(f"{corner}: {line.strip()}")
    return slacks(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description="rentrack_logic through the stock OpenROAD flow on sky130hd")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="read an earlier run's results without rerunning")
    args = parser.parse_args(argv)
    common.report_cpu_time("flow")

    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise common.BenchError(f"no flow Makefile under {flow_home}")
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work.mkdir(parents=True, exist_ok=True)
    began = time.time()

    if not args.reuse:
        run_flow(work, flow_home, args.cores)
    flow_time = time.time() - began
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    violations = route_violations(read_text(reports / "5_route_drc.rpt"), read_text(logs / "5_2_route.log"))
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise common.BenchError(f"missing {path}")
    figures = {corner: time_corner(work, corner, odb, spef) for corner in ("slow", "fast")}

    cells = re.search(r"Design area ([\d.]+) um\^2 (\d+)% utilization", read_text(logs / "6_report.log"))
    print(f"flow: {DESIGN} on {PLATFORM}, stock flow with {args.cores} cores, slow "
          f"{CORNER_LIBERTY['slow'].name}, fast {CORNER_LIBERTY['fast'].name}, derate 0.95/1.05 on cells and nets, "
          f"parasitics from the flow's 6_final.spef")
    if cells:
        print(f"flow: design area {cells.group(1)} um2 at {cells.group(2)}% utilization")
    if args.reuse:
        print(f"flow: results of an earlier run in {work} read again")
    else:
        print(f"flow: wall time {flow_time:.0f} s for the flow, {time.time() - began:.0f} s in all")
    common.emit("flow.route_violations", violations)
    common.emit("flow.setup_slack_slow_ns", figures["slow"][0])
    common.emit("flow.hold_slack_slow_ns", figures["slow"][1])
    common.emit("flow.setup_slack_fast_ns", figures["fast"][0])
    common.emit("flow.hold_slack_fast_ns", figures["fast"][1])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except common.BenchError as exc:
        print(f"flow bench error: {exc}", file=sys.stderr)
        sys.exit(1)
