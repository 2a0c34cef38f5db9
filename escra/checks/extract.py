"""MOS devices, nets and labels of a built GDS"""

import os
from fractions import Fraction

import klayout.db as db

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")
MIM = ("MIM", "Vmim")
FRONT = ("Activ", "GatPoly", "Cont", "pSD", "NWell")
DEVICE_KIND = {"sg13_hv_pmos": "PMOS", "sg13_hv_nmos": "NMOS"}


class CheckError(Exception):
    """A check cannot run: the reason, on one line."""


def read_layout(path, cell):
    """Read the GDS at `path`; returns (layout, top cell). CheckError when the file is
    missing, does not parse, or does not hold `cell` as a top cell."""
    if not os.path.isfile(path):
        raise CheckError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as exc:   # klayout raises RuntimeError for a garbled stream
        raise CheckError(f"GDS {path} does not read: {' '.join(str(exc).split())}")
    tops = [c.name for c in layout.top_cells()]
    if not tops:
        raise CheckError(f"GDS {path} holds no cell")
    if cell not in tops:
        where = "holds it but not as a top cell" if layout.has_cell(cell) else "has no such cell"
        raise CheckError(f"GDS {path} {where} (top cells: {', '.join(sorted(tops))})")
    return layout, layout.cell(cell)


def polygon_moments(poly):
    """(twice the signed area, sum for x, sum for y) of a polygon with holes, exact in
    integers: centroid = (sx / (3 * a2), sy / (3 * a2))."""
    a2 = sx = sy = 0
    contours = [list(poly.each_point_hull())] + [list(poly.each_point_hole(h)) for h in range(poly.holes())]
    for k, pts in enumerate(contours):
        ca = cx = cy = 0
        n = len(pts)
        for i in range(n):
            p, q = pts[i], pts[(i + 1) % n]
            cr = p.x * q.y - q.x * p.y
            ca += cr
            cx += (p.x + q.x) * cr
            cy += (p.y + q.y) * cr
        sign = 1 if ca >= 0 else -1          # orient: hull adds, holes subtract
        if k > 0:
            sign = -sign
        a2 += sign * ca
        sx += sign * cx
        sy += sign * cy
    return a2, sx, sy


class Mos:
    """One extracted MOS device.

    kind     'PMOS' or 'NMOS'
    g, s, d  frozensets of the label names each terminal's net reaches (empty: none)
    a2       twice the gate area (GatPoly & Activ) in dbu^2, an integer
    w2       twice the gate width in dbu, an integer: the length of the gate's
             edges on source/drain diffusion (inside Activ, not on its outline)
    sx, sy   the gate's first moments times 6, integers: centroid = (sx / (3 * a2), sy / (3 * a2))
    yc, xc   gate bounding-box centre in dbu (Fractions), for rows
    """

    def __init__(self, kind, g, s, d, polys, w2):
        self.kind, self.g, self.s, self.d, self.w2 = kind, g, s, d, w2
        a2 = sx = sy = 0
        box = db.Box()
        for p in polys:
            pa, px, py = polygon_moments(p)
            a2, sx, sy = a2 + pa, sx + px, sy + py
            box += p.bbox()
        if a2 <= 0:
            raise CheckError(f"a {kind} device has no gate area")
        self.a2, self.sx, self.sy = a2, sx, sy
        self.xc = Fraction(box.left + box.right, 2)
        self.yc = Fraction(box.bottom + box.top, 2)

    def role(self, desc):
        """(kind, letter) of the one role in desc['roles'] whose gate net and two
        source/drain nets (either order) the device reaches exactly; (None, 'D') for
        an off device on desc['dummy_net'] only; else (None, '?'). A device of
        the other type than the description's takes no role."""
        found = []
        if self.kind != DEVICE_KIND.get(desc["device"]):
            return None, "?"
        if len(self.s) == 1 and len(self.d) == 1:
            for kind, letters in desc["roles"].items():
                for letter, want in letters.items():
                    if self.g == {want["g"]} and self.s | self.d == want["sd"]:
                        found.append((kind, letter))
        if len(found) == 1:
            return found[0]
        dummy = {desc["dummy_net"]}
        if not found and self.g == dummy and self.s == dummy and self.d == dummy:
            return None, "D"
        return None, "?"

    def describe(self):
        def n(names):
            return ",".join(sorted(names)) if names else "unlabelled"
        return f"{self.kind} gate {n(self.g)}, source/drain {n(self.s)}/{n(self.d)}"


class Cap:
    """One MIM capacitor plate.

    top, bottom  frozensets of the label names its top plate (MIM through Vmim)
                 and bottom plate (Metal5 under it) reach
    a2, sx, sy   plate moments as Mos keeps them: centroid = (sx / (3 * a2), sy / (3 * a2))
    perimeter    plate perimeter in dbu
    xc, yc       bounding-box centre in dbu (Fractions), for rows and columns
    """

    def __init__(self, top, bottom, poly):
        self.top, self.bottom = top, bottom
        self.a2, self.sx, self.sy = polygon_moments(poly)
        if self.a2 <= 0:
            raise CheckError("a MIM plate has no area")
        self.perimeter = poly.perimeter()
        box = poly.bbox()
        self.xc = Fraction(box.left + box.right, 2)
        self.yc = Fraction(box.bottom + box.top, 2)

    def role(self, desc):
        """The capacitor letter whose top net this plate reaches, with the bottom
        net below; 'D' for a dummy with both plates on the bottom net; else '?'."""
        bottom = desc["nets"]["bottom"]
        if self.bottom != {bottom}:
            return "?"
        if self.top == {bottom}:
            return "D"
        found = [x for x, net in desc["nets"]["tops"].items() if self.top == {net}]
        return found[0] if len(found) == 1 else "?"

    def describe(self):
        def n(names):
            return ",".join(sorted(names)) if names else "unlabelled"
        return f"MIM top {n(self.top)}, bottom {n(self.bottom)}"


class Extracted:
    """The extraction of one cell: devices, regions (flat, dbu) and net labels.

    devices     list of Mos
    regions     {'Activ', 'GatPoly', 'Cont', 'pSD', 'NWell', 'Metal1', ...: Region}
    dbu_nm      nanometres per database unit
    net_labels(layer_name, region) -> set of label names of the nets whose shapes
                on that conducting layer ('pdiff', 'ndiff', 'GatPoly', 'Metal1', ...)
                interact with `region`
    """

    def __init__(self, path, cell, kit):
        self.path, self.cell = path, cell
        layout, top = read_layout(path, cell)
        self.dbu_nm = layout.dbu * 1000.0
        top.flatten(-1, True)
        self.layout, self.top = layout, top

        def li(name):
            return layout.layer(*kit.layer(name))

        self.regions = {}
        for name in FRONT + METALS + VIAS + MIM:
            self.regions[name] = db.Region(top.begin_shapes_rec(li(name))).merged()

        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.l2n = l2n
        lay = {name: l2n.make_polygon_layer(li(name), name) for name in FRONT + METALS + VIAS + MIM}
        texts = []
        for m in METALS:
            for purpose in (".pin", ".label"):
                if m + purpose in kit.layers:
                    t = l2n.make_text_layer(li(m + purpose), m + purpose)
                    texts.append((m, t))
        activ, poly, cont, psd, nwell = (lay[n] for n in FRONT)
        pact = activ & psd
        nact = activ - psd
        pgate = pact & poly
        ngate = nact & poly
        pdiff = pact - poly
        ndiff = nact - poly
        for name, r in (("pgate", pgate), ("ngate", ngate), ("pdiff", pdiff), ("ndiff", ndiff)):
            l2n.register(r, name)
        self._cond = {"GatPoly": poly, "pdiff": pdiff, "ndiff": ndiff}
        self._cond.update({m: lay[m] for m in METALS})
        self._texts = texts

        l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                            {"SD": pdiff, "G": pgate, "P": poly, "W": nwell})
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"),
                            {"SD": ndiff, "G": ngate, "P": poly})
        # wells and substrate join nothing: a tap ring is tied only through its own Cont and metal
        for r in (poly, pdiff, ndiff, cont, nwell) + tuple(lay[n] for n in METALS + VIAS):
            l2n.connect(r)
        for r in (poly, pdiff, ndiff):
            l2n.connect(r, cont)
        l2n.connect(cont, lay["Metal1"])
        for k, v in enumerate(VIAS):
            l2n.connect(lay[METALS[k]], lay[v])
            l2n.connect(lay[v], lay[METALS[k + 1]])
        # a MIM's top plate is the MIM itself, reached through Vmim; its bottom plate is Metal5
        l2n.connect(lay["MIM"])
        l2n.connect(lay["Vmim"])
        l2n.connect(lay["MIM"], lay["Vmim"])
        l2n.connect(lay["Vmim"], lay["TopMetal1"])
        for m, t in texts:
            l2n.connect(lay[m], t)
        l2n.extract_netlist()
        errors = [e.message for e in l2n.each_log_entry()
                  if e.severity in (db.Severity.Error,)] if hasattr(l2n, "each_log_entry") else []
        if errors:
            raise CheckError("extraction reported: " + "; ".join(errors[:3]))

        circuit = l2n.netlist().circuit_by_name(cell)
        if circuit is None:
            raise CheckError(f"extraction gave no circuit for {cell}")
        self.circuit = circuit
        self._names = {}
        self.devices = []
        gate_area = (self.regions["Activ"] & self.regions["GatPoly"]).merged()
        activ_edges = self.regions["Activ"].edges()
        for dev in circuit.each_device():
            dc = dev.device_class()
            nets = {}
            for t in dc.terminal_definitions():
                nets[t.name] = self.names(dev.net_for_terminal(t.id()))
            shapes = l2n.shapes_of_terminal(dev.terminal_ref(dc.terminal_id("G")))
            term = db.Region()
            for region in shapes.values():
                term += region
            polys = list((term & gate_area).merged().each())
            if not polys:
                raise CheckError(f"a {dc.name} device's gate shapes were not found")
            # the gate's edges on the Activ outline are its ends; the rest face source and drain
            w2 = (db.Region(polys).edges() - activ_edges).length()
            self.devices.append(Mos(dc.name, nets["G"], nets["S"], nets["D"], polys, w2))
        self.caps = self._caps(lay)
        self.gates = (self.regions["Activ"] & self.regions["GatPoly"]).merged()
        self.pgates = (self.regions["Activ"] & self.regions["pSD"] & self.regions["GatPoly"]).merged()

    def _caps(self, lay):
        """Every MIM plate as a Cap: its top net through Vmim, its bottom net on Metal5 under it."""
        caps = []
        for poly in self.regions["MIM"].each():
            probe = poly.bbox().center()
            if not poly.inside(probe):
                raise CheckError(f"the MIM plate at {poly.bbox()} does not hold its own centre; "
                                 f"the plates are read as rectangles")
            top = self.l2n.probe_net(lay["MIM"], probe)
            bottom = self.l2n.probe_net(lay["Metal5"], probe)
            caps.append(Cap(self.names(top), self.names(bottom), poly))
        return caps

    def names(self, net):
        """The label names a net reaches (frozenset, empty when unlabelled or None)."""
        if net is None:
            return frozenset()
        key = net.cluster_id
        if key not in self._names:
            found = set()
            for _, t in self._texts:
                for text in self.l2n.texts_of_net(net, self.l2n.layer_of(t), False).each():
                    found.add(text.string)
            self._names[key] = frozenset(found)
        return self._names[key]

    def net_labels(self, layer, region):
        """Label names of every net whose shapes on `layer` interact with `region`."""
        cond = self._cond[layer]
        found = set()
        for net in self.circuit.each_net():
            shapes = self.l2n.shapes_of_net(net, cond, False)
            if shapes.is_empty():
                continue
            if not shapes.interacting(region).is_empty():
                found |= self.names(net)
        return found

    def nm(self, value_dbu):
        return float(value_dbu) * self.dbu_nm


def fmt_nm(value):
    """A length in nm for a report: whole numbers bare, else two decimals."""
    v = float(value)
    r = round(v)
    if abs(v - r) < 1e-9:
        return str(int(r))
    return f"{v:.2f}"


def fmt_um(value_nm):
    return f"{float(value_nm) / 1000.0:.3f}"
