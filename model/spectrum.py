import dataclasses
import math

import numpy as np

MIN_CYCLES = 4096
LOBE_BINS = 2      # the Hann window's main lobe, each side of the peak
FIRST_BIN = 3      # bins 0 to 2 hold the window's DC lobe
FLOOR_UI = 1e-9    # below this the record is taken to hold no tone (-170 dBc)


@dataclasses.dataclass
class Tone:
    frequency: float     # Hz
    amplitude_ui: float  # peak phase, output UI
    dbc: float           # spur against the carrier at the output


def phase_spectrum(error_ui, f_ref, min_cycles=MIN_CYCLES):
    """Hann-windowed spectrum of the phase error, one sample a reference cycle.

    Returns the bin frequencies in Hz and each bin's power as the squared peak amplitude
    in UI that a tone centred on it would read.
    """
    error, f_ref = _record(error_ui, f_ref, min_cycles)
    window = np.hanning(error.size)
    spectrum = np.fft.rfft((error - error.mean()) * window)
    # 4 / (N * sum(w^2)) turns a lobe's summed |X|^2 into the squared peak amplitude
    power = 4.0 * np.abs(spectrum) ** 2 / (error.size * np.sum(window ** 2))
    return np.fft.rfftfreq(error.size, 1.0 / f_ref), power


def largest_tone(error_ui, f_ref, min_cycles=MIN_CYCLES):
    """The largest tone of the phase error that is not DC.

    A tone's power is the sum over its main lobe, so a tone between bins reads its full
    amplitude, and its frequency is the lobe's power centroid.
    """
    freq, power = phase_spectrum(error_ui, f_ref, min_cycles)
    last = power.size - 1 - LOBE_BINS
    peak = FIRST_BIN + int(np.argmax(power[FIRST_BIN:last + 1]))
    lobe = slice(peak - LOBE_BINS, peak + LOBE_BINS + 1)
    total = float(np.sum(power[lobe]))
    amplitude = math.sqrt(total)
    if not amplitude > FLOOR_UI:
        raise ValueError(f"the phase record holds no tone above {FLOOR_UI:g} UI")
    centre = float(np.sum(freq[lobe] * power[lobe]) / total)
    return Tone(frequency=centre, amplitude_ui=amplitude, dbc=spur_dbc(amplitude))


def spur_dbc(amplitude_ui):
    """A phase tone of peak phi radians at the output is 20 log10(phi / 2) dBc."""
    amplitude_ui = float(amplitude_ui)
    if not math.isfinite(amplitude_ui) or amplitude_ui <= 0:
        raise ValueError(f"amplitude must be positive, got {amplitude_ui!r}")
    return 20.0 * math.log10(2.0 * math.pi * amplitude_ui / 2.0)


def band_rms(error_ui, f_ref, f_low, f_high, min_cycles=MIN_CYCLES):
    """rms of the phase record's spectrum between f_low and f_high, in the record's units.

    The mean is removed and no window is used, so a tone on a bin reads its own rms and the
    record's bins sum to its variance.
    """
    error, f_ref = _record(error_ui, f_ref, min_cycles)
    if not 0 < f_low < f_high <= f_ref / 2:
        raise ValueError(f"the band needs 0 < f_low < f_high <= f_ref / 2, got {f_low!r} to {f_high!r}")
    spectrum = np.fft.rfft(error - error.mean())
    freq = np.fft.rfftfreq(error.size, 1.0 / f_ref)
    power = 2.0 * np.abs(spectrum) ** 2 / error.size ** 2
    if error.size % 2 == 0:
        power[-1] /= 2.0
    inside = (freq >= f_low) & (freq <= f_high)
    if not np.any(inside):
        raise ValueError(f"no bin of a {error.size}-cycle record lies between {f_low:g} and {f_high:g} Hz")
    return math.sqrt(float(np.sum(power[inside])))


def phase_psd(error_ui, f_ref, min_cycles=MIN_CYCLES):
    """(freq, one-sided spectrum in UI^2/Hz) of the phase record, Hann-windowed, for plots."""
    error, f_ref = _record(error_ui, f_ref, min_cycles)
    window = np.hanning(error.size)
    spectrum = np.fft.rfft((error - error.mean()) * window)
    density = 2.0 * np.abs(spectrum) ** 2 / (f_ref * np.sum(window ** 2))
    return np.fft.rfftfreq(error.size, 1.0 / f_ref)[1:], density[1:]


def _record(error_ui, f_ref, min_cycles):
    error = np.asarray(error_ui, dtype=float)
    if error.ndim != 1 or error.size < min_cycles:
        raise ValueError(f"the phase record needs {min_cycles} or more cycles, got {error.size}")
    if not np.all(np.isfinite(error)):
        raise ValueError("the phase record holds a value that is not finite")
    f_ref = float(f_ref)
    if not (math.isfinite(f_ref) and f_ref > 0):
        raise ValueError(f"f_ref must be positive, got {f_ref!r}")
    return error, f_ref
