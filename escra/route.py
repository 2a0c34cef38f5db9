"""Straps, vias, pins and labels, in integer database units (1 nm).

Via sizes and enclosures follow the kit's rules (escra.kit.RULES): a 190 nm
via with 50 nm of metal around it on every side, so every pad holds the
kit's end-of-line enclosure in both directions.
"""

from .kit import RULES

VIA = int(round(RULES["V1_a"] * 1000))            # 190
ENC = int(round(RULES["V1_c1"] * 1000))           # 50
PAD = VIA + 2 * ENC                               # 290
CONT = int(round(RULES["Cnt_a"] * 1000))          # 160

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
        ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}


def _db():
    import klayout.db as db
    return db


class Drawer:
    """Draws into one cell on the kit's layers (names from the kit's table)."""

    def __init__(self, layout, cell, kit):
        self.layout, self.cell, self.kit = layout, cell, kit
        self._idx = {}

    def li(self, name):
        if name not in self._idx:
            self._idx[name] = self.layout.layer(*self.kit.layer(name))
        return self._idx[name]

    def box(self, layer, x1, y1, x2, y2):
        db = _db()
        b = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.li(layer)).insert(b)
        return b

    def polygon(self, layer, poly):
        self.cell.shapes(self.li(layer)).insert(poly)

    def square(self, layer, cx, cy, size):
        h = size // 2
        return self.box(layer, cx - h, cy - h, cx - h + size, cy - h + size)

    def via(self, lower, upper, cx, cy):
        """One via between two adjacent metals at (cx, cy), with its two metal pads."""
        via = VIAS[(lower, upper)]
        self.square(via, cx, cy, VIA)
        self.square(lower, cx, cy, PAD)
        self.square(upper, cx, cy, PAD)

    def stack(self, lower, upper, cx, cy):
        """Vias from metal `lower` up to metal `upper` at one point."""
        i, j = METALS.index(lower), METALS.index(upper)
        for k in range(i, j):
            self.via(METALS[k], METALS[k + 1], cx, cy)

    def pin(self, metal, net, x1, y1, x2, y2):
        """A port: the pin shape on the metal's pin purpose, and the net's text on
        the pin and on the label purpose, in this (top) cell."""
        db = _db()
        b = self.box(metal + ".pin", x1, y1, x2, y2)
        c = b.center()
        for layer in (metal + ".pin", metal + ".label"):
            self.cell.shapes(self.li(layer)).insert(db.Text(net, db.Trans(c.x, c.y)))
        return b
