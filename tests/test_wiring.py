import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "wiring.py"
sys.path.insert(0, str(ROOT / "layout"))
import wiring  # noqa: E402

NETLIST = """\
.subckt comparator_core GP GM X
X1 X GP tail VDDA sg13_hv_pmos w=2u l=0.4u
Cw0 GP AZ_IN 1.5e-16
Cw1 GM AZ_IN 1.5e-16
Cw2 GP X 2f
Cw3 GM VSSA 1f
.ends
"""


def test_totals_add_both_ends_of_each_capacitor():
    found = wiring.totals(NETLIST)
    assert found["GP"] == pytest.approx(2.15e-15)
    assert found["GM"] == pytest.approx(1.15e-15)
    assert found["AZ_IN"] == pytest.approx(3e-16)
    assert found["X"] == pytest.approx(2e-15)


def run(tmp_path, text, *pairs):
    path = tmp_path / "core.spice"
    path.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *pairs], capture_output=True, text=True)


def test_pair_prints_the_signed_difference(tmp_path):
    result = run(tmp_path, NETLIST, "GP/GM", "GM/GP")
    assert result.returncode == 0
    assert "GP 2.150 fF, GM 1.150 fF, difference +1.000 fF" in result.stdout
    assert "GM 1.150 fF, GP 2.150 fF, difference -1.000 fF" in result.stdout


@pytest.mark.parametrize("text, pairs", [
    (NETLIST, ["GP/G2R"]),
    (NETLIST, ["GP"]),
    (NETLIST.replace("Cw3 GM VSSA 1f", "Cw3 GM VSSA"), ["GP/GM"]),
    (NETLIST.replace("1f", "1q"), ["GP/GM"]),
])
def test_missing_net_or_garbled_capacitor_fails(tmp_path, text, pairs):
    result = run(tmp_path, text, *pairs)
    assert result.returncode != 0
    assert "wiring:" in result.stderr
