"""Flow report reading: known answers, both corner orders and bad reports."""

import pathlib

import pytest

from krias import flowreport

CASES = pathlib.Path(__file__).parent / "cases"
CORNERS = ("slow", "fast")


def case(name):
    return (CASES / name).read_text()


def test_corner_slacks_known_answer():
    slacks = flowreport.read_corner_slacks(case("flow_corner_slack.rpt"), CORNERS)
    assert slacks == {"slow": {"setup": -0.0412, "hold": 0.3120}, "fast": {"setup": 0.2051, "hold": 0.0875}}


def test_slow_setup_and_fast_hold_are_worst():
    worst = flowreport.worst_slacks(flowreport.read_corner_slacks(case("flow_corner_slack.rpt"), CORNERS))
    assert worst == {"setup": (-0.0412, "slow"), "hold": (0.0875, "fast")}


def test_fast_setup_and_slow_hold_are_worst():
    worst = flowreport.worst_slacks(flowreport.read_corner_slacks(case("flow_corner_slack_fast_setup.rpt"), CORNERS))
    assert worst == {"setup": (0.9100, "fast"), "hold": (0.0650, "slow")}


def test_one_corner_only_fails():
    with pytest.raises(flowreport.FlowReportError, match="fast"):
        flowreport.read_corner_slacks(case("flow_corner_slack_slow_only.rpt"), CORNERS)


FAST = "Corner: fast\nworst setup slack 1.0 ns at a\nworst hold slack 0.1 ns at b\n"


@pytest.mark.parametrize("text", [
    "",
    "Corner: slow\nworst setup slack 1.0 ns at a\n" + FAST,
    "Corner: slow\nworst setup slack 1.0.2 ns at a\nworst hold slack 0.1 ns at b\n" + FAST,
    "Corner: slow\nworst setup slack nan ns at a\nworst hold slack 0.1 ns at b\n" + FAST,
    "Corner: slow\nworst setup slack none\nworst hold slack 0.1 ns at b\n" + FAST,
    "worst setup slack 1.0 ns at a\nCorner: slow\nworst hold slack 0.1 ns at b\n" + FAST,
    "Corner: slow\nworst setup slack 1.0 ns at a\nworst setup slack 2.0 ns at a\nworst hold slack 0.1 ns at b\n" + FAST,
    "Corner: slow\nworst setup slack 1.0 ns at a\nworst hold slack 0.1 ns at b\n" + FAST + FAST,
    "Corner: typical\nworst setup slack 1.0 ns at a\nworst hold slack 0.1 ns at b\n" + FAST,
    "Corner: slow\nworst setup slack 1.0 ns at a\nworst hold slack 0.1 ns at b\nslack (MET)\n" + FAST,
])
def test_missing_or_garbled_corner_report_fails(text):
    with pytest.raises(flowreport.FlowReportError):
        flowreport.read_corner_slacks(text, CORNERS)


def test_route_drc_count():
    assert flowreport.count_route_drc(case("flow_route_drc.rpt")) == 3


def test_clean_route_drc_report_is_empty():
    assert flowreport.count_route_drc("") == 0


@pytest.mark.parametrize("text", [
    "violation type: Short\n\tsrcs: net:a net:b\n",
    "violation type: Short\n\tsrcs: net:a\n\tbbox = (1, 2) - (3, 4) on Layer met1\nrouting aborted\n",
])
def test_garbled_route_drc_report_fails(text):
    with pytest.raises(flowreport.FlowReportError):
        flowreport.count_route_drc(text)


def test_klayout_drc_count():
    assert flowreport.count_klayout_drc(case("flow_drc.lyrdb")) == 2


@pytest.mark.parametrize("text", [
    "",
    "<report-database><items><item></items></report-database>",
    "<report-database><categories/></report-database>",
])
def test_garbled_klayout_database_fails(text):
    with pytest.raises(flowreport.FlowReportError):
        flowreport.count_klayout_drc(text)


def test_finish_counts():
    assert flowreport.read_finish_counts(case("flow_finish.rpt")) == {"slew": 2, "fanout": 0, "cap": 1}


@pytest.mark.parametrize("text", [
    "",
    "max slew violation count 0\nmax fanout violation count 0\n",
    "max slew violation count 0\nmax fanout violation count -1\nmax cap violation count 0\n",
    "max slew violation count 0\nmax fanout violation count 0\nmax cap violation count 0\nmax cap violation count 0\n",
])
def test_missing_or_garbled_finish_counts_fail(text):
    with pytest.raises(flowreport.FlowReportError):
        flowreport.read_finish_counts(text)


def test_route_metrics():
    text = case("flow_route_metrics.json")
    assert flowreport.read_count_metric(text, "detailedroute__route__drc_errors") == 3
    assert flowreport.read_count_metric(text, "detailedroute__antenna__violating__nets") == 2
    assert flowreport.read_metric(text, "detailedroute__route__wirelength") == pytest.approx(313.5)


@pytest.mark.parametrize("text, key", [
    ("", "a"),
    ('{"a": 1', "a"),
    ('{"b": 1}', "a"),
    ('{"a": "none"}', "a"),
    ('{"a": -1}', "a"),
    ('{"a": 2.5}', "a"),
    ('[1, 2]', "a"),
])
def test_missing_or_garbled_count_metric_fails(text, key):
    with pytest.raises(flowreport.FlowReportError):
        flowreport.read_count_metric(text, key)


ROUTED = """
module krias_ctrl (en, sel);
  sky130_fd_sc_hd__buf_2 _1_ (.A(en), .X(sel));
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
  sky130_fd_sc_hd__decap_3 FILLER_0 ();
  sky130_fd_sc_hd__buf_2 \\place5 (.A(en), .X(other));
endmodule
"""


def test_logic_cells_leave_out_taps_and_fill():
    assert flowreport.logic_cells(ROUTED) == {"sky130_fd_sc_hd__buf_2": 2}


def test_added_and_missing_cells_both_count():
    routed = {"sky130_fd_sc_hd__buf_2": 2, "sky130_fd_sc_hd__inv_2": 1}
    mapped = {"sky130_fd_sc_hd__buf_2": 1, "sky130_fd_sc_hd__and2_2": 1}
    assert flowreport.cell_difference(routed, mapped) == 3
    assert flowreport.cell_difference(mapped, routed) == 3
    assert flowreport.cell_difference(mapped, dict(mapped)) == 0


def test_netlist_without_cells_fails():
    with pytest.raises(flowreport.FlowReportError):
        flowreport.logic_cells("module krias_ctrl (); endmodule")
