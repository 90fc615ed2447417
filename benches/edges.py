#!/usr/bin/env python3
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import lines  # noqa: E402
import loop  # noqa: E402
import ring  # noqa: E402
import tuning  # noqa: E402
import waveform as wf  # noqa: E402
from common import BenchError  # noqa: E402

SPOT = 1e9                 # Hz, above the devices' flicker corners and where a node's admittance is its capacitance
SWEEP_STEP = 0.01          # V, input steps of the switching-point search
SOURCE_OHMS = 100.0        # the loop bench's reference source
PUMP_BIAS = 20e-6          # A out of irep, as the detector bench biases the pump
SHARE_TOLERANCE = 0.02     # device powers against the total of a noise point
SETTLED = 0.01             # held current at the switching point, of the sweep's largest

# The PFD and the swallow counter leave reset at RELEASE, and every reference edge of the
# transient and the divider edge beside it are read
REF_FIRST = 4e-9
REF_EDGES = 2
RELEASE = 1e-9
POUT_AHEAD = 0.4e-9        # pout edge ahead of the reference edge, so that both reach the PFD together
POUT_EDGE = 80e-12
BEFORE = 0.3e-9            # a stage's crossing is looked for from this long before its path's edge
WINDOW = 3e-9              # and must come within this after it
TRAN_STEP, TRAN_MAX = 1e-12, 10e-12  # a 20 ps ceiling read the fastest slews 20% low

BLOCKS = ("rentrack_pfd", "rentrack_cp", "rentrack_bbpd", "rentrack_swallow", "rentrack_fvc")
TOP_CELL = "rentrack_edges"
TOP_PORTS = ("ref_src", "pd_en", "div_rst", "s0", "s1", "s2", "fvc_en", "pout", "irep", "vmid", "vdd", "vss")
KEPT = ("xref1", "xref2", "xref3", "xk_pd_en", "xk_div_rst", "xk_s0", "xk_s1", "xk_s2", "xk_fvc_en",
        "xpfd", "xcp", "xbbpd", "xearly", "xswal", "xdivlog")
PROBE_PORTS = ("probe_in", "probe_inb", "probe_out")
FET = re.compile(r"sky130_fd_pr__(special_)?[np]fet", re.I)


class Cut(NamedTuple):
    input: str
    output: str
    complement: str = ""
    ties: tuple = ()       # (node, rail) pairs, applied to the gates of the cell's other devices


# STAGES
# Each kit cell's switching stages in the order an edge passes them. The flop's slave pass
# gate opens on the clock pair, so its deck drives both clock lines and holds the master's
# output and the slave's feedback at their values before the edge.
CELL_STAGES = {
    "sky130_fd_sc_hd__clkinv_4": (Cut("a", "y"),),
    "sky130_fd_sc_hd__inv_2": (Cut("a", "y"),),
    "sky130_fd_sc_hd__buf_2": (Cut("a", "a_27_47#"), Cut("a_27_47#", "x")),
    "sky130_fd_sc_hd__buf_4": (Cut("a", "a_27_47#"), Cut("a_27_47#", "x")),
    "sky130_fd_sc_hd__dfrtp_4": (Cut("clk", "a_27_47#"), Cut("a_27_47#", "a_193_47#"),
                                 Cut("a_193_47#", "a_1108_47#", "a_27_47#",
                                     (("a_543_47#", "vgnd"), ("a_1283_21#", "vpwr"))),
                                 Cut("a_1108_47#", "a_1283_21#"), Cut("a_1283_21#", "q")),
}

# Each path from the edges top lists instances whose kit cells' stages all count, and stages
# of a block's own devices as (block, input, output, label). The reference ends on upb and
# the divider on dn, the gates of the switches that join the pump's sources to vp.
PATHS = {
    "reference": (("", "ref_src", "ref_in", "Rref"), "Xref1", "Xref2", "Xpfd.Xbuf_ref", "Xpfd.Xflop_up",
                  ("Xpfd", "q_up", "upb_a", "Xpfd.XMtg_up"), "Xpfd.Xdrv_upb"),
    "divider": ("Xswal.{divider}", "Xpfd.Xbuf_div", "Xpfd.Xflop_dn", "Xpfd.Xsplit_dn", "Xpfd.Xdrv_dn"),
}

# Ports that a block drives, so that a DC deck which leaves out a block's neighbours knows
# which of its nets to hold
BLOCK_OUTPUTS = {"rentrack_pfd": ("up", "upb", "dn", "dnb"), "rentrack_cp": ("vp",),
                 "rentrack_bbpd": ("early",), "rentrack_swallow": ("div", "mc")}
RAILS = {"vdd": "vdd", "vss": "0"}

# The reset returns a reset delay after the later edge, so it is high while the leading edges
# cross. The DC decks tie it high, since the latches' DC state could otherwise reset the flop.
BLOCK_TIES = {"rentrack_pfd": (("xflop_up", "xflop_dn"), "rst_b", "vdd")}


class Stage(NamedTuple):
    path: str
    label: str
    chain: tuple           # instances from the edges top down to the cell that holds the stage
    cells: tuple           # the edges top, then the cell of each instance
    cut: Cut


class Element(NamedTuple):
    name: str
    terminals: tuple
    model: str
    rest: tuple

    def text(self):
        return " ".join([self.name, *self.terminals, self.model, *self.rest]).rstrip()


# NETLIST

def element(line):
    """A netlist line as an Element, or None for a comment or control line."""
    text = re.sub(r"\s[$;].*$", "", " " + line).strip().lower()
    if not text or text[0] in "*.+":
        return None
    fields = text.split()
    kind = fields[0][0]
    if kind == "x":
        end = next((k for k, field in enumerate(fields) if "=" in field), len(fields))
        if end < 3:
            raise BenchError(f"unreadable instance line: {line.strip()}")
        return Element(fields[0], tuple(fields[1:end - 1]), fields[end - 1], tuple(fields[end:]))
    if kind in "rcv" and len(fields) >= 4:
        return Element(fields[0], tuple(fields[1:3]), fields[3], tuple(fields[4:]))
    raise BenchError(f"line of an unexpected kind: {line.strip()}")


def body_elements(body):
    return [e for e in (element(line) for line in body) if e is not None]


class Library:
    """Subcircuits by name: the edges top, the corner's blocks and the kit's cells."""

    def __init__(self, top, netlist, kit):
        self.texts = {"top": top, "netlist": netlist, "kit": kit}
        self.found = {}

    def __call__(self, name):
        name = name.lower()
        if name not in self.found:
            source = "top" if name == TOP_CELL else "kit" if name.startswith("sky130_fd_sc_hd__") else "netlist"
            try:
                ports, body = lines.subcircuit(self.texts[source], name)
            except BenchError:
                hint = "" if source != "netlist" else " (list it among the bench's cells)"
                raise BenchError(f"no subcircuit {name} in the {source} text{hint}") from None
            self.found[name] = ([p.lower() for p in ports], body_elements(body))
        return self.found[name]


def edges_top(top_text, netlist_text):
    """The top level cut down to the reference buffer, the detectors, the pump and the swallow
    counter, with the frequency detector's input gates as its load and the source resistance."""
    _, body = lines.subcircuit(top_text, "rentrack")
    parts = body_elements(body)
    kept = [e for e in parts if e.name in KEPT]
    missing = sorted(set(KEPT) - {e.name for e in kept})
    if missing:
        raise BenchError(f"the top level has no {', '.join(missing)}")
    fvc = [e for e in parts if e.name == "xfvc"]
    if len(fvc) != 1:
        raise BenchError("the top level has no single frequency detector instance Xfvc")
    ports, fvc_body = lines.subcircuit(netlist_text, "rentrack_fvc")
    mapping = dict(zip([p.lower() for p in ports], fvc[0].terminals))
    gates = [e for e in body_elements(fvc_body) if {"ref", "div"} & set(e.terminals)]
    if len(gates) != 2:
        raise BenchError(f"rentrack_fvc has {len(gates)} cells on ref and div, not two")
    kept += [e._replace(name=f"xfvc_{e.name[1:]}", terminals=tuple(mapping.get(t, f"fvc_{t}") for t in e.terminals))
             for e in gates]
    nets = {t for e in kept for t in e.terminals}
    kept += [e for e in parts if e.name.startswith("cw_") and e.terminals[0] in nets]
    source = Element("rref", ("ref_src", "ref_in"), f"{SOURCE_OHMS:g}", ())
    return "\n".join([f".subckt {TOP_CELL} {' '.join(TOP_PORTS)}", source.text(), *(e.text() for e in kept),
                      f".ends {TOP_CELL}", ""])


def instance(cells, cell, name):
    _, body = cells(cell)
    found = [e for e in body if e.name == name.lower()]
    if len(found) != 1:
        raise BenchError(f"{cell} has {len(found)} instances {name}, not one")
    return found[0]


def divider_instance(cells):
    """The instance that drives div at the swallow counter's output, checked against the loop bench's reading."""
    ports, raw = lines.subcircuit(cells.texts["netlist"], "rentrack_swallow")
    cell = loop.swallow_output_cell("\n".join([f".subckt rentrack_swallow {' '.join(ports)}", *raw, ".ends"]))
    _, body = cells("rentrack_swallow")
    found = [e for e in body if e.model == cell.lower() and e.terminals[-1:] == ("div",)]
    if len(found) != 1:
        raise BenchError(f"rentrack_swallow has {len(found)} {cell} cells driving div, not one")
    return found[0].name


def path_stages(cells, paths=PATHS):
    """Every stage of both paths, in the order the edges pass them."""
    divider = divider_instance(cells)
    stages = []
    for path, entries in paths.items():
        for entry in entries:
            if isinstance(entry, str):
                label = entry.format(divider=divider.capitalize())
                chain = tuple(label.lower().split("."))
                names = chain_cells(cells, chain)
                cuts = CELL_STAGES.get(names[-1])
                if cuts is None:
                    raise BenchError(f"no stage table for kit cell {names[-1]} of {label}")
                for cut in cuts:
                    name = label if len(cuts) == 1 else f"{label}:{cut.output}"
                    stages.append(Stage(path, name, chain, names, cut))
            else:
                block, source, output, label = entry
                chain = tuple(block.lower().split(".")) if block else ()
                stages.append(Stage(path, label, chain, chain_cells(cells, chain), Cut(source, output)))
    return stages


def chain_cells(cells, chain):
    names = [TOP_CELL]
    for name in chain:
        names.append(instance(cells, names[-1], name).model)
    return tuple(names)


def resolve(cells, stage, node, tied=False):
    """(depth, node): where a node of the stage's cell lives, up through the ports it leaves
    by; tied follows the DC decks' ties of the blocks on the way."""
    depth = len(stage.chain)
    while depth > 0:
        ports, _ = cells(stage.cells[depth])
        if node not in ports:
            break
        parent = stage.cells[depth - 1]
        owner = instance(cells, parent, stage.chain[depth - 1])
        node = owner.terminals[ports.index(node)]
        if tied and parent in BLOCK_TIES:
            names, tied_node, rail = BLOCK_TIES[parent]
            if owner.name in names and node == tied_node:
                node = rail
        depth -= 1
    return depth, node


def node_name(cells, stage, node, top="xtop", tied=False):
    """The hierarchical name of a node of the stage's cell in a deck whose edges top is top."""
    depth, node = resolve(cells, stage, node, tied)
    return ".".join([top, *stage.chain[:depth], node])


def driven(cells, e):
    """The nets that an element of the edges top drives."""
    if e.model.startswith("sky130_fd_sc_hd__"):
        return {e.terminals[-1]}
    if e.model in BLOCK_OUTPUTS:
        ports, _ = cells(e.model)
        return {t for p, t in zip(ports, e.terminals) if p in BLOCK_OUTPUTS[e.model]}
    return set()


# PROBES
# A stage's DC decks drive its input and hold its output with ideal sources. They measure the
# stage's devices at frozen bias and stand for no part of the circuit.

def cut_body(body, cut):
    """The cell's elements with the stage's input moved to probe_in (and its complement to
    probe_inb) on every element that joins the input to the output."""
    out, joined = [], 0
    for e in body:
        terminals = set(e.terminals)
        if cut.output in terminals and (cut.input in terminals or (cut.complement and cut.complement in terminals)):
            joined += 1
            moved = {cut.input: "probe_in", cut.complement: "probe_inb"} if cut.complement else {cut.input: "probe_in"}
            e = e._replace(terminals=tuple(moved.get(t, t) for t in e.terminals))
        elif cut.ties and e.name[0] == "x" and FET.match(e.model) and len(e.terminals) == 4:
            tied = dict(cut.ties).get(e.terminals[1])
            if tied:
                e = e._replace(terminals=(e.terminals[0], tied, *e.terminals[2:]))
        out.append(e)
    if not joined:
        raise BenchError(f"no element joins {cut.input} to {cut.output}")
    return out


def is_cut(e):
    return bool({"probe_in", "probe_inb"} & set(e.terminals))


def neighbourhood(cells, stage, body):
    """(elements, loose nets) of the edges top that a stage's DC deck keeps: its own block, or
    its elements when it sits at the top, the cells on its output's net and the wiring of
    their nets. A loose net is one they touch and none of them drives."""
    depth, output = resolve(cells, stage, stage.cut.output)
    output = output if depth == 0 else None
    own = {stage.chain[0]} if stage.chain else {e.name for e in body if is_cut(e)} | {"vprobe_link"}
    keep = [e for e in body if e.name in own or (output in e.terminals and not e.name.startswith("cw_"))]
    nets = {t for e in keep for t in e.terminals}
    keep += [e for e in body if e.name.startswith("cw_") and e.terminals[0] in nets and e not in keep]
    drives = set().union(*(driven(cells, e) for e in keep))
    loose = nets - drives - set(TOP_PORTS) - set(PROBE_PORTS) - {output}
    return keep, sorted(loose)


def probe(cells, stage, index):
    """(copies, loose nets): copies of the stage's cell and of each cell above it, innermost
    first, with the cut brought out as probe_in, probe_inb and probe_out; the edges top's copy,
    edges_probe{index}_0, keeps the stage's neighbourhood."""
    copies, child = [], None
    for level in reversed(range(len(stage.cells))):
        cell = stage.cells[level]
        ports, body = cells(cell)
        if child is None:
            body = cut_body(body, stage.cut) + [Element("vprobe_link", ("probe_out", stage.cut.output), "0", ())]
        else:
            name = stage.chain[level]
            body = [e._replace(terminals=e.terminals + PROBE_PORTS, model=child) if e.name == name else e for e in body]
        if cell in BLOCK_TIES:
            names, node, rail = BLOCK_TIES[cell]
            body = [e._replace(terminals=tuple(rail if t == node else t for t in e.terminals)) if e.name in names else e
                    for e in body]
        loose = []
        if level == 0:
            body, loose = neighbourhood(cells, stage, body)
        child = f"edges_probe{index}_{level}"
        copies.append((child, ports, body))
    return copies, loose


def held_copies(copies, loose, held):
    """The copies with the top's loose nets held at their levels."""
    child, ports, body = copies[-1]
    ties = [Element(f"vheld_{net}", (net, "vss"), f"{level_of(held, f'xtop.{net}'):.6g}", ()) for net in loose]
    return copies[:-1] + [(child, ports, body + ties)]


def level_of(held, name):
    if name not in held:
        raise BenchError(f"no held level for {name}")
    return held[name]


def sweep_terminals(cells, stage, terminals, output, output_node):
    """Nodes of the sweep circuit for terminals of the stage's cell: rails, the cut's ports,
    output_node for the output, or a node named after its place that a source holds."""
    nodes, names = [], []
    for t in terminals:
        if t in PROBE_PORTS:
            nodes.append(t)
        elif t == output:
            nodes.append(output_node)
        else:
            depth, node = resolve(cells, stage, t, tied=True)
            if depth == 0 and node in RAILS:
                nodes.append(RAILS[node])
            else:
                name = node_name(cells, stage, t, tied=True)
                nodes.append(flat(name))
                names.append(name)
    return nodes, names


def sweep_circuit(cells, stage, copies, held=None):
    """The cut alone for its switching point: the whole kit cell whose stage it is, or the
    block's cut elements, every other node held at its level (None: the names it needs)."""
    child, ports, body = copies[0]
    if stage.cells[-1].startswith("sky130_fd_sc_hd__"):
        # the copy's own link joins its output pin to probe_out
        nodes, names = sweep_terminals(cells, stage, ports, stage.cut.output, "cut_output")
        parts = [f"Xcut {' '.join(nodes)} {' '.join(PROBE_PORTS)} {child}"]
        texts = [copy_text(copies[0])]
    else:
        parts, names, texts = [], [], []
        for e in body:
            if is_cut(e):
                nodes, found = sweep_terminals(cells, stage, e.terminals, stage.cut.output, "probe_out")
                parts.append(e._replace(name=f"{e.name}_cut", terminals=tuple(nodes)).text())
                names += found
    if held is None:
        return names
    for name in dict.fromkeys(names):
        node = flat(name)
        parts.append(f"Vheld_{node} {node} 0 {level_of(held, name):.6g}")
    return "".join(texts) + "\n".join(parts) + "\n"


def flat(name):
    return re.sub(r"[^a-z0-9_]", "_", name)


def copy_text(copy):
    child, ports, body = copy
    return "\n".join([f".subckt {child} {' '.join(ports + list(PROBE_PORTS))}", *(e.text() for e in body),
                      f".ends {child}", ""])


def top_instance(cell, ports=TOP_PORTS, extra=PROBE_PORTS, name="Xtop"):
    nodes = ["0" if p == "vss" else p for p in ports]
    return f"{name} {' '.join(nodes + list(extra))} {cell}\n"


def held_sources(vdd, n_div=loop.N_DIV):
    """The edges top's inputs in the DC decks, with the swallow counter held in reset so that
    the divider's side sits in a known state, and the pump biased as in the transient."""
    s = n_div - 12
    sources = ["Vref_src ref_src 0 0", f"Vpd_en pd_en 0 {vdd:g}", f"Vdiv_rst div_rst 0 {vdd:g}",
              *(f"Vs{k} s{k} 0 {vdd if (s >> k) & 1 else 0:g}" for k in range(3)),
              "Vfvc_en fvc_en 0 0", "Vpout pout 0 0", f"Iirep irep 0 {PUMP_BIAS:g}", f"Vvmid vmid 0 {vdd / 2:g}"]
    return "\n".join(sources) + "\n"


def stage_circuit(vdd, level=0.0, complement=None):
    """The sources around a cut: the input at level, its complement at its own level or mirrored
    about mid supply, and the output held at mid supply through a 0 V source whose current a
    1 ohm transresistance reads."""
    inverse = "Einb probe_inb 0 vdd probe_in 1" if complement is None else f"Vinb probe_inb 0 dc {complement:.9g}"
    return (f"Vin probe_in 0 dc {level:.9g} ac 1\n{inverse}\n"
            f"Vhold hold 0 dc {vdd / 2:g} ac 1\n"
            "Vsense hold probe_out 0\n"
            "Hsense sense 0 Vsense 1\n")


# DECKS

def sweep_deck(corner, circuit, table, step=SWEEP_STEP):
    """The held output's current against the input, from 0 to the supply."""
    return "".join([f"* rentrack edges, switching-point sweep at {corner.name}\n", corner.includes(), circuit,
                    f"Vdd vdd 0 {corner.vdd:g}\n", stage_circuit(corner.vdd),
                    ".control\n", common.CONTROL_PREAMBLE,
                    f"set wr_singlescale\nset wr_vecnames\noption numdgt=9\noption temp={corner.temp:g}\n",
                    f"dc Vin 0 {corner.vdd:g} {step:g}\nwrdata {table} i(vsense)\n", ".endc\n.end\n"])


def noise_deck(corner, circuit, drive, table, spot=SPOT):
    """.noise of the held output's current and .ac of its admittance, with the cut's input (and
    complement, or None) at drive."""
    return "".join([f"* rentrack edges, noise of a held stage at {corner.name}\n", corner.includes(), circuit,
                    f"Vdd vdd 0 {corner.vdd:g}\n", stage_circuit(corner.vdd, *drive),
                    # KLU gives wrong .noise results, so this deck keeps the default solver
                    ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n",
                    f"option temp={corner.temp:g}\nop\nlet held_current = i(vsense)\nprint held_current\n",
                    f"noise v(sense) Vin dec 1 {spot:g} {spot:g} 1\nsetplot noise1\nwrdata {table} all\n",
                    f"alter @vin[acmag]=0\nac lin 1 {spot:g} {spot:g}\n",
                    f"let node_farad = imag(i(vsense)) / (2 * pi * {spot:g})\n",
                    "let node_siemens = real(i(vsense))\nprint node_farad node_siemens\n.endc\n.end\n"])


def reference_pwl(edges, vdd, rise=80e-12):
    """The loop bench's reference period at each rising edge, without the start pulse, since
    the PFD waits in reset for the edges."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge + offset, level) for offset, level in loop.edge_corners(vdd, rise)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def transient_deck(corner, top, saved, table, ref_edges, stop):
    vdd = corner.vdd
    s = loop.N_DIV - 12
    period = loop.T_REF / 6
    points = [(0.0, vdd)]
    edge = ref_edges[0] - POUT_AHEAD
    while edge < stop:
        points += [(edge - POUT_EDGE / 2, vdd), (edge + POUT_EDGE / 2, 0.0),
                   (edge + period / 2 - POUT_EDGE / 2, 0.0), (edge + period / 2 + POUT_EDGE / 2, vdd)]
        edge += period
    pout = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return "".join([
        f"* rentrack edges, reference and divider paths at {corner.name}\n", corner.includes(), top,
        f"Vdd vdd 0 {vdd:g}\n", top_instance(TOP_CELL, extra=()),
        "* REFERENCE, the loop bench's source and edges\n",
        f"Vref ref_src 0 PWL({reference_pwl(ref_edges, vdd)})\n",
        "* CONTROLS, through the top level's own buffers\n",
        f"Vpd_en pd_en 0 PWL(0 0 {RELEASE:.6e} 0 {RELEASE + 200e-12:.6e} {vdd:g})\n",
        f"Vdiv_rst div_rst 0 PWL(0 {vdd:g} {RELEASE:.6e} {vdd:g} {RELEASE + 200e-12:.6e} 0)\n",
        *(f"Vs{k} s{k} 0 {vdd if (s >> k) & 1 else 0:g}\n" for k in range(3)),
        "Vfvc_en fvc_en 0 0\n",
        "* PRESCALER OUTPUT, a kit inverter on a source at the mean pout period\n",
        f"Vpout pout_src 0 PWL({pout})\n",
        "Xpout pout_src 0 0 vdd vdd pout sky130_fd_sc_hd__inv_2\n",
        "* RING REPLICA AND BIAS, as the detector bench gives them\n",
        f"Iirep irep 0 {PUMP_BIAS:g}\nVvmid vmid 0 {vdd / 2:g}\n",
        ".control\n", common.CONTROL_PREAMBLE,
        f"set wr_singlescale\nset wr_vecnames\noption numdgt=9\noption temp={corner.temp:g}\n",
        "save " + " ".join(saved) + "\n",
        f"tran {TRAN_STEP:g} {stop:.6e} 0 {TRAN_MAX:g}\n",
        f"wrdata {table} " + " ".join(saved) + "\n",
        "rusage trantime tranpoints\n.endc\n.end\n"])


# MEASUREMENT

def crossing_input(inputs, values, level=0.0):
    """The input at which values cross level, by linear interpolation; exactly one crossing."""
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(values, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise BenchError("switching point: inputs and values must be 1-D arrays of equal length, three or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise BenchError("switching point: a value is not finite")
    if np.any(np.diff(x) <= 0):
        raise BenchError("switching point: inputs must rise")
    d = y - level
    where = np.nonzero(np.sign(d[:-1]) * np.sign(d[1:]) < 0)[0]
    exact = np.nonzero(d[1:-1] == 0)[0] + 1
    count = where.size + exact.size
    if count == 0:
        raise BenchError(f"switching point: the output never crosses {level:g} between inputs {x[0]:g} and {x[-1]:g}")
    if count > 1:
        raise BenchError(f"switching point: the output crosses {level:g} {count} times")
    if exact.size:
        k = exact[0]
        return float(x[k]), float(np.sign(y[k + 1] - y[k - 1]))
    k = where[0]
    return float(x[k] - d[k] * (x[k + 1] - x[k]) / (d[k + 1] - d[k])), float(np.sign(d[k + 1] - d[k]))


def read_sweep(path, column="i(vsense)"):
    """(inputs, values) of a DC sweep's wrdata table of one column."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing sweep table {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 4 or [h.lower() for h in rows[0]][1:] != [column]:
        raise BenchError(f"{path}: not a sweep of {column}")
    try:
        data = np.array([[float(x) for x in row] for row in rows[1:]])
    except ValueError:
        raise BenchError(f"{path}: unreadable number") from None
    if data.ndim != 2 or data.shape[1] != 2:
        raise BenchError(f"{path}: ragged rows")
    return data[:, 0], data[:, 1]


def white_noise(path, spot=SPOT):
    """(S_i, device powers): the one-sided white current noise in A^2/Hz at the spot, flicker
    left out, from a noise1 wrdata table. Every device's share must be finite and non-negative
    and the shares must add to the total."""
    columns = tuning.read_spectra(path)
    frequency = columns.pop("frequency")
    total = columns.pop("onoise_spectrum")
    columns.pop("inoise_spectrum", None)
    index = np.nonzero(np.isclose(frequency, spot, rtol=1e-6))[0]
    if index.size != 1:
        raise BenchError(f"{path}: no single noise point at {spot:g} Hz")
    k = index[0]
    devices = {name: values for name, values in columns.items() if re.match(r"onoise[._]", name)}
    if not devices:
        raise BenchError(f"{path}: the noise plot holds no device spectra")
    if not (math.isfinite(total[k]) and total[k] > 0):
        raise BenchError(f"{path}: total noise {total[k]!r} at {spot:g} Hz is not positive")
    power = {}
    for name in tuning.usable_sources(devices)[0]:
        value = float(devices[name][k])
        if not math.isfinite(value) or value < 0:
            raise BenchError(f"{path}: device noise {name} is {value!r}, not a finite non-negative density")
        power[name] = value ** 2
    summed = sum(power.values())
    if abs(summed / total[k] ** 2 - 1) > SHARE_TOLERANCE:
        raise BenchError(f"{path}: device powers add to {summed:.4g} against a total of {total[k] ** 2:.4g} A^2/Hz")
    white = sum(value for name, value in power.items() if not name.endswith("1overf"))
    if not white > 0:
        raise BenchError(f"{path}: no white noise at {spot:g} Hz")
    return white, power


def crossing_variance(s_i, transition, farad, siemens=0.0):
    """Variance in V^2 of a node's voltage at its crossing: white current noise of one-sided
    density s_i integrated on farad over the transition, S_i t_tr / 2C^2.

    A node that its stage holds through a conductance forgets its noise within C / G, so the
    integral is S_i / 4GC (1 - exp(-2G t_tr / C)), which is kT/C for a resistor alone. For
    the saturated inverters this takes a few tens of percent off at most, while the pass gate
    and the source resistance would otherwise count many times their noise.
    """
    s_i = common.finite(s_i, "current noise")
    transition = common.finite(transition, "transition time")
    farad = common.finite(farad, "node capacitance")
    siemens = common.finite(siemens, "node conductance")
    if s_i <= 0:
        raise BenchError(f"current noise {s_i:g} A^2/Hz is not positive")
    if transition <= 0 or farad <= 0:
        raise BenchError(f"transition {transition:g} s and capacitance {farad:g} F must be positive")
    if siemens < 0:
        raise BenchError(f"node conductance {siemens:g} S is negative")
    memory = 2 * siemens * transition / farad
    if memory < 1e-6:
        return s_i * transition / (2 * farad ** 2)
    return s_i / (4 * siemens * farad) * -math.expm1(-memory)


def edge_sigma(s_i, transition, farad, slew, siemens=0.0):
    """rms time error in s of the crossing, the voltage error over the slew."""
    slew = common.finite(slew, "slew")
    if slew == 0:
        raise BenchError("slew is zero")
    return math.sqrt(crossing_variance(s_i, transition, farad, siemens)) / abs(slew)


def path_total(sigmas):
    """rms sum of independent stages' errors and each stage's share of the variance."""
    sigmas = [common.finite(s, "stage jitter") for s in sigmas]
    if not sigmas:
        raise BenchError("a path with no stage")
    if any(s < 0 for s in sigmas):
        raise BenchError("a stage's jitter is negative")
    variance = sum(s * s for s in sigmas)
    if variance <= 0:
        raise BenchError("a path's stages add to no jitter")
    return math.sqrt(variance), [s * s / variance for s in sigmas]


def crossings(t, v, level, rising):
    try:
        return wf.crossings(t, v, level, rising)
    except wf.MeasureError as exc:
        raise BenchError(str(exc)) from exc


def edge_reading(t, v, vdd, start, stop):
    """(mid-supply time, rising, slew in V/s from 40 to 60%, 10 to 90% transition in s) of the
    first crossing of mid supply between start and stop."""
    mid = vdd / 2
    found = []
    for rising in (True, False):
        times = crossings(t, v, mid, rising)
        times = times[(times >= start) & (times <= stop)]
        if times.size:
            found.append((times[0], rising))
    if not found:
        raise BenchError(f"the output never crosses mid supply between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    at, rising = min(found)

    def before(fraction):
        times = crossings(t, v, fraction * vdd, rising)
        times = times[times <= at]
        if not times.size:
            raise BenchError(f"the edge at {at * 1e9:.3f} ns does not start from {fraction * 100:.0f}% of the supply")
        return times[-1]

    def after(fraction):
        times = crossings(t, v, fraction * vdd, rising)
        times = times[times >= at]
        if not times.size:
            raise BenchError(f"the edge at {at * 1e9:.3f} ns does not reach {fraction * 100:.0f}% of the supply")
        return times[0]

    low, high = (0.1, 0.9) if rising else (0.9, 0.1)
    near, far = (0.4, 0.6) if rising else (0.6, 0.4)
    slew = 0.2 * vdd / (after(far) - before(near))
    return float(at), rising, float(slew), float(after(high) - before(low))


# RUNS

def switching_point(corner, circuit, folder):
    """(input level, inverting, largest current) of a cut from its sweep."""
    common.run_ngspice(sweep_deck(corner, circuit, "sweep.txt"), folder, "sweep")
    inputs, current = read_sweep(Path(folder) / "sweep.txt")
    level, slope = crossing_input(inputs, current)
    # current flows from the hold into the node, so an input that pulls the node down raises it
    return level, slope > 0, float(np.max(np.abs(current)))


def noise_point(corner, circuit, drive, folder):
    """(S_i in A^2/Hz, node capacitance in F, conductance in S, device powers, held current in A)
    of a cut at its switching point."""
    out = common.run_ngspice(noise_deck(corner, circuit, drive, "noise.txt"), folder, "noise")
    s_i, power = white_noise(Path(folder) / "noise.txt")
    found = common.values(out, ["node_farad", "node_siemens", "held_current"])
    farad = common.finite(found["node_farad"], "node capacitance")
    siemens = common.finite(found["node_siemens"], "node conductance")
    if farad <= 0:
        raise BenchError(f"{folder}: the held node's admittance is not capacitive ({farad:g} F)")
    if siemens < 0:
        raise BenchError(f"{folder}: the held node's conductance is negative ({siemens:g} S)")
    return s_i, farad, siemens, power, common.finite(found["held_current"], "held current")


def measure_stage(corner, cells, stage, copies, loose, held, folder, bias=None):
    """A stage's switching point, and its noise, C and G there, or at bias (input, complement)
    when it has no single input."""
    level, inverting, span = switching_point(corner, sweep_circuit(cells, stage, copies, held), folder)
    copies = held_copies(copies, loose, held)
    circuit = "".join(copy_text(c) for c in copies) + top_instance(copies[-1][0]) + held_sources(corner.vdd)
    s_i, farad, siemens, power, current = noise_point(corner, circuit, bias or (level, None), folder)
    if bias is None and abs(current) > SETTLED * span:
        raise BenchError(f"{stage.label}: {current * 1e6:.3g} uA flows into the held output at the level its cut "
                         f"alone switches at, so its neighbourhood moves the switching point")
    flicker = sum(value for name, value in power.items() if name.endswith("1overf"))
    return dict(level=level, inverting=inverting, s_i=s_i, farad=farad, siemens=siemens, flicker=flicker,
                power=power, bias=bias, current=current)


def held_levels(corner, top, names, folder):
    """Node voltages of the whole edges top in the DC decks' held state, by hierarchical name."""
    deck = "".join([f"* rentrack edges, held state at {corner.name}\n", corner.includes(), top,
                    f"Vdd vdd 0 {corner.vdd:g}\n", top_instance(TOP_CELL, extra=()), held_sources(corner.vdd),
                    ".control\n", common.CONTROL_PREAMBLE, f"option numdgt=9\noption temp={corner.temp:g}\nop\n",
                    *(f"print v({name})\n" for name in names), ".endc\n.end\n"])
    out = common.run_ngspice(deck, folder, "held")
    found = {m.group(1): m.group(2) for m in re.finditer(r"^v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", out, re.M)}
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{folder}: the held state printed no level for {', '.join(missing)}")
    return {name: common.finite(found[name], f"held level of {name}") for name in names}


def read_transient(path, names):
    """The transient's columns, each time point once."""
    wave = ring.read_wrdata(path, names)
    keep = np.concatenate(([True], np.diff(wave["time"]) > 0))
    return {name: values[keep] for name, values in wave.items()}


def divider_starts(wave, name, ref_edges, vdd):
    """The swallow counter's output cell's input crossing beside each reference edge."""
    times = crossings(wave["time"], wave[name], vdd / 2, True)
    starts = []
    for edge in ref_edges:
        near = times[np.abs(times - edge) < loop.T_REF / 4]
        if near.size != 1:
            raise BenchError(f"{near.size} divider edges near the reference edge at {edge * 1e9:.1f} ns, not one")
        starts.append(float(near[0]))
    return starts


def path_edges(corner, wave, stages, waves, starts):
    """Each stage's mean slew and transition over the read edges, with the direction it moved."""
    readings = []
    for stage in stages:
        found = [edge_reading(wave["time"], wave[waves[stage]], corner.vdd, start - BEFORE, start + WINDOW)
                 for start in starts[stage.path]]
        directions = {rising for _, rising, _, _ in found}
        if len(directions) != 1:
            raise BenchError(f"{stage.label} moves both ways on the edges read")
        readings.append(dict(rising=directions.pop(), slew=float(np.mean([r[2] for r in found])),
                             transition=float(np.mean([r[3] for r in found])), times=[r[0] for r in found]))
    return readings


def check_directions(stages, readings, measured, first=(("reference", True), ("divider", True))):
    """Each stage must move the way its predecessor and its own sweep's sign say."""
    expected = dict(first)
    for stage, reading, point in zip(stages, readings, measured):
        rising = expected[stage.path] != point["inverting"]
        if reading["rising"] != rising:
            raise BenchError(f"{stage.label} {'rises' if reading['rising'] else 'falls'} in the transient, against its "
                             f"sweep's {'inverting' if point['inverting'] else 'following'} sign")
        expected[stage.path] = rising


def run(corner, tag="edges"):
    started = time.time()
    cpu_before = common.cpu_seconds()
    folder = corner.workdir(tag)
    netlist = lines.netlist_text(corner.netlist)
    missing = [name for name in BLOCKS if not re.search(rf"^\.subckt\s+{name}\s", netlist, re.M | re.I)]
    if missing:
        raise BenchError(f"the corner's netlist {corner.netlist} lacks {', '.join(missing)}: list them among the "
                         f"bench's cells")
    top = edges_top(loop.TOP.read_text(), netlist)
    cells = Library(top, netlist, common.STD_CELLS.read_text())
    stages = path_stages(cells)

    # transient probes
    waves = {stage: node_name(cells, stage, stage.cut.output) for stage in stages}
    pairs = {stage: (node_name(cells, stage, stage.cut.input), node_name(cells, stage, stage.cut.complement))
             for stage in stages if stage.cut.complement}
    first_divider = next(s for s in stages if s.path == "divider")
    qa = node_name(cells, first_divider, first_divider.cut.input)
    saved = list(dict.fromkeys([f"v({w})" for w in [*waves.values(), *(n for p in pairs.values() for n in p)]]
                               + [f"v({qa})"]))
    ref_edges = [REF_FIRST + k * loop.T_REF for k in range(REF_EDGES)]
    stop = ref_edges[-1] + WINDOW

    # cuts and the held state they need
    plans = [probe(cells, stage, k) for k, stage in enumerate(stages)]
    names = set()
    for stage, (copies, loose) in zip(stages, plans):
        names |= {f"xtop.{net}" for net in loose} | set(sweep_circuit(cells, stage, copies))

    with ThreadPoolExecutor(max_workers=2) as pool:
        deck = transient_deck(corner, top, saved, "wave.txt", ref_edges, stop)
        transient = pool.submit(common.run_ngspice, deck, folder / "tran", "tran")
        held = held_levels(corner, top, sorted(names), folder / "held")
        jobs = {k: pool.submit(measure_stage, corner, cells, stage, *plans[k], held, folder / f"stage{k:02d}")
                for k, stage in enumerate(stages) if stage not in pairs}
        tran_out = transient.result()

        # edges
        wave = read_transient(folder / "tran" / "wave.txt", saved)
        starts = {"reference": ref_edges, "divider": divider_starts(wave, saved[-1], ref_edges, corner.vdd)}
        readings = path_edges(corner, wave, stages, {s: f"v({waves[s]})" for s in stages}, starts)

        # The slave's pass gate opens on two clock lines that move one after the other, so no one
        # input level stands for its edge: its deck takes both at their levels when it crosses.
        for k, stage in enumerate(stages):
            if stage in pairs:
                bias = tuple(float(np.mean(np.interp(readings[k]["times"], wave["time"], wave[f"v({name})"])))
                             for name in pairs[stage])
                jobs[k] = pool.submit(measure_stage, corner, cells, stage, *plans[k], held, folder / f"stage{k:02d}",
                                      bias)
        measured = [jobs[k].result() for k in range(len(stages))]
    check_directions(stages, readings, measured)

    # stages and paths
    results = []
    for stage, reading, point in zip(stages, readings, measured):
        sigma = edge_sigma(point["s_i"], reading["transition"], point["farad"], reading["slew"], point["siemens"])
        results.append(dict(stage=stage, sigma=sigma, **reading, **point))
    totals = {}
    for path in PATHS:
        members = [r for r in results if r["stage"].path == path]
        totals[path], shares = path_total([r["sigma"] for r in members])
        for r, share in zip(members, shares):
            r["share"] = share

    user, system = common.cpu_seconds()
    cpu = user + system - sum(cpu_before)
    points = re.findall(r"^\s*Transient timepoints\s*=\s*(\d+)", tran_out, re.M)
    if not points:
        raise BenchError(f"{folder / 'tran'}: the transient printed no count of its points")
    text = describe(corner, results, totals, stop, cpu, time.time() - started, int(points[-1]))
    return dict(reference_s=totals["reference"], divider_s=totals["divider"],
                stages=[(r["stage"].path, r["stage"].label, r["sigma"]) for r in results],
                details=results, text=text, cpu_s=cpu)


def describe(corner, results, totals, stop, cpu, wall, points):
    text = [f"an estimate at {corner.name}, {corner.vdd:g} V and {corner.temp:g} C. One transient of {REF_EDGES} "
            f"reference edges from the loop bench's 100 ohm source with 80 ps edges, and as many divider edges from "
            f"the swallow counter clocked by a kit inverter, {stop * 1e9:.0f} ns in {points} points, runs through the "
            f"reference buffer, the PFD and the pump's switch gates, with the bang-bang detector and the frequency "
            f"detector's input gates (en low) on ref and div as built.",
            f"Each of the {len(results)} stages has a DC deck of its cut, the input at the level that puts the "
            f"output at mid supply and the output held there. The held current's .noise at {SPOT / 1e9:g} GHz gives "
            f"the white S_i, flicker left out, and .ac of the node gives C and G. sigma_v^2 = S_i t_tr / 2C^2, or "
            f"S_i / 4GC (1 - exp(-2G t_tr / C)) where G lets the node forget, with t_tr from 10 to 90% and the slew "
            f"from 40 to 60% of the supply in the transient, and sigma_t = sigma_v / slew.",
            "The edge flops' clock-to-Q path counts as five stages in copies of the kit's dfrtp_4, the two clock "
            "inverters, the slave's pass gate with the clock pair at its levels as the gate's output crosses, the "
            "NAND and the output inverter. The reference ends on upb and the divider on dn, the gates that join the "
            "pump's sources to vp, and the up and dnb branches are not counted."]
    for r in results:
        stage = r["stage"]
        drive = (f"input {r['level']:.3f} V" if r["bias"] is None else f"clock pair at {r['bias'][0]:.2f} and "
                 f"{r['bias'][1]:.2f} V as it crosses, {r['current'] * 1e6:.0f} uA")
        text.append(f"{stage.path} {stage.label}: {drive}, S_i {r['s_i']:.3g} A^2/Hz with flicker "
                    f"{r['flicker'] / (r['s_i'] + r['flicker']) * 100:.0f}% beside it, C {r['farad'] * 1e15:.2f} fF, "
                    f"G {r['siemens'] * 1e6:.1f} uS, {'rises' if r['rising'] else 'falls'} at "
                    f"{r['slew'] * 1e-9:.1f} V/ns in {r['transition'] * 1e12:.1f} ps, {r['sigma'] * 1e15:.1f} fs rms, "
                    f"{r['share'] * 100:.1f}% of its path's variance")
    text.append(f"reference edge to the up switch {totals['reference'] * 1e15:.1f} fs rms, divider edge from the "
                f"swallow counter's output cell to the down switch {totals['divider'] * 1e15:.1f} fs rms, an estimate")
    text.append(f"{2 * len(results) + 2} ngspice runs, {cpu:.1f} s of cpu, {wall:.0f} s wall")
    return text


def main(argv=None):
    parser = common.bench_parser("edges")
    parser.parse_args(argv)
    common.report_cpu_time("edges")
    corner = common.Corner("edges")
    result = run(corner)
    print("reference buffer and PFD edges, an estimate from .noise at each stage's switching point:")
    for line in result["text"]:
        print("  " + line)
    common.emit("edges.reference_fs", result["reference_s"] * 1e15)
    common.emit("edges.divider_fs", result["divider_s"] * 1e15)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as exc:
        print(f"edges bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
