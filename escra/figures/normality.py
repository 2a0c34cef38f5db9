"""Dark-level spread and its normality ratio"""

import argparse
import math
import os
import random
import re
import sys

from ..errors import EscraError
from .measured import read_log

FIGURE = "level_mv"
COUNT = 16
# Theta over sigma of a normal population, sqrt(2/pi)
NORMAL_RATIO = math.sqrt(2.0 / math.pi)

# The band is the central 95 % of the ratio over normal sets of the same count,
# drawn here with a fixed seed. A set of 16 scatters from about 0.68 to 0.87,
# far wider than the few percent that the paper's sets of 68 to 106 show, and
# centred near 0.785, not 0.798, because sigma is taken over n - 1.
DRAWS = 20000
SEED = 15
LEVEL = 0.95
MIN_COUNT = 4

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_LINE = re.compile(rf"{FIGURE}\s*=\s*({_NUMBER})")
_NAMED = re.compile(rf"{FIGURE}\s*=")


def _fail(param, message):
    raise EscraError("-", param, message)


def read_level(path):
    """The one level_mv of a sample's log; none, two or a garbled one stops."""
    text = read_log(path)
    found = []
    for line in text.splitlines():
        words = line.strip()
        if not _NAMED.match(words):
            continue
        m = _LINE.fullmatch(words)
        if not m:
            _fail("log", f"{path}: {words!r} is not {FIGURE} = number")
        value = float(m.group(1))
        if not math.isfinite(value):
            _fail("log", f"{path}: {words!r} is not finite")
        found.append(value)
    if len(found) != 1:
        _fail("log", f"{path} holds {len(found)} lines of {FIGURE}; exactly one is needed")
    return found[0]


def spread(values):
    """Count, mean, sigma over n - 1, theta (mean absolute deviation about the mean) and their ratios."""
    n = len(values)
    if n < 2:
        _fail("count", f"{n} values hold no spread")
    mean = math.fsum(values) / n
    sum_squares = math.fsum((v - mean) ** 2 for v in values)
    sigma = math.sqrt(sum_squares / (n - 1))
    if not sigma > 0:
        _fail("sigma", f"the {n} values are all {mean:g}: sigma is zero, so theta/sigma is undefined")
    theta = math.fsum(abs(v - mean) for v in values) / n
    sigma_n = math.sqrt(sum_squares / n)
    return {"count": n, "mean": mean, "sigma": sigma, "theta": theta, "ratio": theta / sigma,
            "ratio_n": theta / sigma_n}


def band(count, draws=DRAWS, seed=SEED, level=LEVEL):
    """(low, high): the central `level` of theta/sigma over `draws` normal sets of `count`."""
    if count < MIN_COUNT:
        _fail("count", f"a band needs sets of at least {MIN_COUNT}, not {count}")
    if not 0.0 < level < 1.0 or draws < 100:
        _fail("band", f"level {level} and draws {draws} give no band")
    rng = random.Random(seed)
    ratios = []
    for _ in range(draws):
        ratios.append(spread([rng.gauss(0.0, 1.0) for _ in range(count)])["ratio"])
    ratios.sort()
    tail = (1.0 - level) / 2.0
    return ratios[int(math.floor(tail * draws))], ratios[int(math.ceil((1.0 - tail) * draws)) - 1]


def verdict(ratio, low, high):
    return low <= ratio <= high


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m escra.figures.normality",
                                 description="theta/sigma of the dark levels against a normal spread")
    ap.add_argument("logs", nargs="+", help="one command.log a sample, each with one level_mv line")
    ap.add_argument("--count", type=int, default=COUNT, help=f"logs expected (default {COUNT})")
    args = ap.parse_args(argv)
    try:
        if args.count < MIN_COUNT:
            _fail("count", f"--count {args.count} is under {MIN_COUNT}")
        if len(args.logs) != args.count:
            _fail("count", f"{len(args.logs)} logs given, {args.count} expected: {' '.join(args.logs)}")
        values = []
        for path in args.logs:
            values.append(read_level(path))
            print(f"normality: read {path}: {FIGURE} {values[-1]:.4f}", flush=True)
        got = spread(values)
        low, high = band(got["count"])
    except EscraError as exc:
        print(exc, file=sys.stderr)
        return 2
    ok = verdict(got["ratio"], low, high)
    off = 100.0 * (got["ratio"] / NORMAL_RATIO - 1.0)
    print(f"normality: count {got['count']}")
    print(f"normality: mean {got['mean']:.4f} mV")
    print(f"normality: sigma {got['sigma']:.4f} mV (sample standard deviation, over n - 1)")
    print(f"normality: theta {got['theta']:.4f} mV (mean absolute deviation about the mean)")
    print(f"normality: theta/sigma {got['ratio']:.4f} against {NORMAL_RATIO:.4f} for a normal spread ({off:+.1f} %)")
    print(f"normality: theta/sigma_n {got['ratio_n']:.4f} (sigma over n, as the matrix paper gives it)")
    print(f"normality: band {low:.4f} to {high:.4f} (central {100 * LEVEL:g} % of {DRAWS} normal sets of "
          f"{got['count']}, seed {SEED})")
    print(f"normality: theta/sigma {got['ratio']:.4f} {'inside' if ok else 'outside'} the band: "
          f"{'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
