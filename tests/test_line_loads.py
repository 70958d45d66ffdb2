import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import line_loads  # noqa: E402

# a line INM across the strip and its halves, and the gate GM of the middle strip
NETLIST = """\
C0 INM VSSA 20f
C1 INM GM 6f
C2 INM a_n580_100# 6f
C3 GM VSSA 40f
C4 GM GP 10f
C5 GP VSSA 40f
C6 VBP VDDA 8f $ **FLOATING
"""


def shares():
    found, devices = line_loads.capacitors(NETLIST)
    assert devices == 0
    return line_loads.loads(found, ["INM", "VBP"], {"INM", "GM", "GP", "VBP", "VDDA", "VSSA"}, "VSSA", ["GM", "GP"])


def test_a_line_is_halved_and_a_node_counted_whole():
    found = shares()
    assert sum(found["INM"].values()) == pytest.approx(16e-15)
    assert found["INM"]["unlabelled"] == pytest.approx(3e-15)
    assert sum(found["GM"].values()) == pytest.approx(56e-15)
    assert found["VBP"]["VDDA"] == pytest.approx(4e-15)


def test_spice_parameters_take_the_node_share_whole(tmp_path):
    out = tmp_path / "loads.spice"
    line_loads.write_spice(out, tmp_path / "strip.gds", "strip", shares(),
                           [("INM", "GM"), ("GM", "INM"), ("GM", "GP")], ["INM", "VBP"])
    values = dict(line.split()[1].split("=") for line in out.read_text().splitlines() if line.startswith(".param"))
    assert float(values["cw_inm_gm"]) == pytest.approx(6e-15)
    assert float(values["cw_inm"]) == pytest.approx(10e-15)
    assert float(values["cw_gm_inm"]) == pytest.approx(6e-15)
    assert float(values["cw_gm"]) == pytest.approx(40e-15)


def test_an_unreadable_capacitor_fails():
    with pytest.raises(SystemExit):
        line_loads.capacitors("C0 INM VSSA twenty\n")
