import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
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
    ("if (early)", "if (!early)"),
    ("always_ff @(negedge ref_clk", "always_ff @(posedge ref_clk"),
    ("thermometer = ~(31'h7fff_ffff << count);", "thermometer = ~(31'h7fff_ffff << (count + 5'd1));"),
    ("level <= lowered[20] ? 20'd0 : lowered[19:0];", "level <= lowered[19:0];"),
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
    ("count_before <= gray_to_binary(gray_second);",
     "count_before <= active ? gray_to_binary(gray_second) : count_before;"),
    ("gray_to_binary = {gray[1], gray[1] ^ gray[0]};", "gray_to_binary = gray;"),
    ("div_gray <= {div_gray[0], ~div_gray[1]};", "div_gray <= div_gray + 2'd1;"),
    ("assign dropping = locked && (!active || (window_end && lose));",
     "assign dropping = locked && window_end && lose;"),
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
])
@needs_iverilog
def test_logic_bench_catches_a_fault(tmp_path, old, new):
    copy = mutated(tmp_path, TOP, old, new)
    passed, failed = summary(simulate(tmp_path, with_copy(LOGIC, copy) + [BENCHES / "tb_rentrack_logic.sv"]))
    assert failed > 0
