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
    assert unknown.line_short == -1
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
    plan = logic.BandPlan.with_band_at(1.10, 7, 660.0, -40.0, drift=-0.06)
    assert logic.TABLE_MHZ * plan.scale(7, -40.0) == pytest.approx(660.0)
    assert logic.TABLE_MHZ * plan.scale(8, -40.0) == pytest.approx(726.0)
    assert plan.scale(7, 125.0) / plan.scale(7, -40.0) == pytest.approx((1 - 0.06 * 98 / 165) / (1 + 0.06 * 67 / 165))


def test_band_plan_of_each_set():
    slow = logic.BandPlan.for_set(logic.SLOW)
    assert logic.TABLE_MHZ * slow.scale(11, 27.0) == pytest.approx(613.0)
    assert slow.scale(12, 27.0) / slow.scale(11, 27.0) == pytest.approx(1.17)
    assert slow.scale(11, 125.0) / slow.scale(11, -40.0) == pytest.approx((1 + 0.092 * 98 / 165) / (1 - 0.092 * 67 / 165))
    fast = logic.BandPlan.for_set(logic.FAST)
    assert logic.TABLE_MHZ * fast.scale(5, 27.0) == pytest.approx(649.0)
    assert fast.scale(5, 125.0) < fast.scale(5, -40.0)
    with pytest.raises(ValueError):
        logic.BandPlan((1.07,) * 14)
    with pytest.raises(ValueError):
        logic.BandPlan((1.07,) * 14 + (0.98,))


def test_sets_cover_every_corner():
    sets = logic.RING_SETS
    assert min(s.alpha for s in sets) <= 0.676 and max(s.alpha for s in sets) >= 0.754
    assert min(s.gain for s in sets) <= 0.207 and max(s.gain for s in sets) >= 0.272
    assert min(min(s.ratios) for s in sets) <= 1.07 and max(max(s.ratios) for s in sets) >= 1.17
    assert sorted(round(abs(s.drift), 3) for s in sets) == [0.03, 0.068, 0.092]
    assert sorted(s.line_pole for s in sets) == [122.0, 126.0, 135.0]
    assert {s.line_fast for s in sets} == {0.026, 0.027}
    assert min(s.fine_fast for s in sets) <= 0.93 and max(s.fine_fast for s in sets) >= 1.07
    assert "slow: alpha 0.676, K 0.207, band ratios 1.07 to 1.17" in logic.SLOW.describe()


def running(band=8, code=512, loop=0, fine=0, line_short=1):
    return logic.Outputs(band=band, code=code, fine=fine, thermometer_ok=1, swallow=4, bias_enable=1, fast_start=0,
                         ring_enable=1, divider_reset=0, loop_enable=loop, fvc_enable=0, fvc_start=0, read_data=0,
                         ki_shift=4, line_short=line_short, known=True)


def test_open_loop_frequency_and_edges():
    model = logic.LoopModel()
    model.reset()
    for band in (8, 9):
        first_total, first_time, first_edges = model.total_cycles, model.time, int(model.flags[logic.I_EDGES])
        counted = 0
        for _ in range(200):
            model.step(running(band=band), 16)
            counted += model.new_edges()
        measured = (model.total_cycles - first_total) / (model.time - first_time)
        expected = 637e6 * 1.07 ** (band - 9)
        assert measured == pytest.approx(expected, rel=1e-6)
        assert int(model.flags[logic.I_EDGES]) - first_edges == pytest.approx(200 * expected / 640e6, abs=2)
        assert counted == pytest.approx(200 * expected / 640e6, abs=2)


def test_fast_ring_leads_the_reference():
    model = logic.LoopModel()
    model.reset()
    errors = []
    for _ in range(12):
        early, error = model.step(running(band=9, code=600), 16)
        errors.append(error)
    known = [value for value in errors if not math.isnan(value)]
    assert len(known) >= 8
    assert all(later < earlier for earlier, later in zip(known[1:], known[2:]))


def test_closed_loop_settles_on_the_needed_code():
    model = logic.LoopModel()
    model.reset()
    # proportional path alone pulls a ring 1% fast into lock
    for _ in range(3000):
        model.step(running(band=9, code=570, loop=1), 16)
    errors = []
    for _ in range(50):
        errors.append(model.step(running(band=9, code=570, loop=1), 16)[1])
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
            model.step(running(band=9, code=600, fine=fine), 16)
        first_total, first_time = model.total_cycles, model.time
        for _ in range(100):
            model.step(running(band=9, code=600, fine=fine), 16)
        measured.append((model.total_cycles - first_total) / (model.time - first_time))
    half = model.frequency(9, 600.5) - model.frequency(9, 600)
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
    assert sum(sent) == pytest.approx(200 * model.frequency(9, 512) / 640e6, abs=2)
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


# LINE FILTERS, NOISE AND KICKS

def mean_frequency(model, out, cycles):
    first_total, first_time = model.total_cycles, model.time
    for _ in range(cycles):
        model.step(out, 16)
    return (model.total_cycles - first_total) / (model.time - first_time)


@pytest.mark.parametrize("ring_set", logic.RING_SETS, ids=lambda s: s.name)
def test_open_lines_pass_their_share_at_once_then_follow_the_pole(ring_set):
    model = logic.LoopModel(ring_set)
    model.reset(ring_set=ring_set)
    band = ring_set.anchor[0]
    for _ in range(4):
        model.step(running(band=band, line_short=0), 16)
    before = mean_frequency(model, running(band=band, line_short=0), 8)
    shorted = model.frequency(band, 600) - model.frequency(band, 512)

    # the word and the lines move on the falling edge, so the first cycle is half old
    model.step(running(band=band, code=600, line_short=0), 16)
    first = mean_frequency(model, running(band=band, code=600, line_short=0), 1)
    assert (first - before) / shorted == pytest.approx(ring_set.line_fast, rel=0.05)

    cycles = 10000
    later = mean_frequency(model, running(band=band, code=600, line_short=0), cycles)
    hold = math.exp(-2 * math.pi * ring_set.line_pole / logic.F_REF)
    # the mean over the run of 1 - (1 - fast) hold^k
    remaining = (1 - ring_set.line_fast) * hold * (1 - hold ** cycles) / (1 - hold) / cycles
    assert (later - before) / shorted == pytest.approx(1 - remaining, rel=0.02)
    assert model.seen_code() == pytest.approx(512 + 88 * (1 - (1 - ring_set.line_fast) * hold ** (cycles + 1)), abs=0.5)

    # shorting the lines brings the whole step at once
    model.step(running(band=band, code=600, line_short=1), 16)
    assert mean_frequency(model, running(band=band, code=600, line_short=1), 4) == pytest.approx(before + shorted, rel=1e-4)
    assert model.seen_code() == pytest.approx(600.0, abs=0.01)


def test_lines_open_on_the_value_they_held():
    model = logic.LoopModel()
    model.reset()
    for _ in range(4):
        model.step(running(band=9, code=530), 16)
    before = mean_frequency(model, running(band=9, code=530), 8)
    model.step(running(band=9, code=530, line_short=0), 16)
    assert model.lines_open
    assert mean_frequency(model, running(band=9, code=530, line_short=0), 8) == pytest.approx(before, rel=1e-9)
    assert model.ring_now(9, shorted=True) == pytest.approx(model.ring_now(9), rel=1e-9)


def period_spread(ring_jitter, edge_jitter, seed, cycles=3000):
    model = logic.LoopModel()
    model.reset()
    model.add_noise(ring_jitter, edge_jitter, seed)
    counts = []
    for _ in range(cycles):
        total = model.total_cycles
        model.step(running(band=9, code=512), 16)
        counts.append(model.total_cycles - total)
    return np.array(counts[4:])


def test_ring_noise_is_white_frequency_noise_of_its_period_jitter():
    f = 637e6
    counts = period_spread(1e-12, 0.0, 3)
    # ring cycles in a reference period spread by the jitter times f^1.5 T^0.5
    expected = 1e-12 * f * math.sqrt(f / logic.F_REF)
    assert np.std(counts) == pytest.approx(expected, rel=0.1)
    assert np.mean(counts) == pytest.approx(f / logic.F_REF, rel=1e-5)
    assert np.array_equal(counts, period_spread(1e-12, 0.0, 3))
    assert not np.array_equal(counts, period_spread(1e-12, 0.0, 4))


def test_edge_jitter_moves_the_reference_edges():
    f = 637e6
    counts = period_spread(0.0, 1e-12, 3)
    # each period takes the difference of two independent edge shifts
    assert np.std(counts) == pytest.approx(math.sqrt(2) * 1e-12 * f, rel=0.1)


def test_kick_moves_the_ring_ahead():
    errors = []
    for kick in (0.0, 3.0):
        model = logic.LoopModel()
        model.reset()
        for _ in range(20):
            model.step(running(band=9, code=530), 16)
        model.kick(kick)
        errors.append(model.step(running(band=9, code=530), 16)[1])
    assert errors[1] - errors[0] == pytest.approx(-3.0, abs=1e-6)


# BAND SEARCH AGAINST THE MODEL

def ladder(band, code):
    return 640e6 * 1.07 ** (band - 8) * (1 + 0.0003 * (code - 512))


def test_model_search_known_answers():
    trials = [(8, 512), (12, 512), (10, 512), (9, 512), (10, 388)]
    # band 10 at code 388 is 0.8% above 700 MHz, inside the dead band
    assert logic.model_search(ladder, 14, 50e6) == (10, False, trials)
    assert logic.model_search(ladder, 14, 50e6, inside="right") == (9, False, trials)
    assert logic.model_search(ladder, 16, 125e6) == (
        15, True, [(8, 512), (12, 512), (14, 512), (15, 512), (15, 1023)])
    assert logic.model_search(ladder, 15, 20e6) == (
        0, True, [(8, 512), (4, 512), (2, 512), (1, 512), (0, 512), (0, 0)])


def test_model_search_refuses_a_dead_ring():
    with pytest.raises(common.BenchError):
        logic.model_search(lambda band, code: 0.0, 16, 40e6)


def test_search_mismatch():
    trials = [(8, 512), (12, 512), (10, 512), (9, 512), (10, 388)]
    model = (10, False, trials)
    assert logic.search_mismatch((10, 0, list(trials)), model) == ""
    assert "search left band 9, the model band 10" in logic.search_mismatch((9, 0, trials), model)
    assert "with cal_fail" in logic.search_mismatch((10, 1, trials), model)
    assert "search tried 8/512 12/512 10/512 9/512 10/360" in logic.search_mismatch(
        (10, 0, trials[:-1] + [(10, 360)]), model)
    assert "tried nothing" in logic.search_mismatch((10, 0, []), model)


# CASES AND WORKERS

def test_cases_only_grow():
    old = ("start_up", "search_520", "search_720", "reference_out_of_range", "lock", "loss_of_lock",
           "drift_flag", "standby_wake", "short_wake", "cold_wake", "fast_start", "registers", "write_n_locked",
           "write_n_standby", "divider_held", "ramp_520_cold_to_hot", "ramp_520_hot_to_cold",
           "ramp_720_cold_to_hot", "ramp_720_hot_to_cold", "ramp_660_726", "ramp_660_726_true_sign")
    assert set(old) <= set(logic.CASES)
    assert len(set(logic.CASES)) == len(logic.CASES)
    for ring_set in logic.RING_SETS:
        for name in ("beyond_reach", "noisy_lock", "ramp_drop", "ramp_720_cold_to_hot"):
            assert logic.set_case(name, ring_set) in logic.CASES


def test_workers_share_the_cases():
    groups = logic.worker_groups(list(logic.CASES), 2)
    assert sorted(sum(groups, [])) == sorted(logic.CASES)
    loads = [sum(logic.case_weight(name) for name in group) for group in groups]
    assert abs(loads[0] - loads[1]) <= max(logic.case_weight(name) for name in logic.CASES)
    assert logic.worker_groups(["registers"], 2) == [["registers"]]


# NEW CASES WITH THE RTL

@needs_icarus
@pytest.mark.slow
def test_ring_out_of_reach_keeps_the_flag_low(tmp_path, monkeypatch):
    name, passed, lines, cycles = logic.run_worker(tmp_path / "good", ["beyond_reach_fast"])[0]
    assert passed, lines
    assert "so the divider follows the reference; flag low throughout" in lines[1]

    # the fast set's ring follows the reference with every decision late, so only the balance keeps lock off
    broken_rtl(tmp_path, monkeypatch, "rentrack_lock_detect.sv",
               "assign balanced = imbalance <= EARLY_BITS'(balance_window);", "assign balanced = 1'b1;")
    name, passed, lines, cycles = logic.run_worker(tmp_path / "broken", ["beyond_reach_fast"])[0]
    assert not passed
    assert "lock flagged in" in lines[0]


@needs_icarus
@pytest.mark.slow
def test_lines_follow_the_lock_flag(tmp_path, monkeypatch):
    broken_rtl(tmp_path, monkeypatch, "rentrack_line_control.sv", "line_short <= !locked;", "line_short <= 1'b1;")
    name, passed, lines, cycles = logic.run_worker(tmp_path / "broken", ["lock_fast"])[0]
    assert not passed
    assert "line_short not the inverse of the lock flag" in lines[0]
    assert "lines still shorted in lock" in lines[0]


def test_bench_detector_constants_follow_the_model():
    from model import loop
    assert logic.WINDOW == loop.WINDOW
    assert logic.LOSS_WINDOWS == loop.LOSS_WINDOWS
