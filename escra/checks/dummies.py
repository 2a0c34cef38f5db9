"""dummies: off devices stand at both ends of every row.

Devices are grouped into rows by their gate centre y (exact, in database units)
and sorted by gate centre x. In every row the first and the last `dummies`
devices must be off devices (gate, source and drain all on nets.dummy and no
other label) and the device next inside at each end must be an active unit
(gate on nets.a_gate or nets.b_gate). The number of rows and the devices per
row must agree with the pattern plus 2 * dummies.
"""

from .extract import fmt_um

NAME = "dummies"


def rows_of(ext):
    """Rows of devices, bottom row first, each sorted by x."""
    rows = {}
    for d in ext.devices:
        rows.setdefault(d.yc, []).append(d)
    return [sorted(rows[y], key=lambda d: d.xc) for y in sorted(rows)]


def check(ext, desc):
    nets = desc["nets"]
    n = desc["dummies"]
    want_rows = len(desc["rows"])
    want_len = [len(r) + 2 * n for r in desc["rows"]]
    rows = rows_of(ext)
    built = " / ".join("".join(d.role(nets) for d in row) for row in rows) or "no MOS devices"
    head = f"rows as built, bottom first: {built} (D off, A/B units, ? other)"
    problems = []
    if len(rows) != want_rows:
        problems.append(f"{len(rows)} rows found, pattern {'/'.join(desc['rows'])} has {want_rows}")
    for k, row in enumerate(rows):
        where = f"row {k + 1} (gate y = {fmt_um(ext.nm(row[0].yc))} um)"
        if len(set(want_len)) == 1 and len(row) != want_len[0]:
            problems.append(f"{where} holds {len(row)} devices, pattern and dummies give {want_len[0]}")
        if len(row) < 2 * n + 2:
            problems.append(f"{where} is too short for {n} dummies at each end and a unit inside")
            continue
        for end, idx in (("left", list(range(n))), ("right", list(range(len(row) - 1, len(row) - 1 - n, -1)))):
            for i in idx:
                if row[i].role(nets) != "D":
                    problems.append(f"{where} {end} end, position {i + 1}: {row[i].describe()}, "
                                    f"not an off device on {nets['dummy']}")
        for end, i in (("left", n), ("right", len(row) - 1 - n)):
            if row[i].role(nets) not in ("A", "B"):
                problems.append(f"{where} {end} end: next inside (position {i + 1}) is {row[i].describe()}, "
                                f"not an A or B unit")
    if problems:
        return "FAIL", f"{head}; " + "; ".join(problems)
    return "PASS", f"{head}: {n} off device(s) on {nets['dummy']} at each end of {len(rows)} row(s)"
