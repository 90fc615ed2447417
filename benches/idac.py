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
import waveform as wf  # noqa: E402

UNITS = 31
UNIT_LSB = 32
BINARY = 5
FINE = 3
EIGHTHS = 1 << FINE
FULL_SCALE = UNITS * UNIT_LSB + UNIT_LSB - 1  # 1023
END_TEMPS = (-40.0, 125.0)
LOAD = "sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=10 ad=11.6 as=11.6 pd=86.6 ps=86.6"  # the ring's ten itune diode units
INPUTS = [f"t{k}" for k in range(UNITS)] + [f"d{k}" for k in range(BINARY)] + [f"f{k}" for k in range(FINE)]

# Fine segment: bases whose eighths the sweep visits. Each is even, so base + 1 only adds d0.
FINE_BASES = (0, 512, 990)
FINE_CARRY_LIMIT = 1 / 16         # LSB, on the step from x.875 to x + 1 at 27 C
FINE_WEIGHT_LIMIT = 0.20          # of each fine bit's weight

# Switch charge: code changes after the operating point at 512.0, as (name, code, eighths). The
# fine LSB toggles first, then each carry is entered from below, stepped up and stepped back;
# an unnamed step only sets up the next carry.
START = (512, 0)
CARRIES = (("f1", (512, 1), (512, 2)), ("f2", (512, 3), (512, 4)), ("d0", (512, 7), (513, 0)),
           ("d1", (513, 7), (514, 0)), ("d2", (515, 7), (516, 0)), ("d3", (519, 7), (520, 0)),
           ("d4", (527, 7), (528, 0)), ("unit", (511, 7), (512, 0)))
EVENTS = (("fine LSB up", 512, 1), ("fine LSB down", 512, 0)) + tuple(
    step for name, low, high in CARRIES
    for step in (("", *low), (f"{name} carry up", *high), (f"{name} carry down", *low)))
# The figure printed as switch_charge_fc: the modulator's fine LSB and the major carry into a unit
REPORTED = ("fine LSB up", "fine LSB down", "unit carry up", "unit carry down")
FIRST_EDGE = 5e-9
EVENT_GAP = 12e-9
EDGE_RISE = 50e-12
LEAD = (3e-9, 0.2e-9)             # settled window before each edge, as times before it
TAIL = 5e-9                       # the current has settled over the last TAIL of each gap, less LEAD
FLAT = 0.2e-9                     # A, largest change between a window's halves
TRAN_STEP = 10e-12
CHARGE_SAVED = ("i(vmeas)", "v(xdac.vg)", "v(xdac.vc)", "v(xdac.isum)")

# Fast start: the reference and its gate line start at the supply, as after power-up
FAST_CODE = 512
FAST_WAIT = common.rtl_parameter("FAST_START_CYCLES") / 40e6   # the logic's fast start
FAST_STOP = FAST_WAIT + 4e-6
FAST_STEP = 2e-9
FAST_TOLERANCE = 1.0              # LSB of the DAC current at FAST_CODE
RELEASE_EDGE = 5e-9
RELEASE_STOP = 100e-9
RELEASE_STEP = 10e-12
FAST_SAVED = ("i(vmeas)", "v(xdac.vg)", "v(ibias_dac)")


# MEASUREMENT

def code_bits(code):
    """Thermometer and binary inputs for one code: (t0..t30, d0..d4) as 0/1 lists."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= FULL_SCALE:
        raise common.BenchError(f"code {code!r} is not an integer in 0..{FULL_SCALE}")
    units, binary = divmod(code, UNIT_LSB)
    return [1 if k < units else 0 for k in range(UNITS)], [(binary >> k) & 1 for k in range(BINARY)]


def input_levels(code, eighths=0):
    """0/1 for every DAC input, in the order of INPUTS, at code + eighths / 8."""
    if isinstance(eighths, bool) or not isinstance(eighths, int) or not 0 <= eighths < EIGHTHS:
        raise common.BenchError(f"fine value {eighths!r} is not an integer in 0..{EIGHTHS - 1}")
    therm, binary = code_bits(code)
    return therm + binary + [(eighths >> k) & 1 for k in range(FINE)]


def sweep_codes():
    """Codes the bench simulates: both ends, every binary carry and both sides of every unit carry."""
    codes = {0, FULL_SCALE}
    for bit in range(BINARY):
        codes.update({(1 << bit) - 1, 1 << bit})
    for unit in range(1, UNITS + 1):
        codes.update({unit * UNIT_LSB - 1, unit * UNIT_LSB})
    return sorted(codes)


def fine_points():
    """(code, eighths) pairs of the fine sweep: every eighth of each base, then base + 1."""
    points = []
    for base in FINE_BASES:
        points += [(base, k) for k in range(EIGHTHS)] + [(base + 1, 0)]
    return points


def dac_figures(currents):
    """Span, end-point LSB, worst unit carry and worst DNL from {code: current in A}.

    Carry and DNL errors are in LSB, signed, and the worst is the largest magnitude.
    Every step between two simulated adjacent codes counts towards the DNL.
    """
    if not isinstance(currents, dict) or not currents:
        raise common.BenchError("no DAC currents")
    table = {}
    for code, value in currents.items():
        code_bits(code)
        table[code] = _finite(value, f"current at code {code}")
    for code in (0, FULL_SCALE):
        if code not in table:
            raise common.BenchError(f"code {code} was not simulated")
    span = table[FULL_SCALE] - table[0]
    if span <= 0:
        raise common.BenchError("full scale does not exceed zero code")
    lsb = span / FULL_SCALE

    carries = {}
    for unit in range(1, UNITS + 1):
        low, high = unit * UNIT_LSB - 1, unit * UNIT_LSB
        if low not in table or high not in table:
            raise common.BenchError(f"unit carry {low} to {high} was not simulated")
        carries[high] = (table[high] - table[low]) / lsb - 1.0
    steps = {code: (table[code] - table[code - 1]) / lsb - 1.0
             for code in table if code - 1 in table}
    worst_carry = max(carries.values(), key=abs)
    worst_step = max(steps.values(), key=abs)
    return {"span": span, "lsb": lsb, "carries": carries, "steps": steps,
            "worst_carry": worst_carry, "dnl": worst_step}


def fine_figures(currents, lsb):
    """Fine-bit weights and the carry into d0 at each base, from {(code, eighths): current}.

    Weights are in LSB against code base.0 (ideal 1/8, 1/4 and 1/2 for f0, f1, f2), the
    carry is the step from base.875 to base + 1 in LSB (ideal 1/8), and steps lists all
    eight steps of a base in LSB. Worst values are the largest magnitude of the error.
    """
    if not isinstance(currents, dict) or not currents:
        raise common.BenchError("no fine-segment currents")
    lsb = _finite(lsb, "LSB")
    if lsb <= 0:
        raise common.BenchError(f"LSB {lsb!r} is not positive")
    table = {}
    for key, value in currents.items():
        if not (isinstance(key, tuple) and len(key) == 2):
            raise common.BenchError(f"fine point {key!r} is not (code, eighths)")
        input_levels(*key)
        table[key] = _finite(value, f"current at {key[0]}.{key[1]}/8")
    bases = {}
    for base in FINE_BASES:
        wanted = [(base, k) for k in range(EIGHTHS)] + [(base + 1, 0)]
        missing = [key for key in wanted if key not in table]
        if missing:
            raise common.BenchError(f"fine point {missing[0][0]} + {missing[0][1]}/8 was not simulated")
        values = [table[key] for key in wanted]
        weights = [(values[1 << bit] - values[0]) / lsb for bit in range(FINE)]
        errors = [weight * EIGHTHS / (1 << bit) - 1.0 for bit, weight in enumerate(weights)]
        carry = (values[EIGHTHS] - values[EIGHTHS - 1]) / lsb
        steps = [(b - a) / lsb for a, b in zip(values, values[1:])]
        bases[base] = {"weights": weights, "weight_errors": errors, "carry": carry,
                       "carry_error": carry - 1.0 / EIGHTHS, "steps": steps}
    worst_weight = max((e for b in bases.values() for e in b["weight_errors"]), key=abs)
    worst_carry = max((b["carry_error"] for b in bases.values()), key=abs)
    smallest_step = min(s for b in bases.values() for s in b["steps"])
    return {"bases": bases, "worst_weight_error": worst_weight, "worst_carry_error": worst_carry,
            "smallest_step": smallest_step}


def parse_currents(text, temp_tags):
    """{tag: {code: current}} and {tag: {(code, eighths): current}} from an ngspice log.

    Main codes print as 'i_<tag>_<code> = value', fine points as 'f_<tag>_<code>_<eighths> = value'.
    """
    found, fine = {}, {}
    for match in re.finditer(r"^i_(\w+?)_(\d+) = (\S+)\s*$", text, re.M):
        tag, code, value = match.group(1), int(match.group(2)), match.group(3)
        found.setdefault(tag, {})[code] = _number(value, f"current for code {code}")
    for match in re.finditer(r"^f_(\w+?)_(\d+)_(\d) = (\S+)\s*$", text, re.M):
        tag, key, value = match.group(1), (int(match.group(2)), int(match.group(3))), match.group(4)
        fine.setdefault(tag, {})[key] = _number(value, f"current for code {key[0]} + {key[1]}/8")
    for tag in temp_tags:
        if tag not in found or tag not in fine:
            raise common.BenchError(f"no currents printed for run {tag}")
    return found, fine


def switch_charge(t, current, edge, lead, tail, flat=FLAT):
    """Charge (C) that a code change at `edge` puts into the tuning node beyond an ideal step.

    lead and tail are (start, stop) windows where the current has settled, before and after
    the edge. Their means are the two levels of the ideal step, and the departure from them
    is integrated from the end of lead to the end of tail. A window whose halves differ in
    mean by more than `flat` (A) has not settled, and raises.
    """
    t, current = _trace(t, current, "switch charge")
    (lead_start, lead_stop), (tail_start, tail_stop) = lead, tail
    if not lead_start < lead_stop <= edge <= tail_start < tail_stop:
        raise common.BenchError("switch charge: windows must lie before and after the edge, in order")
    if lead_start < t[0] or tail_stop > t[-1]:
        raise common.BenchError(f"switch charge: the waveform ({t[0]:.4g} to {t[-1]:.4g} s) does not cover "
                                f"{lead_start:.4g} to {tail_stop:.4g} s")
    levels = []
    for start, stop in (lead, tail):
        inside = np.count_nonzero((t >= start) & (t <= stop))
        if inside < 4:
            raise common.BenchError(f"switch charge: {inside} samples from {start:.4g} to {stop:.4g} s")
        middle = 0.5 * (start + stop)
        first, second = _mean(t, current, start, middle), _mean(t, current, middle, stop)
        if abs(second - first) > flat:
            raise common.BenchError(f"switch charge: the current moved {abs(second - first) * 1e9:.3g} nA "
                                    f"within {start * 1e9:.3f} to {stop * 1e9:.3f} ns, not settled")
        levels.append(_mean(t, current, start, stop))
    before, after = levels
    return (_integral(t, current - before, lead_stop, edge)
            + _integral(t, current - after, edge, tail_stop))


def _trace(t, y, what):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 8:
        raise common.BenchError(f"{what}: time and value must be equal 1-D arrays of 8 or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise common.BenchError(f"{what}: the waveform holds a sample that is not finite")
    if np.any(np.diff(t) <= 0):
        raise common.BenchError(f"{what}: time does not rise strictly")
    return t, y


def _integral(t, y, start, stop):
    """Integral of the linear interpolation of y from start to stop."""
    inside = (t > start) & (t < stop)
    xs = np.concatenate(([start], t[inside], [stop]))
    ys = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum(0.5 * (ys[1:] + ys[:-1]) * np.diff(xs)))


def _mean(t, y, start, stop):
    return _integral(t, y, start, stop) / (stop - start)


_finite = common.finite


def _number(text, what):
    try:
        return float(text)
    except ValueError as exc:
        raise common.BenchError(f"garbled {what}: {text}") from exc


def event_edges():
    """Time of each code change of EVENTS."""
    return [FIRST_EDGE + k * EVENT_GAP for k in range(len(EVENTS))]


def event_windows(edge):
    """Lead and tail windows of the code change at edge."""
    return (edge - LEAD[0], edge - LEAD[1]), (edge + EVENT_GAP - TAIL, edge + EVENT_GAP - LEAD[0])


def release_step(t, line, edge, stop):
    """Gate-line step (V) across fast_start's falling edge: mean of the last fifth of the run
    after the edge less the mean over the lead window before it."""
    t, line = _trace(t, line, "release step")
    before = (edge - LEAD[0], edge - LEAD[1])
    after = (stop - 0.2 * (stop - edge), stop)
    if before[0] < t[0] or after[1] > t[-1] + 1e-15:
        raise common.BenchError("release step: the waveform does not cover its windows")
    return _mean(t, line, *after) - _mean(t, line, *before)


# DECK

def testbench(corner, drives, fast):
    """DAC and bias with every input through a kit buffer; drives maps each input to its
    source's value (a number or a PWL), fast is fast_start's source value."""
    lines = [f"* rentrack idac testbench, {corner.name}", corner.includes(),
             f"Vdd vdd 0 {corner.vdd}", f"Vdrv drv 0 {corner.vdd}", f"Ven_in en_in 0 {corner.vdd}",
             "Xen en_in 0 0 drv drv en sky130_fd_sc_hd__buf_2", ""]

    # code inputs and fast_start through kit buffers, as from the logic
    for name in INPUTS + ["fast_start"]:
        lines += [f"Vc_{name} c_{name} 0 {fast if name == 'fast_start' else drives[name]}",
                  f"Xbuf_{name} c_{name} 0 0 drv drv {name} sky130_fd_sc_hd__buf_2",
                  f"Cw_{name} {name} 0 5f"]
    lines += [
        "",
        "Xbias en fast_start ibase ibias_dac ibias_fvc vmid vdd 0 rentrack_bias",
        f"Xdac fast_start {' '.join(INPUTS)} ibias_dac idac vdd 0 rentrack_idac",
        "Xfvc_ref ibias_fvc ibias_fvc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "Vmeas idac itune 0",
        "Vbase ibase itune 0",
        # itune stand-in: the ring's diode input, carrying I_base as well
        f"Xitune itune itune 0 0 {LOAD}",
        "Cw_itune itune 0 30f",
        "",
    ]
    return "\n".join(lines) + "\n"


def dc_deck(corner, tag, temp):
    vdd = corner.vdd
    start = dict(zip(INPUTS, [0] * len(INPUTS)))
    # The 16-high stack of d0 needs tight tolerances: at ngspice's defaults its
    # current came out 5% of an LSB off.
    body = ["set num_threads=1", "option method=trap", "option klu", "option reltol=1e-5 abstol=1e-14 vntol=1e-8",
            f"option temp={temp:g}"]
    previous = [0] * len(INPUTS)
    points = [(f"i_{tag}_{code}", input_levels(code)) for code in sweep_codes()]
    points += [(f"f_{tag}_{code}_{k}", input_levels(code, k)) for code, k in fine_points()]
    for label, levels in points:
        for name, old, new in zip(INPUTS, previous, levels):
            if old != new:
                body.append(f"alter vc_{name} dc={vdd if new else 0}")
        previous = levels
        body += ["op", "let i_meas = i(vmeas)", f"echo {label} = $&i_meas"]
    return testbench(corner, start, 0) + ".control\n" + "\n".join(body) + "\n.endc\n.end\n"


def charge_drives(vdd):
    """PWL source of every input for the code changes of EVENTS."""
    states = [input_levels(*START)] + [input_levels(code, k) for _, code, k in EVENTS]
    drives = {}
    for index, name in enumerate(INPUTS):
        points = [(0.0, states[0][index])]
        for edge, (old, new) in zip(event_edges(), zip(states, states[1:])):
            if old[index] != new[index]:
                points += [(edge, old[index]), (edge + EDGE_RISE, new[index])]
        if len(points) == 1:
            drives[name] = f"{states[0][index] * vdd:g}"
        else:
            drives[name] = "PWL(" + " ".join(f"{t:.6g} {v * vdd:g}" for t, v in points) + ")"
    return drives


def charge_deck(corner, out_dir):
    stop = FIRST_EDGE + len(EVENTS) * EVENT_GAP
    body = ["set num_threads=1", "option method=trap", "option reltol=1e-5 abstol=1e-14 vntol=1e-8",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
            "save " + " ".join(CHARGE_SAVED),
            f"tran {TRAN_STEP:.3g} {stop:.6g} 0 {TRAN_STEP:.3g}",
            f"wrdata {out_dir}/charge.txt " + " ".join(CHARGE_SAVED)]
    return testbench(corner, charge_drives(corner.vdd), 0) + ".control\n" + "\n".join(body) + "\n.endc\n.end\n"


def fast_decks(corner, out_dir):
    """Cold start from the supply with fast_start high, and fast_start's release from a settled line."""
    vdd = corner.vdd
    drives = {name: f"{level * vdd:g}" for name, level in zip(INPUTS, input_levels(FAST_CODE))}
    # the reference and its gate line held at the supply stand for a power-up
    cold = (testbench(corner, drives, vdd)
            + f".ic v(xdac.vg)={vdd:g} v(ibias_dac)={vdd:g}\n"
            + ".control\n" + "\n".join([
                "set num_threads=1", "option method=trap", "option reltol=1e-5 abstol=1e-14 vntol=1e-8",
                "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                "op", "let i_final = i(vmeas)", "echo i_final = $&i_final", "destroy all",
                "save " + " ".join(FAST_SAVED),
                f"tran {FAST_STEP:.3g} {FAST_STOP:.6g} 0 {FAST_STEP:.3g}",
                f"wrdata {out_dir}/cold.txt " + " ".join(FAST_SAVED)]) + "\n.endc\n.end\n")
    # The release moves a 0.5 V line by a few uV, so this deck runs at reltol 1e-7
    fall = f"PWL(0 {vdd:g} {RELEASE_EDGE:.6g} {vdd:g} {RELEASE_EDGE + EDGE_RISE:.6g} 0)"
    release = (testbench(corner, drives, fall)
               + ".control\n" + "\n".join([
                   "set num_threads=1", "option method=trap", "option reltol=1e-7 abstol=1e-14 vntol=1e-9",
                   "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                   "save " + " ".join(FAST_SAVED),
                   f"tran {RELEASE_STEP:.3g} {RELEASE_STOP:.6g} 0 {RELEASE_STEP:.3g}",
                   f"wrdata {out_dir}/release.txt " + " ".join(FAST_SAVED)]) + "\n.endc\n.end\n")
    return cold, release


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise common.BenchError(f"missing waveform {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 4:
        raise common.BenchError(f"{path}: too short")
    header = [h.lower() for h in lines[0].split()]
    wanted = ["time", *names]
    if header != [w.lower() for w in wanted]:
        raise common.BenchError(f"{path}: columns {header}, expected {wanted}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as exc:
        raise common.BenchError(f"{path}: unreadable number") from exc
    if data.ndim != 2 or data.shape[1] != len(wanted):
        raise common.BenchError(f"{path}: ragged rows")
    return {name: data[:, i] for i, name in enumerate(wanted)}


# RUNS

def run_dc(corner, tag, temp):
    folder = corner.workdir(f"dc_{tag}")
    return common.run_ngspice(dc_deck(corner, tag, temp), folder, "sweep")


def run_charge(corner):
    folder = corner.workdir("charge")
    common.run_ngspice(charge_deck(corner, folder), folder, "charge")
    wave = read_columns(folder / "charge.txt", CHARGE_SAVED)
    charges = []
    for (name, _, _), edge in zip(EVENTS, event_edges()):
        lead, tail = event_windows(edge)
        charges.append((name, switch_charge(wave["time"], wave["i(vmeas)"], edge, lead, tail)))
    return charges, wave


def run_fast(corner):
    folder = corner.workdir("fast")
    cold_deck, release_deck = fast_decks(corner, folder)
    out = common.run_ngspice(cold_deck, folder, "cold")
    found = re.findall(r"^i_final = (\S+)\s*$", out, re.M)
    if len(found) != 1:
        raise common.BenchError(f"{folder}: no settled current printed")
    final = _number(found[0], "settled current")
    cold = read_columns(folder / "cold.txt", FAST_SAVED)
    common.run_ngspice(release_deck, folder, "release")
    release = read_columns(folder / "release.txt", FAST_SAVED)
    return final, cold, release


def main(argv=None):
    common.bench_parser("idac", "Current DAC: span, LSB, carries, fine segment, switch charge, fast start").parse_args(argv)
    common.report_cpu_time("idac")
    started = time.time()
    corner = common.Corner("idac")

    temps = sorted({float(corner.temp), *END_TEMPS})
    tags = [(f"t{k}", temp) for k, temp in enumerate(temps)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        sweeps = [pool.submit(run_dc, corner, tag, temp) for tag, temp in tags]
        charge_job = pool.submit(run_charge, corner)
        fast_job = pool.submit(run_fast, corner)
        texts = [job.result() for job in sweeps]
        charges, _ = charge_job.result()
        final, cold, release = fast_job.result()
    found, fine_found = parse_currents("\n".join(texts), [tag for tag, _ in tags])

    codes = sweep_codes()
    results, fine = {}, {}
    for tag, temp in tags:
        if set(found[tag]) != set(codes):
            raise common.BenchError(f"run at {temp:g} C printed {len(found[tag])} of {len(codes)} codes")
        results[temp] = dac_figures(found[tag])
        fine[temp] = fine_figures(fine_found[tag], results[temp]["lsb"])
    here = results[float(corner.temp)]
    fine_here = fine[float(corner.temp)]
    worst_carry = max((r["worst_carry"] for r in results.values()), key=abs)
    worst_dnl = max((r["dnl"] for r in results.values()), key=abs)
    worst_weight = max((f["worst_weight_error"] for f in fine.values()), key=abs)
    worst_fine_carry = max((f["worst_carry_error"] for f in fine.values()), key=abs)
    smallest_step = min(f["smallest_step"] for f in fine.values())
    mismatch = _mismatch_on(corner)

    print(f"idac: corner {corner.name} ({corner.process}, {corner.vdd} V), schematic, "
          f"mismatch {'on, seed ' + str(corner.seed) if mismatch else 'switch not set in the header'}")
    for temp in temps:
        r, f = results[temp], fine[temp]
        carries = " ".join(f"{r['carries'][32 * u]:+.2f}" for u in range(1, UNITS + 1))
        print(f"  {temp:6.1f} C: span {r['span'] * 1e6:.2f} uA, LSB {r['lsb'] * 1e9:.2f} nA, "
              f"worst carry {r['worst_carry']:+.3f} LSB, DNL {r['dnl']:+.3f} LSB")
        print(f"           carry errors (LSB) at 32..992: {carries}")
        for base, b in f["bases"].items():
            weights = ", ".join(f"f{bit} {w:.4f} ({e * 100:+.1f}%)"
                                for bit, (w, e) in enumerate(zip(b["weights"], b["weight_errors"])))
            print(f"           fine at {base}: {weights} LSB; carry {base}.875 to {base + 1} "
                  f"{b['carry']:.4f} LSB ({b['carry_error']:+.4f}); smallest step {min(b['steps']):.4f} LSB")
    carry_met = abs(fine_here["worst_carry_error"]) <= FINE_CARRY_LIMIT
    weight_met = abs(worst_weight) <= FINE_WEIGHT_LIMIT
    print(f"  fine carry within 1/16 LSB of 1/8 at {corner.temp:g} C: {'yes' if carry_met else 'no'}; "
          f"fine weights within {FINE_WEIGHT_LIMIT * 100:g}% at every temperature: {'yes' if weight_met else 'no'}; "
          f"fine steps all positive: {'yes' if smallest_step > 0 else 'no'}")
    print(f"  simulated: {len(codes)} codes and {len(fine_points())} fine points as DC points at each of "
          f"{', '.join(f'{t:g}' for t in temps)} C into an NMOS diode (W=20 L=0.3) that also takes I_base")

    edges = event_edges()
    print(f"  switch charge at {corner.temp:g} C, into the tuning node beyond an ideal step (transient, "
          f"inputs through buf_2, {TRAN_STEP * 1e12:g} ps steps, from {START[0]}.{START[1] * 125:03d}):")
    for (name, code, k), (_, charge), edge in zip(EVENTS, charges, edges):
        if name:
            print(f"    {name:17s} to {code}.{k * 125:03d} at {edge * 1e9:5.1f} ns: {charge * 1e15:+.4f} fC")
    reported = worst_charge(charges, REPORTED)
    every = worst_charge(charges, [name for name, _, _ in EVENTS if name])

    lsb = here["lsb"]
    waited, settle = fast_start_figures(cold["time"], cold["i(vmeas)"], final, lsb)
    step = release_step(release["time"], release["v(xdac.vg)"], RELEASE_EDGE, RELEASE_STOP)
    settle_text = (f"within {FAST_TOLERANCE:g} LSB after {settle * 1e6:.2f} us" if settle is not None else
                   f"not within {FAST_TOLERANCE:g} LSB by the end of the {FAST_STOP * 1e6:g} us run")
    print(f"  fast start at code {FAST_CODE} with the reference and gate line from the supply: DAC current "
          f"{waited:+.1f} LSB from its settled {final * 1e6:.3f} uA at {FAST_WAIT * 1e6:g} us, {settle_text}")
    print(f"  fast_start falling from a settled line: gate line step {step * 1e6:+.2f} uV")
    print(f"  wall time {time.time() - started:.0f} s")

    common.emit("idac.span_ua", here["span"] * 1e6, f"at {corner.temp:g} C")
    common.emit("idac.lsb_na", here["lsb"] * 1e9, f"end-point LSB at {corner.temp:g} C")
    common.emit("idac.worst_carry_lsb", abs(worst_carry),
                f"largest unit-carry error magnitude over {', '.join(f'{t:g}' for t in temps)} C "
                f"(signed {worst_carry:+.3f})")
    common.emit("idac.dnl_lsb", abs(worst_dnl), f"largest DNL magnitude over the simulated steps (signed {worst_dnl:+.3f})")
    common.emit("idac.fine_carry_error_lsb", abs(fine_here["worst_carry_error"]),
                f"step from x.875 to x + 1 less 1/8 LSB, largest over bases {', '.join(map(str, FINE_BASES))} "
                f"at {corner.temp:g} C (signed {fine_here['worst_carry_error']:+.4f}; "
                f"{worst_fine_carry:+.4f} over {', '.join(f'{t:g}' for t in temps)} C)")
    common.emit("idac.fine_weight_error_pct", abs(worst_weight) * 100,
                f"largest fine-bit weight error over bases and {', '.join(f'{t:g}' for t in temps)} C "
                f"(signed {worst_weight * 100:+.2f})")
    common.emit("idac.fine_step_min_lsb", smallest_step, "smallest step between adjacent eighths, over bases and temperatures")
    common.emit("idac.switch_charge_fc", abs(reported[1]) * 1e15,
                f"largest magnitude over the fine LSB toggle and the major carry, at {reported[0]} "
                f"({reported[1] * 1e15:+.4f}); over every carry {abs(every[1]) * 1e15:.4f} at {every[0]}")
    common.emit("idac.fast_wait_error_lsb", abs(waited), f"at code {FAST_CODE}, {FAST_WAIT * 1e6:g} us after a start from the supply")
    common.emit("idac.fast_release_uv", abs(step) * 1e6, f"signed {step * 1e6:+.2f}")
    return 0


def worst_charge(charges, names):
    """(name, charge) of the largest magnitude among the named events of [(name, charge), ...]."""
    table = {}
    for name, charge in charges:
        table[name] = _finite(charge, f"charge of {name}")
    missing = [name for name in names if name not in table]
    if not names or missing:
        raise common.BenchError(f"no switch charge for {missing[0] if missing else 'any event'}")
    return max(((name, table[name]) for name in names), key=lambda item: abs(item[1]))


def fast_start_figures(t, current, final, lsb, wait=FAST_WAIT, tolerance=FAST_TOLERANCE):
    """Departure (LSB) of the current from final at time wait, and the time after which it stays
    within tolerance LSB (None if it is still outside at the end of the run)."""
    t, current = _trace(t, current, "fast start")
    final, lsb = _finite(final, "settled current"), _finite(lsb, "LSB")
    if lsb <= 0 or not t[0] <= wait <= t[-1]:
        raise common.BenchError(f"fast start: LSB {lsb:g} or wait {wait:g} s outside the run")
    waited = (float(np.interp(wait, t, current)) - final) / lsb
    try:
        settle = wf.last_entry(t, (current - final) / lsb, tolerance)
    except wf.MeasureError:
        settle = None
    return waited, settle


def _mismatch_on(corner):
    return mismatch_switch(corner.header.read_text())


def mismatch_switch(text):
    """Whether a corner header turns the kit's mismatch on: its last MC_MM_SWITCH is not zero,
    or it loads a mismatch library. ngspice takes the last .param of a name, in any case."""
    values = re.findall(r"^\.param\s+mc_mm_switch\s*=\s*([-+0-9.eE]+)\s*$", text, re.M | re.I)
    if values and float(values[-1]) != 0:
        return True
    return bool(re.search(r"^\.lib\s+\S+\s+\w+_mm\s*$", text, re.M | re.I))


if __name__ == "__main__":
    try:
        sys.exit(main())
    except common.BenchError as exc:
        print(f"idac: {exc}", file=sys.stderr)
        sys.exit(1)
