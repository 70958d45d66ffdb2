# Layer table and drawing helpers shared by the drawn cells' scripts (ramp_core.py, comparator.py)

from collections import defaultdict

import gdstk

# GDS layer and datatype of each drawn layer of the kit
LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
         "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
         "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
         "MIM": (36, 0), "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)}
# text layers of the port labels
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25),
        "TopMetal1": (126, 25)}
# smallest space between two nets on a layer, um (kit rules M1.b, M2.b to M5.b, TM1.b, Gat.b)
SPACE = {"GatPoly": 0.18, "Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21,
         "TopMetal1": 1.64}

GRID = 0.005
CUT = 0.19        # Via1 to Via4 cut
WIRE = 0.3        # Metal2 to Metal4 wire
PAD = 0.4         # Metal2 to Metal5 landing of a via


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    """A rectangle on a named layer or a (layer, datatype) pair, snapped to the grid."""
    number, datatype = LAYER[layer] if isinstance(layer, str) else layer
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    shape = gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype)
    cell.add(shape)
    return shape


def cut(cell, level, x, y):
    """One Via(level) cut centred on a point."""
    half = CUT / 2
    box(cell, f"Via{level}", x - half, y - half, x + half, y + half)


def contacts(cell, x0, y0, x1, y1):
    """As many contacts as fit at 0.36 um pitch, centred in a box."""
    columns = max(1, int((x1 - x0 - 0.16) / 0.36) + 1)
    rows = max(1, int((y1 - y0 - 0.16) / 0.36) + 1)
    left = (x0 + x1) / 2 - (columns - 1) * 0.18 - 0.08
    bottom = (y0 + y1) / 2 - (rows - 1) * 0.18 - 0.08
    for column in range(columns):
        for row in range(rows):
            x, y = left + 0.36 * column, bottom + 0.36 * row
            box(cell, "Cont", x, y, x + 0.16, y + 0.16)


class Drawing:
    """Shapes of one cell, each metal shape kept by net so that nets can be checked for spacing."""

    def __init__(self, cell):
        self.cell = cell
        self.nets = defaultdict(lambda: defaultdict(list))

    def box(self, layer, x0, y0, x1, y1, net=None):
        shape = box(self.cell, layer, x0, y0, x1, y1)
        if net:
            self.nets[layer][net].append(shape)
        return shape

    def square(self, layer, x, y, size, net=None):
        x, y = snap(x), snap(y)
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def via(self, level, x, y, net, lower=None, upper=None):
        """Via from Metal(level) to Metal(level + 1) with its landings."""
        self.square(f"Via{level}", x, y, CUT)
        self.square(f"Metal{level}", x, y, lower or (WIRE if level == 1 else PAD), net)
        self.square(f"Metal{level + 1}", x, y, upper or PAD, net)

    def spine_via(self, level, x, y, net, width):
        """Via from Metal(level) up one layer, landing on a vertical wire of the given width.

        Metal2 and Metal4 carry the vertical wires, so their landing is no wider than the wire; a
        landing on the other layers is a square.
        """
        cut(self.cell, level, x, y)
        for layer, size in ((f"Metal{level}", 0.3 if level == 1 else PAD), (f"Metal{level + 1}", PAD)):
            if layer in ("Metal2", "Metal4"):
                self.box(layer, x - width / 2, y - size / 2, x + width / 2, y + size / 2, net)
            else:
                self.square(layer, x, y, size, net)

    def label(self, layer, x, y, net):
        number, datatype = TEXT[layer]
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=number, texttype=datatype))

    def check(self, report=print):
        """Number of places where shapes of two nets on one layer lie closer than the layer's space."""
        faults = 0
        for layer, nets in self.nets.items():
            grown = {net: gdstk.offset(shapes, SPACE[layer] / 2 - 0.001, join="miter") for net, shapes in nets.items()}
            names = sorted(grown)
            for index, first in enumerate(names):
                for second in names[index + 1:]:
                    overlap = gdstk.boolean(grown[first], grown[second], "and")
                    if overlap:
                        (x, y), _ = overlap[0].bounding_box()
                        report(f"  {layer}: {first} and {second} too close near ({x:.2f}, {y:.2f})")
                        faults += 1
        return faults


def write(cell, path, name):
    """Write a cell and everything it references as one GDS library."""
    library = gdstk.Library(name, unit=1e-6, precision=5e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(str(path))
