"""SG13_dev PCell calls: a PCell name and string parameters -> a cell of the layout.

Runs only inside ``klayout -zz -r`` with KLAYOUT_PATH pointing at the kit's
libs.tech/klayout, where the kit registers its PCell library SG13_dev.
"""

from .errors import EscraError

LIBRARY = "SG13_dev"


def _db():
    import klayout.db as db
    return db


def library(cell):
    db = _db()
    lib = db.Library.library_by_name(LIBRARY)
    if lib is None:
        raise EscraError(cell, "kit", f"the kit's PCell library {LIBRARY} is not loaded "
                         "(run under klayout -zz with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout)")
    return lib


def _variant(layout, pcell, params, cell):
    """The PCell variant, every parameter passed as a string ('2u')."""
    library(cell)
    for key, value in params.items():
        if not isinstance(value, str):
            raise EscraError(cell, key, f"PCell parameter {key} = {value!r} must be a string such as \"2u\"")
    layout.technology_name = "sg13g2"
    pc = layout.create_cell(pcell, LIBRARY, dict(params))
    if pc is None:
        raise EscraError(cell, "device", f"PCell {pcell} not found in {LIBRARY}")
    return pc


def instantiate(layout, pcell, params, cell, kit):
    """A MOS PCell variant. Stops when the library is missing, the PCell is
    unknown, a parameter is not a string, or the PCell comes back without a
    gate (GatPoly over Activ) or without Metal1 terminals: an empty or broken
    device.
    """
    db = _db()
    pc = _variant(layout, pcell, params, cell)
    activ = db.Region(pc.begin_shapes_rec(layout.layer(*kit.layer("Activ"))))
    poly = db.Region(pc.begin_shapes_rec(layout.layer(*kit.layer("GatPoly"))))
    metal = db.Region(pc.begin_shapes_rec(layout.layer(*kit.layer("Metal1"))))
    if (activ & poly).is_empty() or metal.is_empty():
        raise EscraError(cell, "device", f"PCell {pcell} with {params} came back empty (no gate or no Metal1)")
    return pc


def instantiate_cap(layout, pcell, params, cell, kit):
    """A MIM capacitor PCell variant. Stops as instantiate() does, and when
    the device comes back without its MIM or its Metal5 bottom plate."""
    db = _db()
    pc = _variant(layout, pcell, params, cell)
    mim = db.Region(pc.begin_shapes_rec(layout.layer(*kit.layer("MIM"))))
    metal5 = db.Region(pc.begin_shapes_rec(layout.layer(*kit.layer("Metal5"))))
    if mim.is_empty() or metal5.is_empty():
        raise EscraError(cell, "device", f"PCell {pcell} with {params} came back empty (no MIM or no Metal5)")
    return pc
