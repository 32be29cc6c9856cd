"""Loop controller fit."""

import math
import pathlib

import numpy as np

MIN_POINTS = 20
MIN_DECADES = 0.5

# largest |d ln K / d ln f| that still counts as flat
FLAT_SLOPE = 0.05

# Kp is allowed to creep, because the load-tracking shunt's gate follows pg
# and lifts Re C by up to 40% between 100 kHz and 2 MHz at mid loads
KP_FLAT_SLOPE = 0.15

# largest deviation of Ki, then of Kp, from its median across the band
SPREAD = 0.10
KP_SPREAD = 0.25

# least share of |C| that Re C and Im C must each hold
RESOLVED = 0.01


class LoopFitError(ValueError):
    """Controller data that give no trustworthy Kp and Ki."""


def read_controller(path):
    """Frequency in Hz and complex C(f) from an ngspice wrdata file of one complex vector."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LoopFitError(f"no controller data at {path}") from None

    rows = []
    lines = text.rstrip("\n").split("\n") if text.strip() else []
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            if len(words) != 3:
                raise ValueError
            row = [float(word) for word in words]
        except ValueError:
            raise LoopFitError(f"{path} line {number} is not 'frequency real imaginary': {line.strip()!r}") from None
        if not all(map(math.isfinite, row)):
            raise LoopFitError(f"{path} line {number} holds a non-finite value: {line.strip()!r}")
        rows.append(row)

    if len(rows) < MIN_POINTS:
        raise LoopFitError(f"{path} holds {len(rows)} points, fewer than {MIN_POINTS}")
    data = np.array(rows)
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopFitError(f"{path} has frequencies that are not positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2]


def _runs(mask):
    """(first, last) index of each run of True."""
    runs, start = [], None
    for index, value in enumerate(mask):
        if value and start is None:
            start = index
        if not value and start is not None:
            runs.append((start, index - 1))
            start = None
    if start is not None:
        runs.append((start, len(mask) - 1))
    return runs


def fit_pi(frequency, controller):
    """Kp in V/V, Ki in 1/us and the band (Hz) over which C(f) = Kp + Ki/(jw) holds.

    Both gains are positive when pg rises with VOUT. The pass device is a PMOS, so
    that is the polarity of negative feedback, and the opposite one is refused.
    """
    frequency = np.asarray(frequency, dtype=float)
    controller = np.asarray(controller, dtype=complex)
    if len(frequency) < MIN_POINTS:
        raise LoopFitError(f"{len(frequency)} points, fewer than {MIN_POINTS}")

    # local gains at each point
    omega = 2 * np.pi * frequency
    kp = controller.real
    ki = -omega * controller.imag

    # flat and resolved points of one sign
    magnitude = np.abs(controller)
    resolved = (np.abs(controller.real) >= RESOLVED * magnitude) & (np.abs(controller.imag) >= RESOLVED * magnitude)
    with np.errstate(divide="ignore", invalid="ignore"):
        log_f = np.log(frequency)
        slope_kp = np.gradient(np.log(np.abs(kp)), log_f)
        slope_ki = np.gradient(np.log(np.abs(ki)), log_f)
    flat = (np.abs(slope_kp) < KP_FLAT_SLOPE) & (np.abs(slope_ki) < FLAT_SLOPE)
    candidates = resolved & flat & (np.sign(kp) == np.sign(ki)) & (kp != 0)

    # widest run in decades
    runs = _runs(candidates)
    if not runs:
        raise LoopFitError("no PI band: Re C and -w Im C are nowhere flat together")
    first, last = max(runs, key=lambda run: math.log10(frequency[run[1]] / frequency[run[0]]))
    decades = math.log10(frequency[last] / frequency[first])
    if decades < MIN_DECADES:
        raise LoopFitError(f"no PI band: the widest flat stretch spans {decades:.2f} decades, "
                           f"less than {MIN_DECADES}")

    band = slice(first, last + 1)
    kp_band = float(np.median(kp[band]))
    ki_band = float(np.median(ki[band]))
    if kp_band < 0:
        raise LoopFitError(f"wrong polarity: pg falls as VOUT rises (Kp = {kp_band:.4g}, "
                           f"Ki = {ki_band * 1e-6:.4g}/us), which is positive feedback through the PMOS pass device")
    for name, values, median, spread in (("Kp", kp[band], kp_band, KP_SPREAD), ("Ki", ki[band], ki_band, SPREAD)):
        drift = float(np.max(np.abs(values / median - 1)))
        if drift > spread:
            raise LoopFitError(f"no PI band: {name} drifts by {100 * drift:.0f}% across "
                               f"{frequency[first]:.3g} to {frequency[last]:.3g} Hz")
    return kp_band, ki_band * 1e-6, (float(frequency[first]), float(frequency[last]))


def fit_file(path):
    """Kp, Ki in 1/us and the band in Hz from a wrdata file."""
    return fit_pi(*read_controller(path))
