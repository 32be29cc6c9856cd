"""Block parameters of the KRIAS model from ngspice runs."""

import math
import pathlib
import re

import numpy as np

from krias import model

# bands over which each parameter is read, in Hz
INTEGRATOR_BAND = (1e3, 1e4)
SUPPLY_BAND = (100.0, 1e3)
SUPPLY_ZERO_BAND = (300.0, 3e3)
SUPPLY_POLE_HZ = 1e6

# pole placed where the supply error shows none by SUPPLY_POLE_HZ
NO_POLE_HZ = 1e12
SUPPLY_ITERATIONS = 30
CAPACITANCE_BAND = (1e4, 1e6)
FB_POLE_BAND = (1e6, 1e8)

# share of the low-frequency gain between which the pg pole is read
POLE_WINDOW = (0.3, 0.9)

# largest rise of the pass current between sweep points that counts as solver noise, in A
SWEEP_NOISE = 1e-9

# least number of points in a band
MIN_POINTS = 3

_VALUE = r"^\s*{name}\s*=\s*(\S+)\s*$"


class FitError(ValueError):
    """Run data from which a block parameter cannot be read."""


def read_value(text, name):
    """The number that a run echoed as 'name = value'."""
    matches = re.findall(_VALUE.format(name=re.escape(name)), text, re.MULTILINE)
    if len(matches) != 1:
        raise FitError(f"expected one '{name} = value' line, found {len(matches)}")
    try:
        value = float(matches[0])
    except ValueError:
        raise FitError(f"'{name}' is not a number: {matches[0]!r}") from None
    if not math.isfinite(value):
        raise FitError(f"'{name}' is not finite: {matches[0]!r}")
    return value


def read_wrdata(path, vectors, complex_values):
    """Scale and vectors of an ngspice wrdata file with one scale and a header line."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().strip().split("\n")
    except FileNotFoundError:
        raise FitError(f"no run data at {path}") from None
    columns = 1 + vectors * (2 if complex_values else 1)
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise FitError(f"{path} line {number} is not numbers: {line.strip()!r}") from None
        if len(row) != columns or not all(map(math.isfinite, row)):
            raise FitError(f"{path} line {number} does not hold {columns} finite values")
        rows.append(row)
    if len(rows) < 2 * MIN_POINTS:
        raise FitError(f"{path} holds {len(rows)} points")
    data = np.array(rows)
    scale = data[:, 0]
    if complex_values:
        values = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(vectors)]
    else:
        values = [data[:, 1 + k] for k in range(vectors)]
    return scale, values


def band_median(frequency, values, band, what):
    """Median of values over a frequency band, refused where the band is too thin."""
    mask = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    if mask.sum() < MIN_POINTS:
        raise FitError(f"{what}: fewer than {MIN_POINTS} points between {band[0]:g} and {band[1]:g} Hz")
    result = float(np.median(np.asarray(values)[mask]))
    if not math.isfinite(result):
        raise FitError(f"{what}: not finite")
    return result


def positive(value, what):
    if not (math.isfinite(value) and value > 0):
        raise FitError(f"{what} comes out as {value:.4g}, not a positive number")
    return value


def fit_controller(folder, tag):
    """gm1, N Ck1, Rk/N, A0, A2 with its pole and the supply error of the controller at one load.

    The drive run excites INN with the outer loop open, the supply run excites VIN.
    Y = -I(FOLD)/pg is the EAF admittance, Gc = pg/INN the controller, and
    e = (1 - pg/VIN)/Gc the share of VIN referred to the input.
    """
    folder = pathlib.Path(folder)
    frequency, (pg, inn, fold, n1, _) = read_wrdata(folder / f"drive_{tag}.txt", 5, True)
    supply_frequency, (pg_s, vin_s, _, _) = read_wrdata(folder / f"supply_{tag}.txt", 4, True)
    if len(supply_frequency) != len(frequency) or np.any(supply_frequency != frequency):
        raise FitError(f"drive and supply runs at {tag} have different frequencies")
    omega = 2 * math.pi * frequency

    gain = pg / inn
    admittance = -fold / pg
    impedance = 1 / admittance
    stage2 = -pg / n1
    error = (1 - pg_s / vin_s) / gain

    gm1 = band_median(frequency, (gain * admittance).real, INTEGRATOR_BAND, "gm1")
    nck1 = 1 / band_median(frequency, -omega * impedance.imag, INTEGRATOR_BAND, "1/(N Ck1)")
    rk_over_n = band_median(frequency, impedance.real, CAPACITANCE_BAND, "Rk/N")

    a0 = 1 / (1 / gain[0]).real
    a2 = abs(stage2[0])
    window = (np.abs(stage2) > POLE_WINDOW[0] * a2) & (np.abs(stage2) < POLE_WINDOW[1] * a2)
    if window.sum() < MIN_POINTS:
        raise FitError(f"the pg pole at {tag} is not resolved")
    inverse = 1 / stage2[window]
    f2 = float(np.median(frequency[window] * inverse.real / inverse.imag))

    e0 = band_median(frequency, error.real, SUPPLY_BAND, "supply error")
    apparent = band_median(frequency, frequency * error.real / error.imag, SUPPLY_ZERO_BAND, "supply zero")
    positive(apparent, "supply zero")

    # the pole that holds |e| at SUPPLY_POLE_HZ under the zero's rise
    # The low band sees the zero and the pole together, as 1/fe - 1/fp, so the two are found in turn.
    ratio = float(np.interp(math.log(SUPPLY_POLE_HZ), np.log(frequency), np.abs(error))) / e0
    zero, pole = apparent, NO_POLE_HZ
    for _ in range(SUPPLY_ITERATIONS):
        rise = (1 + (SUPPLY_POLE_HZ / zero) ** 2) / ratio ** 2 - 1
        pole = SUPPLY_POLE_HZ / math.sqrt(rise) if rise > 0 else NO_POLE_HZ
        zero = 1 / (1 / apparent + 1 / pole)

    return {
        "gm1": positive(gm1, "gm1"), "nck1": positive(nck1, "N Ck1"), "rk_over_n": positive(rk_over_n, "Rk/N"),
        "a0": positive(a0, "A0"), "a2": positive(a2, "A2"), "f2_hz": positive(f2, "pg pole"),
        "e0": positive(e0, "supply error"), "fe_hz": positive(zero, "supply zero"),
        "fp_hz": positive(pole, "supply pole"),
    }


def transistor_crossover(folder, tag):
    """First unity crossing (Hz) and phase margin (deg) of FB/INN in the controller run.

    INN is a gate behind a 1 F coupling capacitor, so the voltage ratio is the loop gain.
    """
    frequency, (_, inn, _, _, fb) = read_wrdata(pathlib.Path(folder) / f"drive_{tag}.txt", 5, True)
    try:
        return model.first_crossing(frequency, -fb / inn)
    except model.ModelError as error:
        raise FitError(f"at {tag}, {error}") from None


def crossing(scale, values, target):
    """Scale value where values, falling, pass target."""
    below = np.nonzero(values <= target)[0]
    if len(below) == 0 or below[0] == 0:
        raise FitError(f"the sweep never passes {target:.4g}")
    k = below[0]
    return float(np.interp(target, [values[k], values[k - 1]], [scale[k], scale[k - 1]]))


def fit_pass(folder, beta, loads):
    """gmp, g_in, g_out, Cout, the divider and the FB node of the pass block at each load.

    The gate sweeps hold VOUT at 1.2 V; i(vhold) is then the load that the pass
    device carries beyond its own divider.
    """
    folder = pathlib.Path(folder)
    gate, (current, _) = read_wrdata(folder / "sweep_base.txt", 2, False)
    gate_out, (current_out,) = read_wrdata(folder / "sweep_vout.txt", 1, False)
    gate_in, (current_in,) = read_wrdata(folder / "sweep_vin.txt", 1, False)
    if len(gate_out) != len(gate) or len(gate_in) != len(gate):
        raise FitError("the gate sweeps have different points")
    if np.any(np.diff(current) > SWEEP_NOISE):
        raise FitError("the pass current does not fall as the gate rises")

    frequency, (fb,) = read_wrdata(folder / "fb.txt", 1, True)
    rfb = positive(float(fb[0].real), "FB resistance")
    cfb = band_median(frequency, (1 / fb).imag / (2 * math.pi * frequency), FB_POLE_BAND, "FB capacitance")
    frequency_out, (source,) = read_wrdata(folder / "vout.txt", 1, True)
    cout = band_median(frequency_out, (-source).imag / (2 * math.pi * frequency_out), CAPACITANCE_BAND, "Cout")
    rdiv = 1.2 / positive(-float(current[-1]), "divider current")

    step = np.gradient(current, gate)
    results = {}
    for tag, load in loads.items():
        vpg = crossing(gate, current, load)
        results[tag] = {
            "vpg": vpg,
            "gmp": positive(-float(np.interp(vpg, gate, step)), f"gmp at {tag}"),
            "g_out": positive(float(np.interp(vpg, gate, current - current_out)) / 0.01, f"g_out at {tag}"),
            "g_in": positive(float(np.interp(vpg, gate, current_in - current)) / 0.01, f"g_in at {tag}"),
            "cout": positive(cout, "Cout"), "beta": positive(beta, "beta"), "rdiv": rdiv,
            "rfb": rfb, "cfb": positive(cfb, "FB capacitance"),
        }
    return results


# Mismatch

# relative step of the pair current for the gm of one pair device
GM_STEP = 0.05

# least number of copies for a spread
MIN_COPIES = 8


def spread(values, what):
    """Relative standard deviation of copies of one device."""
    values = np.asarray(values, dtype=float)
    if len(values) < MIN_COPIES or not np.all(np.isfinite(values)) or values.mean() <= 0:
        raise FitError(f"{what}: {len(values)} copies do not give a spread")
    return float(np.std(values, ddof=1) / values.mean())


def fit_mismatch(first, at_mean, stepped, gm1):
    """Means and spreads of the device copies, with gm1 of the controller."""
    tail = float(first["tail"].mean())
    sink = float(first["sink"].mean())
    if not 0 < tail < sink:
        raise FitError(f"the tail current {tail:.3g} A does not lie below the sink current {sink:.3g} A")
    rise = float(np.mean(stepped["vsg"] - at_mean["vsg"]))
    if rise <= 0:
        raise FitError("the pair copies' VSG does not rise with their current")
    return {
        "gm1": positive(gm1, "gm1"),
        "gm_pair": GM_STEP * tail / rise,
        "sigma_vt_pair": float(np.std(at_mean["vsg"], ddof=1)),
        "i_tail": tail, "i_sink": sink, "i_mirror": sink - tail,
        "i_eaf": positive(float(first["return"].mean()), "return sink current"),
        "sigma_tail": spread(first["tail"], "tail"),
        "sigma_sinks": spread(first["sink"], "folding sinks"),
        "sigma_mirror": spread(at_mean["mirror"], "mirror"),
        "sigma_mk": spread(at_mean["mk"], "Mk"),
        "sigma_returns": spread(first["return"], "return sinks"),
        "sigma_unit": spread(first["unit"], "divider unit"),
        "rdeg": positive(float(first["rdeg"]), "degeneration"),
    }
