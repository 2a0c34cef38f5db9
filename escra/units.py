"""A placed device unit: the kit's PCell plus what it lacks, a gate contact on
poly and named Metal1 terminals.

All geometry is in database units (1 nm), relative to the unit's origin, which
is the lower-left corner of the device's Activ.
"""

from . import pcell as pcells
from .errors import EscraError
from .kit import RULES, um_str

CONT = int(round(RULES["Cnt_a"] * 1000))          # 160
CNT_POLY_ENC = int(round(RULES["Cnt_d"] * 1000))  # 70
CNT_TO_ACTIV = int(round(RULES["Cnt_f"] * 1000))  # 110
M1_ENC = 50                                      # Metal1 around a contact, every side (M1_c1)


def _db():
    import klayout.db as db
    return db


class Unit:
    """One device unit cell with its terminals.

    act       the device's Activ box
    gate      its gate (GatPoly over Activ) box
    term      {'s': box, 'd': box, 'g': box}: Metal1 of source, drain (the
              PCell's left and right strips) and the gate-contact pad
    span      the unit's extent on every layer but the wells and markers
    """

    def __init__(self, cell, act, gate, term, span):
        self.cell, self.act, self.gate, self.term, self.span = cell, act, gate, term, span


def mos_unit(layout, kit, cell_name, pcell_name, w_um, l_um, cell):
    db = _db()
    params = {"w": um_str(w_um), "l": um_str(l_um), "ng": "1", "m": "1"}
    dev = pcells.instantiate(layout, pcell_name, params, cell, kit)
    li = {n: layout.layer(*kit.layer(n)) for n in ("Activ", "GatPoly", "Metal1", "Cont")}
    activ = db.Region(dev.begin_shapes_rec(li["Activ"])).merged()
    poly = db.Region(dev.begin_shapes_rec(li["GatPoly"])).merged()
    metal = [p.bbox() for p in db.Region(dev.begin_shapes_rec(li["Metal1"])).merged().each()]
    act = activ.bbox()
    gates = [p.bbox() for p in (poly & activ).each()]
    if len(gates) != 1 or len(metal) != 2:
        raise EscraError(cell, "device", f"PCell {pcell_name} {params} gave {len(gates)} gates and "
                         f"{len(metal)} Metal1 terminals; a unit needs 1 and 2")
    gate = gates[0]
    poly_box = poly.bbox()
    metal.sort(key=lambda b: b.left)

    uc = layout.create_cell(cell_name)
    uc.insert(db.CellInstArray(dev.cell_index(), db.Trans()))

    # gate contact above the device: the gate stem goes on to a poly head that
    # holds one contact, at least Cnt_f from Activ, enclosed by Cnt_d
    gx = gate.center().x
    cy1 = act.top + max(CNT_TO_ACTIV, poly_box.top - act.top + 60)
    cy1 = ((cy1 + 4) // 5) * 5
    cy2 = cy1 + CONT
    head_w = max(gate.width(), CONT + 2 * CNT_POLY_ENC)
    head_w += head_w % 10                      # even, so the head stays on the 5 nm grid
    uc.shapes(li["GatPoly"]).insert(db.Box(gate.left, poly_box.top - 10, gate.right, cy2 + CNT_POLY_ENC))
    uc.shapes(li["GatPoly"]).insert(db.Box(gx - head_w // 2, poly_box.top, gx + head_w // 2, cy2 + CNT_POLY_ENC))
    uc.shapes(li["Cont"]).insert(db.Box(gx - CONT // 2, cy1, gx + CONT // 2, cy2))
    g_pad = db.Box(gx - 150, cy1 - M1_ENC, gx + 150, cy2 + M1_ENC)
    uc.shapes(li["Metal1"]).insert(g_pad)

    term = {"s": metal[0], "d": metal[1], "g": g_pad}
    span = act + poly_box + g_pad
    return Unit(uc, act, gate, term, span)
