import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import lines  # noqa: E402
import ring  # noqa: E402
import tuning  # noqa: E402
from common import BenchError  # noqa: E402

STAGE = lines.STAGE
RING = lines.RING
KICKED_STAGE = f"{STAGE}_isf"
KICKED_RING = f"{RING}_isf"
HELD_STAGE = f"{STAGE}_held"
RING_NODES = lines.SLOPE_RING_NODES.split() + ["vdd", "0"]
SPOT = (1e4, 1e6)
STAGES = 5

# Kicks into stage 1. outn follows outp half a cycle later, and the other stages follow stage 1
# by the ring's symmetry, which the bias run checks on the waveforms.
NODES = ("outp", "ns", "ps")
KICKS_PER_NODE = 24
KICK_BUDGET = 72       # kicks in all in the product run
# The kicks' phases follow the bias run's waveforms: h of every kicked node peaks where stage 1
# switches, over about a seventh of a cycle on each edge, and is near zero between. PLAN_FLOOR of
# the density is even, the rest follows the slopes of outp, ns and ps on a grid of PLAN_GRID
# phases, averaged over PLAN_SMOOTH of a cycle so that the kicks cover each peak's flanks too, where
# h falls off, and not only the steepest part of the edge.
PLAN_FLOOR = 0.5
PLAN_SMOOTH = 1 / 12
PLAN_GRID = 400
CHARGES = {"outp": 1e-15, "ns": 2e-15, "ps": 2e-15}  # C a kick, larger on the larger nodes
KICK_WIDTH = 4e-12     # s, triangle
SPACING = 3            # whole cycles from one kick to the next, each a step later in phase
RECOVER = 1.5          # cycles after a kick before its edges count
GUARD = 0.02           # cycles before a kick whose edges the kick's own steps may touch
WINDOW = 1.5           # cycles of edges read on each side of a kick, at most
MIN_EDGES = 4          # on each side of a kick
MEASURABLE = 10.0      # a node's largest step over the fits' scatter
STEPS_PER_CYCLE = 200

# Bias run, from the start state with the lines shorted
SETTLE = 20e-9
BIAS_CYCLES = 6
# .noise of the held stage is read at POINTS phases evenly over the cycle (under a second of the
# run's time for the lot), and h is carried onto them from the kicks' phases by a shape-preserving
# cubic, so that both h and the noise are dense where they peak
POINTS = 96

# Dense reference, a one-off comparison outside CI: kicks at REFERENCE_KICKS phases evenly over the
# cycle on each node, .noise at REFERENCE_POINTS
REFERENCE_KICKS = 64
REFERENCE_POINTS = 192

# Noise of the held stage
SWEEP = (10, 1e3, 1e9)  # .noise points a decade, first and last frequency
GRID_TOP = 1e8
# The white part is read at WHITE_AT less the device's own flicker vector there. Higher up, the
# body resistors' noise of the wide tails rises as f^2 through the junctions: 0.7% of the channel's
# at 3.2 GHz, 7% at 10 GHz.
WHITE_AT = 10 ** 8.5

GROUPS = (
    ("tails", r"xtail\w*"),
    ("heads", r"xhead\w*"),
    ("core inverters", r"x[np]a[pn]"),
    ("cross-coupled pairs", r"x[np]l[pn]"),
)
RAILS = ("vsn", "vdp", "vdd", "vss")  # shared by the five stages and held by the rail switches
TWINS = {"outp": "outn", "outn": "outp", "inp": "inn", "inn": "inp"}

# LEFT OUT
# Estimates, each a noise into outp weighed with outp's h. An on band switch's 4kTR reaches outp
# through its capacitor as the current C dv/dt, whose phase is that of v weighed with C h', so it
# gives 4kT R C^2 <h'^2>; summed over the four bits (6 to 48 fF behind 820 to 95 ohm at tt) R C^2
# is 4.2e-25 F^2 ohm. An off plate's xhigh poly resistor, silent in .noise, puts at most 4kT/R into
# outp, all four bits together 4kT / 20 kohm. A tap's input devices reach the ring node only
# through their gate-drain overlap, about 0.3 fF of the 4 fF on their own drain, and are a sixth
# of the core's size.
SWITCH_RC2 = 4.2e-25
PLATE_OHMS = 20e3
TAP_FRACTION = (0.3 / 4) ** 2 / 6   # of the core inverters' share
BOLTZMANN = 1.380649e-23


# NETLIST

def stage_copy(text, name, extra_ports=(), extra_lines=()):
    """The ring's stage under a new name, with internal nodes as extra ports and extra lines."""
    ports, body = lines.subcircuit(text, STAGE)
    nodes = {field.lower() for line in body for field in line.split()[1:]}
    for port in extra_ports:
        if port.lower() not in nodes:
            raise BenchError(f"{STAGE} has no node {port}")
    head = f".subckt {name} {' '.join(ports + list(extra_ports))}"
    return "\n".join([head, *body, *extra_lines, f".ends {name}", ""]), ports, body


def first_stage(text):
    """(ring ports, name and terminals of the ring's first stage instance, ring body)."""
    ports, body = lines.subcircuit(text, RING)
    stages = [line.split() for line in body if line.split()[0][:1].lower() == "x" and line.split()[-1].lower() == STAGE]
    if len(stages) != STAGES:
        raise BenchError(f"{RING} holds {len(stages)} stages, not {STAGES}")
    return ports, stages[0][0], stages[0][1:-1], body


def kick_lines(pulses, width=KICK_WIDTH):
    """A current source into each kicked node, a triangle of `width` for each (time, charge)."""
    out = []
    for node in sorted(pulses):
        points = [(0.0, 0.0)]
        for at, charge in sorted(pulses[node]):
            peak = 2 * charge / width
            points += [(at - width / 2, 0.0), (at, peak), (at + width / 2, 0.0)]
        if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
            raise BenchError(f"kicks into {node} overlap")
        # a measuring stimulus on stage 1's own node, not a part of the ring
        out.append(f"Ikick_{node} vss {node} PWL(" + " ".join(f"{t:.9e} {i:.6e}" for t, i in points) + ")")
    return out


def check_resolved(time, kicks, width=KICK_WIDTH):
    """Refuse a transient that stepped over a kick: ngspice drops a PWL corner closer to the one
    before it than about a twentieth of the largest step, and the kick's charge with it."""
    time = np.asarray(time, dtype=float)
    for at in np.asarray(kicks, dtype=float):
        index = np.searchsorted(time, at)
        near = [abs(time[i] - at) for i in (index - 1, index) if 0 <= i < time.size]
        if not near or min(near) > 0.01 * width:
            raise BenchError(f"the transient has no time point at the kick of {at * 1e9:.4f} ns, so its "
                             f"charge was not delivered")


def kicked_ring(text, pulses):
    """The ring as a new subcircuit whose first stage carries the kick sources."""
    stage, ports, _ = stage_copy(text, KICKED_STAGE, extra_lines=kick_lines(pulses) if pulses else ())
    ring_ports, name, _, body = first_stage(text)
    copied = []
    for line in body:
        fields = line.split()
        if fields[0] == name:
            line = " ".join(fields[:-1] + [KICKED_STAGE])
        copied.append(line)
    return stage + "\n".join([f".subckt {KICKED_RING} {' '.join(ring_ports)}", *copied, f".ends {KICKED_RING}", ""])


def stage_vectors(text):
    """{stage 1 terminal: vector of the ring deck} for every held node of the stage, ns and ps included."""
    ring_ports, name, terminals, _ = first_stage(text)
    stage_ports, _ = lines.subcircuit(text, STAGE)
    if len(terminals) != len(stage_ports):
        raise BenchError(f"stage instance {name} has {len(terminals)} terminals, not {len(stage_ports)}")
    outside = dict(zip([p.lower() for p in ring_ports], RING_NODES))
    if len(ring_ports) != len(RING_NODES):
        raise BenchError(f"{RING} has {len(ring_ports)} ports, the deck connects {len(RING_NODES)}")
    found = {}
    for port, node in zip(stage_ports, terminals):
        node = node.lower()
        top = outside.get(node)
        found[port.lower()] = None if top == "0" else (f"v({top})" if top else f"v(xring.{node})")
    for node in ("ns", "ps"):
        found[node] = f"v(xring.{name.lower()}.{node})"
    return found


def edge_vectors():
    return [f"v(xring.{side}{k})" for k in range(1, STAGES + 1) for side in "pn"]


def read_kicks(path, kicks, width=KICK_WIDTH):
    """Crossing trains of a kick run's wrdata file, refused unless every kick was simulated."""
    wave = ring.read_wrdata(path, edge_vectors())
    check_resolved(wave["time"], kicks, width)
    return series_of(wave)


# EDGES

def series_of(wave):
    """Crossing trains of every stage's differential output, rising and falling, stage 1 rising first."""
    t = wave["time"]
    found = []
    for k in range(1, STAGES + 1):
        v = wave[f"v(xring.p{k})"] - wave[f"v(xring.n{k})"]
        found += [ring.crossing_times(t, v, 0.0, "rise"), ring.crossing_times(t, v, 0.0, "fall")]
    return found


def mean_period(edges, start=0.0):
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise BenchError(f"only {edges.size} crossings after {start * 1e9:.2f} ns, too few for a period")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def kick_steps(series, kicks, period, recover=RECOVER, window=WINDOW, min_edges=MIN_EDGES, curvature=True,
               guard=GUARD):
    """Edge delay of each kick, by a fit of every train before and after it.

    Each train's crossings near a kick are fitted as its own offset plus a common period, a common
    curvature for the ring's slow drift, and a common delay after the kick. Edges within `recover`
    cycles after a kick, while the amplitude recovers, are left out, as are those within `guard`
    cycles before it and everything beyond the kicks on either side. Returns arrays of the delay
    (s, positive later), the kick's time after the last rising crossing of the first train before
    it (s), and the fit's residual rms (s).
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size == 0 or np.any(np.diff(kicks) <= 0) or not np.all(np.isfinite(kicks)):
        raise BenchError("kick times must be finite and increasing")
    if not (math.isfinite(period) and period > 0):
        raise BenchError(f"period {period!r} is not positive")
    trains = [np.asarray(s, dtype=float) for s in series]
    if not trains or any(s.ndim != 1 or not np.all(np.isfinite(s)) for s in trains):
        raise BenchError("crossing trains must be finite 1-D arrays")
    delays, phases, scatter = [], [], []
    for j, kick in enumerate(kicks):
        low = max(kicks[j - 1] + recover * period if j else -math.inf, kick - window * period)
        high = min(kicks[j + 1] if j + 1 < kicks.size else math.inf, kick + (recover + window) * period)
        rows, times, sides = [], [], []
        used = 0
        for index, train in enumerate(trains):
            before = train[(train >= low) & (train < kick - guard * period)]
            after = train[(train >= kick + recover * period) & (train < high)]
            if index == 0:
                earlier = train[train < kick]
                if earlier.size == 0:
                    raise BenchError(f"kick at {kick * 1e9:.3f} ns: no reference crossing before it")
                reference = earlier[-1]
            if before.size == 0 or after.size == 0:
                continue
            edges = np.concatenate([before, after])
            rows += [(used, round((t - edges[0]) / period)) for t in edges]
            times += list(edges)
            sides += [0] * before.size + [1] * after.size
            used += 1
        if used == 0 or sides.count(0) < min_edges or sides.count(1) < min_edges:
            raise BenchError(f"kick at {kick * 1e9:.3f} ns: {sides.count(0)} crossings before it and "
                             f"{sides.count(1)} after it, {min_edges} needed on each side")
        columns = used + (3 if curvature else 2)
        matrix = np.zeros((len(rows), columns))
        for r, ((train, cycle), side, at) in enumerate(zip(rows, sides, times)):
            matrix[r, train] = 1.0
            matrix[r, used] = cycle
            matrix[r, used + 1] = side
            if curvature:
                matrix[r, used + 2] = ((at - kick) / period) ** 2
        solution, _, rank, _ = np.linalg.lstsq(matrix, np.array(times), rcond=None)
        if rank < columns:
            raise BenchError(f"kick at {kick * 1e9:.3f} ns: the crossings around it do not fix a step")
        residual = np.array(times) - matrix @ solution
        dof = max(len(rows) - columns, 1)
        delays.append(solution[used + 1])
        phases.append(float((kick - reference) % solution[used]))
        scatter.append(float(math.sqrt(np.sum(residual ** 2) / dof)))
    return np.array(delays), np.array(phases), np.array(scatter)


def response(delays, period, charges):
    """Phase step per charge in rad/C: a later edge is a phase lag."""
    charges = np.asarray(charges, dtype=float)
    if not np.all(np.isfinite(charges)) or np.any(charges == 0):
        raise BenchError(f"kick charges {charges!r} are not charges")
    return -2 * math.pi * np.asarray(delays, dtype=float) / period / charges


def check_measurable(node, delays, scatter, measurable=MEASURABLE):
    """Refuse a node whose kicks left no step above the fits' scatter."""
    largest = float(np.max(np.abs(delays))) if np.size(delays) else 0.0
    floor = float(np.median(scatter)) if np.size(scatter) else math.inf
    if not largest > measurable * floor:
        raise BenchError(f"kicks into {node} left no measurable step: largest {largest * 1e15:.3g} fs against "
                         f"a fit scatter of {floor * 1e15:.3g} fs")
    return largest / floor


def kick_plan(reference, period, start, count, nodes=NODES, spacing=SPACING, budget=None):
    """(time, node) of every kick, the nodes in turn, the first a cycle or more after start.

    With `count` a number, each kick comes `spacing` cycles and a step of the cycle after the one
    before, so that each node's `count` kicks fall evenly over the cycle, each node a step after the
    one before. With `count` a sequence of phases (fractions of the cycle after the reference's
    crossing, rising), every node is kicked at each of them in turn, the kicks `spacing` cycles
    apart plus the step to the next phase. More than `budget` kicks in all are refused.
    """
    if not (math.isfinite(period) and period > 0):
        raise BenchError("a kick plan needs a period")
    first = reference + math.ceil((start - reference) / period + 1) * period
    if np.ndim(count) == 0:
        if not count > 0:
            raise BenchError("a kick plan needs a count")
        total = int(count) * len(nodes)
        times = [first + j * (spacing + 1 / total) * period for j in range(total)]
    else:
        phases = check_phases(count, 1.0, "kick phases")
        total = phases.size * len(nodes)
        times = [first + (j * spacing + phases[j // len(nodes)]) * period for j in range(total)]
    if budget is not None and total > budget:
        raise BenchError(f"the plan holds {total} kicks, more than the {budget} allowed")
    return [(at, nodes[j % len(nodes)]) for j, at in enumerate(times)]


def check_phases(phases, period, what="phases"):
    """The phases as an array, refused unless finite, rising, distinct and within one period."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 3:
        raise BenchError(f"{what}: three or more phases needed")
    if not np.all(np.isfinite(phases)) or np.any(np.diff(phases) <= 0):
        raise BenchError(f"{what} must be finite and rising")
    if phases[0] < 0 or phases[-1] >= period:
        raise BenchError(f"{what} must lie within one period of {period:g}")
    return phases


def slope_density(wave, vectors, reference, period, nodes=NODES, grid=PLAN_GRID, floor=PLAN_FLOOR,
                  smooth=PLAN_SMOOTH):
    """(phases as fractions of the cycle, density) over the cycle after the reference crossing:
    `floor` even, the rest the mean of the kicked nodes' |dv/dt|, each over its own mean, averaged
    over `smooth` of a cycle about each phase."""
    t = np.asarray(wave["time"], dtype=float)
    if not (math.isfinite(period) and period > 0):
        raise BenchError(f"period {period!r} is not positive")
    if not 0 < floor < 1:
        raise BenchError(f"the even share {floor!r} of the plan must lie between 0 and 1")
    if not 0 <= smooth < 0.5:
        raise BenchError(f"the plan's smoothing {smooth!r} must be under half a cycle")
    if not (t.size > 1 and t[0] <= reference and reference + period <= t[-1]):
        raise BenchError("the waveform does not hold the cycle that the plan is read from")
    fractions = np.arange(grid) / grid
    parts = []
    for node in nodes:
        vector = vectors.get(node)
        if vector is None or vector not in wave:
            raise BenchError(f"no waveform of {node} for the kick plan")
        values = np.asarray(wave[vector], dtype=float)
        if values.shape != t.shape or not np.all(np.isfinite(values)):
            raise BenchError(f"the waveform of {node} is not finite or does not match the time")
        v = np.interp(reference + period * fractions, t, values)
        slope = np.abs(np.roll(v, -1) - np.roll(v, 1))
        if not np.mean(slope) > 0:
            raise BenchError(f"{node} does not move over the cycle, so it gives the plan no edges")
        parts.append(slope / np.mean(slope))
    slopes = np.mean(parts, axis=0)
    width = int(round(smooth * grid))
    if width > 1:
        slopes = np.mean([np.roll(slopes, shift) for shift in range(-(width // 2), width - width // 2)], axis=0)
    return fractions, floor + (1 - floor) * slopes


def phase_plan(fractions, density, count):
    """`count` phases (fractions of the cycle), each holding an equal share of the density."""
    fractions = check_phases(fractions, 1.0, "density phases")
    density = np.asarray(density, dtype=float)
    if density.shape != fractions.shape or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise BenchError("the plan's density must be positive, finite and match its phases")
    if int(count) != count or count < 3:
        raise BenchError(f"a plan of {count!r} phases: three or more whole phases needed")
    # the density holds from each grid phase to the next, the last to the end of the cycle
    edges = np.append(fractions, 1.0)
    cumulative = np.concatenate([[0.0], np.cumsum(density * np.diff(edges))])
    return np.interp((np.arange(count) + 0.5) / count * cumulative[-1], cumulative, edges)


def periodic_pchip(phase, h, period, at):
    """h at `at` from its samples at sorted phases, by a periodic shape-preserving cubic (PCHIP):
    between samples it never leaves their range, so a narrow peak is neither cut below its own
    samples, as a straight line between coarse samples cuts it, nor overshot."""
    from scipy.interpolate import PchipInterpolator

    phase = check_phases(phase, period, "kick phases")
    h = np.asarray(h, dtype=float)
    if h.shape != phase.shape or not np.all(np.isfinite(h)):
        raise BenchError("h must be finite, one value at each phase")
    at = np.asarray(at, dtype=float)
    if not np.all(np.isfinite(at)):
        raise BenchError("the phases to read h at must be finite")
    wrap = min(3, phase.size)
    x = np.concatenate([phase[-wrap:] - period, phase, phase[:wrap] + period])
    y = np.concatenate([h[-wrap:], h, h[:wrap]])
    return PchipInterpolator(x, y)(np.mod(at, period))


# SYMMETRY

def symmetry(wave, period, start):
    """Largest departure in V of every stage's outputs from stage 1's, shifted by their delay, and
    of stage 1's outn from its outp half a cycle later, over the cycles after start."""
    t = wave["time"]
    reference = wave["v(xring.p1)"]
    rises = ring.crossing_times(t, reference - wave["v(xring.n1)"], 0.0, "rise", start)
    if rises.size < 3:
        raise BenchError("too few cycles after the start for the symmetry check")
    span = (t >= rises[0]) & (t <= rises[-1] - period)
    shifts, departures = {}, {}
    for k in range(2, STAGES + 1):
        own = ring.crossing_times(t, wave[f"v(xring.p{k})"] - wave[f"v(xring.n{k})"], 0.0, "rise", rises[0])
        if own.size == 0:
            raise BenchError(f"stage {k} does not cross after {rises[0] * 1e9:.2f} ns")
        shift = float((own[0] - rises[0]) % period)
        shifts[k] = shift
        departures[k] = max(float(np.max(np.abs(np.interp(t[span] + shift, t, wave[f"v(xring.{side}{k})"])
                                                 - wave[f"v(xring.{side}1)"][span]))) for side in "pn")
    half = float(np.max(np.abs(np.interp(t[span] + period / 2, t, wave["v(xring.p1)"]) - wave["v(xring.n1)"][span])))
    return shifts, departures, half


# NOISE

def stage_devices(body):
    """{name: (drain, source, terminals and sizes)} of every MOSFET of the stage."""
    found = {}
    for line in body:
        fields = line.split("$")[0].split()
        if len(fields) < 6 or fields[0][:1].lower() != "x" or "fet" not in fields[5].lower():
            continue
        found[fields[0].lower()] = (fields[1].lower(), fields[3].lower(), tuple(f.lower() for f in fields[1:]))
    if not found:
        raise BenchError(f"{STAGE} holds no MOSFET")
    return found


def group_of(device):
    for group, pattern in GROUPS:
        if re.fullmatch(pattern, device):
            return group
    return None


def noise_devices(devices, nodes=NODES):
    """{name: (drain, source, weight)} of the devices with a terminal on a kicked node or its twin.

    A device on outn has a twin on outp, the same device with the sides swapped, which stands for
    both with weight 2. The others on the kicked nodes count once.
    """
    kicked = set(nodes) | {TWINS[n] for n in nodes if n in TWINS}
    swapped = {}
    for name, (_, _, terminals) in devices.items():
        swapped[tuple(TWINS.get(t, t) for t in terminals[:4]) + terminals[4:]] = name
    chosen = {}
    for name, (drain, source, terminals) in devices.items():
        if drain not in kicked and source not in kicked:
            continue
        if group_of(name) is None:
            raise BenchError(f"device {name} of {STAGE} is on a kicked node but in no group")
        twin = swapped.get(terminals)
        sided = {drain, source} & {"outp", "outn"}
        if not sided:
            chosen[name] = (drain, source, 1)
            continue
        if twin is None or twin == name:
            raise BenchError(f"device {name} of {STAGE} has no twin on the other side")
        if "outp" in sided:
            chosen[name] = (drain, source, 2)
    return chosen


def sensed(devices, nodes=NODES):
    """The devices on a kicked node or its twin, each of which the held deck reads on ns or ps."""
    kicked = set(nodes) | {TWINS[n] for n in nodes if n in TWINS}
    found = []
    for name, (drain, source, _) in devices.items():
        if {drain, source} & kicked:
            if not {drain, source} & {"ns", "ps"}:
                raise BenchError(f"device {name} of {STAGE} touches neither ns nor ps, where the held deck reads")
            found.append(name)
    return found


def node_response(isf, node):
    """h of one node at the bias points; a rail counts zero."""
    if node in RAILS:
        return 0.0
    if node not in isf:
        raise BenchError(f"no impulse sensitivity measured on node {node}")
    return np.asarray(isf[node], dtype=float)


def combine(isf, devices, white, flicker, freq, f_ring, stages=STAGES):
    """S_y(f) of each device, its one-sided df/f spectrum in 1/Hz, for all stages.

    isf: {node: h at the bias points, rad/C}; devices: {name: (drain, source, weight)}; white:
    {name: drain-current noise at the bias points, A^2/Hz}; flicker: {name: (points, freq) array of
    the excess over the white part}. White noise gives <h^2 S_w> / (2 pi f)^2 and flicker
    <h sqrt(S_f)>^2 / (2 pi f)^2 in phase, with <> the mean over the cycle.
    """
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 2 or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise BenchError("the noise grid must be positive and rising")
    if not (math.isfinite(f_ring) and f_ring > 0):
        raise BenchError(f"ring frequency {f_ring!r} is not positive")
    found = {}
    for name, (drain, source, weight) in devices.items():
        if name not in white or name not in flicker:
            raise BenchError(f"no noise read for device {name}")
        h = node_response(isf, drain) - node_response(isf, source)
        s_white = np.asarray(white[name], dtype=float)
        s_flicker = np.asarray(flicker[name], dtype=float)
        points = s_white.size
        h = np.broadcast_to(h, (points,))
        if s_white.ndim != 1 or s_flicker.shape != (points, freq.size):
            raise BenchError(f"device {name}: noise does not match the bias points and grid")
        finite = np.all(np.isfinite(s_white)) and np.all(np.isfinite(s_flicker))
        if not finite or np.any(s_white < 0) or np.any(s_flicker < 0):
            raise BenchError(f"device {name}: noise must be finite and not negative")
        white_part = np.mean(h ** 2 * s_white)
        flicker_part = np.mean(h[:, None] * np.sqrt(s_flicker), axis=0) ** 2
        phase = stages * weight * (white_part + flicker_part) / (2 * math.pi * freq) ** 2
        found[name] = phase * freq ** 2 / f_ring ** 2
    return found


def group_spectra(per_device):
    groups = {}
    for name, values in per_device.items():
        group = group_of(name)
        if group is None:
            raise BenchError(f"device {name} is in no group")
        groups[group] = groups.get(group, 0.0) + values
    return groups


def device_of(vector, instance="xstage"):
    match = re.match(rf"onoise(?:_r|\.[a-z]+)?\.{instance}\.([a-z0-9_]+)(?:\.|$)", vector.lower())
    return match.group(1) if match else None


def device_spectra(path):
    """(frequencies, {device: drain-current noise power, A^2/Hz}, {device: 1overf power}) of one held point."""
    columns = tuning.read_spectra(path)
    freq = columns.pop("frequency")
    total = columns.pop("onoise_spectrum")
    columns.pop("inoise_spectrum", None)
    power, flicker = {}, {}
    for name in tuning.usable_sources(columns)[0]:
        device = device_of(name)
        values = np.asarray(columns[name], dtype=float)
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise BenchError(f"{path}: vector {name} is not a noise spectrum")
        if device is None:
            continue
        power[device] = power.get(device, 0.0) + values ** 2
        if name.endswith(".1overf"):
            flicker[device] = flicker.get(device, 0.0) + values ** 2
    if not power:
        raise BenchError(f"{path}: no device spectra")
    summed = sum(power.values())
    if np.any(np.abs(summed / np.maximum(total ** 2, np.finfo(float).tiny) - 1) > 0.02):
        raise BenchError(f"{path}: device spectra do not add to the total")
    return freq, power, flicker


def white_index(freq, white_at=WHITE_AT):
    index = np.nonzero(np.isclose(np.asarray(freq, dtype=float), white_at, rtol=1e-6))[0]
    if index.size != 1:
        raise BenchError(f"the noise sweep holds no point at {white_at:g} Hz")
    return int(index[0])


def split(freq, power, own_flicker, grid_top=GRID_TOP, white_at=WHITE_AT):
    """(grid, white value, flicker excess on the grid) of one spectrum, the white value read at
    white_at less the device's own flicker there."""
    freq = np.asarray(freq, dtype=float)
    index = white_index(freq, white_at)
    keep = freq <= grid_top * (1 + 1e-9)
    white = max(float(power[index] - own_flicker[index]), 0.0)
    return freq[keep], white, np.maximum(np.asarray(power)[keep] - white, 0.0)


def held_noise(paths, devices):
    """(grid, white, flicker, flicker share of the reading at WHITE_AT) of every device at each held point.

    white maps a device to its white drain-current noise at each point (A^2/Hz), flicker to a
    (points, grid) array of its excess over that. The share is that of all the devices' own
    flicker vectors in all their readings at WHITE_AT.
    """
    white, flicker, grid = {}, {}, None
    summed, flickering = 0.0, 0.0
    for k, path in enumerate(paths):
        freq, power, own = device_spectra(path)
        missing = sorted(n for n in devices if n not in power or n not in own)
        if missing:
            raise BenchError(f"{path}: no spectrum or no flicker vector of {', '.join(missing)}")
        index = white_index(freq)
        for name in devices:
            grid, level, excess = split(freq, power[name], own[name])
            white.setdefault(name, np.zeros(len(paths)))[k] = level
            flicker.setdefault(name, np.zeros((len(paths), grid.size)))[k] = excess
            summed += power[name][index]
            flickering += own[name][index]
    return grid, white, flicker, flickering / summed


# DECKS

def ring_deck(corner, subcircuits, current, band, saved, stop, step, out_path, title):
    """The ring on a kit mirror at the tuning current, lines shorted, from the ring bench's start state."""
    vdd = corner.vdd
    parts = [f"{title}\n", corner.includes(), subcircuits, f"Vdd vdd 0 {vdd}\n",
             f"Vring_en_src ring_en_src 0 {vdd}\n", ring._buffer("bring_en", "ring_en_src", "ring_en"),
             f"Vshort_src short_src 0 {vdd}\n", ring._buffer("bshort", "short_src", "short")]
    for k in range(4):
        level = vdd if (band >> k) & 1 else 0
        parts += [f"Vb{k}_src b{k}_src 0 {level:g}\n", ring._buffer(f"bb{k}", f"b{k}_src", f"b{k}")]
    parts += ring.start_state(vdd)
    parts += [f"Iref sref 0 {current:.6e}\n",
              ring._device("Xsd", "sref", "sref", "vdd", "vdd", "pfet_01v8", 160, 4),
              ring._device("Xsm", "itune", "sref", "vdd", "vdd", "pfet_01v8", 160, 4),
              f"Xring {' '.join(RING_NODES)} {KICKED_RING}\n",
              ring._device("Xpump", "irep", "irep", "vdd", "vdd", "pfet_01v8", 14, 2),
              "Xpre ck_div 0 0 vdd vdd pre_in sky130_fd_sc_hd__inv_2\n",
              "Xob ck_out 0 0 vdd vdd ob_in sky130_fd_sc_hd__inv_4\n",
              ".control\n" + common.CONTROL_PREAMBLE,
              f"set wr_singlescale\nset wr_vecnames\noption numdgt=9\noption temp={corner.temp:g}\n",
              "save " + " ".join(saved) + "\n",
              f"tran {step:.4e} {stop:.5e} 0 {step:.4e}\n",
              f"wrdata {out_path} " + " ".join(saved) + "\n", ".endc\n.end\n"]
    return "".join(parts)


def held_deck(corner, subcircuit, ports, points, out_dir, sweep=SWEEP):
    """One stage at each bias point, every terminal held at its value, for .noise.

    A measuring fixture at frozen bias: ideal sources hold the nodes, so each device's noise
    current flows whole into the sources of the nodes it touches. ns and ps are read through 0 V
    sources whose currents sum at v(sense); no device touches both.
    """
    held = [p for p in ports if p != "vss"]
    names = {p: f"h_{p}" for p in held}
    parts = [f"rentrack ring stage held at its cycle's bias points, {corner.name}\n", corner.includes(), subcircuit]
    for port in held:
        level = points[0][port]
        if port in ("ns", "ps"):
            parts.append(f"Vhold_{port} hold_{port} 0 dc {level:.6f}\nVsense_{port} hold_{port} h_{port} 0\n")
        else:
            parts.append(f"Vhold_{port} h_{port} 0 dc {level:.6f}{' ac 1' if port == 'vdd' else ''}\n")
    parts.append("Hsense_ns sense_ns 0 Vsense_ns 1\nHsense sense sense_ns Vsense_ps 1\n")
    terminals = [names.get(p, "0") for p in ports]
    parts.append(f"Xstage {' '.join(terminals)} {HELD_STAGE}\n")
    # KLU gives wrong .noise results, so this deck keeps the default solver
    parts.append(".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n")
    parts.append(f"option temp={corner.temp:g}\n")
    per_decade, start, stop = sweep
    for k, point in enumerate(points):
        parts += [f"alter vhold_{port} dc={point[port]:.6f}\n" for port in held]
        parts.append(f"noise v(sense) vhold_vdd dec {int(per_decade)} {start:g} {stop:g} 1\n")
        parts.append(f"setplot noise1\nwrdata {out_dir}/noise{k}.txt all\ndestroy all\n")
    parts.append(".endc\n.end\n")
    return "".join(parts)


# RUNS

def bias_points(wave, vectors, reference, period, count=POINTS):
    """Every held node's value at `count` times evenly over the cycle after the reference crossing."""
    t = wave["time"]
    if reference + period > t[-1]:
        raise BenchError("the bias run ends within the cycle read for the bias points")
    times = reference + period * np.arange(count) / count
    points = [{} for _ in range(count)]
    for port, vector in vectors.items():
        values = np.zeros(count) if vector is None else np.interp(times, t, wave[vector])
        for k in range(count):
            points[k][port] = float(values[k])
    return times - reference, points


def _in_parallel(jobs):
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(lambda job: job(), jobs))


def run(corner, band, code, tag="isf", *, scale=1.0, kicks_per_node=KICKS_PER_NODE, plan="slopes",
        points=POINTS, budget=KICK_BUDGET, steps_per_cycle=STEPS_PER_CYCLE):
    """Free-running S_y(f) of the five stages' own devices, by kicks and .noise at the cycle's bias points.

    plan "slopes" places each node's `kicks_per_node` phases by the bias run's slopes (slope_density),
    "even" spreads them evenly; every node is kicked at the same phases. More than `budget` kicks
    in all are refused.
    """
    if plan not in ("slopes", "even"):
        raise BenchError(f"unknown kick plan {plan!r}: slopes or even")
    begin = common.cpu_seconds()
    folder = corner.workdir(tag)
    text = lines.netlist_text(corner.netlist)
    current = lines.tuning_current(corner, band, code, folder / "current")

    # BIAS RUN
    vectors = stage_vectors(text)
    if (vectors["outp"], vectors["outn"]) != ("v(xring.p1)", "v(xring.n1)"):
        raise BenchError(f"the ring's first stage drives {vectors['outp']} and {vectors['outn']}, not p1 and n1")
    edges = edge_vectors()
    saved = list(dict.fromkeys(edges + [v for v in vectors.values() if v]))
    guess = ring.expected_mhz(corner.process, band, current, corner.temp) * 1e6
    stop = SETTLE + 1.3 * BIAS_CYCLES / guess
    bias_dir = folder / "bias"
    deck = ring_deck(corner, kicked_ring(text, {}), current, band, saved, stop, 1 / (steps_per_cycle * guess),
                     bias_dir / "bias.txt", f"rentrack ring bias run for isf, {corner.name}, band {band}, code {code}")
    common.run_ngspice(deck, bias_dir, "bias")
    wave = ring.read_wrdata(bias_dir / "bias.txt", saved)
    trains = series_of(wave)
    period = mean_period(trains[0], SETTLE)
    f_ring = 1 / period
    rises = trains[0][trains[0] >= SETTLE]
    shifts, departures, half = symmetry(wave, period, SETTLE)
    reference = float(rises[-2])
    phases, points = bias_points(wave, vectors, reference, period, points)
    if plan == "slopes":
        planned = phase_plan(*slope_density(wave, vectors, reference, period), kicks_per_node)
    else:
        planned = np.arange(kicks_per_node) / kicks_per_node

    # KICKS AND HELD STAGE
    kicks = kick_plan(float(rises[-1]), period, stop, planned, budget=budget)
    kick_times = np.array([t for t, _ in kicks])
    charges = np.array([CHARGES[node] * scale for _, node in kicks])
    pulses = {}
    for (at, node), charge in zip(kicks, charges):
        pulses.setdefault(node, []).append((at, charge))
    kick_dir, held_dir = folder / "kick", folder / "held"
    kick_stop = kick_times[-1] + (RECOVER + WINDOW + 0.5) * period
    step = period / steps_per_cycle
    title = f"rentrack ring kicks for isf, {corner.name}, band {band}, code {code}"
    kick_deck = ring_deck(corner, kicked_ring(text, pulses), current, band, edges, kick_stop, step,
                          kick_dir / "kick.txt", title)
    held, ports, body = stage_copy(text, HELD_STAGE, extra_ports=("ns", "ps"))
    held_text = held_deck(corner, held, [p.lower() for p in ports] + ["ns", "ps"], points, held_dir)
    _in_parallel([lambda: common.run_ngspice(kick_deck, kick_dir, "kick"),
                  lambda: common.run_ngspice(held_text, held_dir, "held")])

    # IMPULSE SENSITIVITY
    delays, kick_phases, scatter = kick_steps(read_kicks(kick_dir / "kick.txt", kick_times), kick_times, period)
    isf, at_points, margins = {}, {}, {}
    names = np.array([node for _, node in kicks])
    for node in NODES:
        mine = names == node
        margins[node] = check_measurable(node, delays[mine], scatter[mine])
        h = response(delays[mine], period, charges[mine])
        order = np.argsort(kick_phases[mine])
        isf[node] = dict(phase=kick_phases[mine][order], h=h[order])
        at_points[node] = periodic_pchip(isf[node]["phase"], isf[node]["h"], period, phases)

    # NOISE AT THE BIAS POINTS
    devices = stage_devices(body)
    chosen = noise_devices(devices)
    read = sensed(devices)
    grid, white, flicker, flicker_share = held_noise([held_dir / f"noise{k}.txt" for k in range(len(points))], read)
    per_device = combine(at_points, chosen, white, flicker, grid, f_ring)
    groups = group_spectra(per_device)
    fractional = sum(groups.values())
    silent = {name: np.zeros_like(values) for name, values in flicker.items()}
    white_only = group_spectra(combine(at_points, chosen, white, silent, grid, f_ring))
    white_groups = {group: float(values[0]) for group, values in white_only.items()}

    # the outn half read directly, h(outn) being h(outp) half a cycle later
    later = periodic_pchip(isf["outp"]["phase"], isf["outp"]["h"], period, phases + period / 2)
    mirrored = dict(at_points, outn=later)
    outn_half = {n: devices[n][:2] + (1,) for n in read if "outn" in devices[n][:2]}
    outp_half = {n: c[:2] + (1,) for n, c in chosen.items() if c[2] == 2}
    direct = sum(combine(mirrored, outn_half, white, flicker, grid, f_ring).values())
    doubled = sum(combine(at_points, outp_half, white, flicker, grid, f_ring).values())

    simulated = stop + kick_stop
    result = dict(freq=grid, fractional=fractional, groups=groups, devices=per_device, f_ring=f_ring, isf=isf,
                  kicks=len(kicks), plan=plan, planned=planned, simulated=simulated, band=band, code=code, current=current, scale=scale,
                  steps_per_cycle=steps_per_cycle, margins=margins, scatter=float(np.median(scatter)),
                  symmetry=(shifts, departures, half), outn_ratio=direct / doubled, flicker_share=flicker_share,
                  points=len(points), white=white, chosen=chosen, h_points=at_points, white_groups=white_groups)
    user, system = common.cpu_seconds()
    result["cpu"] = user + system - sum(begin)
    result["text"] = describe(result, corner)
    return result


def reference(corner, band, code, tag="isf_reference", *, kicks_per_node=REFERENCE_KICKS, points=REFERENCE_POINTS):
    """The dense reference that the product run's placement is judged against, a one-off outside CI
    (make isf-reference): `kicks_per_node` kicks evenly over the cycle on each node, no budget, and
    .noise at `points` bias points."""
    if kicks_per_node < 2 * KICKS_PER_NODE or points < POINTS:
        raise BenchError(f"a dense reference needs {2 * KICKS_PER_NODE} or more kicks a node and "
                         f"{POINTS} or more bias points")
    return run(corner, band, code, tag, kicks_per_node=kicks_per_node, plan="even", points=points, budget=None)


def slope_power(phase, h, period):
    """<h'^2> over the cycle, in (rad/C/s)^2, from samples of h at sorted phases."""
    phase = np.asarray(phase, dtype=float)
    h = np.asarray(h, dtype=float)
    steps = np.diff(np.concatenate([phase, [phase[0] + period]]))
    if phase.size < 3 or np.any(steps <= 0):
        raise BenchError("the slope of h needs three or more distinct phases")
    slopes = np.diff(np.concatenate([h, [h[0]]])) / steps
    return float(np.sum(slopes ** 2 * steps) / period)


def left_out(result, temp):
    """Estimated white S_y of the devices left out, as fractions of the white S_y carried."""
    h_outp = result["h_points"]["outp"]
    four_kt = 4 * BOLTZMANN * (temp + 273.15)
    scale = STAGES * 2 / (2 * math.pi * result["f_ring"]) ** 2
    switches = four_kt * SWITCH_RC2 * slope_power(result["isf"]["outp"]["phase"], result["isf"]["outp"]["h"],
                                                  1 / result["f_ring"]) * scale
    plates = four_kt / PLATE_OHMS * np.mean(h_outp ** 2) * scale
    core = result["white_groups"]["core inverters"]
    carried = sum(result["white_groups"].values())
    return {"band switches": switches / carried, "plate resistors": plates / carried,
            "taps' devices": TAP_FRACTION * core / carried}


def describe(result, corner):
    """Lines that say what was simulated and what each group gives at the spot frequencies."""
    period = 1 / result["f_ring"]
    shifts, departures, half = result["symmetry"]
    charges = ", ".join(f"{CHARGES[node] * result['scale'] * 1e15:g} fC into {node}" for node in NODES)
    delays = ", ".join(f"{shifts[k] / period:.3f}" for k in sorted(shifts))
    planned = result["planned"]
    if result["plan"] == "slopes":
        steps = np.diff(np.append(planned, planned[0] + 1))
        where = (f"at the same {planned.size} phases on each node, placed by a density {PLAN_FLOOR * 100:.0f}% even "
                 f"and {100 - PLAN_FLOOR * 100:.0f}% the bias run's slopes of {', '.join(NODES)} over "
                 f"{PLAN_SMOOTH:.3f} of a cycle (steps of {np.min(steps):.3f} to {np.max(steps):.3f} cycles)")
    else:
        where = f"at the same {planned.size} phases on each node, evenly over the cycle"
    text = [f"ring stages' own device noise, an estimate: impulse sensitivity from {result['kicks']} kicks into "
            f"stage 1 in turn ({charges}, {KICK_WIDTH * 1e12:g} ps triangles) {where}, "
            f"{SPACING} cycles apart plus the step to the next phase, read from the crossings of all five stages; "
            f"{result['simulated'] * 1e9:.0f} ns of transient at {result['steps_per_cycle']} steps a cycle; "
            f".noise of one stage held at {result['points']} bias points evenly over the cycle, h carried onto "
            f"them from the kicks' phases by a periodic shape-preserving cubic (PCHIP)",
            f"band {result['band']}, code {result['code']}: tuning current {result['current'] * 1e6:.1f} uA on a kit "
            f"mirror, lines shorted, ring {result['f_ring'] / 1e6:.2f} MHz at {corner.temp:g} C; stages 2 to 5 follow "
            f"stage 1 within {max(departures.values()) * 1e3:.1f} mV at delays of {delays} cycles, and outn its "
            f"outp half a cycle later within {half * 1e3:.1f} mV"]
    peaks = ", ".join(f"{node} {np.max(np.abs(result['isf'][node]['h'])):.3g}" for node in NODES)
    margins = ", ".join(f"{node} {result['margins'][node]:.0f}" for node in NODES)
    text.append(f"impulse sensitivity, largest |h| in rad/C: {peaks}; largest step over the fits' scatter of "
                f"{result['scatter'] * 1e15:.2g} fs: {margins}")
    ratios = " and ".join(f"{tuning.at(result['freq'], result['outn_ratio'], f) * 100:.1f}% at {f / 1e3:g} kHz"
                          for f in SPOT)
    text.append(f"vsn and vdp count as rails (h = 0); each outp device stands for its outn twin, whose half read "
                f"directly with h(outn) half a cycle after h(outp) gives {ratios} of it; white part read at "
                f"{WHITE_AT / 1e6:.0f} MHz less the devices' own flicker vectors, "
                f"{result['flicker_share'] * 100:.2g}% of the reading there")
    freq = result["freq"]
    for f in SPOT:
        total = tuning.at(freq, result["fractional"], f)
        spot = {group: tuning.at(freq, s, f) for group, s in result["groups"].items()}
        parts = ", ".join(f"{group} {math.sqrt(value) * 1e9:.1f} ppb ({value / total * 100:.0f}%)"
                          for group, value in sorted(spot.items(), key=lambda item: -item[1]))
        text.append(f"at {f / 1e3:g} kHz: S_y of the five stages {math.sqrt(total) * 1e9:.1f} ppb of f per rtHz; "
                    f"{parts}")
    shares = left_out(result, corner.temp)
    text.append("left out by estimate, of the white S_y: "
                + ", ".join(f"{name} {share * 100:.2g}%" for name, share in shares.items()))
    text.append(f"isf cpu time: {result['cpu']:.1f} s (this process and its simulations)")
    return text
