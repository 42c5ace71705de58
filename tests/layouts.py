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
