"""Ramp error against the ideal pattern."""

import argparse
import math
import os

import numpy as np

from .. import pattern
from .common import MeasureError, read_columns, run

LSB_V = 1.0 / pattern.FULL_SCALE
PERIOD_S = 40e-9
FIRST_CLOCK = 157
TAIL_STEPS = 7
DELAY_CLOCKS = 2

# The ramp is sampled this long after each clock edge at every corner and sample. It is a constant of the
# design, the delay that fitted the ramp bench's run at tt best with its trim read at 54 ns. The trim read
# at a delay takes up part of it, so with the trim read at 51 ns the best fit at tt is about 48.6 ns.
SAMPLE_DELAY_S = 51e-9


def ideal_levels(mode="-6db", tail=TAIL_STEPS):
    """Ideal level in LSB at each clock edge from the first conversion clock, level 0 first, tail included."""
    widths = pattern.widths(mode)
    levels = [0]
    for width in widths + [widths[-1]] * tail:
        levels.append(levels[-1] + width)
    return levels


def read_ramp(path):
    """Time and ramp voltage from a two-column wrdata file."""
    rows = np.array(read_columns(path, count=2))
    times, volts = rows[:, 0], rows[:, 1]
    if len(times) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    steps = np.diff(times)
    if np.any(steps < 0):
        raise MeasureError(f"{path}: time falls at row {int(np.argmax(steps < 0)) + 2}")

    # drop repeated time points, keeping the later value
    keep = np.append(steps > 0, True)
    return times[keep], volts[keep]


def edge_errors(times, volts, delay, levels, period=PERIOD_S, first_clock=FIRST_CLOCK, lsb=LSB_V):
    """Ramp minus ideal at each edge, sampled one delay after it.

    The last edge ends the steady slope, and a delay of up to DELAY_CLOCKS carries the samples
    of the edges before it past that end, so those edges are not compared. Edge 0 is the start
    level and has no error by definition.
    """
    edges = (first_clock + np.arange(len(levels) - DELAY_CLOCKS)) * period
    samples = edges + delay
    if samples[0] < times[0] or samples[-1] > times[-1]:
        raise MeasureError(
            f"ramp covers {times[0] * 1e6:.3f} to {times[-1] * 1e6:.3f} us, "
            f"the edges need {samples[0] * 1e6:.3f} to {samples[-1] * 1e6:.3f} us")
    ramp = np.interp(samples, times, volts)
    ideal = ramp[0] - lsb * np.asarray(levels[:len(edges)], dtype=float)
    return ramp - ideal


def fit_delay(times, volts, levels, period=PERIOD_S, first_clock=FIRST_CLOCK, lsb=LSB_V):
    """Constant delay, at most DELAY_CLOCKS, that gives the least squared error over the edges."""
    def cost(delay):
        return float(np.sum(edge_errors(times, volts, delay, levels, period, first_clock, lsb) ** 2))

    # scan the clock, then narrow the best bracket by golden section
    grid = np.linspace(0.0, DELAY_CLOCKS * period, 40 * DELAY_CLOCKS + 1)
    costs = [cost(delay) for delay in grid]
    best = int(np.argmin(costs))
    if best in (0, len(grid) - 1):
        raise MeasureError(f"best delay lies at the end of the scan ({grid[best] * 1e9:.2f} ns)")
    low, high = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    cost_left, cost_right = cost(left), cost(right)
    while high - low > period * 1e-6:
        if cost_left < cost_right:
            high, right, cost_right = right, left, cost_left
            left = high - ratio * (high - low)
            cost_left = cost(left)
        else:
            low, left, cost_left = left, right, cost_right
            right = low + ratio * (high - low)
            cost_right = cost(right)
    return (low + high) / 2


def fall(times, volts, delay=SAMPLE_DELAY_S, period=PERIOD_S, first_clock=FIRST_CLOCK):
    """Fall in LSB from the first step to code 4083, the last level of the pattern, sampled one delay after each edge."""
    steps = len(pattern.widths("-6db"))
    start, end = (first_clock + np.array([0, steps])) * period + delay
    if start < times[0] or end > times[-1]:
        raise MeasureError(f"ramp covers {times[0] * 1e6:.3f} to {times[-1] * 1e6:.3f} us, "
                           f"the fall needs {start * 1e6:.3f} to {end * 1e6:.3f} us")
    drop = float(np.interp(start, times, volts) - np.interp(end, times, volts)) / LSB_V
    if not drop > 0:
        raise MeasureError(f"the ramp falls by {drop:.3f} LSB to code 4083")
    return drop


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the worst error of a -6 dB ramp against its ideal pattern, "
                                                 "sampled one fixed delay after each edge.")
    parser.add_argument("wrdata", nargs="?", help="time and ramp voltage (default: ramp.txt in $SIGNOFF_DIR)")
    parser.add_argument("--tail", type=int, default=TAIL_STEPS, help="steps after the pattern at its last width")
    parser.add_argument("--period", type=float, default=PERIOD_S, help="clock period in s")
    parser.add_argument("--first-clock", type=int, default=FIRST_CLOCK, help="clock of the first step, counted from t = 0")
    parser.add_argument("--delay-ns", type=float, default=SAMPLE_DELAY_S * 1e9, help="sampling delay after each edge")
    args = parser.parse_args(argv)

    path = args.wrdata or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ramp.txt")
    print(f"# reading {path}")
    times, volts = read_ramp(path)
    levels = ideal_levels("-6db", args.tail)

    # judge at the fixed delay; the best delay is printed beside it
    delay = args.delay_ns * 1e-9
    errors = edge_errors(times, volts, delay, levels, args.period, args.first_clock)
    worst = int(np.argmax(np.abs(errors)))
    steps = len(pattern.widths("-6db"))
    best = fit_delay(times, volts, levels, args.period, args.first_clock)
    best_errors = edge_errors(times, volts, best, levels, args.period, args.first_clock)

    start = float(np.interp(args.first_clock * args.period + delay, times, volts))
    print(f"# {len(errors) - 1} edges compared from a start level of {start:.5f} V, sampled {args.delay_ns:.2f} ns "
          f"after each edge")
    print(f"# fall to code {levels[steps]}: {fall(times, volts, delay, args.period, args.first_clock):.3f} LSB")
    print(f"# worst at edge {worst} (level {levels[worst]} LSB): {errors[worst] * 1e3:+.4f} mV")
    print(f"# at the best delay the worst error would be {np.max(np.abs(best_errors)) * 1e3:.4f} mV")
    print(f"sample_delay_ns = {args.delay_ns:.3f}")
    print(f"best_delay_ns = {best * 1e9:.3f}")
    print(f"error_mv = {abs(errors[worst]) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    run(main)
