"""rings: every declared guard ring is closed, holds the array and is tied to its net.

Tap diffusion, as built:
  ntap  Activ without pSD, inside NWell, crossed by no GatPoly
  ptap  Activ under pSD, outside NWell, crossed by no GatPoly

For each ring the description declares ('ntap', 'ptap', both for 'double'):
  - the tap diffusion of that kind is one polygon with exactly one hole, or
    with 1 + N holes where the description declares N tap bars across it;
  - its Metal1 (Metal1 over that diffusion's footprint, the diffusion with
    gaps up to 2 um bridged) is also one polygon with as many holes;
  - the hole holds every MOS gate (Activ & GatPoly) of the cell; for 'double'
    the ptap ring's hole also holds the ntap ring;
  - Cont joins diffusion and Metal1 (a Cont inside both) on each of the four
    sides (the bands between the ring's outer box and its hole's box, corners
    not counted) and on each declared bar (the loop's diffusion inside the box
    of its holes, one piece a bar, counted from the bottom);
  - the ring's net, through Cont, Metal1 and the vias (wells and substrate not
    counted), reaches a label of ring_nets[kind] and no label of another net;
  - ntap only: the NWell under the ring also holds every PMOS gate, so the ring
    ties the devices' well.
A declared ring not found fails; ring = 'none' is not applicable.
"""

import klayout.db as db

NAME = "rings"
CLOSE_NM = 1000     # the diffusion footprint Metal1 is taken over bridges gaps up to 2 um


def tap_regions(ext):
    r = ext.regions
    nact = r["Activ"] - r["pSD"]
    pact = r["Activ"] & r["pSD"]
    ntap = (nact & r["NWell"]).merged().not_overlapping(r["GatPoly"])
    ptap = (pact - r["NWell"]).merged().not_overlapping(r["GatPoly"])
    return {"ntap": ntap, "ptap": ptap}


def _loop(region, bars=0):
    """(polygon, None) when the region is one polygon with 1 + bars holes, else (None, why)."""
    polys = list(region.merged().each())
    if not polys:
        return None, "absent"
    holes = [p.holes() for p in polys]
    if len(polys) == 1:
        if holes[0] == 1 + bars:
            return polys[0], None
        if holes[0] == 0:
            return None, "open (no hole)"
        want = "a loop has one" if not bars else f"a loop with {bars} bar(s) has {1 + bars}"
        return None, f"one polygon with {holes[0]} holes ({want})"
    closed = sum(1 for h in holes if h >= 1)
    return None, f"in {len(polys)} pieces ({closed} with a hole); a ring is one closed loop"


def _hole(poly):
    """Every hole of the loop as one region."""
    region = db.Region()
    for h in range(poly.holes()):
        region.insert(db.Polygon(list(poly.each_point_hole(h))))
    return region.merged()


def _sides(poly, conts):
    """Cont count in each side band of a loop (corners excluded): bottom, top, left, right."""
    outer = poly.bbox()
    inner = _hole(poly).bbox()
    bands = {
        "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "top": db.Box(inner.left, inner.top, inner.right, outer.top),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }
    counts = {}
    for side, band in bands.items():
        counts[side] = 0 if band.empty() else sum(
            1 for c in conts.each() if band.contains(c.bbox().center()))
    return counts


def _bars(poly, conts):
    """Cont count on each bar of a loop, bottom first: the loop inside the box of its
    holes, one count a piece."""
    pieces = (db.Region(poly) & db.Region(_hole(poly).bbox())).merged()
    counts = []
    for piece in sorted(pieces.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)):
        counts.append(sum(1 for c in conts.each() if piece.inside(c.bbox().center())))
    return counts


def check_ring(ext, kind, net, taps, gates, bars=0):
    """(problems, figures) of one declared ring, with `bars` tap bars across it."""
    diff = taps[kind]
    r = ext.regions
    if diff.is_empty():
        where = "inside NWell" if kind == "ntap" else "outside NWell"
        under = "without pSD" if kind == "ntap" else "under pSD"
        return [f"declared {kind} ring not found (no Activ {under} {where})"], []
    problems, figs = [], []
    loop, why = _loop(diff, bars)
    if loop is None:
        problems.append(f"{kind} ring diffusion is {why}")
    close = max(1, int(round(CLOSE_NM / ext.dbu_nm)))
    footprint = diff.sized(close).sized(-close)
    m1 = (r["Metal1"] & footprint).merged()
    m1_loop, m1_why = _loop(m1, bars)
    if m1_loop is None:
        problems.append(f"{kind} ring Metal1 is {'missing' if m1_why == 'absent' else m1_why}")
    if loop is not None:
        hole = _hole(loop)
        what = "MOS gates" if ext.caps == [] else "MIM plates"
        held = gates if ext.caps == [] else ext.regions["MIM"]
        outside = held.not_inside(hole)
        total = held.count()
        if outside.count():
            problems.append(f"{outside.count()} of {total} {what} lie outside the {kind} ring's hole")
        elif not total:
            problems.append(f"the {kind} ring's hole holds no device")
        else:
            figs.append(f"holds all {total} {what}" + (f" in its {1 + bars} holes" if bars else ""))
        joined = r["Cont"].inside(diff & r["Metal1"])
        counts = _sides(loop, joined)
        bare = [s for s, c in counts.items() if c == 0]
        if bare:
            problems.append(f"{kind} ring has no Cont joining diffusion and Metal1 on its {', '.join(bare)} side(s)")
        else:
            figs.append("Cont on every side (" + ", ".join(f"{s} {c}" for s, c in counts.items()) + ")")

        # every declared bar carries Cont of its own
        if bars:
            per_bar = _bars(loop, joined)
            listed = ", ".join(str(c) for c in per_bar)
            bare = [str(k + 1) for k, c in enumerate(per_bar) if c == 0]
            if len(per_bar) != bars:
                problems.append(f"{kind} ring has {len(per_bar)} piece(s) of diffusion across its holes where "
                                f"{bars} bar(s) are declared (Cont per piece, bottom first: {listed or 'none'})")
            elif bare:
                which = f"bar {bare[0]}" if len(bare) == 1 else f"bars {', '.join(bare)}"
                problems.append(f"{kind} ring has no Cont joining diffusion and Metal1 on its {which} of {bars} "
                                f"(Cont per bar, bottom first: {listed})")
            else:
                figs.append(f"Cont on every bar (bottom first: {listed})")
    if kind == "ntap":
        well = r["NWell"].interacting(diff)
        stray = ext.pgates.not_inside(well)
        if stray.count():
            problems.append(f"{stray.count()} PMOS gates sit outside the NWell the ntap ring ties")
    labels = set()
    pieces = list(diff.each())
    untied = 0
    for p in pieces:
        found = ext.net_labels("pdiff" if kind == "ptap" else "ndiff", db.Region(p))
        labels |= found
        if net not in found:
            untied += 1
    if untied:
        reached = f" (its net reaches {', '.join(sorted(labels))})" if labels else " (its net reaches no label)"
        part = "" if len(pieces) == 1 else f" ({untied} of {len(pieces)} pieces)"
        problems.append(f"{kind} ring is untied: no label {net}{part}{reached}")
    others = sorted(labels - {net})
    if others and not untied:
        problems.append(f"{kind} ring net reaches {net} and also {', '.join(others)}")
    if not untied and not others:
        figs.append(f"tied to {net}")
    return problems, figs


def check(ext, desc):
    ring = desc["ring"]
    if ring == "none":
        return "N/A", "n/a: no ring declared (ring = 'none'); rings not checked"
    taps = tap_regions(ext)
    gates = ext.gates
    problems, parts = [], []
    for kind in ("ntap", "ptap"):
        if kind not in desc["ring_nets"]:
            continue
        bars = desc.get("ring_bars", {}).get(kind, 0)
        p, f = check_ring(ext, kind, desc["ring_nets"][kind], taps, gates, bars)
        problems += p
        if not p:
            shape = "one loop each" if not bars else f"one loop each, {bars} bar(s) across"
            parts.append(f"{kind} ring closed (diffusion and Metal1 {shape}), " + ", ".join(f))
    if ring == "double" and not taps["ntap"].is_empty() and not taps["ptap"].is_empty():
        loop, _ = _loop(taps["ptap"])
        if loop is not None:
            if not taps["ntap"].not_inside(_hole(loop)).is_empty():
                problems.append("the ntap ring does not lie inside the ptap ring's hole")
            else:
                parts.append("ntap ring inside the ptap ring")
    if problems:
        return "FAIL", "; ".join(problems)
    return "PASS", f"ring = {ring}: " + "; ".join(parts)
