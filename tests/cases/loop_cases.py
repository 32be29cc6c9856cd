#!/usr/bin/env python3
"""Synthetic loop controller cases."""

import math
import pathlib
import sys

FOLDER = pathlib.Path(__file__).resolve().parent

# integrator leak and fast pole pair, well outside the PI band
LEAK_HZ = 10.0
POLE_HZ = 200e6
POLE_Q = 0.7


def pi(kp, ki_per_us, leak=True, poles=True, leak_hz=LEAK_HZ):
    """C(s) = (Kp + Ki/(s + leak)) over a second-order pole pair."""
    ki = ki_per_us * 1e6
    leak_rad = 2 * math.pi * leak_hz if leak else 0.0
    pole_rad = 2 * math.pi * POLE_HZ

    def controller(s):
        pair = 1 + s / (POLE_Q * pole_rad) + (s / pole_rad) ** 2 if poles else 1
        return (kp + ki / (s + leak_rad)) / pair

    return controller


def creeping(kp, ki_per_us, rise, low_hz, high_hz, steps=3, leak_hz=35.0):
    """A PI whose Kp rises by the factor rise between low_hz and high_hz, in equal doublets.

    The integrator leaks at 35 Hz, as the regulator's does at its dominant pole, so that
    the band cannot hide below low_hz.
    """
    base = pi(kp, ki_per_us, leak_hz=leak_hz)
    step = rise ** (1 / steps)
    span = high_hz / low_hz
    centers = [low_hz * span ** ((index + 0.5) / steps) for index in range(steps)]

    def controller(s):
        gain = 1
        for center in centers:
            gain *= (1 + s * math.sqrt(step) / (2 * math.pi * center)) / (1 + s / (math.sqrt(step) * 2 * math.pi * center))
        return base(s) + kp * (gain - 1)

    return controller


def splice(low, high, hz):
    """One controller below hz and another above, so the data hold two PI bands."""
    return lambda s: low(s) if abs(s) < 2 * math.pi * hz else high(s)


CASES = {
    "loop_pi.txt": pi(0.4, 3.0),
    "loop_pi_high_kp.txt": pi(3.0, 0.4),
    "loop_wider_above.txt": splice(pi(0.4, 3.0, leak=False, poles=False), pi(0.8, 6.0, leak=False, poles=False), 100e3),
    "loop_wider_below.txt": splice(pi(0.4, 3.0, leak=False, poles=False), pi(0.8, 6.0, leak=False, poles=False), 30e6),
    "loop_inverted.txt": lambda s: -pi(0.4, 3.0)(s),
    "loop_kp_creep.txt": creeping(0.4, 3.0, 1.35, 60e3, 2e6),
    "loop_pure_p.txt": pi(0.4, 0.0),
    "loop_pure_i.txt": pi(0.0, 3.0),
}


def wrdata(controller, start_hz=10.0, decades=8, per_decade=20):
    """Rows as ngspice's wrdata writes one complex vector: frequency, real, imaginary."""
    lines = []
    for index in range(decades * per_decade + 1):
        frequency = start_hz * 10 ** (index / per_decade)
        value = controller(2j * math.pi * frequency)
        lines.append(f"{frequency: .10e} {value.real: .10e} {value.imag: .10e} ")
    return "\n".join(lines) + "\n"


def main(folder):
    for name, controller in CASES.items():
        (folder / name).write_text(wrdata(controller))
        print(f"wrote {folder / name}")


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else FOLDER)
