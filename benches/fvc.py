#!/usr/bin/env python3

import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

F_REF = 40e6
ERRORS = (0.015, -0.015, 0.05, -0.05)
SIGN_BAND = 0.02                     # points counted by sign_errors and margin_mv
# The step follows the truncation error at a tolerance of 1 instead of 7. With 7 and a 0.1 ns
# ceiling the held difference at +-1.5% was 1 to 2 mV off a 0.02 ns reference run; at 1
# it is within 0.3 mV with fewer steps (FVC time step failure note).
MAXSTEP = 1e-9
WORKERS = 2
RESULT_LINE = re.compile(r"^RESULT\s+(\w+)\s+(\S+)\s*$")
NODE_LINE = re.compile(r"^v\((\S+)\)\[k\]\s*=\s*(\S+)\s*$")
FINISH_NAMES = ("tclk", "tdone", "vx", "vy", "vfast", "charge")
# The vectors the measurements read; keeping every node cost about 7% of a run's time, so only
# the start keeps them all, for its forks
SAVED = ("v(start)", "v(xfvc.cmpclk)", "v(done)", "v(xfvc.c2x)", "v(xfvc.c2y)", "v(faster)", "i(vdda)")
AFTER_DONE = 3e-9                    # the run stops this long after done rises
LAST_INTEGRATION = 15                # reference edge after the release that starts the last integration
SETTLE = 2.5e-9                      # still time before a fork, five time constants of C1's discharge
EDGE = 0.1e-9                        # rise and fall of every source

# Device bypass leaves a device unevaluated while its terminals stay put, as most of the logic
# does at any one step. It takes about a quarter off each run and moved the held differences at
# tt and over its mismatch samples by 0.35 mV at most, as much as a 0.8 ns step ceiling did.
CONTROL = common.CONTROL_PREAMBLE + "option trtol=1\noption bypass=1\n"


# MEASUREMENT

def parse_results(text, names):
    """Values echoed by one deck as 'RESULT name value'; every name must be there and numeric."""
    found = {}
    for line in text.splitlines():
        match = RESULT_LINE.match(line.strip())
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError as exc:
            raise common.BenchError(f"garbled value for {match.group(1)}: {match.group(2)}") from exc
    missing = [name for name in names if name not in found]
    if missing:
        raise common.BenchError(f"no value for {', '.join(missing)}")
    return found


def logic_level(volts, vdd):
    """A settled logic output as True or False; anything between 20% and 80% of vdd raises."""
    if volts is None or volts != volts:
        raise common.BenchError("logic output has no value")
    if volts >= 0.8 * vdd:
        return True
    if volts <= 0.2 * vdd:
        return False
    raise common.BenchError(f"logic output at {volts:.3f} V is not a level (vdd {vdd} V)")


def sign_errors(points, vdd):
    """Wrong signs of faster over the points within the sign band (faster expected when e > 0)."""
    checked = [p for p in points if abs(p["error"]) <= SIGN_BAND]
    if not checked:
        raise common.BenchError("no point inside the sign band")
    wrong = 0
    for point in checked:
        if point["error"] == 0:
            raise common.BenchError("a zero frequency error has no expected sign")
        if logic_level(point["vfast"], vdd) != (point["error"] > 0):
            wrong += 1
    return wrong


def margin_mv(points):
    """Smallest held difference V(C2x) - V(C2y) in the expected direction, in mV; negative when wrong."""
    checked = [p for p in points if abs(p["error"]) <= SIGN_BAND]
    if not checked:
        raise common.BenchError("no point inside the sign band")
    margins = []
    for point in checked:
        if point["error"] == 0:
            raise common.BenchError("a zero frequency error has no expected sign")
        sign = 1.0 if point["error"] > 0 else -1.0
        margins.append(sign * (point["vx"] - point["vy"]) * 1e3)
    return min(margins)


def conversion_ns(points):
    """Longest time from start rising to done rising over all points."""
    times = [(p["tdone"] - p["tstart"]) * 1e9 for p in points]
    if not times or min(times) <= 0:
        raise common.BenchError("done did not follow start")
    # Sixteen integrate-and-share cycles of two input periods each cannot finish sooner.
    if min(times) < 30 / F_REF * 1e9:
        raise common.BenchError(f"done rose {min(times):.0f} ns after start, before a conversion could end")
    return max(times)


def power_uw(points, vdd):
    """Mean supply power of the FVC over its conversions."""
    if not points:
        raise common.BenchError("no point to average")
    return sum(-p["iavg"] * vdd for p in points) / len(points) * 1e6


def joined_point(error, tstart, fork, finish):
    """One conversion on the start's time scale, from the shared start and a finish that began at fork.

    fork holds the fork's time and the supply charge from start to it; the finish's own charge
    up to done adds to it for the mean current over the conversion.
    """
    at = fork["time"]
    point = {"error": error, "tstart": tstart, "tclk": finish["tclk"] + at, "tdone": finish["tdone"] + at,
             "vx": finish["vx"], "vy": finish["vy"], "vfast": finish["vfast"]}
    if not tstart < at < point["tclk"] < point["tdone"]:
        raise common.BenchError(f"the fork at {at * 1e9:.1f} ns does not lie between start ({tstart * 1e9:.1f} ns) "
                                f"and the comparator clock ({point['tclk'] * 1e9:.1f} ns)")
    point["iavg"] = (fork["charge"] + finish["charge"]) / (point["tdone"] - tstart)
    return point


# STIMULUS

class Pulse(NamedTuple):
    """An ngspice pulse source: it leaves its first level at delay and returns once a period."""
    first: float
    second: float
    delay: float
    rise: float
    fall: float
    width: float
    period: float

    def _phase(self, t):
        return None if t < self.delay else (t - self.delay) % self.period

    def level(self, t):
        """The value at t, or None while the source moves between its levels."""
        phase = self._phase(t)
        if phase is None:
            return self.first
        if phase < self.rise or self.rise + self.width < phase < self.rise + self.width + self.fall:
            return None
        return self.second if phase <= self.rise + self.width else self.first

    def still(self, begin, end):
        """The level held from begin to end, or None if the source moves in between."""
        phase = self._phase(begin)
        if phase is None:
            following = self.delay
        elif phase <= self.rise + self.width:
            following = begin - phase + self.rise + self.width
        else:
            following = begin - phase + self.period
        return self.level(begin) if following > end else None

    def edges(self, until, away=True):
        """Times up to until at which the source starts to leave its first level, or to return to it."""
        offset = 0.0 if away else self.rise + self.width
        count = int((until - self.delay - offset) // self.period) + 1
        return [self.delay + offset + n * self.period for n in range(max(count, 0))]

    def seen_from(self, t):
        """The same waveform on a time scale that starts at t, where the source must be still."""
        phase = self._phase(t)
        if phase is None:
            return self._replace(delay=self.delay - t)
        if self.level(t) is None:
            raise common.BenchError(f"a source moves at {t * 1e9:.3f} ns, so no waveform can start there")
        if phase <= self.rise + self.width:
            return Pulse(self.second, self.first, self.rise + self.width - phase, self.fall, self.rise,
                         self.period - self.rise - self.width - self.fall, self.period)
        return self._replace(delay=self.period - phase)

    def spice(self):
        times = " ".join(f"{value * 1e9:.6f}n" for value in self[2:])
        return f"pulse({self.first:g} {self.second:g} {times})"


def stimulus(vdd, error):
    """The sources of one conversion with div at (1 + error) times the reference, to 0.1 ps."""
    tenth_ps = lambda seconds: round(seconds * 1e9, 4) * 1e-9  # noqa: E731
    period = tenth_ps(1.0 / F_REF)
    div_period = tenth_ps(period / (1.0 + error))
    return {
        "ref": Pulse(vdd, 0.0, 5e-9, EDGE, EDGE, tenth_ps(period / 2 - EDGE), period),
        "div": Pulse(vdd, 0.0, 12e-9, EDGE, EDGE, tenth_ps(div_period / 2 - EDGE), div_period),
        "start": Pulse(vdd, 0.0, 5.4e-9, EDGE, EDGE, 24.9e-9, 10e-6),
        "en": Pulse(0.0, vdd, 2e-9, EDGE, EDGE, 10e-6, 20e-6),
    }


def last_integration(sources):
    """The reference edge that starts the reference count's last integration.

    The drivers invert, so a source's first edge is a rising edge of its node. start is retimed
    on the next falling reference edge, and the count integrates on its odd rising edges from
    there. A fork after the last integration moved the held difference at -1.5% by 0.37 mV,
    since the div edges of the last integrate-and-share cycle still reach C2x through the halt.
    """
    ref, start = sources["ref"], sources["start"]
    launch = start.edges(start.delay)[0]
    release = next(t for t in ref.edges(launch + 2 * ref.period, away=False) if t > launch)
    rising = [t for t in ref.edges(release + (LAST_INTEGRATION + 1) * ref.period) if t > release]
    return rising[LAST_INTEGRATION - 1]


def fork_time(shared, own, limit, settle=SETTLE, reach=MAXSTEP):
    """Latest time before limit at which a point can leave the shared start for its own div.

    Every shared source must be still from settle before the fork to one largest step after
    it, where the first time point past it can fall, and the point's own div must hold the
    shared div's level over that step.
    """
    for tenth in range(int((limit - reach - shared["div"].delay) / 0.1e-9)):
        t = limit - reach - tenth * 0.1e-9
        levels = [source.still(t - settle, t + reach) for source in shared.values()]
        if None not in levels and own.still(t, t + reach) == shared["div"].still(t - settle, t + reach):
            return t
    raise common.BenchError("no still moment for a fork before the last reference integration")


# NODES
# ngspice's own node dump (wrnodev) leaves out names holding '#', which the kit's cells give
# their inner nodes, so the bench lists the nodes from the cells and prints each one itself.

def _cards(text):
    """Element and dot cards of a netlist in lower case, continuation lines joined."""
    cards = []
    for raw in text.lower().splitlines():
        line = raw.split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def subcircuits(*texts):
    """Ports and element cards of each .subckt; the first definition of a name is kept, as in ngspice."""
    found = {}
    for text in texts:
        current = None
        for card in _cards(text):
            words = card.split()
            if words[0] == ".subckt":
                current = None if words[1] in found else (words[1], [w for w in words[2:] if "=" not in w], [])
            elif words[0] == ".ends":
                if current:
                    found[current[0]] = (current[1], current[2])
                current = None
            elif current and not card.startswith("."):
                current[2].append(card)
    return found


def circuit_nodes(cards, cells, path="", ports=None):
    """Every node of the expanded elements under ngspice's hierarchical names, ground left out.

    A subcircuit that cells does not define (a device of the kit) is taken to have no nodes of
    its own.
    """
    ports = ports or {}

    def name(node):
        return ports.get(node, node if node == "0" or not path else f"{path}.{node}")

    nodes = []
    for card in cards:
        words = [word for word in card.split() if "=" not in word]
        kind = words[0][0]
        if kind == "x":
            *connected, cell = words[1:]
            if cell in cells:
                inner, body = cells[cell]
                if len(inner) != len(connected):
                    raise common.BenchError(f"{words[0]} connects {len(connected)} nodes to {cell}, "
                                            f"which has {len(inner)} ports")
                nodes += [name(node) for node in connected]
                mapping = {port: name(node) for port, node in zip(inner, connected)}
                nodes += circuit_nodes(body, cells, f"{path}.{words[0]}" if path else words[0], mapping)
                continue
        elif kind == "m":
            connected = words[1:5]
        elif kind in "crvi":
            connected = words[1:3]
        else:
            raise common.BenchError(f"can't list the nodes of element {words[0]}")
        nodes += [name(node) for node in connected]
    return [node for node in dict.fromkeys(nodes) if node != "0"]


def deck_nodes(deck, cells):
    """The nodes of a deck's elements, expanded through the cells' definitions."""
    cards = [card for card in _cards(deck.split("\n.control")[0]) if not card.startswith(".")]
    return circuit_nodes(cards, cells)


def listed_nodes(text):
    """Node names in ngspice's initial transient solution, which leaves out names holding '#'."""
    table = re.search(r"^Node\s+Voltage\s*\n-+\s+-+\s*\n(.*?)\n\s*\n", text, re.M | re.S)
    if not table:
        raise common.BenchError("the run printed no initial transient solution")
    names = [line.split()[0] for line in table.group(1).splitlines() if line.strip()]
    return {name for name in names if not name.endswith("#branch")}


def fork_states(text, count):
    """Node voltages printed at each fork, in order."""
    states = []
    for block in text.split("\nFORK ")[1:]:
        state = {}
        for line in block.splitlines():
            match = NODE_LINE.match(line.strip())
            if match:
                state[match.group(1)] = common.finite(match.group(2), f"node {match.group(1)} at a fork")
        states.append(state)
    if len(states) != count or not all(states):
        raise common.BenchError(f"the start printed {len(states)} fork states, not {count}")
    return states


# DECKS

def netlist(includes, vdd, sources, title):
    return f"""* {title}
{includes}
* SUPPLIES
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}

* STIMULUS
* Each source goes through a kit inverter or buffer. en rises at 2 ns so the sequencer
* leaves reset as it does at start-up. start rises 0.4 ns after a reference edge and
* lasts one period, as a flop on the reference clock would drive it.
Vref ref_s 0 {sources['ref'].spice()}
Vdiv div_s 0 {sources['div'].spice()}
Vstart start_s 0 {sources['start'].spice()}
Ven en_s 0 {sources['en'].spice()}
Xref_drv ref_s 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
Xdiv_drv div_s 0 0 vdd vdd div sky130_fd_sc_hd__inv_2
Xstart_drv start_s 0 0 vdd vdd start sky130_fd_sc_hd__inv_2
Xen_drv en_s 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* BIAS
* NMOS mirror drain pulling 10 uA, as the bias cell does
Ibias vdd bias_n 10u
Xbias_dio bias_n bias_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_out ibias bias_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DEVICE UNDER TEST AND LOADS
Xfvc ref div start en ibias faster done vdda 0 rentrack_fvc
Xfast_load faster 0 0 vdd vdd faster_l sky130_fd_sc_hd__buf_2
Xdone_load done 0 0 vdd vdd done_l sky130_fd_sc_hd__buf_2
"""


def ns(seconds):
    return f"{seconds * 1e9:.4f}n"


def start_deck(includes, vdd, error, forks, nodes):
    """The start that the points share, with div at (1 + error) times the reference, paused at each
    fork to print every node."""
    lines = ["save " + " ".join(dict.fromkeys([*SAVED, *(f"v({node})" for node in nodes)]))]
    for index, at in enumerate(forks):
        lines += ["delete all"] if index else []
        lines += [f"stop when time > {ns(at)}"]
        lines += ["resume"] if index else [f"tran 0.05n {ns(forks[-1] + 2 * MAXSTEP)} 0 {ns(MAXSTEP)}"]
        lines += ["let k = length(time) - 1", f"let tfork{index} = time[k]", f"echo FORK {index}"]
        lines += [f"print v({node})[k]" for node in nodes]
    lines += [f"meas tran tstart when v(start)={vdd / 2} rise=1", "echo RESULT tstart $&tstart"]
    for index in range(len(forks)):
        lines += [f"meas tran charge{index} integ i(vdda) from=$&tstart to=$&tfork{index}",
                  f"echo RESULT time{index} $&tfork{index}", f"echo RESULT charge{index} $&charge{index}"]
    lines += ["rusage all", "quit", ".endc", ".end", ""]
    title = f"rentrack fvc bench, shared start with div at {100 * error:+.1f}%"
    return netlist(includes, vdd, stimulus(vdd, error), title) + ".control\n" + CONTROL + "\n".join(lines)


def finish_deck(includes, vdd, error, at, state):
    """One point from its fork on, started from the node voltages printed there."""
    sources = {name: source.seen_from(at) for name, source in stimulus(vdd, error).items()}
    period = 1.0 / F_REF
    stop = 5e-9 + 18 * period + 20 * period / (1.0 + error) + 60e-9 - at
    half = vdd / 2
    initial = "".join(f".ic v({node})={value:.12g}\n" for node, value in state.items())
    title = f"rentrack fvc bench, div at {100 * error:+.1f}% from {at * 1e9:.3f} ns"
    return netlist(includes, vdd, sources, title) + initial + f"""
.control
{CONTROL}save {" ".join(SAVED)}
stop when v(done) > {half}
tran 0.05n {ns(stop)} 0 {ns(MAXSTEP)}
delete all
let tnext = time[length(time) - 1] + {ns(AFTER_DONE)}
stop when time > $&tnext
resume
meas tran tclk when v(xfvc.cmpclk)={half} rise=1
meas tran tdone when v(done)={half} rise=1
let thold = tclk - 1n
let tread = tdone + 2n
meas tran vx find v(xfvc.c2x) at=$&thold
meas tran vy find v(xfvc.c2y) at=$&thold
meas tran vfast find v(faster) at=$&tread
meas tran charge integ i(vdda) from=0 to=$&tdone
echo RESULT tclk $&tclk
echo RESULT tdone $&tdone
echo RESULT vx $&vx
echo RESULT vy $&vy
echo RESULT vfast $&vfast
echo RESULT charge $&charge
rusage all
quit
.endc
.end
"""


# RUNS
# The first point's run is also the start of the others. Each point leaves it at a still moment
# before the last reference integration at which its own div holds the same level, and finishes
# from the node voltages printed there, so that part of every conversion is simulated once. A
# shared start with div at exactly 40 MHz, locked to the reference, moved the mean power by up to
# 0.35% over the mismatch samples; a start at the first point's own frequency moved it by 0.04%.

def run_start(includes, corner, errors, folder):
    """The shared start: its start time, and the fork and node voltages of each point."""
    shared = stimulus(corner.vdd, errors[0])
    limit = last_integration(shared)
    wanted = {error: fork_time(shared, stimulus(corner.vdd, error)["div"], limit) for error in errors}
    forks = sorted(set(wanted.values()))
    cells = subcircuits(corner.netlist.read_text(), common.STD_CELLS.read_text())
    nodes = deck_nodes(start_deck(includes, corner.vdd, errors[0], forks, []), cells)
    out = common.run_ngspice(start_deck(includes, corner.vdd, errors[0], forks, nodes), folder, name="start")

    # The finishes rest on the node list, which must name every node the run printed
    differ = listed_nodes(out) ^ {node for node in nodes if "#" not in node}
    if differ:
        raise common.BenchError(f"the node list and the start disagree on {', '.join(sorted(differ)[:5])}")
    names = ["tstart"] + [f"{kind}{index}" for index in range(len(forks)) for kind in ("time", "charge")]
    values = parse_results(out, names)
    states = fork_states(out, len(forks))

    points = {}
    for error, at in wanted.items():
        index = forks.index(at)
        fork = {"time": values[f"time{index}"], "charge": values[f"charge{index}"]}
        own = stimulus(corner.vdd, error)["div"].level(fork["time"])
        if not at < fork["time"] <= at + MAXSTEP or own is None or own != shared["div"].level(fork["time"]):
            raise common.BenchError(f"the fork for {100 * error:+.1f}% fell at {fork['time'] * 1e9:.3f} ns, "
                                    f"off its still moment at {at * 1e9:.3f} ns")
        for node in ("xfvc.xend", "xfvc.yact"):
            if logic_level(states[index].get(node), corner.vdd):
                raise common.BenchError(f"{node} is high at the fork at {fork['time'] * 1e9:.1f} ns")
        points[error] = (fork, states[index])
    return values["tstart"], points


def run_finish(includes, corner, error, tstart, fork, state, folder):
    name = f"e{'p' if error > 0 else 'm'}{abs(error) * 1000:.0f}"
    out = common.run_ngspice(finish_deck(includes, corner.vdd, error, fork["time"], state), folder, name=name)
    return joined_point(error, tstart, fork, parse_results(out, FINISH_NAMES))


def main(argv=None):
    parser = common.bench_parser("fvc", "Sign of the FVC and comparator around a 40 MHz reference")
    parser.add_argument("--sign-only", action="store_true", help="run the +-1.5%% points only")
    args = parser.parse_args(argv)
    common.report_cpu_time("fvc")
    started = time.time()
    try:
        corner = common.Corner("fvc")
        includes = corner.includes()
        label = f"{corner.name}, seed {corner.seed}"
        folder = corner.workdir("nominal")
        errors = [e for e in ERRORS if abs(e) <= SIGN_BAND] if args.sign_only else ERRORS
        tstart, forks = run_start(includes, corner, errors, folder)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            points = list(pool.map(lambda e: run_finish(includes, corner, e, tstart, *forks[e], folder), errors))

        for p in points:
            print(f"  div {100 * p['error']:+5.1f}%: V(C2x) {p['vx']:.4f} V, V(C2y) {p['vy']:.4f} V, "
                  f"difference {(p['vx'] - p['vy']) * 1e3:+7.2f} mV, faster {p['vfast']:.2f} V, "
                  f"done after {(p['tdone'] - p['tstart']) * 1e9:.0f} ns")
        fork_times = [forks[e][0]["time"] for e in errors]
        simulated = max(fork_times) + sum(p["tdone"] - at for p, at in zip(points, fork_times))
        print(f"  simulated: {label} ({corner.vdd} V, {corner.temp} C), "
              f"div at {', '.join(f'{100 * e:+.1f}%' for e in errors)} of 40 MHz, one conversion each, "
              f"sharing the start at {100 * errors[0]:+.1f}% up to "
              f"{', '.join(f'{at * 1e9:.1f}' for at in fork_times)} ns, "
              f"{simulated * 1e9:.0f} ns in all, wall {time.time() - started:.0f} s")
        common.emit("fvc.sign_errors", sign_errors(points, corner.vdd))
        common.emit("fvc.margin_mv", margin_mv(points), "held C2x - C2y in the expected direction, +-1.5% points")
        common.emit("fvc.conversion_ns", conversion_ns(points))
        common.emit("fvc.power_uw", power_uw(points, corner.vdd))
    except common.BenchError as exc:
        print(f"fvc bench failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
