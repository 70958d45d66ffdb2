"""Code error of the channel in local steps."""

import argparse
import bisect
import os
import re

from .. import pattern
from .common import MeasureError, run

LINE = re.compile(r"^\s*(code|ideal)_(\w+)\s*=\s*(\S+)", re.M)


def local_width(ideal, mode="-6db"):
    """Width of the step that holds an ideal code; the tail's width past the last level."""
    levels = pattern.levels(mode)
    if ideal <= 0:
        return 1
    if ideal > levels[-1]:
        return pattern.widths(mode)[-1]
    index = bisect.bisect_left(levels, ideal)
    return levels[index] - (levels[index - 1] if index else 0)


def ideal_code(volts, lsb):
    """Ideal code of an input step, clipped to the code range."""
    return min(max(volts / lsb, 0.0), pattern.FULL_SCALE - 1)


def read_pairs(text):
    """Captured and ideal codes by column tag."""
    found = {"code": {}, "ideal": {}}
    for kind, tag, value in LINE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{kind}_{tag} is not a number: {value}") from None
        if tag in found[kind]:
            raise MeasureError(f"{kind}_{tag} printed twice")
        found[kind][tag] = number
    if set(found["code"]) != set(found["ideal"]):
        missing = sorted(set(found["code"]) ^ set(found["ideal"]))
        raise MeasureError(f"codes and ideal codes do not pair: {', '.join(missing)}")
    return {tag: (found["code"][tag], found["ideal"][tag]) for tag in found["code"]}


def errors_in_steps(pairs, mode="-6db"):
    """Signed error of each column in local steps of its ideal code, the ideal level clipped to the code range."""
    result = {}
    for tag, (code, level) in pairs.items():
        if code != round(code) or not 0 <= code < pattern.FULL_SCALE:
            raise MeasureError(f"code_{tag} = {code} is no 12-bit code")
        ideal = min(max(level, 0.0), pattern.FULL_SCALE - 1)
        result[tag] = (code - ideal) / local_width(ideal, mode)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the worst code error of the channel in local steps.")
    parser.add_argument("log", nargs="?", help="ngspice output with code_TAG and ideal_TAG lines (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--expect", type=int, default=10, help="number of columns read")
    args = parser.parse_args(argv)

    path = args.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    pairs = read_pairs(text)
    if len(pairs) != args.expect:
        raise MeasureError(f"{len(pairs)} columns read, {args.expect} expected")

    errors = errors_in_steps(pairs)
    for tag in sorted(errors):
        code, ideal = pairs[tag]
        print(f"# {tag}: code {code:.0f}, ideal {ideal:.2f}, error {errors[tag]:+.3f} steps")
    worst = max(errors, key=lambda tag: abs(errors[tag]))
    print(f"# worst: {worst}")
    print(f"code_error_steps = {abs(errors[worst]):.4f}")
    return 0


if __name__ == "__main__":
    run(main)
