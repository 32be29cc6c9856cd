"""Crossings page from the signoff sim runs."""

import argparse
import math
import pathlib
import re
import sys
import tomllib

_RUN = re.compile(r"^(?P<bench>\S+) (?P<corner>\S+)(?P<point>(?: [A-Za-z_]\w*=\S+)*): (?P<body>.+)$")
_SHOWN = re.compile(r"^[A-Za-z_]\w*=[^,\s]+(?:, [A-Za-z_]\w*=[^,\s]+)*(?: and \d+ more)?$")
_FAILED = re.compile(r"^(?P<reason>.+); see (?P<log>\S+)$")
_ROW = re.compile(r"^row (?P<name>\S+), (?P<verdict>[^:]+): (?P<detail>.+)$")
_TRAILER = re.compile(r"^Not a sign-off\. (?P<netlists>.+?); runs in \S+$")
_FIGURE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>.*?)\s*$")
_MEASURE_TAIL = re.compile(r"^(?:\s*[A-Za-z_]\w*=\s*\S+)*\s*$")


class CrossingError(ValueError):
    """Output of a crossing run that cannot be read."""


def read_config(path):
    """Corners, benches and rows of the crossings configuration."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    corners = config.get("corner", [])
    benches = [bench["name"] for bench in config.get("bench", [])]
    if not corners or not benches:
        raise CrossingError(f"{path}: no corners or no benches")
    rows = {bench: [] for bench in benches}
    for row in config.get("spec", []):
        bench, _, figure = row["figure"].partition(".")
        if bench in rows:
            rows[bench].append((row["name"], figure))
    # cells simulated from an extracted layout: a layout key of their own or the library's
    library = config.get("library", {})
    cells = list(library.get("cells", []))
    layouts = {cell: library.get("layout", "") for cell in cells}
    for cell in config.get("cell", []):
        if "layout" in cell:
            layouts[cell["name"]] = cell["layout"]
    drawn = [cell for cell in cells if layouts.get(cell)]
    return {"name": config.get("name", pathlib.Path(path).stem), "corners": corners, "benches": benches, "rows": rows,
            "cells": cells, "drawn": drawn}


def parse_number(text, where):
    """A finite number, or an error that names where it was read."""
    try:
        value = float(text)
    except ValueError:
        raise CrossingError(f"{where}: unreadable figure {text!r}") from None
    if not math.isfinite(value):
        raise CrossingError(f"{where}: figure is {text}")
    return value


def read_figures(path):
    """Every 'name = number' line of one ngspice log, in print order."""
    if not path.is_file():
        raise CrossingError(f"{path}: log is missing")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = _FIGURE.match(line)
        if not match:
            continue

        # A .meas line carries its window after the value (from= to=), which is kept out.
        value, _, tail = match["value"].partition(" ")
        if not _MEASURE_TAIL.match(tail):
            raise CrossingError(f"{path}:{number}: garbled figure line {line.strip()!r}")
        figures.setdefault(match["name"], []).append(parse_number(value, f"{path}:{number}"))
    return figures


def provenance(config):
    """Which cells ran from an extracted layout and which from the schematic."""
    if not config["drawn"]:
        return "simulated on the schematic (no layout is extracted)"
    schematic = [cell for cell in config["cells"] if cell not in config["drawn"]]
    text = f"simulated with {', '.join(config['drawn'])} from the extracted layout"
    if schematic:
        text += f" and {', '.join(schematic)} from the schematic"
    return text


def check_netlists(log, netlists, config):
    """The trailer names as schematic only cells that have no layout.

    A bench names just the cells that it used, so fewer may be named."""
    schematic = [cell for cell in config["cells"] if cell not in config["drawn"]]
    if netlists == "Extracted netlists":
        if not config["drawn"]:
            raise CrossingError(f"{log}: the netlists were extracted, but the configuration draws no cell")
        return
    match = re.match(r"^Schematic of (?P<names>.+?)(?: and (?P<more>\d+) more)?$", netlists)
    if not match:
        raise CrossingError(f"{log}: unreadable netlists {netlists!r}")
    names = match["names"].split(", ")
    wrong = [name for name in names if name not in schematic]
    if wrong:
        raise CrossingError(f"{log}: {', '.join(wrong)} ran from the schematic, but the configuration draws it")
    if len(names) + int(match["more"] or 0) > len(schematic):
        raise CrossingError(f"{log}: {netlists!r} names more cells than the {len(schematic)} schematic ones")


def read_bench(runs, bench, config):
    """The command, runs, judged rows and notes of one bench."""
    log = runs / f"{bench}.log"
    if not log.is_file():
        raise CrossingError(f"{log}: missing, so {bench} did not run")
    lines = log.read_text().splitlines()
    if not lines or not lines[0].startswith("$ signoff sim "):
        raise CrossingError(f"{log}: the first line is not the signoff sim command")
    result = {"command": lines[0][2:], "runs": [], "rows": [], "notes": [], "netlists": None}
    corners = [corner["name"] for corner in config["corners"]]

    # Sort each line of the tool's output
    for number, line in enumerate(lines[1:], 2):
        where = f"{log}:{number}"
        if not line.strip():
            continue
        if line.startswith("note:"):
            result["notes"].append(line[5:].strip())
            continue
        match = _ROW.match(line)
        if match:
            result["rows"].append((match["name"], match["verdict"], match["detail"]))
            continue
        match = _TRAILER.match(line)
        if match:
            result["netlists"] = match["netlists"]
            continue
        match = _RUN.match(line)
        if not match or match["bench"] != bench:
            raise CrossingError(f"{where}: unexpected line {line.strip()!r}")
        if match["corner"] not in corners:
            raise CrossingError(f"{where}: corner {match['corner']} is not in the configuration")
        run = {"corner": match["corner"], "point": match["point"].strip(), "failure": None, "figures": {}}
        folder = runs / bench / "spec" / bench / (run["corner"] + match["point"].replace(" ", "_").replace("=", "_"))
        if _SHOWN.match(match["body"]):
            run["figures"] = read_figures(folder / "run.log")
            shown = [item.split("=")[0] for item in match["body"].split(" and ")[0].split(", ")]
            absent = [name for name in shown if name not in run["figures"]]
            if absent:
                raise CrossingError(f"{where}: {', '.join(absent)} printed by signoff but not in {folder / 'run.log'}")
        elif _FAILED.match(match["body"]):
            run["failure"] = match["body"]
        else:
            raise CrossingError(f"{where}: unreadable run result {match['body']!r}")
        result["runs"].append(run)

    # Check the netlists and that every crossing ran at the same points
    if result["netlists"] is None:
        raise CrossingError(f"{log}: no line names the netlists simulated")
    check_netlists(log, result["netlists"], config)
    points = []
    for run in result["runs"]:
        points += [run["point"]] if run["point"] not in points else []
    for corner in corners:
        for point in points:
            count = sum(1 for run in result["runs"] if (run["corner"], run["point"]) == (corner, point))
            if count != 1:
                raise CrossingError(f"{log}: {count} runs of {bench} at crossing {corner} {point}".rstrip())

    # Check that every run that worked printed every figure
    names = []
    for run in result["runs"]:
        names += [name for name in run["figures"] if name not in names]
    names += [figure for _, figure in config["rows"][bench] if figure not in names]
    for run in result["runs"]:
        if run["failure"] is None:
            missing = [name for name in names if name not in run["figures"]]
            if missing:
                raise CrossingError(f"{log}: {bench} at {run['corner']} {run['point']} has no {', '.join(missing)}")
    judged = [name for name, _, _ in result["rows"]]
    for name, _ in config["rows"][bench]:
        if name not in judged:
            raise CrossingError(f"{log}: row {name} was not judged")
    result["names"] = names
    result["runs"].sort(key=lambda run: corners.index(run["corner"]))
    return result


def cell(text):
    return str(text).replace("|", "\\|")


def table(header, rows):
    lines = ["| " + " | ".join(cell(item) for item in header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(item) for item in row) + " |" for row in rows]
    return lines


def passives(corner):
    if "res" not in corner:
        return "typical"
    return f"{corner['res']} R, {corner['cap']} C"


def render(config, results, revision):
    """The page as Markdown."""
    lines = [
        "# Corner crossings",
        "",
        "This page is generated by crossings/write_crossings.py from the output of `make crossings`. "
        "Edit the script or crossings/krias_crossings.toml and run `make crossings` again rather than editing the page.",
        "",
        "The sign-off corners pair the slow process with the cold end at 1.65 V and the fast process with the hot end "
        "at 1.95 V. The specification's ranges also allow the crossings below, so before the corners count as closed, "
        "the shortest bench of each block runs once at each of them. These runs are outside CI and outside "
        "`signoff run signoff/krias.toml`.",
        "",
    ]
    lines += table(["Crossing", "Process", "VIN", "Temperature", "Passives"], [
        [corner["name"], corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C", passives(corner)]
        for corner in config["corners"]
    ])
    lines += [
        "",
        f"Every figure on this page was {provenance(config)} by `make crossings` "
        f"on revision {revision}, with the configuration {config['name']}. The command of each bench is given with "
        "its table, and its decks and logs are left under build/crossings/.",
        "",
        "## Summary",
        "",
    ]
    summary = []
    for bench in config["benches"]:
        result = results[bench]
        failed = [f"{run['corner']} {run['point']}".strip() for run in result["runs"] if run["failure"]]
        missed = [name for name, verdict, _ in result["rows"] if not verdict.startswith("met")]
        summary.append([bench, len(result["runs"]), ", ".join(failed) or "none", ", ".join(missed) or "none"])
    lines += table(["Bench", "Runs", "Failed runs", "Rows not met"], summary)

    for bench in config["benches"]:
        result = results[bench]
        pointed = any(run["point"] for run in result["runs"])
        header = ["Crossing"] + (["Point"] if pointed else []) + ["Result"] + result["names"]
        rows = []
        repeated = False
        for run in result["runs"]:
            row = [run["corner"]] + ([run["point"]] if pointed else [])
            if run["failure"]:
                row += [f"failed ({run['failure']})"] + ["failed"] * len(result["names"])
            else:
                row.append("ran")
                for name in result["names"]:
                    values = run["figures"][name]
                    repeated = repeated or len(values) > 1
                    row.append(", ".join(f"{value:.5g}" for value in values))
            rows.append(row)
        lines += ["", f"## {bench}", "", f"Command: `{result['command']}`", ""]
        lines += table(header, rows)
        if repeated:
            lines += ["", "A figure that the deck prints more than once shows every value in print order."]
        if result["rows"]:
            lines += ["", "These rows were judged by signoff on the runs above:", ""]
            lines += table(["Row", "Verdict", "Detail"], [list(row) for row in result["rows"]])
        for note in result["notes"]:
            lines += ["", f"Note from signoff: {note}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the crossings page from the signoff sim runs.")
    parser.add_argument("config", type=pathlib.Path)
    parser.add_argument("runs", type=pathlib.Path, help="folder with BENCH.log and the --out folder of each bench")
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--revision", required=True)
    args = parser.parse_args(argv)

    try:
        config = read_config(args.config)
        results = {}
        for bench in config["benches"]:
            results[bench] = read_bench(args.runs, bench, config)
            failed = sum(1 for run in results[bench]["runs"] if run["failure"])
            print(f"crossings: read {bench}, {len(results[bench]['runs'])} runs, {failed} failed")
        text = render(config, results, args.revision)
    except (CrossingError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    args.output.write_text(text)
    print(f"crossings: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
