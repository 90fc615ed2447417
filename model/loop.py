import dataclasses
import math

import numba
import numpy as np

from .params import DAC_CODES, FRACTION_BITS, LEVEL_MAX, MODULATOR_BITS, Params, fine_bits_checked

MODULATOR_MASK = (1 << MODULATOR_BITS) - 1

# LOCK DETECTOR AND LINE CONTROL, as the logic has them
WINDOW = 64
HALF_WINDOW = WINDOW // 2
DECLARE_WINDOWS = 2
LOSS_WINDOWS = 8         # about the integral path's own settling behind the lines
SEEN_SHIFT = 18          # the lines' copy moves 5 / 2^18 of its gap a cycle, 1.31 ms at 40 MHz
SEEN_GAIN = 5
FAST_SHIFT = 5           # 1/32 of a DAC change passes the lines at once
STEER_CODES = 32          # codes a missing or extra divider edge moves the accumulator outside lock

# detector state words
D_CYCLE, D_EARLY, D_EDGES, D_GOOD, D_FAR, D_LOCKED, D_SAMPLE, D_SYNC1, D_SYNC2, D_PREVIOUS, D_PRIMED = range(11)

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
    locked: bool = False  # lock flag up, lines open and the tracking Ki in force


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
    locked: np.ndarray = None        # lock flag at each edge
    drops: int = 0                   # lock lost, forced drops left out
    locked_slips: int = 0            # slips while the flag was up
    window_early: np.ndarray = None  # early count of each whole window
    window_open: np.ndarray = None   # the lines stayed open through that window
    window_edges: np.ndarray = None  # divider edges that the detector counted in it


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
# With the filters shorted the ring sees the tuning current as it is. The fine current crosses
# R_f either way, so the fine path adds its share whether the filters are open or not; the ring's
# table holds the fine current at vmid with its R_f, so the path carries the move from vmid.
@numba.njit(cache=False)
def _current(word, vp, ring, line):
    i_base, dac, vp_start, vp_step, fine, log_start, log_step, log_f = ring
    open_, held, fast, fine_fast = line
    fine_now = _uniform(vp, vp_start, vp_step, fine)
    now = dac[word] + fine_now
    moved = fine_now - _uniform(0.0, vp_start, vp_step, fine)
    if open_ > 0.0:
        return i_base + (1.0 - fast) * held + fast * now + fine_fast * moved
    return i_base + now + fine_fast * moved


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


# LOCK DETECTOR
# Windows of WINDOW reference cycles. A window is exact when the divider edges counted
# through the synchroniser number its reference edges, and balanced when its early count
# lies within `balance` of half. Lock is declared on DECLARE_WINDOWS exact and balanced
# windows in a row, and lost on a window that is not exact or on LOSS_WINDOWS far windows
# in a row.

@numba.njit(cache=False)
def _detect(detector, early, balance, far):
    """One rising edge; returns (locked after it, whether it drops lock, the early count of a
    window that ends here or -1, and its divider count)."""
    increment = (detector[D_SYNC2] - detector[D_PREVIOUS]) & 3
    detector[D_PREVIOUS] = detector[D_SYNC2]
    detector[D_SYNC2] = detector[D_SYNC1]
    detector[D_SYNC1] = detector[D_SAMPLE]
    count = detector[D_EARLY] + early
    edges = detector[D_EDGES] + increment
    if detector[D_CYCLE] < WINDOW - 1:
        detector[D_CYCLE] += 1
        detector[D_EARLY] = count
        detector[D_EDGES] = edges
        return detector[D_LOCKED] == 1, False, -1, edges

    detector[D_CYCLE] = 0
    detector[D_EARLY] = 0
    detector[D_EDGES] = 0
    if detector[D_PRIMED] == 0:
        # the first window after the loop's release holds the divider's start
        detector[D_PRIMED] = 1
        return detector[D_LOCKED] == 1, False, -1, WINDOW
    exact = edges == WINDOW
    balanced = abs(count - HALF_WINDOW) <= balance
    far_off = count <= far or count >= WINDOW - far
    detector[D_GOOD] = detector[D_GOOD] + 1 if exact and balanced else 0
    detector[D_FAR] = detector[D_FAR] + 1 if far_off else 0
    dropping = False
    if detector[D_LOCKED] == 1:
        if not exact or detector[D_FAR] >= LOSS_WINDOWS:
            dropping = True
            detector[D_LOCKED] = 0
            detector[D_GOOD] = 0
            detector[D_FAR] = 0
    elif detector[D_GOOD] >= DECLARE_WINDOWS:
        detector[D_LOCKED] = 1
        detector[D_FAR] = 0
    return detector[D_LOCKED] == 1, dropping, count, edges


@numba.njit(cache=False)
def detector_state(locked=False):
    """Detector state at a window's start; locked starts it as if lock had just been declared."""
    detector = np.zeros(11, dtype=np.int64)
    # the synchroniser as it stands after a divider edge a cycle, so no edge is lost at the start
    detector[D_PREVIOUS] = 1
    detector[D_SYNC2] = 2
    detector[D_SYNC1] = 3
    if locked:
        detector[D_LOCKED] = 1
        detector[D_GOOD] = DECLARE_WINDOWS
        detector[D_PRIMED] = 1
    return detector


def lock_flags(early, edges, balance=8, far=4, locked=False):
    """Lock flag after each rising edge for early decisions and the divider edges counted
    between consecutive falling edges, as the logic's detector takes them."""
    early = np.asarray(early)
    edges = np.asarray(edges)
    if early.shape != edges.shape or early.ndim != 1:
        raise ValueError("early and edges need one value a cycle each")
    if np.any((early != 0) & (early != 1)) or np.any(edges < 0) or np.any(edges != np.round(edges)):
        raise ValueError("early must be 0 or 1, and edges a count")
    detector = detector_state(locked)
    total = 0
    flags = np.zeros(early.size, dtype=np.int64)
    for k in range(early.size):
        flags[k] = 1 if _detect(detector, int(early[k]), balance, far)[0] else 0
        total += int(edges[k])
        detector[D_SAMPLE] = total & 3
    return flags


# EVENT LOOP

@numba.njit(cache=False)
def _run(cycles, f_ref, n_div, ref_shift, r_p, c_r, icp_ratio, icp_fixed, dn_mismatch,
         pfd_reset, bb_offset, step_pull, step_track, integral, fine_bits,
         level, residue, vp, phase, ring, line_pole, line_fast, fine_fast, open_held, drift_times, drift_scales,
         ring_jitter, ref_jitter, seed, nodes, weights, balance, far, locked_start, unlock_start, unlock_end,
         out_time, out_error, out_vp, out_word, out_frequency, out_locked, out_window, out_open, out_edges):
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

    # logic's lock sequence: the flag opens the lines and sets the tracking Ki, and the
    # accumulator takes the level that the ring sees on the edge where lock drops
    detector = detector_state(locked_start)
    locked = locked_start
    shorted = not locked
    seen = level << SEEN_SHIFT
    div_edges = 0
    drops = 0
    locked_slips = 0
    windows = 0
    whole = locked
    if locked and line_pole > 0.0:
        line = (1.0, held, line_fast, fine_fast)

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
            div_edges += 1
            if down:
                if reset_at == infinity:
                    slips += 1
                    if locked:
                        locked_slips += 1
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
            detector[D_SAMPLE] = div_edges & 3
            if not locked or line_pole <= 0.0:
                line = (0.0, held, line_fast, fine_fast)
            elif shorted:
                # the lines open holding the tuning current of this moment, moved by the charge
                # that the shorts leave on them, which drains with the filters' pole
                held = _tuning(word, vp, ring) + open_held
                line = (1.0, held, line_fast, fine_fast)
            shorted = not locked
            fall_at = infinity
            continue

        # REFERENCE RISING EDGE
        error = n_div * k - phase
        out_time[k] = t
        out_error[k] = error
        out_vp[k] = vp
        out_word[k] = word
        out_frequency[k] = scale * _frequency(word, vp, ring, line)

        # line filters, their held current moved once a cycle while open
        if line_pole > 0.0 and not shorted:
            held = _tuning(word, vp, ring) + (held - _tuning(word, vp, ring)) * hold
            line = (1.0, held, line_fast, fine_fast)

        # lock detector on the bit retimed on the last falling edge
        forced = unlock_start <= k < unlock_end
        now_locked, dropping, count, edges = _detect(detector, 1 if early == 1 else 0, balance, far)
        if forced:
            dropping = locked
            now_locked = False
            detector[D_LOCKED] = 0
            detector[D_GOOD] = 0
        elif dropping:
            drops += 1
        if count >= 0:
            out_window[windows] = count
            out_open[windows] = 1 if whole else 0
            out_edges[windows] = edges
            windows += 1
            whole = now_locked

        # accumulator, or the lines' own level on the edge that shorts them
        before = level
        gap = before - (seen >> SEEN_SHIFT)
        if dropping and line_pole > 0.0:
            level = (seen >> SEEN_SHIFT) + (gap >> FAST_SHIFT)
        elif integral and early >= 0:
            step = step_track if locked else step_pull
            level = level - step if early == 1 else level + step
            if count >= 0 and not locked and edges != WINDOW:
                level += (WINDOW - edges) * (STEER_CODES << FRACTION_BITS)
            level = min(max(level, 0), LEVEL_MAX)
        if shorted:
            seen = before << SEEN_SHIFT
        else:
            seen += SEEN_GAIN * gap
        locked = now_locked
        whole = whole and locked
        out_locked[k] = 1 if locked else 0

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

    return slips, level, residue, word, vp, drops, locked_slips, windows


# PYTHON SIDE

def lock_state(params):
    """Accumulator at the ring's lock code, vp at vmid, no phase error, lock flagged."""
    code = params.ring.lock_code(params.f_out)
    return State(level=int(round(code * (1 << FRACTION_BITS))), locked=True)


def simulate(params, cycles, ref_shift=None, state=None, drift=None, unlock=None):
    """Run the loop for a number of reference cycles.

    ref_shift: seconds by which each reference edge is early (leads).
    drift: (times, factors), a piecewise-linear multiplier on the ring frequency.
    unlock: (first cycle, cycles) over which the lock flag is held low, dropping it at the first.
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

    if unlock is None:
        unlock = (cycles, 0)
    if (len(unlock) != 2 or any(isinstance(v, bool) or int(v) != v for v in unlock)
            or unlock[0] < 0 or unlock[1] < 0):
        raise ValueError(f"unlock needs a first cycle and a count, got {unlock!r}")
    unlock_start, unlock_end = int(unlock[0]), int(unlock[0]) + int(unlock[1])

    ring = params.ring
    fine_bits = params.fine_bits
    tables = ring_tables(ring, fine_bits)
    word = level >> (FRACTION_BITS - fine_bits)
    phase = -float(ring.frequency(word / (1 << fine_bits), vp)) * drift_scales[0] * 0.5 * period - error

    out = [np.zeros(cycles) for _ in range(3)] + [np.zeros(cycles, dtype=np.int64), np.zeros(cycles)]
    flags = [np.zeros(cycles, dtype=np.int64)] + [np.zeros(cycles // WINDOW + 1, dtype=np.int64) for _ in range(3)]
    open_held = opening_current(params, word / (1 << fine_bits), vp)
    step_pull = int(round(params.ki_pull * (1 << FRACTION_BITS)))
    step_track = int(round(params.ki_track * (1 << FRACTION_BITS)))
    slips, _, _, _, _, drops, locked_slips, windows = _run(
        cycles, params.f_ref, params.n_div, ref_shift, params.r_p, params.c_r,
        params.icp_ratio, params.icp_fixed, params.dn_mismatch, params.pfd_reset,
        params.bb_offset, step_pull, step_track, params.integral, fine_bits, level, residue, vp, phase, tables,
        params.line_pole, params.line_fast, params.fine_fast, open_held, drift_times, drift_scales,
        params.ring_jitter, params.ref_jitter, params.seed, _NODES, _WEIGHTS,
        params.balance_window, params.far_window, bool(state.locked), unlock_start, unlock_end, *out, *flags)
    time, error_ui, vp_out, word_out, frequency = out
    return Run(time=time, error_ui=error_ui, error_s=error_ui / params.f_out, vp=vp_out,
               code=(word_out >> fine_bits).astype(float), word=word_out, frequency=frequency,
               slips=int(slips), params=params, locked=flags[0], drops=int(drops),
               locked_slips=int(locked_slips), window_early=flags[1][:windows],
               window_open=flags[2][:windows].astype(bool), window_edges=flags[3][:windows])


def opening_current(params, code, vp=0.0):
    """The held current's move that gives the ring params.open_step as the lines open at code.

    Behind the open filters a held move dI reaches the ring as (1 - line_fast) dI, and
    d ln f = alpha dI / I."""
    if params.open_step == 0.0 or params.line_pole <= 0.0:
        return 0.0
    ring = params.ring
    return params.open_step * ring.current(code, vp) / (ring.alpha(code, vp) * (1.0 - params.line_fast))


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
               slips=run.slips, params=params, locked=run.locked[lead:], drops=run.drops,
               locked_slips=run.locked_slips, window_early=run.window_early, window_open=run.window_open,
               window_edges=run.window_edges)
