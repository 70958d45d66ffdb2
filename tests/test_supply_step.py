"""Tests of the supply step measurement."""

import numpy as np
import pytest

from maarc.measure.common import MeasureError
from maarc.measure.ramp_error import FIRST_CLOCK, LSB_V, PERIOD_S, ideal_levels
from maarc.measure.supply_step import (drift, read_waves, step_clocks, step_deviations, supply_wave,
                                       worst_difference)

STARTS = [2e-6, 5e-6, 8e-6]
END = 10e-6


def ramp(step):
    """Falling ramp of 1 mV/us sampled every STEP."""
    times = np.linspace(0.0, END, round(END / step) + 1)
    return times, 1.8 - 1e3 * times


def kicked(times, volts, kicks):
    """Ramp with a lasting offset from each (time, volts, decay) kick, settling to a third of it."""
    volts = volts.copy()
    for start, size, decay in kicks:
        after = times > start + 0.5e-9
        volts[after] += size * (1 + 2 * np.exp(-(times[after] - start) / decay)) / 3
    return volts


def test_step_clocks_follow_the_pattern():
    print("# checking the step clocks of the -6 dB pattern")
    assert step_clocks(ideal_levels(), [0, 1247, 3817], FIRST_CLOCK) == [157, 500, 745]
    with pytest.raises(MeasureError, match="never reaches"):
        step_clocks(ideal_levels(), [1248], FIRST_CLOCK)


def test_supply_wave_alternates_back():
    print("# checking the stepped supply's corners")
    points = supply_wave(3.3, STARTS, [0.01, -0.01, 0.01], 10e-9)
    assert points[0] == (0.0, 3.3)
    assert points[1:3] == [(2e-6, 3.3), (pytest.approx(2.01e-6), pytest.approx(3.31))]
    assert points[-1][1] == pytest.approx(3.31)
    with pytest.raises(MeasureError, match="overlap"):
        supply_wave(3.3, [1e-6, 1.005e-6], [0.01, -0.01], 10e-9)


def test_equal_runs_deviate_nowhere():
    print("# comparing two runs on different time grids")
    constant = ramp(3e-9)
    stepped = ramp(2e-9)
    for change, _ in step_deviations(constant, stepped, STARTS, END):
        assert abs(change) < 1e-12


def test_each_step_is_taken_from_its_own_start():
    print("# comparing a run with three settling kicks")
    times, volts = ramp(1e-9)
    kicks = [(STARTS[0], 100e-6, 0.2e-6), (STARTS[1], -40e-6, 0.2e-6), (STARTS[2], 20e-6, 0.2e-6)]
    stepped = (times, kicked(times, volts, kicks))
    found = step_deviations((times, volts), stepped, STARTS, END)
    assert [change for change, _ in found] == pytest.approx([100e-6, -40e-6, 20e-6], rel=5e-3)
    assert [when for _, when in found] == pytest.approx(STARTS, abs=2e-9)


def test_worst_change_may_come_late():
    print("# checking a deviation that grows until the next step")
    times, volts = ramp(1e-9)
    stepped = volts + 5 * LSB_V * np.clip((times - STARTS[1]) / (STARTS[2] - STARTS[1]), 0, 1)
    found = step_deviations((times, volts), (times, stepped), STARTS, END)
    assert found[1][0] / LSB_V == pytest.approx(5.0, rel=1e-6)
    assert found[1][1] == pytest.approx(STARTS[2])
    assert found[2][0] == pytest.approx(0.0, abs=1e-12)


def test_short_run_fails():
    print("# checking that a run ending early is refused")
    times, volts = ramp(1e-9)
    short = times < END - PERIOD_S
    with pytest.raises(MeasureError, match="stepped run covers"):
        step_deviations((times, volts), (times[short], volts[short]), STARTS, END)


def test_drift_and_its_range():
    print("# checking the drift of a held node")
    times = np.linspace(0.0, 10e-6, 101)
    held = 1.8 + 1e-3 * times
    assert drift(times, held, 1e-6, 9e-6) == pytest.approx(8e-9)
    with pytest.raises(MeasureError, match="drift needs"):
        drift(times, held, 1e-6, 11e-6)


def test_waves_read_back(tmp_path):
    print("# reading a wrdata file of two waveforms")
    path = tmp_path / "run.txt"
    times = np.array([0.0, 1e-9, 1e-9, 2e-9])
    path.write_text("".join(f"{t} {1.8 - t} {t} {0.9 + t}\n" for t in times))
    read_times, (first, second) = read_waves(path, 2)
    assert list(read_times) == [0.0, 1e-9, 2e-9]
    assert second[-1] == pytest.approx(0.9 + 2e-9)
    path.write_text("0 1 0 1\n1e-9 1 2e-9 1\n")
    with pytest.raises(MeasureError, match="one time scale"):
        read_waves(path, 2)
    path.write_text("0 1 0\n")
    with pytest.raises(MeasureError, match="3 columns, 4 expected"):
        read_waves(path, 2)


def test_skip_leaves_the_kick_out():
    print("# checking the settled change with the kicks left out")
    times, volts = ramp(1e-9)
    kicks = [(STARTS[0], 100e-6, 0.2e-6), (STARTS[1], -40e-6, 0.2e-6), (STARTS[2], 20e-6, 0.2e-6)]
    stepped = (times, kicked(times, volts, kicks))
    found = step_deviations((times, volts), stepped, STARTS, END, skip=1.5e-6)
    settled = [size * (1 + 2 * np.exp(-1.5e-6 / 0.2e-6)) / 3 for _, size, _ in kicks]
    assert [change for change, _ in found] == pytest.approx(settled, rel=1e-3)
    with pytest.raises(MeasureError, match="do not rise"):
        step_deviations((times, volts), stepped, STARTS, END, skip=3e-6)


def test_worst_difference_before_the_step():
    print("# checking the agreement of two runs before the first step")
    times, volts = ramp(3e-9)
    other_times, other = ramp(2e-9)
    other = other + np.where(other_times > STARTS[0] + 10e-9, 1e-3, 0.0)
    assert worst_difference((times, volts), (other_times, other), 0.0, STARTS[0]) < 1e-12
    assert worst_difference((times, volts), (other_times, other), 0.0, END) == pytest.approx(1e-3)
