"""Faults cut into a built cell's GDS

    python tests/cases/builtedit.py bar-conts SRC DST CELL BAR [--keep N]
    python tests/cases/builtedit.py half-width SRC DST CELL DW [--row]
    python tests/cases/builtedit.py moved-unit SRC DST CELL DX

Each reads the GDS that `python -m escra build` wrote, changes one thing and
writes the copy under the cell's own name, so `python -m escra.checks CELL
--gds DST` reads it as the cell.
"""

import argparse
import sys

import klayout.db as db

from pairdraw import LAYERS

ACTIV, GATPOLY, CONT = LAYERS["Activ"], LAYERS["GatPoly"], LAYERS["Cont"]


def _read(src, cell):
    layout = db.Layout()
    layout.read(str(src))
    if not layout.has_cell(cell):
        raise ValueError(f"{src} has no cell {cell}")
    # the amounts below are nm, taken as database units
    if abs(layout.dbu - 0.001) > 1e-12:
        raise ValueError(f"{src} has a database unit of {layout.dbu} um, not 1 nm")
    return layout, layout.cell(cell)


def _replace(cell, layer, region):
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(region)


def moved_unit(src, dst, cell, dx):
    """The first B unit of the bottom row (ABBA, an inner unit) moved dx nm along x;
    the wiring stays where it was drawn."""
    layout, top = _read(src, cell)
    units = sorted(top.each_inst(), key=lambda i: (i.trans.disp.y, i.trans.disp.x))
    units[2].transform(db.Trans(dx, 0))
    layout.write(str(dst))


def bar_conts(src, dst, cell, bar, keep=0):
    """Every Cont of tap bar `bar` (1 the bottom one) removed but `keep`, the middle
    ones kept. A bar is an Activ box of the top cell itself wider than half the
    ring (the ring loops are polygons there), and its Cont are those whose centre
    lies on the bar and off the ring. Returns (bars found, Cont removed, Cont kept)."""
    layout, top = _read(src, cell)
    activ, cont = layout.layer(*ACTIV), layout.layer(*CONT)
    own = list(top.shapes(activ).each())
    ring = db.Region([s.polygon for s in own if not s.is_box()]).merged()
    across = ring.bbox().width() // 2
    bars = sorted((s.box for s in own if s.is_box() and s.box.width() > across), key=lambda b: b.bottom)
    if not 1 <= bar <= len(bars):
        raise ValueError(f"{cell} has {len(bars)} tap bar(s), no bar {bar}")
    box = bars[bar - 1]

    # find the bar's own Cont after flattening, so every Cont is a top shape
    top.flatten(-1, True)

    def on_bar(shape):
        centre = shape.bbox().center()
        return box.contains(centre) and not any(p.inside(centre) for p in ring.each())
    found = sorted((s for s in top.shapes(cont).each() if on_bar(s)), key=lambda s: s.bbox().center().x)
    start = (len(found) - keep) // 2
    kept = found[start:start + keep]
    for s in found[:start] + found[start + keep:]:
        top.shapes(cont).erase(s)
    layout.write(str(dst))
    return len(bars), len(found) - len(kept), len(kept)


def _stretch(cell, activ, poly, outline, stripe, bottom, top):
    """Move the Activ `outline` of one flat device down by `bottom` and up by `top` nm
    (negative: inward), with its gate stripe kept past the Activ as before."""
    act = db.Region(cell.shapes(activ)).merged()
    gates = db.Region(cell.shapes(poly)).merged()
    left, right = outline.left, outline.right
    for edge, grow, overhang, sign in ((outline.bottom, bottom, outline.bottom - stripe.bottom, -1),
                                       (outline.top, top, stripe.top - outline.top, 1)):
        band = db.Box(left, edge, right, edge + sign * grow)
        if grow > 0:
            act += db.Region(band)
            gates += db.Region(db.Box(stripe.left, edge, stripe.right, edge + sign * (grow + overhang)))
        elif grow < 0:
            act -= db.Region(band)
    _replace(cell, activ, act.merged())
    _replace(cell, poly, gates.merged())


def half_dummy_width(src, dst, cell, dw, row=False):
    """The half dummy's gate made dw nm wider (dw < 0: narrower). The half row is the
    `{cell}_half` units, the dummy H their middle one. H alone changes by dw/2 at
    each end, so its gate centre stays on the row (dw must be even). With `row`,
    the `{cell}_half` unit changes at its bottom end, so every device of the half
    row changes alike and the row stays one row. Returns (width before, width
    after) in nm."""
    layout, top = _read(src, cell)
    activ, poly = layout.layer(*ACTIV), layout.layer(*GATPOLY)
    half = sorted((i for i in top.each_inst() if i.cell.name == f"{cell}_half"), key=lambda i: i.trans.disp.x)
    if len(half) % 2 != 1:
        raise ValueError(f"{cell} has {len(half)} {cell}_half unit(s), no middle one")
    unit = half[len(half) // 2]
    trans = db.Trans() if row else unit.trans
    act = db.Region(unit.cell.begin_shapes_rec(activ)).transformed(trans).merged()
    stripe = db.Region(unit.cell.begin_shapes_rec(poly)).transformed(trans).merged()
    gate = (act & stripe).bbox()
    outline = act.bbox()
    if gate.bottom != outline.bottom or gate.top != outline.top:
        raise ValueError(f"the half dummy's gate {gate} does not cross its Activ {outline} along y")
    before = gate.height()

    # the whole row through its unit cell, or H alone in the flat top cell
    if row:
        target = unit.cell
        target.flatten(-1, True)
        _stretch(target, activ, poly, outline, stripe.bbox(), dw, 0)
    else:
        if dw % 2:
            raise ValueError(f"dw = {dw} nm cannot be split evenly over both ends of the gate")
        top.flatten(-1, True)
        _stretch(top, activ, poly, outline, stripe.bbox(), dw // 2, dw // 2)
    layout.write(str(dst))
    return before, before + dw


def run(args):
    if args.what == "bar-conts":
        found, removed, kept = bar_conts(args.src, args.dst, args.cell, args.amount, args.keep)
        print(f"{args.cell}: bar {args.amount} of {found}, {removed} Cont removed, {kept} kept: {args.dst}")
    elif args.what == "half-width":
        before, after = half_dummy_width(args.src, args.dst, args.cell, args.amount, args.row)
        print(f"{args.cell}: half dummy gate {before} nm -> {after} nm: {args.dst}")
    else:
        moved_unit(args.src, args.dst, args.cell, args.amount)
        print(f"{args.cell}: inner unit moved {args.amount} nm: {args.dst}")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="builtedit.py", description="Faults cut into a built cell's GDS.")
    sub = ap.add_subparsers(dest="what", required=True)
    for name, extra in (("bar-conts", "BAR"), ("half-width", "DW"), ("moved-unit", "DX")):
        p = sub.add_parser(name)
        for arg in ("src", "dst", "cell"):
            p.add_argument(arg)
        p.add_argument("amount", type=int, metavar=extra)
        if name == "bar-conts":
            p.add_argument("--keep", type=int, default=0)
        if name == "half-width":
            p.add_argument("--row", action="store_true", help="the whole half row, at its bottom end")
    args = ap.parse_args(argv)
    try:
        return run(args)
    except (ValueError, RuntimeError) as exc:
        print(f"builtedit.py {args.what}: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
