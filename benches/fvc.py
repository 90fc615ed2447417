#!/usr/bin/env python3

import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

F_REF = 40e6
ERRORS = (0.015, -0.015, 0.05, -0.05)
SIGN_BAND = 0.02                     # points counted by sign_errors and margin_mv
# The step follows the truncation error at a tolerance of 1 instead of 7. With 7 and a 0.1 ns
# ceiling the held difference at +-1.5% was 1 to 2 mV off a 0.02 ns reference run; at 1
# it is within 0.3 mV with fewer steps (FVC time step failure note).
MAXSTEP = 1e-9
WORKERS = 2
RESULT_LINE = re.compile(r"^RESULT\s+(\w+)\s+(\S+)\s*$")
RESULT_NAMES = ("tstart", "tclk", "tdone", "vx", "vy", "vfast", "iavg")
# The vectors the measurements read; keeping every node cost about 7% of a run's time
SAVED = ("v(start)", "v(xfvc.cmpclk)", "v(done)", "v(xfvc.c2x)", "v(xfvc.c2y)", "v(faster)", "i(vdda)")
# The run stops AFTER_DONE past done's rise instead of at its bound, about 80 ns later: it pauses at
# ARM, when done is low and its first rise ends the conversion, and then waits for that rise.
ARM = 50e-9
AFTER_DONE = 3e-9


# MEASUREMENT

def parse_results(text):
    """Values echoed by one deck as 'RESULT name value'; every name must be there and numeric."""
    found = {}
    for line in text.splitlines():
        match = RESULT_LINE.match(line.strip())
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError as exc:
            raise common.BenchError(f"garbled value for {match.group(1)}: {match.group(2)}") from exc
    missing = [name for name in RESULT_NAMES if name not in found]
    if missing:
        raise common.BenchError(f"no value for {', '.join(missing)}")
    return found


def logic_level(volts, vdd):
    """A settled logic output as True or False; anything between 20% and 80% of vdd raises."""
    if volts is None or volts != volts:
        raise common.BenchError("logic output has no value")
    if volts >= 0.8 * vdd:
        return True
    if volts <= 0.2 * vdd:
        return False
    raise common.BenchError(f"logic output at {volts:.3f} V is not a level (vdd {vdd} V)")


def sign_errors(points, vdd):
    """Wrong signs of faster over the points within the sign band (faster expected when e > 0)."""
    checked = [p for p in points if abs(p["error"]) <= SIGN_BAND]
    if not checked:
        raise common.BenchError("no point inside the sign band")
    wrong = 0
    for point in checked:
        if point["error"] == 0:
            raise common.BenchError("a zero frequency error has no expected sign")
        if logic_level(point["vfast"], vdd) != (point["error"] > 0):
            wrong += 1
    return wrong


def margin_mv(points):
    """Smallest held difference V(C2x) - V(C2y) in the expected direction, in mV; negative when wrong."""
    checked = [p for p in points if abs(p["error"]) <= SIGN_BAND]
    if not checked:
        raise common.BenchError("no point inside the sign band")
    margins = []
    for point in checked:
        if point["error"] == 0:
            raise common.BenchError("a zero frequency error has no expected sign")
        sign = 1.0 if point["error"] > 0 else -1.0
        margins.append(sign * (point["vx"] - point["vy"]) * 1e3)
    return min(margins)


def conversion_ns(points):
    """Longest time from start rising to done rising over all points."""
    times = [(p["tdone"] - p["tstart"]) * 1e9 for p in points]
    if not times or min(times) <= 0:
        raise common.BenchError("done did not follow start")
    # Sixteen integrate-and-share cycles of two input periods each cannot finish sooner.
    if min(times) < 30 / F_REF * 1e9:
        raise common.BenchError(f"done rose {min(times):.0f} ns after start, before a conversion could end")
    return max(times)


def power_uw(points, vdd):
    """Mean supply power of the FVC over its conversions."""
    if not points:
        raise common.BenchError("no point to average")
    return sum(-p["iavg"] * vdd for p in points) / len(points) * 1e6


# DECK

def point_deck(includes, vdd, error):
    period = 1.0 / F_REF
    div_period = period / (1.0 + error)
    stop = 5e-9 + 18 * period + 20 * div_period + 60e-9
    half = vdd / 2
    ns = lambda seconds: f"{seconds * 1e9:.4f}n"  # noqa: E731
    return f"""* rentrack fvc bench, div at {100 * error:+.1f}%
{includes}
* SUPPLIES
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}

* STIMULUS
* Each source goes through a kit inverter or buffer. en rises at 2 ns so the sequencer
* leaves reset as it does at start-up. start rises 0.4 ns after a reference edge and
* lasts one period, as a flop on the reference clock would drive it.
Vref ref_s 0 pulse({vdd} 0 5n 0.1n 0.1n {ns(period / 2 - 0.1e-9)} {ns(period)})
Vdiv div_s 0 pulse({vdd} 0 12n 0.1n 0.1n {ns(div_period / 2 - 0.1e-9)} {ns(div_period)})
Vstart start_s 0 pulse({vdd} 0 5.4n 0.1n 0.1n 24.9n 10u)
Ven en_s 0 pulse(0 {vdd} 2n 0.1n 0.1n 10u 20u)
Xref_drv ref_s 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
Xdiv_drv div_s 0 0 vdd vdd div sky130_fd_sc_hd__inv_2
Xstart_drv start_s 0 0 vdd vdd start sky130_fd_sc_hd__inv_2
Xen_drv en_s 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* BIAS
* NMOS mirror drain pulling 10 uA, as the bias cell does
Ibias vdd bias_n 10u
Xbias_dio bias_n bias_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_out ibias bias_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DEVICE UNDER TEST AND LOADS
Xfvc ref div start en ibias faster done vdda 0 rentrack_fvc
Xfast_load faster 0 0 vdd vdd faster_l sky130_fd_sc_hd__buf_2
Xdone_load done 0 0 vdd vdd done_l sky130_fd_sc_hd__buf_2

.control
{common.CONTROL_PREAMBLE}option trtol=1
save {" ".join(SAVED)}
stop when time > {ns(ARM)}
tran 0.05n {ns(stop)} 0 {ns(MAXSTEP)}
delete all
stop when v(done) > {half}
resume
delete all
let tnext = time[length(time) - 1] + {ns(AFTER_DONE)}
stop when time > $&tnext
resume
meas tran tstart when v(start)={half} rise=1
let tarm = tstart + 40n
meas tran tclk when v(xfvc.cmpclk)={half} rise=1 td=$&tarm
meas tran tdone when v(done)={half} rise=1 td=$&tarm
let thold = tclk - 1n
let tread = tdone + 2n
meas tran vx find v(xfvc.c2x) at=$&thold
meas tran vy find v(xfvc.c2y) at=$&thold
meas tran vfast find v(faster) at=$&tread
meas tran iavg avg i(vdda) from=$&tstart to=$&tdone
echo RESULT tstart $&tstart
echo RESULT tclk $&tclk
echo RESULT tdone $&tdone
echo RESULT vx $&vx
echo RESULT vy $&vy
echo RESULT vfast $&vfast
echo RESULT iavg $&iavg
rusage totaltime
quit
.endc
.end
"""


def run_point(includes, corner, error, folder):
    name = f"e{'p' if error > 0 else 'm'}{abs(error) * 1000:.0f}"
    out = common.run_ngspice(point_deck(includes, corner.vdd, error), folder, name=name)
    values = parse_results(out)
    values["error"] = error
    return values


def main(argv=None):
    parser = common.bench_parser("fvc", "Sign of the FVC and comparator around a 40 MHz reference")
    parser.add_argument("--sign-only", action="store_true", help="run the +-1.5%% points only")
    args = parser.parse_args(argv)
    common.report_cpu_time("fvc")
    started = time.time()
    try:
        corner = common.Corner("fvc")
        includes = corner.includes()
        label = f"{corner.name}, seed {corner.seed}"
        folder = corner.workdir("nominal")
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            errors = [e for e in ERRORS if abs(e) <= SIGN_BAND] if args.sign_only else ERRORS
            points = list(pool.map(lambda e: run_point(includes, corner, e, folder), errors))

        for p in points:
            print(f"  div {100 * p['error']:+5.1f}%: V(C2x) {p['vx']:.4f} V, V(C2y) {p['vy']:.4f} V, "
                  f"difference {(p['vx'] - p['vy']) * 1e3:+7.2f} mV, faster {p['vfast']:.2f} V, "
                  f"done after {(p['tdone'] - p['tstart']) * 1e9:.0f} ns")
        simulated = sum(p["tdone"] for p in points) * 1e9
        print(f"  simulated: {label} ({corner.vdd} V, {corner.temp} C), "
              f"div at {', '.join(f'{100 * e:+.1f}%' for e in errors)} of 40 MHz, "
              f"one conversion each, {simulated:.0f} ns in all, wall {time.time() - started:.0f} s")
        common.emit("fvc.sign_errors", sign_errors(points, corner.vdd))
        common.emit("fvc.margin_mv", margin_mv(points), "held C2x - C2y in the expected direction, +-1.5% points")
        common.emit("fvc.conversion_ns", conversion_ns(points))
        common.emit("fvc.power_uw", power_uw(points, corner.vdd))
    except common.BenchError as exc:
        print(f"fvc bench failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
