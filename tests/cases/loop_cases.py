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


def pi(kp, ki_per_us, leak=True, poles=True):
    """C(s) = (Kp + Ki/(s + leak)) over a second-order pole pair."""
    ki = ki_per_us * 1e6
    leak_rad = 2 * math.pi * LEAK_HZ if leak else 0.0
    pole_rad = 2 * math.pi * POLE_HZ

    def controller(s):
        pair = 1 + s / (POLE_Q * pole_rad) + (s / pole_rad) ** 2 if poles else 1
        return (kp + ki / (s + leak_rad)) / pair

    return controller


def creeping(kp, ki_per_us, rise, center_hz):
    """A PI whose Kp rises by the factor rise through a doublet at center_hz."""
    base = pi(kp, ki_per_us)
    zero_rad = 2 * math.pi * center_hz / math.sqrt(rise)
    pole_rad = 2 * math.pi * center_hz * math.sqrt(rise)
    return lambda s: base(s) + kp * (s / zero_rad - s / pole_rad) / (1 + s / pole_rad)


def splice(low, high, hz):
    """One controller below hz and another above, so the data hold two PI bands."""
    return lambda s: low(s) if abs(s) < 2 * math.pi * hz else high(s)


CASES = {
    "loop_pi.txt": pi(0.4, 3.0),
    "loop_pi_high_kp.txt": pi(3.0, 0.4),
    "loop_wider_above.txt": splice(pi(0.4, 3.0, leak=False, poles=False), pi(0.8, 6.0, leak=False, poles=False), 100e3),
    "loop_wider_below.txt": splice(pi(0.4, 3.0, leak=False, poles=False), pi(0.8, 6.0, leak=False, poles=False), 30e6),
    "loop_inverted.txt": lambda s: -pi(0.4, 3.0)(s),
    "loop_kp_creep.txt": creeping(0.4, 3.0, 1.3, 300e3),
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
