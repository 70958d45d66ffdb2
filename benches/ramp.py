#!/usr/bin/env python3
"""Ramp bench: DC trim, then the -6 dB ramp at the conversion load."""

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
from maarc.measure.common import TRANSIENT_ERRORS, MeasureError, log_value, run, run_deck  # noqa: E402

PERIOD = ramp_error.PERIOD_S
LSB = ramp_error.LSB_V
FIRST_CLOCK = ramp_error.FIRST_CLOCK
TAIL = ramp_error.TAIL_STEPS
RELEASE_CLOCK = 80
AZ_IN_CLOCK = 2
AZ_OUT_CLOCK = 4
TRANSFER_CLOCKS = (116, 132)
END_CLOCK = 771
EDGE = 0.2e-9
AZ_EDGE = 20e-9
IREF = 0.98e-6
VRESET = 2.0

# five columns, one in each width region, and the flat field of the other 59, in LSB below reset
COLUMNS = [50.1, 400.1, 1229.9, 2460.1, 3894.9]
FLAT_FIELD = 3500.0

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

xdac vdda 0 iref vtop b0 b0b b1 b1b b2 b2b b3 b3b vg ramp_dac
xint vdda 0 ib_ota vtop rst rstb vg ramp ramp_integrator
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
MAARC ramp bench, -6 dB ramp at the conversion load with the trim applied
{ramp_gen}.include {root}/cells/comparator.spice

* auto-zero at the start sets the floating gates, then the inputs stay released
vazi sazi 0 dc {vdd} pwl(0 {vdd} {az_in} {vdd} {az_in_end} 0)
razi sazi az_in 1k
vazo sazo 0 dc {vdd} pwl(0 {vdd} {az_out} {vdd} {az_out_end} 0)
razo sazo az_out 1k

* pixel lines: 10 kOhm and 1 pF each, the other 59 in parallel
{pixels}

* five columns with their output inverters, and the other 59
{columns}
xrest vdda vddd 0 pixl ramp vcm vbp az_in az_out column_load

.control
save v(ramp) v(vg) v(vtop) v(vcm)
tran {step} {stop}
wrdata ramp.txt v(ramp)
wrdata nodes.txt v(vg) v(vtop) v(vcm)
rusage time totiter accept rejected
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
    release = RELEASE_CLOCK * PERIOD
    lines += [f"vrst srst 0 dc {vddd} pwl(0 {vddd} {release:.6g} {vddd} {release + EDGE:.6g} 0)",
              "xbufr ramp_rst srst vddd 0 sg13g2_buf_1",
              "xlur vddd 0 vdda 0 ramp_rst rst rstb level_up"]
    return "\n".join(lines)


def pixels():
    start, end = (clock * PERIOD for clock in TRANSFER_CLOCKS)
    lines = []
    for index, level in enumerate(COLUMNS + [FLAT_FIELD]):
        name = "l" if index == len(COLUMNS) else str(index)
        signal = VRESET - level * LSB
        lines.append(f"vpix{name} psrc{name} 0 dc {VRESET} pwl(0 {VRESET} {start:.6g} {VRESET} {end:.6g} {signal:.6f})")
        if name == "l":
            lines += [f"rpix{name} psrc{name} pix{name} {10e3 / 59:.6g}", f"xwpix{name} pix{name} 0 cparasitic c=59p"]
        else:
            lines += [f"rpix{name} psrc{name} pix{name} 10k", f"xwpix{name} pix{name} 0 cparasitic c=1p"]
    return "\n".join(lines)


def columns():
    lines = []
    for index in range(len(COLUMNS)):
        lines += [f"xcol{index} vdda 0 vddd 0 pix{index} ramp vcm vbp az_in az_out trip{index} comparator",
                  f"xinv{index} trip_n{index} trip{index} vddd 0 sg13g2_inv_1"]
    return "\n".join(lines)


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


def tran_deck(env, trim, step, reltol=""):
    """Transient deck: the -6 dB ramp at the conversion load with IREF trimmed by TRIM."""
    widths = pattern.widths("-6db")
    vdd, vddd = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDD"])
    options = SOLVER + (f"\n.option reltol={reltol}" if reltol else "")
    ramp_gen = RAMP_GEN.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=ROOT,
                               options=options, supplies=supplies(vdd, vddd, f"{IREF * trim:.9g}"),
                               controls=controls(widths, vddd))
    return TRAN_DECK.format(
        ramp_gen=ramp_gen, root=ROOT, vdd=vdd, pixels=pixels(), columns=columns(),
        az_in=AZ_IN_CLOCK * PERIOD, az_in_end=AZ_IN_CLOCK * PERIOD + AZ_EDGE,
        az_out=AZ_OUT_CLOCK * PERIOD, az_out_end=AZ_OUT_CLOCK * PERIOD + AZ_EDGE,
        step=step, stop=f"{END_CLOCK * PERIOD:.6g}")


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
    parser = argparse.ArgumentParser(description="Trim the ramp by DC, then simulate and measure the -6 dB ramp.")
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

    # trim by DC, then the ramp with the trim applied
    vdd, vddd = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDD"])
    trim_log = run_deck("ramp_trim", trim_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, vddd),
                        TRANSIENT_ERRORS)
    trim, cint, current = read_trim(trim_log)
    log = run_deck("ramp", tran_deck(env, trim, args.step, args.reltol), TRANSIENT_ERRORS)
    print(f"# DC run {analysis_time(trim_log):.1f} s, transient {analysis_time(log):.1f} s")
    print(f"# C_int {cint * 1e12:.4f} pF, IREF {IREF * trim * 1e6:.4f} uA")
    print(f"trim = {trim:.6f}")

    # binary groups against the mean unit, the one-unit group standing for one unit's error
    unit = sum(current[1 << bit] for bit in range(4)) / 15
    groups = [current[1 << bit] / ((1 << bit) * unit) - 1 for bit in range(4)]
    print(f"# DAC unit {unit * 1e9:.3f} nA at IREF {IREF * 1e6:.2f} uA; groups 1, 2, 4, 8 against the mean unit: "
          + ", ".join(f"{100 * g:+.3f} %" for g in groups))
    print(f"unit_error_pct = {100 * groups[0]:.4f}")

    # ramp against the ideal pattern
    return ramp_error.main(["ramp.txt", "--tail", str(TAIL), "--first-clock", str(FIRST_CLOCK)])


if __name__ == "__main__":
    run(main)
