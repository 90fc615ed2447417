import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ring  # noqa: E402
from common import BenchError  # noqa: E402


def sine(freq, duration=20e-9, step=5e-12, phase=0.0, offset=0.9, amplitude=0.9):
    t = np.arange(0.0, duration, step)
    return t, offset + amplitude * np.sin(2 * np.pi * freq * t + phase)


# FREQUENCY FROM CROSSINGS

def test_frequency_of_a_sine():
    t, v = sine(640e6)
    assert ring.frequency_mhz(t, v, 0.9) == pytest.approx(640.0, rel=1e-4)


def test_frequency_of_a_square_with_short_duty():
    t = np.arange(0.0, 30e-9, 2e-12)
    v = np.where((t * 500e6) % 1.0 < 0.3, 1.8, 0.0)
    assert ring.frequency_mhz(t, v, 0.9) == pytest.approx(500.0, rel=2e-3)
    assert ring.duty_cycle(t, v, 0.9) == pytest.approx(0.3, abs=0.01)


def test_frequency_ignores_the_start():
    t, v = sine(800e6)
    v[t < 5e-9] = 0.0
    assert ring.frequency_mhz(t, v, 0.9, start=6e-9) == pytest.approx(800.0, rel=1e-4)


def test_rising_and_falling_crossings_differ():
    t, v = sine(500e6, phase=0.0)
    rise = ring.crossing_times(t, v, 0.9, "rise", start=1e-10)[0]
    fall = ring.crossing_times(t, v, 0.9, "fall", start=1e-10)[0]
    assert rise == pytest.approx(2e-9, abs=2e-12)
    assert fall == pytest.approx(1e-9, abs=2e-12)


def test_phase_of_complementary_sides():
    t, p = sine(640e6)
    _, n = sine(640e6, phase=np.pi)
    assert ring.phase_degrees(t, p, n, 0.9) == pytest.approx(180.0, abs=1.0)
    _, late = sine(640e6, phase=-np.pi / 2)
    assert ring.phase_degrees(t, p, late, 0.9) == pytest.approx(90.0, abs=1.0)


def test_edge_time_of_a_ramp():
    t = np.linspace(0.0, 4e-9, 4001)
    v = np.clip((t - 1e-9) / 100e-12 * 1.8, 0.0, 1.8)
    assert ring.edge_time(t, v, 0.36, 1.44, "rise") == pytest.approx(60e-12, rel=1e-2)


def test_window_mean():
    t = np.linspace(0.0, 1.0, 101)
    assert ring.window_mean(t, 2 * t, 0.0, 1.0) == pytest.approx(1.0)
    with pytest.raises(BenchError):
        ring.window_mean(t, t, 0.5, 0.5)


@pytest.mark.parametrize("bad", [
    (np.arange(10.0), np.arange(9.0)),
    (np.array([0.0, 1.0, 1.0, 2.0]), np.zeros(4)),
    (np.arange(5.0), np.array([0, 1, np.nan, 1, 0.0])),
    (np.arange(2.0), np.arange(2.0)),
])
def test_garbled_waveform_raises(bad):
    with pytest.raises(BenchError):
        ring.frequency_mhz(*bad, 0.5)


def test_too_few_cycles_raises():
    t, v = sine(100e6, duration=20e-9)
    with pytest.raises(BenchError):
        ring.frequency_mhz(t, v, 0.9)
    with pytest.raises(BenchError):
        ring.frequency_mhz(t, np.full_like(t, 0.2), 0.9)


# OVERLAP

def test_overlap_known_answer():
    # spans 100 and 110, overlap 50 -> 50%; spans 110 and 110, overlap 60 -> 54.5%
    assert ring.band_overlap_pct([100, 150, 200], [200, 260, 310]) == pytest.approx(50.0)


def test_overlap_worst_in_either_order():
    first_worse = ring.band_overlap_pct([100, 180, 200], [200, 260, 310])
    second_worse = ring.band_overlap_pct([100, 150, 250], [200, 260, 360])
    assert first_worse == pytest.approx(25.0)
    assert second_worse == pytest.approx(100 / 11)


def test_gap_between_bands_is_negative():
    assert ring.band_overlap_pct([100, 220], [200, 320]) == pytest.approx(-20.0)


@pytest.mark.parametrize("low, high", [([100], [200]), ([100, 150], [200]), ([100, 150], [90, 250]),
                                       ([100, np.nan], [200, 250]), ([], [])])
def test_overlap_garbled_raises(low, high):
    with pytest.raises(BenchError):
        ring.band_overlap_pct(low, high)


# DRIFT SPARE AND BOW

def test_code_for_inverts_and_extrapolates():
    codes, freqs = [0, 512, 1023], [500.0, 600.0, 700.0]
    assert ring.code_for(codes, freqs, 550.0) == pytest.approx(256.0)
    assert ring.code_for(codes, freqs, 650.0) == pytest.approx(512 + 511 / 2)
    assert ring.code_for(codes, freqs, 450.0) == pytest.approx(-256.0)
    with pytest.raises(BenchError):
        ring.code_for(codes, [700.0, 600.0, 500.0], 600.0)


def linear_band(cold_low, hot_low, span=200.0):
    codes = np.array([0.0, 1023.0])
    return {-40.0: (codes, np.array([cold_low, cold_low + span])),
            125.0: (codes, np.array([hot_low, hot_low + span]))}


def test_drift_spare_known_answer():
    # Target 600: needs code 511.5 cold and 306.9 hot -> spare min(0.3, 0.5) = 30%
    bands = {0: linear_band(500.0, 540.0)}
    spare, target = ring.drift_spare(bands, [600.0])
    assert spare == pytest.approx(100 * 306.9 / 1023, abs=0.05)
    assert target == 600.0


def test_drift_spare_takes_best_band_and_worst_target():
    good, poor = linear_band(500.0, 540.0), linear_band(560.0, 580.0)
    for bands in ({0: good, 1: poor}, {0: poor, 1: good}):
        spare, _ = ring.drift_spare(bands, [600.0])
        assert spare == pytest.approx(30.0, abs=0.05)
    for targets in ([600.0, 690.0], [690.0, 600.0]):
        spare, target = ring.drift_spare({0: good}, targets)
        assert target == 690.0
        assert spare < 10.0


def test_drift_spare_garbled_raises():
    with pytest.raises(BenchError):
        ring.drift_spare({}, [600.0])
    with pytest.raises(BenchError):
        ring.drift_spare({0: linear_band(500.0, 540.0)}, [])


def test_bow_known_answer():
    temps = [-40, 0, 27, 85, 125]
    line = [600 + 0.2 * (t + 40) for t in temps]
    bumped = list(line)
    bumped[2] *= 1.03
    assert ring.bow_pct(temps, line) == pytest.approx(0.0, abs=1e-9)
    assert ring.bow_pct(temps, bumped) == pytest.approx(3.0, rel=1e-6)
    assert ring.bow_pct(temps[::-1], bumped[::-1]) == pytest.approx(3.0, rel=1e-6)


def test_bow_picks_largest_either_sign():
    temps = [-40, 0, 27, 85, 125]
    freqs = [600.0, 600.0 * 1.01, 600.0 * 0.96, 600.0 * 1.02, 600.0]
    assert ring.bow_pct(temps, freqs) == pytest.approx(4.0, rel=1e-6)


@pytest.mark.parametrize("temps, freqs", [([-40, 125], [600, 610]), ([-40, 27, 27], [1, 2, 3]),
                                          ([-40, 27, 125], [600, -1, 610]), ([-40, 27, 125], [600, 610])])
def test_bow_garbled_raises(temps, freqs):
    with pytest.raises(BenchError):
        ring.bow_pct(temps, freqs)


def test_band_curves_fill_middle_temperatures():
    grid = {}
    for band in (0, 1):
        for temp, scale in ((-40.0, 1.0), (125.0, 1.1)):
            for code, f in ((0, 500.0), (512, 600.0), (1023, 700.0)):
                grid[(band, code, temp)] = f * scale * (1 + 0.05 * band)
    for temp in (0.0, 27.0, 85.0):
        grid[(0, 512, temp)] = 600.0 * (1 + 0.1 * (temp + 40) / 165) * 1.02
    curves = ring.band_curves(grid, 1)
    mid = list(curves[27.0][0]).index(512)
    line = 600.0 * 1.05 * (1 + 0.1 * 67 / 165)
    assert curves[27.0][1][mid] == pytest.approx(line * 1.02)
    with pytest.raises(BenchError):
        ring.band_curves({k: v for k, v in grid.items() if k[2] != 0.0}, 1)


# WAVEFORM FILES

def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "point0.txt"
    names = ("v(a)", "i(vb)")
    rows = "\n".join(f"{i * 1e-12:.6e} {i * 0.1:.6e} {-i:.6e}" for i in range(5))
    path.write_text(" time v(a) i(vb)\n" + rows + "\n")
    data = ring.read_wrdata(path, names)
    assert data["i(vb)"][3] == pytest.approx(-3.0)


@pytest.mark.parametrize("text", ["", " time v(a)\n0 1\n1 2\n2 3\n3 4\n",
                                  " time v(a) i(vb)\n0 1 2\n1 x 2\n2 3 4\n3 4 5\n",
                                  " time v(a) i(vb)\n0 1 2\n1 2\n2 3 4\n3 4 5\n"])
def test_read_wrdata_garbled_raises(tmp_path, text):
    path = tmp_path / "point0.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        ring.read_wrdata(path, ("v(a)", "i(vb)"))
    with pytest.raises(BenchError):
        ring.read_wrdata(tmp_path / "missing.txt", ("v(a)", "i(vb)"))


def test_code_bits():
    therm, binary = ring.code_bits(1023)
    assert sum(therm) == 31 and binary == [1, 1, 1, 1, 1]
    therm, binary = ring.code_bits(70)
    assert sum(therm) == 2 and binary == [0, 1, 1, 0, 0]
    with pytest.raises(BenchError):
        ring.code_bits(1024)


def test_complete_mid_code_from_bow_bands():
    grid = {}
    for temp in (-40.0, 125.0):
        for band in range(3):
            grid[(band, 0, temp)] = 400.0 * (1 + 0.1 * band)
            grid[(band, 1023, temp)] = 900.0 * (1 + 0.1 * band)
        for band in (0, 2):
            grid[(band, 512, temp)] = 0.99 * 600.0 * (1 + 0.1 * band)
    full = ring.complete_mid_code(grid)
    assert full[(1, 512, -40.0)] == pytest.approx(0.99 * 600.0 * 1.1)
    del grid[(1, 1023, 125.0)]
    with pytest.raises(BenchError):
        ring.complete_mid_code(grid)


# FIXED-CODE DRIFT, BOW AT A TEMPERATURE AND LOOP GAIN

def test_drift_fixed_known_answer():
    temps = (-40.0, 0.0, 27.0, 85.0, 125.0)
    freqs = (600.0, 620.0, 625.0, 640.0, 630.0)
    assert ring.drift_fixed_pct(temps, freqs) == pytest.approx(40.0 / 625.0 * 100)


def test_drift_fixed_takes_the_spread_in_either_order():
    temps = (-40.0, 27.0, 125.0)
    assert ring.drift_fixed_pct(temps, (500.0, 520.0, 540.0)) == pytest.approx(ring.drift_fixed_pct(temps, (540.0, 520.0, 500.0)))
    assert ring.drift_fixed_pct(temps, (500.0, 520.0, 540.0)) == pytest.approx(40.0 / 520.0 * 100)


@pytest.mark.parametrize("temps, freqs", [((-40.0, 125.0), (500.0, 510.0)), ((-40.0, 27.0), (500.0, -1.0)),
                                          ((-40.0, 27.0, 125.0), (500.0, np.nan, 510.0))])
def test_drift_fixed_garbled_raises(temps, freqs):
    with pytest.raises(BenchError):
        ring.drift_fixed_pct(temps, freqs)


def test_bow_at_known_answer_and_sign():
    temps = (-40.0, 27.0, 125.0)
    # the end-to-end line passes 533.5 at 27 C
    assert ring.bow_at(temps, (500.0, 560.0, 582.5), 27.0) == pytest.approx((560.0 / 533.5 - 1) * 100)
    assert ring.bow_at(temps, (500.0, 507.0, 582.5), 27.0) == pytest.approx((507.0 / 533.5 - 1) * 100)
    assert ring.bow_at(temps, (500.0, 507.0, 582.5), 27.0) < 0


def test_bow_at_missing_temperature_raises():
    with pytest.raises(BenchError):
        ring.bow_at((-40.0, 27.0, 125.0), (500.0, 510.0, 520.0), 85.0)


def test_gain_known_answer_and_lock_range():
    spans = {(3, -40.0): (400.0, 510.0, 0.8), (8, -40.0): (500.0, 650.0, 0.7), (15, 125.0): (900.0, 1200.0, 0.6)}
    gains = ring.gain_values(spans, 0.1, rp_over_rg=3.0)
    assert set(gains) == {(8, -40.0)}
    assert gains[(8, -40.0)] == pytest.approx(0.21)


def test_gain_spread_takes_the_worst_either_way():
    assert ring.gain_spread_pct({1: 0.20, 2: 0.25}, design=0.21) == pytest.approx((0.25 / 0.21 - 1) * 100)
    assert ring.gain_spread_pct({1: 0.25, 2: 0.15}, design=0.21) == pytest.approx((0.15 / 0.21 - 1) * 100)
    assert ring.gain_spread_pct({1: 0.15, 2: 0.25}, design=0.21) < 0


@pytest.mark.parametrize("spans, ratio", [({}, 0.1), ({(0, 27.0): (500.0, 450.0, 0.7)}, 0.1),
                                          ({(0, 27.0): (500.0, 600.0, 0.7)}, 1.5),
                                          ({(0, 27.0): (800.0, 900.0, 0.7)}, 0.1)])
def test_gain_garbled_raises(spans, ratio):
    with pytest.raises(BenchError):
        ring.gain_values(spans, ratio)


def test_gain_constants_follow_the_cells():
    root = Path(__file__).resolve().parents[1]
    count = lambda path, prefix: sum(1 for line in (root / "cells" / path).read_text().splitlines()
                                     if line.startswith(prefix) and "res_high_po_0p35 l=0.64" in line)
    assert count("cp.spice", "Xrp") == ring.RP_SEGMENTS
    assert count("fine_gm.spice", "Xrg") + count("fine_gm.spice", "Xrt") > 0


# WORKER SPLIT

def test_balance_known_answer():
    assert ring.balance([5, 4, 3, 3, 3], 2) == [[0, 3], [1, 2, 4]]
    assert ring.balance([3, 3, 3, 4, 5], 2) == [[1, 4], [0, 2, 3]]


def test_balance_takes_every_item_once():
    costs = [float(c) for c in np.random.default_rng(1).uniform(1, 10, 87)]
    chunks = ring.balance(costs, 2)
    assert sorted(chunks[0] + chunks[1]) == list(range(87))
    loads = [sum(costs[i] for i in chunk) for chunk in chunks]
    assert abs(loads[0] - loads[1]) <= max(costs)
    assert ring.balance(costs, 1) == [list(range(87))]
    assert ring.balance([2.0], 2) == [[0]]


def test_point_cost_weights_the_blocks_and_the_restart():
    class Corner:
        process = "tt"
    point = (8, 512, 27.0)
    plain = ring.point_cost(Corner, point)
    assert plain == pytest.approx(ring.stop_time(8, 512) / ring.time_step(Corner, 8, 512))
    assert ring.point_cost(Corner, point, direct=True) == pytest.approx(ring.DIRECT_COST * plain)
    assert ring.point_cost(Corner, point, restart=True) > plain


def test_tuning_currents_run_each_operating_point_once(monkeypatch):
    class FakeCorner:
        name = "tt"
        netlist = Path("/nonexistent/cells.spice")

    runs = []

    def fake_run(corner, pairs, workers):
        runs.append(list(pairs))
        return {p: 100e-6 + 1e-9 * p[0] + 1e-12 * p[1] for p in pairs}

    monkeypatch.setattr(ring, "_FOUND_CURRENTS", {})
    monkeypatch.setattr(ring, "_run_tuning_currents", fake_run)
    monkeypatch.setattr(ring, "_as_corner", lambda corner: corner)
    first = ring.tuning_currents(FakeCorner(), [(512, 27.0)])
    second = ring.tuning_currents(FakeCorner(), [(0, 27.0), (512, 27.0), (1023, 27.0)])
    assert runs == [[(512, 27.0)], [(0, 27.0), (1023, 27.0)]]
    assert second[(512, 27.0)] == first[(512, 27.0)]
    assert second[(0, 27.0)] != second[(1023, 27.0)]

    class OtherCorner(FakeCorner):
        name = "ss"

    ring.tuning_currents(OtherCorner(), [(512, 27.0)])
    assert runs[-1] == [(512, 27.0)]
