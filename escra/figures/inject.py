"""Injection efficiency hand figures"""

import argparse
import math
import os
import re
import sys

from ..errors import EscraError
from .measured import compare, log_figure, positive

BOLTZMANN = 1.380649e-23            # J/K
CHARGE = 1.602176634e-19            # C
KELVIN = 273.15

# The plain case is held within an absolute 0.03 of the large-signal figure:
# the small-signal figure sits near 0.7, about 0.15 or more away.
PLAIN_TOL = 0.03
PLAIN_TOL_MAX = 0.05
LOSS_TOL = 0.25

# The plain bench sets its gate so that the dark current is vbias/rd, and the
# lit bias gives the efficiency a second way, through rd's current. Both hold
# to 0.1 %, so a gate left off its level or dark and lit swapped fail.
DARK_TOL = 1e-3
BIAS_TOL = 1e-3

PLAIN_FIGURES = ("plain_efficiency", "plain_dark_na", "plain_bias_dark_mv", "plain_bias_lit_mv", "vbias_mv",
                 "iph_na", "rd_kohm")
CHANNEL_FIGURES = ("efficiency", "window_us", "int_start_dark_v", "int_start_lit_v", "int_end_dark_v",
                   "int_end_lit_v", "g_in_dark_ms", "g_in_lit_ms", "tau_dark_ns", "tau_lit_ns", "iph_na",
                   "rd_kohm", "cd_pf")

_TEMP = re.compile(r"\s*\.temp\s+([-+0-9.eE]+)\s*$", re.I)


def _fail(param, message):
    raise EscraError("-", param, message)


# ---- plain direct injection ---------------------------------------------------

def thermal_voltage(temp_c):
    """kT/q (V) at temp_c degrees Celsius."""
    if isinstance(temp_c, bool) or not isinstance(temp_c, (int, float)) or not math.isfinite(temp_c):
        _fail("temp", f"temperature {temp_c!r} is not a number")
    kelvin = temp_c + KELVIN
    if kelvin <= 0:
        _fail("temp", f"temperature {temp_c!r} C is below absolute zero")
    return BOLTZMANN * kelvin / CHARGE


def plain_efficiency(dark, photo, rd, ut):
    """The root of eta = 1 - (ut / (photo rd)) ln(1 + photo eta / dark).

    With the gate held, the lit source sits ut ln(I_lit / I_dark) below the
    dark one, and rd takes that share of the photocurrent. The left side less
    the right grows with eta, from -1 at 0 to a positive value at 1, so the
    root is found by halving that interval.
    """
    dark, photo = positive("dark", dark), positive("photo", photo)
    rd, ut = positive("rd", rd), positive("ut", ut)
    slope = ut / (photo * rd)

    def excess(eta):
        return eta - 1.0 + slope * math.log1p(photo * eta / dark)

    low, high = 0.0, 1.0
    for _ in range(200):
        middle = (low + high) / 2
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def small_signal_efficiency(dark, photo, rd, ut):
    """g_s rd / (1 + g_s rd), g_s = I/ut at the lit current dark + photo."""
    g_source = (positive("dark", dark) + positive("photo", photo)) / positive("ut", ut)
    return g_source * rd / (1.0 + g_source * positive("rd", rd))


# ---- the channel ------------------------------------------------------------------

def log_mean(one, two):
    """(one - two) / ln(one / two): the secant of a conductance that grows in
    proportion to the current, between its dark and lit ends."""
    a, b = positive("one", one), positive("two", two)
    if math.isclose(a, b, rel_tol=1e-12):
        return a
    return (a - b) / math.log(a / b)


def channel_terms(f):
    """Loss over the window as 1 - g_in rd / (1 + g_in rd).

    g_in is the loop's dc conductance at in, the log mean of its dark and lit
    values, in series with a ramp term. While int falls, in moves by tau times
    int's slope, and the lit run's steeper slope moves it further. That
    difference, over iph, is a resistance, and cd adds its charge over the
    window to what rd takes.
    """
    photo = positive("iph", f["iph_na"]) * 1e-9
    rd = positive("rd", f["rd_kohm"]) * 1e3
    cd = positive("cd", f["cd_pf"]) * 1e-12
    window = positive("window", f["window_us"]) * 1e-6
    g_dark = positive("g_in_dark", f["g_in_dark_ms"]) * 1e-3
    g_lit = positive("g_in_lit", f["g_in_lit_ms"]) * 1e-3
    g_dc = log_mean(g_dark, g_lit)

    slope_dark = (f["int_start_dark_v"] - f["int_end_dark_v"]) / window
    slope_lit = (f["int_start_lit_v"] - f["int_end_lit_v"]) / window
    shift = (f["tau_lit_ns"] * slope_lit - f["tau_dark_ns"] * slope_dark) * 1e-9
    r_ramp = shift * (1.0 + cd * rd / window) / photo
    r_in = 1.0 / g_dc + r_ramp
    if r_in <= 0:
        _fail("tau", f"in's resistance 1/g_dc + the ramp term is {r_in:.4g} ohm, not positive")
    loss = r_in / (rd + r_in)
    loss_dc = 1.0 / (1.0 + g_dc * rd)
    return {"g_dc": g_dc, "slope_dark": slope_dark, "slope_lit": slope_lit, "shift": shift,
            "r_ramp": r_ramp, "g_in": 1.0 / r_in, "loss": loss, "loss_dc": loss_dc}


# ---- logs ------------------------------------------------------------------------

def read_figures(log, names):
    """{name: value} of the figures a comparison needs, each from the log."""
    return {name: log_figure(log, name) for name in names}


def deck_temperature(log):
    """The .temp of the run.sp beside a signoff run log, or None without one."""
    deck = os.path.join(os.path.dirname(os.path.abspath(log)), "run.sp")
    if not os.path.isfile(deck):
        return None
    with open(deck, encoding="utf-8", errors="replace") as fh:
        found = [m.group(1) for m in map(_TEMP.match, fh) if m]
    if len(found) != 1:
        _fail("temp", f"{deck} holds {len(found)} .temp lines, not one")
    try:
        return float(found[0])
    except ValueError:
        _fail("temp", f"{deck}: .temp {found[0]!r} is not a number")


def temperature(log, given):
    """The run's temperature: its deck's .temp, or --temp; both must agree."""
    found = deck_temperature(log)
    if found is None and given is None:
        _fail("temp", f"no run.sp beside {log}: give --temp")
    if found is not None and given is not None and not math.isclose(found, given, abs_tol=1e-9):
        _fail("temp", f"--temp {given:g} C, but the run was at {found:g} C")
    return found if found is not None else given


def plain_terms(f):
    """The design point's dark current, vbias/rd, and the efficiency that the
    biases give, because the lit source sits (1 - eta) iph rd lower."""
    rd = positive("rd", f["rd_kohm"]) * 1e3
    photo = positive("iph", f["iph_na"]) * 1e-9
    design_dark = positive("-vbias", -f["vbias_mv"]) * 1e-3 / rd
    rise = (f["plain_bias_lit_mv"] - f["plain_bias_dark_mv"]) * 1e-3
    return {"design_dark": design_dark, "bias_efficiency": 1.0 - rise / (photo * rd)}


def _plain(log, tol, temp_c):
    if not 0 < tol <= PLAIN_TOL_MAX:
        raise ValueError(f"tol = {tol!r} must lie in (0, {PLAIN_TOL_MAX:g}]")
    f = read_figures(log, PLAIN_FIGURES)
    temp_c = temperature(log, temp_c)
    ut = thermal_voltage(temp_c)
    dark, photo, rd = positive("plain_dark", f["plain_dark_na"]) * 1e-9, f["iph_na"] * 1e-9, f["rd_kohm"] * 1e3
    t = plain_terms(f)
    hand = plain_efficiency(dark, photo, rd, ut)
    small = small_signal_efficiency(dark, photo, rd, ut)
    measured = f["plain_efficiency"]

    # check the bench's own operating point first
    dark_ok = abs(dark / t["design_dark"] - 1.0) <= DARK_TOL
    bias_ok = abs(t["bias_efficiency"] - measured) <= BIAS_TOL
    print(f"inject: {temp_c:g} C, U_T = {ut * 1e3:.3f} mV, I_dark = {dark * 1e9:.5g} nA "
          f"(vbias/rd = {t['design_dark'] * 1e9:.5g} nA{'' if dark_ok else ', off the design point'}), "
          f"iph = {photo * 1e9:.4g} nA, rd = {rd * 1e-3:.4g} kohm")
    print(f"inject: bias {f['plain_bias_dark_mv']:.4f} mV dark, {f['plain_bias_lit_mv']:.4f} mV lit, so "
          f"efficiency {t['bias_efficiency']:.5f} through rd{'' if bias_ok else ', unlike the drain current'}")

    ok = abs(measured - hand) <= tol
    small_passes = abs(measured - small) <= tol
    print(f"inject: small-signal g_s rd / (1 + g_s rd) = {small:.4f}, {measured - small:+.4f} from the measured figure"
          f"{': it passes too, so the check proves nothing' if small_passes else ''}")
    passed = ok and not small_passes and dark_ok and bias_ok
    print(f"inject: plain injection of {log}: measured {measured:.4f}, large-signal hand {hand:.4f}, "
          f"difference {measured - hand:+.4f}, tolerance {tol:g}: {'PASS' if passed else 'FAIL'}")
    return passed


def _channel(log, tol):
    f = read_figures(log, CHANNEL_FIGURES)
    t = channel_terms(f)
    measured = 1.0 - f["efficiency"]
    print(f"inject: g_in at dc {t['g_dc'] * 1e3:.4g} mS (log mean of {f['g_in_dark_ms']:.4g} and "
          f"{f['g_in_lit_ms']:.4g}), loss at the operating point {t['loss_dc']:.3g}")
    print(f"inject: int falls {t['slope_dark'] * 1e-3:.4g} V/ms dark and {t['slope_lit'] * 1e-3:.4g} V/ms lit, "
          f"in moves {t['shift'] * 1e6:.4g} uV further lit, {t['r_ramp']:.4g} ohm in series")
    ok, ratio = compare(measured, t["loss"], tol)
    print(f"inject: channel of {log}: loss 1 - efficiency measured {measured:.4g}, hand {t['loss']:.4g} "
          f"(g_in {t['g_in'] * 1e6:.4g} uS), {measured / t['loss_dc']:.3g} times the operating point's, "
          f"ratio {ratio:.3f}, tolerance {tol:g}: {'PASS' if ok else 'FAIL'}")
    return ok


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m escra.figures.inject")
    sub = ap.add_subparsers(dest="command", required=True)
    p = sub.add_parser("plain", help="plain injection against the large-signal figure")
    p.add_argument("log", help="the plain bench's run log")
    p.add_argument("--tol", type=float, default=PLAIN_TOL, help=f"allowed |measured - hand| (default {PLAIN_TOL:g})")
    p.add_argument("--temp", type=float, help="the run's temperature in C, when no run.sp lies beside the log")
    c = sub.add_parser("channel", help="the channel's loss against 1 / (1 + g_in rd)")
    c.add_argument("log", help="the inject bench's run log")
    c.add_argument("--tol", type=float, default=LOSS_TOL, help=f"allowed |measured/hand - 1| (default {LOSS_TOL:g})")
    args = ap.parse_args(argv)
    try:
        ok = _plain(args.log, args.tol, args.temp) if args.command == "plain" else _channel(args.log, args.tol)
    except (EscraError, ValueError) as exc:
        print(exc if isinstance(exc, EscraError) else f"escra: error: inject: {exc}", file=sys.stderr)
        return 2
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
