"""Comparator noise from .noise."""

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from maarc.measure import noise  # noqa: E402
from maarc.measure.common import MeasureError, run, run_deck  # noqa: E402

# stage 2 release (clock 122) to the end of the tail (clock 771), 40 ns clocks
HOLD_S = (771 - 122) * 40e-9

# The pixel and ramp source resistors and the IBIAS source are made noiseless, because their
# noise belongs to the pixel, the ramp generator and the bias pin, not to the comparator.
FRONT = """\
.include {header}
.include {netlist}

* supplies and bias
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
ibias 0 IBIAS dc 10u
ribias IBIAS 0 100meg noisy=0
vota IOTA 0 1.5
xbias VDDA 0 IBIAS VTOP VCM VBP IOTA bias_gen

* pixel and ramp at their auto-zero levels
vpix PIXS 0 1.6
rpix PIXS INP 10k noisy=0
xwp INP 0 cparasitic c=1p
vramp RAMPS 0 1.8 ac 1
rramp RAMPS INM 1k noisy=0
xwm INM 0 cparasitic c=0.2p

* The input switches are open and the gates are held at VCM by noiseless resistors, so the
* operating point is that of auto-zero and the switches' own kT/C, which stage 2 stores, is left out.
vazi AZ_IN 0 0
rholdp GP VCM 1e12 noisy=0
rholdm GM VCM 1e12 noisy=0
xload TRIP_N OUT VDDD 0 sg13g2_inv_1
"""

# The stored quantity is the difference of the two coupling capacitors' voltages, which noiseless
# controlled sources form as one node.
STORED = """comparator noise stored at the stage 2 release
{front}
* stage 2 switches closed
vazo AZ_OUT 0 {vdd}
xdut VDDA 0 VDDD 0 INP INM VCM VBP AZ_IN AZ_OUT OUT D2 D2 D2R D2R GP GM G2 G2R X XB comparator_core
estored_a STORED_A 0 X G2 1
estored STORED STORED_A G2R XB 1

.control
noise v(STORED) vramp dec 50 1 10g 1
setplot noise1
set filetype=ascii
write noise_stored.raw
setplot noise2
print all
.endc
.end
"""

# G2 and G2R are held at their drains by noiseless resistors, whose poles lie near 50 Hz, far under 1/hold.
# The output is D3, the node whose crossing of MB decides, so the noise is band-limited by the whole
# linear chain as it is at a slow crossing; D2 alone would count noise that stage 3 never passes.
COMPARE = """comparator noise during comparison
{front}
* stage 2 switches open
vazo AZ_OUT 0 0
rhold2 G2 D2 1e12 noisy=0
rhold2r G2R D2R 1e12 noisy=0
xdut VDDA 0 VDDD 0 INP INM VCM VBP AZ_IN AZ_OUT OUT D2 D2 D2R D2R GP GM G2 G2R X XB comparator_core

.control
noise v(xdut.D3) vramp dec 50 1 10g 1
setplot noise1
set filetype=ascii
write noise_compare.raw
setplot noise2
print all
.endc
.end
"""


def simulate(name, deck):
    log = run_deck(name, deck)
    if not re.search(r"^onoise_total\s*=", log, re.M):
        raise MeasureError(f"{name}: no noise summary in {name}.log")
    if not pathlib.Path(f"{name}.raw").exists():
        raise MeasureError(f"{name}: no {name}.raw")


def main():
    try:
        header, netlist, folder = (os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ["SIGNOFF_VDDD"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"environment: {error}") from None
    os.chdir(folder)
    front = FRONT.format(header=header, netlist=netlist, vdd=vdd, vddd=vddd)

    # both configurations
    simulate("noise_stored", STORED.format(front=front, vdd=vdd))
    simulate("noise_compare", COMPARE.format(front=front))

    # window, breakdown and figure
    stage2, switches = roles(pathlib.Path(netlist).read_text())
    arguments = ["--stored", "noise_stored.raw", "--compare", "noise_compare.raw", "--hold", f"{HOLD_S:.6e}"]
    for fragment in stage2:
        arguments += ["--stage2", fragment]
    for fragment in ["xbias.xr"] + switches:
        arguments += ["--expect", fragment]
    return noise.main(arguments)


def roles(text):
    """Stage 2 loop devices and the four switches of comparator_core, as noise path fragments.

    The schematic names its blocks. An extracted core is flat with numbered devices, so they are told
    apart by their nets: the input switches are gated by AZ_IN and the stage 2 switches join D2S or D2RS,
    and the stage 2 loops are every device with a terminal on G2, G2R, D2S, D2RS, SG or AZOB, or a drain
    or source on D2 or D2R.
    """
    match = re.search(r"^\.subckt\s+comparator_core\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise MeasureError("the netlist holds no comparator_core")
    devices = [line.split() for line in match.group(1).splitlines() if line[:1] in ("x", "X")]
    if any(words[0].lower() == "xsp" for words in devices):
        stage2 = ["xdut.xst2.", "xdut.xst2r.", "xdut.xsz.", "xdut.xszr.", "xdut.xmaz", "xdut.xmsg"]
        return stage2, ["xdut.xsp.", "xdut.xsm.", "xdut.xsz.", "xdut.xszr."]
    stage2, switches = [], []
    for words in devices:
        if len(words) < 6 or not words[5].startswith("sg13_"):
            continue
        drain, gate, source = (net.lower() for net in words[1:4])
        fragment = f"xdut.{words[0].lower()}."
        if gate == "az_in" or {"d2s", "d2rs"} & {drain, source}:
            switches.append(fragment)
        if {"g2", "g2r", "d2s", "d2rs", "sg", "azob"} & {drain, gate, source} or {"d2", "d2r"} & {drain, source}:
            stage2.append(fragment)
    if len(switches) < 4:
        raise MeasureError(f"found {len(switches)} of the four switches in the extracted comparator_core")
    return stage2, switches


if __name__ == "__main__":
    run(main)
