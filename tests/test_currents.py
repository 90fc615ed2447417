import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import common  # noqa: E402
import cp  # noqa: E402
import idac  # noqa: E402

LSB = 68e-9


def ideal_dac(errors=None):
    """{code: current} for the bench's codes, with extra LSB on every code from a unit on."""
    errors = errors or {}
    table = {}
    for code in idac.sweep_codes():
        extra = sum(value for start, value in errors.items() if code >= start)
        table[code] = (code + extra) * LSB
    return table


# DAC CODES

def test_code_bits_split_units_and_binary():
    therm, binary = idac.code_bits(5 * 32 + 19)
    assert therm == [1] * 5 + [0] * 26
    assert binary == [1, 1, 0, 0, 1]
    assert idac.code_bits(0) == ([0] * 31, [0] * 5)
    assert idac.code_bits(1023) == ([1] * 31, [1] * 5)


@pytest.mark.parametrize("code", [-1, 1024, 3.5, True, "7", None])
def test_code_bits_refuse_bad_codes(code):
    with pytest.raises(common.BenchError):
        idac.code_bits(code)


def test_sweep_holds_every_carry():
    codes = set(idac.sweep_codes())
    for unit in range(1, 32):
        assert {unit * 32 - 1, unit * 32} <= codes
    assert {0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 1023} <= codes


# DAC FIGURES

def test_ideal_dac_gives_its_lsb_and_no_error():
    result = idac.dac_figures(ideal_dac())
    assert result["lsb"] == pytest.approx(LSB, rel=1e-9)
    assert result["span"] == pytest.approx(1023 * LSB, rel=1e-9)
    assert abs(result["worst_carry"]) < 1e-9
    assert abs(result["dnl"]) < 1e-9


def test_heavy_unit_shows_as_positive_carry_error():
    result = idac.dac_figures(ideal_dac({7 * 32: 0.5}))
    assert result["worst_carry"] == pytest.approx(0.5, abs=0.01)
    assert result["carries"][7 * 32] > 0
    assert abs(result["carries"][8 * 32]) < 0.01


@pytest.mark.parametrize("errors", [{7 * 32: 0.5, 20 * 32: -0.8}, {7 * 32: -0.8, 20 * 32: 0.5}])
def test_worst_carry_is_largest_magnitude_in_either_order(errors):
    result = idac.dac_figures(ideal_dac(errors))
    assert result["worst_carry"] == pytest.approx(-0.8, abs=0.01)


def test_binary_step_counts_in_dnl_but_not_carry():
    result = idac.dac_figures(ideal_dac({16: -0.6}))
    assert result["dnl"] == pytest.approx(-0.6, abs=0.01)
    assert abs(result["worst_carry"]) < 0.01


def test_dac_figures_refuse_missing_and_garbled_input():
    table = ideal_dac()
    for code in (1023, 0, 320):
        broken = dict(table)
        del broken[code]
        with pytest.raises(common.BenchError):
            idac.dac_figures(broken)
    for value in (math.nan, "high", None):
        broken = dict(table)
        broken[64] = value
        with pytest.raises(common.BenchError):
            idac.dac_figures(broken)
    reversed_table = {code: -value for code, value in table.items()}
    with pytest.raises(common.BenchError):
        idac.dac_figures(reversed_table)
    with pytest.raises(common.BenchError):
        idac.dac_figures({})
    with pytest.raises(common.BenchError):
        idac.dac_figures([(0, 0.0)])


def test_parse_currents_reads_runs_and_refuses_gaps():
    text = "i_t0_0 = 1e-11\ni_t0_1 = 6.8e-08\ni_t1_0 = 2e-11\nnoise = 3\nf_t0_0_1 = 8e-09\nf_t1_0_1 = 9e-09\n"
    found, fine = idac.parse_currents(text, ["t0", "t1"])
    assert found["t0"] == {0: 1e-11, 1: 6.8e-08}
    assert found["t1"] == {0: 2e-11}
    assert fine["t1"] == {(0, 1): 9e-09}
    with pytest.raises(common.BenchError):
        idac.parse_currents(text, ["t0", "t2"])
    with pytest.raises(common.BenchError):
        idac.parse_currents("i_t0_5 = 1.2e-6x\n", ["t0"])


# PUMP CURRENTS

def pump_cycles(up, down, baseline=1e-13, narrow=0.4e-9, wide=5e-9):
    widths_up = {"both": narrow, "up": wide, "down": narrow}
    widths_down = {"both": narrow, "up": narrow, "down": wide}
    charge = {name: baseline + up * widths_up[name] - down * widths_down[name] for name in widths_up}
    return charge, widths_up, widths_down


def test_pump_currents_known_answer():
    up, down = cp.pump_currents(*pump_cycles(20e-6, 19e-6))
    assert up == pytest.approx(20e-6, rel=1e-9)
    assert down == pytest.approx(19e-6, rel=1e-9)


def test_pump_currents_keep_up_and_down_apart():
    up, down = cp.pump_currents(*pump_cycles(10e-6, 30e-6))
    assert up == pytest.approx(10e-6, rel=1e-9)
    assert down == pytest.approx(30e-6, rel=1e-9)


def test_pump_currents_refuse_missing_and_garbled_input():
    charge, widths_up, widths_down = pump_cycles(20e-6, 20e-6)
    broken = dict(charge)
    del broken["down"]
    with pytest.raises(common.BenchError):
        cp.pump_currents(broken, widths_up, widths_down)
    broken = dict(charge)
    broken["up"] = math.nan
    with pytest.raises(common.BenchError):
        cp.pump_currents(broken, widths_up, widths_down)
    flat = {name: 0.4e-9 for name in widths_up}
    with pytest.raises(common.BenchError):
        cp.pump_currents(charge, flat, widths_down)
    drifting = dict(widths_down)
    drifting["up"] = 2e-9
    with pytest.raises(common.BenchError):
        cp.pump_currents(charge, widths_up, drifting)
    with pytest.raises(common.BenchError):
        cp.pump_currents(None, widths_up, widths_down)


@pytest.mark.parametrize("pairs", [[(20.0, 19.0), (19.0, 20.5)], [(19.0, 20.5), (20.0, 19.0)]])
def test_worst_mismatch_in_either_order(pairs):
    assert cp.worst_mismatch_pct(pairs) == pytest.approx(100 * 1.5 / 19.75, rel=1e-9)


def test_matched_pump_has_no_mismatch():
    assert cp.worst_mismatch_pct([(20e-6, 20e-6)]) == 0.0


@pytest.mark.parametrize("pairs", [[], [(20e-6, math.nan)], [(20e-6, -20e-6)], [("a", 1.0)]])
def test_worst_mismatch_refuses_bad_input(pairs):
    with pytest.raises(common.BenchError):
        cp.worst_mismatch_pct(pairs)


@pytest.mark.parametrize("pairs", [[(0.9, 0.9005), (0.91, 0.9)], [(0.91, 0.9), (0.9, 0.9005)]])
def test_park_error_is_largest_offset_in_mv(pairs):
    assert cp.park_error_mv(pairs) == pytest.approx(10.0, rel=1e-9)


@pytest.mark.parametrize("pairs", [[], [(0.9, None)], [(math.inf, 0.9)]])
def test_park_error_refuses_bad_input(pairs):
    with pytest.raises(common.BenchError):
        cp.park_error_mv(pairs)


def test_parse_figures_reads_measure_lines():
    text = ("q_t0_0_both          =  1.234000e-13 from=  2.5e-08 to=  5.0e-08\n"
            "wu_t0_0_up          =  5.01e-09 targ=  3.2e-08 trig=  2.7e-08\n"
            "vp_t1 = 0.9067\n")
    found = cp.parse_figures(text)
    assert found["q_t0_0_both"] == pytest.approx(1.234e-13)
    assert found["wu_t0_0_up"] == pytest.approx(5.01e-9)
    assert found["vp_t1"] == pytest.approx(0.9067)
