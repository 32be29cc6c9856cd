"""Loop controller fit: known answers and bad input."""

import importlib.util
import math
import pathlib

import pytest

from krias import loopfit

CASES = pathlib.Path(__file__).parent / "cases"

# The case files are written by tests/cases/loop_cases.py.
_spec = importlib.util.spec_from_file_location("loop_cases", CASES / "loop_cases.py")
loop_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop_cases)


def fit(name):
    kp, ki_per_us, _ = loopfit.fit_file(CASES / name)
    return kp, ki_per_us


def test_cases_are_current(tmp_path):
    loop_cases.main(tmp_path)
    for name in loop_cases.CASES:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


@pytest.mark.parametrize("name, kp, ki_per_us", [
    ("loop_pi.txt", 0.4, 3.0),
    ("loop_pi_high_kp.txt", 3.0, 0.4),
])
def test_known_answer(name, kp, ki_per_us):
    # a 3% window still catches a factor of 2, a swap of Re and Im, and Hz taken as rad/s
    assert fit(name) == pytest.approx((kp, ki_per_us), rel=0.03)


@pytest.mark.parametrize("name, kp, ki_per_us", [
    ("loop_wider_above.txt", 0.8, 6.0),
    ("loop_wider_below.txt", 0.4, 3.0),
])
def test_wider_band_wins_in_either_order(name, kp, ki_per_us):
    assert fit(name) == pytest.approx((kp, ki_per_us), rel=0.03)


def test_creeping_kp_is_read_inside_its_range():
    # Kp rises from 0.4 to 0.54 between 60 kHz and 2 MHz, as it does with the load-tracking shunt,
    # and no half decade is flat enough for a fixed Kp
    kp, ki_per_us = fit("loop_kp_creep.txt")
    assert 0.4 <= kp <= 0.54
    assert ki_per_us == pytest.approx(3.0, rel=0.03)


def test_band_lies_around_zero():
    _, _, (low, high) = loopfit.fit_file(CASES / "loop_pi.txt")
    zero_hz = 3e6 / 0.4 / (2 * math.pi)
    assert low < zero_hz < high


def test_reads_ngspice_columns(tmp_path):
    path = tmp_path / "controller.txt"
    path.write_text((CASES / "loop_pi.txt").read_text())
    frequency, controller = loopfit.read_controller(path)
    assert frequency[0] == pytest.approx(10.0)
    assert controller[0].imag < 0 < controller[0].real


def test_missing_file_fails(tmp_path):
    with pytest.raises(loopfit.LoopFitError, match="no controller data"):
        loopfit.fit_file(tmp_path / "controller.txt")


@pytest.mark.parametrize("damage", [
    lambda lines: lines[:40] + [lines[40].replace("e+", "e+e", 1)] + lines[41:],
    lambda lines: lines[:40] + [" ".join(lines[40].split()[:2])] + lines[41:],
    lambda lines: lines[:40] + [""] + lines[40:],
    lambda lines: lines[:40] + [lines[40] + " 0.0"] + lines[41:],
    lambda lines: lines[:40] + [lines[40].replace(lines[40].split()[1], "nan", 1)] + lines[41:],
])
def test_garbled_line_fails(tmp_path, damage):
    path = tmp_path / "controller.txt"
    path.write_text("\n".join(damage((CASES / "loop_pi.txt").read_text().splitlines())) + "\n")
    with pytest.raises(loopfit.LoopFitError, match="line 41"):
        loopfit.fit_file(path)


def test_frequencies_out_of_order_fail(tmp_path):
    lines = (CASES / "loop_pi.txt").read_text().splitlines()
    path = tmp_path / "controller.txt"
    path.write_text("\n".join(lines + lines[:5]) + "\n")
    with pytest.raises(loopfit.LoopFitError, match="rising"):
        loopfit.fit_file(path)


@pytest.mark.parametrize("count", [0, 1, loopfit.MIN_POINTS - 1])
def test_too_few_points_fail(tmp_path, count):
    lines = (CASES / "loop_pi.txt").read_text().splitlines()[60:60 + count]
    path = tmp_path / "controller.txt"
    path.write_text("".join(line + "\n" for line in lines))
    with pytest.raises(loopfit.LoopFitError, match="fewer than"):
        loopfit.fit_file(path)


def test_wrong_polarity_fails():
    with pytest.raises(loopfit.LoopFitError, match="wrong polarity"):
        fit("loop_inverted.txt")


@pytest.mark.parametrize("name", ["loop_pure_p.txt", "loop_pure_i.txt"])
def test_no_band_fails(name):
    with pytest.raises(loopfit.LoopFitError, match="no PI band"):
        fit(name)


@pytest.mark.parametrize("kp, ki_per_us", [(0.4, 0.0), (0.0, 3.0)])
def test_ideal_pure_terms_fail(kp, ki_per_us):
    frequency = [10 * 10 ** (index / 20) for index in range(161)]
    controller = [loop_cases.pi(kp, ki_per_us, leak=False, poles=False)(2j * math.pi * f) for f in frequency]
    with pytest.raises(loopfit.LoopFitError, match="no PI band"):
        loopfit.fit_pi(frequency, controller)


def test_narrow_band_fails():
    frequency, controller = loopfit.read_controller(CASES / "loop_pi.txt")
    band = (frequency > 100e3) & (frequency < 200e3)
    controller = controller.copy()
    controller[~band] = 0.4
    with pytest.raises(loopfit.LoopFitError, match="no PI band"):
        loopfit.fit_pi(frequency, controller)
