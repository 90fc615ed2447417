import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pd  # noqa: E402
from common import BenchError  # noqa: E402

VDD = 1.8


def pulses(t, edges, widths, rise=20e-12):
    """Trapezoid pulses of full swing starting at each edge."""
    v = np.zeros_like(t)
    for edge, width in zip(edges, widths):
        up = np.clip((t - edge) / rise, 0, 1)
        down = np.clip((t - edge - width) / rise, 0, 1)
        v += VDD * (up - down)
    return v


# PULSE WIDTHS

def test_pulse_widths_known():
    t = np.linspace(0, 100e-9, 200001)
    v = pulses(t, [10e-9, 60e-9], [500e-12, 800e-12])
    widths = pd.pulse_widths(t, v, VDD / 2, [5e-9, 55e-9], [30e-9, 80e-9])
    assert np.allclose(widths, [500e-12, 800e-12], atol=1e-13)


def test_pulse_widths_empty_window_is_zero():
    t = np.linspace(0, 100e-9, 20001)
    v = pulses(t, [10e-9], [500e-12])
    widths = pd.pulse_widths(t, v, VDD / 2, [5e-9, 55e-9], [30e-9, 80e-9])
    assert widths[1] == 0.0


def test_pulse_widths_high_at_window_edge_raises():
    t = np.linspace(0, 100e-9, 20001)
    v = pulses(t, [10e-9], [30e-9])
    with pytest.raises(BenchError):
        pd.pulse_widths(t, v, VDD / 2, [5e-9], [30e-9])


def test_pulse_areas_match_widths():
    t = np.linspace(0, 50e-9, 100001)
    v = pulses(t, [10e-9], [600e-12])
    area = pd.pulse_areas(t, v, VDD, [5e-9], [30e-9])
    assert abs(area[0] - 600e-12) < 1e-12


def test_crossings_interpolate_both_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    v = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert np.allclose(pd.crossings(t, v, 0.45, rising=True), [0.25e-9], rtol=0, atol=1e-15)
    assert np.allclose(pd.crossings(t, v, 0.45, rising=False), [2.75e-9], rtol=0, atol=1e-15)


def test_crossings_garbled_raise():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(BenchError):
        pd.crossings(t, np.full(10, 0.9), 0.9)
    v = t.copy()
    v[3] = np.nan
    with pytest.raises(BenchError):
        pd.crossings(t, v, 0.5e-9)
    with pytest.raises(BenchError):
        pd.crossings(t[::-1], t, 0.5e-9)


def test_first_edges_missing_raises():
    t = np.linspace(0, 50e-9, 5001)
    v = pulses(t, [10e-9], [5e-9])
    assert abs(pd.first_edges(t, v, VDD / 2, [5e-9], [20e-9])[0] - 10.01e-9) < 1e-12
    with pytest.raises(BenchError):
        pd.first_edges(t, v, VDD / 2, [5e-9, 30e-9], [20e-9, 45e-9])


# ZEROS

def test_rising_zero_known():
    skew = np.linspace(-100e-12, 100e-12, 21)
    diff = skew - 7e-12
    assert abs(pd.rising_zero(skew, diff) - 7e-12) < 1e-15
    assert abs(pd.rising_zero(skew, diff, span=30e-12) - 7e-12) < 1e-15


def test_rising_zero_with_twice_the_gain():
    skew = np.linspace(-100e-12, 100e-12, 21)
    assert abs(pd.rising_zero(skew, 2 * (skew - 7e-12)) - 7e-12) < 1e-15


def test_rising_zero_swapped_outputs_raise():
    skew = np.linspace(-100e-12, 100e-12, 21)
    with pytest.raises(BenchError):
        pd.rising_zero(skew, -(skew - 7e-12))


def test_rising_zero_without_crossing_raises():
    skew = np.linspace(-100e-12, 100e-12, 21)
    with pytest.raises(BenchError):
        pd.rising_zero(skew, skew + 1e-9)
    with pytest.raises(BenchError):
        pd.rising_zero(skew[:1], skew[:1])


def test_flip_point_known():
    skew = np.arange(-20, 21) * 1e-12
    early = skew < 4.5e-12
    zero, spread = pd.flip_point(skew, early)
    assert abs(zero - 4.5e-12) < 1e-15
    assert abs(spread - 1e-12) < 1e-15


def test_flip_point_unsorted_and_noisy():
    skew = np.array([10, -10, 3, 1, 2, -1, 0]) * 1e-12
    early = np.array([False, True, False, True, False, False, True])
    zero, spread = pd.flip_point(skew, early)
    assert abs(zero) < 1e-15
    assert abs(spread - 2e-12) < 1e-15


def test_flip_point_swapped_polarity_raises():
    skew = np.arange(-20, 21) * 1e-12
    with pytest.raises(BenchError):
        pd.flip_point(skew, skew > 4.5e-12)


def test_flip_point_constant_raises():
    skew = np.arange(-20, 21) * 1e-12
    with pytest.raises(BenchError):
        pd.flip_point(skew, np.ones_like(skew, dtype=bool))


def test_bbpd_offset_sign_follows_order():
    skew = np.arange(-30, 31) * 1e-12
    pfd_zero = pd.rising_zero(skew, skew - 5e-12)
    late, _ = pd.flip_point(skew, skew < 12.5e-12)
    early, _ = pd.flip_point(skew, skew < -2.5e-12)
    assert late - pfd_zero > 0 > early - pfd_zero


# DEAD ZONE

def test_dead_zone_none():
    skew = np.array([-20, -5, -1, 1, 5, 20]) * 1e-12
    assert abs(pd.dead_zone(skew, skew, 0.0) - 1e-12) < 1e-18


def test_dead_zone_known():
    skew = np.array([-20, -10, -5, -2, 2, 5, 10, 20]) * 1e-12
    net = np.where(np.abs(skew) > 6e-12, skew, 0.0)
    assert abs(pd.dead_zone(skew, net, 0.0) - 10e-12) < 1e-18


def test_dead_zone_worst_side_in_both_orders():
    skew = np.array([-20, -10, -5, -2, 2, 5, 10, 20]) * 1e-12
    lower = np.where(skew < -3e-12, skew, np.where(skew > 0, skew, 0.0))
    upper = np.where(skew > 3e-12, skew, np.where(skew < 0, skew, 0.0))
    assert abs(pd.dead_zone(skew, lower, 0.0) - 5e-12) < 1e-18
    assert abs(pd.dead_zone(skew, upper, 0.0) - 5e-12) < 1e-18


def test_dead_zone_wrong_sign_raises():
    skew = np.array([-20, -5, 5, 20]) * 1e-12
    with pytest.raises(BenchError):
        pd.dead_zone(skew, -skew, 0.0)
    with pytest.raises(BenchError):
        pd.dead_zone(skew[2:], skew[2:], 0.0)


# COMPLEMENTS AND LEVELS

def test_edge_gap_sign():
    t = np.linspace(0, 20e-9, 40001)
    a = pulses(t, [5e-9], [2e-9])
    b = VDD - pulses(t, [5.01e-9], [2.03e-9])
    gaps = pd.edge_gap(t, a, b, VDD / 2, [2e-9], [12e-9])
    assert abs(gaps[0] - 40e-12) < 1e-13
    gaps = pd.edge_gap(t, VDD - b, VDD - a, VDD / 2, [2e-9], [12e-9])
    assert abs(gaps[0] + 40e-12) < 1e-13


def test_logic_levels():
    t = np.linspace(0, 10e-9, 101)
    v = np.where(t > 5e-9, VDD, 0.0)
    assert list(pd.logic_levels(t, v, VDD, [2e-9, 8e-9])) == [False, True]
    with pytest.raises(BenchError):
        pd.logic_levels(t, np.full_like(t, 0.9), VDD, [2e-9])


# FILES

def test_read_table(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(up) v(dn)\n0 0 1\n1e-9 1.8 0\n2e-9 0 1.8\n")
    table = pd.read_table(path, ["v(up)", "v(dn)"])
    assert list(table["v(dn)"]) == [1, 0, 1.8]


def test_read_table_garbled_raises(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(up)\n0 0 1\n1e-9 1.8 0\n")
    with pytest.raises(BenchError):
        pd.read_table(path, ["v(up)"])
    path.write_text("time v(up)\n0 0\n1e-9 1.8\n")
    with pytest.raises(BenchError):
        pd.read_table(path, ["v(dn)"])
    with pytest.raises(BenchError):
        pd.read_table(tmp_path / "missing.txt", ["v(up)"])
