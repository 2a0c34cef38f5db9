"""cap_cmim unit array"""

from .. import pcell as pcells
from .. import ring as rings
from ..errors import EscraError
from ..kit import um_str
from ..route import Drawer

TM1_WIDTH = 1640       # TopMetal1 width and space (TM1.a, TM1.b)
MIM_SPACE = 600        # MIM.b
TV1 = 420              # TopVia1 size (TV1.a)
TV1_M5_ENC = 100       # TV1.c
TV1_TM1_ENC = 420      # TV1.d
TV1_FROM_MIM = 600     # a tie via keeps this far from any MIM
M5_MARGIN = 1200       # bottom-plate sheet beyond the outer units' MIM
RING_GAP = 800         # sheet to the ptap ring's diffusion
STACK_PAD = 400        # inner metals of the ring's via stack, for their minimum area (Mn.d)


def _db():
    import klayout.db as db
    return db


def _up10(value):
    return value + (-value) % 10


class Unit:
    """The kit's cmim PCell as placed: its MIM box and the inset of its TopMetal1
    pad from the MIM edge on each side."""

    def __init__(self, layout, kit, desc):
        db = _db()
        cell = desc["name"]
        params = {"w": um_str(desc["w"]), "l": um_str(desc["l"])}
        self.cell = pcells.instantiate_cap(layout, "cmim", params, cell, kit)
        mim = db.Region(self.cell.begin_shapes_rec(layout.layer(*kit.layer("MIM")))).merged()
        tm1 = db.Region(self.cell.begin_shapes_rec(layout.layer(*kit.layer("TopMetal1")))).merged()
        if mim.count() != 1 or tm1.count() != 1:
            raise EscraError(cell, "device", f"PCell cmim {params} gave {mim.count()} MIM and "
                             f"{tm1.count()} TopMetal1 shapes; a unit needs 1 of each")
        self.mim, self.tm1 = mim.bbox(), tm1.bbox()
        for side, param, size in (("width", "device.w", self.tm1.width()), ("height", "device.l", self.tm1.height())):
            if size < TM1_WIDTH:
                raise EscraError(cell, param, f"the PCell's top-plate pad is {size / 1000:g} um in {side}, "
                                 f"under TopMetal1's {TM1_WIDTH / 1000:g} um; a unit needs two Vmim a side")
        self.inset = {"left": self.tm1.left - self.mim.left, "right": self.mim.right - self.tm1.right,
                      "bottom": self.tm1.bottom - self.mim.bottom, "top": self.mim.top - self.tm1.top}


def runs(columns, letter):
    """Contiguous runs [(first, last)] of the columns that hold `letter`."""
    out = []
    for c, x in enumerate(columns):
        if x != letter:
            continue
        if out and out[-1][1] == c - 1:
            out[-1] = (out[-1][0], c)
        else:
            out.append((c, c))
    return out


def build(layout, top, kit, desc):
    """Draw the array; returns the ports and devices that the schematic states.

    Every column of the pattern holds one capacitor, so its units share one
    TopMetal1 strip. Columns of one letter that do not touch are joined by a
    TopMetal1 bar below the active rows (the first such letter) or above them
    (the second). The bottom plates are one Metal5 sheet on the bottom net, and
    the dummy units tie both plates to it.
    """
    db = _db()
    cell = desc["name"]
    d = Drawer(layout, top, kit)
    unit = Unit(layout, kit, desc)
    ins = unit.inset
    w, h = unit.mim.width(), unit.mim.height()
    columns = desc["rows"][0]
    letters = desc["letters"]
    n = desc["dummies"]
    ring_cols = n if desc["dummy_ring"] == "full" else 0
    split = [x for x in letters if len(runs(columns, x)) > 1]
    bar_side = {x: side for x, side in zip(split, ("bottom", "top"))}

    # pitches: TopMetal1 of unlike neighbours keeps TM1.b
    gap_x = _up10(max(MIM_SPACE, TM1_WIDTH - ins["left"] - ins["right"]))
    gap_y = MIM_SPACE
    plain_edge = _up10(max(MIM_SPACE, TM1_WIDTH - ins["top"] - ins["bottom"]))
    bar_edge = _up10(3 * TM1_WIDTH - ins["top"] - ins["bottom"])
    edge = {side: bar_edge if side in bar_side.values() else plain_edge for side in ("bottom", "top")}

    ncol = len(columns) + 2 * ring_cols
    nrow = len(desc["rows"])
    xs = [c * (w + gap_x) for c in range(ncol)]
    ys = []
    y = 0
    for r in range(n):
        ys.append(y)
        y += h + (gap_y if r < n - 1 else edge["bottom"])
    for r in range(nrow):
        ys.append(y)
        y += h + (gap_y if r < nrow - 1 else edge["top"])
    for r in range(n):
        ys.append(y)
        y += h + gap_y
    active_rows = range(n, n + nrow)

    # place the units
    grid = {}
    for r, yr in enumerate(ys):
        for c, xc in enumerate(xs):
            inside = r in active_rows and ring_cols <= c < ncol - ring_cols
            grid[(r, c)] = columns[c - ring_cols] if inside else "D"
            top.insert(db.CellInstArray(unit.cell.cell_index(),
                                        db.Trans(xc - unit.mim.left, yr - unit.mim.bottom)))

    def tm1_x(c):
        return xs[c] + ins["left"], xs[c] + w - ins["right"]

    # active strips, one a column, joined across the gap where the neighbour is alike
    block_lo = ys[n] + ins["bottom"]
    block_hi = ys[n + nrow - 1] + h - ins["top"]
    bar_y = {"bottom": (block_lo - 2 * TM1_WIDTH, block_lo - TM1_WIDTH),
             "top": (block_hi + TM1_WIDTH, block_hi + 2 * TM1_WIDTH)}
    for i, letter in enumerate(columns):
        c = i + ring_cols
        x1, x2 = tm1_x(c)
        lo, hi = block_lo, block_hi
        side = bar_side.get(letter)
        if side == "bottom":
            lo = bar_y["bottom"][0]
        elif side == "top":
            hi = bar_y["top"][1]
        d.box("TopMetal1", x1, lo, x2, hi)
        if i + 1 < len(columns) and columns[i + 1] == letter:
            d.box("TopMetal1", x2, block_lo, tm1_x(c + 1)[0], block_hi)
    for letter, side in bar_side.items():
        first, last = runs(columns, letter)[0][0], runs(columns, letter)[-1][1]
        d.box("TopMetal1", tm1_x(first + ring_cols)[0], bar_y[side][0], tm1_x(last + ring_cols)[1], bar_y[side][1])

    # dummy plates: the dummy rows below and above, and the dummy columns, each one strip
    x_lo, x_hi = xs[0] + ins["left"], xs[-1] + w - ins["right"]
    for first, last in ((0, n - 1), (n + nrow, n + nrow + n - 1)):
        d.box("TopMetal1", x_lo, ys[first] + ins["bottom"], x_hi, ys[last] + h - ins["top"])
    for c in list(range(ring_cols)) + list(range(ncol - ring_cols, ncol)):
        x1, x2 = tm1_x(c)
        d.box("TopMetal1", x1, ys[0] + ins["bottom"], x2, ys[-1] + h - ins["top"])
    for c in list(range(ring_cols - 1)) + list(range(ncol - ring_cols, ncol - 1)):
        d.box("TopMetal1", tm1_x(c)[1], ys[0] + ins["bottom"], tm1_x(c + 1)[0], ys[-1] + h - ins["top"])

    # tie the dummy plates to the sheet: a row of TopVia1 beyond each outer row
    mim_lo, mim_hi = ys[0], ys[-1] + h
    via_lo = mim_lo - TV1_FROM_MIM - TV1
    via_hi = mim_hi + TV1_FROM_MIM
    for y1 in (via_lo, via_hi):
        for c in range(ncol):
            cx = xs[c] + w // 2
            cx -= cx % 5
            d.box("TopVia1", cx - TV1 // 2, y1, cx - TV1 // 2 + TV1, y1 + TV1)
    d.box("TopMetal1", x_lo, via_lo - TV1_TM1_ENC, x_hi, mim_lo + ins["bottom"])
    d.box("TopMetal1", x_lo, mim_hi - ins["top"], x_hi, via_hi + TV1 + TV1_TM1_ENC)

    # bottom plates: one Metal5 sheet
    sheet = db.Box(xs[0] - M5_MARGIN, mim_lo - M5_MARGIN, xs[-1] + w + M5_MARGIN, mim_hi + M5_MARGIN)
    assert sheet.bottom <= via_lo - TV1_M5_ENC and sheet.top >= via_hi + TV1 + TV1_M5_ENC
    d.box("Metal5", sheet.left, sheet.bottom, sheet.right, sheet.top)
    bottom = desc["nets"]["bottom"]
    ym = (sheet.bottom + sheet.top) // 2
    ym -= ym % 5
    d.pin("Metal5", bottom, sheet.left, ym - 600, sheet.left + 600, ym + 600)

    # top-plate pins: on a letter's bar, or at the top of its middle column
    tops = desc["nets"]["tops"]
    for letter in letters:
        if letter in bar_side:
            first, last = runs(columns, letter)[0][0], runs(columns, letter)[-1][1]
            xm = (tm1_x(first + ring_cols)[0] + tm1_x(last + ring_cols)[1]) // 2
            ylo, yhi = bar_y[bar_side[letter]]
        else:
            first, last = runs(columns, letter)[0]
            xm = (tm1_x(first + ring_cols)[0] + tm1_x(last + ring_cols)[1]) // 2
            ylo, yhi = block_hi - TM1_WIDTH, block_hi
        xm -= xm % 5
        d.pin("TopMetal1", tops[letter], xm - TM1_WIDTH // 2, ylo, xm + TM1_WIDTH // 2, yhi)

    # ptap ring, tied to the sheet by a via stack on its left side
    drawn = []
    if desc["ring"] == "ptap":
        net = desc["ring_nets"]["ptap"]
        r = rings.draw(d, "ptap", net, sheet.enlarged(RING_GAP, RING_GAP))
        drawn.append(r)
        x = r.side_centre("left")
        d.stack("Metal1", "Metal5", x, ym)
        for metal in ("Metal2", "Metal3", "Metal4"):
            d.square(metal, x, ym, STACK_PAD)
        d.box("Metal5", x - 145, ym - 145, sheet.left, ym + 145)

    # devices as the schematic states them, capacitors by letter, then dummies
    count = {}
    devices = []
    for letter in letters + ["D"]:
        for r in range(len(ys)):
            for c in range(ncol):
                if grid[(r, c)] != letter:
                    continue
                count[letter] = count.get(letter, 0) + 1
                plus = tops[letter] if letter != "D" else bottom
                devices.append({
                    "name": f"C{letter}{count[letter]}",
                    "model": "cap_cmim",
                    "symbol": "sg13g2_pr/cap_cmim.sym",
                    "pins": {"c0": plus, "c1": bottom},
                    "params": {"model": "cap_cmim", "w": um_str(desc["w"]), "l": um_str(desc["l"]), "m": "1"},
                })
    ports = [(tops[x], "inout") for x in letters] + [(bottom, "inout")]
    return {"ports": ports, "devices": devices, "rings": drawn}
