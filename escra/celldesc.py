"""Cell descriptions: cells/<cell>.toml, read and checked"""

import json
import os
import re

try:
    import tomllib
except ImportError:  # pragma: no cover - every Python here is 3.11 or newer
    tomllib = None

from .errors import EscraError
from .kit import on_grid, parse_um
from .primitives.rows import bar_gaps

PRIMITIVES = ("pair", "mirror", "dac", "caparray", "switch")
RING_TYPES = ("ptap", "ntap", "double", "none")

# device type -> (SG13_dev PCell, kit's tech-parameter prefix)
DEVICES = {
    "sg13_hv_pmos": ("pmosHV", "pmosHV"),
    "sg13_hv_nmos": ("nmosHV", "nmosHV"),
    "cap_cmim": ("cmim", "cmim"),
}
MOS_DEVICES = ("sg13_hv_pmos", "sg13_hv_nmos")

PAIR_NETS = ("a_gate", "a_drain", "b_gate", "b_drain", "source", "bulk", "dummy")
MIRROR_NETS = ("gate", "cascode_gate", "rail", "bulk", "dummy")
LETTER_NETS = ("mid", "out")
# D marks a dummy in every row as built, so a mirror's sides take the other capitals
MIRROR_LETTERS = "ABCEFGHJK"
# a DAC's pattern: A for the reference, the digit k for a unit of bit k
DAC_NETS = ("reference", "rail", "bulk", "dummy", "out_a", "out_b", "bit_node", "code")
DAC_MAX_BITS = 8
# a capacitor array: up to three capacitors, one letter each, and its dummy units
CAP_LETTERS = "ABC"
CAP_DUMMY_RINGS = ("full", "rows")
SWITCH_NETS = ("gate", "drain", "source", "bulk", "dummy")
_CURRENT = re.compile(r"(\d+(?:\.\d+)?)([pnu]?)")
_SI = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}
_NET = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def read_toml(path, cell):
    if not os.path.isfile(path):
        raise EscraError(cell, "description", f"no description at {path}")
    try:
        with open(path, "rb") as fh:
            return tomllib.load(fh)
    except tomllib.TOMLDecodeError as exc:
        raise EscraError(cell, "description", f"{path} does not parse: {exc}")


def pcell_minimum(kit, device, cell):
    """(min W, min L) in um for a device type, from the kit's PCell tech parameters."""
    pcell, prefix = DEVICES[device]
    path = os.path.join(kit.tech, "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
    try:
        with open(path) as fh:
            tp = json.load(fh)["techParams"]
        if device == "cap_cmim":
            side = parse_um(tp[prefix + "_minLW"], cell, "w")
            return side, side
        return (parse_um(tp[prefix + "_minW"], cell, "w"), parse_um(tp[prefix + "_minL"], cell, "l"))
    except (OSError, KeyError, ValueError) as exc:
        raise EscraError(cell, "kit", f"minimum sizes of {pcell} not readable from the kit: {exc}")


def parse_rows(text, cell, letters):
    """'ABBA/BAAB' -> ['ABBA', 'BAAB']: rows of equal length, only the given letters."""
    if not isinstance(text, str) or not text:
        raise EscraError(cell, "pattern", f"pattern {text!r} is empty or not a string")
    rows = text.split("/")
    for row in rows:
        if not row:
            raise EscraError(cell, "pattern", f"pattern {text!r} has an empty row")
        bad = sorted(set(row) - set(letters))
        if bad:
            raise EscraError(cell, "pattern", f"pattern {text!r} holds {''.join(bad)!r}; "
                             f"letters allowed here: {letters}")
    if len({len(r) for r in rows}) != 1:
        raise EscraError(cell, "pattern", f"pattern {text!r} has rows of unequal length")
    return rows


def parse_pattern(text, cell):
    """A pair's pattern: A and B only, in equal numbers."""
    rows = parse_rows(text, cell, "AB")
    na, nb = text.count("A"), text.count("B")
    if na != nb:
        raise EscraError(cell, "pattern", f"pattern {text!r} does not balance: {na} A against {nb} B")
    return rows


def centroid(rows, letter):
    """Centroid (column, row) of a letter's units in pattern coordinates, exact."""
    from fractions import Fraction
    cols = [c for row in rows for c, x in enumerate(row) if x == letter]
    ys = [r for r, row in enumerate(rows) for x in row if x == letter]
    return Fraction(sum(cols), len(cols)), Fraction(sum(ys), len(ys))


def require_centred(rows, letters, cell, noun):
    """Stop unless every letter's centroid is A's, naming the first that is not."""
    ref = centroid(rows, "A")
    for letter in letters:
        here = centroid(rows, letter)
        if here != ref:
            raise EscraError(cell, "pattern", f"{noun} {letter} of pattern {'/'.join(rows)!r} is centred at "
                             f"column {float(here[0]):g}, row {float(here[1]):g}; A at "
                             f"column {float(ref[0]):g}, row {float(ref[1]):g}")


def size(value, cell, param, minimum):
    um = parse_um(value, cell, param)
    if um <= 0:
        raise EscraError(cell, param, f"size {value!r} is not positive")
    if not on_grid(um):
        raise EscraError(cell, param, f"size {value!r} is off the 5 nm grid")
    if um < minimum - 1e-9:
        raise EscraError(cell, param, f"size {value!r} is below the PCell minimum {minimum:g}u")
    return um


def net_name(value, cell, param):
    if not isinstance(value, str) or not _NET.fullmatch(value):
        raise EscraError(cell, param, f"net {value!r} missing or not a plain name")
    return value


def device_size(table, cell, prefix, wmin, lmin):
    if "w" not in table or "l" not in table:
        raise EscraError(cell, f"{prefix}.w" if "w" not in table else f"{prefix}.l", "size missing")
    return size(table["w"], cell, f"{prefix}.w", wmin), size(table["l"], cell, f"{prefix}.l", lmin)


def load(path, kit, cell=None):
    """Read and check a description; returns a plain dict the primitives use."""
    cell = cell or os.path.splitext(os.path.basename(path))[0]
    d = read_toml(path, cell)
    name = d.get("name", cell)
    if name != cell:
        raise EscraError(cell, "name", f"description names the cell {name!r}, its file {cell!r}")
    prim = d.get("primitive")
    if prim not in PRIMITIVES:
        raise EscraError(cell, "primitive", f"unknown primitive {prim!r} (known: {', '.join(PRIMITIVES)})")
    dev = d.get("device", {})
    dtype = dev.get("type")
    if dtype not in DEVICES:
        raise EscraError(cell, "device.type", f"unknown device {dtype!r} (known: {', '.join(DEVICES)})")
    if (prim == "caparray") != (dtype == "cap_cmim"):
        want = "cap_cmim" if prim == "caparray" else " or ".join(MOS_DEVICES)
        raise EscraError(cell, "device.type", f"a {prim} is drawn from {want}, not {dtype}")
    wmin, lmin = pcell_minimum(kit, dtype, cell)
    w, l = device_size(dev, cell, "device", wmin, lmin)
    arr = d.get("array", {})
    if prim == "caparray":
        return _caparray(d, cell, w, l)
    if prim == "switch":
        rows = ["A"]
    elif prim == "pair":
        rows = parse_pattern(arr.get("pattern"), cell)
    elif prim == "dac":
        bits = arr.get("bits")
        if not isinstance(bits, int) or isinstance(bits, bool) or not 1 <= bits <= DAC_MAX_BITS:
            raise EscraError(cell, "bits", f"bits = {bits!r}; a DAC has 1 to {DAC_MAX_BITS} bits")
        rows = parse_rows(arr.get("pattern"), cell, "A" + "".join(str(k) for k in range(bits)))
    else:
        rows = parse_rows(arr.get("pattern"), cell, MIRROR_LETTERS)
    dummies = arr.get("dummies")
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 1:
        raise EscraError(cell, "dummies", f"dummies = {dummies!r}; every row end needs at least 1")
    ring = d.get("ring", {})
    rtype = ring.get("type")
    if rtype not in RING_TYPES:
        raise EscraError(cell, "ring.type", f"unknown ring type {rtype!r} (known: {', '.join(RING_TYPES)})")
    ring_nets = {}
    for kind in {"ptap": ("ptap",), "ntap": ("ntap",), "double": ("ntap", "ptap"), "none": ()}[rtype]:
        ring_nets[kind] = net_name(ring.get(kind), cell, f"ring.{kind}")
    bars = ring.get("bars", 0)
    if not isinstance(bars, int) or isinstance(bars, bool) or bars < 0:
        raise EscraError(cell, "ring.bars", f"bars = {bars!r} is not a count of tap bars")
    well = "ntap" if dtype == "sg13_hv_pmos" else "ptap"
    if bars and prim != "dac":
        raise EscraError(cell, "ring.bars", f"tap bars are drawn by the dac primitive only, not by {prim}")
    if bars and well not in ring_nets:
        raise EscraError(cell, "ring.bars", f"tap bars join the {well} ring, and ring {rtype!r} has none")
    nets = d.get("nets", {})
    desc = {
        "name": cell, "primitive": prim, "device": dtype, "pcell": DEVICES[dtype][0],
        "w": w, "l": l, "rows": rows, "dummies": dummies,
        "ring": rtype, "ring_nets": ring_nets, "ring_bars": {well: bars} if bars else {},
    }
    if prim == "switch":
        desc.update(_switch(d, nets, cell, w, wmin))
    elif prim == "pair":
        desc["nets"] = {k: net_name(nets.get(k), cell, f"nets.{k}") for k in PAIR_NETS}
        n = desc["nets"]
        desc["device_rows"] = [{"kind": "unit", "letters": r} for r in rows]
        desc["roles"] = {"unit": {
            "A": {"g": n["a_gate"], "sd": frozenset((n["a_drain"], n["source"]))},
            "B": {"g": n["b_gate"], "sd": frozenset((n["b_drain"], n["source"]))},
        }}
    elif prim == "dac":
        desc.update(_dac(d, nets, rows, cell, wmin, lmin))
    else:
        desc.update(_mirror(d, nets, rows, cell, wmin, lmin))
    desc["dummy_net"] = desc["nets"]["dummy"]
    return desc


def _mirror(d, nets, rows, cell, wmin, lmin):
    """The mirror's own keys: cascode size, nets per side, rows as built, roles."""
    casc = d.get("cascode")
    if not isinstance(casc, dict):
        raise EscraError(cell, "cascode", "the [cascode] table with w and l is missing")
    cw, cl = device_size(casc, cell, "cascode", wmin, lmin)
    common = {k: net_name(nets.get(k), cell, f"nets.{k}") for k in MIRROR_NETS}
    used = sorted(set("".join(rows)))
    declared = sorted(k for k in nets if isinstance(nets[k], dict))
    if "A" not in used:
        raise EscraError(cell, "pattern", f"pattern {'/'.join(rows)!r} has no A: the reference side is missing")
    if len(used) < 2:
        raise EscraError(cell, "pattern", f"pattern {'/'.join(rows)!r} has no output side beside A")
    for letter in declared:
        if letter not in used:
            raise EscraError(cell, f"nets.{letter}", f"side {letter} has no units in pattern {'/'.join(rows)!r}")
    sides = {}
    for letter in used:
        table = nets.get(letter)
        if not isinstance(table, dict):
            raise EscraError(cell, f"nets.{letter}", f"side {letter} of the pattern has no [nets.{letter}] table")
        sides[letter] = {k: net_name(table.get(k), cell, f"nets.{letter}.{k}") for k in LETTER_NETS}
    mids = [s["mid"] for s in sides.values()]
    if len(set(mids)) != len(mids) or common["rail"] in mids:
        raise EscraError(cell, "nets", f"every side needs a mid net of its own, apart from the rail: {mids}")
    require_centred(rows, used, cell, "side")
    device_rows = []
    for r in rows:
        device_rows.append({"kind": "unit", "letters": r})
        device_rows.append({"kind": "cascode", "letters": r})
    roles = {
        "unit": {x: {"g": common["gate"], "sd": frozenset((common["rail"], s["mid"]))} for x, s in sides.items()},
        "cascode": {x: {"g": common["cascode_gate"], "sd": frozenset((s["mid"], s["out"]))}
                    for x, s in sides.items()},
    }
    nets_out = dict(common)
    nets_out["sides"] = sides
    return {"cascode_w": cw, "cascode_l": cl, "nets": nets_out, "device_rows": device_rows, "roles": roles}


def _dac(d, nets, rows, cell, wmin, lmin):
    """The DAC's own keys: bit counts, switch size, nets, rows as built, roles."""
    bits = d["array"]["bits"]
    pattern = "/".join(rows)
    current = d["array"].get("unit_current")
    m = _CURRENT.fullmatch(current) if isinstance(current, str) else None
    amps = float(m.group(1)) * _SI[m.group(2)] if m else 0.0
    if not 0 < amps < 1e-3:
        raise EscraError(cell, "unit_current", f"unit current {current!r} is not a positive current "
                         f"under 1 mA such as \"2n\"")

    # every bit k holds 2^k units, and the reference at least one
    for k in range(bits):
        have = pattern.count(str(k))
        if have != 2 ** k:
            raise EscraError(cell, "pattern", f"bit {k} has {have} units in pattern {pattern!r}; "
                             f"a {bits}-bit DAC needs {2 ** k}")
    if "A" not in pattern:
        raise EscraError(cell, "pattern", f"pattern {pattern!r} has no A: the reference is missing")
    require_centred(rows, [str(k) for k in range(bits)], cell, "bit")

    sw = d.get("switch")
    if not isinstance(sw, dict):
        raise EscraError(cell, "switch", "the [switch] table with w and l is missing")
    sw_w, sw_l = device_size(sw, cell, "switch", wmin, lmin)
    n = {k: net_name(nets.get(k), cell, f"nets.{k}") for k in DAC_NETS}
    node = [f"{n['bit_node']}{k}" for k in range(bits)]
    to_a = [f"{n['code']}{k}b" for k in range(bits)]
    to_b = [f"{n['code']}{k}" for k in range(bits)]
    taken = [n[k] for k in DAC_NETS if k not in ("bit_node", "code")]
    clash = sorted(set(taken) & set(node + to_a + to_b))
    if clash or n["reference"] in (n["rail"], n["out_a"], n["out_b"]) or n["out_a"] == n["out_b"]:
        raise EscraError(cell, "nets", f"nets clash: {clash or [n['reference'], n['out_a'], n['out_b']]}")

    letters = "".join(str(k) for k in range(bits))
    bars = d.get("ring", {}).get("bars", 0)
    try:
        bar_gaps(len(rows), bars)
    except ValueError as exc:
        raise EscraError(cell, "ring.bars", f"bars = {bars}: {exc}")

    device_rows = [{"kind": "unit", "letters": r} for r in rows]
    device_rows += [{"kind": "switch_a", "letters": letters}, {"kind": "switch_b", "letters": letters}]
    roles = {
        "unit": {"A": {"g": n["reference"], "sd": frozenset((n["rail"], n["reference"]))}},
        "switch_a": {}, "switch_b": {},
    }
    for k in range(bits):
        roles["unit"][str(k)] = {"g": n["reference"], "sd": frozenset((n["rail"], node[k]))}
        roles["switch_a"][str(k)] = {"g": to_a[k], "sd": frozenset((node[k], n["out_a"]))}
        roles["switch_b"][str(k)] = {"g": to_b[k], "sd": frozenset((node[k], n["out_b"]))}
    nets_out = dict(n)
    nets_out.update({"nodes": node, "gates_a": to_a, "gates_b": to_b})
    return {"bits": bits, "unit_current": amps, "switch_w": sw_w, "switch_l": sw_l, "nets": nets_out,
            "device_rows": device_rows, "roles": roles, "matched_kinds": ("unit",)}


def _switch(d, nets, cell, w, wmin):
    """The switch's own keys: nets, the optional half-size dummy, rows as built, roles."""
    n = {k: net_name(nets.get(k), cell, f"nets.{k}") for k in SWITCH_NETS}
    if n["drain"] == n["source"]:
        raise EscraError(cell, "nets", f"drain and source are both {n['drain']!r}")
    if n["gate"] == n["source"]:
        raise EscraError(cell, "nets.gate", f"gate {n['gate']!r} is also the source")
    # a lone device may be a diode, a switch with a half dummy may not
    if n["gate"] == n["drain"] and d.get("half_dummy") is not None:
        raise EscraError(cell, "nets.gate", f"gate {n['gate']!r} is also the drain of a switch")
    device_rows = [{"kind": "switch", "letters": "A"}]
    roles = {"switch": {"A": {"g": n["gate"], "sd": frozenset((n["drain"], n["source"]))}}}
    out = {"nets": n, "device_rows": device_rows, "roles": roles, "matched_kinds": (), "half": None}
    half = d.get("half_dummy")
    if half is None:
        return out
    if not isinstance(half, dict):
        raise EscraError(cell, "half_dummy", "half_dummy must be a table with side and gate")
    side = half.get("side")
    if side not in ("drain", "source"):
        raise EscraError(cell, "half_dummy.side", f"side {side!r}: the dummy sits on the drain or the source")
    gate = net_name(half.get("gate"), cell, "half_dummy.gate")
    if gate in (n["gate"], n["drain"], n["source"]):
        raise EscraError(cell, "half_dummy.gate", f"the dummy's gate {gate!r} must be the inverse clock, "
                         f"a net of its own")
    half_w = w / 2
    if not on_grid(half_w):
        raise EscraError(cell, "device.w", f"half of w ({half_w:g}u) is off the 5 nm grid")
    if half_w < wmin - 1e-9:
        raise EscraError(cell, "device.w", f"half of w ({half_w:g}u) is below the PCell minimum {wmin:g}u")
    sample = n[side]
    device_rows.append({"kind": "half", "letters": "H"})
    roles["half"] = {"H": {"g": gate, "sd": frozenset((sample,))}}
    out["half"] = {"side": side, "net": sample, "gate": gate, "w": half_w}
    return out


def _caparray(d, cell, w, l):
    """A capacitor array's description: one letter a capacitor, every row alike."""
    arr = d.get("array", {})
    rows = parse_rows(arr.get("pattern"), cell, CAP_LETTERS)
    pattern = "/".join(rows)
    if len(set(rows)) != 1:
        raise EscraError(cell, "pattern", f"pattern {pattern!r} has unlike rows; each column holds one "
                         f"capacitor, so every row must be the same")
    letters = sorted(set(rows[0]))
    if "A" not in letters:
        raise EscraError(cell, "pattern", f"pattern {pattern!r} has no A")
    dummies = arr.get("dummies")
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 1:
        raise EscraError(cell, "dummies", f"dummies = {dummies!r}; the array needs at least 1 ring of dummy units")
    dummy_ring = arr.get("dummy_ring")
    if dummy_ring not in CAP_DUMMY_RINGS:
        raise EscraError(cell, "dummy_ring", f"dummy_ring = {dummy_ring!r} (known: {', '.join(CAP_DUMMY_RINGS)})")

    # the centroid of every capacitor on A's
    require_centred(rows, letters, cell, "capacitor")
    from .primitives.caparray import runs
    split = [x for x in letters if len(runs(rows[0], x)) > 1]
    if len(split) > 2:
        raise EscraError(cell, "pattern", f"pattern {pattern!r} splits {', '.join(split)} into apart "
                         f"columns; only two capacitors can be joined, by a bar below and one above")

    # nets and unit counts, one table a capacitor
    nets = d.get("nets", {})
    bottom = net_name(nets.get("bottom"), cell, "nets.bottom")
    declared = sorted(k for k in nets if isinstance(nets[k], dict))
    for letter in declared:
        if letter not in CAP_LETTERS:
            raise EscraError(cell, f"nets.{letter}", f"capacitor {letter!r} is not a letter of "
                             f"{CAP_LETTERS!r}")
        if letter not in letters:
            raise EscraError(cell, f"nets.{letter}", f"capacitor {letter} has no units in pattern {pattern!r}")
    tops, units = {}, {}
    for letter in letters:
        table = nets.get(letter)
        if not isinstance(table, dict):
            raise EscraError(cell, f"nets.{letter}", f"capacitor {letter} of the pattern has no [nets.{letter}] table")
        tops[letter] = net_name(table.get("top"), cell, f"nets.{letter}.top")
        count = table.get("units")
        have = pattern.count(letter)
        if not isinstance(count, int) or isinstance(count, bool) or count != have:
            raise EscraError(cell, f"nets.{letter}.units", f"units = {count!r}, but pattern {pattern!r} "
                             f"holds {have} units of {letter}")
        units[letter] = count
    if len(set(tops.values())) != len(tops) or bottom in tops.values():
        raise EscraError(cell, "nets", f"every capacitor needs a top net of its own, apart from the bottom "
                         f"net {bottom!r}: {tops}")

    ring = d.get("ring", {})
    rtype = ring.get("type")
    if rtype not in ("ptap", "none"):
        raise EscraError(cell, "ring.type", f"ring type {rtype!r}: a capacitor array takes a ptap ring or none")
    ring_nets = {}
    if rtype == "ptap":
        ring_nets["ptap"] = net_name(ring.get("ptap"), cell, "ring.ptap")
        if ring_nets["ptap"] != bottom:
            raise EscraError(cell, "ring.ptap", f"the ptap ring ties to the bottom plates, so its net must "
                             f"be {bottom!r}, not {ring_nets['ptap']!r}")
    if ring.get("bars", 0):
        raise EscraError(cell, "ring.bars", "tap bars are drawn by the dac primitive only, not by caparray")
    return {
        "name": cell, "primitive": "caparray", "device": "cap_cmim", "pcell": "cmim", "w": w, "l": l,
        "rows": rows, "letters": letters, "units": units, "dummies": dummies, "dummy_ring": dummy_ring,
        "ring": rtype, "ring_nets": ring_nets, "ring_bars": {},
        "nets": {"bottom": bottom, "tops": tops}, "dummy_net": bottom,
    }
