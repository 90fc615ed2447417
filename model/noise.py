"""Phase noise of the ring from noise on its tuning current and bias lines, behind the loop.

A relative current fluctuation dI/I moves the ring by df = alpha * f_out * dI/I, so a one-sided
spectrum S_i(f) of dI/I (1/Hz) gives the free-running phase spectrum

    S_phi(f) = (alpha * f_out)^2 * S_i(f) / f^2        rad^2/Hz, one-sided,

and the loop passes it to the output through E(f) = 1 / (1 + L(f)). The rms jitter over
[f_low, f_high] is sqrt(integral of S_phi |E|^2 df) / (2 pi f_out). A spectrum already given
as a fraction of f (the bias lines' noise through each line's d ln f / dV) takes alpha = 1.
"""

import math

import numpy as np

from . import linear

F_LOW = 1e4
F_HIGH = 2e7


def _checked_grid(freq, values, name):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.ndim != 1 or freq.shape != values.shape or freq.size < 2:
        raise ValueError(f"{name} and its frequencies must be matching 1-D arrays of two points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise ValueError(f"{name} holds a value that is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if np.any(values < 0):
        raise ValueError(f"{name} must not be negative")
    return freq, values


def free_running_phase(freq, relative_psd, alpha, f_out):
    """S_phi(f) in rad^2/Hz from the relative current spectrum."""
    freq, relative_psd = _checked_grid(freq, relative_psd, "relative_psd")
    for name, value in (("alpha", alpha), ("f_out", f_out)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, got {value!r}")
    return (alpha * f_out) ** 2 * relative_psd / freq ** 2


def integrated_jitter(freq, phase_psd, f_out, f_low=F_LOW, f_high=F_HIGH):
    """rms jitter in s of a one-sided phase spectrum over [f_low, f_high].

    Integrated on a fine log grid, power-law between the given points, so a spectrum given
    at a few points per decade integrates as the straight line it is on log-log axes.
    """
    freq, phase_psd = _checked_grid(freq, phase_psd, "phase_psd")
    if not (0 < f_low < f_high):
        raise ValueError("the band needs 0 < f_low < f_high")
    if freq[0] > f_low * (1 + 1e-9) or freq[-1] < f_high * (1 - 1e-9):
        raise ValueError(f"the spectrum covers {freq[0]:.3g} to {freq[-1]:.3g} Hz, not {f_low:.3g} to {f_high:.3g} Hz")
    if not (math.isfinite(f_out) and f_out > 0):
        raise ValueError(f"f_out must be positive, got {f_out!r}")
    grid = np.geomspace(f_low, f_high, 4001)
    floor = np.finfo(float).tiny
    log_psd = np.interp(np.log(grid), np.log(freq), np.log(np.maximum(phase_psd, floor)))
    variance = np.trapezoid(np.exp(log_psd), grid)
    return math.sqrt(variance) / (2 * math.pi * f_out)


def _open_loop(params, freq, integral_ratio, code):
    freq = np.asarray(freq, dtype=float)
    w_c = linear.crossover(params, code)
    return linear.loop_gain(np.minimum(freq, 0.499 * params.f_ref), w_c, params.ripple_pole,
                            params.f_ref, w_i=integral_ratio * w_c, line=linear.line_of(params))


def vco_transfer(params, freq, integral_ratio=1 / 8, code=None):
    """|1 / (1 + L)| at freq for the loop in params, with the integral corner at a fixed share
    of the crossover (the plan's in-lock setting) instead of a bang-bang gain."""
    return np.abs(1.0 / (1.0 + _open_loop(params, freq, integral_ratio, code)))


def reference_transfer(params, freq, integral_ratio=1 / 8, code=None):
    """|L / (1 + L)|, the same loop's transfer of a timing error on the detectors' edges."""
    gain = _open_loop(params, freq, integral_ratio, code)
    return np.abs(gain / (1.0 + gain))


def white_edge_spectrum(freq, sigma_s, f_ref):
    """One-sided spectrum in s^2/Hz of independent edge errors of sigma_s rms, one a reference cycle."""
    freq = np.asarray(freq, dtype=float)
    for name, value in (("sigma_s", sigma_s), ("f_ref", f_ref)):
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} must not be negative, got {value!r}")
    if not f_ref > 0:
        raise ValueError("f_ref must be positive")
    if np.any(freq <= 0) or np.any(freq > f_ref / 2):
        raise ValueError("an edge spectrum holds only up to half the reference")
    return np.full(freq.shape, 2.0 * sigma_s ** 2 / f_ref)


def edge_jitter(freq, sigma_s, f_ref, transfer, f_low=F_LOW, f_high=F_HIGH):
    """rms output jitter in s that edge errors of sigma_s on the detectors leave through |H|."""
    freq = np.asarray(freq, dtype=float)
    transfer = np.asarray(transfer, dtype=float)
    spectrum = white_edge_spectrum(freq, sigma_s, f_ref)
    if transfer.shape != spectrum.shape or not np.all(np.isfinite(transfer)) or np.any(transfer < 0):
        raise ValueError("transfer must be finite, not negative and match the spectrum")
    # a time error keeps its size through the loop: read as phase at 1 / (2 pi) Hz, it is seconds
    return integrated_jitter(freq, spectrum * transfer ** 2, 1.0 / (2 * math.pi), f_low, f_high)


def period_jitter(fractional_psd, f_out):
    """Period jitter in s rms of white frequency noise whose one-sided df/f spectrum is fractional_psd.

    A white df/f of h0 per Hz walks the timing error by h0 / 2 in variance a second, so one
    period of 1 / f_out gathers sqrt(h0 / (2 f_out)).
    """
    for name, value in (("fractional_psd", fractional_psd), ("f_out", f_out)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, got {value!r}")
    return math.sqrt(fractional_psd / (2.0 * f_out))


def tuning_jitter(freq, relative_psd, alpha, f_out, transfer, f_low=F_LOW, f_high=F_HIGH):
    """rms jitter in s that the tuning current's noise leaves behind the loop's transfer |E|."""
    transfer = np.asarray(transfer, dtype=float)
    phase = free_running_phase(freq, relative_psd, alpha, f_out)
    if transfer.shape != phase.shape or not np.all(np.isfinite(transfer)) or np.any(transfer < 0):
        raise ValueError("transfer must be finite, not negative and match the spectrum")
    return integrated_jitter(freq, phase * transfer ** 2, f_out, f_low, f_high)


def frequency_jitter(freq, fractional_psd, f_out, transfer, f_low=F_LOW, f_high=F_HIGH):
    """rms jitter in s that a spectrum of df/f (1/Hz) leaves behind the loop's transfer |E|."""
    return tuning_jitter(freq, fractional_psd, 1.0, f_out, transfer, f_low, f_high)

