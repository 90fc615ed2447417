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
from model.fit import RingFit  # noqa: E402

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
    text = (ROOT / "rtl" / "rentrack_logic.sv").read_text()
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


def test_ring_point_known_frequency():
    t = np.arange(0, 11e-9, 5e-12)
    wave = {"time": t, "v(ck_div)": 0.9 + 0.9 * np.sin(2 * math.pi * 600e6 * t),
            "i(vitune)": np.full(t.size, 2e-4)}
    frequency, current = bench.ring_point(wave, 1.8)
    assert frequency == pytest.approx(600e6, rel=1e-4)
    assert current == pytest.approx(2e-4)
    wave["v(ck_div)"] = np.full(t.size, 1.8)
    with pytest.raises(bench.BenchError):
        bench.ring_point(wave, 1.8)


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


def test_ki_follows_the_rtl_reset():
    text = (ROOT / "rtl" / "rentrack_logic.sv").read_text()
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
    pump = dict(r_p=11.2e3, c_r=2.04e-12, icp_ratio=0.0962, mismatch=0.0032, bb_offset=10e-12)
    for fine_bits in (3, 0):
        run = bench.modulator_tone(fit, pump, 27.0, 0.25 + 1 / 512, fine_bits)
        assert run["lock"] % 1 == pytest.approx(0.25 + 1 / 512)
        assert -90.0 < run["tone"].dbc < -30.0
        assert 0.0 < run["tone"].frequency < bench.F_REF / 2
        assert run["swing_ui"] < bench.LOCK_LIMIT_UI
