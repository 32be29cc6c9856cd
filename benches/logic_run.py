#!/usr/bin/env python3
"""KRIAS logic bench"""

import os
import pathlib
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from krias import logic  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "krias_ctrl.sv"
SYNTH = ROOT / "rtl" / "synth.tcl"
NETLIST = ROOT / "build" / "rtl" / "krias_ctrl.v"
BENCHES = [
    ("function", "krias_ctrl_tb", False),
    ("reset", "krias_ctrl_reset_tb", True),
]
TIMEOUT_S = 120


def fail(message):
    raise SystemExit(f"logic bench: {message}")


def run(command, log, cwd, env=None):
    """Run one tool, keep its output in log, and fail on an error or a time-out."""
    header = " ".join(str(word) for word in command) + "\n"
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=cwd, env=env, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        log.write_text(header)
        fail(f"{command[0]} timed out after {TIMEOUT_S} s")
    log.write_text(header + result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"{command[0]} failed with status {result.returncode}, see {log.name}")
    return result


def netlist_is_stale():
    if not NETLIST.exists():
        return True
    built = NETLIST.stat().st_mtime
    return any(source.stat().st_mtime > built for source in (RTL, SYNTH))


workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
workdir.mkdir(parents=True, exist_ok=True)

# find the tools and the kit's cell models
for tool in ("iverilog", "vvp"):
    if shutil.which(tool) is None:
        fail(f"{tool} is not on PATH")
if "PDK_ROOT" not in os.environ:
    fail("PDK_ROOT is not set")
models = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
cell_models = [models / "primitives.v", models / "sky130_fd_sc_hd.v"]
for path in cell_models:
    if not path.exists():
        fail(f"no cell models at {path}")

# remake the mapped netlist when the RTL or the script is newer
# TMPDIR is set short because abc hangs where it is long.
if netlist_is_stale():
    if shutil.which("yosys") is None:
        fail(f"{NETLIST.relative_to(ROOT)} must be remade, and yosys is not on PATH")
    print("logic bench: mapping rtl/krias_ctrl.sv to kit cells", flush=True)
    run(["yosys", "-q", "-c", str(SYNTH)], workdir / "synth.log", ROOT, dict(os.environ, TMPDIR="/tmp"))
    if netlist_is_stale():
        fail(f"yosys did not write {NETLIST.relative_to(ROOT)}, see synth.log")

# The functional cell models hold no gate delays. UNIT_DELAY is defined only
# because the flip-flop models in the same file refer to it.
views = [
    ("rtl", [], [RTL]),
    ("netlist", ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"], [NETLIST, *cell_models]),
]

# compile and run each testbench on each view
failures = 0
unknown_outputs = 0
for view, defines, sources in views:
    for kind, top, reset in BENCHES:
        name = f"{kind}_{view}"
        image = workdir / f"{name}.vvp"
        run(["iverilog", "-g2012", *defines, "-s", top, "-o", str(image),
             str(ROOT / "benches" / "logic" / f"{top}.sv"), *map(str, sources)],
            workdir / f"{name}_compile.log", workdir)
        result = run(["vvp", "-n", str(image)], workdir / f"{name}.log", workdir)
        if result.stderr.strip():
            fail(f"vvp wrote to stderr on the {kind} testbench, see {name}.log")
        try:
            counts = logic.read_result(result.stdout, top, reset)
        except logic.LogicError as error:
            fail(f"{error}, see {name}.log")
        failures += counts.failures
        if reset:
            unknown_outputs += counts.unknown_outputs
            print(f"logic bench: {kind} testbench on the {view}, {counts.checks} checks, {counts.failures} failures, "
                  f"{counts.unknown_outputs} unknown outputs", flush=True)
        else:
            print(f"logic bench: {kind} testbench on the {view}, {counts.checks} checks, {counts.failures} failures",
                  flush=True)

print(f"failures = {failures}")
print(f"unknown_outputs = {unknown_outputs}")
