"""Read the OpenROAD flow reports of krias_ctrl."""

import json
import math
import re
import xml.etree.ElementTree as ElementTree

SLACK_LINE = re.compile(r"worst (setup|hold) slack (\S+) ns at (\S+)$")
COUNT_LINE = re.compile(r"max (slew|fanout|cap) violation count (\S+)$")


class FlowReportError(ValueError):
    """A flow report that is missing, incomplete or cannot be read."""


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"garbled number in {line!r}") from None
    if not math.isfinite(value):
        raise FlowReportError(f"no finite number in {line!r}")
    return value


def _count(text, line):
    if not text.isdigit():
        raise FlowReportError(f"garbled count in {line!r}")
    return int(text)


def read_corner_slacks(text, corners):
    """Map each corner to its worst setup and hold slack in ns, from 6_corner_slack.rpt."""
    slacks = {}
    corner = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("Corner:"):
            corner = line.split(":", 1)[1].strip()
            if corner not in corners:
                raise FlowReportError(f"unexpected corner in {line!r}")
            if corner in slacks:
                raise FlowReportError(f"corner {corner} is reported twice")
            slacks[corner] = {}
            continue
        match = SLACK_LINE.match(line)
        if not match or corner is None:
            raise FlowReportError(f"unreadable slack line {line!r}")
        check = match.group(1)
        if check in slacks[corner]:
            raise FlowReportError(f"{check} slack of corner {corner} is reported twice")
        slacks[corner][check] = _number(match.group(2), line)

    for corner in corners:
        if corner not in slacks:
            raise FlowReportError(f"corner {corner} is missing")
        for check in ("setup", "hold"):
            if check not in slacks[corner]:
                raise FlowReportError(f"corner {corner} has no {check} slack")
    return slacks


def worst_slacks(slacks):
    """Worst setup and hold slack over all corners, each with the corner that sets it."""
    worst = {}
    for check in ("setup", "hold"):
        corner = min(slacks, key=lambda name: slacks[name][check])
        worst[check] = (slacks[corner][check], corner)
    return worst


def count_route_drc(text):
    """Number of violations in the detailed router's DRC report (5_route_drc.rpt)."""
    violations = 0
    boxes = 0
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("violation type:"):
            violations += 1
        elif line.startswith("bbox ="):
            boxes += 1
        elif line and not line.startswith("srcs:"):
            raise FlowReportError(f"unreadable route DRC line {line!r}")
    if boxes != violations:
        raise FlowReportError(f"route DRC report has {violations} violations but {boxes} boxes")
    return violations


def count_klayout_drc(text):
    """Number of items in the KLayout DRC database (6_drc.lyrdb)."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowReportError(f"KLayout DRC database cannot be read: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowReportError("KLayout DRC database has no item list")
    return len(items.findall("item"))


def read_finish_counts(text):
    """Max slew, fanout and capacitance violation counts from the finishing report (6_finish.rpt)."""
    counts = {}
    for line in text.splitlines():
        match = COUNT_LINE.match(line.strip())
        if not match:
            continue
        if match.group(1) in counts:
            raise FlowReportError(f"max {match.group(1)} count is reported twice")
        counts[match.group(1)] = _count(match.group(2), line.strip())
    missing = [name for name in ("slew", "fanout", "cap") if name not in counts]
    if missing:
        raise FlowReportError(f"finishing report has no max {', '.join(missing)} violation count")
    return counts


def read_metric(text, key):
    """One number from a stage's metrics file (a logs/*.json of the flow)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"metrics cannot be read: {error}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowReportError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"metric {key} is not a number: {value!r}")
    return value


def read_count_metric(text, key):
    """A violation count from a stage's metrics file, which must be a whole number of zero or more."""
    value = read_metric(text, key)
    if value < 0 or value != int(value):
        raise FlowReportError(f"metric {key} is not a count: {value!r}")
    return int(value)


# cells that the flow adds for the layout alone
PHYSICAL_CELLS = ("tapvpwrvgnd", "fill", "decap", "diode")
CELL_LINE = re.compile(r"^\s*(sky130_fd_sc_hd__(\w+))\s+(\\\S+|\w+)\s*\(", re.MULTILINE)


def logic_cells(text):
    """Count of each logic cell in a Verilog netlist, without taps, fill, decap and diodes."""
    counts = {}
    for cell, name, _ in CELL_LINE.findall(text):
        if name.startswith(PHYSICAL_CELLS):
            continue
        counts[cell] = counts.get(cell, 0) + 1
    if not counts:
        raise FlowReportError("the netlist holds no logic cell of the kit")
    return counts


def cell_difference(routed, mapped):
    """Cells that the routed netlist holds beyond the mapped one, or lacks, summed."""
    return sum(abs(routed.get(cell, 0) - mapped.get(cell, 0)) for cell in set(routed) | set(mapped))
