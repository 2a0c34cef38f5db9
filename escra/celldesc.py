"""A cell's description, cells/<cell>.toml: read, checked, and handed to its primitive.

Every fault in a description stops with an EscraError naming the cell and the
parameter (the command line prints it on one line and exits 2).
"""

import json
import os
import re

try:
    import tomllib
except ImportError:  # pragma: no cover - every Python here is 3.11 or newer
    tomllib = None

from .errors import EscraError
from .kit import on_grid, parse_um

PRIMITIVES = ("pair",)
RING_TYPES = ("ptap", "ntap", "double", "none")

# device type -> (SG13_dev PCell, kit's tech-parameter prefix)
DEVICES = {
    "sg13_hv_pmos": ("pmosHV", "pmosHV"),
    "sg13_hv_nmos": ("nmosHV", "nmosHV"),
}

PAIR_NETS = ("a_gate", "a_drain", "b_gate", "b_drain", "source", "bulk", "dummy")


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
        return (parse_um(tp[prefix + "_minW"], cell, "w"), parse_um(tp[prefix + "_minL"], cell, "l"))
    except (OSError, KeyError, ValueError) as exc:
        raise EscraError(cell, "kit", f"minimum sizes of {pcell} not readable from the kit: {exc}")


def parse_pattern(text, cell):
    """'ABBA/BAAB' -> ['ABBA', 'BAAB']; the letters must be A and B, in equal numbers."""
    if not isinstance(text, str) or not text:
        raise EscraError(cell, "pattern", f"pattern {text!r} is empty or not a string")
    rows = text.split("/")
    for row in rows:
        if not row:
            raise EscraError(cell, "pattern", f"pattern {text!r} has an empty row")
        bad = sorted(set(row) - set("AB"))
        if bad:
            raise EscraError(cell, "pattern", f"pattern {text!r} holds {''.join(bad)!r}; a pair uses A and B only")
    if len({len(r) for r in rows}) != 1:
        raise EscraError(cell, "pattern", f"pattern {text!r} has rows of unequal length")
    na, nb = text.count("A"), text.count("B")
    if na != nb:
        raise EscraError(cell, "pattern", f"pattern {text!r} does not balance: {na} A against {nb} B")
    return rows


def size(value, cell, param, minimum):
    um = parse_um(value, cell, param)
    if um <= 0:
        raise EscraError(cell, param, f"size {value!r} is not positive")
    if not on_grid(um):
        raise EscraError(cell, param, f"size {value!r} is off the 5 nm grid")
    if um < minimum - 1e-9:
        raise EscraError(cell, param, f"size {value!r} is below the PCell minimum {minimum:g}u")
    return um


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
    wmin, lmin = pcell_minimum(kit, dtype, cell)
    if "w" not in dev or "l" not in dev:
        raise EscraError(cell, "device.w" if "w" not in dev else "device.l", "size missing")
    w = size(dev["w"], cell, "device.w", wmin)
    l = size(dev["l"], cell, "device.l", lmin)
    arr = d.get("array", {})
    rows = parse_pattern(arr.get("pattern"), cell)
    dummies = arr.get("dummies")
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 1:
        raise EscraError(cell, "dummies", f"dummies = {dummies!r}; every row end needs at least 1")
    ring = d.get("ring", {})
    rtype = ring.get("type")
    if rtype not in RING_TYPES:
        raise EscraError(cell, "ring.type", f"unknown ring type {rtype!r} (known: {', '.join(RING_TYPES)})")
    ring_nets = {}
    for kind in {"ptap": ("ptap",), "ntap": ("ntap",), "double": ("ntap", "ptap"), "none": ()}[rtype]:
        net = ring.get(kind)
        if not isinstance(net, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", net):
            raise EscraError(cell, f"ring.{kind}", f"ring net {net!r} missing or not a plain name")
        ring_nets[kind] = net
    nets = d.get("nets", {})
    for key in PAIR_NETS:
        net = nets.get(key)
        if not isinstance(net, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", net):
            raise EscraError(cell, f"nets.{key}", f"net {net!r} missing or not a plain name")
    return {
        "name": cell, "primitive": prim, "device": dtype, "pcell": DEVICES[dtype][0],
        "w": w, "l": l, "rows": rows, "dummies": dummies,
        "ring": rtype, "ring_nets": ring_nets, "nets": {k: nets[k] for k in PAIR_NETS},
    }
