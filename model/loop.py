import dataclasses
import math

import numba
import numpy as np

from .params import DAC_CODES, FRACTION_BITS, LEVEL_MAX, MODULATOR_BITS, Params, fine_bits_checked

MODULATOR_MASK = (1 << MODULATOR_BITS) - 1

# Gauss-Legendre nodes and weights on [0, 1]
_NODES = np.array([0.5 - 0.4305681557970263, 0.5 - 0.1699905217924281,
                   0.5 + 0.1699905217924281, 0.5 + 0.4305681557970263])
_WEIGHTS = np.array([0.1739274225687269, 0.3260725774312731,
                     0.3260725774312731, 0.1739274225687269])


@dataclasses.dataclass
class State:
    """Loop state half a reference period before the first rising edge."""

    level: int          # accumulator, 10.10 fixed point
    residue: int = 0    # modulator remainder, 6 bits
    vp: float = 0.0     # V from vmid
    error_ui: float = 0.0


@dataclasses.dataclass
class Run:
    """Samples at each reference rising edge."""

    time: np.ndarray      # s
    error_ui: np.ndarray  # positive when the reference leads
    error_s: np.ndarray
    vp: np.ndarray        # V from vmid
    code: np.ndarray      # integer part of the DAC word in force
    word: np.ndarray      # DAC word in force, 2^fine_bits a code
    frequency: np.ndarray # ring, Hz
    slips: int
    params: Params


# RING EVALUATION

@numba.njit(cache=False, inline="always")
def _uniform(x, start, step, table):
    u = (x - start) / step
    last = table.shape[0] - 1
    if u <= 0.0:
        return table[0]
    if u >= last:
        return table[last]
    i = int(u)
    fraction = u - i
    return table[i] + fraction * (table[i + 1] - table[i])


# ring is (i_base, DAC current of each word, vp grid start and step, fine current,
# log current grid start and step, log frequency)
# line is (filters open, tuning current held behind them, share past them, fine path past them).
# With the filters shorted the ring sees the tuning current as it is.
@numba.njit(cache=False)
def _current(word, vp, ring, line):
    i_base, dac, vp_start, vp_step, fine, log_start, log_step, log_f = ring
    open_, held, fast, fine_fast = line
    fine_now = _uniform(vp, vp_start, vp_step, fine)
    now = dac[word] + fine_now
    if open_ > 0.0:
        # the fast fine path carries only the fine current's move from vmid
        moved = fine_now - _uniform(0.0, vp_start, vp_step, fine)
        return i_base + (1.0 - fast) * held + fast * now + fine_fast * moved
    return i_base + now


@numba.njit(cache=False)
def _frequency(word, vp, ring, line):
    ring_log = ring[5], ring[6], ring[7]
    current = _current(word, vp, ring, line)
    return math.exp(_uniform(math.log(current), ring_log[0], ring_log[1], ring_log[2]))


@numba.njit(cache=False)
def _tuning(word, vp, ring):
    """Tuning current into the ring's diode (DAC and fine), which the filters follow."""
    dac, vp_start, vp_step, fine = ring[1], ring[2], ring[3], ring[4]
    return dac[word] + _uniform(vp, vp_start, vp_step, fine)


@numba.njit(cache=False)
def _advance(h, word, v0, v_inf, tau, scale, ring, line, nodes, weights):
    """Ring cycles over h while vp relaxes from v0 towards v_inf."""
    total = 0.0
    for j in range(4):
        v = v_inf + (v0 - v_inf) * math.exp(-h * nodes[j] / tau)
        total += weights[j] * _frequency(word, v, ring, line)
    return scale * h * total


@numba.njit(cache=False)
def _crossing(target, limit, word, v0, v_inf, tau, scale, ring, line, nodes, weights):
    """Time within (0, limit] at which the ring has run target cycles."""
    low = 0.0
    high = limit
    h = target / (scale * _frequency(word, v0, ring, line))
    if h >= high:
        h = 0.5 * high
    for _ in range(60):
        miss = _advance(h, word, v0, v_inf, tau, scale, ring, line, nodes, weights) - target
        if abs(miss) < 1e-12:
            break
        if miss > 0.0:
            high = h
        else:
            low = h
        v = v_inf + (v0 - v_inf) * math.exp(-h / tau)
        step = h - miss / (scale * _frequency(word, v, ring, line))
        h = step if low < step < high else 0.5 * (low + high)
    return h


@numba.njit(cache=False)
def _drift(t, times, scales, cursor):
    last = times.shape[0] - 1
    while cursor < last and times[cursor + 1] <= t:
        cursor += 1
    if t <= times[0]:
        return scales[0], cursor
    if cursor >= last:
        return scales[last], cursor
    fraction = (t - times[cursor]) / (times[cursor + 1] - times[cursor])
    return scales[cursor] + fraction * (scales[cursor + 1] - scales[cursor]), cursor


# MODULATOR
# The word is the accumulator's top 10 + fine_bits bits. The residue takes the six bits
# below them, and its carry raises the word, which saturates at its top.

@numba.njit(cache=False, inline="always")
def _modulate(level, residue, fine_bits):
    shift = FRACTION_BITS - fine_bits
    total = residue + ((level >> (shift - MODULATOR_BITS)) & MODULATOR_MASK)
    word = min((level >> shift) + (total >> MODULATOR_BITS), (DAC_CODES << fine_bits) - 1)
    return word, total & MODULATOR_MASK


@numba.njit(cache=False)
def _modulator_words(level, residue, fine_bits, out):
    for k in range(out.shape[0]):
        out[k], residue = _modulate(level, residue, fine_bits)
    return residue


def modulator_words(level, cycles, residue=0, fine_bits=3):
    """DAC words after each of cycles falling edges with the accumulator held at level."""
    level, residue = _checked_level(level, residue)
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive count, got {cycles!r}")
    out = np.zeros(int(cycles), dtype=np.int64)
    _modulator_words(level, residue, fine_bits_checked(fine_bits), out)
    return out


# EVENT LOOP

@numba.njit(cache=False)
def _run(cycles, f_ref, n_div, ref_shift, r_p, c_r, icp_ratio, icp_fixed, dn_mismatch,
         pfd_reset, bb_offset, step_pull, step_track, pull_in, integral, fine_bits,
         level, residue, vp, phase, ring, line_pole, line_fast, fine_fast, drift_times, drift_scales,
         ring_jitter, ref_jitter, seed, nodes, weights,
         out_time, out_error, out_vp, out_word, out_frequency):
    period = 1.0 / f_ref
    unit = period / n_div
    tau = r_p * c_r
    infinity = math.inf
    if ring_jitter > 0.0 or ref_jitter > 0.0:
        np.random.seed(seed)

    word = level >> (FRACTION_BITS - fine_bits)
    held = _tuning(word, vp, ring)
    hold = math.exp(-2.0 * math.pi * line_pole * period) if line_pole > 0.0 else 0.0
    line = (0.0, held, line_fast, fine_fast)
    t = -0.5 * period
    threshold = n_div * (math.floor(phase / n_div) + 1.0)
    up = False
    down = False
    i_up = 0.0
    i_down = 0.0
    reset_at = infinity
    fall_at = infinity
    rise_at = -ref_shift[0]
    if ref_jitter > 0.0:
        rise_at += ref_jitter * np.random.standard_normal()
    early = -1
    slips = 0
    cursor = 0
    k = 0

    while k < cycles:
        scale, cursor = _drift(t, drift_times, drift_scales, cursor)
        pump = (i_up if up else 0.0) - (i_down if down else 0.0)
        v_inf = pump * r_p

        # divider edge pushed due by ring noise
        if phase >= threshold:
            h = 0.0
            divider = True
        else:
            next_at = min(rise_at, fall_at, reset_at)
            h = next_at - t
            gained = _advance(h, word, vp, v_inf, tau, scale, ring, line, nodes, weights)
            divider = phase + gained >= threshold
            if divider:
                h = _crossing(threshold - phase, h, word, vp, v_inf, tau, scale, ring, line, nodes, weights)
                phase = threshold
            else:
                phase += gained
            vp = v_inf + (vp - v_inf) * math.exp(-h / tau)
            t = t + h if divider else next_at

        # DIVIDER RISING EDGE
        if divider:
            threshold += n_div
            if down:
                if reset_at == infinity:
                    slips += 1
            else:
                down = True
                icp = icp_fixed if icp_fixed > 0.0 else icp_ratio * _current(word, vp, ring, line)
                i_down = icp * (1.0 + dn_mismatch)
                if up:
                    reset_at = t + pfd_reset
            continue

        # PFD RESET
        if t == reset_at:
            up = False
            down = False
            reset_at = infinity
            continue

        # REFERENCE FALLING EDGE: modulator and DAC
        if t == fall_at:
            word, residue = _modulate(level, residue, fine_bits)
            fall_at = infinity
            continue

        # REFERENCE RISING EDGE
        error = n_div * k - phase
        out_time[k] = t
        out_error[k] = error
        out_vp[k] = vp
        out_word[k] = word
        out_frequency[k] = scale * _frequency(word, vp, ring, line)

        # line filters: open with the tracking Ki, their held current moved once a cycle
        if line_pole > 0.0 and k > pull_in:
            held = _tuning(word, vp, ring) + (held - _tuning(word, vp, ring)) * hold
            line = (1.0, held, line_fast, fine_fast)
        else:
            held = _tuning(word, vp, ring)
            line = (0.0, held, line_fast, fine_fast)

        # accumulator takes the bit retimed on the last falling edge
        if integral and early >= 0:
            step = step_pull if k <= pull_in else step_track
            level = level - step if early == 1 else level + step
            level = min(max(level, 0), LEVEL_MAX)

        # bang-bang sample
        wrapped = error - n_div * math.floor(error / n_div + 0.5)
        early = 1 if -wrapped * unit > bb_offset else 0

        if up:
            if reset_at == infinity:
                slips += 1
        else:
            up = True
            i_up = icp_fixed if icp_fixed > 0.0 else icp_ratio * _current(word, vp, ring, line)
            if down:
                reset_at = t + pfd_reset

        if ring_jitter > 0.0:
            f = out_frequency[k]
            phase += ring_jitter * f * math.sqrt(f * period) * np.random.standard_normal()

        fall_at = rise_at + 0.5 * period
        k += 1
        if k < cycles:
            rise_at = k * period - ref_shift[k]
            if ref_jitter > 0.0:
                rise_at += ref_jitter * np.random.standard_normal()
            if rise_at <= t:
                rise_at = t + 1e-15

    return slips, level, residue, word, vp


# PYTHON SIDE

def lock_state(params):
    """Accumulator at the ring's lock code, vp at vmid, no phase error."""
    code = params.ring.lock_code(params.f_out)
    return State(level=int(round(code * (1 << FRACTION_BITS))))


def simulate(params, cycles, ref_shift=None, state=None, drift=None):
    """Run the loop for a number of reference cycles.

    ref_shift: seconds by which each reference edge is early (leads).
    drift: (times, factors), a piecewise-linear multiplier on the ring frequency.
    """
    if not isinstance(params, Params):
        raise ValueError("params must be a Params")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive count, got {cycles!r}")
    cycles = int(cycles)
    period = 1.0 / params.f_ref

    if ref_shift is None:
        ref_shift = np.zeros(cycles)
    ref_shift = np.ascontiguousarray(ref_shift, dtype=float)
    if ref_shift.shape != (cycles,) or not np.all(np.isfinite(ref_shift)):
        raise ValueError("ref_shift needs one finite value a cycle")
    if cycles > 1 and np.any(np.diff(ref_shift) > 0.5 * period):
        raise ValueError("ref_shift moves an edge by more than half a period in one cycle")

    state = lock_state(params) if state is None else state
    level, residue = _checked_level(state.level, state.residue)
    vp = float(state.vp)
    error = float(state.error_ui)
    if not (math.isfinite(vp) and math.isfinite(error)):
        raise ValueError("vp and error_ui must be finite")

    if drift is None:
        drift_times, drift_scales = np.array([0.0, 1.0]), np.array([1.0, 1.0])
    else:
        drift_times = np.ascontiguousarray(drift[0], dtype=float)
        drift_scales = np.ascontiguousarray(drift[1], dtype=float)
        if (drift_times.ndim != 1 or drift_times.shape != drift_scales.shape or drift_times.size < 2
                or np.any(np.diff(drift_times) <= 0) or np.any(drift_scales <= 0)
                or not np.all(np.isfinite(drift_scales))):
            raise ValueError("drift needs increasing times and positive factors of equal length")

    ring = params.ring
    fine_bits = params.fine_bits
    tables = ring_tables(ring, fine_bits)
    word = level >> (FRACTION_BITS - fine_bits)
    phase = -float(ring.frequency(word / (1 << fine_bits), vp)) * drift_scales[0] * 0.5 * period - error

    out = [np.zeros(cycles) for _ in range(3)] + [np.zeros(cycles, dtype=np.int64), np.zeros(cycles)]
    step_pull = int(round(params.ki_pull * (1 << FRACTION_BITS)))
    step_track = int(round(params.ki_track * (1 << FRACTION_BITS)))
    slips, *_ = _run(cycles, params.f_ref, params.n_div, ref_shift, params.r_p, params.c_r,
                     params.icp_ratio, params.icp_fixed, params.dn_mismatch, params.pfd_reset,
                     params.bb_offset, step_pull, step_track, params.pull_in_cycles,
                     params.integral, fine_bits, level, residue, vp, phase, tables,
                     params.line_pole, params.line_fast, params.fine_fast, drift_times, drift_scales, params.ring_jitter, params.ref_jitter,
                     params.seed, _NODES, _WEIGHTS, *out)
    time, error_ui, vp_out, word_out, frequency = out
    return Run(time=time, error_ui=error_ui, error_s=error_ui / params.f_out, vp=vp_out,
               code=(word_out >> fine_bits).astype(float), word=word_out, frequency=frequency,
               slips=int(slips), params=params)


def ring_tables(ring, fine_bits=3):
    """The ring's tables as the jitted loop reads them, with the DAC current of each word."""
    return (ring.i_base, ring.word_current(fine_bits), ring.vp_start, ring.vp_step, ring.fine_grid,
            ring.log_current_start, ring.log_current_step, ring.log_frequency_grid)


def _checked_level(level, residue):
    if isinstance(level, bool) or int(level) != level or not 0 <= level <= LEVEL_MAX:
        raise ValueError(f"level must be an integer in 0..{LEVEL_MAX}, got {level!r}")
    if isinstance(residue, bool) or int(residue) != residue or not 0 <= residue <= MODULATOR_MASK:
        raise ValueError(f"residue must be an integer in 0..{MODULATOR_MASK}, got {residue!r}")
    return int(level), int(residue)


def phase_step(params, step_ui, cycles, lead=16):
    """Phase-error trajectory after the reference steps early by step_ui.

    The loop starts in lock, runs lead cycles, then every later reference edge
    comes step_ui output UI early. The returned Run starts at the step edge,
    with time measured from it.
    """
    step_ui = float(step_ui)
    if not math.isfinite(step_ui) or abs(step_ui) >= params.n_div / 2:
        raise ValueError(f"step_ui must be finite and under half a reference period, got {step_ui!r}")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive count, got {cycles!r}")
    total = int(cycles) + lead
    shift = np.zeros(total)
    shift[lead:] = step_ui / params.f_out
    run = simulate(params, total, ref_shift=shift)
    start = run.time[lead]
    return Run(time=run.time[lead:] - start, error_ui=run.error_ui[lead:], error_s=run.error_s[lead:],
               vp=run.vp[lead:], code=run.code[lead:], word=run.word[lead:], frequency=run.frequency[lead:],
               slips=run.slips, params=params)
