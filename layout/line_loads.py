#!/usr/bin/env python3
# Line loads per column

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
UNIT, PRECISION = 1e-6, 1e-9
BUILD = ROOT / "build" / "line_loads"
MAGICRC = Path("ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
METALS = {8, 10, 30, 50, 67, 126, 134}
UNPRINTED = {2, 25}
DONE = "LINE LOADS EXTRACTED"
MINUTES = 30
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
# the strip and its two halves hold two strips' worth of each line
STRIPS = 2


def say(message):
    print(f"line_loads: {message}", flush=True)


def fail(message):
    raise SystemExit(f"line_loads: {message}")


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def farads(text):
    """A SPICE capacitance with an optional scale letter and unit, or None."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)F?", text)
    return float(match[1]) * SCALE[match[2]] if match else None


def flat_strip(library, name, pitch):
    """(polygons by layer and datatype, the top cell's labels, the drawn box, the shift) of the cell, flat, with its left edge at x = 0."""
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        fail(f"no cell {name}; the top cells are {', '.join(cell.name for cell in library.top_level())}")
    cell = cells[name]
    box = cell.bounding_box()
    if box is None:
        fail(f"cell {name} is empty")
    # Keep a drawing that covers 0 to the pitch in place, as wells may reach past the strip's edges
    offset = 0 if box[0][0] <= 1e-6 and box[1][0] >= pitch - 1e-6 else -box[0][0]
    shapes = defaultdict(list)
    for polygon in cell.get_polygons(apply_repetitions=True, include_paths=True):
        # Skip metal pins and label shapes, which Magic reads as metal
        if polygon.layer in METALS and polygon.datatype in UNPRINTED:
            continue
        shapes[polygon.layer, polygon.datatype].append(polygon.translate(offset, 0))
    # Only the top cell's own texts name nets; the devices' texts would join every well of one name
    labels = [gdstk.Label(label.text, (label.origin[0] + offset, label.origin[1]), layer=label.layer, texttype=label.texttype)
              for label in cell.get_labels(apply_repetitions=True, depth=0)]
    return shapes, labels, box, offset


def lined_up(shapes, labels, pitch, name, precision):
    """The strip between the nearer halves of two copies of itself; only the strip's labels are kept."""
    cell = gdstk.Cell(name)
    bottom = min(point[1] for polygons in shapes.values() for polygon in polygons for point in polygon.points) - 1
    top = max(point[1] for polygons in shapes.values() for polygon in polygons for point in polygon.points) + 1
    halves = [(-pitch, -pitch / 2, 0), (pitch, pitch, 1.5 * pitch)]
    for (layer, datatype), polygons in shapes.items():
        cell.add(*polygons)
        for shift, left, right in halves:
            moved = [polygon.copy().translate(shift, 0) for polygon in polygons]
            window = gdstk.rectangle((left, bottom), (right, top))
            cell.add(*gdstk.boolean(moved, window, "and", precision=precision, layer=layer, datatype=datatype))
    cell.add(*labels)
    return cell


def magic_script(gds, top, spice):
    return "\n".join([
        "crashbackups stop",
        "if {[catch {",
        "drc off",
        "gds readonly true",
        f"gds read {{{gds}}}",
        f"if {{[cellname list exists {top}] eq 0}} {{ error {{the cell {top} was not read}} }}",
        f"load {top}",
        "select top cell",
        "expand",
        "extract no resistance",
        "extract do capacitance",
        "extract do coupling",
        "extract do local",
        "extract all",
        "ext2spice format ngspice",
        "ext2spice hierarchy off",
        "ext2spice cthresh 0",
        f"ext2spice -o {{{spice}}}",
        "} problem]} { puts \"Error: $problem\" } else { puts \"" + DONE + "\" }",
        "quit -noprompt",
        "",
    ])


def run_magic(folder, gds, top):
    """Extract top from gds in folder: (the SPICE netlist, the .ext text)."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not (Path(pdk) / MAGICRC).is_file():
        fail(f"no {MAGICRC} under PDK_ROOT ({pdk or 'not set'})")
    magic = shutil.which("magic")
    if not magic:
        fail("magic is not on PATH")
    spice, extracted = folder / f"{top}.spice", folder / f"{top}.ext"
    for stale in (spice, extracted):
        stale.unlink(missing_ok=True)
    script = folder / "extract.tcl"
    script.write_text(magic_script(gds.name, top, spice.name))
    log = folder / "magic.log"
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(Path(pdk) / MAGICRC), script.name]
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, errors="replace", timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        fail(f"Magic took over {MINUTES} minutes; see {shown(script)}")
    log.write_text(result.stdout)
    if DONE not in result.stdout or not spice.is_file() or not extracted.is_file():
        errors = [line.strip() for line in result.stdout.splitlines() if re.search(r"error|can't|couldn't", line, re.I)]
        fail(f"Magic failed (exit {result.returncode}): {errors[0][:200] if errors else 'no netlist came out'}; see {shown(log)}")
    if warnings := re.search(r"^Total of (\d+) warnings?", result.stdout, re.M):
        say(f"Magic gave {warnings[1]} extraction warnings; see {shown(log)}")
    return spice.read_text(errors="replace"), extracted.read_text(errors="replace")


def capacitors(netlist):
    """(node, node, farads) of each wiring capacitor; devices drawn as capacitors are left out."""
    found, devices = [], 0
    for line in netlist.splitlines():
        # Drop the comment, such as Magic's "$ **FLOATING"
        fields = line.partition("$")[0].split()
        if not fields or fields[0][0] not in "Cc":
            continue
        value = farads(fields[3]) if len(fields) >= 4 else None
        if value is not None and len(fields) == 4:
            found.append((fields[1], fields[2], value))
        elif value is None and len(fields) > 4 and re.fullmatch(r"[A-Za-z]\w*", fields[3]):
            devices += 1
        else:
            fail(f"cannot read the capacitor '{line.strip()[:120]}'")
    return found, devices


def loads(found, nets, labelled, substrate, nodes=()):
    """{net: {neighbour: farads per column}}; the neighbour is a labelled net, ground (the substrate where no label names it) or unlabelled.

    A line is shared by the strip and its two halves, so its capacitance is halved; a node of the
    strip alone (nodes) is counted whole.
    """
    grounds = {substrate, substrate.rstrip("!")}
    shares = {net: defaultdict(float) for net in list(nets) + list(nodes)}
    for first, second, value in found:
        if first == second:
            continue
        for net, other in ((first, second), (second, first)):
            if net in shares:
                neighbour = other if other in labelled else "ground" if other in grounds else "unlabelled"
                shares[net][neighbour] += value if net in nodes else value / STRIPS
    return shares


def write_spice(path, gds, cell, shares, pairs, wires):
    """Parameters for the column load: cw_NET_OTHER for each pair named, cw_NET for the rest of NET."""
    lines = [f"* Wiring capacitance per column, written by layout/line_loads.py from {shown(gds)}, cell {cell}"]
    for net, share in shares.items():
        # a share with a node of the strip is that node's own, whole figure
        apart = {other: shares[other].get(net, 0.0) if other in shares and other not in wires else share.get(other, 0.0)
                 for first, other in pairs if first == net}
        for other, value in apart.items():
            lines.append(f".param cw_{net.lower()}_{other.lower()}={value:.4e}")
        lines.append(f".param cw_{net.lower()}={sum(share.values()) - sum(apart.values()):.4e}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def toml_key(word):
    return word if re.fullmatch(r"[A-Za-z0-9_-]+", word) else '"' + word.replace('"', '\\"') + '"'


def write_toml(path, gds, cell, pitch, substrate, shares):
    lines = [f"# Line loads per column, written by layout/line_loads.py from {shown(gds)}, cell {cell}, pitch {pitch:g} um",
             f'cell = "{cell}"', f'gds = "{shown(gds)}"', f"pitch_um = {pitch:g}", f'substrate = "{substrate}"']
    for net, share in shares.items():
        lines += ["", f"[nets.{toml_key(net)}]", f"total_fF = {sum(share.values()) * 1e15:.4f}", "", f"[nets.{toml_key(net)}.to_fF]"]
        lines += [f"{toml_key(neighbour)} = {value * 1e15:.4f}" for neighbour, value in sorted(share.items(), key=lambda item: -item[1])]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract the wiring capacitance per column of the lines that run across a column strip.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--pitch", type=float, required=True, help="column pitch in um")
    parser.add_argument("--nets", nargs="+", required=True, help="labelled lines, such as INM VBP AZ_IN")
    parser.add_argument("--nodes", nargs="*", default=[], help="labelled nets of the strip alone, such as GP GM")
    parser.add_argument("--out", help="TOML file for the figures")
    parser.add_argument("--spice", help="SPICE parameters for the column load")
    parser.add_argument("--apart", nargs="*", default=[], help="NET/OTHER shares that get a parameter of their own")
    args = parser.parse_args(argv)
    if args.pitch <= 0:
        fail("the pitch must be positive")
    started = time.monotonic()
    gds = Path(args.gds)

    # Read and flatten the strip
    say(f"reading {args.cell} from {shown(gds)}")
    try:
        library = gdstk.read_gds(gds, unit=UNIT)
    except Exception as error:
        fail(f"cannot read {gds}: {error}")
    shapes, labels, box, offset = flat_strip(library, args.cell, args.pitch)
    width = box[1][0] - box[0][0]
    say(f"{sum(map(len, shapes.values()))} shapes on {len(shapes)} layers, {len(labels)} labels, "
        f"x from {box[0][0]:g} to {box[1][0]:g} um, moved by {offset:g} um")
    if abs(width - args.pitch) > 1e-3:
        say(f"note: the drawing is {width:g} um wide, the pitch {args.pitch:g} um")
    labelled = {label.text for label in labels}
    if missing := [net for net in args.nets + args.nodes if net not in labelled]:
        fail(f"{args.cell} has no label {', '.join(missing)}")

    # Place the strip between two halves
    folder = BUILD / args.cell
    folder.mkdir(parents=True, exist_ok=True)
    top = f"{args.cell}_lines"
    # Write in 1 nm units, the only ones that Magic takes with gds readonly
    output = gdstk.Library(f"{top}_library", unit=UNIT, precision=PRECISION)
    output.add(lined_up(shapes, labels, args.pitch, top, PRECISION / UNIT))
    placed = folder / f"{top}.gds"
    output.write_gds(placed)
    say(f"wrote {shown(placed)}, x from {-args.pitch / 2:g} to {1.5 * args.pitch:g} um")

    # Extract the capacitance
    say("extracting capacitance with Magic")
    before = time.monotonic()
    netlist, extracted = run_magic(folder, placed, top)
    substrate = next(iter(re.findall(r'^substrate "?([^"\s]+)"?', extracted, re.M)), None)
    if substrate is None:
        fail(f"{shown(folder / f'{top}.ext')} names no substrate node")
    found, devices = capacitors(netlist)
    say(f"Magic took {time.monotonic() - before:.1f} s, {len(found)} capacitors, "
        f"{devices} capacitor devices left out, substrate node {substrate}")

    # Sum each line's share
    shares = loads(found, args.nets, labelled, substrate, args.nodes)
    if missing := [net for net in shares if not shares[net]]:
        fail(f"the extraction has no capacitance on {', '.join(missing)}; see {shown(folder / f'{top}.spice')}")
    for net, share in shares.items():
        parts = ", ".join(f"{neighbour} {value * 1e15:.3f}" for neighbour, value in sorted(share.items(), key=lambda item: -item[1]))
        say(f"{net} {sum(share.values()) * 1e15:.3f} fF per column ({parts})")
    if args.out:
        write_toml(Path(args.out), gds, args.cell, args.pitch, substrate, shares)
        say(f"wrote {shown(args.out)}")
    if args.spice:
        pairs = [tuple(pair.split("/")) for pair in args.apart]
        if bad := [pair for pair in pairs if len(pair) != 2 or pair[0] not in shares]:
            fail(f"unreadable --apart pairs: {bad}")
        write_spice(Path(args.spice), gds, args.cell, shares, pairs, args.nets)
        say(f"wrote {shown(args.spice)}")
    say(f"done in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
