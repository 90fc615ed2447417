import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import common  # noqa: E402
import lines  # noqa: E402

CASES = ROOT / "tests" / "cases"
RING = (CASES / "lines_ring.spice").read_text()


# PROBE
def test_probe_feeds_every_stage_from_its_own_port():
    probe, nodes = lines.probe_ring(RING)
    assert nodes == {"n": "itune", "p": "pbias"}
    head = probe.splitlines()[0].split()
    assert head[:2] == [".subckt", "rentrack_ring_probe"]
    assert head[2:] == "en itune irep ck vdd vss itune_tap itune_probe pbias_tap pbias_probe".split()
    stages = [line for line in probe.splitlines() if line.endswith("rentrack_ring_stage")]
    assert len(stages) == 5
    assert all(line.split()[5:7] == ["itune_probe", "pbias_probe"] for line in stages)
    assert "Vtap_n itune_tap itune 0" in probe and "Vtap_p pbias_tap pbias 0" in probe
    # the diode and the PMOS mirror stay on the ring's own lines
    assert "Xpf pbias itune vss vss" in probe


def test_probe_refuses_four_stages():
    text = RING.replace("X5 p4 n4 p5 n5 itune pbias vdd vss rentrack_ring_stage\n", "")
    with pytest.raises(common.BenchError, match="4 stages"):
        lines.probe_ring(text)


def test_probe_refuses_stages_on_two_lines():
    text = RING.replace("X4 p3 n3 p4 n4 itune pbias", "X4 p3 n3 p4 n4 other pbias")
    with pytest.raises(common.BenchError, match="from itune and from other"):
        lines.probe_ring(text)


def test_probe_refuses_a_missing_ring():
    with pytest.raises(common.BenchError, match="no subcircuit rentrack_ring"):
        lines.probe_ring(RING.replace("rentrack_ring en", "another_ring en").replace(".ends rentrack_ring\n", ""))


def test_silent_resistors_are_the_xhigh_po_of_the_ring():
    _, body = lines.subcircuit(RING, "rentrack_ring")
    assert lines.silent_resistors(body) == ["Xrf"]


def test_silent_resistor_gets_a_noise_current_across_it():
    text = lines.corner_probe("Xrf itune nf vss sky130_fd_pr__res_xhigh_po_0p35 l=50\nXd0 a a 0 0 nfet", {"xrf": 2.5e6})
    assert "Xrf itune nf vss sky130_fd_pr__res_xhigh_po_0p35 l=50" in text
    assert "Fsilent_xrf itune nf Vsilent_xrf 1" in text and "Hsilent" not in text
    assert "Rsilent_xrf xrf_sense 0 2.500000e+06" in text and "Vsilent_xrf xrf_sense 0 0" in text
    assert "Xd0 a a 0 0 nfet" in text and "Fsilent_xd0" not in text


# SENSITIVITY
def square(freq, t_stop=40e-9, step=5e-12, vdd=1.8):
    t = np.arange(0.0, t_stop, step)
    return t, vdd / 2 * (1 + np.tanh(8 * np.sin(2 * np.pi * np.cumsum(freq(t)) * step)))


def test_settled_frequency_reads_a_steady_clock():
    t, v = square(lambda t: np.full_like(t, 600e6))
    assert lines.settled_frequency(t, v, 0.9, 15e-9) == pytest.approx(600e6, rel=1e-5)


def test_settled_frequency_refuses_a_ring_still_moving():
    t, v = square(lambda t: 600e6 * (1 + 0.05 * t / 40e-9))
    with pytest.raises(common.BenchError, match="still moving"):
        lines.settled_frequency(t, v, 0.9, 15e-9)


def test_settled_frequency_refuses_too_few_edges_and_garbage():
    t, v = square(lambda t: np.full_like(t, 600e6))
    with pytest.raises(common.BenchError, match="rising edges"):
        lines.settled_frequency(t, v, 0.9, 38e-9)
    v[100] = np.nan
    with pytest.raises(common.BenchError, match="finite"):
        lines.settled_frequency(t, v, 0.9, 15e-9)


def test_sensitivity_known_answers_and_sign():
    slopes = lines.sensitivities({"n": (600e6, 612e6, 588e6), "p": (600e6, 597e6, 603e6)}, offset=2e-3)
    assert slopes["n"] == pytest.approx(10.0)
    assert slopes["p"] == pytest.approx(-2.5)


def test_sensitivity_refuses_a_missing_or_bad_run():
    with pytest.raises(common.BenchError):
        lines.sensitivities({"n": (600e6, 612e6)})
    with pytest.raises(common.BenchError):
        lines.sensitivities({"n": (600e6, math.nan, 588e6)})
    with pytest.raises(common.BenchError):
        lines.sensitivities({"n": (600e6, 612e6, 588e6)}, offset=0.0)


def test_slope_chain_sums_the_lines():
    chain = lines.slope_chain({"n": "gate_n", "p": "gate_p"}, {"n": 8.0, "p": -2.6})
    assert chain.splitlines() == ["Eslope_n slope_0 0 gate_n 0 8.000000e+00",
                                  "Eslope_p slope_1 slope_0 gate_p 0 -2.600000e+00", "Vfn fn slope_1 0"]
    with pytest.raises(common.BenchError):
        lines.slope_chain({"n": "gate_n"}, {"n": 8.0, "p": -2.6})
    with pytest.raises(common.BenchError):
        lines.slope_chain({"n": "gate_n"}, {"n": math.inf})


def test_wave_must_have_its_columns(tmp_path):
    path = tmp_path / "run0.txt"
    path.write_text(" time v(xring.p2) v(xring.n2)\n0 0 1.8\n1e-12 0.1 1.7\n2e-12 0.2 1.6\n3e-12 1.5 0.3\n")
    t, v = lines.read_wave(path)
    assert t.size == 4 and v[-1] == pytest.approx(1.2) and v[0] == pytest.approx(-1.8)
    path.write_text(" time v(other) v(xring.n2)\n0 0 0\n1e-12 0.1 0\n2e-12 0.2 0\n3e-12 0.3 0\n")
    with pytest.raises(common.BenchError, match="not a waveform"):
        lines.read_wave(path)
    path.write_text(" time v(xring.p2) v(xring.n2)\n0 0 0\n1e-12 x 0\n2e-12 0.2 0\n3e-12 0.3 0\n")
    with pytest.raises(common.BenchError, match="unreadable"):
        lines.read_wave(path)
    with pytest.raises(common.BenchError, match="missing"):
        lines.read_wave(tmp_path / "none.txt")


# GROUPS
@pytest.mark.parametrize("name, group", [
    ("onoise.m.xring.xd3.msky130_fd_pr__nfet_01v8.1overf", "itune diodes"),
    ("onoise.m.xring.xpf.msky130_fd_pr__nfet_01v8.id", "PMOS mirror and diode"),
    ("onoise.m.xring.xpd.msky130_fd_pr__pfet_01v8.id", "PMOS mirror and diode"),
    ("onoise.m.xring.xrep.msky130_fd_pr__nfet_01v8.id", "pump replica"),
    ("onoise_r.xring.rsilent_xrfn1_thermal", "line filters"),
    ("onoise_r.xring.rsilent_xrfp10_1overf", "line filters"),
    ("onoise_r.xring.xrf3.x0.rbody_thermal", "fine input"),
    ("onoise.m.xring.xshn.msky130_fd_pr__nfet_01v8.id", "line filters"),
    ("onoise.m.xring.xcfp2.msky130_fd_pr__pfet_01v8.1overf", "line filters"),
    ("onoise_r.xring.rsilent_xvrt_thermal", "silent resistors"),
    ("onoise.m.xring.x3.xtail.msky130_fd_pr__nfet_01v8.id", "ring stages and taps"),
    ("onoise.m.xring.xtdiv.xna.msky130_fd_pr__nfet_01v8_lvt.id", "ring stages and taps"),
    ("onoise.m.xring.xeip.msky130_fd_pr__pfet_01v8.id", "other ring"),
    ("onoise.m.xbias.xbase.msky130_fd_pr__pfet_01v8_lvt.1overf", "tuning current"),
    ("onoise_r.xgm.xrg1.x0.rbody_thermal", "tuning current"),
    ("onoise.m.xcp.xups.msky130_fd_pr__pfet_01v8.1overf", "pump and Rp"),
    ("onoise.m.xbb0.x0.msky130_fd_pr__nfet_01v8.id", "bench"),
])
def test_group_of_each_spelling(name, group):
    assert lines.group_of(name) == group


def test_group_powers_add_to_the_total():
    freq = np.array([1e4, 1e6])
    spectra = {"onoise.m.xring.xd0.msky130_fd_pr__nfet_01v8.id": np.array([3e-9, 4e-9]),
               "onoise.m.xbias.xn3.msky130_fd_pr__nfet_01v8.id": np.array([4e-9, 3e-9])}
    power = lines.group_powers(spectra, freq, np.array([5e-9, 5e-9]))
    assert power["itune diodes"] == pytest.approx([9e-18, 16e-18])
    assert power["tuning current"] == pytest.approx([16e-18, 9e-18])
    assert lines.line_share(power) == pytest.approx([9e-18, 16e-18])
    with pytest.raises(common.BenchError, match="add to"):
        lines.group_powers(spectra, freq, np.array([5e-9, 7e-9]))
    with pytest.raises(common.BenchError, match="not positive"):
        lines.group_powers(spectra, freq, np.array([5e-9, math.nan]))
    with pytest.raises(common.BenchError, match="no device"):
        lines.line_share({"tuning current": power["tuning current"]})


# KNOWN NOISE UNDER SIGNOFF
@pytest.fixture(scope="module")
def known(tmp_path_factory):
    out = tmp_path_factory.mktemp("noise_known")
    run = subprocess.run(["signoff", "sim", str(CASES / "run_path.toml"), "noise_known", "--corner", "tt",
                          "--out", str(out), "-j", "1"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return common.values((out / "spec" / "noise_known" / "tt" / "command.log").read_text(),
                         ["native_ratio", "kit_ratio", "kit_bare_ratio", "chain_ratio", "kit_ohms"])


def test_native_resistor_reads_4ktr(known):
    assert known["native_ratio"] == pytest.approx(1.0, abs=0.01)


def test_silent_kit_resistor_is_given_4ktr(known):
    assert known["kit_bare_ratio"] < 0.1
    assert known["kit_ratio"] == pytest.approx(1.0, abs=0.01)
    assert 50e3 < known["kit_ohms"] < 500e3


def test_slopes_weight_the_lines(known):
    assert known["chain_ratio"] == pytest.approx(1.0, abs=0.01)


# FILTERS
def filtered(freq, pole=750.0, fast=0.03, fine_fast=0.95, full=2e-3 + 1e-4j):
    coarse = full * (fast + (1 - fast) / (1 + 1j * freq / pole))
    fine = full * (fast + fine_fast + (1 - fast) / (1 + 1j * freq / pole))
    return coarse, fine


def test_filter_fit_known_answers():
    freq = np.geomspace(1.0, 1e6, 61)
    coarse, fine = filtered(freq)
    pole, fast, fine_fast = lines.line_filter_fit(freq, coarse, fine)
    assert pole == pytest.approx(750.0, rel=0.01)
    assert fast == pytest.approx(0.03, abs=0.005)
    assert fine_fast == pytest.approx(0.95, abs=0.01)
    pole, fast, fine_fast = lines.line_filter_fit(freq, *filtered(freq, pole=1500.0, fast=0.01, fine_fast=0.5))
    assert pole == pytest.approx(1500.0, rel=0.01) and fine_fast == pytest.approx(0.5, abs=0.01)


def test_filter_fit_refuses_an_unfiltered_line_and_a_short_sweep():
    freq = np.geomspace(1.0, 1e6, 61)
    flat = np.full(freq.size, 2e-3 + 0j)
    with pytest.raises(common.BenchError, match="not a filtered line"):
        lines.line_filter_fit(freq, flat, flat)
    with pytest.raises(common.BenchError, match="does not reach"):
        lines.line_filter_fit(freq[:30], *[c[:30] for c in filtered(freq)])
    with pytest.raises(common.BenchError, match="match"):
        lines.line_filter_fit(freq, filtered(freq)[0][:-1], filtered(freq)[1])


def test_transfer_table_must_be_complex_and_rising(tmp_path):
    path = tmp_path / "coarse.txt"
    path.write_text(" frequency v(fn)\n1 1e-3 0\n10 9e-4 -1e-4\n100 5e-4 -4e-4\n1000 1e-4 -1e-4\n")
    freq, value = lines.read_transfer(path)
    assert freq[-1] == 1000 and value[1] == pytest.approx(9e-4 - 1e-4j)
    path.write_text(" frequency v(fn)\n1 1e-3\n10 9e-4\n100 5e-4\n1000 1e-4\n")
    with pytest.raises(common.BenchError, match="real and imaginary"):
        lines.read_transfer(path)
    path.write_text(" frequency v(fn)\n10 1e-3 0\n1 9e-4 0\n100 5e-4 0\n1000 1e-4 0\n")
    with pytest.raises(common.BenchError, match="rise"):
        lines.read_transfer(path)


# ONE TRANSIENT FOR EVERY OFFSET
def test_windows_follow_each_other():
    windows = lines.sensitivity_windows(3, first=40e-9, settle=12e-9, window=10e-9)
    assert windows == [(40e-9, 50e-9), (62e-9, 72e-9), (84e-9, 94e-9)]
    with pytest.raises(common.BenchError):
        lines.sensitivity_windows(0)


def test_each_line_steps_only_for_its_own_runs():
    runs = lines.sensitivity_runs({"n": "nf", "p": "pf"})
    assert runs == [(None, 0.0), ("n", lines.OFFSET), ("n", -lines.OFFSET), ("p", lines.OFFSET), ("p", -lines.OFFSET)]
    windows = lines.sensitivity_windows(len(runs), first=40e-9, settle=12e-9, window=10e-9)
    points = np.array(lines.line_pwl(runs, windows, "n").split(), dtype=float).reshape(-1, 2)
    level = lambda t: float(np.interp(t, points[:, 0], points[:, 1]))  # noqa: E731
    assert [level(0.5 * (a + b)) for a, b in windows] == pytest.approx([0, 2e-3, -2e-3, 0, 0])
    other = np.array(lines.line_pwl(runs, windows, "p").split(), dtype=float).reshape(-1, 2)
    assert [float(np.interp(0.5 * (a + b), other[:, 0], other[:, 1])) for a, b in windows] == pytest.approx(
        [0, 0, 0, 2e-3, -2e-3])
    assert np.all(np.diff(points[:, 0]) > 0) and np.all(np.diff(other[:, 0]) > 0)
