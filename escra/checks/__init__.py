"""ESCRA's own geometry checks on a built GDS: centroid, dummies, rings.

They read the GDS with klayout.db and extract devices and nets (escra.checks.extract),
never the generator's records. Each check gives one line per cell:

    PASS|FAIL|N/A <check> <cell>: <figures or what was found>

run_cell() never raises: a check that cannot run (klayout.db or the kit
missing, a missing or garbled GDS, the cell not a top cell, a description
missing or refused, a crash) is a FAIL line.
"""

ORDER = ("centroid", "dummies", "rings")


def line(status, check, cell, message):
    return f"{status} {check} {cell}: {message}"


def _one_line(exc):
    return " ".join(str(exc).split()) or type(exc).__name__


def run_cell(cell, gds, desc_path, only=ORDER, kit=None):
    """Run the checks `only` on one cell; returns a list of (status, check, cell, message)."""
    def all_fail(reason):
        return [("FAIL", c, cell, f"cannot run: {reason}") for c in only]

    try:
        from . import centroid, dummies, rings
        from .extract import CheckError, Extracted
        checks = {m.NAME: m for m in (centroid, dummies, rings)}
    except ImportError as exc:
        return all_fail(f"klayout.db not importable: {_one_line(exc)}")
    from ..errors import EscraError
    from ..celldesc import load
    from ..kit import Kit

    try:
        kit = kit or Kit(cell=cell)
    except EscraError as exc:
        return all_fail(f"kit: {exc.message}")
    except Exception as exc:
        return all_fail(f"kit: {type(exc).__name__}: {_one_line(exc)}")
    try:
        desc = load(desc_path, kit, cell=cell)
    except EscraError as exc:
        return all_fail(f"description: {exc.message}")
    except Exception as exc:
        return all_fail(f"description {desc_path}: {type(exc).__name__}: {_one_line(exc)}")
    try:
        ext = Extracted(gds, cell, kit)
    except CheckError as exc:
        return all_fail(_one_line(exc))
    except Exception as exc:
        return all_fail(f"extraction of {gds} crashed: {type(exc).__name__}: {_one_line(exc)}")
    out = []
    for c in only:
        try:
            status, msg = checks[c].check(ext, desc)
        except CheckError as exc:
            status, msg = "FAIL", f"cannot run: {_one_line(exc)}"
        except Exception as exc:
            status, msg = "FAIL", f"crashed: {type(exc).__name__}: {_one_line(exc)}"
        out.append((status, c, cell, msg))
    return out
