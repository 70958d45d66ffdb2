"""Tests of the logic flow bench's report parsing."""

import importlib.util
import json
import pathlib

import pytest

from maarc.measure.common import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_flow", ROOT / "benches" / "logic_flow.py")
logic_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_flow)

ROUTE_LOG = """\
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 12 violations.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with {count} violations.
[INFO DRT-0199]   Number of violations = {count}.
[INFO DRT-0198] Complete detail routing.
"""

VIOLATION = """\
violation type: Short
\tsrcs: net:_0740_ net:sequencer.row_clock\\[10\\]
\tbbox = (34.9400, 99.3950) - (35.1400, 99.6850) on Layer Metal2
"""

TIMING_LOG = """\
check_setup
end check_setup
Found 2 unannotated drivers.
 clkload0/X
 clkload1/Y
Found 0 partially unannotated drivers.
Startpoint: trip_n[4] (input port clocked by clk)
   1.61   slack (MET)
corner = {corner}
setup_slack_ns = {setup}
hold_slack_ns = {hold}
"""


def timing(corner="slow", setup="1.6067", hold="0.3048"):
    return TIMING_LOG.format(corner=corner, setup=setup, hold=hold)


def test_clean_route_reads_zero():
    print("# a converged route with an empty DRC report")
    assert logic_flow.route_violations(ROUTE_LOG.format(count=0), "") == 0


def test_route_counts_the_last_iteration():
    print("# three violations left, listed in the report")
    assert logic_flow.route_violations(ROUTE_LOG.format(count=3), VIOLATION * 3) == 3


def test_route_log_and_report_must_agree():
    print("# log and report disagree")
    with pytest.raises(MeasureError, match="agree|lists"):
        logic_flow.route_violations(ROUTE_LOG.format(count=0), VIOLATION)


def test_route_without_count_fails():
    print("# route log without a count of violations")
    with pytest.raises(MeasureError, match="no count"):
        logic_flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_unfinished_route_fails():
    print("# route log that stops before the end of detailed routing")
    log = ROUTE_LOG.format(count=0).replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(MeasureError, match="completing"):
        logic_flow.route_violations(log, "")


def test_garbled_violation_count_fails():
    print("# garbled violation count")
    with pytest.raises(MeasureError, match="not a number"):
        logic_flow.route_violations(ROUTE_LOG.format(count="1O"), "")


def test_slack_is_read_with_its_value():
    print("# known slacks at the slow corner")
    assert logic_flow.corner_slacks(timing(), "slow") == (1.6067, 0.3048)


def test_negative_slack_stays_negative():
    print("# a hold miss keeps its sign")
    setup, hold = logic_flow.corner_slacks(timing(hold="-0.0421"), "slow")
    assert hold == -0.0421
    assert setup == 1.6067


def test_corners_are_not_swapped():
    print("# each corner's log is read for its own corner")
    slow = timing("slow", "1.6067", "0.3048")
    fast = timing("fast", "1.8435", "0.0942")
    assert logic_flow.corner_slacks(slow, "slow") == (1.6067, 0.3048)
    assert logic_flow.corner_slacks(fast, "fast") == (1.8435, 0.0942)
    with pytest.raises(MeasureError, match="names corners"):
        logic_flow.corner_slacks(fast, "slow")


def test_missing_slack_fails():
    print("# timing log without a hold slack")
    text = "\n".join(line for line in timing().splitlines() if not line.startswith("hold_slack_ns"))
    with pytest.raises(MeasureError, match="0 hold slacks"):
        logic_flow.corner_slacks(text, "slow")


def test_repeated_slack_fails():
    print("# timing log with two setup slacks")
    with pytest.raises(MeasureError, match="2 setup slacks"):
        logic_flow.corner_slacks(timing() + "setup_slack_ns = 3.0\n", "slow")


@pytest.mark.parametrize("garbled", ["1.60.67", "none", "nan", "inf", "", "-", "1.6 ns", "0x1f"])
def test_garbled_slack_fails(garbled):
    print(f"# garbled setup slack '{garbled}'")
    with pytest.raises(MeasureError, match="not a number"):
        logic_flow.corner_slacks(timing(setup=garbled), "slow")


def test_infinite_slack_fails():
    print("# a slack that means no path was timed")
    with pytest.raises(MeasureError, match="no path"):
        logic_flow.corner_slacks(timing(setup="1e30"), "slow")


def test_missing_check_setup_section_fails():
    print("# timing log without its check_setup section")
    text = timing().replace("check_setup\nend check_setup\n", "")
    with pytest.raises(MeasureError, match="check_setup"):
        logic_flow.corner_slacks(text, "slow")


def test_check_setup_warning_fails():
    print("# check_setup reports an unconstrained endpoint")
    text = timing().replace("check_setup\n", "check_setup\nWarning: There is 1 unconstrained endpoint.\n")
    with pytest.raises(MeasureError, match="unconstrained"):
        logic_flow.corner_slacks(text, "slow")


def test_unannotated_signal_driver_fails():
    print("# a signal driver without parasitics")
    text = timing().replace("Found 2 unannotated drivers.\n clkload0/X\n", "Found 2 unannotated drivers.\n _1151_/Y\n")
    with pytest.raises(MeasureError, match="without parasitics"):
        logic_flow.corner_slacks(text, "slow")


def test_missing_annotation_report_fails():
    print("# timing log without the annotation report")
    text = "\n".join(line for line in timing().splitlines() if "unannotated" not in line and "clkload" not in line)
    with pytest.raises(MeasureError, match="annotation"):
        logic_flow.corner_slacks(text, "slow")


def test_missing_report_file_fails(tmp_path):
    print("# a report file that the flow did not write")
    with pytest.raises(MeasureError, match="cannot read"):
        logic_flow.read(tmp_path / "5_route_drc.rpt")


def test_design_size_is_read():
    print("# die area and cell count from the final metrics")
    text = json.dumps({"finish__design__die__area": 70307.2, "finish__design__instance__count__stdcell": 1788})
    assert logic_flow.design_size(text) == (70307.2, 1788)


def test_design_size_without_metric_fails():
    print("# final metrics without a cell count")
    with pytest.raises(MeasureError, match="count__stdcell"):
        logic_flow.design_size(json.dumps({"finish__design__die__area": 70307.2}))


def test_garbled_metrics_fail():
    print("# final metrics cut short")
    with pytest.raises(MeasureError, match="final metrics"):
        logic_flow.design_size('{"finish__design__die__area": 703')
