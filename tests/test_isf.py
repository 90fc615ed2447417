import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import common  # noqa: E402
import isf  # noqa: E402
import lines  # noqa: E402

CASES = ROOT / "tests" / "cases"
RING = (CASES / "isf_ring.spice").read_text()
PERIOD = 1.5e-9


# PHASE STEPS FROM EDGE TRAINS
def trains_with_steps(kicks, steps, period=PERIOD, stop=None, jitter=2e-15, disturb=3e-13, seed=7):
    """Ten trains a tenth of a cycle apart, each edge delayed by every step before it; the edges
    in the first half cycle after a kick carry an extra disturbance that the reading must skip."""
    stop = stop or kicks[-1] + 4 * period
    rng = np.random.default_rng(seed)
    trains = []
    for k in range(10):
        edges = np.arange(0.0, stop, period) + 0.37e-9 + k * period / 10
        delay = sum(np.where(edges > kick, step, 0.0) for kick, step in zip(kicks, steps))
        nearby = sum(np.where((edges > kick) & (edges < kick + 0.5 * period), disturb, 0.0) for kick in kicks)
        trains.append(edges + delay + nearby + rng.normal(0.0, jitter, edges.size))
    return trains


def test_steps_of_both_signs_are_read_at_their_phases():
    kicks = 0.37e-9 + PERIOD * (4 + np.array([0.01, 4.25, 8.6, 12.9, 17.05]))
    steps = [8e-13, -5e-13, 2e-13, -1.2e-12, 0.0]
    delays, phases, scatter = isf.kick_steps(trains_with_steps(kicks, steps), kicks, PERIOD)
    assert delays == pytest.approx(steps, abs=5e-15)
    assert phases / PERIOD == pytest.approx([0.01, 0.25, 0.6, 0.9, 0.05], abs=1e-3)
    assert np.all(scatter < 5e-15)


def test_steps_follow_a_drifting_ring():
    kicks = 5e-9 + PERIOD * np.arange(0.3, 40, 4.0)
    steps = [4e-13 * (-1) ** k for k in range(kicks.size)]
    trains = [t + 2e-4 * t ** 2 / 40e-9 for t in trains_with_steps(kicks, steps, jitter=0.0)]
    delays, _, _ = isf.kick_steps(trains, kicks, PERIOD)
    assert delays == pytest.approx(steps, abs=5e-15)
    plain, _, _ = isf.kick_steps(trains, kicks, PERIOD, curvature=False)
    assert np.max(np.abs(plain - steps)) > np.max(np.abs(delays - steps))


def test_a_later_edge_is_a_phase_lag():
    h = isf.response([1e-12, -1e-12, 1e-12], 1e-9, [1e-15, 1e-15, -1e-15])
    assert h == pytest.approx([-2 * math.pi * 1e12, 2 * math.pi * 1e12, 2 * math.pi * 1e12])
    with pytest.raises(common.BenchError, match="not charges"):
        isf.response([1e-12], 1e-9, [0.0])


def test_kicks_spread_over_the_cycle_on_each_node():
    plan = isf.kick_plan(1e-9, PERIOD, 20e-9, 24)
    times = np.array([t for t, _ in plan])
    assert len(plan) == 72 and 20e-9 + PERIOD <= times[0] < 20e-9 + 2 * PERIOD
    assert np.diff(times) == pytest.approx(np.full(71, (isf.SPACING + 1 / 72) * PERIOD))
    for k, node in enumerate(isf.NODES):
        fractions = ((np.array([t for t, n in plan if n == node]) - 1e-9) / PERIOD) % 1.0
        assert np.sort(fractions) == pytest.approx(np.arange(24) / 24 + k / 72, abs=1e-9)


# PLACEMENT AND INTERPOLATION
PLAN_VECTORS = {"outp": "v(xring.p1)", "ns": "v(xring.x1.ns)", "ps": "v(xring.x1.ps)"}


def edged_wave(steep=6.0, period=PERIOD, stop=10e-9):
    """Stage 1 rising at each whole cycle and falling half a cycle later, with tanh edges; ns dips
    and ps rises at each edge."""
    t = np.arange(0.0, stop, period / 400)
    swing = np.tanh(steep * np.sin(2 * math.pi * t / period))
    return {"time": t, "v(xring.p1)": 0.9 + 0.9 * swing, "v(xring.x1.ns)": 0.5 * np.abs(swing),
            "v(xring.x1.ps)": 1.8 - 0.3 * np.abs(swing)}


def peaked_h(fraction, width, size=4e12):
    """A narrow Gaussian peak of h on each edge, of opposite signs, width in cycles."""
    fraction = np.asarray(fraction, dtype=float) % 1.0
    rising = (fraction + 0.5) % 1.0 - 0.5
    return size * (np.exp(-rising ** 2 / (2 * width ** 2)) - np.exp(-(fraction - 0.5) ** 2 / (2 * width ** 2)))


def exact_mean_square(width, size=4e12):
    # two peaks, each of integral size^2 width sqrt(pi) over the cycle; their overlap is below 1e-60
    return 2 * size ** 2 * width * math.sqrt(math.pi)


def old_method(width, offset):
    """The first cut: 24 kicks evenly a node, `offset` cycles after the bias points, and h drawn
    straight between them onto the 24 bias points."""
    kicks = np.arange(24) / 24 + offset
    return np.mean(np.interp(np.arange(24) / 24, kicks, peaked_h(kicks, width), period=1.0) ** 2)


def placed_mean_square(width, drift, steep=6.0):
    """Mean square of h over the bias points, from the kicks that the plan places on edged_wave,
    each landing `drift` cycles late, carried onto POINTS bias points by the periodic PCHIP."""
    fractions, density = isf.slope_density(edged_wave(steep), PLAN_VECTORS, 3 * PERIOD, PERIOD)
    planned = isf.phase_plan(fractions, density, isf.KICKS_PER_NODE)
    landed = np.sort((planned + drift) % 1.0)
    points = np.arange(isf.POINTS) / isf.POINTS
    return np.mean(isf.periodic_pchip(landed * PERIOD, peaked_h(landed, width), PERIOD, points * PERIOD) ** 2)


@pytest.mark.parametrize("width", [0.02, 0.03])
@pytest.mark.parametrize("drift", [0.0, 0.015, -0.015])
def test_placed_kicks_hold_a_narrow_peak_and_the_first_cut_does_not(width, drift):
    exact = exact_mean_square(width)
    assert placed_mean_square(width, drift) == pytest.approx(exact, rel=0.03)
    # the first cut on ns, whose kicks came a third of a step after the bias points
    assert old_method(width, 1 / 72) < 0.85 * exact


@pytest.mark.parametrize("steep", [12.0, 25.0])
def test_placement_holds_with_edges_steeper_than_the_peak(steep):
    assert placed_mean_square(0.03, 0.01, steep) == pytest.approx(exact_mean_square(0.03), rel=0.03)


def test_plan_crowds_the_edges_and_spreads_the_rest():
    fractions, density = isf.slope_density(edged_wave(), PLAN_VECTORS, 3 * PERIOD, PERIOD)
    assert fractions.size == isf.PLAN_GRID and np.all(density >= isf.PLAN_FLOOR)
    assert np.mean(density) == pytest.approx(1.0)
    planned = isf.phase_plan(fractions, density, 24)
    assert planned.size == 24 and np.all(np.diff(planned) > 0) and 0 <= planned[0] and planned[-1] < 1
    near = np.minimum(np.abs((planned + 0.5) % 1 - 0.5), np.abs(planned - 0.5))
    assert np.sum(near < 0.1) >= 14  # 40% of the cycle holds more than half of the kicks
    gaps = np.diff(np.append(planned, planned[0] + 1))
    assert np.max(gaps) < 2 / 24 and np.min(gaps) > 1 / 100


def test_product_plan_stays_within_the_budget():
    assert isf.KICKS_PER_NODE * len(isf.NODES) <= isf.KICK_BUDGET == 72
    fractions, density = isf.slope_density(edged_wave(), PLAN_VECTORS, 3 * PERIOD, PERIOD)
    planned = isf.phase_plan(fractions, density, isf.KICKS_PER_NODE)
    plan = isf.kick_plan(1e-9, PERIOD, 20e-9, planned, budget=isf.KICK_BUDGET)
    assert len(plan) == 72
    with pytest.raises(common.BenchError, match="more than the 72 allowed"):
        isf.kick_plan(1e-9, PERIOD, 20e-9, isf.phase_plan(fractions, density, 25), budget=isf.KICK_BUDGET)
    with pytest.raises(common.BenchError, match="more than the 72 allowed"):
        isf.kick_plan(1e-9, PERIOD, 20e-9, 25, budget=isf.KICK_BUDGET)


def test_every_node_is_kicked_at_every_planned_phase():
    planned = np.array([0.05, 0.3, 0.45, 0.5, 0.55, 0.9])
    plan = isf.kick_plan(1e-9, PERIOD, 20e-9, planned)
    times = np.array([t for t, _ in plan])
    assert [n for _, n in plan] == list(isf.NODES) * planned.size
    assert np.all(np.diff(times) >= isf.SPACING * PERIOD * (1 - 1e-12))
    assert 20e-9 + PERIOD <= times[0] - 0.05 * PERIOD < 20e-9 + 2 * PERIOD
    for node in isf.NODES:
        fractions = ((np.array([t for t, n in plan if n == node]) - 1e-9) / PERIOD) % 1.0
        assert fractions == pytest.approx(planned, abs=1e-9)


def test_pchip_keeps_its_samples_and_their_range():
    phase = PERIOD * np.array([0.0, 0.1, 0.45, 0.5, 0.55, 0.9])
    h = np.array([1.0, 0.0, 0.2, 3.0, 0.2, 0.1]) * 1e12
    assert isf.periodic_pchip(phase, h, PERIOD, phase) == pytest.approx(h)
    assert isf.periodic_pchip(phase, h, PERIOD, phase + 2 * PERIOD) == pytest.approx(h)
    between = isf.periodic_pchip(phase, h, PERIOD, PERIOD * np.linspace(0, 1, 1001))
    assert np.max(between) <= 3e12 * (1 + 1e-12) and np.min(between) >= -1e-3
    # across the wrap: between 0.9 and 1.0 of the cycle, h stays between its two samples there
    wrap = isf.periodic_pchip(phase, h, PERIOD, PERIOD * np.array([0.95, 0.99]))
    assert np.all((wrap >= 0.1e12) & (wrap <= 1e12))


def test_garbled_plans_and_samples_are_refused():
    wave = edged_wave()
    fractions, density = isf.slope_density(wave, PLAN_VECTORS, 3 * PERIOD, PERIOD)
    with pytest.raises(common.BenchError, match="does not move"):
        isf.slope_density(dict(wave, **{"v(xring.x1.ns)": np.full(wave["time"].size, 0.3)}), PLAN_VECTORS,
                          3 * PERIOD, PERIOD)
    with pytest.raises(common.BenchError, match="no waveform of ps"):
        isf.slope_density(wave, dict(PLAN_VECTORS, ps=None), 3 * PERIOD, PERIOD)
    with pytest.raises(common.BenchError, match="not finite"):
        bad = wave["v(xring.p1)"].copy()
        bad[500] = math.nan
        isf.slope_density(dict(wave, **{"v(xring.p1)": bad}), PLAN_VECTORS, 3 * PERIOD, PERIOD)
    with pytest.raises(common.BenchError, match="does not hold the cycle"):
        isf.slope_density(wave, PLAN_VECTORS, 9.5e-9, PERIOD)
    with pytest.raises(common.BenchError, match="positive, finite"):
        isf.phase_plan(fractions, np.where(fractions > 0.5, -1.0, density), 24)
    with pytest.raises(common.BenchError, match="three or more whole phases"):
        isf.phase_plan(fractions, density, 2.5)
    with pytest.raises(common.BenchError, match="within one period"):
        isf.kick_plan(1e-9, PERIOD, 20e-9, [0.1, 0.5, 1.2])
    phase = PERIOD * np.array([0.1, 0.4, 0.7])
    with pytest.raises(common.BenchError, match="finite and rising"):
        isf.periodic_pchip(phase[::-1], np.ones(3), PERIOD, [0.0])
    with pytest.raises(common.BenchError, match="finite and rising"):
        isf.periodic_pchip(np.array([0.1, 0.4, 0.4]) * PERIOD, np.ones(3), PERIOD, [0.0])
    with pytest.raises(common.BenchError, match="one value at each phase"):
        isf.periodic_pchip(phase, np.array([1.0, math.nan, 2.0]), PERIOD, [0.0])
    with pytest.raises(common.BenchError, match="three or more"):
        isf.periodic_pchip(phase[:2], np.ones(2), PERIOD, [0.0])


def test_dense_reference_needs_dense_kicks():
    with pytest.raises(common.BenchError, match="48 or more kicks a node"):
        isf.reference(None, 8, 537, kicks_per_node=24)
    assert isf.REFERENCE_KICKS >= 48 and isf.REFERENCE_POINTS >= isf.POINTS


# KNOWN CASE: AN LC TANK UNDER SIGNOFF
@pytest.fixture(scope="module")
def tank(tmp_path_factory):
    out = tmp_path_factory.mktemp("isf_known")
    run = subprocess.run(["signoff", "sim", str(CASES / "isf_known.toml"), "isf_known", "--corner", "tt",
                          "--out", str(out), "-j", "1"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return common.values((out / "spec" / "isf_known" / "tt" / "command.log").read_text(),
                         ["slope", "slope_positive", "slope_negative", "worst_pct", "phase_spread", "kicks",
                          "margin", "amplitude_v"])


def test_tank_response_is_its_charge_over_c_a(tank):
    assert tank["kicks"] == 24 and tank["phase_spread"] > 0.9
    assert tank["amplitude_v"] == pytest.approx(1.0, abs=0.01)
    assert tank["slope"] == pytest.approx(1.0, abs=0.02)
    assert tank["worst_pct"] < 4.0
    assert tank["margin"] > 100


def test_tank_kicks_of_either_charge_agree(tank):
    assert tank["slope_positive"] == pytest.approx(1.0, abs=0.03)
    assert tank["slope_negative"] == pytest.approx(1.0, abs=0.03)


# COMBINATION
GRID = np.geomspace(1e3, 1e8, 11)
F_RING = 640e6


def test_constant_white_gives_the_closed_form():
    points = 16
    found = isf.combine({"outp": np.full(points, 3e12)}, {"a": ("outp", "vsn", 2), "b": ("vdp", "outp", 1)},
                        {"a": np.full(points, 4e-23), "b": np.full(points, 1e-23)},
                        {"a": np.zeros((points, GRID.size)), "b": np.zeros((points, GRID.size))}, GRID, F_RING)
    closed = 5 * (3e12) ** 2 / (2 * math.pi * F_RING) ** 2
    assert found["a"] == pytest.approx(np.full(GRID.size, closed * 2 * 4e-23))
    assert found["b"] == pytest.approx(np.full(GRID.size, closed * 1e-23))


def test_flicker_follows_the_mean_response():
    points = 32
    phase = 2 * math.pi * np.arange(points) / points
    shape = 1e-20 * (1e3 / GRID)
    flicker = np.tile(shape, (points, 1))
    cases = {"zero mean": np.cos(phase) * 3e12, "constant": np.full(points, 3e12)}
    found = {name: isf.combine({"outp": h}, {"a": ("outp", "vsn", 1)}, {"a": np.zeros(points)}, {"a": flicker},
                               GRID, F_RING)["a"] for name, h in cases.items()}
    assert np.all(found["zero mean"] < 1e-12 * found["constant"])
    assert found["constant"] == pytest.approx(5 * (3e12) ** 2 * shape / (2 * math.pi * F_RING) ** 2)


def test_a_device_between_equal_responses_gives_nothing_and_opposite_ones_twice():
    points = 8
    h = np.linspace(-2e12, 3e12, points)
    white = {"a": np.full(points, 4e-23)}
    flicker = {"a": np.full((points, GRID.size), 1e-21)}
    equal = isf.combine({"outp": h, "ns": h}, {"a": ("outp", "ns", 1)}, white, flicker, GRID, F_RING)["a"]
    assert np.all(equal == 0)
    opposite = isf.combine({"outp": h, "ns": -h}, {"a": ("outp", "ns", 1)}, white, flicker, GRID, F_RING)["a"]
    alone = isf.combine({"outp": h}, {"a": ("outp", "vsn", 1)}, white, flicker, GRID, F_RING)["a"]
    assert opposite == pytest.approx(4 * alone)


def test_combination_refuses_a_missing_or_bad_device():
    points = 4
    ok = {"outp": np.ones(points)}
    with pytest.raises(common.BenchError, match="no noise read"):
        isf.combine(ok, {"a": ("outp", "vsn", 1)}, {}, {}, GRID, F_RING)
    with pytest.raises(common.BenchError, match="no impulse sensitivity"):
        isf.combine(ok, {"a": ("outn", "vsn", 1)}, {"a": np.ones(points)}, {"a": np.zeros((points, GRID.size))},
                    GRID, F_RING)
    with pytest.raises(common.BenchError, match="not negative"):
        isf.combine(ok, {"a": ("outp", "vsn", 1)}, {"a": -np.ones(points)}, {"a": np.zeros((points, GRID.size))},
                    GRID, F_RING)


def test_groups_sum_their_devices():
    groups = isf.group_spectra({"xtail": np.array([1.0, 2.0]), "xtailf": np.array([0.5, 0.5]),
                                "xnap": np.array([3.0, 1.0]), "xplp": np.array([2.0, 2.0])})
    assert groups["tails"] == pytest.approx([1.5, 2.5])
    assert groups["core inverters"] == pytest.approx([3.0, 1.0])
    assert groups["cross-coupled pairs"] == pytest.approx([2.0, 2.0])
    with pytest.raises(common.BenchError, match="no group"):
        isf.group_spectra({"xother": np.ones(2)})


# STAGE AND RING
def test_each_outp_device_stands_for_its_twin():
    _, body = lines.subcircuit(RING, "rentrack_ring_stage")
    devices = isf.stage_devices(body)
    chosen = isf.noise_devices(devices)
    assert chosen == {"xtail": ("ns", "vsn", 1), "xtailf": ("ns", "vsn", 1), "xhead": ("ps", "vdp", 1),
                      "xnap": ("outp", "ns", 2), "xpap": ("outp", "ps", 2), "xnlp": ("outp", "ns", 2),
                      "xplp": ("outp", "ps", 2)}
    assert sorted(isf.sensed(devices)) == sorted(set(chosen) | {"xnan", "xpan", "xnln", "xpln"})


def test_a_device_without_twin_or_group_is_refused():
    _, body = lines.subcircuit(RING, "rentrack_ring_stage")
    lonely = [line for line in body if not line.startswith("Xpln")]
    with pytest.raises(common.BenchError, match="no twin"):
        isf.noise_devices(isf.stage_devices(lonely))
    extra = body + ["Xclamp outp vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"]
    with pytest.raises(common.BenchError, match="in no group"):
        isf.noise_devices(isf.stage_devices(extra))
    with pytest.raises(common.BenchError, match="neither ns nor ps"):
        isf.sensed(isf.stage_devices(extra))


def test_stage_one_terminals_map_to_the_deck():
    vectors = isf.stage_vectors(RING)
    assert vectors["outp"] == "v(xring.p1)" and vectors["inn"] == "v(xring.n5)"
    assert vectors["nbias"] == "v(itune)" and vectors["pbias"] == "v(xring.pf)" and vectors["fbias"] == "v(ifine)"
    assert vectors["vdd"] == "v(vdd)" and vectors["vss"] is None
    assert vectors["ns"] == "v(xring.x1.ns)" and vectors["ps"] == "v(xring.x1.ps)"


def test_only_stage_one_carries_the_kicks():
    text = isf.kicked_ring(RING, {"outp": [(30e-9, 1e-15)], "ns": [(36e-9, 2e-15)]})
    stage, _ = lines.subcircuit(text, isf.KICKED_STAGE)
    _, body = lines.subcircuit(text, isf.KICKED_RING)
    kicks = [line for line in text.splitlines() if line.startswith("Ikick")]
    assert [line.split()[:3] for line in kicks] == [["Ikick_ns", "vss", "ns"], ["Ikick_outp", "vss", "outp"]]
    points = np.array(kicks[1].split("PWL(")[1].rstrip(")").split(), dtype=float).reshape(-1, 2)
    assert np.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(1e-15)
    stages = [line.split() for line in body if line.split()[-1].startswith("rentrack_ring_stage")]
    assert [f[-1] for f in stages] == [isf.KICKED_STAGE] + ["rentrack_ring_stage"] * 4
    assert stage == lines.subcircuit(RING, "rentrack_ring_stage")[0]


def test_the_product_ring_parses():
    text = (ROOT / "cells" / "ring.spice").read_text()
    _, body = lines.subcircuit(text, "rentrack_ring_stage")
    chosen = isf.noise_devices(isf.stage_devices(body))
    assert {name: weight for name, (_, _, weight) in chosen.items()} == {
        "xtail": 1, "xtailf": 1, "xhead": 1, "xnap": 2, "xpap": 2, "xnlp": 2, "xplp": 2}
    assert isf.stage_vectors(text)["nbias"] == "v(xring.nf)"


# SYMMETRY
def ring_wave(period=PERIOD, bumps=(), stop=12e-9, step=2e-12):
    """Five stages 0.4 cycles apart; a bump of common level on a stage leaves its crossings alone."""
    t = np.arange(0.0, stop, step)
    wave = {"time": t}
    for k in range(1, 6):
        phase = 2 * math.pi * (t / period - 0.4 * (k - 1))
        wave[f"v(xring.p{k})"] = 0.9 + 0.8 * np.sin(phase)
        wave[f"v(xring.n{k})"] = 0.9 - 0.8 * np.sin(phase)
    for stage, size in bumps:
        for side in "pn":
            wave[f"v(xring.{side}{stage})"] = wave[f"v(xring.{side}{stage})"] + size * np.sin(4 * math.pi * t / period)
    return wave


@pytest.mark.parametrize("worse, better", [(2, 4), (4, 2)])
def test_symmetry_finds_the_stage_that_departs(worse, better):
    wave = ring_wave(bumps=[(worse, 0.05), (better, 0.01)])
    shifts, departures, half = isf.symmetry(wave, PERIOD, 1e-9)
    assert departures[worse] == pytest.approx(0.05, rel=0.05)
    assert departures[better] == pytest.approx(0.01, rel=0.1)
    assert max(departures, key=departures.get) == worse
    assert half < 1e-3
    assert shifts[3] / PERIOD == pytest.approx(0.8, abs=2e-3)


# REFUSALS
@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_largest_step_is_found_in_either_order(order):
    delays = np.array([5e-14, -2e-12])[list(order)]
    assert isf.check_measurable("outp", delays, np.array([1e-15, 1e-15])) == pytest.approx(2000)


def test_kicks_that_left_no_step_are_refused():
    with pytest.raises(common.BenchError, match="no measurable step"):
        isf.check_measurable("ps", np.array([3e-15, -4e-15]), np.array([1e-15, 1e-15]))
    with pytest.raises(common.BenchError, match="no measurable step"):
        isf.check_measurable("ps", np.array([]), np.array([]))


def test_too_few_crossings_are_refused():
    kicks = np.array([5e-9])
    trains = [t[t < 5e-9 + 1.1 * PERIOD] for t in trains_with_steps(kicks, [1e-13])]
    with pytest.raises(common.BenchError, match="after it"):
        isf.kick_steps(trains, kicks, PERIOD)
    with pytest.raises(common.BenchError, match="too few for a period"):
        isf.mean_period([1e-9, 2.5e-9])
    with pytest.raises(common.BenchError, match="no reference crossing"):
        isf.kick_steps([np.array([9e-9, 10.5e-9])], np.array([8e-9]), PERIOD)


def test_a_kick_the_transient_stepped_over_is_refused():
    time = np.arange(0.0, 10e-9, 7e-12)
    isf.check_resolved(np.sort(np.append(time, 5e-9)), [5e-9])
    with pytest.raises(common.BenchError, match="no time point at the kick"):
        isf.check_resolved(time, [5.0035e-9])


def test_a_missing_or_garbled_wave_is_refused(tmp_path):
    columns = " ".join(["time"] + isf.edge_vectors())
    path = tmp_path / "kick.txt"
    with pytest.raises(common.BenchError, match="missing"):
        isf.read_kicks(path, [1e-9])
    path.write_text(columns + "\n" + "\n".join(" ".join(["1e-12"] * 11) for _ in range(3)) + "\n0 x" + " 0" * 9 + "\n")
    with pytest.raises(common.BenchError, match="unreadable"):
        isf.read_kicks(path, [1e-9])
    path.write_text(columns.replace("v(xring.p3)", "v(xring.q3)") + "\n" + "\n".join(
        " ".join([str(k * 1e-12)] + ["0"] * 10) for k in range(5)) + "\n")
    with pytest.raises(common.BenchError, match="not a waveform"):
        isf.read_kicks(path, [1e-9])


def noise_table(path, devices, extra=""):
    freq = np.geomspace(1e3, 1e9, 61)
    names = [f"onoise.m.xstage.{d}.msky130_fd_pr__nfet_01v8.{part}" for d in devices for part in ("id", "1overf")]
    flicker = np.sqrt(1e-22 * 1e3 / freq)
    columns = [freq, np.sqrt(len(devices) * (1e-23 + flicker ** 2)), np.zeros(freq.size)]
    for _ in devices:
        columns += [np.full(freq.size, math.sqrt(1e-23)), flicker]
    rows = "\n".join(" ".join(f"{v:.9e}" for v in row) for row in np.array(columns).T)
    path.write_text(" ".join(["frequency", "onoise_spectrum", "inoise_spectrum", *names]) + "\n" + rows + extra + "\n")


def test_held_noise_splits_white_and_flicker(tmp_path):
    noise_table(tmp_path / "noise0.txt", ["xtail", "xnap"])
    noise_table(tmp_path / "noise1.txt", ["xtail", "xnap"])
    grid, white, flicker, share = isf.held_noise([tmp_path / "noise0.txt", tmp_path / "noise1.txt"], ["xtail", "xnap"])
    assert grid[0] == pytest.approx(1e3) and grid[-1] == pytest.approx(1e8) and grid.size == 51
    assert white["xtail"] == pytest.approx([1e-23, 1e-23])
    assert flicker["xnap"][0, 0] == pytest.approx(1e-22, rel=1e-6)
    assert flicker["xnap"][1, -1] == pytest.approx(1e-27, rel=1e-6)
    left = 1e-22 * 1e3 / isf.WHITE_AT
    assert share == pytest.approx(left / (1e-23 + left), rel=1e-6)


def test_held_noise_refuses_a_missing_device_or_garbled_table(tmp_path):
    noise_table(tmp_path / "noise0.txt", ["xtail"])
    with pytest.raises(common.BenchError, match="no flicker vector of xnap"):
        isf.held_noise([tmp_path / "noise0.txt"], ["xtail", "xnap"])
    noise_table(tmp_path / "noise1.txt", ["xtail"], extra="\n1e9 x 0 0 0")
    with pytest.raises(common.BenchError, match="unreadable"):
        isf.held_noise([tmp_path / "noise1.txt"], ["xtail"])
    with pytest.raises(common.BenchError, match="missing"):
        isf.held_noise([tmp_path / "none.txt"], ["xtail"])


def test_slope_power_of_a_sine():
    phase = PERIOD * np.arange(64) / 64
    h = 3e12 * np.sin(2 * math.pi * phase / PERIOD)
    assert isf.slope_power(phase, h, PERIOD) == pytest.approx((3e12 * 2 * math.pi / PERIOD) ** 2 / 2, rel=0.01)
    with pytest.raises(common.BenchError, match="distinct phases"):
        isf.slope_power(phase[:2], h[:2], PERIOD)


# DECKS
class DeckCorner:
    name = process = "tt"
    vdd = 1.8
    temp = 27.0

    def includes(self):
        return ".include header\n"


def test_held_deck_holds_every_terminal_and_reads_ns_and_ps():
    stage, ports, _ = isf.stage_copy(RING, isf.HELD_STAGE, extra_ports=("ns", "ps"))
    ports = [p.lower() for p in ports] + ["ns", "ps"]
    points = [{port: 0.1 * k + 0.01 * i for i, port in enumerate(ports)} for k in range(3)]
    deck = isf.held_deck(DeckCorner(), stage, ports, points, "/tmp/held")
    control = deck[deck.index(".control"):]
    assert "klu" not in deck and "set num_threads=1" in control
    assert control.count("\nnoise v(sense) vhold_vdd dec 10 1000 1e+09 1\n") == 3
    assert "wrdata /tmp/held/noise2.txt all" in control
    assert "Vsense_ns hold_ns h_ns 0" in deck and "Hsense sense sense_ns Vsense_ps 1" in deck
    instance = next(line for line in deck.splitlines() if line.startswith("Xstage")).split()
    assert instance[-1] == isf.HELD_STAGE and instance[ports.index("vss") + 1] == "0"
    assert instance[ports.index("outp") + 1] == "h_outp" and instance[-2] == "h_ps"
    assert f"alter vhold_outp dc={points[2]['outp']:.6f}" in control


def test_ring_deck_runs_the_kicked_ring_on_the_mirror():
    text = isf.kicked_ring(RING, {"outp": [(30e-9, 1e-15)]})
    deck = isf.ring_deck(DeckCorner(), text, 1.7e-4, 9, ["v(xring.p1)"], 40e-9, 7.8e-12, "/tmp/kick.txt", "title")
    assert "Xring ring_en b0 b1 b2 b3 itune ifine irep short ck_div ck_out vdd 0 rentrack_ring_isf" in deck
    assert "Iref sref 0 1.700000e-04" in deck and "set num_threads=1\noption method=trap" in deck
    assert "Vb0_src b0_src 0 1.8" in deck and "Vb1_src b1_src 0 0" in deck and "Vb3_src b3_src 0 1.8" in deck
    assert "tran 7.8000e-12 4.00000e-08 0 7.8000e-12" in deck and "wrdata /tmp/kick.txt v(xring.p1)" in deck
