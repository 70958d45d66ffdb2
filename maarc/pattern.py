"""Shot-noise-matched ramp pattern."""

import argparse
import math
import sys

BITS = 12
FULL_SCALE = 2 ** BITS
SATURATION_ELECTRONS = 20_000
MODES = {"0db": 0.0, "-6db": -6.0, "-12db": -12.0}

# names for the command line, where a leading minus reads as an option
COMMAND_MODES = {"0db": "0db", "minus6db": "-6db", "minus12db": "-12db", "linear": "linear"}


def shot_noise_lsb(code, rounded=False):
    """Shot-noise deviation at a code, in LSB."""
    electrons = code * SATURATION_ELECTRONS / FULL_SCALE
    deviation = FULL_SCALE * math.sqrt(electrons) / SATURATION_ELECTRONS
    return math.floor(deviation + 0.5) if rounded else deviation


def step_width(code, margin_db, rounded=False):
    """Local step width at a code for a margin in dB, at least 1 LSB."""
    margin = 10 ** (margin_db / 20)
    return max(1, math.floor(margin * shot_noise_lsb(code, rounded)))


def levels(mode, rounded=False):
    """Ramp levels after each step, starting from code 0."""
    if mode == "linear":
        return list(range(1, FULL_SCALE))
    margin_db = MODES[mode]
    code, found = 0, []
    while True:
        width = step_width(code, margin_db, rounded)
        if code + width > FULL_SCALE:
            return found
        code += width
        found.append(code)


def widths(mode, rounded=False):
    """Width of each step."""
    previous, found = 0, []
    for level in levels(mode, rounded):
        found.append(level - previous)
        previous = level
    return found


def first_codes(mode):
    """First code at which each width is used."""
    found, code = {}, 0
    for width in widths(mode):
        found.setdefault(width, code)
        code += width
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a ramp pattern.")
    parser.add_argument("--mode", choices=COMMAND_MODES, default="minus6db")
    parser.add_argument("--rounded", action="store_true", help="round the deviation before the floor")
    parser.add_argument("--table", action="store_true", help="print the first code of each width")
    args = parser.parse_args(argv)

    mode = COMMAND_MODES[args.mode]
    steps = widths(mode, args.rounded)
    if args.table:
        for width, code in first_codes(mode).items():
            print(f"{width} {code}")
    else:
        print(f"steps = {len(steps)}")
        print(f"last_level = {sum(steps)}")
        print(f"widest = {max(steps)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
