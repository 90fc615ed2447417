import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import spectrum  # noqa: E402

F_REF = 40e6


def tone(amplitude, frequency, cycles=8192, phase=0.3):
    k = np.arange(cycles)
    return amplitude * np.sin(2 * math.pi * frequency * k / F_REF + phase)


@pytest.mark.parametrize("frequency", [625e3, 627.44e3, 631.1e3, 1.2345e6, 7.77e6])
def test_sinusoid_amplitude_and_frequency(frequency):
    found = spectrum.largest_tone(0.25 + tone(1e-3, frequency), F_REF)
    assert abs(20 * math.log10(found.amplitude_ui / 1e-3)) < 0.5
    assert found.frequency == pytest.approx(frequency, abs=F_REF / 8192)


def test_dbc_known_answer():
    # 0.01 UI is 0.0628 rad, and 20 log10(0.0628 / 2) = -30.06 dBc
    assert spectrum.spur_dbc(0.01) == pytest.approx(-30.06, abs=0.01)
    found = spectrum.largest_tone(tone(0.01, 1e6, cycles=4096), F_REF)
    assert found.dbc == pytest.approx(-30.06, abs=0.5)


@pytest.mark.parametrize("first, second, expected", [(2e-3, 1e-3, 1e6), (1e-3, 2e-3, 5e6)])
def test_larger_of_two_tones_in_either_order(first, second, expected):
    found = spectrum.largest_tone(tone(first, 1e6) + tone(second, 5e6, phase=1.1), F_REF)
    assert found.frequency == pytest.approx(expected, abs=F_REF / 8192)
    assert abs(20 * math.log10(found.amplitude_ui / max(first, second))) < 0.5


def test_dc_is_not_a_tone():
    found = spectrum.largest_tone(5.0 + tone(1e-4, 3e6), F_REF)
    assert found.frequency == pytest.approx(3e6, abs=F_REF / 8192)


@pytest.mark.parametrize("record", [
    tone(1e-3, 1e6, cycles=4095),
    np.where(np.arange(8192) == 100, np.nan, tone(1e-3, 1e6)),
    np.where(np.arange(8192) == 100, np.inf, tone(1e-3, 1e6)),
    np.zeros((2, 4096)),
])
def test_short_or_broken_record_fails(record):
    with pytest.raises(ValueError):
        spectrum.largest_tone(record, F_REF)


def test_flat_record_fails():
    with pytest.raises(ValueError):
        spectrum.largest_tone(np.full(4096, 0.1), F_REF)
    with pytest.raises(ValueError):
        spectrum.spur_dbc(0.0)


# BAND RMS

def test_band_rms_reads_each_tone_inside_the_band():
    inside = spectrum.band_rms(tone(0.01, 0.5e6) + tone(0.003, 19e6), F_REF, 1e4, 2e7)
    assert inside == pytest.approx(math.hypot(0.01, 0.003) / math.sqrt(2), rel=1e-3)
    low_only = spectrum.band_rms(tone(0.01, 0.5e6) + tone(0.003, 19e6), F_REF, 1e4, 1e6)
    assert low_only == pytest.approx(0.01 / math.sqrt(2), rel=1e-3)


def test_band_rms_leaves_out_a_tone_below_the_band():
    assert spectrum.band_rms(tone(0.01, 5e3, cycles=8000) + tone(1e-4, 1e6, cycles=8000), F_REF, 1e4, 2e7) == \
        pytest.approx(1e-4 / math.sqrt(2), rel=0.05)


@pytest.mark.parametrize("record, band", [
    (tone(1e-3, 1e6, cycles=4095), (1e4, 2e7)),
    (np.where(np.arange(8192) == 7, np.nan, tone(1e-3, 1e6)), (1e4, 2e7)),
    (tone(1e-3, 1e6), (2e7, 1e4)),
    (tone(1e-3, 1e6), (1e4, 3e7)),
    (tone(1e-3, 1e6), (1.0, 2.0)),
])
def test_band_rms_refuses_a_bad_record_or_band(record, band):
    with pytest.raises(ValueError):
        spectrum.band_rms(record, F_REF, *band)


def test_phase_psd_integrates_to_the_variance():
    record = tone(0.01, 3e6)
    freq, density = spectrum.phase_psd(record, F_REF)
    assert np.sum(density) * (freq[1] - freq[0]) == pytest.approx(0.01 ** 2 / 2, rel=0.05)
    with pytest.raises(ValueError):
        spectrum.phase_psd(record[:100], F_REF)
