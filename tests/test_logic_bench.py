import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import common  # noqa: E402
import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"


# HARNESS LINES

def test_harness_lines():
    lines = (CASES / "logic_harness_lines.txt").read_text().splitlines()
    out = logic.parse_outputs(lines[0])
    assert (out.band, out.code, out.fine, out.swallow, out.divider_reset, out.read_data, out.known) == (
        8, 512, 3, 4, 1, 32, True)
    assert (out.fast_start, out.ki_shift, out.line_short) == (0, 4, 1)
    unknown = logic.parse_outputs(lines[1])
    assert unknown.band == -1 and unknown.fast_start == -1 and unknown.read_data == -1 and not unknown.known
    for line in lines[2:] + ["8 512 3 1 4 0 0 0 1 0 0 0 32 4 1", ""]:
        with pytest.raises(common.BenchError):
            logic.parse_outputs(line)


# RESET LOG

def test_reset_counts():
    assert logic.reset_unknowns((CASES / "logic_reset_clean.log").read_text()) == 0
    assert logic.reset_unknowns((CASES / "logic_reset_unknown.log").read_text()) == 10


@pytest.mark.parametrize("log", [
    (CASES / "logic_reset_garbled.log").read_text(),
    "reset_unknowns = 0\n",
    "reset_checks = 0\nreset_unknowns = 0\n",
    "reset_checks = 4\nreset_unknowns = 0\nreset_unknowns = 0\n",
])
def test_reset_log_problems_raise(log):
    with pytest.raises(common.BenchError):
        logic.reset_unknowns(log)


# FVC

def test_fvc_sign_outside_and_inside_the_dead_band():
    assert logic.fvc_faster(40.8e6, 40e6) is True
    assert logic.fvc_faster(39.2e6, 40e6) is False
    # inside +-1.5% the answer is the wrong one
    assert logic.fvc_faster(40.4e6, 40e6) is False
    assert logic.fvc_faster(39.6e6, 40e6) is True
    assert logic.fvc_faster(40.4e6, 40e6, inside="right") is True
    assert logic.fvc_faster(39.6e6, 40e6, inside="right") is False
    with pytest.raises(common.BenchError):
        logic.fvc_faster(40.4e6, 40e6, inside="either")
    with pytest.raises(common.BenchError):
        logic.fvc_faster(0.0, 40e6)


def test_fvc_length_follows_the_divided_clock():
    assert logic.fvc_cycles(40e6, 40e6) == 36
    assert logic.fvc_cycles(20e6, 40e6) == 52
    assert logic.fvc_cycles(80e6, 40e6) == 28


# DRIFT FLAG RECORD

def test_drift_mismatches():
    codes = np.array([800] * 5 + [830] * 6 + [800] * 6)
    late = np.array([0] * 6 + [1] * 6 + [0] * 5)
    assert logic.drift_mismatches(codes, late) == (0, 0)
    never = np.zeros_like(codes)
    assert logic.drift_mismatches(codes, never) == (4, 0)
    always = np.ones_like(codes)
    assert logic.drift_mismatches(codes, always) == (0, 7)
    with pytest.raises(common.BenchError):
        logic.drift_mismatches(codes, late[:-1])


# RING AND LOOP MODEL

def test_band_plan():
    plan = logic.BandPlan.with_band_at(1.10, 7, 660.0, -40.0)
    assert logic.TABLE_MHZ * plan.scale(7, -40.0) == pytest.approx(660.0)
    assert logic.TABLE_MHZ * plan.scale(8, -40.0) == pytest.approx(726.0)
    assert plan.scale(7, 125.0) / plan.scale(7, -40.0) == pytest.approx((1 - 0.06 * 98 / 165) / (1 + 0.06 * 67 / 165))


def running(band=8, code=512, loop=0, fine=0):
    return logic.Outputs(band=band, code=code, fine=fine, thermometer_ok=1, swallow=4, bias_enable=1, fast_start=0,
                         ring_enable=1, divider_reset=0, loop_enable=loop, fvc_enable=0, fvc_start=0, read_data=0,
                         ki_shift=4, line_short=1, known=True)


def test_open_loop_frequency_and_edges():
    model = logic.LoopModel()
    model.reset()
    for band in (8, 9):
        first_total, first_time, first_edges = model.total_cycles, model.time, int(model.flags[logic.I_EDGES])
        for _ in range(200):
            model.step(running(band=band), 16)
        measured = (model.total_cycles - first_total) / (model.time - first_time)
        assert measured == pytest.approx(640e6 * 1.07 ** (band - 8), rel=1e-6)
        assert int(model.flags[logic.I_EDGES]) - first_edges == pytest.approx(200 * 1.07 ** (band - 8), abs=2)


def test_fast_ring_leads_the_reference():
    model = logic.LoopModel()
    model.reset()
    errors = []
    for _ in range(12):
        early, error = model.step(running(code=530), 16)
        errors.append(error)
    known = [value for value in errors if not math.isnan(value)]
    assert len(known) >= 8
    assert all(later < earlier for earlier, later in zip(known[1:], known[2:]))


def test_closed_loop_settles_on_the_needed_code():
    model = logic.LoopModel()
    model.reset()
    # proportional path alone pulls a ring 1% fast into lock
    for _ in range(3000):
        model.step(running(code=545, loop=1), 16)
    errors = []
    for _ in range(50):
        errors.append(model.step(running(code=545, loop=1), 16)[1])
    assert max(abs(value) for value in errors) < 2.0
    assert model.fs[logic.S_VP] < 0.0
    assert model.slips < 20


# HARNESS WITH THE RTL

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")


def broken_rtl(tmp_path, monkeypatch, name, old, new):
    """The harness's sources with one line of rtl/name edited."""
    source = (ROOT / "rtl" / name).read_text()
    assert source.count(old) == 1
    assert name in [path.name for path in logic.RTL]
    broken = tmp_path / name
    broken.write_text(source.replace(old, new))
    monkeypatch.setattr(logic, "RTL", [broken if path.name == name else path for path in logic.RTL])


@needs_icarus
@pytest.mark.slow
def test_registers_case_passes_and_catches_a_fault(tmp_path, monkeypatch):
    name, passed, lines, cycles = logic.run_worker(tmp_path / "good", ["registers"])[0]
    assert passed, lines

    broken_rtl(tmp_path, monkeypatch, "rentrack_registers.sv", "write_data >= 8'd13 && write_data <= 8'd18",
               "write_data >= 8'd13 && write_data <= 8'd19")
    name, passed, lines, cycles = logic.run_worker(tmp_path / "broken", ["registers"])[0]
    assert not passed
    assert "N = 19 not refused" in lines[0]


@needs_icarus
@pytest.mark.slow
def test_wake_cases_pass(tmp_path):
    results = logic.run_worker(tmp_path, ["short_wake", "cold_wake"])
    for name, passed, lines, cycles in results:
        assert passed, lines
    assert "fast_start low, ring 2, release 14, loop 16 cycles after the write" in results[0][2][1]
    assert "bias 2, fast_start 2 to 442, ring 482, release 498" in results[1][2][1]


@needs_icarus
@pytest.mark.slow
@pytest.mark.parametrize("case, new, message", [
    ("short_wake", "if (1'b0) begin", "bias and ring not enabled together on the short path"),
    ("cold_wake", "if (1'b1) begin", "bias to ring 0 cycles, not 480"),
])
def test_wake_cases_catch_the_wrong_path(tmp_path, monkeypatch, case, new, message):
    broken_rtl(tmp_path, monkeypatch, "rentrack_sequencer.sv", "if (codes_valid && !divide_written) begin", new)
    name, passed, lines, cycles = logic.run_worker(tmp_path / "broken", [case])[0]
    assert not passed
    assert message in lines[0]


def test_fine_bits_move_the_ring_by_eighths_of_a_code():
    model = logic.LoopModel()
    measured = []
    for fine in (0, 4, 0):
        model.reset()
        for _ in range(4):
            model.step(running(code=600, fine=fine), 16)
        first_total, first_time = model.total_cycles, model.time
        for _ in range(100):
            model.step(running(code=600, fine=fine), 16)
        measured.append((model.total_cycles - first_total) / (model.time - first_time))
    half = float(model.table.frequency(600.5)) - float(model.table.frequency(600))
    assert measured[1] - measured[0] == pytest.approx(half, rel=1e-3)
    assert measured[2] == pytest.approx(measured[0], rel=1e-12)


@needs_icarus
@pytest.mark.slow
def test_fast_start_case_passes(tmp_path):
    name, passed, lines, cycles = logic.run_worker(tmp_path, ["fast_start"])[0]
    assert passed, lines
    assert "fast_start 2 to 442, ring 482" in lines[1]


@needs_icarus
@pytest.mark.slow
@pytest.mark.parametrize("old, new, message", [
    ("count < 9'(FAST_START_CYCLES)", "count <= 9'(FAST_START_CYCLES)",
     "start-up: fast_start high 441 cycles, not 440"),
    ("fast_start <= state == BIAS && count < 9'(FAST_START_CYCLES);",
     "fast_start <= (state == BIAS || state == RING) && count < 9'(FAST_START_CYCLES);",
     "fast_start high 12 cycles on the short wake"),
])
def test_fast_start_case_catches_a_fault(tmp_path, monkeypatch, old, new, message):
    broken_rtl(tmp_path, monkeypatch, "rentrack_sequencer.sv", old, new)
    name, passed, lines, cycles = logic.run_worker(tmp_path / "broken", ["fast_start"])[0]
    assert not passed
    assert message in lines[0]


def test_sequencer_waits_follow_the_rtl():
    text = (ROOT / "rtl" / "rentrack_sequencer.sv").read_text()
    header = text[text.index("module rentrack_sequencer #("):]
    header = header[:header.index(") (")]
    values = {name: int(value) for name, value in re.findall(r"parameter int (\w+) = (\d+)", header)}
    assert values["BIAS_CYCLES"] == logic.BIAS_CYCLES
    assert values["FAST_START_CYCLES"] == logic.FAST_START_CYCLES
    assert values["RING_CYCLES"] == logic.RING_CYCLES


# DIVIDER EDGES FOR THE LOCK DETECTOR

def test_new_edges_counts_to_the_falling_edge_modulo_four():
    model = logic.LoopModel()
    model.flags[logic.I_EDGES] = 9
    model.flags[logic.I_FALL_EDGES] = 5
    assert model.new_edges() == 1
    model.flags[logic.I_FALL_EDGES] = 7
    assert model.new_edges() == 2
    assert model.new_edges() == 0
    model.reset()
    assert model.new_edges() == 0


def test_new_edges_follow_the_divider():
    model = logic.LoopModel()
    model.reset()
    sent = []
    for _ in range(200):
        model.step(running(band=9), 16)
        sent.append(model.new_edges())
    assert set(sent) <= {0, 1, 2}
    assert sum(sent) == pytest.approx(200 * 1.07, abs=2)
    assert sum(sent) <= int(model.flags[logic.I_EDGES])


@needs_icarus
def test_harness_refuses_four_divider_edges(tmp_path):
    harness = logic.Harness(tmp_path)
    try:
        assert harness.read() is not None
        harness.send((0, 0, 5, 0, 0, 0, 0, 3))
        assert harness.read() is not None
        harness.send((0, 0, 5, 0, 0, 0, 0, 4))
        with pytest.raises(common.BenchError):
            harness.read()
    finally:
        harness.close()
