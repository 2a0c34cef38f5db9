"""Small MOS array layouts for the check tests"""

import klayout.db as db

# These are no kit devices and pass no DRC: the geometry only has to read as
# a MOS array to klayout.db's extractor. Faults are asked for by keyword (draw).

W = 2000            # device width (gate extent along y)
L = 500             # gate length (along x)
ACT_W = 230 + 110 + L + 110 + 230   # Activ along x: S strip, gate, D strip
PITCH = 2000        # unit pitch along x
ROWGAP = 1000       # Activ of row 0 bottom to Activ of row 1 top (row 1 mirrored)
BUS0 = 1000         # first bus, above the Activ top (unit-local y)
BUS_STEP = 600
BUS_W = 300
DIFF_W = 600        # ring tap diffusion width
M1R_W = 400         # ring Metal1 width
CONT = 160
CONT_PITCH = 400
GAP = 400           # a gap cut into a ring

NET_KEYS = ("a_gate", "b_gate", "a_drain", "b_drain", "source", "dummy")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1.pin": (8, 2), "Metal1.label": (8, 25),
    "Metal3.pin": (30, 2), "Metal3.label": (30, 25),
}

DEFAULT_NETS = {"a_gate": "inp", "a_drain": "dp", "b_gate": "inn", "b_drain": "dn",
                "source": "cs", "dummy": "cs"}
DEFAULT_RING_NETS = {"ntap": "cs", "ptap": "vss"}


def pair_roles(nets):
    """{kind: {letter: (gate, source, drain)}} of a pair, from its description's nets."""
    return {"unit": {"A": (nets["a_gate"], nets["source"], nets["a_drain"]),
                     "B": (nets["b_gate"], nets["source"], nets["b_drain"])}}


def mirror_layout(pattern_rows, nets):
    """(rows, kinds, roles) of a mirror as ESCRA builds it, from its description's
    [nets] table: each pattern row a row of units with a row of cascodes above."""
    rows, kinds = [], []
    for row in pattern_rows:
        rows += [row, row]
        kinds += ["unit", "cascode"]
    sides = {x: t for x, t in nets.items() if isinstance(t, dict)}
    roles = {
        "unit": {x: (nets["gate"], nets["rail"], t["mid"]) for x, t in sides.items()},
        "cascode": {x: (nets["cascode_gate"], t["mid"], t["out"]) for x, t in sides.items()},
    }
    return rows, kinds, roles


class _Top:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.li = {n: layout.layer(*ld) for n, ld in LAYERS.items()}

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.li[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, cell, layer, cx, cy, size):
        h = size // 2
        self.box(cell, layer, cx - h, cy - h, cx + h, cy + h)

    def label(self, metal, net, x, y):
        """A pin rectangle with the net's text on the pin and on the label purpose."""
        self.box(self.cell, metal + ".pin", x - 150, y - 150, x + 150, y + 150)
        for purpose in (".pin", ".label"):
            self.cell.shapes(self.li[metal + purpose]).insert(db.Text(net, db.Trans(x, y)))


def _bus_y(k):
    return W + BUS0 + k * BUS_STEP


def _unit_cell(top, cache, device, g, s, d, bus_index):
    """One MOS unit with its stubs to the buses of nets g, s, d (unit-local coordinates)."""
    key = (device, g, s, d)
    if key in cache:
        return cache[key]
    ly = top.layout
    c = ly.create_cell(f"unit_{device}_{len(cache)}")
    # device: Activ, gate stripe with a contact head, S/D contacts and strips
    top.box(c, "Activ", 0, 0, ACT_W, W)
    gx1, gx2 = 340, 340 + L
    gx = (gx1 + gx2) // 2
    top.box(c, "GatPoly", gx1, -180, gx2, W + 700)
    top.box(c, "Cont", gx - CONT // 2, W + 400, gx + CONT // 2, W + 400 + CONT)
    top.box(c, "Metal1", gx - 150, W + 350, gx + 150, W + 610)
    sx, dx = 150, ACT_W - 150
    for x in (sx, dx):
        top.box(c, "Metal1", x - 80, 0, x + 80, W)
        y = 70
        while y + CONT <= W - 70:
            top.box(c, "Cont", x - 80, y, x + 80, y + CONT)
            y += 350
    top.box(c, "ThickGateOx", -270, -520, ACT_W + 270, W + 520)
    if device == "pmos":
        top.box(c, "pSD", -180, -400, ACT_W + 180, W + 400)
        top.box(c, "NWell", -620, -620, ACT_W + 620, W + 620)
    # Metal2 stubs up to the buses, Via1 at the terminal, Via2 at the bus
    for x, y0, net in ((sx, W - 150, s), (gx, W + 480, g), (dx, W - 150, d)):
        yb = _bus_y(bus_index[net])
        top.square(c, "Via1", x, y0, 190)
        top.box(c, "Metal2", x - 100, y0 - 100, x + 100, yb + 150)
        top.square(c, "Via2", x, yb, 190)
    cache[key] = c
    return c


def _ring_loop(centre, width):
    h = width // 2
    r = db.Region()
    for b in (db.Box(centre.left - h, centre.bottom - h, centre.right + h, centre.bottom + h),
              db.Box(centre.left - h, centre.top - h, centre.right + h, centre.top + h),
              db.Box(centre.left - h, centre.bottom - h, centre.left + h, centre.top + h),
              db.Box(centre.right - h, centre.bottom - h, centre.right + h, centre.top + h)):
        r.insert(b)
    return r.merged()


def _ring_conts(centre):
    pts = set()
    c = centre
    for (x1, y1, x2, y2) in ((c.left, c.bottom, c.right, c.bottom), (c.left, c.top, c.right, c.top),
                             (c.left, c.bottom, c.left, c.top), (c.right, c.bottom, c.right, c.top)):
        n = max(1, max(x2 - x1, y2 - y1) // CONT_PITCH)
        for k in range(n + 1):
            pts.add((x1 + (x2 - x1) * k // n, y1 + (y2 - y1) * k // n))
    return sorted(pts)


def _draw_ring(top, kind, centre, faults):
    """A ring on the centre-line box; faults: a set of 'diff_gap', 'm1_gap',
    'no_side', 'no_cont_side' (each on the right side)."""
    h = DIFF_W // 2
    right_mid = (centre.top + centre.bottom) // 2
    gap = db.Region(db.Box(centre.right - h - 10, right_mid - GAP // 2, centre.right + h + 10, right_mid + GAP // 2))
    side = db.Region(db.Box(centre.right - h - 10, centre.bottom + h, centre.right + h + 10, centre.top - h))
    right_band = db.Region(db.Box(centre.right - h, centre.bottom - h, centre.right + h, centre.top + h))
    diff = _ring_loop(centre, DIFF_W)
    m1 = _ring_loop(centre, M1R_W)
    cuts = db.Region()
    if "diff_gap" in faults:
        diff -= gap
        cuts += gap
    if "m1_gap" in faults:
        m1 -= gap
    if "no_side" in faults:
        diff -= side
        m1 -= side
        cuts += side
    top.cell.shapes(top.li["Activ"]).insert(diff)
    top.cell.shapes(top.li["Metal1"]).insert(m1)
    for x, y in _ring_conts(centre):
        cb = db.Box(x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2)
        if not db.Region(cb).interacting(cuts).is_empty():
            continue
        if "no_cont_side" in faults and not db.Region(cb).inside(right_band).is_empty():
            continue
        top.cell.shapes(top.li["Cont"]).insert(cb)
    if kind == "ptap":
        psd = _ring_loop(centre, DIFF_W + 400)
        if "no_side" in faults:
            psd -= side
        top.cell.shapes(top.li["pSD"]).insert(psd)


def draw(path, cell, rows, dummies=1, device="pmos", ring="double", nets=None, ring_nets=None,
         kinds=None, roles=None, shift=None, omit=(), unit_nets=None, ring_faults=None,
         extra_outside=False, extra_dummies=0, top_name=None, extra_top=False, well="whole"):
    """Draw an array layout and write it to `path` (GDS); returns the top cell name.

    rows          rows of letters as built, bottom first, e.g. ['ABBA', 'BAAB']
    dummies       dummies drawn at each end of every row (plus `extra_dummies`)
    device        'pmos' or 'nmos'
    ring          'ptap', 'ntap', 'double' or 'none' (rings drawn)
    nets          a pair's net names by key (DEFAULT_NETS); 'dummy' also for other arrays
    ring_nets     {'ntap': net, 'ptap': net}: the label each ring is tied to
    kinds         kind of each row ('unit', 'cascode'); default 'unit' for every row
    roles         {kind: {letter: (gate, source, drain)}}; default the pair's, from `nets`
    shift         {(row, col): (dx, dy)} nm, col counted along the full row with dummies
    omit          {(row, col)} units left out
    unit_nets     {(row, col): {'g': net, 's': net, 'd': net}} terminal nets overridden
    ring_faults   {'ntap'|'ptap': {'diff_gap', 'm1_gap', 'no_side', 'no_cont_side',
                   'untied', 'wrong_net', 'extra_label', 'absent'}}
    extra_outside one more unit (the first row's A) drawn outside every ring
    well          'whole': one NWell over the array and the ntap ring (PMOS);
                  'ring_band': NWell only as a band under the ntap ring, apart
                  from the units' own wells
    top_name      name of the top cell (default `cell`)
    extra_top     a second, unrelated top cell in the file
    """
    nets = dict(DEFAULT_NETS, **(nets or {}))
    ring_nets = dict(DEFAULT_RING_NETS, **(ring_nets or {}))
    kinds = kinds or ["unit"] * len(rows)
    roles = roles or pair_roles(nets)
    shift = shift or {}
    unit_nets = unit_nets or {}
    ring_faults = ring_faults or {}
    nd = dummies + extra_dummies

    ly = db.Layout()
    ly.dbu = 0.001
    topc = ly.create_cell(top_name or cell)
    top = _Top(ly, topc)

    full = ["D" * nd + r + "D" * nd for r in rows]
    off = (nets["dummy"],) * 3

    def slot_nets(r, col, letter):
        g, s, d = off if letter == "D" else roles[kinds[r]][letter]
        over = unit_nets.get((r, col), {})
        return over.get("g", g), over.get("s", s), over.get("d", d)

    # one bus a net, in the order the nets first turn up
    all_nets = []
    for r, row in enumerate(full):
        for col, letter in enumerate(row):
            for net in slot_nets(r, col, letter):
                if net not in all_nets:
                    all_nets.append(net)
    for kind in ("ntap", "ptap"):
        if ring_nets[kind] not in all_nets:
            all_nets.append(ring_nets[kind])
    bus_index = {n: k for k, n in enumerate(all_nets)}

    # rows counted from the top: the top one faces up, the next is mirrored below it
    pair_pitch = 2 * (2 * W + 2 * ROWGAP + 2 * _bus_y(len(all_nets)))
    cache = {}
    ncols = max(len(r) for r in full)
    for r, row in enumerate(full):
        t = len(full) - 1 - r
        y_base = -(t // 2) * pair_pitch
        for col, letter in enumerate(row):
            if (r, col) in omit:
                continue
            uc = _unit_cell(top, cache, device, *slot_nets(r, col, letter), bus_index)
            dx, dy = shift.get((r, col), (0, 0))
            x = col * PITCH + dx
            if t % 2 == 0:
                trans = db.Trans(db.Trans.R0, x, y_base + dy)
            else:
                trans = db.Trans(db.Trans.M0, x, y_base - ROWGAP + dy)
            topc.insert(db.CellInstArray(uc.cell_index(), trans))

        # buses of the row, with pins and labels at the left end (used nets only)
        used = set()
        for col, letter in enumerate(row):
            used.update(slot_nets(r, col, letter))
        for net in all_nets:
            if net not in used and not (t == 0 and net in ring_nets.values()):
                continue
            yl = _bus_y(bus_index[net])
            y = y_base + (yl if t % 2 == 0 else -ROWGAP - yl)
            top.box(topc, "Metal3", -1000, y - BUS_W // 2, ncols * PITCH + 500, y + BUS_W // 2)
            top.label("Metal3", net, -850, y)

    inner = topc.bbox().enlarged(500, 500)
    nwell_box = None
    if device == "pmos":
        if ring in ("ntap", "double"):
            ncentre = inner.enlarged(DIFF_W // 2, DIFF_W // 2)
            nwell_box = ncentre.enlarged(DIFF_W // 2 + 400, DIFF_W // 2 + 400)
        else:
            nwell_box = inner
        if well == "ring_band" and ring in ("ntap", "double"):
            topc.shapes(top.li["NWell"]).insert(_ring_loop(ncentre, DIFF_W + 800))
        else:
            top.box(topc, "NWell", nwell_box.left, nwell_box.bottom, nwell_box.right, nwell_box.top)
    rings = {}
    if ring in ("ntap", "double"):
        rings["ntap"] = inner.enlarged(DIFF_W // 2, DIFF_W // 2)
    if ring in ("ptap", "double"):
        base = nwell_box if nwell_box is not None else inner
        rings["ptap"] = base.enlarged(600 + DIFF_W // 2, 600 + DIFF_W // 2)
    tie_x = {"ntap": -600, "ptap": -900}
    bus_top = {n: _bus_y(bus_index[n]) for n in all_nets}
    for kind, centre in rings.items():
        faults = ring_faults.get(kind, set())
        if "absent" in faults:
            continue
        _draw_ring(top, kind, centre, faults)
        net = ring_nets[kind]
        if "untied" in faults:
            continue
        if "wrong_net" in faults:
            top.label("Metal1", "wrong_" + net, centre.left, (centre.top + centre.bottom) // 2)
            continue
        if "extra_label" in faults:
            top.label("Metal1", "other", centre.left, (centre.top + centre.bottom) // 2)
        # tie: Via1 on the ring's top side, a Metal2 stub down to the net's bus in the top row, Via2
        x = tie_x[kind]
        top.square(topc, "Via1", x, centre.top, 190)
        top.box(topc, "Metal2", x - 100, bus_top[net] - 150, x + 100, centre.top + 100)
        top.square(topc, "Via2", x, bus_top[net], 190)

    if extra_outside:
        uc = _unit_cell(top, cache, device, *roles[kinds[0]]["A"], bus_index)
        x = topc.bbox().right + 3000
        topc.insert(db.CellInstArray(uc.cell_index(), db.Trans(db.Trans.R0, x, 0)))

    if extra_top:
        other = ly.create_cell("unrelated")
        top.box(other, "Metal1", 0, 0, 1000, 1000)

    ly.write(str(path))
    return topc.name
