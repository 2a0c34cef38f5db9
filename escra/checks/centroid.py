"""centroid: every side shares A's gate-area centroid"""

from fractions import Fraction

from .extract import fmt_nm

NAME = "centroid"


def kinds_of(desc):
    """Device kinds in the order of the rows as built (unit before cascode)."""
    kinds = []
    for row in desc["device_rows"]:
        if row["kind"] not in kinds:
            kinds.append(row["kind"])
    return kinds


def wanted(desc, kind):
    """{letter: count} of one kind over the pattern, A first."""
    counts = {}
    for row in desc["device_rows"]:
        if row["kind"] == kind:
            for letter in row["letters"]:
                counts[letter] = counts.get(letter, 0) + 1
    return dict(sorted(counts.items(), key=lambda item: (item[0] != "A", item[0])))


def moments(devices):
    """(twice the gate area, x moment, y moment) summed, integers as extract.Mos keeps them."""
    return sum(d.a2 for d in devices), sum(d.sx for d in devices), sum(d.sy for d in devices)


def offset_text(ext, value_dbu):
    if value_dbu == 0:
        return "0"
    text = fmt_nm(ext.nm(value_dbu))
    # an offset under 0.005 nm still fails, so it must not print as zero
    if text.lstrip("-") in ("0", "0.00"):
        text = f"{ext.nm(value_dbu):.2g}"
    return text


def check(ext, desc):
    """(status, message) for one cell: 'PASS', 'FAIL' or 'N/A' where no two
    sides share a centroid to compare."""
    if desc["primitive"] == "caparray":
        from .caps import centroid as cap_centroid
        return cap_centroid(ext, desc, offset_text)
    pattern = "/".join(desc["rows"])
    figures, totals, problems = [], [], []
    matched = desc["matched_kinds"] if "matched_kinds" in desc else kinds_of(desc)
    unmatched = [k for k in kinds_of(desc) if k not in matched]
    for kind in matched:
        want = wanted(desc, kind)
        found = {letter: [] for letter in want}
        for d in ext.devices:
            role_kind, letter = d.role(desc)
            if role_kind == kind:
                found.setdefault(letter, []).append(d)
        totals.append(f"{kind}s " + ", ".join(f"{len(found[x])} {x}" for x in found))
        for letter, devices in found.items():
            if len(devices) != want.get(letter, 0):
                problems.append(f"{kind} {letter}: {len(devices)} found, pattern {pattern} "
                                f"has {want.get(letter, 0)}")
        if not found.get("A"):
            problems.append(f"no {kind} A found: no centroid to compare the other sides with")
            continue

        # compare cross-products of integer moments: no rounding, no tolerance
        area_a, sx_a, sy_a = moments(found["A"])
        for letter, devices in found.items():
            if letter == "A" or not devices:
                continue
            area, sx, sy = moments(devices)
            dx = Fraction(sx_a, 3 * area_a) - Fraction(sx, 3 * area)
            dy = Fraction(sy_a, 3 * area_a) - Fraction(sy, 3 * area)
            figures.append(f"{kind} A-{letter} dx = {offset_text(ext, dx)} nm, dy = {offset_text(ext, dy)} nm")
            if sx * area_a != sx_a * area or sy * area_a != sy_a * area:
                problems.append(f"{kind} {letter} centroid apart from A's")

    odd = [d for d in ext.devices if d.role(desc)[1] == "?"]
    if odd:
        more = f" and {len(odd) - 1} more" if len(odd) > 1 else ""
        problems.append(f"{len(odd)} device(s) fit no role: {odd[0].describe()}{more}")
    fig = "gate-area centroid offsets (must be 0 exactly): " + (", ".join(figures) or "none measured")
    if not problems and not figures:
        return "N/A", (f"n/a: no two sides to compare ({'; '.join(totals) or 'no matched rows'}); "
                       f"the devices fit their roles")
    if unmatched:
        totals.append(f"not compared: {', '.join(unmatched)} rows, whose place sets no current")
    if problems:
        return "FAIL", f"{fig}; " + "; ".join(problems)
    return "PASS", f"{fig}; " + "; ".join(totals)
