#!/usr/bin/env python3
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import waveform as wf  # noqa: E402
from common import BenchError  # noqa: E402

PERIOD = 25e-9
EDGE = 60e-12  # source edge ahead of the kit inverters
FIRST_EDGE = 10e-9
# ngspice 45 stopped with "timestep too small" at a PWL corner under a 20 ps ceiling
TRAN_STEP, TRAN_MAX = "2p", "50p"
TRAN_OPTIONS = "option reltol=1e-4\n"  # 1e-3 leaves 5 ps of scatter on the pulse widths
COARSE_SKEWS = np.arange(-300e-12, 300e-12 + 1e-15, 25e-12)
PFD_FINE_OFFSETS = np.array([-20, -10, -5, -2, -1, -0.5, 0, 0.5, 1, 2, 5, 10, 20]) * 1e-12
BBPD_FINE_STEP = 1e-12
POINT_COLUMNS = ("skew", "up", "dn", "net", "up_gap", "dn_gap", "early")
DEAD_ZONE_GAIN = 0.5  # a net pulse carries at least half the skew


# MEASUREMENT

def crossings(t, v, level, rising=True):
    """waveform.crossings, with a garbled waveform raised as a BenchError.

    Every measurement here fails with a BenchError, the one error main() reports.
    """
    try:
        return wf.crossings(t, v, level, rising)
    except wf.MeasureError as exc:
        raise BenchError(str(exc)) from exc


def first_edges(t, v, level, starts, stops):
    """The first rising crossing inside each window; every window must hold one."""
    rise = crossings(t, v, level, rising=True)
    edges = []
    for start, stop in zip(starts, stops):
        inside = rise[(rise >= start) & (rise < stop)]
        if inside.size == 0:
            raise BenchError(f"no rising edge between {start:.4g} s and {stop:.4g} s")
        edges.append(inside[0])
    return np.array(edges)


def pulse_widths(t, v, level, starts, stops):
    """Width of the single pulse in each window, zero where the signal never rises."""
    rise = crossings(t, v, level, rising=True)
    fall = crossings(t, v, level, rising=False)
    widths = []
    for start, stop in zip(starts, stops):
        if np.interp(start, t, v) >= level or np.interp(stop, t, v) >= level:
            raise BenchError(f"signal is high at the bounds of window {start:.4g} s")
        up = rise[(rise >= start) & (rise < stop)]
        down = fall[(fall >= start) & (fall < stop)]
        if up.size != down.size or up.size > 1:
            raise BenchError(f"{up.size} rising and {down.size} falling edges in window {start:.4g} s")
        widths.append(down[0] - up[0] if up.size else 0.0)
    return np.array(widths)


def pulse_areas(t, v, full, starts, stops):
    """Integral of v over each window divided by the full swing, as an effective width."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if full <= 0:
        raise BenchError("full swing must be positive")
    areas = []
    for start, stop in zip(starts, stops):
        grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
        areas.append(np.trapezoid(np.interp(grid, t, v), grid) / full)
    return np.array(areas)


def logic_levels(t, v, full, times):
    """Logic value of v at each time; a level between 20% and 80% of the swing is refused."""
    levels = np.interp(times, t, v) / full
    if np.any((levels > 0.2) & (levels < 0.8)):
        raise BenchError("a logic output sits between the rails at its sampling time")
    return levels >= 0.5


def rising_zero(x, y, span=None):
    """Where y, rising with x, crosses zero, from a straight-line fit over the points near it.

    Without span, the fit uses the two points that bracket the first sign change.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or x.shape != y.shape:
        raise BenchError("need at least two points of equal length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise BenchError("a point is not finite")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.polyfit(x, y, 1)[0] <= 0:
        raise BenchError("the difference falls with skew (outputs swapped?)")
    idx = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    if idx.size == 0:
        raise BenchError("the difference never changes sign")
    i = idx[0]
    guess = x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i])
    if span is None:
        return guess
    near = np.abs(x - guess) <= span
    if near.sum() < 3:
        return guess
    slope, offset = np.polyfit(x[near], y[near], 1)
    if slope <= 0:
        raise BenchError("the difference falls with skew near the zero")
    return -offset / slope


def flip_point(skews, early):
    """Skew at which early goes from high (divider first) to low; returns (zero, spread)."""
    skews = np.asarray(skews, dtype=float)
    early = np.asarray(early, dtype=bool)
    if skews.size < 2 or skews.shape != early.shape:
        raise BenchError("need at least two points of equal length")
    order = np.argsort(skews)
    skews, early = skews[order], early[order]
    if not early.any() or early.all():
        raise BenchError("early never changes over the skews given")
    last_high = skews[early].max()
    first_low = skews[~early].min()
    if skews[early].min() > skews[~early].max():
        raise BenchError("early is high when the divider is late (polarity swapped)")
    low = min(last_high, first_low)
    high = max(last_high, first_low)
    return 0.5 * (low + high), high - low


def dead_zone(skews, net, zero, gain=DEAD_ZONE_GAIN):
    """Smallest skew from the zero beyond which every point gives a net pulse of the right sign."""
    offsets = np.asarray(skews, dtype=float) - zero
    net = np.asarray(net, dtype=float)
    if offsets.shape != net.shape or offsets.size == 0:
        raise BenchError("need skews and net widths of equal length")
    zone = 0.0
    for side in (1.0, -1.0):
        mask = side * offsets > 0
        if not mask.any():
            raise BenchError("no point on one side of the zero")
        good = side * net[mask] >= gain * side * offsets[mask]
        dist = side * offsets[mask]
        order = np.argsort(dist)
        dist, good = dist[order], good[order]
        if not good[-1]:
            raise BenchError("the farthest point gives no net pulse")
        bad = np.nonzero(~good)[0]
        zone = max(zone, dist[bad[-1] + 1] if bad.size else dist[0])
    return zone


def edge_gap(t, a, b, level, starts, stops):
    """Crossing gap of a complementary pair in each window, the larger of its two edges.

    Positive when b switches after a.
    """
    gaps = []
    for a_rising in (True, False):
        first = crossings(t, a, level, rising=a_rising)
        second = crossings(t, b, level, rising=not a_rising)
        edge = []
        for start, stop in zip(starts, stops):
            one = first[(first >= start) & (first < stop)]
            two = second[(second >= start) & (second < stop)]
            if one.size != 1 or two.size != 1:
                raise BenchError(f"complementary pair has no single edge in window {start:.4g} s")
            edge.append(two[0] - one[0])
        gaps.append(edge)
    gaps = np.array(gaps)
    worst = np.argmax(np.abs(gaps), axis=0)
    return gaps[worst, np.arange(gaps.shape[1])]


def read_table(path, names):
    """Columns of an ngspice wrdata file written with one scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path} holds no data")
    header = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(header):
        raise BenchError(f"{path} has {data.shape[1]} columns for {len(header)} names")
    table = {}
    for name in ["time"] + list(names):
        matches = [i for i, h in enumerate(header) if h.lower() in (name, f"v({name})")]
        if not matches:
            raise BenchError(f"{path} has no column {name}")
        table[name] = data[:, matches[0]]
    keep = np.concatenate(([True], np.diff(table["time"]) > 0))
    return {key: value[keep] for key, value in table.items()}


# DECKS

def pwl_clock(edges, vdd):
    """PWL source that falls at each edge and rises half a period later (inverted by the driver)."""
    points = [(0.0, vdd)]
    for edge in edges:
        points += [(edge - EDGE / 2, vdd), (edge + EDGE / 2, 0.0),
                   (edge + PERIOD / 2 - EDGE / 2, 0.0), (edge + PERIOD / 2 + EDGE / 2, vdd)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def cp_available():
    path = common.ROOT / "cells" / "cp.spice"
    return path.is_file() and re.search(r"^\.subckt\s+rentrack_cp\b", path.read_text(), re.M | re.I)


def pump_load(use_cp, vdd):
    if use_cp:
        return ("* PUMP\n"
                "Xcp up upb dn dnb pd_en iref vp vmid vdd vss rentrack_cp\n"
                "Iiref iref 0 20u\n"
                "Vvmid vmid 0 0.9\n")
    lines = ["* PUMP SWITCH REPLICA"]
    for net in ("up", "upb"):
        lines.append(f"XMsw_{net} vmid {net} psrc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 "
                     "ad=0.58 as=0.58 pd=4.58 ps=4.58")
    for net in ("dn", "dnb"):
        lines.append(f"XMsw_{net} vmid {net} nsrc 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 "
                     "ad=0.29 as=0.29 pd=2.58 ps=2.58")
    lines += ["Vvmid vmid 0 0.9", f"Vpsrc psrc 0 {vdd - 0.4:g}", "Vnsrc nsrc 0 0.4"]
    return "\n".join(lines) + "\n"


def detector_deck(corner, skews, use_cp, table):
    vdd = corner.vdd
    ref_edges = FIRST_EDGE + PERIOD * np.arange(len(skews))
    div_edges = ref_edges + np.asarray(skews)
    stop = ref_edges[-1] + PERIOD
    wire = "".join(f"Cw_{net} {net} 0 2f\n" for net in ("up", "upb", "dn", "dnb"))
    return f"""* phase detectors against skew
{corner.includes()}
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCK DRIVERS
Vref_src ref_src 0 PWL({pwl_clock(ref_edges, vdd)})
Vdiv_src div_src 0 PWL({pwl_clock(div_edges, vdd)})
Xdrv_ref ref_src vss vss vdd vdd ref sky130_fd_sc_hd__clkinv_4
Xdrv_div div_src vss vss vdd vdd div sky130_fd_sc_hd__clkinv_4
Cw_ref ref 0 6f
Cw_div div 0 6f

* ENABLE
Ven_src en_src 0 {vdd}
Xdrv_en en_src vss vss vdd vdd pd_en sky130_fd_sc_hd__buf_2

* DETECTORS
Xpfd ref div pd_en up upb dn dnb vdd vss rentrack_pfd
Xbbpd ref div early vdd vss rentrack_bbpd

{pump_load(use_cp, vdd)}{wire}
* EARLY LOAD
Xload_early early vss vss vdd vdd early_k sky130_fd_sc_hd__buf_2
Cw_early early 0 2f

.control
{common.CONTROL_PREAMBLE}{TRAN_OPTIONS}tran {TRAN_STEP} {stop:.6e} 0 {TRAN_MAX}
set wr_singlescale
set wr_vecnames
wrdata {table} v(ref) v(div) v(up) v(upb) v(dn) v(dnb) v(early)
.endc
.end
"""


def capacitance_deck(corner, table):
    vdd = corner.vdd
    pins = ["pfd_ref", "pfd_div", "bbpd_ref", "bbpd_div"]
    drivers = []
    for pin in pins:
        drivers.append(f"Xdrv_{pin} src vss vss vdd vdd {pin}_d sky130_fd_sc_hd__clkinv_4\n"
                       f"Vamp_{pin} {pin}_d {pin} 0")
    pulse = f"PULSE({vdd} 0 2n {EDGE} {EDGE} 5n 10n)"
    return f"""* input capacitance of the detectors
{corner.includes()}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsrc src 0 {pulse}
{chr(10).join(drivers)}
Ven en 0 {vdd}
Xpfd pfd_ref pfd_div en up upb dn dnb vdd vss rentrack_pfd
Xbbpd bbpd_ref bbpd_div early vdd vss rentrack_bbpd
.control
{common.CONTROL_PREAMBLE}tran 1p 12n 0 5p
set wr_singlescale
set wr_vecnames
wrdata {table} {" ".join(f"i(vamp_{pin})" for pin in pins)} {" ".join(f"v({pin})" for pin in pins)}
.endc
.end
"""


# RUNS

PARSE_TROUBLE = ("syntax error", "formula() error", "unknown subckt", "unknown model")


def simulate(deck, work, name):
    """run_ngspice, also refusing a netlist that ngspice only warned about."""
    out = common.run_ngspice(deck, work, name)
    for line in out.splitlines():
        if any(key in line.lower() for key in PARSE_TROUBLE):
            raise BenchError(f"{work}/{name}.sp: {line.strip()}")
    return out


def run_sweep(corner, skews, name, use_cp):
    work = corner.workdir(name)
    table = work / "waves.txt"
    start = time.time()
    simulate(detector_deck(corner, skews, use_cp, table.name), work, name)
    waves = read_table(table, ["v(ref)", "v(div)", "v(up)", "v(upb)", "v(dn)", "v(dnb)", "v(early)"])
    wall = time.time() - start
    t = waves["time"]
    half = corner.vdd / 2
    # the first cycle only settles the detectors
    nominal = FIRST_EDGE + PERIOD * np.arange(1, len(skews))
    starts, stops = nominal - PERIOD / 4, nominal + PERIOD / 4
    ref_edges = first_edges(t, waves["v(ref)"], half, starts, stops)
    div_edges = first_edges(t, waves["v(div)"], half, starts, stops)
    up = pulse_widths(t, waves["v(up)"], half, starts, stops)
    dn = pulse_widths(t, waves["v(dn)"], half, starts, stops)
    net = (pulse_areas(t, waves["v(up)"], corner.vdd, starts, stops)
           - pulse_areas(t, waves["v(dn)"], corner.vdd, starts, stops))
    up_gap = edge_gap(t, waves["v(up)"], waves["v(upb)"], half, starts, stops)
    dn_gap = edge_gap(t, waves["v(dn)"], waves["v(dnb)"], half, starts, stops)
    early = logic_levels(t, waves["v(early)"], corner.vdd, nominal + 0.9 * PERIOD)
    print(f"  {name}: {len(skews)} reference cycles, {t[-1] * 1e9:.0f} ns simulated, {wall:.0f} s wall")
    return dict(skew=div_edges - ref_edges, up=up, dn=dn, net=net,
                up_gap=up_gap, dn_gap=dn_gap, early=early)


def merge(*runs):
    return {key: np.concatenate([run[key] for run in runs]) for key in runs[0]}


def input_capacitance(corner):
    work = corner.workdir("cap")
    table = work / "cap.txt"
    simulate(capacitance_deck(corner, table.name), work, "cap")
    pins = ["pfd_ref", "pfd_div", "bbpd_ref", "bbpd_div"]
    waves = read_table(table, [f"i(vamp_{pin})" for pin in pins])
    t = waves["time"]
    caps = {}
    for pin in pins:
        current = waves[f"i(vamp_{pin})"]
        rise = np.trapezoid(current[(t > 1.5e-9) & (t < 6.5e-9)], t[(t > 1.5e-9) & (t < 6.5e-9)])
        fall = np.trapezoid(current[(t > 6.5e-9) & (t < 11.5e-9)], t[(t > 6.5e-9) & (t < 11.5e-9)])
        if rise <= 0 or fall >= 0:
            raise BenchError(f"input charge of {pin} has the wrong sign")
        caps[pin] = 0.5 * (rise - fall) / corner.vdd
    return caps


def main():
    parser = common.bench_parser("pd")
    parser.add_argument("--load", choices=("auto", "replica", "cp"), default="auto")
    args = parser.parse_args()
    common.report_cpu_time("pd")
    started = time.time()
    corner = common.Corner("pd")
    use_cp = bool(cp_available()) if args.load == "auto" else args.load == "cp"
    print(f"pd: corner {corner.name}, {corner.process} {corner.vdd} V {corner.temp} C, "
          f"pump load {'rentrack_cp' if use_cp else 'switch-gate replica'}")

    # COARSE SWEEP
    coarse_skews = np.concatenate(([COARSE_SKEWS[-1]], COARSE_SKEWS))
    coarse = run_sweep(corner, coarse_skews, "coarse", use_cp)
    pfd_guess = rising_zero(coarse["skew"], coarse["up"] - coarse["dn"])
    bbpd_guess, bbpd_spread = flip_point(coarse["skew"], coarse["early"])

    # FINE SWEEP
    bbpd_span = max(bbpd_spread, 25e-12)
    bbpd_skews = bbpd_guess + np.arange(-bbpd_span / 2 - 2e-12, bbpd_span / 2 + 2e-12, BBPD_FINE_STEP)
    fine_skews = np.concatenate(([COARSE_SKEWS[-1]], pfd_guess + PFD_FINE_OFFSETS, bbpd_skews))
    fine = run_sweep(corner, fine_skews, "fine", use_cp)
    data = merge(coarse, fine)

    pfd_zero = rising_zero(data["skew"], data["up"] - data["dn"], span=25e-12)
    bbpd_zero, spread = flip_point(data["skew"], data["early"])
    nearest = np.argmin(np.abs(data["skew"] - pfd_zero))
    reset = 0.5 * (data["up"][nearest] + data["dn"][nearest])
    zone = dead_zone(data["skew"], data["net"], pfd_zero)
    near = np.abs(data["skew"] - pfd_zero) < 25e-12
    complement = max(np.abs(data["up_gap"][near]).max(), np.abs(data["dn_gap"][near]).max())

    points = corner.dir / "points.csv"
    np.savetxt(points, np.column_stack([data[key] for key in POINT_COLUMNS]), delimiter=",",
               header=",".join(POINT_COLUMNS), comments="")
    caps = input_capacitance(corner)
    print(f"  skews {len(data['skew'])}, from {data['skew'].min() * 1e12:.1f} to "
          f"{data['skew'].max() * 1e12:.1f} ps; bbpd flip spread {spread * 1e12:.2f} ps")
    for pin, value in caps.items():
        print(f"  input capacitance {pin} {value * 1e15:.2f} fF")
    common.emit("pd.pfd_reset_ps", reset * 1e12)
    common.emit("pd.pfd_zero_ps", pfd_zero * 1e12)
    common.emit("pd.bbpd_zero_ps", bbpd_zero * 1e12)
    common.emit("pd.bbpd_offset_ps", (bbpd_zero - pfd_zero) * 1e12)
    common.emit("pd.dead_zone_ps", zone * 1e12)
    common.emit("pd.pfd_complement_ps", complement * 1e12, "worst up/upb or dn/dnb crossing gap near zero")
    print(f"pd: wall time {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except BenchError as exc:
        print(f"pd: failed: {exc}", file=sys.stderr)
        sys.exit(1)
