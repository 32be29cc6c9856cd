#!/usr/bin/env python3
"""KRIAS control flow bench"""

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from krias import flowreport  # noqa: E402

CORNERS = ("slow", "fast")
STAGE = pathlib.Path("sky130hd", "krias_ctrl", "base")
WORK = ROOT / "build" / "flow"
REPORTS = WORK / "reports" / STAGE
LOGS = WORK / "logs" / STAGE
RESULTS = WORK / "results" / STAGE

# The worst slacks in the metrics carry full precision and the corner report
# four digits, so they must agree to within half a picosecond.
SLACK_TOLERANCE_NS = 5e-4


def read(path):
    if not path.is_file():
        raise flowreport.FlowReportError(f"{path.relative_to(ROOT)} is missing")
    return path.read_text()


def run_flow():
    print("flow bench: running flow/run.sh", flush=True)
    result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT)
    if result.returncode != 0:
        raise SystemExit("flow bench: the flow failed, see the logs in build/flow")
    gds = RESULTS / "6_final.gds"
    if not gds.is_file() or gds.stat().st_size == 0:
        raise SystemExit("flow bench: the flow wrote no 6_final.gds")
    print(f"flow bench: layout in {gds.relative_to(ROOT)}", flush=True)


def read_slacks():
    slacks = flowreport.read_corner_slacks(read(REPORTS / "6_corner_slack.rpt"), CORNERS)
    for corner in CORNERS:
        print(f"flow bench: {corner} corner, setup slack {slacks[corner]['setup']:.4f} ns, "
              f"hold slack {slacks[corner]['hold']:.4f} ns", flush=True)
    worst = flowreport.worst_slacks(slacks)

    # compare with the flow's own worst slacks
    finish = read(LOGS / "6_report.json")
    for check in ("setup", "hold"):
        metric = flowreport.read_metric(finish, f"finish__timing__{check}__ws")
        if abs(metric - worst[check][0]) > SLACK_TOLERANCE_NS:
            raise flowreport.FlowReportError(
                f"worst {check} slack is {worst[check][0]:.4f} ns by corner but {metric:.4f} ns in the metrics")
    return worst


def count_violations():
    route = read(LOGS / "5_2_route.json")
    route_drc = flowreport.count_route_drc(read(REPORTS / "5_route_drc.rpt"))
    route_metric = flowreport.read_count_metric(route, "detailedroute__route__drc_errors")
    if route_drc != route_metric:
        raise flowreport.FlowReportError(
            f"route DRC report lists {route_drc} violations but the metrics give {route_metric}")
    counts = {
        "route DRC": route_drc,
        "antenna nets": flowreport.read_count_metric(route, "detailedroute__antenna__violating__nets"),
        "KLayout DRC": flowreport.count_klayout_drc(read(REPORTS / "6_drc.lyrdb")),
    }
    for name, count in flowreport.read_finish_counts(read(REPORTS / "6_finish.rpt")).items():
        counts[f"max {name}"] = count

    # the routed cells must be those that the SPICE netlist is typed from
    routed = flowreport.logic_cells(read(RESULTS / "6_final.v"))
    mapped = flowreport.logic_cells(read(ROOT / "build" / "rtl" / "krias_ctrl.v"))
    counts["cells unlike the mapped netlist"] = flowreport.cell_difference(routed, mapped)
    print("flow bench: violations " + ", ".join(f"{name} {count}" for name, count in counts.items()), flush=True)
    return sum(counts.values())


def main():
    run_flow()
    try:
        worst = read_slacks()
        violations = count_violations()
    except flowreport.FlowReportError as error:
        raise SystemExit(f"flow bench: {error}")
    for check in ("setup", "hold"):
        slack, corner = worst[check]
        print(f"flow bench: worst {check} slack at the {corner} corner", flush=True)
    print(f"setup_slack_ns = {worst['setup'][0]:.4f}")
    print(f"hold_slack_ns = {worst['hold'][0]:.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    main()
