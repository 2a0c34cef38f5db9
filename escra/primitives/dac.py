"""Binary-weighted current DAC"""

from .. import units as units
from . import rows as devrows
from .pair import check_well


def build(layout, top, kit, desc):
    """Draw the DAC: the unit rows of the pattern, then a row of switches to
    out_a and a row to out_b, one switch a bit in each; returns the ports and
    devices.

    Bit k's units share the node b<k>. Its switch to out_a takes the gate
    d<k>b and its switch to out_b the gate d<k>, so with d<k> high the bit's
    current leaves by out_a.
    """
    cell = desc["name"]
    nets = desc["nets"]
    pmos = check_well(desc)
    bits = desc["bits"]
    unit = units.mos_unit(layout, kit, f"{cell}_unit", desc["pcell"], desc["w"], desc["l"], cell)
    switch = units.mos_unit(layout, kit, f"{cell}_switch", desc["pcell"], desc["switch_w"],
                            desc["switch_l"], cell)
    ref, rail, dummy = nets["reference"], nets["rail"], nets["dummy"]
    off = {"g": dummy, "s": dummy, "d": dummy}
    ends = "D" * desc["dummies"]

    # unit rows: every row gets the same tracks, so every row has the same pitch
    unit_sd = devrows.unique([rail, ref] + nets["nodes"] + [dummy])
    unit_g = devrows.unique([ref, dummy])
    rows = []
    for pattern in desc["rows"]:
        slots = []
        for letter in ends + pattern + ends:
            if letter == "D":
                slots.append((letter, dict(off)))
            elif letter == "A":
                slots.append((letter, {"g": ref, "s": rail, "d": ref}))
            else:
                slots.append((letter, {"g": ref, "s": rail, "d": nets["nodes"][int(letter)]}))
        rows.append(devrows.Row(unit, slots, unit_sd, unit_g, "", desc["device"], desc["w"], desc["l"]))

    # switch rows, bit 0 on the left
    for side, gates, out in (("A", nets["gates_a"], nets["out_a"]), ("B", nets["gates_b"], nets["out_b"])):
        slots = [("D", dict(off)) for _ in ends]
        for k in range(bits):
            slots.append((str(k), {"g": gates[k], "s": nets["nodes"][k], "d": out}))
        slots += [("D", dict(off)) for _ in ends]
        sd = devrows.unique(nets["nodes"] + [out, dummy])
        g = devrows.unique(list(gates) + [dummy])
        rows.append(devrows.Row(switch, slots, sd, g, "S" + side, desc["device"],
                                desc["switch_w"], desc["switch_l"]))
    bars = sum(desc["ring_bars"].values())
    bars_at = devrows.bar_gaps(len(desc["rows"]), bars) if bars else ()
    drawn, devices = devrows.draw(layout, top, kit, rows, pmos, nets["bulk"], desc["ring"], desc["ring_nets"],
                                  bars_at)

    # ports: reference, code, outputs, bit nodes, rails
    ports = [(ref, "in")] + [(x, "in") for x in nets["gates_b"]] + [(x, "in") for x in nets["gates_a"]]
    ports += [(nets["out_a"], "out"), (nets["out_b"], "out")] + [(x, "out") for x in nets["nodes"]]
    for net in devrows.unique([rail, nets["bulk"], dummy] + [r.net for r in drawn]):
        if net not in [p for p, _ in ports]:
            ports.append((net, "inout"))
    return {"ports": ports, "devices": _named(devices)}


def _named(devices):
    """Reference MR<n>, bit k's units MU<k>_<n>, switches MSA<k> and MSB<k>,
    dummies MD<n>, in that order."""
    count = {}
    named = []
    for dv in devices:
        letter, rest = dv["name"][1], dv["name"][2:]
        switch_side = rest[1] if rest.startswith("S") else None
        if letter == "D":
            group, stem = (3, 0), "MD"
        elif switch_side:
            group, stem = (2, switch_side), f"MS{switch_side}{letter}"
        elif letter == "A":
            group, stem = (0, 0), "MR"
        else:
            group, stem = (1, int(letter)), f"MU{letter}_"
        if switch_side and letter != "D":
            name = stem
        else:
            count[stem] = count.get(stem, 0) + 1
            name = f"{stem}{count[stem]}"
        named.append((group, count.get(stem, 0), dict(dv, name=name)))
    named.sort(key=lambda item: (item[0], item[1]))
    return [dv for _, _, dv in named]
