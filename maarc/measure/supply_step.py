"""Ramp deviation under supply steps."""

import numpy as np

from .common import MeasureError, read_columns


def step_clocks(levels, targets, first_clock):
    """Clock at which the ideal ramp first reaches each target level, in LSB."""
    clocks = []
    for target in targets:
        if target not in levels:
            raise MeasureError(f"the ideal ramp never reaches {target} LSB")
        clocks.append(first_clock + levels.index(target))
    return clocks


def supply_wave(level, starts, sizes, edge):
    """PWL points of a supply at LEVEL that steps by each size in turn, each edge EDGE long."""
    if len(starts) != len(sizes):
        raise MeasureError(f"{len(starts)} step times for {len(sizes)} step sizes")
    if any(later - earlier <= edge for earlier, later in zip(starts, starts[1:])):
        raise MeasureError("supply steps overlap")
    points = [(0.0, level)]
    for start, size in zip(starts, sizes):
        points += [(start, level), (start + edge, level + size)]
        level += size
    return points


def common_grid(times, other, start, end):
    """Time points of both waveforms from START to END, the ends included."""
    grid = np.concatenate([times, other, [start, end]])
    return np.unique(grid[(grid >= start) & (grid <= end)])


def worst_difference(constant, stepped, start, end):
    """Worst absolute difference of two (times, volts) waveforms from START to END."""
    (times, volts), (stepped_times, stepped_volts) = constant, stepped
    grid = common_grid(times, stepped_times, start, end)
    return float(np.max(np.abs(np.interp(grid, stepped_times, stepped_volts) - np.interp(grid, times, volts))))


def step_deviations(constant, stepped, starts, end, skip=0.0):
    """Worst change of stepped minus constant after each step, and its time.

    CONSTANT and STEPPED are (times, volts) pairs. A step's window runs from its start to the
    next step's start, the last one to END; the change is taken against the difference at the
    window's start. With SKIP, the first SKIP seconds of each window are left out of the worst
    change but the reference stays at the window's start.
    """
    (times, volts), (stepped_times, stepped_volts) = constant, stepped
    for name, wave in (("constant", times), ("stepped", stepped_times)):
        if wave[0] > starts[0] or wave[-1] < end:
            raise MeasureError(f"the {name} run covers {wave[0] * 1e6:.3f} to {wave[-1] * 1e6:.3f} us, "
                               f"the steps need {starts[0] * 1e6:.3f} to {end * 1e6:.3f} us")
    if any(later <= earlier + skip for earlier, later in zip(starts, list(starts[1:]) + [end])):
        raise MeasureError("step windows do not rise to the end")

    results = []
    for start, stop in zip(starts, list(starts[1:]) + [end]):
        grid = common_grid(times, stepped_times, start, stop)
        difference = np.interp(grid, stepped_times, stepped_volts) - np.interp(grid, times, volts)
        change = np.where(grid >= start + skip, difference - difference[0], 0.0)
        worst = int(np.argmax(np.abs(change)))
        results.append((float(change[worst]), float(grid[worst])))
    return results


def drift(times, volts, start, end):
    """Change of a waveform from START to END."""
    if start < times[0] or end > times[-1]:
        raise MeasureError(f"the waveform covers {times[0] * 1e6:.3f} to {times[-1] * 1e6:.3f} us, "
                           f"the drift needs {start * 1e6:.3f} to {end * 1e6:.3f} us")
    return float(np.interp(end, times, volts) - np.interp(start, times, volts))


def read_waves(path, count):
    """Time and COUNT waveforms of a wrdata file of COUNT (time, value) pairs, repeated times dropped."""
    rows = np.array(read_columns(path, count=2 * count))
    times = rows[:, 0]
    if np.any(rows[:, 0::2] != times[:, None]):
        raise MeasureError(f"{path}: the waveforms are not on one time scale")
    steps = np.diff(times)
    if len(times) < 2 or np.any(steps < 0):
        raise MeasureError(f"{path}: the time does not rise")

    # keep the later value at a repeated time point
    keep = np.append(steps > 0, True)
    return times[keep], [rows[keep, 2 * index + 1] for index in range(count)]
