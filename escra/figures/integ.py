"""Integrator slope against the capacitors"""

import argparse
import sys

from ..errors import EscraError
from .measured import compare, log_figure, positive

# A missing C_hold reads 50 % high and a doubled C_hold 25 % low. The switches,
# m_inj's drain, the follower's gate and the arrays' wiring add a few percent.
TOL = 0.05


def hand_slope(c_int_pf, c_hold_pf):
    """Fall of int (V) per pC that reaches it, with the hold switch tracking."""
    return 1.0 / (positive("c_int_pf", c_int_pf) + positive("c_hold_pf", c_hold_pf))


def slope_terms(slope_v_pc, c_int_pf, c_hold_pf):
    """The hand slope, the capacitance that the measured slope implies and its excess (fF)."""
    measured = positive("slope_v_pc", slope_v_pc)
    hand = hand_slope(c_int_pf, c_hold_pf)
    implied = 1.0 / measured
    return {"hand": hand, "implied_pf": implied, "excess_ff": 1e3 * (implied - c_int_pf - c_hold_pf)}


def _slope(integ_log, caps_log, tol):
    # read every figure first, so a missing one stops before any verdict
    slope = log_figure(integ_log, "slope_v_pc")
    c_int = log_figure(caps_log, "c_int_pf")
    c_hold = log_figure(caps_log, "c_hold_pf")
    print(f"integ: slope_v_pc = {slope:.6g} V/pC, from {integ_log}", flush=True)
    print(f"integ: c_int_pf = {c_int:.6g}, c_hold_pf = {c_hold:.6g}, from {caps_log}", flush=True)

    terms = slope_terms(slope, c_int, c_hold)
    ok, ratio = compare(slope, terms["hand"], tol)
    print(f"integ: the slope implies {terms['implied_pf']:.5g} pF on int and hold, "
          f"{terms['excess_ff']:+.1f} fF beyond C_int + C_hold")
    print(f"integ: slope of int against the injected charge: measured {slope:.5g} V/pC, "
          f"hand 1/(C_int + C_hold) {terms['hand']:.5g} V/pC, ratio {ratio:.4f}, tolerance {tol:g}: "
          f"{'PASS' if ok else 'FAIL'}")
    return ok


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m escra.figures.integ")
    sub = ap.add_subparsers(dest="command", required=True)
    s = sub.add_parser("slope", help="the integ bench's slope against 1/(C_int + C_hold) of the caps bench")
    s.add_argument("integ_log", help="the run.log that signoff left for the integ bench")
    s.add_argument("caps_log", help="the run.log that signoff left for the caps bench at the same corner")
    s.add_argument("--tol", type=float, default=TOL, help=f"allowed |measured/hand - 1| (default {TOL:g})")
    args = ap.parse_args(argv)
    try:
        ok = _slope(args.integ_log, args.caps_log, args.tol)
    except (EscraError, ValueError) as exc:
        print(exc if isinstance(exc, EscraError) else f"escra: error: integ: {exc}", file=sys.stderr)
        return 2
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
