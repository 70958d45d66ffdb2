"""Code error of the channel in local steps."""

import argparse
import bisect
import functools
import math
import os
import re

from .. import pattern
from .common import MeasureError, log_value, run

LINE = re.compile(r"^\s*(code|ideal|trip)_(r(\d+)_c\d+)\s*=\s*(\S+)", re.M)
TOP_CODE = pattern.FULL_SCALE - 1
TAIL_STEPS = 7
# The first edge after a trip loads the synchroniser's first flop and the next its second; the capture
# then takes the bus of the clock that edge starts, so the bus is read ceil(q) + 1 clocks after the step.
SYNC_CLOCKS = 1
# A margin counts until some position reads more than one step off, the typical row's limit
BOUND = 1.0
UNBOUNDED = 999.0
GRID = 1000


@functools.lru_cache
def step_ends(mode="-6db"):
    """Code before the first step and after each step of the conversion and the tail, before saturation."""
    levels = pattern.levels(mode)
    last = pattern.widths(mode)[-1]
    return tuple([0] + levels + [levels[-1] + last * (step + 1) for step in range(TAIL_STEPS)])


def local_width(ideal, mode="-6db"):
    """Width of the step that holds an ideal code; the tail's width past the last level."""
    ends = step_ends(mode)
    index = min(max(bisect.bisect_left(ends, ideal), 1), len(ends) - 1)
    return ends[index] - ends[index - 1]


def error_in_steps(code, level, mode="-6db"):
    """Signed error of a code in local steps of its ideal level, the level clipped to the code range."""
    ideal = min(max(level, 0.0), TOP_CODE)
    return (code - ideal) / local_width(ideal, mode)


def code_at(index, mode="-6db"):
    """Code captured at a step index: the first code before the first step, 4095 at saturation and past the tail."""
    ends = step_ends(mode)
    if index < 0:
        return 0
    if index + 1 >= len(ends):
        return TOP_CODE
    return min(ends[index + 1], TOP_CODE)


def step_of(level, mode="-6db"):
    """Index of the step that holds a level, and the level's fraction of that step."""
    ends = step_ends(mode)
    if not ends[0] <= level < ends[-1]:
        raise MeasureError(f"level {level} lies outside the steps, {ends[0]} to {ends[-1]}")
    index = bisect.bisect_right(ends, level) - 1
    return index, (level - ends[index]) / (ends[index + 1] - ends[index])


def lag(trip, edge, period, latency, index):
    """Clocks p from the edge that registers step index to the trip, plus the synchroniser, less LATENCY."""
    return (trip - edge - index * period) / period + SYNC_CLOCKS - latency


def position_error(index, fraction, shift, mode="-6db"):
    """Error in steps of a column at a fraction of step index whose code is taken shift steps later."""
    ends = step_ends(mode)
    level = ends[index] + fraction * (ends[index + 1] - ends[index])
    return error_in_steps(code_at(index + shift, mode), level, mode)


def margin(index, fraction, p, mode="-6db"):
    """Clocks that p may move before the code of this position leaves one step; negative once it has."""
    def good(shift):
        return abs(position_error(index, fraction, shift, mode)) <= BOUND + 1e-9

    # Below shift -index - 1 every code reads 0, and from len(ends) - 1 - index every code reads 4095
    here = math.ceil(p)
    lowest, highest = -index - 1, len(step_ends(mode)) - 1 - index
    above = next((shift - 1 - p for shift in range(here + 1, highest + 1) if good(shift) != good(here)), UNBOUNDED)
    below = next((p - shift for shift in range(here - 1, lowest - 1, -1) if good(shift) != good(here)), UNBOUNDED)
    nearest = min(above, below)
    return nearest if good(here) else -nearest


def sweep(index, fraction, r, mode="-6db", points=GRID):
    """Worst error and smallest margin over every position f' of step index, where p' = f' + r."""
    worst, smallest = 0.0, UNBOUNDED
    for position in [step / points for step in range(points)] + [fraction]:
        p = position + r
        error = position_error(index, position, math.ceil(p), mode)
        if abs(error) > abs(worst):
            worst = error
        smallest = min(smallest, margin(index, position, p, mode))
    return worst, smallest


def read_columns(text):
    """Code, ideal level and trip time by column tag r<row>_c<column>; a column that never trips has no trip."""
    found = {"code": {}, "ideal": {}, "trip": {}}
    for kind, tag, _, value in LINE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{kind}_{tag} is not a number: {value}") from None
        if not math.isfinite(number):
            raise MeasureError(f"{kind}_{tag} is {value}")
        if tag in found[kind]:
            raise MeasureError(f"{kind}_{tag} printed twice")
        found[kind][tag] = number
    if set(found["code"]) != set(found["ideal"]):
        missing = sorted(set(found["code"]) ^ set(found["ideal"]))
        raise MeasureError(f"codes and ideal codes do not pair: {', '.join(missing)}")
    stray = sorted(set(found["trip"]) - set(found["code"]))
    if stray:
        raise MeasureError(f"trip times without a code: {', '.join(stray)}")
    for tag, code in found["code"].items():
        if code != round(code) or not 0 <= code <= TOP_CODE:
            raise MeasureError(f"code_{tag} = {code} is no 12-bit code")
    return {tag: (found["code"][tag], found["ideal"][tag], found["trip"].get(tag)) for tag in found["code"]}


def judge(tag, column, timing, mode="-6db"):
    """Error at every position of the column's step, its smallest margin, and a line that reports both."""
    code, level, trip = column
    if level >= step_ends(mode)[-1]:
        if trip is not None:
            raise MeasureError(f"{tag} at {level} LSB lies past the last step, yet its trip was measured")
        error = error_in_steps(code, level, mode)
        return error, None, (f"{tag}: level {level:.2f}, code {code:.0f}, error {error:+.3f} steps, margin not "
                             "applicable: the level lies past the tail's last step, so the column never trips")
    if trip is None:
        raise MeasureError(f"trip_{tag} is missing")

    edge, period, latency = timing
    index, fraction = step_of(level, mode)
    p = lag(trip, edge, period, latency, index)
    expected = code_at(index + math.ceil(p), mode)
    if expected != code:
        raise MeasureError(f"{tag} at {level} LSB read {code:.0f}, but its trip at p = {p:.3f} clocks predicts "
                           f"{expected}; the timing model does not hold")
    r = p - fraction

    # A column that trips before the ramp moves has no lag to carry over to the rest of its step
    if trip < edge:
        error = error_in_steps(code, level, mode)
        smallest = margin(index, fraction, p, mode)
        return error, smallest, (f"{tag}: level {level:.2f}, code {code:.0f}, p {p:+.3f}, tripped before the "
                                 f"first step, so judged at its own level: {error:+.3f} steps, margin "
                                 f"{smallest:.3f} clocks")
    error, smallest = sweep(index, fraction, r, mode)
    return error, smallest, (f"{tag}: level {level:.2f}, code {code:.0f}, p {p:+.3f}, r {r:+.3f}, "
                             f"every position {error:+.3f} steps, margin {smallest:.3f} clocks")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the code error of the channel at every position of "
                                                 "each tested step, and the margin of its capture timing.")
    parser.add_argument("log", nargs="?", help="ngspice output with code_, ideal_ and trip_ lines for each "
                                               "column, edge_ for each row, clock_period and latency "
                                               "(default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--expect", type=int, default=14, help="number of columns read")
    args = parser.parse_args(argv)

    path = args.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    columns = read_columns(text)
    if len(columns) != args.expect:
        raise MeasureError(f"{len(columns)} columns read, {args.expect} expected")
    period = log_value(text, "clock_period")
    latency = log_value(text, "latency")

    # Judge each column
    errors, margins = {}, {}
    for tag in sorted(columns):
        row = re.match(r"r(\d+)_", tag)[1]
        timing = (log_value(text, f"edge_r{row}"), period, latency)
        errors[tag], margin_clocks, line = judge(tag, columns[tag], timing)
        if margin_clocks is not None:
            margins[tag] = margin_clocks
        print(f"# {line}", flush=True)
    if not margins:
        raise MeasureError("no column tripped, so no margin can be taken")

    # Pick the worst
    worst = max(errors, key=lambda tag: abs(errors[tag]))
    tightest = min(margins, key=margins.get)
    print(f"# worst error: {worst}")
    print(f"# smallest margin: {tightest}")
    print(f"code_error_steps = {abs(errors[worst]):.4f}")
    print(f"position_margin_clocks = {margins[tightest]:.4f}")
    return 0


if __name__ == "__main__":
    run(main)
