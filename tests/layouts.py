# ============================================================================
# layouts.py -- npn13G2 units and wires drawn box by box
# ============================================================================

import sys
from pathlib import Path

import klayout.db as db

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from indgrid import draw, kit    # noqa: E402


class Sketch:
    """A top cell of kit npn13G2 units and hand-drawn wires, in dbu."""

    def __init__(self, name="TOP"):
        self.layout = kit.new_layout()
        self.top = self.layout.create_cell(name)
        self.device = kit.pcell(self.layout, "npn13G2", Nx=1)

        self.own = kit.npn_terminals(self.device)

    def unit(self, x, y=0):
        """Place one npn13G2 with its origin at (x, y); its terminal boxes in the top cell."""
        self.top.insert(db.CellInstArray(self.device.cell_index(), db.Trans(x, y)))
        return {signal: box.moved(x, y) for signal, box in self.own.items()}

    def box(self, layer, left, bottom, right, top):
        return draw.box(self.top, f"{layer}.drawing", left, bottom, right, top)

    def label(self, metal, text, x, y):
        draw.label(self.top, metal, text, db.Point(x, y))

    def write(self, path):
        self.layout.write(str(path))
        return Path(path)


# ----------------------------------------------------------------------------
# rppd segments and cmim units
# ----------------------------------------------------------------------------

def own_boxes(cell, name):
    """The merged boxes of one kit layer in a cell's own frame, lowest first."""
    index = cell.layout().layer(*kit.layer(name))
    found = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox() for polygon in found.each()), key=lambda box: (box.bottom, box.left))


class Array(Sketch):
    """A top cell of kit resistor segments or cmim units and hand-drawn wires, in dbu."""

    # Sketch's own npn13G2 is left out, since an unplaced cell would be a second top cell.
    def __init__(self, name="TOP"):
        self.layout = kit.new_layout()
        self.top = self.layout.create_cell(name)
        self.devices = {}

    def device(self, kind, **parameters):
        key = (kind, tuple(sorted(parameters.items())))
        if key not in self.devices:
            self.devices[key] = kit.pcell(self.layout, kind, **parameters)
        return self.devices[key]

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))

    def segment(self, x, y=0, kind="rppd", w="0.5u", l="2u"):
        """One resistor segment at (x, y): its body, low head and high head Metal1."""
        cell = self.device(kind, w=w, l=l)
        self.place(cell, x, y)
        body = own_boxes(cell, "PolyRes.drawing")[0].moved(x, y)
        low, high = (box.moved(x, y) for box in own_boxes(cell, "Metal1.drawing"))
        return {"body": body, "low": low, "high": high}

    def capacitor(self, x, y=0, w="2u", l="2u"):
        """One cmim unit at (x, y): its MIM, Metal5 bottom plate and TopMetal1 top plate."""
        cell = self.device("cmim", w=w, l=l)
        self.place(cell, x, y)
        return {name: own_boxes(cell, f"{layer}.drawing")[0].moved(x, y)
                for name, layer in (("mim", "MIM"), ("bottom", "Metal5"), ("top", "TopMetal1"))}
