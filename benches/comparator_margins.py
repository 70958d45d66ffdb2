"""Comparator preamp saturation margins."""

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model_blocks import environment, signoff_deck  # noqa: E402
from maarc.measure.common import TRANSIENT_ERRORS, MeasureError, log_value, read_columns, run, run_deck  # noqa: E402

# the offset bench's two levels: the gates fall by this much from VCM before the crossing
LEVELS = (0.05, 0.95)


def subcircuit(netlist, name):
    body = re.search(rf"^\.subckt {name} .*?^\.ends", netlist, re.M | re.S | re.I)
    if not body:
        raise MeasureError(f"no {name} subcircuit")
    return body.group(0).splitlines()


def preamp_devices(netlist):
    """Paths below comparator_core of the preamp's input pair and tail, found by their nets.

    Magic names the inner nets of the extracted cell after its own labels, so the pair is found by its
    gates and drains, which are ports, and the tail as the VBP device on the pair's common source. The
    schematic holds the preamp as a subcircuit of its own with the same port names.
    """
    lines, prefix = subcircuit(netlist, "comparator_core"), ""
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] == "comparator_preamp":
            lines, prefix = subcircuit(netlist, "comparator_preamp"), f"{words[0].lower()}."
    devices = []
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith("x") and words[5] == "sg13_hv_pmos":
            devices.append((prefix + words[0].lower(), words[1], words[2], words[3]))

    def pair(gate, drain):
        found = [(name, {d, s} - {drain}) for name, d, g, s in devices if g == gate and drain in (d, s)]
        if len(found) != 1 or len(found[0][1]) != 1:
            raise MeasureError(f"{len(found)} devices with gate {gate} and drain {drain}")
        return found[0][0], found[0][1].pop()

    plus, common = pair("GP", "X")
    minus, other = pair("GM", "XB")
    if common != other:
        raise MeasureError(f"the input pair has two sources, {common} and {other}")
    tails = [name for name, d, g, s in devices if g == "VBP" and {d, s} == {common, "VDDA"}]
    if len(tails) != 1:
        raise MeasureError(f"{len(tails)} tail devices on {common}")
    return {"pair_plus": plus, "pair_minus": minus, "tail": tails[0]}


def main():
    env = environment()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    os.chdir(folder)
    print(f"# corner {os.environ.get('SIGNOFF_CORNER')}, {env['vdd']} V, {os.environ.get('SIGNOFF_TEMP')} C", flush=True)
    devices = preamp_devices(pathlib.Path(env["SIGNOFF_NETLIST"]).read_text())
    vectors = " ".join(f"@n.xdut.xcore.{name}.nsg13_hv_pmos[vsat]" for name in devices.values())
    print("# preamp devices: " + ", ".join(f"{role} {name}" for role, name in devices.items()))

    # run the offset deck at each level and read VDS - VDSAT just before the crossing
    least = {}
    for level in LEVELS:
        name = f"margins_{level:g}".replace(".", "p")
        marker = "meas tran low_before find v(OUT) at=$&t1"
        deck = signoff_deck("comparator_offset", env, [
            (".param dv=0.05", f".param dv={level}"),
            ("save v(INM) v(OUT)", f"save v(INM) v(OUT) {vectors}"),
            (marker, f"{marker}\nlet margin_time = $&t1\nprint margin_time low_before\nwrdata {name}.txt {vectors}")])

        # drop the rest of the offset deck's control section
        head, _, tail = deck.partition(f"wrdata {name}.txt {vectors}\n")
        deck = f"{head}wrdata {name}.txt {vectors}\n.endc\n{tail.partition('.endc')[2]}"
        log = run_deck(name, deck, TRANSIENT_ERRORS)
        if log_value(log, "low_before") > env["vddd"] / 2:
            raise MeasureError(f"the comparator is tripped before the crossing at {level} V")
        until = log_value(log, "margin_time")
        before = [row for row in read_columns(f"{name}.txt", count=2 * len(devices)) if row[0] <= until]
        if not before:
            raise MeasureError(f"{name}.txt has no point before {until:g} s")
        last = before[-1]
        for index, role in enumerate(devices):
            value = last[2 * index + 1]
            print(f"# {level} V below VCM: {role} VDS - VDSAT {value * 1e3:.0f} mV")
            least[role] = min(least.get(role, value), value)

    print(f"pair_margin_v = {min(least['pair_plus'], least['pair_minus']):.4f}")
    print(f"tail_margin_v = {least['tail']:.4f}")
    return 0


if __name__ == "__main__":
    run(main)
