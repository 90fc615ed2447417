import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import idac  # noqa: E402
from common import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LSB = 64e-9
EDGE = 10e-9
LEAD = (EDGE - 3e-9, EDGE - 0.2e-9)
TAIL = (EDGE + 16e-9, EDGE + 19.9e-9)


# SWITCH CHARGE

def trace(step=0.0, tau=0.0, pulse=0.0, width=100e-12, base=32e-6, points=3001):
    """Current with a step of `step` A at EDGE settling with tau, and a Gaussian pulse of
    `pulse` C centred 1 ns after the edge."""
    t = np.linspace(0.0, 30e-9, points)
    after = t > EDGE
    i = np.full_like(t, base)
    if tau:
        i[after] += step * (1.0 - np.exp(-(t[after] - EDGE) / tau))
    else:
        # an ideal step sampled at its edge takes half its height there
        i[after] += step
        i[np.isclose(t, EDGE, rtol=0, atol=1e-15)] += step / 2
    centre = EDGE + 1e-9
    i += pulse / (width * math.sqrt(2 * math.pi)) * np.exp(-0.5 * ((t - centre) / width) ** 2)
    return t, i


@pytest.mark.parametrize("charge", [0.3e-15, -0.3e-15, 2e-15])
def test_pulse_of_known_charge(charge):
    t, i = trace(pulse=charge)
    assert idac.switch_charge(t, i, EDGE, LEAD, TAIL) == pytest.approx(charge, rel=1e-3)


@pytest.mark.parametrize("step", [2e-6, -2e-6, 8e-9])
def test_step_with_known_settle_counts_its_lag(step):
    # a step that settles with tau delivers step * tau less than an ideal one
    t, i = trace(step=step, tau=0.5e-9)
    assert idac.switch_charge(t, i, EDGE, LEAD, TAIL) == pytest.approx(-step * 0.5e-9, rel=1e-3)


def test_ideal_step_puts_no_charge():
    t, i = trace(step=2e-6)
    assert abs(idac.switch_charge(t, i, EDGE, LEAD, TAIL)) < 1e-20


def test_pulse_and_settle_add():
    t, i = trace(step=-1e-6, tau=0.2e-9, pulse=0.5e-15)
    assert idac.switch_charge(t, i, EDGE, LEAD, TAIL) == pytest.approx(0.5e-15 + 0.2e-15, rel=1e-3)


def test_uneven_time_steps_give_the_same_charge():
    t, i = trace(step=1e-6, tau=0.3e-9, pulse=0.2e-15, points=20001)
    keep = np.unique(np.concatenate([np.arange(0, t.size, 7), np.arange(6000, 8000), [t.size - 1]]))
    assert idac.switch_charge(t[keep], i[keep], EDGE, LEAD, TAIL) == pytest.approx(
        idac.switch_charge(t, i, EDGE, LEAD, TAIL), rel=1e-3)


def test_unsettled_current_raises():
    t, i = trace(step=1e-6, tau=5e-9)
    with pytest.raises(BenchError):
        idac.switch_charge(t, i, EDGE, LEAD, TAIL)
    t, i = trace()
    i = i + np.where(t < EDGE, (t - LEAD[0]) * 1.0, 0.0)
    with pytest.raises(BenchError):
        idac.switch_charge(t, i, EDGE, LEAD, TAIL)


def test_garbled_or_short_waveform_raises():
    t, i = trace(pulse=0.3e-15)
    broken = i.copy()
    broken[1100] = np.nan
    with pytest.raises(BenchError):
        idac.switch_charge(t, broken, EDGE, LEAD, TAIL)
    with pytest.raises(BenchError):
        idac.switch_charge(t[::-1], i, EDGE, LEAD, TAIL)
    with pytest.raises(BenchError):
        idac.switch_charge(t[:5], i[:5], EDGE, LEAD, TAIL)
    with pytest.raises(BenchError):
        idac.switch_charge(t[t < 25e-9], i[t < 25e-9], EDGE, LEAD, TAIL)
    with pytest.raises(BenchError):
        idac.switch_charge(t, i[:-1], EDGE, LEAD, TAIL)
    with pytest.raises(BenchError):
        idac.switch_charge(t, i, EDGE, TAIL, LEAD)
    sparse = np.array([0.0, 5e-9, 9e-9, 12e-9, 20e-9, 27e-9, 28e-9, 30e-9])
    with pytest.raises(BenchError):
        idac.switch_charge(sparse, np.full(8, 1e-6), EDGE, LEAD, TAIL)


@pytest.mark.parametrize("charges", [[("a", 0.1e-15), ("b", -0.3e-15), ("c", 0.2e-15)],
                                     [("c", 0.2e-15), ("b", -0.3e-15), ("a", 0.1e-15)]])
def test_worst_charge_is_largest_magnitude_in_either_order(charges):
    assert idac.worst_charge(charges, ["a", "b", "c"]) == ("b", -0.3e-15)
    assert idac.worst_charge(charges, ["a", "c"]) == ("c", 0.2e-15)


def test_worst_charge_refuses_missing_or_garbled_events():
    with pytest.raises(BenchError):
        idac.worst_charge([("a", 0.1e-15)], ["a", "b"])
    with pytest.raises(BenchError):
        idac.worst_charge([("a", math.nan)], ["a"])
    with pytest.raises(BenchError):
        idac.worst_charge([("a", 0.1e-15)], [])


def test_events_reach_every_carry_from_below():
    states = [idac.START] + [(code, k) for _, code, k in idac.EVENTS]
    names = [name for name, _, _ in idac.EVENTS]
    for name in idac.REPORTED:
        assert name in names
    for name, low, high in idac.CARRIES:
        up = names.index(f"{name} carry up")
        assert states[up] == low and states[up + 1] == high
        assert states[up + 2] == low
    assert states[names.index("unit carry up") + 1] == (512, 0)


def test_charge_drives_change_only_the_inputs_that_switch():
    drives = idac.charge_drives(1.8)
    assert drives["t20"] == "0" and drives["t0"] == "1.8"
    assert drives["f0"].startswith("PWL(0 0 ")
    first = idac.event_edges()[0]
    assert f"{first:.6g} 0 {first + idac.EDGE_RISE:.6g} 1.8" in drives["f0"]
    assert drives["t15"].startswith("PWL(0 1.8 ")


# FINE SEGMENT

def fine_table(weights=(0.125, 0.25, 0.5), d0=1.0, bases=idac.FINE_BASES):
    table = {}
    for base in bases:
        for k in range(8):
            table[(base, k)] = (base + sum(w for bit, w in enumerate(weights) if (k >> bit) & 1)) * LSB
        table[(base + 1, 0)] = (base + d0) * LSB
    return table


def test_ideal_fine_segment():
    result = idac.fine_figures(fine_table(), LSB)
    for base in idac.FINE_BASES:
        b = result["bases"][base]
        assert b["weights"] == pytest.approx([0.125, 0.25, 0.5], abs=1e-9)
        assert b["carry"] == pytest.approx(0.125, abs=1e-9)
    assert abs(result["worst_weight_error"]) < 1e-9
    assert abs(result["worst_carry_error"]) < 1e-9
    assert result["smallest_step"] == pytest.approx(0.125, abs=1e-9)


def test_heavy_fine_bit_shows_in_its_weight_and_the_carry():
    result = idac.fine_figures(fine_table(weights=(0.125, 0.3, 0.5)), LSB)
    b = result["bases"][512]
    assert b["weight_errors"] == pytest.approx([0.0, 0.2, 0.0], abs=1e-9)
    assert b["carry"] == pytest.approx(1.0 - 0.925, abs=1e-9)
    assert result["worst_carry_error"] == pytest.approx(-0.05, abs=1e-9)


@pytest.mark.parametrize("order", [(0, 512, 990), (990, 512, 0)])
def test_worst_fine_figures_are_largest_magnitude_in_either_order(order):
    table = fine_table()
    # base order[0] gets a light f2, base order[1] a heavier f0
    for k in range(8):
        if k & 4:
            table[(order[0], k)] -= 0.05 * LSB
        if k & 1:
            table[(order[1], k)] += 0.0375 * LSB
    result = idac.fine_figures(table, LSB)
    assert result["worst_weight_error"] == pytest.approx(0.3, abs=1e-9)
    assert result["worst_carry_error"] == pytest.approx(0.05, abs=1e-9)


def test_non_monotonic_fine_step_shows():
    result = idac.fine_figures(fine_table(weights=(0.125, 0.25, 0.3)), LSB)
    assert result["smallest_step"] == pytest.approx(0.3 - 0.375, abs=1e-9)


def test_fine_figures_refuse_missing_and_garbled_input():
    table = fine_table()
    broken = dict(table)
    del broken[(513, 0)]
    with pytest.raises(BenchError):
        idac.fine_figures(broken, LSB)
    for value in (math.nan, "low", None):
        broken = dict(table)
        broken[(512, 3)] = value
        with pytest.raises(BenchError):
            idac.fine_figures(broken, LSB)
    for lsb in (0.0, -LSB, math.inf):
        with pytest.raises(BenchError):
            idac.fine_figures(table, lsb)
    with pytest.raises(BenchError):
        idac.fine_figures({**table, (512, 8): LSB}, LSB)
    with pytest.raises(BenchError):
        idac.fine_figures({}, LSB)


def test_input_levels_place_the_fine_bits():
    levels = dict(zip(idac.INPUTS, idac.input_levels(3 * 32 + 5, 6)))
    assert [levels[f"f{k}"] for k in range(3)] == [0, 1, 1]
    assert [levels[f"d{k}"] for k in range(5)] == [1, 0, 1, 0, 0]
    assert sum(levels[f"t{k}"] for k in range(31)) == 3
    for eighths in (-1, 8, 2.0, True):
        with pytest.raises(BenchError):
            idac.input_levels(0, eighths)


def test_fine_points_hold_each_base_and_its_next_code():
    points = set(idac.fine_points())
    for base in idac.FINE_BASES:
        assert base % 2 == 0
        assert {(base, k) for k in range(8)} | {(base + 1, 0)} <= points


def test_parse_currents_reads_fine_lines_and_refuses_gaps():
    text = "i_t0_0 = 1e-11\ni_t0_1 = 6.8e-08\nf_t0_512_3 = 3.3e-05\nf_t0_513_0 = 3.31e-05\n"
    found, fine = idac.parse_currents(text, ["t0"])
    assert found["t0"] == {0: 1e-11, 1: 6.8e-08}
    assert fine["t0"] == {(512, 3): 3.3e-05, (513, 0): 3.31e-05}
    with pytest.raises(BenchError):
        idac.parse_currents("i_t0_0 = 1e-11\n", ["t0"])
    with pytest.raises(BenchError):
        idac.parse_currents(text + "f_t0_0_1 = 7e-9z\n", ["t0"])


# FAST START

def test_fast_start_figures_of_an_exponential():
    t = np.linspace(0.0, 5e-6, 5001)
    final = 32e-6
    current = final - 20e-6 * np.exp(-t / 0.5e-6)
    waited, settle = idac.fast_start_figures(t, current, final, LSB, wait=1e-6, tolerance=1.0)
    assert waited == pytest.approx(-20e-6 * math.exp(-2.0) / LSB, rel=1e-3)
    assert settle == pytest.approx(0.5e-6 * math.log(20e-6 / LSB), abs=2e-9)


def test_fast_start_figures_from_above_and_unsettled():
    t = np.linspace(0.0, 5e-6, 5001)
    waited, settle = idac.fast_start_figures(t, 32e-6 + 20e-6 * np.exp(-t / 0.5e-6), 32e-6, LSB, wait=1e-6)
    assert waited > 0 and settle is not None
    waited, settle = idac.fast_start_figures(t, 32e-6 + 20e-6 * np.exp(-t / 5e-6), 32e-6, LSB, wait=1e-6)
    assert settle is None


def test_fast_start_figures_refuse_garbled_input():
    t = np.linspace(0.0, 2e-6, 101)
    with pytest.raises(BenchError):
        idac.fast_start_figures(t, np.full_like(t, math.nan), 32e-6, LSB)
    with pytest.raises(BenchError):
        idac.fast_start_figures(t, np.full_like(t, 32e-6), 32e-6, 0.0)
    with pytest.raises(BenchError):
        idac.fast_start_figures(t[:50], np.full(50, 32e-6), 32e-6, LSB, wait=1.5e-6)


@pytest.mark.parametrize("step", [20e-6, -3e-6])
def test_release_step_of_a_known_step(step):
    t = np.linspace(0.0, 100e-9, 10001)
    line = 0.5 + np.where(t > 5.1e-9, step, 0.0)
    assert idac.release_step(t, line, 5e-9, 100e-9) == pytest.approx(step, rel=1e-6)


def test_release_step_refuses_a_short_run():
    t = np.linspace(3e-9, 100e-9, 1001)
    with pytest.raises(BenchError):
        idac.release_step(t, np.full_like(t, 0.5), 5e-9, 100e-9)


# WAVEFORM FILES

def test_read_columns_of_a_written_waveform():
    wave = idac.read_columns(CASES / "idac_wave_good.txt", ("i(vmeas)", "v(xdac.vg)"))
    assert wave["time"].tolist() == [0.0, 1e-11, 2e-11, 3e-11]
    assert wave["i(vmeas)"][2] == pytest.approx(3.2461e-05)


@pytest.mark.parametrize("name", ["idac_wave_garbled.txt", "idac_wave_columns.txt", "idac_wave_short.txt", "missing.txt"])
def test_read_columns_refuses_bad_files(name):
    with pytest.raises(BenchError):
        idac.read_columns(CASES / name, ("i(vmeas)", "v(xdac.vg)"))


# MISMATCH SWITCH

@pytest.mark.parametrize("name, on", [("idac_header_nominal.spice", False), ("idac_header_mismatch.spice", True)])
def test_mismatch_switch_reads_the_last_definition(name, on):
    assert idac.mismatch_switch((CASES / name).read_text()) is on


def test_mismatch_switch_reads_a_mismatch_library():
    assert idac.mismatch_switch(".lib /pdk/sky130.lib.spice tt_mm\n")
    assert not idac.mismatch_switch(".lib /pdk/sky130.lib.spice tt\n")
