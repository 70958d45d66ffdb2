"""Comparator noise from .noise."""

import math
import os
import re
import subprocess
import sys

# time from the stage 2 release (clock 114) to the end of the tail (clock 771)
HOLD_S = (771 - 114) * 40e-9
GAIN_HZ = 10e3

FRONT = """\
.include {header}
.include {netlist}

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
ibias 0 IBIAS dc 10u
ribias IBIAS 0 100meg
vota IOTA 0 1.5
xbias VDDA 0 IBIAS VTOP VCM VBP IOTA bias_gen

vpix PIXS 0 1.6
rpix PIXS INP 10k
vramp RAMPS 0 1.8 ac 1
rramp RAMPS INM 1k
xload TRIP_N OUT VDDD 0 sg13g2_inv_1
"""

AUTO_ZERO = """comparator noise, auto-zero configuration
{front}
vazi AZ_IN 0 {vdd}
vazo AZ_OUT 0 {vdd}
xdut VDDA 0 VDDD 0 INP INM VCM VBP AZ_IN AZ_OUT OUT comparator

.control
noise v(xdut.xcore.X, xdut.xcore.G2) vramp dec 20 1 10g 1
print noise2.onoise_total
.endc
.end
"""

COMPARISON = """comparator noise, comparison configuration
{front}
vazi AZ_IN 0 0
vazo AZ_OUT 0 0
xdut VDDA 0 VDDD 0 INP INM VCM VBP AZ_IN AZ_OUT OUT D2 D2 comparator_open

{open_cell}

.control
noise v(xdut.{node}) vramp dec 20 1 10g
setplot noise1
wrdata {name}.txt onoise_spectrum inoise_spectrum
.endc
.end
"""


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def open_cell(netlist):
    """comparator_core with its switches open and noiseless 1 TOhm resistors holding its operating point.

    With both switches open, the preamp gates and the stage 2 gate float, so .noise would have no
    operating point. The resistors stand in for the auto-zero that set those nodes, make no noise, and
    put their poles below 2 Hz, far under the double-sampling window.
    """
    text = open(netlist).read()
    match = re.search(r"^\.subckt\s+comparator_core\b.*?^\.ends\b[^\n]*", text, re.S | re.M | re.I)
    if not match:
        fail(f"no comparator_core in {netlist}")
    body = match.group(0).splitlines()
    body[0] = re.sub(r"comparator_core", "comparator_open", body[0], flags=re.I)
    body[-1] = ".ends comparator_open"
    holds = ["rhold_p GP VCM 1e12 noisy=0", "rhold_m GM VCM 1e12 noisy=0", "rhold_2 G2 D2S 1e12 noisy=0"]
    return "\n".join(body[:-1] + holds + body[-1:])


def simulate(name, deck):
    with open(f"{name}.sp", "w") as handle:
        handle.write(deck)
    print(f"# running {name}")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(f"{name}.log", "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        fail(f"{name}: ngspice failed, see {name}.log")
    return log


def spectrum(path):
    rows = []
    for line in open(path):
        words = line.split()
        if not words:
            continue
        values = [float(word) for word in words]
        # wrdata: frequency, output density, frequency, input density
        rows.append((values[0], values[1], values[3]))
    if len(rows) < 10:
        fail(f"{path}: too few points")
    return rows


def integrate(rows, weight):
    total = 0.0
    for (f0, s0, _), (f1, s1, _) in zip(rows, rows[1:]):
        total += 0.5 * (s0 * s0 * weight(f0) + s1 * s1 * weight(f1)) * (f1 - f0)
    return total


def gain_at(rows, frequency):
    row = min(rows, key=lambda r: abs(math.log(r[0] / frequency)))
    return row[1] / row[2]


def main():
    try:
        header, netlist, folder = (os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
    except (KeyError, ValueError) as error:
        fail(f"environment: {error}")
    os.chdir(folder)
    front = FRONT.format(header=header, netlist=netlist, vdd=vdd, vddd=vddd)

    # sample stored on the coupling capacitor when stage 2 is released
    log = simulate("noise_az", AUTO_ZERO.format(front=front, vdd=vdd))
    match = re.search(r"onoise_total\s*=\s*(\S+)", log)
    if not match:
        fail("noise_az: no total output noise")
    stored = float(match.group(1))
    lowered = log.lower()
    for part, label in (("xbias.xr", "rppd divider"), ("xsz", "stage 2 switch"), ("xsp", "input switch")):
        if part not in lowered:
            fail(f"noise_az: no contribution of the {label} in the summary")
        print(f"# {label} appears in the noise summary")

    # comparison: preamp output for the gain of the stored sample, stage 2 output for the comparison noise
    cell = open_cell(netlist)
    for name, node in (("noise_x", "xcore.X"), ("noise_d2", "D2")):
        simulate(name, COMPARISON.format(front=front, open_cell=cell, node=node, name=name))
    gain_x = gain_at(spectrum("noise_x.txt"), GAIN_HZ)
    rows = spectrum("noise_d2.txt")
    gain_d2 = gain_at(rows, GAIN_HZ)

    # The stored half of the double sampling is the auto-zero term, so the comparison noise is
    # weighted by half the window |1 - exp(-j 2 pi f T)|^2, which passes white noise once.
    window = lambda f: 2 * math.sin(math.pi * f * HOLD_S) ** 2
    compared = math.sqrt(integrate(rows, window)) / gain_d2
    stored_in = stored / gain_x
    total = math.hypot(compared, stored_in)
    for label, value in (("stored", stored_in), ("comparison", compared)):
        if not math.isfinite(value) or value <= 0:
            fail(f"{label} noise is not a positive number")
        print(f"# {label} term {value * 1e6:.1f} uV rms input-referred")
    print(f"# gain to X {gain_x:.1f}, to D2 {gain_d2:.1f} at {GAIN_HZ:.0f} Hz")
    # an estimate from small-signal .noise, not a transient noise run
    print(f"noise_uv = {total * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    main()
