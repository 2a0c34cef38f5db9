"""Bus slope against the follower and the capacitors"""

import argparse
import sys

from ..errors import EscraError
from .bus import printed
from .measured import compare, log_figure, positive

# A missing C_hold reads 50 % high, a follower taken as unity 23 % high and a
# doubled C_hold 25 % low. The channel's switches, m_inj's drain and the
# follower's gate add about 1.6 % on int, as in the integ step.
TOL = 0.05

# the follower bench sweeps hold from 0.88 to 2.38 V
FOLLOWER_HOLD_LOW = 0.88
FOLLOWER_HOLD_HIGH = 2.38


def follower_gain(out_lo_v, out_hi_v):
    """The follower's mean gain over the follower bench's hold range."""
    rise = out_hi_v - out_lo_v
    if not rise > 0:
        raise EscraError("-", "out_hi_v", f"out_hi_v = {out_hi_v!r} does not lie above out_lo_v = {out_lo_v!r}")
    return positive("follower_gain", rise / (FOLLOWER_HOLD_HIGH - FOLLOWER_HOLD_LOW))


def hand_slope(gain, c_int_pf, c_hold_pf):
    """Fall of the bus (V) per pC that reaches int, with the hold switch tracking."""
    return positive("follower_gain", gain) / (positive("c_int_pf", c_int_pf) + positive("c_hold_pf", c_hold_pf))


def once(path, figure):
    """A figure that a bench prints once, in a log where others are printed for each point."""
    values = printed(path, figure)
    if len(values) != 1:
        raise EscraError("-", "log", f"{path}: {figure} was printed {len(values)} times, not once")
    return values[0]


def _slope(transfer_log, follower_log, caps_log, tol):
    # read every figure first, so a missing one stops before any verdict
    slope = positive("bus_slope_v_pc", once(transfer_log, "bus_slope_v_pc"))
    out_lo = log_figure(follower_log, "out_lo_v")
    out_hi = log_figure(follower_log, "out_hi_v")
    c_int = log_figure(caps_log, "c_int_pf")
    c_hold = log_figure(caps_log, "c_hold_pf")
    print(f"transfer: bus_slope_v_pc = {slope:.6g} V/pC, from {transfer_log}", flush=True)
    print(f"transfer: out_lo_v = {out_lo:.6g}, out_hi_v = {out_hi:.6g}, from {follower_log}", flush=True)
    print(f"transfer: c_int_pf = {c_int:.6g}, c_hold_pf = {c_hold:.6g}, from {caps_log}", flush=True)

    gain = follower_gain(out_lo, out_hi)
    hand = hand_slope(gain, c_int, c_hold)
    ok, ratio = compare(slope, hand, tol)
    print(f"transfer: follower gain {gain:.5g} over hold {FOLLOWER_HOLD_LOW:g} to {FOLLOWER_HOLD_HIGH:g} V")
    print(f"transfer: slope of the bus against the injected charge: measured {slope:.5g} V/pC, "
          f"hand gain/(C_int + C_hold) {hand:.5g} V/pC, ratio {ratio:.4f}, tolerance {tol:g}: "
          f"{'PASS' if ok else 'FAIL'}")
    return ok


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m escra.figures.transfer")
    sub = ap.add_subparsers(dest="command", required=True)
    s = sub.add_parser("slope", help="the transfer bench's bus slope against the follower's gain over "
                                     "C_int + C_hold")
    s.add_argument("transfer_log", help="the run.log that signoff left for the transfer bench")
    s.add_argument("follower_log", help="the run.log that signoff left for the follower bench at the same corner")
    s.add_argument("caps_log", help="the run.log that signoff left for the caps bench at the same corner")
    s.add_argument("--tol", type=float, default=TOL, help=f"allowed |measured/hand - 1| (default {TOL:g})")
    args = ap.parse_args(argv)
    try:
        ok = _slope(args.transfer_log, args.follower_log, args.caps_log, args.tol)
    except (EscraError, ValueError) as exc:
        print(exc if isinstance(exc, EscraError) else f"escra: error: transfer: {exc}", file=sys.stderr)
        return 2
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
