#!/usr/bin/env python3
"""Channel bench: the trim by DC, then two -6 dB rows of benches/channel.sp with the trim in place."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from maarc.measure import code_error  # noqa: E402
from maarc.measure.common import TRANSIENT_ERRORS, MeasureError, log_value, run, run_deck  # noqa: E402

# IREF is 0.98 uA scaled so that the fall from the first step to code 4083 is 4083 LSB, that is, so that a
# unit carries LSB * C_int / T. The unit current comes from the operating point of a copy of ramp_dac at
# code 15 with its output held at VTOP, and C_int from the kit's MIM parameters for the 81.6 um square of
# ramp_gen (the ramp bench's AC run measures the same 10.0009 pF at tt). The copy used to sit in the
# channel's transient, where its static devices cost about a fifth of the run, so its operating point runs
# here on its own and the channel starts with the trim in place: after a step of IREF the DAC reference
# settles with a time constant of about 5 us.
TRIM_DECK = """\
MAARC channel trim: unit current of a ramp_dac copy at code 15
.include {header}
.include {netlist}
.option klu

.param lsb={{1/4096}} tclk=40n
.param vtop_ic={{vdd*18/33}}
.param cint_kit={{cap_carea*81.6*81.6 + 40e-18*4*81.6}}
.csparam lsb={{lsb}} tclk={{tclk}} cint_kit={{cint_kit}}

vdda_trim vdda_trim 0 {{vdd}}
iirtrim 0 irtrim dc 0.98u
rirtrim irtrim 0 1g
vtrimtop trimtop 0 {{vtop_ic}}
vtrimout trimout trimtop 0
rtrimh trimh vdda_trim 1k
rtriml triml 0 1k
xtrim vdda_trim 0 irtrim trimtop trimh triml trimh triml trimh triml trimh triml trimout ramp_dac

.control
op
let unit_current = i(vtrimout)/15
let trim_found = lsb*cint_kit/tclk/unit_current
print unit_current trim_found
.endc
.end
"""


def channel_deck(header, netlist, trim):
    """benches/channel.sp with the configuration's models and cells and the trim as trim_found."""
    title, _, body = (ROOT / "benches" / "channel.sp").read_text().partition("\n")
    lines = [title, f".include {header}", f".include {netlist}", f".param trim_found={trim:.9g}"]
    return "\n".join(lines) + "\n" + body.replace("$ROOT", str(ROOT))


FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)\b", re.M | re.I)


def figures(log):
    """Every 'name = number' that the channel deck printed, as signoff reads a deck's own output."""
    found = FIGURE.findall(log)
    if not found:
        raise MeasureError("the channel run printed no figures")
    return found


def main():
    env = os.environ
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if name not in env:
            raise MeasureError(f"{name} is not set")
    os.chdir(env["SIGNOFF_DIR"])
    print(f"# corner {env.get('SIGNOFF_CORNER')}, {env.get('SIGNOFF_VDD')} V, {env.get('SIGNOFF_TEMP')} C",
          flush=True)

    log = run_deck("trim", TRIM_DECK.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"]),
                   TRANSIENT_ERRORS)
    unit, trim = log_value(log, "unit_current"), log_value(log, "trim_found")
    if not 0.5 < trim < 2:
        raise MeasureError(f"trim of {trim} from a unit current of {unit} A")
    print(f"unit_current = {unit:.6e}")
    print(f"trim_found = {trim:.6f}", flush=True)

    log = run_deck("run", channel_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], trim), TRANSIENT_ERRORS)
    for name, value in figures(log):
        print(f"{name} = {value}")
    return code_error.main([os.path.join(env["SIGNOFF_DIR"], "run.log")])


if __name__ == "__main__":
    run(main)
