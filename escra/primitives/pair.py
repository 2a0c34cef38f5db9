"""Common-centroid pair"""

from .. import units as units
from ..errors import EscraError
from . import rows as devrows


def check_well(desc):
    """A PMOS array's ntap ring must tie its bulk; an NMOS array has no well to tie."""
    cell, nets, ring_nets = desc["name"], desc["nets"], desc["ring_nets"]
    pmos = desc["device"] == "sg13_hv_pmos"
    well_kind = "ntap" if pmos else "ptap"
    if well_kind in ring_nets and ring_nets[well_kind] != nets["bulk"]:
        raise EscraError(cell, f"ring.{well_kind}",
                         f"ring net {ring_nets[well_kind]!r} is not the bulk net {nets['bulk']!r} "
                         f"that the {well_kind} ring ties")
    if not pmos and "ntap" in ring_nets:
        raise EscraError(cell, "ring.type", "an NMOS array has no well for an ntap ring")
    return pmos


def build(layout, top, kit, desc):
    """Draw the pair; returns the ports and devices that the schematic states.

    A PMOS pair with ring 'ptap' or 'none' gets its NWell but no tap on it:
    the level above ties it.
    """
    cell = desc["name"]
    nets = desc["nets"]
    pmos = check_well(desc)
    unit = units.mos_unit(layout, kit, f"{cell}_unit", desc["pcell"], desc["w"], desc["l"], cell)

    # place A and B drains either side of the common net, so both see the same neighbours
    role = {"A": ("a_gate", "a_drain", "source"), "B": ("b_gate", "b_drain", "source"),
            "D": ("dummy", "dummy", "dummy")}
    sd_nets = devrows.unique([nets["a_drain"], nets["source"], nets["b_drain"], nets["dummy"]])
    g_nets = devrows.unique([nets["a_gate"], nets["dummy"], nets["b_gate"]])
    rows = []
    for pattern in desc["rows"]:
        slots = []
        for letter in "D" * desc["dummies"] + pattern + "D" * desc["dummies"]:
            g, dr, s = (nets[k] for k in role[letter])
            slots.append((letter, {"g": g, "s": s, "d": dr}))
        rows.append(devrows.Row(unit, slots, sd_nets, g_nets, "", desc["device"], desc["w"], desc["l"]))
    drawn, devices = devrows.draw(layout, top, kit, rows, pmos, nets["bulk"], desc["ring"], desc["ring_nets"])

    ports = [(nets["a_gate"], "in"), (nets["b_gate"], "in"), (nets["a_drain"], "out"),
             (nets["b_drain"], "out")]
    for net in devrows.unique([nets["source"], nets["bulk"], nets["dummy"]] + [r.net for r in drawn]):
        if net not in [p for p, _ in ports]:
            ports.append((net, "inout"))
    order = {"A": 0, "B": 1, "D": 2}
    devices.sort(key=lambda dv: (order[dv["name"][1]], int(dv["name"][2:])))
    return {"ports": ports, "devices": devices}
