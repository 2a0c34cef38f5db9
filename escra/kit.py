"""Kit access: the IHP SG13G2 kit path, its layer table and the few rules ESCRA spaces by.

Pure Python: runs inside ``klayout -zz -r`` and under $PYTHON_EXE.

The layer table is read from the kit itself: metals, vias, their pin and label
purposes from ``libs.tech/klayout/tech/sg13g2.map`` (the stream map), and the
front-end layers the map does not carry (Activ, GatPoly, Cont, NWell, pSD,
ThickGateOx, MIM ...) from the kit's layer properties ``sg13g2.lyp``.
"""

import os
import re

from .errors import EscraError

KIT_NAME = "ihp-sg13g2"
GRID_UM = 0.005          # manufacturing grid
DBU_UM = 0.001           # database unit of every layout ESCRA writes

# Rules ESCRA spaces by (um), from the kit's SG13G2 layout rules; the kit's
# KLayout DRC deck stays the judge. Names follow the rule names of the kit.
RULES = {
    "Cnt_a": 0.16,      # Cont size
    "Cnt_d": 0.07,      # GatPoly enclosure of Cont
    "Cnt_f": 0.11,      # Cont on GatPoly to Activ space
    "V1_a": 0.19,       # Via1..Via4 size
    "V1_c1": 0.05,      # metal end enclosure of a via
}

# Front-end layers taken from the .lyp by name (purpose "drawing").
_LYP_LAYERS = ("Activ", "GatPoly", "Cont", "NWell", "pSD", "nSD", "ThickGateOx",
               "Substrate", "nBuLay", "MIM", "Vmim", "SalBlock", "PolyRes",
               "EXTBlock", "TEXT", "HeatTrans", "HeatRes")


def default_kit_path():
    root = os.environ.get("PDK_ROOT", "")
    return os.path.join(root, KIT_NAME) if root else ""


def on_grid(value_um):
    """True when value_um lies on the 5 nm grid (exact in integer nm)."""
    nm = value_um * 1000.0
    return abs(nm - round(nm)) < 1e-6 and round(nm) % 5 == 0


def parse_um(text, cell, param):
    """'2u', '2.5u', '500n', '2' (um) -> float um; EscraError on anything else."""
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        return float(text)
    if not isinstance(text, str):
        raise EscraError(cell, param, f"size {text!r} is not a string such as \"2u\"")
    m = re.fullmatch(r"\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*([unm]?)\s*", text)
    if not m:
        raise EscraError(cell, param, f"size {text!r} does not parse (write e.g. \"2u\")")
    value = float(m.group(1))
    scale = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}[m.group(2)]
    return value * scale


def um_str(value_um):
    """A size as the kit's PCells want it: a string with the unit, e.g. '2.5u'."""
    nm = int(round(value_um * 1000.0))
    whole, frac = divmod(nm, 1000)
    if frac == 0:
        return f"{whole}u"
    return f"{whole}.{frac:03d}".rstrip("0") + "u"


class Kit:
    """The kit at a path: checked, with its layer table."""

    def __init__(self, path=None, cell="-"):
        path = path if path else default_kit_path()
        self.cell = cell
        if not path:
            raise EscraError(cell, "kit", "no kit path given and PDK_ROOT is not set")
        norm = os.path.normpath(path)
        if os.path.basename(norm) != KIT_NAME:
            raise EscraError(cell, "kit", f"kit path {path!r} is not an {KIT_NAME} kit")
        self.path = norm
        self.tech = os.path.join(norm, "libs.tech", "klayout")
        self.map_file = os.path.join(self.tech, "tech", "sg13g2.map")
        self.lyp_file = os.path.join(self.tech, "tech", "sg13g2.lyp")
        for f in (self.map_file, self.lyp_file):
            if not os.path.isfile(f):
                raise EscraError(cell, "kit", f"kit path {path!r} lacks {os.path.relpath(f, norm)}")
        self.layers = {}
        self._read_map()
        self._read_lyp()
        for need in ("Activ", "GatPoly", "Cont", "NWell", "pSD", "ThickGateOx",
                     "Metal1", "Via1", "Metal2", "Via2", "Metal3"):
            if need not in self.layers:
                raise EscraError(cell, "kit", f"layer {need} not found in the kit's layer table")

    def _read_map(self):
        with open(self.map_file) as fh:
            for line in fh:
                parts = line.split()
                if len(parts) != 4 or line.startswith("#"):
                    continue
                name, purposes, num, dtype = parts
                if not (num.isdigit() and dtype.isdigit()):
                    continue
                num, dtype = int(num), int(dtype)
                if name == "NAME" and purposes.endswith("/PIN"):
                    # label text of a metal's pins: NAME  Metal1/PIN  8 25
                    self.layers.setdefault(purposes[:-4] + ".label", (num, dtype))
                    continue
                kinds = purposes.split(",")
                if "NET" in kinds or purposes == "PIN" or "VIA" in kinds:
                    self.layers.setdefault(name, (num, dtype))
                if kinds == ["PIN", "LEFPIN"]:
                    self.layers.setdefault(name + ".pin", (num, dtype))

    def _read_lyp(self):
        with open(self.lyp_file) as fh:
            text = fh.read()
        # each <properties> block names a layer; take its <name> and <source>
        for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
            nm = re.search(r"<name>([^<.]+)\.drawing</name>", block)
            src = re.search(r"<source>(\d+)/(\d+)(?:@\d+)?</source>", block)
            if not (nm and src):
                continue
            name, num, dtype = nm.group(1), src.group(1), src.group(2)
            if name in _LYP_LAYERS:
                self.layers.setdefault(name, (int(num), int(dtype)))

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise EscraError(self.cell, "layer", f"layer {name} is not in the kit's layer table")
