import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"
INTEGRAL = RTL / "rentrack_integral.sv"
LOOP_LOGIC = RTL / "rentrack_loop_logic.sv"
CONTROL = RTL / "rentrack_logic.sv"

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
    log = simulate(tmp_path, [INTEGRAL, LOOP_LOGIC, CONTROL, BENCHES / "tb_rentrack_reset.sv"])
    assert reset_unknowns(log) == 0, log


@pytest.mark.parametrize("target, line", [
    ("integral", "      bin <= RESET_CODE_BITS[4:0];\n"),
    ("integral", "      fine <= '0;\n"),
    ("control", "      divider_reset <= 1'b1;\n"),
    ("control", "      fast_start <= 1'b0;\n"),
])
@needs_iverilog
def test_reset_test_catches_an_unassigned_output(tmp_path, target, line):
    sources = {"integral": INTEGRAL, "control": CONTROL}
    copy = mutated(tmp_path, sources[target], line, "")
    files = [INTEGRAL, LOOP_LOGIC, CONTROL, BENCHES / "tb_rentrack_reset.sv"]
    files = [copy if source == sources[target] else source for source in files]
    log = simulate(tmp_path, files)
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
    spread = re.search(r"\.spread_window\(4'd(\d+)\)", text)
    assert track and balance and spread, "loop logic lacks TRACK_SHIFT or a lock window"
    return int(track.group(1)), int(balance.group(1)), int(spread.group(1))


def test_loop_logic_follows_the_logic_reset():
    control = CONTROL.read_text()
    assert loop_logic_values(LOOP_LOGIC.read_text()) == (
        reset_value(control, "tracking_shift"), reset_value(control, "balance_window"),
        reset_value(control, "spread_window"))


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
    log = simulate(tmp_path, [INTEGRAL, CONTROL, LOOP_LOGIC, BENCHES / "tb_rentrack_parameters.sv"],
                   plusargs=[f"+code={code}", f"+band={band}", f"+shift={shift}"], defines=defines,
                   tops=PARAMETER_ROOTS)
    assert summary(log) == (3, 0), log


@needs_iverilog
def test_parameters_bench_catches_a_wrong_expectation(tmp_path):
    defines = [("rentrack_loop_logic.PRESET_CODE", 700)]
    log = simulate(tmp_path, [INTEGRAL, CONTROL, LOOP_LOGIC, BENCHES / "tb_rentrack_parameters.sv"],
                   plusargs=["+code=701", "+band=8", "+shift=4"], defines=defines,
                   tops=PARAMETER_ROOTS)
    assert summary(log)[1] > 0


@needs_iverilog
def test_parameters_bench_fails_without_plusargs(tmp_path):
    log = simulate(tmp_path, [INTEGRAL, CONTROL, LOOP_LOGIC, BENCHES / "tb_rentrack_parameters.sv"],
                   tops=PARAMETER_ROOTS)
    assert summary(log) == (0, 1), log


# CONTROL PIECES

@pytest.mark.parametrize("bench", ["tb_rentrack_band_search.sv", "tb_rentrack_control.sv",
                                   "tb_rentrack_sequencer.sv"])
@needs_iverilog
def test_control_bench_passes(tmp_path, bench):
    assert passed_without_failure(tmp_path, [INTEGRAL, CONTROL, BENCHES / bench]) > 20


@pytest.mark.parametrize("bench, old, new", [
    ("tb_rentrack_band_search.sv", "cal_fail <= (decision == LOW_END) ? fast : !fast;", "cal_fail <= 1'b0;"),
    ("tb_rentrack_band_search.sv", "assign done_rise = done_sync[2] & ~done_sync[3];",
     "assign done_rise = done_sync[2];"),
    ("tb_rentrack_control.sv", "write_data <= 8'd18;", "write_data <= 8'd19;"),
    ("tb_rentrack_control.sv", "(code <= 10'(LOW_LIMIT))", "(code < 10'(LOW_LIMIT))"),
    ("tb_rentrack_sequencer.sv", "if (divide_written || search_run)", "if (search_run)"),
    ("tb_rentrack_sequencer.sv", "if (codes_valid && !divide_written) begin", "if (1'b0) begin"),
    ("tb_rentrack_sequencer.sv", "if (codes_valid && !divide_written) begin", "if (codes_valid) begin"),
    ("tb_rentrack_sequencer.sv", "count == 9'(WAKE_RING_CYCLES - 1)", "count == 9'(WAKE_RING_CYCLES)"),
    ("tb_rentrack_sequencer.sv", "fast_start <= state == BIAS && count < 9'(FAST_START_CYCLES);",
     "fast_start <= state == BIAS;"),
    ("tb_rentrack_sequencer.sv", "fast_start <= state == BIAS && count < 9'(FAST_START_CYCLES);",
     "fast_start <= state != OFF && count < 9'(FAST_START_CYCLES);"),
])
@needs_iverilog
def test_control_bench_catches_a_fault(tmp_path, bench, old, new):
    copy = mutated(tmp_path, CONTROL, old, new)
    passed, failed = summary(simulate(tmp_path, [INTEGRAL, copy, BENCHES / bench]))
    assert failed > 0


# WHOLE LOGIC

@needs_iverilog
def test_logic_bench_passes(tmp_path):
    assert passed_without_failure(tmp_path, [INTEGRAL, CONTROL, BENCHES / "tb_rentrack_logic.sv"]) > 25


@pytest.mark.parametrize("old, new", [
    ("assign integral_load = search_busy || search_finished;", "assign integral_load = search_busy;"),
    ("assign ki_shift = locked ? tracking_shift : pull_in_shift;", "assign ki_shift = pull_in_shift;"),
    ("assign integral_hold = !loop_enable || hold;", "assign integral_hold = hold;"),
])
@needs_iverilog
def test_logic_bench_catches_a_fault(tmp_path, old, new):
    copy = mutated(tmp_path, CONTROL, old, new)
    passed, failed = summary(simulate(tmp_path, [INTEGRAL, copy, BENCHES / "tb_rentrack_logic.sv"]))
    assert failed > 0
