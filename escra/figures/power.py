"""Channel current per phase against its charge"""

import argparse
import math
import os
import re
import sys

from ..errors import EscraError
from .measured import compare, log_figure, positive

TOL = 0.2

# figures the power bench prints once for each level
LEVEL_FIGURES = ("iph_multiple", "cbus_pf", "idd_static_ua", "irst_static_ua", "vrst_v", "int_th_v", "hold_v",
                 "bus_end_v", "t_integrate_us", "t_recharge_us", "t_closed_us", "t_slot_us", "t_preset_us",
                 "idd_integrate_ua", "idd_recharge_ua", "idd_slot_ua", "idd_preset_ua")
PHASES = ("recharge", "slot", "preset")
_LINE = re.compile(r"([A-Za-z_]\w*) = (\S+)")


def _fail(param, message):
    raise EscraError("-", param, message)


def log_series(path, names):
    """{name: [value, ...]} of figures printed once for each level, in the order of the log.

    Stops when the log is missing, when a line of a wanted figure is not
    'name = number', when a figure is missing, or when the figures were not
    printed the same number of times.
    """
    if not os.path.isfile(path):
        _fail("log", f"the run log {path} is missing")
    with open(path, encoding="utf-8", errors="replace") as fh:
        lines = fh.read().splitlines()
    found = {name: [] for name in names}
    for line in lines:
        words = line.strip()
        name = re.match(r"([A-Za-z_]\w*)\s*=", words)
        if not name or name.group(1) not in found:
            continue
        m = _LINE.fullmatch(words)
        try:
            value = float(m.group(2)) if m else None
        except ValueError:
            value = None
        if value is None or not math.isfinite(value):
            _fail("log", f"{path}: {words!r} is not {name.group(1)} = number")
        found[name.group(1)].append(value)

    # every figure once for each level
    missing = [name for name, values in found.items() if not values]
    if missing:
        _fail("log", f"{path} printed no {' '.join(missing)}")
    counts = {len(values) for values in found.values()}
    if len(counts) != 1:
        spread = ", ".join(f"{name} {len(values)}" for name, values in found.items())
        _fail("log", f"{path}: the figures were printed unequal numbers of times ({spread})")
    return found


def levels(series):
    """One {name: value} for each level of a log_series result."""
    count = len(next(iter(series.values())))
    return [{name: values[i] for name, values in series.items()} for i in range(count)]


def phase_terms(level, c_int_pf, c_hold_pf):
    """{phase: (measured, hand)}, uA: the phase mean less the static vdd current,
    against the charge that the phase carries over its length.

    The recharge lifts C_int from its level at th's fall back to vrst; the slot
    lifts the bus from vss to its end level; the preset lifts C_hold from the
    held level to vrst. vrst also carries the detector current whenever reset
    is closed: over t_closed in the recharge and over the whole slot and preset.
    """
    c_int = positive("c_int_pf", c_int_pf)
    c_hold = positive("c_hold_pf", c_hold_pf)
    cbus = positive("cbus_pf", level["cbus_pf"])
    static = positive("idd_static_ua", level["idd_static_ua"])
    detector = positive("irst_static_ua", level["irst_static_ua"])
    t_recharge = positive("t_recharge_us", level["t_recharge_us"])
    t_closed = positive("t_closed_us", level["t_closed_us"])
    t_slot = positive("t_slot_us", level["t_slot_us"])
    t_preset = positive("t_preset_us", level["t_preset_us"])
    if t_closed > t_recharge:
        _fail("t_closed_us", f"reset closes for {t_closed:g} us of a {t_recharge:g} us recharge")
    vrst = level["vrst_v"]

    hand = {
        "recharge": (c_int * (vrst - level["int_th_v"]) + detector * t_closed) / t_recharge,
        "slot": cbus * level["bus_end_v"] / t_slot + detector,
        "preset": c_hold * (vrst - level["hold_v"]) / t_preset + detector,
    }
    return {phase: (level[f"idd_{phase}_ua"] - static, hand[phase]) for phase in PHASES}


def _compare(power_log, caps_log, tol):
    c_int = log_figure(caps_log, "c_int_pf")
    c_hold = log_figure(caps_log, "c_hold_pf")
    print(f"power: C_int {c_int:.4f} pF, C_hold {c_hold:.4f} pF from {caps_log}")
    ok = True
    for level in levels(log_series(power_log, LEVEL_FIGURES)):
        name = f"{level['iph_multiple']:g} iph"
        static = level["idd_static_ua"]

        # the integration draws the static current alone
        good, ratio = compare(level["idd_integrate_ua"], static, tol)
        ok &= good
        print(f"power: {name} integrate: measured {level['idd_integrate_ua']:.4f} uA, static "
              f"{static:.4f} uA, ratio {ratio:.3f}, tolerance {tol:g}: {'PASS' if good else 'FAIL'}")

        # the other phases add their charge over their length
        for phase, (measured, hand) in phase_terms(level, c_int, c_hold).items():
            good, ratio = compare(measured, positive(f"hand {phase} charge", hand), tol)
            ok &= good
            print(f"power: {name} {phase}: measured {level[f'idd_{phase}_ua']:.4f} uA, {measured:.4f} uA over "
                  f"static, hand {hand:.4f} uA, ratio {ratio:.3f}, tolerance {tol:g}: {'PASS' if good else 'FAIL'}")
    return ok


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m escra.figures.power")
    sub = ap.add_subparsers(dest="command", required=True)
    c = sub.add_parser("compare", help="each phase's mean current less the static current against its charge")
    c.add_argument("log", help="run log of the power bench")
    c.add_argument("caps_log", help="run log of the caps bench at the same corner (c_int_pf, c_hold_pf)")
    c.add_argument("--tol", type=float, default=TOL, help=f"allowed |measured/hand - 1| (default {TOL:g})")
    args = ap.parse_args(argv)
    try:
        ok = _compare(args.log, args.caps_log, args.tol)
    except (EscraError, ValueError) as exc:
        print(exc if isinstance(exc, EscraError) else f"escra: error: power: {exc}", file=sys.stderr)
        return 2
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
