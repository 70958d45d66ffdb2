#!/usr/bin/env python3
# Ramp core layout

import math
import re
import sys
from pathlib import Path

import gdstk

import pcells
from draw import LAYER, TEXT, Drawing, box, contacts, cut, snap, write

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "layout"

GAP = 1.0
PITCH = 0.6
TRACK = 0.3
STUB = 0.2

def parse_si(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


def read_schematic(name):
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    ports = re.search(rf"^\.subckt {name} (.*)$", text, re.M).group(1).split()
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("x") or not words[5].startswith("sg13_hv_"):
            continue
        values = dict(word.split("=") for word in words[6:])
        devices[words[0]] = {"d": words[1], "g": words[2], "s": words[3],
                             "kind": "pmosHV" if "pmos" in words[5] else "nmosHV",
                             "w": parse_si(values["w"]), "l": parse_si(values["l"]),
                             "ng": int(values.get("ng", 1))}
    return ports, devices


class Item:
    """A device or tap in a row, with its terminals as (x, y, net, up)."""

    def __init__(self, width, height, terminals):
        self.width, self.height, self.terminals = width, height, terminals
        self.x = self.at = 0.0


def device_item(library, spec, net, flip=False, down=()):
    cell = library[spec["cell"]]
    strips = sorted(cell.get_polygons(layer=LAYER["Metal1"][0], datatype=0), key=lambda p: p.bounding_box()[0][0])
    gates = sorted(cell.get_polygons(layer=LAYER["GatPoly"][0], datatype=0), key=lambda p: p.bounding_box()[0][0])
    w = spec["w"] / spec["ng"]
    terminals = []
    for index, strip in enumerate(strips):
        (x0, _), (x1, _) = strip.bounding_box()
        role = "s" if (index % 2 == 0) != flip else "d"
        up = role not in down
        terminals.append(((x0 + x1) / 2, w - 0.15 if up else 0.15, net[role], up))
    middle = gates[len(gates) // 2].bounding_box()
    terminals.append(((middle[0][0] + middle[1][0]) / 2, w + 0.33, net["g"], True))
    item = Item(strips[-1].bounding_box()[1][0] + 0.07, w + 0.5, terminals)
    item.cell, item.gates, item.w = cell, [g.bounding_box() for g in gates], w
    return item


def tap_item(height, net, up=True):
    item = Item(1.0, height, [(0.5, height / 2, net, up)])
    item.cell = None
    return item


def draw_item(top, item, x, y, well):
    if item.cell is None:
        box(top, "Activ", x, y, x + item.width, y + item.height)
        contacts(top, x + 0.07, y + 0.07, x + item.width - 0.07, y + item.height - 0.07)
        box(top, "Metal1", x + 0.05, y + 0.05, x + item.width - 0.05, y + item.height - 0.05)
        if well == "n":
            box(top, "pSD", x - 0.18, y - 0.18, x + item.width + 0.18, y + item.height + 0.18)
    else:
        top.add(gdstk.Reference(item.cell, (x, y)))

        # gate strap above the fingers
        x0, x1 = item.gates[0][0][0], item.gates[-1][1][0]
        w = item.w
        box(top, "GatPoly", x + x0, y + w + 0.1, x + x1, y + w + 0.5)
        for (g0, _), (g1, _) in item.gates:
            middle = x + (g0 + g1) / 2
            box(top, "Cont", middle - 0.08, y + w + 0.25, middle + 0.08, y + w + 0.41)
        box(top, "Metal1", x + x0, y + w + 0.2, x + x1, y + w + 0.46)

    # landing pads for the stubs
    # source and drain pads reach downwards, clear of the gate strap, to meet the Metal1 area rule on narrow devices
    for index, (tx, ty, _, _) in enumerate(item.terminals):
        strip = item.cell is not None and index < len(item.terminals) - 1
        box(top, "Metal1", x + tx - 0.105, y + ty + 0.145 - (0.48 if strip else 0.29), x + tx + 0.105, y + ty + 0.145)
        cut(top, 1, x + tx, y + ty)


def pack(intervals, first=()):
    """Left-edge packing of (start, end, net) into tracks, nets of first on their own tracks below: {net: track index}."""
    ends, track_of = [], {}
    for net in first:
        if net in {name for _, _, name in intervals}:
            track_of[net] = len(ends)
            ends.append(float("inf"))
    for start, end, net in sorted(item for item in intervals if item[2] not in track_of):
        for index, last in enumerate(ends):
            if last + 0.8 < start:
                ends[index] = end
                track_of[net] = index
                break
        else:
            track_of[net] = len(ends)
            ends.append(end)
    return track_of, len(ends)


def build(name, rows, first=(), quiet=(), last=()):
    ports, _ = read_schematic(name)
    top = gdstk.Cell(name)

    # place the rows from the left edge
    for well, items in rows:
        x = 0.0
        for item in items:
            item.x = max(x, item.at)
            x = item.x + item.width + GAP
    right = max(item.x + item.width for _, items in rows for item in items)

    # stubs into the channel below (index r) or above (index r + 1) each row
    stubs = {channel: [] for channel in range(len(rows) + 1)}
    for index, (well, items) in enumerate(rows):
        for item in items:
            for tx, ty, net, up in item.terminals:
                stubs[index + 1 if up else index].append((item.x + tx, net, up, index, ty))
    channels_of = {}
    for channel, found in stubs.items():
        for _, net, _, _, _ in found:
            channels_of.setdefault(net, set()).add(channel)
    spined = sorted((net for net, found in channels_of.items() if len(found) > 1), key=lambda net: (net in last, last.index(net) if net in last else net))
    spine_x = {net: right + 2.0 + 1.0 * index for index, net in enumerate(spined)}

    # tracks in each channel
    tracks = {}
    for channel, found in stubs.items():
        span = {}
        for x, net, _, _, _ in found:
            low, high = span.get(net, (x, x))
            span[net] = (min(low, x), max(high, x, spine_x.get(net, x), min(low, x) + 0.7))
        if span:
            left, right_end = min(low for low, _ in span.values()), max(high for _, high in span.values())
            span.update({net: (left, right_end) for net in quiet if net in span})
        tracks[channel] = pack([(low, high, net) for net, (low, high) in span.items()], first) + (span,)

    # check that stubs of two nets never meet, and that stubs of one net are apart or aligned
    for channel, found in stubs.items():
        track_of = tracks[channel][0]
        for x, net, up, _, _ in found:
            for x2, net2, up2, _, _ in found:
                if net == net2 and 1e-6 < abs(x - x2) < STUB + 0.21:
                    sys.exit(f"{name}: stubs of {net} nearly meet at x = {x:.2f} in channel {channel}")
                if net != net2 and abs(x - x2) < STUB + 0.21 and (up == up2 or
                                                                 (up and track_of[net] >= track_of[net2]) or
                                                                 (up2 and track_of[net2] >= track_of[net])):
                    sys.exit(f"{name}: stubs of {net} and {net2} meet at x = {x:.2f} in channel {channel}")

    # stack the channels and rows
    row_y, channel_y, y = [], [], 0.0
    for index in range(len(rows) + 1):
        count = tracks[index][1]
        between = index > 0 and index < len(rows) and rows[index - 1][0] != rows[index][0]
        height = max(3.0 if between else 1.4, 1.0 + count * PITCH)
        channel_y.append(y + (height - count * PITCH) / 2 + PITCH / 2)
        y += height
        if index < len(rows):
            row_y.append(y)
            y += max(item.height for item in rows[index][1])

    # devices, taps and their stubs
    for index, (well, items) in enumerate(rows):
        for item in items:
            draw_item(top, item, item.x, row_y[index], well)
    for channel, found in stubs.items():
        track_of = tracks[channel][0]
        for x, net, up, row, ty in found:
            ty += row_y[row]
            track = channel_y[channel] + PITCH * track_of[net]
            low, high = sorted((ty, track))
            box(top, "Metal2", x - STUB / 2, low - 0.145, x + STUB / 2, high + 0.145)
            cut(top, 2, x, track)

    # tracks, spines and their cuts
    spans = {}
    for channel, (track_of, _, span) in tracks.items():
        for net, (low, high) in span.items():
            ty = channel_y[channel] + PITCH * track_of[net]
            box(top, "Metal3", low - 0.15, ty - TRACK / 2, high + 0.15, ty + TRACK / 2)
            spans.setdefault(net, []).append((ty, low, high))
            if net in spine_x:
                cut(top, 3, spine_x[net], ty)
    for net, x in spine_x.items():
        ys = [ty for ty, _, _ in spans[net]]
        box(top, "Metal4", x - 0.15, min(ys) - 0.2, x + 0.15, max(ys) + 0.2)

    # wells and thick oxide
    tops = [row_y[index] + max(item.height for item in items) for index, (_, items) in enumerate(rows)]
    for run in runs(rows, "p"):
        width = max(rows[index][1][-1].x + rows[index][1][-1].width for index in run)
        box(top, "NWell", -0.7, row_y[run[0]] - 0.7, width + 0.7, tops[run[-1]] + 0.7)
    box(top, "ThickGateOx", -0.9, row_y[0] - 0.9, right + 0.9, tops[-1] + 0.9)

    # port labels on the spine, else on the track
    for port in ports:
        if port in spine_x:
            ty = spans[port][0][0]
            layer, texttype = TEXT["Metal4"]
            top.add(gdstk.Label(port, (spine_x[port], ty), layer=layer, texttype=texttype))
        elif port in spans:
            ty, low, _ = spans[port][0]
            layer, texttype = TEXT["Metal3"]
            top.add(gdstk.Label(port, (low, ty), layer=layer, texttype=texttype))
        else:
            sys.exit(f"{name}: port {port} is not drawn")

    write(top, OUT / f"{name}.gds", name)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{name}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(spine_x)} spines, "
          f"{sum(t[1] for t in tracks.values())} tracks")


def runs(rows, well):
    """Indices of consecutive rows of one well type."""
    found, current = [], []
    for index, (kind, _) in enumerate(rows):
        if kind == well:
            current.append(index)
        elif current:
            found.append(current)
            current = []
    if current:
        found.append(current)
    return found


def cell_name(kind, w, l, ng):
    return f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")


def make_cells(wanted):
    """Draw every distinct device once with the kit's PCells and read them back."""
    gds = OUT / "ramp_devices.gds"
    pcells.draw([[cell_name(*key), key[0], {"w": f"{key[1]:g}u", "l": f"{key[2]:g}u", "ng": str(key[3])}]
                 for key in sorted(wanted)], gds)
    return {cell.name: cell for cell in gdstk.read_gds(gds).cells}


def resolve(name, plan):
    """Turn a plan of ("tap" | instance name, options) rows into rows of items."""
    _, devices = read_schematic(name)
    wanted = set()
    for _, entries in plan:
        for entry, options in entries:
            if entry != "tap":
                spec = devices[entry]
                parts = options.get("parts", 1)
                wanted.add((spec["kind"], spec["w"] / parts, spec["l"], options.get("ng", spec["ng"])))
    library = make_cells(wanted)
    rows = []
    for well, entries in plan:
        items = []
        height = max((devices[e]["w"] / o.get("parts", 1) / o.get("ng", devices[e]["ng"])
                      for e, o in entries if e != "tap"), default=1.0)
        for entry, options in entries:
            if entry == "tap":
                items.append(tap_item(min(max(height, 1.0), 3.0), "VDDA" if well == "p" else "VSSA",
                                      not options.get("down")))
                items[-1].at = options.get("at", 0.0)
                continue
            spec = devices[entry]
            parts = options.get("parts", 1)
            ng = options.get("ng", spec["ng"])
            key = (spec["kind"], spec["w"] / parts, spec["l"], ng)
            items.append(device_item(library, {"cell": cell_name(*key), "w": key[1], "ng": ng},
                                     spec, options.get("flip", False), options.get("down", ())))
            items[-1].at = options.get("at", 0.0)
        rows.append((well, items))
    return rows


def ota_plan():
    tap = ("tap", {})
    half = {"parts": 2, "ng": 2}
    fold = {"ng": 2}
    return [
        ("n", [tap, ("xn1", {"parts": 2}), ("xn2", {"parts": 2}), ("xn2", {"parts": 2}), ("xn1", {"parts": 2}), tap,
               ("xntail", {"ng": 4}), tap]),
        ("n", [tap, ("xn7", half), ("xn8", half), ("xn8", half), ("xn7", half), tap,
               ("xn9", fold), ("xn10", fold), tap, ("xnnb", {}), ("xnpc", {}), ("xnncas", {}), tap]),
        ("p", [tap, ("xp3", half), ("xp4", half), ("xp4", half), ("xp3", half), tap, ("xp5", fold), ("xp6", fold), tap]),
        ("p", [tap, ("xpbias", fold), ("xpnb", fold), ("xpnc", fold), ("xppcas", {}), tap]),
    ]


# unit placement in the 4 x 4 array, rows from the bottom
# B2 on the corners, B3 on the edges, B1 on one diagonal of the centre and B0 with unit 15 on the other
UNITS = [[3, 7, 8, 4],
         [9, 0, 1, 10],
         [11, 2, 15, 12],
         [5, 13, 14, 6]]


# OUT lies next to the switches with full-width supply tracks between it, dump and the bit lines,
# because a bit line coupling more than its complement leaves charge on the integrator at every code change
DAC_TRACKS = {"first": ("OUT", "VDDA", "dump", "VSSA"), "quiet": ("VDDA", "VSSA"), "last": ("VDDA", "dump", "VSSA")}


def dac_plan():
    tap = ("tap", {})
    dummy = ("xdum0", {})
    plan = [("n", [tap, ("xnref", {}), ("xnmir", {}), tap, ("xnbias", {}), ("xntail0", {}), tap,
                   ("xntail1", {}), ("xntail2", {}), tap, ("xntail3", {}), ("xnb1", {}), ("xnb2", {}), tap])]

    # reference stack, in four parallel parts a row with well ties between for the latch-up distance
    # alternate rows are flipped, so that each series node meets in one column
    for index in range(4):
        part = (f"xpref{index}", {"parts": 4, "ng": 1, "flip": index % 2 == 1, "down": ("s",) if index else ()})
        plan.append(("p", [tap, part] * 4 + [tap]))
    plan.append(("p", [tap, ("xprefc", {"ng": 4, "down": ("s",)}), ("xpbias", {}), ("xpb1", {}), ("xpb2", {}), tap]))

    # unit array in a ring of dummies, with a column of well ties between every two columns
    edge = [tap] + [dummy, tap] * 6
    plan.append(("p", edge))
    for units in UNITS:
        for index, part in enumerate("abcd"):
            entries = [(f"xu{unit}{part}", {"flip": index % 2 == 1, "down": ("s",) if index else ()})
                       for unit in units]
            plan.append(("p", [tap, dummy, tap] + [entry for e in entries for entry in (e, tap)] + [dummy, tap]))
    plan.append(("p", edge))

    # cascodes, then the steering switches above them
    slot = 7.0
    cascodes = [entry for unit in range(16) for entry in (
        (f"xu{unit}e", {"at": 2.0 + slot * unit}), ("tap", {"at": 5.7 + slot * unit}))]
    plan.append(("p", [tap] + cascodes))

    # each switch source sits straight above its cascode drain, so the switch node stays a short stub
    # the switch row's well ties route downwards, clear of the switch sources
    switches = [entry for unit in range(16) for entry in (
        (f"xu{unit}f", {"down": ("s", "d"), "at": 2.0 + slot * unit + 2.38}),
        (f"xu{unit}g", {"down": ("s",), "at": 2.0 + slot * unit + 4.51}),
        ("tap", {"down": True, "at": 9.25 + slot * unit}))]
    plan.append(("p", [tap] + switches))
    return plan


# Integrator: C_int at the origin, C_hold to its right, and the two transmission gates under C_hold. The
# reset gate sits at C_int's right edge, so that VG is a TopMetal1 tab, one via stack and one Metal2
# wire between the gate's two halves, and meets neither a supply nor a gate line.
ROW_N = 2.6
ROW_P = ROW_N + 4.5
# right of C_int's top plate
RESET_X = 1.65
TRACK_X = 8.4
C_HOLD_AT = (2.4, 13.5)
MIM_AREA = 5625.0
MIM_GAP = 1.2
LINE_PITCH = 0.9
# gate and tap lines, below the NMOS row and above the PMOS row
LINES = {"n": (("VSSA", 0.6), ("RST", 0.3), ("TRACK", 0.3)), "p": (("VDDA", 0.6), ("RSTB", 0.3), ("TRACKB", 0.3))}


def integrator_plan(edge):
    reset, track = edge + RESET_X, edge + TRACK_X
    tap = ("tap", {"at": reset + 2.13})
    pmos = {"down": ("s", "d")}
    return [("n", [("xnrst", {"at": reset}), tap, ("xntr", {"at": track, "flip": True})]),
            ("p", [("xprst", dict(pmos, at=reset)), tap, ("xptr", dict(pmos, at=track, flip=True))])]


def read_capacitors(name):
    """{instance: (top net, bottom net, w, l)} of the cell's MIM capacitors."""
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    found = re.findall(r"^(x\w+) (\w+) (\w+) cap_cmim w=(\S+) l=(\S+)", text, re.M)
    return {name: (top, bottom, parse_si(w), parse_si(l)) for name, top, bottom, w, l in found}


def mim_squares(w, l):
    """Count and side of the equal square MIMs that give a w x l capacitor's area within MIM.g."""
    parts = math.ceil(w * l / MIM_AREA)
    return parts, snap(math.sqrt(w * l / parts))


def stack(draw, x, y, net, width=1.0):
    """Vias from a Metal2 wire up to a Metal5 pad."""
    draw.spine_via(2, x, y, net, STUB)
    for level in (3, 4):
        draw.via(level, x, y, net)
    draw.box("Metal5", x - width / 2, y - 0.5, x + width / 2, y + 0.5, net)


def integrator(name="ramp_integrator"):
    ports, _ = read_schematic(name)
    capacitors = read_capacitors(name)
    c_int, c_hold = capacitors["xcint"], capacitors["xchold"]
    if c_int[:2] != ("VG", "RAMP") or c_hold[:2] != ("VREF", "VSSA"):
        sys.exit(f"{name}: plates differ from the drawing: C_int {c_int[:2]}, C_hold {c_hold[:2]}")
    top = gdstk.Cell(name)
    draw = Drawing(top)

    # A MIM may cover 5625 um2 at most (MIM.g), so C_int is drawn as equal squares of its area side by
    # side on one bottom plate, their top plates joined in TopMetal1; LVS adds the areas of parallel MIMs.
    parts, side = mim_squares(*c_int[2:])
    edge = parts * side + (parts - 1) * MIM_GAP
    print(f"{name}: C_int as {parts} MIMs of {side:g} x {side:g} um")

    # draw the capacitors with the kit's PCell, which covers each top plate with Vmim and TopMetal1
    pcells.draw([["cap_int", "cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}],
                 ["cap_hold", "cmim", {"w": f"{c_hold[2]:g}u", "l": f"{c_hold[3]:g}u"}]], OUT / "integrator_caps.gds")
    cells = {cell.name: cell for cell in gdstk.read_gds(str(OUT / "integrator_caps.gds")).cells}
    for index in range(parts):
        top.add(gdstk.Reference(cells["cap_int"], (index * (side + MIM_GAP), 0)))
    draw.box("TopMetal1", -0.02, -0.02, edge + 0.02, side + 0.02, "VG")
    draw.box("Metal5", -0.6, -0.6, edge + 0.6, side + 0.6, "RAMP")
    hold_x, hold_y = edge + C_HOLD_AT[0], C_HOLD_AT[1]
    top.add(gdstk.Reference(cells["cap_hold"], (hold_x, hold_y)))
    draw.box("Metal5", hold_x - 0.6, hold_y - 0.6, hold_x + c_hold[2] + 0.6, hold_y + c_hold[3] + 0.6, "VSSA")
    rows = resolve(name, integrator_plan(edge))

    # place the devices and taps
    terminals = {"n": [], "p": []}
    for (well, items), y in zip(rows, (ROW_N, ROW_P)):
        for item in items:
            item.x = item.at
            draw_item(top, item, item.x, y, well)
            terminals[well] += [(item.x + tx, y + ty, net) for tx, ty, net, _ in item.terminals]
    p_top = ROW_P + max(item.height for item in rows[1][1])
    left, right = edge + RESET_X, max(item.x + item.width for _, items in rows for item in items)
    supply_x = right + 1.4

    # run the gate and tap lines across the switches
    line_y = {}
    for well, lines in LINES.items():
        for index, (net, width) in enumerate(lines):
            y = ROW_N - 2.6 + LINE_PITCH * index if well == "n" else p_top + LINE_PITCH * (index + 1)
            draw.box("Metal3", left - 0.3, y - width / 2, supply_x + 0.6, y + width / 2, net)
            line_y[net] = y

    # join gates and taps to their lines, and each source and drain to its PMOS partner
    for well, found in terminals.items():
        for x, y, net in found:
            if net in line_y:
                draw.box("Metal2", x - STUB / 2, min(y, line_y[net]) - 0.2, x + STUB / 2, max(y, line_y[net]) + 0.2, net)
                draw.spine_via(2, x, line_y[net], net, STUB)
            elif well == "n":
                upper = [ty for tx, ty, other in terminals["p"] if other == net and abs(tx - x) < 1e-6]
                if not upper:
                    sys.exit(f"{name}: {net} at x = {x:.2f} has no partner in the PMOS row")
                draw.box("Metal2", x - STUB / 2, y - 0.145, x + STUB / 2, upper[0] + 0.145, net)
    wire = {net: x for x, _, net in terminals["n"] if net not in line_y}

    # bring VG from a TopMetal1 tab off C_int's right edge down onto the reset gate's wire
    tab_y = ROW_N + 2.4
    x = wire["VG"]
    stack(draw, x, tab_y, "VG")
    draw.square("TopVia1", x, tab_y, 0.42)
    draw.box("TopMetal1", edge - 0.6, tab_y - 0.82, x + 0.65, tab_y + 0.82, "VG")

    # reach RAMP with a Metal5 finger off C_int's bottom plate, above the VG pad
    x = wire["RAMP"]
    stack(draw, x, tab_y + 1.3, "RAMP")
    draw.box("Metal5", edge, tab_y + 0.8, x + 0.5, tab_y + 1.8, "RAMP")

    # bring VREF down from C_hold in a TopMetal1 tab over the PMOS row
    x = wire["VREF"]
    stack(draw, x, tab_y, "VREF")
    draw.square("TopVia1", x, tab_y, 0.42)
    draw.box("TopMetal1", x - 0.82, tab_y - 0.82, x + 0.82, hold_y + 2.0, "VREF")

    # take VTOP out along the channel
    x = wire["VTOP"]
    draw.spine_via(2, x, tab_y, "VTOP", STUB)
    draw.box("Metal3", x - 0.2, tab_y - 0.15, supply_x + 0.6, tab_y + 0.15, "VTOP")
    line_y["VTOP"] = tab_y

    # tie C_hold's bottom plate to the VSSA line in Metal4
    tie_y = hold_y - 1.2
    draw.box("Metal5", supply_x - 0.3, tie_y - 0.2, supply_x + 0.3, hold_y, "VSSA")
    draw.via(4, supply_x, tie_y, "VSSA")
    draw.box("Metal4", supply_x - 0.15, line_y["VSSA"] - 0.2, supply_x + 0.15, tie_y + 0.2, "VSSA")
    draw.spine_via(3, supply_x, line_y["VSSA"], "VSSA", 0.3)

    # cover the rows with the well and thick oxide
    draw.box("NWell", left - 0.7, ROW_P - 0.7, right + 0.7, p_top + 0.7)
    draw.box("ThickGateOx", left - 0.9, ROW_N - 0.9, right + 0.9, p_top + 0.9)

    # label the lines at their right ends, the plates' nets on their stacks
    for port in ports:
        if port in line_y:
            draw.label("Metal3", supply_x + 0.4, line_y[port], port)
        elif port == "RAMP":
            draw.label("Metal5", edge + 1.2, tab_y + 1.3, port)
        elif port in wire:
            draw.label("Metal3", wire[port], tab_y, port)
        else:
            sys.exit(f"{name}: port {port} is not drawn")

    # check the spacing and write
    faults = draw.check(lambda line: print(f"{name}:{line}"))
    write(top, OUT / f"{name}.gds", name)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{name}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2, {faults} spacing faults")
    places = {"C_int": (0, 0, edge, side), "C_hold": (hold_x, hold_y, hold_x + c_hold[2], hold_y + c_hold[3]),
             "switches": (left - 1.0, line_y["VSSA"] - 0.8, supply_x + 1.0, line_y["TRACKB"] + 0.8),
             "reset gate": (edge + RESET_X, ROW_N), "track gate": (edge + TRACK_X, ROW_N)}
    return faults, places


def integrator_picture(places, name="ramp_integrator", height=260, zoom=28):
    """The whole cell beside a close view of its switches, with scale bars and the ports named."""
    from PIL import Image, ImageDraw, PngImagePlugin

    gds = OUT / f"{name}.gds"
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    scale = height / (y1 - y0 + 4.0)
    whole = (x0 - 2.0, y0 - 2.0, x1 + 2.0, y1 + 2.0)
    s0, t0, s1, t1 = places["switches"]
    folder = OUT / f"{name}_views"
    folder.mkdir(exist_ok=True)
    shots = pcells.views(gds, [whole + (round((x1 - x0 + 4.0) * scale), height),
                               (s0, t0, s1, t1, round((s1 - s0) * zoom), round((t1 - t0) * zoom))], folder)
    overview, close = (Image.open(shot).convert("RGB") for shot in shots)

    # lay out the title and the whole cell, then the close view with the port names beside it
    margin, names = 34, 70
    sheet = Image.new("RGB", (overview.width + close.width + names + 50, max(height, close.height) + 2 * margin + 20),
                      "white")
    pen = ImageDraw.Draw(sheet)
    sheet.paste(overview, (10, margin))
    pen.text((10, 10), f"{name} {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2", fill=(0, 0, 0))

    def whole_xy(x, y):
        return 10 + (x - whole[0]) * scale, margin + (whole[3] - y) * scale

    # name the capacitors and box the switches
    for part, text in (("C_int", "C_int 10 pF, two MIMs: top VG, bottom RAMP"), ("C_hold", "C_hold 2 pF: VREF, VSSA")):
        a, b, c, d = places[part]
        x, y = whole_xy((a + c) / 2, (b + d) / 2)
        width = pen.textlength(text)
        pen.rectangle([x - width / 2 - 3, y - 8, x + width / 2 + 3, y + 8], fill="white", outline=(0, 0, 0))
        pen.text((x - width / 2, y - 6), text, fill=(0, 0, 0))
    (a, b), (c, d) = whole_xy(s0, t1), whole_xy(s1, t0)
    pen.rectangle([a, b, c, d], outline=(200, 0, 0), width=2)
    pen.text((a - 20, d + 4), "switches", fill=(200, 0, 0))
    base = margin + height + 12
    pen.line([(10, base), (10 + 20 * scale, base)], fill=(0, 0, 0), width=3)
    pen.text((10, base + 4), "20 um", fill=(0, 0, 0))

    # name the gates and the ports in the close view
    left = overview.width + 30
    sheet.paste(close, (left, margin))
    pen.text((left, 10), "switches: NMOS row below, PMOS row in its well above", fill=(0, 0, 0))

    def close_xy(x, y):
        return left + (x - s0) * zoom, margin + (t1 - y) * zoom
    for part in ("reset gate", "track gate"):
        x, y = close_xy(*places[part])
        pen.text((x - 4, y + 6), part, fill=(0, 0, 0))
    last = 0
    for label in sorted(cell.labels, key=lambda label: -label.origin[1]):
        x, y = label.origin
        if not (s0 <= x <= s1 and t0 <= y <= t1):
            continue
        px, py = close_xy(x, y)
        row = max(py - 6, last + 12)
        last = row
        pen.ellipse([px - 3, py - 3, px + 3, py + 3], outline=(0, 0, 0))
        pen.line([(px + 3, py), (left + close.width + 4, row + 6)], fill=(120, 120, 120))
        pen.text((left + close.width + 8, row), label.text, fill=(0, 0, 0))
    base = margin + close.height + 12
    pen.line([(left, base), (left + 2 * zoom, base)], fill=(0, 0, 0), width=3)
    pen.text((left, base + 4), "2 um", fill=(0, 0, 0))

    # stamp and write a palette image, which keeps the file small
    png = ROOT / "doc" / "img" / f"{name}.png"
    generator = "layout/ramp_core.py --png"
    pen.text((4, sheet.height - 12), f"generated by {generator} (make images) from {gds.name}", fill=(90, 90, 90))
    text = PngImagePlugin.PngInfo()
    text.add_text("Software", generator)
    sheet.quantize(colors=64).save(png, pnginfo=text, optimize=True)
    print(f"{name}: wrote doc/img/{name}.png")


def snapshot(name):
    png = ROOT / "doc" / "img" / f"{name}.png"
    pcells.image(OUT / f"{name}.gds", png, 900, "layout/ramp_core.py --png")
    print(f"{name}: wrote doc/img/{name}.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for name, plan, tracks in (("ramp_ota", ota_plan, {}), ("ramp_dac", dac_plan, DAC_TRACKS)):
        print(f"{name}: drawing devices")
        build(name, resolve(name, plan()), **tracks)
        if "--png" in sys.argv:
            snapshot(name)

    print("ramp_integrator: drawing devices and capacitors")
    faults, places = integrator()
    if "--png" in sys.argv:
        integrator_picture(places)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
