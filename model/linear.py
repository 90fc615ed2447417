"""Small-signal loop of rentrack.

Proportional path, with phase error theta in radians of the reference:

    pump average current   i = I_cp * theta / (2 pi)
    fine current           dI = i * Rp / R_g            (below the ripple pole)
    ring                   df / f = alpha * dI / I_ring
    divided phase          d(theta_div)/dt = 2 pi * df / N,   f = N * f_ref

so d(theta_div)/dt = f_ref * alpha * (Rp / R_g) * (I_cp / I_ring) * theta
                   = f_ref * K * theta.

The 1/(2 pi) of the pump and the 2 pi of the ring cancel, so the open loop is
L(s) = w_c / s with w_c = f_ref * K in rad/s, and the crossover frequency is
f_c = f_ref * K / (2 pi). K = 0.21 at 40 MHz gives w_c = 8.4 Mrad/s, which is
f_c = 1.34 MHz (the 1.35 MHz of the plan, rounded).

The ripple capacitor adds the pole 1 / (2 pi Rp Cr). The bang-bang path is
linearised as a second integrator: a code step of Ki * K_bb * theta a cycle,
with K_bb the describing-function gain of the sign detector, moves the ring by
alpha * (dI_dac / I_ring) per code. Relative to the proportional path this is a
zero at w_i = 2 pi f_ref * alpha * (dI_dac / I_ring) * Ki * K_bb / K.

Two forms are evaluated:

- "continuous": the usual approximation, with the half-cycle sampling delay
  exp(-s T/2) across the loop and the integral path's own latency on top.
- "sampled": the exact frequency response of the impulse-sampled loop. The pump
  delivers a charge I_cp * dt at each reference edge, so the loop gain seen at
  the edges is the alias sum L_d = sum_n L(s + j n w_ref), in closed form below.
  The integral path keeps its real 1.5-cycle latency (the early bit is retimed on
  the falling edge, accumulated on the next rising edge and reaches the DAC on the
  falling edge after that).

The event-driven model agrees with the sampled form. The continuous form
overstates the phase lag of the proportional path, because a charge delivered
at the edge has no hold, and so overstates the bandwidth.
"""

import math

import numpy as np

from .params import Params

FORMS = ("sampled", "continuous")


# LOOP CONSTANTS

def pump_ratio(params, code=None):
    """I_cp / I_ring at code (the lock code by default) and vmid."""
    code = _code(params, code)
    current = float(params.ring.current(code, 0.0))
    if params.icp_fixed > 0:
        return params.icp_fixed / current
    return params.icp_ratio


def gain(params, code=None):
    """K = alpha * (Rp / R_g) * (I_cp / I_ring), all taken from the ring tables."""
    code = _code(params, code)
    alpha = params.ring.alpha(code, 0.0)
    conductance = params.ring.conductance(0.0)
    return alpha * params.r_p * conductance * pump_ratio(params, code)


def crossover(params, code=None):
    """w_c = f_ref * K in rad/s."""
    return params.f_ref * gain(params, code)


def bang_bang_gain(amplitude_ui, n_div, shape="sine"):
    """Describing-function gain of the sign detector, per radian of the reference.

    amplitude_ui is the peak (sine) or rms (gauss) phase error in output UI.
    """
    amplitude_ui = float(amplitude_ui)
    if not math.isfinite(amplitude_ui) or amplitude_ui <= 0:
        raise ValueError(f"amplitude_ui must be positive, got {amplitude_ui!r}")
    theta = 2.0 * math.pi * amplitude_ui / n_div
    if shape == "sine":
        return 4.0 / (math.pi * theta)
    if shape == "gauss":
        return math.sqrt(2.0 / math.pi) / theta
    raise ValueError(f"shape must be 'sine' or 'gauss', got {shape!r}")


def integral_corner(params, bb_gain, code=None, ki=None):
    """w_i in rad/s for a bang-bang gain bb_gain (per radian)."""
    code = _code(params, code)
    ki = params.ki_track if ki is None else ki
    current = float(params.ring.current(code, 0.0))
    lower = max(code - 0.5, 0.0)
    upper = min(code + 0.5, 1023.0)
    slope = float(params.ring.dac(upper) - params.ring.dac(lower)) / (upper - lower)
    alpha = params.ring.alpha(code, 0.0)
    return 2.0 * math.pi * params.f_ref * alpha * (slope / current) * ki * bb_gain / gain(params, code)


# LOOP GAIN

def line_weights(freq, line_pole=0.0, line_fast=0.0, fine_fast=0.0):
    """(proportional, integral) factors of the ring's open line filters at freq.

    A tuning-current change reaches the ring in part at once (line_fast) and in part through
    the filters' pole; the fine current adds fine_fast of its gain past them, through R_f, which
    it crosses whether the filters are open or not. line_pole 0 is a ring with its filters
    shorted, or without them (fine_fast 0 then).
    """
    freq = np.asarray(freq, dtype=float)
    for name, value in (("line_pole", line_pole), ("line_fast", line_fast), ("fine_fast", fine_fast)):
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{name} must not be negative, got {value!r}")
    if line_pole == 0.0:
        return np.full_like(freq, 1.0 + fine_fast), np.ones_like(freq)
    if line_fast > 1.0:
        raise ValueError(f"line_fast is a share, got {line_fast!r}")
    behind = (1.0 - line_fast) / (1.0 + 1j * freq / line_pole)
    return line_fast + fine_fast + behind, line_fast + behind


def loop_gain(freq, w_c, ripple_pole, f_ref, w_i=0.0, form="sampled", integral_delay=1.5,
              line=(0.0, 0.0, 0.0)):
    """Open-loop gain at freq (Hz) for crossover w_c (rad/s) and ripple pole (Hz).

    line is (line_pole, line_fast, fine_fast) of the ring's open filters, whose pole lies far
    below the reference, so its factors multiply either form."""
    freq = np.asarray(freq, dtype=float)
    for name, value in (("w_c", w_c), ("ripple_pole", ripple_pole), ("f_ref", f_ref)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive, got {value!r}")
    if not math.isfinite(w_i) or w_i < 0:
        raise ValueError(f"w_i must not be negative, got {w_i!r}")
    if form not in FORMS:
        raise ValueError(f"form must be one of {FORMS}, got {form!r}")
    if np.any(freq <= 0) or np.any(freq >= f_ref / 2):
        raise ValueError("freq must lie between 0 and half the reference")
    twice = round(2 * integral_delay)
    if abs(2 * integral_delay - twice) > 1e-9 or twice < 0:
        raise ValueError("integral_delay must be a whole number of half cycles")

    period = 1.0 / f_ref
    w_p = 2.0 * math.pi * ripple_pole
    s = 2j * math.pi * freq
    half = s * period / 2
    delay = np.exp(-s * integral_delay * period)

    weight_p, weight_i = line_weights(freq, *line)
    if form == "continuous":
        proportional = w_c / (s * (1 + s / w_p)) * np.exp(-half)
        integral = w_c * w_i / s**2 * delay * np.exp(-half)
        return proportional * weight_p + integral * weight_i

    proportional = w_c * period / 2 * (_coth(half) - _coth((s + w_p) * period / 2))
    if twice % 2:
        alias = period**2 / 4 * np.cosh(half) / np.sinh(half) ** 2
    else:
        alias = period**2 / 4 / np.sinh(half) ** 2
    integral = w_c * w_i * delay * alias
    return proportional * weight_p + integral * weight_i


def closed_loop(freq, w_c, ripple_pole, f_ref, w_i=0.0, form="sampled", integral_delay=1.5, line=(0.0, 0.0, 0.0)):
    """Phase transfer from reference to divider, L / (1 + L)."""
    gain_open = loop_gain(freq, w_c, ripple_pole, f_ref, w_i, form, integral_delay, line)
    return gain_open / (1 + gain_open)


def response(params, freq=None, code=None, bb_gain=0.0, form="sampled"):
    """(freq, H) of the loop in params; bb_gain 0 leaves the integral path out."""
    if not isinstance(params, Params):
        raise ValueError("params must be a Params")
    if freq is None:
        freq = default_grid(params.f_ref)
    w_c = crossover(params, code)
    w_i = integral_corner(params, bb_gain, code) if bb_gain > 0 else 0.0
    return freq, closed_loop(freq, w_c, params.ripple_pole, params.f_ref, w_i, form, line=line_of(params))


def line_of(params):
    """(line_pole, line_fast, fine_fast) of params, for the loop's gain in lock."""
    return params.line_pole, params.line_fast, params.fine_fast


def default_grid(f_ref, points=4000):
    return np.geomspace(1e-3 * f_ref, 0.45 * f_ref, points)


# FIGURES

def response_figures(freq, transfer):
    """(-3 dB frequency, peaking in dB) of a low-pass phase transfer.

    The -3 dB point is the first crossing above the peak, interpolated in
    log frequency. Peaking is the largest gain in dB.
    """
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(transfer))
    if freq.ndim != 1 or freq.shape != magnitude.shape or freq.size < 3:
        raise ValueError("freq and transfer must be matching 1-D arrays of three points or more")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(magnitude)) or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must increase and every value must be finite")
    level = 20 * np.log10(np.maximum(magnitude, 1e-30))
    if level[0] < -3.0:
        raise ValueError("transfer is already below -3 dB at the lowest frequency")
    peak = int(np.argmax(level))
    below = np.nonzero(level[peak:] < -3.0)[0]
    if below.size == 0:
        raise ValueError("transfer never falls to -3 dB within the sweep")
    upper = peak + int(below[0])
    lower = upper - 1
    span = level[lower] - level[upper]
    fraction = (level[lower] + 3.0) / span
    log_f = math.log(freq[lower]) + fraction * (math.log(freq[upper]) - math.log(freq[lower]))
    return math.exp(log_f), float(level[peak])


def figures(params, code=None, bb_gain=0.0, form="sampled"):
    freq, transfer = response(params, code=code, bb_gain=bb_gain, form=form)
    return response_figures(freq, transfer)


# HELPERS

def _coth(x):
    return 1.0 / np.tanh(x)


def _code(params, code):
    if code is None:
        return params.ring.lock_code(params.f_out)
    code = float(code)
    if not 0 <= code <= 1023:
        raise ValueError(f"code must lie in 0..1023, got {code}")
    return code
