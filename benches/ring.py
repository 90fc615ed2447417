#!/usr/bin/env python3
import math
import re
import sys
import time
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
# 1 / R_g, the fine transconductor's conductance, is 1 / 9.95 kohm at tt and 27 C (its DC transfer)
K_DESIGN = 0.23
RP_SEGMENTS = 21
SEGMENT_OHMS = 1.6e3
FINE_OHMS = 9.95e3
RP_OVER_RG = RP_SEGMENTS * SEGMENT_OHMS / FINE_OHMS
LOCK_RANGE_MHZ = (520.0, 720.0)

# Enable restart: the ring is held stopped for RESTART_AT, and measured from RESTART_SETTLE after
# en rises, once the PMOS bias line (about 3 pF of head gates) has been pulled back down
RESTART_AT = 2e-9
RESTART_SETTLE = 25e-9

SETTLE = 3e-9
WINDOW = 9e-9
MAX_WINDOW = 20e-9
STEPS_PER_CYCLE = 50
MIN_CYCLES = 2

DIRECT_COST = 4.0  # time of a point with the tuning blocks in the transient over one on the mirror, at tt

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
        raise BenchError(f"{path}: columns {header}, expected {wanted}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as exc:
        raise BenchError(f"{path}: unreadable number") from exc
    if data.ndim != 2 or data.shape[1] != len(wanted):
        raise BenchError(f"{path}: ragged rows")
    return {name: data[:, i] for i, name in enumerate(wanted)}


def measure_point(wave, vdd, start=SETTLE):
    """Figures of one operating point from its waveform columns."""
    t = wave["time"]
    level = vdd / 2
    rises = crossing_times(t, wave["v(ck_div)"], level, "rise", start)
    if rises.size < MIN_CYCLES + 1:
        raise BenchError(f"ring too slow or stopped ({rises.size} rising crossings after {start:.3g} s)")
    t0, t1 = rises[0], rises[-1]
    phase = phase_degrees(t, wave["v(xring.p2)"], wave["v(xring.n2)"], level, start)
    if not 140.0 <= phase <= 220.0:
        raise BenchError(f"ring sides are not complementary (p to n phase {phase:.0f} degrees)")
    return dict(
        f_mhz=(rises.size - 1) / (t1 - t0) / 1e6,
        i_itune=window_mean(t, wave["i(vitune)"], t0, t1),
        i_irep=window_mean(t, wave["i(virep)"], t0, t1),
        i_ring=-window_mean(t, wave["i(vring)"], t0, t1),
        v_itune=window_mean(t, wave["v(itune)"], t0, t1),
        duty=duty_cycle(t, wave["v(ck_div)"], level, start),
        rise_ps=edge_time(t, wave["v(ck_div)"], 0.2 * vdd, 0.8 * vdd, "rise", start) * 1e12,
        fall_ps=edge_time(t, wave["v(ck_div)"], 0.2 * vdd, 0.8 * vdd, "fall", start) * 1e12,
        phase_pn=phase,
    )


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


def stop_time(band, code):
    """Room for three cycles at 0.45 of the guess, which covers a cold, slow bias."""
    window = min(MAX_WINDOW, max(WINDOW, (MIN_CYCLES + 1) / (0.45 * frequency_guess(band, code))))
    return SETTLE + window


def _header_lines(corner, codes_driven, restart=False):
    vdd = corner.vdd
    lines = [f"rentrack ring bench, {corner.name}\n", corner.includes()]
    lines.append(f"Vdd vdd 0 {vdd}\nVring vddr 0 {vdd}\n")

    # ENABLES AND CODES
    if restart:
        lines.append(f"Venr enr_src 0 PWL(0 0 {RESTART_AT:.4g} 0 {RESTART_AT + 50e-12:.4g} {vdd})\n")
    else:
        lines.append(f"Venr enr_src 0 {vdd}\n")
    lines.append(_buffer("benr", "enr_src", "en_ring"))

    # Start state held through the operating point, the one the cell sets while stopped,
    # so the ring starts at once without disturbing the bias lines
    for i in range(1, 6) if not restart else ():
        low = i % 2 == 1
        lines.append(f".ic v(xring.p{i})={0 if low else vdd} v(xring.n{i})={vdd if low else 0}\n")
    for k in range(4):
        lines.append(f"Vb{k} b{k}_src 0 0\n" + _buffer(f"bb{k}", f"b{k}_src", f"b{k}"))

    # TUNING CURRENT
    if codes_driven:
        lines.append(f"Venb enb_src 0 {vdd}\n")
        lines.append(_buffer("benb", "enb_src", "en_blocks"))
        lines.append(common.fast_start_source(vdd) + "Vf0 f0 0 0\nVf1 f1 0 0\nVf2 f2 0 0\n")
        lines.append("Xbias en_blocks fast_start ibase ibias_dac ibias_fvc vmid vdd 0 rentrack_bias\n")
        lines.append("Vibase ibase itune 0\n")
        ports = " ".join([f"t{i}" for i in range(31)] + [f"d{i}" for i in range(5)])
        lines.append(f"Xidac en_blocks fast_start {ports} f0 f1 f2 ibias_dac itune vdd 0 rentrack_idac\n")
        for i in range(31):
            lines.append(f"Vt{i} t{i}_src 0 0\n" + _buffer(f"bt{i}", f"t{i}_src", f"t{i}"))
        for i in range(5):
            lines.append(f"Vd{i} d{i}_src 0 0\n" + _buffer(f"bd{i}", f"d{i}_src", f"d{i}"))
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
             "Xring en_ring b0 b1 b2 b3 itune_r irep_r ck_div ck_out vddr 0 rentrack_ring\n",
             "Virep irep irep_r 0\n",
             _device("Xpump", "irep", "irep", "vdd", "vdd", "pfet_01v8", 8, 0.3)]
    if "rentrack_prescaler" in cells:
        lines.append("Vmc mc_src 0 0\n" + _buffer("bmc", "mc_src", "mc"))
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


def _code_lines(vdd, code):
    therm, binary = code_bits(code)
    lines = [f"alter vt{i} dc={vdd if bit else 0}\n" for i, bit in enumerate(therm)]
    lines += [f"alter vd{i} dc={vdd if bit else 0}\n" for i, bit in enumerate(binary)]
    return lines


def nominal_current(code):
    return BASE_AMPS + FINE_AMPS + LSB_AMPS * code


def deck_text(corner, points, out_dir, direct, cells, currents=None, restart=False):
    """Transient deck. direct: the real tuning blocks drive itune. Otherwise the kit
    mirror does, trimmed at the operating point to currents[(code, temp)]. restart: the
    ring starts from its stopped state through en instead of from a held operating point."""
    vdd = corner.vdd
    lines = _header_lines(corner, direct, restart) + _load_lines(cells)
    lines.append(".control\n" + common.CONTROL_PREAMBLE)
    lines.append("set wr_singlescale\nset wr_vecnames\noption numdgt=9\n")
    for index, (band, code, temp) in enumerate(points):
        if not 0 <= band < BANDS or int(band) != band:
            raise BenchError(f"band {band} out of range")
        for k in range(4):
            lines.append(f"alter vb{k} dc={vdd if (int(band) >> k) & 1 else 0}\n")
        lines.append(f"option temp={temp:g}\n")
        if direct:
            lines += _code_lines(vdd, code)
        else:
            code_bits(code)
            target = currents[(code, temp)] if currents else nominal_current(code)
            lines.append(f"alter iref dc={target:.6e}\n")
        step = time_step(corner, band, code)
        stop = stop_time(band, code) + (RESTART_AT + RESTART_SETTLE - SETTLE if restart else 0.0)
        lines.append("save " + " ".join(SAVED) + "\n")
        lines.append(f"tran {step:.3e} {stop:.4e} 0 {step:.3e}\n")
        lines.append(f"wrdata {out_dir}/point{index}.txt " + " ".join(SAVED) + "\n")
        lines.append("destroy all\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def current_deck(corner, pairs, cells):
    """Operating points of the real tuning blocks into the ring's diode."""
    vdd = corner.vdd
    lines = _header_lines(corner, True) + _load_lines(cells)
    lines.append(".control\n" + common.CONTROL_PREAMBLE)
    for code, temp in pairs:
        lines.append(f"option temp={temp:g}\n")
        lines += _code_lines(vdd, code)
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


def point_cost(corner, point, direct=False, restart=False):
    """Largest steps in a point's run, weighted for the tuning blocks in the transient."""
    band, code, _ = point
    stop = stop_time(band, code) + (RESTART_AT + RESTART_SETTLE - SETTLE if restart else 0.0)
    return stop / time_step(corner, band, code) * (DIRECT_COST if direct else 1.0)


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
    """simulate for several (points, direct, restart) sets at once, results in the same order.

    The points of every set are shared out by their cost, so that the workers finish together;
    a worker runs one ngspice session for each set it has points of.
    """
    corner = _as_corner(corner)
    sets = [([(int(b), int(c), float(t)) for b, c, t in points], direct, restart)
            for points, direct, restart in sets]
    if not all(points for points, _, _ in sets):
        raise BenchError("no points to simulate")
    _, cells = real_tuning(corner)
    items = [(number, index) for number, (points, _, _) in enumerate(sets) for index in range(len(points))]
    costs = [point_cost(corner, sets[n][0][i], sets[n][1], sets[n][2]) for n, i in items]
    chunks = [[items[k] for k in chunk] for chunk in balance(costs, workers)]

    def session(worker, number, indices):
        points, direct, restart = sets[number]
        tag = "restart" if restart else ("direct" if direct else "worker")
        start = RESTART_AT + RESTART_SETTLE if restart else SETTLE
        folder = corner.workdir(f"{tag}{worker}")
        for old in folder.glob("point*.txt"):
            old.unlink()
        chosen = [points[i] for i in indices]
        deck = deck_text(corner, chosen, folder, direct, cells, currents, restart)
        common.run_ngspice(deck, folder, "ring")
        return [measure_point(read_wrdata(folder / f"point{k}.txt"), corner.vdd, start)
                for k in range(len(chosen))]

    def job(worker):
        def run():
            found = {}
            for number in range(len(sets)):
                indices = [i for n, i in chunks[worker] if n == number]
                if indices:
                    found.update(zip(((number, i) for i in indices), session(worker, number, indices)))
            return found
        return run

    found = {}
    for part in _in_parallel([job(w) for w in range(len(chunks))]):
        found.update(part)
    results = []
    for number, (points, direct, _) in enumerate(sets):
        results.append([found[(number, index)] for index in range(len(points))])
        if not direct:
            for (band, code, temp), result in zip(points, results[-1]):
                target = currents[(code, temp)] if currents else nominal_current(code)
                result["f_mhz"] *= (target / result["i_itune"]) ** CORRECTION_ALPHA
                result["mirror_error"] = result["i_itune"] / target - 1
    return results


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
    points = [(b, c, t) for t in END_TEMPS for b in range(BANDS) for c in (0, FULL_CODE)]
    points += [(b, MID_CODE, t) for t in TEMPS for b in BOW_BANDS]
    points += [(MID_BAND, c, corner_temp) for c in END_CODES]
    seen, unique = set(), []
    for p in points:
        if p not in seen:
            seen.add(p)
            unique.append(p)
    return unique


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
    results, middle_results, (restarted,) = simulate_sets(
        corner, [(points, False, False), (middle, real, False), ([again], False, True)], args.workers, currents)
    at = dict(zip(points, results))
    grid = complete_mid_code({p: r["f_mhz"] for p, r in at.items()})
    direct = dict(zip(middle, middle_results))
    simulated = sum(stop_time(b, c) for b, c, _ in points + middle + [again]) + RESTART_AT + RESTART_SETTLE - SETTLE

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

    # MIDDLE BAND AT THE CORNER TEMPERATURE
    mid = {c: direct[(MID_BAND, c, tc)] for c in MIDDLE_CODES}
    alpha = alpha_between(mid[462], mid[562])
    span = (at[(MID_BAND, FULL_CODE, tc)]["f_mhz"] - at[(MID_BAND, 0, tc)]["f_mhz"]) / at[(MID_BAND, MID_CODE, tc)]["f_mhz"] * 100
    ratio_lo = mid[102]["i_irep"] / mid[102]["i_itune"]
    ratio_hi = mid[921]["i_irep"] / mid[921]["i_itune"]
    centre = mid[MID_CODE]
    power = (centre["i_ring"] + centre["i_itune"]) * corner.vdd * 1e3
    restart_diff = (restarted["f_mhz"] / at[again]["f_mhz"] - 1) * 100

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
    print(f"restart: band {MID_BAND}, code {MID_CODE} at {tc:g} C, fed by the trimmed mirror, ran {at[again]['f_mhz']:.2f} "
          f"MHz from the held operating point and {restarted['f_mhz']:.2f} MHz after an enable restart "
          f"({restart_diff:+.3f}%)")
    print(f"K estimate = alpha * {RP_OVER_RG:.3f} (Rp/R_g at tt) * I_cp/I_ring {icp:.4f} (into the bench's pump "
          f"diode), over {len(gains)} band spans meeting {LOCK_RANGE_MHZ[0]:g} to {LOCK_RANGE_MHZ[1]:g} MHz at -40 and "
          f"125 C: {min(gains.values()):.3f} to {max(gains.values()):.3f}, worst {k_spread:+.1f}% from {K_DESIGN:g}; "
          f"the model bench's K uses the measured pump and resistors")
    print(f"simulated {len(points) + len(middle)} points, {simulated * 1e9:.0f} ns in all, "
          f"{args.workers} workers, wall time {time.time() - begin:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as exc:
        print(f"ring bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
