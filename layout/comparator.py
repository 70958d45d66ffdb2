#!/usr/bin/env python3
# Comparator core layout

import math
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

import pcells

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "layout"

LAYER = {"Activ": 1, "GatPoly": 5, "Cont": 6, "pSD": 14, "NWell": 31, "ThickGateOx": 44,
         "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49,
         "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126}
SPACE = {"GatPoly": 0.18, "Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21,
         "Metal5": 0.21, "TopMetal1": 1.64}
LABEL = 25

GRID = 0.005
PITCH = 0.8
WIRE = 0.3
PAD = 0.4
CUT = 0.19
DEVICE_GAP = 2.0
WELL_GAP = 7.0
TAP = 1.0
TAP_REACH = 1.5
AXIS = 45.0

# mirror partners; the right half of a symmetric row is its left half mirrored with these nets swapped
TWIN = {"GP": "GM", "X": "XB", "G2": "G2R", "D2": "D2R", "D2S": "D2RS", "MB": "D3", "INP": "INM"}
TWIN.update({right: left for left, right in TWIN.items()})
# partners that share a track slot, each on its own side of the axis
SHARED = {"GM": "GP", "XB": "X", "G2R": "G2", "D2R": "D2", "D2RS": "D2S"}

MIRROR = ["VSSA", "X"] * 4 + ["VSSA", "XB"] * 4 + ["VSSA"]

# Devices by row, bottom to top, with the nets of their strips and fingers. Strips go up to the
# channel above unless their net is in "down"; gates are contacted on top unless their net is in
# "bottom", with the via at the end that "ends" names, and its stub goes to the channel on its own
# side unless "bottom_up" or "top_down" turns it round. A "twin" gets a mirror image with its nets
# swapped on the other side of the axis, and a device with "line_up" puts that strip under the
# same strip of a device in the row above.
# The preamp, the stage-2 halves and their capacitors are mirror images, so that GP and GM, X and
# XB and the two stage-2 halves carry the same wiring: the switch charge cancels only if G2 and G2R
# see the same capacitance. SG, AZOB, AZ_OUT, D4 and OUT stay in the two bottom channels, and SG
# reaches the stage-2 switches through columns outside the stage-2 rows. Stage 3's NMOS sit under
# its pair, so that D3 and MB run straight down: each femtofarad on D3 costs about 0.9 ns
# (comparator_delay, ss_cold, 85 C).
ROWS = [
    [{"name": "sg_pullup", "pcell": "pmosHV", "w": "0.6u", "l": "0.45u", "ng": 1, "well": "VDDA",
      "strips": ["SG", "VDDA"], "gates": ["AZOB"], "down": {"*"}, "bottom": {"*"}, "ends": {"bottom": "right"}},
     {"name": "az_inverter_p", "pcell": "pmosHV", "w": "0.6u", "l": "0.45u", "ng": 1, "well": "VDDA",
      "strips": ["VDDA", "AZOB"], "gates": ["AZ_OUT"], "down": {"*"}, "bottom": {"*"}},
     {"name": "sg_pulldown", "pcell": "nmosHV", "w": "0.3u", "l": "20u", "ng": 1,
      "strips": ["SG", "VSSA"], "gates": ["AZOB"], "down": {"*"}, "bottom": {"*"}, "ends": {"bottom": "right"}},
     {"name": "az_inverter_n", "pcell": "nmosHV", "w": "0.3u", "l": "0.45u", "ng": 1,
      "strips": ["AZOB", "VSSA"], "gates": ["AZ_OUT"], "down": {"*"}, "bottom": {"*"}},
     {"name": "stage4_p", "pcell": "pmos", "w": "1u", "l": "0.13u", "ng": 2, "well": "VDDD",
      "strips": ["PB", "VDDD", "D4"], "gates": ["PB", "PB"], "down": {"VDDD"}, "ends": {"top": "left"},
      "line_up": ("stage4_in", "D4")},
     {"name": "inverter_p", "pcell": "pmos", "w": "0.75u", "l": "0.13u", "ng": 1, "well": "VDDD",
      "strips": ["VDDD", "OUT"], "gates": ["D4"], "down": {"OUT"}, "ends": {"top": "left"}},
     # no tap of its own: its body is the substrate, which the row above taps
     {"name": "inverter_n", "pcell": "nmos", "w": "0.5u", "l": "0.13u", "ng": 1, "tap": False, "before": 1.0,
      "strips": ["OUT", "VSSD"], "gates": ["D4"], "down": {"OUT"}, "ends": {"top": "left"}}],
    [{"name": "stage4_ref", "pcell": "nmosHV", "w": "0.5u", "l": "0.5u", "ng": 1,
      "strips": ["VSSA", "PB"], "gates": ["MB"], "down": {"*"}},
     {"name": "stage3_mirror", "pcell": "nmosHV", "w": "0.75u", "l": "0.5u", "ng": 1,
      "strips": ["MB", "VSSA"], "gates": ["MB"], "down": {"VSSA"}, "line_up": ("stage3_in", "MB")},
     {"name": "stage3_out", "pcell": "nmosHV", "w": "0.75u", "l": "0.5u", "ng": 1,
      "strips": ["VSSA", "D3"], "gates": ["MB"], "down": {"VSSA"}, "ends": {"top": "left"},
      "line_up": ("stage3_in_r", "D3")},
     {"name": "stage4_in", "pcell": "nmosHV", "w": "0.5u", "l": "0.5u", "ng": 1,
      "strips": ["VSSA", "D4"], "gates": ["D3"], "down": {"*"}, "ends": {"top": "left"}}],
    [{"name": "stage2_load", "pcell": "pmosHV", "w": "1.2u", "l": "2u", "ng": 1, "well": "VDDA", "twin": True,
      "strips": ["VDDA", "D2"], "gates": ["VBP"], "down": {"VDDA"}, "bottom": {"*"}},
     {"name": "stage3_in", "pcell": "pmosHV", "w": "2u", "l": "0.45u", "ng": 1, "well": "VDDA", "twin": True,
      "strips": ["MB", "TAIL3"], "gates": ["D2"], "down": {"MB"}, "ends": {"top": "left"}},
     {"name": "stage3_tail", "pcell": "pmosHV", "w": "4u", "l": "2u", "ng": 2, "well": "VDDA",
      "strips": ["TAIL3", "VDDA", "TAIL3"], "gates": ["VBP", "VBP"], "down": {"VDDA"}, "bottom": {"*"},
      "ends": {"bottom": "both"}}],
    [{"name": "stage2_switch", "pcell": "nmosHV", "w": "0.6u", "l": "0.45u", "ng": 1, "twin": True,
      "strips": ["D2S", "G2"], "gates": ["SG"], "down": {"D2S"}, "bottom": {"*"}},
     {"name": "stage2_n", "pcell": "nmosHV", "w": "1.4u", "l": "0.45u", "ng": 1, "twin": True,
      "strips": ["VSSA", "D2"], "gates": ["G2"], "down": {"*"}, "ends": {"top": "left"}},
     {"name": "stage2_diode", "pcell": "nmosHV", "w": "0.35u", "l": "1u", "ng": 1, "twin": True,
      "strips": ["D2", "VSSA"], "gates": ["D2"], "down": {"*"}, "bottom": {"*"}}],
    [{"name": "mirror0", "pcell": "nmosHV", "w": "5.6u", "l": "3u", "ng": 16,
      "strips": MIRROR, "gates": ["XB"] * 7 + ["X"] + ["XB"] * 8, "bottom": {"XB"}, "bottom_up": True,
      "ends": {"top": "finger", "bottom": "right"}}],
    [{"name": "mirror1", "pcell": "nmosHV", "w": "5.6u", "l": "3u", "ng": 16,
      "strips": MIRROR, "gates": ["XB"] * 16, "down": {"*"}, "top_down": True}],
    [{"name": "input_switch", "pcell": "nmosHV", "w": "0.6u", "l": "0.45u", "ng": 1, "twin": True,
      "strips": ["VCM", "GP"], "gates": ["AZ_IN"], "ends": {"top": "left"}},
     {"name": "pair", "pcell": "pmosHV", "w": "18u", "l": "0.4u", "ng": 10, "well": "VDDA", "twin": True,
      "strips": ["TAIL", "X"] * 5 + ["TAIL"], "gates": ["GP"] * 10, "down": {"X"}, "ends": {"top": "left"}},
     {"name": "tail", "pcell": "pmosHV", "w": "12u", "l": "2u", "ng": 6, "well": "VDDA",
      "strips": ["VDDA", "TAIL"] * 3 + ["VDDA"], "gates": ["VBP"] * 6, "down": {"VDDA"}, "bottom": {"*"},
      "ends": {"bottom": "both"}}],
]
STAGE2_ROWS = (2, 3)
# rows whose taps lie above them, so that the preamp outputs cross no tap
TAPS_ABOVE = {5, 6}

# nets kept a track away from their neighbours
QUIET = {"X", "G2", "D2", "D3"}

# Track order in every channel, bottom to top; D3 lies next to its NMOS and away from MB, and X next to the pair
ORDER = ["VSSD", "OUT", "VDDD", "PB", "D4", "G2", "D2S", "TAIL3", "D2", "D3", "VSSA", "SG", "AZ_OUT", "AZOB",
         "VBP", "MB", "VDDA", "X", "TAIL", "AZ_IN", "VCM", "GP"]

# capacitors: name, side, top plate, bottom plate
CAPS = [("cap_p", "36.5u", "INP", "GP"), ("cap_m", "36.5u", "INM", "GM"), ("cap_c", "11.5u", "X", "G2"),
        ("cap_cr", "11.5u", "XB", "G2R"), ("cap_sg", "6u", "SG", "VSSA")]
PORTS = "VDDA VSSA VDDD VSSD INP INM VCM VBP AZ_IN AZ_OUT OUT D2 D2S D2R D2RS GP GM G2 G2R X XB".split()


def snap(value):
    return round(value / GRID) * GRID


def um(text):
    return float(text.rstrip("u"))


def mirror_x(x):
    return snap(2 * AXIS - x)


class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.nets = defaultdict(lambda: defaultdict(list))

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        shape = gdstk.rectangle((x0, y0), (x1, y1), layer=LAYER[layer], datatype=0)
        self.cell.add(shape)
        if net:
            self.nets[layer][net].append(shape)
        return shape

    def square(self, layer, x, y, size, net=None):
        x, y = snap(x), snap(y)
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def via(self, level, x, y, net):
        lower = "Metal1" if level == 1 else f"Metal{level}"
        self.square(f"Via{level}", x, y, CUT)
        self.square(lower, x, y, PAD if level > 1 else WIRE, net)
        self.square(f"Metal{level + 1}", x, y, PAD if level > 1 else WIRE, net)

    def label(self, layer, x, y, net):
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=LAYER[layer], texttype=LABEL))

    def check(self):
        faults = 0
        for layer, nets in self.nets.items():
            grown = {net: gdstk.offset(shapes, SPACE[layer] / 2 - 0.001, join="miter") for net, shapes in nets.items()}
            names = sorted(grown)
            for index, first in enumerate(names):
                for second in names[index + 1:]:
                    overlap = gdstk.boolean(grown[first], grown[second], "and")
                    if overlap:
                        box = overlap[0].bounding_box()
                        print(f"  {layer}: {first} and {second} too close near ({box[0][0]:.2f}, {box[0][1]:.2f})")
                        faults += 1
        return faults


def swap(nets):
    return [TWIN.get(net, net) for net in nets]


def gate_ends(device):
    return {"top": "right", "bottom": "left", **device.get("ends", {})}


def mirrored(device):
    """The device's mirror image across the axis, with its nets swapped for their partners."""
    flip = {"left": "right", "right": "left", "both": "both"}
    image = dict(device, name=device["name"] + "_r", cell=device["name"], mirror=True, twin=False)
    image["strips"] = swap(reversed(device["strips"]))
    image["gates"] = swap(reversed(device["gates"]))
    image["down"] = set(swap(device.get("down", ())))
    image["bottom"] = set(swap(device.get("bottom", ())))
    image["ends"] = {side: flip[end] for side, end in gate_ends(device).items()}
    return image


def expand(row):
    """Devices left to right: the twins' left halves, the middle, then the mirror images."""
    left = [dict(device, part="left") for device in row if device.get("twin")]
    middle = [dict(device, part="middle") for device in row if not device.get("twin")]
    right = [dict(mirrored(device), part="right") for device in reversed(left)]
    return left + middle + right


def is_nmos(device):
    return device["pcell"] in ("nmos", "nmosHV")


def geometry(cell, mirror=False):
    """Metal1 strips and gate fingers as x ranges, the active width and the finger width."""
    def ranges(layer):
        boxes = [polygon.bounding_box() for polygon in cell.polygons if polygon.layer == layer and polygon.datatype == 0]
        return sorted({(snap(b[0][0]), snap(b[1][0])) for b in boxes})
    active = [polygon.bounding_box() for polygon in cell.polygons if polygon.layer == LAYER["Activ"]]
    width = snap(max(b[1][0] for b in active))
    height = snap(max(b[1][1] for b in active))
    strips, fingers = ranges(LAYER["Metal1"]), ranges(LAYER["GatPoly"])
    if mirror:
        strips = sorted((snap(width - x1), snap(width - x0)) for x0, x1 in strips)
        fingers = sorted((snap(width - x1), snap(width - x0)) for x0, x1 in fingers)
    return strips, fingers, width, height


def bounds(cell, layer, mirror=False):
    boxes = [polygon.bounding_box() for polygon in cell.polygons if polygon.layer == LAYER[layer]]
    if not boxes:
        return None
    x0, y0 = min(b[0][0] for b in boxes), min(b[0][1] for b in boxes)
    x1, y1 = max(b[1][0] for b in boxes), max(b[1][1] for b in boxes)
    if mirror:
        width = geometry(cell)[2]
        x0, x1 = width - x1, width - x0
    return x0, y0, x1, y1


def gate_side(device, net):
    bottom = device.get("bottom", ())
    return "bottom" if "*" in bottom or net in bottom else "top"


def gate_up(device, side):
    return not device.get("top_down", False) if side == "top" else device.get("bottom_up", False)


def strip_up(device, net):
    down = device.get("down", ())
    return "*" not in down and net not in down


def place(devices, widths, centers, lined, spread=0.0, offset=0.0):
    """Device x positions and tap spans of one row.

    Symmetric rows are centred on the axis, a row with devices lined up under strips of the row
    above keeps them there, and any other row is centred on the axis and then offset.
    """
    x = x_end = 0.0
    placed, spans = [], []
    fixed = None
    for index, device in enumerate(devices):
        well = None if device.get("tap") is False else device.get("well", "VSSA")
        if index:
            previous = devices[index - 1]
            x += DEVICE_GAP if well in (None, spans[-1][0]) else WELL_GAP
            if previous["part"] != device["part"]:
                x += spread
        x += device.get("before", 0.0)
        if well is not None and (not spans or well != spans[-1][0]):
            if spans:
                spans[-1][2] = x_end + TAP_REACH
            spans.append([well, x - TAP_REACH, None])
        cell = device.get("cell", device["name"])
        if "line_up" in device:
            target = lined[device["line_up"]] - centers[cell][device["strips"].index(device["line_up"][1])]
            if fixed is None:
                fixed = target - x
            elif target - fixed < x - 0.001:
                raise SystemExit(f"comparator: {device['name']} cannot line up under {device['line_up'][0]}")
            x = target - fixed
        placed.append([device, x])
        if well is not None:
            x_end = x + widths[cell]
        x += widths[cell]
    spans[-1][2] = x_end + TAP_REACH
    shift = snap(fixed if fixed is not None else AXIS - (placed[0][1] + x) / 2 + offset)
    return ([(device, snap(x0 + shift)) for device, x0 in placed],
            [(net, snap(t0 + shift), snap(t1 + shift)) for net, t0, t1 in spans])


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    rows = [expand(row) for row in ROWS]
    symmetric = [any(device["part"] != "middle" for device in row) or len(row) == 1 for row in rows]

    # generate the PCells with KLayout
    print("comparator: generating PCells")
    requests = [[device["name"], device["pcell"], {"w": device["w"], "l": device["l"], "ng": str(device["ng"])}]
                for row in rows for device in row if not device.get("mirror")]
    requests += [[name, "cmim", {"w": size, "l": size}] for name, size, _, _ in CAPS]
    devices_gds = OUT / "comparator_devices.gds"
    pcells.draw(requests, devices_gds)
    cells = {cell.name: cell for cell in gdstk.read_gds(str(devices_gds), unit=1e-6).cells}
    widths = {name: geometry(cells[name])[2] for name, _, _ in requests if not name.startswith("cap")}
    centers = {name: [(s0 + s1) / 2 for s0, s1 in geometry(cells[name])[0]] for name in widths}
    row_height = [max(geometry(cells[device.get("cell", device["name"])])[3] for device in row) for row in rows]

    # nets of each channel: strips and top gates of the row below, bottom gates and taps of the row above
    channel_nets = [set() for _ in range(len(rows) + 1)]
    for row_index, row in enumerate(rows):
        for device in row:
            for net in device["strips"]:
                channel_nets[row_index + strip_up(device, net)].add(net)
            for net in device["gates"]:
                channel_nets[row_index + gate_up(device, gate_side(device, net))].add(net)
        channel_nets[row_index + (row_index in TAPS_ABOVE)].update(
            device.get("well", "VSSA") for device in row if device.get("tap") is not False)

    # stack channels and rows; partners share a slot
    track_y, row_y = [], []
    y = 0.0
    for index, nets in enumerate(channel_nets):
        keys = sorted({SHARED.get(net, net) for net in nets}, key=ORDER.index)
        slots, position = {}, 0
        for number, key in enumerate(keys):
            if number and (key in QUIET or keys[number - 1] in QUIET):
                position += 1
            slots[key] = position
            position += 1
        track_y.append({net: snap(y + 0.6 + slots[SHARED.get(net, net)] * PITCH) for net in nets})
        y += 1.2 + max(position - 1, 0) * PITCH
        if index < len(rows):
            above = index in TAPS_ABOVE
            row_y.append(snap(y + (0.96 if above else 0.3 + 2 * TAP)))
            y = row_y[-1] + row_height[index] + (2 * TAP + 0.3 if above else 0.96)
    block_top = y
    print(f"comparator: {len(rows)} rows, channels of {[len(nets) for nets in channel_nets]} tracks, "
          f"block height {block_top:.1f} um")

    top = gdstk.Cell("comparator_core")
    draw = Drawing(top)
    channels = [defaultdict(list) for _ in channel_nets]
    m2_stubs = []

    def stub(draw, found, channel, net, x, y_end):
        y_track = track_y[channel][net]
        draw.box("Metal2", x - WIRE / 2, min(y_end, y_track) - 0.2, x + WIRE / 2, max(y_end, y_track) + 0.2, net)
        draw.via(2, x, y_track, net)
        found.append((channel, net, x, min(y_end, y_track), max(y_end, y_track)))

    def clash(net, x, y0, y1):
        """Another stub too near; one of the same net on the same line simply joins it."""
        return any(abs(x - other) < 0.745 and y1 > other0 - 0.65 and y0 < other1 + 0.65
                   and not (net == other_net and abs(x - other) < 0.001)
                   for _, other_net, other, other0, other1 in m2_stubs)

    def draw_row(draw, row_index, placed):
        """Devices, strips and gate bars of one row; returns its stubs and thick oxide boxes."""
        base, height = row_y[row_index], row_height[row_index]
        found, oxide = [], []
        for device, x0 in placed:
            mirror = device.get("mirror", False)
            cell = cells[device.get("cell", device["name"])]
            strips, fingers, width, w_device = geometry(cell, mirror)
            if mirror:
                draw.cell.add(gdstk.Reference(cell, (x0 + width, base), rotation=math.pi, x_reflection=True))
            else:
                draw.cell.add(gdstk.Reference(cell, (x0, base)))
            assert len(strips) == len(device["strips"]) and len(fingers) == len(device["gates"]), device["name"]
            box = bounds(cell, "ThickGateOx", mirror)
            if box:
                oxide.append((x0 + box[0], base + box[1], x0 + box[2], base + box[3]))

            # strips to the channel above or below
            for (s0, s1), net in zip(strips, device["strips"]):
                center = x0 + (s0 + s1) / 2
                draw.box("Metal1", x0 + s0, base, x0 + s1, base + w_device, net)
                draw.via(1, center, base + w_device / 2, net)
                stub(draw, found, row_index + strip_up(device, net), net, center, base + w_device / 2)

            # fingers onto a gate bar above or below the row
            for (f0, f1), net in zip(fingers, device["gates"]):
                draw.box("GatPoly", x0 + f0, base - 0.18, x0 + f1, base + w_device + 0.18, net)
            for side in ("top", "bottom"):
                chosen = [(f0, f1, net) for (f0, f1), net in zip(fingers, device["gates"]) if gate_side(device, net) == side]
                if not chosen:
                    continue
                net = chosen[0][2]
                assert all(item[2] == net for item in chosen), device["name"]
                sign = 1 if side == "top" else -1
                edge = base + height if side == "top" else base
                contact = edge + sign * 0.58
                for f0, f1, _ in chosen:
                    draw.box("GatPoly", x0 + f0, base + w_device if side == "top" else base, x0 + f1, edge + sign * 0.5, net)
                    draw.square("Cont", x0 + (f0 + f1) / 2, contact, 0.16)

                # the bar encloses the contacts of thin fingers, which are narrower than a contact
                first = min(chosen[0][0], (chosen[0][0] + chosen[0][1]) / 2 - 0.15)
                last = max(chosen[-1][1], (chosen[-1][0] + chosen[-1][1]) / 2 + 0.15)
                draw.box("GatPoly", x0 + first, edge + sign * 0.40, x0 + last, edge + sign * 0.76, net)
                end = gate_ends(device)[side]
                ends = [x0 - 0.6] * (end in ("left", "both")) + [x0 + width + 0.6] * (end in ("right", "both"))
                if end == "finger":
                    ends = [x0 + (chosen[0][0] + chosen[-1][1]) / 2]
                left = min([x0 + first] + [x - 0.15 for x in ends])
                right = max([x0 + last] + [x + 0.15 for x in ends])
                draw.box("Metal1", left, edge + sign * 0.43, right, edge + sign * 0.73, net)
                for via_x in ends:
                    draw.via(1, via_x, contact, net)
                    stub(draw, found, row_index + gate_up(device, side), net, via_x, contact)
        return found, oxide

    # Place the symmetric rows first, from the top, spreading their halves from the axis until
    # their stubs clear the rows already drawn; the other rows follow downwards and shift instead,
    # except where their devices line up under the strips of the row above.
    order = [index for index in reversed(range(len(rows))) if symmetric[index]]
    order += [index for index in reversed(range(len(rows))) if not symmetric[index]]
    placements = [None] * len(rows)
    lined = {}
    for row_index in order:
        for step in range(200):
            if symmetric[row_index]:
                placed, spans = place(rows[row_index], widths, centers, lined, spread=step * 0.05)
            else:
                shift = (step // 2 + step % 2) * 0.05 * (1 - 2 * (step % 2))
                placed, spans = place(rows[row_index], widths, centers, lined, offset=shift)
            trial, _ = draw_row(Drawing(gdstk.Cell("trial")), row_index, placed)
            if not any(clash(net, x, y0, y1) for _, net, x, y0, y1 in trial):
                break
            if any("line_up" in device for device in rows[row_index]):
                raise SystemExit(f"comparator: row {row_index} clashes where it lines up")
        else:
            raise SystemExit(f"comparator: row {row_index} has no clear place")
        if step:
            print(f"comparator: row {row_index} {'spread' if symmetric[row_index] else 'shifted'} after {step} trials")
        found, oxide = draw_row(draw, row_index, placed)
        for channel, net, x, _, _ in found:
            channels[channel][net].append(x)
        m2_stubs.extend(found)
        placements[row_index] = (placed, spans, oxide)
        for device, x0 in placed:
            strips = geometry(cells[device.get("cell", device["name"])], device.get("mirror", False))[0]
            for (s0, s1), net in zip(strips, device["strips"]):
                lined[(device["name"], net)] = snap(x0 + (s0 + s1) / 2)

    # place the coupling capacitors beside the stage-2 rows and under the mirror, SG's columns between
    inner = max(max(AXIS - t0, t1 - AXIS) + 0.24 for index in STAGE2_ROWS for _, t0, t1 in placements[index][1])
    sg_column = snap(AXIS - inner - 0.8)
    cap_edge = snap(AXIS - inner - 2.6)
    row_bottom = [row_y[index] - (0.76 if index in TAPS_ABOVE else 2 * TAP) for index in range(len(rows))]
    cap_top = snap(row_bottom[STAGE2_ROWS[1] + 1] - 0.6)
    coupling = um(CAPS[2][1])
    places = {"cap_c": (snap(cap_edge - 0.6 - coupling), snap(cap_top - 0.6 - coupling))}
    places["cap_cr"] = (mirror_x(cap_edge - 0.6), places["cap_c"][1])
    keep_out = [(places["cap_c"][0] - 1.2, cap_edge + 1.2), (mirror_x(cap_edge + 1.2), mirror_x(places["cap_c"][0] - 1.2))]
    if places["cap_c"][1] - 0.6 < row_bottom[STAGE2_ROWS[0]]:
        raise SystemExit("comparator: the coupling capacitors reach below the stage-2 rows")

    # generate the taps as one more set of PCells
    requests = []
    for row_index, (placed, spans, _) in enumerate(placements):
        for index, (net, t0, t1) in enumerate(spans):
            group = [device for device, x0 in placed if device.get("well", "VSSA") == net and t0 < x0 < t1]
            kind = "ptap1" if is_nmos(group[0]) else "ntap1"
            requests.append([f"tap{row_index}_{index}", kind, {"w": f"{snap(t1 - t0):.3f}u", "l": f"{TAP}u"}])
    taps_gds = OUT / "comparator_taps.gds"
    pcells.draw(requests, taps_gds)
    cells.update({cell.name: cell for cell in gdstk.read_gds(str(taps_gds), unit=1e-6).cells})

    for row_index, (placed, spans, oxide) in enumerate(placements):
        base = row_y[row_index]

        # Draw one thick oxide region for each tap group of thick devices, since the devices' own
        # ones would leave gaps under 0.86 um; the thin devices stay outside.
        for _, t0, t1 in spans:
            boxes = [b for b in oxide if t0 < (b[0] + b[2]) / 2 < t1]
            if boxes:
                draw.box("ThickGateOx", min(b[0] for b in boxes), min(b[1] for b in boxes),
                         max(b[2] for b in boxes), max(b[3] for b in boxes))

        # draw the taps, each PMOS group in its own well
        above = row_index in TAPS_ABOVE
        tap_y = base + row_height[row_index] + TAP if above else base - 2 * TAP
        tap_channel = row_index + above
        for index, (net, t0, t1) in enumerate(spans):
            group = [(device, x0) for device, x0 in placed if device.get("well", "VSSA") == net and t0 < x0 < t1]
            top.add(gdstk.Reference(cells[f"tap{row_index}_{index}"], (t0, tap_y)))
            draw.box("Metal1", t0 + 0.18, tap_y + 0.03, t1 - 0.18, tap_y + 0.97, net)
            if not is_nmos(group[0][0]):
                right = max(x0 + widths[device.get("cell", device["name"])] for device, x0 in group) + 0.62
                draw.box("NWell", min(t0 - 0.24, group[0][1] - 0.62), min(tap_y - 0.24, base - 0.62),
                         max(t1 + 0.24, right), max(tap_y + TAP + 0.24, base + row_height[row_index] + 0.62))

            # join the tap about every 6 um where the channel is clear, in mirrored pairs on a symmetric row
            if symmetric[row_index] and (t0 + t1) / 2 > AXIS + 0.01:
                continue
            track = track_y[tap_channel][net]
            near_caps = places["cap_c"][1] - 1.2 < track < cap_top + 1.2
            candidates = [snap(t0 + 0.6 + k * 0.05) for k in range(int((t1 - t0 - 1.2) / 0.05) + 1)]
            targets = [t0 + 0.6 + k * 6.0 for k in range(int((t1 - t0 - 1.2) / 6.0) + 1)] + [t1 - 0.6]
            if symmetric[row_index]:
                targets = [x for x in targets if x < AXIS] + ([AXIS] if t1 > AXIS else [])
            taken = []
            for target in targets:
                for candidate in sorted(candidates, key=lambda c: abs(c - target)):
                    pair = {candidate, mirror_x(candidate)} if symmetric[row_index] else {candidate}
                    if len(pair) == 2 and abs(candidate - AXIS) < 1.0:
                        continue
                    if all(not (near_caps and any(x0 <= x <= x1 for x0, x1 in keep_out))
                           and not clash(net, x, min(track, tap_y + 0.5), max(track, tap_y + 0.5))
                           and all(abs(x - c) > 2 for c in taken) for x in pair):
                        taken.extend(sorted(pair))
                        break
            if not taken:
                raise SystemExit(f"comparator: the {net} tap of row {row_index} has no clear place for its stub")
            for tap_x in taken:
                draw.via(1, tap_x, tap_y + 0.5, net)
                found = []
                stub(draw, found, tap_channel, net, tap_x, tap_y + 0.5)
                channels[tap_channel][net].append(tap_x)
                m2_stubs.extend(found)

    # place the input capacitors above the block and the SG capacitor on SG's left column
    cap_y = snap(block_top + 4.0)
    places["cap_p"] = (snap(AXIS - 1.6 - 36.5), cap_y)
    places["cap_m"] = (snap(AXIS + 1.6), cap_y)
    sg_side = um(CAPS[4][1])
    places["cap_sg"] = (snap(sg_column - sg_side / 2), snap(row_bottom[STAGE2_ROWS[0]] - 1.2 - sg_side - 0.6))
    if places["cap_sg"][1] - 0.6 < row_y[0] + row_height[0] + 1.5:
        raise SystemExit("comparator: the SG capacitor reaches the bottom row")
    for name, size, top_net, bottom_net in CAPS:
        x0, y0 = places[name]
        side = um(size)
        top.add(gdstk.Reference(cells[name], (x0, y0)))
        draw.box("Metal5", x0 - 0.6, y0 - 0.6, x0 + side + 0.6, y0 + side + 0.6, bottom_net)
        if top_net in PORTS:
            draw.label("TopMetal1", x0 + side / 2, y0 + side / 2, top_net)

    # Choose the columns: SG outside the stage-2 rows and down to its capacitor, X and XB down to
    # theirs between the mirror's stubs, VBP on the axis with the two supplies mirrored about it,
    # and the others near the middle of their stubs inside SG's columns. Each column is its x, the
    # channels it joins and any plate it reaches.
    present = defaultdict(set)
    for index, channel in enumerate(channels):
        for net in channel:
            present[net].add(index)
    sg_x, sg_y = places["cap_sg"]
    sg_bottom = snap(sg_y - 0.6)
    stubs_x = [x for _, _, x, _, _ in m2_stubs]
    x_column = next(snap(cap_edge - 1.6 - k * 0.05) for k in range(400)
                    if all(abs(cap_edge - 1.6 - k * 0.05 - x) > 0.8 for x in stubs_x))
    columns = {"SG": [(sg_column, sorted(present["SG"]), [sg_bottom - 1.0]),
                      (mirror_x(sg_column), sorted(present["SG"]), [])],
               "X": [(x_column, sorted(present["X"]), [cap_top + 1.0])],
               "XB": [(mirror_x(x_column), sorted(present["XB"]), [cap_top + 1.0])],
               "VBP": [(AXIS, sorted(present["VBP"]), [])],
               "VSSA": [(snap(AXIS - PITCH), sorted(present["VSSA"]), [])],
               "VDDA": [(snap(AXIS + PITCH), sorted(present["VDDA"]), [])]}
    taken_x = [x for entries in columns.values() for x, _, _ in entries]
    window = inner - 1.6
    for net in sorted(present, key=lambda net: (-len(present[net]), net)):
        if net in columns or len(present[net]) < 2:
            continue
        xs = sorted(x for channel in channels for x in channel.get(net, []) if abs(x - AXIS) < window)
        wanted = xs[len(xs) // 2] if xs else AXIS
        slots = sorted((snap(AXIS + k * 0.05) for k in range(-int(window / 0.05), int(window / 0.05) + 1)),
                       key=lambda x: abs(x - wanted))
        x = next(x for x in slots if all(abs(x - other) >= PITCH for other in taken_x))
        columns[net] = [(x, sorted(present[net]), [])]
        taken_x.append(x)

    # bring the input capacitors' plates straight down onto their tracks, mirrored
    last = len(rows)
    gp = channels[last]["GP"]
    for net, x in (("GP", snap((min(gp) + max(gp)) / 2)), ("GM", mirror_x(snap((min(gp) + max(gp)) / 2)))):
        channels[last][net].append(x)
        low, high = track_y[last][net], cap_y - 2.6
        draw.via(3, x, low, net)
        draw.box("Metal4", x - WIRE / 2, low - 0.2, x + WIRE / 2, high + 0.2, net)
        draw.via(4, x, high, net)
        draw.box("Metal5", x - 0.3, high - 0.3, x + 0.3, cap_y - 0.3, net)

    # run the stage-2 gates along their tracks onto the coupling capacitors' bottom plates
    g2_channel = STAGE2_ROWS[1] + 1
    for net, x, plate in (("G2", cap_edge + 0.6, cap_edge), ("G2R", mirror_x(cap_edge + 0.6), mirror_x(cap_edge))):
        y_track = track_y[g2_channel][net]
        channels[g2_channel][net].append(x)
        draw.via(3, x, y_track, net)
        draw.via(4, x, y_track, net)
        draw.box("Metal5", min(x, plate) - 0.3, y_track - 0.3, max(x, plate) + 0.3, y_track + 0.3, net)

    # reach the top plates through TopVia1, on Metal5 pads clear of the bottom plates
    plates = [("X", x_column, cap_top + 1.0, cap_top - 2.5), ("XB", mirror_x(x_column), cap_top + 1.0, cap_top - 2.5),
              ("SG", sg_column, sg_bottom - 1.0, sg_bottom + 2.5)]
    for net, x, via_y, plate_y in plates:
        draw.via(4, x, via_y, net)
        draw.box("Metal5", x - 0.5, via_y - 0.5, x + 0.5, via_y + 0.5, net)
        draw.square("TopVia1", x, via_y, 0.42)
        draw.box("TopMetal1", x - 0.82, min(plate_y, via_y - 0.82), x + 0.82, max(plate_y, via_y + 0.82), net)

    # take the SG capacitor's bottom plate down to the VSSA track under stage 3
    below = STAGE2_ROWS[0] - 1
    x, y_track, y_plate = snap(sg_x + sg_side + 0.3), track_y[below]["VSSA"], snap(sg_y + 0.2)
    channels[below]["VSSA"].append(x)
    draw.via(3, x, y_track, "VSSA")
    draw.box("Metal4", x - WIRE / 2, min(y_plate, y_track) - 0.2, x + WIRE / 2, max(y_plate, y_track) + 0.2, "VSSA")
    draw.via(4, x, y_plate, "VSSA")

    # draw the tracks from their stubs to their columns, SG's in two pieces beside the stage-2 rows
    for index, channel in enumerate(channels):
        for net, xs in channel.items():
            reach = [x for x, joined, _ in columns.get(net, []) if index in joined]
            y_track = track_y[index][net]
            pieces = [xs + reach]
            if (net, index) == ("SG", STAGE2_ROWS[0] + 1):
                pieces = [[x for x in xs + reach if x < AXIS], [x for x in xs + reach if x > AXIS]]
            for piece in pieces:
                draw.box("Metal3", min(piece) - 0.25, y_track - PAD / 2, max(piece) + 0.25, y_track + PAD / 2, net)
            for x in reach:
                draw.via(3, x, y_track, net)
            if net in PORTS and net not in columns:
                draw.label("Metal3", min(xs), y_track, net)

    # draw the columns
    for net, entries in columns.items():
        for x, joined, extra in entries:
            ys = [track_y[index][net] for index in joined] + extra
            draw.box("Metal4", x - WIRE / 2, min(ys) - 0.2, x + WIRE / 2, max(ys) + 0.2, net)
            if net in PORTS:
                draw.label("Metal4", x, (min(ys) + max(ys)) / 2, net)

    # check and write
    print("comparator: checking spacing between nets")
    faults = draw.check()
    missing = [port for port in PORTS if not any(port in nets for nets in draw.nets.values()) and port not in ("INP", "INM")]
    if missing:
        print(f"comparator: ports without metal: {missing}")
        faults += 1
    library = gdstk.Library("comparator", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    gds = OUT / "comparator_core.gds"
    library.write_gds(str(gds))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"comparator: wrote {gds.relative_to(ROOT)}, {x1 - x0:.1f} x {y1 - y0:.1f} um")

    # draw the picture for the documentation
    if "--png" in sys.argv:
        png = ROOT / "doc" / "img" / "comparator.png"
        pcells.image(gds, png, 700, "layout/comparator.py --png")
        print(f"comparator: wrote {png.relative_to(ROOT)}, {png.stat().st_size // 1024} kB")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
