import pytest

from maarc.measure.code_error import (MeasureError, code_at, error_in_steps, judge, lag, local_width,
                                      main, margin, read_columns, step_of, sweep)

PERIOD = 40e-9
EDGE = 6.38e-6
LATENCY = 4
TIMING = (EDGE, PERIOD, LATENCY)


def trip_at(index, q, edge=EDGE):
    """Trip time q clocks after the edge that registers step index."""
    return edge + (index + q) * PERIOD


def log_text(columns, edges=None, period=PERIOD, latency=LATENCY):
    lines = [f"clock_period = {period:e}", f"latency = {latency:e}"]
    for row, edge in (edges or {1: EDGE, 2: EDGE + 771 * PERIOD}).items():
        lines.append(f"edge_r{row}             =  {edge:e}")
    for tag, (code, ideal, trip) in columns.items():
        lines += [f"code_{tag} = {code:e}", f"ideal_{tag} = {ideal:e}"]
        if trip is not None:
            lines.append(f"trip_{tag}          =  {trip:e}")
    return "\n".join(lines) + "\n"


def last_lines(capsys):
    return capsys.readouterr().out.strip().splitlines()[-2:]


def test_local_width_follows_the_first_codes():
    print("widths at one code in each region", flush=True)
    assert local_width(0) == 1
    assert local_width(50.5) == 1
    assert local_width(400) == 4
    assert local_width(1230) == 7
    assert local_width(2460) == 11
    assert local_width(3900) == 14
    assert local_width(4095) == 14


def test_known_error_in_steps():
    # 3 LSB above at width 14 is 3/14 step; 2 LSB below at width 1 is -2 steps
    assert error_in_steps(3903, 3900) == pytest.approx(3 / 14)
    assert error_in_steps(48, 50) == pytest.approx(-2)


def test_levels_outside_the_range_are_clipped():
    # 4200 LSB reads 4095 exactly; -3 LSB reads 0 exactly; 4200 reading 4081 is one tail step low
    assert error_in_steps(4095, 4200) == 0 and error_in_steps(0, -3) == 0
    assert error_in_steps(4081, 4200) == pytest.approx(-1)


def test_steps_and_codes_at_the_ends():
    assert step_of(0) == (0, 0)
    index, fraction = step_of(50.9)
    assert (index, fraction) == (50, pytest.approx(0.9))
    index, fraction = step_of(3914.72)
    assert (index, fraction) == (594, pytest.approx(0.98))
    assert step_of(4095.5)[0] == 607
    assert code_at(-3) == 0 and code_at(-1) == 0
    assert code_at(0) == 1 and code_at(50) == 51 and code_at(606) == 4083
    # the tail saturates, and past it the preset stands
    assert code_at(607) == 4095 and code_at(613) == 4095 and code_at(700) == 4095
    with pytest.raises(MeasureError):
        step_of(4200)


def test_hand_worked_column():
    # 50.9 LSB is 0.9 of step 50 (50 to 51); a trip 2.3 clocks after the step's edge gives
    # p = 2.3 + 1 - 4 = -0.7, so the code is that of step 50 + ceil(-0.7) = 50, which is 51, and r = -1.6.
    # Positions f' in [0, 1) then have p' = f' - 1.6: below f' = 0.6 they read 50 (error -f'), above they
    # read 51 (error 1 - f'), so the worst is -0.6. A read of 49 leaves one step once f' > 0, at p' = -2,
    # 0.4 clock below f' = 0; a read of 52 leaves it at p' = 0, 0.6 clock above f' near 1.
    p = lag(trip_at(50, 2.3), EDGE, PERIOD, LATENCY, 50)
    assert p == pytest.approx(-0.7)
    error, smallest, line = judge("r1_c0", (51, 50.9, trip_at(50, 2.3)), TIMING)
    assert error == pytest.approx(-0.6, abs=2e-3)
    assert smallest == pytest.approx(0.4, abs=2e-3)
    assert "r -1.600" in line and "p -0.700" in line


def test_factor_of_two_or_swapped_sign_is_caught():
    # a later trip reads a higher code, one clock per step, and the edge counts against the trip
    assert lag(trip_at(50, 3.3), EDGE, PERIOD, LATENCY, 50) == pytest.approx(0.3)
    assert lag(trip_at(50, 2.3, edge=EDGE + PERIOD), EDGE + PERIOD, PERIOD, LATENCY, 50) == pytest.approx(-0.7)
    assert lag(trip_at(50, 2.3), EDGE, PERIOD, 5, 50) == pytest.approx(-1.7)
    judge("r1_c0", (52, 50.9, trip_at(50, 3.3)), TIMING)
    with pytest.raises(MeasureError, match="timing model"):
        judge("r1_c0", (50, 50.9, trip_at(50, 3.3)), TIMING)
    with pytest.raises(MeasureError, match="timing model"):
        judge("r1_c0", (51, 50.9, trip_at(50, 4.6)), TIMING)


def test_margin_is_signed_and_counts_whole_steps():
    # step 50 at f' = 0.5: reads 50 and 51 are within one step, 49 and 52 are not
    assert margin(50, 0.5, -1.5) == pytest.approx(0.5)
    assert margin(50, 0.5, -0.2) == pytest.approx(0.2)
    # p' = 0.5 reads 52, 1.5 steps high; it must fall 0.5 clock to read 51
    assert margin(50, 0.5, 0.5) == pytest.approx(-0.5)


def test_early_column_at_zero_is_judged_at_its_own_level():
    # tripped 7 clocks before the first step, it reads 0; only a read of 2 leaves one step, 10 clocks later
    error, smallest, line = judge("r2_c0", (0, 0.0, trip_at(0, -7)), TIMING)
    assert error == pytest.approx(0.0)
    assert smallest == pytest.approx(10.0)
    assert "judged at its own level" in line
    # the side with nothing to cross counts as large, not as zero
    assert margin(0, 0.0, -10) == pytest.approx(10)


def test_saturation_is_unbounded_above():
    index, fraction = step_of(4095.5)
    error, smallest = sweep(index, fraction, -1.5)
    assert error == pytest.approx(-0.5, abs=2e-3)
    assert smallest == pytest.approx(0.501)
    # any later read is 4095, so only the read of 4069 at p' = -2 bounds the margin
    assert margin(index, 0.5, 5.0) == pytest.approx(7.0)
    assert margin(index, 0.5, 500.0) == pytest.approx(502.0)


def test_column_past_the_tail_is_judged_on_its_code(tmp_path, capsys):
    error, smallest, line = judge("r2_c4", (4095, 4200, None), TIMING)
    assert error == 0 and smallest is None and "not applicable" in line
    with pytest.raises(MeasureError):
        judge("r2_c4", (4095, 4200, trip_at(600, 2)), TIMING)


def test_worst_is_picked_in_both_orders(tmp_path, capsys):
    # r1_c0: every position within 0.6 step, margin 0.4; r2_c1 at 3888.68 (0.12 of 3887 to 3901) tripped at
    # q = 2.1005: p = -0.8995, r = -1.0195, so f' = 0.020 reads 3901, 0.98 step high, and f' = 0.999 lies
    # 0.0205 clock below the read of 3915
    first = ("r1_c0", (51, 50.9, trip_at(50, 2.3)))
    index, fraction = step_of(3888.68)
    assert fraction == pytest.approx(0.12)
    second = ("r2_c1", (3901, 3888.68, trip_at(index, 2.1005, EDGE + 771 * PERIOD)))
    for order in ((first, second), (second, first)):
        print(f"columns in the order {[tag for tag, _ in order]}", flush=True)
        path = tmp_path / "run.log"
        path.write_text(log_text(dict(order)))
        main([str(path), "--expect", "2"])
        error, margin_line = last_lines(capsys)
        assert error == "code_error_steps = 0.9800"
        assert margin_line == "position_margin_clocks = 0.0205"


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        main([str(tmp_path / "absent.log")])


def test_garbled_or_unpaired_lines_fail():
    with pytest.raises(MeasureError):
        read_columns("code_r1_c0 = 12\nideal_r1_c0 = nonsense\n")
    with pytest.raises(MeasureError):
        read_columns("code_r1_c0 = 12\nideal_r1_c1 = 12\n")
    with pytest.raises(MeasureError):
        read_columns("code_r1_c0 = 12.4\nideal_r1_c0 = 12\n")
    with pytest.raises(MeasureError):
        read_columns("code_r1_c0 = 12\nideal_r1_c0 = 12\ntrip_r1_c0 = nan\n")
    with pytest.raises(MeasureError):
        read_columns("code_r1_c0 = 12\nideal_r1_c0 = 12\ntrip_r1_c3 = 1e-6\n")


@pytest.mark.parametrize("drop", ["trip_r1_c0", "edge_r1", "clock_period", "latency"])
def test_missing_timing_fails(tmp_path, drop):
    path = tmp_path / "run.log"
    text = log_text({"r1_c0": (51, 50.9, trip_at(50, 2.3))})
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith(drop)) + "\n")
    with pytest.raises(MeasureError):
        main([str(path), "--expect", "1"])


def test_wrong_count_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log_text({"r1_c0": (51, 50.9, trip_at(50, 2.3))}))
    with pytest.raises(MeasureError):
        main([str(path)])
