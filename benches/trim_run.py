#!/usr/bin/env python3
"""KRIAS trim bench: measure, trim, re-run the supply, load and temperature corners."""

import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from krias import points, trim  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONDITIONS = trim.CONDITIONS

DUT = """
* supply, reference and pins
Vin vin 0 pwl(0 0 10u 1.8)
Vref vref_src 0 {vref}
Rref vref_src vref {rref}
Ren vin en 10k
Vtrim3 trim3_src 0 {b3}
Vtrim2 trim2_src 0 {b2}
Vtrim1 trim1_src 0 {b1}
Vtrim0 trim0_src 0 {b0}
Rtrim3 trim3_src trim3 10k
Rtrim2 trim2_src trim2 10k
Rtrim1 trim1_src trim1 10k
Rtrim0 trim0_src trim0 10k
.include {ldo}
Xldo vin 0 vout vref en trim3 trim2 trim1 trim0 krias_ldo
Iload vout 0 {load}
"""


def deck(title, code, load, control):
    bits = [1.8 * ((code >> shift) & 1) for shift in (3, 2, 1, 0)]
    return "\n".join([
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        DUT.format(vref=os.environ.get("SIGNOFF_VREF", "0.6"), rref=os.environ.get("SIGNOFF_RREF", "10000"),
                   b3=bits[0], b2=bits[1], b1=bits[2], b0=bits[3], ldo=ROOT / "circuits" / "krias_ldo.spice",
                   load=load),
        ".control", "set num_threads=1", control, ".endc", ".end", ""])


def run(name, text):
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    path = workdir / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=workdir)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"trim bench: ngspice failed on {name}, see {name}.log")
    return result.stdout


# measure at 27 C, 1.8 V and 1 mA from a cold start
print("trim bench: measuring at the default code", flush=True)
measure = run("measure", deck("KRIAS trim measurement", trim.DEFAULT_CODE, 1e-3, """
option temp=27 method=gear
tran 20n 60u 0 50n
let drive = v(vin)[length(v(vin)) - 1] - v(xldo.pb)[length(v(vin)) - 1]
let vfinal = v(vout)[length(v(vout)) - 1]
echo "pb_drive = $&drive"
echo "vout_v = $&vfinal"
"""))
drive = trim.read_measurement(measure, "pb_drive")
if drive < 0.5:
    raise SystemExit(f"trim bench: bias not running after start-up (PB drive {drive:.3f} V)")
vout_measured = trim.read_measurement(measure)
print(f"untrimmed_err_mv = {1000 * (vout_measured - trim.TARGET_V):.4f}", flush=True)

# trim, then every condition as a checked operating point
# A part that the trim cannot correct is rejected by the procedure. The bench
# still runs it at the nearest end code, so the row shows how far it misses.
try:
    code = trim.choose_code(vout_measured)
    print("trim_rejected = 0")
except trim.TrimError as error:
    print(f"trim bench: part rejected, {error}", flush=True)
    print("trim_rejected = 1")
    code, _ = trim.nearest_code(vout_measured)
print(f"trim bench: code {code}", flush=True)
steps = []
for index, (vin, load, temp) in enumerate(CONDITIONS):
    steps += [f"option temp={temp}", f"alter vin dc = {vin}", f"alter iload dc = {load}", "op",
              f"let drive = v(vin) - v(xldo.pb)", f'echo "point {index} drive = $&drive"',
              f'echo "point {index} vout = $&v(vout)"']
check = run("corners", deck("KRIAS trimmed corners", code, 0.0, "\n".join(steps)))

try:
    results = points.read_points(check, len(CONDITIONS))
except points.PointError as error:
    raise SystemExit(f"trim bench: {error}")
errors = points.output_errors_mv(results, trim.TARGET_V)
for index, (vin, load, temp) in enumerate(CONDITIONS):
    if results[index]["drive"] < 0.5:
        raise SystemExit(f"trim bench: bias not running at {vin} V, {load * 1e3:g} mA, {temp} C")
    print(f"trim bench: {vin} V, {load * 1e3:g} mA, {temp} C gives {errors[index]:+.2f} mV", flush=True)
    print(f"trimmed_err_mv = {errors[index]:.4f}")
