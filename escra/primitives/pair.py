"""Common-centroid pair: a pattern of A and B units with dummies, wired, ringed.

Each row has a source/drain channel below it and a gate channel above it:
horizontal Metal2 tracks, one per net, reached from the units' Metal1 by Via1.
A Metal3 strap per net, left of the array, joins that net's tracks of every
row and carries the net's pin at the cell's top edge. A net that is also a
ring's net runs its tracks onto the ring's Metal1. Rings: ntap on the well
(PMOS), ptap on the substrate; 'double' draws both. A PMOS array with ring
'ptap' or 'none' gets its NWell but no tap on it: the level above ties it.

Returns the layout (in the given cell) and the netlist intent that the
schematic writer draws: ports and devices, named in pattern order.
"""

from .. import array as arrays
from .. import ring as rings
from .. import units as units
from ..errors import EscraError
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


def _db():
    import klayout.db as db
    return db


def _unique(seq):
    out = []
    for s in seq:
        if s not in out:
            out.append(s)
    return out


def build(layout, top, kit, desc):
    db = _db()
    cell = desc["name"]
    nets = desc["nets"]
    pmos = desc["device"] == "sg13_hv_pmos"
    ring_nets = desc["ring_nets"]
    well_kind = "ntap" if pmos else "ptap"
    if well_kind in ring_nets and ring_nets[well_kind] != nets["bulk"]:
        raise EscraError(cell, f"ring.{well_kind}",
                         f"ring net {ring_nets[well_kind]!r} is not the bulk net {nets['bulk']!r} "
                         f"that the {well_kind} ring ties")
    if not pmos and "ntap" in ring_nets:
        raise EscraError(cell, "ring.type", "an NMOS pair has no well for an ntap ring")

    unit = units.mos_unit(layout, kit, f"{cell}_unit", desc["pcell"], desc["w"], desc["l"], cell)
    act_w, act_h = unit.act.width(), unit.act.height()
    pitch_x = act_w + UNIT_GAP
    pitch_x += (-pitch_x) % 10

    role = {"A": ("a_gate", "a_drain", "source"), "B": ("b_gate", "b_drain", "source"),
            "D": ("dummy", "dummy", "dummy")}
    # the A and B nets lie on either side of the common net, so each sees the
    # same neighbours and the same coupling
    sd_nets = _unique([nets["a_drain"], nets["source"], nets["b_drain"], nets["dummy"]])
    g_nets = _unique([nets["a_gate"], nets["dummy"], nets["b_gate"]])
    g_pad = unit.term["g"]
    g_y0 = g_pad.top + GATE_TRACK_GAP                       # first gate track, row-local
    sd_y0 = unit.act.bottom - SD_TRACK_GAP                  # first source/drain track
    row_top = g_y0 + (len(g_nets) - 1) * TRACK_PITCH + TRACK_W // 2
    row_bot = sd_y0 - (len(sd_nets) - 1) * TRACK_PITCH - TRACK_W // 2
    pitch_y = row_top - row_bot + TRACK_PITCH
    pitch_y += (-pitch_y) % 10

    slots = arrays.place(desc["rows"], desc["dummies"], pitch_x, pitch_y)
    d = Drawer(layout, top, kit)
    for s in slots:
        top.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(s.x, s.y)))

    n_rows = len(desc["rows"])
    n_cols = len(slots) // n_rows
    all_nets = _unique(sd_nets + g_nets)
    strap_x = {net: -(STRAP_GAP + k * TRACK_PITCH) for k, net in enumerate(all_nets)}
    x_right = (n_cols - 1) * pitch_x + act_w                # last unit's Activ edge

    # tracks: y of each net's track in each row
    tracks = []          # (net, y)
    for r in range(n_rows):
        y0 = r * pitch_y
        for i, net in enumerate(sd_nets):
            tracks.append((net, y0 + sd_y0 - i * TRACK_PITCH))
        for i, net in enumerate(g_nets):
            tracks.append((net, y0 + g_y0 + i * TRACK_PITCH))
    sd_track = {(r, net): r * pitch_y + sd_y0 - i * TRACK_PITCH
                for r in range(n_rows) for i, net in enumerate(sd_nets)}
    g_track = {(r, net): r * pitch_y + g_y0 + i * TRACK_PITCH
               for r in range(n_rows) for i, net in enumerate(g_nets)}

    # units to tracks: source and drain strips down, gate pad up
    devices = []
    count = {"A": 0, "B": 0, "D": 0}
    for s in slots:
        g_key, d_key, s_key = role[s.letter]
        gnet, dnet, snet = nets[g_key], nets[d_key], nets[s_key]
        for term, net in (("s", snet), ("d", dnet)):
            b = unit.term[term]
            x = s.x + b.center().x
            ty = sd_track[(s.row, net)]
            d.box("Metal1", s.x + b.left, ty, s.x + b.right, s.y + b.bottom + 10)
            d.via("Metal1", "Metal2", x, ty)
        x = s.x + g_pad.center().x
        ty = g_track[(s.row, gnet)]
        d.box("Metal1", s.x + g_pad.left, s.y + g_pad.bottom, s.x + g_pad.right, ty)
        d.via("Metal1", "Metal2", x, ty)
        count[s.letter] += 1
        devices.append({
            "name": f"M{s.letter}{count[s.letter]}",
            "model": desc["device"],
            "pins": {"d": dnet, "g": gnet, "s": snet, "b": nets["bulk"]},
            "w": desc["w"], "l": desc["l"],
        })

    # the units' common wells and thick oxide, merged over the gaps
    act_box = db.Box(0, 0, x_right, (n_rows - 1) * pitch_y + act_h)
    d.box("ThickGateOx", act_box.left - TGO_ENC, act_box.bottom - TGO_ENC,
          act_box.right + TGO_ENC, act_box.top + TGO_ENC)

    # rings around everything wired so far
    y_lo = min(y for _, y in tracks) - TRACK_W // 2
    y_hi = max(y for _, y in tracks) + TRACK_W // 2
    x_lo = min(strap_x.values()) - TRACK_W // 2
    inner = db.Box(x_lo, y_lo, x_right + TGO_ENC, y_hi).enlarged(RING_GAP, RING_GAP)
    drawn = []
    if desc["ring"] in ("ntap", "double"):
        r = rings.draw(d, "ntap", ring_nets["ntap"], inner)
        drawn.append(r)
        d.box("NWell", r.outer.left, r.outer.bottom, r.outer.right, r.outer.top)
        inner = r.outer.enlarged(RING_TO_RING - rings.NWELL_ENC, RING_TO_RING - rings.NWELL_ENC)
    elif pmos:
        well = inner.enlarged(TGO_ENC, TGO_ENC)
        d.box("NWell", well.left, well.bottom, well.right, well.top)
        inner = well.enlarged(RING_TO_RING, RING_TO_RING)
    if desc["ring"] in ("ptap", "double"):
        drawn.append(rings.draw(d, "ptap", ring_nets["ptap"], inner))

    # tracks: from the strap (or the inner ring, for a ring's net) to the last unit
    ring_of = {r.net: r for r in drawn[:1]}
    for net, y in tracks:
        x1 = strap_x[net]
        if net in ring_of:
            x1 = ring_of[net].side_centre("left")
            d.via("Metal1", "Metal2", x1, y)
        d.box("Metal2", x1 - PAD // 2, y - TRACK_W // 2, x_right + PAD, y + TRACK_W // 2)
        d.via("Metal2", "Metal3", strap_x[net], y)

    # straps up to the cell's top edge, each with its pin there
    bbox = top.bbox()
    y_top = bbox.top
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

    ports = [(nets["a_gate"], "in"), (nets["b_gate"], "in"), (nets["a_drain"], "out"),
             (nets["b_drain"], "out")]
    for net in _unique([nets["source"], nets["bulk"], nets["dummy"]] + [r.net for r in drawn]):
        if net not in [p for p, _ in ports]:
            ports.append((net, "inout"))
    order = {"A": 0, "B": 1, "D": 2}
    devices.sort(key=lambda dv: (order[dv["name"][1]], int(dv["name"][2:])))
    return {"ports": ports, "devices": devices}
