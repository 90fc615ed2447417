"""Line opening bench: the ring's bias-line filters and R_f opened in the running loop, every
block on transistors.

In lock the logic drops line_short on a reference falling edge, which opens the ring's two
bias-line filters and puts R_f in the fine current's path. Runs of the whole top level at the
corner, at 640 MHz, open loop with the pump parked (pd_en low):

- line_short falling at 100 ns: the ring's step, and the lines' drift once open;
- line_short held high: what the ring moves by itself over the same window, and the DAC word at
  which the ring reaches 640 MHz with the lines shorted;

and at tt the opened run again at the simulator's default setting, for its drift beside.

With --closed (make opening-closed, outside the sign-off) the bench also runs two closed runs:
the DAC word held at the level the open loop gives, the divider released and the pump enabled
as the logic steps them, line_short high while the proportional path settles and low on a
reference falling edge; the largest phase error over the 20 reference cycles after the opening
is the figure. The first is at 640 MHz at the 31 ps step ceiling, the second at the corner's end
of the range at a 20 ps ceiling, with its word from a shorted run at that ceiling. Each closed
run took 2960 to 4731 s alone on the whole top level on a machine of 2 GHz processors, more than
the sign-off can give a chain of word run and closed run beside its other work within 120 minutes
(the opening chain failure note).

Every run reads under common.OPEN_LINES_OPTIONS, at reltol 1e-6. The integral path is held: over
20 cycles with the lines open its 1/16 LSB a cycle reaches the ring only through their fast
share, a few ppm.
"""
import copy
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from common import OPEN_LINES_OPTIONS, BenchError, Corner, bench_parser, emit, fast_start_source  # noqa: E402
import loop  # noqa: E402
import ring  # noqa: E402
import waveform as wf  # noqa: E402

# the loop bench's reference, ratio, ring time step and placement: the divider's reset released at
# DIV_RELEASE, the reference placed on its third edge after it, the pump enabled RELEASE_AFTER later
from loop import DIV_RELEASE, F_OUT, F_REF, N_DIV, PLACE_EDGE, RELEASE_AFTER, T_REF  # noqa: E402
from loop import STEP_RING as STEP  # noqa: E402

SOURCE_OHMS = 300           # every input driven through 300 ohm
EDGE = 100e-12              # with 100 ps edges
SAMPLER_F = 270e-15         # the ADC sampler and its wire on clk_out

# Open loop: the step is the opened run against the shorted one over READ; the shorted run's own
# move is READ against BEFORE
OPEN_AT = 100e-9
OPEN_STOP = 300e-9
BEFORE = (60e-9, 100e-9)
READ = (160e-9, 300e-9)
# The second closed run's word needs only the shorted run, which ends sooner
WORD_STOP = 200e-9
WORD_READ = (100e-9, 200e-9)
# The lines' drift: the opened run goes on to DRIFT_STOP, and nf - itune and pf - pd, each
# averaged over DRIFT_PERIODS ring periods, are fitted over DRIFT_READ
DRIFT_STOP = 400e-9
DRIFT_READ = (175e-9, 375e-9)
DRIFT_PERIODS = 16
# where the opened run also runs at the simulator's default setting, for its drift beside
DEFAULT_DRIFT_PROCESS = "tt"

# Closed loop: line_short falls on the falling edge after the SETTLE_CYCLES-th reference edge that
# follows the placement, and the row reads the AFTER_CYCLES reference edges after it
SETTLE_CYCLES = 16
BEFORE_CYCLES = 5
AFTER_CYCLES = 20
LOCK_UI = 0.05

# The second closed run: at the ratio where the ring sits at the corner's end of the range, with a
# smaller largest step
EDGE_N = {"ss": 18, "ff": 13}
FINE_STEP = 20e-12
FINE_SETTLE_CYCLES = 12     # with a word from its own ceiling the proportional path settles within it

# Simulator settings of the sweep (make opening-sweep): label, largest step, control lines
SWEEP = (("31 ps", 31e-12, ()),
         ("20 ps", 20e-12, ()),
         ("10 ps", 10e-12, ()),
         ("20 ps, reltol 1e-4", 20e-12, ("option reltol=1e-4",)),
         ("10 ps, reltol 1e-4", 10e-12, ("option reltol=1e-4",)),
         ("20 ps, reltol 1e-5", 20e-12, ("option reltol=1e-5",)))

FINE_STEPS = 8              # the DAC's fine bits: 1/8 LSB each
SLOPE_CODES = 64            # the ring bench's codes either side of the preset, for df/dcode

PROBES = [("v(xdut.ref)", "ref"), ("v(xdut.div)", "div"), ("v(xdut.ck_div)", "ck_div"),
          ("v(xdut.vp)", "vp"), ("v(xdut.vmid)", "vmid"), ("v(xdut.itune)", "itune"),
          ("v(xdut.ifine)", "ifine"), ("v(xdut.xring.nf)", "nf"), ("v(xdut.xring.pf)", "pf"),
          ("v(xdut.xring.pd)", "pd"), ("v(xdut.xring.vsn)", "vsn"), ("v(xdut.xring.vdp)", "vdp"),
          ("v(xdut.xring.x1.ns)", "ns"), ("v(xdut.xring.x1.ps)", "ps")]
TOP = loop.TOP


# DAC WORD

def dac_word(level):
    """(code, fine bits) nearest a DAC level in LSB, to 1/8 LSB."""
    top = (ring.FULL_CODE + 1) * FINE_STEPS - 1
    eighths = round(level * FINE_STEPS) if np.isfinite(level) else -1
    if not 0 <= eighths <= top:
        raise BenchError(f"DAC level {level!r} is outside the DAC's 0 to {top / FINE_STEPS}")
    return divmod(int(eighths), FINE_STEPS)


def level_for(code, f_measured, slope, target=F_OUT):
    """The DAC level that moves a ring measured at `code` onto the target, at `slope` Hz a code."""
    if not slope > 0:
        raise BenchError(f"the ring's slope is {slope!r} Hz a code, not positive")
    return code + (target - f_measured) / slope


def word_levels(vdd, band, code, fine, n_div=N_DIV):
    """The level of every control that sets the band, the DAC word and the divider ratio."""
    therm, binary = ring.code_bits(code)
    levels = {f"b{k}": vdd if (band >> k) & 1 else 0.0 for k in range(4)}
    levels.update({f"t{i}": vdd if bit else 0.0 for i, bit in enumerate(therm)})
    levels.update({f"d{i}": vdd if bit else 0.0 for i, bit in enumerate(binary)})
    levels.update({f"f{i}": vdd if (fine >> i) & 1 else 0.0 for i in range(3)})
    s = n_div - 12
    levels.update({f"s{i}": vdd if (s >> i) & 1 else 0.0 for i in range(3)})
    return levels


# DECK

def deck(corner, band, code, fine, line_short, pd_en, ref, stop, n_div=N_DIV, step=STEP, options=(),
         before_tran=(), after_tran=()):
    """The whole top level at the corner with every input from a source through 300 ohm.

    line_short, pd_en and ref are PWL point strings; the closed run alters them once placed.
    `step` is the largest time step, and `options` are control lines set before the run."""
    vdd = corner.vdd
    levels = word_levels(vdd, band, code, fine, n_div)
    lines = [
        f"rentrack line opening at {corner.name}, band {band}, code {code}, fine {fine}/8",
        corner.includes().rstrip(),
        f".include {TOP}",
        f"Vdd_ip vdd 0 {vdd}",
        "Xdut ref_in ref_logic en fast_start line_short pd_en div_rst fvc_en fvc_start b0 b1 b2 b3 s0 s1 s2",
        "+ " + " ".join(f"t{i}" for i in range(31)),
        "+ " + " ".join(f"d{i}" for i in range(5)) + " f0 f1 f2 early faster done div_logic clk_out vdd 0 rentrack",
        f"Vref ref_src 0 PWL({ref})",
        f"Vshort line_short_src 0 PWL({line_short})",
        f"Vpden pd_en_src 0 PWL({pd_en})",
        f"Vdivrst div_rst_src 0 PWL(0 {vdd} {DIV_RELEASE:.6e} {vdd} {DIV_RELEASE + EDGE:.6e} 0)",
        # enabled from the operating point, so bias and vmid start settled
        f"Ven en_src 0 {vdd}",
        "Vfvc fvc_en_src 0 0",
        "Vfvcst fvc_start_src 0 0",
        fast_start_source(vdd, node="fast_start_src").strip(),
    ]
    for name, level in levels.items():
        lines.append(f"V{name} {name}_src 0 {level:g}")
    for name in ["ref_in", "line_short", "pd_en", "div_rst", "en", "fvc_en", "fvc_start", "fast_start"] \
            + list(levels):
        source = "ref_src" if name == "ref_in" else f"{name}_src"
        lines.append(f"R{name} {source} {name} {SOURCE_OHMS}")
    # the ring's own stopped state, held through the operating point so it starts at once
    for stage in range(1, 6):
        low = stage % 2 == 1
        lines.append(f".ic v(xdut.xring.p{stage})={0 if low else vdd} v(xdut.xring.n{stage})={vdd if low else 0}")
    lines += [
        f"Csampler clk_out 0 {SAMPLER_F:.3e}",
        ".control",
        "set num_threads=1",
        "option klu",
        f"option itl1={loop.OP_ITERATIONS}",
        # bypass leaves the filtered lines unevaluated for many steps (the bypass failure note)
        "option bypass=0",
        *options,
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "save " + " ".join(probe for probe, _ in PROBES),
        *before_tran,
        f"tran 10p {stop:.6e} 0 {step:.3e}",
        *after_tran,
        "rusage trantime tranpoints",
        "wrdata wave.txt " + " ".join(probe for probe, _ in PROBES),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def held(vdd, level):
    return f"0 {level:g} 1 {level:g}"


def falling(vdd, at):
    return f"0 {vdd:g} {at:.6e} {vdd:g} {at + EDGE:.6e} 0"


def frequency(t, v, vdd, window):
    """Mean frequency of the rising crossings within a window."""
    edges = wf.crossings(t, v, vdd / 2)
    edges = edges[(edges >= window[0]) & (edges <= window[1])]
    if edges.size < 20:
        raise BenchError(f"{edges.size} ring edges in {window[0] * 1e9:.0f} to {window[1] * 1e9:.0f} ns")
    return (edges.size - 1) / (edges[-1] - edges[0])


def open_loop_run(corner, name, word, n_div, line_short, step=STEP, options=(), stop=OPEN_STOP, read=READ):
    """One open-loop run, pump parked, to `stop`."""
    vdd = corner.vdd
    text = deck(corner, *word, line_short, held(vdd, 0.0), held(vdd, 0.0), stop, n_div=n_div, step=step,
                options=options)
    data, _ = loop.simulate(corner, name, text, PROBES, stop)
    if data["t"][-1] < stop - 1e-12:
        raise BenchError(f"the {name} run ended at {data['t'][-1] * 1e9:.1f} ns")
    means = [lines_at(data, window) for window in (BEFORE, read)]
    print(f"  {name} run, means over {BEFORE[0] * 1e9:.0f} to {BEFORE[1] * 1e9:.0f} and "
          f"{read[0] * 1e9:.0f} to {read[1] * 1e9:.0f} ns: " + ", ".join(
              f"{key} {means[0][key]:.3f} -> {means[1][key]:.3f} mV" for key in means[0]))
    return data


def window_mean(t, y, window):
    """Time average of y over a window."""
    inside = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"no samples in {window[0] * 1e9:.1f} to {window[1] * 1e9:.1f} ns")
    return float(np.trapezoid(y[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def lines_at(data, window):
    """The lines, vp against vmid and R_f's drop over a window, in mV."""
    t = data["t"]
    return {"nf": 1e3 * window_mean(t, data["nf"], window), "pf": 1e3 * window_mean(t, data["pf"], window),
            "vp - vmid": 1e3 * window_mean(t, data["vp"] - data["vmid"], window),
            "ifine - itune": 1e3 * window_mean(t, data["ifine"] - data["itune"], window)}


def placement(vdd, open_at_cycles, stop_cycles):
    """Control lines that stop the closed run at the divider's third edge after its reset, place
    the reference's rising edges on it a period apart, enable the pump 2 ns after it and drop
    line_short on a reference falling edge, and resume to the end."""
    before, lines = loop.divider_stop(vdd)
    lines.append("print place_div")
    corners = []
    for k in range(1, stop_cycles + 2):
        for number, (offset, level) in enumerate(loop.edge_corners(vdd, EDGE)):
            name = f"ref_{k}_{number}"
            lines.append(f"let {name} = place_div + {k * T_REF + offset:.6e}")
            corners.append((name, level))
    lines += [f"let place_release = place_div + {RELEASE_AFTER:.6e}",
              f"let place_release_end = place_release + {EDGE:.6e}",
              f"let place_open = place_div + {(open_at_cycles + 0.5) * T_REF - EDGE / 2:.6e}",
              f"let place_open_end = place_open + {EDGE:.6e}",
              f"let place_stop = place_div + {(stop_cycles + 0.6) * T_REF:.6e}",
              "alter @vref[pwl] = [ 0 0 " + " ".join(f"$&{name} {level:g}" for name, level in corners) + " ]",
              f"alter @vpden[pwl] = [ 0 0 $&place_release 0 $&place_release_end {vdd:g} ]",
              f"alter @vshort[pwl] = [ 0 {vdd:g} $&place_open {vdd:g} $&place_open_end 0 ]",
              "stop when time > $&place_stop", "resume", "delete all"]
    return before, lines


def placed_divider(text):
    for line in text.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2 and parts[0] == "place_div":
            value = float(parts[1])
            if not DIV_RELEASE < value < DIV_RELEASE + (PLACE_EDGE + 1.5) * T_REF:
                raise BenchError(f"the closed run placed its reference at {value * 1e9:.2f} ns")
            return value
    raise BenchError("the closed run printed no placement")


def closed_run(corner, name, word, n_div=N_DIV, step=STEP, options=(), settle=SETTLE_CYCLES):
    """The closed run at a DAC word (band, code, fine) and divider ratio, line_short falling
    `settle` reference cycles after the placement; its errors and cycles."""
    vdd = corner.vdd
    stop_cycles = settle + AFTER_CYCLES + 1
    bound = DIV_RELEASE + (PLACE_EDGE + 2 + stop_cycles) * T_REF
    before, after = placement(vdd, settle, stop_cycles)
    # the sources' points given here lie past the bound; the placement replaces them
    text = deck(corner, *word, held(vdd, vdd), held(vdd, 0.0), held(vdd, 0.0), bound, n_div=n_div,
                step=step, options=options, before_tran=before, after_tran=after)
    data, out = loop.simulate(corner, name, text, PROBES, bound)
    place = placed_divider(out)
    opened = place + (settle + 0.5) * T_REF
    release = place + RELEASE_AFTER
    return analyse_closed(data, vdd, release, opened, n_div, name)


def opening_errors(ref, div, release, opened, n_div=N_DIV, before=BEFORE_CYCLES, after=AFTER_CYCLES):
    """Phase errors in UI over the cycles before and after the opening: (before, after)."""
    times, errors = wf.phase_errors(ref[ref > release], div, T_REF)
    errors = errors * n_div / T_REF
    pre = errors[times < opened][-before:]
    post = errors[times > opened][:after]
    if pre.size < before or post.size < after:
        raise BenchError(f"the closed run paired {pre.size} reference edges before the opening and "
                         f"{post.size} after it, {before} and {after} needed")
    return pre, post


CYCLE_KEYS = ("nf", "pf", "itune", "ifine", "vp - vmid")


def cycles(data, ref, div, opened, n_div, first=-BEFORE_CYCLES, last=AFTER_CYCLES):
    """Per reference cycle from `first` to `last` (0 the first after the opening): its start, the
    phase error at it in UI, the ring's offset from n_div times the reference over the divider
    period that ends nearest it in ppm, and the means of the lines, the tuning nodes and vp - vmid
    over the cycle in mV."""
    t = data["t"]
    rows = []
    for edge in ref:
        k = int(np.floor((edge - opened) / T_REF))
        if not first <= k < last or edge + T_REF > t[-1]:
            continue
        near = int(np.argmin(np.abs(div - edge)))
        if near == 0 or abs(div[near] - edge) > T_REF / 2:
            raise BenchError(f"no divider edge pairs the reference edge at {edge * 1e9:.2f} ns")
        window = (edge, edge + T_REF)
        means = {key: 1e3 * window_mean(t, data[key], window) for key in ("nf", "pf", "itune", "ifine")}
        means["vp - vmid"] = 1e3 * window_mean(t, data["vp"] - data["vmid"], window)
        rows.append(dict(cycle=k, start=edge, error=(div[near] - edge) * n_div / T_REF,
                         ppm=(T_REF / (div[near] - div[near - 1]) - 1) * 1e6, **means))
    if len(rows) != last - first:
        raise BenchError(f"the closed run gave {len(rows)} whole reference cycles of the {last - first} asked")
    return rows


def drift(rows, key, skip=2):
    """Slope of a cycle mean over the cycles after the opening, leaving out the first `skip`, in
    uV/us."""
    after = [row for row in rows if row["cycle"] >= skip]
    if len(after) < 3:
        raise BenchError(f"{len(after)} cycles after the opening to fit a drift over")
    times = np.array([row["start"] for row in after])
    values = np.array([row[key] for row in after])
    return float(np.polyfit(times * 1e6, values * 1e3, 1)[0])


def analyse_closed(data, vdd, release, opened, n_div=N_DIV, name="closed"):
    t = data["t"]
    ref = wf.crossings(t, data["ref"], vdd / 2)
    div = wf.crossings(t, data["div"], vdd / 2)
    pre, post = opening_errors(ref, div, release, opened, n_div)
    rows = cycles(data, ref, div, opened, n_div)
    print(f"  {name} run, per reference cycle (0 is the first after line_short falls; means in mV):")
    print("    cycle   error UI   ring ppm" + "".join(f"{key:>11}" for key in CYCLE_KEYS))
    for row in rows:
        print(f"    {row['cycle']:5d} {row['error']:+10.4f} {row['ppm']:+10.0f}"
              + "".join(f"{row[key]:11.4f}" for key in CYCLE_KEYS))
    slopes = {key: drift(rows, key) for key in ("nf", "pf", "itune")}
    print(f"  {name} run: before the opening {np.round(pre, 4).tolist()} UI; after it "
          f"{np.round(post, 4).tolist()} UI; from cycle 2 on nf moves {slopes['nf']:+.0f}, pf "
          f"{slopes['pf']:+.0f} and itune {slopes['itune']:+.0f} uV/us")
    return dict(before=wf.worst_abs(pre), after=wf.worst_abs(post), rows=rows, **slopes)


def preset(corner, n_div=N_DIV):
    """Band and DAC level for n_div times the reference from the ring bench: the loop bench's
    preset, then the ring at codes either side of it for the slope."""
    target = n_div * F_REF
    band, code = loop.choose_preset(corner, target / 1e6)
    temp = corner.temp
    codes = [max(0, code - SLOPE_CODES), code, min(ring.FULL_CODE, code + SLOPE_CODES)]
    freqs = np.array(ring.frequencies(corner, [(band, c, temp) for c in codes])) * 1e6
    if np.any(np.diff(freqs) <= 0):
        raise BenchError(f"ring frequency does not rise with code at band {band}: {freqs}")
    fit = np.polyfit(codes, freqs, 2)
    roots = np.roots(fit - np.array([0, 0, target]))
    real = [r.real for r in roots if abs(r.imag) < 1e-9 and codes[0] - 64 <= r.real <= codes[-1] + 64]
    if len(real) != 1:
        raise BenchError(f"the ring bench's codes {codes} at band {band} give no one code for "
                         f"{target / 1e6:.0f} MHz")
    level = real[0]
    slope = float(np.polyval(np.polyder(fit), level))
    print(f"  ring bench, {target / 1e6:.0f} MHz: band {band}, {np.round(freqs / 1e6, 3).tolist()} MHz, "
          f"{target / 1e6:.0f} MHz at level {level:.3f}, {slope / 1e3:.1f} kHz a code")
    return band, level, slope


def line_drift(data, vdd, window=DRIFT_READ, periods=DRIFT_PERIODS):
    """Slopes of nf - itune and pf - pd over a window in uV/us: each averaged over every run of
    `periods` ring periods that lies within it, so that the ring's own ripple cancels, and a line
    fitted to those means."""
    t = data["t"]
    edges = wf.crossings(t, data["ck_div"], vdd / 2)
    edges = edges[(edges >= window[0]) & (edges <= window[1])]
    spans = [(edges[k], edges[k + periods]) for k in range(0, edges.size - periods, periods)]
    if len(spans) < 4:
        raise BenchError(f"{len(spans)} runs of {periods} ring periods in {window[0] * 1e9:.0f} to "
                         f"{window[1] * 1e9:.0f} ns, 4 needed for the lines' drift")
    middles = np.array([(a + b) / 2 for a, b in spans])
    slopes = {}
    for key, line, source in (("nf", "nf", "itune"), ("pf", "pf", "pd")):
        means = np.array([window_mean(t, data[line] - data[source], span) for span in spans])
        slopes[key] = float(np.polyfit(middles * 1e6, means * 1e6, 1)[0])
    return slopes


def largest_drift(slopes):
    """The larger magnitude of the lines' two drifts."""
    return max(abs(slopes["nf"]), abs(slopes["pf"]))


def lock_word(corner, n_div, found, with_step, step=STEP, options=OPEN_LINES_OPTIONS):
    """The DAC word at which the top's own ring path reaches n_div times the reference open loop,
    lines shorted and pump parked, from the ring bench's preset and one shorted run at it under
    the simulator settings of the closed run that takes the word; with `with_step` also the
    opened run, for the step and the lines' drift. `found` is the preset's (band, level, slope).
    Returns the word (band, code, fine) and, with the step, (step, shorted run's own move) in ppm
    and the opened run's drifts in uV/us."""
    target = n_div * F_REF
    mhz = f"{target / 1e6:.0f} MHz"
    band, level, slope = found
    code, fine = dac_word(level)
    word = (band, code, fine)
    suffix = "" if (n_div, step) == (N_DIV, STEP) else f" {target / 1e6:.0f} MHz at {step * 1e12:.0f} ps"
    settings = dict(step=step, options=options)
    read = READ if with_step else WORD_READ
    if with_step:
        with ThreadPoolExecutor(max_workers=2) as pool:
            opened = pool.submit(open_loop_run, corner, "opened" + suffix, word, n_div, falling(corner.vdd, OPEN_AT),
                                 **settings, stop=DRIFT_STOP)
            shorted = pool.submit(open_loop_run, corner, "shorted" + suffix, word, n_div,
                                  held(corner.vdd, corner.vdd), **settings)
            opened, shorted = opened.result(), shorted.result()
    else:
        shorted = open_loop_run(corner, "shorted" + suffix, word, n_div, held(corner.vdd, corner.vdd), **settings,
                                stop=WORD_STOP, read=read)
    vdd = corner.vdd
    f_short = frequency(shorted["t"], shorted["ck_div"], vdd, read)
    f_before = frequency(shorted["t"], shorted["ck_div"], vdd, BEFORE)
    lock_level = level_for(code + fine / FINE_STEPS, f_short, slope, target)
    lock = (band, *dac_word(lock_level))
    print(f"  open loop{suffix or ', ' + mhz}, code {code}, fine {fine}/8: shorted {f_short / 1e6:.4f} MHz over {read[0] * 1e9:.0f} to {read[1] * 1e9:.0f} ns "
          f"({f_before / 1e6:.4f} MHz over {BEFORE[0] * 1e9:.0f} to {BEFORE[1] * 1e9:.0f} ns); lock level "
          f"{lock_level:.3f}: code {lock[1]}, fine {lock[2]}/8")
    if not with_step:
        return lock, None, None
    f_open = frequency(opened["t"], opened["ck_div"], vdd, READ)
    slopes = line_drift(opened, vdd)
    print(f"  open loop{suffix or ', ' + mhz}: opened {f_open / 1e6:.4f} MHz over {READ[0] * 1e9:.0f} to {READ[1] * 1e9:.0f} ns; "
          f"{drift_text(slopes)}")
    return lock, ((f_open / f_short - 1) * 1e6, (f_short / f_before - 1) * 1e6), slopes


def drift_text(slopes):
    return (f"over {DRIFT_READ[0] * 1e9:.0f} to {DRIFT_READ[1] * 1e9:.0f} ns nf - itune moves {slopes['nf']:+.2f} "
            f"and pf - pd {slopes['pf']:+.2f} uV/us")


def default_drift(corner, found):
    """The opened open-loop run of the step at the simulator's default setting: the lines' drift."""
    band, level, _ = found
    data = open_loop_run(corner, "opened at the default setting", (band, *dac_word(level)), N_DIV,
                         falling(corner.vdd, OPEN_AT), STEP, (), DRIFT_STOP)
    slopes = line_drift(data, corner.vdd)
    print(f"  open loop at the default setting: {drift_text(slopes)}")
    return slopes


def edge_ratio(corner):
    """The divider ratio of the second closed run: the top of the range where the ring is
    slowest (ss, hot), the bottom where it is fastest (ff, cold), and 640 MHz at tt."""
    return EDGE_N.get(corner.process, N_DIV)


def edge_chain(corner, n_div, found):
    """The second closed run at the corner's own ratio and FINE_STEP, with its own lock word under
    the same settings."""
    word = lock_word(corner, n_div, found, False, FINE_STEP)[0]
    return closed_run(corner, f"closed {n_div * F_REF / 1e6:.0f} MHz at {FINE_STEP * 1e12:.0f} ps", word,
                      n_div, FINE_STEP, OPEN_LINES_OPTIONS, FINE_SETTLE_CYCLES)


def sweep(corner):
    """The closed run at the corner's own ratio once for each of SWEEP's simulator settings, side
    by side, with the cycle tables and a summary."""
    n_div = edge_ratio(corner)
    word = lock_word(corner, n_div, preset(corner, n_div), False, options=())[0]
    with ThreadPoolExecutor(max_workers=len(SWEEP)) as pool:
        runs = [pool.submit(closed_run, corner, f"sweep {label}", word, n_div, step, options)
                for label, step, options in SWEEP]
        results = [run.result() for run in runs]
    print(f"  sweep at {n_div * F_REF / 1e6:.0f} MHz, word {word}: largest error after the opening, "
          "ring offset and vp - vmid over the last 5 cycles, and drifts from cycle 2 on")
    for (label, _, _), result in zip(SWEEP, results):
        last = result["rows"][-5:]
        print(f"    {label:22s} {result['after']:.4f} UI, {np.mean([r['ppm'] for r in last]):+6.0f} ppm, "
              f"vp - vmid {np.mean([r['vp - vmid'] for r in last]):+.3f} mV, nf {result['nf']:+.0f}, "
              f"pf {result['pf']:+.0f}, itune {result['itune']:+.0f} uV/us")


def main():
    parser = bench_parser("opening")
    parser.add_argument("--sweep", action="store_true",
                        help="only the closed run at the corner's own ratio under each simulator setting of SWEEP")
    parser.add_argument("--closed", action="store_true",
                        help="the open-loop runs and both closed runs (make opening-closed)")
    args = parser.parse_args()
    common.report_cpu_time("opening")
    # its whole-top runs are among the sign-off's longest single runs, so they keep the normal
    # priority and queue first for memory (common)
    common.NICENESS = 0
    common.QUEUE_RANK = 0
    corner = Corner("opening")
    started = time.time()
    n_edge = edge_ratio(corner)
    print(f"opening bench at {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C, N = {N_DIV}"
          + (f" and {n_edge}" if args.closed or args.sweep else ""))
    if args.sweep:
        sweep(corner)
        print(f"  wall time {time.time() - started:.0f} s")
        return
    if not args.closed or n_edge == N_DIV:
        found = found_edge = preset(corner, N_DIV)
    else:
        # side by side, the second preset's ring bench runs in worker folders of its own
        edge_corner = copy.copy(corner)
        edge_corner.dir = corner.workdir(f"preset_{n_edge * F_REF / 1e6:.0f}")
        with ThreadPoolExecutor(max_workers=1) as pool:
            found_edge = pool.submit(preset, edge_corner, n_edge)
            found = preset(corner, N_DIV)
            found_edge = found_edge.result()
    setting = ", ".join(option.removeprefix("option ").replace("=", " ") for option in OPEN_LINES_OPTIONS)
    with ThreadPoolExecutor(max_workers=2) as pool:
        # the second run's shorted and closed runs go beside the first's, and at tt the opened run
        # at the default setting
        edge = pool.submit(edge_chain, corner, n_edge, found_edge) if args.closed else None
        default = pool.submit(default_drift, corner, found) if corner.process == DEFAULT_DRIFT_PROCESS else None
        word, (step, moved), slopes = lock_word(corner, N_DIV, found, True)
        emit("opening.step_ppm", step, f"open loop on transistors: line_short falling at 100 ns against held "
             f"high, 160 to 300 ns, {setting}")
        emit("opening.shorted_ppm", moved, "the shorted run, 160 to 300 ns against 60 to 100 ns")
        emit("opening.line_drift_uv_us", largest_drift(slopes), f"the opened run, {setting}: {drift_text(slopes)}")
        if default is not None:
            default = default.result()
            emit("opening.line_drift_default_uv_us", largest_drift(default),
                 f"the same run at the default reltol 1e-3 and trtol 7: {drift_text(default)}")
        if args.closed:
            closed = closed_run(corner, "closed", word, options=OPEN_LINES_OPTIONS)
            edge = edge.result()
            emit("opening.error_before_ui", closed["before"], f"closed loop on transistors at 640 MHz, "
                 f"{STEP * 1e12:.0f} ps step ceiling, {setting}, the {BEFORE_CYCLES} reference cycles before "
                 f"line_short falls")
            emit("opening.phase_error_ui", closed["after"], f"closed loop on transistors at 640 MHz, "
                 f"{STEP * 1e12:.0f} ps step ceiling, {setting}, the {AFTER_CYCLES} reference cycles after "
                 f"line_short falls, against {LOCK_UI} UI")
            emit("opening.edge_error_ui", edge["after"], f"closed loop on transistors at "
                 f"{n_edge * F_REF / 1e6:.0f} MHz, {FINE_STEP * 1e12:.0f} ps step ceiling, {setting}, the "
                 f"{AFTER_CYCLES} reference cycles after line_short falls, against {LOCK_UI} UI")
    print(f"  wall time {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, wf.MeasureError) as exc:
        print(f"opening bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
