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
tstart              =  5.45e-09
RESULT tstart 5.45e-09
RESULT tclk 9.20e-07
RESULT tdone 9.43e-07
RESULT vx 8.49e-01
RESULT vy 8.37e-01
RESULT vfast 1.80e+00
RESULT iavg -5.1e-05
"""


def test_parse_results_reads_every_value():
    values = fvc.parse_results(RESULT_TEXT)
    assert values["vx"] == pytest.approx(0.849)
    assert values["iavg"] == pytest.approx(-51e-6)


def test_parse_results_missing_value_raises():
    text = "\n".join(line for line in RESULT_TEXT.splitlines() if "vy" not in line)
    with pytest.raises(common.BenchError):
        fvc.parse_results(text)


def test_parse_results_garbled_value_raises():
    with pytest.raises(common.BenchError):
        fvc.parse_results(RESULT_TEXT.replace("8.37e-01", "vy"))


def test_deck_names_the_point():
    deck = fvc.point_deck(".include h\n", VDD, -0.015)
    assert "rentrack_fvc" in deck and "-1.5%" in deck
    assert "pulse(1.8 0 12n 0.1n 0.1n 12.5904n 25.3807n)" in deck


def _vectors(line):
    return set(re.findall(r"[vi]\([\w.]+\)", line))


def test_deck_saves_every_vector_its_measurements_read():
    deck = fvc.point_deck(".include h\n", VDD, 0.015)
    lines = deck.splitlines()
    saved = _vectors(next(line for line in lines if line.startswith("save ")))
    read = set().union(*(_vectors(line) for line in lines if line.startswith(("meas ", "stop when"))))
    assert read and read <= saved
    assert "i(vdda)" in saved and "v(xfvc.c2x)" in saved


def test_deck_stops_after_done_within_its_bound():
    deck = fvc.point_deck(".include h\n", VDD, -0.015)
    control = deck.split(".control")[1].splitlines()
    tran = next(i for i, line in enumerate(control) if line.startswith("tran "))
    assert control[tran - 1] == "stop when time > 50.0000n"
    assert control[tran + 1:tran + 3] == ["delete all", "stop when v(done) > 0.9"]
    assert "let tnext = time[length(time) - 1] + 3.0000n" in control
    assert control.index("let tnext = time[length(time) - 1] + 3.0000n") < control.index(
        next(line for line in control if line.startswith("meas tran tdone")))
