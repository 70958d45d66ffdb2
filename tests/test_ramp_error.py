"""Tests of the ramp error measurement."""

import numpy as np
import pytest

from maarc.measure.common import MeasureError, run
from maarc.measure.ramp_error import (FIRST_CLOCK, LSB_V, PERIOD_S, edge_errors, fall, fit_delay, ideal_levels,
                                      main, read_ramp)


def synthetic(path, delay=13e-9, start=1.8, bumps=(), scale=1.0, step=1e-9):
    """Ideal -6 dB ramp, linear within each clock, delayed, with flat bumps of +-2 ns at chosen edges."""
    levels = ideal_levels()
    edges = (FIRST_CLOCK + np.arange(len(levels))) * PERIOD_S
    times = np.arange(0.0, edges[-1] + 3 * PERIOD_S, step)
    volts = start - scale * LSB_V * np.interp(times - delay, edges, levels)
    for edge, millivolts in bumps:
        volts[np.abs(times - edges[edge] - delay) <= 2.01e-9] += millivolts * 1e-3
    np.savetxt(path, np.column_stack([times, volts]))
    return path


def figures(path, capsys, delay_ns=13.0):
    print(f"# measuring {path.name}")
    assert main([str(path), "--delay-ns", str(delay_ns)]) == 0
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_ideal_ramp_has_no_error(tmp_path, capsys):
    found = figures(synthetic(tmp_path / "ramp.txt"), capsys)
    assert found["best_delay_ns"] == pytest.approx(13.0, abs=0.01)
    assert found["sample_delay_ns"] == 13.0
    assert found["error_mv"] < 0.001


def test_fixed_delay_is_judged_not_the_best(tmp_path, capsys):
    # sampled 5 ns late on a 14 LSB slope, less the 1 LSB slope that the start level takes
    found = figures(synthetic(tmp_path / "ramp.txt"), capsys, delay_ns=18.0)
    assert found["best_delay_ns"] == pytest.approx(13.0, abs=0.01)
    assert found["error_mv"] == pytest.approx(5 / 40 * (14 - 1) * LSB_V * 1e3, rel=0.01)


@pytest.mark.parametrize("scale", [0.97, 1.0, 1.02])
def test_fall_to_code_4083(tmp_path, scale):
    times, volts = read_ramp(synthetic(tmp_path / "ramp.txt", scale=scale))
    assert fall(times, volts, 13e-9) == pytest.approx(4083 * scale, rel=1e-6)


@pytest.mark.parametrize("delay_ns", [4.0, 13.0, 41.0, 70.0])
def test_delay_is_found(tmp_path, delay_ns):
    times, volts = read_ramp(synthetic(tmp_path / "ramp.txt", delay=delay_ns * 1e-9))
    assert fit_delay(times, volts, ideal_levels()) * 1e9 == pytest.approx(delay_ns, abs=0.01)


def test_wrong_delay_shows_as_error(tmp_path):
    times, volts = read_ramp(synthetic(tmp_path / "ramp.txt"))
    errors = edge_errors(times, volts, 18e-9, ideal_levels())
    # 5 ns late on a 14 LSB slope, less the 1 LSB slope that the start level takes
    assert np.max(np.abs(errors)) == pytest.approx(5 / 40 * (14 - 1) * LSB_V, rel=0.01)


def test_bump_known_answer(tmp_path, capsys):
    found = figures(synthetic(tmp_path / "ramp.txt", bumps=[(400, 0.8)]), capsys)
    assert found["error_mv"] == pytest.approx(0.8, abs=0.01)
    assert found["best_delay_ns"] == pytest.approx(13.0, abs=0.1)


def test_worst_in_both_orders(tmp_path, capsys):
    first = figures(synthetic(tmp_path / "a.txt", bumps=[(200, 0.3), (450, -0.6)]), capsys)
    second = figures(synthetic(tmp_path / "b.txt", bumps=[(200, -0.6), (450, 0.3)]), capsys)
    assert first["error_mv"] == pytest.approx(0.6, abs=0.01)
    assert second["error_mv"] == pytest.approx(0.6, abs=0.01)


def test_tail_is_compared(tmp_path, capsys):
    # the last compared edge lies in the tail, past code 4083
    levels = ideal_levels()
    assert levels[607] == 4083 and levels[-3] == 4083 + 5 * 14
    found = figures(synthetic(tmp_path / "ramp.txt", bumps=[(len(levels) - 3, -0.5)]), capsys)
    assert found["error_mv"] == pytest.approx(0.5, abs=0.01)


def test_gain_error_of_two_shows(tmp_path):
    times, volts = read_ramp(synthetic(tmp_path / "ramp.txt", scale=2.0))
    errors = edge_errors(times, volts, 13e-9, ideal_levels())
    assert np.max(np.abs(errors)) == pytest.approx((4083 + 6 * 14) * LSB_V, rel=0.01)


@pytest.mark.parametrize("scale", [2.0, -1.0])
def test_wrong_gain_or_sign_fails(tmp_path, scale):
    # no delay within a clock fits such a ramp, so the measurement stops
    path = synthetic(tmp_path / "ramp.txt", scale=scale)
    with pytest.raises(SystemExit) as stop:
        run(lambda: main([str(path), "--delay-ns", "13"]))
    assert stop.value.code == 1


def test_delay_beyond_two_clocks_is_refused(tmp_path):
    times, volts = read_ramp(synthetic(tmp_path / "ramp.txt", delay=95e-9))
    with pytest.raises(MeasureError):
        fit_delay(times, volts, ideal_levels())


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        run(lambda: main([str(tmp_path / "none.txt")]))
    assert stop.value.code == 1


def test_short_file_fails(tmp_path):
    path = synthetic(tmp_path / "ramp.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) * 2 // 3]) + "\n")
    with pytest.raises(SystemExit) as stop:
        run(lambda: main([str(path)]))
    assert stop.value.code == 1


@pytest.mark.parametrize("garble", ["0 1.8\n1e-9 nan\n", "0 1.8\nramp failed\n", "0 1.8 2\n1e-9 1.8 2\n", "",
                                    "0 1.8\n2e-9 1.8\n1e-9 1.8\n"])
def test_garbled_file_fails(tmp_path, garble):
    path = tmp_path / "ramp.txt"
    path.write_text(garble)
    with pytest.raises(MeasureError):
        read_ramp(path)
