#!/usr/bin/env python3
import sys
import threading
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import ring  # noqa: E402

RATIOS = tuple(range(13, 19))
SWEEP_RATIOS = (13, 18)
SETTLE_PERIODS = 1  # whole output periods dropped after each change of N
COUNTED_PERIODS = 2  # output periods checked for each N at each point
FIXED_MHZ = (520.0, 792.0)
POWER_MHZ = 640.0
POWER_RATIO = 16
ASSUMED_RING_MHZ = 1200.0
TOP_MARGIN = 1.1
SWEEP_SCALES = (1.25, 1.6)  # above the top point, for the highest working input
STEPS_PER_PERIOD = 40
EDGE_NS = 0.06  # rise and fall of the clock source
RESET_PERIODS = 4  # input periods of reset at the start of a run
RING_CURRENT = 280e-6
RING_TEMPS = (-40.0, 125.0)
RING_STOP_NS = 30  # the 28th rise comes at 23 ns at ss and -40 C
RING_FIRST_EDGE = 8
RING_PERIODS = 20


# MEASUREMENT

def _waveform(time_s, value):
    time_s = np.asarray(time_s, dtype=float)
    value = np.asarray(value, dtype=float)
    if time_s.ndim != 1 or time_s.shape != value.shape or time_s.size < 3:
        raise common.BenchError("waveform needs equal 1-D time and value arrays of 3 points or more")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(value))):
        raise common.BenchError("waveform holds a value that is not finite")
    if np.any(np.diff(time_s) <= 0):
        raise common.BenchError("waveform time does not rise strictly")
    return time_s, value


def edges(time_s, value, level, rising=True):
    """Interpolated times at which value crosses level in the given direction."""
    time_s, value = _waveform(time_s, value)
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    return time_s[index] + (level - v0) / (v1 - v0) * (time_s[index + 1] - time_s[index])


def ratio_errors(input_edges, output_edges, ratio, settle=SETTLE_PERIODS, counted=COUNTED_PERIODS):
    """Output periods after the first `settle` that do not hold exactly `ratio` input periods.

    Periods that should have ended within the record but did not (a stalled or slow
    divider) count as errors too. Returns (errors, input periods in each counted period).
    """
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if ratio < 1 or counted < 1:
        raise common.BenchError("ratio and counted periods must be positive")
    if input_edges.size < 2 or np.any(np.diff(input_edges) <= 0):
        raise common.BenchError("input edges missing or not rising in time")
    if output_edges.size and np.any(np.diff(output_edges) <= 0):
        raise common.BenchError("output edges not rising in time")
    if output_edges.size < settle + 1:
        return counted, np.array([], dtype=int)

    # Input edges are counted in [start, end) of each output period, so a fixed
    # clock-to-output latency cancels.
    used = output_edges[settle:settle + counted + 1]
    counts = np.diff(np.searchsorted(input_edges, used))
    errors = int(np.count_nonzero(counts != ratio))
    missing = counted - counts.size
    if missing > 0:
        left = np.count_nonzero(input_edges >= used[-1])
        errors += min(missing, left // ratio + 1)
    return errors, counts


def duty_cycles(time_s, value, level):
    """High time over period for every whole period from one rising edge to the next, in %."""
    rise = edges(time_s, value, level, rising=True)
    fall = edges(time_s, value, level, rising=False)
    if rise.size < 2:
        raise common.BenchError("fewer than two rising edges for a duty cycle")
    result = []
    for start, end in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < end)]
        if inside.size != 1:
            raise common.BenchError("period without exactly one falling edge")
        result.append(100.0 * (inside[0] - start) / (end - start))
    return np.array(result)


def integral(value, time_s):
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time_s)))


def read_columns(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise common.BenchError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 4:
        raise common.BenchError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as exc:
        raise common.BenchError(f"{path}: {exc}") from exc
    if data.ndim != 2 or data.shape[1] != len(names):
        raise common.BenchError(f"{path}: columns do not match the header")
    return {name: data[:, k] for k, name in enumerate(names)}


# N SEQUENCE

def schedule(ratios, counted=COUNTED_PERIODS):
    """Windows (start, end, N) in input periods.

    Each window holds up to one period before the first output edge, the settling and
    counted periods, and six input periods for the clock-to-output delay.
    """
    windows, start = [], RESET_PERIODS
    for n in ratios:
        length = (SETTLE_PERIODS + counted + 1) * n + 6
        windows.append((start, start + length, n))
        start += length
    return windows


def sequence_errors(clock_edges, output_edges, windows, counted=COUNTED_PERIODS):
    """Ratio errors, counts and whole counted periods (start, end) for each window of a run, times in s."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if not windows:
        raise common.BenchError("no windows to count in")
    results = []
    for start, end, n in windows:
        if end <= start:
            raise common.BenchError("window ends before it starts")
        clock = clock_edges[(clock_edges >= start) & (clock_edges < end)]
        output = output_edges[(output_edges > start) & (output_edges < end)]
        errors, counts = ratio_errors(clock, output, n, SETTLE_PERIODS, counted)
        used = output[SETTLE_PERIODS:SETTLE_PERIODS + counts.size + 1]
        results.append((n, errors, counts, used))
    return results


# DECK

def _code_bits(ratio):
    swallow = ratio - 12
    return [(swallow >> k) & 1 for k in range(3)]


def _pfet(name, drain, gate, source, width, length, fingers=1):
    area, perimeter = 0.29 * width, 2 * (width + 0.29)
    return (f"X{name} {drain} {gate} {source} {source} sky130_fd_pr__pfet_01v8 w={width:g} l={length:g} "
            f"nf={fingers} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def trapezoid_source(vdd, name="Bck", node="src", period_node="nper"):
    """The clock pulse's trapezoid from a behavioural source, with the period in ns on period_node.

    A pulse source sets a breakpoint at each of its four corners, which costs about three
    steps a corner. At the top worker's inputs 40 steps a period already put about four
    steps on each edge, so that worker's clock has no breakpoints. At 520 to 792 MHz the
    edges need them, and without them the power read 1% low at 640 MHz.
    """
    vdd = common.finite(vdd, "clock amplitude")
    if vdd <= 0:
        raise common.BenchError(f"clock amplitude {vdd:g} V is not positive")
    phase = f"(time*1e9 - v({period_node})*floor(time*1e9/v({period_node})))"
    rise = f"{phase}/{EDGE_NS:g}"
    fall = f"(v({period_node})/2 + {EDGE_NS:g} - {phase})/{EDGE_NS:g}"
    return f"{name} {node} 0 V = {vdd}*max(0, min(1, min({rise}, {fall})))"


def divider_circuit(corner, trapezoid=False):
    """One divider whose code steps through the ratios during a run."""
    vdd = corner.vdd
    if trapezoid:
        clock = ["vper nper 0 2", trapezoid_source(vdd)]
    else:
        clock = [f"vck src 0 pulse(0 0 0 {EDGE_NS:g}n {EDGE_NS:g}n 1n 2n)"]
    lines = [
        f"* rentrack divider, {corner.name}", corner.includes(),
        f"vdrv drv 0 {vdd}",
        f"vdiv vddiv 0 {vdd}",
        *clock,
        f"vrst rstin 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)",
        "vs0 sin0 0 0", "vs1 sin1 0 0", "vs2 sin2 0 0",

        # ring-like clock
        "Xca src 0 0 drv drv mid sky130_fd_sc_hd__inv_2",
        "Xcb mid 0 0 drv drv clk sky130_fd_sc_hd__inv_4",
        "Cw_clk clk 0 3f",

        # code and reset from kit buffers
        "Xb0 sin0 0 0 drv drv s0 sky130_fd_sc_hd__buf_2",
        "Xb1 sin1 0 0 drv drv s1 sky130_fd_sc_hd__buf_2",
        "Xb2 sin2 0 0 drv drv s2 sky130_fd_sc_hd__buf_2",
        "Xbr rstin 0 0 drv drv rst sky130_fd_sc_hd__buf_2",

        "Xpre clk mc pout vddiv 0 rentrack_prescaler",
        "Xsw pout s0 s1 s2 rst div mc vddiv 0 rentrack_swallow",
        "Cw_pout pout 0 4f",
        "Cw_mc mc 0 2f",
        "Cw_div div 0 30f",

        # input buffers of the phase detectors
        "Xla div 0 0 drv drv la sky130_fd_sc_hd__buf_2",
        "Xlb div 0 0 drv drv lb sky130_fd_sc_hd__buf_2",
    ]
    return "\n".join(lines) + "\n"


def ring_circuit(corner):
    """Top band of the ring with its tuning current from a PMOS mirror and its real loads."""
    vdd = corner.vdd
    lines = [f"* rentrack ring, top band, {corner.name}", corner.includes(),
             f"vring vring 0 {vdd}",
             "Xen vring 0 0 vring vring ren sky130_fd_sc_hd__buf_2"]
    lines += [f"Xb{k} vring 0 0 vring vring rb{k} sky130_fd_sc_hd__buf_2" for k in range(4)]
    lines += [
        # itune mirror, 1 um long for output resistance
        f"iset pref 0 {RING_CURRENT}",
        _pfet("mref", "pref", "pref", "vring", 40, 1, 4),
        _pfet("mout", "tmeas", "pref", "vring", 40, 1, 4),
        "vitune tmeas itune 0",
        _pfet("irep", "irep", "irep", "vring", 4, 0.5),
        # line filters shorted, as the logic holds them outside lock
        "Xshort vring 0 0 vring vring rshort sky130_fd_sc_hd__buf_2",
        "Xring ren rb0 rb1 rb2 rb3 itune ifine irep rshort ck_div ck_out vring 0 rentrack_ring",
        "Xload_div ck_div mc_lo pout vring 0 rentrack_prescaler",
        "Xload_mc 0 0 0 vring vring mc_lo sky130_fd_sc_hd__buf_2",
        "Cw_pout pout 0 4f",
        "Xload_out ck_out clk_out vring 0 rentrack_outbuf",
        "Xsampler clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2",
        "Cw_clk_out clk_out 0 20f",
    ]
    # The operating point holds the stages in a start state, as the ring bench does: found from a
    # stopped ring, gmin stepping drove the line filters' 80 Mohm chain out of its model's range.
    lines += [line.rstrip("\n") for line in ring.start_state(vdd)]
    return "\n".join(lines) + "\n"


def _run_block(tag, mhz_expression, windows, vdd, temp, trapezoid=False):
    """Control lines for one run, the frequency given as a vector expression in MHz."""
    lines = [
        f"option temp={temp}",
        f"let f_{tag} = {mhz_expression}",
        f"let per_{tag} = 1e-6/f_{tag}",
        f"let stop_{tag} = {windows[-1][1] + 0.3}*per_{tag}",
        f"let step_{tag} = per_{tag}/{STEPS_PER_PERIOD}",
    ]
    if trapezoid:
        lines += [f"let perns_{tag} = per_{tag}*1e9", f"alter vper dc = $&perns_{tag}"]
    else:
        edge = f"{EDGE_NS:g}n"
        lines += [f"let pw_{tag} = per_{tag}/2 - {edge}",
                  f"alter @vck[pulse] = [ 0 {vdd} 0 {edge} {edge} $&pw_{tag} $&per_{tag} ]"]

    # code bits change half a period before each window opens
    points = {k: ["0", str(vdd * _code_bits(windows[0][2])[k])] for k in range(3)}
    for index, (start, _, n) in enumerate(windows[1:], 1):
        lines.append(f"let sa{index}_{tag} = {start - 0.5}*per_{tag}")
        lines.append(f"let sb{index}_{tag} = sa{index}_{tag} + 50p")
        before, after = _code_bits(windows[index - 1][2]), _code_bits(n)
        for k in range(3):
            points[k] += [f"$&sa{index}_{tag}", str(vdd * before[k]), f"$&sb{index}_{tag}", str(vdd * after[k])]
    for k in range(3):
        lines.append(f"alter @vs{k}[pwl] = [ {' '.join(points[k])} ]")
    # vectors made by let belong to the current plot, which the next tran replaces
    lines += [
        f"print f_{tag}",
        f"tran $&step_{tag} $&stop_{tag}",
        f"wrdata run_{tag}.txt v(clk) v(div) i(vdiv)",
    ]
    return "\n".join(lines) + "\n"


def _ring_block(tag, temp, vdd):
    return f"""
option temp={temp}
tran 15p {RING_STOP_NS}n
meas tran ring_{tag}_a when v(ck_div)={vdd / 2} rise={RING_FIRST_EDGE}
meas tran ring_{tag}_b when v(ck_div)={vdd / 2} rise={RING_FIRST_EDGE + RING_PERIODS}
meas tran itune_{tag} avg i(vitune) from={RING_STOP_NS / 2}n to={RING_STOP_NS}n
let ring_{tag}_mhz = {RING_PERIODS}e-6/(ring_{tag}_b - ring_{tag}_a)
let itune_{tag}_ua = itune_{tag}*1e6
print ring_{tag}_mhz
print itune_{tag}_ua
set ring_{tag} = $&ring_{tag}_mhz
"""


def plan(corner, ring):
    """Runs of each worker: name -> (control text, {tag: (windows, counted)})."""
    vdd, temp = corner.vdd, corner.temp
    preamble = common.CONTROL_PREAMBLE + "set wr_singlescale\nset wr_vecnames\n"
    saved = "save clk div vdiv#branch\n"
    full, sweep = schedule(RATIOS), schedule(SWEEP_RATIOS)
    power = schedule((POWER_RATIO,), counted=2)

    top, top_runs = [preamble], {}
    if ring:
        top.append("save ck_div vitune#branch\n")
        for k, ring_temp in enumerate(RING_TEMPS):
            top.append(_ring_block(f"t{k}", ring_temp, vdd))
        # vectors stay in their own plot, so results cross runs as variables
        top.append("let fastest = $ring_t0\nif $ring_t1 > fastest\n  let fastest = $ring_t1\nend\n")
        top.append("print fastest\nset fastest_mhz = $&fastest\nsource divider.cir\n" + saved)
    else:
        top.append(f"let fastest = {ASSUMED_RING_MHZ}\nprint fastest\nset fastest_mhz = $&fastest\n" + saved)
    top.append(_run_block("top", f"{TOP_MARGIN}*$fastest_mhz", full, vdd, temp, trapezoid=True))
    top_runs["top"] = (full, COUNTED_PERIODS)
    for k, scale in enumerate(SWEEP_SCALES):
        top.append(_run_block(f"sweep{k}", f"{TOP_MARGIN * scale:.4g}*$fastest_mhz", sweep, vdd, temp, trapezoid=True))
        top_runs[f"sweep{k}"] = (sweep, COUNTED_PERIODS)

    fixed, fixed_runs = [preamble, saved], {}
    for mhz in FIXED_MHZ:
        fixed.append(_run_block(f"f{int(mhz)}", f"{mhz}", full, vdd, temp))
        fixed_runs[f"f{int(mhz)}"] = (full, COUNTED_PERIODS)
    fixed.append(_run_block("power", f"{POWER_MHZ}", power, vdd, temp))
    fixed_runs["power"] = (power, 2)
    return {"top": ("".join(top), top_runs), "fixed": ("".join(fixed), fixed_runs)}


# ANALYSIS

def analyse_run(path, windows, counted, vdd, mhz):
    """Ratio errors, duty cycles and supply power of one run."""
    columns = read_columns(path)
    time_s = columns["time"]
    level = vdd / 2
    period = 1e-6 / mhz
    clock = edges(time_s, columns["v(clk)"], level)
    div = edges(time_s, columns["v(div)"], level)
    timed = [(start * period, end * period, n) for start, end, n in windows]
    result = {"errors": 0, "periods": 0, "duty": [], "counts": {}}
    for (n, errors, counts, used), (start, end, _) in zip(sequence_errors(clock, div, timed, counted), timed):
        result["errors"] += errors
        result["periods"] += counts.size
        result["counts"][n] = counts.tolist()
        if used.size >= 2:
            keep = (time_s >= used[0] - 0.2 * period) & (time_s <= used[-1] + 0.5 * (used[-1] - used[-2]))
            duty = duty_cycles(time_s[keep], columns["v(div)"][keep], level)
            result["duty"].extend(duty[:used.size - 1].tolist())
            inside = (time_s >= used[0]) & (time_s <= used[-1])
            charge = integral(columns["i(vdiv)"][inside], time_s[inside])
            result["power_mw"] = -charge / (used[-1] - used[0]) * vdd * 1e3
    return result


def main(argv=None):
    common.bench_parser("divider", "Divide ratio of prescaler and swallow counter").parse_args(argv)
    common.report_cpu_time("divider")
    started = time.time()
    corner = common.Corner("divider")
    ring = (common.ROOT / "cells" / "ring.spice").is_file()
    work_plan = plan(corner, ring)
    dividers = {"top": divider_circuit(corner, trapezoid=True), "fixed": divider_circuit(corner)}

    outputs, failures = {}, []

    def work(name):
        folder = corner.workdir(name)
        (folder / "divider.cir").write_text(dividers[name] + ".end\n")
        circuit = ring_circuit(corner) if name == "top" and ring else dividers[name]
        try:
            text = circuit + ".control\n" + work_plan[name][0] + ".endc\n.end\n"
            outputs[name] = (folder, common.run_ngspice(text, folder, name="divider"))
        except common.BenchError as exc:
            failures.append(str(exc))

    threads = [threading.Thread(target=work, args=(name,)) for name in work_plan]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise common.BenchError("; ".join(failures))

    runs = {}
    for name, (folder, text) in outputs.items():
        run_list = work_plan[name][1]
        found = common.values(text, [f"f_{tag}" for tag in run_list])
        if name == "top":
            fastest = common.values(text, ["fastest"])["fastest"]
            ring_text = text
        for tag, (windows, counted) in run_list.items():
            mhz = found[f"f_{tag}"]
            runs[tag] = (mhz, analyse_run(folder / f"run_{tag}.txt", windows, counted, corner.vdd, mhz))

    # figures
    required = [runs[tag] for tag in ("f520", "f792", "top")]
    errors = sum(result["errors"] for _, result in required)
    duty = [d for _, result in required for d in result["duty"]]
    if not duty:
        raise common.BenchError("no whole divider period to measure a duty cycle")
    working = 0.0
    for mhz, result in sorted(required + [runs[f"sweep{k}"] for k in range(len(SWEEP_SCALES))]):
        if result["errors"]:
            break
        working = mhz
    if "power_mw" not in runs["power"][1]:
        raise common.BenchError("divider at 640 MHz gave too few periods for its power")

    print(f"divider: corner {corner.name} ({corner.process}, {corner.vdd} V, {corner.temp:g} C), schematic")
    for tag, (mhz, result) in sorted(runs.items(), key=lambda item: item[1][0]):
        counts = ", ".join(f"N={n}: {c}" for n, c in result["counts"].items())
        print(f"  {tag:7s} {mhz:8.1f} MHz, {result['errors']} wrong of {result['periods']} periods ({counts})")
    if ring:
        values = common.values(ring_text, [f"{kind}_t{k}_{unit}" for k in range(len(RING_TEMPS))
                                           for kind, unit in (("ring", "mhz"), ("itune", "ua"))])
        for k, ring_temp in enumerate(RING_TEMPS):
            print(f"  ring band 15, {ring_temp:g} C, itune {values[f'itune_t{k}_ua']:.1f} uA: "
                  f"{values[f'ring_t{k}_mhz']:.1f} MHz")
        note = "rentrack_ring band 15 at -40 and 125 C, the faster"
    else:
        note = "an assumption, cells/ring.spice is missing"
        print(f"  fastest ring frequency of {ASSUMED_RING_MHZ:g} MHz is an assumption")
    total = sum(windows[-1][1] for windows, _ in
                list(work_plan["top"][1].values()) + list(work_plan["fixed"][1].values()))
    print(f"  simulated: {len(runs)} runs, {total} input periods in all at {STEPS_PER_PERIOD} steps a period, "
          f"the runs from {TOP_MARGIN:g} times the ring with a clock free of breakpoints, {corner.temp:g} C; "
          f"wall time {time.time() - started:.0f} s")

    common.emit("divider.ratio_errors", errors)
    common.emit("divider.max_input_mhz", working, "highest tested input with it and every point below it right")
    common.emit("divider.fastest_ring_mhz", fastest, note)
    common.emit("divider.duty_pct_min", min(duty))
    common.emit("divider.duty_pct_max", max(duty))
    common.emit("divider.power_mw", runs["power"][1]["power_mw"], "prescaler and swallow counter, N = 16")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except common.BenchError as exc:
        print(f"divider: {exc}", file=sys.stderr)
        sys.exit(1)
