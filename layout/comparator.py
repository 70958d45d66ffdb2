#!/usr/bin/env python3
# Comparator core layout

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

# Devices by row, bottom to top, with the nets of their strips and fingers. Strips go up to the
# channel above unless their net is in "down". GP and GM stay in the top channel and G2 in the
# bottom one, away from the switching nets, because a femtofarad from D3 or OUT onto them is
# already a millivolt of hysteresis at the input. Both mirror rows and the pair meet X and XB in
# the two channels around the upper mirror row, because every femtofarad on X or G2 also moves
# the stage 2 charge balance by about 0.1 mV at G2 and slows the preamp. Stage 2 ends the bottom
# row next to the coupling capacitor, and "before" moves stage 3 under its load. The pair is drawn
# as two halves with their gate bars swapped, so that GP and GM see the same TAIL wiring.
ROWS = [
    [{"name": "inverter_n", "pcell": "nmosHV", "w": "0.6u", "l": "0.45u", "ng": 1,
      "strips": ["VSSD", "OUT"], "gates": ["D3"]},
     {"name": "stage3_n", "pcell": "nmosHV", "w": "1.4u", "l": "0.45u", "ng": 1, "before": 5.0,
      "strips": ["D3", "VSSA"], "gates": ["D2"]},
     {"name": "stage2_n", "pcell": "nmosHV", "w": "1.4u", "l": "0.45u", "ng": 1,
      "strips": ["VSSA", "D2"], "gates": ["G2"]},
     {"name": "dummy", "pcell": "nmosHV", "w": "0.38u", "l": "0.45u", "ng": 1,
      "strips": ["G2", "G2"], "gates": ["AZOB"], "down": {"G2"}},
     {"name": "stage2_switch", "pcell": "nmosHV", "w": "1.2u", "l": "0.45u", "ng": 1,
      "strips": ["G2", "D2S"], "gates": ["AZ_OUT"], "down": {"G2"}},
     {"name": "az_inverter_n", "pcell": "nmosHV", "w": "0.3u", "l": "0.45u", "ng": 1,
      "strips": ["VSSA", "AZOB"], "gates": ["AZ_OUT"]}],
    [{"name": "inverter_p", "pcell": "pmosHV", "w": "1.5u", "l": "0.45u", "ng": 1, "well": "VDDD",
      "strips": ["VDDD", "OUT"], "gates": ["D3"], "down": {"*"}, "gates_down": True},
     {"name": "clamp", "pcell": "pmosHV", "w": "2u", "l": "0.45u", "ng": 1, "well": "D3",
      "strips": ["D3", "VSSA"], "gates": ["VDDD"], "down": {"*"}, "gates_down": True},
     {"name": "stage_loads", "pcell": "pmosHV", "w": "4u", "l": "2u", "ng": 2, "well": "VDDA",
      "strips": ["D3", "VDDA", "D2"], "gates": ["VBP", "VBP"], "down": {"*"}, "gates_down": True},
     {"name": "az_inverter_p", "pcell": "pmosHV", "w": "0.6u", "l": "0.45u", "ng": 1, "well": "VDDA",
      "strips": ["VDDA", "AZOB"], "gates": ["AZ_OUT"], "down": {"*"}, "gates_down": True}],
    [{"name": "mirror0", "pcell": "nmosHV", "w": "5.6u", "l": "3u", "ng": 16,
      "pairs": "ABBAABBA", "drain": {"A": "XB", "B": "X"}, "source": "VSSA", "gate": {"A": "XB", "B": "XB"},
      "finger_gate": {10: "X"}, "bottom_gate_up": True}],
    [{"name": "mirror1", "pcell": "nmosHV", "w": "5.6u", "l": "3u", "ng": 16,
      "pairs": "BAABBAAB", "drain": {"A": "XB", "B": "X"}, "source": "VSSA", "gate": {"A": "XB", "B": "XB"},
      "down": {"*"}, "gates_down": True}],
    [{"name": "input_switch", "pcell": "nmosHV", "w": "1.2u", "l": "0.45u", "ng": 2,
      "strips": ["GP", "VCM", "GM"], "gates": ["AZ_IN", "AZ_IN"], "gate_both_ends": True},
     {"name": "tail", "pcell": "pmosHV", "w": "12u", "l": "2u", "ng": 6, "well": "VDDA",
      "strips": ["VDDA", "TAIL"] * 3 + ["VDDA"], "gates": ["VBP"] * 6, "down": {"*"}},
     {"name": "pair_left", "pcell": "pmosHV", "w": "24u", "l": "0.5u", "ng": 12, "well": "VDDA",
      "pairs": "ABBAAB", "drain": {"A": "X", "B": "XB"}, "source": "TAIL", "gate": {"A": "GP", "B": "GM"},
      "down": {"*"}, "bottom_gate_up": True, "bottom_gates": {"GM"}},
     {"name": "pair_right", "pcell": "pmosHV", "w": "24u", "l": "0.5u", "ng": 12, "well": "VDDA",
      "pairs": "BAABBA", "drain": {"A": "X", "B": "XB"}, "source": "TAIL", "gate": {"A": "GP", "B": "GM"},
      "down": {"*"}, "bottom_gate_up": True, "bottom_gates": {"GP"}}],
]
BOTTOM_GATES = {"X", "GM", "G2"}

# nets kept a track away from their neighbours
QUIET = {"X", "XB", "G2", "D2", "D3"}

# Track order in every channel, bottom to top. Stage 3 multiplies any coupling from D2 to D3 by its gain
# onto D2, so static nets sit between the switching ones, and D2 keeps to the bottom of its channel.
ORDER = ["G2", "D2S", "D2", "VSSA", "AZ_OUT", "VSSD", "AZOB", "VDDA", "OUT", "VBP", "D3", "VDDD",
         "AZ_IN", "VCM", "X", "TAIL", "XB", "GM", "GP"]

# capacitors: name, top plate, bottom plate
CAPS = [("cap_p", "36.5u", "INP", "GP"), ("cap_m", "36.5u", "INM", "GM"), ("cap_c", "11.5u", "X", "G2")]
PORTS = "VDDA VSSA VDDD VSSD INP INM VCM VBP AZ_IN AZ_OUT OUT D2 D2S GP GM G2".split()

def snap(value):
    return round(value / GRID) * GRID


def um(text):
    return float(text.rstrip("u"))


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
        self.square(f"Metal{level + 1}", x, y, PAD, net)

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


def make_pcells(devices, path):
    pcells.draw(devices, path)


def tap_groups(row):
    """Devices that share a tap: NMOS on VSSA, PMOS by the net of their well."""
    groups = []
    for device in row:
        well = device.get("well", "VSSA")
        if groups and groups[-1][0] == well:
            groups[-1][1].append(device)
        else:
            groups.append([well, [device]])
    return groups


def expand(device):
    if "strips" in device:
        return device["strips"], device["gates"]
    strips, gates = [], []
    for pair in device["pairs"]:
        strips += [device["source"], device["drain"][pair]]
        gates += [device["gate"][pair]] * 2
    strips.append(device["source"])
    for finger, net in device.get("finger_gate", {}).items():
        gates[finger] = net
    return strips, gates


def active_width(device):
    return snap(0.3 + device["ng"] * (um(device["l"]) + 0.38))


def geometry(cell):
    def ranges(layer):
        boxes = [polygon.bounding_box() for polygon in cell.polygons if polygon.layer == layer and polygon.datatype == 0]
        return sorted({(snap(b[0][0]), snap(b[1][0])) for b in boxes})
    active = [polygon.bounding_box() for polygon in cell.polygons if polygon.layer == LAYER["Activ"]]
    height = snap(max(b[1][1] for b in active))
    return ranges(LAYER["Metal1"]), ranges(LAYER["GatPoly"]), height


def bounds(cell, layer):
    boxes = [polygon.bounding_box() for polygon in cell.polygons if polygon.layer == LAYER[layer]]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes), max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def gate_side(device, net):
    return "bottom" if device.get("gates_down") or net in device.get("bottom_gates", BOTTOM_GATES) else "top"


def gate_up(device, side):
    return side == "top" or device.get("bottom_gate_up", False)


def strip_up(device, net):
    down = device.get("down", ())
    return "*" not in down and net not in down


def place():
    """Device x positions and tap spans of every row."""
    rows = []
    for row in ROWS:
        x = 2.0
        devices, spans = [], []
        for index, (net, group) in enumerate(tap_groups(row)):
            if index:
                x += WELL_GAP - DEVICE_GAP
            start = x
            for device in group:
                x += device.get("before", 0.0)
                devices.append((device, x))
                x += active_width(device) + DEVICE_GAP
            spans.append((net, start - 1.0, x - DEVICE_GAP + 2.0))
        rows.append((row, devices, spans))
    return rows


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    rows = place()

    # generate the PCells with KLayout
    print("comparator: generating PCells")
    requests = []
    for row_index, (row, devices, spans) in enumerate(rows):
        for device, _ in devices:
            requests.append([device["name"], device["pcell"], {"w": device["w"], "l": device["l"], "ng": str(device["ng"])}])
        for index, (_, x0, x1) in enumerate(spans):
            kind = "ptap1" if all(device["pcell"] == "nmosHV" for device in tap_groups(row)[index][1]) else "ntap1"
            requests.append([f"tap{row_index}_{index}", kind, {"w": f"{snap(x1 - x0):.3f}u", "l": f"{TAP}u"}])
    for name, size, _, _ in CAPS:
        requests.append([name, "cmim", {"w": size, "l": size}])
    devices_gds = OUT / "comparator_devices.gds"
    make_pcells(requests, devices_gds)
    cells = {cell.name: cell for cell in gdstk.read_gds(str(devices_gds), unit=1e-6).cells}
    top = gdstk.Cell("comparator_core")
    draw = Drawing(top)
    row_height = [max(geometry(cells[device["name"]])[2] for device, _ in devices) for _, devices, _ in rows]

    # nets of each channel: strips and top gates of the row below, bottom gates and taps of the row above
    channel_nets = [set() for _ in range(len(ROWS) + 1)]
    for row_index, (row, devices, spans) in enumerate(rows):
        for device, _ in devices:
            strips, gates = expand(device)
            for net in strips:
                channel_nets[row_index + strip_up(device, net)].add(net)
            for net in gates:
                channel_nets[row_index + gate_up(device, gate_side(device, net))].add(net)
        channel_nets[row_index].update(net for net, _, _ in spans)
    tracks = [sorted(nets, key=ORDER.index) for nets in channel_nets]

    # stack channels and rows
    track_y, row_y = [], []
    y = 0.0
    for index, nets in enumerate(tracks):
        # an empty track on each side of the nets whose capacitance sets the stage 2 charge balance
        slots, position = {}, 0
        for number, net in enumerate(nets):
            if number and (net in QUIET or nets[number - 1] in QUIET):
                position += 1
            slots[net] = position
            position += 1
        track_y.append({net: snap(y + 0.6 + slot * PITCH) for net, slot in slots.items()})
        y += 1.2 + max(position - 1, 0) * PITCH
        if index < len(ROWS):
            row_y.append(snap(y + 0.3 + 2 * TAP))
            y = row_y[-1] + row_height[index] + 0.96
    block_top = y
    print(f"comparator: {len(ROWS)} rows, channels of {[len(nets) for nets in tracks]} tracks, block height {block_top:.1f} um")

    channels = [defaultdict(list) for _ in tracks]
    m2_stubs = []

    def stub(draw, found, channel, net, x, y_end):
        y_track = track_y[channel][net]
        draw.box("Metal2", x - WIRE / 2, min(y_end, y_track) - 0.2, x + WIRE / 2, max(y_end, y_track) + 0.2, net)
        draw.via(2, x, y_track, net)
        found.append((channel, net, x, min(y_end, y_track), max(y_end, y_track)))

    def clash(x, y0, y1):
        return any(abs(x - other) < 0.75 and y1 > other0 - 0.65 and y0 < other1 + 0.65 for _, _, other, other0, other1 in m2_stubs)

    def draw_row(draw, row_index, devices, offset):
        """Devices, strips and gate bars of one row; returns its stubs and thick oxide boxes."""
        base, height = row_y[row_index], row_height[row_index]
        found, oxide = [], []
        for device, x0 in devices:
            x0 += offset
            cell = cells[device["name"]]
            draw.cell.add(gdstk.Reference(cell, (x0, base)))
            strips, fingers, w_device = geometry(cell)
            strip_nets, gate_nets = expand(device)
            assert len(strips) == len(strip_nets) and len(fingers) == len(gate_nets), device["name"]
            width = active_width(device)
            box = bounds(cell, "ThickGateOx")
            oxide.append((x0 + box[0], base + box[1], x0 + box[2], base + box[3]))

            # strips to the channel above or below
            for (s0, s1), net in zip(strips, strip_nets):
                center = x0 + (s0 + s1) / 2
                draw.box("Metal1", x0 + s0, base, x0 + s1, base + w_device, net)
                draw.via(1, center, base + w_device / 2, net)
                stub(draw, found, row_index + strip_up(device, net), net, center, base + w_device / 2)

            # fingers onto a gate bar above or below the row
            for (f0, f1), net in zip(fingers, gate_nets):
                draw.box("GatPoly", x0 + f0, base - 0.18, x0 + f1, base + w_device + 0.18, net)
            for side in ("top", "bottom"):
                chosen = [(f0, f1, net) for (f0, f1), net in zip(fingers, gate_nets) if gate_side(device, net) == side]
                if not chosen:
                    continue
                net = chosen[0][2]
                assert all(item[2] == net for item in chosen)
                sign = 1 if side == "top" else -1
                edge = base + height if side == "top" else base
                contact = edge + sign * 0.58
                for f0, f1, _ in chosen:
                    draw.box("GatPoly", x0 + f0, base + w_device if side == "top" else base, x0 + f1, edge + sign * 0.5, net)
                    draw.square("Cont", x0 + (f0 + f1) / 2, contact, 0.16)
                draw.box("GatPoly", x0 + chosen[0][0], edge + sign * 0.40, x0 + chosen[-1][1], edge + sign * 0.76, net)
                ends = [x0 + width + 0.6] if side == "top" else [x0 - 0.6]
                if device.get("gate_both_ends"):
                    ends = [x0 - 0.6, x0 + width + 0.6]
                left = min([x0 + chosen[0][0]] + [x - 0.15 for x in ends])
                right = max([x0 + chosen[-1][1]] + [x + 0.15 for x in ends])
                draw.box("Metal1", left, edge + sign * 0.43, right, edge + sign * 0.73, net)
                for via_x in ends:
                    draw.via(1, via_x, contact, net)
                    stub(draw, found, row_index + gate_up(device, side), net, via_x, contact)
        return found, oxide

    right_edge = low_edge = 0.0
    for row_index, (row, devices, spans) in enumerate(rows):
        base = row_y[row_index]

        # shift the row until its stubs clear those of the row below
        for step in range(200):
            offset = step * 0.05
            trial, _ = draw_row(Drawing(gdstk.Cell("trial")), row_index, devices, offset)
            if not any(clash(x, y0, y1) for _, _, x, y0, y1 in trial):
                break
        else:
            raise SystemExit(f"comparator: row {row_index} has no clear place")
        found, oxide = draw_row(draw, row_index, devices, offset)
        for channel, net, x, y0, y1 in found:
            channels[channel][net].append(x)
            m2_stubs.append((channel, net, x, y0, y1))
        devices = [(device, x0 + offset) for device, x0 in devices]
        spans = [(net, t0 + offset, t1 + offset) for net, t0, t1 in spans]
        right_edge = max([right_edge] + [x0 + active_width(device) + 0.8 for device, x0 in devices] + [t1 for _, _, t1 in spans])
        if row_index < 2:
            low_edge = right_edge
        if offset:
            print(f"comparator: row {row_index} shifted by {offset:.2f} um")

        # one thick oxide region for the row, since the devices' own ones would leave gaps under 0.86 um
        draw.box("ThickGateOx", min(b[0] for b in oxide), min(b[1] for b in oxide), max(b[2] for b in oxide), max(b[3] for b in oxide))

        # taps under the row, each PMOS group in its own well
        for index, (net, t0, t1) in enumerate(spans):
            tap_y = base - 2 * TAP
            top.add(gdstk.Reference(cells[f"tap{row_index}_{index}"], (t0, tap_y)))
            draw.box("Metal1", t0 + 0.18, tap_y + 0.03, t1 - 0.18, tap_y + 0.97, net)
            group = [(device, x0) for device, x0 in devices if device.get("well", "VSSA") == net]
            if group[0][0]["pcell"] == "pmosHV":
                right = max(x0 + active_width(device) for device, x0 in group) + 0.62
                draw.box("NWell", min(t0 - 0.24, group[0][1] - 0.62), tap_y - 0.24, max(t1 + 0.24, right),
                         base + max(geometry(cells[device["name"]])[2] for device, _ in group) + 0.62)
            candidates = [t0 + 0.6 + k * 0.05 for k in range(int((t1 - t0 - 1.2) / 0.05) + 1)]
            targets = [t0 + 0.6 + k * 6.0 for k in range(int((t1 - t0 - 1.2) / 6.0) + 1)] + [t1 - 0.6]
            taken = []
            for target in targets:
                for candidate in sorted(candidates, key=lambda c: abs(c - target)):
                    if not clash(candidate, track_y[row_index][net], tap_y + 0.5) and all(abs(candidate - c) > 2 for c in taken):
                        taken.append(candidate)
                        break
            if not taken:
                raise SystemExit(f"comparator: the {net} tap of row {row_index} has no clear place for its stub")
            for tap_x in taken:
                draw.via(1, tap_x, tap_y + 0.5, net)
                found = []
                stub(draw, found, row_index, net, tap_x, tap_y + 0.5)
                channels[row_index][net].append(tap_x)
                m2_stubs.extend(found)

    # input capacitors side by side above the block, the coupling capacitor under the mirror next to stage 2
    cap_y = snap(block_top + 4.0)
    places = {"cap_p": (0.6, cap_y), "cap_m": (0.6 + 36.5 + 3.2, cap_y), "cap_c": (snap(low_edge + 3.2), 5.0)}
    for name, size, top_net, bottom_net in CAPS:
        x0, y0 = places[name]
        side = um(size)
        top.add(gdstk.Reference(cells[name], (x0, y0)))
        draw.box("Metal5", x0 - 0.6, y0 - 0.6, x0 + side + 0.6, y0 + side + 0.6, bottom_net)
        if top_net in PORTS:
            draw.label("TopMetal1", x0 + side / 2, y0 + side / 2, top_net)

    # columns near the middle of their stubs; X and G2 go down to the coupling capacitor
    spread = defaultdict(set)
    for index, channel in enumerate(channels):
        for net in channel:
            spread[net].add(index)
    column_x = {"G2": snap(low_edge + 0.7), "X": snap(low_edge + 1.5)}
    taps = {"GP": snap(places["cap_p"][0] + 30.0), "GM": snap(places["cap_m"][0] + 1.5)}
    for net in sorted(spread):
        if net in column_x or net in taps or len(spread[net]) < 2:
            continue
        xs = sorted(x for channel in channels for x in channel.get(net, []))
        wanted = xs[len(xs) // 2]
        slots = sorted((snap(2.0 + k * 0.05) for k in range(int((right_edge - 2.0) / 0.05) + 1)), key=lambda x: abs(x - wanted))
        column_x[net] = next(x for x in slots if all(abs(x - other) >= PITCH for other in [*column_x.values(), *taps.values()]))

    # tracks from their stubs to their column or plate
    for index, channel in enumerate(channels):
        for net, xs in channel.items():
            reach = column_x.get(net, taps.get(net))
            ends = xs + ([reach] if reach is not None else [])
            y_track = track_y[index][net]
            draw.box("Metal3", min(ends) - 0.25, y_track - PAD / 2, max(ends) + 0.25, y_track + PAD / 2, net)
            if reach is not None:
                draw.via(3, reach, y_track, net)
            if net in PORTS and net not in column_x:
                draw.label("Metal3", min(ends), y_track, net)

    # input plates straight down onto their tracks
    for net, x in taps.items():
        low = track_y[max(spread[net])][net]
        high = cap_y - 2.6
        draw.box("Metal4", x - WIRE / 2, low - 0.2, x + WIRE / 2, high + 0.2, net)
        draw.via(4, x, high, net)
        draw.box("Metal5", x - 0.3, high - 0.3, x + 0.3, cap_y - 0.3, net)

    # columns, and the coupling capacitor's plates onto X and G2
    cap_x, cap_base = places["cap_c"]
    ends = {"G2": cap_base + 2.0, "X": cap_base + 9.4}
    for net, x in column_x.items():
        ys = [track_y[index][net] for index in spread[net]] + ([ends[net]] if net in ends else [])
        low, high = min(ys), max(ys)
        draw.box("Metal4", x - WIRE / 2, low - 0.2, x + WIRE / 2, high + 0.2, net)
        if net in PORTS:
            draw.label("Metal4", x, (low + high) / 2, net)
        if net == "G2":
            draw.via(4, x, ends[net], net)
            draw.box("Metal5", x - 0.3, ends[net] - 0.3, cap_x, ends[net] + 0.3, net)
        elif net == "X":
            # The top plate comes down through TopVia1 onto a Metal5 pad clear of the bottom plate.
            draw.via(4, x, ends[net], net)
            via_y = ends[net] + 0.6
            draw.box("Metal5", x - 0.5, ends[net] - 0.3, x + 0.5, via_y + 0.5, net)
            draw.square("TopVia1", x, via_y, 0.42)
            draw.box("TopMetal1", x - 0.82, via_y - 0.82, cap_x + 1.0, via_y + 0.82, net)

    # checks and output
    print("comparator: checking spacing between nets")
    faults = draw.check()
    missing = [port for port in PORTS if not any(port in channel for channel in channels) and port not in ("INP", "INM")]
    if missing:
        print(f"comparator: ports without metal: {missing}")
        faults += 1
    library = gdstk.Library("comparator", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    gds = OUT / "comparator_core.gds"
    library.write_gds(str(gds))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"comparator: wrote {gds.relative_to(ROOT)}, {x1 - x0:.1f} x {y1 - y0:.1f} um")

    # picture for the documentation
    if "--png" in sys.argv:
        png = ROOT / "doc" / "img" / "comparator.png"
        pcells.image(gds, png, 700, "layout/comparator.py --png")
        print(f"comparator: wrote {png.relative_to(ROOT)}, {png.stat().st_size // 1024} kB")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
