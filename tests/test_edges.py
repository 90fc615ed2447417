import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import common  # noqa: E402
import edges  # noqa: E402

CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "edges_run.toml"
KT = 1.380649e-23 * 300.15
BLOCK_FILES = ("pfd", "cp", "bbpd", "swallow", "fvc")


@pytest.fixture(scope="module")
def cells():
    netlist = "\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in BLOCK_FILES)
    top = edges.edges_top((ROOT / "cells" / "rentrack.spice").read_text(), netlist)
    return edges.Library(top, netlist, common.STD_CELLS.read_text())


@pytest.fixture(scope="module")
def stages(cells):
    return edges.path_stages(cells)


def by_label(stages, label):
    found = [s for s in stages if s.label == label]
    assert len(found) == 1
    return found[0]


# VARIANCE
def test_variance_of_white_current_on_a_node():
    # 4e-24 A^2/Hz over 50 ps on 2 fF: 4e-24 * 50e-12 / (2 * 4e-30) = 2.5e-5 V^2, 5 mV
    assert edges.crossing_variance(4e-24, 50e-12, 2e-15) == pytest.approx(2.5e-5, rel=1e-12)
    assert edges.edge_sigma(4e-24, 50e-12, 2e-15, 25e9) == pytest.approx(200e-15, rel=1e-12)
    assert edges.edge_sigma(4e-24, 50e-12, 2e-15, -25e9) == pytest.approx(200e-15, rel=1e-12)


def test_variance_forgets_through_the_node_conductance():
    # G = C / t_tr: S_i t_tr / 4C^2 (1 - e^-2)
    s_i, transition, farad = 4e-24, 50e-12, 2e-15
    expected = s_i * transition / (4 * farad ** 2) * (1 - math.exp(-2))
    assert edges.crossing_variance(s_i, transition, farad, farad / transition) == pytest.approx(expected, rel=1e-12)
    # a resistor alone settles to kT/C
    ohms, farad = 100.0, 11e-15
    assert edges.crossing_variance(4 * KT / ohms, 60e-12, farad, 1 / ohms) == pytest.approx(KT / farad, rel=1e-9)
    # a conductance too small to matter leaves the plain integral
    assert edges.crossing_variance(s_i, transition, 2e-15, 1e-12) == pytest.approx(2.5e-5, rel=1e-6)


@pytest.mark.parametrize("args", [(0.0, 50e-12, 2e-15), (-4e-24, 50e-12, 2e-15), (math.nan, 50e-12, 2e-15),
                                  (math.inf, 50e-12, 2e-15), (4e-24, 0.0, 2e-15), (4e-24, 50e-12, 0.0),
                                  (4e-24, 50e-12, 2e-15, -1e-6)])
def test_variance_refuses_bad_numbers(args):
    with pytest.raises(common.BenchError):
        edges.crossing_variance(*args)


def test_sigma_refuses_a_flat_edge():
    with pytest.raises(common.BenchError, match="slew"):
        edges.edge_sigma(4e-24, 50e-12, 2e-15, 0.0)


# PATHS
def test_path_sum_of_unequal_stages_either_way():
    total, shares = edges.path_total([30e-15, 40e-15])
    assert total == pytest.approx(50e-15, rel=1e-12)
    assert shares == pytest.approx([0.36, 0.64], rel=1e-12)
    total, shares = edges.path_total([40e-15, 30e-15])
    assert total == pytest.approx(50e-15, rel=1e-12)
    assert shares == pytest.approx([0.64, 0.36], rel=1e-12)
    total, shares = edges.path_total([10e-15, 20e-15, 20e-15])
    assert total == pytest.approx(30e-15, rel=1e-12)
    assert sum(shares) == pytest.approx(1.0)


@pytest.mark.parametrize("sigmas", [[], [10e-15, -1e-15], [10e-15, math.nan], [0.0, 0.0]])
def test_path_sum_refuses_bad_stages(sigmas):
    with pytest.raises(common.BenchError):
        edges.path_total(sigmas)


# SWITCHING POINT
def test_mid_supply_input_of_a_transfer_curve():
    vin = np.arange(0.0, 1.8 + 1e-9, 0.01)
    vout = 0.9 * (1 - np.tanh((vin - 0.8137) / 0.06))
    level, slope = edges.crossing_input(vin, vout, 0.9)
    assert level == pytest.approx(0.8137, abs=2e-4)
    assert slope < 0


def test_held_current_zero_and_its_sign():
    vin = np.arange(0.0, 1.8 + 1e-9, 0.05)
    current = 1e-4 * (vin - 1.04) + 2e-5 * (vin - 1.04) ** 3
    level, slope = edges.crossing_input(vin, current)
    assert level == pytest.approx(1.04, abs=2e-3)
    assert slope > 0
    level, slope = edges.crossing_input(vin, -current)
    assert level == pytest.approx(1.04, abs=2e-3)
    assert slope < 0


def test_a_sample_on_the_level_counts_once():
    vin = np.array([0.0, 0.5, 0.9, 1.3, 1.8])
    level, slope = edges.crossing_input(vin, 0.9 - vin)
    assert level == pytest.approx(0.9) and slope < 0


def test_switching_point_refuses_bad_curves():
    vin = np.arange(0.0, 1.8 + 1e-9, 0.01)
    with pytest.raises(common.BenchError, match="never crosses"):
        edges.crossing_input(vin, 0.5 + 0.1 * vin, 0.9)
    with pytest.raises(common.BenchError, match="crosses 0.9 2 times"):
        edges.crossing_input(vin, 0.9 + np.sin(2 * np.pi * vin / 1.8 + 0.3), 0.9)
    with pytest.raises(common.BenchError, match="finite"):
        edges.crossing_input(vin, np.where(vin > 1, np.nan, vin), 0.9)
    with pytest.raises(common.BenchError, match="rise"):
        edges.crossing_input(vin[::-1], vin, 0.9)


def test_sweep_table(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep i(vsense)\n0 -1e-5\n0.5 -2e-6\n1.0 3e-6\n1.5 1e-5\n")
    inputs, current = edges.read_sweep(path)
    assert inputs.tolist() == [0, 0.5, 1.0, 1.5] and current[2] == pytest.approx(3e-6)
    path.write_text(" v-sweep i(vother)\n0 -1e-5\n0.5 -2e-6\n1.0 3e-6\n1.5 1e-5\n")
    with pytest.raises(common.BenchError, match="not a sweep"):
        edges.read_sweep(path)
    path.write_text(" v-sweep i(vsense)\n0 -1e-5\n0.5 x\n1.0 3e-6\n1.5 1e-5\n")
    with pytest.raises(common.BenchError, match="unreadable"):
        edges.read_sweep(path)
    with pytest.raises(common.BenchError, match="missing"):
        edges.read_sweep(tmp_path / "none.txt")


# NOISE TABLES
def test_white_noise_leaves_flicker_out():
    s_i, power = edges.white_noise(CASES / "edges_noise_good.txt")
    assert s_i == pytest.approx(14e-24, rel=1e-6)
    assert sum(power.values()) == pytest.approx(15e-24, rel=1e-6)
    # the devices' totals are their parts' parents and are not counted again
    assert "onoise.m.xa.x0.msky130_fd_pr__nfet_01v8" not in power
    assert power["onoise_r.xa.rload_thermal"] == pytest.approx(1e-24, rel=1e-6)


@pytest.mark.parametrize("name, message", [("edges_noise_negative.txt", "not a finite non-negative"),
                                           ("edges_noise_nan.txt", "not positive"),
                                           ("edges_noise_garbled.txt", "unreadable"),
                                           ("edges_noise_unbalanced.txt", "add to"),
                                           ("edges_noise_none.txt", "missing")])
def test_noise_table_faults_raise(name, message):
    with pytest.raises(common.BenchError, match=message):
        edges.white_noise(CASES / name)


def test_noise_table_without_the_spot_or_any_white_part(tmp_path):
    with pytest.raises(common.BenchError, match="no single noise point"):
        edges.white_noise(CASES / "edges_noise_good.txt", spot=2e9)
    lines = (CASES / "edges_noise_good.txt").read_text().splitlines()
    names = lines[0].split()
    values = [0.0 if name.endswith((".id", "_thermal")) else float(v) for name, v in zip(names, lines[1].split())]
    values[names.index("onoise.m.xa.x1.msky130_fd_pr__pfet_01v8_hvt")] = 0.0
    values[names.index("onoise_r.xa.rload")] = 0.0
    values[names.index("onoise.m.xa.x0.msky130_fd_pr__nfet_01v8")] = 1e-12
    values[names.index("onoise_spectrum")] = 1e-12
    path = tmp_path / "flicker.txt"
    path.write_text(lines[0] + "\n " + " ".join(f"{v:.9e}" for v in values) + "\n")
    with pytest.raises(common.BenchError, match="no white noise"):
        edges.white_noise(path)


# EDGES
def ramp(rising=True, start=1e-9, width=100e-12, vdd=1.8, step=1e-12, stop=2e-9):
    t = np.arange(0.0, stop, step)
    v = np.clip((t - start) / width, 0.0, 1.0) * vdd
    return t, (v if rising else vdd - v)


def test_edge_reading_of_a_ramp():
    t, v = ramp()
    at, rising, slew, transition = edges.edge_reading(t, v, 1.8, 0.5e-9, 1.5e-9)
    assert rising and at == pytest.approx(1.05e-9, abs=1e-15)
    assert slew == pytest.approx(18e9, rel=1e-6)
    assert transition == pytest.approx(80e-12, rel=1e-6)
    t, v = ramp(rising=False, width=50e-12)
    at, rising, slew, transition = edges.edge_reading(t, v, 1.8, 0.5e-9, 1.5e-9)
    assert not rising and slew == pytest.approx(36e9, rel=1e-6) and transition == pytest.approx(40e-12, rel=1e-6)


def test_a_stage_that_never_crosses_mid_supply_raises():
    t, v = ramp()
    with pytest.raises(common.BenchError, match="never crosses mid supply"):
        edges.edge_reading(t, 0.4 * v, 1.8, 0.5e-9, 1.5e-9)
    with pytest.raises(common.BenchError, match="never crosses mid supply"):
        edges.edge_reading(t, v, 1.8, 1.2e-9, 1.5e-9)
    with pytest.raises(common.BenchError, match="does not reach 90%"):
        edges.edge_reading(t, 0.8 * v, 1.8, 0.5e-9, 1.5e-9)
    v[10] = np.nan
    with pytest.raises(common.BenchError, match="finite"):
        edges.edge_reading(t, v, 1.8, 0.5e-9, 1.5e-9)


def test_directions_follow_each_stage_sign(stages):
    chosen = [by_label(stages, label) for label in ("Rref", "Xref1", "Xref2")]
    readings = [dict(rising=r) for r in (True, False, True)]
    measured = [dict(inverting=i) for i in (False, True, True)]
    edges.check_directions(chosen, readings, measured)
    with pytest.raises(common.BenchError, match="Xref2 rises in the transient"):
        edges.check_directions(chosen, readings, [dict(inverting=i) for i in (False, True, False)])


# NETLIST AND CUTS
def test_edges_top_keeps_the_paths_and_their_loads():
    top = edges.edges_top((ROOT / "cells" / "rentrack.spice").read_text(), (ROOT / "cells" / "fvc.spice").read_text())
    lines = top.splitlines()
    assert lines[0].split()[:2] == [".subckt", edges.TOP_CELL]
    assert "rref ref_src ref_in 100" in lines
    assert "xfvc_gate_ref ref fvc_en_k vss vss vdd vdd fvc_refg sky130_fd_sc_hd__and2_1" in lines
    assert "xfvc_gate_div div fvc_en_k vss vss vdd vdd fvc_divg sky130_fd_sc_hd__and2_1" in lines
    assert "cw_ref ref vss 12.0f" in lines and "cw_upb upb vss 3.0f" in lines
    assert not any(line.startswith(("xring", "xbias", "xidac", "xpre ", "cw_itune", "cw_ck_div")) for line in lines)


def test_edges_top_refuses_a_changed_top():
    top = (ROOT / "cells" / "rentrack.spice").read_text()
    fvc = (ROOT / "cells" / "fvc.spice").read_text()
    with pytest.raises(common.BenchError, match="xswal"):
        edges.edges_top(top.replace("Xswal pout", "Xother pout"), fvc)
    with pytest.raises(common.BenchError, match="1 cells on ref and div"):
        edges.edges_top(top, fvc.replace("Xgate_div div en", "Xgate_div divx en"))


def test_paths_count_every_stage(stages):
    labels = {path: [s.label for s in stages if s.path == path] for path in ("reference", "divider")}
    assert labels["reference"] == [
        "Rref", "Xref1", "Xref2", "Xpfd.Xbuf_ref:a_27_47#", "Xpfd.Xbuf_ref:x",
        "Xpfd.Xflop_up:a_27_47#", "Xpfd.Xflop_up:a_193_47#", "Xpfd.Xflop_up:a_1108_47#",
        "Xpfd.Xflop_up:a_1283_21#", "Xpfd.Xflop_up:q", "Xpfd.XMtg_up", "Xpfd.Xdrv_upb"]
    assert labels["divider"][:2] == ["Xswal.Xout:a_27_47#", "Xswal.Xout:x"]
    assert labels["divider"][-2:] == ["Xpfd.Xsplit_dn", "Xpfd.Xdrv_dn"]
    assert len(labels["divider"]) == 11


def test_stage_nodes_in_the_transient(cells, stages):
    def name(label, node=None):
        stage = by_label(stages, label)
        return edges.node_name(cells, stage, node or stage.cut.output)
    assert name("Xpfd.Xflop_up:q") == "xtop.xpfd.q_up"
    assert name("Xpfd.Xflop_up:a_1108_47#") == "xtop.xpfd.xflop_up.a_1108_47#"
    assert name("Xpfd.Xdrv_upb") == "xtop.upb"
    assert name("Xswal.Xout:x") == "xtop.div"
    assert name("Xswal.Xout:a_27_47#", "a") == "xtop.xswal.qa"
    # the DC decks hold the flops' reset high
    stage = by_label(stages, "Xpfd.Xflop_up:a_1283_21#")
    assert edges.resolve(cells, stage, "reset_b") == (1, "rst_b")
    assert edges.resolve(cells, stage, "reset_b", tied=True) == (0, "vdd")


def test_the_flop_pass_gate_cut(cells):
    _, body = cells("sky130_fd_sc_hd__dfrtp_4")
    cut = edges.CELL_STAGES["sky130_fd_sc_hd__dfrtp_4"][2]
    moved = {e.name: e for e in edges.cut_body(body, cut)}
    original = {e.name: e for e in body}
    assert moved["x4"].terminals == ("a_1108_47#", "probe_in", "a_1270_413#", "vpb")
    assert moved["x19"].terminals == ("a_761_289#", "probe_in", "a_1108_47#", "vnb")
    assert moved["x31"].terminals == ("a_761_289#", "probe_inb", "a_1108_47#", "vpb")
    assert moved["x11"].terminals == ("a_1108_47#", "probe_inb", "a_1217_47#", "vnb")
    assert moved["x1"].terminals[1] == "vgnd" and moved["x2"].terminals[1] == "vgnd"
    assert moved["x0"].terminals[1] == "vpwr" and moved["x6"].terminals[1] == "vpwr"
    # the clock inverters and the master's pass gate are left as they are
    for name in ("x21", "x22", "x24", "x25", "x7", "x9"):
        assert moved[name] == original[name]


def test_a_cut_that_joins_nothing_raises(cells):
    _, body = cells("sky130_fd_sc_hd__buf_2")
    with pytest.raises(common.BenchError, match="no element joins"):
        edges.cut_body(body, edges.Cut("a", "x"))


def test_neighbourhood_of_a_driver_and_of_the_source(cells, stages):
    copies, loose = edges.probe(cells, by_label(stages, "Xpfd.Xdrv_upb"), 11)
    assert [c[0] for c in copies] == ["edges_probe11_2", "edges_probe11_1", "edges_probe11_0"]
    kept = {e.name for e in copies[-1][2]}
    assert {"xpfd", "xcp", "cw_upb", "cw_vp"} <= kept
    assert not kept & {"xswal", "xbbpd", "xref1", "xref2"}
    assert {"ref", "div", "pd_en_k"} <= set(loose)
    pfd = {e.name: e for e in copies[1][2]}
    assert pfd["xflop_up"].terminals[2] == "vdd" and pfd["xflop_dn"].terminals[2] == "vdd"
    assert pfd["xdrv_upb"].model == "edges_probe11_2"
    copies, loose = edges.probe(cells, by_label(stages, "Rref"), 0)
    assert {e.name for e in copies[-1][2]} == {"rref", "xref1", "vprobe_link", "cw_ref_n"}
    assert loose == []


def test_sweep_circuit_holds_the_flop_pins(cells, stages):
    stage = by_label(stages, "Xpfd.Xflop_up:a_1283_21#")
    copies, _ = edges.probe(cells, stage, 8)
    names = edges.sweep_circuit(cells, stage, copies)
    assert set(names) == {"xtop.xpfd.ref_b", "xtop.xpfd.q_up"}
    held = {"xtop.xpfd.ref_b": 0.0, "xtop.xpfd.q_up": 0.0}
    text = edges.sweep_circuit(cells, stage, copies, held)
    assert ("Xcut xtop_xpfd_ref_b vdd vdd 0 0 vdd vdd xtop_xpfd_q_up probe_in probe_inb probe_out edges_probe8_2"
            in text.splitlines())
    assert "Vheld_xtop_xpfd_ref_b xtop_xpfd_ref_b 0 0" in text.splitlines()
    with pytest.raises(common.BenchError, match="no held level"):
        edges.sweep_circuit(cells, stage, copies, {"xtop.xpfd.ref_b": 0.0})
    # the stage on the flop's output pin leaves the pin to the copy's link
    stage = by_label(stages, "Xpfd.Xflop_up:q")
    copies, _ = edges.probe(cells, stage, 9)
    text = edges.sweep_circuit(cells, stage, copies, held)
    assert "Xcut xtop_xpfd_ref_b vdd vdd 0 0 vdd vdd cut_output probe_in probe_inb probe_out edges_probe9_2" in text


def test_missing_blocks_are_named(monkeypatch, tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text((ROOT / "cells" / "pfd.spice").read_text())
    for name, value in {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                        "SIGNOFF_HEADER": str(folder / "header.spice"),
                        "SIGNOFF_NETLIST": str(folder / "cells.spice")}.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(common.BenchError, match="lacks rentrack_cp, rentrack_bbpd, rentrack_swallow, rentrack_fvc"):
        edges.run(common.Corner("edges"))


# KNOWN CASES UNDER SIGNOFF
def signoff_sim(bench, out):
    run = subprocess.run(["signoff", "sim", str(CONFIG), bench, "--corner", "tt", "--out", str(out), "-j", "1"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return (out / "spec" / bench / "tt" / "command.log").read_text()


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    log = signoff_sim("edges_known", tmp_path_factory.mktemp("edges_known"))
    return common.values(log, ["resistor_level", "resistor_inverting", "resistor_noise_ratio",
                               "resistor_siemens_ratio", "resistor_farad_ratio", "settled_ratio",
                               "inverter_inverting", "inverter_noise_ratio", "inverter_level_mv", "extra_ratio",
                               "extra_noise_ratio"])


@pytest.mark.slow
def test_native_resistor_reads_4kt_over_r(known):
    assert known["resistor_level"] == pytest.approx(0.9, abs=1e-3)
    assert known["resistor_inverting"] == 0
    assert known["resistor_noise_ratio"] == pytest.approx(1.0, abs=0.005)
    assert known["resistor_siemens_ratio"] == pytest.approx(1.0, abs=0.005)
    assert known["resistor_farad_ratio"] == pytest.approx(1.0, abs=0.005)
    assert known["settled_ratio"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.slow
def test_kit_inverter_against_its_hand_figure(known):
    assert known["inverter_inverting"] == 1
    # the short devices' excess noise puts the model above 4kT 2/3 gm; one device type or a
    # factor of two would land outside
    assert 1.1 < known["inverter_noise_ratio"] < 1.8
    assert abs(known["inverter_level_mv"]) < 2.0
    assert known["extra_ratio"] == pytest.approx(1.0, abs=0.01)
    assert known["extra_noise_ratio"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.slow
def test_whole_bench_at_tt(tmp_path):
    log = signoff_sim("edges", tmp_path)
    found = common.values(log, ["reference_fs", "divider_fs"])
    assert 20 < found["reference_fs"] < 2000 and 20 < found["divider_fs"] < 2000
    assert sum(" of its path's variance" in line for line in log.splitlines()) == 23
    assert "an estimate" in log
