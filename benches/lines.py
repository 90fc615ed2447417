#!/usr/bin/env python3
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import ring  # noqa: E402
import tuning  # noqa: E402
from common import BenchError  # noqa: E402

BAND = tuning.BAND
CODE = 512
SPOT = (1e4, 1e6)
AC_SWEEP = (10, 1.0, 1e6)  # points a decade, first and last frequency of the filters' transfer
FAST_AT = 2e5              # Hz, far past the filters' corners and far below the fine line's pole
SWEEP = (10, 1e3, 1e8)  # .noise points a decade, first and last frequency

# Stage ports that carry a bias line, and the name each line gets in the probe
STAGE = "rentrack_ring_stage"
RING = "rentrack_ring"
LINE_PORTS = {"nbias": "n", "pbias": "p", "fbias": "f"}

# Sensitivity runs: both signs of a small offset on one line at a time
OFFSET = 2e-3
FIRST_SETTLE = 60e-9  # the start, with the lines' shorts recovering the stages' gate charge
STEP_SETTLE = 15e-9   # after each offset step
WINDOW = 12e-9
MAX_STEP = 20e-12
SETTLED = 5e-4  # largest move of f between the window's halves, above a common wander of about 0.02%

# Groups of the ring's own bias devices, by instance inside the ring
GROUPS = (
    ("itune diodes", r"xd\d+|xdsw"),
    ("fine input", r"xrf\d+|xf[rgs]"),
    ("pump replica", r"xrep|xrsw"),
    ("PMOS mirror and diode", r"xpf|xpd|xfsw|xpsw"),
    ("line filters", r"xrf[np]\d+|xcf[np]\d+|xsh[np]q?"),
)
# the ring's own node pair: the buffered tap's delay alternates with the prescaler's state
SAVED = ("v(xring.p2)", "v(xring.n2)")
# The ring's nodes in the tuning bench's circuit, where the idle short line leaves the filters open
NOISE_RING_NODES = "en b0 b1 b2 b3 itune_r ifine_r irep short ck_div ck_out"
# and in the sensitivity deck, where they are shorted so the start settles at once; the probe's
# series sources still move the stages' own gates
SLOPE_RING_NODES = "ring_en b0 b1 b2 b3 itune ifine irep short ck_div ck_out"


# NETLIST

def netlist_text(path):
    """The corner's netlist with the files it includes, one level deep."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise BenchError(f"netlist {path} can't be read: {exc.strerror}") from None
    parts = [text]
    for match in re.finditer(r"^\s*\.include\s+\"?([^\s\"]+)", text, re.M | re.I):
        included = Path(match.group(1))
        if not included.is_absolute():
            included = path.parent / included
        if included.is_file() and "sky130_fd_sc" not in included.name and included.suffix == ".spice":
            parts.append(included.read_text())
    return "\n".join(parts)


def subcircuit(text, name):
    """(ports, body lines) of one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends\b.*?$", joined, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"the netlist holds no subcircuit {name}")
    ports = match.group(1).split()
    body = [line for line in match.group(2).splitlines() if line.strip()]
    return ports, body


def probe_ring(text):
    """A copy of the ring whose stages take their bias lines through ports of their own.

    Returns (subcircuit text, {line: ring node}). The copy's ports are the ring's, then for
    each line a tap of the ring's node and the node that now feeds the stages.
    """
    stage_ports, _ = subcircuit(text, STAGE)
    ring_ports, body = subcircuit(text, RING)
    positions = {LINE_PORTS[p]: k for k, p in enumerate(stage_ports) if p in LINE_PORTS}
    if "n" not in positions or "p" not in positions:
        raise BenchError(f"{STAGE} has no nbias and pbias ports")
    nodes, lines, stages = {}, [], 0
    for line in body:
        fields = line.split()
        if fields[0][:1].lower() == "x" and fields[-1].lower() == STAGE:
            stages += 1
            terminals = fields[1:-1]
            if len(terminals) != len(stage_ports):
                raise BenchError(f"stage instance {fields[0]} has {len(terminals)} terminals, not {len(stage_ports)}")
            for key, index in positions.items():
                node = terminals[index]
                if nodes.setdefault(key, node) != node:
                    raise BenchError(f"stages take line {key} from {nodes[key]} and from {node}")
                terminals[index] = f"{node}_probe"
            line = " ".join([fields[0], *terminals, fields[-1]])
        lines.append(line)
    if stages != 5:
        raise BenchError(f"{RING} holds {stages} stages, not 5")
    # A line may already be a port (itune), so each line leaves through a tap of its own
    extra = " ".join(f"{nodes[k]}_tap {nodes[k]}_probe" for k in sorted(nodes))
    taps = [f"Vtap_{k} {nodes[k]}_tap {nodes[k]} 0" for k in sorted(nodes)]
    head = f".subckt {RING}_probe {' '.join(ring_ports)} {extra}"
    return "\n".join([head, *lines, *taps, f".ends {RING}_probe", ""]), nodes


def silent_resistors(body):
    """Kit xhigh_po resistors of the ring's own body, whose thermal noise .noise leaves out."""
    found = []
    for line in body:
        fields = line.split()
        if fields[0][:1].lower() == "x" and re.match(r"sky130_fd_pr__res_xhigh_po", fields[4] if len(fields) > 4 else "",
                                                     re.I):
            found.append(fields[0])
    return found


# SENSITIVITY

def settled_frequency(t, v, level, start, settled=SETTLED):
    """Mean frequency in Hz over whole cycles after start, refused unless both halves agree."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3 or not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise BenchError("waveform: time and value must be finite 1-D arrays of equal length")
    if np.any(np.diff(t) <= 0):
        raise BenchError("waveform time does not increase")
    x = v - level
    hits = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    times = t[hits] - x[hits] * (t[hits + 1] - t[hits]) / (x[hits + 1] - x[hits])
    times = times[times >= start]
    if times.size < 5:
        raise BenchError(f"only {times.size} rising edges after {start * 1e9:.1f} ns")
    middle = times.size // 2
    first = middle / (times[middle] - times[0])
    second = (times.size - 1 - middle) / (times[-1] - times[middle])
    if abs(second / first - 1) > settled:
        raise BenchError(f"ring still moving: {first / 1e6:.3f} then {second / 1e6:.3f} MHz")
    return (times.size - 1) / (times[-1] - times[0])


def sensitivities(frequencies, offset=OFFSET):
    """d ln f / dV of each line from f at zero offset and at +-offset: {line: (f0, f+, f-)}."""
    if not offset > 0:
        raise BenchError("the offset must be positive")
    found = {}
    for line, values in frequencies.items():
        if len(values) != 3 or not all(math.isfinite(f) and f > 0 for f in values):
            raise BenchError(f"line {line}: frequencies {values} are not three positive values")
        centre, up, down = values
        found[line] = (up - down) / (2 * offset) / centre
    return found


def _device(name, d, g, s, b, kind, w, length):
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{kind} w={w:g} l={length:g} "
            f"ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}\n")


def _buffered(net, level):
    return f"V{net}_src {net}_src 0 {level:g}\nXb{net} {net}_src 0 0 vdd vdd {net} sky130_fd_sc_hd__buf_2\n"


def _probe_instance(nodes, ring_nodes=SLOPE_RING_NODES):
    ports = " ".join(f"line_{k} gate_{k}" for k in sorted(nodes))
    lines = [f"Xring {ring_nodes} vdd 0 {ports} {RING}_probe\n"]
    lines += [f"Vline_{k} gate_{k} line_{k} 0\n" for k in sorted(nodes)]
    return "".join(lines)


def sensitivity_deck(corner, probe, nodes, current, out_dir, band=BAND):
    """The ring on a kit mirror at the tuning current, each line offset by +-OFFSET in turn.

    One transient steps through the runs, so each settles from the one before it instead of
    from a stopped ring.
    """
    vdd = corner.vdd
    runs = sensitivity_runs(nodes)
    windows = sensitivity_windows(len(runs))
    lines = [f"rentrack bias-line sensitivity, {corner.name}\n", corner.includes(), probe,
             f"Vdd vdd 0 {vdd}\n", _buffered("ring_en", vdd), _buffered("short", vdd)]
    lines += [_buffered(f"b{k}", vdd if (band >> k) & 1 else 0) for k in range(4)]
    lines += ring.start_state(vdd)
    lines.append(f"Iref sref 0 {current:.6e}\n")
    lines.append(_device("Xsd", "sref", "sref", "vdd", "vdd", "pfet_01v8", 160, 4))
    lines.append(_device("Xsm", "itune", "sref", "vdd", "vdd", "pfet_01v8", 160, 4))
    lines.append(_probe_instance(nodes).replace(" 0\n", " 0 PWL(0 0)\n"))
    for k in sorted(nodes):
        lines.append(f"alter_line_{k}\n")
    lines.append(_device("Xpump", "irep", "irep", "vdd", "vdd", "pfet_01v8", 14, 2))
    lines.append("Xpre ck_div 0 0 vdd vdd pre_in sky130_fd_sc_hd__inv_2\n")
    lines.append("Xob ck_out 0 0 vdd vdd ob_in sky130_fd_sc_hd__inv_4\n")
    text = "".join(lines)
    for k in sorted(nodes):
        text = text.replace(f"Vline_{k} gate_{k} line_{k} 0 PWL(0 0)\n", f"Vline_{k} gate_{k} line_{k} PWL({line_pwl(runs, windows, k)})\n")
        text = text.replace(f"alter_line_{k}\n", "")
    control = [".control\n" + common.CONTROL_PREAMBLE,
               f"set wr_singlescale\nset wr_vecnames\noption numdgt=9\noption temp={corner.temp:g}\n",
               "save " + " ".join(SAVED) + "\n",
               f"tran {MAX_STEP:.3e} {windows[-1][1]:.4e} 0 {MAX_STEP:.3e}\n",
               f"wrdata {out_dir}/slope.txt " + " ".join(SAVED) + "\n", ".endc\n.end\n"]
    return text + "".join(control)


def sensitivity_runs(nodes):
    """(line, offset) of each run: none, then each line at +OFFSET and -OFFSET."""
    runs = [(None, 0.0)]
    for line in sorted(nodes):
        runs += [(line, OFFSET), (line, -OFFSET)]
    return runs


def sensitivity_windows(count, first=FIRST_SETTLE, settle=STEP_SETTLE, window=WINDOW):
    """(start, end) of each run's reading; the first waits for the start, the others for their step."""
    if count < 1:
        raise BenchError("no sensitivity run")
    windows = [(first, first + window)]
    for _ in range(count - 1):
        start = windows[-1][1] + settle
        windows.append((start, start + window))
    return windows


def line_pwl(runs, windows, line, edge=200e-12):
    """PWL points of one line's offset: each run's offset from the end of the window before it.

    A line that returns to zero does so at the window's end and the next one moves half a
    nanosecond later, because two sources stepping at once stalled the solver.
    """
    points = [(0.0, 0.0)]
    for index, (which, offset) in enumerate(runs):
        level = offset if which == line else 0.0
        if index == 0 or level == points[-1][1]:
            continue
        at = windows[index - 1][1] + (0.0 if level == 0.0 else 0.5e-9)
        points += [(at, points[-1][1]), (at + edge, level)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def read_wave(path):
    """Time and the ring's own node pair's difference, from the sensitivity run's wrdata file."""
    wave = ring.read_wrdata(path, SAVED)
    return wave["time"], wave[SAVED[0]] - wave[SAVED[1]]


# FILTERS

def read_transfer(path):
    """(frequencies, complex v(fn)) of an ac wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing transfer {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        data = np.array([[float(x) for x in row] for row in rows[1:]])
    except ValueError:
        raise BenchError(f"{path}: unreadable number") from None
    if len(rows) < 4 or data.ndim != 2 or data.shape[1] != 3:
        raise BenchError(f"{path}: not a frequency, real and imaginary table")
    if np.any(np.diff(data[:, 0]) <= 0) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: frequencies must rise and every value be finite")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def line_filter_fit(freq, coarse, fine, fast_at=FAST_AT):
    """(pole in Hz, share of the coarse input past the filters, fine input's extra fast share).

    coarse and fine are the ring's frequency response to a current into each input. The coarse
    response is fitted as full * (fast + (1 - fast) / (1 + j f / pole)), its DC value being the
    full gain; the fine input's response at fast_at, over the full gain, is fast + fine_fast.
    """
    freq = np.asarray(freq, dtype=float)
    coarse = np.asarray(coarse, dtype=complex)
    fine = np.asarray(fine, dtype=complex)
    if freq.ndim != 1 or coarse.shape != freq.shape or fine.shape != freq.shape or freq.size < 8:
        raise BenchError("filters: transfers must match their frequencies, eight points or more")
    if freq[0] > 0.01 * fast_at or freq[-1] < fast_at:
        raise BenchError(f"filters: the sweep {freq[0]:g} to {freq[-1]:g} Hz does not reach from DC to {fast_at:g} Hz")
    full = coarse[0]
    if not abs(full) > 0:
        raise BenchError("filters: the coarse input does not move the ring")
    relative = coarse / full
    fast = float(np.interp(np.log(fast_at), np.log(freq), relative.real))
    if not 0 <= fast < 0.5:
        raise BenchError(f"filters: {fast:.3f} of the coarse input passes them, not a filtered line")
    # 1 + j f / pole = (1 - fast) / (relative - fast), read where the filters act
    behind = (1 - fast) / (relative - fast)
    used = (relative.real - fast > 0.2 * (1 - fast)) & (relative.real - fast < 0.8 * (1 - fast))
    if np.count_nonzero(used) < 2:
        raise BenchError("filters: no point of the sweep lies on the filters' slope")
    pole = float(np.median(freq[used] / behind.imag[used]))
    if not pole > 0:
        raise BenchError(f"filters: pole {pole:g} Hz is not positive")
    fine_fast = float(abs(np.interp(np.log(fast_at), np.log(freq), (fine / full).real))) - fast
    return pole, fast, fine_fast


# NOISE

def noise_circuit(corner, probe, nodes, slopes, resistances, band, code):
    """The tuning bench's circuit with the probe ring, its output v(fn) = sum of slope * line."""
    circuit = tuning.circuit(corner.vdd, band, code)
    plain = f"Xring {NOISE_RING_NODES} vdd 0 {RING}\n"
    if plain not in circuit:
        raise BenchError("the tuning circuit's ring instance has changed")
    probe_lines = _probe_instance(nodes, NOISE_RING_NODES)
    probe_lines += slope_chain({line: f"gate_{line}" for line in nodes}, slopes)
    # test currents into either input, silent but for the filters' transfer
    probe_lines += "Iac_coarse 0 itune_r dc 0 ac 0\nIac_fine 0 ifine_r dc 0 ac 0\n"
    return corner_probe(probe, resistances) + circuit.replace(plain, probe_lines)


def slope_chain(gates, slopes, out="fn"):
    """VCVS in series whose sum at out is sum of slope * v(gate), in fraction of f."""
    if sorted(gates) != sorted(slopes):
        raise BenchError(f"lines {sorted(gates)} and slopes {sorted(slopes)} differ")
    lines, previous = [], "0"
    for k, line in enumerate(sorted(gates)):
        slope = common.finite(slopes[line], f"slope of line {line}")
        lines.append(f"Eslope_{line} slope_{k} {previous} {gates[line]} 0 {slope:.6e}\n")
        previous = f"slope_{k}"
    lines.append(f"V{out} {out} {previous} 0\n")
    return "".join(lines)


def corner_probe(probe, resistances):
    """The probe ring with a thermal noise current across each silent resistor.

    A resistor of R's value shorted by a 0 V source carries sqrt(4kT/R), and a CCCS of gain 1
    on that current puts it across the kit resistor's terminals, where the kit's model holds
    half of the body capacitance at each end; controlled sources add no noise of their own. A
    source in series at one terminal sat outside that capacitance, which coupled part of its
    voltage past the filter (the ring's bias-line failure note).
    """
    lines = []
    for line in probe.splitlines():
        fields = line.split()
        name = fields[0].lower() if fields else ""
        lines.append(line)
        if name in resistances:
            value = resistances[name]
            lines.append(f"Fsilent_{name} {fields[1]} {fields[2]} Vsilent_{name} 1")
            lines.append(f"Vsilent_{name} {name}_sense 0 0")
            lines.append(f"Rsilent_{name} {name}_sense 0 {value:.6e}")
    return "\n".join(lines) + "\n"


def resistance_deck(corner, body, names):
    """Operating point of each silent resistor alone, 0.1 V across it, at the corner."""
    lines = [f"rentrack silent resistors, {corner.name}\n", corner.includes()]
    wanted = {n.lower() for n in names}
    for line in body:
        fields = line.split()
        if fields and fields[0].lower() in wanted:
            name = fields[0].lower()
            lines.append(f"Vr_{name} r_{name} 0 0.1\n")
            lines.append(" ".join([f"{fields[0]}_alone", f"r_{name}", "0", "0", *fields[4:]]) + "\n")
    lines.append(".control\nset num_threads=1\noption numdgt=9\n")
    lines.append(f"option temp={corner.temp:g}\nop\n")
    for name in sorted(wanted):
        lines.append(f"let ohms_{name} = -0.1 / i(vr_{name})\nprint ohms_{name}\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def group_of(name):
    """The group of a noise vector: a group of the ring's bias devices, or the stages, the tuning
    current or the bench's own parts, which the bias lines' share leaves out."""
    name = name.lower()
    ring = re.match(r"onoise(?:_r|\.[a-z]+)?\.xring\.([a-z0-9_]+)(?:\.|$)", name)
    if ring:
        device = ring.group(1)
        if device.startswith("rsilent_"):
            device = re.sub(r"_(thermal|1overf)$", "", device[len("rsilent_"):])
            for group, pattern in GROUPS:
                if re.fullmatch(pattern, device):
                    return group
            return "silent resistors"
        if re.fullmatch(r"x[1-5]|xt\w*|xd[np]\d|xk\w*", device):
            return "ring stages and taps"
        for group, pattern in GROUPS:
            if re.fullmatch(pattern, device):
                return group
        return "other ring"
    block = re.match(r"onoise(?:_r|\.[a-z]+)?\.x(bias|idac|gm|cp)\.", name)
    if block:
        return "pump and Rp" if block.group(1) == "cp" else "tuning current"
    return "bench"


def group_powers(spectra, frequencies, total):
    """Noise power of each group at each frequency, (fraction of f)^2/Hz; the sum must meet the total."""
    frequencies = np.asarray(frequencies, dtype=float)
    total = np.asarray(total, dtype=float)
    if total.shape != frequencies.shape or frequencies.size < 2 or not np.all(np.isfinite(total)) or np.any(total <= 0):
        raise BenchError("noise: the total spectrum is missing or not positive")
    power = {}
    for name in tuning.usable_sources(spectra)[0]:
        values = np.asarray(spectra[name], dtype=float)
        if values.shape != frequencies.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
            raise BenchError(f"noise: vector {name} does not match the frequencies")
        group = group_of(name)
        power[group] = power.get(group, 0.0) + values ** 2
    summed = sum(power.values())
    if np.any(np.abs(summed / total ** 2 - 1) > 0.02):
        raise BenchError(f"noise: device powers add to {np.sqrt(summed)} against a total of {total}")
    return power


RING_GROUPS = tuple(g for g, _ in GROUPS) + ("other ring", "silent resistors")


def line_share(power, groups=RING_GROUPS):
    """Power of the ring's own bias devices, (fraction of f)^2/Hz."""
    shares = [power[g] for g in groups if g in power]
    if not shares:
        raise BenchError("noise: no device of the ring's bias lines in the spectrum")
    return sum(shares)


# RUNS

def tuning_current(corner, band, code, folder):
    deck = "".join([f"rentrack bias-line current, {corner.name}\n", corner.includes(),
                    tuning.circuit(corner.vdd, band, code),
                    ".control\n" + common.CONTROL_PREAMBLE,
                    f"option temp={corner.temp:g}\nop\nlet tuning_current = i(vsense) + i(vsense_fine)\nprint tuning_current\n",
                    ".endc\n.end\n"])
    out = common.run_ngspice(deck, folder, "current")
    found = re.findall(r"^tuning_current\s*=\s*(\S+)", out, re.M)
    if len(found) != 1:
        raise BenchError(f"{folder}: no tuning current printed")
    current = common.finite(found[0], "tuning current")
    if not 20e-6 < current < 1e-3:
        raise BenchError(f"{folder}: tuning current {current:.3g} A out of range")
    return current


def line_slopes(corner, band=BAND, code=CODE, tag="lines"):
    """d ln f / dV of each of the stages' bias lines at one band and code, the ring on a kit
    mirror at the tuning current: (slopes, the probe ring's subcircuit, {line: ring node}, current,
    [f of each window], windows)."""
    folder = corner.workdir(tag)
    probe, nodes = probe_ring(netlist_text(corner.netlist))
    current = tuning_current(corner, band, code, folder / "current")
    deck = sensitivity_deck(corner, probe, nodes, current, folder / "slope", band)
    common.run_ngspice(deck, folder / "slope", "slope")
    runs = sensitivity_runs(nodes)
    windows = sensitivity_windows(len(runs))
    t, v = read_wave(folder / "slope" / "slope.txt")
    measured = [settled_frequency(t[(t >= start) & (t <= end)], v[(t >= start) & (t <= end)], 0.0, start)
                for start, end in windows]
    slopes = sensitivities({line: (measured[0], measured[2 * k + 1], measured[2 * k + 2])
                            for k, line in enumerate(sorted(nodes))})
    return slopes, probe, nodes, current, measured, windows


def run(corner, band=BAND, code=CODE, tag="lines", sweep=SWEEP):
    """Sensitivities, the noise of each group and what it took, at one band and code."""
    folder = corner.workdir(tag)
    _, body = subcircuit(netlist_text(corner.netlist), RING)
    silent = silent_resistors(body)
    slopes, probe, nodes, current, measured, windows = line_slopes(corner, band, code, tag)
    runs = sensitivity_runs(nodes)

    resistances = {}
    if silent:
        out = common.run_ngspice(resistance_deck(corner, body, silent), folder / "silent", "silent")
        found = re.findall(r"^ohms_(\S+)\s*=\s*(\S+)", out, re.M | re.I)
        resistances = {name.lower(): common.finite(value, f"resistance of {name}") for name, value in found}
        if sorted(resistances) != sorted(n.lower() for n in silent) or any(r <= 0 for r in resistances.values()):
            raise BenchError(f"{folder}: silent resistors {silent} read as {resistances}")

    per_decade, start, stop = sweep
    deck = "".join([f"rentrack bias-line noise, {corner.name}, band {band}, code {code}\n", corner.includes(),
                    noise_circuit(corner, probe, nodes, slopes, resistances, band, code),
                    # KLU gives wrong .noise results, so this deck keeps the default solver
                    ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n",
                    f"option temp={corner.temp:g}\nop\n",
                    f"noise v(fn) vdd dec {int(per_decade)} {start:g} {stop:g} 1\n",
                    f"setplot noise1\nwrdata {folder}/noise.txt all\n",
                    # the filters' transfer, a tuning-current step into each input read at fn
                    "alter @vdd[acmag]=0\nalter @iac_coarse[acmag]=1\n",
                    f"ac dec {AC_SWEEP[0]} {AC_SWEEP[1]:g} {AC_SWEEP[2]:g}\nwrdata {folder}/coarse.txt v(fn)\n",
                    "alter @iac_coarse[acmag]=0\nalter @iac_fine[acmag]=1\n",
                    f"ac dec {AC_SWEEP[0]} {AC_SWEEP[1]:g} {AC_SWEEP[2]:g}\nwrdata {folder}/fine.txt v(fn)\n",
                    ".endc\n.end\n"])
    common.run_ngspice(deck, folder, "noise")
    transfer = {name: read_transfer(folder / f"{name}.txt") for name in ("coarse", "fine")}
    filters = line_filter_fit(transfer["coarse"][0], transfer["coarse"][1], transfer["fine"][1])
    columns = tuning.read_spectra(folder / "noise.txt")
    frequencies = columns.pop("frequency")
    total = columns.pop("onoise_spectrum")
    columns.pop("inoise_spectrum", None)
    spectra = {name: values for name, values in columns.items() if re.match(r"onoise[._]", name)}
    if not spectra:
        raise BenchError(f"{folder}: the noise plot holds no device spectra")
    power = group_powers(spectra, frequencies, total)
    return dict(band=band, code=code, current=current, frequency=measured[0], slopes=slopes, nodes=nodes,
                resistances=resistances, freq=frequencies, power=power, line=line_share(power),
                runs=len(runs), simulated=windows[-1][1], filters=filters,
                whole=tuning.usable_sources(spectra)[1])


def describe(result):
    """Lines that say what was simulated and what each group gives at the spot frequencies."""
    nodes, slopes = result["nodes"], result["slopes"]
    text = [f"band {result['band']}, code {result['code']}: tuning current {result['current'] * 1e6:.1f} uA, "
            f"ring {result['frequency'] / 1e6:.2f} MHz on a kit mirror; d ln f / dV "
            + ", ".join(f"{slopes[k]:+.3f} /V on {nodes[k]}" for k in sorted(nodes))
            + f" ({result['runs']} offsets of +-{OFFSET * 1e3:g} mV in one {result['simulated'] * 1e9:.0f} ns "
            f"transient, each read over {WINDOW * 1e9:.0f} ns after {STEP_SETTLE * 1e9:.0f} ns)"]
    pole, fast, fine_fast = result["filters"]
    text.append(f"line filters open: pole {pole:.0f} Hz, {fast * 100:.1f}% of a tuning-current change passes them, "
                f"the fine input's fast path {fine_fast * 100:.1f}% of its full gain beside it (ac into each input)")
    if result["resistances"]:
        values = sorted(result["resistances"].values())
        counts = {round(v, -1): values.count(v) for v in values}
        text.append(f"silent xhigh_po resistors given 4kTR: {len(values)}, " + ", ".join(
            f"{count} of {value / 1e3:.1f} kohm" for value, count in sorted(counts.items())))
    if result.get("whole"):
        devices = sorted({re.sub(r"^onoise(?:_r|\.[a-z]+)?\.", "", n).rsplit(".", 1)[0] for n in result["whole"]})
        text.append(f"channel noise read as NaN at zero Vds, each device taken by its own total: {', '.join(devices)}")
    freq, power = result["freq"], result["power"]
    for f in SPOT:
        total = sum(tuning.at(freq, p, f) for p in power.values())
        line = tuning.at(freq, result["line"], f)
        parts = ", ".join(f"{group} {math.sqrt(tuning.at(freq, p, f)) * 1e9:.1f} ppb ({tuning.at(freq, p, f) / total * 100:.0f}%)"
                          for group, p in sorted(power.items(), key=lambda item: -tuning.at(freq, item[1], f)))
        text.append(f"at {f / 1e3:g} kHz: ring bias lines {math.sqrt(line) * 1e9:.1f} ppb of f per rtHz; {parts}")
    return text


def main(argv=None):
    parser = common.bench_parser("lines")
    parser.parse_args(argv)
    common.report_cpu_time("lines")
    corner = common.Corner("lines")
    begin = time.time()
    result = run(corner)
    print(f"corner {corner.name}: process {corner.process}, vdd {corner.vdd} V, {corner.temp:g} C; .noise of the "
          f"ring's bias lines read as a fraction of f through each line's measured d ln f / dV")
    for line in describe(result):
        print(line)
    for f, name in zip(SPOT, ("lines.noise_10khz_ppb", "lines.noise_1mhz_ppb")):
        common.emit(name, math.sqrt(tuning.at(result["freq"], result["line"], f)) * 1e9)
    print(f"wall time {time.time() - begin:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as exc:
        print(f"lines bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
