"""python -m escra.checks CELL [CELL ...] [--gds PATH] [--desc PATH] [--only LIST]

Runs ESCRA's geometry checks on built cells and prints one line per check and
cell (PASS, FAIL or N/A). Exit 0 when every line is PASS or N/A, 1 otherwise
(a failed check, or one that could not run). {cell} in --gds and --desc stands
for the cell name.
"""

import argparse
import sys

from . import ORDER, line, run_cell


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(line("FAIL", "checks", "-", f"cannot run: {message}"))
        sys.exit(1)


def main(argv=None):
    ap = _Parser(prog="python -m escra.checks",
                 description="ESCRA's own geometry checks (centroid, dummies, rings) on built GDS.")
    ap.add_argument("cells", nargs="+", metavar="CELL")
    ap.add_argument("--gds", default="build/gds/{cell}.gds", help="GDS path, {cell} replaced (default %(default)s)")
    ap.add_argument("--desc", default="cells/{cell}.toml", help="description path (default %(default)s)")
    ap.add_argument("--only", default=",".join(ORDER), help="comma-separated subset of " + ",".join(ORDER))
    args = ap.parse_args(argv)
    only = [c.strip() for c in args.only.split(",") if c.strip()]
    bad = [c for c in only if c not in ORDER]
    failed = False
    if bad or not only:
        print(line("FAIL", "checks", ",".join(args.cells),
                   f"cannot run: unknown check(s) {', '.join(bad) or '(none given)'}; known: {', '.join(ORDER)}"))
        return 1
    for cell in args.cells:
        try:
            results = run_cell(cell, args.gds.replace("{cell}", cell), args.desc.replace("{cell}", cell), only)
        except Exception as exc:     # run_cell catches its own; this is the last guard
            results = [("FAIL", c, cell, f"crashed: {type(exc).__name__}: {' '.join(str(exc).split())}")
                       for c in only]
        for status, check, c, msg in results:
            print(line(status, check, c, msg), flush=True)
            if status not in ("PASS", "N/A"):
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
