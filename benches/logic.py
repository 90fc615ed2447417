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
from model import params as model_params  # noqa: E402
from model.loop import _NODES, _WEIGHTS, _advance, _crossing, _current, ring_tables  # noqa: E402

# The ring's line filters as the model's kernel takes them: shorted, as outside lock
SHORTED = (0.0, 0.0, 0.0, 0.0)

ROOT = common.ROOT
RTL = [ROOT / "rtl" / f"rentrack_{name}.sv" for name in ("integral", "band_search", "drift", "registers",
                                                          "lock_detect", "line_control", "sequencer", "logic")]
RESET_SOURCES = [*RTL, ROOT / "rtl" / "rentrack_loop_logic.sv", ROOT / "tests" / "rtl" / "tb_rentrack_reset.sv"]

# LOOP MODEL SETTINGS
F_REF = 40e6
TABLE_MHZ = 640.0            # the ring table's frequency at code 512, vp at vmid
BAND_RATIO = 1.07            # equal band ratios, at most 7% of f
DRIFT = 0.06                 # ring drift at fixed codes from -40 to 125 C
ROOM_C = 27.0
K_GAIN = 0.23
ALPHA = 0.9
DEAD_BAND = 0.015            # FVC sign is only guaranteed outside +-1.5%
MID_CODE = 512
FULL_CODE = 1023
FINE_STEPS = 8               # DAC words a code, from the fine bits
FULL_WORD = FINE_STEPS * (FULL_CODE + 1) - 1

# FVC conversion: each input divided by 2, 8 periods of each, then the comparator
FVC_OVERHEAD_CYCLES = 4
FVC_PERIODS = 16

# Code left by the search, 32 to 68% of the span, and the drift flag's 20% ends
SEARCH_CODE_LOW = 0.32 * 1024
SEARCH_CODE_HIGH = 0.68 * 1024
DRIFT_LOW = 204
DRIFT_HIGH = 819

LOCK_CYCLES = 30000
RAMP_CYCLES = 80000          # 2 ms from one temperature end to the other
DRIFT_RAMP_CYCLES = 100000
DRIFT_RAMP_CODE = 850
LOCK_ERROR_UI = 0.05

# Sequencer waits in reference cycles; a wake is timed from the edge that takes the write
BIAS_CYCLES = 480
FAST_START_CYCLES = 440      # from the start of a cold start's bias wait
RING_CYCLES = 16
WAKE_RING_CYCLES = 12
RELEASE_CYCLES = 2
ENABLE_DELAY = 2             # the state leaving off, then the registered enables

# REGISTER MAP
CONTROL, DIVIDE, KI, LOCK, BAND, STATUS, BAND_READ, CODE_HIGH, CODE_LOW = range(9)
LOCKED, CAL_FAIL, TIMED_OUT, DRIFT_BIT, CODES_VALID, REFUSED, BUSY = range(7)
ENABLE = 0x01
STANDBY = 0x02

OUTPUT_FIELDS = ("band", "code", "fine", "thermometer_ok", "swallow", "bias_enable", "fast_start", "ring_enable",
                 "divider_reset", "loop_enable", "fvc_enable", "fvc_start", "read_data", "ki_shift", "line_short")
OUTPUT_LINE = re.compile(r"^@ (.*)$")
RESET_LINE = re.compile(r"^reset_unknowns = (\d+)\s*$", re.M)
CHECKS_LINE = re.compile(r"^reset_checks = (\d+)\s*$", re.M)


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


# RING AND LOOP

class BandPlan:
    """Band b at code 512 runs at TABLE_MHZ * ratio^(b - centre) at 27 C."""

    def __init__(self, ratio=BAND_RATIO, centre=8.0):
        self.ratio = ratio
        self.centre = centre

    @classmethod
    def with_band_at(cls, ratio, band, mhz, temp):
        """A plan that puts band at mhz (code 512) at temp."""
        scale = mhz / (TABLE_MHZ * temperature_factor(temp))
        return cls(ratio, band - math.log(scale) / math.log(ratio))

    def scale(self, band, temp, factor=1.0):
        return self.ratio ** (band - self.centre) * temperature_factor(temp) * factor


def temperature_factor(temp):
    return 1.0 - DRIFT * (temp - ROOM_C) / 165.0


S_TIME, S_PHASE, S_THRESHOLD, S_VP, S_IUP, S_IDOWN, S_RESET, S_TOTAL, S_LAST = range(9)
I_UP, I_DOWN, I_SLIPS, I_EDGES, I_STARTED, I_FALL_EDGES = range(6)


@numba.njit(cache=False)
def _run_to(t_end, fs, flags, word, scale, n_div, ring_on, divider_on, loop_on,
            r_p, c_r, icp_ratio, pfd_reset, ring, nodes, weights):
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
        if ring_on and h > 0.0:
            gained = _advance(h, word, vp, v_inf, tau, scale, ring, SHORTED, nodes, weights)
            if divider_on and fs[S_PHASE] + gained >= fs[S_THRESHOLD]:
                # DIVIDER RISING EDGE
                target = fs[S_THRESHOLD] - fs[S_PHASE]
                h = _crossing(target, h, word, vp, v_inf, tau, scale, ring, SHORTED, nodes, weights)
                fs[S_TOTAL] += target
                fs[S_PHASE] = fs[S_THRESHOLD]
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
                        fs[S_IDOWN] = icp_ratio * _current(word, fs[S_VP], ring, SHORTED)
                        if up:
                            fs[S_RESET] = fs[S_TIME] + pfd_reset
                continue
            fs[S_TOTAL] += gained
            if divider_on:
                fs[S_PHASE] += gained
        fs[S_VP] = v_inf + (vp - v_inf) * math.exp(-h / tau)
        fs[S_TIME] = next_at
        if resetting:
            flags[I_UP] = 0
            flags[I_DOWN] = 0
            fs[S_RESET] = math.inf
            continue
        return


@numba.njit(cache=False)
def _cycle(fs, flags, t_fall, t_next, word_old, word_new, scale, n_old, n_new,
           running_old, loop_old, ring_new, divider_new, loop_new,
           r_p, c_r, icp_ratio, pfd_reset, ring, nodes, weights):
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
    if loop_old:
        if flags[I_UP] == 1:
            if fs[S_RESET] == math.inf:
                flags[I_SLIPS] += 1
        else:
            flags[I_UP] = 1
            fs[S_IUP] = icp_ratio * _current(word_old, fs[S_VP], ring, SHORTED)
            if flags[I_DOWN] == 1:
                fs[S_RESET] = fs[S_TIME] + pfd_reset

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

    # DAC word moves on the falling edge
    running = ring_new and divider_new
    _run_to(t_fall, fs, flags, word_old, scale, n_new, ring_new, running, loop_new,
            r_p, c_r, icp_ratio, pfd_reset, ring, nodes, weights)
    flags[I_FALL_EDGES] = flags[I_EDGES]
    _run_to(t_next, fs, flags, word_new, scale, n_new, ring_new, running, loop_new,
            r_p, c_r, icp_ratio, pfd_reset, ring, nodes, weights)
    return early, error


class LoopModel:
    """Ring, divider, PFD, pump and filter of model.loop, stepped one reference cycle a call."""

    def __init__(self):
        nominal = model_params.nominal(alpha=ALPHA, k=K_GAIN, n_div=16, f_ref=F_REF)
        self.params = nominal
        self.table = nominal.ring
        self.tables = ring_tables(self.table, nominal.fine_bits)
        self.reset()

    def reset(self, f_ref=F_REF, plan=None, temp=ROOM_C):
        self.f_ref = f_ref
        self.plan = plan or BandPlan()
        self.temp = temp
        self.factor = 1.0
        self.divider_held = False
        self.fs = np.array([0.0, 0.0, 16.0, 0.0, 0.0, 0.0, math.inf, 0.0, 0.0])
        self.flags = np.zeros(6, dtype=np.int64)
        self.edges_sent = 0
        self.time = 0.0
        self.word = FINE_STEPS * MID_CODE
        self.n_div = 16
        self.running = False
        self.loop = False

    def scale(self, band):
        return self.plan.scale(band, self.temp, self.factor)

    def frequency(self, band, code, vp=0.0):
        """Ring frequency in Hz at the present temperature and factor."""
        return float(self.table.frequency(code, vp)) * self.scale(band)

    def needed_code(self, band, target_hz):
        """Fractional code that puts band at target_hz with vp at vmid; inf outside the DAC."""
        try:
            return self.table.lock_code(target_hz / self.scale(band))
        except ValueError:
            return math.inf

    def step(self, out, n_div):
        """From this rising edge to the next; returns (early, error UI)."""
        period = 1.0 / self.f_ref
        ring_on = out.ring_enable == 1
        divider_on = out.divider_reset == 0 and not self.divider_held
        loop_on = out.loop_enable == 1
        word = min(max(FINE_STEPS * out.code + out.fine, 0), FULL_WORD)
        early, error = _cycle(
            self.fs, self.flags, self.time + 0.5 * period, self.time + period,
            self.word, word, self.scale(out.band), self.n_div, n_div,
            self.running, self.loop, ring_on, divider_on, loop_on,
            self.params.r_p, self.params.c_r, self.params.icp_ratio, self.params.pfd_reset,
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

    def step(self, cycle, out, loop):
        if out.fvc_start == 1 and out.fvc_enable == 1:
            self.conversions += 1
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
            self.process.stdin.write(" ".join(str(int(word)) for word in (1, *words)) + "\n")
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
        self.harness.send((self.rst_n, write, address, data, self.early, self.fvc.faster, self.fvc.done,
                           self.loop.new_edges()))
        self.cycle_count += 1
        self.total_cycles += 1
        self.out = self.harness.read()
        if self.rst_n and self.cycle_count > self.released + 2:
            self.unknown_cycles += not self.out.known
            self.bad_thermometer += self.out.known and self.out.thermometer_ok != 1
        # fast_start belongs to the bias wait alone, where the bias is on and the ring still off
        if self.out.fast_start == 1:
            self.fast_start_cycles += 1
            self.stray_fast_start += not (self.out.bias_enable == 1 and self.out.ring_enable == 0)
        if self.address == STATUS and not write and self.out.read_data >= 0:
            self.status = self.out.read_data
        if self.keep_history:
            self.history.append((self.out.code, self.status, error, self.loop.total_cycles, self.loop.time,
                                 self.loop.slips, self.out.band))
        return self.out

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
        self.loop.reset(f_ref, plan, temp)
        self.fvc.reset(inside)
        self.temperature_ramp = None
        self.history = []
        self.keep_history = False
        self.rst_n = 0
        self.run(4)
        self.rst_n = 1
        self.released = self.cycle_count
        self.run(2)

    def power_up(self, n_div):
        self.write(DIVIDE, n_div)
        self.write(CONTROL, ENABLE)

    # CHECKS
    def check(self, condition, what):
        if not condition:
            self.failures.append(what)

    def case(self, name, body):
        """Run one case; returns (name, passed, report lines)."""
        self.failures = []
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
        cycles = self.total_cycles - start
        verdict = "pass" if not self.failures else "FAIL"
        detail = f" ({'; '.join(self.failures)})" if self.failures else ""
        lines = [f"case {name}: {verdict}{detail}",
                 f"  {cycles} reference cycles, {cycles / self.loop.f_ref * 1e3:.3f} ms simulated,"
                 f" {time.time() - began:.1f} s{(', ' + note) if note else ''}"]
        return name, not self.failures, lines, cycles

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
        cycles, error_pct, worst = self.lock_checks(target, "at 640 MHz")
        self.check(self.out.ki_shift == 6, f"Ki shift {self.out.ki_shift} in lock, not 6")
        self.keep_history = True
        self.history = []
        self.run(2000)
        self.keep_history = False
        self.check(all(entry[1] & 1 for entry in self.history), "lock dropped while held")
        late_slips = self.history[-1][5] - self.history[0][5]
        self.check(late_slips == 0, f"{late_slips} slips in lock")
        self.check(self.read(KI) == 0x44, "Ki register changed")
        return f"lock after {cycles} cycles, {error_pct:+.4f}%, {worst:.4f} UI, slips during pull-in {self.loop.slips - slips_before}"

    def loss_of_lock(self):
        target = 16 * F_REF
        self.restart()
        self.power_up(16)
        self.wait_for(CODES_VALID, 1, 2000)
        cycles = self.wait_for(LOCKED, 1, LOCK_CYCLES)
        self.check(cycles is not None, "no lock before the step")
        self.run(500)
        self.loop.factor = 0.9
        lost = self.wait_for(LOCKED, 0, 1000)
        self.check(lost is not None, "lock held through a 10% step")
        relock, error_pct, worst = self.lock_checks(target, "after the step")
        return f"lock lost {lost} cycles after a -10% ring step, relocked after {relock} more"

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
        code_high = self.read(CODE_HIGH)
        conversions = self.fvc.conversions
        self.write(CONTROL, ENABLE | STANDBY)
        self.run(3)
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
        return f"band {band}, code {code_high * 4}+, relock after {relock} cycles"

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
            codes = np.array([entry[0] for entry in self.history])
            locked = np.array([entry[1] & 1 for entry in self.history])
            errors = np.array([abs(entry[2]) for entry in self.history if not math.isnan(entry[2])])
            slips = self.history[-1][5] - self.history[0][5]
            self.check(np.all(locked), f"lock dropped {int(np.sum(np.diff(locked) < 0))} times in the ramp")
            self.check(codes.min() > 0 and codes.max() < FULL_CODE, f"code reached {codes.min()}..{codes.max()}")
            self.check(slips == 0, f"{slips} slips in the ramp")
            final = self.loop.needed_code(band, target)
            tail = codes[-1024:].mean()
            self.check(abs(tail - final) < 3.0, f"code {tail:.1f} at {last:.0f} C, needs {final:.1f}")
            return (f"band {band} after {self.fvc.conversions} conversions "
                    f"({self.fvc.inside_dead_band} inside the dead band), code {needed:.0f} needed at {first:.0f} C, codes {codes.min()}..{codes.max()}"
                    f" over the ramp, {final:.0f} needed at {last:.0f} C, worst {errors.max():.4f} UI")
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


def case_table(bench):
    plan_660 = BandPlan.with_band_at(1.10, 7, 660.0, -40.0)
    return {
        "start_up": bench.start_up,
        "search_520": bench.search(13),
        "search_720": bench.search(18),
        "reference_out_of_range": bench.out_of_range,
        "lock": bench.lock,
        "loss_of_lock": bench.loss_of_lock,
        "drift_flag": bench.drift_flag,
        "standby_wake": bench.standby_wake,
        "short_wake": bench.short_wake,
        "cold_wake": bench.cold_wake,
        "fast_start": bench.fast_start,
        "registers": bench.registers,
        "write_n_locked": bench.write_n_locked,
        "write_n_standby": bench.write_n_standby,
        "divider_held": bench.divider_held,
        "ramp_520_cold_to_hot": bench.ramp(13, -40.0, 125.0),
        "ramp_520_hot_to_cold": bench.ramp(13, 125.0, -40.0),
        "ramp_720_cold_to_hot": bench.ramp(18, -40.0, 125.0),
        "ramp_720_hot_to_cold": bench.ramp(18, 125.0, -40.0),
        "ramp_660_726": bench.ramp(18, -40.0, 125.0, plan_660, expect_band=8),
        "ramp_660_726_true_sign": bench.ramp(18, -40.0, 125.0, plan_660, expect_band=8, inside="right"),
    }


CASES = ("start_up", "search_520", "search_720", "reference_out_of_range", "lock", "loss_of_lock",
         "drift_flag", "standby_wake", "short_wake", "cold_wake", "fast_start", "registers", "write_n_locked",
         "write_n_standby", "divider_held", "ramp_520_cold_to_hot", "ramp_520_hot_to_cold", "ramp_720_cold_to_hot", "ramp_720_hot_to_cold",
         "ramp_660_726", "ramp_660_726_true_sign")

# Two workers, each with its own vvp, split so that the long ramps balance
WORKER_CASES = (
    ("start_up", "search_520", "search_720", "reference_out_of_range", "lock", "loss_of_lock", "standby_wake",
     "short_wake", "cold_wake", "fast_start", "registers", "write_n_locked", "write_n_standby", "divider_held",
     "drift_flag", "ramp_520_cold_to_hot", "ramp_660_726"),
    ("ramp_520_hot_to_cold", "ramp_720_cold_to_hot", "ramp_720_hot_to_cold", "ramp_660_726_true_sign"),
)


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

    groups = [CASES] if args.workers == 1 else WORKER_CASES
    groups = [[name for name in group if not args.only or name in args.only] for group in groups]
    groups = [group for group in groups if group]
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
    print(f"simulated: rentrack_logic in Icarus around the loop model (alpha {ALPHA}, K {K_GAIN}, band ratio "
          f"{BAND_RATIO}, drift {DRIFT * 100:.0f}% from -40 to 125 C), {cycles} reference cycles in "
          f"{len(groups)} simulator process{'es' if len(groups) > 1 else ''}, wall time {wall:.0f} s, no process corner")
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
