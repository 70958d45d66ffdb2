import pytest

from maarc.measure.code_error import MeasureError, errors_in_steps, ideal_code, local_width, main, read_pairs

LSB = 1.0 / 4096


def log_text(pairs):
    lines = []
    for tag, (code, ideal) in pairs.items():
        lines += [f"code_{tag} = {code:e}", f"ideal_{tag} = {ideal:e}"]
    return "\n".join(lines) + "\n"


def test_local_width_follows_the_first_codes():
    assert local_width(0) == 1
    assert local_width(50.5) == 1
    assert local_width(400) == 4
    assert local_width(1230) == 7
    assert local_width(2460) == 11
    assert local_width(3900) == 14
    assert local_width(4095) == 14


def test_ideal_code_clips():
    assert ideal_code(0.5 * LSB * 101, LSB) == pytest.approx(50.5)
    assert ideal_code(-0.01, LSB) == 0
    assert ideal_code(4200 * LSB, LSB) == 4095


def test_known_error_in_steps():
    # 3 LSB above at width 14 is 3/14 step; 2 LSB below at width 1 is -2 steps
    errors = errors_in_steps({"a": (3903, 3900), "b": (48, 50)})
    assert errors["a"] == pytest.approx(3 / 14)
    assert errors["b"] == pytest.approx(-2)


def test_levels_outside_the_range_are_clipped():
    # 4200 LSB reads 4095 exactly; -3 LSB reads 0 exactly; 4200 reading 4081 is one tail step low
    errors = errors_in_steps({"a": (4095, 4200), "b": (0, -3), "c": (4081, 4200)})
    assert errors["a"] == 0 and errors["b"] == 0
    assert errors["c"] == pytest.approx(-1)


def test_worst_is_picked_in_both_orders(tmp_path, capsys):
    for pairs in ({"r1_c0": (52, 50.5), "r1_c1": (3914, 3900)}, {"r1_c1": (3914, 3900), "r1_c0": (52, 50.5)}):
        path = tmp_path / "run.log"
        path.write_text(log_text(pairs))
        main([str(path), "--expect", "2"])
        assert capsys.readouterr().out.strip().splitlines()[-1] == "code_error_steps = 1.5000"


def test_a_low_code_counts_as_much_as_a_high_one(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log_text({"x": (3872, 3900), "y": (51, 50.5)}))
    main([str(path), "--expect", "2"])
    assert capsys.readouterr().out.strip().splitlines()[-1] == "code_error_steps = 2.0000"


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        main([str(tmp_path / "absent.log")])


def test_garbled_or_unpaired_lines_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_pairs("code_a = 12\nideal_a = nonsense\n")
    with pytest.raises(MeasureError):
        read_pairs("code_a = 12\nideal_b = 12\n")
    with pytest.raises(MeasureError):
        errors_in_steps({"a": (12.4, 12)})


def test_wrong_count_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log_text({"a": (10, 10)}))
    with pytest.raises(MeasureError):
        main([str(path)])
