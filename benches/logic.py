#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import multiprocessing
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numba
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import common  # noqa: E402
from model import fit as model_fit  # noqa: E402
from model import params as model_params  # noqa: E402
from model.loop import _NODES, _WEIGHTS, _advance, _crossing, _current, _frequency, _tuning, ring_tables  # noqa: E402

# The ring's line filters as the model's kernel takes them: shorted, as outside lock
SHORTED = (0.0, 0.0, 0.0, 0.0)

ROOT = common.ROOT
RTL = [ROOT / "rtl" / f"rentrack_{name}.sv" for name in ("integral", "band_search", "drift", "registers",
                                                          "lock_detect", "line_control", "sequencer", "logic")]
RESET_SOURCES = [*RTL, ROOT / "rtl" / "rentrack_loop_logic.sv", ROOT / "tests" / "rtl" / "tb_rentrack_reset.sv"]

# LOOP MODEL SETTINGS
F_REF = 40e6
TABLE_MHZ = 640.0            # the ring table's frequency at code 512, vp at vmid
ROOM_C = 27.0
DEAD_BAND = 0.015            # FVC sign is only guaranteed outside +-1.5%
MID_CODE = 512
FULL_CODE = 1023
FINE_STEPS = 8               # DAC words a code, from the fine bits
FULL_WORD = FINE_STEPS * (FULL_CODE + 1) - 1
BANDS = 16

# FVC conversion: each input divided by 2, 8 periods of each, then the comparator
FVC_OVERHEAD_CYCLES = 4
FVC_PERIODS = 16

# Code left by the search, 32 to 68% of the span, and the drift flag's 20% ends
SEARCH_CODE_LOW = 0.32 * 1024
SEARCH_CODE_HIGH = 0.68 * 1024
DRIFT_LOW = 204
DRIFT_HIGH = 819

LOCK_CYCLES = 30000
RAMP_CYCLES = 400000         # 10 ms from one temperature end to the other, as the specification ramps
DRIFT_RAMP_CYCLES = 100000
DRIFT_RAMP_CODE = 850
LOCK_ERROR_UI = 0.05

# Lock detector windows
WINDOW = 64
LOSS_WINDOWS = 8             # far windows in a row that lose lock, as the logic and model.loop have it
UNLOCKED_WINDOWS = 50        # the flag held low on a ring out of reach
NOISY_WINDOWS = 200          # the flag held high with the ring's and the detectors' noise
DROP_AT = 0.75               # share of the ramp done when the slip comes
DROP_LIMIT = 0.1             # frequency step at the lines' short, a share of the code's lead

# Noise from the model bench's estimate at tt, white frequency noise on the ring
RING_JITTER = 0.96e-12       # s rms a ring period
EDGE_JITTER = 0.5e-12        # s rms on the detectors' edges, the top of 0.2 to 0.5 ps
NOISE_SEED = 7

# Sequencer waits in reference cycles; a wake is timed from the edge that takes the write
BIAS_CYCLES = 480
FAST_START_CYCLES = 440      # from the start of a cold start's bias wait
RING_CYCLES = 16
WAKE_RING_CYCLES = 12
RELEASE_CYCLES = 2
ENABLE_DELAY = 2             # the state leaving off, then the registered enables

# REGISTER MAP
CONTROL, DIVIDE, KI, LOCK, BAND, STATUS, BAND_READ, CODE_HIGH, CODE_LOW = range(9)
LOCKED, CAL_FAIL, TIMED_OUT, DRIFT_BIT, CODES_VALID, REFUSED, BUSY, LOST = range(8)
RESET_KI = 0x44             # Ki 1/16 in pull-in and in lock
ENABLE = 0x01
STANDBY = 0x02
BAND_OVERRIDE = 0x08

OUTPUT_FIELDS = ("band", "code", "fine", "thermometer_ok", "swallow", "bias_enable", "fast_start", "ring_enable",
                 "divider_reset", "loop_enable", "fvc_enable", "fvc_start", "read_data", "ki_shift", "line_short")
OUTPUT_LINE = re.compile(r"^@ (.*)$")
RESET_LINE = re.compile(r"^reset_unknowns = (\d+)\s*$", re.M)
CHECKS_LINE = re.compile(r"^reset_checks = (\d+)\s*$", re.M)


# RING PARAMETER SETS

@dataclass(frozen=True)
class RingSet:
    """The loop model's ring, pump and line filters at one corner's fitted values."""

    name: str
    alpha: float
    gain: float          # loop gain K
    ratios: tuple        # adjacent band ratios, band 0 to band 1 first
    anchor: tuple        # (band, MHz) at code 512 and 27 C
    drift: float         # share of f gained at fixed codes from -40 to 125 C
    line_pole: float     # Hz
    line_fast: float     # share of a tuning current step that passes the filters at once
    fine_fast: float     # fine input's fast path, a share of its full gain

    def describe(self):
        low, high = min(self.ratios), max(self.ratios)
        ratios = f"{low:.2f}" if low == high else f"{low:.2f} to {high:.2f}"
        return (f"{self.name}: alpha {self.alpha:.3f}, K {self.gain:.3f}, band ratios {ratios}, band "
                f"{self.anchor[0]} at {self.anchor[1]:.0f} MHz (code 512, 27 C), drift {self.drift * 100:+.1f}% "
                f"from -40 to 125 C, line pole {self.line_pole:.0f} Hz, {self.line_fast * 100:.1f}% past the "
                f"filters, fine fast path {self.fine_fast * 100:.0f}%")


# The slow corner's lock range lies on bands 11 to 14, where the binary band capacitors
# step 10 to 17% of f; the drift's sign follows the ring at each corner (ss gains hot).
TYPICAL = RingSet("typical", 0.743, 0.248, (1.07,) * 15, (9, 637.0), -0.030, 122.0, 0.026, 1.00)
SLOW = RingSet("slow", 0.676, 0.207,
               (1.07, 1.07, 1.08, 1.08, 1.08, 1.09, 1.09, 1.10, 1.10, 1.10, 1.12, 1.17, 1.10, 1.15, 1.14),
               (11, 613.0), 0.092, 126.0, 0.027, 0.93)
FAST = RingSet("fast", 0.754, 0.272, (1.07,) * 15, (5, 649.0), -0.068, 135.0, 0.026, 1.07)
RING_SETS = (TYPICAL, SLOW, FAST)


# PARSERS

@dataclass
class Outputs:
    band: int
    code: int
    fine: int
    thermometer_ok: int
    swallow: int
    bias_enable: int
    fast_start: int
    ring_enable: int
    divider_reset: int
    loop_enable: int
    fvc_enable: int
    fvc_start: int
    read_data: int
    ki_shift: int
    line_short: int
    known: bool


def parse_outputs(line):
    """One harness line; an unknown bit reads as -1 and clears known."""
    if line.startswith("@ "):
        words = line[2:].split()
        if len(words) == len(OUTPUT_FIELDS) and "".join(words).isdigit():
            return Outputs(*map(int, words), known=True)
    match = OUTPUT_LINE.match(line.rstrip("\n"))
    if not match:
        raise common.BenchError(f"not a harness line: {line!r}")
    words = match.group(1).split()
    if len(words) != len(OUTPUT_FIELDS):
        raise common.BenchError(f"harness line has {len(words)} fields, wants {len(OUTPUT_FIELDS)}: {line!r}")
    if all(word.isdigit() for word in words):
        return Outputs(*map(int, words), known=True)
    values = []
    known = True
    for word in words:
        if re.fullmatch(r"\d+", word):
            values.append(int(word))
        elif re.fullmatch(r"[0-9xXzZ]+", word) and re.search(r"[xXzZ]", word):
            values.append(-1)
            known = False
        else:
            raise common.BenchError(f"garbled field {word!r} in {line!r}")
    return Outputs(*values, known=known)


def reset_unknowns(log):
    """Unknown outputs after reset, from the reset test's log."""
    found = RESET_LINE.findall(log)
    checks = CHECKS_LINE.findall(log)
    if len(found) != 1 or len(checks) != 1:
        raise common.BenchError("reset test log lacks one reset_unknowns and one reset_checks line")
    if int(checks[0]) == 0:
        raise common.BenchError("reset test sampled no outputs")
    return int(found[0])


def fvc_faster(divided_hz, reference_hz, dead_band=DEAD_BAND, inside="wrong"):
    """FVC sign: correct outside the dead band; inside it, as inside says.

    The comparator is only guaranteed outside +-dead_band. Cases run with the
    wrong sign there, the worst case for the search, and the 660/726 MHz case
    also with the right one, which is the path through the fifth decision.
    """
    if not (divided_hz > 0 and reference_hz > 0):
        raise common.BenchError("FVC needs two positive frequencies")
    if inside not in ("wrong", "right"):
        raise common.BenchError(f"dead band answer must be wrong or right, not {inside!r}")
    error = divided_hz / reference_hz - 1.0
    if abs(error) < dead_band and inside == "wrong":
        return error <= 0.0
    return error > 0.0


def drift_mismatches(codes, flags, margin=3, lag=2):
    """Cycles where the flag disagrees with a code held clearly inside or outside the top fifth.

    The flag follows the accumulator's integer part a cycle late while the DAC
    code dithers by one, so a code counts only when it has stayed at least
    margin codes from the limit for lag cycles.
    """
    codes = np.asarray(codes)
    flags = np.asarray(flags)
    if codes.shape != flags.shape or codes.ndim != 1:
        raise common.BenchError("drift check needs equal code and flag records")
    high = codes >= DRIFT_HIGH + margin
    low = (codes <= DRIFT_HIGH - margin) & (codes >= DRIFT_LOW + margin)
    held_high = high.copy()
    held_low = low.copy()
    for shift in range(1, lag + 1):
        held_high[shift:] &= high[:-shift]
        held_low[shift:] &= low[:-shift]
        held_high[:shift] = False
        held_low[:shift] = False
    return int(np.sum(held_high & (flags == 0))), int(np.sum(held_low & (flags == 1)))


def fvc_cycles(divided_hz, reference_hz):
    """Reference cycles from start to done for one conversion."""
    return FVC_OVERHEAD_CYCLES + FVC_PERIODS + math.ceil(FVC_PERIODS * reference_hz / divided_hz)


def model_search(frequency, n_div, f_ref, inside="wrong"):
    """The model's band search on a ring given as frequency(band, code) in Hz, with the FVC's sign.

    Returns (band, cal_fail, trials), where trials lists each conversion's (band, code).
    """
    trials = []

    def faster(band, code):
        trials.append((band, code))
        return fvc_faster(frequency(band, code) / n_div, f_ref, inside=inside)

    band, failed = model_fit.band_search(faster)
    return band, failed, trials


def search_mismatch(rtl, model):
    """What differs between the logic's search and the model's, each (band, cal_fail, trials); empty if nothing."""
    band, failed, trials = rtl
    model_band, model_failed, model_trials = model
    if list(trials) != list(model_trials):
        return f"search tried {format_trials(trials)}, the model {format_trials(model_trials)}"
    if (band, bool(failed)) != (model_band, bool(model_failed)):
        return (f"search left band {band}{' with cal_fail' if failed else ''}, the model band {model_band}"
                f"{' with cal_fail' if model_failed else ''}")
    return ""


def format_trials(trials):
    return " ".join(f"{band}/{code}" for band, code in trials) or "nothing"


# RING AND LOOP

class BandPlan:
    """Band b at code 512 runs at TABLE_MHZ times its scale; adjacent bands differ by ratios[b]."""

    def __init__(self, ratios=TYPICAL.ratios, anchor=TYPICAL.anchor, drift=TYPICAL.drift):
        if len(ratios) != BANDS - 1 or min(ratios) <= 1.0:
            raise ValueError(f"a band plan needs {BANDS - 1} ratios above 1")
        self.ratios = tuple(ratios)
        self.steps = np.concatenate(([0.0], np.cumsum(np.log(ratios))))
        self.drift = drift
        band, mhz = anchor
        self.offset = math.log(mhz / TABLE_MHZ) - self.steps[band]

    @classmethod
    def for_set(cls, ring_set):
        return cls(ring_set.ratios, ring_set.anchor, ring_set.drift)

    @classmethod
    def with_band_at(cls, ratio, band, mhz, temp, drift=TYPICAL.drift):
        """Equal ratios, with band at mhz (code 512) at temp."""
        plan = cls((ratio,) * (BANDS - 1), (band, mhz), drift)
        plan.offset -= math.log(plan.temperature_factor(temp))
        return plan

    def temperature_factor(self, temp):
        return 1.0 + self.drift * (temp - ROOM_C) / 165.0

    def scale(self, band, temp, factor=1.0):
        return math.exp(self.offset + self.steps[band]) * self.temperature_factor(temp) * factor


S_TIME, S_PHASE, S_THRESHOLD, S_VP, S_IUP, S_IDOWN, S_RESET, S_TOTAL, S_LAST, S_HELD = range(10)
I_UP, I_DOWN, I_SLIPS, I_EDGES, I_STARTED, I_FALL_EDGES, I_OPEN = range(7)


@numba.njit(cache=False)
def _run_to(t_end, fs, flags, word, scale, n_div, ring_on, divider_on, loop_on,
            r_p, c_r, icp_ratio, pfd_reset, ring, line, nodes, weights):
    tau = r_p * c_r
    while True:
        # next event: PFD reset, divider edge or the end of the interval
        t = fs[S_TIME]
        up = flags[I_UP] == 1
        down = flags[I_DOWN] == 1
        pump = (fs[S_IUP] if up else 0.0) - (fs[S_IDOWN] if down else 0.0)
        v_inf = pump * r_p
        vp = fs[S_VP]
        reset_at = fs[S_RESET]
        resetting = reset_at <= t_end
        next_at = reset_at if resetting else t_end
        h = next_at - t
        if h < 0.0:
            h = 0.0
        edge = False
        if ring_on and divider_on and fs[S_PHASE] >= fs[S_THRESHOLD]:
            # an edge made due by a kick or the ring's noise
            h = 0.0
            edge = True
        elif ring_on and h > 0.0:
            gained = _advance(h, word, vp, v_inf, tau, scale, ring, line, nodes, weights)
            if divider_on and fs[S_PHASE] + gained >= fs[S_THRESHOLD]:
                target = fs[S_THRESHOLD] - fs[S_PHASE]
                h = _crossing(target, h, word, vp, v_inf, tau, scale, ring, line, nodes, weights)
                fs[S_TOTAL] += target
                fs[S_PHASE] = fs[S_THRESHOLD]
                edge = True
            else:
                fs[S_TOTAL] += gained
                if divider_on:
                    fs[S_PHASE] += gained
        if edge:
            # DIVIDER RISING EDGE
            fs[S_LAST] = fs[S_THRESHOLD]
            fs[S_THRESHOLD] += n_div
            fs[S_VP] = v_inf + (vp - v_inf) * math.exp(-h / tau)
            fs[S_TIME] = t + h
            flags[I_EDGES] += 1
            flags[I_STARTED] = 1
            if loop_on:
                if down:
                    if fs[S_RESET] == math.inf:
                        flags[I_SLIPS] += 1
                else:
                    flags[I_DOWN] = 1
                    fs[S_IDOWN] = icp_ratio * _current(word, fs[S_VP], ring, line)
                    if up:
                        fs[S_RESET] = fs[S_TIME] + pfd_reset
            continue
        fs[S_VP] = v_inf + (vp - v_inf) * math.exp(-h / tau)
        fs[S_TIME] = next_at
        if resetting:
            flags[I_UP] = 0
            flags[I_DOWN] = 0
            fs[S_RESET] = math.inf
            continue
        return


@numba.njit(cache=False)
def _cycle(fs, flags, t_fall, t_next, word_old, word_new, open_new, scale, n_old, n_new,
           running_old, loop_old, ring_new, divider_new, loop_new,
           r_p, c_r, icp_ratio, pfd_reset, hold, fast, fine_fast, ring_jitter, noise, period,
           ring, nodes, weights):
    """Reference rising edge, then the cycle up to the next one; returns (early, error UI)."""
    # RISING EDGE, SEEN BY THE OLD SETTINGS
    early = 0
    error = math.nan
    if running_old and flags[I_STARTED] == 1:
        since = fs[S_PHASE] - fs[S_LAST]
        if since < 0.5 * n_old:
            early = 1
            error = -since
        else:
            error = n_old - since

    # line filters, their held current moved once a cycle
    tuning = _tuning(word_old, fs[S_VP], ring)
    if flags[I_OPEN] == 1:
        fs[S_HELD] = tuning + (fs[S_HELD] - tuning) * hold
    else:
        fs[S_HELD] = tuning
    line = (float(flags[I_OPEN]), fs[S_HELD], fast, fine_fast)

    if loop_old:
        if flags[I_UP] == 1:
            if fs[S_RESET] == math.inf:
                flags[I_SLIPS] += 1
        else:
            flags[I_UP] = 1
            fs[S_IUP] = icp_ratio * _current(word_old, fs[S_VP], ring, line)
            if flags[I_DOWN] == 1:
                fs[S_RESET] = fs[S_TIME] + pfd_reset

    # ring's white frequency noise, as a phase step each reference period
    if ring_jitter > 0.0 and ring_new:
        f = scale * _frequency(word_old, fs[S_VP], ring, line)
        jump = ring_jitter * f * math.sqrt(f * period) * noise
        fs[S_TOTAL] += jump
        fs[S_PHASE] += jump

    # SETTINGS REGISTERED ON THIS EDGE
    # A divider held in reset restarts its count from the edge that releases it.
    if not loop_new:
        flags[I_UP] = 0
        flags[I_DOWN] = 0
        fs[S_RESET] = math.inf
    if not (ring_new and divider_new) or not running_old:
        fs[S_PHASE] = 0.0
        fs[S_LAST] = 0.0
        fs[S_THRESHOLD] = n_new
        flags[I_STARTED] = 0
    elif n_new != n_old:
        fs[S_THRESHOLD] = fs[S_LAST] + n_new
        if fs[S_THRESHOLD] <= fs[S_PHASE]:
            fs[S_THRESHOLD] = fs[S_PHASE] + n_new

    # DAC word and line switches move on the falling edge
    running = ring_new and divider_new
    _run_to(t_fall, fs, flags, word_old, scale, n_new, ring_new, running, loop_new,
            r_p, c_r, icp_ratio, pfd_reset, ring, line, nodes, weights)
    flags[I_FALL_EDGES] = flags[I_EDGES]
    if open_new and flags[I_OPEN] == 0:
        fs[S_HELD] = _tuning(word_old, fs[S_VP], ring)
    flags[I_OPEN] = 1 if open_new else 0
    line = (float(flags[I_OPEN]), fs[S_HELD], fast, fine_fast)
    _run_to(t_next, fs, flags, word_new, scale, n_new, ring_new, running, loop_new,
            r_p, c_r, icp_ratio, pfd_reset, ring, line, nodes, weights)
    return early, error


class LoopModel:
    """Ring, divider, PFD, pump, filter and the ring's line filters of model.loop, one reference cycle a call."""

    def __init__(self, ring_set=TYPICAL):
        self.use(ring_set)
        self.reset()

    def use(self, ring_set):
        self.ring_set = ring_set
        nominal = model_params.nominal(alpha=ring_set.alpha, k=ring_set.gain, n_div=16, f_ref=F_REF)
        self.params = nominal
        self.table = nominal.ring
        self.tables = ring_tables(self.table, nominal.fine_bits)
        self.hold = math.exp(-2.0 * math.pi * ring_set.line_pole / F_REF)

    def reset(self, f_ref=F_REF, plan=None, temp=ROOM_C, ring_set=None):
        if ring_set is not None and ring_set is not self.ring_set:
            self.use(ring_set)
        self.f_ref = f_ref
        self.plan = plan or BandPlan.for_set(self.ring_set)
        self.temp = temp
        self.factor = 1.0
        self.divider_held = False
        self.fs = np.array([0.0, 0.0, 16.0, 0.0, 0.0, 0.0, math.inf, 0.0, 0.0, 0.0])
        self.flags = np.zeros(7, dtype=np.int64)
        self.edges_sent = 0
        self.time = 0.0
        self.word = FINE_STEPS * MID_CODE
        self.n_div = 16
        self.running = False
        self.loop = False
        self.ring_jitter = 0.0
        self.edge_jitter = 0.0
        self.random = None

    def add_noise(self, ring_jitter, edge_jitter, seed):
        """Ring period jitter and detector edge jitter in s rms, drawn from seed."""
        self.ring_jitter = ring_jitter
        self.edge_jitter = edge_jitter
        self.random = np.random.default_rng(seed)

    def kick(self, cycles):
        """Ring phase pushed ahead by cycles of the ring at once."""
        self.fs[S_PHASE] += cycles
        self.fs[S_TOTAL] += cycles

    def scale(self, band):
        return self.plan.scale(band, self.temp, self.factor)

    def frequency(self, band, code, vp=0.0):
        """Ring frequency in Hz at the present temperature and factor, lines shorted."""
        return float(self.table.frequency(code, vp)) * self.scale(band)

    def needed_code(self, band, target_hz):
        """Fractional code that puts band at target_hz with vp at vmid; inf outside the DAC."""
        try:
            return self.table.lock_code(target_hz / self.scale(band))
        except ValueError:
            return math.inf

    @property
    def lines_open(self):
        return self.flags[I_OPEN] == 1

    def line(self):
        return (float(self.flags[I_OPEN]), float(self.fs[S_HELD]), self.ring_set.line_fast, self.ring_set.fine_fast)

    def ring_now(self, band, shorted=False):
        """Ring frequency in Hz with the word and vp in force, through the lines or past them."""
        line = SHORTED if shorted else self.line()
        return _frequency(self.word, float(self.fs[S_VP]), self.tables, line) * self.scale(band)

    def seen_code(self):
        """Code at which the shorted ring runs as the ring now runs with vp at vmid."""
        frequency = _frequency(self.word, 0.0, self.tables, self.line())
        codes = np.arange(FULL_CODE + 1)
        return float(np.interp(frequency, self.table.frequency(codes), codes))

    def step(self, out, n_div):
        """From this rising edge to the next; returns (early, error UI)."""
        period = 1.0 / self.f_ref
        ring_on = out.ring_enable == 1
        divider_on = out.divider_reset == 0 and not self.divider_held
        loop_on = out.loop_enable == 1
        word = min(max(FINE_STEPS * out.code + out.fine, 0), FULL_WORD)
        noise, shift = 0.0, 0.0
        if self.random is not None:
            noise, shift = self.random.standard_normal(2)
        early, error = _cycle(
            self.fs, self.flags, self.time + 0.5 * period, self.time + period + self.edge_jitter * shift,
            self.word, word, out.line_short == 0, self.scale(out.band), self.n_div, n_div,
            self.running, self.loop, ring_on, divider_on, loop_on,
            self.params.r_p, self.params.c_r, self.params.icp_ratio, self.params.pfd_reset,
            self.hold, self.ring_set.line_fast, self.ring_set.fine_fast, self.ring_jitter, noise, period,
            self.tables, _NODES, _WEIGHTS)
        self.time += period
        self.word = word
        self.n_div = n_div
        self.running = ring_on and divider_on
        self.loop = loop_on
        return early, error

    def new_edges(self):
        """Divider edges up to the last falling edge since the last call, modulo four.

        The lock detector samples its count on the falling edge, half a period from the
        divider edges in lock, so the edges are split there, not at the rising edge they
        straddle. Its counter has two bits, so four edges leave it as none do.
        """
        count = int(self.flags[I_FALL_EDGES])
        edges, self.edges_sent = count - self.edges_sent, count
        return edges % 4

    @property
    def total_cycles(self):
        return self.fs[S_TOTAL]

    @property
    def slips(self):
        return int(self.flags[I_SLIPS])

class Fvc:
    """Conversion timing and sign of the FVC and comparator."""

    def __init__(self):
        self.reset()

    def reset(self, inside="wrong"):
        self.inside = inside
        self.done = 0
        self.faster = 0
        self.ends = None
        self.started_total = 0.0
        self.started_time = 0.0
        self.longest = 0
        self.conversions = 0
        self.length = 0
        self.inside_dead_band = 0
        self.trials = []
        self.n_div = 16

    def step(self, cycle, out, loop):
        if out.fvc_start == 1 and out.fvc_enable == 1:
            self.conversions += 1
            # every search starts on band 8 at mid-code, and no later trial is there
            if (out.band, out.code) == (8, MID_CODE):
                self.trials = []
            self.trials.append((out.band, out.code))
            self.n_div = loop.n_div
            self.done = 0
            self.ends = None
            self.started_total = loop.total_cycles
            self.started_time = loop.time
            self.length = 0
            if loop.running:
                divided = loop.frequency(out.band, out.code + out.fine / FINE_STEPS) / loop.n_div
                self.length = fvc_cycles(divided, loop.f_ref)
                self.ends = cycle + self.length
        if self.ends is not None and not loop.running:
            self.ends = None
        if self.ends is not None and cycle >= self.ends:
            elapsed = loop.time - self.started_time
            divided = (loop.total_cycles - self.started_total) / elapsed / loop.n_div
            self.faster = int(fvc_faster(divided, loop.f_ref, inside=self.inside))
            self.inside_dead_band += abs(divided / loop.f_ref - 1.0) < DEAD_BAND
            self.done = 1
            self.longest = max(self.longest, self.length)
            self.ends = None


# HARNESS

HARNESS = r"""`timescale 1ns / 1ps

module logic_harness;

  localparam integer STDIN = 32'h8000_0000;

  logic        ref_clk = 1'b1;
  logic        rst_n = 1'b1;
  logic        write = 1'b0;
  logic [3:0]  address = 4'd5;
  logic [7:0]  write_data = 8'd0;
  logic        early = 1'b0;
  logic        div = 1'b0;
  logic        faster = 1'b0;
  logic        done = 1'b0;
  wire  [7:0]  read_data;
  wire  [3:0]  band;
  wire  [30:0] therm;
  wire  [4:0]  bin;
  wire  [2:0]  fine;
  wire  [2:0]  swallow;
  wire         bias_enable, fast_start, ring_enable, divider_reset, loop_enable, fvc_enable, fvc_start, line_short;

  rentrack_logic dut (
    .\ref (ref_clk),
    .rst_n(rst_n),
    .write(write),
    .address(address),
    .write_data(write_data),
    .read_data(read_data),
    .early(early),
    .div(div),
    .faster(faster),
    .done(done),
    .band(band),
    .therm(therm),
    .bin(bin),
    .fine(fine),
    .swallow(swallow),
    .bias_enable(bias_enable),
    .fast_start(fast_start),
    .ring_enable(ring_enable),
    .divider_reset(divider_reset),
    .loop_enable(loop_enable),
    .fvc_enable(fvc_enable),
    .fvc_start(fvc_start),
    .line_short(line_short)
  );

  integer fields, command;
  integer next_rst_n, next_write, next_address, next_data, next_early, next_faster, next_done, div_edges;
  integer ones;
  logic thermometer_ok;

  // The model answers after each falling edge; its inputs change 1 ns later and hold
  // over the next rising edge. Its divider edges follow as pulses of 2 ns high and 1 ns low.
  // The reset falls before the first clock edge, since the divider's edge counter, clocked by
  // div alone, leaves its unknown state only on that edge.
  initial begin
    #0.5 rst_n = 1'b0;
    #2 ref_clk = 1'b0;
    forever begin
      #1;
      ones = $countones(therm);
      thermometer_ok = (^therm !== 1'bx) && (therm == (31'h7fff_ffff >> (31 - ones)));
      $display("@ %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
               band, 32 * ones + bin, fine, thermometer_ok, swallow, bias_enable, fast_start, ring_enable,
               divider_reset, loop_enable, fvc_enable, fvc_start, read_data, dut.integral.ki_shift, line_short);
      $fflush();
      fields = $fscanf(STDIN, "%d %d %d %d %d %d %d %d %d", command, next_rst_n, next_write,
                       next_address, next_data, next_early, next_faster, next_done, div_edges);
      if (fields != 9 || command != 1 || div_edges < 0 || div_edges > 3)
        $finish;
      rst_n = next_rst_n[0];
      write = next_write[0];
      address = next_address[3:0];
      write_data = next_data[7:0];
      early = next_early[0];
      faster = next_faster[0];
      done = next_done[0];
      #1;
      repeat (div_edges) begin
        div = 1'b1;
        #2 div = 1'b0;
        #1;
      end
      #(10.5 - 3 * div_edges) ref_clk = 1'b1;
      #12.5 ref_clk = 1'b0;
    end
  end

endmodule
"""


class Harness:
    """rentrack_logic in vvp, one line each way per reference cycle over stdin and stdout."""

    def __init__(self, folder):
        self.folder = Path(folder).resolve()
        source = self.folder / "logic_harness.sv"
        source.write_text(HARNESS)
        image = self.folder / "logic_harness.vvp"
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "logic_harness", "-o", str(image),
                                   *map(str, RTL), str(source)],
                                  capture_output=True, text=True)
        (self.folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
        if compiled.returncode != 0:
            raise common.BenchError(f"iverilog failed, see {self.folder / 'compile.log'}")
        self.process = subprocess.Popen(["vvp", "-n", str(image)], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def read(self):
        while True:
            line = self.process.stdout.readline()
            if not line:
                code = self.process.wait(timeout=10)
                raise common.BenchError(f"vvp stopped (exit {code})")
            if line.startswith("@ "):
                return parse_outputs(line)

    def send(self, words):
        try:
            self.process.stdin.write("1 " + " ".join(map(str, map(int, words))) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError as exc:
            raise common.BenchError("vvp stopped reading") from exc

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("0 0 0 0 0 0 0 0 0\n")
                self.process.stdin.flush()
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=10)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()


# BENCH

# columns of the history a case keeps
H_CODE, H_STATUS, H_ERROR, H_TOTAL, H_TIME, H_SLIPS, H_BAND, H_LINE, H_EARLY, H_EDGES = range(10)


class Bench:
    def __init__(self, folder):
        self.harness = Harness(folder)
        self.loop = LoopModel()
        self.fvc = Fvc()
        self.cycle_count = 0
        self.total_cycles = 0
        self.rst_n = 0
        self.address = STATUS
        self.pending_write = None
        self.early = 0
        self.out = self.harness.read()
        self.status = 0
        self.history = []
        self.keep_history = False
        self.failures = []
        self.released = 0
        self.unknown_cycles = 0
        self.bad_thermometer = 0
        self.fast_start_cycles = 0
        self.stray_fast_start = 0
        self.temperature_ramp = None
        self.ring_set = TYPICAL
        self.ki = RESET_KI
        self.override = False
        self.line_mismatch = 0
        self.searches = 0
        self.search_due = None

    # CYCLE
    def cycle(self):
        out = self.out
        if self.temperature_ramp is not None:
            start, length, first, last = self.temperature_ramp
            progress = min(max((self.cycle_count - start) / length, 0.0), 1.0)
            self.loop.temp = first + (last - first) * progress
        n_div = out.swallow + 12 if out.swallow >= 0 else self.loop.n_div
        self.early, error = self.loop.step(out, n_div)
        self.fvc.step(self.cycle_count, out, self.loop)
        write, address, data = 0, self.address, 0
        if self.pending_write is not None:
            address, data = self.pending_write
            write = 1
            self.pending_write = None
        edges = self.loop.new_edges()
        self.harness.send((self.rst_n, write, address, data, self.early, self.fvc.faster, self.fvc.done, edges))
        self.cycle_count += 1
        self.total_cycles += 1
        out = self.out = self.harness.read()
        if self.rst_n and self.cycle_count > self.released + 2:
            self.unknown_cycles += not out.known
            self.bad_thermometer += out.known and out.thermometer_ok != 1
        # fast_start belongs to the bias wait alone, where the bias is on and the ring still off
        if out.fast_start == 1:
            self.fast_start_cycles += 1
            self.stray_fast_start += not (out.bias_enable == 1 and out.ring_enable == 0)
        if self.address == STATUS and not write and out.read_data >= 0:
            before = self.status
            self.status = out.read_data
            # the lines open with the lock flag, on the same edge
            self.line_mismatch += out.known and out.line_short != 1 - (self.status & 1)
            # a search just ended with a band or with cal_fail
            rose = self.status & ~before
            if (rose >> CODES_VALID) & 1 or (rose >> CAL_FAIL) & 1:
                self.search_due = self.cycle_count + 2
        if self.search_due == self.cycle_count:
            self.search_due = None
            self.compare_search()
        if self.keep_history:
            self.history.append((out.code, self.status, error, self.loop.total_cycles, self.loop.time,
                                 self.loop.slips, out.band, out.line_short, self.early, edges))
        return out

    def run(self, cycles):
        for _ in range(cycles):
            self.cycle()

    def write(self, address, value):
        self.pending_write = (address, value)
        self.cycle()
        self.cycle()

    def read(self, address):
        self.address = address
        self.cycle()
        value = self.out.read_data
        self.address = STATUS
        self.cycle()
        return value

    def bit(self, index):
        return (self.status >> index) & 1

    def wait_for(self, index, level, limit):
        """Cycles until a status bit reaches level, or None."""
        for count in range(limit):
            if self.bit(index) == level:
                return count
            self.cycle()
        return None

    def restart(self, f_ref=F_REF, plan=None, temp=ROOM_C, inside="wrong"):
        """Reset the logic and the models, and leave the logic off."""
        self.loop.reset(f_ref, plan, temp, self.ring_set)
        self.fvc.reset(inside)
        self.override = False
        self.search_due = None
        self.temperature_ramp = None
        self.history = []
        self.keep_history = False
        self.rst_n = 0
        self.run(4)
        self.rst_n = 1
        self.released = self.cycle_count
        self.run(2)

    def power_up(self, n_div):
        if self.ki != RESET_KI:
            self.write(KI, self.ki)
        self.write(DIVIDE, n_div)
        self.write(CONTROL, ENABLE)

    # CHECKS
    def check(self, condition, what):
        if not condition:
            self.failures.append(what)

    def case(self, name, body):
        """Run one case; returns (name, passed, report lines, cycles)."""
        self.failures = []
        self.line_mismatch = 0
        self.searches = 0
        self.unknown_cycles = 0
        self.bad_thermometer = 0
        self.fast_start_cycles = 0
        self.stray_fast_start = 0
        start = self.total_cycles
        began = time.time()
        try:
            note = body() or ""
        except common.BenchError:
            raise
        except Exception as exc:  # a broken case is a failed case, and the next one starts from reset
            self.failures.append(f"{type(exc).__name__}: {exc}")
            note = ""
        self.check(self.unknown_cycles == 0, f"unknown outputs in {self.unknown_cycles} cycles")
        self.check(self.bad_thermometer == 0, f"thermometer code broken in {self.bad_thermometer} cycles")
        self.check(self.stray_fast_start == 0, f"fast_start outside the bias wait in {self.stray_fast_start} cycles")
        self.check(self.line_mismatch == 0, f"line_short not the inverse of the lock flag in {self.line_mismatch} cycles")
        if self.searches:
            note += f"{', ' if note else ''}{self.searches} search{'es' if self.searches > 1 else ''} checked on the model"
        cycles = self.total_cycles - start
        verdict = "pass" if not self.failures else "FAIL"
        detail = f" ({'; '.join(self.failures)})" if self.failures else ""
        lines = [f"case {name}: {verdict}{detail}",
                 f"  {cycles} reference cycles, {cycles / self.loop.f_ref * 1e3:.3f} ms simulated,"
                 f" {time.time() - began:.1f} s{(', ' + note) if note else ''}"]
        return name, not self.failures, lines, cycles

    def at(self, ring_set, body, ki=RESET_KI):
        """A case body run on the loop model at ring_set, with ki written to the logic at power-up."""
        def run():
            self.ring_set = ring_set
            self.ki = ki
            return body()
        return run

    def compare_search(self):
        """The logic's last search against the model's decisions on the same ring."""
        if self.override or self.bit(TIMED_OUT):
            return
        loop = self.loop
        model = model_search(loop.frequency, self.fvc.n_div, loop.f_ref, self.fvc.inside)
        problem = search_mismatch((self.out.band, self.bit(CAL_FAIL), self.fvc.trials), model)
        self.searches += 1
        self.check(not problem, problem)

    # MEASURES
    def frequency_over(self, cycles):
        """Ring frequency averaged over the next cycles, in Hz."""
        first_total, first_time = self.loop.total_cycles, self.loop.time
        self.run(cycles)
        return (self.loop.total_cycles - first_total) / (self.loop.time - first_time)

    def settle_lock(self, target_hz, limit=LOCK_CYCLES):
        """Wait for lock; returns (cycles, locked frequency error in %, worst error UI)."""
        cycles = self.wait_for(LOCKED, 1, limit)
        if cycles is None:
            return None, math.nan, math.nan
        self.keep_history = True
        self.history = []
        measured = self.frequency_over(512)
        worst = max(abs(entry[2]) for entry in self.history if not math.isnan(entry[2]))
        self.keep_history = False
        return cycles, 100.0 * (measured / target_hz - 1.0), worst

    def searched(self, target_hz):
        """Band and needed code after a search, with the search's checks."""
        band = self.out.band
        needed = self.loop.needed_code(band, target_hz)
        self.check(self.bit(CAL_FAIL) == 0, "cal_fail after the search")
        self.check(SEARCH_CODE_LOW <= needed <= SEARCH_CODE_HIGH,
                   f"band {band} needs code {needed:.0f}, outside 32 to 68%")
        self.check(self.read(BAND_READ) == band, "band readback")
        return band, needed

    def enable_events(self, control, limit):
        """Write control and count cycles from that write to each step of the sequencer.

        Stops when the loop closes, or after limit cycles.
        """
        self.pending_write = (CONTROL, control)
        events = {"fast_start_cycles": 0}
        for count in range(limit):
            out = self.cycle()
            for name in ("bias_enable", "fast_start", "ring_enable", "loop_enable", "fvc_start"):
                if getattr(out, name) == 1 and name not in events:
                    events[name] = count
            if out.fast_start == 1:
                events["fast_start_cycles"] += 1
            elif "fast_start" in events and "fast_start_end" not in events:
                events["fast_start_end"] = count
            if out.divider_reset == 0 and "release" not in events:
                events["release"] = count
            if self.bit(CODES_VALID) and "valid" not in events:
                events["valid"] = count
            if "loop_enable" in events:
                break
        return events

    def cold_path_checks(self, events, what):
        """Full path: bias, ring, divider release, search, codes valid, loop, with the cold waits."""
        order = [events.get(name, math.inf) for name in ("bias_enable", "ring_enable", "release", "fvc_start",
                                                         "valid", "loop_enable")]
        self.check(all(math.isfinite(value) for value in order), f"{what} stopped: {events}")
        self.check(order == sorted(order), f"{what} out of order: {events}")
        if all(math.isfinite(value) for value in order):
            self.check(order[0] == ENABLE_DELAY, f"bias {order[0]} cycles after the write, not {ENABLE_DELAY}")
            self.check(order[1] - order[0] == BIAS_CYCLES,
                       f"bias to ring {order[1] - order[0]} cycles, not {BIAS_CYCLES}")
            self.check(order[2] - order[1] == RING_CYCLES,
                       f"ring to divider release {order[2] - order[1]} cycles, not {RING_CYCLES}")
        self.fast_start_checks(events, what)

    def fast_start_checks(self, events, what):
        """fast_start rises with the bias, holds FAST_START_CYCLES and ends before the ring starts."""
        bias = events.get("bias_enable", math.inf)
        self.check(events.get("fast_start") == bias, f"{what}: fast_start at {events.get('fast_start')}, "
                   f"bias at {bias}")
        self.check(events["fast_start_cycles"] == FAST_START_CYCLES,
                   f"{what}: fast_start high {events['fast_start_cycles']} cycles, not {FAST_START_CYCLES}")
        gap = events.get("ring_enable", math.inf) - events.get("fast_start_end", math.inf)
        self.check(gap == BIAS_CYCLES - FAST_START_CYCLES,
                   f"{what}: fast_start ends {gap} cycles before the ring, not {BIAS_CYCLES - FAST_START_CYCLES}")

    @staticmethod
    def describe(events):
        if "fast_start" in events:
            fast = f"fast_start {events['fast_start']} to {events.get('fast_start_end')}, "
        else:
            fast = "fast_start low, "
        return (f"bias {events.get('bias_enable')}, {fast}ring {events.get('ring_enable')}, "
                f"release {events.get('release')}, loop {events.get('loop_enable')} cycles after the write")

    def lock_checks(self, target_hz, what):
        cycles, error_pct, worst = self.settle_lock(target_hz)
        self.check(cycles is not None, f"no lock {what}")
        if cycles is not None:
            self.check(abs(error_pct) < 0.05, f"ring {error_pct:+.3f}% off {target_hz / 1e6:.0f} MHz {what}")
            self.check(worst < LOCK_ERROR_UI, f"phase error {worst:.3f} UI {what}")
        return cycles, error_pct, worst

    # CASES
    def start_up(self):
        self.restart()
        self.check(self.out.known, "unknown output after reset")
        self.check(self.out.bias_enable == 0 and self.out.ring_enable == 0 and self.out.divider_reset == 1
                   and self.out.loop_enable == 0, "blocks not off after reset")
        self.check(self.out.code == MID_CODE and self.out.thermometer_ok == 1, "DAC not at mid-code after reset")
        self.write(DIVIDE, 16)
        self.check(self.out.swallow == 4, "S is not N - 12")
        events = self.enable_events(ENABLE, 3000)
        self.cold_path_checks(events, "start-up")
        self.check(self.fvc.conversions in (5, 6), f"{self.fvc.conversions} conversions")
        self.check(self.out.code == MID_CODE or self.out.code == MID_CODE + 1, "search leaves the code off mid")
        return self.describe(events)

    def search(self, n_div, temp=ROOM_C):
        def body():
            target = n_div * F_REF
            self.restart(temp=temp)
            self.power_up(n_div)
            waited = self.wait_for(CODES_VALID, 1, 2000)
            self.check(waited is not None, "search did not finish")
            band, needed = self.searched(target)
            best = min(range(16), key=lambda b: abs(self.loop.needed_code(b, target) - MID_CODE))
            self.check(abs(band - best) <= 1, f"band {band}, nearest to mid-code is {best}")
            self.check(self.fvc.conversions in (5, 6), f"{self.fvc.conversions} conversions")
            cycles, error_pct, worst = self.lock_checks(target, f"at {target / 1e6:.0f} MHz")
            return (f"band {band}, needed code {needed:.1f}, {self.fvc.conversions} conversions "
                    f"({self.fvc.inside_dead_band} inside the dead band), longest {self.fvc.longest} cycles, lock after {cycles} cycles, {error_pct:+.4f}%, {worst:.4f} UI")
        return body

    def out_of_range(self):
        notes = []
        for f_ref, n_div, end in ((20e6, 13, "low"), (70e6, 18, "high")):
            self.restart(f_ref=f_ref)
            self.power_up(n_div)
            self.wait_for(BUSY, 1, BIAS_CYCLES + 200)
            waited = self.wait_for(BUSY, 0, 2000)
            self.run(4)
            self.check(waited is not None, f"search hung at the {end} end")
            self.check(self.bit(CAL_FAIL) == 1, f"no cal_fail at {f_ref * n_div / 1e6:.0f} MHz")
            self.check(self.bit(TIMED_OUT) == 0, f"timeout at the {end} end")
            self.check(self.bit(CODES_VALID) == 0, f"codes valid at the {end} end")
            self.check(self.out.loop_enable == 0, f"loop closed at the {end} end")
            self.check(self.out.band == (0 if end == "low" else 15), f"band {self.out.band} at the {end} end")
            self.run(500)
            self.check(self.fvc.conversions <= 7, "search repeats after cal_fail")
            notes.append(f"{f_ref * n_div / 1e6:.0f} MHz ends at band {self.out.band}")
        return ", ".join(notes)

    def lock(self):
        target = 16 * F_REF
        self.restart()
        self.power_up(16)
        self.wait_for(CODES_VALID, 1, 2000)
        slips_before = self.loop.slips
        self.check(self.out.ki_shift == 4, f"Ki shift {self.out.ki_shift} in pull-in, not 4")
        self.check(self.out.line_short == 1, "lines open before lock")
        cycles, error_pct, worst = self.lock_checks(target, "at 640 MHz with the lines open")
        self.check(self.out.ki_shift == 4, f"Ki shift {self.out.ki_shift} in lock, not 4")
        self.check(self.loop.lines_open, "lines still shorted in lock")
        self.keep_history = True
        self.history = []
        self.run(2000)
        self.keep_history = False
        self.check(all(entry[H_STATUS] & 1 for entry in self.history), "lock dropped while held")
        self.check(all(entry[H_LINE] == 0 for entry in self.history), "lines shorted while locked")
        late_slips = self.history[-1][H_SLIPS] - self.history[0][H_SLIPS]
        self.check(late_slips == 0, f"{late_slips} slips in lock")
        seen = self.loop.seen_code()
        self.check(self.read(KI) == RESET_KI, "Ki register changed")
        return (f"lock after {cycles} cycles, {error_pct:+.4f}%, {worst:.4f} UI, slips during pull-in "
                f"{self.loop.slips - slips_before}, lines open, code {self.out.code} with the ring at code {seen:.1f}")

    def loss_of_lock(self):
        target = 16 * F_REF
        self.restart()
        self.power_up(16)
        self.wait_for(CODES_VALID, 1, 2000)
        cycles = self.wait_for(LOCKED, 1, LOCK_CYCLES)
        self.check(cycles is not None, "no lock before the step")
        self.run(500)
        self.check(self.bit(LOST) == 0, "lost set before the step")
        # a 10% step down, or up where the DAC could not make up for it
        step = 0.9 if math.isfinite(self.loop.needed_code(self.out.band, target / 0.9)) else 1.1
        self.loop.factor = step
        lost = self.wait_for(LOCKED, 0, 1000)
        self.check(lost is not None, "lock held through a 10% step")
        self.run(1)
        self.check(self.bit(LOST) == 1, "lost not set when lock dropped")
        relock, error_pct, worst = self.lock_checks(target, "after the step")
        self.check(self.bit(LOST) == 1, "lost cleared by the relock")
        self.write(STATUS, 0x80)
        self.run(1)
        self.check(self.bit(LOST) == 0, "lost not cleared by a write of bit 7")
        return f"lock lost {lost} cycles after a {(step - 1) * 100:+.0f}% ring step, relocked after {relock} more"

    def drift_flag(self):
        target = 16 * F_REF
        self.restart()
        self.power_up(16)
        self.wait_for(CODES_VALID, 1, 2000)
        self.check(self.wait_for(LOCKED, 1, LOCK_CYCLES) is not None, "no lock")
        self.run(300)
        self.check(self.bit(DRIFT_BIT) == 0, "drift flagged at the search code")
        band = self.out.band
        start_factor = self.loop.factor
        end_factor = target / self.loop.frequency(band, DRIFT_RAMP_CODE) * start_factor
        self.keep_history = True
        self.history = []
        for step in range(DRIFT_RAMP_CYCLES):
            self.loop.factor = start_factor + (end_factor - start_factor) * step / DRIFT_RAMP_CYCLES
            self.cycle()
        self.run(3000)
        self.keep_history = False
        codes = np.array([entry[0] for entry in self.history])
        flags = np.array([(entry[1] >> DRIFT_BIT) & 1 for entry in self.history])
        slips = self.history[-1][5] - self.history[0][5]
        missed, false_flags = drift_mismatches(codes, flags)
        self.check(codes.max() >= DRIFT_HIGH + 3, "code never reached the top fifth")
        self.check(missed == 0, f"drift not flagged for {missed} cycles in the top fifth")
        self.check(false_flags == 0, f"drift flagged for {false_flags} cycles below the top fifth")
        self.check(self.bit(DRIFT_BIT) == 1, "drift not flagged at the end")
        self.check(slips == 0, f"{slips} slips in the ramp")
        first = int(np.argmax(flags)) if flags.any() else None
        return (f"code {codes[0]} to {codes[-1]}, flag first at code "
                f"{codes[first] if first is not None else 'none'}")

    def standby_wake(self):
        target = 16 * F_REF
        self.restart()
        self.power_up(16)
        self.wait_for(CODES_VALID, 1, 2000)
        self.check(self.wait_for(LOCKED, 1, LOCK_CYCLES) is not None, "no lock")
        self.run(300)
        band = self.read(BAND_READ)
        conversions = self.fvc.conversions
        seen = self.loop.seen_code()
        self.write(CONTROL, ENABLE | STANDBY)
        self.run(3)
        # lock drops as the loop stops, and the accumulator takes the level the ring saw
        self.check(abs(self.out.code + self.out.fine / FINE_STEPS - seen) < 1.0,
                   f"code {self.out.code} in standby, the ring saw {seen:.2f}")
        code_high = self.read(CODE_HIGH)
        held = True
        first_code = self.out.code
        for _ in range(500):
            out = self.cycle()
            if out.bias_enable or out.ring_enable or out.loop_enable or not out.divider_reset:
                held = False
            if out.band != band or abs(out.code - first_code) > 1:
                held = False
        self.check(held, "standby did not hold the blocks off and the codes")
        self.check(self.bit(CODES_VALID) == 1, "codes invalid in standby")
        self.check(self.read(CODE_HIGH) == code_high and self.read(BAND_READ) == band, "codes lost in standby")
        self.write(CONTROL, ENABLE)
        relock, error_pct, worst = self.lock_checks(target, "after wake")
        self.check(self.fvc.conversions == conversions, "wake ran a search")
        self.check(self.out.band == band, "wake changed the band")
        return f"band {band}, code {first_code} held from the ring's {seen:.2f}, relock after {relock} cycles"

    def locked_then_standby(self, n_div):
        """Power up, lock, then standby for 100 cycles; returns the conversions so far."""
        self.restart()
        self.power_up(n_div)
        self.check(self.wait_for(CODES_VALID, 1, 2000) is not None, "search did not finish")
        self.check(self.wait_for(LOCKED, 1, LOCK_CYCLES) is not None, f"no lock at N = {n_div}")
        self.run(300)
        self.write(CONTROL, ENABLE | STANDBY)
        self.run(100)
        return self.fvc.conversions

    def short_wake(self):
        target = 16 * F_REF
        conversions = self.locked_then_standby(16)
        band = self.out.band
        events = self.enable_events(ENABLE, 200)
        wake = ENABLE_DELAY + WAKE_RING_CYCLES + RELEASE_CYCLES
        self.check(events.get("loop_enable") == wake, f"loop enabled {events.get('loop_enable')} cycles after the "
                   f"wake, not {wake}")
        self.check(events.get("bias_enable") == ENABLE_DELAY and events.get("ring_enable") == ENABLE_DELAY,
                   "bias and ring not enabled together on the short path")
        release = events.get("release", math.inf)
        self.check(release - ENABLE_DELAY == WAKE_RING_CYCLES,
                   f"ring to divider release {release - ENABLE_DELAY} cycles, not {WAKE_RING_CYCLES}")
        self.check("fvc_start" not in events and self.fvc.conversions == conversions, "wake ran a search")
        self.check("fast_start" not in events, f"fast_start high {events['fast_start_cycles']} cycles on the short wake")
        relock, error_pct, worst = self.lock_checks(target, "after the short wake")
        self.check(self.out.band == band, "wake changed the band")
        return f"{self.describe(events)}, relock after {relock} more"

    def cold_wake(self):
        conversions = self.locked_then_standby(16)
        self.write(DIVIDE, 15)
        self.check(self.bit(CODES_VALID) == 0, "write to N in standby left codes valid")
        events = self.enable_events(ENABLE, 3000)
        self.cold_path_checks(events, "wake after a write to N")
        self.check(self.fvc.conversions - conversions in (5, 6),
                   f"{self.fvc.conversions - conversions} conversions at the wake")
        band, needed = self.searched(15 * F_REF)
        relock, error_pct, worst = self.lock_checks(15 * F_REF, "at N = 15 after the wake")
        return f"{self.describe(events)}, band {band}, lock after {relock} more"

    def fast_start(self):
        """fast_start on the cold starts only: low through a search restart, standby and a short wake."""
        notes = []
        self.restart()
        self.check(self.out.fast_start == 0, "fast_start high out of reset")
        self.write(DIVIDE, 16)
        events = self.enable_events(ENABLE, 3000)
        self.cold_path_checks(events, "start-up")
        self.check(self.wait_for(LOCKED, 1, LOCK_CYCLES) is not None, "no lock at N = 16")
        notes.append(f"start-up: {events['fast_start_cycles']} cycles")

        # a write to N while running searches again with no bias wait
        self.fast_start_cycles = 0
        self.write(DIVIDE, 14)
        self.check(self.wait_for(CODES_VALID, 1, 2000) is not None, "no new search at N = 14")
        self.check(self.fast_start_cycles == 0, f"fast_start high {self.fast_start_cycles} cycles in a search restart")

        # standby during a search leaves the codes invalid, so the wake is a cold start
        self.write(DIVIDE, 15)
        self.run(10)
        self.check(self.bit(BUSY) == 1, "no search running before standby")
        self.fast_start_cycles = 0
        self.write(CONTROL, ENABLE | STANDBY)
        self.run(200)
        self.check(self.bit(CODES_VALID) == 0, "codes valid after a search cut by standby")
        self.check(self.fast_start_cycles == 0, f"fast_start high {self.fast_start_cycles} cycles in standby")
        events = self.enable_events(ENABLE, 3000)
        self.cold_path_checks(events, "wake after an unfinished search")
        notes.append(f"wake after an unfinished search: {self.describe(events)}")

        # a wake with valid codes keeps it low
        self.check(self.wait_for(LOCKED, 1, LOCK_CYCLES) is not None, "no lock at N = 15")
        self.write(CONTROL, ENABLE | STANDBY)
        self.run(100)
        events = self.enable_events(ENABLE, 200)
        self.check(events.get("loop_enable") == ENABLE_DELAY + WAKE_RING_CYCLES + RELEASE_CYCLES,
                   "wake with valid codes did not take the short path")
        self.check("fast_start" not in events, f"fast_start high {events['fast_start_cycles']} cycles on the short wake")
        return "; ".join(notes)

    def registers(self):
        self.restart()
        notes = []
        self.check(self.read(DIVIDE) == 16 and self.read(KI) == 0x44, "reset values")
        for value in (12, 19, 0, 31, 255):
            self.write(STATUS, 0x20)
            self.write(DIVIDE, value)
            self.check(self.bit(REFUSED) == 1, f"N = {value} not refused")
            self.check(self.read(DIVIDE) == 16, f"N = {value} taken")
        for value in (0x63, 0x6B, 0x36, 0xB6, 0x00, 0xFF):
            self.write(STATUS, 0x20)
            self.write(KI, value)
            self.check(self.bit(REFUSED) == 1, f"Ki 0x{value:02x} not refused")
            self.check(self.read(KI) == 0x44, f"Ki 0x{value:02x} taken")
        self.write(STATUS, 0x20)
        self.check(self.bit(REFUSED) == 0, "refused not cleared")
        for value in (13, 18):
            self.write(DIVIDE, value)
            self.check(self.bit(REFUSED) == 0 and self.read(DIVIDE) == value and self.out.swallow == value - 12,
                       f"N = {value} not taken")
        for value in (0x44, 0xAA, 0x7A):
            self.write(KI, value)
            self.check(self.bit(REFUSED) == 0 and self.read(KI) == value, f"Ki 0x{value:02x} not taken")
        self.write(LOCK, 0x4C)
        self.check(self.read(LOCK) == 0x4C, "lock windows readback")
        self.write(9, 1)
        self.check(self.bit(REFUSED) == 1, "write to an unused address not flagged")
        self.check(self.out.bias_enable == 0 and self.fvc.conversions == 0, "register writes woke the loop")
        notes.append("N 12, 19, 0, 31, 255 and six Ki values refused")
        return ", ".join(notes)

    def write_n_locked(self):
        self.restart()
        self.power_up(16)
        self.wait_for(CODES_VALID, 1, 2000)
        self.check(self.wait_for(LOCKED, 1, LOCK_CYCLES) is not None, "no lock at N = 16")
        self.run(300)
        conversions = self.fvc.conversions
        self.write(DIVIDE, 14)
        self.check(self.wait_for(CODES_VALID, 0, 10) is not None, "write to N left codes valid")
        self.check(self.wait_for(CODES_VALID, 1, 2000) is not None, "no new search")
        self.check(self.fvc.conversions - conversions >= 5, "search not rerun")
        band, needed = self.searched(14 * F_REF)
        relock, error_pct, worst = self.lock_checks(14 * F_REF, "at N = 14")
        return f"band {band}, needed code {needed:.1f}, relock after {relock} cycles at 560 MHz"

    def write_n_standby(self):
        self.restart()
        self.power_up(13)
        self.wait_for(CODES_VALID, 1, 2000)
        self.check(self.wait_for(LOCKED, 1, LOCK_CYCLES) is not None, "no lock at N = 13")
        self.run(300)
        first_band = self.out.band
        self.write(CONTROL, ENABLE | STANDBY)
        self.run(100)
        conversions = self.fvc.conversions
        self.write(DIVIDE, 18)
        self.run(100)
        self.check(self.bit(CODES_VALID) == 0, "write to N in standby left codes valid")
        self.check(self.fvc.conversions == conversions and self.out.ring_enable == 0, "search ran in standby")
        self.write(CONTROL, ENABLE)
        self.check(self.wait_for(CODES_VALID, 1, 2000) is not None, "no search at wake")
        self.check(self.fvc.conversions - conversions >= 5, "search not rerun at wake")
        band, needed = self.searched(18 * F_REF)
        relock, error_pct, worst = self.lock_checks(18 * F_REF, "at N = 18 after wake")
        return f"band {first_band} at 520 MHz, band {band} at 720 MHz, lock after {relock} cycles"

    def divider_held(self):
        self.restart()
        self.loop.divider_held = True
        self.power_up(16)
        self.wait_for(BUSY, 1, BIAS_CYCLES + 200)
        waited = self.wait_for(BUSY, 0, 1000)
        self.run(4)
        self.check(waited is not None, "search hung with the divider held")
        self.check(self.bit(CAL_FAIL) == 1 and self.bit(TIMED_OUT) == 1, "no cal_fail with timeout status")
        self.check(self.bit(CODES_VALID) == 0 and self.out.loop_enable == 0, "loop closed with the divider held")
        self.check(self.fvc.conversions == 1, f"{self.fvc.conversions} conversions started")
        self.loop.divider_held = False
        self.write(DIVIDE, 16)
        self.check(self.wait_for(CODES_VALID, 1, 2000) is not None, "no recovery once the divider runs")
        self.check(self.bit(CAL_FAIL) == 0 and self.bit(TIMED_OUT) == 0, "status not cleared by the new search")
        return f"timeout after {waited} cycles"

    def ramp(self, n_div, first, last, plan=None, expect_band=None, inside="wrong"):
        def body():
            target = n_div * F_REF
            self.restart(plan=plan, temp=first, inside=inside)
            self.power_up(n_div)
            self.check(self.wait_for(CODES_VALID, 1, 2000) is not None, "search did not finish")
            band, needed = self.out.band, self.loop.needed_code(self.out.band, target)
            if expect_band is None:
                self.searched(target)
            else:
                self.check(band == expect_band, f"band {band}, not {expect_band}")
            cycles, error_pct, worst = self.lock_checks(target, f"at {first:.0f} C")
            self.keep_history = True
            self.history = []
            self.temperature_ramp = (self.cycle_count, RAMP_CYCLES, first, last)
            self.run(RAMP_CYCLES + 2000)
            self.temperature_ramp = None
            self.keep_history = False
            codes = np.array([entry[H_CODE] for entry in self.history])
            locked = np.array([entry[H_STATUS] & 1 for entry in self.history])
            errors = np.array([abs(entry[H_ERROR]) for entry in self.history if not math.isnan(entry[H_ERROR])])
            slips = self.history[-1][H_SLIPS] - self.history[0][H_SLIPS]
            self.check(np.all(locked), f"lock dropped {int(np.sum(np.diff(locked) < 0))} times in the ramp")
            self.check(self.bit(LOST) == 0, "lost set in the ramp")
            self.check(codes.min() > 0 and codes.max() < FULL_CODE, f"code reached {codes.min()}..{codes.max()}")
            self.check(slips == 0, f"{slips} slips in the ramp")
            final = self.loop.needed_code(band, target)
            seen = self.loop.seen_code()
            lead = codes[-WINDOW:].mean() - seen
            # the code leads the filtered lines, so the ring's own code is the one to hold to the need
            self.check(abs(seen - final) < 3.0, f"ring at code {seen:.1f} at {last:.0f} C, needs {final:.1f}")
            return (f"band {band} after {self.fvc.conversions} conversions "
                    f"({self.fvc.inside_dead_band} inside the dead band), code {needed:.0f} needed at {first:.0f} C, codes {codes.min()}..{codes.max()}"
                    f" over the ramp, {final:.0f} needed at {last:.0f} C with the ring at {seen:.1f} and the code "
                    f"{lead:+.1f} ahead of it, worst {errors.max():.4f} UI")
        return body



    def locked_at(self, n_div, what):
        """Power up at n_div and wait for lock; returns the lock checks' (cycles, error %, worst UI)."""
        self.power_up(n_div)
        self.check(self.wait_for(CODES_VALID, 1, 2000) is not None, "search did not finish")
        return self.lock_checks(n_div * F_REF, what)

    def window_counts(self, column):
        """A history column summed over whole windows."""
        values = np.array([entry[column] for entry in self.history])
        whole = values.size // WINDOW * WINDOW
        return values[:whole].reshape(-1, WINDOW).sum(axis=1)

    def beyond_reach(self):
        """The band forced to one whose code for 640 MHz lies beyond the DAC: the flag stays low."""
        target = 16 * F_REF
        self.restart()
        self.locked_at(16, "before the band is forced")
        searched = self.out.band
        below = [band for band in range(searched - 1, -1, -1) if math.isinf(self.loop.needed_code(band, target))]
        if not below:
            self.check(False, f"every band below {searched} reaches 640 MHz")
            return ""
        band = below[0]
        short = 100.0 * (self.loop.frequency(band, FULL_CODE) / target - 1.0)
        self.override = True
        self.write(BAND, band)
        self.write(CONTROL, ENABLE | BAND_OVERRIDE)
        self.run((LOSS_WINDOWS + 2) * WINDOW)
        self.check(self.bit(LOST) == 1, "lost not set when the band left the ring short")
        self.keep_history = True
        self.history = []
        self.run((UNLOCKED_WINDOWS + 4) * WINDOW)
        self.keep_history = False
        locked = sum(entry[H_STATUS] & 1 for entry in self.history)
        shorted = all(entry[H_LINE] == 1 for entry in self.history)
        edges = self.window_counts(H_EDGES)
        early = self.window_counts(H_EARLY)
        codes = [entry[H_CODE] for entry in self.history]
        self.check(locked == 0, f"lock flagged in {locked} cycles with band {band} out of reach")
        self.check(shorted, "lines open with the ring out of reach")
        follows = "follows the reference" if np.all(edges == WINDOW) else "slips"
        return (f"band {band} forced over {searched}, {short:+.2f}% of 640 MHz at code 1023, codes "
                f"{min(codes)}..{max(codes)}, {edges.size} windows of {edges.min()} to {edges.max()} divider edges "
                f"and {early.min()} to {early.max()} early, so the divider {follows}; flag low throughout")

    def noisy_lock(self):
        """Lock held with the lines open under the ring's and the detectors' random jitter."""
        target = 16 * F_REF
        self.restart()
        self.loop.add_noise(RING_JITTER, EDGE_JITTER, NOISE_SEED)
        cycles, error_pct, worst = self.locked_at(16, "with noise")
        self.run(4 * WINDOW)
        self.keep_history = True
        self.history = []
        self.run((NOISY_WINDOWS + 2) * WINDOW)
        self.keep_history = False
        locked = np.array([entry[H_STATUS] & 1 for entry in self.history])
        errors = np.array([entry[H_ERROR] for entry in self.history])
        slips = self.history[-1][H_SLIPS] - self.history[0][H_SLIPS]
        early = self.window_counts(H_EARLY)
        self.check(np.all(locked == 1), f"lock dropped in {int(np.sum(locked == 0))} of {locked.size} cycles")
        self.check(all(entry[H_LINE] == 0 for entry in self.history), "lines shorted in lock")
        self.check(self.bit(LOST) == 0, "lost set in noisy lock")
        self.check(slips == 0, f"{slips} slips in noisy lock")
        rms_ps = float(np.sqrt(np.nanmean(errors ** 2))) / target * 1e12
        return (f"ring {RING_JITTER * 1e12:.2f} ps a period, edges {EDGE_JITTER * 1e12:.2f} ps, seed {NOISE_SEED}: "
                f"lock after {cycles} cycles, held over {early.size} windows, early count {early.mean():.1f} "
                f"with {early.std():.2f} standard deviation a window ({early.min()} to {early.max()}), "
                f"phase error {rms_ps:.2f} ps rms")

    def ramp_drop(self, first=-40.0, last=125.0):
        """A slip mid-ramp with the lines open: lost, the lines shorted without a step, and lock back."""
        def body():
            target = 16 * F_REF
            self.restart(temp=first)
            self.locked_at(16, f"at {first:.0f} C")
            self.keep_history = True
            self.history = []
            self.temperature_ramp = (self.cycle_count, RAMP_CYCLES, first, last)
            self.run(int(DROP_AT * RAMP_CYCLES))
            drops = sum(1 for before, after in zip(self.history, self.history[1:])
                        if before[H_STATUS] & 1 and not after[H_STATUS] & 1)
            self.check(drops == 0, f"lock dropped {drops} times before the slip")
            # a slip wants the lines open, so wait for them when lock has dropped
            for _ in range(16 * WINDOW):
                if self.loop.lines_open and self.out.line_short == 0:
                    break
                self.cycle()
            if not self.loop.lines_open:
                self.check(False, "lines never open before the slip")
                self.temperature_ramp = None
                return ""
            band = self.out.band
            lead_code = self.out.code - self.loop.seen_code()

            def run_to_short(limit):
                """Cycles until the lines short, keeping the code's lead over them in frequency."""
                lead = math.nan
                for _ in range(limit):
                    if self.loop.lines_open:
                        lead = self.loop.ring_now(band, shorted=True) - self.loop.ring_now(band)
                    self.cycle()
                    if self.out.line_short == 1:
                        return lead, len(self.history) - 1
                return lead, None

            # half a period first, which the loop may take back inside a window
            kicked = len(self.history)
            self.loop.kick(0.5 * self.loop.n_div)
            lead, dropped = run_to_short(3 * WINDOW)
            slip = "half a period"
            if dropped is None:
                kicked = len(self.history)
                self.loop.kick(self.loop.n_div)
                lead, dropped = run_to_short(8 * WINDOW)
                slip = "half a period held lock, a whole period"
            if dropped is None:
                self.check(False, "lock held through a slip of a whole period")
                self.temperature_ramp = None
                return f"code {lead_code:+.1f} ahead of the lines at the slip"
            self.run(3)
            self.check(self.bit(LOST) == 1, "lost not set by the slip")

            def frequency(index):
                entry, before = self.history[index], self.history[index - 1]
                return (entry[H_TOTAL] - before[H_TOTAL]) / (entry[H_TIME] - before[H_TIME])

            # the model takes the short on the fall after the line that shows it
            step = frequency(dropped + 2) - frequency(dropped)
            self.check(abs(step) < DROP_LIMIT * abs(lead),
                       f"ring stepped {step / 1e3:+.1f} kHz at the short, the code's lead {lead / 1e3:+.1f} kHz")
            relock = self.wait_for(LOCKED, 1, LOCK_CYCLES)
            self.check(relock is not None, "no lock after the slip")
            self.run(16 * WINDOW)
            self.temperature_ramp = None
            self.keep_history = False
            errors = np.array([entry[H_ERROR] for entry in self.history])
            codes = np.array([entry[H_CODE] for entry in self.history])
            after = dropped + (relock or 0) + 4
            again = sum(1 for before, later in zip(self.history[after:], self.history[after + 1:])
                        if before[H_STATUS] & 1 and not later[H_STATUS] & 1)
            self.check(again == 0, f"lock dropped {again} time{'s' if again != 1 else ''} in the {len(self.history) - after} cycles after the relock")

            def worst(start, stop):
                part = np.abs(errors[start:stop])
                part = part[~np.isnan(part)]
                return float(part.max()) if part.size else math.nan

            return (f"code {lead_code:+.1f} ahead of the lines at {self.loop.temp:.0f} C, lead {lead / 1e3:+.1f} kHz;"
                    f" a slip of {slip} dropped lock {dropped - kicked} cycles later, ring step at the short "
                    f"{step / 1e3:+.1f} kHz, code {codes[dropped - 1]} to {codes[dropped]}, lock back after "
                    f"{relock} cycles; phase error {worst(kicked - WINDOW, kicked):.4f} UI before the slip, "
                    f"{worst(kicked, dropped + 1):.2f} to the drop, {worst(dropped + 1, after):.3f} to the relock, "
                    f"{worst(after, len(errors)):.4f} after")
        return body


def run_reset_test(folder):
    image = folder / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_rentrack_reset", "-o", str(image),
                               *map(str, RESET_SOURCES)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise common.BenchError(f"reset test did not compile: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise common.BenchError(f"reset test exit {run.returncode}")
    return reset_unknowns(run.stdout)


# The drift flag is decided on the code alone, so its case runs on the typical set only.
LOGIC_CASES = ("start_up", "reference_out_of_range", "fast_start", "registers", "divider_held", "drift_flag",
               "ramp_660_726", "ramp_660_726_true_sign")
RING_CASES = ("search_520", "search_720", "lock", "loss_of_lock", "standby_wake", "short_wake",
              "cold_wake", "write_n_locked", "write_n_standby", "ramp_520_cold_to_hot", "ramp_520_hot_to_cold",
              "ramp_720_cold_to_hot", "ramp_720_hot_to_cold", "beyond_reach", "noisy_lock", "ramp_drop")


def set_case(name, ring_set):
    """A ring case's name at a set; the typical set keeps the plain name."""
    return name if ring_set is TYPICAL else f"{name}_{ring_set.name}"


CASES = LOGIC_CASES + tuple(set_case(name, ring_set) for ring_set in RING_SETS for name in RING_CASES)


def case_table(bench):
    plan_660 = BandPlan.with_band_at(1.10, 7, 660.0, -40.0)
    logic_cases = {
        "start_up": bench.start_up,
        "reference_out_of_range": bench.out_of_range,
        "fast_start": bench.fast_start,
        "registers": bench.registers,
        "divider_held": bench.divider_held,
        "drift_flag": bench.drift_flag,
        "ramp_660_726": bench.ramp(18, -40.0, 125.0, plan_660, expect_band=8),
        "ramp_660_726_true_sign": bench.ramp(18, -40.0, 125.0, plan_660, expect_band=8, inside="right"),
    }
    ring_cases = {
        "search_520": bench.search(13),
        "search_720": bench.search(18),
        "loss_of_lock": bench.loss_of_lock,
        "standby_wake": bench.standby_wake,
        "short_wake": bench.short_wake,
        "cold_wake": bench.cold_wake,
        "write_n_locked": bench.write_n_locked,
        "write_n_standby": bench.write_n_standby,
        "ramp_520_cold_to_hot": bench.ramp(13, -40.0, 125.0),
        "ramp_520_hot_to_cold": bench.ramp(13, 125.0, -40.0),
        "ramp_720_cold_to_hot": bench.ramp(18, -40.0, 125.0),
        "ramp_720_hot_to_cold": bench.ramp(18, 125.0, -40.0),
        "beyond_reach": bench.beyond_reach,
        "noisy_lock": bench.noisy_lock,
        "ramp_drop": bench.ramp_drop(),
    }
    table = {name: bench.at(TYPICAL, body) for name, body in logic_cases.items()}
    for ring_set in RING_SETS:
        table[set_case("lock", ring_set)] = bench.at(ring_set, bench.lock)
        table.update({set_case(name, ring_set): bench.at(ring_set, body)
                      for name, body in ring_cases.items()})
    return table


def case_weight(name):
    """Rough reference cycles of a case, for sharing the cases between the workers."""
    if name.startswith(("ramp_5", "ramp_7", "ramp_660")):
        return RAMP_CYCLES + 5000
    if name.startswith("drift_flag"):
        return DRIFT_RAMP_CYCLES + 4000
    if name.startswith("ramp_drop"):
        return int(DROP_AT * RAMP_CYCLES) + 3000
    if name.startswith("noisy_lock"):
        return (NOISY_WINDOWS + 8) * WINDOW + 2000
    return 4000


def worker_groups(names, workers):
    """Cases shared between the workers, longest first onto the lighter one, each kept in table order."""
    groups = [[] for _ in range(workers)]
    loads = [0] * workers
    for name in sorted(names, key=case_weight, reverse=True):
        lightest = loads.index(min(loads))
        groups[lightest].append(name)
        loads[lightest] += case_weight(name)
    return [[name for name in names if name in group] for group in groups if group]


def warm_up():
    """Compile the model's kernels once, before the workers fork."""
    loop = LoopModel()
    out = Outputs(band=8, code=MID_CODE, fine=0, thermometer_ok=1, swallow=4, bias_enable=1, fast_start=0,
                  ring_enable=1, divider_reset=0, loop_enable=1, fvc_enable=0, fvc_start=0, read_data=0,
                  ki_shift=4, line_short=0, known=True)
    loop.add_noise(RING_JITTER, EDGE_JITTER, NOISE_SEED)
    for _ in range(4):
        loop.step(out, 16)
    loop.ring_now(8, shorted=True)
    loop.seen_code()


def run_worker(folder, names):
    """Run cases in order in one simulator; returns [(name, passed, lines, cycles)]."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = Bench(folder)
    try:
        table = case_table(bench)
        return [bench.case(name, table[name]) for name in names]
    finally:
        bench.harness.close()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench: rentrack_logic in Icarus around the loop model")
    parser.add_argument("--only", nargs="*", choices=CASES, help="run only these cases")
    parser.add_argument("--workers", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)
    common.report_cpu_time("logic")

    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic_bench"
    folder.mkdir(parents=True, exist_ok=True)
    began = time.time()

    unknowns = run_reset_test(folder)
    print(f"reset test: {unknowns} unknown output bits after reset")
    sys.stdout.flush()

    names = [name for name in CASES if not args.only or name in args.only]
    groups = worker_groups(names, args.workers)
    warm_up()
    if len(groups) == 1:
        found = [run_worker(folder / "worker0", groups[0])]
    else:
        context = multiprocessing.get_context("fork")
        with concurrent.futures.ProcessPoolExecutor(max_workers=len(groups), mp_context=context) as pool:
            jobs = [pool.submit(run_worker, folder / f"worker{index}", group) for index, group in enumerate(groups)]
            found = [job.result() for job in jobs]
    results = {entry[0]: entry for group in found for entry in group}

    for name in CASES:
        if name in results:
            print("\n".join(results[name][2]))
    failures = sum(1 for entry in results.values() if not entry[1])
    cycles = sum(entry[3] for entry in results.values())
    wall = time.time() - began
    searched = sum(int(match) for entry in results.values() for line in entry[2]
                   for match in re.findall(r"(\d+) search(?:es)? checked on the model", line))
    print("ring sets of the loop model (cases named for the set, the typical set unnamed):")
    for ring_set in RING_SETS:
        print(f"  {ring_set.describe()}")
    print(f"  every case keeps the KI register's reset 0x{RESET_KI:02x} (Ki 1/16 in pull-in and in lock)")
    print(f"  noise cases: ring {RING_JITTER * 1e12:.2f} ps rms a period (white frequency noise), detector edges "
          f"{EDGE_JITTER * 1e12:.2f} ps rms, seed {NOISE_SEED}")
    print(f"band search: {searched} searches of the logic checked against the model's decisions")
    print(f"simulated: rentrack_logic in Icarus around the loop model, {len(results)} cases, {cycles} reference "
          f"cycles in {len(groups)} simulator process{'es' if len(groups) > 1 else ''}, wall time {wall:.0f} s, "
          f"no process corner")
    common.emit("logic.cases", len(results))
    common.emit("logic.failures", failures)
    common.emit("logic.reset_unknowns", unknowns)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except common.BenchError as exc:
        print(f"logic bench error: {exc}", file=sys.stderr)
        sys.exit(1)
