import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import integral, linear  # noqa: E402
from model.params import nominal  # noqa: E402

DITHER = (0.9e-12, 0.3e-12)


def lined(**changes):
    options = dict(alpha=0.75, k=0.24, line_pole=122.0, line_fast=0.027, fine_fast=1.02, ki_track=1 / 64)
    options.update(changes)
    return nominal(**options)


def sigma_for_corner(params, ratio):
    """Phase error rms in UI whose bang-bang gain puts w_i at ratio of the crossover."""
    unit = linear.bang_bang_gain(1.0, params.n_div, shape="gauss")
    gain = ratio * linear.crossover(params) / linear.integral_corner(params, unit) * unit
    return math.sqrt(2 / math.pi) / gain * params.n_div / (2 * math.pi)


# KNOWN ANSWERS

def test_pure_integrator_crosses_at_its_gain():
    def gain(f):
        return 2 * math.pi * 1e3 / (2j * math.pi * f)

    f, margin = integral.phase_margin(gain, 1.0, 1e6)
    assert f == pytest.approx(1e3, rel=1e-6)
    assert margin == pytest.approx(90.0, abs=1e-6)


def test_integrator_with_pole_has_45_degrees_at_the_pole():
    pole = 2 * math.pi * 5e3

    def gain(f):
        s = 2j * math.pi * f
        return math.sqrt(2) * pole / (s * (1 + s / pole))

    f, margin = integral.phase_margin(gain, 1.0, 1e6)
    assert f == pytest.approx(5e3, rel=1e-4)
    assert margin == pytest.approx(45.0, abs=1.0)


def test_pole_zero_pair_gives_textbook_lead():
    freq = np.geomspace(0.01, 1e3, 20001)
    phase = np.degrees(np.angle(integral.pole_zero(freq, pole=10.0, zero=1.0)))
    assert phase.max() == pytest.approx(math.degrees(math.asin(9 / 11)), abs=0.01)
    assert freq[np.argmax(phase)] == pytest.approx(math.sqrt(10), rel=1e-3)


def test_line_share_lags_between_pole_and_zero():
    freq = np.geomspace(1.0, 1e6, 20001)
    share = integral.line_share(freq, 122.0, 0.027)
    ratio = 1 / 0.027
    assert np.degrees(np.angle(share)).min() == pytest.approx(-math.degrees(math.asin((ratio - 1) / (ratio + 1))),
                                                              abs=0.01)
    assert abs(share[0]) == pytest.approx(1.0, rel=1e-4)
    assert abs(share[-1]) == pytest.approx(0.027, rel=1e-3)


def test_detector_accumulator_and_dac_known_answers():
    assert integral.detector_gain(0.01, 16) == pytest.approx(math.sqrt(2 / math.pi) / (2 * math.pi * 0.01 / 16))
    assert abs(integral.accumulator(100.0, 1 / 64, 40e6)) == pytest.approx(40e6 / 64 / (2 * math.pi * 100), rel=1e-4)
    params = nominal(alpha=0.9)
    assert integral.dac_gain(params) == pytest.approx(0.9 * 68e-9 / (115e-6 + 512 * 68e-9 + 50e-6), rel=1e-3)


def test_phase_error_falls_behind_a_faster_ring():
    params = lined()
    low = integral.phase_per_frequency(params, [10.0])[0]
    assert low.real < 0
    # below the lines' pole the fine path counts twice, its fast share and the filtered current
    w_c = linear.crossover(params)
    assert abs(low) == pytest.approx(2 * math.pi * params.f_ref / (w_c * (1 + 1.02)), rel=0.02)


def test_integral_loop_matches_the_linear_loop_split():
    params = lined()
    bb_gain = integral.detector_gain(0.0035, params.n_div)
    freq = np.array([300.0, 1e3, 3e3, 1e4])
    w_c = linear.crossover(params)
    line = linear.line_of(params)
    proportional = linear.loop_gain(freq, w_c, params.ripple_pole, params.f_ref, line=line)
    whole = linear.loop_gain(freq, w_c, params.ripple_pole, params.f_ref,
                             w_i=linear.integral_corner(params, bb_gain), line=line)
    expected = (whole - proportional) / (1 + proportional)
    assert np.allclose(integral.integral_loop(params, freq, bb_gain), expected, rtol=2e-3)


def test_margins_at_the_design_corner():
    params = lined()
    result = integral.margins(params, sigma_for_corner(params, 1 / 8))
    assert result.margin == pytest.approx(55.5, abs=1.0)
    assert result.quarter_margin == pytest.approx(34.4, abs=1.0)
    # the lag of the lines and the fine path, pole at p (1 + f) / (c + f) and zero at p / c
    pole = 122.0 * (1 + 1.02) / (0.027 + 1.02)
    zero = 122.0 / 0.027
    lag = math.degrees(math.asin((zero - pole) / (zero + pole)))
    assert result.least_margin == pytest.approx(90 - lag, abs=0.5)
    assert result.least_at == pytest.approx(math.sqrt(pole * zero), rel=0.05)
    assert result.quarter_crossover < result.crossover


def test_margin_grows_with_the_gain():
    params = lined()
    sigma = sigma_for_corner(params, 1 / 8)
    high = integral.margins(params, sigma / 2)
    low = integral.margins(params, sigma)
    assert high.crossover > 1.5 * low.crossover
    assert high.margin > low.margin


# DITHER

def test_detector_dither_alone_agrees_between_models():
    params = lined()
    dither = (0.0, 1e-12)
    event = integral.error_sigma_event(params, dither, cycles=40000, settle=5000)
    assert integral.error_sigma_linear(params, dither) == pytest.approx(event, rel=0.03)
    assert event == pytest.approx(1e-12 * params.f_out, rel=0.3)


# EVENT SWEEP

def test_code_follows_a_slow_drift_with_the_right_sign():
    params = integral.with_dither(nominal(line_pole=122.0, line_fast=0.027, fine_fast=1.0), DITHER)
    f, response, cycles = integral.drift_point(params, 400.0, amplitude=2e-5, settle=10000, length=100000)
    assert f == pytest.approx(400.0, rel=1e-3)
    assert abs(response) == pytest.approx(1.0, abs=0.1)
    assert abs(math.degrees(math.atan2(response.imag, response.real))) < 10


def test_code_response_above_the_crossover_follows_the_linear_loop():
    params = integral.with_dither(lined(), DITHER)
    sigma = integral.error_sigma_event(params, DITHER, cycles=40000, settle=5000)
    f, response, _ = integral.drift_point(params, 24e3, amplitude=2e-5, settle=10000, length=100000)
    predicted = integral.code_response(params, [f], integral.detector_gain(sigma, params.n_div))[0]
    assert abs(response) == pytest.approx(abs(predicted), rel=0.15)
    assert abs(np.angle(response / predicted)) < math.radians(10)


# GARBLED INPUT

@pytest.mark.parametrize("dither", [(-0.9e-12, 0.3e-12), (0.9e-12, -1e-15), (0.0, 0.0), ("x", 1e-12), (1e-12,),
                                    (float("nan"), 1e-12)])
def test_garbled_dither_raises(dither):
    with pytest.raises(ValueError):
        integral.dither_checked(dither)
    with pytest.raises(ValueError):
        integral.error_sigma_linear(lined(), dither)


def test_garbled_lines_raise():
    freq = np.array([1e3])
    for pole, fast in ((122.0, 1.2), (122.0, -0.1), (0.0, 0.027), (float("nan"), 0.027)):
        with pytest.raises(ValueError):
            integral.line_share(freq, pole, fast)
    assert integral.line_share(freq, 0.0, 0.027, lines_open=False)[0] == 1.0
    with pytest.raises(ValueError):
        integral.margins(nominal(), 0.0035)
    assert integral.margins(nominal(ki_track=1 / 64), 0.05, lines_open=False).margin > 80


def test_garbled_loop_inputs_raise():
    params = lined()
    with pytest.raises(ValueError):
        integral.detector_gain(-0.003, 16)
    with pytest.raises(ValueError):
        integral.integral_loop(params, [1e3], 0.0)
    with pytest.raises(ValueError):
        integral.integral_loop(params, [-1e3], 600.0)
    with pytest.raises(ValueError):
        integral.integral_loop("params", [1e3], 600.0)
    with pytest.raises(ValueError):
        integral.pole_zero([1.0], pole=0.0)
    with pytest.raises(ValueError):
        integral.crossover(lambda f: 0.5 / f, 1.0, 1e3)
    with pytest.raises(ValueError):
        integral.drift_point(params, 1e6)
    with pytest.raises(ValueError):
        integral.drift_point(params, 400.0, amplitude=-1e-5)
