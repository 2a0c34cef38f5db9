"""dummies: rows as built, with off devices at both ends

A switch with a half dummy also needs the dummy's gate (H) at exactly half the
switch's gate width (A), both read from the GDS and compared in database units.
"""

from fractions import Fraction

from .extract import fmt_nm, fmt_um

NAME = "dummies"


def rows_of(ext):
    """Rows of devices by exact gate centre y, bottom row first, each sorted by x."""
    rows = {}
    for d in ext.devices:
        rows.setdefault(d.yc, []).append(d)
    return [sorted(rows[y], key=lambda d: d.xc) for y in sorted(rows)]


def row_text(roles, labelled):
    """'DABBAD', or 'unit DABBAD' when the cell has more than one kind of row."""
    letters = "".join(letter for _, letter in roles)
    if not labelled:
        return letters
    kinds = "+".join(sorted({kind for kind, _ in roles if kind})) or "-"
    return f"{kinds} {letters}"


def half_width(ext, desc):
    """(problem, figure) of a switch's half dummy H against its switch A; (None, None)
    where the description has no half dummy."""
    if not desc.get("half"):
        return None, None
    switches = [d for d in ext.devices if d.role(desc) == ("switch", "A")]
    halves = [d for d in ext.devices if d.role(desc) == ("half", "H")]
    if len(switches) != 1 or len(halves) != 1:
        return (f"half dummy width not compared: {len(switches)} switch device(s) A and {len(halves)} "
                f"half dummy(s) H found, one of each is drawn"), None
    a, h = switches[0], halves[0]

    # compare twice the widths, which are whole database units
    def nm(w2, parts):
        return fmt_nm(ext.nm(Fraction(w2, parts)))
    widths = f"half dummy H gate width {nm(h.w2, 2)} nm, switch A {nm(a.w2, 2)} nm"
    if 2 * h.w2 != a.w2:
        return f"{widths}, not exactly half (H must be {nm(a.w2, 4)} nm)", None
    return None, f"{widths}, exactly half"


def check(ext, desc):
    if desc["primitive"] == "caparray":
        from .caps import dummies as cap_dummies
        return cap_dummies(ext, desc)
    n = desc["dummies"]
    pattern = "/".join(desc["rows"])
    want = [[(None, "D")] * n + [(r["kind"], x) for x in r["letters"]] + [(None, "D")] * n
            for r in desc["device_rows"]]
    labelled = len({r["kind"] for r in desc["device_rows"]}) > 1
    rows = rows_of(ext)
    built = [[d.role(desc) for d in row] for row in rows]
    shown = " / ".join(row_text(roles, labelled) for roles in built) or "no MOS devices"
    head = f"rows as built, bottom first: {shown} (D off, letters by role, ? other)"
    problems = []

    # rows as the description builds them
    if len(rows) != len(want):
        problems.append(f"{len(rows)} rows found, pattern {pattern} builds {len(want)}")
    else:
        for k, (roles, expect) in enumerate(zip(built, want)):
            if roles != expect:
                where = f"row {k + 1} (gate y = {fmt_um(ext.nm(rows[k][0].yc))} um)"
                problems.append(f"{where} reads {row_text(roles, labelled)}, pattern and dummies give "
                                f"{row_text(expect, labelled)}")

    # off devices at both ends, a side's device next inside
    for k, row in enumerate(rows):
        where = f"row {k + 1} (gate y = {fmt_um(ext.nm(row[0].yc))} um)"
        if len(row) < 2 * n + 1:
            problems.append(f"{where} is too short for {n} dummies at each end and a device inside")
            continue
        kind = want[k][n][0] if len(rows) == len(want) else None
        for end, idx in (("left", list(range(n))), ("right", list(range(len(row) - 1, len(row) - 1 - n, -1)))):
            for i in idx:
                if built[k][i][1] != "D":
                    problems.append(f"{where} {end} end, position {i + 1}: {row[i].describe()}, "
                                    f"not an off device on {desc['dummy_net']}")
        for end, i in (("left", n), ("right", len(row) - 1 - n)):
            role_kind, letter = built[k][i]
            if role_kind is None or (kind and role_kind != kind):
                problems.append(f"{where} {end} end: next inside (position {i + 1}) is {row[i].describe()}, "
                                f"not a {kind or 'device'} of a side")

    # a half dummy at half the switch's width
    problem, figure = half_width(ext, desc)
    if problem:
        problems.append(problem)
    if problems:
        return "FAIL", f"{head}; " + "; ".join(problems)
    tail = f"; {figure}" if figure else ""
    return "PASS", f"{head}: {n} off device(s) on {desc['dummy_net']} at each end of {len(rows)} row(s){tail}"
