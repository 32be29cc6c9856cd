"""One-point production trim of the KRIAS output."""

import argparse
import re
import sys

TARGET_V = 1.200
DEFAULT_CODE = 8
CODES = 16

# divider as drawn: 30 kOhm in all, 15 kOhm below FB at the default code,
# each code moves the tap 75 Ohm down the string
BOTTOM_OHM = 15000.0
SEGMENT_OHM = 75.0

# measurement point and the conditions that a trimmed part must hold: VIN (V), load (A), temperature (C)
TRIM_POINT = (1.8, 1e-3, 27)
CONDITIONS = [(vin, load, temp) for temp in (-40, 27, 85) for vin in (1.65, 1.95) for load in (0.0, 10e-3)]

_FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class TrimError(ValueError):
    """A measurement that cannot be trimmed."""


def output_at(code, vout_measured, code_measured=DEFAULT_CODE):
    """Output predicted at a code from one measured at another, by the divider ratio."""
    bottom_measured = BOTTOM_OHM - (code_measured - DEFAULT_CODE) * SEGMENT_OHM
    bottom = BOTTOM_OHM - (code - DEFAULT_CODE) * SEGMENT_OHM
    return vout_measured * bottom_measured / bottom


def nearest_code(vout_measured, code_measured=DEFAULT_CODE, target=TARGET_V):
    """Code whose predicted output lies nearest the target, with that error in volts."""
    if not 0 <= code_measured < CODES:
        raise TrimError(f"measured at code {code_measured}, outside 0 to {CODES - 1}")
    if not 0.5 * target < vout_measured < 1.5 * target:
        raise TrimError(f"output {vout_measured} V is not a regulated output")

    errors = [abs(output_at(code, vout_measured, code_measured) - target) for code in range(CODES)]
    best = min(range(CODES), key=errors.__getitem__)
    return best, errors[best]


def choose_code(vout_measured, code_measured=DEFAULT_CODE, target=TARGET_V):
    """Code whose predicted output lies nearest the target.

    A part whose nearest end code still misses the target by more than half a
    step cannot be corrected by the trim, so it is rejected.
    """
    best, error = nearest_code(vout_measured, code_measured, target)

    # half of the local step at the chosen end
    neighbour = best + 1 if best < CODES - 1 else best - 1
    half_step = 0.5 * abs(output_at(neighbour, vout_measured, code_measured)
                          - output_at(best, vout_measured, code_measured))
    if error > half_step:
        raise TrimError(f"output {vout_measured:.4f} V lies outside the trim range "
                        f"(best code {best} leaves {1000 * error:.1f} mV)")
    return best


def read_measurement(text, name="vout_v"):
    """Value of one 'name = number' line; anything missing or garbled fails."""
    values = []
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match and match.group(1) == name:
            try:
                values.append(float(match.group(2)))
            except ValueError:
                raise TrimError(f"garbled {name}: {match.group(2)!r}") from None
    if len(values) != 1:
        raise TrimError(f"expected one {name} line, found {len(values)}")
    return values[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pick the KRIAS trim code from one measurement.")
    parser.add_argument("measurement", help="file with a 'vout_v = <volts>' line, or - for stdin")
    parser.add_argument("--code", type=int, default=DEFAULT_CODE, help="code at which it was measured")
    args = parser.parse_args(argv)

    text = sys.stdin.read() if args.measurement == "-" else open(args.measurement).read()
    try:
        code = choose_code(read_measurement(text), args.code)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
