#!/usr/bin/env python3
"""Supply step bench: the ramp against steps on VDDA."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ramp  # noqa: E402
from maarc import pattern  # noqa: E402
from maarc.measure import ramp_error, supply_step  # noqa: E402
from maarc.measure.common import TRANSIENT_ERRORS, MeasureError, run, run_deck  # noqa: E402

PERIOD = ramp.PERIOD
LSB = ramp.LSB
COLUMN_COUNT = 64
DARK_LEVEL = 50.0

# step VDDA where the ideal ramp reaches these levels, alternating so that VDDA comes back
STEP_LEVELS = (0, 1247, 3817)
STEP_SIZES = (10e-3, -10e-3, 10e-3)
STEP_EDGE = 10e-9

# the ramp loop takes the columns' kick out within about two clocks; what is left from here on lasts
SETTLE_CLOCKS = 3

# Both runs are the same deck up to the first step, but a changed deck can make ngspice find another
# operating point, which then settles slowly through the whole row; the ramps must agree up to the step.
EQUAL_BEFORE = 1e-6

# VREF rings for about three clocks after the hold (tt), so its drift is taken from the fourth on
HOLD_SETTLE_CLOCKS = 4

STEP_DECK = """\
MAARC supply step bench, the -6 dB ramp on 64 column loads, {title}
{ramp_gen}
* pixel lines of all columns at a dark level, 10 kOhm and 1 pF each
{pixel}

xload vdda vddd 0 pix ramp vcm vbp azi azo column_load n={count}

.control
save v(ramp) v(vref) v(vdda)
tran {step} {stop}
wrdata {name}.txt v(ramp) v(vref) v(vdda)
rusage time totiter accept rejected
.endc
.end
"""


def pixel_line():
    """Source of the pixel line: reset level with its release step, then the dark signal over the transfer."""
    reset = ramp.PIXEL_RESET_CLOCK * PERIOD
    start, end = (clock * PERIOD for clock in ramp.TRANSFER_CLOCKS)
    high, signal = ramp.VRESET + ramp.RESET_STEP, ramp.VRESET - DARK_LEVEL * LSB
    points = [(0, high), (reset, high), (reset + 5e-9, ramp.VRESET), (start, ramp.VRESET), (end, signal)]
    text = " ".join(f"{time:.6g} {volts:.6f}" for time, volts in points)
    return "\n".join([f"vpix psrc 0 dc {high} pwl({text})",
                      f"rpix psrc pix {10e3 / COLUMN_COUNT:.6g}",
                      f"xwpix pix 0 cparasitic c={COLUMN_COUNT}p"])


def step_times():
    clocks = supply_step.step_clocks(ramp_error.ideal_levels(), STEP_LEVELS, ramp.FIRST_CLOCK)
    return [clock * PERIOD for clock in clocks]


def supplies(vdd, vddd, iref, stepped):
    """Supply lines of ramp.py, with VDDA stepped if STEPPED."""
    text = ramp.supplies(vdd, vddd, iref)
    constant = f"vdda vdda 0 {vdd}\n"
    if constant not in text:
        raise MeasureError("ramp.py's supplies have no VDDA line to step")
    if not stepped:
        return text
    points = supply_step.supply_wave(vdd, step_times(), STEP_SIZES, STEP_EDGE)
    wave = " ".join(f"{time:.9g} {level:.6g}" for time, level in points)
    return text.replace(constant, f"vdda vdda 0 dc {vdd} pwl({wave})\n")


def step_deck(env, trim, step, stepped):
    """Transient deck: the -6 dB ramp with IREF trimmed by TRIM, on VDDA constant or stepped."""
    widths = pattern.widths("-6db")
    vdd, vddd = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDD"])
    ramp_gen = ramp.RAMP_GEN.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=ROOT,
                                    options=ramp.SOLVER,
                                    supplies=supplies(vdd, vddd, f"{ramp.IREF * trim:.9g}", stepped),
                                    controls=ramp.controls(widths, vddd))
    name = "stepped" if stepped else "constant"
    return STEP_DECK.format(title=f"VDDA {name}", ramp_gen=ramp_gen, pixel=pixel_line(), count=COLUMN_COUNT,
                            step=step, stop=f"{ramp.END_CLOCK * PERIOD:.6g}", name=name)


def main():
    parser = argparse.ArgumentParser(description="Trim the ramp by DC, then run the row on a constant and a stepped VDDA.")
    parser.add_argument("--step", default="3n", help="transient step and largest time step")
    args = parser.parse_args()

    env = os.environ
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_DIR"):
        if name not in env:
            raise MeasureError(f"{name} is not set")
    os.chdir(env["SIGNOFF_DIR"])
    print(f"# corner {env.get('SIGNOFF_CORNER')}, {env['SIGNOFF_VDD']} V, {env.get('SIGNOFF_TEMP')} C, "
          f"step {args.step}", flush=True)

    # trim by DC
    vdd, vddd = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDD"])
    trim_log = run_deck("ramp_trim", ramp.trim_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, vddd),
                        TRANSIENT_ERRORS)
    trim = ramp.read_trim(trim_log)[0]
    print(f"# DC run {ramp.analysis_time(trim_log):.1f} s, trim {trim:.6f}", flush=True)

    # run the row on both supplies
    waves = {}
    for stepped in (False, True):
        name = "stepped" if stepped else "constant"
        log = run_deck(name, step_deck(env, trim, args.step, stepped), TRANSIENT_ERRORS)
        print(f"# {name} transient {ramp.analysis_time(log):.1f} s", flush=True)
        times, (ramp_volts, vref, vdda) = supply_step.read_waves(f"{name}.txt", 3)
        waves[name] = times, ramp_volts, vref, vdda

    # check that only the stepped run moved VDDA, and by the steps
    starts = step_times()
    end = ramp.END_CLOCK * PERIOD
    times, _, _, vdda = waves["stepped"]
    for index, (start, size) in enumerate(zip(starts, STEP_SIZES)):
        stop = starts[index + 1] if index + 1 < len(starts) else end
        moved = supply_step.drift(times, vdda, start, stop)
        if abs(moved - size) > 0.01 * abs(size):
            raise MeasureError(f"VDDA moved by {moved * 1e3:.3f} mV at step {index + 1}, not {size * 1e3:.1f} mV")
    constant_vdda = waves["constant"][3]
    if max(constant_vdda) - min(constant_vdda) > 1e-9:
        raise MeasureError("VDDA moved in the constant run")

    # check that both runs start from the same operating point
    constant = waves["constant"][:2]
    stepped = waves["stepped"][:2]
    apart = supply_step.worst_difference(constant, stepped, 0.0, starts[0])
    if apart > EQUAL_BEFORE:
        raise MeasureError(f"the ramps differ by {apart * 1e6:.2f} uV before the first step")

    # measure the ramp's deviation after each step
    deviations = supply_step.step_deviations(constant, stepped, starts, end)
    settled = supply_step.step_deviations(constant, stepped, starts, end, SETTLE_CLOCKS * PERIOD)
    for index, (level, size) in enumerate(zip(STEP_LEVELS, STEP_SIZES)):
        (change, when), (lasting, _) = deviations[index], settled[index]
        print(f"# step {index + 1}: {size * 1e3:+.0f} mV at level {level} LSB (clock {round(starts[index] / PERIOD)}), "
              f"worst {change / LSB:+.4f} LSB at clock {when / PERIOD:.1f}, "
              f"{lasting / LSB:+.4f} LSB from {SETTLE_CLOCKS} clocks on")
        print(f"step{index + 1}_lsb = {abs(change) / LSB:.4f}")
    print(f"supply_step_settled_lsb = {max(abs(change) for change, _ in settled) / LSB:.4f}")
    print(f"supply_step_lsb = {max(abs(change) for change, _ in deviations) / LSB:.4f}")

    # measure the held reference: pedestal at the hold, then drift to the end of the conversion
    times, _, vref, _ = waves["constant"]
    held = (ramp.AZ_IN_CLOCK + HOLD_SETTLE_CLOCKS) * PERIOD
    pedestal = supply_step.drift(times, vref, ramp.AZ_IN_CLOCK * PERIOD, held)
    stepped_times, _, stepped_vref, _ = waves["stepped"]
    moved = (supply_step.drift(stepped_times, stepped_vref, starts[0], starts[1])
             - supply_step.drift(times, vref, starts[0], starts[1]))
    print(f"# VREF pedestal {pedestal * 1e6:+.1f} uV from clock {ramp.AZ_IN_CLOCK} to {ramp.AZ_IN_CLOCK + HOLD_SETTLE_CLOCKS}; "
          f"the first step moved VREF by {moved * 1e6:+.2f} uV")
    print(f"vref_drift_uv = {supply_step.drift(times, vref, held, end) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    run(main)
