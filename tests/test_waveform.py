import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import waveform as wf  # noqa: E402


def square(freq, t, delay=0.0):
    return np.where(np.sin(2 * np.pi * freq * (t - delay)) >= 0, 1.8, 0.0)


def test_crossings_rising_and_falling():
    t = np.linspace(0, 1e-6, 20001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 10e6 * t)
    rise = wf.crossings(t, v, 0.9, rising=True)
    fall = wf.crossings(t, v, 0.9, rising=False)
    assert np.allclose(np.diff(rise), 100e-9, rtol=1e-4)
    assert abs(fall[0] - 50e-9) < 1e-11
    assert abs(rise[0] - 100e-9) < 1e-11


def test_phase_error_sign_and_size():
    ref = np.arange(10) * 25e-9
    late = ref + 3e-9
    early = ref - 3e-9
    _, lag = wf.phase_errors(ref, late, 25e-9)
    _, lead = wf.phase_errors(ref, early, 25e-9)
    assert np.allclose(lag, 3e-9)
    assert np.allclose(lead, -3e-9)


def test_phase_errors_without_partner_raise():
    with pytest.raises(wf.MeasureError):
        wf.phase_errors([0.0], [20e-9], 25e-9)
    with pytest.raises(wf.MeasureError):
        wf.phase_errors([], [1.0], 25e-9)


def test_count_errors_catches_off_by_one():
    fast = np.arange(200) * 1.0
    slow = np.arange(0, 200, 16) + 0.5
    bad, counts = wf.count_errors(fast, slow, 16)
    assert bad == 0 and set(counts) == {16}
    bad15, _ = wf.count_errors(fast, slow, 15)
    assert bad15 == len(counts)
    slow_skip = np.concatenate([slow[:4], slow[4:] + 1])
    bad_skip, _ = wf.count_errors(fast, slow_skip, 16)
    assert bad_skip == 1


def test_garbled_waveform_raises():
    with pytest.raises(wf.MeasureError):
        wf.crossings([0, 1, 1], [0, 1, 0], 0.5)
    with pytest.raises(wf.MeasureError):
        wf.crossings([0, 1, 2], [0, np.nan, 0], 0.5)
    with pytest.raises(wf.MeasureError):
        wf.crossings([0, 1], [0, 1, 2], 0.5)


def test_worst_abs_both_orders():
    assert wf.worst_abs([0.01, -0.04]) == pytest.approx(0.04)
    assert wf.worst_abs([-0.04, 0.01]) == pytest.approx(0.04)
    with pytest.raises(wf.MeasureError):
        wf.worst_abs([])


def pm_edges(beta, fc=640e6, fm=40e6, span=200e-9):
    t = np.arange(0, span, 1e-12)
    v = np.cos(2 * np.pi * fc * t + beta * np.sin(2 * np.pi * fm * t))
    return wf.crossings(t, v, 0.0)


def test_spur_from_edges_known_answer():
    level = wf.spur_from_edges(pm_edges(0.02), 640e6, 40e6)
    assert level == pytest.approx(-40.0, abs=0.5)
    assert wf.spur_from_edges(pm_edges(0.04), 640e6, 40e6) - level == pytest.approx(6.0, abs=0.3)
    assert wf.spur_from_edges(pm_edges(0.0), 640e6, 40e6) < -80


def test_spur_from_edges_refuses_short_or_garbled_input():
    with pytest.raises(wf.MeasureError):
        wf.spur_from_edges(pm_edges(0.02, span=40e-9), 640e6, 40e6)
    with pytest.raises(wf.MeasureError):
        wf.spur_from_edges([1e-9, 3e-9, 2e-9] * 4, 640e6, 40e6)


def test_last_entry_known_answer():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert wf.last_entry(times, [0.5, -0.2, 0.3, 0.01, -0.02], 0.05) == pytest.approx(3.0)
    assert wf.last_entry(times, [0.5, 0.01, -0.3, 0.01, -0.02], 0.05) == pytest.approx(3.0)
    assert wf.last_entry(times, [0.01, -0.01, 0.02, 0.01, -0.02], 0.05) == pytest.approx(0.0)


def test_last_entry_sign_does_not_matter():
    times = [0.0, 1.0, 2.0, 3.0]
    assert wf.last_entry(times, [-0.4, 0.04, -0.04, 0.0], 0.05) == pytest.approx(1.0)
    assert wf.last_entry(times, [0.4, -0.04, 0.04, 0.0], 0.05) == pytest.approx(1.0)


def test_last_entry_unsettled_or_garbled_fails():
    with pytest.raises(wf.MeasureError):
        wf.last_entry([0.0, 1.0, 2.0], [0.0, 0.01, 0.2], 0.05)
    with pytest.raises(wf.MeasureError):
        wf.last_entry([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0], 0.05)
    with pytest.raises(wf.MeasureError):
        wf.last_entry([0.0, 2.0, 1.0], [0.0, 0.0, 0.0], 0.05)
