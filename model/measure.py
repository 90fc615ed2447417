import dataclasses
import math

import numpy as np

from . import loop
from .linear import response_figures
from .params import Params

AMPLITUDES_UI = (0.02, 0.005)
BANDWIDTH_WINDOW = (1.5e6, 2.5e6)  # Hz, the specification's row
SETTLE_LIMIT_UI = 0.05

# The bang-bang path makes single points scatter by a few tenths of a dB at
# 0.005 UI, so the lock-in runs over 320 us for each point.
SETTLE_CYCLES = 800
LENGTH_CYCLES = 12800


@dataclasses.dataclass
class Sweep:
    amplitude_ui: float
    freq: np.ndarray       # Hz
    transfer: np.ndarray   # divider phase over reference phase
    bandwidth: float       # Hz, -3 dB
    peaking: float         # dB


@dataclasses.dataclass
class Bandwidth:
    sweeps: list
    bandwidth: float       # worse of the sweeps, Hz
    peaking: float         # worse of the sweeps, dB


# PHASE MODULATION

def transfer(params, f_mod, amplitude_ui, settle=SETTLE_CYCLES, length=LENGTH_CYCLES, state=None):
    """Divider phase over reference phase at f_mod, by lock-in over whole periods.

    f_mod is rounded to a whole number of periods in length cycles; the
    rounded frequency is returned with the complex transfer.
    """
    amplitude_ui = _amplitude(amplitude_ui)
    periods = int(round(float(f_mod) * length / params.f_ref))
    if not 1 <= periods < length / 2:
        raise ValueError(f"f_mod {f_mod!r} does not fit {length} cycles at {params.f_ref / 1e6:g} MHz")
    f_mod = periods * params.f_ref / length

    cycles = settle + length
    index = np.arange(cycles)
    reference = amplitude_ui * np.sin(2 * math.pi * f_mod * index / params.f_ref)
    run = loop.simulate(params, cycles, ref_shift=reference / params.f_out, state=state)
    if run.slips:
        raise ValueError(f"{run.slips} cycle slips at {f_mod / 1e6:.3f} MHz, {amplitude_ui} UI")

    window = slice(settle, cycles)
    carrier = np.exp(-2j * math.pi * f_mod * index[window] / params.f_ref)
    output = reference[window] - run.error_ui[window]
    return f_mod, np.sum(output * carrier) / np.sum(reference[window] * carrier)


def sweep(params, amplitude_ui, freq=None, settle=SETTLE_CYCLES, length=LENGTH_CYCLES):
    """Transfer over a frequency sweep and its -3 dB point and peaking."""
    if freq is None:
        freq = default_sweep(params.f_ref)
    points = [transfer(params, f, amplitude_ui, settle, length) for f in freq]
    freq = np.array([f for f, _ in points])
    freq, unique = np.unique(freq, return_index=True)
    values = np.array([h for _, h in points])[unique]
    bandwidth, peaking = response_figures(freq, values)
    return Sweep(float(amplitude_ui), freq, values, bandwidth, peaking)


def default_sweep(f_ref):
    return np.geomspace(0.005 * f_ref, 0.3 * f_ref, 30)


def bandwidth(params, amplitudes=AMPLITUDES_UI, freq=None, settle=SETTLE_CYCLES, length=LENGTH_CYCLES):
    """Sweeps at each amplitude with the worse bandwidth and peaking."""
    if not isinstance(params, Params):
        raise ValueError("params must be a Params")
    if len(amplitudes) < 1:
        raise ValueError("at least one amplitude is needed")
    sweeps = [sweep(params, a, freq, settle, length) for a in amplitudes]
    worst_bandwidth = sweeps[0].bandwidth
    worst_peaking = sweeps[0].peaking
    for item in sweeps[1:]:
        worst_bandwidth = worse_bandwidth(worst_bandwidth, item.bandwidth)
        worst_peaking = worse_peaking(worst_peaking, item.peaking)
    return Bandwidth(sweeps, worst_bandwidth, worst_peaking)


# WORST OF

def worse_bandwidth(first, second, window=BANDWIDTH_WINDOW):
    """The bandwidth with less margin to either edge of the window."""
    low, high = window
    values = []
    for value in (first, second):
        value = float(value)
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"bandwidth must be positive and finite, got {value!r}")
        values.append(value)
    margins = [min(v - low, high - v) for v in values]
    return values[0] if margins[0] <= margins[1] else values[1]


def worse_peaking(first, second):
    values = []
    for value in (first, second):
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"peaking must be finite, got {value!r}")
        values.append(value)
    return max(values)


# TIME-DOMAIN FIGURES

def static_phase_error(run, skip=0):
    """Mean phase error in seconds over the samples after skip."""
    error = _series(run.error_s, "error_s")
    if not 0 <= skip < error.size:
        raise ValueError(f"skip must leave samples, got {skip}")
    return float(np.mean(error[skip:]))


def settling_time(time, error_ui, limit=SETTLE_LIMIT_UI):
    """Time after which |error| last enters limit, measured from time[0].

    Raises when the last sample is still outside, since the run then never settled.
    """
    time = _series(time, "time")
    error = _series(error_ui, "error_ui")
    if time.shape != error.shape:
        raise ValueError("time and error_ui must have the same length")
    if not math.isfinite(limit) or limit <= 0:
        raise ValueError(f"limit must be positive, got {limit!r}")
    outside = np.nonzero(np.abs(error) > limit)[0]
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == error.size - 1:
        raise ValueError("phase error is still outside the limit at the end of the run")
    return float(time[last + 1] - time[0])


def slip_count(run):
    return int(run.slips)


# HELPERS

def _amplitude(value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"amplitude must be positive, got {value!r}")
    return value


def _series(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be a non-empty finite series")
    return array
