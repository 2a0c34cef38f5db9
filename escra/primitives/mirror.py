"""Cascoded current mirror with ratio"""

import re

from .. import units as units
from . import rows as devrows
from .pair import check_well


def build(layout, top, kit, desc):
    """Draw the mirror: each pattern row is a row of mirror units with its row of
    cascodes above it, column for column; returns the ports and devices."""
    cell = desc["name"]
    nets = desc["nets"]
    sides = nets["sides"]
    pmos = check_well(desc)
    unit = units.mos_unit(layout, kit, f"{cell}_unit", desc["pcell"], desc["w"], desc["l"], cell)
    casc = units.mos_unit(layout, kit, f"{cell}_cascode", desc["pcell"], desc["cascode_w"],
                          desc["cascode_l"], cell)
    letters = sorted(sides)
    dummy = nets["dummy"]

    # tracks: the reference's nets first, then each output side's
    unit_sd = devrows.unique([sides["A"]["mid"], nets["rail"]] + [sides[x]["mid"] for x in letters] + [dummy])
    casc_sd = devrows.unique([n for x in letters for n in (sides[x]["mid"], sides[x]["out"])] + [dummy])
    unit_g = devrows.unique([nets["gate"], dummy])
    casc_g = devrows.unique([nets["cascode_gate"], dummy])

    rows = []
    for pattern in desc["rows"]:
        full = "D" * desc["dummies"] + pattern + "D" * desc["dummies"]
        unit_slots, casc_slots = [], []
        for letter in full:
            if letter == "D":
                off = {"g": dummy, "s": dummy, "d": dummy}
                unit_slots.append((letter, off))
                casc_slots.append((letter, dict(off)))
                continue
            side = sides[letter]
            unit_slots.append((letter, {"g": nets["gate"], "s": nets["rail"], "d": side["mid"]}))
            casc_slots.append((letter, {"g": nets["cascode_gate"], "s": side["mid"], "d": side["out"]}))
        rows.append(devrows.Row(unit, unit_slots, unit_sd, unit_g, "", desc["device"], desc["w"], desc["l"]))
        rows.append(devrows.Row(casc, casc_slots, casc_sd, casc_g, "C", desc["device"],
                                desc["cascode_w"], desc["cascode_l"]))
    drawn, devices = devrows.draw(layout, top, kit, rows, pmos, nets["bulk"], desc["ring"], desc["ring_nets"])

    # ports: bias inputs, each side's output and mid node, then rails
    # a gate that is a side's mid node is that side's diode, so the cell drives it
    mids = [sides[x]["mid"] for x in letters]
    ports = [(net, "out" if net in mids else "in") for net in (nets["gate"], nets["cascode_gate"])]
    for x in letters:
        for key in ("out", "mid"):
            if sides[x][key] not in [p for p, _ in ports]:
                ports.append((sides[x][key], "out"))
    for net in devrows.unique([nets["rail"], nets["bulk"], dummy] + [r.net for r in drawn]):
        if net not in [p for p, _ in ports]:
            ports.append((net, "inout"))

    # order: sides A, B ... then dummies; units before cascodes
    def order(dv):
        letter, suffix, number = re.fullmatch(r"M([A-Z])(C?)(\d+)", dv["name"]).groups()
        return letter == "D", letter, suffix, int(number)

    devices.sort(key=order)
    return {"ports": ports, "devices": devices}
