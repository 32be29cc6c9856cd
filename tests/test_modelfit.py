"""Block parameters from run data: known answers and bad input."""

import math

import numpy as np
import pytest

from krias import model, modelfit

CONTROLLER = {"gm1": 48e-6, "nck1": 7.4e-12, "rk_over_n": 12e3, "a0": 4e4, "a2": 80.0, "f2_hz": 5e4,
              "e0": 1.3e-3, "fe_hz": 8e4, "fp_hz": 4e5}
FREQUENCY = np.logspace(1, 8, 141)


def write_complex(path, *vectors):
    names = " ".join(f"v{k} v{k}" for k in range(len(vectors)))
    lines = [f"frequency {names}"]
    for k, f in enumerate(FREQUENCY):
        words = [f"{f:.10e}"] + [f"{part:.10e}" for vector in vectors for part in (vector[k].real, vector[k].imag)]
        lines.append(" ".join(words))
    path.write_text("\n".join(lines) + "\n")


def write_runs(folder, controller, tag="10mA"):
    """Drive and supply runs of a controller that follows the model's own equations."""
    s = 2j * math.pi * FREQUENCY
    gain = model.controller_gain(s, controller)
    inn = np.ones_like(s)
    pg = gain * inn
    fold = -model.eaf_admittance(s, controller) * pg
    n1 = -pg / model.stage2_gain(s, controller)
    fb = -0.5 * pg
    write_complex(folder / f"drive_{tag}.txt", pg, inn, fold, n1, fb)
    pg_supply = 1 - gain * model.supply_error(s, controller)
    write_complex(folder / f"supply_{tag}.txt", pg_supply, np.ones_like(s), fold, n1)


def test_controller_parameters_come_back(tmp_path):
    write_runs(tmp_path, CONTROLLER)
    fitted = modelfit.fit_controller(tmp_path, "10mA")
    for key, value in CONTROLLER.items():
        assert fitted[key] == pytest.approx(value, rel=0.02), key


def test_doubled_capacitor_is_seen(tmp_path):
    doubled = dict(CONTROLLER, nck1=2 * CONTROLLER["nck1"])
    write_runs(tmp_path, doubled)
    assert modelfit.fit_controller(tmp_path, "10mA")["nck1"] == pytest.approx(14.8e-12, rel=0.02)


def test_missing_supply_run_fails(tmp_path):
    write_runs(tmp_path, CONTROLLER)
    (tmp_path / "supply_10mA.txt").unlink()
    with pytest.raises(modelfit.FitError, match="no run data"):
        modelfit.fit_controller(tmp_path, "10mA")


def test_garbled_run_data_fails(tmp_path):
    write_runs(tmp_path, CONTROLLER)
    path = tmp_path / "drive_10mA.txt"
    lines = path.read_text().split("\n")
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(modelfit.FitError, match="not numbers"):
        modelfit.fit_controller(tmp_path, "10mA")


def test_short_row_fails(tmp_path):
    write_runs(tmp_path, CONTROLLER)
    path = tmp_path / "drive_10mA.txt"
    lines = path.read_text().split("\n")
    lines[7] = " ".join(lines[7].split()[:-2])
    path.write_text("\n".join(lines))
    with pytest.raises(modelfit.FitError, match="does not hold"):
        modelfit.fit_controller(tmp_path, "10mA")


def test_inverted_controller_is_refused(tmp_path):
    # a supply error of the other sign reads as a negative e0
    write_runs(tmp_path, dict(CONTROLLER, e0=-1.3e-3))
    with pytest.raises(modelfit.FitError, match="supply error"):
        modelfit.fit_controller(tmp_path, "10mA")


def test_transistor_crossover_of_an_integrator(tmp_path):
    # T = 1 MHz / (j f), crossing at 1 MHz with 90 degrees
    s = 2j * math.pi * FREQUENCY
    loop = 2 * math.pi * 1e6 / s
    write_complex(tmp_path / "drive_0mA.txt", loop, np.ones_like(s), loop, loop, -loop)
    fc, margin = modelfit.transistor_crossover(tmp_path, "0mA")
    assert fc == pytest.approx(1e6, rel=0.01)
    assert margin == pytest.approx(90, abs=0.5)


# Pass block

def write_pass(folder, gmp_scale=1.0):
    gate = np.arange(0, 1.8001, 0.002)
    current = 0.06 * gmp_scale * np.exp(-gate / 0.12) - 40e-6
    write_real(folder / "sweep_base.txt", gate, current, 0.6 + 0 * gate)
    write_real(folder / "sweep_vout.txt", gate, current - 0.01 * 2e-3)
    write_real(folder / "sweep_vin.txt", gate, current + 0.01 * 0.06)
    frequency = np.logspace(3, 9, 121)
    s = 2j * math.pi * frequency
    fb = 8.7e3 / (1 + s * 8.7e3 * 240e-15)
    write_complex_at(folder / "fb.txt", frequency, fb)
    frequency = np.logspace(3, 8, 101)
    s = 2j * math.pi * frequency
    write_complex_at(folder / "vout.txt", frequency, -(40e-6 + s * 200e-12))
    return gate, current


def write_real(path, scale, *vectors):
    lines = ["v-sweep " + " ".join(f"v{k}" for k in range(len(vectors)))]
    for k, value in enumerate(scale):
        lines.append(" ".join([f"{value:.10e}"] + [f"{vector[k]:.10e}" for vector in vectors]))
    path.write_text("\n".join(lines) + "\n")


def write_complex_at(path, frequency, vector):
    lines = ["frequency v v"] + [f"{f:.10e} {v.real:.10e} {v.imag:.10e}" for f, v in zip(frequency, vector)]
    path.write_text("\n".join(lines) + "\n")


def test_pass_parameters_come_back(tmp_path):
    write_pass(tmp_path)
    results = modelfit.fit_pass(tmp_path, 0.5, {"0mA": 0.0, "10mA": 10e-3})
    at_load = results["10mA"]
    # 0.06 exp(-v/0.12) = 10.04 mA, where gmp = 10.04 mA / 0.12 V
    assert at_load["vpg"] == pytest.approx(-0.12 * math.log(10.04e-3 / 0.06), abs=1e-3)
    assert at_load["gmp"] == pytest.approx(10.04e-3 / 0.12, rel=0.01)
    assert at_load["g_out"] == pytest.approx(2e-3, rel=0.01)
    assert at_load["g_in"] == pytest.approx(0.06, rel=0.01)
    assert at_load["rfb"] == pytest.approx(8.7e3, rel=0.01)
    assert at_load["cfb"] == pytest.approx(240e-15, rel=0.02)
    assert at_load["cout"] == pytest.approx(200e-12, rel=0.01)
    assert at_load["rdiv"] == pytest.approx(1.2 / 40e-6, rel=0.01)
    assert results["0mA"]["gmp"] == pytest.approx(40e-6 / 0.12, rel=0.02)


def test_pass_current_that_rises_with_the_gate_is_refused(tmp_path):
    gate, current = write_pass(tmp_path)
    write_real(tmp_path / "sweep_base.txt", gate, current[::-1], 0.6 + 0 * gate)
    with pytest.raises(modelfit.FitError, match="does not fall"):
        modelfit.fit_pass(tmp_path, 0.5, {"10mA": 10e-3})


def test_load_beyond_the_sweep_is_refused(tmp_path):
    write_pass(tmp_path, gmp_scale=0.1)
    with pytest.raises(modelfit.FitError, match="never passes"):
        modelfit.fit_pass(tmp_path, 0.5, {"10mA": 10e-3})


# Mismatch

def copies(mean, sigma):
    pattern = np.array([-1.5, -1.0, -0.5, 0.0, 0.0, 0.5, 1.0, 1.5] * 3)
    pattern = pattern / np.std(pattern, ddof=1)
    return mean * (1 + sigma * pattern)


def copy_set(vsg_rise=0.0):
    return {"vsg": copies(0.5, 0.004) + vsg_rise, "tail": copies(6e-6, 0.015), "sink": copies(18e-6, 0.004),
            "mirror": copies(12e-6, 0.012), "mk": copies(4e-6, 0.028), "return": copies(4e-6, 0.006),
            "unit": copies(1.6e-4, 0.024), "rdeg": 24e3}


def test_mismatch_spreads_come_back():
    first, at_mean = copy_set(), copy_set()
    stepped = copy_set(vsg_rise=3e-3)
    fitted = modelfit.fit_mismatch(first, at_mean, stepped, 48e-6)
    assert fitted["sigma_vt_pair"] == pytest.approx(0.002, rel=1e-6)
    assert fitted["sigma_tail"] == pytest.approx(0.015, rel=1e-6)
    assert fitted["sigma_mk"] == pytest.approx(0.028, rel=1e-6)
    assert fitted["sigma_unit"] == pytest.approx(0.024, rel=1e-6)
    assert fitted["gm_pair"] == pytest.approx(0.05 * 6e-6 / 3e-3)
    assert fitted["i_mirror"] == pytest.approx(12e-6)


def test_too_few_copies_fail():
    first = copy_set()
    first["tail"] = first["tail"][:4]
    with pytest.raises(modelfit.FitError, match="copies"):
        modelfit.fit_mismatch(first, copy_set(), copy_set(vsg_rise=3e-3), 48e-6)


def test_pair_that_does_not_rise_fails():
    with pytest.raises(modelfit.FitError, match="does not rise"):
        modelfit.fit_mismatch(copy_set(), copy_set(), copy_set(vsg_rise=-3e-3), 48e-6)


# Echoed values

def test_read_value_finds_one_line():
    assert modelfit.read_value("psrr 10mA = 50.25\nother = 1\n", "psrr 10mA") == 50.25


@pytest.mark.parametrize("text", ["", "psrr 10mA = \n", "psrr 10mA = 1\npsrr 10mA = 2\n", "psrr 10mA = nan\n"])
def test_read_value_refuses_missing_repeated_or_garbled(text):
    with pytest.raises(modelfit.FitError):
        modelfit.read_value(text, "psrr 10mA")
