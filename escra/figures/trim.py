"""Trim DAC sizing: LSB table and reach"""

import argparse
import math
import os
import subprocess
import sys

from ..errors import EscraError
from .measured import compare, corner_of, measured_values, parse_log

CORNERS = ("tt", "ss_hot", "ff_cold", "sf", "fs")
CONFIG = "signoff/escra.toml"
VALUES = "build/signoff/escra/spec/values.csv"

# the budget of the nearest-code residual (the 1.0 mV of bias_error less 20 %)
RESIDUAL_MAX_MV = 0.8
# Drift of the bias over theta, an estimate until the channel's trim bench
# measures it: 60 dB of OTA gain against some 20 mV of change in M_inj's
# V_GS over the 1.5 V swing gives 20 uV.
DRIFT_MV = 0.05
SIGMAS_OF_RANGE = 4.0
# the folding sinks' and the load's currents that their ratio errors act on
SINK_NA = 500.0
LOAD_NA = 200.0
UNITS = 31
STEP_ROWS = ("dac_step_sigma", "dac_step_sigma_hot")


def _fail(param, message):
    raise EscraError("-", param, message)


def need(figures, names, where):
    missing = [n for n in names if n not in figures]
    if missing:
        _fail(where, f"{where} lacks {', '.join(missing)}")
    return [figures[n] for n in names]


def simulate(bench, corner, config=CONFIG):
    """Nominal run of one bench at one corner, on the extracted netlists, in a
    folder of its own (signoff empties its folder at every run)."""
    out = os.path.join("build", "trim", f"{bench}_{corner}")
    cmd = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", out]
    print("trim: " + " ".join(cmd), flush=True)
    try:
        proc = subprocess.run(cmd, capture_output=True, text=True, timeout=900)
    except (OSError, subprocess.TimeoutExpired) as exc:
        _fail(bench, f"signoff sim {bench} --corner {corner} did not run: {exc}")
    said = proc.stdout + proc.stderr
    if proc.returncode != 0 or "Error" in said:
        _fail(bench, f"signoff sim {bench} --corner {corner} exited {proc.returncode}: "
                     f"{' '.join(said.split()[-30:])}")
    log = os.path.join(out, "spec", bench, corner, "run.log")
    try:
        with open(log, encoding="utf-8", errors="replace") as fh:
            text = fh.read()
    except OSError as exc:
        _fail(bench, f"no run log of {bench} at {corner}: {exc}")
    return parse_log(text, f"{bench} at {corner}")


def read_sigmas(path, rows):
    """{row: {corner: sigma}} of the sigma rows in signoff's spec/values.csv."""
    out = {}
    for row in rows:
        out[row] = {corner_of(where): sigma for where, _, sigma in measured_values(path, row)}
    return out


# ---- figures ---------------------------------------------------------------

def lsb_mv(lsb_na, gm_us):
    """Offset moved by one code: the LSB current over the pair's gm of one side."""
    if not (lsb_na > 0 and gm_us > 0):
        _fail("lsb", f"LSB {lsb_na} nA and gm {gm_us} uS must both be positive")
    return lsb_na / gm_us


def expected_shift_mv(code, lsb):
    """Offset at `code` less the mid-scale offset. out_a feeds the A side's
    folding node, so a higher code asks B for more current and lowers inn."""
    return -(2 * code - UNITS) / 2.0 * lsb


def pretrim_sigma_mv(pair_mv, sink_pct, load_pct, gm_us):
    """The OTA's offset before trim: the pair, the sinks' match and the load's
    ratio, in quadrature, each current error over the pair's gm."""
    sink = sink_pct / 100.0 * SINK_NA / gm_us
    load = load_pct / 100.0 * LOAD_NA / gm_us
    return math.sqrt(pair_mv ** 2 + sink ** 2 + load ** 2)


def residual_mv(lsb, dnl_max, step_sigma):
    """Half an LSB, plus the largest step's excess, plus the drift over theta."""
    return 0.5 * lsb + (max(dnl_max, 0.0) + 3.0 * step_sigma) * lsb + DRIFT_MV


def past_range(halved, low, high):
    """A halved pair's offset over the range end of the same sign."""
    ends = [e for e in (low, high) if e * halved > 0]
    if len(ends) != 1:
        _fail("reach", f"range ends {low:+.3f} and {high:+.3f} mV hold no single end of the sign of "
                       f"the halved offset {halved:+.3f} mV")
    return abs(halved) / abs(ends[0])


def corner_row(corner, pair, dac, reach, sigmas):
    """Every figure of one corner's line of the LSB table, with its budget checks."""
    gm, gmid = need(pair, ("gm_us", "gm_over_id"), f"pair at {corner}")
    lsb_na, dnl_max = need(dac, ("lsb_na", "dnl_max"), f"dac at {corner}")
    low, high, ha, hb = need(reach, ("range_low_mv", "range_high_mv", "halved_a_mv", "halved_b_mv"),
                             f"reach at {corner}")
    got = {}
    for row in ("pair_offset_sigma", "nsink_match_sigma", "pload_ratio_b_sigma"):
        if corner not in sigmas.get(row, {}):
            _fail("values", f"no {row} at {corner}")
        got[row] = sigmas[row][corner]
    steps = [sigmas[r][corner] for r in STEP_ROWS if corner in sigmas.get(r, {})]
    if len(steps) != 1:
        _fail("values", f"{len(steps)} step sigma rows at {corner}; one is needed")
    lsb = lsb_mv(lsb_na, gm)
    sigma = pretrim_sigma_mv(got["pair_offset_sigma"], got["nsink_match_sigma"], got["pload_ratio_b_sigma"], gm)
    res = residual_mv(lsb, dnl_max, steps[0])
    reach_min = min(abs(low), abs(high))
    halved_ratio = min(past_range(ha, low, high), past_range(hb, low, high))
    checks = [
        (f"residual {res:.3f} mV <= {RESIDUAL_MAX_MV} mV", res <= RESIDUAL_MAX_MV),
        (f"range {reach_min:.2f} mV >= {SIGMAS_OF_RANGE:g} sigma = {SIGMAS_OF_RANGE * sigma:.2f} mV",
         reach_min >= SIGMAS_OF_RANGE * sigma),
        (f"both signs: code 0 at {low:+.2f} mV, code 31 at {high:+.2f} mV", low * high < 0),
        (f"halved pair {halved_ratio:.2f} times past the range", halved_ratio > 1.0),
    ]
    return {"corner": corner, "gm_over_id": gmid, "gm_us": gm, "lsb_na": lsb_na, "lsb_mv": lsb,
            "step_sigma": steps[0], "residual_mv": res, "sigma_mv": sigma, "range_mv": reach_min,
            "halved_a_mv": ha, "halved_b_mv": hb, "halved_ratio": halved_ratio, "checks": checks}


# ---- table and reach -------------------------------------------------------

def table(rows):
    """The datasheet's LSB table, in Markdown."""
    head = ("| corner | gm/Id of the pair (/V) | gm (uS) | LSB (nA) | LSB (mV) | MSB step sigma (LSB) "
            "| residual (mV) | offset sigma before trim (mV) | range a side (mV) | halved pair A / B (mV) |")
    out = [head, "|" + "---|" * head.count(" | ") + "---|"]
    for r in rows:
        out.append(f"| {r['corner']} | {r['gm_over_id']:.2f} | {r['gm_us']:.3f} | {r['lsb_na']:.3f} "
                   f"| {r['lsb_mv']:.3f} | {r['step_sigma']:.3f} | {r['residual_mv']:.3f} | {r['sigma_mv']:.3f} "
                   f"| {r['range_mv']:.2f} | {r['halved_a_mv']:+.1f} / {r['halved_b_mv']:+.1f} |")
    return "\n".join(out)


def reach_checks(corner, pair, dac, reach, tol):
    """The reach bench's shifts and steps against the LSB current over gm: both
    sides of mid-scale, so both signs."""
    gm, = need(pair, ("gm_us",), f"pair at {corner}")
    lsb_na, = need(dac, ("lsb_na",), f"dac at {corner}")
    lsb = lsb_mv(lsb_na, gm)
    out = []
    # the bench's steps: 7 to 8 below mid-scale, 23 to 24 above
    for code, step_from in ((7, 7), (24, 23)):
        shift, step = need(reach, (f"shift_c{code}_mv", f"step_c{code}_mv"), f"reach at {corner}")
        for name, measured, hand in ((f"shift at code {code}", shift, expected_shift_mv(code, lsb)),
                                     (f"step {step_from} to {step_from + 1}", step, -lsb)):
            ok, ratio = compare(measured, hand, tol)
            out.append((f"{corner} {name}: reach {measured:+.4f} mV, LSB over gm {hand:+.4f} mV, "
                        f"ratio {ratio:.4f}", ok))
    return out


def dac_checks(corner, dac, unit_na, tol):
    """The DAC bench's LSB and MSB step against two unit currents, the step of a
    steered DAC (one unit leaves out_b and joins out_a)."""
    lsb_na, msb = need(dac, ("lsb_na", "msb_step_lsb"), f"dac at {corner}")
    hand = 2.0 * unit_na
    out = []
    for name, measured in (("LSB", lsb_na), ("MSB step", msb * lsb_na)):
        ok, ratio = compare(measured, hand, tol)
        out.append((f"{corner} {name}: dac {measured:.4f} nA, two units {hand:.4f} nA, ratio {ratio:.4f}", ok))
    return out


def unit_current_na(toml_path):
    """The unit current of a DAC's description, in nA, as the build reads it."""
    from .. import celldesc
    from ..kit import Kit
    cell = os.path.splitext(os.path.basename(toml_path))[0]
    desc = celldesc.load(toml_path, Kit(None, cell), cell)
    if desc["primitive"] != "dac":
        _fail("cell", f"{toml_path} describes a {desc['primitive']}, not a dac")
    return desc["unit_current"] * 1e9


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m escra.figures.trim")
    sub = ap.add_subparsers(dest="command", required=True)
    t = sub.add_parser("table", help="the LSB table: every corner's LSB, residual, range and halved offset, "
                                      "with the reach checks at every corner")
    t.add_argument("--values", default=VALUES)
    t.add_argument("--tol", type=float, default=0.05)
    t.add_argument("--cell", default="cells/trim_dac.toml")
    r = sub.add_parser("reach", help="the reach bench against the LSB over gm, at given corners")
    r.add_argument("--corner", action="append", required=True, choices=CORNERS)
    r.add_argument("--tol", type=float, default=0.05)
    r.add_argument("--cell", default="cells/trim_dac.toml")
    for p in (t, r):
        p.add_argument("--config", default=CONFIG)
    args = ap.parse_args(argv)
    results = []
    try:
        if args.command == "table":
            sigmas = read_sigmas(args.values, ("pair_offset_sigma", "nsink_match_sigma", "pload_ratio_b_sigma")
                                 + STEP_ROWS)
            unit_na = unit_current_na(args.cell)
            rows = []
            for corner in CORNERS:
                sims = {b: simulate(b, corner, args.config) for b in ("pair", "dac", "reach")}
                rows.append(corner_row(corner, sims["pair"], sims["dac"], sims["reach"], sigmas))
                results += dac_checks(corner, sims["dac"], unit_na, args.tol)
                results += reach_checks(corner, sims["pair"], sims["dac"], sims["reach"], args.tol)
            print(table(rows))
            for row in rows:
                results += [(f"{row['corner']} {text}", ok) for text, ok in row["checks"]]
        else:
            unit_na = unit_current_na(args.cell)
            for corner in args.corner:
                sims = {b: simulate(b, corner, args.config) for b in ("pair", "dac", "reach")}
                results += dac_checks(corner, sims["dac"], unit_na, args.tol)
                results += reach_checks(corner, sims["pair"], sims["dac"], sims["reach"], args.tol)
    except (EscraError, ValueError) as exc:
        print(exc if isinstance(exc, EscraError) else f"escra: error: trim: {exc}", file=sys.stderr)
        return 2
    for text, ok in results:
        print(f"trim: {text}: {'PASS' if ok else 'FAIL'}")
    return 0 if all(ok for _, ok in results) else 1


if __name__ == "__main__":
    sys.exit(main())
