import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import common  # noqa: E402
import fvc  # noqa: E402

VDD = 1.8


def point(error, vx, vy, vfast, tstart=5e-9, tdone=950e-9, iavg=-50e-6):
    return dict(error=error, vx=vx, vy=vy, vfast=vfast, tstart=tstart, tdone=tdone, iavg=iavg)


def good_points():
    return [
        point(0.015, 0.849, 0.837, 1.8),
        point(-0.015, 0.849, 0.861, 0.0),
        point(0.05, 0.849, 0.809, 1.8),
        point(-0.05, 0.849, 0.893, 0.0),
    ]


# SIGN AND MARGIN

def test_right_signs_count_zero():
    assert fvc.sign_errors(good_points(), VDD) == 0


def test_margin_is_smallest_expected_difference():
    points = good_points()
    points[1] = point(-0.015, 0.849, 0.858, 0.0)
    assert fvc.margin_mv(points) == pytest.approx(9.0)
    points[0], points[1] = points[1], points[0]
    assert fvc.margin_mv(points) == pytest.approx(9.0)


def test_swapped_faster_shows_as_errors():
    points = good_points()
    for p in points:
        p["vfast"] = VDD - p["vfast"]
    assert fvc.sign_errors(points, VDD) == 2


def test_swapped_voltages_give_negative_margin():
    points = good_points()
    for p in points:
        p["vx"], p["vy"] = p["vy"], p["vx"]
    assert fvc.margin_mv(points) == pytest.approx(-12.0)


def test_wide_points_are_not_counted():
    points = good_points()
    points[2]["vfast"] = 0.0
    assert fvc.sign_errors(points, VDD) == 0


def test_undecided_output_raises():
    points = good_points()
    points[0]["vfast"] = 0.9
    with pytest.raises(common.BenchError):
        fvc.sign_errors(points, VDD)


def test_no_point_in_band_raises():
    with pytest.raises(common.BenchError):
        fvc.sign_errors([point(0.05, 0.85, 0.81, 1.8)], VDD)
    with pytest.raises(common.BenchError):
        fvc.margin_mv([])


# TIME AND POWER

def test_conversion_takes_longest_point():
    points = good_points()
    points[3]["tdone"] = 990e-9
    assert fvc.conversion_ns(points) == pytest.approx(985.0)
    points.reverse()
    assert fvc.conversion_ns(points) == pytest.approx(985.0)


def test_done_before_start_raises():
    points = good_points()
    points[0]["tdone"] = 1e-9
    with pytest.raises(common.BenchError):
        fvc.conversion_ns(points)


def test_done_too_early_raises():
    points = good_points()
    points[1]["tdone"] = 18e-9
    with pytest.raises(common.BenchError):
        fvc.conversion_ns(points)


def test_power_from_supply_current():
    assert fvc.power_uw(good_points(), VDD) == pytest.approx(90.0)


# PARSING

RESULT_TEXT = """\
tclk                =  4.94e-07
RESULT tclk 5.20e-07
RESULT tdone 5.63e-07
RESULT vx 8.49e-01
RESULT vy 8.37e-01
RESULT vfast 1.80e+00
RESULT charge -2.1e-11
"""


def test_parse_results_reads_every_value():
    values = fvc.parse_results(RESULT_TEXT, fvc.FINISH_NAMES)
    assert values["tclk"] == pytest.approx(520e-9)
    assert values["vx"] == pytest.approx(0.849)
    assert values["charge"] == pytest.approx(-21e-12)


def test_parse_results_missing_value_raises():
    text = "\n".join(line for line in RESULT_TEXT.splitlines() if "vy" not in line)
    with pytest.raises(common.BenchError):
        fvc.parse_results(text, fvc.FINISH_NAMES)


def test_parse_results_garbled_value_raises():
    with pytest.raises(common.BenchError):
        fvc.parse_results(RESULT_TEXT.replace("8.37e-01", "vy"), fvc.FINISH_NAMES)


# JOINING START AND FINISH

def finish(tclk=520e-9, tdone=563e-9, charge=-20e-12):
    return dict(tclk=tclk, tdone=tdone, vx=0.849, vy=0.837, vfast=1.8, charge=charge)


def test_joined_point_moves_the_finish_onto_the_start_time_scale():
    point = fvc.joined_point(0.015, 5e-9, {"time": 380e-9, "charge": -15e-12}, finish())
    assert point["tclk"] == pytest.approx(900e-9)
    assert point["tdone"] == pytest.approx(943e-9)
    assert point["tstart"] == pytest.approx(5e-9)
    assert point["vx"] == pytest.approx(0.849) and point["error"] == 0.015


def test_joined_point_adds_both_charges_over_the_whole_conversion():
    point = fvc.joined_point(-0.015, 5e-9, {"time": 380e-9, "charge": -15e-12}, finish(charge=-20e-12))
    assert point["iavg"] == pytest.approx(-35e-12 / 938e-9)
    swapped = fvc.joined_point(-0.015, 5e-9, {"time": 380e-9, "charge": -20e-12}, finish(charge=-15e-12))
    assert swapped["iavg"] == pytest.approx(point["iavg"])
    assert fvc.power_uw([point], VDD) == pytest.approx(35e-12 / 938e-9 * VDD * 1e6)


def test_joined_point_with_fork_after_the_comparator_raises():
    with pytest.raises(common.BenchError):
        fvc.joined_point(0.015, 5e-9, {"time": 950e-9, "charge": 0.0}, finish(tclk=-10e-9, tdone=-5e-9))
    with pytest.raises(common.BenchError):
        fvc.joined_point(0.015, 400e-9, {"time": 380e-9, "charge": 0.0}, finish())


# STIMULUS

DIV_UP = fvc.stimulus(VDD, 0.015)["div"]
DIV_DOWN = fvc.stimulus(VDD, -0.015)["div"]
SHARED = fvc.stimulus(VDD, 0.0)


def test_stimulus_keeps_the_old_decks_waveforms():
    assert DIV_DOWN.spice() == "pulse(1.8 0 12.000000n 0.100000n 0.100000n 12.590400n 25.380700n)"
    assert SHARED["ref"].spice() == "pulse(1.8 0 5.000000n 0.100000n 0.100000n 12.400000n 25.000000n)"
    assert SHARED["en"].first == 0.0 and SHARED["en"].second == VDD


def test_pulse_levels_and_edges():
    ref = SHARED["ref"]
    assert ref.level(1e-9) == VDD
    assert ref.level(5.05e-9) is None
    assert ref.level(10e-9) == 0.0
    assert ref.level(17.55e-9) is None
    assert ref.level(20e-9) == VDD
    assert ref.edges(60e-9) == pytest.approx([5e-9, 30e-9, 55e-9])
    assert ref.edges(60e-9, away=False) == pytest.approx([17.5e-9, 42.5e-9])


def test_pulse_still_over_a_span():
    ref = SHARED["ref"]
    assert ref.still(20e-9, 29.9e-9) == VDD
    assert ref.still(20e-9, 30.1e-9) is None
    assert ref.still(6e-9, 17e-9) == 0.0
    assert ref.still(6e-9, 18e-9) is None
    assert ref.still(0.0, 4.9e-9) == VDD


def test_pulse_seen_from_a_later_time_is_the_same_waveform():
    for source, at in ((DIV_UP, 379.0e-9), (DIV_DOWN, 373.4e-9), (DIV_UP, 3e-9)):
        later = source.seen_from(at)
        for offset in (0.0, 0.5e-9, 3.3e-9, 11.7e-9, 40.2e-9, 301.9e-9):
            assert later.level(offset) == source.level(at + offset)


def test_pulse_seen_from_its_second_level_swaps_the_levels():
    at = 20e-9
    later = DIV_DOWN.seen_from(at)
    assert DIV_DOWN.level(at) == 0.0
    assert (later.first, later.second) == (0.0, VDD)
    assert later.delay == pytest.approx(12e-9 + 0.1e-9 + 12.5904e-9 - at)


def test_pulse_seen_from_an_edge_raises():
    with pytest.raises(common.BenchError):
        DIV_UP.seen_from(12.05e-9)


# FORK

def test_last_integration_follows_start():
    assert fvc.last_integration(SHARED) == pytest.approx(380e-9)
    later = dict(SHARED, start=SHARED["start"]._replace(delay=30.4e-9))
    assert fvc.last_integration(later) == pytest.approx(405e-9)


def test_fork_times_of_the_sign_points():
    limit = fvc.last_integration(SHARED)
    assert fvc.fork_time(SHARED, DIV_UP, limit) == pytest.approx(379.0e-9, abs=0.01e-9)
    assert fvc.fork_time(SHARED, DIV_DOWN, limit) == pytest.approx(373.4e-9, abs=0.01e-9)


def test_fork_times_from_the_first_points_start():
    first = fvc.stimulus(VDD, 0.015)
    limit = fvc.last_integration(first)
    assert fvc.fork_time(first, DIV_UP, limit) == pytest.approx(379.0e-9, abs=0.01e-9)
    assert fvc.fork_time(first, DIV_DOWN, limit) == pytest.approx(304.0e-9, abs=0.01e-9)
    assert fvc.fork_time(fvc.stimulus(VDD, -0.015), DIV_UP, limit) == pytest.approx(220.3e-9, abs=0.01e-9)


def test_fork_time_holds_every_source_still_and_div_level():
    limit = fvc.last_integration(SHARED)
    for error in (0.015, -0.015, 0.05, -0.05):
        own = fvc.stimulus(VDD, error)["div"]
        at = fvc.fork_time(SHARED, own, limit)
        assert at < limit
        for source in SHARED.values():
            assert source.still(at - fvc.SETTLE, at + fvc.MAXSTEP) is not None
        assert own.still(at, at + fvc.MAXSTEP) == SHARED["div"].level(at)


def test_fork_time_without_a_still_moment_raises():
    with pytest.raises(common.BenchError):
        fvc.fork_time(SHARED, DIV_UP, 14e-9)


# NODES

CELLS = """\
.subckt buf a y vdd vss
Xn mid a vss vss nfet w=1
Xp mid a vdd vdd pfet w=2
Xo y mid vss vss nfet w=1
.ends buf
.subckt pair in out vdd vss
Xfirst in half vdd vss buf
Xsecond half out vdd
+ vss buf
Cw half vss 1f
.ends pair
.subckt buf a y vdd vss
Xn a#1 a vss vss nfet w=1
.ends buf
"""


def test_subcircuits_keep_the_first_definition():
    cells = fvc.subcircuits(CELLS)
    assert cells["buf"][0] == ["a", "y", "vdd", "vss"]
    assert len(cells["buf"][1]) == 3
    assert cells["pair"][1][1] == "xsecond half out vdd vss buf"


def test_circuit_nodes_name_every_level():
    deck = "* title\nVdd vdd 0 1.8\nXtop in out vdd 0 pair\nRload out 0 1k $ load\n.control\nsave all\n.endc\n"
    nodes = fvc.deck_nodes(deck, fvc.subcircuits(CELLS))
    assert nodes == ["vdd", "in", "out", "xtop.half", "xtop.xfirst.mid", "xtop.xsecond.mid"]


def test_circuit_nodes_keep_the_kits_own_names():
    cells = fvc.subcircuits(".subckt latch d q vgnd vpwr\nX0 a_27_47# d vgnd vgnd nfet\n"
                            "X1 q a_27_47# vpwr vpwr pfet\n.ends\n")
    nodes = fvc.deck_nodes("* t\nXl d q 0 vdd latch\n", cells)
    assert nodes == ["d", "q", "vdd", "xl.a_27_47#"]


def test_circuit_nodes_with_wrong_port_count_raise():
    with pytest.raises(common.BenchError):
        fvc.deck_nodes("* t\nXtop in out 0 pair\n", fvc.subcircuits(CELLS))


def test_circuit_nodes_of_an_unknown_element_raise():
    with pytest.raises(common.BenchError):
        fvc.deck_nodes("* t\nE1 a 0 b 0 2\n", fvc.subcircuits(CELLS))


START_RUN = (Path(__file__).parent / "cases" / "fvc_start_run.txt").read_text()


def test_listed_nodes_of_a_start_run():
    names = fvc.listed_nodes(START_RUN)
    assert {"vdd", "xfvc.c2x", "xfvc.xcmp.tail", "done_l"} <= names
    assert not any("#" in name for name in names)
    assert len(names) == 94


def test_listed_nodes_without_the_table_raise():
    with pytest.raises(common.BenchError):
        fvc.listed_nodes(START_RUN.replace("Node ", "Nodes "))


def test_fork_states_of_a_start_run():
    states = fvc.fork_states(START_RUN, 2)
    assert len(states[0]) == len(states[1]) == 363
    assert states[0]["xfvc.c2x"] == pytest.approx(0.83742792301)
    assert states[1]["xfvc.c2x"] == pytest.approx(0.83742799021)
    assert states[0]["div_s"] == 0.0 and states[1]["xfast_load.a_27_47#"] == pytest.approx(1.7999999875)


def test_fork_states_count_and_values_are_checked():
    with pytest.raises(common.BenchError):
        fvc.fork_states(START_RUN, 3)
    with pytest.raises(common.BenchError):
        fvc.fork_states(START_RUN.replace("8.3742792301e-01", "nan"), 2)


# DECKS

NODES = ["vdd", "xfvc.c2x", "xfvc.xq0_ff.a_27_47#"]


def _vectors(line):
    return set(re.findall(r"[vi]\([\w.#]+\)", line))


def test_start_deck_prints_every_node_at_every_fork():
    deck = fvc.start_deck(".include h\n", VDD, 0.015, [304.1e-9, 379.1e-9], NODES)
    control = deck.split(".control")[1].splitlines()
    saved = _vectors(next(line for line in control if line.startswith("save ")))
    assert set(f"v({node})" for node in NODES) <= saved and "i(vdda)" in saved
    assert control.count("print v(xfvc.xq0_ff.a_27_47#)[k]") == 2
    assert control.index("stop when time > 304.1000n") < control.index("stop when time > 379.1000n")
    assert "tran 0.05n 381.1000n 0 1.0000n" in control
    assert "meas tran charge1 integ i(vdda) from=$&tstart to=$&tfork1" in control
    assert "Vdiv div_s 0 pulse(1.8 0 12.000000n 0.100000n 0.100000n 12.215300n 24.630500n)" in deck
    assert deck.startswith("* rentrack fvc bench, shared start with div at +1.5%\n")


def test_finish_deck_starts_from_the_fork_state():
    state = {"vdd": 1.8, "xfvc.c2x": 0.8374279230, "xfvc.xq0_ff.a_27_47#": 1.7999999877}
    deck = fvc.finish_deck(".include h\n", VDD, -0.015, 373.5e-9, state)
    assert ".ic v(xfvc.c2x)=0.837427923\n" in deck and ".ic v(xfvc.xq0_ff.a_27_47#)=1.7999999877\n" in deck
    assert f"Vdiv div_s 0 {DIV_DOWN.seen_from(373.5e-9).spice()}" in deck
    assert "-1.5%" in deck and "option bypass=1" in deck


def test_finish_deck_saves_every_vector_its_measurements_read():
    deck = fvc.finish_deck(".include h\n", VDD, 0.015, 379.1e-9, {"vdd": 1.8})
    lines = deck.split(".control")[1].splitlines()
    saved = _vectors(next(line for line in lines if line.startswith("save ")))
    read = set().union(*(_vectors(line) for line in lines if line.startswith(("meas ", "stop when"))))
    assert read and read <= saved
    assert "i(vdda)" in saved and "v(xfvc.c2x)" in saved


def test_finish_deck_stops_after_done_within_its_bound():
    deck = fvc.finish_deck(".include h\n", VDD, -0.015, 373.5e-9, {"vdd": 1.8})
    control = deck.split(".control")[1].splitlines()
    tran = next(i for i, line in enumerate(control) if line.startswith("tran "))
    assert control[tran - 1] == "stop when v(done) > 0.9"
    assert control[tran] == "tran 0.05n 649.1142n 0 1.0000n"
    assert "let tnext = time[length(time) - 1] + 3.0000n" in control
    assert control.index("let tnext = time[length(time) - 1] + 3.0000n") < control.index(
        next(line for line in control if line.startswith("meas tran tdone")))
