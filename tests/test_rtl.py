import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import loop  # noqa: E402

RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"
INTEGRAL = RTL / "rentrack_integral.sv"
BAND_SEARCH = RTL / "rentrack_band_search.sv"
DRIFT = RTL / "rentrack_drift.sv"
REGISTERS = RTL / "rentrack_registers.sv"
LOCK_DETECT = RTL / "rentrack_lock_detect.sv"
LINE_CONTROL = RTL / "rentrack_line_control.sv"
SEQUENCER = RTL / "rentrack_sequencer.sv"
TOP = RTL / "rentrack_logic.sv"
LOOP_LOGIC = RTL / "rentrack_loop_logic.sv"

# the whole logic, and the transistor loop bench's logic
LOGIC = [INTEGRAL, BAND_SEARCH, DRIFT, REGISTERS, LOCK_DETECT, LINE_CONTROL, SEQUENCER, TOP]
LOOP = [INTEGRAL, LOCK_DETECT, LINE_CONTROL, LOOP_LOGIC]

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)
UNKNOWNS = re.compile(r"^reset_unknowns = (\d+)$", re.M)

# only the tests that run a simulator need Icarus
needs_iverilog = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")


def simulate(folder, sources, plusargs=(), defines=(), tops=None):
    """Compile with iverilog into folder and run with vvp; return the log.

    The testbench, the last source, is the root unless tops names the roots.
    """
    image = folder / "sim.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-I", str(BENCHES), "-o", str(image)]
    for top in tops or [Path(sources[-1]).stem]:
        command += ["-s", top]
    for name, value in defines:
        command += ["-P", f"{name}={value}"]
    subprocess.run(command + [str(source) for source in sources],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], check=True,
                         capture_output=True, text=True, cwd=folder)
    return run.stdout


def summary(log):
    """Counts from the closing 'N passed, M failed' line."""
    found = SUMMARY.findall(log)
    if len(found) != 1:
        raise ValueError(f"expected one summary line, found {len(found)}")
    passed, failed = (int(count) for count in found[0])
    return passed, failed


def reset_unknowns(log):
    found = UNKNOWNS.findall(log)
    if len(found) != 1:
        raise ValueError(f"expected one reset_unknowns line, found {len(found)}")
    return int(found[0])


def passed_without_failure(folder, sources):
    """Passed checks of a bench run that must end with no failure."""
    log = simulate(folder, sources)
    passed, failed = summary(log)
    assert failed == 0, log
    return passed


def mutated(folder, source, old, new):
    """A copy of source with one line edited; the edit must apply exactly once."""
    text = source.read_text()
    if text.count(old) != 1:
        raise ValueError(f"'{old}' is not unique in {source.name}")
    copy = folder / source.name
    copy.write_text(text.replace(old, new))
    return copy


def with_copy(sources, copy):
    """sources with the file of copy's name replaced by copy; that file must be among them."""
    if copy.name not in [source.name for source in sources]:
        raise ValueError(f"{copy.name} is not among the sources")
    return [copy if source.name == copy.name else source for source in sources]


# FILES

def test_one_module_a_file():
    for path in sorted(RTL.glob("*.sv")):
        modules = re.findall(r"^module\s+(\w+)", path.read_text(), re.M)
        assert modules == [path.stem], f"{path.name}: {modules}"


def test_with_copy_refuses_a_stranger(tmp_path):
    copy = tmp_path / "rentrack_lock_detect.sv"
    assert with_copy(LOOP, copy)[1] == copy
    with pytest.raises(ValueError):
        with_copy(LOOP, tmp_path / "rentrack_sequencer.sv")


# LOG PARSING

def test_summary_reads_counts():
    assert summary("x\n547 passed, 0 failed\n") == (547, 0)
    assert summary("3 passed, 12 failed\n") == (3, 12)


@pytest.mark.parametrize("log", ["", "547 passed\n", "1 passed, 0 failed\n2 passed, 0 failed\n"])
def test_summary_rejects_missing_or_garbled(log):
    with pytest.raises(ValueError):
        summary(log)


def test_reset_unknowns_rejects_missing():
    assert reset_unknowns("reset_unknowns = 7\n") == 7
    with pytest.raises(ValueError):
        reset_unknowns("reset_unknowns = \n")


# SHARED CHECKS

SHARED_CHECKS_BENCH = """`timescale 1ns / 1ps
module tb_shared_checks;
  `include "checks.svh"

  function automatic string failure_state;
    return $sformatf(" at %0t ns", $time);
  endfunction

  initial begin
    check(1'b1, "true");
    check(1'b0, "false");
    check(1'bx, "unknown");
  end

  initial watchdog(100ns);
endmodule
"""


@needs_iverilog
def test_shared_checks_count_unknowns_and_time_out(tmp_path):
    bench = tmp_path / "tb_shared_checks.sv"
    bench.write_text(SHARED_CHECKS_BENCH)
    log = simulate(tmp_path, [bench])
    assert summary(log) == (1, 3), log
    assert "FAIL false at 0 ns" in log
    assert "FAIL unknown at 0 ns" in log
    assert "FAIL timeout" in log


# INTEGRAL PATH

@needs_iverilog
def test_integral_bench_passes(tmp_path):
    assert passed_without_failure(tmp_path, [INTEGRAL, BENCHES / "tb_rentrack_integral.sv"]) > 500


@pytest.mark.parametrize("old, new", [
    ("level <= early ? saturated(lowered) : saturated(raised);",
     "level <= early ? saturated(raised) : saturated(lowered);"),
    ("always_ff @(negedge ref_clk", "always_ff @(posedge ref_clk"),
    ("thermometer = ~(31'h7fff_ffff << count);", "thermometer = ~(31'h7fff_ffff << (count + 5'd1));"),
    ("if (value < 0)", "if (1'b0)"),
    ("else if (value > LEVEL_TOP)", "else if (1'b0)"),
    ("assign raised = wide_level + wide_nudge + wide_step;", "assign raised = wide_level - wide_nudge + wide_step;"),
    ("assign lowered = wide_level + wide_nudge - wide_step;", "assign lowered = wide_level - wide_nudge - wide_step;"),
    ("assign wide_nudge = $signed({{2{nudge[23]}}, nudge});", "assign wide_nudge = $signed({2'd0, nudge});"),
    ("assign next_word = carried[WORD_BITS] ? {WORD_BITS{1'b1}} : carried[WORD_BITS-1:0];",
     "assign next_word = carried[WORD_BITS-1:0];"),
    ("fine <= next_word[2:0];", "fine <= {next_word[0], next_word[1], next_word[2]};"),
    ("level[WORD_SHIFT-1 -: MODULATOR_BITS]", "level[WORD_SHIFT+2 -: MODULATOR_BITS]"),
])
@needs_iverilog
def test_integral_bench_catches_a_fault(tmp_path, old, new):
    copy = mutated(tmp_path, INTEGRAL, old, new)
    passed, failed = summary(simulate(tmp_path, [copy, BENCHES / "tb_rentrack_integral.sv"]))
    assert failed > 0


# RESET

@needs_iverilog
def test_reset_leaves_no_unknown(tmp_path):
    log = simulate(tmp_path, LOGIC + [LOOP_LOGIC, BENCHES / "tb_rentrack_reset.sv"])
    assert reset_unknowns(log) == 0, log


@pytest.mark.parametrize("source, line, kept", [
    (INTEGRAL, "      bin <= RESET_CODE_BITS[4:0];\n", ""),
    (INTEGRAL, "      fine <= '0;\n", ""),
    (SEQUENCER, "      divider_reset <= 1'b1;\n", ""),
    (SEQUENCER, "      fast_start <= 1'b0;\n", ""),
    (LINE_CONTROL, "      line_short <= 1'b1;\n", "      line_short <= line_short;\n"),
])
@needs_iverilog
def test_reset_test_catches_an_unassigned_output(tmp_path, source, line, kept):
    copy = mutated(tmp_path, source, line, kept)
    log = simulate(tmp_path, with_copy(LOGIC + [LOOP_LOGIC], copy) + [BENCHES / "tb_rentrack_reset.sv"])
    assert reset_unknowns(log) > 0


# LOOP LOGIC AGAINST THE LOGIC'S RESET VALUES
# The loop bench's logic copies the lock windows and tracking Ki of the register block's reset.
def reset_value(text, register):
    found = re.findall(rf"\b{register} <= 4'd(\d+);", text)
    assert len(found) == 1, f"{register}: {len(found)} reset assignments"
    return int(found[0])


def loop_logic_values(text):
    track = re.search(r"parameter int TRACK_SHIFT = (\d+)", text)
    balance = re.search(r"\.balance_window\(4'd(\d+)\)", text)
    far = re.search(r"\.far_window\(4'd(\d+)\)", text)
    assert track and balance and far, "loop logic lacks TRACK_SHIFT or a lock window"
    return int(track.group(1)), int(balance.group(1)), int(far.group(1))


def test_loop_logic_follows_the_logic_reset():
    registers = REGISTERS.read_text()
    assert loop_logic_values(LOOP_LOGIC.read_text()) == (
        reset_value(registers, "tracking_shift"), reset_value(registers, "balance_window"),
        reset_value(registers, "far_window"))


def test_reset_values_are_told_apart():
    text = "a <= 4'd6;\nb <= 4'd8;\n"
    assert (reset_value(text, "a"), reset_value(text, "b")) == (6, 8)
    with pytest.raises(AssertionError):
        reset_value(text, "c")
    with pytest.raises(AssertionError):
        loop_logic_values("parameter int TRACK_SHIFT = 6")


# PARAMETERS FROM THE COMMAND LINE
# -P reaches root modules only, so the loop logic is a root beside its testbench.
PARAMETER_ROOTS = ["tb_rentrack_parameters", "rentrack_loop_logic"]


@needs_iverilog
@pytest.mark.parametrize("code, band, shift", [(512, 8, 4), (700, 3, 6), (1, 15, 10)])
def test_loop_logic_parameters(tmp_path, code, band, shift):
    defines = [("rentrack_loop_logic.PRESET_CODE", code),
               ("rentrack_loop_logic.PRESET_BAND", band),
               ("rentrack_loop_logic.KI_SHIFT", shift)]
    log = simulate(tmp_path, LOOP + [BENCHES / "tb_rentrack_parameters.sv"],
                   plusargs=[f"+code={code}", f"+band={band}", f"+shift={shift}"], defines=defines,
                   tops=PARAMETER_ROOTS)
    assert summary(log) == (3, 0), log


@needs_iverilog
def test_parameters_bench_catches_a_wrong_expectation(tmp_path):
    defines = [("rentrack_loop_logic.PRESET_CODE", 700)]
    log = simulate(tmp_path, LOOP + [BENCHES / "tb_rentrack_parameters.sv"],
                   plusargs=["+code=701", "+band=8", "+shift=4"], defines=defines,
                   tops=PARAMETER_ROOTS)
    assert summary(log)[1] > 0


@needs_iverilog
def test_parameters_bench_fails_without_plusargs(tmp_path):
    log = simulate(tmp_path, LOOP + [BENCHES / "tb_rentrack_parameters.sv"],
                   tops=PARAMETER_ROOTS)
    assert summary(log) == (0, 1), log


# CONTROL PIECES

@pytest.mark.parametrize("bench", ["tb_rentrack_band_search.sv", "tb_rentrack_control.sv",
                                   "tb_rentrack_sequencer.sv"])
@needs_iverilog
def test_control_bench_passes(tmp_path, bench):
    assert passed_without_failure(tmp_path, LOGIC + [BENCHES / bench]) > 20


@pytest.mark.parametrize("bench, source, old, new", [
    ("tb_rentrack_band_search.sv", BAND_SEARCH, "cal_fail <= (decision == LOW_END) ? fast : !fast;", "cal_fail <= 1'b0;"),
    ("tb_rentrack_band_search.sv", BAND_SEARCH, "assign done_rise = done_sync[2] & ~done_sync[3];",
     "assign done_rise = done_sync[2];"),
    ("tb_rentrack_control.sv", REGISTERS, "write_data <= 8'd18;", "write_data <= 8'd19;"),
    ("tb_rentrack_control.sv", REGISTERS, "      if (lock_lost)\n        lost <= 1'b1;\n", ""),
    ("tb_rentrack_control.sv", REGISTERS, "            if (write_data[7])\n", "            if (write_data[5])\n"),
    ("tb_rentrack_control.sv", REGISTERS, "      far_window <= 4'd4;", "      far_window <= 4'd5;"),
    ("tb_rentrack_control.sv", REGISTERS, "      tracking_shift <= 4'd4;", "      tracking_shift <= 4'd6;"),
    ("tb_rentrack_control.sv", DRIFT, "(code <= 10'(LOW_LIMIT))", "(code < 10'(LOW_LIMIT))"),
    ("tb_rentrack_sequencer.sv", SEQUENCER, "if (divide_written || search_run)", "if (search_run)"),
    ("tb_rentrack_sequencer.sv", SEQUENCER, "if (codes_valid && !divide_written) begin", "if (1'b0) begin"),
    ("tb_rentrack_sequencer.sv", SEQUENCER, "if (codes_valid && !divide_written) begin", "if (codes_valid) begin"),
    ("tb_rentrack_sequencer.sv", SEQUENCER, "count == 9'(WAKE_RING_CYCLES - 1)", "count == 9'(WAKE_RING_CYCLES)"),
    ("tb_rentrack_sequencer.sv", SEQUENCER, "fast_start <= state == BIAS && count < 9'(FAST_START_CYCLES);",
     "fast_start <= state == BIAS;"),
    ("tb_rentrack_sequencer.sv", SEQUENCER, "fast_start <= state == BIAS && count < 9'(FAST_START_CYCLES);",
     "fast_start <= state != OFF && count < 9'(FAST_START_CYCLES);"),
])
@needs_iverilog
def test_control_bench_catches_a_fault(tmp_path, bench, source, old, new):
    copy = mutated(tmp_path, source, old, new)
    passed, failed = summary(simulate(tmp_path, with_copy(LOGIC, copy) + [BENCHES / bench]))
    assert failed > 0


# LOCK DETECTOR

@needs_iverilog
def test_lock_detect_bench_passes(tmp_path):
    assert passed_without_failure(tmp_path, [LOCK_DETECT, BENCHES / "tb_rentrack_lock_detect.sv"]) > 30


@pytest.mark.parametrize("old, new", [
    ("assign exact = final_edges == EDGE_BITS'(WINDOW);", "assign exact = 1'b1;"),
    ("|| final_early >= EARLY_BITS'(WINDOW) - EARLY_BITS'(far_window);",
     "|| final_early > EARLY_BITS'(WINDOW) - EARLY_BITS'(far_window);"),
    ("assign far = final_early <= EARLY_BITS'(far_window)", "assign far = final_early < EARLY_BITS'(far_window)"),
    ("assign balanced = imbalance <= EARLY_BITS'(balance_window);",
     "assign balanced = imbalance < EARLY_BITS'(balance_window);"),
    ("declare_run == DECLARE_BITS'(DECLARE_WINDOWS - 1);", "declare_run == DECLARE_BITS'(0);"),
    ("(far && !balanced && far_run == LOSS_BITS'(LOSS_WINDOWS - 1))", "(far && !balanced)"),
    ("          declare_run <= '0;\n          far_run <= '0;\n        end\n", "        end\n"),
    ("gray_to_binary = {gray[1], gray[1] ^ gray[0]};", "gray_to_binary = gray;"),
    ("div_gray <= {div_gray[0], ~div_gray[1]};", "div_gray <= div_gray + 2'd1;"),
    ("assign dropping = locked && (!active || (judged && lose));",
     "assign dropping = locked && judged && lose;"),
    ("parameter int LOSS_WINDOWS = 8 ", "parameter int LOSS_WINDOWS = 7 "),
    ("assign judged = window_end && primed;", "assign judged = window_end;"),
    ("          primed <= 1'b1;", "          primed <= 1'b0;"),
    ("if (active && judged && !locked && !exact)", "if (active && judged && !exact)"),
    ("assign edge_error = $signed({1'b0, EDGE_BITS'(WINDOW)}) - $signed({1'b0, final_edges});",
     "assign edge_error = $signed({1'b0, final_edges}) - $signed({1'b0, EDGE_BITS'(WINDOW)});"),
])
@needs_iverilog
def test_lock_detect_bench_catches_a_fault(tmp_path, old, new):
    copy = mutated(tmp_path, LOCK_DETECT, old, new)
    passed, failed = summary(simulate(tmp_path, [copy, BENCHES / "tb_rentrack_lock_detect.sv"]))
    assert failed > 0


# LINE CONTROL

@needs_iverilog
def test_line_control_bench_passes(tmp_path):
    assert passed_without_failure(tmp_path, LOOP + [BENCHES / "tb_rentrack_line_control.sv"]) > 20


@pytest.mark.parametrize("source, old, new", [
    (LINE_CONTROL, "always_ff @(negedge ref_clk", "always_ff @(posedge ref_clk"),
    (LINE_CONTROL, "localparam int RATE = 5;", "localparam int RATE = 4;"),
    (LINE_CONTROL, "localparam int PASS_SHIFT = 5;", "localparam int PASS_SHIFT = 4;"),
    (LINE_CONTROL, "assign gap = $signed({1'b0, level}) - $signed({1'b0, seen});",
     "assign gap = $signed({1'b0, seen}) - $signed({1'b0, level});"),
    (LINE_CONTROL, "seen_fine <= {level, FRACTION_BITS'(0)};", "seen_fine <= seen_fine;"),
    (LOOP_LOGIC, ".load(dropping),", ".load(1'b0),"),
])
@needs_iverilog
def test_line_control_bench_catches_a_fault(tmp_path, source, old, new):
    copy = mutated(tmp_path, source, old, new)
    passed, failed = summary(simulate(tmp_path, with_copy(LOOP, copy) + [BENCHES / "tb_rentrack_line_control.sv"]))
    assert failed > 0


# WHOLE LOGIC

@needs_iverilog
def test_logic_bench_passes(tmp_path):
    assert passed_without_failure(tmp_path, LOGIC + [BENCHES / "tb_rentrack_logic.sv"]) > 25


@pytest.mark.parametrize("old, new", [
    ("assign integral_load = search_busy || search_finished || dropping;",
     "assign integral_load = search_busy || dropping;"),
    ("assign integral_load = search_busy || search_finished || dropping;",
     "assign integral_load = search_busy || search_finished;"),
    ("assign ki_shift = locked ? tracking_shift : pull_in_shift;", "assign ki_shift = pull_in_shift;"),
    ("assign integral_hold = !loop_enable || hold;", "assign integral_hold = hold;"),
    ("    .div(div),\n", "    .div(1'b0),\n"),
    ("assign nudge = steer ? 24'(edge_error * STEER_CODES) <<< 10 : '0;",
     "assign nudge = steer ? -24'(edge_error * STEER_CODES) <<< 10 : '0;"),
])
@needs_iverilog
def test_logic_bench_catches_a_fault(tmp_path, old, new):
    copy = mutated(tmp_path, TOP, old, new)
    passed, failed = summary(simulate(tmp_path, with_copy(LOGIC, copy) + [BENCHES / "tb_rentrack_logic.sv"]))
    assert failed > 0


# STEERING OUTSIDE LOCK

@needs_iverilog
def test_steering_bench_passes(tmp_path):
    assert passed_without_failure(tmp_path, LOOP + [BENCHES / "tb_rentrack_steering.sv"]) > 25


@pytest.mark.parametrize("source, old, new", [
    (LOOP_LOGIC, "assign nudge = steer ? 24'(edge_error * STEER_CODES) <<< 10 : '0;",
     "assign nudge = steer ? -24'(edge_error * STEER_CODES) <<< 10 : '0;"),
    (LOOP_LOGIC, "assign nudge = steer ? 24'(edge_error * STEER_CODES) <<< 10 : '0;",
     "assign nudge = steer ? 24'(edge_error * STEER_CODES) <<< 9 : '0;"),
    (LOOP_LOGIC, "    .nudge(nudge),\n", "    .nudge(24'd0),\n"),
    (LOCK_DETECT, "assign judged = window_end && primed;", "assign judged = window_end;"),
    (INTEGRAL, "else if (value > LEVEL_TOP)", "else if (1'b0)"),
])
@needs_iverilog
def test_steering_bench_catches_a_fault(tmp_path, source, old, new):
    copy = mutated(tmp_path, source, old, new)
    passed, failed = summary(simulate(tmp_path, with_copy(LOOP, copy) + [BENCHES / "tb_rentrack_steering.sv"]))
    assert failed > 0


# START AS THE LOOP DECK DOES
# rst_n is low from time zero with no falling edge; the late divider starts after rst_n rises,
# so the divider's Gray count stays unknown.
START_UNKNOWNS = re.compile(r"^start_unknowns = (\d+)$", re.M)


def start_unknowns(log):
    found = START_UNKNOWNS.findall(log)
    if len(found) != 1:
        raise ValueError(f"expected one start_unknowns line, found {len(found)}")
    return int(found[0])


def test_start_unknowns_rejects_missing():
    assert start_unknowns("start_unknowns = 0\n") == 0
    with pytest.raises(ValueError):
        start_unknowns("start_unknowns =\n")


@needs_iverilog
@pytest.mark.parametrize("plusargs", [(), ("+late_divider",)])
def test_loop_start_leaves_no_unknown(tmp_path, plusargs):
    log = simulate(tmp_path, LOOP + [BENCHES / "tb_rentrack_loop_start.sv"], plusargs=plusargs)
    assert start_unknowns(log) == 0, log
    assert summary(log) == (5, 0), log


@needs_iverilog
def test_loop_start_catches_an_unknown_steer(tmp_path):
    copy = mutated(tmp_path, LOCK_DETECT,
                   "  always_comb begin\n    steer = 1'b0;\n    if (active && judged && !locked && !exact)\n"
                   "      steer = 1'b1;\n  end\n",
                   "  assign steer = active && judged && !locked && !exact;\n")
    log = simulate(tmp_path, with_copy(LOOP, copy) + [BENCHES / "tb_rentrack_loop_start.sv"],
                   plusargs=["+late_divider"])
    assert start_unknowns(log) > 0


# LOCK DETECTOR AGAINST THE LOOP MODEL
# The same early decisions and divider edges go to the RTL detector and to the model's, and
# every rising edge's flag, drop and steering must agree.
VERDICT = re.compile(r"^verdict (\d+) ([01]) ([01]) ([01]) (-?\d+)$", re.M)
EARLY_COUNTS = [0, 2, 4, 5, 12, 20, 23, 24, 28, 32, 36, 40, 41, 44, 52, 59, 60, 62, 64]


def lock_stimulus(seed, windows):
    """Early decisions and divider edges a cycle, in runs of windows of one kind."""
    rng = np.random.default_rng(seed)
    early, edges = [], []
    while len(early) < windows * loop.WINDOW:
        kind = rng.choice(["balanced", "far", "counts", "slip", "random"], p=[0.3, 0.25, 0.2, 0.15, 0.1])
        for _ in range(int(rng.integers(1, 11))):
            if kind == "balanced":
                ones = int(rng.integers(24, 41))
            elif kind == "far":
                ones = int(rng.choice([0, 2, 4, 60, 62, 64]))
            else:
                ones = int(rng.choice(EARLY_COUNTS))
            window_early = np.zeros(loop.WINDOW, dtype=int)
            window_early[rng.permutation(loop.WINDOW)[:ones]] = 1
            window_edges = np.ones(loop.WINDOW, dtype=int)
            if kind == "slip":
                window_edges[rng.integers(0, loop.WINDOW, size=int(rng.integers(1, 3)))] = int(rng.choice([0, 2, 3]))
            elif kind == "random":
                window_early = rng.integers(0, 2, size=loop.WINDOW)
                window_edges = rng.integers(0, 4, size=loop.WINDOW)
            early += list(window_early)
            edges += list(window_edges)
    return np.array(early[:windows * loop.WINDOW]), np.array(edges[:windows * loop.WINDOW])


def model_verdicts(early, edges, balance=8, far=4):
    """(flag after the edge, dropping, steering, edge error) at each rising edge, from the model's detector."""
    detector = loop.detector_state(False)
    total = 0
    rows = []
    for k in range(early.size):
        was_locked = detector[loop.D_LOCKED] == 1
        locked, dropping, count, window_edges = loop._detect(detector, int(early[k]), balance, far)
        steer = count >= 0 and not was_locked and window_edges != loop.WINDOW
        rows.append((int(locked), int(dropping), int(steer), loop.WINDOW - int(window_edges) if steer else 0))
        total += int(edges[k])
        detector[loop.D_SAMPLE] = total & 3
    return np.array(rows)


def rtl_verdicts(log, cycles):
    found = VERDICT.findall(log)
    if len(found) != cycles or [int(row[0]) for row in found] != list(range(cycles)):
        raise ValueError(f"expected {cycles} verdicts in order, found {len(found)}")
    return np.array([[int(value) for value in row[1:]] for row in found])


def run_lock_model_bench(folder, early, edges, sources=(LOCK_DETECT,)):
    words = (np.asarray(early) << 2) | np.asarray(edges)
    (folder / "stimulus.hex").write_text("".join(f"{word:x}\n" for word in words))
    log = simulate(folder, [*sources, BENCHES / "tb_rentrack_lock_model.sv"], plusargs=[f"+cycles={words.size}"])
    assert summary(log) == (1, 0), log
    return rtl_verdicts(log, words.size)


def test_lock_stimulus_covers_every_verdict():
    early, edges = lock_stimulus(7, 240)
    rows = model_verdicts(early, edges)
    assert early.shape == edges.shape == (240 * loop.WINDOW,)
    assert rows[:, 0].sum() > 1000 and rows[:, 1].sum() > 5 and rows[:, 2].sum() > 20
    assert set(rows[rows[:, 2] == 1, 3]) >= {1, -1}


def test_rtl_verdicts_refuse_a_missing_or_garbled_row():
    assert rtl_verdicts("verdict 0 1 0 1 -3\nverdict 1 0 0 0 0\n", 2).tolist() == [[1, 0, 1, -3], [0, 0, 0, 0]]
    with pytest.raises(ValueError):
        rtl_verdicts("verdict 0 1 0 1 -3\n", 2)
    with pytest.raises(ValueError):
        rtl_verdicts("verdict 0 1 0 1 -3\nverdict 1 0 0 x 0\n", 2)


@needs_iverilog
def test_lock_detect_follows_the_model(tmp_path):
    early, edges = lock_stimulus(7, 240)
    rtl = run_lock_model_bench(tmp_path, early, edges)
    model = model_verdicts(early, edges)
    differ = np.flatnonzero(np.any(rtl != model, axis=1))
    assert differ.size == 0, f"first difference at cycle {differ[0]}: rtl {rtl[differ[0]]}, model {model[differ[0]]}"


@pytest.mark.parametrize("old, new", [
    ("parameter int LOSS_WINDOWS = 8 ", "parameter int LOSS_WINDOWS = 7 "),
    ("assign judged = window_end && primed;", "assign judged = window_end;"),
    ("assign edge_error = $signed({1'b0, EDGE_BITS'(WINDOW)}) - $signed({1'b0, final_edges});",
     "assign edge_error = $signed({1'b0, final_edges}) - $signed({1'b0, EDGE_BITS'(WINDOW)});"),
])
@needs_iverilog
def test_lock_model_comparison_catches_a_fault(tmp_path, old, new):
    early, edges = lock_stimulus(7, 240)
    copy = mutated(tmp_path, LOCK_DETECT, old, new)
    rtl = run_lock_model_bench(tmp_path, early, edges, sources=(copy,))
    assert np.any(rtl != model_verdicts(early, edges))


@needs_iverilog
def test_lock_model_bench_fails_without_stimulus(tmp_path):
    log = simulate(tmp_path, [LOCK_DETECT, BENCHES / "tb_rentrack_lock_model.sv"], plusargs=["+cycles=64"])
    assert summary(log)[1] > 0
