"""centroid: the gate-area centroids of the A and of the B units coincide.

A units are the devices whose gate net carries the label nets.a_gate only, B
units those whose gate net carries nets.b_gate only, as extracted from the
built GDS. Each side's centroid is the gate-area weighted mean of its gates'
centroids (GatPoly & Activ), exact in database units. Passes when the A-B
offset is under one 5 nm grid step in x and in y; one step apart fails. Also
fails when the A or B count differs from the pattern's, or is zero.
"""

from fractions import Fraction

from .extract import fmt_nm

NAME = "centroid"
LIMIT_NM = 5        # one step of the kit's 5 nm grid


def side_centroid(devices):
    area = sum((d.area for d in devices), Fraction(0))
    cx = sum((d.area * d.cx for d in devices), Fraction(0)) / area
    cy = sum((d.area * d.cy for d in devices), Fraction(0)) / area
    return cx, cy


def check(ext, desc):
    """(status, message) for one cell: status 'PASS' or 'FAIL'."""
    nets = desc["nets"]
    want_a = sum(r.count("A") for r in desc["rows"])
    want_b = sum(r.count("B") for r in desc["rows"])
    a = [d for d in ext.devices if d.role(nets) == "A"]
    b = [d for d in ext.devices if d.role(nets) == "B"]
    counts = (f"{len(a)} A units (gate {nets['a_gate']}) and {len(b)} B units (gate {nets['b_gate']}) "
              f"found, pattern {'/'.join(desc['rows'])} has {want_a} and {want_b}")
    if not a or not b:
        return "FAIL", f"{counts}; no centroid without both sides"
    cxa, cya = side_centroid(a)
    cxb, cyb = side_centroid(b)
    dx = ext.nm(cxa - cxb)
    dy = ext.nm(cya - cyb)
    fig = (f"A-B gate-area centroid offset dx = {fmt_nm(dx)} nm, dy = {fmt_nm(dy)} nm "
           f"(must be under {LIMIT_NM} nm)")
    problems = []
    if len(a) != want_a or len(b) != want_b:
        problems.append(counts)
    if not (abs(dx) < LIMIT_NM and abs(dy) < LIMIT_NM):
        problems.append("centroids apart")
    if problems:
        return "FAIL", f"{fig}; " + "; ".join(problems)
    return "PASS", f"{fig}; {len(a)} A and {len(b)} B units"
