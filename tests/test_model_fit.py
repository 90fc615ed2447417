import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from model.fit import RingFit, band_search  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

CODES = (0, 512, 1023)
TEMPS = (-40.0, 27.0, 125.0)
ALPHA = 0.85
BASE = 115e-6
LSB = 68e-9
FINE0 = 50e-6
R_G = 3.2e3
STEP = 1.05       # band ratio
SLOPE = -3e-4     # per C


def synthetic_frequency(band, current, temp):
    return 500e6 * STEP ** band * (current / 150e-6) ** ALPHA * (1 + SLOPE * (temp - 27.0))


def synthetic_points(drop=None):
    frequency, currents = {}, {}
    for temp in TEMPS:
        for code in CODES:
            total = BASE + LSB * code + FINE0
            currents[(code, temp)] = dict(total=total, dac=LSB * code, fine=FINE0)
            for band in range(16):
                if temp in (-40.0, 125.0) or band in (0, 5, 10, 15):
                    frequency[(band, code, temp)] = synthetic_frequency(band, total, temp)
    if drop:
        del frequency[drop]
    vp = [-0.1, 0.0, 0.1]
    fine_curve = (vp, [FINE0 + v / R_G for v in vp])
    return frequency, currents, fine_curve


@pytest.fixture(scope="module")
def fit():
    return RingFit(*synthetic_points())


# FIT

def test_frequency_alpha_and_conductance_known_answer(fit):
    current = BASE + LSB * 700 + FINE0
    assert fit.frequency(7, 700, 27.0) == pytest.approx(synthetic_frequency(7, current, 27.0), rel=2e-3)
    assert fit.frequency(3, 300, 60.0) == pytest.approx(
        synthetic_frequency(3, BASE + LSB * 300 + FINE0, 60.0), rel=5e-3)
    assert fit.alpha(8, 512, 27.0) == pytest.approx(ALPHA, rel=0.02)
    assert fit.conductance() == pytest.approx(1 / R_G, rel=1e-3)


def test_vp_raises_frequency_through_the_fine_current(fit):
    up = fit.frequency(8, 512, 27.0, 0.05)
    down = fit.frequency(8, 512, 27.0, -0.05)
    centre = BASE + LSB * 512 + FINE0
    expected = synthetic_frequency(8, centre + 0.05 / R_G, 27.0)
    assert up == pytest.approx(expected, rel=3e-3)
    assert down < fit.frequency(8, 512, 27.0) < up


def test_model_ring_matches_fit(fit):
    ring = fit.ring(6, 85.0)
    for code in (0, 300, 512, 900, 1023):
        assert float(ring.frequency(code)) == pytest.approx(float(fit.frequency(6, code, 85.0)), rel=2e-3)
    assert float(ring.frequency(512, 0.05)) == pytest.approx(float(fit.frequency(6, 512, 85.0, 0.05)), rel=3e-3)
    assert ring.conductance() == pytest.approx(1 / R_G, rel=0.01)


def test_lock_code_inverts_frequency(fit):
    target = float(fit.frequency(9, 400, -40.0))
    assert fit.lock_code(9, -40.0, target) == pytest.approx(400, abs=0.5)
    assert fit.lock_code(9, -40.0, 10 * target) is None


# BAND SEARCH

def _mid(fit, band, temp=27.0):
    return float(fit.frequency(band, 512, temp))


def test_search_keeps_band_below_when_target_is_near_its_mid_code(fit):
    target = _mid(fit, 6) * 1.005
    assert fit.search(target, 27.0) == (6, False)


def test_search_moves_up_when_target_is_nearer_the_band_above(fit):
    # above band 7 at half a band step below its mid code, so band 7 is nearer
    target = float(fit.frequency(7, 512 - 124, 27.0)) * 1.01
    assert target < _mid(fit, 7)
    assert fit.search(target, 27.0) == (7, False)


def test_search_flags_targets_out_of_reach(fit):
    assert fit.search(float(fit.frequency(15, 1023, 27.0)) * 1.05, 27.0)[1]
    assert fit.search(float(fit.frequency(0, 0, 27.0)) * 0.95, 27.0)[1]
    assert fit.search(float(fit.frequency(15, 1000, 27.0)), 27.0) == (15, False)


def test_band_search_takes_any_ring():
    def ring(band, code):
        return 600e6 * 1.1 ** (band - 8) * (1 + 0.0004 * (code - 512))

    asked = []

    def faster(band, code):
        asked.append((band, code))
        return ring(band, code) > 650e6

    # band 9 at 660 MHz is faster, band 9 at code 388 (628.6 MHz) is not
    assert band_search(faster) == (9, False)
    assert asked == [(8, 512), (12, 512), (10, 512), (9, 512), (9, 388)]
    # 610 MHz lies below band 9 at code 388 and above it at code 312
    assert band_search(lambda band, code: ring(band, code) > 610e6) == (8, False)
    assert band_search(lambda band, code: ring(band, code) > 610e6, half_step=200) == (9, False)
    assert band_search(lambda band, code: False) == (15, True)
    assert band_search(lambda band, code: True) == (0, True)


def test_search_is_the_band_search_on_the_fit(fit):
    for target in (520e6, 600e6, 640e6, 720e6):
        expected = band_search(lambda band, code: float(fit.frequency(band, code, 27.0)) > target)
        assert fit.search(target, 27.0) == expected


# RAMP

@pytest.mark.parametrize("start, stop", [(-40.0, 125.0), (125.0, -40.0)])
def test_ramp_drift_follows_the_needed_code(fit, start, stop):
    target = _mid(fit, 8, start)
    temps = np.linspace(start, stop, 12)
    times = np.linspace(0.0, 1e-3, 12)
    factors, needed = fit.ramp_drift(8, target, start, times, temps)
    assert factors[0] == pytest.approx(1.0, rel=1e-3)
    assert needed[0] == pytest.approx(512, abs=1)
    # the synthetic ring slows when hot, so warming needs higher codes
    assert np.sign(needed[-1] - needed[0]) == np.sign(stop - start)
    ring = fit.ring(8, start)
    for factor, code, temp in zip(factors, needed, temps):
        assert factor * float(ring.frequency(code)) == pytest.approx(float(fit.frequency(8, code, temp)), rel=1e-6)


# MISSING AND GARBLED INPUT

def test_missing_band_point_raises():
    with pytest.raises(ValueError):
        RingFit(*synthetic_points(drop=(4, 1023, 125.0)))


def test_fine_curve_without_vmid_raises():
    frequency, currents, _ = synthetic_points()
    with pytest.raises(ValueError):
        RingFit(frequency, currents, ([-0.1, 0.1], [FINE0 - 0.1 / R_G, FINE0 + 0.1 / R_G]))


def test_negative_frequency_raises():
    frequency, currents, fine = synthetic_points()
    frequency[(2, 0, -40.0)] = -1.0
    with pytest.raises(ValueError):
        RingFit(frequency, currents, fine)


def test_temperature_outside_the_points_raises(fit):
    with pytest.raises(ValueError):
        fit.frequency(8, 512, 150.0)


# BENCH MEASUREMENTS

def _pump_values(up, down, r_p=8e3, c_r=2.8e-12, reference=20e-6):
    values = {"ref_0": reference, "cr_0": c_r}
    for k, offset in enumerate(bench.PUMP_OFFSETS):
        idle = -offset / r_p
        values[f"idle_0_{k}"] = idle
        values[f"up_0_{k}"] = idle + up[k]
        values[f"dn_0_{k}"] = idle - down[k]
    return values


def test_pump_figures_known_answer():
    figures = bench.pump_figures(_pump_values([20e-6] * 3, [21e-6] * 3), (27.0,))[27.0]
    assert figures["gain"] == pytest.approx(1.025)
    assert figures["mismatch"] == pytest.approx(0.05)
    assert figures["r_p"] == pytest.approx(8e3)
    assert figures["c_r"] == pytest.approx(2.8e-12)


@pytest.mark.parametrize("down", [[19e-6, 20e-6, 22e-6], [22e-6, 20e-6, 19e-6]])
def test_pump_worst_mismatch_either_order(down):
    figures = bench.pump_figures(_pump_values([20e-6] * 3, down), (27.0,))[27.0]
    assert figures["worst_mismatch"] == pytest.approx(0.1)


def test_pump_missing_point_raises():
    values = _pump_values([20e-6] * 3, [20e-6] * 3)
    del values["dn_0_2"]
    with pytest.raises(bench.BenchError):
        bench.pump_figures(values, (27.0,))


def test_pump_swapped_outputs_raise():
    with pytest.raises(bench.BenchError):
        bench.pump_figures(_pump_values([-20e-6] * 3, [20e-6] * 3), (27.0,))


def test_tuning_points_missing_value_raises():
    values = {"total_0": 2e-4, "dac_0": 3e-5, "fine_0": 5e-5}
    with pytest.raises(bench.BenchError):
        bench.tuning_points(values, [(512, 27.0, 0.0)])


def test_tuning_points_take_a_dac_leak_and_either_fine_sign():
    values = {"total_0": 1.2e-4, "dac_0": -2.3e-9, "fine_0": -4e-6, "irep_0": 1.2e-5}
    assert bench.tuning_points(values, [(0, 125.0, 0.0)])[0]["dac"] == pytest.approx(-2.3e-9)


@pytest.mark.parametrize("name, value", [("dac_0", -1e-6), ("total_0", -1e-4), ("irep_0", 0.0)])
def test_tuning_points_wrong_sign_raises(name, value):
    values = {"total_0": 1.2e-4, "dac_0": 3e-5, "fine_0": 1e-6, "irep_0": 1.2e-5, name: value}
    with pytest.raises(bench.BenchError):
        bench.tuning_points(values, [(512, 27.0, 0.0)])


def test_code_bits_known_answer():
    therm, binary = bench.code_bits(1023)
    assert sum(therm) == 31 and binary == [1, 1, 1, 1, 1]
    therm, binary = bench.code_bits(37)
    assert sum(therm) == 1 and binary == [1, 0, 1, 0, 0]
    with pytest.raises(bench.BenchError):
        bench.code_bits(1024)


def sequencer_parameters():
    text = (ROOT / "rtl" / "rentrack_sequencer.sv").read_text()
    header = re.search(r"module rentrack_sequencer #\((.*?)\) \(", text, re.S)
    if header is None:
        raise ValueError("no rentrack_sequencer parameter list")
    return {name: int(value) for name, value in re.findall(r"parameter int (\w+) = (\d+)", header.group(1))}


def test_wake_counts_the_sequencer():
    assert bench.wake_cycles() == 16
    assert math.isclose(bench.wake_cycles() / bench.F_REF, 0.4e-6)


def test_wake_follows_the_rtl():
    rtl = sequencer_parameters()
    assert rtl["WAKE_RING_CYCLES"] == bench.WAKE_RING_CYCLES
    assert rtl["RELEASE_CYCLES"] == bench.RELEASE_CYCLES


def test_aligned_moves_frequency_to_the_target_current():
    targets = {(0, t): 150e-6 for t in bench.END_TEMPS}
    targets.update({(1023, t): 220e-6 for t in bench.END_TEMPS})
    found = {}
    for (code, temp), target in targets.items():
        read = 0.98 * target
        found[(3, code, temp)] = (1e9 * read ** 0.8, read)
    result = bench.aligned(found, targets)
    for (band, code, temp), value in result.items():
        assert value == pytest.approx(1e9 * targets[(code, temp)] ** 0.8, rel=1e-9)
    found[(3, 1023, -40.0)] = (found[(3, 0, -40.0)][0] * 0.9, 220e-6)
    with pytest.raises(bench.BenchError):
        bench.aligned(found, targets)


def test_band_that_did_not_run_is_refused_only_where_used():
    frequency, currents, fine = synthetic_points()
    frequency[(0, 0, -40.0)] = math.nan
    fit = RingFit(frequency, currents, fine)
    assert not fit.runs(0, 512, -40.0)
    with pytest.raises(ValueError):
        fit.frequency(0, 512, -40.0)
    assert fit.frequency(8, 512, -40.0) > 0


def test_aligned_keeps_a_point_that_did_not_run():
    targets = {(c, t): 150e-6 + 70e-6 * c / 1023 for c in (0, 1023) for t in bench.END_TEMPS}
    found = {(3, c, t): (1e9 * i ** 0.8, i) for (c, t), i in targets.items()}
    found[(3, 0, 125.0)] = (math.nan, math.nan)
    result = bench.aligned(found, targets)
    assert math.isnan(result[(3, 0, 125.0)])
    assert result[(3, 1023, 125.0)] == pytest.approx(1e9 * targets[(1023, 125.0)] ** 0.8)


def test_aligned_takes_the_alpha_of_the_nearest_band_either_way():
    for near, far in ((0.8, 0.6), (0.6, 0.8)):
        targets, found = {}, {}
        for code, base in ((0, 150e-6), (512, 185e-6), (1023, 220e-6)):
            targets[(code, -40.0)] = base
        for band, alpha in ((3, near), (9, far)):
            for code in (0, 1023):
                found[(band, code, -40.0)] = (1e9 * targets[(code, -40.0)] ** alpha, targets[(code, -40.0)])
        found[(5, 512, -40.0)] = (600e6, 0.98 * targets[(512, -40.0)])
        result = bench.aligned(found, targets)
        assert result[(5, 512, -40.0)] == pytest.approx(600e6 / 0.98 ** near, rel=1e-9)


# LEAN GRID

def test_grid_points_hold_the_middle_bands_and_the_first_decisions():
    import ring

    points = bench.grid_points((-40.0, 0.0, 27.0, 85.0, 125.0))
    assert len(points) == len(set(points)) == 5 * 4 + 2 * 3 + 2 * 16 * 2
    mid = [p for p in points if p[1] == bench.MID_CODE]
    assert {b for b, _, t in mid if t == 27.0} == set(bench.MIDDLE_BANDS)
    assert {b for b, _, t in mid if t == 125.0} == set(bench.MIDDLE_BANDS) | {4, 8, 12}
    assert {(b, c) for b, c, t in points if c != bench.MID_CODE and t == -40.0} == {
        (b, c) for b in range(16) for c in (0, 1023)}
    assert set(ring.range_points()) <= set(points)


def test_searches_cover_the_ramps_and_the_corner():
    assert bench.searches(27.0) == [(520e6, -40.0), (520e6, 125.0), (720e6, -40.0), (720e6, 125.0), (640e6, 27.0)]
    assert len(bench.searches(125.0)) == 5


def mid_points(fit_points):
    return {k: v for k, v in fit_points.items() if k[1] == bench.MID_CODE}


def test_mid_frequency_follows_the_fit(fit):
    frequency = mid_points(synthetic_points()[0])
    for band in (2, 7, 12):
        assert bench.mid_frequency(frequency, band, 27.0) == pytest.approx(fit._mid_frequency(band, 27.0), rel=1e-12)
    assert bench.mid_frequency(frequency, 5, 27.0) == frequency[(5, 512, 27.0)]
    del frequency[(7, 512, 125.0)]
    assert bench.mid_frequency(frequency, 7, 27.0) is None
    assert bench.mid_frequency(frequency, 7, 125.0) is None
    with pytest.raises(bench.BenchError):
        bench.mid_frequency({k: v for k, v in frequency.items() if k[2] != 27.0}, 6, 27.0)


def ladder(ratio=1.1):
    return {(b, bench.MID_CODE, -40.0): 500e6 * ratio ** b for b in range(16)}


def test_search_bands_known_answer():
    # 500 MHz * 1.1 ** b: 640 MHz falls between band 2 (605) and band 3 (666)
    assert bench.search_bands(ladder(), 640e6, -40.0) == ({8, 4, 2, 3}, set())
    assert bench.search_bands(ladder(), 5e9, -40.0) == ({8, 12, 14, 15}, set())
    assert bench.search_bands(ladder(), 400e6, -40.0) == ({8, 4, 2, 1, 0}, set())


def test_search_bands_follow_a_close_decision_both_ways():
    near = 500e6 * 1.1 ** 2 * 1.003
    assert bench.search_bands(ladder(), near, -40.0)[0] == {8, 4, 2, 1, 3}
    assert bench.search_bands(ladder(), near, -40.0, margin=0.001)[0] == {8, 4, 2, 3}
    frequency = ladder()
    frequency[(4, bench.MID_CODE, -40.0)] = math.nan
    assert bench.search_bands(frequency, 640e6, -40.0)[0] >= {8, 4, 2, 3, 6}


def test_search_bands_stop_at_a_band_not_simulated():
    frequency = {k: v for k, v in ladder().items() if k[0] in (4, 8, 12)}
    assert bench.search_bands(frequency, 640e6, -40.0) == ({8, 4, 2}, {2})
    assert bench.search_bands(frequency, 1.3e9, -40.0) == ({8, 12, 10}, {10})


def test_search_bands_hold_every_band_the_fit_search_reads(fit):
    frequency = mid_points(synthetic_points()[0])
    for temp in (-40.0, 27.0, 125.0):
        for target in np.geomspace(float(fit.frequency(0, 0, temp)) * 0.97, float(fit.frequency(15, 1023, temp)) * 1.03, 60):
            read = set()
            original = fit.frequency

            def recording(band, code, t, vp=0.0):
                read.add(int(band))
                return original(band, code, t, vp)

            fit.frequency = recording
            try:
                band, _ = fit.search(target, temp)
            finally:
                del fit.frequency
            reached, unknown = bench.search_bands(frequency, target, temp)
            assert not unknown
            assert band in reached
            assert read <= reached


def test_lean_grid_gives_the_fit_every_band_its_searches_read():
    temps = (-40.0, 0.0, 27.0, 85.0, 125.0)
    targets = {(c, t): BASE + LSB * c + FINE0 for c in CODES for t in temps}
    asked = []

    def simulate(points):
        asked.append(list(points))
        values = {(b, c, t): (synthetic_frequency(b, targets[(c, t)], t), targets[(c, t)]) for b, c, t in points}
        return values, [(p, dict(span=1e-8)) for p in points]

    found, results, bands, passes = bench.lean_grid(simulate, temps, 27.0, targets)
    assert passes == len(asked) >= 2
    assert len(results) == sum(map(len, asked)) == len(found) < 16 * 3 * 2 + 3 * 4
    assert all(p in found for p in bench.grid_points(temps))
    assert all(len(set(batch)) == len(batch) for batch in asked)
    frequency = bench.aligned(found, targets)
    for key in ((b, c, t) for t in bench.END_TEMPS for b in range(16) for c in CODES):
        frequency.setdefault(key, math.nan)
    currents = {(c, t): dict(total=i, dac=LSB * c, fine=FINE0) for (c, t), i in targets.items()}
    fit = RingFit(frequency, currents, ([-0.1, 0.0, 0.1], [FINE0 - 0.1 / R_G, FINE0, FINE0 + 0.1 / R_G]))
    # the synthetic band 0 starts above 520 MHz, so that search ends on band 0 and flags it
    outcomes = [fit.search(target, temp) for target, temp in bench.searches(27.0)]
    assert [failed for _, failed in outcomes] == [True, True, False, False, False]
    for (band, _), (_, temp) in zip(outcomes, bench.searches(27.0)):
        assert band in bands
        assert fit.frequency(band, 700, temp) > 0
    assert set(bands) < set(range(16))


def test_ring_points_keep_an_unread_point_as_nan(monkeypatch):
    import ring

    def measure_sets(corner, sets, workers, currents, tolerate):
        assert tolerate
        return [[dict(f_mhz=500.0, i_itune=1.5e-4, span=1e-8), None]] + [["extra"] for _ in sets[1:]]

    monkeypatch.setattr(ring, "measure_sets", measure_sets)
    values, read, others = bench.ring_points(object(), [(3, 0, -40.0), (0, 0, -40.0)], {}, 2)
    assert values[(3, 0, -40.0)] == (500e6, 1.5e-4)
    assert all(math.isnan(v) for v in values[(0, 0, -40.0)])
    assert read[1] == ((0, 0, -40.0), None)
    assert others == []
    extra = [([(8, 512, 27.0)], False, ring.ENABLE_RESTART)]
    assert bench.ring_points(object(), [(3, 0, -40.0)], {}, 2, extra)[2] == [["extra"]]


def ring_grid(step=1.1):
    """MHz at the range points of a ring whose bands step by step and whose codes span 30%."""
    import ring

    grid = {}
    for band, code, temp in ring.range_points():
        f = 400.0 * step ** band * (1 + 0.3 * code / 1023) * (1 - 0.0002 * (temp - 27.0))
        grid[(band, code, temp)] = f
    return grid


def test_ring_rows_read_the_grid_and_the_restart_pair():
    frequency = {p: f * 1e6 for p, f in ring_grid().items()}
    restart = dict(restarted=dict(f_mhz=641.0, i_itune=1.0e-4), held=dict(f_mhz=640.0, i_itune=1.0e-4),
                   target=1.0e-4)
    rows = bench.ring_rows(frequency, restart)
    assert rows["low"] == pytest.approx(400.0 * (1 + 0.0002 * 67), rel=1e-9)
    assert rows["high"] == pytest.approx(400.0 * 1.1 ** 15 * 1.3 * (1 - 0.0002 * 98), rel=1e-9)
    assert rows["restart_pct"] == pytest.approx(100 / 640, rel=1e-9)
    swapped = dict(restart, restarted=restart["held"], held=restart["restarted"])
    assert bench.ring_rows(frequency, swapped)["restart_pct"] == pytest.approx(-100 / 641, rel=1e-9)


def test_ring_rows_refuse_a_missing_point_or_restart():
    frequency = {p: f * 1e6 for p, f in ring_grid().items()}
    restart = dict(restarted=dict(f_mhz=640.0, i_itune=1e-4), held=None, target=1e-4)
    with pytest.raises(bench.BenchError):
        bench.ring_rows(frequency, restart)
    restart["held"] = dict(f_mhz=640.0, i_itune=1e-4)
    frequency[(0, 0, -40.0)] = math.nan
    with pytest.raises(bench.BenchError):
        bench.ring_rows(frequency, restart)


def test_ki_follows_the_rtl_reset():
    text = (ROOT / "rtl" / "rentrack_registers.sv").read_text()
    pull = re.search(r"pull_in_shift <= 4'd(\d+);", text)
    track = re.search(r"tracking_shift <= 4'd(\d+);", text)
    assert pull is not None and track is not None
    assert bench.KI_PULL == 2.0 ** -int(pull.group(1))
    assert bench.KI_TRACK == 2.0 ** -int(track.group(1))


# MODULATOR TONES

def test_tone_fractions_spread_over_one_code():
    fractions = np.array(bench.TONE_FRACTIONS)
    assert fractions.size == 64 and np.all((fractions > 0) & (fractions < 1))
    assert np.all(np.diff(fractions) == pytest.approx(1 / 64))


def _tone_run(dbc):
    from model.spectrum import Tone
    return dict(tone=Tone(frequency=1e6, amplitude_ui=1e-3, dbc=dbc))


@pytest.mark.parametrize("levels", [(-50.0, -43.0), (-43.0, -50.0)])
def test_worst_tone_either_order(levels):
    assert bench.worst_tone([_tone_run(level) for level in levels])["tone"].dbc == -43.0
    with pytest.raises(bench.BenchError):
        bench.worst_tone([])


def test_modulator_tone_locks_at_the_asked_level(fit):
    pump = dict(r_p=11.2e3, c_r=2.04e-12, icp_ratio=0.0962, mismatch=0.0032, bb_offset=10e-12,
                line=(740.0, 0.026, 0.98), open_step=-1.2e-4)
    for fine_bits in (3, 0):
        run = bench.modulator_tone(fit, pump, 27.0, 0.25 + 1 / 512, fine_bits)
        assert run["lock"] % 1 == pytest.approx(0.25 + 1 / 512)
        assert -90.0 < run["tone"].dbc < -30.0
        assert 0.0 < run["tone"].frequency < bench.F_REF / 2
        assert run["swing_ui"] < bench.LOCK_LIMIT_UI


# LOOP GAIN CASES

PUMP = dict(r_p=11.2e3, c_r=2.04e-12, icp_ratio=0.0962, mismatch=0.0032, bb_offset=10e-12, line=(740.0, 0.026, 0.98),
            open_step=-1.2e-4)


def _case(bandwidth, peaking, gain=0.23):
    from model.measure import Bandwidth
    return dict(result=Bandwidth([], bandwidth, peaking), gain=gain)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_widths_either_order(order):
    cases = [_case(2.3e6, 0.3), _case(2.0e6, 1.1), _case(1.6e6, 0.5)][::order]
    width, peak = bench.worst_widths(cases)
    assert width["result"].bandwidth == 1.6e6
    assert peak["result"].peaking == 1.1
    with pytest.raises(bench.BenchError):
        bench.worst_widths([])


@pytest.mark.parametrize("gains", [(0.20, 0.25, 0.26), (0.26, 0.25, 0.20)])
def test_gain_spread_known_answer(gains):
    assert bench.gain_spread_pct(gains, 0.25) == pytest.approx(20.0)
    assert bench.gain_spread_pct((0.23,), 0.23) == pytest.approx(0.0)


@pytest.mark.parametrize("gains", [(), (0.2, -0.1), (0.2, math.nan)])
def test_gain_spread_refuses_bad_gains(gains):
    with pytest.raises(bench.BenchError):
        bench.gain_spread_pct(gains)


def test_gain_points_take_both_ends_of_each_ramp(fit):
    cases = ((16, -40.0, 125.0), (17, 125.0, -40.0))
    points = bench.gain_points(fit, cases)
    assert len(points) == 2 * len(cases)
    for (n_div, start, stop), first, second in zip(cases, points[0::2], points[1::2]):
        assert first[0] == second[0] == n_div and first[1] == second[1]
        assert (first[2], second[2]) == (start, stop)
        assert first[1] == bench.searched_band(fit, n_div * bench.F_REF, start)


def test_lock_point_locks_at_the_target(fit):
    point = bench.lock_point(fit, PUMP, 27.0, 18)
    assert float(point["params"].ring.frequency(point["code"])) == pytest.approx(18 * bench.F_REF, rel=1e-6)
    assert point["gain"] > 0 and 0.3 < point["alpha"] < 1.5


def test_pump_at_takes_the_replica_at_its_temperature():
    pumps = {125.0: dict(gain=0.99, r_p=1e4, c_r=2e-12, mismatch=0.0)}
    measured = {(bench.MID_CODE, 125.0, 0.0): dict(irep=10e-6, total=100e-6)}
    pump = bench.pump_at(pumps, measured, 125.0, (740.0, 0.02, 0.98), -1.2e-4)
    assert pump["icp_ratio"] == pytest.approx(0.099)
    assert pump["line"] == (740.0, 0.02, 0.98)
    assert pump["open_step"] == -1.2e-4
    with pytest.raises(bench.BenchError):
        bench.pump_at(pumps, measured, -40.0, None, 0.0)


# JITTER PIECES

def test_spectrum_at_runs_straight_on_log_axes():
    freq = np.array([1e4, 1e6])
    assert bench.spectrum_at(freq, np.array([1e-12, 1e-16]), 1e5) == pytest.approx(1e-14)
    with pytest.raises(bench.BenchError):
        bench.spectrum_at(freq, np.array([1e-12, 1e-16]), 1e7)
    with pytest.raises(bench.BenchError):
        bench.spectrum_at(freq, np.array([1e-12, 0.0]), 1e5)


def test_ring_dither_adds_every_ring_source():
    freq = np.geomspace(1e3, 1e8, 51)
    flat = np.full(freq.size, 1e-16)
    stages = dict(freq=freq, fractional=flat)
    lines = dict(freq=freq, line=flat, power={"tuning current": flat, "pump and Rp": flat})
    assert bench.ring_dither(stages, lines, 640e6) == pytest.approx(math.sqrt(4e-16 / (2 * 640e6)), rel=1e-6)


def test_jitter_shares_add_in_power():
    from model.params import nominal
    params = nominal()
    freq = np.geomspace(1e3, 1e8, 51)
    stages = dict(freq=freq, fractional=np.full(freq.size, 1e-16))
    lines = dict(freq=freq, line=np.full(freq.size, 4e-16),
                 power={"tuning current": np.full(freq.size, 1e-17), "pump and Rp": np.full(freq.size, 1e-17)})
    k = np.arange(8192)
    record = 0.002 * np.sin(2 * math.pi * 1000 * k / 8192)
    shares, total, curves = bench.jitter_shares(params, stages, lines, 0.5e-12, record)
    assert total == pytest.approx(math.sqrt(sum(v ** 2 for v in shares.values())))
    assert shares["ring bias lines"] == pytest.approx(2 * shares["ring stages"], rel=1e-6)
    assert shares["bang-bang and modulator"] == pytest.approx(0.002 / math.sqrt(2) / params.f_out, rel=1e-6)
    assert set(curves) == set(shares)
    with pytest.raises(bench.BenchError):
        bench.jitter_shares(params, stages, dict(lines, power={"pump and Rp": lines["line"]}), 0.5e-12, record)


def test_bench_leaves_the_model_package_importable():
    # the bench runs as a script beside benches/model.py, so its imports must keep the package first
    script = ("import runpy, sys; runpy.run_path(sys.argv[1], run_name='bench'); "
              "from model import fit, loop, noise, spectrum; print(fit.RingFit.__name__)")
    import subprocess
    run = subprocess.run([sys.executable, "-c", script, str(ROOT / "benches" / "model.py")], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr[-2000:]
    assert run.stdout.strip() == "RingFit"


# THE LINES' OPENING

def test_opening_deck_drops_line_short_only_when_opened():
    class FakeCorner:
        name, vdd, temp = "tt", 1.8, 27.0

        def includes(self):
            return "* models\n"

    opened = bench.opening_deck(FakeCorner(), 8, 535, True)
    held = bench.opening_deck(FakeCorner(), 8, 535, False)
    assert "Vshort_src short_src 0 PWL(0 1.8 1.000000e-07 1.8 1.001000e-07 0)" in opened
    assert "Vshort_src short_src 0 1.8\n" in held and "PWL" not in held.split("Vshort_src")[1].split("\n")[0]
    assert "tran 10p 3.000000e-07" in opened and "alter vb3_src dc=1.8" in opened
    # both runs of the pair at reltol 1e-6, set before the run
    for text in (opened, held):
        assert text.index("option reltol=1e-6\noption trtol=7000\n") < text.index("tran 10p")


def test_window_frequency_known_answer():
    t = np.linspace(0, 300e-9, 60001)
    v = 0.9 * (1 + np.sin(2 * np.pi * 637.3e6 * t))
    assert bench.window_frequency(t, v, 0.9, bench.OPEN_READ) == pytest.approx(637.3e6, rel=1e-4)
    with pytest.raises(bench.BenchError):
        bench.window_frequency(t, v, 0.9, (160e-9, 165e-9))
