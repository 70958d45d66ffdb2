import math

import pytest

from maarc.measure.common import MeasureError
from maarc.measure.phase_margin import main, phase_margin


def two_pole(a0, p1, p2, frequencies):
    rows = []
    for f in frequencies:
        t = a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))
        rows.append([f, t.real, t.imag])
    return rows


def sweep():
    return [10 ** (k / 50) for k in range(0, 500)]


def test_two_pole_known_margin():
    # a0 = 1000, p1 = 1 kHz, p2 = 1 MHz: unity near 786 kHz, margin near 51.8 deg
    rows = two_pole(1000, 1e3, 1e6, sweep())
    f = 1e3
    expected = None
    for k in range(200000):
        f *= 1.0001
        t = 1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e6))
        if abs(t) <= 1:
            expected = 180 + math.degrees(math.atan2(t.imag, t.real))
            break
    assert phase_margin(rows) == pytest.approx(expected, abs=0.3)


def test_single_pole_is_ninety():
    rows = two_pole(1000, 1e3, 1e12, sweep())
    assert phase_margin(rows) == pytest.approx(90, abs=0.5)


def test_sign_flip_is_rejected():
    rows = [[f, -re, -im] for f, re, im in two_pole(1000, 1e3, 1e6, sweep())]
    with pytest.raises(MeasureError):
        phase_margin(rows)


def test_gain_below_one_is_rejected():
    with pytest.raises(MeasureError):
        phase_margin(two_pole(0.5, 1e3, 1e6, sweep()))


def test_worst_of_two_files_in_both_orders(tmp_path, capsys):
    good, bad = tmp_path / "good.txt", tmp_path / "bad.txt"
    good.write_text("\n".join(" ".join(map(str, r)) for r in two_pole(1000, 1e3, 1e12, sweep())))
    bad.write_text("\n".join(" ".join(map(str, r)) for r in two_pole(1000, 1e3, 3e5, sweep())))
    worst = phase_margin([[float(w) for w in line.split()] for line in bad.read_text().splitlines()])
    for order in ([good, bad], [bad, good]):
        main([str(p) for p in order])
        last = capsys.readouterr().out.strip().splitlines()[-1]
        assert last == f"phase_margin_deg = {worst:.4f}"


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        main([str(tmp_path / "absent.txt")])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2 3\n2 x 4\n")
    with pytest.raises(MeasureError):
        main([str(garbled)])
