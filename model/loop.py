import dataclasses
import math

import numba
import numpy as np

from .params import FRACTION_BITS, LEVEL_MAX, Params

MODULATOR_SHIFT = FRACTION_BITS - 6
MODULATOR_MASK = 63

# Gauss-Legendre nodes and weights on [0, 1]
_NODES = np.array([0.5 - 0.4305681557970263, 0.5 - 0.1699905217924281,
                   0.5 + 0.1699905217924281, 0.5 + 0.4305681557970263])
_WEIGHTS = np.array([0.1739274225687269, 0.3260725774312731,
                     0.3260725774312731, 0.1739274225687269])


@dataclasses.dataclass
class State:
    """Loop state half a reference period before the first rising edge."""

    level: int          # accumulator, 10.10 fixed point
    residue: int = 0    # modulator remainder
    vp: float = 0.0     # V from vmid
    error_ui: float = 0.0


@dataclasses.dataclass
class Run:
    """Samples at each reference rising edge."""

    time: np.ndarray      # s
    error_ui: np.ndarray  # positive when the reference leads
    error_s: np.ndarray
    vp: np.ndarray        # V from vmid
    code: np.ndarray      # DAC code in force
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


@numba.njit(cache=False)
def _frequency(code, vp, ring):
    i_base, dac, vp_start, vp_step, fine, log_start, log_step, log_f = ring
    current = i_base + dac[code] + _uniform(vp, vp_start, vp_step, fine)
    return math.exp(_uniform(math.log(current), log_start, log_step, log_f))


@numba.njit(cache=False)
def _current(code, vp, ring):
    i_base, dac, vp_start, vp_step, fine, log_start, log_step, log_f = ring
    return i_base + dac[code] + _uniform(vp, vp_start, vp_step, fine)


@numba.njit(cache=False)
def _advance(h, code, v0, v_inf, tau, scale, ring, nodes, weights):
    """Ring cycles over h while vp relaxes from v0 towards v_inf."""
    total = 0.0
    for j in range(4):
        v = v_inf + (v0 - v_inf) * math.exp(-h * nodes[j] / tau)
        total += weights[j] * _frequency(code, v, ring)
    return scale * h * total


@numba.njit(cache=False)
def _crossing(target, limit, code, v0, v_inf, tau, scale, ring, nodes, weights):
    """Time within (0, limit] at which the ring has run target cycles."""
    low = 0.0
    high = limit
    h = target / (scale * _frequency(code, v0, ring))
    if h >= high:
        h = 0.5 * high
    for _ in range(60):
        miss = _advance(h, code, v0, v_inf, tau, scale, ring, nodes, weights) - target
        if abs(miss) < 1e-12:
            break
        if miss > 0.0:
            high = h
        else:
            low = h
        v = v_inf + (v0 - v_inf) * math.exp(-h / tau)
        step = h - miss / (scale * _frequency(code, v, ring))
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


# EVENT LOOP

@numba.njit(cache=False)
def _run(cycles, f_ref, n_div, ref_shift, r_p, c_r, icp_ratio, icp_fixed, dn_mismatch,
         pfd_reset, bb_offset, step_pull, step_track, pull_in, integral,
         level, residue, vp, phase, ring, drift_times, drift_scales,
         ring_jitter, ref_jitter, seed, nodes, weights,
         out_time, out_error, out_vp, out_code, out_frequency):
    period = 1.0 / f_ref
    unit = period / n_div
    tau = r_p * c_r
    infinity = math.inf
    if ring_jitter > 0.0 or ref_jitter > 0.0:
        np.random.seed(seed)

    code = min(level >> FRACTION_BITS, 1023)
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
            gained = _advance(h, code, vp, v_inf, tau, scale, ring, nodes, weights)
            divider = phase + gained >= threshold
            if divider:
                h = _crossing(threshold - phase, h, code, vp, v_inf, tau, scale, ring, nodes, weights)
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
                icp = icp_fixed if icp_fixed > 0.0 else icp_ratio * _current(code, vp, ring)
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
            total = residue + ((level >> MODULATOR_SHIFT) & MODULATOR_MASK)
            residue = total & MODULATOR_MASK
            code = min((level >> FRACTION_BITS) + (total >> 6), 1023)
            fall_at = infinity
            continue

        # REFERENCE RISING EDGE
        error = n_div * k - phase
        out_time[k] = t
        out_error[k] = error
        out_vp[k] = vp
        out_code[k] = code
        out_frequency[k] = scale * _frequency(code, vp, ring)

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
            i_up = icp_fixed if icp_fixed > 0.0 else icp_ratio * _current(code, vp, ring)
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

    return slips, level, residue, code, vp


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
    level = int(state.level)
    if not 0 <= level <= LEVEL_MAX:
        raise ValueError(f"level must lie in 0..{LEVEL_MAX}, got {level}")
    residue = int(state.residue)
    if not 0 <= residue <= 63:
        raise ValueError(f"residue must lie in 0..63, got {residue}")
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
    tables = (ring.i_base, ring.dac_current, ring.vp_start, ring.vp_step, ring.fine_grid,
              ring.log_current_start, ring.log_current_step, ring.log_frequency_grid)
    code = min(level >> FRACTION_BITS, 1023)
    phase = -float(ring.frequency(code, vp)) * drift_scales[0] * 0.5 * period - error

    out = [np.zeros(cycles) for _ in range(5)]
    step_pull = int(round(params.ki_pull * (1 << FRACTION_BITS)))
    step_track = int(round(params.ki_track * (1 << FRACTION_BITS)))
    slips, *_ = _run(cycles, params.f_ref, params.n_div, ref_shift, params.r_p, params.c_r,
                     params.icp_ratio, params.icp_fixed, params.dn_mismatch, params.pfd_reset,
                     params.bb_offset, step_pull, step_track, params.pull_in_cycles,
                     params.integral, level, residue, vp, phase, tables,
                     drift_times, drift_scales, params.ring_jitter, params.ref_jitter,
                     params.seed, _NODES, _WEIGHTS, *out)
    time, error_ui, vp_out, code_out, frequency = out
    return Run(time=time, error_ui=error_ui, error_s=error_ui / params.f_out, vp=vp_out,
               code=code_out, frequency=frequency, slips=int(slips), params=params)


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
               vp=run.vp[lead:], code=run.code[lead:], frequency=run.frequency[lead:],
               slips=run.slips, params=params)
