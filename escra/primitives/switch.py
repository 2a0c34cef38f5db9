"""Switch with a half-size dummy, or a lone device"""

from .. import units as units
from . import rows as devrows
from .pair import check_well


def build(layout, top, kit, desc):
    """Draw the switch row and, when the description has a half dummy, a row
    above it with the dummy of half the width in the switch's column; returns
    the ports and devices.

    The half dummy has source and drain on the sampling side and its gate on
    the inverse clock, so when the switch opens it takes up the half of the
    channel charge that would land on the sampling side.
    """
    cell = desc["name"]
    nets = desc["nets"]
    half = desc["half"]
    pmos = check_well(desc)
    dummy = nets["dummy"]
    off = {"g": dummy, "s": dummy, "d": dummy}
    ends = [("D", dict(off)) for _ in range(desc["dummies"])]

    # switch row
    unit = units.mos_unit(layout, kit, f"{cell}_unit", desc["pcell"], desc["w"], desc["l"], cell)
    sd = devrows.unique([nets["drain"], nets["source"], dummy])
    g = devrows.unique([nets["gate"], dummy])
    slots = ends + [("A", {"g": nets["gate"], "s": nets["source"], "d": nets["drain"]})]
    slots += [("D", dict(off)) for _ in ends]
    rows = [devrows.Row(unit, slots, sd, g, "", desc["device"], desc["w"], desc["l"])]

    # half dummy row: its own row dummies are half size too
    if half:
        small = units.mos_unit(layout, kit, f"{cell}_half", desc["pcell"], half["w"], desc["l"], cell)
        hslots = [("D", dict(off)) for _ in ends]
        hslots.append(("H", {"g": half["gate"], "s": half["net"], "d": half["net"]}))
        hslots += [("D", dict(off)) for _ in ends]
        hsd = devrows.unique([half["net"], dummy])
        hg = devrows.unique([half["gate"], dummy])
        rows.append(devrows.Row(small, hslots, hsd, hg, "", desc["device"], half["w"], desc["l"]))
    drawn, devices = devrows.draw(layout, top, kit, rows, pmos, nets["bulk"], desc["ring"], desc["ring_nets"])

    # ports: clocks, the two sides, then rails
    ports = [(nets["gate"], "in")]
    if half:
        ports.append((half["gate"], "in"))
    for net in (nets["drain"], nets["source"]):
        if net not in [p for p, _ in ports]:
            ports.append((net, "inout"))
    for net in devrows.unique([nets["bulk"], dummy] + [r.net for r in drawn]):
        if net not in [p for p, _ in ports]:
            ports.append((net, "inout"))
    order = {"A": 0, "H": 1, "D": 2}
    devices.sort(key=lambda dv: (order[dv["name"][1]], int(dv["name"][2:])))
    return {"ports": ports, "devices": devices}
