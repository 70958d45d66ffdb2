import json
from pathlib import Path

import pytest

from maarc import pattern

CASES = json.loads((Path(__file__).parent / "cases" / "pattern.json").read_text())


@pytest.mark.parametrize("mode", ["0db", "-6db", "-12db", "linear"])
def test_step_counts(mode):
    assert len(pattern.widths(mode)) == CASES["steps"][mode]


@pytest.mark.parametrize("mode", ["0db", "-6db", "-12db"])
def test_rounding_first_misses_the_counts(mode):
    assert len(pattern.widths(mode, rounded=True)) == CASES["steps_rounded"][mode]


def test_last_level_and_widest_at_minus_6db():
    widths = pattern.widths("-6db")
    assert pattern.levels("-6db")[-1] == CASES["last_level_-6db"]
    assert max(widths) == CASES["widest_-6db"]


def test_first_codes_at_minus_6db():
    codes = pattern.first_codes("-6db")
    assert list(codes) == list(range(1, 15))
    assert list(codes.values()) == CASES["first_codes_-6db"]


def test_widths_never_fall_and_never_pass_full_scale():
    widths = pattern.widths("-6db")
    assert all(b >= a for a, b in zip(widths, widths[1:]))
    assert sum(widths) <= pattern.FULL_SCALE


def test_unknown_mode_fails():
    with pytest.raises(KeyError):
        pattern.levels("+6db")


def test_command_line_takes_every_mode_by_name(capsys):
    for name, mode in pattern.COMMAND_MODES.items():
        assert pattern.main(["--mode", name]) == 0
        assert f"steps = {CASES['steps'][mode]}" in capsys.readouterr().out
