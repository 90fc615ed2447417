import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402
from model.params import nominal  # noqa: E402

ALPHA = 0.72
F_OUT = 640e6
WHITE = (30e-9) ** 2


def band_grid(points_per_decade=50):
    return np.geomspace(1e3, 1e8, 5 * points_per_decade + 1)


# CURRENT NOISE TO JITTER

def test_white_noise_without_loop_known_answer():
    freq = band_grid()
    jitter = noise.tuning_jitter(freq, np.full(freq.size, WHITE), ALPHA, F_OUT, np.ones(freq.size))
    variance = (ALPHA * F_OUT) ** 2 * WHITE * (1 / 1e4 - 1 / 2e7)
    assert jitter == pytest.approx(math.sqrt(variance) / (2 * math.pi * F_OUT), rel=1e-3)


def test_first_order_high_pass_known_answer():
    freq = band_grid()
    corner = 1.5e6
    transfer = freq / np.sqrt(freq ** 2 + corner ** 2)
    jitter = noise.tuning_jitter(freq, np.full(freq.size, WHITE), ALPHA, F_OUT, transfer)
    variance = (ALPHA * F_OUT) ** 2 * WHITE / corner * (math.atan(2e7 / corner) - math.atan(1e4 / corner))
    assert jitter == pytest.approx(math.sqrt(variance) / (2 * math.pi * F_OUT), rel=5e-3)


def test_jitter_scales_with_alpha_and_noise_amplitude():
    freq = band_grid(10)
    flat = np.ones(freq.size)
    base = noise.tuning_jitter(freq, np.full(freq.size, WHITE), ALPHA, F_OUT, flat)
    assert noise.tuning_jitter(freq, np.full(freq.size, 4 * WHITE), ALPHA, F_OUT, flat) == pytest.approx(2 * base)
    assert noise.tuning_jitter(freq, np.full(freq.size, WHITE), 2 * ALPHA, F_OUT, flat) == pytest.approx(2 * base)


def test_power_law_between_sparse_points():
    # 1/f noise given at one point a decade integrates as its power law
    freq = np.geomspace(1e3, 1e8, 6)
    psd = WHITE * 1e6 / freq
    jitter = noise.tuning_jitter(freq, psd, ALPHA, F_OUT, np.ones(freq.size))
    variance = (ALPHA * F_OUT) ** 2 * WHITE * 1e6 * 0.5 * (1 / 1e4 ** 2 - 1 / 2e7 ** 2)
    assert jitter == pytest.approx(math.sqrt(variance) / (2 * math.pi * F_OUT), rel=1e-3)


@pytest.mark.parametrize("freq, psd", [
    (np.array([1e3, 1e8]), np.array([WHITE, math.nan])),
    (np.array([1e3, 1e8]), np.array([WHITE, -WHITE])),
    (np.array([1e8, 1e3]), np.array([WHITE, WHITE])),
    (np.array([1e5, 1e8]), np.array([WHITE, WHITE])),
    (np.array([1e3]), np.array([WHITE])),
])
def test_garbled_spectrum_fails(freq, psd):
    with pytest.raises(ValueError):
        noise.tuning_jitter(freq, psd, ALPHA, F_OUT, np.ones(freq.size))


def test_transfer_of_wrong_length_fails():
    freq = band_grid(5)
    with pytest.raises(ValueError):
        noise.tuning_jitter(freq, np.full(freq.size, WHITE), ALPHA, F_OUT, np.ones(freq.size - 1))


# FRACTION OF F TO JITTER

def test_fractional_spectrum_is_the_current_spectrum_at_alpha_one():
    freq = band_grid()
    flat = np.ones(freq.size)
    jitter = noise.frequency_jitter(freq, np.full(freq.size, WHITE), F_OUT, flat)
    variance = F_OUT ** 2 * WHITE * (1 / 1e4 - 1 / 2e7)
    assert jitter == pytest.approx(math.sqrt(variance) / (2 * math.pi * F_OUT), rel=1e-3)
    assert noise.frequency_jitter(freq, np.full(freq.size, WHITE), F_OUT, flat) == pytest.approx(
        noise.tuning_jitter(freq, np.full(freq.size, WHITE), ALPHA, F_OUT, flat) / ALPHA)


def test_fractional_spectrum_refuses_a_short_band():
    freq = np.geomspace(1e5, 1e8, 20)
    with pytest.raises(ValueError, match="covers"):
        noise.frequency_jitter(freq, np.full(freq.size, WHITE), F_OUT, np.ones(freq.size))


# DETECTOR EDGES

def test_white_edges_through_a_flat_transfer_known_answer():
    freq = np.geomspace(1e4, 2e7, 301)
    jitter = noise.edge_jitter(freq, 1e-12, 40e6, np.ones(freq.size))
    assert jitter == pytest.approx(1e-12 * math.sqrt(2 * (2e7 - 1e4) / 40e6), rel=1e-3)
    assert noise.edge_jitter(freq, 2e-12, 40e6, 0.5 * np.ones(freq.size)) == pytest.approx(jitter, rel=1e-9)


def test_edge_spectrum_refuses_past_half_the_reference():
    with pytest.raises(ValueError):
        noise.white_edge_spectrum(np.array([1e4, 2.5e7]), 1e-12, 40e6)
    with pytest.raises(ValueError):
        noise.white_edge_spectrum(np.array([1e4, 1e6]), -1e-12, 40e6)


def test_reference_and_vco_transfers_split_the_loop():
    params = nominal()
    freq = np.array([1e4, 1e5, 1.9e7])
    reference = noise.reference_transfer(params, freq)
    vco = noise.vco_transfer(params, freq)
    assert reference[0] == pytest.approx(1.0, abs=0.01)
    assert vco[0] < 0.01
    assert reference[-1] < 0.2 and vco[-1] == pytest.approx(1.0, abs=0.2)


# PERIOD JITTER OF WHITE FREQUENCY NOISE

def test_period_jitter_known_answer():
    assert noise.period_jitter(2e-16, 640e6) == pytest.approx(math.sqrt(1e-16 / 640e6))
    assert noise.period_jitter(8e-16, 640e6) == pytest.approx(2 * noise.period_jitter(2e-16, 640e6))
    with pytest.raises(ValueError):
        noise.period_jitter(0.0, 640e6)
    with pytest.raises(ValueError):
        noise.period_jitter(math.nan, 640e6)
