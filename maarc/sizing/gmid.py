"""gm/ID tables of the high-voltage MOS devices."""

import bisect
import math
import sys

from . import CORNERS, SpiceError, model_lines, parse_wrdata, run_ngspice, write_table

COMMAND = "python3 -m maarc.sizing.gmid"
WIDTH_UM = 10.0
VDS = 1.0
LENGTHS_UM = {"nmos": [0.45, 1, 2, 4], "pmos": [0.4, 1, 2, 4]}
QUANTITIES = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth"]
HEADER = ["corner", "temp_c", "device", "l_um", "vgs", "id_a", "gm_id", "id_w_a_per_um", "gm_gds", "ft_hz", "vth"]


def instances():
    for device, lengths in LENGTHS_UM.items():
        for index, length in enumerate(lengths):
            yield device, length, f"{device[0]}{index}"


def deck(mos_lib, temp_c):
    lines = [f"gm/ID sweep {mos_lib} {temp_c} C", model_lines(mos_lib), f".temp {temp_c}"]

    # gate drive shared by both polarities
    lines += ["vg g 0 0", "egp gp 0 g 0 -1"]
    for device, length, name in instances():
        gate, drain = ("g", VDS) if device == "nmos" else ("gp", -VDS)
        lines += [
            f"vd{name} d{name} 0 {drain}",
            f"x{name} d{name} {gate} 0 0 sg13_hv_{device} w={WIDTH_UM}u l={length}u",
        ]

    # save the operating-point quantities of every device
    saves, lets, vectors = [], [], ["v(g)"]
    for device, _, name in instances():
        for quantity in QUANTITIES:
            path = f"@n.x{name}.nsg13_hv_{device}[{quantity}]"
            saves.append(path)
            lets.append(f"let {name}_{quantity} = {path}")
            vectors.append(f"{name}_{quantity}")
    lines += [".control", "save v(g) " + " ".join(saves), "dc vg 0 3.3 0.01"]
    lines += lets
    lines += ["set wr_singlescale", "set wr_vecnames", "wrdata sweep.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def table_rows(corner, temp_c, columns):
    """Rows of the table from one corner's sweep, weak inversion up."""
    rows = []
    for device, length, name in instances():
        for step, vgs in enumerate(columns["v(g)"]):
            value = {quantity: columns[f"{name}_{quantity}"][step] for quantity in QUANTITIES}
            current = abs(value["ids"])
            if current < 1e-12 or value["gds"] <= 0:
                continue
            capacitance = value["cgg"] + value["cgsol"] + value["cgdol"]
            rows.append([
                corner, temp_c, device, length, round(vgs, 4), current,
                value["gm"] / current, current / WIDTH_UM, value["gm"] / value["gds"],
                value["gm"] / (2 * math.pi * capacitance), abs(value["vth"]),
            ])
    return rows


def at_gm_id(rows, corner, device, length, gm_id):
    """Interpolated row (dict) of a table at a gm/ID, on the falling branch from weak inversion."""
    branch = [row for row in rows if row["corner"] == corner and row["device"] == device and row["l_um"] == length]
    if not branch:
        raise SpiceError(f"no rows for {corner} {device} L={length}")

    # keep the branch above the peak, where gm/ID falls as VGS rises
    branch.sort(key=lambda row: row["vgs"])
    peak = max(range(len(branch)), key=lambda index: branch[index]["gm_id"])
    branch = sorted(branch[peak:], key=lambda row: row["gm_id"])
    keys = [row["gm_id"] for row in branch]
    if not keys[0] <= gm_id <= keys[-1]:
        raise SpiceError(f"gm/ID {gm_id} outside {keys[0]:.1f} to {keys[-1]:.1f}")
    index = max(1, bisect.bisect_left(keys, gm_id))
    low, high = branch[index - 1], branch[index]
    fraction = (gm_id - low["gm_id"]) / (high["gm_id"] - low["gm_id"]) if high["gm_id"] != low["gm_id"] else 0.0
    return {key: low[key] + fraction * (high[key] - low[key]) if isinstance(low[key], float) else low[key] for key in low}


def main():
    all_rows = []
    for corner, mos_lib, temp_c, _, _ in CORNERS:
        print(f"gmid: sweeping {corner} at {temp_c} C", flush=True)
        texts, _ = run_ngspice(deck(mos_lib, temp_c), ["sweep.txt"])
        columns = parse_wrdata(texts["sweep.txt"])
        rows = table_rows(corner, temp_c, columns)
        if not rows:
            raise SpiceError(f"{corner}: no usable points")
        all_rows += rows
    path = write_table("gmid_hv.csv", COMMAND, HEADER, all_rows)
    print(f"gmid: wrote {len(all_rows)} rows to {path}")

    # summary at tt, L = 1 um
    dicts = [dict(zip(HEADER, row)) for row in all_rows]
    for device in ("nmos", "pmos"):
        for target in (10, 15):
            point = at_gm_id(dicts, "tt", device, 1, target)
            print(
                f"tt {device} L=1u gm/ID={target}: ID/W={point['id_w_a_per_um'] * 1e6:.3g} uA/um "
                f"gm/gds={point['gm_gds']:.0f} fT={point['ft_hz'] / 1e6:.0f} MHz vgs={point['vgs']:.3f} V"
            )
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, OSError) as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        sys.exit(1)
