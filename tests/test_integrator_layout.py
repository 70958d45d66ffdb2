"""Tests of the integrator's capacitors as layout/ramp_core.py draws them."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import ramp_core  # noqa: E402


def test_plates_read_from_the_schematic():
    print("# reading the MIM plates of cells/ramp_integrator.spice")
    capacitors = ramp_core.read_capacitors("ramp_integrator")
    assert capacitors["xcint"][:2] == ("VG", "RAMP")
    assert capacitors["xchold"][:2] == ("VREF", "VSSA")


@pytest.mark.parametrize("w, l", [(81.6, 81.6), (36.5, 36.5), (75.0, 75.0), (120.0, 60.0)])
def test_squares_keep_the_area_within_the_mim_limit(w, l):
    parts, side = ramp_core.mim_squares(w, l)
    print(f"# {w} x {l} um: {parts} MIMs of {side} um")
    assert side * side <= ramp_core.MIM_AREA
    assert parts * side * side == pytest.approx(w * l, rel=1e-3)
