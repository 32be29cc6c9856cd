"""Datasheet curve data and figures."""

import math
import pathlib

import numpy as np


class CurveError(ValueError):
    """Curve data that cannot be read or that give no figure."""


def read_wrdata(path, scale, vectors, min_points=10):
    """Scale and vectors of an ngspice wrdata file, by the names in its first line.

    The deck must set wr_singlescale and wr_vecnames. The header must name the scale and
    then exactly the vectors given, in order, each mapped to complex or float. A complex
    vector takes two columns under one name.
    """
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise CurveError(f"no data at {path}") from None
    if not lines:
        raise CurveError(f"{path} is empty")

    # columns that the header promises
    expected = [scale]
    for name, kind in vectors.items():
        if kind not in (complex, float):
            raise ValueError(f"vector {name} must be complex or float")
        expected += [name, name] if kind is complex else [name]
    header = lines[0].split()
    if header != expected:
        raise CurveError(f"{path} has columns {' '.join(header) or 'none'}, not {' '.join(expected)}")

    # numbers, a full row each
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            if len(words) != len(expected):
                raise ValueError
            row = [float(word) for word in words]
        except ValueError:
            raise CurveError(f"{path} line {number} does not hold {len(expected)} numbers: {line.strip()!r}") from None
        if not all(map(math.isfinite, row)):
            raise CurveError(f"{path} line {number} holds a non-finite value: {line.strip()!r}")
        rows.append(row)
    if len(rows) < min_points:
        raise CurveError(f"{path} holds {len(rows)} points, fewer than {min_points}")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise CurveError(f"{path} has a {scale} that does not rise at every point")

    # one array a vector
    result = {scale: data[:, 0]}
    column = 1
    for name, kind in vectors.items():
        if kind is complex:
            result[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            result[name] = data[:, column]
            column += 1
    return result


def value_at(scale, values, at, log_scale=True):
    """Value at one point of the scale, interpolated linearly in the scale or its logarithm."""
    scale = np.asarray(scale, dtype=float)
    if not scale[0] <= at <= scale[-1]:
        raise CurveError(f"{at:g} lies outside the data, {scale[0]:g} to {scale[-1]:g}")
    if log_scale:
        return float(np.interp(math.log10(at), np.log10(scale), values))
    return float(np.interp(at, scale, values))


def rejection_db(transfer):
    """Supply rejection in dB from the output per volt of supply."""
    return -20 * np.log10(np.abs(transfer))


def phase_deg(loopgain):
    """Phase in degrees, kept continuous from its value at the first point."""
    return np.degrees(np.unwrap(np.angle(loopgain)))


def unity_crossings(frequency, loopgain):
    """Every unity-gain crossing as (frequency in Hz, phase margin in deg), in rising frequency.

    Both are interpolated linearly in log frequency between the points either side.
    A lag past -180 degrees at a crossing gives a negative margin.
    """
    frequency = np.asarray(frequency, dtype=float)
    loopgain = np.asarray(loopgain)
    if not np.iscomplexobj(loopgain):
        raise CurveError("a loop gain needs its phase, so it must be complex")
    gain = 20 * np.log10(np.abs(loopgain))
    phase = phase_deg(loopgain)
    crossings = []
    for index in np.nonzero(np.diff(np.sign(gain)) != 0)[0]:
        share = gain[index] / (gain[index] - gain[index + 1])
        low, high = np.log10(frequency[index]), np.log10(frequency[index + 1])
        crossings.append((10 ** (low + share * (high - low)),
                          180 + phase[index] + share * (phase[index + 1] - phase[index])))
    return crossings


def worst_margin(frequency, loopgain):
    """The unity crossing with the least phase margin, or an error if the gain never crosses."""
    crossings = unity_crossings(frequency, loopgain)
    if not crossings:
        raise CurveError("the loop gain never crosses unity")
    return min(crossings, key=lambda crossing: crossing[1])


def average(time, values, start, stop):
    """Time average over a window, as ngspice's meas avg takes it."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise CurveError(f"fewer than two points from {start:g} to {stop:g} s")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def extreme(time, values, start, stop, pick):
    """The least (pick=np.min) or greatest (pick=np.max) value inside a window."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise CurveError(f"no point from {start:g} to {stop:g} s")
    return float(pick(np.asarray(values)[inside]))


def settling_time(time, values, start, stop, final, band):
    """Time from start until the values last leave final +/- band, within [start, stop].

    The exit is interpolated linearly between the last point outside and the next.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        raise CurveError(f"fewer than two points from {start:g} to {stop:g} s")
    error = np.abs(values[inside] - final)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(inside) - 1:
        raise CurveError(f"still {error[-1]:.3g} from {final:.6g} at {time[inside[-1]]:g} s, "
                         f"outside the {band:.3g} band")
    share = (error[last] - band) / (error[last] - error[last + 1])
    exit_time = time[inside[last]] + share * (time[inside[last + 1]] - time[inside[last]])
    return float(exit_time - start)


def integrated_noise(frequency, density, low, high):
    """RMS noise from low to high in Hz, from a density in V/sqrt(Hz).

    Each interval is integrated as a power law in frequency, as ngspice does, so a
    1/f stretch is exact at any point density.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if low >= high:
        raise ValueError("the band must rise")
    if not frequency[0] <= low or not high <= frequency[-1]:
        raise CurveError(f"the band {low:g} to {high:g} Hz is not inside the data, "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.any(density <= 0):
        raise CurveError("a noise density is zero or negative")

    # band edges placed as points of their own
    power = density ** 2
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    log_power = np.interp(np.log(points), np.log(frequency), np.log(power))
    power = np.exp(log_power)

    # power-law pieces
    total = 0.0
    for index in range(len(points) - 1):
        f1, f2 = points[index], points[index + 1]
        ratio = f2 / f1
        slope = (log_power[index + 1] - log_power[index]) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += power[index] * f1 * math.log(ratio)
        else:
            total += power[index] * f1 * (ratio ** (slope + 1) - 1) / (slope + 1)
    return math.sqrt(total)


def trim_steps(codes, outputs):
    """Steps between adjacent codes and the span from the first code to the last, in V."""
    codes = np.asarray(codes, dtype=float)
    if not np.array_equal(codes, np.arange(len(codes))):
        raise CurveError(f"codes are not 0 to {len(codes) - 1} in order")
    outputs = np.asarray(outputs, dtype=float)
    return np.diff(outputs), float(outputs[-1] - outputs[0])
