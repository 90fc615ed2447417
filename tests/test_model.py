import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import choose_k, linear, loop, measure  # noqa: E402
from model.params import Params, Ring, nominal, parametric_ring, rp_for_k  # noqa: E402

F_REF = 40e6
T_REF = 1 / F_REF
SHORT_SWEEP = np.array([0.6e6, 1.0e6, 1.3e6, 1.5e6, 1.7e6, 1.9e6, 2.2e6, 2.6e6, 3.2e6, 4.0e6, 5.0e6])


def proportional(**changes):
    return nominal(integral=False, **changes)


def event_bandwidth(params, amplitude=0.02, freq=SHORT_SWEEP, settle=200, length=800):
    return measure.sweep(params, amplitude, freq, settle, length).bandwidth


# LINEAR MODEL

def test_crossover_is_f_ref_times_k_in_rad_per_s():
    params = nominal(alpha=0.9, k=0.21)
    assert linear.gain(params) == pytest.approx(0.21, rel=1e-3)
    assert linear.crossover(params) / (2 * math.pi) == pytest.approx(1.337e6, rel=2e-3)
    assert params.r_p == pytest.approx(7466.7, rel=1e-4)
    assert params.ripple_pole == pytest.approx(7e6)


def test_r1_known_answer():
    # 2 MHz crossover, 7 MHz ripple pole, sampled at 40 MHz
    freq = linear.default_grid(F_REF)
    w_c = 2 * math.pi * 2e6
    for pole in (6e6, 7e6, 8e6):
        bandwidth, peaking = linear.response_figures(freq, linear.closed_loop(freq, w_c, pole, F_REF))
        assert 2.7e6 < bandwidth < 2.9e6
        assert peaking < 0.1
    bandwidth, _ = linear.response_figures(freq, linear.closed_loop(freq, w_c, 7e6, F_REF))
    assert bandwidth == pytest.approx(2.80e6, rel=0.01)


def test_half_cycle_approximation_overstates_bandwidth():
    freq = linear.default_grid(F_REF)
    w_c = 2 * math.pi * 2e6
    sampled = linear.response_figures(freq, linear.closed_loop(freq, w_c, 7e6, F_REF))[0]
    delayed = linear.response_figures(freq, linear.closed_loop(freq, w_c, 7e6, F_REF, form="continuous"))[0]
    assert delayed == pytest.approx(3.32e6, rel=0.01)
    assert delayed > 1.15 * sampled


def test_integral_corner_adds_peaking():
    params = nominal(ki_track=1 / 64)
    without = linear.figures(params)
    gain = linear.bang_bang_gain(0.005, params.n_div)
    with_integral = linear.figures(params, bb_gain=gain)
    assert with_integral[1] > without[1] + 1.0
    assert linear.crossover(params) / linear.integral_corner(params, gain) == pytest.approx(2.26, rel=0.02)


# EVENT MODEL AGAINST LINEAR MODEL

def test_event_and_linear_agree_on_proportional_loop():
    params = proportional()
    event = event_bandwidth(params)
    sampled = linear.figures(params)[0]
    assert event == pytest.approx(sampled, rel=0.10)
    assert event == pytest.approx(1.68e6, rel=0.03)


def test_event_and_linear_agree_with_bang_bang_path():
    params = nominal(ring_jitter=0.85e-12, ref_jitter=1e-12)
    event = event_bandwidth(params, 0.02, length=3200)
    predicted = linear.figures(params, bb_gain=linear.bang_bang_gain(0.02, params.n_div))[0]
    assert event == pytest.approx(predicted, rel=0.10)


def test_double_pump_current_moves_bandwidth():
    base = proportional()
    doubled = base.replace(icp_ratio=0.2)
    assert linear.gain(doubled) == pytest.approx(2 * linear.gain(base), rel=1e-6)
    assert event_bandwidth(doubled) > 1.5 * event_bandwidth(base)


# PHASE STEP

@pytest.mark.parametrize("step", [0.5, -0.5])
def test_phase_step_corrects_with_right_sign(step):
    params = nominal()
    run = loop.phase_step(params, step, 60)
    assert run.error_ui[0] == pytest.approx(step, abs=0.01)
    assert run.time[0] == 0.0
    # a leading reference pumps vp up and speeds the ring up
    assert np.sign(run.vp[1]) == np.sign(step)
    assert np.sign(run.frequency[1] - params.f_out) == np.sign(step)
    assert np.sign(np.mean(run.word[1:12]) / 8 - 512) in (0, np.sign(step))
    settle = measure.settling_time(run.time, run.error_ui)
    assert 150e-9 < settle < 400e-9
    assert run.slips == 0
    assert abs(run.error_ui[-1]) < 0.01


def test_phase_step_settles_slower_at_half_gain():
    fast = measure.settling_time(*_step_trace(nominal(k=0.21)))
    slow = measure.settling_time(*_step_trace(nominal(k=0.105)))
    assert slow > 1.6 * fast


def _step_trace(params):
    run = loop.phase_step(params, 0.5, 80)
    return run.time, run.error_ui


def test_static_phase_error_follows_bang_bang_offset():
    run = loop.simulate(nominal(bb_offset=20e-12), 3000)
    assert measure.static_phase_error(run, skip=1000) == pytest.approx(-20e-12, abs=4e-12)


def test_slips_counted_when_pump_cannot_hold_offset():
    held = proportional()
    starved = proportional(icp_fixed=1e-6)
    state = loop.State(level=412 << 10)
    assert measure.slip_count(loop.simulate(held, 400, state=state)) == 0
    assert measure.slip_count(loop.simulate(starved, 400, state=state)) > 3


def test_jitter_repeats_with_seed():
    params = nominal(ring_jitter=1e-12, ref_jitter=1e-12)
    first = loop.simulate(params, 300).error_s
    again = loop.simulate(params, 300).error_s
    other = loop.simulate(params.replace(seed=2), 300).error_s
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_drift_is_tracked_by_the_code():
    cycles = 20000
    run = loop.simulate(nominal(ki_track=1 / 16), cycles,
                        drift=(np.array([0.0, cycles * T_REF]), np.array([1.0, 0.99])))
    assert run.slips == 0
    assert run.code[-1] > 530


# WORST OF

@pytest.mark.parametrize("first, second, worse", [
    (1.6e6, 2.1e6, 1.6e6),
    (2.1e6, 1.6e6, 1.6e6),
    (2.4e6, 1.9e6, 2.4e6),
    (1.9e6, 2.4e6, 2.4e6),
])
def test_worse_bandwidth_either_order(first, second, worse):
    assert measure.worse_bandwidth(first, second) == worse


@pytest.mark.parametrize("first, second", [(1.2, 2.3), (2.3, 1.2)])
def test_worse_peaking_either_order(first, second):
    assert measure.worse_peaking(first, second) == 2.3


# MEASUREMENTS

def test_response_figures_on_known_second_order():
    freq = np.geomspace(1e4, 1e8, 4000)
    s = 2j * np.pi * freq
    w_n = 2 * np.pi * 1e6
    transfer = w_n**2 / (s**2 + math.sqrt(2) * w_n * s + w_n**2)
    bandwidth, peaking = linear.response_figures(freq, transfer)
    assert bandwidth == pytest.approx(1e6, rel=2e-3)
    assert peaking == pytest.approx(0.0, abs=0.01)


def test_settling_time_known_answer():
    time = np.arange(10) * 25e-9
    error = np.array([0.5, 0.3, 0.04, 0.06, 0.02, 0.01, 0.0, 0.0, 0.0, 0.0])
    assert measure.settling_time(time, error) == pytest.approx(100e-9)
    assert measure.settling_time(time, -error) == pytest.approx(100e-9)


# GARBLED INPUT

@pytest.mark.parametrize("changes", [
    dict(alpha=-0.9), dict(k=0.0), dict(ripple_pole=float("nan")), dict(n_div=12),
    dict(n_div=16.5), dict(ki_track=0.05), dict(ki_pull=1 / 8), dict(r_g=0),
    dict(lock_code=2000), dict(pfd_reset=-1e-12), dict(dn_mismatch=0.7),
])
def test_garbled_parameters_raise(changes):
    with pytest.raises(ValueError):
        nominal(**changes)


def test_garbled_inputs_raise():
    params = nominal()
    ring = params.ring
    with pytest.raises(ValueError):
        Params(ring="ring", r_p=7e3, c_r=3e-12)
    with pytest.raises(ValueError):
        Params(ring=ring, r_p="seven", c_r=3e-12)
    with pytest.raises(ValueError):
        Ring(1e-4, np.zeros(100), [0, 1], [0, 1], [1e-4, 2e-4], [1e8, 2e8])
    with pytest.raises(ValueError):
        Ring(1e-4, np.zeros(1024), [0, 1], [0, 1], [2e-4, 1e-4], [1e8, 2e8])
    with pytest.raises(ValueError):
        loop.simulate(params, 10, ref_shift=np.zeros(9))
    with pytest.raises(ValueError):
        loop.simulate(params, 0)
    with pytest.raises(ValueError):
        loop.simulate(params, 10, state=loop.State(level=-1))
    with pytest.raises(ValueError):
        loop.phase_step(params, 9.0, 10)
    with pytest.raises(ValueError):
        linear.loop_gain([1e6], 1e7, 7e6, F_REF, form="bogus")
    with pytest.raises(ValueError):
        linear.loop_gain([30e6], 1e7, 7e6, F_REF)
    with pytest.raises(ValueError):
        linear.response_figures([1e6, 2e6, 3e6], [1.0, 0.9])
    with pytest.raises(ValueError):
        linear.response_figures([1e6, 2e6, 3e6], [1.0, 0.95, 0.9])
    with pytest.raises(ValueError):
        measure.settling_time([0.0, 1.0, 2.0], [0.5, 0.2, 0.1])
    with pytest.raises(ValueError):
        measure.worse_bandwidth(float("nan"), 2e6)
    with pytest.raises(ValueError):
        measure.transfer(params, 1e6, -0.02)
    with pytest.raises(SystemExit):
        choose_k.main(["--alpha", "abc"])
    with pytest.raises(SystemExit):
        choose_k.main(["--alpha", "-1"])


def test_parametric_ring_follows_power_law():
    ring = parametric_ring(640e6, alpha=0.8)
    assert float(ring.frequency(512, 0.0)) == pytest.approx(640e6, rel=1e-9)
    assert ring.alpha(512) == pytest.approx(0.8, rel=1e-3)
    assert ring.conductance() == pytest.approx(1 / 3.2e3, rel=1e-6)
    assert ring.lock_code(640e6) == pytest.approx(512, abs=1e-6)
    assert rp_for_k(0.21, 1.0) == pytest.approx(6720.0)


# LINE FILTERS

def test_line_weights_known_answers():
    from model import linear
    freq = np.array([1.0, 800.0, 1e6])
    proportional, integral = linear.line_weights(freq, 800.0, 0.04, 0.96)
    assert abs(proportional[0]) == pytest.approx(1.96, rel=1e-4)
    assert abs(integral[0]) == pytest.approx(1.0, rel=1e-4)
    assert abs(integral[1] - 0.04) == pytest.approx(0.96 / math.sqrt(2), rel=1e-6)
    assert abs(proportional[2]) == pytest.approx(1.0, rel=1e-3)
    assert abs(integral[2]) == pytest.approx(0.04, rel=2e-2)
    # shorted, the fine current still crosses R_f, so its path adds to the whole gain
    shorted_p, shorted_i = linear.line_weights(freq, 0.0, 0.0, 0.96)
    assert np.allclose(shorted_p, 1.96) and np.allclose(shorted_i, 1.0)
    flat = linear.line_weights(freq)
    assert np.all(flat[0] == 1.0) and np.all(flat[1] == 1.0)
    with pytest.raises(ValueError):
        linear.line_weights(freq, 800.0, 1.2, 0.0)
    with pytest.raises(ValueError):
        linear.line_weights(freq, 800.0, 0.04, -0.1)


def test_open_filters_leave_the_crossover_and_slow_the_integral_path():
    from model import linear
    freq = np.array([1e3, 1e6])
    plain = linear.loop_gain(freq, 8.4e6, 7e6, 40e6, w_i=1.05e6)
    line = (800.0, 0.04, 0.96)
    filtered = linear.loop_gain(freq, 8.4e6, 7e6, 40e6, w_i=1.05e6, line=line)
    assert abs(filtered[1]) == pytest.approx(abs(plain[1]), rel=0.03)
    integral_plain = linear.loop_gain(freq, 8.4e6, 7e6, 40e6, w_i=1.05e6) - linear.loop_gain(freq, 8.4e6, 7e6, 40e6)
    integral_line = filtered - linear.loop_gain(freq, 8.4e6, 7e6, 40e6, line=line)
    assert abs(integral_line[1]) < 0.06 * abs(integral_plain[1])


def test_model_with_open_filters_still_locks_and_holds_its_code():
    params = nominal(line_pole=800.0, line_fast=0.04, fine_fast=0.96)
    state = loop.State(level=int(round((params.ring.lock_code(params.f_out) + 40) * 1024)))
    run = loop.simulate(params, 12000, state=state)
    assert run.slips == 0
    assert run.locked[-2000:].all()
    assert np.max(np.abs(run.error_ui[-2000:])) < 0.05


# LOCK DETECTOR

def windows(early_counts, edges=None):
    """Early bits and divider edges a cycle for windows with the given early counts."""
    edges = [loop.WINDOW] * len(early_counts) if edges is None else edges
    early, per_cycle = [], []
    for count, total in zip(early_counts, edges):
        early += [1] * count + [0] * (loop.WINDOW - count)
        cycle = [1] * loop.WINDOW
        if total < loop.WINDOW:
            cycle[10:10 + loop.WINDOW - total] = [0] * (loop.WINDOW - total)
        elif total > loop.WINDOW:
            cycle[10:10 + total - loop.WINDOW] = [2] * (total - loop.WINDOW)
        per_cycle += cycle
    return np.array(early), np.array(per_cycle)


def window_flags(flags):
    return flags.reshape(-1, loop.WINDOW)[:, -1]


def test_detector_declares_after_two_exact_balanced_windows():
    early, edges = windows([32] * 5)
    # the first window after the release is not judged
    assert list(window_flags(loop.lock_flags(early, edges))) == [0, 0, 1, 1, 1]


def test_detector_balance_and_far_tests_fail_at_reset_values():
    early, edges = windows([42] * 5)
    assert not loop.lock_flags(early, edges).any()
    early, edges = windows([40] * 5)
    assert loop.lock_flags(early, edges)[-1] == 1
    early, edges = windows([62] * (loop.LOSS_WINDOWS - 1) + [32])
    assert loop.lock_flags(early, edges, locked=True).all()
    early, edges = windows([62] * loop.LOSS_WINDOWS)
    assert window_flags(loop.lock_flags(early, edges, locked=True))[-1] == 0
    early, edges = windows([1] * loop.LOSS_WINDOWS)
    assert window_flags(loop.lock_flags(early, edges, locked=True))[-1] == 0


def test_detector_keeps_lock_on_a_window_off_balance_and_drops_on_a_slip():
    early, edges = windows([32, 52, 12, 32])
    assert loop.lock_flags(early, edges, locked=True).all()
    for missing in (63, 65):
        early, edges = windows([32, 32, 32], [64, missing, 64])
        assert list(window_flags(loop.lock_flags(early, edges, locked=True))) == [1, 0, 0]


def test_detector_never_declares_a_slipping_loop():
    early, edges = windows([32, 30, 34, 32, 31, 33] * 4, [63, 64, 63, 64, 63, 64] * 4)
    assert not loop.lock_flags(early, edges).any()


def test_detector_refuses_garbled_input():
    with pytest.raises(ValueError):
        loop.lock_flags([0, 2], [1, 1])
    with pytest.raises(ValueError):
        loop.lock_flags([0, 1], [1])
    with pytest.raises(ValueError):
        loop.lock_flags([0, 1], [1, -1])


def test_slips_steer_the_pull_in_of_a_ring_beyond_the_fine_input():
    # a narrow fine input, so the pump alone cannot hold the slow ring even with R_f's path beside
    # the diode, which doubles the fine input's reach while the lines are shorted
    params = nominal(i_fine0=2.5e-6, line_pole=122.0, line_fast=0.027, fine_fast=1.0)
    code = params.ring.lock_code(params.f_out)
    drift = (np.array([0.0, 1.0]), np.full(2, 0.95))
    steered = loop.simulate(params, 12000, state=loop.State(level=round(code) << 10), drift=drift)
    assert steered.slips > 0
    assert steered.locked[-2000:].all()
    assert np.max(np.abs(np.diff(steered.error_ui[-2000:]))) < 0.05
    assert steered.code[-1] > code + 100


def test_shorting_the_lines_loads_the_level_the_ring_sees():
    params = nominal(line_pole=121.4, line_fast=1 / 32, fine_fast=1.0)
    state = loop.State(level=int(round(params.ring.lock_code(params.f_out) * 1024)), locked=True)
    cycles, drop = 120000, 100000
    drift = (np.array([0.0, cycles / params.f_ref]), np.array([1.0, 0.985]))
    held = loop.simulate(params, cycles, state=state, drift=drift, unlock=(drop, 128))
    plain = loop.simulate(params, cycles, state=state, drift=drift)
    assert held.drops == 0 and plain.drops == 0
    assert held.locked[drop - 1] == 1 and held.locked[drop] == 0 and held.locked[-1] == 1
    # the code led the lines by many codes and fell back at the short, while the ring did not step
    assert plain.code[drop + 5] - held.code[drop + 5] > 20
    jump = np.max(np.abs(np.diff(held.frequency[drop - 10:drop + 10]))) / held.frequency[drop]
    assert jump < 3e-4
    assert np.max(np.abs(held.error_ui[drop:])) < 0.05


def test_the_lines_open_with_the_measured_step():
    # lock forced low for two windows from cycle 100; the lines reopen on the flag's return
    runs = {}
    for step in (0.0, 2e-3, -2e-3):
        params = nominal(line_pole=121.4, line_fast=1 / 32, fine_fast=1.0, open_step=step)
        state = loop.State(level=int(round(params.ring.lock_code(params.f_out) * 1024)), locked=True)
        runs[step] = loop.simulate(params, 600, state=state, unlock=(100, 128))
    flag = runs[0.0].locked
    reopened = np.flatnonzero((flag[1:] == 1) & (flag[:-1] == 0))
    # the flag rises on a rising edge, the lines open on the falling edge after it, and the ring's
    # frequency is sampled on the next rising edge
    k = reopened[reopened > 228][0] + 2
    for step in (2e-3, -2e-3):
        assert np.array_equal(runs[step].locked, flag)
        moved = (runs[step].frequency[k] - runs[0.0].frequency[k]) / runs[0.0].params.f_out
        # the first cycle after the opening, before the pump has answered most of it
        assert 0.7 * abs(step) < moved * np.sign(step) < 1.05 * abs(step)
        assert np.array_equal(runs[step].frequency[:k], runs[0.0].frequency[:k])


def test_opening_current_known_answer():
    params = nominal(line_pole=121.4, line_fast=0.03, fine_fast=1.0, open_step=1e-3)
    code = params.ring.lock_code(params.f_out)
    expected = 1e-3 * params.ring.current(code) / (params.ring.alpha(code) * 0.97)
    assert loop.opening_current(params, code) == pytest.approx(expected, rel=1e-9)
    assert loop.opening_current(nominal(line_pole=121.4, line_fast=0.03, open_step=-1e-3), code) \
        == pytest.approx(-expected, rel=1e-9)
    # no filters, or no step: nothing moves
    assert loop.opening_current(nominal(open_step=1e-3), code) == 0.0
    with pytest.raises(ValueError):
        nominal(open_step=0.02)
    with pytest.raises(ValueError):
        nominal(open_step=float("nan"))


def test_unlock_needs_a_first_cycle_and_a_count():
    params = nominal()
    with pytest.raises(ValueError):
        loop.simulate(params, 100, unlock=(10,))
    with pytest.raises(ValueError):
        loop.simulate(params, 100, unlock=(-1, 5))
