import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

FINGER_A = "X2 tail GP x VDDA sg13_hv_pmos ad=0.38p pd=2.38u as=0.48p ps=2.88u w=2u l=0.5u pre_layout=0"
FINGER_B = "X3 x GP tail VDDA sg13_hv_pmos ad=0.10p pd=1.00u as=0.20p ps=1.50u w=2u l=0.5u pre_layout=0"


def devices(lines):
    return [merge_fingers.parse_mos(line) for line in lines if merge_fingers.parse_mos(line)]


def test_swapped_fingers_merge_with_their_junctions_swapped():
    merged = devices(merge_fingers.merge([FINGER_A, FINGER_B]))
    assert len(merged) == 1
    name, drain, gate, source, body, model, params = merged[0]
    assert (name, drain, source, params["ng"]) == ("X2", "tail", "x", "2")
    assert merge_fingers.value(params["w"]) == pytest.approx(4e-6)
    # the second finger's source sits on the first one's drain
    assert merge_fingers.value(params["ad"]) == pytest.approx(0.58e-12)
    assert merge_fingers.value(params["as"]) == pytest.approx(0.58e-12)
    assert merge_fingers.value(params["pd"]) == pytest.approx(3.88e-6)
    assert merge_fingers.value(params["ps"]) == pytest.approx(3.88e-6)


def test_order_of_fingers_does_not_change_the_totals():
    forward = devices(merge_fingers.merge([FINGER_A, FINGER_B]))[0][6]
    backward = devices(merge_fingers.merge([FINGER_B, FINGER_A]))[0][6]
    for key in ("w", "ad", "as", "pd", "ps"):
        assert merge_fingers.value(forward[key]) == pytest.approx(merge_fingers.value(backward[key]))


def test_fingers_of_other_gates_lengths_or_widths_stay_apart():
    other_gate = FINGER_B.replace(" GP ", " GM ")
    other_length = FINGER_B.replace("l=0.5u", "l=1u")
    other_width = FINGER_B.replace("w=2u", "w=3u")
    for line in (other_gate, other_length, other_width):
        assert len(devices(merge_fingers.merge([FINGER_A, line]))) == 2


def test_capacitors_pass_through():
    lines = [".subckt cell A B", FINGER_A, "Cw0 A B 3.5e-16", "X9 A B cap_cmim w=2u l=2u", ".ends cell"]
    merged = merge_fingers.merge(lines)
    assert "Cw0 A B 3.5e-16" in merged and "X9 A B cap_cmim w=2u l=2u" in merged


def test_a_garbled_parameter_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge([FINGER_A.replace("w=2u", "w=2x")])
    with pytest.raises(ValueError):
        merge_fingers.merge([FINGER_A.replace(" ad=0.38p", "")])


def test_a_file_without_a_subcircuit_fails(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(FINGER_A + "\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and not (tmp_path / "out.spice").exists()
