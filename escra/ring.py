"""Guard rings: closed loops of tap diffusion + Cont + Metal1, tied to a named net.

ptap: p+ tap (Activ under pSD) on the substrate; ntap: n+ tap (Activ, no pSD)
on an NWell, which the ring carries under itself. A ring is drawn as four
sides, merged into one polygon with one hole per layer.
"""

from .kit import RULES

CONT = int(round(RULES["Cnt_a"] * 1000))     # 160
CONT_PITCH = 400                             # 160 contact + 240 space (Cnt_b = 180)
DIFF_W = 460                                 # tap diffusion: contact + 150 each side
METAL_W = 300                                # Metal1: contact + 70 each side
PSD_ENC = 200                                # pSD around p+ tap diffusion (pSD_c = 180)
NWELL_ENC = 400                              # NWell around n+ tap diffusion


def _db():
    import klayout.db as db
    return db


class Ring:
    """A drawn ring: its kind, net, centre-line box, and outer extent."""

    def __init__(self, kind, net, centre, outer):
        self.kind, self.net, self.centre, self.outer = kind, net, centre, outer

    def side_centre(self, side):
        """Centre line coordinate of one side: 'left'/'right' -> x, 'bottom'/'top' -> y."""
        c = self.centre
        return {"left": c.left, "right": c.right, "bottom": c.bottom, "top": c.top}[side]


def sides(centre, width):
    """The four sides of a band of `width` on the centre-line box: bottom, top, left, right."""
    db = _db()
    h = width // 2
    c = centre
    return [
        ("bottom", db.Box(c.left - h, c.bottom - h, c.right + h, c.bottom + h)),
        ("top", db.Box(c.left - h, c.top - h, c.right + h, c.top + h)),
        ("left", db.Box(c.left - h, c.bottom - h, c.left + h, c.top + h)),
        ("right", db.Box(c.right - h, c.bottom - h, c.right + h, c.top + h)),
    ]


def loop(centre, width):
    """The band as a Region: four sides merged into one polygon with one hole."""
    db = _db()
    region = db.Region()
    for _, b in sides(centre, width):
        region.insert(b)
    return region.merged()


def contacts(centre):
    """Contact centres along the centre line, on the 5 nm grid, no closer than CONT_PITCH."""
    c = centre
    pts = set()
    for (x1, y1, x2, y2) in ((c.left, c.bottom, c.right, c.bottom), (c.left, c.top, c.right, c.top),
                             (c.left, c.bottom, c.left, c.top), (c.right, c.bottom, c.right, c.top)):
        length = max(x2 - x1, y2 - y1)
        n = max(1, length // CONT_PITCH)
        for k in range(n + 1):
            x = x1 + (x2 - x1) * k // n
            y = y1 + (y2 - y1) * k // n
            pts.add((5 * round(x / 5), 5 * round(y / 5)))
    return sorted(pts)


def draw(drawer, kind, net, inner, gap=0):
    """A ring of `kind` whose diffusion keeps `gap` from the box `inner`.

    Returns the Ring; the net is tied by the caller (vias onto its Metal1)."""
    db = _db()
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"ring kind {kind!r}")
    off = gap + DIFF_W // 2
    centre = db.Box(inner.left - off, inner.bottom - off, inner.right + off, inner.top + off)
    layers = {"Activ": loop(centre, DIFF_W), "Metal1": loop(centre, METAL_W), "Cont": db.Region()}
    for x, y in contacts(centre):
        h = CONT // 2
        layers["Cont"].insert(db.Box(x - h, y - h, x - h + CONT, y - h + CONT))
    if kind == "ptap":
        layers["pSD"] = loop(centre, DIFF_W + 2 * PSD_ENC)
        outer = layers["Activ"].bbox().enlarged(PSD_ENC, PSD_ENC)
    else:
        layers["NWell"] = loop(centre, DIFF_W + 2 * NWELL_ENC)
        outer = layers["Activ"].bbox().enlarged(NWELL_ENC, NWELL_ENC)
    for name, region in layers.items():
        drawer.cell.shapes(drawer.li(name)).insert(region)
    return Ring(kind, net, centre, outer)


def bar(drawer, ring, y):
    """A tap bar of the ring's kind across its hole at height `y`, joined to both sides."""
    db = _db()
    c = ring.centre
    h = DIFF_W // 2
    drawer.box("Activ", c.left, y - h, c.right, y + h)
    drawer.box("Metal1", c.left, y - METAL_W // 2, c.right, y + METAL_W // 2)
    if ring.kind == "ptap":
        drawer.box("pSD", c.left, y - h - PSD_ENC, c.right, y + h + PSD_ENC)
    n = max(1, (c.right - c.left) // CONT_PITCH)
    for k in range(1, n):
        x = 5 * round((c.left + (c.right - c.left) * k // n) / 5)
        drawer.cell.shapes(drawer.li("Cont")).insert(db.Box(x - CONT // 2, y - CONT // 2,
                                                              x - CONT // 2 + CONT, y - CONT // 2 + CONT))
