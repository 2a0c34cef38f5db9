"""Hold memory against the charge share"""

import argparse
import math
import re
import sys

from ..errors import EscraError
from .measured import log_figure, positive, read_log

# A hold that samples int without tracking keeps C_hold / (C_int + C_hold) of
# the last frame's step, about a third. The tracked hold must keep under 1 %
# of that, so a hold that only half tracks still fails.
RATIO = 0.01
PASSES = 2


def _fail(param, message):
    raise EscraError("-", param, message)


def log_series(path, figure, count):
    """Every value of one figure in the order of the log. Stops when the log is
    missing, when a line of that figure is not 'name = number', or when the
    run printed it other than count times."""
    text = read_log(path)
    values = []
    name = re.escape(figure)
    for line in text.splitlines():
        words = line.strip()
        if not re.match(name + r"\s*=", words):
            continue
        m = re.fullmatch(name + r"\s*=\s*([-+0-9.eE]+)", words)
        try:
            value = float(m.group(1)) if m else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            _fail("log", f"{path}: {words!r} is not {figure} = number")
        values.append(value)
    if len(values) != count:
        _fail("log", f"{path} printed {figure} {len(values)} times, not {count}")
    return values


def charge_share(step_v, c_int_pf, c_hold_pf):
    """What a sampled hold keeps of a step between the last frame's held value and int (V)."""
    c_hold = positive("c_hold_pf", c_hold_pf)
    return step_v * c_hold / (positive("c_int_pf", c_int_pf) + c_hold)


def _compare(hold_log, caps_log, ratio):
    # read every figure first, so a missing one stops before any verdict
    steps = log_series(hold_log, "step_v", PASSES)
    memories = log_series(hold_log, "memory_mv", PASSES)
    multiples = log_series(hold_log, "iph_multiple", PASSES)
    c_int = log_figure(caps_log, "c_int_pf")
    c_hold = log_figure(caps_log, "c_hold_pf")
    print(f"hold: step_v = {steps}, memory_mv = {memories}, from {hold_log}", flush=True)
    print(f"hold: c_int_pf = {c_int:.6g}, c_hold_pf = {c_hold:.6g}, from {caps_log}", flush=True)

    ok = True
    for step, memory, multiple in zip(steps, memories, multiples):
        share_mv = 1e3 * charge_share(step, c_int, c_hold)
        passed = abs(memory) <= ratio * abs(share_mv)
        ok = ok and passed
        print(f"hold: second frame at {multiple:.4g} iph, step {step:+.4f} V: memory {memory:+.4f} mV, "
              f"a sampled hold's share {share_mv:+.1f} mV, {abs(memory / share_mv):.2e} of it, "
              f"at most {ratio:g}: {'PASS' if passed else 'FAIL'}")
    return ok


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m escra.figures.hold")
    sub = ap.add_subparsers(dest="command", required=True)
    s = sub.add_parser("compare", help="the hold bench's memory against C_hold / (C_int + C_hold) of the step")
    s.add_argument("hold_log", help="the run.log that signoff left for the hold bench")
    s.add_argument("caps_log", help="the run.log that signoff left for the caps bench at the same corner")
    s.add_argument("--ratio", type=float, default=RATIO,
                   help=f"largest |memory| over the charge share (default {RATIO:g})")
    args = ap.parse_args(argv)
    try:
        if not 0 < args.ratio < 0.5:
            raise ValueError(f"ratio = {args.ratio!r} must lie in (0, 0.5) to fail a hold that half tracks")
        ok = _compare(args.hold_log, args.caps_log, args.ratio)
    except (EscraError, ValueError) as exc:
        print(exc if isinstance(exc, EscraError) else f"escra: error: hold: {exc}", file=sys.stderr)
        return 2
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
