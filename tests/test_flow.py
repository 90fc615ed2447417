import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import common  # noqa: E402
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def text(name):
    return (CASES / name).read_text()


# ROUTING VIOLATIONS

def test_clean_route_reads_zero():
    assert flow.route_violations(text("flow_drc_clean.rpt"), text("flow_route_clean.log")) == 0


def test_violations_counted_from_the_report():
    assert flow.route_violations(text("flow_drc_two.rpt"), text("flow_route_two.log")) == 2


@pytest.mark.parametrize("report, log", [
    ("flow_drc_clean.rpt", "flow_route_two.log"),   # empty report, router still dirty
    ("flow_drc_two.rpt", "flow_route_clean.log"),   # report and log disagree
    ("flow_drc_garbled.rpt", "flow_route_two.log"),
    ("flow_drc_clean.rpt", "flow_timing_slow.log"), # no router count
])
def test_route_report_problems_raise(report, log):
    with pytest.raises(common.BenchError):
        flow.route_violations(text(report), text(log))


# SLACK

def test_slacks_keep_sign_and_order():
    assert flow.slacks(text("flow_timing_slow.log")) == (2.2858, -0.0125)


@pytest.mark.parametrize("log", [
    text("flow_timing_garbled.log"),
    text("flow_timing_slow.log").replace("rentrack timing done\n", ""),
    text("flow_timing_slow.log").replace("rentrack hold slack -0.0125\n", ""),
    text("flow_timing_slow.log") + "rentrack setup slack 1.0\n",
    "",
])
def test_slack_problems_raise(log):
    with pytest.raises(common.BenchError):
        flow.slacks(log)


def test_constraints_name_both_derates_and_the_reference():
    sdc = flow.CONSTRAINTS.read_text()
    for line in ("set_timing_derate -early 0.95 -cell_delay", "set_timing_derate -late 1.05 -cell_delay",
                 "set_timing_derate -early 0.95 -net_delay", "set_timing_derate -late 1.05 -net_delay",
                 "-period $period [get_ports ref]", "set period 25.0"):
        assert line in sdc


def test_constraints_clock_the_divider_and_bound_its_crossing():
    sdc = flow.CONSTRAINTS.read_text()
    for line in ("create_clock -name div -period 7.5 [get_ports div]",
                 "set_max_delay 7.5 -ignore_clock_latency -from [get_clocks div] -to [get_clocks ref]",
                 "set_false_path -hold -from [get_clocks div] -to [get_clocks ref]",
                 "$name ni {ref div early}"):
        assert line in sdc
    # clock groups would drop the crossing's bound in OpenSTA
    assert "set_clock_groups" not in sdc
