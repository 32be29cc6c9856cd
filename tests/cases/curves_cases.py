#!/usr/bin/env python3
"""Synthetic datasheet curve cases."""

import math
import pathlib
import sys

FOLDER = pathlib.Path(__file__).resolve().parent

# two-pole loop that crosses unity at 1 MHz with 60 deg of margin
LOOP_POLES_HZ = (100.0, math.sqrt(3) * 1e6)
LOOP_CROSSOVER_HZ = 1e6

# supply path: 60 dB down, a zero at 100 kHz and a pole at 10 MHz
PSRR_FLOOR = 1e-3
PSRR_ZERO_HZ = 1e5
PSRR_POLE_HZ = 1e7

# white density with a 1 kHz flicker corner
NOISE_WHITE = 20e-9
NOISE_CORNER_HZ = 1e3

# load step as curves/loadstep.sp drives it, with exponential recovery
STEP_LIGHT_V = 1.2
STEP_HEAVY_V = 1.199
STEP_DIP_V = 0.1
STEP_TAU_S = 1e-6
RELEASE_PEAK_V = 0.08
RELEASE_TAU_S = 2e-6

# start-up from 8 us, settling with a 1.5 us time constant
STARTUP_DELAY_S = 8e-6
STARTUP_TAU_S = 1.5e-6

# trim outputs, 6 mV a code except one short and one long step
TRIM_ZERO_V = 1.1565
TRIM_STEPS_MV = [6.0] * 5 + [5.5] + [6.0] * 5 + [6.5] + [6.0] * 3


def loop_gain(frequency):
    low, high = LOOP_POLES_HZ
    gain = math.hypot(1, LOOP_CROSSOVER_HZ / low) * math.hypot(1, LOOP_CROSSOVER_HZ / high)
    return gain / ((1 + 1j * frequency / low) * (1 + 1j * frequency / high))


def supply_transfer(frequency):
    return PSRR_FLOOR * (1 + 1j * frequency / PSRR_ZERO_HZ) / (1 + 1j * frequency / PSRR_POLE_HZ)


def noise_density(frequency):
    return NOISE_WHITE * math.sqrt(1 + NOISE_CORNER_HZ / frequency)


def load_current(time):
    points = [(0, 0.5e-3), (20e-6, 0.5e-3), (21e-6, 10e-3), (40e-6, 10e-3), (41e-6, 0.5e-3), (1, 0.5e-3)]
    for (t1, i1), (t2, i2) in zip(points, points[1:]):
        if t1 <= time <= t2:
            return i1 + (i2 - i1) * (time - t1) / (t2 - t1)
    raise ValueError(time)


def load_output(time):
    if time < 20e-6:
        return STEP_LIGHT_V
    if time < 40e-6:
        return STEP_HEAVY_V - STEP_DIP_V * math.exp(-(time - 20e-6) / STEP_TAU_S)
    return STEP_LIGHT_V + RELEASE_PEAK_V * math.exp(-(time - 40e-6) / RELEASE_TAU_S)


def startup_output(time):
    if time < STARTUP_DELAY_S:
        return 0.0
    return 1.2 * (1 - math.exp(-(time - STARTUP_DELAY_S) / STARTUP_TAU_S))


def logarithmic(start, decades, per_decade):
    return [start * 10 ** (index / per_decade) for index in range(decades * per_decade + 1)]


def table(names, rows):
    """Lines as ngspice's wrdata writes them with wr_singlescale and wr_vecnames."""
    lines = [" ".join(f"{name:<17}" for name in names)]
    for row in rows:
        lines.append(" ".join(f"{value: .10e}" for value in row))
    return "\n".join(lines) + "\n"


def complex_rows(frequencies, function):
    return [(f, function(f).real, function(f).imag) for f in frequencies]


def cases():
    step_times = [index / 1e7 for index in range(601)]
    startup_times = [index / 1e7 for index in range(501)]
    trim = [TRIM_ZERO_V]
    for step in TRIM_STEPS_MV:
        trim.append(trim[-1] + step / 1000)
    return {
        "curves_loop.txt": table(["frequency", "loopgain", "loopgain"],
                                 complex_rows(logarithmic(10.0, 8, 20), loop_gain)),
        "curves_psrr.txt": table(["frequency", "v(vout)", "v(vout)"],
                                 complex_rows(logarithmic(100.0, 6, 20), supply_transfer)),
        "curves_noise.txt": table(["frequency", "onoise_spectrum"],
                                  [(f, noise_density(f)) for f in logarithmic(10.0, 6, 50)]),
        "curves_loadstep.txt": table(["time", "v(vout)", "@iload[current]"],
                                     [(t, load_output(t), load_current(t)) for t in step_times]),
        "curves_startup.txt": table(["time", "v(vin)", "v(vout)"],
                                    [(t, min(1.8, 1.8 * t / 10e-6), startup_output(t)) for t in startup_times]),
        "curves_trim.txt": table(["code", "vout_code"], list(enumerate(trim))),
    }


def main(folder):
    for name, text in cases().items():
        (folder / name).write_text(text)
        print(f"wrote {folder / name}")


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else FOLDER)
