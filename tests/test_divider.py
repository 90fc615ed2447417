import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import common  # noqa: E402
import divider  # noqa: E402


def square(time_s, period, high_fraction, delay=0.0, vdd=1.8):
    phase = np.mod(time_s - delay, period) / period
    return np.where(phase < high_fraction, vdd, 0.0)


def ramp_time(stop, step=1e-12):
    return np.arange(0.0, stop, step)


# EDGES

def test_edges_rising_and_falling_times():
    time_s = np.linspace(0, 100e-9, 100001)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * 100e6 * time_s)
    rise = divider.edges(time_s, value, 0.9, rising=True)
    fall = divider.edges(time_s, value, 0.9, rising=False)
    assert np.allclose(np.diff(rise), 10e-9, rtol=1e-5)
    assert abs(fall[0] - 5e-9) < 1e-12
    assert abs(rise[0] - 10e-9) < 1e-12


@pytest.mark.parametrize("time_s, value", [
    (np.array([0.0, 1.0]), np.array([0.0, 1.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
    (np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.8, 0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 0.0])),
])
def test_edges_refuse_garbled_waveforms(time_s, value):
    with pytest.raises(common.BenchError):
        divider.edges(time_s, value, 0.9)


# DIVIDE RATIO

def divided(ratio, input_periods, latency_periods=1.3, drop_after=None):
    clock = np.arange(input_periods) * 1.0
    output = clock[::ratio] + latency_periods
    if drop_after is not None:
        output = output[:drop_after]
    return clock, output


@pytest.mark.parametrize("ratio", list(range(13, 19)))
def test_right_ratio_gives_no_error(ratio):
    clock, output = divided(ratio, 20 * ratio)
    errors, counts = divider.ratio_errors(clock, output, ratio)
    assert errors == 0
    assert np.all(counts == ratio)
    assert counts.size == divider.COUNTED_PERIODS


@pytest.mark.parametrize("actual, asked", [(14, 13), (13, 14), (17, 18), (18, 17)])
def test_off_by_one_ratio_is_caught_both_ways(actual, asked):
    clock, output = divided(actual, 20 * actual)
    errors, counts = divider.ratio_errors(clock, output, asked)
    assert errors == divider.COUNTED_PERIODS
    assert np.all(counts == actual)


def test_single_wrong_period_counted_once():
    clock = np.arange(400) * 1.0
    starts = [0, 16, 32, 47, 63, 79, 95, 111]  # the fourth period is 15 long
    output = np.array(starts) + 0.5
    errors, counts = divider.ratio_errors(clock, output, 16, settle=1, counted=5)
    assert errors == 1
    assert list(counts) == [16, 15, 16, 16, 16]


def test_stalled_output_counts_missing_periods():
    clock, output = divided(16, 20 * 16, drop_after=3)
    errors, counts = divider.ratio_errors(clock, output, 16, settle=1, counted=5)
    assert counts.size == 1
    assert errors == 4


def test_dead_output_is_all_errors():
    clock = np.arange(200) * 1.0
    errors, counts = divider.ratio_errors(clock, np.array([]), 13)
    assert errors == divider.COUNTED_PERIODS
    assert counts.size == 0


def test_ratio_from_waveforms_with_interpolated_edges():
    step, period, ratio = 5e-12, 1e-9, 15
    time_s = ramp_time(30 * ratio * period, step)
    clock = square(time_s, period, 0.5, delay=0.1e-9)
    output = square(time_s, ratio * period, 0.5, delay=0.35e-9)
    errors, _ = divider.ratio_errors(divider.edges(time_s, clock, 0.9), divider.edges(time_s, output, 0.9), ratio)
    assert errors == 0


def test_ratio_refuses_garbled_edges():
    with pytest.raises(common.BenchError):
        divider.ratio_errors(np.array([0.0]), np.array([0.0, 1.0]), 13)
    with pytest.raises(common.BenchError):
        divider.ratio_errors(np.arange(100.0)[::-1], np.array([0.0, 13.0]), 13)
    with pytest.raises(common.BenchError):
        divider.ratio_errors(np.arange(100.0), np.array([13.0, 0.0]), 13)


# DUTY CYCLE

@pytest.mark.parametrize("high", [0.3, 0.7])
def test_duty_known_answer_not_swapped(high):
    time_s = ramp_time(100e-9, 2e-12)
    value = square(time_s, 10e-9, high, delay=1e-9)
    duty = divider.duty_cycles(time_s, value, 0.9)
    assert duty.size >= 8
    assert np.allclose(duty, 100 * high, atol=0.1)


def test_duty_of_divided_clock_with_uneven_halves():
    # 7 input periods high out of 13, as the swallow counter gives at N = 13
    time_s = ramp_time(200e-9, 5e-12)
    phase = np.mod(time_s, 13e-9)
    value = np.where(phase < 7e-9, 1.8, 0.0)
    duty = divider.duty_cycles(time_s, value, 0.9)
    assert np.allclose(duty, 100 * 7 / 13, atol=0.1)


def test_duty_refuses_missing_edges():
    time_s = ramp_time(10e-9, 10e-12)
    with pytest.raises(common.BenchError):
        divider.duty_cycles(time_s, np.full(time_s.size, 1.8), 0.9)
    with pytest.raises(common.BenchError):
        divider.duty_cycles(time_s[:2], np.array([0.0, 1.8]), 0.9)


# WRDATA FILES

def test_read_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(div13)\n 0 0\n 1e-9 1.8\n 2e-9 0\n")
    columns = divider.read_columns(path)
    assert list(columns) == ["time", "v(div13)"]
    assert columns["v(div13)"][1] == 1.8


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 0\n 1 2 3\n 2 0\n", " time v(a)\n 0 x\n 1 1\n 2 0\n"])
def test_read_columns_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(common.BenchError):
        divider.read_columns(path)


def test_read_columns_refuses_missing_file(tmp_path):
    with pytest.raises(common.BenchError):
        divider.read_columns(tmp_path / "absent.txt")


# N SEQUENCE

def test_schedule_windows_are_contiguous_and_long_enough():
    windows = divider.schedule(divider.RATIOS)
    assert [n for _, _, n in windows] == list(divider.RATIOS)
    assert windows[0][0] == divider.RESET_PERIODS
    for (_, end, _), (start, _, _) in zip(windows, windows[1:]):
        assert end == start
    for start, end, n in windows:
        assert end - start > (divider.SETTLE_PERIODS + divider.COUNTED_PERIODS + 1) * n


def sequence_edges(windows, actual, latency=2.4):
    """Input edges at every unit and output edges dividing by actual[n] inside each window."""
    clock = np.arange(windows[-1][1] + 5) * 1.0
    output = []
    for start, end, n in windows:
        edge = start + 3 + latency
        while edge < end:
            output.append(edge)
            edge += actual.get(n, n)
    return clock, np.array(output)


def test_sequence_errors_land_in_the_wrong_window_only():
    windows = divider.schedule((13, 14, 15))
    clock, output = sequence_edges(windows, {14: 15})
    results = divider.sequence_errors(clock, output, windows)
    assert [(n, errors) for n, errors, _, _ in results] == [(13, 0), (14, 2), (15, 0)]
    assert list(results[1][2]) == [15, 15]


def test_sequence_errors_dead_window():
    windows = divider.schedule((13, 18))
    clock, output = sequence_edges(windows, {})
    output = output[output < windows[1][0]]
    results = divider.sequence_errors(clock, output, windows)
    assert results[0][1] == 0
    assert results[1][1] == divider.COUNTED_PERIODS


def test_sequence_errors_refuse_bad_windows():
    with pytest.raises(common.BenchError):
        divider.sequence_errors(np.arange(50.0), np.arange(0.0, 50.0, 13.0), [])
    with pytest.raises(common.BenchError):
        divider.sequence_errors(np.arange(50.0), np.arange(0.0, 50.0, 13.0), [(40, 10, 13)])


# CLOCK SOURCE

def trapezoid_volts(line, time_s, period_ns):
    expression = line.split("V = ", 1)[1].replace("v(nper)", repr(period_ns))
    return eval(expression, {"__builtins__": {}, "time": time_s, "floor": math.floor, "min": min, "max": max})


@pytest.mark.parametrize("period_ns", [1.0, 1.923])
def test_trapezoid_matches_the_pulse(period_ns):
    line = divider.trapezoid_source(1.8)
    assert line.startswith("Bck src 0 V = ")
    half = period_ns / 2
    for start in (0.0, 3 * period_ns):
        known = [(0.0, 0.0), (0.03, 0.9), (0.06, 1.8), (half - 0.01, 1.8), (half + 0.03, 0.9),
                 (half + 0.06, 0.0), (period_ns - 0.01, 0.0)]
        for at_ns, volts in known:
            assert trapezoid_volts(line, (start + at_ns) * 1e-9, period_ns) == pytest.approx(volts, abs=1e-6)


def test_trapezoid_edges_cross_at_half_period():
    line = divider.trapezoid_source(1.8)
    time_s = np.arange(0.0, 20e-9, 1e-13)
    value = np.array([trapezoid_volts(line, t, 2.0) for t in time_s])
    assert np.allclose(divider.duty_cycles(time_s, value, 0.9), 50.0, atol=0.01)
    assert divider.edges(time_s, value, 0.9)[0] == pytest.approx(30e-12, abs=0.2e-12)


@pytest.mark.parametrize("vdd", [0.0, -1.8, float("nan"), None])
def test_trapezoid_refuses_a_bad_amplitude(vdd):
    with pytest.raises(common.BenchError):
        divider.trapezoid_source(vdd)


def test_each_worker_alters_its_own_clock():
    corner = SimpleNamespace(vdd=1.8, temp=27.0)
    work_plan = divider.plan(corner, ring=True)
    top, fixed = work_plan["top"][0], work_plan["fixed"][0]
    assert top.count("alter vper dc") == 1 + len(divider.SWEEP_SCALES)
    assert "@vck" not in top
    assert fixed.count("alter @vck[pulse]") == len(divider.FIXED_MHZ) + 1
    assert "vper" not in fixed
    assert f"tran 15p {divider.RING_STOP_NS}n" in top
