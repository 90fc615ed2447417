#!/usr/bin/env python3
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import common  # noqa: E402
from common import BenchError  # noqa: E402

BANDS = 16
MID_BAND = 8
CODES = (0, 512, 1023)
MID_CODE = 512
END_TEMPS = (-40.0, 125.0)
MIDDLE_TEMPS = (0.0, 27.0, 85.0)
MIDDLE_BANDS = (0, 5, 10, 15)
# V from vmid, at the middle band and the corner temperature. The fine current crosses R_f, a
# channel that compresses it beyond a few uA, so R_g is read from the points 10 mV either side
# and the outer points give the compression
VP_OFFSETS = (-0.15, -0.1, -0.01, 0.01, 0.1, 0.15)
END_VP_OFFSETS = (-0.1, -0.01, 0.01, 0.1)  # and at the pump's other temperatures, for R_g there
WORKERS = 2

# Ring points
FALLBACK_ALPHA = 0.8
SEARCH_MARGIN = 0.005  # a band search decision this close to its target is followed both ways
FIRST_BANDS = (4, 8, 12)  # the bands of a search's first two decisions

# An operating point that has not converged in this time is taken as failed

# Pump
PUMP_OFFSETS = (-0.1, 0.0, 0.1)
PUMP_TEMPS = (-40.0, 125.0)

# Wake with valid codes, as the logic's sequencer runs it: ring, divider release, then the loop.
# The cold start's bias wait is left out, since the bias core stays on in standby.
WAKE_RING_CYCLES = 12
RELEASE_CYCLES = 2
REGISTER_CYCLES = 2  # the state leaving OFF, and the registered enables
F_REF = 40e6


# MEASUREMENTS

def pump_figures(values, temps):
    """Pump gain, down/up mismatch, Rp and Cr at each temperature from the DC and AC points.

    values holds 'idle_<t>_<k>', 'up_<t>_<k>', 'dn_<t>_<k>' (current into the held vp
    node, A), 'ref_<t>' and 'cr_<t>', with t indexing temps and k PUMP_OFFSETS.
    """
    middle = PUMP_OFFSETS.index(0.0)
    span = PUMP_OFFSETS[-1] - PUMP_OFFSETS[0]
    figures = {}
    for ti, temp in enumerate(temps):
        try:
            idle = np.array([values[f"idle_{ti}_{k}"] for k in range(len(PUMP_OFFSETS))])
            up = np.array([values[f"up_{ti}_{k}"] for k in range(len(PUMP_OFFSETS))]) - idle
            down = idle - np.array([values[f"dn_{ti}_{k}"] for k in range(len(PUMP_OFFSETS))])
            reference = values[f"ref_{ti}"]
            capacitance = values[f"cr_{ti}"]
        except KeyError as exc:
            raise BenchError(f"pump point {exc} missing at {temp:g} C") from None
        if not reference > 0 or np.any(up <= 0) or np.any(down <= 0):
            raise BenchError(f"pump currents at {temp:g} C have the wrong sign")
        slope = (idle[-1] - idle[0]) / span
        if not slope < 0 or not capacitance > 0:
            raise BenchError(f"Rp or Cr at {temp:g} C is not positive")
        figures[float(temp)] = dict(
            gain=float(0.5 * (up[middle] + down[middle]) / reference),
            mismatch=float(down[middle] / up[middle] - 1.0),
            worst_mismatch=float(np.max(np.abs(down / up - 1.0))),
            r_p=float(-1.0 / slope), c_r=float(capacitance))
    return figures


# DECKS

def _device(name, d, g, s, b, kind, w, l):
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{kind} w={w:g} l={l:g} "
            f"ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}\n")


def _driven(net, level):
    """A static logic input through a kit poly resistor of about 3 kohm."""
    return (f"V{net}_src {net}_src 0 {level:g}\n"
            f"Xr{net} {net} {net}_src 0 sky130_fd_pr__res_high_po_0p35 l=1\n")


def _buffered(net, source):
    return f"V{net}_src {net}_src 0 {source}\nXb{net} {net}_src 0 0 vdd vdd {net} sky130_fd_sc_hd__buf_2\n"


def code_bits(code):
    """Thermometer and binary levels (0 or 1) of a DAC code."""
    if isinstance(code, bool) or int(code) != code or not 0 <= code <= 1023:
        raise BenchError(f"DAC code {code!r} out of range")
    code = int(code)
    therm = [1 if i < code // 32 else 0 for i in range(31)]
    binary = [(code >> i) & 1 for i in range(5)]
    return therm, binary


def _tuning_circuit(vdd):
    """Bias, DAC, fine transconductor and the running ring with their loads."""
    lines = [f"Vdd vdd 0 {vdd}\n"]

    # ENABLES
    lines.append(_buffered("bias_en", vdd))
    lines.append(_buffered("ring_en", vdd))

    # CODES
    for k in range(4):
        lines.append(_buffered(f"b{k}", "0"))
    for i in range(31):
        lines.append(_driven(f"t{i}", 0))
    for i in range(5):
        lines.append(_driven(f"d{i}", 0))

    # TUNING CURRENT
    lines.append(common.fast_start_source(vdd) + "Vf0 f0 0 0\nVf1 f1 0 0\nVf2 f2 0 0\n")
    lines.append("Xbias bias_en fast_start ibase ibias_dac ibias_fvc vmid vdd 0 rentrack_bias\n")
    lines.append(_device("Xfvc_ref", "ibias_fvc", "ibias_fvc", "vdd", "vdd", "pfet_01v8", 2, 1))
    ports = " ".join([f"t{i}" for i in range(31)] + [f"d{i}" for i in range(5)])
    lines.append(f"Xidac fast_start {ports} f0 f1 f2 ibias_dac idac_out vdd 0 rentrack_idac\n")
    lines.append("Vidac idac_out itune 0\n")
    lines.append("Vvp vp_src vmid 0\nXrvp vp vp_src 0 sky130_fd_pr__res_high_po_0p35 l=3.5\n")
    lines.append("Xgm vp vmid fine_out vdd 0 rentrack_fine_gm\n")
    lines.append("Vifine fine_out ifine 0\n")
    lines.append("Vibase ibase itune 0\n")

    # RING
    # the fine current reaches the ring's diode through R_f, so the ring's current is the sum
    lines.append("Vitune itune itune_r 0\n")
    lines.append(_buffered("short", f"{vdd}"))
    lines.append("Xring ring_en b0 b1 b2 b3 itune_r ifine irep short ck_div ck_out vdd 0 rentrack_ring\n")

    # LOADS
    lines.append("Virep cp_iref irep 0\n")
    for net, level in (("up", 0), ("upb", vdd), ("dn", 0), ("dnb", vdd)):
        lines.append(_driven(f"cp_{net}", level))
    lines.append("Xcp cp_up cp_upb cp_dn cp_dnb bias_en cp_iref cp_vp vmid vdd 0 rentrack_cp\n")
    lines.append(_driven("mc", 0))
    lines.append("Xpre ck_div mc pout vdd 0 rentrack_prescaler\n")
    lines.append("Xpre_load pout 0 0 vdd vdd pout_b sky130_fd_sc_hd__inv_1\n")
    lines.append("Xob ck_out clk_out vdd 0 rentrack_outbuf\n")
    lines.append("Xsampler clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2\n")
    return "".join(lines)


def _setting_lines(vdd, band, code, vp_offset):
    if isinstance(band, bool) or int(band) != band or not 0 <= band < BANDS:
        raise BenchError(f"band {band!r} out of range")
    lines = [f"alter vb{k}_src dc={vdd if (int(band) >> k) & 1 else 0}\n" for k in range(4)]
    therm, binary = code_bits(code)
    lines += [f"alter vt{i}_src dc={vdd if bit else 0}\n" for i, bit in enumerate(therm)]
    lines += [f"alter vd{i}_src dc={vdd if bit else 0}\n" for i, bit in enumerate(binary)]
    lines.append(f"alter vvp dc={vp_offset:g}\n")
    return "".join(lines)


def tuning_deck(corner, points):
    """Operating points of the tuning blocks into the running ring: (code, temperature, vp offset)."""
    vdd = corner.vdd
    lines = [f"rentrack model bench, tuning currents at {corner.name}\n", corner.includes(),
             _tuning_circuit(vdd)]
    lines.append(".control\n" + common.CONTROL_PREAMBLE)
    for index, (code, temp, vp_offset) in enumerate(points):
        lines.append(_setting_lines(vdd, MID_BAND, code, vp_offset))
        lines.append(f"option temp={temp:g}\nop\n")
        for name, vector in (("total", "i(vitune)+i(vifine)"), ("dac", "i(vidac)"), ("fine", "i(vifine)"),
                             ("irep", "i(virep)")):
            lines.append(f"let {name}_{index} = {vector}\nprint {name}_{index}\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def tuning_points(values, points):
    """Currents of each tuning point from the printed operating points."""
    found = []
    for index, point in enumerate(points):
        try:
            entry = {name: values[f"{name}_{index}"] for name in ("total", "dac", "fine", "irep")}
        except KeyError as exc:
            raise BenchError(f"tuning point {point} has no value {exc}") from None
        # the fine transconductor's output is the difference of its two sides, of either sign, and the
        # DAC at code 0 leaks a few nA out of itune through its switches (2.3 nA at 125 C, tt)
        if not entry["total"] > 0 or entry["dac"] < -DAC_LEAK or not entry["irep"] > 0:
            raise BenchError(f"tuning point {point}: currents with the wrong sign {entry}")
        found.append(entry)
    return found


def pump_deck(corner, temps, reference=20e-6):
    """DC points of the pump: idle, up and down with vp held at vmid + offset."""
    vdd = corner.vdd
    lines = [f"rentrack model bench, pump points at {corner.name}\n", corner.includes(),
             f"Vdd vdd 0 {vdd}\nVvmid vmid 0 {vdd / 2:g}\n"]
    for net in ("up", "upb", "dn", "dnb", "en"):
        lines.append(_driven(net, 0))
    lines.append(f"Iref iref_n 0 {reference:g}\nViref iref iref_n 0\n")
    lines.append("Vvp vp vmid 0 ac 1\n")
    lines.append("Xcp up upb dn dnb en iref vp vmid vdd 0 rentrack_cp\n")
    lines.append(".control\n" + common.CONTROL_PREAMBLE)
    lines.append(f"alter ven_src dc={vdd}\n")
    states = {"idle": (0, vdd, 0, vdd), "up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0)}
    for ti, temp in enumerate(temps):
        lines.append(f"option temp={temp:g}\n")
        for state, levels in states.items():
            for net, level in zip(("up", "upb", "dn", "dnb"), levels):
                lines.append(f"alter v{net}_src dc={level:g}\n")
            for k, offset in enumerate(PUMP_OFFSETS):
                lines.append(f"alter vvp dc={offset:g}\nop\n")
                # current the pump sources into vp, less what Rp takes
                lines.append(f"let {state}_{ti}_{k} = i(vvp)\nprint {state}_{ti}_{k}\n")
                if state == "idle" and k == 0:
                    lines.append(f"let ref_{ti} = i(viref)\nprint ref_{ti}\n")
        for net, level in zip(("up", "upb", "dn", "dnb"), states["idle"]):
            lines.append(f"alter v{net}_src dc={level:g}\n")
        lines.append("alter vvp dc=0\nac lin 1 10meg 10meg\n")
        lines.append(f"let cr_{ti} = -imag(i(vvp)) / (2 * pi * 10e6)\nprint cr_{ti}\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


# THE LINES' OPENING
# The tuning blocks into the running ring at the lock point, pump parked (vp at vmid), once with
# line_short falling at OPEN_AT and once held high; the step is the first against the second
# over OPEN_READ, both under common.OPEN_LINES_OPTIONS. The shorts' channel charge is left on the
# filtered lines, and the loop model takes it as a move of the held current at every opening.
OPEN_AT = 100e-9
OPEN_STOP = 300e-9
OPEN_READ = (160e-9, 300e-9)
OPEN_STEP = 31e-12     # 50 steps a ring period at 640 MHz
OPEN_EDGE = 100e-12


def opening_deck(corner, band, code, opened):
    """The tuning blocks into the running ring with line_short falling at OPEN_AT, or held high."""
    import ring

    vdd = corner.vdd
    circuit = _tuning_circuit(vdd)
    held = _buffered("short", f"{vdd}")
    if held not in circuit:
        raise BenchError("the tuning circuit drives no line_short to open")
    if opened:
        source = f"PWL(0 {vdd:g} {OPEN_AT:.6e} {vdd:g} {OPEN_AT + OPEN_EDGE:.6e} 0)"
        circuit = circuit.replace(held, _buffered("short", source))
    lines = [f"rentrack model bench, lines {'opened' if opened else 'shorted'} at band {band}, code {code}, "
             f"{corner.name}\n", corner.includes(), circuit, *ring.start_state(vdd)]
    lines.append(".control\n" + common.CONTROL_PREAMBLE)
    lines.append(_setting_lines(vdd, band, code, 0.0))
    lines.append(f"option temp={corner.temp:g}\noption bypass=0\n" + "".join(f"{line}\n" for line in common.OPEN_LINES_OPTIONS))
    lines.append("save v(ck_div)\n")
    lines.append(f"tran 10p {OPEN_STOP:.6e} 0 {OPEN_STEP:.3e}\nwrdata opening.txt v(ck_div)\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def window_frequency(t, v, level, window):
    """Mean frequency of the rising crossings of v through level within a window."""
    import waveform

    try:
        edges = waveform.crossings(t, v, level)
    except waveform.MeasureError as exc:
        raise BenchError(f"ring waveform: {exc}") from None
    edges = edges[(edges >= window[0]) & (edges <= window[1])]
    if edges.size < 20:
        raise BenchError(f"{edges.size} ring edges in {window[0] * 1e9:.0f} to {window[1] * 1e9:.0f} ns")
    return (edges.size - 1) / (edges[-1] - edges[0])


def opening_step(corner, band, code):
    """df/f of the ring as the lines open at the lock point, against a run that stays shorted."""
    from concurrent.futures import ThreadPoolExecutor

    def run(opened):
        folder = corner.workdir("opening_" + ("opened" if opened else "shorted"))
        common.run_ngspice(opening_deck(corner, band, code, opened), folder, "opening")
        path = folder / "opening.txt"
        if not path.is_file():
            raise BenchError(f"no waveform file {path}")
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        if data.ndim != 2 or data.shape[1] != 2 or data[-1, 0] < OPEN_STOP - 1e-12:
            raise BenchError(f"{path}: not a whole run of time and v(ck_div)")
        keep = np.concatenate([[True], np.diff(data[:, 0]) > 0])
        return window_frequency(data[keep, 0], data[keep, 1], corner.vdd / 2, OPEN_READ)

    with ThreadPoolExecutor(max_workers=2) as pool:
        opened, shorted = pool.submit(run, True), pool.submit(run, False)
        opened, shorted = opened.result(), shorted.result()
    return opened / shorted - 1.0, shorted


# TRANSISTOR RUNS

def grid_points(temps):
    """The first pass: the mid code on MIDDLE_BANDS at every temperature and on the bands of the
    searches' first two decisions at the end temperatures, and the end codes of every band at the
    end temperatures, which the range rows read."""
    points = [(b, MID_CODE, t) for t in temps for b in MIDDLE_BANDS]
    points += [(b, MID_CODE, t) for t in END_TEMPS for b in FIRST_BANDS]
    points += [(b, c, t) for t in END_TEMPS for b in range(BANDS) for c in (CODES[0], CODES[-1])]
    return list(dict.fromkeys(points))


def searches(corner_temp):
    """(target in Hz, temperature) of every band search of the model runs."""
    found = [(n * F_REF, start) for n, start, _ in RAMP_CASES] + [(RELOCK_N * F_REF, float(corner_temp))]
    return list(dict.fromkeys(found))


def mid_frequency(frequency, band, temp, ends=END_TEMPS):
    """f at the mid code as the fit takes it: simulated, or the band's line between the end
    temperatures times the bow that the bands simulated at temp show, interpolated over bands.
    None where a point it needs has not been simulated."""
    key = (band, MID_CODE, temp)
    if key in frequency:
        return frequency[key]
    cold, hot = ends
    if temp in ends or (band, MID_CODE, cold) not in frequency or (band, MID_CODE, hot) not in frequency:
        return None
    weight = (temp - cold) / (hot - cold)

    def line(b):
        return frequency[(b, MID_CODE, cold)] ** (1 - weight) * frequency[(b, MID_CODE, hot)] ** weight

    known = sorted(b for (b, c, t), f in frequency.items() if c == MID_CODE and t == temp and not math.isnan(f))
    if not known:
        raise BenchError(f"no band has the mid code at {temp:g} C")
    bows = [frequency[(b, MID_CODE, temp)] / line(b) for b in known]
    return float(np.interp(band, known, bows)) * line(band)


def search_bands(frequency, target, temp, margin=SEARCH_MARGIN):
    """Bands whose codes the fit's band search for target (Hz) at temp reads, from f at the mid
    code alone, and the bands whose mid code it needs next. A decision within margin of target
    is followed both ways, and a band whose mid code is missing ends its branch."""
    reached, unknown = set(), set()

    def outcomes(band):
        f = mid_frequency(frequency, band, temp)
        if f is None:
            unknown.add(band)
            return ()
        if f > target * (1 + margin):
            return (True,)
        if f < target * (1 - margin):
            return (False,)
        return (True, False)

    def walk(result, bits, trial, fast):
        if bits:
            trial = result | bits[0]
            reached.add(trial)
            for faster in outcomes(trial):
                walk(result if faster else trial, bits[1:], trial, faster)
            return
        if not fast and trial == BANDS - 1:
            return
        if fast and trial == 1:
            reached.add(0)
            decided = outcomes(0)
            if decided in ((True,), ()):
                return
        reached.add(result + 1)

    walk(0, (8, 4, 2, 1), None, None)
    return reached, unknown


def ring_points(corner, points, targets, workers, extra=()):
    """(Hz, A read back) at each point on the kit mirror, (nan, nan) where it could not be read,
    with the results of the extra (points, direct, restart) sets run beside them."""
    import ring

    found, *others = ring.measure_sets(corner, [(points, False, False), *extra], workers, targets, tolerate=True)
    values = {p: (r["f_mhz"] * 1e6, r["i_itune"]) if r else (math.nan, math.nan) for p, r in zip(points, found)}
    return values, list(zip(points, found)), others


def characterise(corner, temps, workers=WORKERS):
    """Tuning currents, pump and ring points at the corner, on transistors. The ring points are
    those of lean_grid; a code it leaves out stays nan, which the fit refuses wherever it would
    use it."""
    import ring

    corner_temp = float(corner.temp)
    tuning = [(c, t, 0.0) for t in temps for c in CODES]
    tuning += [(MID_CODE, corner_temp, v) for v in VP_OFFSETS]
    tuning += [(MID_CODE, t, v) for t in PUMP_TEMPS if t != corner_temp for v in END_VP_OFFSETS]
    halves = [tuning[0::2], tuning[1::2]]
    pump_temps = tuple(dict.fromkeys((corner_temp, *PUMP_TEMPS)))

    def tuning_job(index):
        folder = corner.workdir(f"tuning{index}")
        out = common.run_ngspice(tuning_deck(corner, halves[index]), folder, "tuning")
        found = tuning_points(common.values(out), halves[index])
        if index == 1:
            out = common.run_ngspice(pump_deck(corner, pump_temps), corner.workdir("pump"), "pump")
            return found, pump_figures(common.values(out), pump_temps)
        return found, None

    with ThreadPoolExecutor(max_workers=workers) as pool:
        parts = list(pool.map(tuning_job, range(2)))
    measured = {}
    for half, (found, _) in zip(halves, parts):
        measured.update(zip(half, found))
    pump = parts[1][1]

    # the restart pair runs in the first pass, beside the grid
    targets = {(c, t): measured[(c, t, 0.0)]["total"] for c, t, v in tuning if v == 0.0}
    again = (MID_BAND, MID_CODE, corner_temp)
    restart = {}

    def simulate(points):
        extra = [] if restart else [([again], False, ring.ENABLE_RESTART), ([again], False, ring.HELD_REFERENCE)]
        values, read, others = ring_points(corner, points, targets, workers, extra)
        if extra:
            restart.update(restarted=others[0][0], held=others[1][0], target=targets[(MID_CODE, corner_temp)])
        return values, read

    missing = set(ring.range_points()) - set(grid_points(temps))
    if missing:
        raise BenchError(f"the first pass leaves out {len(missing)} points of the range rows")
    found, results, bands, passes = lean_grid(simulate, temps, corner_temp, targets)
    frequency = aligned(found, targets)
    for key in ((b, c, t) for t in END_TEMPS for b in range(BANDS) for c in CODES):
        frequency.setdefault(key, math.nan)
    everything = results + [(again, restart["restarted"]), (again, restart["held"])]
    grid = dict(points=len(everything), passes=passes, bands=bands, restart=restart,
                simulated=sum(r["span"] for _, r in everything if r), settling=ring.settling_summary(everything))
    return measured, pump, frequency, grid


def lean_grid(simulate, temps, corner_temp, targets):
    """Ring points in passes that follow the band searches: each pass adds every code at both end
    temperatures on the bands that the searches reach, their mid code included when still missing.

    simulate takes a list of points and returns ({point: (Hz, A)}, [(point, result)]). Returns
    every point's (Hz, A), every result, the bands given every code, and the number of passes.
    """
    found, results, tabled, passes = {}, [], set(), 0
    pending = grid_points(temps)
    while pending:
        more, read = simulate(pending)
        found.update(more)
        results += read
        passes += 1
        mid = aligned(found, targets)
        reached = set()
        for target, temp in searches(corner_temp):
            reached |= search_bands(mid, target, temp)[0]
        pending = [(b, c, t) for b in sorted(reached - tabled) for t in END_TEMPS for c in CODES
                   if (b, c, t) not in found]
        tabled |= reached
    return found, results, sorted(tabled), passes


def aligned(found, targets):
    """Ring frequencies moved from the mirror's current to the tuning current of their code.

    found maps (band, code, temp) to (Hz, A read back). The band's own alpha across the codes
    at the nearer end temperature makes the small correction; a band without both end codes
    there takes the alpha of the nearest band that has them, and a typical alpha stands where
    none has. A point that did not run stays nan.
    """
    def alpha_at(band, end):
        low, high = found.get((band, CODES[0], end)), found.get((band, CODES[-1], end))
        if low is None or high is None or math.isnan(low[0]) or math.isnan(high[0]):
            return None
        return math.log(high[0] / low[0]) / math.log(high[1] / low[1])

    result = {}
    for (band, code, temp), (f, current) in found.items():
        if math.isnan(f):
            result[(band, code, temp)] = math.nan
            continue
        end = min(END_TEMPS, key=lambda e: abs(e - temp))
        alphas = [(abs(b - band), b, alpha_at(b, end)) for b in range(BANDS)]
        alphas = sorted((d, b, a) for d, b, a in alphas if a is not None)
        alpha = alphas[0][2] if alphas else FALLBACK_ALPHA
        if not 0.1 < alpha < 2.0:
            raise BenchError(f"band {band} at {end:g} C: alpha {alpha:.3f} out of range")
        result[(band, code, temp)] = f * (targets[(code, temp)] / current) ** alpha
    return result


# MODEL RUNS

NOISE_SWEEP = (10, 1e3, 1e8)  # .noise points a decade, first and last frequency
DAC_LEAK = 20e-9              # A, a third of an LSB: more current out of itune at code 0 is a wrong sign

RAMP_TIME = 10e-3
RAMP_STEPS = 166
DWELL_CYCLES = 10000        # pull-in at the starting temperature before the ramp
SEQUENCE_CYCLES = 6000      # pull-in and the lock detector's windows before a locked record
UNLOCK_AT = 0.5             # of the ramp, where one run holds lock low
UNLOCK_WINDOWS = 2
SEED = 1
KI_PULL = 1 / 16            # the logic's reset Ki register: shifts 4 and 6
KI_TRACK = 1 / 16
LOCK_LIMIT_UI = 0.05
RAMP_CASES = ((13, -40.0, 125.0), (13, 125.0, -40.0), (18, -40.0, 125.0), (18, 125.0, -40.0))
RELOCK_N = 16
RELOCK_CYCLES = 4000
ASSUMED_RESTART = 5e-4      # ring's restart error, relative
ASSUMED_BB_OFFSET = 10e-12  # s
RELEASE_OFFSET_UI = 1.0
# Dither of the phase-modulation sweeps: the jitter estimate's white frequency noise at this
# offset sets the ring's period jitter, and the detectors' edge noise the reference's
DITHER_AT = 1e6
JITTER_BAND = (1e4, 2e7)
BB_CYCLES = 8192            # noiseless locked record for the bang-bang and modulator share
# Modulator tones: locked at 640 MHz with no jitter, at lock levels spread over one code
TONE_FRACTIONS = tuple(k / 64 + 1 / 512 for k in range(64))
TONE_SETTLE_CYCLES = 2000   # after the pull-in, at the tracking Ki
TONE_CYCLES = 8192


def wake_cycles():
    """Reference cycles from leaving standby to the loop's enable in the logic's sequencer."""
    return REGISTER_CYCLES + WAKE_RING_CYCLES + RELEASE_CYCLES


def loop_params(fit, pump, band, temp, n_div, **options):
    from model.params import Params

    pole, fast, fine_fast = pump["line"]
    return Params(ring=fit.ring(band, temp), r_p=pump["r_p"], c_r=pump["c_r"], f_ref=F_REF, n_div=n_div,
                  icp_ratio=pump["icp_ratio"], dn_mismatch=pump["mismatch"], bb_offset=pump["bb_offset"],
                  ki_pull=KI_PULL, ki_track=KI_TRACK, line_pole=pole, line_fast=fast, fine_fast=fine_fast,
                  open_step=pump["open_step"], **options)


def searched_band(fit, target, temp):
    band, failed = fit.search(target, temp)
    if failed:
        raise BenchError(f"band search fails for {target / 1e6:.0f} MHz at {temp:g} C")
    return band


def ramp(fit, pump, n_div, start, stop, dither=(0.0, 0.0), unlock=False):
    """Search at start, pull in, then ramp to stop in RAMP_TIME, in the logic's lock sequence.

    With dither the ring's period jitter and the detectors' edge jitter are injected from a fixed
    seed; with unlock the lock flag is held low for UNLOCK_WINDOWS windows halfway through.
    """
    from model import loop

    target = n_div * F_REF
    band = searched_band(fit, target, start)
    params = loop_params(fit, pump, band, start, n_div, ring_jitter=dither[0], ref_jitter=dither[1], seed=SEED)
    dwell = DWELL_CYCLES / F_REF
    temps = np.linspace(start, stop, RAMP_STEPS)
    times = dwell + np.linspace(0.0, RAMP_TIME, RAMP_STEPS)
    factors, needed = fit.ramp_drift(band, target, start, times, temps)
    drift = (np.concatenate(([0.0], times)), np.concatenate(([factors[0]], factors)))
    state = loop.State(level=MID_CODE << 10)
    cycles = DWELL_CYCLES + int(round(RAMP_TIME * F_REF))
    held = None
    if unlock:
        held = (DWELL_CYCLES + int(round(UNLOCK_AT * RAMP_TIME * F_REF)), UNLOCK_WINDOWS * loop.WINDOW)

    settle = loop.simulate(params, DWELL_CYCLES, state=state, drift=drift)
    run = loop.simulate(params, cycles, state=state, drift=drift, unlock=held)
    pull_in = run.locked[:DWELL_CYCLES]
    if not pull_in.any():
        raise BenchError(f"no lock flagged in the {DWELL_CYCLES} cycles before the ramp")
    declared = int(np.argmax(pull_in))
    # slips in the pull-in move the error by whole reference periods
    error = run.error_ui - n_div * round(run.error_ui[DWELL_CYCLES] / n_div)
    tracked = error[DWELL_CYCLES:]
    open_windows = run.window_early[run.window_open]
    pull_in_slips = settle.slips
    return dict(n_div=n_div, start=start, stop=stop, band=band, slips=run.slips - pull_in_slips,
                pull_in_slips=pull_in_slips, declared=declared, drops=run.drops, locked_slips=run.locked_slips,
                locked_share=float(np.mean(run.locked[DWELL_CYCLES:])),
                locked_ui=float(np.max(np.abs(error[DWELL_CYCLES - 1000:DWELL_CYCLES]))),
                error_ui=float(np.max(np.abs(tracked))),
                early_std=float(np.std(open_windows)) if open_windows.size > 1 else math.nan,
                open_windows=int(open_windows.size),
                code_range=(float(run.code[DWELL_CYCLES:].min()), float(run.code[DWELL_CYCLES:].max())),
                needed=(float(needed.min()), float(needed.max())), cycles=cycles, unlock=held)


def relock(fit, pump, temp, restart_error, offset_ui=0.0):
    """Loop restart after standby with the retained band and code; time from the wake."""
    from model import loop, measure

    target = RELOCK_N * F_REF
    band = searched_band(fit, target, temp)
    code = fit.lock_code(band, temp, target)
    params = loop_params(fit, pump, band, temp, RELOCK_N)
    level = int(round(params.ring.lock_code(target) * (1 << 10)))
    # the ring runs free from the divider's release to the loop's enable
    error = offset_ui - restart_error * RELOCK_N * RELEASE_CYCLES
    drift = (np.array([0.0, 1.0]), np.full(2, 1.0 + restart_error))
    run = loop.simulate(params, RELOCK_CYCLES, state=loop.State(level=level, error_ui=error), drift=drift)
    if run.slips:
        raise BenchError(f"relock run slipped {run.slips} cycles")
    settle = measure.settling_time(run.time, run.error_ui, LOCK_LIMIT_UI)
    return dict(band=band, code=code, start_ui=error, settle=settle,
                total=wake_cycles() / F_REF + settle, cycles=RELOCK_CYCLES)


def modulator_tone(fit, pump, temp, fraction, fine_bits):
    """Largest phase tone in lock with the lock level at fraction of an LSB above the lock code's floor.

    A constant factor on the ring puts the lock at that level, and the record starts after
    the pull-in and TONE_SETTLE_CYCLES at the tracking Ki.
    """
    from model import loop, spectrum

    target = RELOCK_N * F_REF
    band = searched_band(fit, target, temp)
    params = loop_params(fit, pump, band, temp, RELOCK_N, fine_bits=fine_bits)
    lock = math.floor(params.ring.lock_code(target)) + fraction
    factor = target / float(params.ring.frequency(lock))
    drift = (np.array([0.0, 1.0]), np.full(2, factor))
    cycles = SEQUENCE_CYCLES + TONE_SETTLE_CYCLES + TONE_CYCLES
    run = loop.simulate(params, cycles, state=loop.State(level=int(round(lock * 1024))), drift=drift)
    record = run.error_ui[-TONE_CYCLES:]
    if run.slips or np.max(np.abs(record)) > LOCK_LIMIT_UI or not run.locked[-TONE_CYCLES:].all():
        raise BenchError(f"tone run at lock level {lock:.4f}, {10 + fine_bits}-bit word: not in lock "
                         f"({run.slips} slips, {np.max(np.abs(record)):.4f} UI, lock flagged over "
                         f"{np.mean(run.locked[-TONE_CYCLES:]) * 100:.0f}% of the record)")
    tone = spectrum.largest_tone(record, F_REF)
    return dict(band=band, lock=lock, tone=tone, swing_ui=float(np.ptp(record)), cycles=cycles,
                words=int(np.ptp(run.word[-TONE_CYCLES:])))


def modulator_tones(fit, pump, temp, fine_bits):
    """Tone runs over TONE_FRACTIONS; the worst and every run."""
    runs = [modulator_tone(fit, pump, temp, fraction, fine_bits) for fraction in TONE_FRACTIONS]
    return worst_tone(runs), runs


def worst_tone(runs):
    """The run with the highest tone."""
    if not runs:
        raise BenchError("no tone run to compare")
    return max(runs, key=lambda r: r["tone"].dbc)


def lock_point(fit, pump, temp, n_div=RELOCK_N, band=None, dither=(0.0, 0.0)):
    """Loop parameters locked at n_div, on the band the search picks at temp unless given."""
    from model import linear

    if band is None:
        band = searched_band(fit, n_div * F_REF, temp)
    params = loop_params(fit, pump, band, temp, n_div, ring_jitter=dither[0], ref_jitter=dither[1])
    code = params.ring.lock_code(params.f_out)
    gain = linear.gain(params)
    # in lock the pump's fine current reaches the ring through the lines' fast share and the fine
    # path; shorted, through the whole tuning gain and the fine path
    share = params.line_fast + params.fine_fast if params.line_pole > 0 else 1.0 + params.fine_fast
    return dict(n_div=n_div, band=band, temp=temp, code=code, params=params, gain=gain, share=share,
                lock_gain=gain * share, alpha=params.ring.alpha(code))


def bandwidth(point):
    """Phase-modulation sweeps of a lock point from lock_point."""
    from model import measure

    result = measure.bandwidth(point["params"])
    cycles = sum(s.freq.size for s in result.sweeps) * (measure.SETTLE_CYCLES + measure.LENGTH_CYCLES)
    return dict(point, result=result, cycles=cycles)


def gain_points(fit, cases=RAMP_CASES):
    """(N, band, temp) at both ends of every ramp, on the band that the search picks at its start:
    the codes that the ramps reach, where K is smallest and largest."""
    points = []
    for n_div, start, stop in cases:
        band = searched_band(fit, n_div * F_REF, start)
        points += [(n_div, band, start), (n_div, band, stop)]
    return list(dict.fromkeys(points))


def pump_at(pumps, measured, temp, line, open_step):
    """The pump measured at temp, with the replica's share of the tuning current at the mid code there,
    and the lines' measured filters and opening step."""
    if temp not in pumps:
        raise BenchError(f"no pump was simulated at {temp:g} C")
    pump = dict(pumps[temp])
    mid = measured[(MID_CODE, temp, 0.0)]
    pump["icp_ratio"] = mid["irep"] / mid["total"] * pump["gain"]
    pump["bb_offset"] = ASSUMED_BB_OFFSET
    pump["line"] = line
    pump["open_step"] = open_step
    return pump


def worst_widths(cases):
    """(case of the bandwidth nearest an edge of its window, case of the most peaking)."""
    from model import measure

    if not cases:
        raise BenchError("no bandwidth case to compare")
    width = cases[0]
    for case in cases[1:]:
        chosen = measure.worse_bandwidth(width["result"].bandwidth, case["result"].bandwidth)
        if chosen != width["result"].bandwidth:
            width = case
    peak = max(cases, key=lambda c: c["result"].peaking)
    return width, peak


def design_gain():
    import ring

    return ring.K_DESIGN


def gain_spread_pct(gains, design=None):
    """Largest departure of K from its design value (the ring's by default), in percent."""
    design = design_gain() if design is None else design
    values = [common.finite(g, "loop gain K") for g in gains]
    if not values or any(g <= 0 for g in values):
        raise BenchError(f"loop gains must be positive, got {gains!r}")
    if not (math.isfinite(design) and design > 0):
        raise BenchError(f"the design K must be positive, got {design!r}")
    return max(abs(g / design - 1) for g in values) * 100


def integral_loops(cases, dither):
    """The integral path's own loop at the smallest and largest K in lock: linear margins at the
    estimated dither and a quarter of its gain, checked by event drift sweeps at both dithers."""
    from model import integral

    if not cases:
        raise BenchError("no lock point for the integral loop")
    smallest = min(cases, key=lambda c: c["lock_gain"])
    largest = max(cases, key=lambda c: c["lock_gain"])
    text, margins, quarters, peaks, cycles = [], [], [], [], 0
    for case in [smallest] if smallest is largest else [smallest, largest]:
        params = case["params"]
        result = integral.figures(params, dither)
        cycles += result.check.cycles
        margins.append(result.margins.margin)
        quarters.append(result.margins.quarter_margin)
        where = f"N = {case['n_div']}, band {case['band']}, {case['temp']:g} C, K in lock {case['lock_gain']:.3f}"
        text += [f"integral loop at {where}:"] + ["  " + line for line in integral.report(result, params)]
        for scale, name in ((1.0, "the estimated dither"), (4.0, "four times the dither, a quarter of its gain")):
            sweep = integral.drift_sweep(params, (scale * dither[0], scale * dither[1]))
            peaks.append(sweep.peaking)
            cycles += sweep.cycles
            text.append(f"  drift sweep at {name}: " + ", ".join(
                f"{f:.0f} Hz {20 * math.log10(abs(h)):+.2f} dB" for f, h in zip(sweep.freq, sweep.response))
                + f"; peaking {sweep.peaking:.2f} dB")
    return dict(margin=min(margins), quarter=min(quarters), peaking=max(peaks), cycles=cycles, text=text)


# JITTER ESTIMATE

def bang_bang_record(fit, pump, temp):
    """Phase error of a noiseless locked run at 640 MHz over BB_CYCLES, after the pull-in and tracking."""
    from model import loop

    point = lock_point(fit, pump, temp)
    params = point["params"]
    cycles = SEQUENCE_CYCLES + TONE_SETTLE_CYCLES + BB_CYCLES
    run = loop.simulate(params, cycles, state=loop.State(level=int(round(point["code"] * 1024))))
    record = run.error_ui[-BB_CYCLES:]
    if run.slips or np.max(np.abs(record)) > LOCK_LIMIT_UI or not run.locked[-BB_CYCLES:].all():
        raise BenchError(f"bang-bang record at 640 MHz: not in lock ({run.slips} slips, "
                         f"{np.max(np.abs(record)):.4f} UI)")
    return record, cycles


def jitter_shares(params, stages, bias_lines, edge_sigma, record):
    """rms jitter in s of each source at the output behind the loop in params, and its output
    phase spectrum (freq, rad^2/Hz one-sided) for the plot."""
    from model import noise, spectrum

    f_out, f_ref = params.f_out, params.f_ref
    shares, curves = {}, {}

    def ring_side(name, freq, fractional):
        freq = np.asarray(freq, dtype=float)
        transfer = noise.vco_transfer(params, freq)
        shares[name] = noise.frequency_jitter(freq, fractional, f_out, transfer, *JITTER_BAND)
        curves[name] = (freq, noise.free_running_phase(freq, fractional, 1.0, f_out) * transfer ** 2)

    ring_side("ring stages", stages["freq"], stages["fractional"])
    freq = bias_lines["freq"]
    ring_side("ring bias lines", freq, bias_lines["line"])
    for group in ("tuning current", "pump and Rp"):
        if group not in bias_lines["power"]:
            raise BenchError(f"the lines' noise holds no {group} group")
        ring_side(group, freq, bias_lines["power"][group])

    grid = np.geomspace(JITTER_BAND[0], JITTER_BAND[1], 301)
    transfer = noise.reference_transfer(params, grid)
    shares["reference buffer and PFD"] = noise.edge_jitter(grid, edge_sigma, f_ref, transfer, *JITTER_BAND)
    curves["reference buffer and PFD"] = (grid, (2 * math.pi * f_out) ** 2
                                          * noise.white_edge_spectrum(grid, edge_sigma, f_ref) * transfer ** 2)

    shares["bang-bang and modulator"] = spectrum.band_rms(record, f_ref, *JITTER_BAND) / f_out
    freq, density = spectrum.phase_psd(record, f_ref)
    curves["bang-bang and modulator"] = (freq, (2 * math.pi) ** 2 * density)
    total = math.sqrt(sum(v ** 2 for v in shares.values()))
    return shares, total, curves


def ring_dither(stages, bias_lines, f_out, at=DITHER_AT):
    """Period jitter in s rms of white frequency noise at the level of the ring's whole estimate at `at`."""
    from model import noise

    level = spectrum_at(stages["freq"], stages["fractional"], at)
    for group in ("tuning current", "pump and Rp"):
        level += spectrum_at(bias_lines["freq"], bias_lines["power"][group], at)
    level += spectrum_at(bias_lines["freq"], bias_lines["line"], at)
    return noise.period_jitter(level, f_out)


def spectrum_at(freq, values, at):
    """A positive spectrum at `at`, straight between its points on log-log axes."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.ndim != 1 or freq.shape != values.shape or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise BenchError("a spectrum needs matching, increasing frequencies")
    if not (np.all(np.isfinite(values)) and np.all(values > 0)):
        raise BenchError("a spectrum must be positive and finite")
    if not freq[0] <= at <= freq[-1]:
        raise BenchError(f"the spectrum covers {freq[0]:g} to {freq[-1]:g} Hz, not {at:g} Hz")
    return float(np.exp(np.interp(math.log(at), np.log(freq), np.log(values))))


def phase_noise_plot(path, curves, total_ps, corner_name, band=JITTER_BAND):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(7, 4.2))
    total = None
    grid = np.geomspace(band[0], band[1], 400)
    for name, (freq, phase) in curves.items():
        freq = np.asarray(freq, dtype=float)
        keep = (freq >= band[0] * 0.99) & (freq <= band[1] * 1.01) & (np.asarray(phase) > 0)
        ax.semilogx(freq[keep], 10 * np.log10(np.asarray(phase)[keep] / 2), lw=1, label=name)
        if name != "bang-bang and modulator":
            level = np.exp(np.interp(np.log(grid), np.log(freq[keep]), np.log(np.asarray(phase)[keep])))
            total = level if total is None else total + level
    ax.semilogx(grid, 10 * np.log10(total / 2), "k", lw=1.6, label="random sources together")
    ax.set_xlim(*band)
    ax.set_ylim(-180, None)
    ax.set_xlabel("offset from 640 MHz (Hz)")
    ax.set_ylabel("L(f) at the output (dBc/Hz)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title(f"rentrack phase noise by source at {corner_name}, an estimate: {total_ps:.2f} ps rms, "
                 "10 kHz to 20 MHz", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


# MAIN

def main(argv=None):
    parser = common.bench_parser("model")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--isf-reference", action="store_true",
                        help="also run the ring stages' dense impulse-sensitivity reference and print the stages' "
                             "share against it (a one-off outside CI: make isf-reference)")
    args = parser.parse_args(argv)
    common.report_cpu_time("model")
    corner = common.Corner("model")
    begin = time.time()
    from model import fit as fitting
    from model.params import rp_for_k

    corner_temp = float(corner.temp)
    temps = sorted(set(END_TEMPS + MIDDLE_TEMPS + (corner_temp,)))
    print(f"model bench at {corner.name}: process {corner.process}, vdd {corner.vdd} V, "
          f"corner temperature {corner_temp:g} C")

    # CHARACTERISATION
    measured, pumps, frequency, grid = characterise(corner, temps, args.workers)
    transistor_time = time.time() - begin
    mid = measured[(MID_CODE, corner_temp, 0.0)]
    fine_vp = [v for v in sorted((0.0,) + VP_OFFSETS)]
    fine_curve = (fine_vp, [measured[(MID_CODE, corner_temp, v)]["fine"] for v in fine_vp])
    currents = {(c, t): measured[(c, t, 0.0)] for c in CODES for t in temps}
    fit = fitting.RingFit(frequency, currents, fine_curve)
    # the fine transconductor's R_g tracks the pump's Rp over temperature, so each end of the
    # ramps takes its own
    fits = {corner_temp: fit}
    for temp in PUMP_TEMPS:
        if temp != corner_temp:
            end_vp = sorted((0.0,) + END_VP_OFFSETS)
            fits[temp] = fitting.RingFit(frequency, currents,
                                         (end_vp, [measured[(MID_CODE, temp, v)]["fine"] for v in end_vp]))

    pump = dict(pumps[corner_temp])
    irep_ratio = mid["irep"] / mid["total"]
    pump["icp_ratio"] = irep_ratio * pump["gain"]
    pump["bb_offset"] = ASSUMED_BB_OFFSET
    r_g = 1.0 / fit.conductance()

    print(f"simulated on transistors: {len(measured)} tuning operating points "
          f"(codes {', '.join(map(str, CODES))} at {', '.join(f'{t:g}' for t in temps)} C, "
          f"vp at vmid {', '.join(f'{v * 1e3:+.0f}' for v in VP_OFFSETS)} mV at {corner_temp:g} C), "
          f"{len(pumps)} pump temperatures, {grid['points']} ring points in {grid['simulated'] * 1e9:.0f} ns "
          f"over {grid['passes']} passes (codes {CODES[0]} and {CODES[-1]} on every band at {END_TEMPS[0]:g} and "
          f"{END_TEMPS[1]:g} C, the mid code there too on bands {', '.join(map(str, grid['bands']))}, which the "
          f"band searches reach, and on bands {', '.join(map(str, MIDDLE_BANDS))} at every temperature, with "
          f"the restart pair); "
          f"{transistor_time:.0f} s wall")
    print(grid["settling"])
    print(f"tuning at code {MID_CODE}, {corner_temp:g} C: I_ring {mid['total'] * 1e6:.1f} uA "
          f"(DAC {mid['dac'] * 1e6:.1f}, fine {mid['fine'] * 1e6:.1f}), R_g {r_g:.0f} ohm, "
          f"I_rep/I_ring {irep_ratio:.4f}; R_g " + ", ".join(
              f"{1.0 / f.conductance():.0f} ohm at {t:g} C" for t, f in sorted(fits.items())))
    print("tuning current at code 512 with vp at vmid: " + ", ".join(
        f"{measured[(MID_CODE, t, 0.0)]['total'] * 1e6:.1f} uA at {t:g} C" for t in temps))
    for temp, p in pumps.items():
        print(f"pump at {temp:g} C: I_cp/I_ref {p['gain']:.4f}, down/up mismatch {p['mismatch'] * 100:+.2f}% "
              f"(worst over vmid +-100 mV {p['worst_mismatch'] * 100:.2f}%), Rp {p['r_p']:.0f} ohm, "
              f"Cr {p['c_r'] * 1e12:.3f} pF")
    print(f"assumed: bang-bang offset {ASSUMED_BB_OFFSET * 1e12:.0f} ps (not measured in this bench)")
    print(f"assumed: ring restart error {ASSUMED_RESTART * 100:.2f}% at the loop's enable "
          f"(no transistor wake in this bench)")
    for temp in END_TEMPS:
        print(f"band table at {temp:g} C, MHz at codes {', '.join(map(str, CODES))}:")
        for band in range(BANDS):
            row = [frequency[(band, c, temp)] / 1e6 for c in CODES]
            alpha = "" if any(math.isnan(f) for f in row) else f"  alpha {fit.alpha(band, MID_CODE, temp):.3f}"
            print(f"  band {band:2d}: " + " ".join(f"{f:7.1f}" for f in row) + alpha)

    # RING ROWS FROM THE SAME GRID
    failures = []
    try:
        rows = ring_rows(frequency, grid["restart"])
    except BenchError as exc:
        rows = None
        failures.append(f"ring rows: {exc}")
        print(f"ring rows failed: {exc}")
    else:
        for line in rows["text"]:
            print(line)

    # RING LINES AT LOCK
    # the filters' pole and shares come from this run, so the loop runs below need it first
    import lines

    lock_band = searched_band(fit, RELOCK_N * F_REF, corner_temp)
    lock_code = int(round(fit.lock_code(lock_band, corner_temp, RELOCK_N * F_REF)))
    line_run = lines.run(corner, band=lock_band, code=lock_code, tag="lines", sweep=NOISE_SWEEP)
    pump["line"] = line_run["filters"]
    pump["open_step"], opened_at = opening_step(corner, lock_band, lock_code)
    print(f"lines opening at band {lock_band}, code {lock_code} ({opened_at / 1e6:.2f} MHz shorted, pump parked): "
          f"the ring steps {pump['open_step'] * 1e6:+.1f} ppm, which every opening of the loop model takes")

    # RING STAGES AND DETECTOR EDGES AT LOCK
    import edges
    import isf

    stage_run = isf.run(corner, band=lock_band, code=lock_code, tag="isf")
    dense_run = isf.reference(corner, band=lock_band, code=lock_code) if args.isf_reference else None
    edge_run = edges.run(corner, tag="edges")
    edge_sigma = math.hypot(edge_run["reference_s"], edge_run["divider_s"])

    # MODEL
    started = time.time()
    lock = lock_point(fit, pump, corner_temp)
    alpha = lock["alpha"]
    gain = lock["gain"]
    print(f"loop at 640 MHz, {corner_temp:g} C: band {lock['band']}, alpha {alpha:.3f}, "
          f"I_cp/I_ring {pump['icp_ratio']:.4f}, Rp/R_g {pump['r_p'] / r_g:.3f}, K {gain:.3f}, "
          f"ripple pole {lock['params'].ripple_pole / 1e6:.2f} MHz")
    print(f"Rp for K = {design_gain()} at this alpha and pump: "
          f"{rp_for_k(design_gain(), alpha, r_g, pump['icp_ratio']) / 1e3:.3f} kohm")
    bias_lines = line_noise(line_run, lock)
    print("ring bias lines, .noise read as a fraction of f through each line's d ln f / dV measured on the "
          "transistor ring at this corner, with its line filters open as in lock:")
    for line in bias_lines["text"]:
        print("  " + line)
    print(f"behind the loop of K {gain:.3f} in lock, integral corner at an eighth of the crossover and the "
          f"filters' pole: ring bias lines {bias_lines['line_ps']:.2f} ps rms from 10 kHz to 20 MHz at 640 MHz, "
          f"an estimate; by group " + ", ".join(
              f"{group} {ps:.2f} ps" for group, ps in sorted(bias_lines["group_ps"].items(), key=lambda i: -i[1])))
    tuning_ps = bias_lines["group_ps"].get("tuning current")
    pump_ps = bias_lines["group_ps"].get("pump and Rp")
    if tuning_ps is None or pump_ps is None:
        raise BenchError("the lines' noise holds no tuning-current or pump group")

    # JITTER
    print("ring stages, an estimate from the impulse sensitivity function and .noise at the cycle's bias points:")
    for line in stage_run["text"]:
        print("  " + line)
    print("reference buffer and PFD, an estimate from .noise at each stage's switching point:")
    for line in edge_run["text"]:
        print("  " + line)
    record, bb_cycles = bang_bang_record(fit, pump, corner_temp)
    shares, jitter_s, curves = jitter_shares(lock["params"], stage_run, bias_lines, edge_sigma, record)
    if dense_run is not None:
        print("ring stages, the dense reference:")
        for line in dense_run["text"]:
            print("  " + line)
        product = shares["ring stages"]
        dense = jitter_shares(lock["params"], dense_run, bias_lines, edge_sigma, record)[0]["ring stages"]
        print(f"ring stages against the dense reference, behind the loop of K {gain:.3f} at 640 MHz: "
              f"{product * 1e12:.3f} ps from {stage_run['kicks']} kicks ({stage_run['cpu']:.1f} s of cpu) against "
              f"{dense * 1e12:.3f} ps from {dense_run['kicks']} kicks ({dense_run['cpu']:.1f} s of cpu), "
              f"ratio {product / dense:.4f}")
    print(f"jitter at 640 MHz, {corner_temp:g} C, 10 kHz to 20 MHz behind the loop of K {gain:.3f}, an estimate "
          f"from simulated sensitivities and device noise: {jitter_s * 1e12:.2f} ps rms; by source " + ", ".join(
              f"{name} {value * 1e12:.2f} ps ({(value / jitter_s) ** 2 * 100:.0f}%)"
              for name, value in sorted(shares.items(), key=lambda item: -item[1])))
    print(f"  the bang-bang and modulator share is the noiseless model's locked phase error over {BB_CYCLES} cycles; "
          "the divider's own edge noise is not included")
    plot_path = corner.workdir("plots") / f"phase_noise_{corner.name}.png"
    phase_noise_plot(plot_path, curves, jitter_s * 1e12, corner.name)
    print(f"  phase noise by source: {plot_path}")

    # BANDWIDTH AT THE LOOP'S OWN GAINS
    dither = (ring_dither(stage_run, bias_lines, lock["params"].f_out), edge_sigma)
    print(f"dither of the phase-modulation sweeps from this estimate: ring period jitter {dither[0] * 1e15:.1f} fs rms "
          f"(white frequency noise at the level of the ring's estimate at {DITHER_AT / 1e6:g} MHz), detector edges "
          f"{dither[1] * 1e15:.1f} fs rms")
    width = bandwidth(lock_point(fit, pump, corner_temp, dither=dither))
    extremes = []
    for n_div, band, temp in gain_points(fit):
        point = lock_point(fits[temp], pump_at(pumps, measured, temp, pump["line"], pump["open_step"]), temp, n_div, band, dither)
        extremes.append(bandwidth(point))
    cases = [width] + extremes
    for case in cases:
        sweeps = ", ".join(f"{s.amplitude_ui} UI {s.bandwidth / 1e6:.3f} MHz {s.peaking:.2f} dB"
                           for s in case["result"].sweeps)
        print(f"bandwidth at N = {case['n_div']}, band {case['band']}, {case['temp']:g} C, code {case['code']:.1f}: "
              f"alpha {case['alpha']:.3f}, K {case['gain']:.3f}; {sweeps}")
    widest, peakiest = worst_widths(cases)
    for case in cases:
        print(f"gain in lock at N = {case['n_div']}, band {case['band']}, {case['temp']:g} C: K {case['gain']:.3f}, "
              f"lines' fast share {case['params'].line_fast * 100:.1f}% and fine path {case['params'].fine_fast * 100:.1f}%"
              f", K in lock {case['lock_gain']:.3f}")
    gains = [c["lock_gain"] for c in cases]
    spread = gain_spread_pct(gains)
    print(f"K in lock over these cases {min(gains):.3f} to {max(gains):.3f}, at most {spread:.1f}% from the design's "
          f"{design_gain()}; worst bandwidth {widest['result'].bandwidth / 1e6:.3f} MHz (N = {widest['n_div']}, "
          f"{widest['temp']:g} C), most peaking {peakiest['result'].peaking:.2f} dB (N = {peakiest['n_div']}, "
          f"{peakiest['temp']:g} C)")

    # INTEGRAL PATH'S OWN LOOP BEHIND THE LINES
    loops = integral_loops(cases, dither)
    for line in loops["text"]:
        print(line)

    ramps, noisy = [], []
    for n, start, stop in RAMP_CASES:
        try:
            ramps.append(ramp(fit, pump, n, start, stop))
            noisy.append(ramp(fit, pump, n, start, stop, dither))
        except (BenchError, ValueError) as exc:
            failures.append(f"ramp N = {n}, {start:g} to {stop:g} C: {exc}")
            print(f"ramp N = {n}, {start:g} to {stop:g} C failed: {exc}")
            continue
        for r, what in ((ramps[-1], "noiseless"), (noisy[-1], "seeded dither")):
            print(f"ramp N = {n}, {start:g} to {stop:g} C, {what}: band {r['band']}, lock flagged "
                  f"{r['declared']} cycles after the start ({r['pull_in_slips']} slips before the ramp), "
                  f"{r['slips']} slips in the ramp ({r['locked_slips']} while locked), {r['drops']} lock drops, "
                  f"flag up {r['locked_share'] * 100:.2f}% of the ramp, peak error {r['error_ui']:.4f} UI, "
                  f"codes {r['code_range'][0]:.0f} to {r['code_range'][1]:.0f} "
                  f"(needed {r['needed'][0]:.0f} to {r['needed'][1]:.0f}), error before the ramp "
                  f"{r['locked_ui']:.4f} UI, early count {r['early_std']:.2f} rms over {r['open_windows']} windows "
                  f"with the lines open")
    pooled = [r["early_std"] for r in noisy if math.isfinite(r["early_std"])]
    if pooled:
        print(f"early count's standard deviation with the lines open, seeded dither: {min(pooled):.2f} to "
              f"{max(pooled):.2f} over the ramps, against a balance window of 8 and far windows at 4 or 60")
    unlocked = None
    try:
        unlocked = ramp(fit, pump, 18, -40.0, 125.0, unlock=True)
    except (BenchError, ValueError) as exc:
        failures.append(f"ramp N = 18 with lock held low: {exc}")
        print(f"ramp N = 18, -40 to 125 C with lock held low failed: {exc}")
    else:
        print(f"ramp N = 18, -40 to 125 C, noiseless, lock held low for {UNLOCK_WINDOWS} windows from cycle "
              f"{unlocked['unlock'][0]}: peak error {unlocked['error_ui']:.4f} UI, {unlocked['slips']} slips, "
              f"{unlocked['drops']} drops besides the held one")
    restart = relock(fit, pump, corner_temp, ASSUMED_RESTART)
    print(f"relock at 640 MHz, {corner_temp:g} C: band {restart['band']}, code {restart['code']:.1f}, "
          f"start error {restart['start_ui']:.4f} UI, settles {restart['settle'] * 1e6:.3f} us after the "
          f"loop's enable, which the sequencer gives {wake_cycles()} reference cycles "
          f"({wake_cycles() / F_REF * 1e6:.2f} us) after the wake")
    offset = relock(fit, pump, corner_temp, ASSUMED_RESTART, RELEASE_OFFSET_UI)
    print(f"relock with the divider's first edge {RELEASE_OFFSET_UI:g} UI late (not measured, for comparison "
          f"only): settles {offset['settle'] * 1e6:.3f} us after the loop's enable")
    tones = {}
    for fine_bits, name in ((3, "13-bit word"), (0, "10-bit word of the first cut")):
        worst, runs = modulator_tones(fit, pump, corner_temp, fine_bits)
        tones[fine_bits] = (worst, runs)
        levels = [r["tone"].dbc for r in runs]
        print(f"modulator tones, {name}: locked at 640 MHz, {corner_temp:g} C, band {worst['band']}, lock levels "
              f"code {math.floor(worst['lock'])} + k/64 + 1/512 for k = 0..63, {TONE_CYCLES} cycles each after "
              f"{SEQUENCE_CYCLES + TONE_SETTLE_CYCLES} of the lock sequence and tracking, Hann window, no jitter: "
              f"largest {worst['tone'].dbc:.1f} dBc at {worst['tone'].frequency / 1e6:.3f} MHz "
              f"(lock level {worst['lock']:.4f}), median {np.median(levels):.1f} dBc, phase swing up to "
              f"{max(r['swing_ui'] for r in runs):.4f} UI p-p, word span up to {max(r['words'] for r in runs)}")
    model_time = time.time() - started
    cycles = (sum(c["cycles"] for c in cases) + bb_cycles + loops["cycles"] + sum(r["cycles"] + DWELL_CYCLES for r in ramps + noisy)
              + (unlocked["cycles"] + DWELL_CYCLES if unlocked else 0) + 2 * restart["cycles"]
              + sum(r["cycles"] for _, runs in tones.values() for r in runs))
    print(f"model: {cycles / 1e6:.2f} million reference cycles ({cycles / F_REF * 1e3:.1f} ms simulated), "
          f"{model_time:.0f} s wall")

    # FIGURES
    for n in (13, 18):
        frequency_mhz = n * 40
        expected = sum(1 for case in RAMP_CASES if case[0] == n)
        cases = [r for r in ramps + noisy if r["n_div"] == n]
        if len(cases) != 2 * expected:
            print(f"model.ramp_slips_{frequency_mhz} and model.ramp_phase_error_{frequency_mhz}_ui: "
                  f"not measured, a ramp at N = {n} did not run")
            continue
        common.emit(f"model.ramp_slips_{frequency_mhz}", max(r["slips"] for r in cases),
                    "noiseless and seeded-dither ramps in the logic's lock sequence")
        common.emit(f"model.ramp_phase_error_{frequency_mhz}_ui",
                    worst_ramp([r for r in ramps if r["n_div"] == n])["error_ui"], "noiseless ramps")
    if len(noisy) == len(RAMP_CASES):
        common.emit("model.lock_drops", sum(r["drops"] for r in noisy),
                    f"seeded dither over {len(noisy)} ramps; noiseless {sum(r['drops'] for r in ramps)}")
        common.emit("model.locked_slips", sum(r["locked_slips"] for r in noisy),
                    f"seeded dither over {len(noisy)} ramps; noiseless {sum(r['locked_slips'] for r in ramps)}")
    else:
        print("model.lock_drops and model.locked_slips: not measured, a ramp did not run")
    if rows is not None:
        common.emit("model.low_mhz", rows["low"], "transistor ring grid, schematic")
        common.emit("model.high_mhz", rows["high"], "transistor ring grid, schematic")
        common.emit("model.overlap_pct", rows["overlap"])
        common.emit("model.drift_spare_pct", rows["spare"], f"worst target {rows['worst_target']:.1f} MHz")
        common.emit("model.drift_fixed_pct", rows["drift"], f"bow {rows['bow']:.2f}%")
        common.emit("model.top_mhz", rows["high"])
        common.emit("model.restart_diff_pct", abs(rows["restart_pct"]))
    common.emit("model.relock_us", restart["total"] * 1e6)
    common.emit("model.bandwidth_mhz", widest["result"].bandwidth / 1e6,
                f"worst of {len(cases)} lock points at the ramps' ends and 640 MHz, on the estimated dither")
    common.emit("model.peaking_db", peakiest["result"].peaking, "the same lock points")
    common.emit("model.k_spread_pct", spread, f"K in lock {min(gains):.3f} to {max(gains):.3f} against {design_gain()}")
    common.emit("model.integral_margin_deg", loops["margin"], "linear, at the estimated dither, worse of the "
                "smallest and largest K in lock")
    common.emit("model.integral_margin_quarter_deg", loops["quarter"], "linear, at a quarter of that bang-bang gain")
    common.emit("model.integral_peaking_db", loops["peaking"], "event drift sweeps, 50 Hz to 20 kHz, largest")
    common.emit("model.jitter_ps", jitter_s * 1e12,
                "estimate: the ring's impulse sensitivity function and .noise of every block through the loop model")
    common.emit("model.stage_jitter_ps", shares["ring stages"] * 1e12, "estimate: the ring's five stages")
    common.emit("model.tuning_jitter_ps", tuning_ps,
                "estimate: .noise of bias, idac and fine_gm through the ring's open filters and the loop model")
    common.emit("model.pump_jitter_ps", pump_ps, "estimate: the pump and Rp, the same way")
    common.emit("model.line_jitter_ps", bias_lines["line_ps"],
                "estimate: .noise of the ring's own bias devices through each line's measured d ln f / dV and the "
                "loop model")
    common.emit("model.line_noise_1mhz_ppb", bias_lines["spot_ppb"][1e6], "the same, as a fraction of f at 1 MHz")
    for fine_bits, figure, word in ((3, "model.modulator_tone_dbc", "13-bit DAC word, fine bits weighted from "
                                     "the DAC table"),
                                    (0, "model.modulator_tone_10bit_dbc", "10-bit DAC word of the first cut")):
        worst = tones[fine_bits][0]
        common.emit(figure, worst["tone"].dbc,
                    f"{word}: tone at {worst['tone'].frequency / 1e6:.3f} MHz, lock level {worst['lock']:.4f}; "
                    f"model fitted to schematic blocks")
    print(f"model bench at {corner.name}: wall time {time.time() - begin:.0f} s")
    if failures:
        raise BenchError("; ".join(failures))
    return 0


def ring_rows(frequency, restart):
    """Range, overlap, drift and restart figures of the ring grid (Hz) and restart pair simulated here."""
    import ring

    rows = ring.range_figures({p: f / 1e6 for p, f in frequency.items() if math.isfinite(f)})
    if restart["restarted"] is None or restart["held"] is None:
        raise BenchError("the restart pair could not be read")
    restarted, held = ({**r, "f_mhz": ring.corrected_mhz(r, restart["target"])}
                       for r in (restart["restarted"], restart["held"]))
    rows["restart_pct"] = ring.restart_diff_pct(restarted, held)
    filled = sum(1 for b in range(BANDS) for t in END_TEMPS if not math.isfinite(frequency.get((b, MID_CODE, t), math.nan)))
    text = [f"range: lowest band from {rows['low']:.1f} MHz, top band to {rows['high']:.1f} MHz, overlap at least "
            f"{rows['overlap']:.1f}% of a band's span, band steps at mid code {min(rows['steps']) * 100:.2f} to "
            f"{max(rows['steps']) * 100:.2f}% (at {END_TEMPS[0]:g} and {END_TEMPS[1]:g} C)",
            f"drift headroom: at least {rows['spare']:.1f}% of the codes spare (target {rows['worst_target']:.1f} "
            f"MHz); drift at the mid code {rows['drift']:.2f}% of f at 27 C, bow {rows['bow']:.2f}% (bands "
            f"{', '.join(map(str, ring.BOW_BANDS))} at {', '.join(f'{t:g}' for t in ring.TEMPS)} C); the mid code "
            f"filled on {filled} band ends from the bands simulated there",
            f"restart: band {MID_BAND}, code {MID_CODE}, {held['f_mhz']:.2f} MHz from the held operating point and "
            f"{restarted['f_mhz']:.2f} MHz after an enable restart ({rows['restart_pct']:+.3f}%)"]
    rows["text"] = text
    return rows


def line_noise(result, point):
    """Jitter that each group of the lines' noise leaves behind the loop at lock, the ring's own bias share first."""
    from model import noise
    import lines
    import tuning

    params = point["params"]
    freq = result["freq"]
    transfer = noise.vco_transfer(params, freq)
    groups = {group: noise.frequency_jitter(freq, power, params.f_out, transfer) * 1e12
              for group, power in result["power"].items()}
    share = noise.frequency_jitter(freq, result["line"], params.f_out, transfer) * 1e12
    spot = {f: math.sqrt(tuning.at(freq, result["line"], f)) * 1e9 for f in lines.SPOT}
    return dict(result, line_ps=share, group_ps=groups, spot_ppb=spot, text=lines.describe(result))


def worst_ramp(cases):
    """The ramp with more slips, then the larger peak phase error."""
    if not cases:
        raise BenchError("no ramp to compare")
    return max(cases, key=lambda r: (r["slips"], r["error_ui"]))


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
