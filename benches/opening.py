"""Line opening bench: the ring's bias-line filters and R_f opened in the running loop, every
block on transistors.

In lock the logic drops line_short on a reference falling edge, which opens the ring's two
bias-line filters and puts R_f in the fine current's path. Three runs of the whole top level at
the corner, at 640 MHz:

- open loop, pump parked (pd_en low), line_short falling at 100 ns: the ring's step;
- the same with line_short held high: what the ring moves by itself over the same window;
- closed loop: the DAC word held at the level the open loop gives for 640 MHz, the divider
  released and the pump enabled as the logic steps them, line_short high while the proportional
  path settles and low on a reference falling edge; the largest phase error over the 20
  reference cycles after the opening is the row.

The integral path is held: over 20 cycles with the lines open its 1/16 LSB a cycle reaches the
ring only through their fast share, a few ppm.
"""
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from common import BenchError, Corner, bench_parser, emit, fast_start_source  # noqa: E402
import loop  # noqa: E402
import ring  # noqa: E402
import waveform as wf  # noqa: E402

# the loop bench's reference, ratio, ring time step and placement: the divider's reset released at
# DIV_RELEASE, the reference placed on its third edge after it, the pump enabled RELEASE_AFTER later
from loop import DIV_RELEASE, F_OUT, F_REF, N_DIV, PLACE_EDGE, RELEASE_AFTER, T_REF, UI  # noqa: E402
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

# Closed loop: line_short falls on the falling edge after the SETTLE_CYCLES-th reference edge that
# follows the placement, and the row reads the AFTER_CYCLES reference edges after it
SETTLE_CYCLES = 16
BEFORE_CYCLES = 5
AFTER_CYCLES = 20
LOCK_UI = 0.05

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


def word_levels(vdd, band, code, fine):
    """The level of every control that sets the band, the DAC word and the divider ratio."""
    therm, binary = ring.code_bits(code)
    levels = {f"b{k}": vdd if (band >> k) & 1 else 0.0 for k in range(4)}
    levels.update({f"t{i}": vdd if bit else 0.0 for i, bit in enumerate(therm)})
    levels.update({f"d{i}": vdd if bit else 0.0 for i, bit in enumerate(binary)})
    levels.update({f"f{i}": vdd if (fine >> i) & 1 else 0.0 for i in range(3)})
    s = N_DIV - 12
    levels.update({f"s{i}": vdd if (s >> i) & 1 else 0.0 for i in range(3)})
    return levels


# DECK

def deck(corner, band, code, fine, line_short, pd_en, ref, stop, before_tran=(), after_tran=()):
    """The whole top level at the corner with every input from a source through 300 ohm.

    line_short, pd_en and ref are PWL point strings; the closed run alters them once placed."""
    vdd = corner.vdd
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
    for name, level in word_levels(vdd, band, code, fine).items():
        lines.append(f"V{name} {name}_src 0 {level:g}")
    for name in ["ref_in", "line_short", "pd_en", "div_rst", "en", "fvc_en", "fvc_start", "fast_start"] \
            + list(word_levels(vdd, band, code, fine)):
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
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "save " + " ".join(probe for probe, _ in PROBES),
        *before_tran,
        f"tran 10p {stop:.6e} 0 {STEP:.3e}",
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


def open_loop_runs(corner, band, code, fine):
    """The ring's frequencies in the opened and the shorted open-loop runs: (opened over READ,
    shorted over READ, shorted over BEFORE), in Hz."""
    vdd = corner.vdd

    def run(name, line_short):
        text = deck(corner, band, code, fine, line_short, held(vdd, 0.0), held(vdd, 0.0), OPEN_STOP)
        data, _ = loop.simulate(corner, name, text, PROBES, OPEN_STOP)
        if data["t"][-1] < OPEN_STOP - 1e-12:
            raise BenchError(f"the {name} run ended at {data['t'][-1] * 1e9:.1f} ns")
        return data

    with ThreadPoolExecutor(max_workers=2) as pool:
        opened = pool.submit(run, "opened", falling(vdd, OPEN_AT))
        shorted = pool.submit(run, "shorted", held(vdd, vdd))
        opened, shorted = opened.result(), shorted.result()
    f_open = frequency(opened["t"], opened["ck_div"], vdd, READ)
    f_short = frequency(shorted["t"], shorted["ck_div"], vdd, READ)
    f_before = frequency(shorted["t"], shorted["ck_div"], vdd, BEFORE)
    for name, data in (("opened", opened), ("shorted", shorted)):
        means = [lines_at(data, window) for window in (BEFORE, READ)]
        print(f"  {name} run, means over {BEFORE[0] * 1e9:.0f} to {BEFORE[1] * 1e9:.0f} and "
              f"{READ[0] * 1e9:.0f} to {READ[1] * 1e9:.0f} ns: " + ", ".join(
                  f"{key} {means[0][key]:.3f} -> {means[1][key]:.3f} mV" for key in means[0]))
    return f_open, f_short, f_before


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


def closed_run(corner, band, code, fine):
    vdd = corner.vdd
    stop_cycles = SETTLE_CYCLES + AFTER_CYCLES + 1
    bound = DIV_RELEASE + (PLACE_EDGE + 2 + stop_cycles) * T_REF
    before, after = placement(vdd, SETTLE_CYCLES, stop_cycles)
    # the sources' points given here lie past the bound; the placement replaces them
    text = deck(corner, band, code, fine, held(vdd, vdd), held(vdd, 0.0), held(vdd, 0.0), bound,
                before_tran=before, after_tran=after)
    data, out = loop.simulate(corner, "closed", text, PROBES, bound)
    place = placed_divider(out)
    opened = place + (SETTLE_CYCLES + 0.5) * T_REF
    release = place + RELEASE_AFTER
    return analyse_closed(data, vdd, release, opened)


def opening_errors(ref, div, release, opened, before=BEFORE_CYCLES, after=AFTER_CYCLES):
    """Phase errors in UI over the cycles before and after the opening: (before, after)."""
    times, errors = wf.phase_errors(ref[ref > release], div, T_REF)
    errors = errors / UI
    pre = errors[times < opened][-before:]
    post = errors[times > opened][:after]
    if pre.size < before or post.size < after:
        raise BenchError(f"the closed run paired {pre.size} reference edges before the opening and "
                         f"{post.size} after it, {before} and {after} needed")
    return pre, post


def analyse_closed(data, vdd, release, opened):
    t = data["t"]
    ref = wf.crossings(t, data["ref"], vdd / 2)
    div = wf.crossings(t, data["div"], vdd / 2)
    pre, post = opening_errors(ref, div, release, opened)
    print(f"  closed run: phase error before the opening {np.round(pre, 4).tolist()} UI")
    print(f"  closed run: after it {np.round(post, 4).tolist()} UI")
    # over the reference cycle before the opening and over cycles 4, 10 and 19 after it
    for label, start in (("the cycle before the opening", opened - T_REF),
                         ("4 cycles after", opened + 4 * T_REF), ("10 cycles after", opened + 10 * T_REF),
                         ("19 cycles after", opened + 19 * T_REF)):
        means = lines_at(data, (start, start + T_REF))
        print(f"  closed run, {label}: " + ", ".join(f"{key} {value:.3f} mV" for key, value in means.items()))
    return dict(before=wf.worst_abs(pre), after=wf.worst_abs(post))


def preset(corner):
    """Band and DAC level for 640 MHz from the ring bench: the loop bench's preset, then the ring at
    codes either side of it for the slope."""
    band, code = loop.choose_preset(corner)
    temp = corner.temp
    codes = [max(0, code - SLOPE_CODES), code, min(ring.FULL_CODE, code + SLOPE_CODES)]
    freqs = np.array(ring.frequencies(corner, [(band, c, temp) for c in codes])) * 1e6
    if np.any(np.diff(freqs) <= 0):
        raise BenchError(f"ring frequency does not rise with code at band {band}: {freqs}")
    fit = np.polyfit(codes, freqs, 2)
    roots = np.roots(fit - np.array([0, 0, F_OUT]))
    real = [r.real for r in roots if abs(r.imag) < 1e-9 and codes[0] - 64 <= r.real <= codes[-1] + 64]
    if len(real) != 1:
        raise BenchError(f"the ring bench's codes {codes} at band {band} give no one code for 640 MHz")
    level = real[0]
    slope = float(np.polyval(np.polyder(fit), level))
    return band, level, slope, freqs


def main():
    parser = bench_parser("opening")
    parser.parse_args()
    common.report_cpu_time("opening")
    corner = Corner("opening")
    started = time.time()
    print(f"opening bench at {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C, N = {N_DIV}")
    band, level, slope, freqs = preset(corner)
    code, fine = dac_word(level)
    print(f"  ring bench: band {band}, {np.round(freqs / 1e6, 3).tolist()} MHz, 640 MHz at level "
          f"{level:.3f}, {slope / 1e3:.1f} kHz a code; open loop at code {code}, fine {fine}/8")
    f_open, f_short, f_before = open_loop_runs(corner, band, code, fine)
    step = (f_open / f_short - 1) * 1e6
    moved = (f_short / f_before - 1) * 1e6
    lock_level = level_for(code + fine / FINE_STEPS, f_short, slope)
    lock_code, lock_fine = dac_word(lock_level)
    print(f"  open loop: shorted {f_short / 1e6:.4f} MHz over {READ[0] * 1e9:.0f} to {READ[1] * 1e9:.0f} ns "
          f"({f_before / 1e6:.4f} MHz over {BEFORE[0] * 1e9:.0f} to {BEFORE[1] * 1e9:.0f} ns), "
          f"opened {f_open / 1e6:.4f} MHz; lock level {lock_level:.3f}: code {lock_code}, fine {lock_fine}/8")
    emit("opening.step_ppm", step, "open loop on transistors: line_short falling at 100 ns against held high, "
         "160 to 300 ns")
    emit("opening.shorted_ppm", moved, "the shorted run, 160 to 300 ns against 60 to 100 ns")
    closed = closed_run(corner, band, lock_code, lock_fine)
    emit("opening.error_before_ui", closed["before"], f"closed loop on transistors, the {BEFORE_CYCLES} "
         "reference cycles before line_short falls")
    emit("opening.phase_error_ui", closed["after"], f"closed loop on transistors, the {AFTER_CYCLES} "
         f"reference cycles after line_short falls, against {LOCK_UI} UI")
    print(f"  wall time {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, wf.MeasureError) as exc:
        print(f"opening bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
