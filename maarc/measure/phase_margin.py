"""Phase margin of a broken loop."""

import argparse
import cmath
import math

from .common import MeasureError, read_columns, run


def phase_margin(rows):
    """Phase margin in degrees from rows of (frequency, re T, im T).

    T is the loop gain as returned around the loop, so a stable loop starts near 0 degrees
    with a gain above 1 and the margin is 180 degrees plus the phase lag at unity gain.
    """
    if len(rows) < 2:
        raise MeasureError("fewer than two frequencies")
    points = [(row[0], complex(row[1], row[2])) for row in rows]
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise MeasureError("frequencies do not rise")
    if abs(points[0][1]) <= 1:
        raise MeasureError("loop gain is below 1 at the lowest frequency")

    # unwrap phase relative to the low-frequency point
    phases, last = [], 0.0
    for _, gain in points:
        angle = math.degrees(cmath.phase(gain))
        while angle - last > 180:
            angle -= 360
        while angle - last < -180:
            angle += 360
        phases.append(angle)
        last = angle
    start = phases[0]
    if abs(start) > 90:
        raise MeasureError(f"loop gain starts at {start:.0f} degrees, so the loop is not negative feedback as broken")

    # interpolate the first unity crossing in log frequency
    for index in range(1, len(points)):
        low, high = abs(points[index - 1][1]), abs(points[index][1])
        if low > 1 >= high:
            share = math.log(low) / (math.log(low) - math.log(high))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return 180.0 + phase
    raise MeasureError("loop gain never falls to 1")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the phase margin of broken loops, the worst first.")
    parser.add_argument("files", nargs="+", help="wrdata files of frequency, re T, im T")
    parser.add_argument("--name", default="phase_margin_deg")
    args = parser.parse_args(argv)

    margins = []
    for path in args.files:
        rows = [row[:1] + row[-2:] for row in read_columns(path)]
        margin = phase_margin(rows)
        print(f"# {path}: {margin:.2f} deg")
        margins.append(margin)
    print(f"{args.name} = {min(margins):.4f}")
    return 0


if __name__ == "__main__":
    run(main)
