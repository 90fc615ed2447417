import re
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bias  # noqa: E402
from common import BenchError  # noqa: E402


# SETTLE TIME

def step_response(final=0.9, start=20e-9, tau=50e-9, stop=1e-6, begin=0.25):
    t = np.linspace(0.0, stop, 20001)
    y = np.where(t < start, begin, final + (begin - final) * np.exp(-(t - start) / tau))
    return t, y


def test_settle_time_of_an_exponential():
    t, y = step_response()
    # |0.65 exp(-x / 50 ns)| falls to 5 mV at x = 50 ns ln(130)
    assert bias.settle_time(t, y, 0.9, 5e-3, 20e-9) == pytest.approx(50e-9 * np.log(0.65 / 5e-3), rel=0.01)


def test_settle_time_the_same_from_above_and_below():
    t, low = step_response(begin=0.25)
    _, high = step_response(begin=1.55)
    assert bias.settle_time(t, low, 0.9, 5e-3, 20e-9) == pytest.approx(bias.settle_time(t, high, 0.9, 5e-3, 20e-9))


def test_settle_time_zero_when_it_never_leaves():
    t = np.linspace(0.0, 1e-6, 101)
    assert bias.settle_time(t, np.full_like(t, 0.9), 0.9, 5e-3, 20e-9) == 0.0


def test_settle_time_unsettled_raises():
    t, y = step_response(tau=2e-6)
    with pytest.raises(BenchError):
        bias.settle_time(t, y, 0.9, 5e-3, 20e-9)


# STANDBY DRAW

def test_standby_draw_before_the_edge_only():
    t = np.linspace(0.0, 60e-9, 601)
    # 200 uA drawn is a negative branch current of the supply source; 2 mA after the edge
    current = np.where(t < 20e-9, -200e-6, -2e-3)
    assert bias.standby_draw(t, current, 20e-9) == pytest.approx(200e-6)


def test_standby_draw_with_nothing_before_the_edge_raises():
    t = np.linspace(30e-9, 60e-9, 31)
    with pytest.raises(BenchError):
        bias.standby_draw(t, np.full_like(t, -200e-6), 20e-9)


def test_standby_draw_garbled_raises():
    t = np.linspace(0.0, 60e-9, 61)
    current = np.full_like(t, -200e-6)
    current[3] = np.nan
    with pytest.raises(BenchError):
        bias.standby_draw(t, current, 20e-9)


# RING RESTART

def test_ring_settle_of_a_slow_restart():
    ends = np.arange(1, 41) * 2e-9 + 20e-9
    freqs = 500e6 * (1 - 0.02 * np.exp(-np.arange(40) / 5.0))
    settled, done = bias.ring_settle(ends, freqs, 500e6, 5e-4, 20e-9)
    # 2% exp(-k / 5) is inside 0.05% from k = 19, the cycle ending 20 periods after the start
    assert settled == pytest.approx(40e-9)
    assert done


def test_ring_settle_the_same_from_above_and_below():
    ends = np.arange(1, 41) * 2e-9
    slow = 500e6 * (1 - 0.02 * np.exp(-np.arange(40) / 5.0))
    fast = 500e6 * (1 + 0.02 * np.exp(-np.arange(40) / 5.0))
    assert bias.ring_settle(ends, slow, 500e6, 5e-4, 0.0) == bias.ring_settle(ends, fast, 500e6, 5e-4, 0.0)


def test_ring_settle_unsettled_gives_a_lower_bound():
    ends = np.arange(1, 11) * 2e-9
    settled, done = bias.ring_settle(ends, np.full(10, 510e6), 500e6, 5e-4, 0.0)
    assert not done
    assert settled == pytest.approx(20e-9)


def test_restart_error_sign_and_size():
    assert bias.restart_error([490e6, 500e6], 500e6) == pytest.approx(-0.02)
    assert bias.restart_error([510e6, 500e6], 500e6) == pytest.approx(0.02)


@pytest.mark.parametrize("freqs, retained", [([], 500e6), ([np.nan], 500e6), ([5e8], 0.0)])
def test_restart_error_garbled_raises(freqs, retained):
    with pytest.raises(BenchError):
        bias.restart_error(freqs, retained)


@pytest.mark.parametrize("ends, freqs", [([2e-9], [5e8]), ([2e-9, 4e-9], [5e8, np.nan]), ([2e-9, 4e-9], [5e8])])
def test_ring_settle_garbled_raises(ends, freqs):
    with pytest.raises(BenchError):
        bias.ring_settle(ends, freqs, 500e6, 5e-4, 0.0)


def test_cycle_frequencies_of_a_square():
    t = np.arange(0.0, 40e-9, 5e-12)
    v = np.where((t * 400e6) % 1.0 < 0.5, 1.8, 0.0)
    ends, freqs = bias.cycle_frequencies(t, v, 0.9, 1e-9)
    assert np.allclose(freqs, 400e6, rtol=3e-3)
    assert ends.size == freqs.size


def test_cycle_frequencies_of_a_stopped_ring_raise():
    t = np.arange(0.0, 40e-9, 5e-12)
    with pytest.raises(BenchError):
        bias.cycle_frequencies(t, np.zeros_like(t), 0.9)


def test_window_frequencies_known_answer():
    freqs = np.array([400e6, 400e6, 600e6, 600e6])
    ends = np.cumsum(1 / freqs)
    w_ends, w_freqs = bias.window_frequencies(ends, freqs, 2)
    assert w_ends == pytest.approx(ends[1:])
    assert w_freqs == pytest.approx([400e6, 480e6, 600e6])


def test_window_frequencies_single_cycle_is_the_cycle():
    freqs = np.array([500e6, 510e6, 490e6])
    ends = np.cumsum(1 / freqs)
    assert bias.window_frequencies(ends, freqs, 1)[1] == pytest.approx(freqs)


def test_window_frequencies_bad_input_raises():
    with pytest.raises(bias.BenchError):
        bias.window_frequencies([1e-9, 2e-9], [1e9, 1e9], 3)
    with pytest.raises(bias.BenchError):
        bias.window_frequencies([1e-9, 2e-9], [1e9, 0.0], 2)


# STEADY END OF A SLOW RUN

def test_steady_value_known_answer():
    t = np.linspace(0.0, 400e-6, 4001)
    y = 140e-6 * (1 + 5e-4 * np.exp(-t / 40e-6))
    assert bias.steady_value(t, y) == pytest.approx(140e-6, rel=2e-6)


def test_steady_value_refuses_a_run_still_moving():
    t = np.linspace(0.0, 400e-6, 4001)
    with pytest.raises(BenchError):
        bias.steady_value(t, 140e-6 * (1 + 5e-3 * np.exp(-t / 200e-6)))


def test_steady_value_refuses_garbled_input():
    t = np.linspace(0.0, 400e-6, 11)
    with pytest.raises(BenchError):
        bias.steady_value(t, np.full(t.size, np.nan))
    with pytest.raises(BenchError):
        bias.steady_value(t[:2], np.full(2, 1e-4))


# RUN LENGTHS

def wake_row_limits_ns():
    config = tomllib.loads((Path(__file__).resolve().parents[1] / "signoff" / "rentrack.toml").read_text())
    limits = {spec["figure"]: spec.get("max") for spec in config["spec"]}
    return limits["bias.vmid_wake_ns"], limits["bias.ring_wake_ns"]


def test_wake_run_covers_the_wake_rows():
    assert bias.WAKE_STOP - bias.EN_RISE == pytest.approx(bias.WAKE_SPAN)
    assert bias.WAKE_SPAN * 1e9 > max(wake_row_limits_ns())


def test_held_and_woken_rings_step_alike(tmp_path):
    # the retained and the woken frequency must carry the same step error
    corner = SimpleNamespace(name="tt", vdd=1.8, includes=lambda: "")
    tran = {wake: re.search(r"^tran (\S+) (\S+) 0 (\S+)$", bias.wake_deck(corner, tmp_path, wake), re.M).groups()
            for wake in (True, False)}
    assert tran[True][0::2] == tran[False][0::2]
    assert float(tran[True][2]) == pytest.approx(bias.STEP)
    assert float(tran[True][1]) == pytest.approx(bias.WAKE_STOP)
    assert float(tran[False][1]) == pytest.approx(bias.HOLD_STOP)
