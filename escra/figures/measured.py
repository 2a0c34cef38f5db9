"""Figures that the benches printed and signoff measured"""

import csv
import math
import os
import re

from ..errors import EscraError

_FIGURE = re.compile(r"([A-Za-z_]\w*) = ([-+0-9.eE]+)")


def _fail(param, message):
    raise EscraError("-", param, message)


# ---- run logs ---------------------------------------------------------------

def positive(name, value):
    """A finite, positive number as a float, else a one-line stop naming it."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        _fail(name, f"{name} = {value!r} is not a number")
    if value <= 0:
        _fail(name, f"{name} = {value!r} is not positive")
    return float(value)


def parse_log(text, where):
    """{figure: value} of every 'name = number' line that a run printed."""
    figures = {}
    for line in text.splitlines():
        m = _FIGURE.fullmatch(line.strip())
        if not m:
            continue
        name = m.group(1)
        try:
            value = float(m.group(2))
        except ValueError:
            _fail(where, f"{where}: {line.strip()!r} is not name = number")
        if not math.isfinite(value):
            _fail(where, f"{where}: {name} = {m.group(2)} is not finite")
        if name in figures:
            _fail(where, f"{where}: {name} printed twice")
        figures[name] = value
    if not figures:
        _fail(where, f"{where}: the run printed no figure")
    return figures


def read_log(path):
    """The text of a run log; stops when it is missing or unreadable."""
    if not os.path.isfile(path):
        _fail("log", f"the run log {path} is missing")
    try:
        with open(path, encoding="utf-8", errors="replace") as fh:
            return fh.read()
    except OSError as exc:
        _fail("log", f"the run log {path} is not readable: {exc}")


def log_figure(path, figure):
    """One figure of a bench's run log. Stops when the log is missing or
    unreadable, when a line of that figure is not 'name = number', or when
    the run did not print it."""
    text = read_log(path)

    # parse_log passes over lines it cannot read, so name one of this figure here
    name = re.escape(figure)
    for line in text.splitlines():
        words = line.strip()
        if re.match(name + r"\s*=", words) and not _FIGURE.fullmatch(words):
            _fail("log", f"{path}: {words!r} is not {figure} = number")
    figures = parse_log(text, path)
    if figure not in figures:
        _fail("log", f"{path} printed no {figure}")
    return figures[figure]


# ---- signoff's values.csv ---------------------------------------------------

def measured_values(csv_path, row):
    """[(where, samples, sigma)] of one row in signoff's spec/values.csv (a
    sigma row, or a sigma/mean row)."""
    if not os.path.isfile(csv_path):
        raise EscraError("-", "values", f"no values file at {csv_path}")
    out = []
    try:
        with open(csv_path, newline="") as fh:
            reader = csv.DictReader(fh)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise EscraError("-", "values", f"{csv_path} lacks the columns row, where, value, netlist")
            for rec in reader:
                if rec["row"] != row:
                    continue
                m = re.search(r"sigma(?:/mean)? of (\d+) samples", rec["where"] or "")
                if not m:
                    raise EscraError("-", "values", f"{csv_path}: {row} at {rec['where']!r} is not a sigma of samples")
                if rec["netlist"] != "layout":
                    raise EscraError("-", "values", f"{csv_path}: {row} at {rec['where']!r} was measured on "
                                     f"the {rec['netlist']!r} netlist, not the layout's")
                try:
                    value = float(rec["value"])
                except (TypeError, ValueError):
                    raise EscraError("-", "values", f"{csv_path}: {row} value {rec['value']!r} is not a number")
                out.append((rec["where"], int(m.group(1)), value))
    except (OSError, UnicodeDecodeError, csv.Error) as exc:
        raise EscraError("-", "values", f"{csv_path} is not readable: {exc}")
    if not out:
        raise EscraError("-", "values", f"{csv_path} holds no row {row}")
    return out


def corner_of(where):
    """The corner of a values.csv place: 'tt, sigma of 30 samples' -> 'tt'."""
    return where.split(",")[0].strip()


# ---- against the hand figure ------------------------------------------------

def compare(measured, hand, tol):
    """(ok, ratio): same sign, and within tol of the hand figure."""
    if not 0 < tol < 0.5:
        raise ValueError(f"tol = {tol!r} must lie in (0, 0.5) to fail a factor of 2")
    if hand == 0:
        raise ValueError("hand figure is zero")
    ratio = measured / hand
    return abs(ratio - 1.0) <= tol, ratio
