#!/usr/bin/env python3
import math
import re
import sys
import time
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from common import BenchError  # noqa: E402

BANDS = 16
MID_BAND = 8
FULL_CODE = 1023
MID_CODE = 512
TEMPS = (-40.0, 0.0, 27.0, 85.0, 125.0)
END_TEMPS = (-40.0, 125.0)
END_CODES = (0, MID_CODE, FULL_CODE)
MIDDLE_CODES = (102, 462, MID_CODE, 562, 921)
TARGETS_MHZ = np.arange(520.0, 720.0 + 0.25, 0.5)

CORRECTION_ALPHA = 0.8

# Stand-in tuning current, used until bias, idac and fine_gm are all in the netlist
BASE_AMPS = 115e-6
LSB_AMPS = 68e-9
FINE_AMPS = 50e-6

BOW_BANDS = (0, 5, 10, 15)

# Proportional gain K = alpha * (Rp / R_g) * (I_cp / I_ring): Rp is twenty-one 1.6 kohm segments, and
# 1 / R_g, the fine transconductor's conductance, is 1 / 9.95 kohm at tt and 27 C (its DC transfer).
# The design value sits midway between the model bench's lowest K (ss) and highest (ff).
K_DESIGN = 0.24
RP_SEGMENTS = 21
SEGMENT_OHMS = 1.6e3
FINE_OHMS = 9.95e3
RP_OVER_RG = RP_SEGMENTS * SEGMENT_OHMS / FINE_OHMS
LOCK_RANGE_MHZ = (520.0, 720.0)

# Enable restart: the ring is held stopped for RESTART_AT and read from RESTART_SETTLE after en
# rises. Its reference is a held start of the same point in a transient of its own, read from the
# same time, since a grid point is read as soon as its windows agree, up to about 0.08% before its
# lines have settled. At tt, band 8, code 512, the restart ran 0.045% fast 20 ns after en, 0.013%
# at 40 ns and 0.005% at 50 ns against the settled held start.
RESTART_AT = 2e-9
RESTART_SETTLE = 48e-9
ENABLE_RESTART = True
HELD_REFERENCE = "held reference"  # a held start read from the enable restart's time

# Ring points. A transient steps through a chain of points. Each point is read over two windows of
# equal whole cycles that open no sooner than SETTLE_START after the start or SETTLE_STEP after a
# band step; the run moves on once the two windows agree within AGREE_PCT, and a point whose
# windows differ by more than SETTLED_PCT fails.
SETTLE_START = 3e-9
SETTLE_STEP = 1e-9
# After the read time a point still unsettled is read as it is, and fails. A DAC step moves the
# shorted 14 pF tails' line, which at ss and 125 C was still 0.06% off 40 ns on.
SETTLE_LIMIT = 100e-9
WINDOW = 1.5e-9       # shortest window
FAST_MHZ = 800.0
FAST_CYCLES = 3
AGREE_PCT = 0.02
SETTLED_PCT = 0.05
CHUNK_STEPS = 10      # time steps between two looks at the crossings, at most
PROCESS_SPEED = {"ss": 0.825, "ff": 1.2}  # at equal band, current and temperature; ff not fitted
STEPS_PER_CYCLE = 50
MIN_CYCLES = 2

DIRECT_COST = 3.5  # time a step with the tuning blocks in the transient over one on the mirror, at tt

SAVED = ("v(ck_div)", "v(itune)", "i(vring)", "i(vitune)", "i(virep)", "v(xring.p2)", "v(xring.n2)")


# MEASUREMENTS

def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise BenchError("waveform: time and value must be equal 1-D arrays of 3 or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise BenchError("waveform holds a non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise BenchError("waveform time is not strictly increasing")
    return t, v


def crossing_times(t, v, level, edge="rise", start=0.0):
    """Interpolated times where v crosses level on the given edge, after start."""
    t, v = _trace(t, v)
    x = v - level
    if edge == "rise":
        hits = np.where((x[:-1] < 0) & (x[1:] >= 0))[0]
    elif edge == "fall":
        hits = np.where((x[:-1] > 0) & (x[1:] <= 0))[0]
    else:
        raise BenchError(f"unknown edge '{edge}'")
    times = t[hits] - x[hits] * (t[hits + 1] - t[hits]) / (x[hits + 1] - x[hits])
    return times[times >= start]


def frequency_mhz(t, v, level, start=0.0, min_cycles=MIN_CYCLES):
    """Mean frequency over whole cycles between the first and last rising crossing."""
    times = crossing_times(t, v, level, "rise", start)
    if times.size < min_cycles + 1:
        raise BenchError(f"only {times.size} rising crossings of {level:.3g} V after {start:.3g} s")
    return (times.size - 1) / (times[-1] - times[0]) / 1e6


def duty_cycle(t, v, level, start=0.0):
    rises = crossing_times(t, v, level, "rise", start)
    falls = crossing_times(t, v, level, "fall", start)
    if rises.size < 2 or falls.size < 1:
        raise BenchError("too few edges for a duty cycle")
    period = np.mean(np.diff(rises))
    highs = [falls[falls > r][0] - r for r in rises[:-1] if np.any(falls > r)]
    return float(np.mean(highs) / period)


def edge_time(t, v, low, high, edge="rise", start=0.0):
    """Mean time from low to high (rise) or high to low (fall)."""
    first = crossing_times(t, v, low if edge == "rise" else high, edge, start)
    second = crossing_times(t, v, high if edge == "rise" else low, edge, start)
    spans = [second[second > a][0] - a for a in first if np.any(second > a)]
    if not spans:
        raise BenchError("no complete edge")
    return float(np.mean(spans))


def phase_degrees(t, a, b, level, start=0.0):
    """Phase of b's rising crossings behind a's, in degrees of a's period."""
    ra = crossing_times(t, a, level, "rise", start)
    rb = crossing_times(t, b, level, "rise", start)
    if ra.size < 2 or rb.size < 1:
        raise BenchError("too few crossings for a phase")
    period = np.mean(np.diff(ra))
    lags = [(rb[rb > r][0] - r) / period for r in ra[:-1] if np.any(rb > r)]
    return float(360.0 * np.mean(lags))


def window_mean(t, y, t0, t1):
    t, y = _trace(t, y)
    keep = (t >= t0) & (t <= t1)
    if t0 >= t1 or np.count_nonzero(keep) < 2:
        raise BenchError("empty averaging window")
    tw, yw = t[keep], y[keep]
    return float(np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw)) / (tw[-1] - tw[0]))


def band_overlap_pct(low, high):
    """Smallest overlap of adjacent bands, in % of the smaller of the two band spans."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2:
        raise BenchError("overlap needs equal lists of two or more band ends")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise BenchError("overlap: non-finite band end")
    spans = high - low
    if np.any(spans <= 0):
        raise BenchError("overlap: a band's top is not above its bottom")
    overlaps = high[:-1] - low[1:]
    return float(np.min(100.0 * overlaps / np.minimum(spans[:-1], spans[1:])))


def code_for(codes, freqs, target):
    """Code reaching target on a rising f(code), linear between samples and beyond the ends."""
    codes = np.asarray(codes, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if codes.ndim != 1 or codes.shape != freqs.shape or codes.size < 2:
        raise BenchError("code_for needs two or more (code, f) samples")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(freqs))):
        raise BenchError("code_for: non-finite sample")
    if np.any(np.diff(codes) <= 0) or np.any(np.diff(freqs) <= 0):
        raise BenchError("code_for: f(code) is not rising")
    k = int(np.clip(np.searchsorted(freqs, target) - 1, 0, codes.size - 2))
    slope = (codes[k + 1] - codes[k]) / (freqs[k + 1] - freqs[k])
    return float(codes[k] + (target - freqs[k]) * slope)


def band_spare(curves, target, full_code=FULL_CODE):
    """Spare codes (fraction of the full code) at the tighter end for one band."""
    needed = [code_for(c, f, target) for c, f in curves.values()]
    return min(min(needed) / full_code, (full_code - max(needed)) / full_code)


def drift_spare(bands, targets, full_code=FULL_CODE):
    """Worst over targets of the best band's spare, in %, and the target where it occurs.

    bands maps a band to {temperature: (codes, freqs)}; each temperature's curve gives
    the code needed there, and the band keeps the spare left at its tighter end.
    """
    if not bands:
        raise BenchError("drift spare: no bands")
    targets = np.asarray(targets, dtype=float)
    if targets.size == 0 or not np.all(np.isfinite(targets)):
        raise BenchError("drift spare: no valid targets")
    worst, worst_target = math.inf, None
    for target in targets:
        best = max(band_spare(curves, target, full_code) for curves in bands.values())
        if best < worst:
            worst, worst_target = best, float(target)
    return 100.0 * worst, worst_target


def bow_pct(temps, freqs):
    """Largest departure from the straight line between the two end temperatures, in % of f."""
    temps = np.asarray(temps, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if temps.ndim != 1 or temps.shape != freqs.shape or temps.size < 3:
        raise BenchError("bow needs three or more temperatures")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(freqs))) or np.any(freqs <= 0):
        raise BenchError("bow: invalid sample")
    order = np.argsort(temps)
    temps, freqs = temps[order], freqs[order]
    if np.any(np.diff(temps) <= 0):
        raise BenchError("bow: repeated temperature")
    line = freqs[0] + (freqs[-1] - freqs[0]) * (temps - temps[0]) / (temps[-1] - temps[0])
    return float(np.max(np.abs(freqs - line) / line) * 100.0)


def _end_line(grid, band, temp, ends=END_TEMPS):
    cold, hot = grid[(band, MID_CODE, ends[0])], grid[(band, MID_CODE, ends[1])]
    return cold + (hot - cold) * (temp - ends[0]) / (ends[1] - ends[0])


def mid_code_at(grid, band, temp, ends=END_TEMPS):
    """f at the mid code; a band not simulated at this temperature takes its
    departure from the end-to-end line from the simulated bands around it."""
    if (band, MID_CODE, temp) in grid:
        return grid[(band, MID_CODE, temp)]
    known = sorted(b for (b, c, t) in grid if c == MID_CODE and t == temp)
    if not known:
        raise BenchError(f"no band has the mid code at {temp} C")
    bows = [grid[(b, MID_CODE, temp)] / _end_line(grid, b, temp, ends) for b in known]
    return float(np.interp(band, known, bows)) * _end_line(grid, band, temp, ends)


def complete_mid_code(grid, ends=END_TEMPS):
    """Add the mid code at the end temperatures for bands simulated at codes 0 and 1023
    only, from the sag below the geometric mean seen on the bands that have it."""
    full = dict(grid)
    for temp in ends:
        bands = sorted({b for (b, c, t) in grid if t == temp})
        known = [b for b in bands if (b, MID_CODE, temp) in grid]
        if not known:
            raise BenchError(f"no band has the mid code at {temp} C")
        sags = []
        for b in known:
            if (b, 0, temp) not in grid or (b, FULL_CODE, temp) not in grid:
                raise BenchError(f"band {b} at {temp} C lacks an end code")
            sags.append(grid[(b, MID_CODE, temp)] / math.sqrt(grid[(b, 0, temp)] * grid[(b, FULL_CODE, temp)]))
        for b in bands:
            if (b, MID_CODE, temp) in grid:
                continue
            if (b, 0, temp) not in grid or (b, FULL_CODE, temp) not in grid:
                raise BenchError(f"band {b} at {temp} C lacks an end code")
            mean = math.sqrt(grid[(b, 0, temp)] * grid[(b, FULL_CODE, temp)])
            full[(b, MID_CODE, temp)] = float(np.interp(b, known, sags)) * mean
    return full


def band_curves(grid, band, temps=TEMPS, ends=END_TEMPS):
    """f(code) for one band at every temperature.

    The end temperatures carry every code. A middle temperature carries the mid code
    only; its other codes keep the ratio to the mid code interpolated between the ends.
    """
    curves = {}
    for temp in ends:
        codes = sorted(c for (b, c, tt) in grid if b == band and tt == temp)
        if len(codes) < 2:
            raise BenchError(f"band {band} at {temp} C has fewer than two codes")
        curves[temp] = (np.array(codes, float), np.array([grid[(band, c, temp)] for c in codes]))
    codes = curves[ends[0]][0]
    if not np.array_equal(codes, curves[ends[1]][0]) or MID_CODE not in codes:
        raise BenchError(f"band {band}: end temperatures need the same codes, mid code included")
    mid = list(codes).index(MID_CODE)
    ratios = [curves[temp][1] / curves[temp][1][mid] for temp in ends]
    for temp in temps:
        if temp in curves:
            continue
        weight = (temp - ends[0]) / (ends[1] - ends[0])
        ratio = ratios[0] + weight * (ratios[1] - ratios[0])
        curves[temp] = (codes, mid_code_at(grid, band, temp, ends) * ratio)
    return curves


def bow_at(temps, freqs, temp):
    """Departure of f at temp from the straight line between the end temperatures, in % of the line."""
    temps = np.asarray(temps, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if temps.ndim != 1 or temps.shape != freqs.shape or temps.size < 3:
        raise BenchError("bow needs three or more temperatures")
    if temp not in temps:
        raise BenchError(f"no point at {temp:g} C")
    cold, hot = int(np.argmin(temps)), int(np.argmax(temps))
    line = freqs[cold] + (freqs[hot] - freqs[cold]) * (temp - temps[cold]) / (temps[hot] - temps[cold])
    return float((freqs[list(temps).index(temp)] / line - 1) * 100.0)


def drift_fixed_pct(temps, freqs, reference=27.0):
    """Largest minus smallest f over temperature at a fixed band and code, in % of f at reference."""
    temps = list(np.asarray(temps, dtype=float))
    freqs = np.asarray(freqs, dtype=float)
    if len(temps) != freqs.size or freqs.size < 2 or reference not in temps:
        raise BenchError("fixed-code drift needs f at two or more temperatures, reference included")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise BenchError("fixed-code drift: invalid frequency")
    return float((freqs.max() - freqs.min()) / freqs[temps.index(reference)] * 100.0)


def gain_values(spans, icp_ratio, lock_range=LOCK_RANGE_MHZ, rp_over_rg=RP_OVER_RG):
    """K = alpha * (Rp / R_g) * (I_cp / I_ring) for every band whose code span meets the lock range.

    spans maps (band, temperature) to (f at code 0, f at code 1023, alpha over the span).
    """
    if not spans:
        raise BenchError("gain: no band spans")
    if not (0 < icp_ratio < 1):
        raise BenchError(f"gain: pump ratio {icp_ratio} out of range")
    values = {}
    for key, (low, high, alpha) in spans.items():
        if not (np.isfinite(low) and np.isfinite(high) and np.isfinite(alpha)) or high <= low or alpha <= 0:
            raise BenchError(f"gain: invalid span at {key}")
        if high >= lock_range[0] and low <= lock_range[1]:
            values[key] = alpha * rp_over_rg * icp_ratio
    if not values:
        raise BenchError("gain: no band reaches the lock range")
    return values


def gain_spread_pct(values, design=K_DESIGN):
    """Largest departure of K from its design value, in %, with its sign."""
    if not values:
        raise BenchError("gain spread: no values")
    worst = max(values.values(), key=lambda k: abs(k / design - 1))
    return float((worst / design - 1) * 100.0)


def read_wrdata(path, names=SAVED):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing waveform {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 4:
        raise BenchError(f"{path}: too short")
    header = lines[0].split()
    wanted = ["time", *names]
    if [h.lower() for h in header] != [w.lower() for w in wanted]:
        raise BenchError(f"{path}: not a waveform of {names}: columns {header}, expected {wanted}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as exc:
        raise BenchError(f"{path}: unreadable number") from exc
    if data.ndim != 2 or data.shape[1] != len(wanted):
        raise BenchError(f"{path}: ragged rows")
    return {name: data[:, i] for i, name in enumerate(wanted)}


def ring_crossings(wave, start=0.0):
    """Rising zero crossings of p2 against n2, the ring's own node: the buffered tap's delay
    alternates with the prescaler's state, by up to 0.15% from one cycle to the next."""
    return crossing_times(wave["time"], wave["v(xring.p2)"] - wave["v(xring.n2)"], 0.0, "rise", start)


def settled_window(crossings, read, stop, cycles):
    """First and last crossing of the last two windows of `cycles` whole cycles each between
    read and stop, and the change of frequency from the first window to the second."""
    crossings = np.asarray(crossings, dtype=float)
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise BenchError(f"a window needs one or more whole cycles, not {cycles!r}")
    if not (np.isfinite(read) and np.isfinite(stop)) or stop <= read:
        raise BenchError(f"empty reading span {read!r} to {stop!r} s")
    if crossings.ndim != 1 or not np.all(np.isfinite(crossings)) or np.any(np.diff(crossings) <= 0):
        raise BenchError("crossing times must be finite and increasing")
    cycles = int(cycles)
    inside = crossings[(crossings >= read) & (crossings <= stop)]
    if inside.size < 2 * cycles + 1:
        raise BenchError(f"{max(inside.size - 1, 0)} whole cycles from {read * 1e9:.2f} to {stop * 1e9:.2f} ns, "
                         f"{2 * cycles} needed (ring stopped or slower than expected)")
    edges = inside[-(2 * cycles + 1):]
    first, second = edges[cycles] - edges[0], edges[-1] - edges[cycles]
    return float(edges[0]), float(edges[-1]), float(first / second - 1)


def check_settled(change, limit_pct=SETTLED_PCT):
    if not np.isfinite(change) or abs(change) * 100 > limit_pct:
        raise BenchError(f"f moved {change * 100:+.3f}% from the first window to the second, "
                         f"more than the {limit_pct:g}% of a settled point")


def measure_point(wave, vdd, segment):
    """Figures of one point over its two windows, which must agree within SETTLED_PCT."""
    t = wave["time"]
    t0, t1, change = settled_window(ring_crossings(wave, segment.read), segment.read, segment.stop,
                                    segment.cycles)
    check_settled(change)
    # duty, edges and phase over every cycle after the read time, since two cycles may hold one p2 edge
    keep = (t >= segment.read) & (t <= segment.stop)
    part = {name: values[keep] for name, values in wave.items()}
    tw, level = part["time"], vdd / 2
    phase = phase_degrees(tw, part["v(xring.p2)"], part["v(xring.n2)"], level)
    if not 140.0 <= phase <= 220.0:
        raise BenchError(f"ring sides are not complementary (p to n phase {phase:.0f} degrees)")
    return dict(
        f_mhz=2 * segment.cycles / (t1 - t0) / 1e6,
        change=change,
        settle=t0 - segment.start,
        span=segment.stop - segment.start,
        window=t1 - t0,
        i_itune=window_mean(t, wave["i(vitune)"], t0, t1),
        i_irep=window_mean(t, wave["i(virep)"], t0, t1),
        i_ring=-window_mean(t, wave["i(vring)"], t0, t1),
        v_itune=window_mean(t, wave["v(itune)"], t0, t1),
        duty=duty_cycle(tw, part["v(ck_div)"], level),
        rise_ps=edge_time(tw, part["v(ck_div)"], 0.2 * vdd, 0.8 * vdd, "rise") * 1e12,
        fall_ps=edge_time(tw, part["v(ck_div)"], 0.2 * vdd, 0.8 * vdd, "fall") * 1e12,
        phase_pn=phase,
    )


def point_name(point):
    band, code, temp = point
    return f"band {band}, code {code} at {temp:g} C"


# SCHEDULE

Segment = namedtuple("Segment", "point start read stop cycles")


def expected_mhz(process, band, current, temp):
    """A guess of the ring's frequency from band, tuning current and temperature, fitted within
    -5 and +11% to the settled points at tt and ss; it sets the cycles of a window and how often
    the run looks at the crossings."""
    if not current > 0:
        raise BenchError(f"tuning current {current!r} A is not positive")
    x, heat = band - MID_BAND, temp / 100.0
    return (562.5 * PROCESS_SPEED.get(process, 1.0) * (current / 172e-6) ** 0.709
            * math.exp(0.0854 * x + 0.00335 * x * x + 0.107 * heat + 0.0021 * x * heat))


def window_cycles(frequency_mhz):
    """Whole cycles in a window: WINDOW or more, and FAST_CYCLES above FAST_MHZ, where single cycles
    at 50 to 70 time steps a cycle scatter by 0.02%."""
    cycles = max(1, math.ceil(WINDOW * frequency_mhz * 1e6))
    return max(cycles, FAST_CYCLES) if frequency_mhz > FAST_MHZ else cycles


def chunk_steps(frequency_mhz, step):
    """Time steps between looks, so that no two rising crossings fall between them at twice the guess."""
    return max(2, min(CHUNK_STEPS, int(1 / (2 * frequency_mhz * 1e6 * step))))


def band_chains(bands):
    """The bands split into the fewest chains, each step of which only clears band bits.

    A cleared bit connects a capacitor, whose plates the switch pulls to ground at once; a set
    bit leaves its plates to charge to vh through 38 to 300 kohm and the vh follower, which
    took 10 to 30 ns to settle within 0.05%.
    """
    bands = sorted({int(b) for b in bands}, reverse=True)
    if any(not 0 <= b < BANDS for b in bands):
        raise BenchError(f"band out of range in {bands}")
    below = {b: sorted((c for c in bands if c != b and c & b == c),
                       key=lambda c: (bin(b).count("1") - bin(c).count("1"), -c)) for b in bands}
    before = {}

    def attach(band, seen):
        for lower in below[band]:
            if lower in seen:
                continue
            seen.add(lower)
            if lower not in before or attach(before[lower], seen):
                before[lower] = band
                return True
        return False

    for band in bands:
        attach(band, set())
    after = {upper: lower for lower, upper in before.items()}
    chains = []
    for band in bands:
        if band in before:
            continue
        chain = [band]
        while chain[-1] in after:
            chain.append(after[chain[-1]])
        chains.append(chain)
    return chains


def chained(corner, points, currents):
    """Points split into transients: a chain holds points of one temperature, current and time
    step whose bands step only by clearing bits, so that each settles from the one before."""
    groups = {}
    for point in points:
        band, code, temp = point
        key = (temp, currents[point], time_step(corner, band, code))
        groups.setdefault(key, {})[band] = point
    runs = []
    for key in sorted(groups, key=lambda k: (k[0], k[1], -k[2])):
        runs += [[groups[key][b] for b in chain] for chain in band_chains(groups[key])]
    return runs


def code_chains(corner, points):
    """Points on the tuning blocks split into transients of one band, temperature and time step,
    in rising code: the DAC steps its current at once, and after a 50-code step at tt the two
    windows agreed 4 ns on, within 0.011% of the point read 20 ns later."""
    groups = {}
    for band, code, temp in points:
        groups.setdefault((temp, band, time_step(corner, band, code)), []).append((band, code, temp))
    return [sorted(groups[key], key=lambda p: p[1]) for key in sorted(groups)]


def control_levels(vdd, band, code=None, current=None):
    """The level of every control source at one point: the band bits, and the code bits of the
    tuning blocks or the kit mirror's reference."""
    if isinstance(band, bool) or int(band) != band or not 0 <= band < BANDS:
        raise BenchError(f"band {band!r} out of range")
    levels = {f"vb{k}": vdd if (int(band) >> k) & 1 else 0.0 for k in range(4)}
    if code is not None:
        therm, binary = code_bits(code)
        levels.update({f"vt{i}": vdd if bit else 0.0 for i, bit in enumerate(therm)})
        levels.update({f"vd{i}": vdd if bit else 0.0 for i, bit in enumerate(binary)})
    if current is not None:
        if not 10e-6 < current < 1e-3:
            raise BenchError(f"ring current {current!r} A out of range")
        levels["iref"] = current
    return levels


def control_lines(levels, before=None):
    """alter lines for the controls whose level differs from before."""
    return [f"alter {name} dc={value:.6g}\n" for name, value in levels.items()
            if before is None or before.get(name) != value]


def wait_lines(name, settle, cycles, chunk, windows=2):
    """Control lines that run the transient on from the present time until the last `windows`
    windows of `cycles` whole cycles, opening at least `settle` later, agree in turn within
    AGREE_PCT, or until SETTLE_LIMIT; they print the point's start_NAME and read_NAME times."""
    history = [f"h{k}" for k in range(windows * cycles + 1)]
    agree = [f"abs(({history[k * cycles + cycles]} - {history[k * cycles]}) / "
             f"({history[k * cycles + 2 * cycles]} - {history[k * cycles + cycles]}) - 1) < {AGREE_PCT / 100:g}"
             for k in range(windows - 1)]
    lines = ["let tnow = time[length(time) - 1]", f"let start_{name} = tnow", f"print start_{name}",
             f"let tread = tnow + {settle:.4e}", f"let tlast = tread + {SETTLE_LIMIT:.4e}",
             f"let read_{name} = tread", f"print read_{name}",
             "let seen = 0", "let done = 0", "let latest = 0", *[f"let {h} = 0" for h in history],
             "while done = 0",
             f"  step {chunk}",
             "  let tnow = time[length(time) - 1]",
             "  if tnow > tread",
             # the latest rising crossing; one has always happened by tread
             "    meas tran cross when v(xring.p2)=v(xring.n2) rise=last",
             "    if cross > latest",
             "      if cross > tread",
             "        let seen = seen + 1",
             *[f"        let {a} = {b}" for a, b in zip(history, history[1:])],
             f"        let {history[-1]} = cross",
             f"        if seen > {windows * cycles}",
             f"          if {' and '.join(agree)}",
             "            let done = 1",
             "          end",
             "        end",
             "      end",
             "      let latest = cross",
             "    end",
             "  end",
             "  if tnow > tlast",
             "    let done = 1",
             "  end",
             "end"]
    return [line + "\n" for line in lines]


def run_segments(values, run, points, cycles):
    """Segments of transient `run` from the times that its control lines printed."""
    segments = []
    try:
        stops = [values[f"start_{run}_{k}"] for k in range(1, len(points))] + [values[f"end_{run}"]]
        for k, (point, stop, count) in enumerate(zip(points, stops, cycles)):
            start, read = values[f"start_{run}_{k}"], values[f"read_{run}_{k}"]
            if not start < read < stop:
                raise BenchError(f"transient {run}: point {k} has times {start!r}, {read!r}, {stop!r}")
            segments.append(Segment(point, start, read, stop, count))
    except KeyError as exc:
        raise BenchError(f"transient {run} printed no time {exc}") from None
    return segments


# DECK

def _cell_names(corner):
    """Subcircuits defined in the corner's netlist, following one level of includes."""
    texts = [corner.netlist.read_text()]
    for match in re.finditer(r"^\s*\.include\s+\"?([^\s\"]+)", texts[0], re.M | re.I):
        path = Path(match.group(1))
        if not path.is_absolute():
            path = corner.netlist.parent / path
        if path.is_file() and path.suffix == ".spice" and "sky130_fd_sc" not in path.name:
            texts.append(path.read_text())
    return {m.lower() for text in texts for m in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def real_tuning(corner):
    cells = _cell_names(corner)
    return all(f"rentrack_{name}" in cells for name in ("bias", "idac", "fine_gm")), cells


def _device(name, d, g, s, b, kind, w, l):
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{kind} w={w:g} l={l:g} "
            f"ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}\n")


def _buffer(name, source_node, out, supply="vdd"):
    return f"X{name} {source_node} 0 0 {supply} {supply} {out} sky130_fd_sc_hd__buf_2\n"


def code_bits(code):
    if not 0 <= code <= FULL_CODE or int(code) != code:
        raise BenchError(f"DAC code {code} out of range")
    code = int(code)
    therm = [1 if i < code // 32 else 0 for i in range(31)]
    binary = [(code >> i) & 1 for i in range(5)]
    return therm, binary


def frequency_guess(band, code):
    return 560e6 * 1.084 ** (band - MID_BAND) * ((165 + 0.068 * code) / 200) ** 0.75


def time_step(corner, band, code):
    """Largest step keeping 50 a cycle at a generous guess of the point's frequency."""
    guess = frequency_guess(band, code) * {"ff": 1.2, "ss": 1.0}.get(corner.process, 1.1) * 1.25
    return min(20e-12, 1 / (STEPS_PER_CYCLE * guess))


# Start state: every stage's outputs near the running ring's mean level, the first stage's split
# by START_SPLIT. A stopped state (outputs at the rails) leaves the tails in triode and carrying
# nothing, and their and the heads' gate charge kicked the filtered lines when the ring started:
# band 8, code 512 at tt began 1.7% fast and was still 0.1% off 20 ns on (the lines settle with
# about 8 ns). From this state band 8, code 512 at tt began within 0.03% of its settled f, and
# band 15, code 1023 0.25% fast (0.09% at ss); the first edge comes within 0.35 ns.
START_LEVEL = 0.47  # of vdd; at tt, band 8: 0.39 began 0.7% fast, 0.5 0.18% slow, 0.61 0.76% slow
START_SPLIT = 0.2   # V


def start_state(vdd, ring="xring"):
    """.ic lines that hold the five stages of the ring instance in a start state through the
    operating point, near the running ring's mean level with the first stage split, so the ring
    starts at once."""
    level = START_LEVEL * vdd
    lines = []
    for i in range(1, 6):
        split = START_SPLIT if i == 1 else 0.0
        lines.append(f".ic v({ring}.p{i})={level + split:.4g} v({ring}.n{i})={level - split:.4g}\n")
    return lines


def _header_lines(corner, codes_driven, restart=False):
    vdd = corner.vdd
    lines = [f"rentrack ring bench, {corner.name}\n", corner.includes()]
    lines.append(f"Vdd vdd 0 {vdd}\nVring vddr 0 {vdd}\n")

    # ENABLES AND CODES
    # Sources drive the controls directly: kit buffers on the band bits, enables and code bits took
    # 5% of a point's time on the mirror and 29% on the tuning blocks, and moved f by 1e-7. The
    # enable that the restart steps keeps its buffer.
    if restart is ENABLE_RESTART:
        lines.append(f"Venr enr_src 0 PWL(0 0 {RESTART_AT:.4g} 0 {RESTART_AT + 50e-12:.4g} {vdd})\n")
        lines.append(_buffer("benr", "enr_src", "en_ring"))
    else:
        lines.append(f"Venr en_ring 0 {vdd}\n")

    # Start state held through the operating point, near the running ring's mean level (see
    # start_state), so the ring starts at once with little kick to the bias lines
    if restart is not ENABLE_RESTART:
        lines += start_state(vdd)

    # CONTROLS
    # control_levels names every source that a run sets: the band bits here, the code bits or the
    # mirror's reference below
    for k in range(4):
        lines.append(f"Vb{k} b{k} 0 0\n")
    # The grid holds the ring's line filters shorted, as the logic does outside lock, so that
    # every point settles from the one before it within nanoseconds.
    lines.append(f"Vshort short 0 {vdd}\n")

    # TUNING CURRENT
    if codes_driven:
        lines.append(f"Venb en_blocks 0 {vdd}\n")
        lines.append(common.fast_start_source(vdd) + "Vf0 f0 0 0\nVf1 f1 0 0\nVf2 f2 0 0\n")
        lines.append("Xbias en_blocks fast_start ibase ibias_dac ibias_fvc vmid vdd 0 rentrack_bias\n")
        lines.append("Vibase ibase itune 0\n")
        ports = " ".join([f"t{i}" for i in range(31)] + [f"d{i}" for i in range(5)])
        lines.append(f"Xidac fast_start {ports} f0 f1 f2 ibias_dac itune vdd 0 rentrack_idac\n")
        for i in range(31):
            lines.append(f"Vt{i} t{i} 0 0\n")
        for i in range(5):
            lines.append(f"Vd{i} d{i} 0 0\n")
        # the fine current meets the diode through R_f, here as if it entered itune, where the sense
        # source counts it with the rest; the ring on the kit mirror then carries none of it across
        # R_f, so its points leave out the fine tails' share of the standing fine current
        lines.append("Xgm vp vmid itune vdd 0 rentrack_fine_gm\n")
        lines.append("Xrp vp vmid 0 sky130_fd_pr__res_high_po_0p35 l=3.5\n")
        lines.append(_device("Xfvc", "ibias_fvc", "ibias_fvc", "vdd", "vdd", "pfet_01v8", 2, 1))
    else:
        # Kit PMOS mirror, long channel so that its output follows the reference within 0.5%
        lines.append("Iref sref 0 200u\n")
        lines.append(_device("Xsd", "sref", "sref", "vdd", "vdd", "pfet_01v8", 160, 4))
        lines.append(_device("Xsm", "itune", "sref", "vdd", "vdd", "pfet_01v8", 160, 4))
    return lines


def _load_lines(cells):
    lines = ["Vitune itune itune_r 0\n",
             "Xring en_ring b0 b1 b2 b3 itune_r ifine irep_r short ck_div ck_out vddr 0 rentrack_ring\n",
             "Virep irep irep_r 0\n",
             _device("Xpump", "irep", "irep", "vdd", "vdd", "pfet_01v8", 8, 0.3)]
    if "rentrack_prescaler" in cells:
        lines.append("Vmc mc 0 0\n")
        lines.append("Xpre ck_div mc pout vdd 0 rentrack_prescaler\n")
        lines.append("Xpl pout 0 0 vdd vdd pout_b sky130_fd_sc_hd__inv_1\n")
    else:
        lines.append("Xpre ck_div 0 0 vdd vdd pre_in sky130_fd_sc_hd__inv_2\n")
    if "rentrack_outbuf" in cells:
        lines.append("Xob ck_out clk_out vdd 0 rentrack_outbuf\n")
        lines.append("Xsampler clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2\n")
    else:
        lines.append("Xob ck_out 0 0 vdd vdd ob_in sky130_fd_sc_hd__inv_4\n")
    return lines


def nominal_current(code):
    return BASE_AMPS + FINE_AMPS + LSB_AMPS * code


def deck_text(corner, runs, out_dir, direct, cells, restart=False):
    """Transient deck, one transient for each run of (point, current) pairs. direct: the real
    tuning blocks drive itune at each point's code. Otherwise the kit mirror does, its reference
    at each point's current. restart: ENABLE_RESTART, the ring starts from its stopped state
    through en instead of from a held operating point; HELD_REFERENCE, it starts held and is read
    from the enable restart's time."""
    vdd = corner.vdd
    lines = _header_lines(corner, direct, restart) + _load_lines(cells)
    lines.append(".control\n" + common.CONTROL_PREAMBLE)
    lines.append("set wr_singlescale\nset wr_vecnames\noption numdgt=9\n")
    if not (direct or restart is ENABLE_RESTART):
        # The held start's operating point always came through gmin stepping; noopiter goes there
        # at once and reached the same solution in 0.15 s against 0.23 s
        lines.append("option noopiter\n")
    for index, run in enumerate(runs):
        (band, code, temp), _ = run[0]
        step = time_step(corner, band, code)
        if any(point[2] != temp or time_step(corner, point[0], point[1]) != step for point, _ in run):
            raise BenchError("a transient holds one temperature and one time step")
        before = None
        for k, (point, current) in enumerate(run):
            guess = expected_mhz(corner.process, point[0], current, temp)
            levels = control_levels(vdd, point[0], point[1] if direct else None, None if direct else current)
            lines += control_lines(levels, before)
            if k == 0:
                # a pause after the first steps, from which the run goes on in chunks
                settle = RESTART_AT + RESTART_SETTLE if restart else SETTLE_START
                bound = settle + len(run) * (SETTLE_STEP + SETTLE_LIMIT) + 1e-9
                lines += [f"option temp={temp:g}\n", "stop after 5\n", "save " + " ".join(SAVED) + "\n",
                          f"tran {step:.3e} {bound:.4e} 0 {step:.3e}\n", "delete all\n"]
            else:
                settle = SETTLE_STEP
            # A start on a fast band can overshoot through its off plates: at ss and 27 C band 15
            # rose 0.1% above its end over 9 ns, where two windows once agreed 0.08% early
            windows = 3 if k == 0 and guess > FAST_MHZ else 2
            lines += wait_lines(f"{index}_{k}", settle, window_cycles(guess), chunk_steps(guess, step), windows)
            before = levels
        lines.append(f"let end_{index} = time[length(time) - 1]\nprint end_{index}\n")
        lines.append(f"wrdata {out_dir}/run{index}.txt " + " ".join(SAVED) + "\n")
        lines.append("destroy all\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def current_deck(corner, pairs, cells):
    """Operating points of the real tuning blocks into the ring's diode."""
    vdd = corner.vdd
    lines = _header_lines(corner, True) + _load_lines(cells)
    lines.append(".control\n" + common.CONTROL_PREAMBLE)
    # Straight to gmin stepping: in the loop bench's deck at ff and -40 C (codes 576 and 736) a
    # first Newton attempt overflowed in the line filter's xhigh poly (a power of 9e189), an
    # ngspice error, before gmin stepping reached the currents that this option gives at once
    lines.append("option noopiter\n")
    for code, temp in pairs:
        lines.append(f"option temp={temp:g}\n")
        lines += control_lines(control_levels(vdd, 0, code))
        lines.append("op\nprint i(vitune)\ndestroy all\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


# RUNS

def _as_corner(corner):
    return corner if isinstance(corner, common.Corner) else common.Corner("ring", corner)


def _split(items, workers):
    workers = max(1, min(int(workers), 2, len(items)))
    return [list(range(len(items)))[i::workers] for i in range(workers)]


def _in_parallel(jobs):
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(lambda job: job(), jobs))


# Tuning currents already found in this process, by corner, netlist, code and temperature: the
# loop bench's preset search and ring fit ask for the same operating points several times.
_FOUND_CURRENTS = {}


def tuning_currents(corner, pairs, workers=2):
    """I_itune from rentrack_bias, rentrack_idac and rentrack_fine_gm for each (code, temp)."""
    corner = _as_corner(corner)
    pairs = sorted(set((int(c), float(t)) for c, t in pairs), key=lambda p: (p[1], p[0]))
    key = (corner.name, str(corner.netlist))
    known = _FOUND_CURRENTS.setdefault(key, {})
    missing = [p for p in pairs if p not in known]
    if missing:
        known.update(_run_tuning_currents(corner, missing, workers))
    return {p: known[p] for p in pairs}


def _run_tuning_currents(corner, pairs, workers):
    _, cells = real_tuning(corner)
    chunks = _split(pairs, workers)

    def job(worker):
        def run():
            folder = corner.workdir(f"current{worker}")
            chosen = [pairs[i] for i in chunks[worker]]
            out = common.run_ngspice(current_deck(corner, chosen, cells), folder, "current")
            found = [float(m) for m in re.findall(r"^i\(vitune\)\s*=\s*(\S+)", out, re.M)]
            if len(found) != len(chosen):
                raise BenchError(f"{folder}: {len(found)} currents for {len(chosen)} points")
            if any(not (20e-6 < i < 1e-3) for i in found):
                raise BenchError(f"{folder}: tuning current out of range {found}")
            return dict(zip(chosen, found))
        return run

    currents = {}
    for part in _in_parallel([job(w) for w in range(len(chunks))]):
        currents.update(part)
    return currents


# Typical settling of a start and of a band step at tt, to share the runs out between the workers
TYPICAL_SETTLE = (8e-9, 4e-9)


def run_cost(corner, run, direct=False, restart=False):
    """A guess of a transient's steps, weighted for the tuning blocks in it."""
    (band, code, _), _ = run[0]
    span = 0.0
    for k, (point, current) in enumerate(run):
        guess = expected_mhz(corner.process, point[0], current, point[2]) * 1e6
        settle = RESTART_AT + RESTART_SETTLE if restart else TYPICAL_SETTLE[min(k, 1)]
        span += settle + (2 * window_cycles(guess / 1e6) + 1) / guess
    return span / time_step(corner, band, code) * (DIRECT_COST if direct else 1.0)


def window_counts(corner, run):
    return [window_cycles(expected_mhz(corner.process, point[0], current, point[2])) for point, current in run]


def balance(costs, workers):
    """Indices of the items for each worker, the costliest first, each to the least loaded worker."""
    workers = max(1, min(int(workers), 2, len(costs)))
    loads, chunks = [0.0] * workers, [[] for _ in range(workers)]
    for index in sorted(range(len(costs)), key=lambda i: -costs[i]):
        worker = loads.index(min(loads))
        chunks[worker].append(index)
        loads[worker] += costs[index]
    return [sorted(chunk) for chunk in chunks]


def simulate(corner, points, workers=2, direct=False, currents=None, restart=False):
    """Measure every (band, code, temperature) point; one ngspice session per worker.

    Fed by the kit mirror, f is moved to the wanted current with the slope
    CORRECTION_ALPHA; the mirror's own error is well under 1%, so the move is small.
    """
    return simulate_sets(corner, [(points, direct, restart)], workers, currents)[0]


def simulate_sets(corner, sets, workers=2, currents=None):
    """simulate for several (points, direct, restart) sets at once, results in the same order."""
    results = measure_sets(corner, sets, workers, currents)
    for (points, direct, _), found in zip(sets, results):
        if direct:
            continue
        for (band, code, temp), result in zip(points, found):
            target = _target(currents, int(code), float(temp))
            result["mirror_error"] = result["i_itune"] / target - 1
            result["f_mhz"] = corrected_mhz(result, target)
    return results


def corrected_mhz(result, target):
    """f of a point fed by the kit mirror, moved to the wanted current with CORRECTION_ALPHA."""
    if not (target > 0 and result["i_itune"] > 0):
        raise BenchError(f"tuning current {result['i_itune']!r} A against {target!r} A")
    return result["f_mhz"] * (target / result["i_itune"]) ** CORRECTION_ALPHA


def restart_diff_pct(restarted, held):
    """f after an enable restart against f from the held operating point, in %."""
    if not (restarted["f_mhz"] > 0 and held["f_mhz"] > 0):
        raise BenchError("a restart point has no frequency")
    return (restarted["f_mhz"] / held["f_mhz"] - 1) * 100


def _target(currents, code, temp):
    return currents[(code, temp)] if currents else nominal_current(code)


def _current_guess(currents, code, temp):
    """The tuning current at a code that the mirror points do not hold, for scheduling only."""
    known = sorted((c, i) for (c, t), i in (currents or {}).items() if t == temp)
    if (code, temp) in (currents or {}):
        return currents[(code, temp)]
    if len(known) < 2:
        return nominal_current(code)
    return float(np.interp(code, [c for c, _ in known], [i for _, i in known]))


def measure_sets(corner, sets, workers=2, currents=None, tolerate=False):
    """Figures as read, before any correction, of several (points, direct, restart) sets.

    Points on the kit mirror run in chains (chained); points on the tuning blocks and restarts
    run alone, one transient each. The transients are shared out by their cost so that the
    workers end together, with one ngspice session for each set that a worker has transients of.
    tolerate: a point that can't be read or has not settled gives None, and a printed line,
    instead of an error.
    """
    corner = _as_corner(corner)
    sets = [([(int(b), int(c), float(t)) for b, c, t in points], direct, restart)
            for points, direct, restart in sets]
    if not all(points for points, _, _ in sets):
        raise BenchError("no points to simulate")
    _, cells = real_tuning(corner)
    plans = []
    for points, direct, restart in sets:
        amps = {p: (_current_guess(currents, p[1], p[2]) if direct else _target(currents, p[1], p[2]))
                for p in points}
        if restart:
            runs = [[p] for p in points]
        elif direct:
            runs = code_chains(corner, points)
        else:
            runs = chained(corner, points, amps)
        plans.append([[(p, amps[p]) for p in run] for run in runs])
    # the runs on the tuning blocks, and restarts, go to one worker, since each session parses the deck
    items = []
    for number, (plan, (_, direct, restart)) in enumerate(zip(plans, sets)):
        groups = [range(len(plan))] if direct or restart else [[k] for k in range(len(plan))]
        items += [[(number, k) for k in group] for group in groups]
    costs = [sum(run_cost(corner, plans[n][k], sets[n][1], sets[n][2]) for n, k in item) for item in items]
    chunks = [[pair for k in chunk for pair in items[k]] for chunk in balance(costs, workers)]

    def session(worker, number, ks):
        _, direct, restart = sets[number]
        tag = {ENABLE_RESTART: "restart", HELD_REFERENCE: "reference"}.get(restart) or ("direct" if direct else "worker")
        folder = corner.workdir(f"{tag}{worker}")
        for old in folder.glob("run*.txt"):
            old.unlink()
        runs = [plans[number][k] for k in ks]
        out = common.run_ngspice(deck_text(corner, runs, folder, direct, cells, restart), folder, "ring")
        printed = common.values(out)
        found = {}
        for index, run in enumerate(runs):
            wave = read_wrdata(folder / f"run{index}.txt")
            for segment in run_segments(printed, index, [p for p, _ in run], window_counts(corner, run)):
                try:
                    found[segment.point] = measure_point(wave, corner.vdd, segment)
                except BenchError as exc:
                    if not tolerate:
                        raise BenchError(f"{point_name(segment.point)}: {exc}") from None
                    print(f"ring point {point_name(segment.point)}: {exc}")
                    found[segment.point] = None
        return found

    def job(worker):
        def run():
            found = {}
            for number in range(len(sets)):
                ks = [k for n, k in chunks[worker] if n == number]
                if ks:
                    found.update({(number, p): r for p, r in session(worker, number, ks).items()})
            return found
        return run

    found = {}
    for part in _in_parallel([job(w) for w in range(len(chunks))]):
        found.update(part)
    return [[found[(number, p)] for p in points] for number, (points, _, _) in enumerate(sets)]


def settling_summary(results):
    """One line on how far the points moved between their two windows, and the worst of them."""
    moved = [(abs(r["change"]), p) for p, r in results if r is not None]
    if not moved:
        raise BenchError("no settled point to summarise")
    worst, point = max(moved)
    return (f"settling: {len(moved)} points read over two windows of equal whole cycles after "
            f"{min(r['settle'] for _, r in results if r) * 1e9:.1f} to "
            f"{max(r['settle'] for _, r in results if r) * 1e9:.1f} ns; change of f from the first window "
            f"to the second: median {np.median([m for m, _ in moved]) * 100:.4f}%, at most "
            f"{worst * 100:.4f}% ({point_name(point)}), against {SETTLED_PCT:g}%")


def frequencies(corner, points, workers=2):
    """Ring frequency in MHz for each (band, code, temperature) at the corner.

    With the real tuning blocks in the netlist their current at each code and
    temperature is found first and then fed to the ring through a trimmed kit mirror.
    """
    corner = _as_corner(corner)
    real, _ = real_tuning(corner)
    currents = tuning_currents(corner, [(c, t) for _, c, t in points], workers) if real else None
    return [r["f_mhz"] for r in simulate(corner, points, workers, currents=currents)]


def lean_grid(corner_temp):
    points = range_points() + [(MID_BAND, c, corner_temp) for c in END_CODES]
    seen, unique = set(), []
    for p in points:
        if p not in seen:
            seen.add(p)
            unique.append(p)
    return unique


def range_points():
    """The grid that the range, overlap and drift rows read: codes 0 and 1023 on every band at the
    end temperatures, and the mid code on BOW_BANDS at every temperature."""
    points = [(b, c, t) for t in END_TEMPS for b in range(BANDS) for c in (0, FULL_CODE)]
    points += [(b, MID_CODE, t) for t in TEMPS for b in BOW_BANDS]
    return list(dict.fromkeys(points))


def range_figures(grid):
    """Range, overlap, band steps and drift of a grid in MHz holding range_points (more mid codes may
    stand; the missing ones at the end temperatures are filled from the bands that have them)."""
    missing = [point_name(p) for p in range_points() if not math.isfinite(grid.get(p, math.nan))]
    if missing:
        raise BenchError(f"the range rows lack {len(missing)} ring points: {', '.join(missing[:6])}")
    grid = complete_mid_code({p: f for p, f in grid.items() if math.isfinite(f)})

    # RANGE AND OVERLAP
    low = max(grid[(0, 0, t)] for t in END_TEMPS)
    high = min(grid[(BANDS - 1, FULL_CODE, t)] for t in END_TEMPS)
    overlap = min(band_overlap_pct([grid[(b, 0, t)] for b in range(BANDS)],
                                   [grid[(b, FULL_CODE, t)] for b in range(BANDS)]) for t in END_TEMPS)
    steps = [grid[(b + 1, MID_CODE, t)] / grid[(b, MID_CODE, t)] - 1 for t in END_TEMPS for b in range(BANDS - 1)]

    # DRIFT
    bands = {b: band_curves(grid, b) for b in range(BANDS)}
    spare, worst_target = drift_spare(bands, TARGETS_MHZ)
    bow = max(bow_pct(TEMPS, [grid[(b, MID_CODE, t)] for t in TEMPS]) for b in BOW_BANDS)
    drift = max(drift_fixed_pct(TEMPS, [grid[(b, MID_CODE, t)] for t in TEMPS]) for b in BOW_BANDS)
    middle_temps = [t for t in TEMPS if t not in END_TEMPS]
    bows = {t: max((bow_at(TEMPS, [grid[(b, MID_CODE, u)] for u in TEMPS], t) for b in BOW_BANDS), key=abs)
            for t in middle_temps}
    return dict(grid=grid, low=low, high=high, overlap=overlap, steps=steps, spare=spare,
                worst_target=worst_target, bow=bow, drift=drift, middle_temps=middle_temps, bows=bows)


def alpha_between(a, b):
    return math.log(b["f_mhz"] / a["f_mhz"]) / math.log(b["i_itune"] / a["i_itune"])


def main(argv=None):
    parser = common.bench_parser("ring")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    common.report_cpu_time("ring")
    corner = common.Corner("ring")
    begin = time.time()

    tc = float(corner.temp)
    points = lean_grid(tc)
    middle = [(MID_BAND, c, tc) for c in MIDDLE_CODES]
    real, _ = real_tuning(corner)
    currents = tuning_currents(corner, [(c, t) for _, c, t in points], args.workers) if real else None
    # The restart runs on the trimmed mirror, as the grid does, so that it compares the ring's own
    # start states; the tuning blocks' recovery from a stop is the bias bench's wake
    again = (MID_BAND, MID_CODE, tc)
    results, middle_results, (restarted,), (held,) = simulate_sets(
        corner, [(points, False, False), (middle, real, False), ([again], False, ENABLE_RESTART),
                 ([again], False, HELD_REFERENCE)], args.workers, currents)
    at = dict(zip(points, results))
    rows = range_figures({p: r["f_mhz"] for p, r in at.items()})
    grid = rows["grid"]
    direct = dict(zip(middle, middle_results))
    everything = list(zip(points, results)) + list(zip(middle, middle_results)) + [(again, restarted), (again, held)]
    simulated = sum(r["span"] for _, r in everything)

    print(f"corner {corner.name}: process {corner.process}, vdd {corner.vdd} V, "
          f"temperatures {', '.join(f'{t:g}' for t in TEMPS)} C, corner temperature {tc:g} C")
    if real:
        print("tuning current: rentrack_bias, rentrack_idac and rentrack_fine_gm (vp at vmid); the band grid "
              "takes their operating-point current through a trimmed kit mirror, the middle band runs "
              "with the blocks themselves in the transient")
        check = at[(MID_BAND, MID_CODE, tc)]["f_mhz"] / direct[(MID_BAND, MID_CODE, tc)]["f_mhz"] - 1
        print(f"mirror against blocks at band {MID_BAND}, code {MID_CODE}: {check * 100:+.2f}% in f")
        print("I_itune (uA) at codes 0, 512, 1023: " + "; ".join(
            f"{t:g} C " + " ".join(f"{currents[(c, t)] * 1e6:.1f}" for c in END_CODES) for t in END_TEMPS))
    else:
        print("tuning current: kit PMOS mirror stand-in at the nominal I_base + I_dac + I0")

    # BAND TABLE
    for temp in END_TEMPS:
        print(f"band table at {temp:g} C (MHz at codes 0, 512, 1023, code 512 simulated on bands "
              f"{', '.join(map(str, BOW_BANDS))} and filled on the others; alpha over the code span)")
        for b in range(BANDS):
            row = [at[(b, c, temp)] for c in (0, FULL_CODE)]
            alpha = alpha_between(row[0], row[1])
            print(f"  band {b:2d}: {row[0]['f_mhz']:7.1f} {grid[(b, MID_CODE, temp)]:7.1f} {row[1]['f_mhz']:7.1f}"
                  f"  alpha {alpha:.3f}")
    for temp in TEMPS:
        if temp not in END_TEMPS:
            print(f"mid code at {temp:g} C, bands {', '.join(map(str, BOW_BANDS))}: "
                  + " ".join(f"{grid[(b, MID_CODE, temp)]:.1f}" for b in BOW_BANDS))

    low, high, overlap, steps = rows["low"], rows["high"], rows["overlap"], rows["steps"]
    spare, worst_target, bow, drift = rows["spare"], rows["worst_target"], rows["bow"], rows["drift"]
    middle_temps, bows = rows["middle_temps"], rows["bows"]

    # MIDDLE BAND AT THE CORNER TEMPERATURE
    mid = {c: direct[(MID_BAND, c, tc)] for c in MIDDLE_CODES}
    alpha = alpha_between(mid[462], mid[562])
    span = (at[(MID_BAND, FULL_CODE, tc)]["f_mhz"] - at[(MID_BAND, 0, tc)]["f_mhz"]) / at[(MID_BAND, MID_CODE, tc)]["f_mhz"] * 100
    ratio_lo = mid[102]["i_irep"] / mid[102]["i_itune"]
    ratio_hi = mid[921]["i_irep"] / mid[921]["i_itune"]
    centre = mid[MID_CODE]
    power = (centre["i_ring"] + centre["i_itune"]) * corner.vdd * 1e3
    restart_diff = restart_diff_pct(restarted, held)

    # LOOP GAIN OVER THE BANDS THAT SERVE THE LOCK RANGE
    icp = centre["i_irep"] / centre["i_itune"]
    spans = {(b, t): (at[(b, 0, t)]["f_mhz"], at[(b, FULL_CODE, t)]["f_mhz"],
                      alpha_between(at[(b, 0, t)], at[(b, FULL_CODE, t)]))
             for t in END_TEMPS for b in range(BANDS)}
    gains = gain_values(spans, icp)
    k_spread = gain_spread_pct(gains)

    common.emit("ring.low_mhz", low)
    common.emit("ring.high_mhz", high)
    common.emit("ring.overlap_pct", overlap)
    common.emit("ring.drift_spare_pct", spare)
    common.emit("ring.drift_worst_target_mhz", worst_target)
    common.emit("ring.bow_pct", bow)
    common.emit("ring.drift_fixed_pct", drift)
    common.emit("ring.restart_diff_pct", abs(restart_diff))
    common.emit("ring.k_min", min(gains.values()))
    common.emit("ring.k_max", max(gains.values()))
    common.emit("ring.k_spread_pct", abs(k_spread))
    common.emit("ring.top_mhz", high)
    common.emit("ring.alpha", alpha)
    common.emit("ring.span_pct", span)
    common.emit("ring.icp_ratio_lo", ratio_lo)
    common.emit("ring.icp_ratio_hi", ratio_hi)
    common.emit("ring.power_mw", power)

    print(f"middle band at {tc:g} C, mid code: {centre['f_mhz']:.1f} MHz, I_itune {centre['i_itune'] * 1e6:.1f} uA, "
          f"V(itune) {centre['v_itune']:.3f} V, ring supply {centre['i_ring'] * 1e3:.3f} mA "
          f"(power includes the tuning current)")
    print(f"ck_div: duty {centre['duty'] * 100:.1f}%, rise {centre['rise_ps']:.0f} ps, fall {centre['fall_ps']:.0f} ps "
          f"(20 to 80%), p to n phase {centre['phase_pn']:.0f} degrees")
    print(f"band steps at mid code, -40 and 125 C: {min(steps) * 100:.2f} to {max(steps) * 100:.2f}%")
    errors = [abs(r.get("mirror_error", 0.0)) for r in results]
    print(f"mirror current error before correction: at most {max(errors) * 100:.2f}%")
    print(f"largest drift at mid code, -40 to 125 C: {drift:.2f}% of f at 27 C; bow against the "
          f"end-to-end line at " + ", ".join(f"{t:g} C {bows[t]:+.2f}%" for t in middle_temps)
          + f" (worst of bands {', '.join(map(str, BOW_BANDS))})")
    print(f"restart: band {MID_BAND}, code {MID_CODE} at {tc:g} C, fed by the trimmed mirror, ran {held['f_mhz']:.2f} "
          f"MHz from the held operating point and {restarted['f_mhz']:.2f} MHz after an enable restart, "
          f"both read from {(RESTART_AT + RESTART_SETTLE) * 1e9:.0f} ns ({restart_diff:+.3f}%; the grid's "
          f"point, read once its windows agreed, {at[again]['f_mhz']:.2f} MHz)")
    print(f"K estimate = alpha * {RP_OVER_RG:.3f} (Rp/R_g at tt) * I_cp/I_ring {icp:.4f} (into the bench's pump "
          f"diode), over {len(gains)} band spans meeting {LOCK_RANGE_MHZ[0]:g} to {LOCK_RANGE_MHZ[1]:g} MHz at -40 and "
          f"125 C: {min(gains.values()):.3f} to {max(gains.values()):.3f}, worst {k_spread:+.1f}% from {K_DESIGN:g}; "
          f"the model bench's K uses the measured pump and resistors")
    print(settling_summary(everything))
    print(f"simulated {len(everything)} points, {simulated * 1e9:.0f} ns in all, "
          f"{args.workers} workers, wall time {time.time() - begin:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as exc:
        print(f"ring bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
