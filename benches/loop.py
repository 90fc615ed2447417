import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from common import ROOT, BenchError, Corner, bench_parser, emit, fast_start_source, run_ngspice  # noqa: E402
import waveform as wf  # noqa: E402

F_REF = 40e6
T_REF = 1 / F_REF
N_DIV = 16
F_OUT = N_DIV * F_REF
UI = 1 / F_OUT
START_ERROR = 0.25          # settling run, of a reference period
OFFSET = 0.02               # transistor run, of a reference period, either sign
OFFSET_CYCLES = 2           # cycles held at each offset before the reference returns to nominal
TRANSISTOR_CYCLES = 10
LOCK_CYCLES = 20
SETTLED_UI = 0.05            # the settling time is the last entry into this band
# Settling run length: the slowest corner's last entry into SETTLED_UI (ss, 0.77 us in the 2 us
# runs of the sign-off; tt 0.32, ff 0.34 us) times a margin, then the lock rows' cycles
SLOWEST_SETTLED = 0.77e-6
SETTLE_MARGIN = 1.5


def settle_time(slowest=SLOWEST_SETTLED, margin=SETTLE_MARGIN, cycles=LOCK_CYCLES):
    """The settling run's length after the release: slowest settling times a margin, then the lock rows' cycles."""
    return slowest * margin + cycles * T_REF


SETTLE_TIME = settle_time()  # 1.655 us
DIV_RELEASE = 10e-9
SETTLE_FIRST_DIV = 30e-9     # the logic takes its preset code before the release
STEP_RING = 31e-12          # 50 steps a ring period at 640 MHz
STEP_SETTLE = 400e-12
KI_SHIFT = 4
SLICE_TIME = 50e-9
XTRTOL = 7                  # whole transistor decks only; the settling run keeps trtol at 1 (loop note)
OP_ITERATIONS = 2000        # whole transistor decks: Newton iterations for the operating point
OPEN_LOOP_TOLERANCE = 0.02  # the transistor ring at the preset against the frequency the preset was chosen for
PLACE_EDGE = 2              # the reference is placed on the divider's third edge after its reset (index 2)
RELEASE_AFTER = 2e-9        # the pump and logic are released this long after the divider edge that anchors the run
CLOSED_CYCLES = TRANSISTOR_CYCLES + 0.6  # the transistor run's closed part, in reference periods

LOOP_LOGIC = ROOT / "rtl" / "rentrack_loop_logic.sv"
RTL = [ROOT / "rtl" / "rentrack_integral.sv", ROOT / "rtl" / "rentrack_lock_detect.sv",
       ROOT / "rtl" / "rentrack_line_control.sv", LOOP_LOGIC, ROOT / "benches" / "loop_probe.sv"]
TOP = ROOT / "cells" / "rentrack.spice"


# PRESET AND RING FIT

def best_band(freqs, bands, target_mhz, mid_code=512, full_code=1023):
    """Of the bands measured at both code ends, the one whose code for the target is nearest mid-scale."""
    best = None
    for band in bands:
        low, high = freqs[(band, 0)], freqs[(band, full_code)]
        if low < target_mhz < high:
            code = full_code * (target_mhz - low) / (high - low)
            if best is None or abs(code - mid_code) < abs(best[1] - mid_code):
                best = (band, code)
    return best


def search_preset(measure, target_mhz, bands=16, mid_code=512, full_code=1023):
    """Band and code for the target, measuring few ring points.

    measure takes [(band, code), ...] and returns MHz. The ring rises with band at every code,
    so two bands at mid-scale a round narrow down the pair whose mid-scale frequencies bracket
    the target. A band below the pair needs a code further above mid-scale than the pair's
    lower band, and one above it a code further below, so the pair, measured at both code
    ends, holds the whole scan's choice. Where neither brackets the target, every band is
    measured.
    """
    def measured(pairs):
        found = list(measure(pairs))
        if len(found) != len(pairs):
            raise BenchError(f"ring gave {len(found)} frequencies for {len(pairs)} points")
        return found

    def code_ends(chosen):
        pairs = [(b, c) for b in chosen for c in (0, full_code)]
        return dict(zip(pairs, measured(pairs)))

    lo, hi = -1, bands   # the bracket's ends, unmeasured at the edges
    while hi - lo > 1:
        span = hi - lo
        probes = sorted({min(hi - 1, lo + max(1, span // 3)), min(hi - 1, lo + max(1, 2 * span // 3))})
        for band, f in zip(probes, measured([(b, mid_code) for b in probes])):
            if f <= target_mhz:
                lo = band
            else:
                hi = band
                break
    near = [b for b in (lo, hi) if 0 <= b < bands]
    freqs = code_ends(near)
    best = best_band(freqs, near, target_mhz, mid_code, full_code)
    if best is None:
        freqs.update(code_ends([b for b in range(bands) if b not in near]))
        best = best_band(freqs, range(bands), target_mhz, mid_code, full_code)
    if best is None:
        raise BenchError(f"no band reaches {target_mhz:.1f} MHz")
    return best[0], int(round(best[1]))


def choose_preset(corner, target_mhz=F_OUT / 1e6):
    """Band and code that put the ring on target at the corner, from the ring bench's own runs."""
    import ring
    temp = corner.temp

    def measure(pairs):
        return ring.frequencies(corner, [(band, code, temp) for band, code in pairs])
    try:
        return search_preset(measure, target_mhz)
    except BenchError as exc:
        raise BenchError(f"{exc} at {corner.name}, {temp} C") from None


def fit_ring(corner, band, code, target_mhz=F_OUT / 1e6):
    """Ring frequency against its tuning current near the preset, a quadratic in uA.

    Returns the refined preset code and the fit (current, coefficients), from the real bias,
    idac and fine_gm feeding the transistor ring at the corner.
    """
    import ring
    temp = corner.temp
    codes = sorted({max(0, min(1023, code + step)) for step in (-160, -64, 0, 64, 160)})
    currents = ring.tuning_currents(corner, [(c, temp) for c in codes])
    amps = np.array([currents[(c, float(temp))] for c in codes])
    freqs = np.array(ring.frequencies(corner, [(band, c, temp) for c in codes]))
    if np.any(np.diff(freqs) <= 0):
        raise BenchError(f"ring frequency does not rise with code at band {band}: {freqs}")
    micro = amps * 1e6
    center = float(np.interp(target_mhz, freqs, micro))
    coefficients = np.polyfit(micro - center, freqs, 2)
    refined = int(round(np.interp(target_mhz, freqs, codes)))
    residual = np.max(np.abs(np.polyval(coefficients, micro - center) - freqs))
    print(f"  ring fit at band {band}: codes {codes}, {np.round(micro, 2).tolist()} uA, "
          f"{np.round(freqs, 2).tolist()} MHz, residual {residual * 1e3:.0f} kHz")
    return refined, center, coefficients


def fine_tail_slope(corner, band, code):
    """d ln f / dV of the fine tails' gate at the preset, from the lines bench's sensitivity run."""
    import lines
    slopes = lines.line_slopes(corner, band, code, tag="fine_slope")[0]
    if "f" not in slopes or not slopes["f"] > 0:
        raise BenchError(f"the fine tails' gate gave no positive slope: {slopes}")
    return float(slopes["f"])


def ring_body():
    """The lines of rentrack_ring's subcircuit, as cells/ring.spice holds them."""
    text = (ROOT / "cells" / "ring.spice").read_text()
    body = text[text.index(".subckt rentrack_ring "):]
    return body[:body.index(".ends")]


def ring_input_devices():
    """The ring's diode and replica devices with their source switches, as outside lock.

    The logic shorts the line filters outside lock, so the replica's gate is itune here.
    """
    body = ring_body()
    found = [line.split("$")[0].strip() for line in body.splitlines()
             if re.match(r"^X\S+ (itune itune dsrc|irep nf rsrc|dsrc vdd vss|rsrc vdd vss) vss sky130_fd_pr__", line)]
    found = [re.sub(r"^(X\S+ irep) nf ", r"\1 itune ", line) for line in found]
    if [line.split()[1] for line in found].count("irep") != 1 or len(found) < 4:
        raise BenchError("rentrack_ring has no itune diode, irep replica and source switches to copy")
    return "\n".join(found)


def ring_sense_device(devices):
    """A copy of one ring diode with its drain junction left out, and the number of diodes.

    The ring's stages mirror the diode's voltage, so the model reads the diode's conducted
    current. Read through the sense source in series with the diodes, the current also carries
    their gate charge, which under trap alternates by about 1 uA from step to step at 400 ps
    steps (the model sense failure note). The copy's drain follows the diode's voltage, so it conducts 1/n of
    the ring current and nothing of the node's charge.
    """
    diodes = [line.split() for line in devices.splitlines() if line.split()[1:3] == ["itune", "itune"]]
    if not diodes or any(d[3:] != diodes[0][3:] for d in diodes):
        raise BenchError("rentrack_ring's itune diodes are missing or not all alike")
    # a source on a switch node is followed without drawing from it
    source = diodes[0][3]
    fields = ["Xsense", "dsense", diodes[0][2], "vss" if source == "vss" else "ssense"] + diodes[0][4:]
    fields = [re.sub(r"^(ad|pd)=\S+$", r"\1=0", f) for f in fields]
    follower = "" if source == "vss" else f"\nEssense ssense vss {source} vss 1"
    return " ".join(fields) + follower, len(diodes)


FINE_DEVICES = ("Xpf", "Xpd", "Xfsw", "Xpsw", "Xfs", "Xfg", "Xfr")


def ring_fine_devices():
    """The ring's R_f with the PMOS diode that biases it, as outside lock: the lines shorted, so the
    PMOS copy's gate is itune and the heads' line is the PMOS diode's node."""
    body = ring_body()
    found = {}
    for line in body.splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0] in FINE_DEVICES:
            found[fields[0]] = " ".join({"nf": "itune", "pf": "pd"}.get(f, f) for f in fields)
    missing = [name for name in FINE_DEVICES if name not in found]
    if missing:
        raise BenchError(f"rentrack_ring has no {', '.join(missing)} for the fine input's R_f")
    # R_f's bias current reaches the diodes through Xfg, so the model takes it out of the diodes'
    # current, which the fit reads as the current fed into itune from outside
    fields = found["Xfg"].split()
    if fields[1:5] != ["vg", "vg", "itune", "itune"]:
        raise BenchError(f"rentrack_ring's Xfg is not the diode from vg to itune: {found['Xfg']}")
    found["Xfg"] = " ".join(fields[:3] + ["fg_source"] + fields[4:]) + "\nVfg fg_source itune 0"
    return "\n".join(found[name] for name in FINE_DEVICES)


def ring_model_spice(center, coefficients, start_phase, start_time, vdd, fine_slope):
    """Behavioural ring and divider fitted at the corner; kit devices at its current input.

    fine_slope is d ln f / dV of the fine tails' gate: the fine current crosses R_f into the
    diode, and its drop moves the fine tails on top of the diode's current."""
    c2, c1, c0 = coefficients
    devices = ring_input_devices()
    sense, count = ring_sense_device(devices)
    x = f"({count}*i(vsense)*1e6-i(vfg)*1e6-{center:.6f})"
    freq_mhz = (f"(({c0:.9g}+{c1:.9g}*{x}+{c2:.9g}*{x}*{x})"
                f"*(1+{fine_slope:.6g}*(v(ifine)-v(itune))))")
    return f"""
.subckt ring_divider_model en b0 b1 b2 b3 itune ifine irep short div ck_out vdd vss
* input of the transistor ring outside lock, with its filters shorted: its diode, the pump
* replica and R_f, copied from rentrack_ring
{devices}
{ring_fine_devices()}
* ring current read from one diode's copy, drain held at the diode's voltage
{sense}
Esense dsense_e vss itune vss 1
Vsense dsense_e dsense 0
* excess phase against {F_OUT / 1e6:.0f} MHz, in ring cycles on xph (1 nF, 1 nA per Hz)
Bfreq vss xph I=(time > {start_time:.6e}) ? 1e-9*(({freq_mhz})-{F_OUT / 1e6:.6f})*1e6 : 0
Cph xph vss 1e-9
Rph xph vss 1e12
* divider edges from the total phase, through the swallow counter's output cell
Bdiv divs vss V={vdd / 2}*(1+tanh(60*sin(2*pi*(({F_OUT:.6e})*time+v(xph))/{N_DIV}+{start_phase:.9f})))
Rdiv divs divr 500
Xbuf divr vss vss vdd vdd div {swallow_output_cell()}
Rck ck_out vss 10k
.ends ring_divider_model
"""


def swallow_output_cell(text=None):
    """The kit cell that drives div at the swallow counter's output."""
    text = (ROOT / "cells" / "swallow.spice").read_text() if text is None else text
    found = re.findall(r"^X\S+ \S+ vss vss vdd vdd div (sky130_fd_sc_hd__\w+)", text, re.M)
    if len(found) != 1:
        raise BenchError(f"rentrack_swallow has {len(found)} cells driving div, not one")
    return found[0]


def settling_top():
    """The top level with the ring, prescaler and swallow counter replaced by the fitted model."""
    text = TOP.read_text()
    text = text.replace(".subckt rentrack ", ".subckt rentrack_settling ", 1)
    text = text.replace(".ends rentrack", ".ends rentrack_settling")
    text, ring_count = re.subn(r"^Xring (\S+) (\S+ \S+ \S+ \S+) (\S+ \S+ \S+ \S+) \S+ (\S+) (\S+ \S+) rentrack_ring\s*$",
                               r"Xring \1 \2 \3 div \4 \5 ring_divider_model", text, flags=re.M)
    text, divider_count = re.subn(r"^X(pre|swal) .*$", "", text, flags=re.M)
    text = re.sub(r"^Cw_(mc|pout|ck_div) .*$", "", text, flags=re.M)
    if ring_count != 1 or divider_count != 2:
        raise BenchError("the top level no longer has one ring and two divider instances")
    return text


# DECK

def compile_logic(workdir, band, code):
    out = workdir / "loop_probe.vvp"
    cmd = ["iverilog", "-g2012", "-s", "loop_probe", "-o", str(out),
           f"-Ploop_probe.PRESET_CODE={code}", f"-Ploop_probe.PRESET_BAND={band}",
           f"-Ploop_probe.KI_SHIFT={KI_SHIFT}"] + [str(p) for p in RTL]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    if proc.returncode != 0:
        raise BenchError(f"iverilog failed: {proc.stderr.strip()}")
    return out


def _bus(prefix, width):
    return [f"{prefix}{i}" for i in reversed(range(width))]


def edge_corners(vdd, rise):
    """(offset from a rising edge, level) of the reference's four corners in one period."""
    return ((-rise / 2, 0.0), (rise / 2, vdd), (T_REF / 2 - rise / 2, vdd), (T_REF / 2 + rise / 2, 0.0))


def ref_pwl(edges, vdd, stop, rise=80e-12):
    """Reference square wave with a rising edge at each given time (50% duty).

    A short pulse at 0.3 ns comes first: the logic takes its reset values on a falling edge,
    and d_cosim loses an edge at time zero.
    """
    points = [(0.0, 0.0), (0.3e-9, 0.0), (0.3e-9 + rise, vdd), (2.3e-9, vdd), (2.3e-9 + rise, 0.0)]
    for edge in edges:
        if edge - rise < points[-1][0] + 1e-12 or edge > stop:
            continue
        points += [(edge + offset, level) for offset, level in edge_corners(vdd, rise)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def deck(corner, top_name, band, code, ref_edges, release, stop, step, vvp, extra="", probes=(), xtrtol=None,
         before_tran=(), after_tran=()):
    vdd = corner.vdd
    s = N_DIV - 12
    logic_d = [f"{name}_d" for name in _bus("band", 4) + _bus("therm", 31) + _bus("bin", 5) + _bus("fine", 3)
               + ["line_short"]]
    top_ports = _bus("b", 4) + _bus("t", 31) + _bus("d", 5) + _bus("f", 3) + ["line_short"]
    lines = [
        f"rentrack loop at {corner.name}, band {band}, code {code}",
        corner.includes().rstrip(),
        f".include {TOP}",
        extra,
        "* SUPPLY",
        f"Vdd_ip vdd 0 {vdd}",
        "",
        "* DEVICE UNDER TEST",
        "Xdut ref_in ref_logic en fast_start line_short pd_en div_rst fvc_en fvc_start b0 b1 b2 b3 s0 s1 s2",
        "+ " + " ".join(f"t{i}" for i in range(31)),
        "+ " + " ".join(f"d{i}" for i in range(5)) + f" f0 f1 f2 early faster done div_logic clk_out vdd 0 {top_name}",
        "",
        "* REFERENCE, 100 ohm source with 80 ps edges",
        f"Vref ref_src 0 PWL({ref_pwl(ref_edges, vdd, stop)})",
        "Rref ref_src ref_in 100",
        "",
        "* CONTROLS, through 1 kohm",
        # enabled from the operating point: the bias and vmid start settled (preset voltages)
        f"Ven en_src 0 {vdd}",
        "Ren en_src en 1k",
        f"Vdivrst divrst_src 0 PWL(0 {vdd} {DIV_RELEASE:.9e} {vdd} {DIV_RELEASE + 200e-12:.9e} 0)",
        "Rdivrst divrst_src div_rst 1k",
        f"Vpden pden_src 0 PWL(0 0 {release:.9e} 0 {release + 200e-12:.9e} {vdd})",
        "Rpden pden_src pd_en 1k",
        "Rrst pden_src rst_n 1k",
        fast_start_source(vdd).strip(),
        "Vfvc fvc_src 0 0",
        "Rfvcen fvc_src fvc_en 1k",
        "Rfvcst fvc_src fvc_start 1k",
    ]
    if top_name == "rentrack":
        # the ring's own stopped state, held through the operating point so it starts at once
        for stage in range(1, 6):
            low = stage % 2 == 1
            lines.append(f".ic v(xdut.xring.p{stage})={0 if low else vdd} "
                         f"v(xdut.xring.n{stage})={vdd if low else 0}")
    for bit in range(3):
        lines.append(f"Vs{bit} s{bit}_src 0 {vdd if (s >> bit) & 1 else 0}")
        lines.append(f"Rs{bit} s{bit}_src s{bit} 1k")
    lines += [
        "",
        "* LOGIC: the integral path through d_cosim, released with the pump",
        "Ain [ref_logic rst_n early div_logic] [ref_d rst_n_d early_d div_d] logic_in",
        f".model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p",
        "Alogic [ref_d rst_n_d early_d div_d]",
        "+ [" + " ".join(logic_d) + "] loop_logic",
        f'.model loop_logic d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay=10p',
        "Aout [" + " ".join(logic_d) + "]",
        "+ [" + " ".join(top_ports) + "] logic_out",
        f".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p",
        "",
        "* ADC SAMPLER LOAD: 250 fF plus 20 fF of wire",
        "Csampler clk_out 0 270f",
        "",
        ".control",
        "set num_threads=1",
    ]
    if xtrtol:
        # The XSPICE bridges force trtol to 1, and xtrtol restores the usual error control. The
        # largest step stays bounded, because without it the ring's period drifts.
        lines.append(f"set xtrtol={xtrtol}")
    lines.append("option klu")
    if xtrtol:
        # With the default 100 iterations the whole deck's operating point at ff came out of true
        # gmin stepping with every kit cell near half supply (loop note).
        lines.append(f"option itl1={OP_ITERATIONS}")
    # Bypass left slow nodes unevaluated for many steps. In the settling deck vmid and the base
    # current moved in sub-millivolt stairs that the loop answered as a phase swing, and in the
    # whole deck the ring's filtered lines drifted unevaluated and ran the ring 0.8% fast at ff
    # (the bypass failure note).
    lines.append("option bypass=0")
    lines += [
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
    ]
    if probes:
        # only what the run reads is kept: every node of the whole deck at every step cost about
        # a fifth of the run's time (a 40 ns slice of the settling deck at tt, 27.8 against 21.7 s)
        lines.append("save " + " ".join(probe for probe, _ in probes))
    lines += [
        *before_tran,
        f"tran 10p {stop:.6e} 0 {step:.3e}",
        *after_tran,
        "rusage trantime tranpoints",
    ]
    if probes:
        lines.append("wrdata wave.txt " + " ".join(probe for probe, _ in probes))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_data(path, probes):
    if not path.is_file():
        raise BenchError(f"no waveform file {path}")
    raw = np.loadtxt(path, skiprows=1)
    if raw.ndim != 2 or raw.shape[1] != len(probes) + 1:
        raise BenchError(f"{path}: expected {len(probes) + 1} columns")
    keep = np.concatenate([[True], np.diff(raw[:, 0]) > 0])
    raw = raw[keep]
    data = {"t": raw[:, 0]}
    for index, (_, name) in enumerate(probes):
        data[name] = raw[:, index + 1]
    return data


def track_shift(path=LOOP_LOGIC):
    """The loop logic's Ki shift once lock is flagged."""
    found = re.search(r"parameter int TRACK_SHIFT = (\d+)", Path(path).read_text())
    if not found:
        raise BenchError(f"{path} sets no TRACK_SHIFT")
    return int(found.group(1))


def logic_trace(text):
    """Rows of (time, DAC code, early, rst_n, accumulator level, lock flag, fine bits) printed by the bench wrapper."""
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 8 and parts[0] == "dac_code":
            rows.append([float(parts[1]) * 1e-9] + [float(p) for p in parts[2:]])
    if not rows:
        raise BenchError("the logic printed no DAC code")
    return np.array(rows)


def step_count(text):
    """Accepted time points and analysis seconds, from ngspice's rusage lines."""
    points = re.search(r"^Transient timepoints = (\d+)\s*$", text, re.M)
    seconds = re.search(r"^Transient analysis time = ([0-9.eE+-]+)\s*$", text, re.M)
    if not points or not seconds:
        raise BenchError("ngspice printed no transient time points")
    return int(points.group(1)), float(seconds.group(1))


def simulate(corner, name, text, probes, stop):
    """Run one loop deck; print its simulated time, wall time and steps."""
    workdir = corner.workdir(name)
    started = time.time()
    # No wall-clock limit, so a loaded machine gives the same figures. The stop time bounds
    # the run, and sign-off's bench minutes stop a hung one.
    out = run_ngspice(text, workdir, "loop")
    wall = time.time() - started
    points, seconds = step_count(out)
    data = read_data(workdir / "wave.txt", probes) if probes else None
    # a run that its own control lines stop ends before the bound it was given
    end = float(data["t"][-1]) if data is not None else stop
    print(f"  {name} run: {end * 1e9:.0f} ns in {wall:.0f} s, {points} steps "
          f"({points / (end * 1e9):.0f} a ns, {1e3 * seconds / points:.0f} ms a step)")
    return data, out


SETTLE_PROBES = [("v(xdut.ref)", "ref"), ("v(xdut.div)", "div"), ("v(xdut.vp)", "vp"),
                 ("v(xdut.vmid)", "vmid")]
RING_PROBES = SETTLE_PROBES + [("v(xdut.ck_div)", "ck_div"), ("v(clk_out)", "clk_out"),
                               ("i(vdd_ip)", "idd")]


# SETTLING RUN: fitted ring and divider, every other block on transistors

def settling_run(corner, band, code, center, coefficients, fine_slope):
    sign = +1   # the divider starts START_ERROR periods behind the reference
    first_div = SETTLE_FIRST_DIV
    start_phase = -2 * np.pi * first_div / T_REF
    ref_edges = first_div - sign * START_ERROR * T_REF + np.arange(-1, round(SETTLE_TIME / T_REF) + 10) * T_REF
    release = first_div + RELEASE_AFTER
    stop = release + SETTLE_TIME
    workdir = corner.workdir("settling")
    vvp = compile_logic(workdir, band, code)
    model = ring_model_spice(center, coefficients, start_phase, first_div, corner.vdd, fine_slope)
    text = deck(corner, "rentrack_settling", band, code, ref_edges, release, stop, STEP_SETTLE, vvp,
                extra=settling_top() + model, probes=SETTLE_PROBES)
    data, out = simulate(corner, "settling", text, SETTLE_PROBES, stop)
    ref = wf.crossings(data["t"], data["ref"], corner.vdd / 2)
    div = wf.crossings(data["t"], data["div"], corner.vdd / 2)
    times, errors = wf.phase_errors(ref[ref > release], div, T_REF)
    first = errors[0] / T_REF
    if np.sign(first) != sign or abs(first) < 0.9 * START_ERROR:
        raise BenchError(f"settling run started at {first:+.3f} of a period, wanted {sign * START_ERROR:+.2f}")
    if errors.size < LOCK_CYCLES + 10:
        raise BenchError(f"settling run: only {errors.size} paired edges")
    tail = errors[-LOCK_CYCLES:]
    return dict(times=times - release, errors=errors, first=first, trace=logic_trace(out),
                lock_ui=wf.worst_abs(tail) / UI, static_ps=abs(float(np.mean(tail))) * 1e12,
                release=release, length=float(data["t"][-1]) - release)


def settled_entry(times, errors, cycles=LOCK_CYCLES, bound=SETTLED_UI):
    """When the phase error last entered the band, and the cycles from that entry to the run's end.

    times are the reference edges after the release and errors the phase errors in seconds. The
    lock rows read the last `cycles` errors, so a run whose error ends outside the band, or enters
    it for the last time with fewer than `cycles` left, would read an unsettled tail: a BenchError.
    """
    times = np.asarray(times, dtype=float)
    errors_ui = np.asarray(errors, dtype=float) / UI
    try:
        settled = wf.last_entry(times, errors_ui, bound)
    except wf.MeasureError:
        raise BenchError(f"settling run: the phase error ends outside {bound} UI ({errors_ui[-1]:+.3f} UI "
                         f"{times[-1] * 1e6:.3f} us after the release), so the run ends unsettled") from None
    left = int(np.count_nonzero(times >= settled))
    if left < cycles:
        raise BenchError(f"settling run: the phase error last enters {bound} UI {settled * 1e6:.3f} us after "
                         f"the release, {left} cycles before the run's end, where the lock rows read "
                         f"{cycles}; the loop settles slower than SLOWEST_SETTLED ({SLOWEST_SETTLED * 1e6:.2f} us) "
                         f"times SETTLE_MARGIN ({SETTLE_MARGIN:g}) allows")
    return settled, left


# TRANSISTOR RUN: ten reference cycles, every block on transistors, started in lock

def check_open_loop(f_ring, expected=F_OUT):
    """Refuse a transistor ring far from the preset's frequency, the mark of a wrong operating point."""
    if not np.isfinite(f_ring) or abs(f_ring / expected - 1) > OPEN_LOOP_TOLERANCE:
        raise BenchError(f"open loop: the transistor ring runs at {f_ring / 1e6:.2f} MHz where the preset "
                         f"gives {expected / 1e6:.2f} MHz (more than {OPEN_LOOP_TOLERANCE:.0%} apart); "
                         f"look at the deck's operating point")


def open_loop_edges(data, vdd, last=None):
    """The divider's third edge after its reset is released, and the ring's frequency over the 16
    ring periods that end on its last rising edge at or before `last` (default: that divider
    edge). The first divider edge follows the release at once; by the third the ring has run
    free for 61 ns, where it starts 19% slow and is still 0.3% slow 20 ns after its start. The
    ring's own edges set the frequency, since one count between two divider edges also carries
    the difference of their delays through the divider."""
    div = wf.crossings(data["t"], data["div"], vdd / 2)
    div = div[div > DIV_RELEASE]
    if div.size < PLACE_EDGE + 1:
        raise BenchError(f"open loop: {div.size} divider edges after the reset's release, "
                         f"{PLACE_EDGE + 1} needed")
    first_div = float(div[PLACE_EDGE])
    ring = wf.crossings(data["t"], data["ck_div"], vdd / 2)
    before = ring[ring <= (first_div if last is None else last) + 1e-12]
    if before.size < N_DIV + 1:
        raise BenchError(f"open loop: {before.size} ring edges before the divider's edge")
    # over the whole count, so that the crossings' interpolation errors weigh once, not N times
    return first_div, float(N_DIV / (before[-1] - before[-(N_DIV + 1)]))


def reference_shifts(ks):
    """Reference offsets in periods: the divider lags by OFFSET, then leads, then the reference returns."""
    return np.where((ks >= 1) & (ks <= OFFSET_CYCLES), -OFFSET,
                    np.where((ks > OFFSET_CYCLES) & (ks <= 2 * OFFSET_CYCLES), OFFSET, 0.0))


def divider_stop(vdd):
    """Control lines that stop a run at the divider's third edge after its reset and measure it
    as place_div: (lines before tran, lines after it)."""
    half = vdd / 2
    # between the second edge's fall and the third edge the divider is low, at any ring within
    # OPEN_LOOP_TOLERANCE (its output is high for half a count)
    before = [f"stop when time > {DIV_RELEASE + (PLACE_EDGE - 0.25) * T_REF:.6e}"]
    after = ["delete all",
             f"stop when v(xdut.div) > {half:g}",
             "resume",
             "delete all",
             f"meas tran place_div when v(xdut.div)={half:g} rise={PLACE_EDGE + 1} td={DIV_RELEASE:.6e}"]
    return before, after


def placement_control(vdd, rise=80e-12):
    """Control lines that stop the run at the divider's third edge after its reset, measure it
    and the ring's last 16 periods before it, place the reference and the release on them, and
    resume.

    Until then the detectors, pump and logic are held off, so the run so far is the whole
    deck's own open loop, and the reference starts from it as if it had been measured apart.
    After its reset pulse the reference first rises one count after that edge, since the edge
    itself has passed when the run stops; the detectors are released 2 ns after it.
    """
    half = vdd / 2
    ks = np.arange(1, TRANSISTOR_CYCLES + 2)
    shifts = reference_shifts(ks)
    before, lines = divider_stop(vdd)
    lines += [
             # the ring's last 16 periods: its last rising edge, and the 17th rise after a start
             # half a period earlier than 16 periods before it
             f"meas tran place_last when v(xdut.ck_div)={half:g} rise=last",
             f"let place_from = place_last - {(N_DIV + 0.5) / F_OUT:.6e}",
             f"meas tran place_a when v(xdut.ck_div)={half:g} rise=1 td=$&place_from",
             f"meas tran place_b when v(xdut.ck_div)={half:g} rise={N_DIV + 1} td=$&place_from",
             "let place_period = place_b - place_a",
             "let place_gap = abs(place_b - place_last)",
             "print place_div place_period place_last place_gap"]
    corners = []
    for k, shift in zip(ks, shifts):
        edge = f"place_div + {k} * place_period + {shift * T_REF:.6e}"
        for number, (offset, level) in enumerate(edge_corners(vdd, rise)):
            name = f"ref_{k}_{number}"
            lines.append(f"let {name} = {edge} + {offset:.6e}")
            corners.append((name, level))
    lines.append(f"let place_release = place_div + {RELEASE_AFTER * 1e9:g}e-9")
    lines.append("let place_release_end = place_release + 200e-12")
    lines.append(f"let place_stop = place_div + {CLOSED_CYCLES} * place_period")
    # the reset pulse that the run began with, then the placed edges
    lines.append(f"alter @vref[pwl] = [ {ref_pwl([], vdd, 0.0, rise)} " + " ".join(f"$&{name} {level:g}" for name, level in corners) + " ]")
    lines.append(f"alter @vpden[pwl] = [ 0 0 $&place_release 0 $&place_release_end {vdd:g} ]")
    lines += ["stop when time > $&place_stop", "resume", "delete all"]
    return before, lines


PLACE_LINE = re.compile(r"^place_(div|period|last|gap)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def placed_values(text):
    """The placement the run made, from its printed values: (divider edge, ring frequency, the
    ring's last edge before the placement)."""
    found = {name: float(value) for name, value in PLACE_LINE.findall(text)}
    missing = [n for n in ("div", "period", "last", "gap") if n not in found]
    if missing:
        raise BenchError(f"the closed run printed no placement value for {', '.join(missing)}")
    if not found["period"] > 0:
        raise BenchError(f"the closed run placed a period of {found['period']:g} s")
    if found["gap"] > 1e-12:
        raise BenchError(f"the ring's 16 periods before the placement do not end on its last edge "
                         f"({found['gap'] * 1e12:.2f} ps apart)")
    return found["div"], N_DIV / found["period"], found["last"]


def transistor_runs(corner, band, code, slice_only=False):
    if slice_only:
        workdir = corner.workdir("slice")
        vvp = compile_logic(workdir, band, code)
        text = deck(corner, "rentrack", band, code, 5e-9 + np.arange(3) * T_REF, 1e-3, SLICE_TIME,
                    STEP_RING, vvp, xtrtol=XTRTOL)
        started = time.time()
        simulate(corner, "slice", text, (), SLICE_TIME)
        return time.time() - started

    # One run: open until the divider's third edge after its reset, then the reference and the
    # release placed on it, ten reference cycles closed. The stop time given to tran only bounds
    # the run; the placement stops it 10.6 periods after that edge.
    workdir = corner.workdir("transistor")
    vvp = compile_logic(workdir, band, code)
    bound = DIV_RELEASE + (TRANSISTOR_CYCLES + PLACE_EDGE + 2) * T_REF * (1 + OPEN_LOOP_TOLERANCE)
    before, after = placement_control(corner.vdd)
    # the release given to the deck lies past the run's bound; the placement replaces it
    text = deck(corner, "rentrack", band, code, [], 2 * bound, bound, STEP_RING, vvp,
                probes=RING_PROBES, xtrtol=XTRTOL, before_tran=before, after_tran=after)
    data, out = simulate(corner, "transistor", text, RING_PROBES, bound)
    first_div, f_ring, last_ring = placed_values(out)
    print(f"  open loop on transistors, the closed run before its release: ring {f_ring / 1e6:.3f} MHz, "
          f"divider edge {first_div * 1e9:.3f} ns")
    check_open_loop(f_ring)
    found = open_loop_edges({k: v[data["t"] < first_div + 1e-9] for k, v in data.items()}, corner.vdd, last_ring)
    if abs(found[0] - first_div) > 1e-12 or abs(found[1] / f_ring - 1) > 1e-5:
        raise BenchError(f"the run's placement ({first_div * 1e9:.4f} ns, {f_ring / 1e6:.4f} MHz) differs from "
                         f"its own record ({found[0] * 1e9:.4f} ns, {found[1] / 1e6:.4f} MHz)")
    ks = np.arange(-2, TRANSISTOR_CYCLES + 2)
    period = N_DIV / f_ring
    ref_edges = first_div + ks * period + reference_shifts(ks) * T_REF
    release = first_div + RELEASE_AFTER
    stop = first_div + CLOSED_CYCLES * period
    if data["t"][-1] > stop + 2 * STEP_RING or data["t"][-1] < stop:
        raise BenchError(f"the closed run ended at {data['t'][-1] * 1e9:.3f} ns, not at its placed "
                         f"{stop * 1e9:.3f} ns")
    return analyse_transistor(data, logic_trace(out), ref_edges, ks, release, corner.vdd)


def analyse_transistor(data, trace, ref_edges, ks, release, vdd):
    t = data["t"]
    ring = wf.crossings(t, data["ck_div"], vdd / 2)
    div = wf.crossings(t, data["div"], vdd / 2)
    div_after = div[div > release - 1e-9]
    bad_counts, counts = wf.count_errors(ring, div_after, N_DIV)

    checks = []
    for sign, first_k in ((+1, 1), (-1, OFFSET_CYCLES + 1)):
        # sign +1: the divider lags, so the pump and the code must raise the frequency
        start = ref_edges[ks == first_k][0] - 1e-9
        window = (t > start) & (t < start + OFFSET_CYCLES * T_REF)
        pump = float(np.mean(data["vp"][window] - data["vmid"][window]))
        rows = trace[(trace[:, 0] > start) & (trace[:, 0] < start + OFFSET_CYCLES * T_REF + 1e-9)]
        if rows.shape[0] < 2:
            raise BenchError("too few logic samples in an offset window")
        level_change = rows[-1, 4] - rows[0, 4]
        checks.append((np.sign(pump) == sign, np.sign(level_change) == sign, pump, level_change))

    steady = t >= ref_edges[ks == 2 * OFFSET_CYCLES + 1][0]
    out_edges = wf.crossings(t[steady], data["clk_out"][steady], vdd / 2)
    spur = wf.spur_from_edges(out_edges, F_OUT, F_REF)
    power = float(np.mean(-data["idd"][steady])) * vdd * 1e3
    return dict(count_errors=bad_counts, counts=counts, checks=checks, spur=spur, power=power)


# REPORT

def plot(path, settle, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    axes[0].plot(settle["times"] * 1e6, settle["errors"] / UI, ".-", ms=3)
    axes[0].axhspan(-SETTLED_UI, SETTLED_UI, color="0.85")
    # the cycles the lock rows read, and the last entry into the band if the run has one
    axes[0].axvspan(settle["times"][-LOCK_CYCLES] * 1e6, settle["times"][-1] * 1e6, color="tab:green", alpha=0.15)
    try:
        axes[0].axvline(wf.last_entry(settle["times"], settle["errors"] / UI, SETTLED_UI) * 1e6, color="0.4", ls="--")
    except wf.MeasureError:
        pass
    axes[0].set_ylabel("phase error (UI at 640 MHz)")
    trace = settle["trace"]
    axes[1].step((trace[:, 0] - settle["release"]) * 1e6, trace[:, 4] / 1024, where="post")
    axes[1].set_ylabel("accumulator (LSB)")
    axes[1].set_xlabel("time after release (us)")
    axes[1].set_xlim(0, None)
    fig.suptitle(f"rentrack settling run at {corner}: schematic blocks, fitted ring and divider")
    fig.tight_layout()
    fig.savefig(path, dpi=90)


def main():
    parser = bench_parser("loop")
    # under `signoff sim` the bench takes no arguments, so the make targets pass these in the environment
    parser.add_argument("--slice", action="store_true", default=bool(os.environ.get("LOOP_SLICE")),
                        help="time a 50 ns slice of the whole transistor deck")
    parser.add_argument("--settling-only", action="store_true", default=bool(os.environ.get("LOOP_SETTLING")),
                        help="the settling run alone, for its lock figures")
    parser.add_argument("--plot", default=os.environ.get("LOOP_PLOT"))
    args = parser.parse_args()
    common.report_cpu_time("loop")
    # this bench's runs are the sign-off's longest chain, so they keep the normal priority (common)
    common.NICENESS = 0
    common.QUEUE_RANK = 1
    corner = Corner("loop")
    started = time.time()
    print(f"loop bench at {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C, N = {N_DIV}")

    if args.slice:
        # timing only: the preset does not change the work a step takes
        wall = transistor_runs(corner, 8, 512, slice_only=True)
        emit("loop.slice_wall_s", wall, f"{SLICE_TIME * 1e9:.0f} ns of the whole transistor loop")
        return

    band, code = choose_preset(corner)
    code, center, coefficients = fit_ring(corner, band, code)
    fine_slope = fine_tail_slope(corner, band, code)
    print(f"  preset: band {band}, code {code}, ring current {center:.2f} uA, the fine tails' gate "
          f"{fine_slope:.3f} of f per V")

    with ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settling_run, corner, band, code, center, coefficients, fine_slope)
        chip = None if args.settling_only else pool.submit(transistor_runs, corner, band, code)
        settle = settling.result()
        print(f"  settling run: start error {settle['first']:+.3f} of a period, "
              f"accumulator {settle['trace'][0, 4] / 1024:.3f} -> {settle['trace'][-1, 4] / 1024:.3f} LSB")
        flagged = settle["trace"][settle["trace"][:, 5] > 0, 0]
        if flagged.size:
            print(f"  settling run: lock flagged {(flagged[0] - settle['release']) * 1e6:.3f} us after the release, "
                  f"Ki 1/{2 ** KI_SHIFT} LSB before and 1/{2 ** track_shift()} after")
        else:
            print(f"  settling run: lock never flagged, so Ki stayed at its pull-in 1/{2 ** KI_SHIFT} LSB")
        if args.plot:
            plot(args.plot, settle, corner.name)
        # the lock rows are printed either way; a late entry fails the bench after the transistor run
        emit("loop.lock_error_ui", settle["lock_ui"], "settling run: fitted ring and divider, other blocks schematic")
        emit("loop.static_phase_error_ps", settle["static_ps"], "settling run")
        try:
            settled, left = settled_entry(settle["times"], settle["errors"])
        except BenchError as exc:
            unsettled = exc
            print(f"  {exc}")
        else:
            unsettled = None
            print(f"  settling run: phase error last enters {SETTLED_UI} UI {settled * 1e6:.3f} us after the "
                  f"release, {left} cycles before the end of the {settle['length'] * 1e6:.3f} us run "
                  f"({LOCK_CYCLES} read)")
        if chip is None:
            if unsettled is not None:
                raise unsettled
            return
        chip = chip.result()
    print(f"  transistor run: divider counts {chip['counts'].tolist()}")
    for (pump_ok, bang_ok, pump, level), label in zip(chip["checks"], ("divider lags", "divider leads")):
        print(f"  transistor run, {label}: mean vp-vmid {pump * 1e3:+.2f} mV, "
              f"accumulator {level / 1024:+.4f} LSB ({'right' if pump_ok else 'WRONG'}, "
              f"{'right' if bang_ok else 'WRONG'})")
    sign_errors = sum(int(not ok) for check in chip["checks"] for ok in check[:2])

    emit("loop.count_errors", chip["count_errors"], "transistor run, schematic")
    emit("loop.correction_sign_errors", sign_errors, "transistor run, schematic")
    emit("loop.ref_spur_dbc", chip["spur"], "transistor run, schematic")
    emit("loop.power_mw", chip["power"], "transistor run, schematic")
    print(f"  wall time {time.time() - started:.0f} s")
    if unsettled is not None:
        raise unsettled


if __name__ == "__main__":
    try:
        main()
    except (BenchError, wf.MeasureError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
