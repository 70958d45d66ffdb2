"""Tests of the benches' device and node lookups."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import comparator_margins  # noqa: E402
import model_blocks  # noqa: E402
import ramp  # noqa: E402
from maarc.measure.common import MeasureError  # noqa: E402

EXTRACTED_CORE = """\
.subckt comparator_core VDDA VSSA VDDD VSSD INP INM VCM VBP AZ_IN AZ_OUT OUT D2 D2S D2R D2RS GP GM G2 G2R
+ X XB
X0 xpre_tail GP X VDDA sg13_hv_pmos w=18u l=0.4u ng=10
X4 XB GM xpre_tail VDDA sg13_hv_pmos w=18u l=0.4u ng=10
X12 xpre_tail VBP VDDA VDDA sg13_hv_pmos w=12u l=2u ng=4
X30 VDDA VBP xst3_tail VDDA sg13_hv_pmos w=4u l=2u ng=2
.ends comparator_core
"""


def test_preamp_of_the_schematic():
    print("# finding the preamp in cells/comparator_core.spice")
    found = comparator_margins.preamp_devices((ROOT / "cells" / "comparator_core.spice").read_text())
    assert found == {"pair_plus": "xpre.xm1", "pair_minus": "xpre.xm2", "tail": "xpre.xmt"}


def test_preamp_of_an_extracted_cell():
    # the stage 3 tail also has VBP on its gate and VDDA on one side
    found = comparator_margins.preamp_devices(EXTRACTED_CORE)
    assert found == {"pair_plus": "x0", "pair_minus": "x4", "tail": "x12"}


def test_preamp_with_a_split_source_fails():
    text = EXTRACTED_CORE.replace("X4 XB GM xpre_tail", "X4 XB GM other")
    with pytest.raises(MeasureError):
        comparator_margins.preamp_devices(text)


def test_ota_devices_match_the_schematic():
    print("# matching cells/ramp_ota.spice against itself")
    found = ramp.ota_devices((ROOT / "cells" / "ramp_ota.spice").read_text())
    assert len(found) == 18
    assert all(instance == name for instance, name, _ in found)
    assert ("xp6", "xp6", "pmos") in found


def test_ota_device_of_another_circuit_fails():
    text = (ROOT / "cells" / "ramp_ota.spice").read_text().replace("xn9 x nc y1", "xn9 x nc y9")
    with pytest.raises(MeasureError):
        ramp.ota_devices(text)


def test_nodesets_keep_circuit_nodes_only(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("vg = 1.98\nxint.xota.f1 = 2.5e+00\nn.xbias.xmn_in.nsg13_hv_nmos#gp = 0.8\n"
                    "vdda#branch = -1e-3\ni(vhold) = 2e-9\n")
    lines = model_blocks.nodesets(path).splitlines()
    assert lines == [".nodeset v(vg)=1.98", ".nodeset v(xint.xota.f1)=2.5"]


@pytest.mark.parametrize("text", ["vg = 1.98\nramp 1.4\n", "vg = high\n", "ramp = 1.4\n"])
def test_nodesets_refuse_what_they_cannot_read(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model_blocks.nodesets(path)
