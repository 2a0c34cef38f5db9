"""Device rows: placed units, wired to tracks and straps, ringed"""

from .. import ring as rings
from ..route import Drawer, PAD

TRACK_W = 300          # Metal2 tracks and Metal3 straps
TRACK_PITCH = 600
UNIT_GAP = 820         # Activ to Activ between neighbouring units
STRAP_GAP = 800        # first strap to the first unit's Activ
RING_GAP = 800         # wiring to the inner ring's diffusion
RING_TO_RING = 1100    # ntap ring's NWell edge to the ptap ring's diffusion
TGO_ENC = 620          # ThickGateOx and NWell around the units' Activ (the PCell's own)
GATE_TRACK_GAP = 400   # gate pad top to the first gate track's centre
SD_TRACK_GAP = 500     # Activ bottom to the first source/drain track's centre
BAR_CLEAR = 700        # a well-tap bar's centre to the nearest track's centre


def _db():
    import klayout.db as db
    return db


def unique(seq):
    out = []
    for s in seq:
        if s not in out:
            out.append(s)
    return out


class Row:
    """One row of units as built.

    unit      the escra.units.Unit every slot of the row places
    slots     [(letter, {'g': net, 's': net, 'd': net})] left to right, dummies included
    sd_nets   source/drain tracks below the row, nearest first
    g_nets    gate tracks above the row, nearest first
    suffix    device names: M + letter + suffix + count (MA1, MB1 ... or MAC1 with suffix C)
    model, w, l   what the schematic states for each device
    """

    def __init__(self, unit, slots, sd_nets, g_nets, suffix, model, w, l):
        self.unit, self.slots, self.sd_nets, self.g_nets = unit, slots, sd_nets, g_nets
        self.suffix, self.model, self.w, self.l = suffix, model, w, l

    def extent(self):
        """(lowest, highest) y of the row's tracks, relative to its Activ origin."""
        u = self.unit
        top = u.term["g"].top + GATE_TRACK_GAP + (len(self.g_nets) - 1) * TRACK_PITCH + TRACK_W // 2
        bottom = u.act.bottom - SD_TRACK_GAP - (len(self.sd_nets) - 1) * TRACK_PITCH - TRACK_W // 2
        return bottom, top


def bar_gaps(count, bars):
    """Row gaps (a bar above row j - 1) for `bars` bars among `count` rows, placed
    symmetrically, so the rows keep their centroid. ValueError where no such
    placement exists: more bars than gaps, or an odd number of bars among an
    odd number of rows (no gap in the middle)."""
    if bars > count - 1:
        raise ValueError(f"{count} row(s) have {max(count - 1, 0)} gap(s) for {bars} bar(s)")
    if bars % 2 and count % 2:
        raise ValueError(f"{bars} bar(s) cannot sit symmetrically among {count} rows: "
                         f"an odd number of rows has no gap in the middle")
    gaps = sorted({int(round(i * count / (bars + 1))) for i in range(1, bars + 1)})
    if len(gaps) != bars or sorted(count - g for g in gaps) != gaps:
        raise ValueError(f"no symmetric place for {bars} bar(s) among {count} rows")
    return gaps


def draw(layout, top, kit, rows, pmos, bulk, ring_type, ring_nets, bars_at=()):
    """Place and wire `rows` (bottom first) in `top`; returns the drawn rings and the devices.

    Every row shares one column pitch, wide enough for its widest unit; a
    narrower unit is centred in its column, so every letter keeps its centroid.
    A well-tap bar (the inner ring's kind, across the whole ring) goes below
    each row index in `bars_at`.
    """
    db = _db()
    d = Drawer(layout, top, kit)
    widest = max(r.unit.act.width() for r in rows)
    pitch_x = widest + UNIT_GAP
    pitch_x += (-pitch_x) % 10

    # stack the rows: each one's lowest track a track pitch above the last one's highest
    # a bar takes the place of one track pitch and keeps BAR_CLEAR to both rows' tracks
    row_y = []
    bar_y = []
    y = 0
    for k, r in enumerate(rows):
        if k:
            below = rows[k - 1].extent()[1]
            gap = 2 * BAR_CLEAR if k in bars_at else TRACK_PITCH
            step = below - r.extent()[0] + gap
            step += (-step) % 10
            y = row_y[-1] + step
            if k in bars_at:
                bar_y.append(row_y[-1] + below + BAR_CLEAR)
        row_y.append(y)

    # place the units
    x_off = [((widest - r.unit.act.width()) // 20) * 10 for r in rows]
    for k, r in enumerate(rows):
        for c, _ in enumerate(r.slots):
            top.insert(db.CellInstArray(r.unit.cell.cell_index(), db.Trans(c * pitch_x + x_off[k], row_y[k])))

    all_nets = unique([n for r in rows for n in r.sd_nets + r.g_nets])
    strap_x = {net: -(STRAP_GAP + k * TRACK_PITCH) for k, net in enumerate(all_nets)}
    x_right = max((len(r.slots) - 1) * pitch_x + x_off[k] + r.unit.act.right for k, r in enumerate(rows))

    # track positions of every row
    tracks = []
    sd_track, g_track = {}, {}
    for k, r in enumerate(rows):
        u = r.unit
        for i, net in enumerate(r.sd_nets):
            sd_track[(k, net)] = row_y[k] + u.act.bottom - SD_TRACK_GAP - i * TRACK_PITCH
            tracks.append((net, sd_track[(k, net)]))
        for i, net in enumerate(r.g_nets):
            g_track[(k, net)] = row_y[k] + u.term["g"].top + GATE_TRACK_GAP + i * TRACK_PITCH
            tracks.append((net, g_track[(k, net)]))

    # wire units to tracks: source and drain strips down, gate pad up
    devices = []
    count = {}
    for k, r in enumerate(rows):
        u = r.unit
        g_pad = u.term["g"]
        for c, (letter, nets) in enumerate(r.slots):
            x0, y0 = c * pitch_x + x_off[k], row_y[k]
            for term in ("s", "d"):
                b = u.term[term]
                ty = sd_track[(k, nets[term])]
                d.box("Metal1", x0 + b.left, ty, x0 + b.right, y0 + b.bottom + 10)
                d.via("Metal1", "Metal2", x0 + b.center().x, ty)
            ty = g_track[(k, nets["g"])]
            d.box("Metal1", x0 + g_pad.left, y0 + g_pad.bottom, x0 + g_pad.right, ty)
            d.via("Metal1", "Metal2", x0 + g_pad.center().x, ty)
            key = f"M{letter}{r.suffix}"
            count[key] = count.get(key, 0) + 1
            devices.append({
                "name": f"{key}{count[key]}",
                "model": r.model,
                "pins": {"d": nets["d"], "g": nets["g"], "s": nets["s"], "b": bulk},
                "w": r.w, "l": r.l,
            })

    # thick oxide over every unit, merged over the gaps; a bar splits it, to keep the taps outside
    act_left = min(x_off[k] + r.unit.act.left for k, r in enumerate(rows))
    groups = [[]]
    for k in range(len(rows)):
        if k in bars_at:
            groups.append([])
        groups[-1].append(k)
    for group in groups:
        act_lo = min(row_y[k] + rows[k].unit.act.bottom for k in group)
        act_hi = max(row_y[k] + rows[k].unit.act.top for k in group)
        d.box("ThickGateOx", act_left - TGO_ENC, act_lo - TGO_ENC, x_right + TGO_ENC, act_hi + TGO_ENC)

    # rings around everything wired so far
    y_lo = min(y for _, y in tracks) - TRACK_W // 2
    y_hi = max(y for _, y in tracks) + TRACK_W // 2
    x_lo = min(strap_x.values()) - TRACK_W // 2
    inner = db.Box(x_lo, y_lo, x_right + TGO_ENC, y_hi).enlarged(RING_GAP, RING_GAP)
    drawn = []
    if ring_type in ("ntap", "double"):
        r = rings.draw(d, "ntap", ring_nets["ntap"], inner)
        drawn.append(r)
        d.box("NWell", r.outer.left, r.outer.bottom, r.outer.right, r.outer.top)
        inner = r.outer.enlarged(RING_TO_RING - rings.NWELL_ENC, RING_TO_RING - rings.NWELL_ENC)
    elif pmos:
        well = inner.enlarged(TGO_ENC, TGO_ENC)
        d.box("NWell", well.left, well.bottom, well.right, well.top)
        inner = well.enlarged(RING_TO_RING, RING_TO_RING)
    if ring_type in ("ptap", "double"):
        drawn.append(rings.draw(d, "ptap", ring_nets["ptap"], inner))

    # well-tap bars across the inner ring, joined to it at both ends
    for y in bar_y:
        rings.bar(d, drawn[0], y)

    # tracks from the strap (or the inner ring, for a ring's net) to the last unit
    ring_of = {r.net: r for r in drawn[:1]}
    for net, y in tracks:
        x1 = strap_x[net]
        if net in ring_of:
            x1 = ring_of[net].side_centre("left")
            d.via("Metal1", "Metal2", x1, y)
        d.box("Metal2", x1 - PAD // 2, y - TRACK_W // 2, x_right + PAD, y + TRACK_W // 2)
        d.via("Metal2", "Metal3", strap_x[net], y)

    # straps up to the cell's top edge, each with its pin there
    y_top = top.bbox().top
    for net in all_nets:
        x = strap_x[net]
        ys = [y for n, y in tracks if n == net]
        d.box("Metal3", x - TRACK_W // 2, min(ys) - PAD // 2, x + TRACK_W // 2, y_top)
        d.pin("Metal3", net, x - TRACK_W // 2, y_top - 600, x + TRACK_W // 2, y_top)

    # a ring net that no strap carries gets its pin on the ring's Metal1 (top side)
    for r in drawn:
        if r.net not in all_nets:
            yc = r.side_centre("top")
            xc = r.centre.center().x
            d.pin("Metal1", r.net, xc - 300, yc - rings.METAL_W // 2, xc + 300, yc + rings.METAL_W // 2)
    return drawn, devices
