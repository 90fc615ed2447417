import argparse
import dataclasses
import math
import sys
import time
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import linear, loop  # noqa: E402
from model.params import Params, nominal  # noqa: E402

LATENCY_CYCLES = 1.5        # early bit to DAC word, as in the sampled loop
QUARTER = 0.25
GRID_POINTS = 2000
LOWEST = 1.0                # Hz, bottom of every search grid

# Dither run
SIGMA_SETTLE_CYCLES = 20000
SIGMA_CYCLES = 200000

# Drift sweep
DRIFT_AMPLITUDE = 1.5e-5    # peak df/f, a phase error under 0.6 sigma at the detector
DRIFT_SETTLE_CYCLES = 40000
DRIFT_MIN_CYCLES = 480000   # lock-in length a point, rounded up to whole periods
DRIFT_POINTS_A_PERIOD = 64
SWEEP = tuple(float(f) for f in np.geomspace(50.0, 20e3, 9))


@dataclasses.dataclass
class Margins:
    sigma_ui: float         # phase error at the detector, rms
    bb_gain: float          # per radian of the reference
    crossover: float        # Hz
    margin: float           # degrees
    quarter_crossover: float
    quarter_margin: float
    least_margin: float     # degrees, least over the band below the proportional crossover
    least_at: float         # Hz
    peaking: float          # dB, closed integral loop
    peak_at: float          # Hz


@dataclasses.dataclass
class DriftSweep:
    freq: np.ndarray        # Hz
    response: np.ndarray    # code over the cancelling code
    peaking: float          # dB, largest magnitude of the points
    cycles: int


@dataclasses.dataclass
class Figures:
    sigma_event_ui: float
    sigma_linear_ui: float
    margins: Margins
    check: DriftSweep
    linear_check: np.ndarray  # the linear model's response at the check points


# DITHER AT THE DETECTOR

def dither_checked(dither):
    """(ring period jitter, detector edge jitter) in s rms."""
    try:
        ring, detector = (float(value) for value in dither)
    except (TypeError, ValueError):
        raise ValueError(f"dither must be two numbers, ring and detector jitter in s, got {dither!r}") from None
    for name, value in (("ring jitter", ring), ("detector jitter", detector)):
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{name} must be finite and not negative, got {value!r}")
    if ring == 0 and detector == 0:
        raise ValueError("the dither needs ring or detector jitter")
    return ring, detector


def with_dither(params, dither):
    ring, detector = dither_checked(dither)
    return params.replace(ring_jitter=ring, ref_jitter=detector)


def error_sigma_linear(params, dither, lines_open=True):
    """rms phase error at the detector in UI, from the sampled proportional loop.

    The ring's white frequency noise walks its phase by (sigma f_out)^2 N UI^2 a reference cycle,
    and the edge jitter is white at the edges. Both reach the error through 1 / (1 + L). The
    integral path is left out, since it acts only where the error holds almost none of its power.
    """
    ring, detector = dither_checked(dither)
    _checked_params(params)
    period = 1.0 / params.f_ref
    walk = (ring * params.f_out) ** 2 * params.n_div
    white = (detector * params.f_out) ** 2
    freq = np.geomspace(LOWEST, 0.4999 * params.f_ref, 20001)
    gain = proportional_loop(params, freq, lines_open=lines_open)
    density = period * (walk / (4 * np.sin(math.pi * freq * period) ** 2) + white)
    variance = 2 * np.trapezoid(density / np.abs(1 + gain) ** 2, freq)
    return math.sqrt(variance)


def error_sigma_event(params, dither, cycles=SIGMA_CYCLES, settle=SIGMA_SETTLE_CYCLES):
    """rms phase error at the detector in UI, from a locked event run with the dither's jitter."""
    params = with_dither(_checked_params(params), dither)
    run = locked_run(params, settle + cycles)
    if run.slips:
        raise ValueError(f"dither run slipped {run.slips} cycles")
    return float(np.std(run.error_ui[settle:]))


# LOOP PIECES

def detector_gain(sigma_ui, n_div):
    """Bang-bang gain per radian of the reference for Gaussian phase error of sigma_ui rms."""
    return linear.bang_bang_gain(sigma_ui, n_div, shape="gauss")


def accumulator(freq, ki, f_ref, latency=LATENCY_CYCLES):
    """Codes per detector decision: Ki a cycle, summed, reaching the DAC latency cycles later."""
    s = _s(freq)
    period = 1.0 / f_ref
    return ki * np.exp(-s * latency * period) / (1 - np.exp(-s * period))


def dac_gain(params, code=None):
    """d ln f / d code of the ring at the lock code, with vp at vmid."""
    code = _code(params, code)
    lower = max(code - 0.5, 0.0)
    upper = min(code + 0.5, 1023.0)
    slope = float(params.ring.dac(upper) - params.ring.dac(lower)) / (upper - lower)
    current = float(params.ring.current(code, 0.0))
    return params.ring.alpha(code, 0.0) * slope / current


def pole_zero(freq, pole, zero=math.inf):
    """(1 + s / zero) / (1 + s / pole), both in Hz; an infinite zero leaves the pole alone."""
    for name, value in (("pole", pole), ("zero", zero)):
        if not value > 0:
            raise ValueError(f"{name} must be positive, got {value!r}")
    f = np.asarray(freq, dtype=float)
    lead = 1 + 1j * f / zero if math.isfinite(zero) else np.ones(f.shape, dtype=complex)
    return lead / (1 + 1j * f / pole)


def line_share(freq, line_pole, line_fast, lines_open=True):
    """Share of a DAC change that reaches the ring through the open filters.

    line_fast passes at once and the rest through the pole, which puts a zero at line_pole / line_fast.
    """
    f = np.asarray(freq, dtype=float)
    if not lines_open:
        return np.ones(f.shape, dtype=complex)
    _line_checked(line_pole, line_fast)
    return pole_zero(f, line_pole, line_pole / line_fast if line_fast > 0 else math.inf)


def proportional_loop(params, freq, code=None, lines_open=True):
    """Sampled gain of the proportional path alone, with the fine path's share past the filters."""
    freq = np.asarray(freq, dtype=float)
    line = linear.line_of(params) if lines_open else (0.0, 0.0, params.fine_fast)
    if lines_open:
        _line_checked(line[0], line[1])
    return linear.loop_gain(freq, linear.crossover(params, code), params.ripple_pole, params.f_ref, line=line)


def phase_per_frequency(params, freq, code=None, lines_open=True):
    """Phase error at the detector, radians of the reference, per df/f of the ring.

    A faster ring brings the divider early, so the response is negative at low frequencies.
    """
    return -2 * math.pi * params.f_ref / _s(freq) / (1 + proportional_loop(params, freq, code, lines_open))


# INTEGRAL LOOP

def integral_loop(params, freq, bb_gain, code=None, lines_open=True):
    """Open-loop gain of the integral path around the proportional loop."""
    _checked_params(params)
    if not (math.isfinite(bb_gain) and bb_gain > 0):
        raise ValueError(f"bb_gain must be positive, got {bb_gain!r}")
    # negative feedback: the code moves against the ring's frequency error
    return -(bb_gain * accumulator(freq, params.ki_track, params.f_ref) * dac_gain(params, code)
             * line_share(freq, params.line_pole, params.line_fast, lines_open)
             * phase_per_frequency(params, freq, code, lines_open))


def code_response(params, freq, bb_gain, code=None, lines_open=True):
    """Closed integral loop: the code over the code whose share through the filters cancels a drift."""
    gain = integral_loop(params, freq, bb_gain, code, lines_open)
    return gain / (1 + gain)


def crossover(gain, low, high):
    """Frequency in Hz where |gain(f)| falls through 1, by bisection in log frequency."""
    def excess(f):
        return math.log(abs(complex(np.asarray(gain(np.array([f])))[0])))

    if not 0 < low < high:
        raise ValueError("the search needs 0 < low < high")
    if excess(low) <= 0 or excess(high) >= 0:
        raise ValueError(f"the gain does not fall through 1 between {low:.3g} and {high:.3g} Hz")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-9:
            break
    return math.sqrt(low * high)


def phase_deg(gain, freq, low=LOWEST):
    """Phase of gain at freq in degrees, unwrapped from low upwards."""
    grid = np.append(np.geomspace(low, freq, GRID_POINTS)[:-1], freq)
    return float(np.degrees(np.unwrap(np.angle(gain(grid))))[-1])


def phase_margin(gain, low, high):
    """(crossover in Hz, phase margin in degrees) of an open-loop gain."""
    f = crossover(gain, low, high)
    return f, 180.0 + phase_deg(gain, f, min(low, LOWEST))


def least_margin(gain, low, high):
    """(frequency, margin) where 180 degrees plus the phase is least between low and high."""
    grid = np.geomspace(low, high, GRID_POINTS)
    margin = 180.0 + np.degrees(np.unwrap(np.angle(gain(grid))))
    anchor = 180.0 + phase_deg(gain, low, min(low, LOWEST))
    margin += anchor - margin[0]
    index = int(np.argmin(margin))
    return float(grid[index]), float(margin[index])


def closed_peaking(gain, low, high):
    """(frequency, dB) of the largest |L / (1 + L)| between low and high."""
    grid = np.geomspace(low, high, GRID_POINTS)
    values = gain(grid)
    level = 20 * np.log10(np.abs(values / (1 + values)))
    index = int(np.argmax(level))
    return float(grid[index]), float(level[index])


def margins(params, sigma_ui, code=None, lines_open=True):
    """Crossover, margin and peaking of the integral loop at the gain of sigma_ui, and the margin at a quarter of it."""
    _checked_params(params)
    bb_gain = detector_gain(sigma_ui, params.n_div)
    high = linear.crossover(params, code) / (2 * math.pi) / 10

    def at(scale):
        return lambda f: integral_loop(params, f, scale * bb_gain, code, lines_open)

    f_cross, margin = phase_margin(at(1.0), LOWEST, high)
    f_quarter, quarter = phase_margin(at(QUARTER), LOWEST, high)
    least_at, least = least_margin(at(1.0), LOWEST, high)
    peak_at, peaking = closed_peaking(at(1.0), LOWEST, high)
    return Margins(sigma_ui=float(sigma_ui), bb_gain=bb_gain, crossover=f_cross, margin=margin,
                   quarter_crossover=f_quarter, quarter_margin=quarter, least_margin=least, least_at=least_at,
                   peaking=peaking, peak_at=peak_at)


# EVENT SWEEP

def locked_run(params, cycles, drift=None):
    """Event run that starts in lock, with the lines open and the tracking Ki from the first cycle."""
    return loop.simulate(params, cycles, state=loop.lock_state(params), drift=drift)


def drift_point(params, f_mod, amplitude=DRIFT_AMPLITUDE, settle=DRIFT_SETTLE_CYCLES, length=DRIFT_MIN_CYCLES,
                lines_open=True):
    """(frequency, code over cancelling code, cycles) for a sinusoidal drift of the ring at f_mod.

    The lock-in runs over whole periods of at least length cycles, and f_mod is rounded so that
    they fit. The cancelling code is -ln(drift) / (d ln f / d code) taken back through the filters.
    """
    _checked_params(params)
    if not (math.isfinite(amplitude) and 0 < amplitude < 0.01):
        raise ValueError(f"amplitude must be a small positive df/f, got {amplitude!r}")
    f_mod = float(f_mod)
    if not (math.isfinite(f_mod) and 0 < f_mod < 0.01 * params.f_ref):
        raise ValueError(f"f_mod must lie between 0 and a hundredth of the reference, got {f_mod!r}")
    period_cycles = params.f_ref / f_mod
    periods = max(1, math.ceil(length / period_cycles))
    length = int(round(periods * period_cycles))
    f_mod = periods * params.f_ref / length

    cycles = settle + length
    period = 1.0 / params.f_ref
    nodes = np.linspace(-0.5 * period, cycles * period, int(cycles * f_mod * period * DRIFT_POINTS_A_PERIOD) + 2)
    drift = (nodes, 1 + amplitude * np.sin(2 * math.pi * f_mod * np.maximum(nodes, 0.0)))
    run = locked_run(params, cycles, drift)
    if run.slips:
        raise ValueError(f"drift run at {f_mod:.1f} Hz slipped {run.slips} cycles")

    window = slice(settle, cycles)
    carrier = np.exp(-2j * math.pi * f_mod * run.time[window])
    code = run.word[window] / (1 << params.fine_bits)
    drift_ln = np.log(np.interp(run.time[window], *drift))
    code_tone = np.sum((code - code.mean()) * carrier)
    drift_tone = np.sum(drift_ln * carrier)
    share = line_share(f_mod, params.line_pole, params.line_fast, lines_open)
    return f_mod, complex(-code_tone * dac_gain(params) * share / drift_tone), cycles


def drift_sweep(params, dither, freq=SWEEP, amplitude=DRIFT_AMPLITUDE, settle=DRIFT_SETTLE_CYCLES,
                length=DRIFT_MIN_CYCLES):
    """Code response to a sinusoidal drift at each frequency, with its largest magnitude in dB."""
    params = with_dither(_checked_params(params), dither)
    points = [drift_point(params, f, amplitude, settle, length) for f in freq]
    if not points:
        raise ValueError("the sweep needs a frequency")
    response = np.array([h for _, h, _ in points])
    return DriftSweep(freq=np.array([f for f, _, _ in points]), response=response,
                      peaking=float(20 * np.log10(np.max(np.abs(response)))),
                      cycles=int(sum(c for _, _, c in points)))


# FIGURES OF A LOCK POINT

def figures(params, dither, check=None):
    """Margins at the event run's dither, and the event sweep at two check points against the linear model.

    The check points are the linear peak and three times the crossover, where the response
    follows the loop gain itself.
    """
    params = with_dither(_checked_params(params), dither)
    sigma_event = error_sigma_event(params, dither)
    sigma_linear = error_sigma_linear(params, dither)
    result = margins(params, sigma_event)
    if check is None:
        check = (result.peak_at, 3 * result.crossover)
    sweep = drift_sweep(params, dither, check)
    predicted = code_response(params, sweep.freq, result.bb_gain)
    return Figures(sigma_event_ui=sigma_event, sigma_linear_ui=sigma_linear, margins=result, check=sweep,
                   linear_check=predicted)


def report(result, params):
    m = result.margins
    to_ps = 1e12 / params.f_out
    lines = [
        f"phase error at the detector: {result.sigma_event_ui * to_ps:.2f} ps rms in the event run, "
        f"{result.sigma_linear_ui * to_ps:.2f} ps from the linear loop; bang-bang gain {m.bb_gain:.0f} a radian",
        f"integral loop: crossover {m.crossover / 1e3:.2f} kHz, margin {m.margin:.1f} deg; at a quarter of the gain "
        f"{m.quarter_crossover / 1e3:.2f} kHz, {m.quarter_margin:.1f} deg; least margin {m.least_margin:.1f} deg "
        f"at {m.least_at / 1e3:.2f} kHz; closed-loop peaking {m.peaking:.2f} dB at {m.peak_at / 1e3:.2f} kHz",
    ]
    for f, event, model in zip(result.check.freq, result.check.response, result.linear_check):
        lines.append(f"code response at {f / 1e3:.2f} kHz: event {_db(event):.2f} dB {_deg(event):.0f} deg, "
                     f"linear {_db(model):.2f} dB {_deg(model):.0f} deg")
    return lines


# HELPERS

def _s(freq):
    freq = np.asarray(freq, dtype=float)
    if np.any(freq <= 0) or not np.all(np.isfinite(freq)):
        raise ValueError("freq must be positive and finite")
    return 2j * math.pi * freq


def _line_checked(line_pole, line_fast):
    if not (math.isfinite(line_pole) and line_pole > 0):
        raise ValueError(f"open lines need a positive pole, got {line_pole!r}")
    if not (math.isfinite(line_fast) and 0 <= line_fast <= 1):
        raise ValueError(f"line_fast is a share within 0..1, got {line_fast!r}")


def _code(params, code):
    if code is None:
        return params.ring.lock_code(params.f_out)
    code = float(code)
    if not 0 <= code <= 1023:
        raise ValueError(f"code must lie in 0..1023, got {code}")
    return code


def _checked_params(params):
    if not isinstance(params, Params):
        raise ValueError("params must be a Params")
    return params


def _db(value):
    return 20 * math.log10(abs(value))


def _deg(value):
    return math.degrees(math.atan2(value.imag, value.real))


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Integral loop behind the ring's line filters at nominal settings")
    parser.add_argument("--alpha", type=float, default=0.75)
    parser.add_argument("--k", type=float, default=0.24)
    parser.add_argument("--line-pole", type=float, default=122.0)
    parser.add_argument("--line-fast", type=float, default=0.027)
    parser.add_argument("--fine-fast", type=float, default=1.02)
    parser.add_argument("--ki-shift", type=int, default=4, help="tracking Ki = 2^-shift LSB (the logic's reset 4)")
    parser.add_argument("--ring-jitter", type=float, default=0.9e-12)
    parser.add_argument("--detector-jitter", type=float, default=0.3e-12)
    args = parser.parse_args(argv)
    try:
        params = nominal(alpha=args.alpha, k=args.k, line_pole=args.line_pole, line_fast=args.line_fast,
                         fine_fast=args.fine_fast, ki_track=2.0 ** -args.ki_shift)
        dither = dither_checked((args.ring_jitter, args.detector_jitter))
    except ValueError as error:
        parser.error(str(error))

    started = time.process_time()
    result = figures(params, dither)
    for line in report(result, params):
        print(line)
    sweep = drift_sweep(params, dither)
    predicted = code_response(params, sweep.freq, result.margins.bb_gain)
    print("drift sweep, code over the cancelling code, event and linear:")
    for f, event, model in zip(sweep.freq, sweep.response, predicted):
        print(f"  {f:8.1f} Hz  {_db(event):6.2f} dB {_deg(event):6.1f} deg   "
              f"{_db(model):6.2f} dB {_deg(model):6.1f} deg")
    print(f"drift sweep peaking {sweep.peaking:.2f} dB over {sweep.cycles / 1e6:.2f} million cycles; "
          f"{time.process_time() - started:.0f} s of cpu in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
