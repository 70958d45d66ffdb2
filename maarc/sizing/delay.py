"""Delay tables of the level shifter and the high-voltage inverters."""

import re
import sys

from . import CORNERS, ROOT, SpiceError, model_lines, run_ngspice, write_table

COMMAND = "python3 -m maarc.sizing.delay"
LOADS_F = [10e-15, 50e-15, 200e-15, 1e-12, 5e-12, 10e-12]
# inverter name, nmos W (um), pmos W (um), fingers, largest load
INVERTERS = [("inv1", 1, 2.5, 1, 1e-12), ("inv5", 5, 12, 2, 10e-12), ("inv24", 24, 60, 8, 10e-12)]
HEADER = ["corner", "temp_c", "vdda", "vddd", "cell", "load_f", "delay_rise_s", "delay_fall_s"]
MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)")


def inverter(name, node_in, node_out, n_width, p_width, fingers):
    return [
        f"x{name}n {node_out} {node_in} 0 0 sg13_hv_nmos w={n_width}u l=0.45u ng={fingers}",
        f"x{name}p {node_out} {node_in} vdda vdda sg13_hv_pmos w={p_width}u l=0.4u ng={fingers}",
    ]


def deck(mos_lib, temp_c, vdda, vddd):
    lines = [
        f"Delay tables {mos_lib} {temp_c} C", model_lines(mos_lib, stdcell=True),
        f".include {ROOT}/cells/level_up.spice", f".temp {temp_c}", ".options method=gear reltol=1e-4",
        f"vdda vdda 0 {vdda}", f"vddd vddd 0 {vddd}",
        f"vhigh hsrc 0 pwl(0 0 10n 0 10.2n {vdda} 80n {vdda} 80.2n 0)", "rhigh hsrc hin 1k",
        f"vlow lsrc 0 pwl(0 0 10n 0 10.2n {vddd} 80n {vddd} 80.2n 0)", "rlow lsrc ldrive 1k",
    ]
    measures = []

    # inverters driven by their own size
    for name, n_width, p_width, fingers, largest in INVERTERS:
        for index, load in enumerate(LOADS_F):
            if load > largest:
                continue
            tag = f"{name}_{index}"
            lines += inverter(f"d{tag}", "hin", f"m{tag}", n_width, p_width, fingers)
            lines += inverter(f"u{tag}", f"m{tag}", f"o{tag}", n_width, p_width, fingers)
            lines.append(f"c{tag} o{tag} 0 {load}")
            half = vdda / 2
            # input rises, middle falls, output rises
            measures.append((name, load, f"r_{tag}", f"trig v(m{tag}) val={half} fall=1 targ v(o{tag}) val={half} rise=1"))
            measures.append((name, load, f"f_{tag}", f"trig v(m{tag}) val={half} rise=1 targ v(o{tag}) val={half} fall=1"))

    # level shifter on both outputs, each from its own kit buffer
    for index, load in enumerate(LOADS_F):
        tag = f"lu_{index}"
        lines.append(f"xbuf{tag} i{tag} ldrive vddd 0 sg13g2_buf_1")
        lines.append(f"x{tag} vddd 0 vdda 0 i{tag} o{tag} ob{tag} level_up")
        lines += [f"c{tag} o{tag} 0 {load}", f"cb{tag} ob{tag} 0 {load}"]
        measures.append(("level_up", load, f"r_{tag}", f"trig v(i{tag}) val={vddd / 2} rise=1 targ v(o{tag}) val={vdda / 2} rise=1"))
        measures.append(("level_up", load, f"f_{tag}", f"trig v(i{tag}) val={vddd / 2} fall=1 targ v(o{tag}) val={vdda / 2} fall=1"))

    lines.append(".tran 10p 150n")
    lines += [f".meas tran {key} {spec}" for _, _, key, spec in measures]
    lines.append(".end")
    return "\n".join(lines) + "\n", measures


def parse_measures(log, keys):
    """Values of the named measures from an ngspice log; a missing or failed one is an error."""
    found = {}
    for line in log.splitlines():
        match = MEASURE.match(line.strip())
        if match and match.group(1) in keys:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"measure {match.group(1)} failed") from None
    missing = [key for key in keys if key not in found]
    if missing:
        raise SpiceError(f"measures not found: {missing[:5]}")
    return found


def main():
    rows = []
    for corner, mos_lib, temp_c, vdda, vddd in CORNERS:
        print(f"delay: {corner} at {temp_c} C, VDDA {vdda} V, VDDD {vddd} V", flush=True)
        text, measures = deck(mos_lib, temp_c, vdda, vddd)
        _, log = run_ngspice(text, [])
        values = parse_measures(log, [key for _, _, key, _ in measures])
        for cell, load, key, _ in measures:
            if key.startswith("r_"):
                rows.append([corner, temp_c, vdda, vddd, cell, load, values[key], values["f_" + key[2:]]])
    path = write_table("delay_hv.csv", COMMAND, HEADER, rows)
    print(f"delay: wrote {len(rows)} rows to {path}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, OSError) as error:
        print(f"delay: error: {error}", file=sys.stderr)
        sys.exit(1)
