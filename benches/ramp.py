#!/usr/bin/env python3
"""Ramp bench: the -6 dB ramp at the conversion load, trimmed at one point of a ramp run."""

import argparse
import os
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from maarc import pattern  # noqa: E402
from maarc.measure import ramp_error  # noqa: E402
from maarc.measure.common import TRANSIENT_ERRORS, MeasureError, log_value, read_columns, run, run_deck  # noqa: E402

PERIOD = ramp_error.PERIOD_S
LSB = ramp_error.LSB_V
FIRST_CLOCK = ramp_error.FIRST_CLOCK
TAIL = ramp_error.TAIL_STEPS
SAMPLE_DELAY = ramp_error.SAMPLE_DELAY_S

# row clocks of the sequencer (rtl/maarc_sequencer.sv)
RELEASE_CLOCK = 80
PIXEL_RESET_CLOCK = 89
AZ_IN_CLOCK = 112
AZ_OUT_CLOCK = 122
TRANSFER_CLOCKS = (128, 144)
END_CLOCK = 771
EDGE = 0.2e-9
IREF = 0.98e-6
VRESET = 2.0
RESET_STEP = 0.02

# the array as two column loads: five dark columns, and a flat field of 59 that crosses near the end
LINES = [("dark", 50.1, 5), ("flat", 3900.0, 59)]

SUPPLIES = """\
* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* bias pins, current into each pin through a high source impedance
iibias 0 ibias dc 10u
ribias ibias 0 100meg
iiref 0 iref dc {iref}
riref iref 0 1g
xbias vdda 0 ibias vtop vcm vbp ib_ota bias_gen
"""

# KLU in place of the default sparse solver: at tt and ss_cold the ramp agreed with the default's within
# 0.03 uV at every clock edge and 2 uV anywhere, and the run took 231 and 242 s against 320 and 600 s.
SOLVER = ".option klu"

# What both decks hold: the ramp generator as its two halves, so that the trim deck can hold the virtual ground
RAMP_GEN = """\
.include {header}
.include {netlist}
.include {root}/cells/ramp_gen.spice
{options}

{supplies}
* DAC bits and ramp reset: sequencer levels into kit buffers, then level shifters
{controls}

xdac vdda 0 iref vref b0 b0b b1 b1b b2 b2b b3 b3b vg ramp_dac
xint vdda 0 ib_ota azi azib vtop vref rst rstb vg ramp ramp_loop
"""

# The columns draw no DC current from the DAC, VG or VTOP, so the trim is found without them. At tt and
# ss_cold the trim moved by 3.3 ppm and the ramp by 3.3 uV from a deck that trims with the columns in
# place, and the DC run took 30 s in place of 58 to 196 s.
TRIM_DECK = """\
MAARC ramp trim: DAC currents at every code in use and C_int
{ramp_gen}
* DC fixtures on the virtual ground, the ramp and VTOP, 1 Ohm once the reset level is known
vhold hold 0 dc 1.8
rhold hold vg 1e15
vforce force 0 dc 1.8 ac 0
rforce force ramp 1e15
vtophold tophold 0 dc 1.8
rtophold tophold vtop 1e15

.control
save v(ramp) v(vg) v(vtop) i(vhold)

* results stay in the constant plot, which every later plot can read
let idac = vector(16)*0
let vground = 0
let vtop_level = 0
let cint = 0
let fall = 0
let correction = 0
let reference = 0
let trim = 1
let current_trim = 0

* virtual ground level with the integrator in reset
op
let vground[0] = v(vg)
let vtop_level[0] = v(vtop)
print vground vtop_level

* hold VG and the ramp there, reset open
alter vhold dc = vground
alter vforce dc = vground
alter rhold resistance = 1
alter rforce resistance = 1
alter vrst dc = 0

* C_int from the current that the ramp drives into the held virtual ground, with VTOP held
alter vtophold dc = vtop_level
alter rtophold resistance = 1
alter vforce acmag = 1
ac lin 1 100k 100k
let cint[0] = imag(i(vhold))/(2*pi*100e3)
alter vforce acmag = 0
alter rtophold resistance = 1e15
print cint

* DAC current at every code that the pattern uses, then the trim
* The reference mirror is not exactly linear in IREF, so the trim is refined three times at the new IREF.
{dc_passes}

* current scale that the trim gives, at the widest code
let current_trim[0] = reference/idac[{widest}]
print current_trim
rusage time
.endc
.end
"""

TRAN_DECK = """\
MAARC ramp bench, -6 dB ramp at the conversion load
{ramp_gen}
* pixel lines, 10 kOhm and 1 pF a column
{pixels}

* the 64 columns
{columns}

.control
save v(ramp) v(vg) v(vref) v(vcm){margin_vectors}
tran {step} {stop}
wrdata {out} v(ramp)
wrdata {nodes} v(vg) v(vref) v(vcm)
{margin_lines}rusage time totiter accept rejected
.endc
.end
"""

DC_PASS = """\
{ops}
let fall[0] = {period}/cint*({weighted})
let correction[0] = {target}/fall
let trim[0] = trim*correction
let reference[0] = idac[{code}]
print fall correction trim
"""

# Every code follows IREF as the widest code does, so a refinement takes one operating point.
DC_REFINE = """\
alter iiref dc = {iref}*trim
op
let fall[0] = fall*i(vhold)/reference
let reference[0] = i(vhold)
let correction[0] = {target}/fall
let trim[0] = trim*correction
print fall correction trim
"""


def code_of_clock(clock, widths):
    """DAC code during a row clock: the width of the present step, 0 outside the conversion."""
    step = clock - FIRST_CLOCK
    if 0 <= step < len(widths):
        return widths[step]
    if len(widths) <= step < len(widths) + TAIL:
        return widths[-1]
    return 0


def bit_waves(widths):
    """PWL points of the four DAC bits at sequencer levels, changing only where the code changes."""
    waves = [[(0.0, 0)] for _ in range(4)]
    previous = 0
    for clock in range(END_CLOCK + 1):
        code = code_of_clock(clock, widths)
        if code != previous:
            start = clock * PERIOD
            for bit, wave in enumerate(waves):
                old, new = (previous >> bit) & 1, (code >> bit) & 1
                if old != new:
                    wave.append((start, old))
                    wave.append((start + EDGE, new))
            previous = code
    return waves


def pwl(points, high):
    text = " ".join(f"{t:.6g} {level * high:.6g}" for t, level in points)
    return f"pwl({text})"


def controls(widths, vddd):
    lines = []
    for bit, wave in enumerate(bit_waves(widths)):
        lines += [f"vdac{bit} sdac{bit} 0 dc 0 {pwl(wave, vddd)}",
                  f"xbuf{bit} dac{bit} sdac{bit} vddd 0 sg13g2_buf_1",
                  f"xlu{bit} vddd 0 vdda 0 dac{bit} b{bit} b{bit}b level_up"]
    # ramp reset, input and stage 2 auto-zero: high from the start, released at the sequencer's clocks
    for name, short, clock in (("rst", "r", RELEASE_CLOCK), ("azi", "i", AZ_IN_CLOCK), ("azo", "o", AZ_OUT_CLOCK)):
        release = clock * PERIOD
        lines += [f"v{name} s{name} 0 dc {vddd} pwl(0 {vddd} {release:.6g} {vddd} {release + EDGE:.6g} 0)",
                  f"xbuf{short} {name}_d s{name} vddd 0 sg13g2_buf_1",
                  f"xlu{short} vddd 0 vdda 0 {name}_d {name} {name}b level_up"]
    return "\n".join(lines)


def pixels():
    """Each line's source: reset level with its release step, then the signal over the transfer."""
    reset = PIXEL_RESET_CLOCK * PERIOD
    start, end = (clock * PERIOD for clock in TRANSFER_CLOCKS)
    lines = []
    for name, level, count in LINES:
        signal = VRESET - level * LSB
        points = [(0, VRESET + RESET_STEP), (reset, VRESET + RESET_STEP), (reset + 5e-9, VRESET), (start, VRESET),
                  (end, signal)]
        text = " ".join(f"{time:.6g} {volts:.6f}" for time, volts in points)
        lines += [f"vpix{name} psrc{name} 0 dc {VRESET + RESET_STEP} pwl({text})",
                  f"rpix{name} psrc{name} pix{name} {10e3 / count:.6g}",
                  f"xwpix{name} pix{name} 0 cparasitic c={count}p"]
    return "\n".join(lines)


def columns():
    return "\n".join(f"xcol{name} vdda vddd 0 pix{name} ramp vcm vbp azi azo column_load n={count}"
                     for name, _, count in LINES)


def dc_trim(counts, vddd):
    """Control lines: DAC current at every code in use, the trim, then three passes at the widest code."""
    ops = []
    for code in sorted(counts):
        for bit in range(4):
            ops.append(f"alter vdac{bit} dc = {vddd if (code >> bit) & 1 else 0}")
        ops += ["op", f"let idac[{code}] = i(vhold)"]
    ops.append("print idac")
    weighted = " + ".join(f"{count}*idac[{code}]" for code, count in sorted(counts.items()))
    target = f"{sum(code * n for code, n in counts.items())}*{LSB!r}"
    widest = max(counts)
    first = DC_PASS.format(ops="\n".join(ops), period=PERIOD, weighted=weighted, target=target, code=widest)
    return "\n".join([first] + [DC_REFINE.format(iref=IREF, target=target)] * 3)


def supplies(vdd, vddd, iref):
    return SUPPLIES.format(vdd=vdd, vddd=vddd, iref=iref)


def trim_deck(header, netlist, vdd, vddd):
    """DC deck: the DAC current at every code of the -6 dB pattern, C_int, VTOP and the trim."""
    widths = pattern.widths("-6db")
    counts = Counter(widths)
    ramp_gen = RAMP_GEN.format(header=header, netlist=netlist, root=ROOT, options=SOLVER,
                               supplies=supplies(vdd, vddd, IREF), controls=controls(widths, vddd))
    return TRIM_DECK.format(ramp_gen=ramp_gen, dc_passes=dc_trim(counts, vddd), widest=max(counts))


def ota_devices(netlist):
    """The OTA's devices in NETLIST, as instance names with their schematic names, matched by terminals."""
    def devices(text):
        body = re.search(r"^\.subckt ramp_ota .*?^\.ends", text, re.M | re.S | re.I)
        if not body:
            raise MeasureError("no ramp_ota subcircuit")
        found = {}
        for line in body.group(0).splitlines():
            words = line.split()
            if len(words) > 5 and words[0].lower().startswith("x") and words[5].startswith("sg13_hv_"):
                found[words[0].lower()] = (frozenset((words[1], words[3])), words[2], words[5])
        return found

    schematic = {key: name for name, key in devices((ROOT / "cells" / "ramp_ota.spice").read_text()).items()}
    found = []
    for instance, key in devices(netlist).items():
        if key not in schematic:
            raise MeasureError(f"OTA device {instance} matches no schematic device")
        found.append((instance, schematic[key], key[2][-4:]))
    if len(found) != len(schematic):
        raise MeasureError(f"the netlist's OTA has {len(found)} devices, the schematic {len(schematic)}")
    return sorted(found, key=lambda entry: entry[1])


def margin_vector(instance, kind):
    return f"@n.xint.xota.{instance}.nsg13_hv_{kind}[vsat]"


def tran_deck(env, trim, step, reltol="", out="ramp.txt", margins=()):
    """Transient deck: the -6 dB ramp at the conversion load with IREF scaled by TRIM.

    MARGINS lists OTA devices whose VDS - VDSAT the run writes to margins.txt.
    """
    widths = pattern.widths("-6db")
    vdd, vddd = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDD"])
    options = SOLVER + (f"\n.option reltol={reltol}" if reltol else "")
    ramp_gen = RAMP_GEN.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=ROOT,
                               options=options, supplies=supplies(vdd, vddd, f"{IREF * trim:.9g}"),
                               controls=controls(widths, vddd))
    vectors = " ".join(margin_vector(instance, kind) for instance, _, kind in margins)
    return TRAN_DECK.format(ramp_gen=ramp_gen, pixels=pixels(), columns=columns(), step=step,
                            stop=f"{END_CLOCK * PERIOD:.6g}", out=out, nodes=out.replace(".txt", "_nodes.txt"),
                            margin_vectors=f" {vectors}" if vectors else "",
                            margin_lines=f"wrdata margins.txt {vectors}\n" if vectors else "")


def print_margins(margins, path="margins.txt"):
    """Least VDS - VDSAT of each OTA device over the conversion, and the worst as a figure."""
    columns = read_columns(path, count=2 * len(margins))
    rows = [row for row in columns if FIRST_CLOCK * PERIOD <= row[0] <= END_CLOCK * PERIOD]
    if not rows:
        raise MeasureError(f"{path} has no point inside the conversion")
    least = {}
    for index, (instance, name, _) in enumerate(margins):
        least[name] = min(row[2 * index + 1] for row in rows)
    print("# VDS - VDSAT of the OTA's devices, least over the conversion: "
          + ", ".join(f"{name} {value * 1e3:.0f} mV" for name, value in least.items()))
    worst = min(least, key=least.get)
    print(f"# least margin in {worst}")
    print(f"ota_margin_v = {least[worst]:.4f}")


def read_trim(log):
    """Trim, C_int and DAC currents of a trim deck's log; fails if the last pass still corrects."""
    correction = log_value(log, "correction")
    if abs(correction - 1) > 1e-5:
        raise MeasureError(f"the last DC pass still corrects the trim by {correction:.7f}")
    return log_value(log, "trim"), log_value(log, "cint"), dac_currents(log)


def analysis_time(log):
    times = re.findall(r"^Total analysis time \(seconds\) = (\S+)", log, re.M)
    if not times:
        raise MeasureError("the log gives no analysis time")
    return float(times[-1])


def dac_currents(log):
    """DAC current by code from the last idac table of the DC run."""
    tables = re.findall(r"^Index\s+idac\s*\n-+\n((?:\d+\s+\S+\s*\n)+)", log, re.M)
    if not tables:
        raise MeasureError("the trim log has no idac table")
    return [float(line.split()[1]) for line in tables[-1].strip().splitlines()]


def main():
    parser = argparse.ArgumentParser(description="Trim the -6 dB ramp at one point of a ramp run, then simulate and measure it.")
    parser.add_argument("--step", default="3n", help="transient step and largest time step")
    parser.add_argument("--reltol", default="", help="reltol of the deck, empty for the configuration's")
    args = parser.parse_args()

    env = os.environ
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_DIR"):
        if name not in env:
            raise MeasureError(f"{name} is not set")
    os.chdir(env["SIGNOFF_DIR"])
    print(f"# corner {env.get('SIGNOFF_CORNER')}, {env['SIGNOFF_VDD']} V, {env.get('SIGNOFF_TEMP')} C, "
          f"seed {env.get('SIGNOFF_SEED')}, step {args.step}, reltol {args.reltol or 'default'}", flush=True)

    # compute the trim from DC currents and C_int, for comparison only
    vdd, vddd = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDD"])
    trim_log = run_deck("ramp_trim", trim_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, vddd),
                        TRANSIENT_ERRORS)
    computed, cint, current = read_trim(trim_log)

    # read the trim from a ramp run at the design IREF
    first_log = run_deck("ramp_untrimmed", tran_deck(env, 1.0, args.step, args.reltol, "ramp_untrimmed.txt"),
                         TRANSIENT_ERRORS)
    target = ramp_error.ideal_levels("-6db")[len(pattern.widths("-6db"))]
    untrimmed = ramp_error.fall(*ramp_error.read_ramp("ramp_untrimmed.txt"), SAMPLE_DELAY)
    trim = target / untrimmed
    print(f"# untrimmed ramp falls {untrimmed:.3f} LSB to code {target}, {SAMPLE_DELAY * 1e9:.1f} ns after each edge")

    # apply it once and judge the trimmed run
    margins = ota_devices(Path(env["SIGNOFF_NETLIST"]).read_text())
    log = run_deck("ramp", tran_deck(env, trim, args.step, args.reltol, margins=margins), TRANSIENT_ERRORS)
    print(f"# DC run {analysis_time(trim_log):.1f} s, transients {analysis_time(first_log):.1f} and "
          f"{analysis_time(log):.1f} s")
    print(f"# C_int {cint * 1e12:.4f} pF, IREF {IREF * trim * 1e6:.4f} uA")
    print(f"trim = {trim:.6f}")
    print(f"computed_trim = {computed:.6f}")
    print(f"trim_difference_ppm = {(trim / computed - 1) * 1e6:.1f}")

    # binary groups against the mean unit, the one-unit group standing for one unit's error
    unit = sum(current[1 << bit] for bit in range(4)) / 15
    groups = [current[1 << bit] / ((1 << bit) * unit) - 1 for bit in range(4)]
    print(f"# DAC unit {unit * 1e9:.3f} nA at IREF {IREF * 1e6:.2f} uA; groups 1, 2, 4, 8 against the mean unit: "
          + ", ".join(f"{100 * g:+.3f} %" for g in groups))
    print(f"unit_error_pct = {100 * groups[0]:.4f}")
    print_margins(margins)

    # ramp against the ideal pattern
    return ramp_error.main(["ramp.txt", "--tail", str(TAIL), "--first-clock", str(FIRST_CLOCK),
                            "--delay-ns", f"{SAMPLE_DELAY * 1e9:.6g}"])


if __name__ == "__main__":
    run(main)
