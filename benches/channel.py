#!/usr/bin/env python3
"""Channel bench: the trim by DC, then two -6 dB rows of benches/channel.sp with the trim in place."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

import ramp  # noqa: E402
from maarc import pattern  # noqa: E402
from maarc.measure import code_error, ramp_error  # noqa: E402
from maarc.measure.common import TRANSIENT_ERRORS, MeasureError, run, run_deck  # noqa: E402

# IREF is 0.98 uA scaled once, as the ramp is trimmed: so that the fall from the first step to code 4083 of
# an untrimmed run of the ramp bench's deck is 4083 LSB, read one sample delay after each edge. The channel
# then starts with the trim in place.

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
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_DIR"):
        if name not in env:
            raise MeasureError(f"{name} is not set")
    os.chdir(env["SIGNOFF_DIR"])
    print(f"# corner {env.get('SIGNOFF_CORNER')}, {env.get('SIGNOFF_VDD')} V, {env.get('SIGNOFF_TEMP')} C",
          flush=True)

    # read the trim from an untrimmed ramp run
    run_deck("trim", ramp.tran_deck(env, 1.0, "3n", out="ramp_untrimmed.txt"), TRANSIENT_ERRORS)
    target = ramp_error.ideal_levels("-6db")[len(pattern.widths("-6db"))]
    fall = ramp_error.fall(*ramp_error.read_ramp("ramp_untrimmed.txt"), ramp.SAMPLE_DELAY)
    trim = target / fall
    if not 0.5 < trim < 2:
        raise MeasureError(f"trim of {trim} from a fall of {fall} LSB")
    print(f"# untrimmed ramp falls {fall:.3f} LSB to code {target}")
    print(f"trim_found = {trim:.6f}", flush=True)

    log = run_deck("run", channel_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], trim), TRANSIENT_ERRORS)
    for name, value in figures(log):
        print(f"{name} = {value}")
    return code_error.main([os.path.join(env["SIGNOFF_DIR"], "run.log")])


if __name__ == "__main__":
    run(main)
