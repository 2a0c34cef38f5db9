"""Capacitor arrays: plate centroids and dummy units as built"""

from fractions import Fraction

from .extract import fmt_um


def _moments(caps):
    return sum(c.a2 for c in caps), sum(c.sx for c in caps), sum(c.sy for c in caps)


def _by_role(ext, desc):
    groups = {}
    for c in ext.caps:
        groups.setdefault(c.role(desc), []).append(c)
    return groups


def centroid(ext, desc, offset_text):
    """(status, message): every capacitor's plate-area centroid on A's, exactly."""
    pattern = "/".join(desc["rows"])
    groups = _by_role(ext, desc)
    problems, figures = [], []
    for letter, want in desc["units"].items():
        have = len(groups.get(letter, []))
        if have != want:
            problems.append(f"capacitor {letter}: {have} plates found, pattern {pattern} has {want}")
    odd = groups.get("?", [])
    if odd:
        more = f" and {len(odd) - 1} more" if len(odd) > 1 else ""
        problems.append(f"{len(odd)} plate(s) fit no capacitor: {odd[0].describe()}{more}")
    if not ext.caps:
        problems.append("no MIM plate found")
    letters = [x for x in desc["letters"] if groups.get(x)]
    if not problems and len(desc["letters"]) == 1:
        return "N/A", (f"n/a: one capacitor ({desc['units']['A']} plates of A), so no centroid to compare; "
                       f"plates found as the pattern gives")
    if "A" in letters:
        area_a, sx_a, sy_a = _moments(groups["A"])
        for letter in letters:
            if letter == "A":
                continue
            area, sx, sy = _moments(groups[letter])
            dx = Fraction(sx_a, 3 * area_a) - Fraction(sx, 3 * area)
            dy = Fraction(sy_a, 3 * area_a) - Fraction(sy, 3 * area)
            figures.append(f"A-{letter} dx = {offset_text(ext, dx)} nm, dy = {offset_text(ext, dy)} nm")
            if sx * area_a != sx_a * area or sy * area_a != sy_a * area:
                problems.append(f"capacitor {letter}'s plate centroid apart from A's")
    fig = "plate-area centroid offsets (must be 0 exactly): " + (", ".join(figures) or "none measured")
    counts = ", ".join(f"{len(groups.get(x, []))} {x}" for x in desc["letters"])
    if problems:
        return "FAIL", f"{fig}; " + "; ".join(problems)
    return "PASS", f"{fig}; plates {counts}"


def grid_of(ext):
    """Plates by exact centre: rows bottom first, each sorted by x."""
    rows = {}
    for c in ext.caps:
        rows.setdefault(c.yc, []).append(c)
    return [sorted(rows[y], key=lambda c: c.xc) for y in sorted(rows)]


def dummies(ext, desc):
    """(status, message): dummy units fill the outer rows (and columns, for a
    full ring) and nothing else."""
    n = desc["dummies"]
    cols = desc["rows"][0]
    side = n if desc["dummy_ring"] == "full" else 0
    active = "D" * side + cols + "D" * side
    want = [("D" * len(active))] * n + [active] * len(desc["rows"]) + [("D" * len(active))] * n
    rows = grid_of(ext)
    built = ["".join(c.role(desc) for c in row) for row in rows]
    shown = " / ".join(built) or "no MIM plates"
    head = f"plates as built, bottom row first: {shown} (D dummy on {desc['dummy_net']}, letters by top net, ? other)"
    problems = []
    if len(rows) != len(want):
        problems.append(f"{len(rows)} rows of plates found, the pattern and {n} dummy row(s) a side give {len(want)}")
    else:
        for k, (got, expect) in enumerate(zip(built, want)):
            if got != expect:
                where = f"row {k + 1} (centre y = {fmt_um(ext.nm(rows[k][0].yc))} um)"
                problems.append(f"{where} reads {got}, the pattern with its dummies gives {expect}")
    if problems:
        return "FAIL", f"{head}; " + "; ".join(problems)
    count = sum(r.count("D") for r in built)
    ring = "a full ring" if side else "rows above and below"
    return "PASS", f"{head}: {count} dummy units in {ring}, {n} deep"
