import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import common  # noqa: E402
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


def test_run_cost_weights_the_blocks_and_the_restart():
    class Corner:
        process = "tt"
    run = [((8, 512, 27.0), 172e-6)]
    plain = ring.run_cost(Corner, run)
    guess = ring.expected_mhz("tt", 8, 172e-6, 27.0) * 1e6
    assert plain == pytest.approx((ring.TYPICAL_SETTLE[0] + (2 * ring.window_cycles(guess / 1e6) + 1) / guess) / 20e-12)
    assert ring.run_cost(Corner, run, direct=True) == pytest.approx(ring.DIRECT_COST * plain)
    assert ring.run_cost(Corner, run, restart=True) > 3 * plain
    chain = [((8, 512, 27.0), 172e-6), ((0, 512, 27.0), 172e-6)]
    alone = ring.run_cost(Corner, chain[:1]) + ring.run_cost(Corner, chain[1:])
    assert plain < ring.run_cost(Corner, chain) < alone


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


# RING POINTS

def ring_wave(freqs, step=5e-12, vdd=1.8, current=2e-4):
    """Sides p2 and n2 and tap ck_div of a ring whose frequency follows freqs(t), with its currents."""
    t = np.arange(0.0, 40e-9, step)
    phase = 2 * np.pi * np.cumsum(freqs(t)) * step
    p = 0.5 * vdd * (1 + np.sin(phase))
    return {"time": t, "v(xring.p2)": p, "v(xring.n2)": vdd - p, "v(ck_div)": p,
            "i(vitune)": np.full(t.size, current), "i(virep)": np.full(t.size, current / 10),
            "i(vring)": np.full(t.size, -1.7e-3), "v(itune)": np.full(t.size, 0.73)}


def test_ring_crossings_of_the_differential_sides():
    wave = ring_wave(lambda t: np.full(t.size, 500e6))
    crossings = ring.ring_crossings(wave, 1e-9)
    assert np.diff(crossings) == pytest.approx(np.full(crossings.size - 1, 2e-9), rel=1e-4)
    assert crossings[0] >= 1e-9


def test_settled_window_known_answer():
    # periods of 2.0 ns and then 2.2 ns: the last two windows of two cycles hold 2.0 + 2.0 and 2.2 + 2.2
    edges = np.cumsum([0.0, 2e-9, 2e-9, 2e-9, 2e-9, 2.2e-9, 2.2e-9])
    t0, t1, change = ring.settled_window(edges, 1e-9, 20e-9, 2)
    assert (t0, t1) == pytest.approx((4e-9, edges[-1]))
    assert change == pytest.approx(4.0 / 4.4 - 1)
    edges = np.cumsum([0.0, 2.2e-9, 2.2e-9, 2.2e-9, 2.2e-9, 2e-9, 2e-9])
    assert ring.settled_window(edges, 1e-9, 20e-9, 2)[2] == pytest.approx(4.4 / 4.0 - 1)


def test_settled_window_uses_the_last_cycles_after_the_read_time():
    edges = np.arange(0.0, 20.5e-9, 1e-9)
    t0, t1, change = ring.settled_window(edges, 3.5e-9, 12.5e-9, 2)
    assert (t0, t1) == pytest.approx((8e-9, 12e-9))
    assert change == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("edges, read, stop, cycles", [
    (np.arange(0.0, 5e-9, 1e-9), 2.5e-9, 10e-9, 1),
    (np.arange(0.0, 20e-9, 1e-9), 2e-9, 1e-9, 1),
    (np.array([0.0, 1e-9, 1e-9, 2e-9, 3e-9]), 0.0, 5e-9, 1),
    (np.array([0.0, 1e-9, np.nan, 3e-9, 4e-9]), 0.0, 5e-9, 1),
    (np.arange(0.0, 20e-9, 1e-9), 0.0, 20e-9, 0),
    (np.arange(0.0, 20e-9, 1e-9), 0.0, 20e-9, 1.5),
])
def test_settled_window_garbled_or_short_raises(edges, read, stop, cycles):
    with pytest.raises(BenchError):
        ring.settled_window(edges, read, stop, cycles)


@pytest.mark.parametrize("change", [4.9e-4, -4.9e-4, 0.0])
def test_check_settled_passes_within_the_bound(change):
    ring.check_settled(change)


@pytest.mark.parametrize("change", [5.1e-4, -5.1e-4, 2e-3, np.nan])
def test_check_settled_fails_beyond_the_bound(change):
    with pytest.raises(BenchError):
        ring.check_settled(change)


def segment(read, stop, cycles=2, point=(3, 1023, -40.0), start=0.0):
    return ring.Segment(point, start, read, stop, cycles)


def test_measure_point_reads_a_settled_ring():
    wave = ring_wave(lambda t: 500e6 * (1 - 0.1 * np.exp(-t / 1.2e-9)), current=2.1e-4)
    found = ring.measure_point(wave, 1.8, segment(3e-9, 36e-9))
    assert found["f_mhz"] == pytest.approx(500.0, rel=1e-4)
    assert abs(found["change"]) < 1e-4
    assert found["i_itune"] == pytest.approx(2.1e-4)
    assert found["i_ring"] == pytest.approx(1.7e-3)
    assert found["phase_pn"] == pytest.approx(180.0, abs=1.0)
    assert found["settle"] > 25e-9
    assert found["span"] == pytest.approx(36e-9)


def test_measure_point_fails_a_ring_still_moving():
    wave = ring_wave(lambda t: 500e6 * (1 - 0.1 * np.exp(-t / 1.2e-9)))
    with pytest.raises(BenchError, match="moved"):
        ring.measure_point(wave, 1.8, segment(1e-9, 9e-9, cycles=1))


def test_measure_point_fails_a_stopped_ring():
    wave = ring_wave(lambda t: np.full(t.size, 500e6))
    wave["v(xring.p2)"] = np.full(wave["time"].size, 1.8)
    with pytest.raises(BenchError):
        ring.measure_point(wave, 1.8, segment(3e-9, 36e-9))


def test_run_segments_known_answer():
    values = {"start_2_0": 1e-12, "read_2_0": 3e-9, "start_2_1": 10e-9, "read_2_1": 11e-9, "end_2": 16e-9}
    segments = ring.run_segments(values, 2, ["a", "b"], [1, 3])
    assert segments == [ring.Segment("a", 1e-12, 3e-9, 10e-9, 1), ring.Segment("b", 10e-9, 11e-9, 16e-9, 3)]


@pytest.mark.parametrize("drop, change", [("end_0", None), ("read_0_1", None), (None, ("read_0_1", 20e-9)),
                                          (None, ("start_0_1", 2e-9))])
def test_run_segments_missing_or_garbled_raises(drop, change):
    values = {"start_0_0": 1e-12, "read_0_0": 3e-9, "start_0_1": 10e-9, "read_0_1": 11e-9, "end_0": 16e-9}
    if drop:
        del values[drop]
    if change:
        values[change[0]] = change[1]
    with pytest.raises(BenchError):
        ring.run_segments(values, 0, ["a", "b"], [1, 1])


def test_settling_summary_names_the_worst_either_order():
    results = [((1, 0, 27.0), dict(change=1e-4, settle=5e-9)), ((2, 0, 27.0), dict(change=-3e-4, settle=7e-9))]
    for order in (results, results[::-1]):
        line = ring.settling_summary(order + [((3, 0, 27.0), None)])
        assert "at most 0.0300% (band 2, code 0 at 27 C)" in line
        assert "median 0.0200%" in line
        assert "after 5.0 to 7.0 ns" in line
    with pytest.raises(BenchError):
        ring.settling_summary([((3, 0, 27.0), None)])


# SCHEDULE

def test_band_chains_cover_every_band_once_and_only_clear_bits():
    chains = ring.band_chains(range(16))
    assert len(chains) == 6
    assert sorted(b for chain in chains for b in chain) == list(range(16))
    for chain in chains:
        for upper, lower in zip(chain, chain[1:]):
            assert lower != upper and lower & upper == lower
    assert len(ring.band_chains(range(10))) == 4
    assert ring.band_chains([0, 5, 10, 15]) == [[15, 10, 0], [5]]
    assert ring.band_chains([7]) == [[7]]
    with pytest.raises(BenchError):
        ring.band_chains([3, 16])


def test_chained_keeps_temperature_current_and_step():
    class Corner:
        process = "tt"
    points = [(b, c, t) for t in (-40.0, 125.0) for c in (0, 1023) for b in range(16)]
    currents = {p: 1.5e-4 + 7e-8 * p[1] - 1e-7 * p[2] for p in points}
    runs = ring.chained(Corner, points, currents)
    assert sorted(p for run in runs for p in run) == sorted(points)
    for run in runs:
        assert len({(p[1], p[2], ring.time_step(Corner, p[0], p[1])) for p in run}) == 1
    assert len(runs) < len(points) / 1.5


def test_expected_frequency_rises_with_band_current_temperature_and_process():
    assert ring.expected_mhz("tt", 8, 172e-6, 0.0) == pytest.approx(562.5)
    # band 15 at code 1023 and -40 C read 1372 MHz at tt, on 221 uA
    assert ring.expected_mhz("tt", 15, 221.1e-6, -40.0) == pytest.approx(1372.0, rel=0.12)
    assert ring.expected_mhz("tt", 9, 172e-6, 27.0) > ring.expected_mhz("tt", 8, 172e-6, 27.0)
    assert ring.expected_mhz("tt", 8, 200e-6, 27.0) > ring.expected_mhz("tt", 8, 172e-6, 27.0)
    assert ring.expected_mhz("tt", 8, 172e-6, 125.0) > ring.expected_mhz("tt", 8, 172e-6, -40.0)
    assert (ring.expected_mhz("ss", 8, 172e-6, 27.0) < ring.expected_mhz("tt", 8, 172e-6, 27.0)
            < ring.expected_mhz("ff", 8, 172e-6, 27.0))
    with pytest.raises(BenchError):
        ring.expected_mhz("tt", 8, 0.0, 27.0)


def test_window_cycles_and_chunks():
    assert ring.window_cycles(300.0) == 1
    assert ring.window_cycles(700.0) == 2
    assert ring.window_cycles(900.0) == 3
    assert ring.window_cycles(2100.0) == 4
    assert ring.chunk_steps(1400.0, 13e-12) == ring.CHUNK_STEPS
    assert ring.chunk_steps(5000.0, 20e-12) == 5
    assert ring.chunk_steps(1e5, 20e-12) == 2


def test_control_levels_and_lines():
    levels = ring.control_levels(1.8, 5, current=1.5e-4)
    assert [levels[f"vb{k}"] for k in range(4)] == [1.8, 0.0, 1.8, 0.0]
    assert levels["iref"] == 1.5e-4
    coded = ring.control_levels(1.8, 0, code=70)
    assert sum(coded[f"vt{i}"] for i in range(31)) == pytest.approx(2 * 1.8)
    assert [coded[f"vd{i}"] for i in range(5)] == [0.0, 1.8, 1.8, 0.0, 0.0]
    assert "iref" not in coded
    after = ring.control_levels(1.8, 4, current=1.5e-4)
    assert ring.control_lines(after, levels) == ["alter vb0 dc=0\n"]
    assert len(ring.control_lines(after)) == 5
    for band, current in ((16, 1.5e-4), (-1, 1.5e-4), (True, 1.5e-4), (3, 5e-6), (3, 2e-3)):
        with pytest.raises(BenchError):
            ring.control_levels(1.8, band, current=current)


def test_wait_lines_hold_two_windows_and_print_the_times():
    text = "".join(ring.wait_lines("4_1", 1e-9, 2, 25))
    assert "print start_4_1" in text and "print read_4_1" in text
    assert "let h4 = cross" in text and "h5" not in text
    assert "if seen > 4" in text
    assert f"if abs((h2 - h0) / (h4 - h2) - 1) < {ring.AGREE_PCT / 100:g}\n" in text
    assert "step 25" in text
    three = "".join(ring.wait_lines("0_0", 3e-9, 1, 10, windows=3))
    assert "let h3 = cross" in three and "h4" not in three and "if seen > 3" in three
    limit = f"{ring.AGREE_PCT / 100:g}"
    assert f"if abs((h1 - h0) / (h2 - h1) - 1) < {limit} and abs((h2 - h1) / (h3 - h2) - 1) < {limit}" in three


class DeckCorner:
    """A corner that deck_text and current_deck can write a deck for, with no kit behind it."""

    def __init__(self, name="tt", vdd=1.8):
        self.name = self.process = name
        self.vdd = vdd

    def includes(self):
        return ".include header\n"


def test_deck_holds_one_code_a_transient_and_alters_only_what_changes():
    run = [((13, 0, -40.0), 1.5e-4), ((12, 0, -40.0), 1.5e-4)]
    deck = ring.deck_text(DeckCorner(), [run], "/tmp/out", False, set())
    control = deck[deck.index(".control"):]
    assert control.count("\ntran ") == 1 and control.count("wrdata /tmp/out/run0.txt") == 1
    between = control[control.index("print read_0_0"):control.index("print start_0_1")]
    assert "alter vb0 dc=0" in between and "alter vb2" not in between and "alter iref" not in between
    for mixed in ([((13, 0, -40.0), 1.5e-4), ((12, 0, 125.0), 1.5e-4)],
                  [((8, 0, -40.0), 1.5e-4), ((15, 1023, -40.0), 1.5e-4)]):
        with pytest.raises(BenchError):
            ring.deck_text(DeckCorner(), [mixed], "/tmp/out", False, set())


def test_start_state_holds_the_mean_level_with_the_first_stage_split():
    lines = ring.start_state(1.8)
    assert len(lines) == 5
    level = ring.START_LEVEL * 1.8
    values = [[float(v.split("=")[1]) for v in line.split()[1:]] for line in lines]
    assert values[0] == [pytest.approx(level + ring.START_SPLIT, abs=1e-3),
                         pytest.approx(level - ring.START_SPLIT, abs=1e-3)]
    for p, n in values[1:]:
        assert p == n == pytest.approx(level, abs=1e-3)
    assert lines[0].startswith(".ic v(xring.p1)=") and "v(xring.n1)=" in lines[0]
    assert ring.start_state(1.8, "xosc")[4].startswith(".ic v(xosc.p5)=")


def test_restart_and_its_held_reference_start_apart_and_read_together():
    run = [((8, 512, 27.0), 1.72e-4)]
    enable = ring.deck_text(DeckCorner(), [run], "/tmp/out", False, set(), ring.ENABLE_RESTART)
    held = ring.deck_text(DeckCorner(), [run], "/tmp/out", False, set(), ring.HELD_REFERENCE)
    grid = ring.deck_text(DeckCorner(), [run], "/tmp/out", False, set())
    assert "PWL(" in enable and ".ic v(xring" not in enable
    assert "PWL(" not in held and ".ic v(xring.p1)" in held and ".ic v(xring.p1)" in grid
    late = f"let tread = tnow + {ring.RESTART_AT + ring.RESTART_SETTLE:.4e}"
    assert late in enable and late in held and late not in grid
    assert f"let tread = tnow + {ring.SETTLE_START:.4e}" in grid


def test_current_deck_goes_straight_to_gmin_stepping():
    deck = ring.current_deck(DeckCorner("ff", 1.89), [(576, -40.0), (736, -40.0)], set())
    control = deck[deck.index(".control"):]
    assert "option noopiter" in control and control.index("option noopiter") < control.index("\nop\n")
    assert control.count("\nop\n") == 2 and control.count("print i(vitune)") == 2


def test_code_chains_step_the_code_up_within_a_band_and_step():
    class Corner:
        process = "tt"
    points = [(8, c, 27.0) for c in (921, 102, 512, 462, 562)] + [(8, 512, -40.0), (15, 1023, 27.0)]
    runs = ring.code_chains(Corner, points)
    assert [(8, c, 27.0) for c in (102, 462, 512, 562, 921)] in runs
    assert [(8, 512, -40.0)] in runs and [(15, 1023, 27.0)] in runs
    assert len(runs) == 3


def test_current_guess_interpolates_the_codes_of_a_temperature():
    currents = {(0, 27.0): 140e-6, (512, 27.0): 172e-6, (1023, 27.0): 204e-6, (0, 125.0): 120e-6}
    assert ring._current_guess(currents, 256, 27.0) == pytest.approx(156e-6)
    assert ring._current_guess(currents, 512, 27.0) == 172e-6
    assert ring._current_guess(currents, 512, 125.0) == ring.nominal_current(512)
    assert ring._current_guess(None, 100, 27.0) == ring.nominal_current(100)


def test_range_figures_known_answer_and_missing_point():
    grid = {}
    for band, code, temp in ring.range_points():
        grid[(band, code, temp)] = 400.0 * 1.1 ** band * (1 + 0.3 * code / 1023) * (1 - 0.0002 * (temp - 27.0))
    rows = ring.range_figures(grid)
    assert rows["low"] == pytest.approx(400.0 * (1 + 0.0002 * 67), rel=1e-9)
    assert rows["high"] == pytest.approx(400.0 * 1.1 ** 15 * 1.3 * (1 - 0.0002 * 98), rel=1e-9)
    # spans of 30% stepped by 10%: the next band starts 10% up, so (1.3 - 1.1) / 0.3 of a span
    assert rows["overlap"] == pytest.approx(100 * (1.3 - 1.1) / 0.3, rel=1e-6)
    assert rows["drift"] == pytest.approx(100 * 0.0002 * 165 / (1 - 0.0002 * 0), rel=1e-3)
    del grid[(7, 0, 125.0)]
    with pytest.raises(ring.BenchError, match="lack"):
        ring.range_figures(grid)


def test_corrected_frequency_and_restart_difference():
    point = dict(f_mhz=600.0, i_itune=1.0e-4)
    assert ring.corrected_mhz(point, 1.01e-4) == pytest.approx(600.0 * 1.01 ** ring.CORRECTION_ALPHA, rel=1e-12)
    with pytest.raises(ring.BenchError):
        ring.corrected_mhz(dict(f_mhz=600.0, i_itune=0.0), 1e-4)
    fast, slow = dict(f_mhz=641.0), dict(f_mhz=640.0)
    assert ring.restart_diff_pct(fast, slow) == pytest.approx(100 / 640)
    assert ring.restart_diff_pct(slow, fast) == pytest.approx(-100 / 641)
    with pytest.raises(ring.BenchError):
        ring.restart_diff_pct(dict(f_mhz=float("nan")), slow)
