#!/usr/bin/env python3
"""Block simulations for the channel model.

| Key | Unit | Meaning | Source |
|---|---|---|---|
| c_int | F | Integrating capacitor | AC current into the held virtual ground, 100 kHz |
| i_group0 to i_group3 | A | Current of the 1, 2, 4 and 8 unit groups at the untrimmed IREF | DC, virtual ground held at its reset level |
| iref_trim | | IREF factor of the one-point gain trim | DC at the 14 codes of the -6 dB pattern, refined three times |
| current_trim | | DAC current at the trimmed IREF over that at the untrimmed IREF | DC at code 14 |
| lag_s | s | First-order lag of the ramp behind the ideal integrator | AC current into the virtual ground, conversion load |
| integrator_gain | | Ramp volts per volt of charge over C_int | Same AC run |
| vtop | V | VTOP, where the ramp rests in reset | DC |
| offset_low_v, offset_high_v | V | Systematic offset after auto-zero, positive when the comparator trips early | Offset deck, nominal sample |
| offset_low_level_v, offset_high_level_v | V | Input levels of the two offsets | Offset deck |
| delay_s | s | Comparator delay at 244 uV overdrive | Delay deck at the corner's temperature |
| noise_v | V | Input-referred comparator noise, an estimate from .noise | Noise decks of the comparator noise bench |
"""

import argparse
import contextlib
import io
import math
import os
import pathlib
import sys
import time
from collections import Counter

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import comparator_noise  # noqa: E402
import ramp  # noqa: E402
from maarc import pattern  # noqa: E402
from maarc.measure import noise  # noqa: E402
from maarc.measure.common import TRANSIENT_ERRORS, MeasureError, log_value, read_columns, run, run_deck  # noqa: E402

OFFSET_LEVELS = (0.05, 0.95)
LAG_BAND = (1e3, 20e3)
RAMP_BELOW_TOP = 0.5
KEYS = ("c_int", "i_group0", "i_group1", "i_group2", "i_group3", "iref_trim", "current_trim", "lag_s",
        "integrator_gain", "vtop", "offset_low_v", "offset_high_v", "offset_low_level_v", "offset_high_level_v",
        "delay_s", "noise_v")

LAG_DECK = """\
MAARC model blocks, integrator lag at the conversion load
.include {header}
.include {netlist}
.include {root}/cells/ramp_gen.spice
.include {root}/cells/comparator.spice

* Released comparator gates float at DC, so a 1 TOhm shunt gives the operating point a path.
.option rshunt=1e12

{supplies}
* DAC at code 7, bits through their driver resistance
vbh bh 0 {vdd}
vbl bl 0 0
rb0 bh b0 1k
rb0b bl b0b 1k
rb1 bh b1 1k
rb1b bl b1b 1k
rb2 bh b2 1k
rb2b bl b2b 1k
rb3 bl b3 1k
rb3b bh b3b 1k
xdac vdda 0 iref vref b0 b0b b1 b1b b2 b2b b3 b3b vg ramp_dac

* integrator with its reset open and its reference tracking VTOP, test current into the virtual ground
xint vdda 0 ib_ota track trackb vtop vref rst rstb vg ramp ramp_loop
vtrack track 0 {vdd}
vtrackb trackb 0 0
rrst rst 0 1k
rrstb rstb vdda 1k
iinj 0 vg dc 0 ac 1

* DC-only feedback holds the ramp below VTOP
vdcfb ramp rfb {below}
{feedback}

* conversion load: five released columns and the other 59
vazs azs 0 0
razi azs az_in 1k
razo azs az_out 1k
vpix pixs 0 2.0
rpix pixs pix 10k
xwpix pix 0 cparasitic c=1p
xc0 vdda 0 vddd 0 pix ramp vcm vbp az_in az_out out0 comparator
xc1 vdda 0 vddd 0 pix ramp vcm vbp az_in az_out out1 comparator
xc2 vdda 0 vddd 0 pix ramp vcm vbp az_in az_out out2 comparator
xc3 vdda 0 vddd 0 pix ramp vcm vbp az_in az_out out3 comparator
xc4 vdda 0 vddd 0 pix ramp vcm vbp az_in az_out out4 comparator
vpixl pixls 0 2.0
rpixl pixls pixl {rest_resistance}
xwpixl pixl 0 cparasitic c=59p
xrest vdda vddd 0 pixl ramp vcm vbp az_in az_out column_load

.control
{analyses}
.endc
.end
"""

# The first pass closes the DC feedback with 1 Ohm and prints every node of its operating point. The
# 1e15 H of the AC pass leaves the loop open in ngspice's transient start-up, so with a starved OTA at
# ff_hot that pass found no operating point alone; started from the first pass's nodes it converges.
LAG_OP = """\
rdcfb rfb vg 1
"""
LAG_OP_ANALYSES = """\
op
set width=1000
print all > lag_op.txt
"""
LAG_AC = """\
ldcfb rfb vg 1e15
{nodesets}
"""
LAG_AC_ANALYSES = """\
save v(ramp) v(vg) v(vtop)
op
print v(ramp) v(vg) v(vtop)
ac dec 20 100 100k
wrdata integrator_ac.txt v(ramp)
"""


def environment():
    try:
        values = {name: os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD")}
        values["vdd"] = float(values["SIGNOFF_VDD"])
        values["vddd"] = float(values["SIGNOFF_VDDD"])
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set") from None
    except ValueError as error:
        raise MeasureError(f"environment: {error}") from None
    return values


def dac_blocks(env):
    """DAC group currents, C_int, VTOP and the trim from the ramp bench's trim deck."""
    counts = Counter(pattern.widths("-6db"))
    text = ramp.trim_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["vdd"], env["vddd"])
    log = run_deck("model_dac", text, TRANSIENT_ERRORS)

    trim, c_int, currents = ramp.read_trim(log)
    if len(currents) < 15:
        raise MeasureError(f"the idac table has {len(currents)} codes")
    found = {
        "c_int": c_int,
        "iref_trim": trim,
        "current_trim": log_value(log, "current_trim"),
        "vtop": log_value(log, "vtop_level"),
    }
    for bit in range(4):
        found[f"i_group{bit}"] = currents[1 << bit]

    # superposition of the groups at the other codes, for the record
    worst = max(abs(sum(currents[1 << bit] for bit in range(4) if code >> bit & 1) / currents[code] - 1)
                for code in sorted(counts))
    print(f"# C_int {found['c_int'] * 1e12:.4f} pF, VTOP {found['vtop']:.4f} V, groups "
          + ", ".join(f"{found[f'i_group{bit}'] * 1e9:.3f}" for bit in range(4)) + " nA")
    print(f"# IREF trim {found['iref_trim']:.6f}, current trim {found['current_trim']:.6f}, "
          f"sum of groups against the code current within {worst * 1e6:.1f} ppm")
    for name, value in found.items():
        if not value > 0:
            raise MeasureError(f"{name} is {value}")
    return found


def lag_fit(frequencies, real, imaginary, c_int, band=LAG_BAND):
    """Lag and gain of a first-order fit of the ramp's response to a current into the virtual ground.

    The ideal integrator gives -1/(j w C_int). The ratio to it is gain/(1 + j w lag), so 1/ratio has
    a real part of 1/gain and an imaginary part of w lag/gain. Both are averaged over a band far below
    the loop's crossover, because the loop peaks above about 50 kHz and a fit there reads the gain high.
    """
    lags, gains = [], []
    for frequency, re_part, im_part in zip(frequencies, real, imaginary):
        if not band[0] <= frequency <= band[1]:
            continue
        omega = 2 * math.pi * frequency
        ratio = -complex(re_part, im_part) * 1j * omega * c_int
        if ratio == 0:
            raise MeasureError(f"no ramp response at {frequency:g} Hz")
        inverse = 1 / ratio
        if inverse.real <= 0:
            raise MeasureError(f"the ramp responds with the wrong sign at {frequency:g} Hz")
        gains.append(1 / inverse.real)
        lags.append(inverse.imag / (omega * inverse.real))
    if len(lags) < 3:
        raise MeasureError(f"{len(lags)} points inside {band[0]:g} to {band[1]:g} Hz")
    lag, gain = sum(lags) / len(lags), sum(gains) / len(gains)
    if not lag > 0:
        raise MeasureError(f"lag of {lag * 1e9:.2f} ns")
    spread = (max(lags) - min(lags)) / lag
    return lag, gain, spread


def nodesets(path):
    """.nodeset lines for every circuit node of an operating point that 'print all' wrote to PATH."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    found = []
    for line in lines:
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if not equals:
            raise MeasureError(f"{path}: unparsed line '{line}'")
        # branch currents and the models' internal nodes are not circuit nodes
        if "#" in name or name.startswith("i("):
            continue
        try:
            found.append(f".nodeset v({name})={float(value):.9g}")
        except ValueError:
            raise MeasureError(f"{path}: unparsed value in '{line}'") from None
    if not any(line.startswith(".nodeset v(vg)=") for line in found):
        raise MeasureError(f"{path} gives no virtual ground")
    return "\n".join(found)


def lag_blocks(env, c_int):
    supplies = ramp.supplies(env["vdd"], env["vddd"], ramp.IREF)
    common = dict(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=ROOT, supplies=supplies,
                  vdd=env["vdd"], below=-RAMP_BELOW_TOP, rest_resistance=f"{10e3 / 59:.6g}")
    run_deck("model_lag_op", LAG_DECK.format(feedback=LAG_OP, analyses=LAG_OP_ANALYSES, **common), TRANSIENT_ERRORS)
    feedback = LAG_AC.format(nodesets=nodesets("lag_op.txt"))
    run_deck("model_lag", LAG_DECK.format(feedback=feedback, analyses=LAG_AC_ANALYSES, **common), TRANSIENT_ERRORS)
    rows = read_columns("integrator_ac.txt", count=3)
    lag, gain, spread = lag_fit(*zip(*rows), c_int)
    print(f"# integrator at the conversion load, ramp {RAMP_BELOW_TOP} V below VTOP: lag {lag * 1e9:.3f} ns "
          f"(spread {100 * spread:.2f} % over {LAG_BAND[0] / 1e3:g} to {LAG_BAND[1] / 1e3:g} kHz), gain {gain:.6f}")
    return {"lag_s": lag, "integrator_gain": gain}


def signoff_deck(name, env, replace=()):
    """A bench deck of the project with the corner's header and netlist, and optional line replacements."""
    path = ROOT / "benches" / f"{name}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    for old, new in replace:
        if old not in text:
            raise MeasureError(f"{path.name} has no line '{old}'")
        text = text.replace(old, new)
    title, _, body = text.partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    return f"{title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n{body}"


def comparator_blocks(env):
    found = {}

    # systematic offset near both ends of the window
    for key, level in zip(("low", "high"), OFFSET_LEVELS):
        deck = signoff_deck("comparator_offset", env, [(".param dv=0.05", f".param dv={level}")])
        log = run_deck(f"model_offset_{key}", deck, TRANSIENT_ERRORS)
        if log_value(log, "low_before") > env["vddd"] / 2:
            raise MeasureError(f"the comparator is tripped before the crossing at dv {level} V")
        found[f"offset_{key}_v"] = log_value(log, "offset_mv") * 1e-3
        found[f"offset_{key}_level_v"] = level
    print(f"# offset {found['offset_low_v'] * 1e3:+.4f} mV at {OFFSET_LEVELS[0]} V, "
          f"{found['offset_high_v'] * 1e3:+.4f} mV at {OFFSET_LEVELS[1]} V")

    # delay at 244 uV overdrive
    log = run_deck("model_delay", signoff_deck("comparator_delay", env), TRANSIENT_ERRORS)
    if log_value(log, "low_before") > env["vddd"] / 2:
        raise MeasureError("the comparator is tripped before the delay step")
    found["delay_s"] = log_value(log, "delay_ns") * 1e-9
    if not found["delay_s"] > 0:
        raise MeasureError(f"delay of {found['delay_s'] * 1e9:.3f} ns")
    print(f"# delay {found['delay_s'] * 1e9:.3f} ns")

    # noise, the comparator noise bench's two decks and window
    front = comparator_noise.FRONT.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                                          vdd=env["vdd"], vddd=env["vddd"])
    comparator_noise.simulate("noise_stored", comparator_noise.STORED.format(front=front, vdd=env["vdd"]))
    comparator_noise.simulate("noise_compare", comparator_noise.COMPARE.format(front=front))
    stage2, switches = comparator_noise.roles(pathlib.Path(env["SIGNOFF_NETLIST"]).read_text())
    arguments = ["--stored", "noise_stored.raw", "--compare", "noise_compare.raw", "--hold",
                 f"{comparator_noise.HOLD_S:.6e}"]
    for fragment in stage2:
        arguments += ["--stage2", fragment]
    for fragment in ["xbias.xr"] + switches:
        arguments += ["--expect", fragment]
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = noise.main(arguments)
    if status != 0:
        raise MeasureError(f"the noise measurement returned {status}")
    found["noise_v"] = log_value(printed.getvalue(), "noise_uv") * 1e-6
    print(f"# noise {found['noise_v'] * 1e6:.2f} uV rms, an estimate from .noise")
    return found


def write_parameters(path, values, env):
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    lines = [f"# Generated by benches/model_blocks.py at corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, "
             f"VDDA {env['vdd']} V, VDDD {env['vddd']} V, {os.environ.get('SIGNOFF_TEMP', 'unknown')} C"]
    lines += [f"{key} = {values[key]!r}" for key in KEYS]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def make(path, folder):
    """Run every block simulation in folder and write the parameter file to path."""
    env = environment()
    target = pathlib.Path(path).resolve()
    work = pathlib.Path(folder).resolve()
    work.mkdir(parents=True, exist_ok=True)
    begin = time.monotonic()
    print(f"# model blocks at corner {os.environ.get('SIGNOFF_CORNER')}, {env['vdd']} V, "
          f"{os.environ.get('SIGNOFF_TEMP')} C, in {work}", flush=True)
    previous = os.getcwd()
    os.chdir(work)
    try:
        values = dac_blocks(env)
        values.update(lag_blocks(env, values["c_int"]))
        values.update(comparator_blocks(env))
    finally:
        os.chdir(previous)
    write_parameters(target, values, env)
    print(f"# wrote {target} after {time.monotonic() - begin:.1f} s", flush=True)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the block simulations of the channel model and write its parameter file.")
    parser.add_argument("out", help="parameter file to write")
    parser.add_argument("--folder", help="folder for the decks (default: blocks in $SIGNOFF_DIR, or beside OUT)")
    args = parser.parse_args(argv)
    folder = args.folder
    if folder is None:
        base = os.environ.get("SIGNOFF_DIR") or str(pathlib.Path(args.out).resolve().parent)
        folder = os.path.join(base, "blocks")
    make(args.out, folder)
    return 0


if __name__ == "__main__":
    run(main)
