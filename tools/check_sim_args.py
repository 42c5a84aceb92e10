"""Checks the arguments of make sim before any simulation starts."""

import argparse
import re
import sys

CORNERS = ("tt", "ss", "ff")
TEMP_RANGE = (-40.0, 125.0)


def check(corner, temp, code):
    """Returns (coarse, fine) or raises ValueError with the reason."""
    if corner not in CORNERS:
        raise ValueError(f"CORNER={corner!r}: use one of {', '.join(CORNERS)}")
    try:
        temperature = float(temp)
    except ValueError:
        raise ValueError(f"TEMP={temp!r}: not a number of degrees C") from None
    if not TEMP_RANGE[0] <= temperature <= TEMP_RANGE[1]:
        raise ValueError(f"TEMP={temp}: outside the operating range -40 to 125 C")
    match = re.fullmatch(r"\s*(\d+)\s*,\s*(\d+)\s*", code)
    if not match:
        raise ValueError(f"CODE={code!r}: give COARSE,FINE, for example 16,8")
    coarse, fine = int(match.group(1)), int(match.group(2))
    if coarse > 31:
        raise ValueError(f"CODE={code}: coarse code {coarse} is outside 0 to 31")
    if fine > 15:
        raise ValueError(f"CODE={code}: fine code {fine} is outside 0 to 15")
    return coarse, fine


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temp", required=True)
    parser.add_argument("--code", required=True)
    args = parser.parse_args(argv)
    try:
        check(args.corner, args.temp, args.code)
    except ValueError as error:
        print(f"make sim: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
