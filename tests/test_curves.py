"""Datasheet curves: known answers, missing runs and bad data."""

import importlib.util
import math
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from krias import curves

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "curves" / "plot_curves.py"
CASES = pathlib.Path(__file__).parent / "cases"

# The case files are written by tests/cases/curves_cases.py.
_spec = importlib.util.spec_from_file_location("curves_cases", CASES / "curves_cases.py")
curves_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(curves_cases)

COMPLEX_LOOP = {"loopgain": complex}


def read(name, scale, vectors, min_points=10):
    return curves.read_wrdata(CASES / name, scale, vectors, min_points)


def test_cases_are_current(tmp_path):
    curves_cases.main(tmp_path)
    for name in curves_cases.cases():
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


# reader

def test_reads_complex_columns_by_name():
    data = read("curves_loop.txt", "frequency", COMPLEX_LOOP)
    assert data["frequency"][0] == pytest.approx(10.0)
    assert data["loopgain"][0] == pytest.approx(curves_cases.loop_gain(10.0), rel=1e-9)


def test_reads_real_columns_in_order():
    data = read("curves_startup.txt", "time", {"v(vin)": float, "v(vout)": float})
    assert data["v(vin)"][-1] == pytest.approx(1.8)
    assert data["v(vout)"][-1] == pytest.approx(1.2, rel=1e-6)


@pytest.mark.parametrize("scale, vectors", [
    ("time", {"v(vout)": float, "v(vin)": float}),
    ("time", {"v(vin)": float}),
    ("frequency", {"v(vin)": float, "v(vout)": float}),
    ("time", {"v(vin)": complex, "v(vout)": float}),
])
def test_other_columns_fail(scale, vectors):
    with pytest.raises(curves.CurveError, match="has columns"):
        read("curves_startup.txt", scale, vectors)


def test_missing_file_fails(tmp_path):
    with pytest.raises(curves.CurveError, match="no data at"):
        curves.read_wrdata(tmp_path / "loop.txt", "frequency", COMPLEX_LOOP)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("")
    with pytest.raises(curves.CurveError, match="empty"):
        curves.read_wrdata(path, "frequency", COMPLEX_LOOP)


@pytest.mark.parametrize("damage", [
    lambda lines: lines[:40] + [lines[40].replace("e+", "e+e", 1)] + lines[41:],
    lambda lines: lines[:40] + [" ".join(lines[40].split()[:2])] + lines[41:],
    lambda lines: lines[:40] + [""] + lines[40:],
    lambda lines: lines[:40] + [lines[40] + " 0.0"] + lines[41:],
    lambda lines: lines[:40] + [lines[40].replace(lines[40].split()[1], "nan", 1)] + lines[41:],
])
def test_garbled_line_fails(tmp_path, damage):
    path = tmp_path / "loop.txt"
    path.write_text("\n".join(damage((CASES / "curves_loop.txt").read_text().splitlines())) + "\n")
    with pytest.raises(curves.CurveError, match="line 41"):
        curves.read_wrdata(path, "frequency", COMPLEX_LOOP)


def test_scale_out_of_order_fails(tmp_path):
    lines = (CASES / "curves_loop.txt").read_text().splitlines()
    path = tmp_path / "loop.txt"
    path.write_text("\n".join(lines + lines[1:5]) + "\n")
    with pytest.raises(curves.CurveError, match="does not rise"):
        curves.read_wrdata(path, "frequency", COMPLEX_LOOP)


def test_too_few_points_fail(tmp_path):
    lines = (CASES / "curves_loop.txt").read_text().splitlines()[:10]
    path = tmp_path / "loop.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(curves.CurveError, match="fewer than 10"):
        curves.read_wrdata(path, "frequency", COMPLEX_LOOP)


# loop gain

def test_crossover_and_margin_of_two_poles():
    data = read("curves_loop.txt", "frequency", COMPLEX_LOOP)
    crossings = curves.unity_crossings(data["frequency"], data["loopgain"])
    low, high = curves_cases.LOOP_POLES_HZ
    margin = 180 - math.degrees(math.atan(1e6 / low) + math.atan(1e6 / high))
    assert len(crossings) == 1
    assert crossings[0][0] == pytest.approx(1e6, rel=0.01)
    assert crossings[0][1] == pytest.approx(margin, abs=0.3)
    assert margin == pytest.approx(60.0, abs=0.01)


def test_lag_past_180_gives_a_negative_margin():
    # three poles at 1 kHz and a gain of 1000 cross at 9.95 kHz, 252.8 deg behind
    frequency = np.array(curves_cases.logarithmic(10.0, 6, 20))
    loopgain = 1000 / (1 + 1j * frequency / 1e3) ** 3
    crossover, margin = curves.worst_margin(frequency, loopgain)
    assert crossover == pytest.approx(1e3 * math.sqrt(99), rel=0.01)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(math.sqrt(99))), abs=0.5)


def test_worst_of_several_crossings_is_taken():
    # a dip below unity and back before the last crossing
    frequency = np.array(curves_cases.logarithmic(10.0, 6, 40))
    magnitude = np.where((frequency > 1e3) & (frequency < 3e3), 0.5, 2.0)
    magnitude[frequency >= 1e5] = 0.5
    phase = np.where(frequency < 2e4, -100.0, -150.0)
    crossings = curves.unity_crossings(frequency, magnitude * np.exp(1j * np.radians(phase)))
    assert len(crossings) == 3
    assert curves.worst_margin(frequency, magnitude * np.exp(1j * np.radians(phase)))[1] == pytest.approx(30.0)


def test_loop_without_crossing_fails():
    frequency = np.array(curves_cases.logarithmic(10.0, 3, 20))
    with pytest.raises(curves.CurveError, match="never crosses"):
        curves.worst_margin(frequency, 10 / (1 + 1j * frequency / 1e9))


def test_real_loop_gain_fails():
    frequency = np.array(curves_cases.logarithmic(10.0, 3, 20))
    with pytest.raises(curves.CurveError, match="complex"):
        curves.unity_crossings(frequency, 1e3 / frequency)


# supply rejection

@pytest.mark.parametrize("at", [1e4, 2.5e4, 1e6, 3.3e7])
def test_rejection_against_the_transfer(at):
    data = read("curves_psrr.txt", "frequency", {"v(vout)": complex})
    rejection = curves.rejection_db(data["v(vout)"])
    expected = -20 * math.log10(abs(curves_cases.supply_transfer(at)))
    assert curves.value_at(data["frequency"], rejection, at) == pytest.approx(expected, abs=0.05)


def test_rejection_values_are_known():
    data = read("curves_psrr.txt", "frequency", {"v(vout)": complex})
    rejection = curves.rejection_db(data["v(vout)"])
    assert curves.value_at(data["frequency"], rejection, 1e4) == pytest.approx(59.957, abs=0.01)
    assert curves.value_at(data["frequency"], rejection, 1e6) == pytest.approx(40.0, abs=0.01)


def test_point_outside_the_data_fails():
    data = read("curves_psrr.txt", "frequency", {"v(vout)": complex})
    with pytest.raises(curves.CurveError, match="outside"):
        curves.value_at(data["frequency"], curves.rejection_db(data["v(vout)"]), 1e9)


# noise

def test_noise_with_a_flicker_corner():
    data = read("curves_noise.txt", "frequency", {"onoise_spectrum": float})
    white, corner = curves_cases.NOISE_WHITE, curves_cases.NOISE_CORNER_HZ
    expected = white * math.sqrt((1e5 - 100) + corner * math.log(1000))
    total = curves.integrated_noise(data["frequency"], data["onoise_spectrum"], 100, 1e5)
    assert total == pytest.approx(expected, rel=0.002)
    assert expected == pytest.approx(6.536e-6, rel=1e-3)


@pytest.mark.parametrize("density, expected", [
    (lambda f: 10e-9 + 0 * f, 10e-9 * math.sqrt(1e5 - 150)),
    (lambda f: 1e-6 / np.sqrt(f), 1e-6 * math.sqrt(math.log(1e5 / 150))),
    (lambda f: 1e-12 * f, 1e-12 * math.sqrt((1e15 - 150 ** 3) / 3)),
])
def test_power_laws_are_exact_on_a_coarse_grid(density, expected):
    # two points a decade, band edges between points
    frequency = np.array(curves_cases.logarithmic(10.0, 5, 2))
    assert curves.integrated_noise(frequency, density(frequency), 150, 1e5) == pytest.approx(expected, rel=1e-9)


def test_noise_band_outside_the_data_fails():
    data = read("curves_noise.txt", "frequency", {"onoise_spectrum": float})
    with pytest.raises(curves.CurveError, match="not inside"):
        curves.integrated_noise(data["frequency"], data["onoise_spectrum"], 1, 1e5)


def test_zero_noise_density_fails():
    frequency = np.array(curves_cases.logarithmic(10.0, 5, 2))
    with pytest.raises(curves.CurveError, match="zero or negative"):
        curves.integrated_noise(frequency, 0 * frequency, 100, 1e5)


# load step and start-up

def test_load_step_figures():
    data = read("curves_loadstep.txt", "time", {"v(vout)": float, "@iload[current]": float})
    time, vout = data["time"], data["v(vout)"]
    heavy = curves.average(time, vout, 37e-6, 39.9e-6)
    assert heavy == pytest.approx(curves_cases.STEP_HEAVY_V, abs=1e-8)
    low = curves.extreme(time, vout, 20e-6, 39.9e-6, np.min)
    assert 1.2 - low == pytest.approx(curves_cases.STEP_DIP_V + 0.001, abs=1e-9)
    assert curves.settling_time(time, vout, 20e-6, 39.9e-6, heavy, 1e-3) == pytest.approx(
        curves_cases.STEP_TAU_S * math.log(100), rel=0.005)
    after = curves.average(time, vout, 57e-6, 60e-6)
    assert curves.settling_time(time, vout, 40e-6, 60e-6, after, 1e-3) == pytest.approx(8.75e-6, rel=0.005)


def test_average_is_time_weighted():
    time = np.array([0.0, 1.0, 3.0])
    assert curves.average(time, np.array([0.0, 1.0, 1.0]), 0, 3) == pytest.approx(2.5 / 3)


def test_startup_settling():
    data = read("curves_startup.txt", "time", {"v(vin)": float, "v(vout)": float})
    final = data["v(vout)"][-1]
    settle = curves.settling_time(data["time"], data["v(vout)"], 0, data["time"][-1], final, 0.01 * final)
    assert settle == pytest.approx(curves_cases.STARTUP_DELAY_S + curves_cases.STARTUP_TAU_S * math.log(100),
                                   rel=0.005)


def test_unsettled_end_fails():
    time = np.linspace(0, 1e-5, 11)
    with pytest.raises(curves.CurveError, match="still"):
        curves.settling_time(time, time * 1e5, 0, 1e-5, 0.5, 0.01)


def test_settled_from_the_start_gives_zero():
    time = np.linspace(0, 1e-5, 11)
    assert curves.settling_time(time, 1.2 + 0 * time, 0, 1e-5, 1.2, 1e-3) == 0.0


# trim

def test_trim_steps_and_span():
    data = read("curves_trim.txt", "code", {"vout_code": float}, min_points=16)
    steps, span = curves.trim_steps(data["code"], data["vout_code"])
    assert 1000 * steps.min() == pytest.approx(5.5, abs=1e-6)
    assert 1000 * steps.max() == pytest.approx(6.5, abs=1e-6)
    assert 1000 * span == pytest.approx(90.0, abs=1e-6)
    assert int(np.argmin(steps)) == 5


def test_trim_codes_out_of_order_fail():
    with pytest.raises(curves.CurveError, match="codes"):
        curves.trim_steps([0, 1, 3, 2], [1.0, 1.1, 1.2, 1.3])


# plot script on a tree of runs

RUNS = {
    "loadstep": [("tt", None, "loadstep.txt", "curves_loadstep.txt")],
    "psrr": [("tt", load, "psrr.txt", "curves_psrr.txt") for load in ("0.0", "0.01")],
    "loop": [("tt", load, "loop.txt", "curves_loop.txt") for load in ("0.0", "0.01")],
    "trimsweep": [(corner, None, "trim.txt", "curves_trim.txt") for corner in ("tt", "ss_cold", "ff_hot")],
    "startup": [("tt", load, "startup.txt", "curves_startup.txt") for load in ("0.0", "0.01")],
    "noise": [("tt", load, "noise.txt", "curves_noise.txt") for load in ("0.0", "0.01")],
}
CONDITIONS = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss, 1.65 V, -40 C", "ff_hot": "ff, 1.95 V, 85 C"}


def make_runs(tmp_path):
    runs = tmp_path / "runs"
    for bench, points in RUNS.items():
        for corner, load, name, case in points:
            folder = runs / bench / "spec" / bench / (corner if load is None else f"{corner}_iload_{load}")
            folder.mkdir(parents=True)
            (folder / "run.sp").write_text(f"* run at {CONDITIONS[corner]}\n.end\n")
            shutil.copy(CASES / "curves_cells.spice", folder / "cells.spice")
            (folder / "run.log").write_text("vout_v = 1.2\n")
            shutil.copy(CASES / case, folder / name)

    # the model's parameters, as its bench wrote them at tt
    folder = runs / "model" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "curves_model_parameters.json", folder / "parameters.json")
    return runs


def plot(runs, *extra):
    doc = runs.parent / "doc"
    doc.mkdir(exist_ok=True)
    done = subprocess.run([sys.executable, str(SCRIPT), str(runs), str(doc), *extra],
                          capture_output=True, text=True, cwd=ROOT, timeout=300)
    return done, doc


def quotes(stdout):
    return {line.split(":")[0].split()[1]: line for line in stdout.splitlines() if line.startswith("quote ")}


def test_plots_every_curve(tmp_path):
    done, doc = plot(make_runs(tmp_path), "--revision", "abc1234")
    assert done.returncode == 0, done.stderr
    names = sorted(path.name for path in doc.iterdir())
    assert names == sorted(f"curve_{name}.png" for name in ("loadstep", "psrr", "loop", "trim", "startup", "noise"))
    for path in doc.iterdir():
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 100_000

    lines = quotes(done.stdout)
    assert sorted(lines) == ["loadstep", "loop", "noise", "psrr", "startup", "trim"]
    for line in lines.values():
        assert "revision abc1234, extracted core, schematic bias, pass and control" in line
    assert "undershoot 101 mV and overshoot 81 mV" in lines["loadstep"]
    assert "within 1 mV 4.61 us after the step" in lines["loadstep"]
    assert re.search(r"phase margin 60\.\d deg at 1 MHz \(0 mA\)", lines["loop"])
    assert "60.0 dB at 10 kHz and 40.0 dB at 1 MHz (10 mA)" in lines["psrr"]
    assert "span 90.0 mV, steps 5.50 to 6.50 mV (ss_cold)" in lines["trim"]
    assert "14.9 us to 1.2000 V (0 mA)" in lines["startup"]
    assert "6.5 uV rms" in lines["noise"]
    assert "tt (1.8 V, 27 C)" in lines["noise"]
    assert f"read {tmp_path / 'runs'}" in done.stdout


@pytest.mark.parametrize("remove, message", [
    ("psrr/spec/psrr/tt_iload_0.01", "no run of psrr at tt, iload 0.01 A"),
    ("trimsweep/spec/trimsweep/ff_hot", "no run of trimsweep at ff_hot"),
    ("noise", "no runs of noise"),
    ("loop/spec/loop/tt_iload_0.0/loop.txt", "no data at"),
    ("startup/spec/startup/tt_iload_0.01/run.log", "holds no run.log"),
    ("loadstep/spec/loadstep/tt/cells.spice", "holds no cells.spice"),
    ("model/spec/model/tt/parameters.json", "no parameter file"),
])
def test_missing_run_or_file_fails(tmp_path, remove, message):
    runs = make_runs(tmp_path)
    target = runs / remove
    if target.is_dir():
        shutil.rmtree(target)
    else:
        target.unlink()
    done, _ = plot(runs, "--revision", "abc1234")
    assert done.returncode != 0
    assert message in done.stderr


def test_schematic_core_fails(tmp_path):
    runs = make_runs(tmp_path)
    cells = runs / "loop" / "spec" / "loop" / "tt_iload_0.01" / "cells.spice"
    cells.write_text(cells.read_text().replace("* krias_core, extracted by Magic", "* krias_core"))
    done, _ = plot(runs, "--revision", "abc1234")
    assert done.returncode != 0
    assert "does not hold the extracted krias_core" in done.stderr


def test_failed_operating_point_fails(tmp_path):
    runs = make_runs(tmp_path)
    log = runs / "noise" / "spec" / "noise" / "tt_iload_0.0" / "run.log"
    log.write_text("operating point check failed: vout 1.1 V, PB drive 0.3 V\n")
    done, _ = plot(runs, "--revision", "abc1234")
    assert done.returncode != 0
    assert "failed operating point check" in done.stderr


def test_garbled_data_fails(tmp_path):
    runs = make_runs(tmp_path)
    data = runs / "psrr" / "spec" / "psrr" / "tt_iload_0.0" / "psrr.txt"
    lines = data.read_text().splitlines()
    data.write_text("\n".join(lines[:20] + [lines[20][:25]] + lines[21:]) + "\n")
    done, _ = plot(runs, "--revision", "abc1234")
    assert done.returncode != 0
    assert "line 21" in done.stderr


def test_load_that_misses_the_step_fails(tmp_path):
    runs = make_runs(tmp_path)
    data = runs / "loadstep" / "spec" / "loadstep" / "tt" / "loadstep.txt"
    lines = data.read_text().splitlines()
    doubled = [lines[0]]
    for line in lines[1:]:
        time, vout, load = line.split()
        doubled.append(f"{time} {vout} {2 * float(load): .10e}")
    data.write_text("\n".join(doubled) + "\n")
    done, _ = plot(runs, "--revision", "abc1234")
    assert done.returncode != 0
    assert "load is 1 mA from 17 to 19.9 us, not 0.5 mA" in done.stderr


def test_revision_is_required(tmp_path):
    done, _ = plot(make_runs(tmp_path))
    assert done.returncode != 0
    assert "--revision" in done.stderr
