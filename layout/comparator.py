#!/usr/bin/env python3
# Comparator column strip

import math
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

import pcells
from draw import LAYER, Drawing, snap, write

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "layout"

PITCH = 5.8
MIDDLE = PITCH / 2
SPINE = 0.26
BAR = 0.58
ROW_GAP = 0.6
WELL_GAP = 1.3

# mirror partners; a twin device is its partner's mirror image about the strip's middle
TWIN = {"GP": "GM", "X": "XB", "G2": "G2R", "D2": "D2R", "D2S": "D2RS"}
TWIN.update({right: left for left, right in TWIN.items()})

PORTS = "VDDA VSSA VDDD VSSD INP INM VCM VBP AZ_IN AZ_OUT OUT D2 D2S D2R D2RS GP GM G2 G2R X XB".split()

# Spine of each net in Metal2, by x. The input gates sit at the pair's gate bars and the preamp
# outputs over the pair and the mirror, each pair mirrored about the middle, so that GP and GM, and
# X and XB, are drawn alike.
SPINES = {
    "GP": 1.42, "GM": 4.38, "X": 2.2, "XB": 3.6, "TAIL": 2.9, "VCM": 2.4, "AZ_IN": 0.62, "VBP": 0.92,
    "G2": 0.45, "G2R": 5.35, "D2": 1.32, "D2R": 4.48, "D2S": 0.95, "D2RS": 4.85, "SG": 2.9, "AZOB": 3.9,
    "AZ_OUT": 4.63, "TAIL3": 2.4, "MB": 2.98, "D3": 3.55, "PB": 4.18, "D4": 1.8, "OUT": 0.5, "VSSD": 1.0,
    "VDDD": 1.0, "VDDA": 1.81, "VSSA": 2.1,
}

MIM_W = 4.3
# The coupling capacitors' bottom plates are X and XB, so they are narrow, to keep 2.1 um from the next
# column's: a neighbour's trip swings its X by about 1 V.
CAP_WIDTH = {"cap_c": 2.5, "cap_cr": 2.5}
# top-plate tabs, where each top plate leaves through TopMetal1 below its capacitor
TABS = {"GP": 1.64, "GM": 4.16, "G2": 2.4, "G2R": 3.4, "SG": 2.9}
# joins in Metal4 of the lines of a net drawn in separate wells
JOINS = {"VDDA": 5.5, "VBP": 0.3, "VSSA": 4.98}
# Substrate tie columns along NMOS rows that reach more than 20 um from a tap band, the kit's latch-up
# rule LU.b: each part of N+ Activ outside an n-well lies within 20 um of a substrate tie. Lengths of
# the ties' Activ, in um; each column lies inside the thick oxide with the kit's 0.27 um to spare.
TIE_W = 0.5
# thick oxide past the first and last rows of a thick-oxide group, and the kit's TGO.a: oxide over Activ
OXIDE_MARGIN = 0.7
TGO_A = 0.27
TIE_COLUMNS = {"tie_mirror": 39.24, "tie_pulldown": 19.28}
# lines that every column of the array shares
SHARED_LINES = ("VDDA", "VSSA", "VDDD", "VSSD", "INM", "VCM", "VBP", "AZ_IN", "AZ_OUT")


def swap(net):
    return TWIN.get(net, net)


def device(name, pcell, w, l, strips, gates, x, at=None, twin=False):
    """A device drawn turned a quarter, its fingers across the strip; gates are (net, side) a finger.

    Sides are "L" and "R" for gate bars beside the device and "TL" or "TR" for a dummy whose gate
    joins its outer strip. `at` moves a strip's vias off its net's spine.
    """
    return {"name": name, "pcell": pcell, "w": w, "l": l, "strips": strips, "gates": gates, "x": x,
            "at": at or {}, "twin": twin}


def mirror_at(x):
    return [snap(PITCH - v) for v in x] if isinstance(x, list) else snap(PITCH - x)


def mirrored(item):
    flip = {"L": "R", "R": "L", "TL": "TR", "TR": "TL"}
    return dict(item, name=item["name"] + "_r", x=PITCH - item["x"] - item["w"], twin=False,
                strips=[swap(net) for net in item["strips"]],
                gates=[(swap(net), flip[side]) for net, side in item["gates"]],
                at={swap(net): mirror_at(item["at"].get(net, SPINES[net])) for net in item["strips"]})


# Rows from the bottom: ("tap", net, well) bands span the strip and abut the neighbours, ("line",
# net, width) is a Metal3 line across the strip, ("cap", ...) a MIM capacitor with its top and
# bottom plates, and anything else a group of devices, one a row and a twin beside its image. The
# thin-oxide output stage sits under a VSSA guard, away from the preamp.
def plan():
    a = "VSSA"
    return [
        # output inverter and stage 4
        ("tap", "VDDD", "VDDD"),
        ("line", "VDDD", 0.8),
        ("well", "VDDD", [
            device("inverter_p", "pmos", 0.75, 0.13, ["VDDD", "OUT"], [("D4", "R")], 0.47),
            device("stage4_p", "pmos", 0.5, 0.13, ["PB", "VDDD", "D4"], [("PB", "R"), ("PB", "R")], 3.1)]),
        ("row", [device("inverter_n", "nmos", 0.5, 0.13, ["VSSD", "OUT"], [("D4", "R")], 0.72)]),
        ("line", "VSSD", 0.6),
        ("tap", a, None),
        ("line", a, 0.8),

        # Stage 3's NMOS lie right under its pair, so that D3 runs straight down: each femtofarad
        # on D3 cost about 1.1 ns at ss_cold and 85 C.
        ("hv", [
            device("stage4_ref", "nmosHV", 0.5, 0.5, [a, "PB"], [("MB", "L")], 3.56, at={a: 4.8}),
            device("stage3_n", "nmosHV", 0.75, 0.5, ["MB", a, "D3"], [("MB", "L"), ("MB", "L")], 2.88, at={a: 4.8}),
            device("stage4_in", "nmosHV", 0.5, 0.5, [a, "D4"], [("D3", "R")], 2.47, at={a: 1.0})]),
        ("well", "VDDA", [
            device("stage3_pair", "pmosHV", 2.0, 0.45, ["D3", "TAIL3", "MB"], [("D2R", "R"), ("D2", "L")], 1.9),
            device("stage3_tail", "pmosHV", 2.0, 2.0, ["TAIL3", "VDDA", "TAIL3"], [("VBP", "L"), ("VBP", "L")], 1.0,
                   at={"VDDA": 2.9}),
            device("stage2_load", "pmosHV", 1.2, 2.0, ["VDDA", "D2"], [("VBP", "L")], 1.0, twin=True,
                   at={"VDDA": 2.1})]),
        ("tap", "VDDA", "VDDA"),
        ("line", "VDDA", 0.8),
        ("line", "VBP", 0.6),
        ("tap", a, None),
        ("line", a, 0.8),

        # stage 2 halves and the gate drive of their switches
        ("hv", [
            device("stage2_n", "nmosHV", 1.4, 0.45, [a, "D2"], [("G2", "L")], 1.03, twin=True),
            device("stage2_diode", "nmosHV", 0.35, 1.0, ["D2", a], [("D2", "L")], 1.17, twin=True),
            device("stage2_switch", "nmosHV", 0.6, 0.45, ["D2S", "G2"], [("SG", "R")], 1.72, twin=True),
            device("az_inverter_n", "nmosHV", 0.3, 0.45, ["AZOB", a], [("AZ_OUT", "R")], 3.75),
            device("sg_pulldown", "nmosHV", 0.3, 20.0, ["SG", a], [("AZOB", "R")], 3.02)]),
        ("line", "AZ_OUT", 0.6),
        ("well", "VDDA", [
            device("az_inverter_p", "pmosHV", 0.6, 0.45, ["VDDA", "AZOB"], [("AZ_OUT", "R")], 3.45, at={"VDDA": 2.25}),
            device("sg_pullup", "pmosHV", 0.6, 0.45, ["SG", "VDDA"], [("AZOB", "R")], 2.72, at={"VDDA": 2.25})]),
        ("tap", "VDDA", "VDDA"),
        ("line", "VDDA", 0.8),
        ("tap", a, None),
        ("line", a, 0.8),

        # coupling capacitors, then the preamp
        ("cap", "cap_sg", 8.36, "SG", a),
        ("cap", "cap_cr", 52.2, "G2R", "XB"),
        ("cap", "cap_c", 52.2, "G2", "X"),
        ("tap", a, None),
        ("line", a, 0.8),
        ("hv", [
            device("mirror_diode", "nmosHV", 0.35, 3.0, ["X", a], [("X", "R")], 1.6, at={a: 1.6}, twin=True),
            device("mirror", "nmosHV", 1.4, 3.0, [a, a, "XB", a, "X", a, "X", a, "XB", a, a],
                   [(a, "TL")] + [("XB", "R")] * 8 + [(a, "TL")], 2.2, at={a: 2.9})]),
        ("tap", a, None),
        ("line", a, 0.8),
        ("tap", "VDDA", "VDDA"),
        ("line", "VDDA", 0.8),
        ("well", "VDDA", [
            device("pair", "pmosHV", 1.8, 0.4, pair_strips(), pair_gates(), 2.0),
            device("tail", "pmosHV", 3.0, 2.0, ["VDDA", "TAIL"] * 2 + ["VDDA"],
                   [("VBP", "L"), ("VBP", "R")] * 2, 1.4, at={"VDDA": [1.9, 3.9]})]),
        ("tap", "VDDA", "VDDA"),
        ("line", "VDDA", 0.8),
        ("line", "VBP", 0.6),
        ("hv", [device("input_switch", "nmosHV", 0.6, 0.45, ["VCM", "GP"], [("AZ_IN", "L")], 1.2, twin=True)]),
        ("line", "VCM", 0.6),
        ("line", "AZ_IN", 0.6),
        ("tap", a, None),
        ("line", a, 0.8),

        # input capacitors, the ramp's bottom plate across the strip and the pixel's under the top edge
        ("cap", "cap_m", 306.8, "GM", "INM"),
        ("cap", "cap_p", 306.8, "GP", "INP"),
    ]


PATTERN = "AABBBBAAAABBBBAAAABB"


def pair_strips():
    """Strips of the input pair: pairs of fingers share a drain, in the pattern above, with dummies at the ends."""
    strips = ["TAIL"]
    for index in range(0, len(PATTERN), 2):
        strips += ["TAIL", "X" if PATTERN[index] == "A" else "XB"]
    return strips + ["TAIL", "TAIL"]


def pair_gates():
    """The pattern read backwards is its own mirror image, so GP's fingers and GM's are a half turn apart."""
    return [("TAIL", "TL")] + [("GP", "L") if p == "A" else ("GM", "R") for p in PATTERN] + [("TAIL", "TR")]


class Strip:
    """The strip as it is drawn upwards from its bottom edge."""

    def __init__(self, cells):
        self.cell = gdstk.Cell("comparator_core")
        self.draw = Drawing(self.cell)
        self.cells = cells
        self.y = 0.0
        self.points = defaultdict(list)      # net: [(x, y)] where its spine must reach
        self.lines = defaultdict(list)       # net: [y] of Metal3 lines
        self.taps = defaultdict(list)        # net: [(y0, y1)] of tap bands
        self.regions = []                    # (step, kind, net, y0, y1) of device groups
        self.caps = {}                       # name: (y0, y1, top net, bottom net)
        self.spans = {}                      # step: (y0, y1) of each tap band
        self.rows = {}                       # device name: (y0, y1) of its row
        self.top_edge = 0.0

    def device(self, item, y0):
        """Draw one device turned a quarter with its gate bars and strip vias; returns its length."""
        draw = self.draw
        cell = self.cells[cell_name(item)]
        strips, fingers, length = geometry(cell)
        x0 = item["x"]
        x1 = snap(x0 + item["w"])
        self.cell.add(gdstk.Reference(cell, (x1, y0), rotation=math.pi / 2))
        assert len(strips) == len(item["strips"]) and len(fingers) == len(item["gates"]), item["name"]
        strips = [(snap(y0 + s0), snap(y0 + s1)) for s0, s1 in strips]
        fingers = [(snap(y0 + f0), snap(y0 + f1)) for f0, f1 in fingers]

        # gate bars beside the device, one a side
        bar_x = {"L": snap(x0 - BAR), "R": snap(x1 + BAR)}
        bar_nets = {}
        for side in ("L", "R"):
            chosen = [(f, net) for f, (net, s) in zip(fingers, item["gates"]) if s == side]
            if not chosen:
                continue
            net = chosen[0][1]
            assert all(n == net for _, n in chosen), item["name"]
            bar_nets[side] = net
            edge, head = (x0 - 0.18, x0 - 0.40) if side == "L" else (x1 + 0.18, x1 + 0.40)
            centers = [(f0 + f1) / 2 for (f0, f1), _ in chosen]
            for (f0, f1), _ in chosen:
                draw.box("GatPoly", edge, f0, head, f1, net)
                draw.square("Cont", bar_x[side], (f0 + f1) / 2, 0.16)
            low, high = min(centers), max(centers)
            draw.box("GatPoly", bar_x[side] - 0.18, low - 0.18, bar_x[side] + 0.18, high + 0.18, net)
            joined = [(s0 + s1) / 2 for (s0, s1), strip_net in zip(strips, item["strips"]) if strip_net == net]
            draw.box("Metal1", bar_x[side] - 0.15, min([low] + joined) - 0.15, bar_x[side] + 0.15,
                     max([high] + joined) + 0.15, net)
            if net not in item["strips"]:
                via1(draw, bar_x[side], (low + high) / 2, net)
                self.points[net].append((bar_x[side], (low + high) / 2))

        # dummies whose gates join their outer strip
        for index, ((f0, f1), (net, side)) in enumerate(zip(fingers, item["gates"])):
            if side not in ("TL", "TR"):
                continue
            outer = strips[0] if index == 0 else strips[-1]
            x = bar_x[side[1]]
            edge, head = (x0 - 0.18, x0 - 0.40) if side == "TL" else (x1 + 0.18, x1 + 0.40)
            draw.box("GatPoly", edge, f0, head, f1, net)
            draw.box("GatPoly", x - 0.18, (f0 + f1) / 2 - 0.18, x + 0.18, (f0 + f1) / 2 + 0.18, net)
            draw.square("Cont", x, (f0 + f1) / 2, 0.16)
            middle = (outer[0] + outer[1]) / 2
            draw.box("Metal1", x - 0.15, min(middle, (f0 + f1) / 2) - 0.15, x + 0.15, max(middle, (f0 + f1) / 2) + 0.15, net)
            draw.box("Metal1", min(x, x0), outer[0], max(x, x1), outer[1], net)

        # strips onto their spines, reaching out through the side without a bar
        for (s0, s1), net in zip(strips, item["strips"]):
            middle = snap((s0 + s1) / 2)
            xs = item["at"].get(net, SPINES[net])
            xs = xs if isinstance(xs, list) else [xs]
            reach = [x + d for x in xs for d in (-0.15, 0.15)] + [bar_x[s] for s, n in bar_nets.items() if n == net]
            draw.box("Metal1", min(x0, *reach), s0, max(x1, *reach), s1, net)
            for x in xs:
                via1(draw, x, middle, net)
                self.points[net].append((x, middle))
        return length

    def row(self, items):
        y0 = snap(self.y + ROW_GAP)
        lengths = [self.device(item, y0) for item in items]
        self.y = y0 + max(lengths)
        for item in items:
            self.rows[item["name"]] = (y0, self.y)

    def tap(self, net, well):
        y0 = snap(self.y + ROW_GAP)
        self.cell.add(gdstk.Reference(self.cells["ntap" if well else "ptap"], (0, y0)))
        self.draw.box("Metal1", 0.1, y0 + 0.03, PITCH - 0.1, y0 + 0.97, net)
        self.taps[net].append((y0, y0 + 1.0))
        self.y = y0 + 1.0
        return y0, self.y

    def line(self, net, width):
        y = snap(self.y + 0.25 + width / 2)
        self.draw.box("Metal3", 0, y - width / 2, PITCH, y + width / 2, net)
        self.lines[net].append(y)
        self.y = y + width / 2

    def cap(self, name, length, top, bottom):
        """A MIM along the strip on its bottom plate, which lies 0.6 um beyond it; the ramp's spans the strip."""
        y0 = snap(self.y + 3.2)
        width = CAP_WIDTH.get(name, MIM_W)
        x0 = snap(MIDDLE - width / 2)
        self.cell.add(gdstk.Reference(self.cells[name], (x0, y0)))
        left, right = (0, PITCH) if bottom == "INM" else (x0 - 0.6, x0 + width + 0.6)
        self.draw.box("Metal5", left, y0 - 0.6, right, y0 + length + 0.6, bottom)
        self.caps[name] = (y0, y0 + length, top, bottom)
        self.y = y0 + length + 0.6


def via1(draw, x, y, net):
    draw.spine_via(1, x, y, net, SPINE)


def via2(draw, x, y, net):
    draw.spine_via(2, x, y, net, SPINE)


def via3(draw, x, y, net):
    draw.spine_via(3, x, y, net, SPINE)


def cell_name(item):
    ng = len(item["gates"])
    return f"{item['pcell']}_w{item['w'] * ng:g}_l{item['l']:g}_ng{ng}".replace(".", "p")


def geometry(cell):
    """Metal1 strips and gate fingers as x ranges of the PCell, and its active length."""
    def ranges(layer):
        boxes = [p.bounding_box() for p in cell.polygons if p.layer == layer and p.datatype == 0]
        return sorted({(snap(b[0][0]), snap(b[1][0])) for b in boxes})
    active = [p.bounding_box() for p in cell.polygons if p.layer == LAYER["Activ"][0]]
    return ranges(LAYER["Metal1"][0]), ranges(LAYER["GatPoly"][0]), snap(max(b[1][0] for b in active))


def expand(items):
    out = []
    for item in items:
        out.append(item)
        if item["twin"]:
            out.append(mirrored(item))
    return out


def rows_of(items):
    """Devices stacked one a row, a twin beside its image."""
    rows = []
    for item in items:
        if item["name"].endswith("_r"):
            rows[-1].append(item)
        else:
            rows.append([item])
    return rows


def make_cells(steps):
    """Every distinct device, capacitor and tap from the kit's PCells, read back."""
    requests, seen = [], set()
    for step in steps:
        if step[0] in ("well", "hv", "row"):
            for item in step[-1]:
                key = cell_name(item)
                if key not in seen:
                    seen.add(key)
                    ng = len(item["gates"])
                    requests.append([key, item["pcell"], {"w": f"{snap(item['w'] * ng):g}u", "l": f"{item['l']:g}u",
                                                          "ng": str(ng)}])
        elif step[0] == "cap":
            requests.append([step[1], "cmim", {"w": f"{CAP_WIDTH.get(step[1], MIM_W):g}u", "l": f"{step[2]:g}u"}])
    requests += [["ptap", "ptap1", {"w": f"{PITCH:g}u", "l": "1u"}], ["ntap", "ntap1", {"w": f"{PITCH:g}u", "l": "1u"}]]
    requests += [[name, "ptap1", {"w": f"{TIE_W:g}u", "l": f"{length:g}u"}] for name, length in TIE_COLUMNS.items()]
    gds = OUT / "comparator_devices.gds"
    pcells.draw(requests, gds)
    cells = {cell.name: cell for cell in gdstk.read_gds(str(gds), unit=1e-6).cells}

    # drop the MIMs' own TopMetal1 and vias, which cover the whole capacitor
    for name, cell in cells.items():
        if name.startswith("cap_"):
            cell.filter([LAYER["TopMetal1"], LAYER["Vmim"]], remove=True)
    return cells


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    steps = [(s[0], s[1], expand(s[2])) if s[0] == "well" else (s[0], expand(s[1])) if s[0] in ("hv", "row") else s
             for s in plan()]
    print("comparator: generating PCells")
    strip = Strip(make_cells(steps))
    draw = strip.draw

    # stack the plan upwards
    for index, step in enumerate(steps):
        kind = step[0]
        if kind == "tap":
            strip.spans[index] = strip.tap(step[1], step[2])
        elif kind == "line":
            strip.line(step[1], step[2])
        elif kind == "cap":
            strip.cap(*step[1:])
        else:
            strip.y += WELL_GAP
            start = snap(strip.y + ROW_GAP)
            for row in rows_of(step[-1]):
                strip.row(row)
            strip.regions.append((index, kind, step[1] if kind == "well" else None, start, strip.y))
            strip.y += WELL_GAP
    print(f"comparator: stacked {len(steps)} steps, {strip.y:.1f} um")

    # wire it: OUT leaves at the bottom edge
    strip.points["OUT"].append((SPINES["OUT"], 0.1))
    wells_and_oxide(strip, steps)
    substrate_ties(strip, steps)
    wire_caps(strip)
    wire_spines(strip)

    # fill notches between shapes of one net
    for layer in ("Metal1", "Metal2", "Metal3"):
        for net, shapes in list(draw.nets[layer].items()):
            closed = gdstk.offset(gdstk.offset(shapes, 0.1, join="miter"), -0.1, join="miter")
            for polygon in gdstk.boolean(closed, shapes, "not", layer=LAYER[layer][0], datatype=0):
                strip.cell.add(polygon)
                draw.nets[layer][net].append(polygon)

    # check and write
    print("comparator: checking spacing between nets")
    faults = draw.check()
    missing = [port for port in PORTS if not any(port in nets for nets in draw.nets.values())]
    if missing:
        print(f"comparator: ports without metal: {missing}")
        faults += 1
    gds = OUT / "comparator_core.gds"
    write(strip.cell, gds, "comparator")
    write_array(strip, OUT / "comparator_array.gds")
    (x0, y0), (x1, y1) = strip.cell.bounding_box()
    print(f"comparator: wrote {gds.relative_to(ROOT)}, pitch {PITCH} um, {strip.top_edge:.1f} um tall "
          f"(wells {x1 - x0:.2f} um wide), and comparator_array.gds")
    if "--png" in sys.argv:
        png = ROOT / "doc" / "img" / "comparator.png"
        picture(strip, gds, png)
        print(f"comparator: wrote {png.relative_to(ROOT)}")
    return 1 if faults else 0


def picture(strip, gds, png, height=860):
    """The whole strip beside three close views of its devices, each with a scale bar and its rows named."""
    from PIL import Image, ImageDraw, PngImagePlugin

    rows, caps = strip.rows, strip.caps
    panels = [("output, stages 4 and 3, stage-2 loads", 0.0, rows["stage2_load"][1] + 2.0),
              ("stage 2 and its switch drive", rows["stage2_load"][1] + 2.0, caps["cap_sg"][0] - 1.0),
              ("preamp", caps["cap_c"][1] + 1.0, caps["cap_m"][0] - 1.0)]
    scale = height / max(high - low for _, low, high in panels)
    top = strip.top_edge
    boxes = [(-0.3, -2.0, PITCH + 0.3, top + 2.0, 40, height)]
    boxes += [(-0.3, low, PITCH + 0.3, high, round((PITCH + 0.6) * scale), round((high - low) * scale))
              for _, low, high in panels]
    shots = pcells.views(gds, boxes, OUT)

    # lay the views out left to right with room for the names
    label_width, margin = 190, 30
    width = 40 + 170 + sum(Image.open(shot).width + label_width for shot in shots[1:])
    sheet = Image.new("RGB", (width, height + 3 * margin), "white")
    pen = ImageDraw.Draw(sheet)
    x = 10
    sheet.paste(Image.open(shots[0]).convert("RGB"), (x, margin))
    per_um = height / (top + 4.0)

    def thumb_y(y):
        return margin + height - (y + 2.0) * per_um
    for name, low, high in (("input capacitors", caps["cap_m"][0], caps["cap_p"][1]),
                            ("coupling capacitors", caps["cap_sg"][0], caps["cap_c"][1]),
                            ("preamp", caps["cap_c"][1], caps["cap_m"][0]), ("stages 2 to 4", 0, caps["cap_sg"][0])):
        pen.line([(x + 42, thumb_y(high)), (x + 42, thumb_y(low))], fill=(200, 0, 0), width=2)
        pen.text((x + 48, (thumb_y(high) + thumb_y(low)) / 2 - 6), name, fill=(0, 0, 0))
    bar = 100 * per_um
    pen.line([(x + 150, margin + 10), (x + 150, margin + 10 + bar)], fill=(0, 0, 0), width=3)
    pen.text((x + 104, margin + 4 + bar / 2), "100 um", fill=(0, 0, 0))
    pen.text((x, 8), f"strip {PITCH} x {top:.0f} um", fill=(0, 0, 0))
    x += 40 + 170
    for (title, low, high), shot in zip(panels, shots[1:]):
        view = Image.open(shot).convert("RGB")
        sheet.paste(view, (x, margin))
        pen.text((x, 8), title, fill=(0, 0, 0))
        last = -100
        for name, (y0, y1) in sorted(rows.items(), key=lambda item: -item[1][0]):
            if low <= (y0 + y1) / 2 <= high and not name.endswith("_r"):
                y = max(margin + (high - (y0 + y1) / 2) * scale - 6, last + 12)
                pen.text((x + view.width + 6, y), name.replace("_", " "), fill=(0, 0, 0))
                last = y
        base = margin + view.height + 14
        pen.line([(x, base), (x + 10 * scale, base)], fill=(0, 0, 0), width=3)
        pen.text((x, base + 4), "10 um", fill=(0, 0, 0))
        x += view.width + label_width
    stamp = "generated by layout/comparator.py --png (make images) from comparator_core.gds"
    pen.text((4, sheet.height - 12), stamp, fill=(90, 90, 90))
    text = PngImagePlugin.PngInfo()
    text.add_text("Software", "layout/comparator.py --png")
    sheet.save(png, pnginfo=text)


def write_array(strip, gds, count=3):
    """Strips abutted side by side, for the rules and the netlist across the shared edges; the shared
    lines are labelled once and each column's input and output with its number."""
    shapes = gdstk.Cell("comparator_strip")
    for polygon in strip.cell.copy("flat").flatten().polygons:
        shapes.add(polygon)
    array = gdstk.Cell("comparator_array")
    for index in range(count):
        array.add(gdstk.Reference(shapes, (index * PITCH, 0)))
    for label in strip.cell.labels:
        if label.text in ("INP", "OUT"):
            for index in range(count):
                array.add(gdstk.Label(f"{label.text}{index + 1}", (label.origin[0] + index * PITCH, label.origin[1]),
                                      layer=label.layer, texttype=label.texttype))
        elif label.text in SHARED_LINES:
            array.add(gdstk.Label(label.text, label.origin, layer=label.layer, texttype=label.texttype))
    write(array, gds, "comparator_array")


def wells_and_oxide(strip, steps):
    """N-wells across the strip over each PMOS group and its ties, and thick oxide over the thick devices."""
    draw = strip.draw
    oxide = []
    for index, kind, net, y0, y1 in strip.regions:
        if kind == "well":
            low, high = y0 - 0.62, y1 + 0.62
            for direction in (-1, 1):
                other = index + direction
                while 0 <= other < len(steps) and steps[other][0] == "line":
                    other += direction
                if 0 <= other < len(steps) and steps[other][0] == "tap" and steps[other][2] == net:
                    t0, t1 = strip.spans[other]
                    low, high = min(low, t0 - 0.24), max(high, t1 + 0.24)
            draw.box("NWell", 0, low, PITCH, high)
            draw.box("pSD", 0, y0 - 0.4, PITCH, y1 + 0.4)
            if any(item["pcell"] == "pmosHV" for item in steps[index][2]):
                oxide.append([y0 - OXIDE_MARGIN, y1 + OXIDE_MARGIN])
        elif kind == "hv":
            oxide.append([y0 - OXIDE_MARGIN, y1 + OXIDE_MARGIN])
    merged = []
    for low, high in sorted(oxide):
        if merged and low < merged[-1][1] + 1.0:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        draw.box("ThickGateOx", 0, low, PITCH, high)


def substrate_ties(strip, steps):
    """Substrate tie columns in VSSA, for the two NMOS rows whose middles lie beyond 20 um of a tap band.

    The preamp's mirror is 34 um long. One column on its left, beside its dummies' gate bars and 2.8 um
    from the far edge of its fingers, joins the tap bands below and above in Metal1; one on its right
    would face XB's gate bar. sg_pulldown's 20 um gate gets one column under VSSA's spine, its Metal1
    joining the VSSA strips of az_inverter_n below and of sg_pulldown's own source above. No net's
    wiring moves.
    """
    draw = strip.draw
    (index, _, _, y0, y1), = [r for r in strip.regions if any(i["name"] == "mirror" for i in steps[r[0]][-1])]
    below, above = strip.spans[index - 2], strip.spans[index + 1]
    assert steps[index - 2][:2] == ("tap", "VSSA") and steps[index + 1][:2] == ("tap", "VSSA"), "mirror's tap bands"
    start = snap(y0 - OXIDE_MARGIN + TGO_A)
    assert abs(start + TIE_COLUMNS["tie_mirror"] - (y1 + OXIDE_MARGIN - TGO_A)) < 0.01, "tie_mirror's length"
    x = 0.3
    strip.cell.add(gdstk.Reference(strip.cells["tie_mirror"], (x, start)))
    draw.box("Metal1", x + 0.1, below[1] - 0.03, x + TIE_W - 0.1, above[0] + 0.03, "VSSA")

    r0, r1 = strip.rows["sg_pulldown"]
    x = snap(SPINES["VSSA"] - TIE_W / 2)
    start = snap(r0 + 0.7)             # Activ 0.4 um clear of the row's end strips
    assert abs(start + TIE_COLUMNS["tie_pulldown"] - (r1 - 0.7)) < 0.01, "tie_pulldown's length"
    strip.cell.add(gdstk.Reference(strip.cells["tie_pulldown"], (x, start)))
    draw.box("Metal1", x + 0.1, r0 - ROW_GAP, x + TIE_W - 0.1, r1 - 0.3, "VSSA")


def plate_stack(strip, net, x, y, top=5):
    """Vias from a Metal2 spine up to Metal(top) at one point."""
    for level in range(2, top):
        strip.draw.via(level, x, y, net)
    strip.points[net].append((x, y))


def wire_caps(strip):
    """Bottom plates onto their spines from their margin; top plates through a tab below the capacitor.

    Each top plate is contacted by a few vias at its lower end only, so that no TopMetal1 runs beside
    the next column's: TopMetal1 is 2 um thick, and a full-length strip would couple the two inputs.
    """
    draw = strip.draw
    for y0, y1, top, bottom in strip.caps.values():
        if bottom in ("X", "XB"):
            plate_stack(strip, bottom, SPINES[bottom], y1 + 0.3)
        elif bottom == "VSSA":
            # straight down onto VSSA's join in Metal4
            x = JOINS["VSSA"]
            draw.square("Via4", x, y0 - 0.3, 0.19)
            draw.box("Metal4", x - SPINE / 2, y0 - 0.5, x + SPINE / 2, y0 - 0.1, "VSSA")
        x, y = TABS[top], snap(y0 - 1.31)
        for row in range(3):
            draw.square("Vmim", x, y0 + 1.18 + 1.26 * row, 0.42)
        draw.box("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y0 + 4.33, top)
        draw.box("Metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5, top)
        draw.square("TopVia1", x, y, 0.42)
        for level in (4, 3, 2):
            draw.via(level, x, y, top)
        spine = SPINES[top]
        if abs(spine - x) > 0.01:
            # step in Metal2 over to the net's spine
            draw.box("Metal2", min(x, spine) - SPINE / 2, y - 0.2, max(x, spine) + SPINE / 2, y + 0.2, top)
        strip.points[top].append((spine, y))

    # Run both spines under both plates, so that each passes the other's input plate for as long as
    # its own; GP and GM then carry the same load, and what each couples from the other's input
    # divides both inputs alike.
    p1 = strip.caps["cap_p"][1]
    for net in ("GP", "GM"):
        strip.points[net].append((SPINES[net], strip.rows["pair"][0] + 0.2))
        strip.points[net].append((SPINES[net], p1 + 0.3))

    # input plates: INP up to the strip's top edge, INM across the strip into the next columns'
    top_edge = snap(p1 + 3.0)
    draw.box("Metal5", MIDDLE - 1.0, p1, MIDDLE + 1.0, top_edge, "INP")
    draw.label("Metal5", MIDDLE, top_edge - 0.5, "INP")
    m0, m1 = strip.caps["cap_m"][:2]
    draw.label("Metal5", 0.3, (m0 + m1) / 2, "INM")
    strip.top_edge = top_edge


def wire_spines(strip):
    """Metal2 spines through each net's vias, each reaching the nearest line of its net."""
    draw = strip.draw
    segments = []
    for net, points in sorted(strip.points.items()):
        groups = defaultdict(list)
        for x, y in points:
            groups[snap(x)].append(y)
        rails = strip.lines.get(net, [])
        for x, ys in groups.items():
            low, high = min(ys), max(ys)
            if rails:
                nearest = min(rails, key=lambda rail: 0 if low <= rail <= high else min(abs(rail - low), abs(rail - high)))
                low, high = min(low, nearest), max(high, nearest)
                for y in rails:
                    if low - 0.01 <= y <= high + 0.01:
                        via2(draw, x, y, net)
            if high - low < 0.3:
                low, high = (low + high) / 2 - 0.15, (low + high) / 2 + 0.15
            draw.box("Metal2", x - SPINE / 2, low - 0.2, x + SPINE / 2, high + 0.2, net)
            segments.append((net, x, low - 0.2, high + 0.2))

    # Give AZ_OUT's spine an image beside G2, so that the two stage-2 gates see the same edge; alone it
    # left 1.3 fF on G2R against 0.03 fF on G2, and 0.1 mV of offset.
    for net, x, low, high in [segment for segment in segments if segment[0] == "AZ_OUT"]:
        image = snap(PITCH - x)
        draw.box("Metal2", image - SPINE / 2, low, image + SPINE / 2, high, net)
        for y in strip.lines[net]:
            if low <= y <= high:
                via2(draw, image, y, net)

    # Join the lines of a net drawn in separate wells in Metal4, along the strip's edges, clear of the
    # coupling capacitors' plates. VBP's and VDDA's joins cross the preamp as mirror images, so that
    # GP and GM see the same lines; VSSA's stops under it.
    pair = strip.rows["pair"][0]
    for net, x in JOINS.items():
        ys = [y for y in strip.lines[net] if net != "VSSA" or y < pair]
        draw.box("Metal4", x - SPINE / 2, min(ys) - 0.2, x + SPINE / 2, max(ys) + 0.2, net)
        for y in ys:
            via3(draw, x, y, net)

    # tie each tap to the line drawn over it, in mirrored pairs where no spine passes
    boxes = [shape.bounding_box() for shapes in draw.nets["Metal2"].values() for shape in shapes]
    for net, bands in strip.taps.items():
        for t0, t1 in bands:
            above = [y for y in strip.lines.get(net, []) if t1 < y < t1 + 2.0]
            if not above:
                continue
            y_line, middle = above[0], (t0 + t1) / 2
            free = [snap(0.4 + 0.05 * k) for k in range(int((PITCH - 0.8) / 0.05) + 1)]
            free = [x for x in free if all(b[1][0] < x - 0.5 or b[0][0] > x + 0.5 or b[1][1] < t0 - 0.3
                                           or b[0][1] > y_line + 0.5 for b in boxes)]
            chosen = []
            for x in free:
                pair_x = sorted({x, snap(PITCH - x)})
                if (x <= MIDDLE and snap(PITCH - x) in free and (len(pair_x) == 1 or pair_x[1] - pair_x[0] > 1.5)
                        and all(abs(p - c) > 1.5 for p in pair_x for c in chosen)):
                    chosen.extend(pair_x)
            for x in free if not chosen else ():
                if all(abs(x - c) > 1.5 for c in chosen):
                    chosen.append(x)
            if not chosen:
                # tie the tap to a spine of its own net that crosses it on its way to the line
                crossing = [sx for n, sx, s0, s1 in segments if n == net and s0 < middle - 0.3 and s1 > y_line]
                if not crossing:
                    raise SystemExit(f"comparator: the {net} tap at {t0:.2f} um has no free place for its ties")
                for x in crossing[:2]:
                    via1(draw, x, middle, net)
                continue
            for x in chosen[:4]:
                via1(draw, x, middle, net)
                draw.box("Metal2", x - SPINE / 2, middle - 0.2, x + SPINE / 2, y_line + 0.2, net)
                via2(draw, x, y_line, net)

    # label the ports
    for net in PORTS:
        if net in ("INP", "INM"):
            continue
        if strip.lines.get(net):
            draw.label("Metal3", 0.3, strip.lines[net][0], net)
        else:
            found = [(x, y0, y1) for n, x, y0, y1 in segments if n == net]
            if found:
                x, y0, y1 = found[0]
                draw.label("Metal2", x, (y0 + y1) / 2, net)


if __name__ == "__main__":
    sys.exit(main())
