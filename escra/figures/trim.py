"""Trim DAC sizing: LSB table and reach"""

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from ..errors import EscraError
from ..kit import KIT_NAME
from .measured import compare, corner_of, measured_values, parse_log
from .sizing import mirror_ratio_terms, pair_offset_terms

CORNERS = ("tt", "ss_hot", "ff_cold", "sf", "fs")
CONFIG = "signoff/escra.toml"
VALUES = "build/signoff/escra/spec/values.csv"
LSB_TABLE = "build/trim/lsb_table.csv"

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
# The offset before trim takes population sigmas from Pelgrom's law at each
# corner's gm/Id, because 30 samples read the pair's sigma 18 % low. A
# mirror's pair of sides is output/reference, as its sigma row measures it.
PAIR_CELL = "cells/ota_inpair.toml"
MIRRORS = {"nsink_match_sigma": ("cells/ota_nsink.toml", "nsink", "B", "C"),
           "pload_ratio_b_sigma": ("cells/ota_pload.toml", "pload", "B", "A")}
BENCHES = ("pair", "nsink", "pload", "dac", "reach")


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


def unit_counts(desc):
    """Units of each side of a pair's or mirror's pattern."""
    letters = "".join(desc["rows"])
    return {x: letters.count(x) for x in set(letters)}


def population_sigmas(kit, cells, gm_over_id):
    """Pelgrom sigmas of the pair (mV), the sinks' match and the load's ratio (%),
    each at its own units' gm/Id: {row: sigma}."""
    pair = cells["pair_offset_sigma"]
    out = {"pair_offset_sigma": pair_offset_terms(kit, pair["device"], pair["w"], pair["l"],
                                                  unit_counts(pair)["A"], gm_over_id["pair"])["sigma_mv"]}
    for row, (_, bench, side_out, side_ref) in MIRRORS.items():
        desc = cells[row]
        count = unit_counts(desc)
        if side_out not in count or side_ref not in count:
            _fail(row, f"{desc['name']} has no sides {side_out} and {side_ref}")
        out[row] = mirror_ratio_terms(kit, desc["device"], desc["w"], desc["l"], count[side_ref],
                                      count[side_out], gm_over_id[bench])["sigma_pct"]
    return out


def load_cells(kit):
    """The descriptions that the population sigmas read, as the build reads them."""
    from .. import celldesc
    from ..kit import Kit
    cells = {}
    for row, path in [("pair_offset_sigma", PAIR_CELL)] + [(r, m[0]) for r, m in MIRRORS.items()]:
        name = os.path.splitext(os.path.basename(path))[0]
        cells[row] = celldesc.load(path, Kit(kit, name), name)
    return cells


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


def corner_row(corner, pair, dac, reach, population, sigmas):
    """Every figure of one corner's line of the LSB table, with its budget checks.
    population holds the corner's pair, sinks and load sigmas, sigmas the
    step sigma rows of signoff's values.csv."""
    gm, gmid = need(pair, ("gm_us", "gm_over_id"), f"pair at {corner}")
    lsb_na, dnl_max = need(dac, ("lsb_na", "dnl_max"), f"dac at {corner}")
    low, high, ha, hb = need(reach, ("range_low_mv", "range_high_mv", "halved_a_mv", "halved_b_mv"),
                             f"reach at {corner}")
    pair_mv, sink_pct, load_pct = need(population, ("pair_offset_sigma", "nsink_match_sigma",
                                                    "pload_ratio_b_sigma"), f"population sigmas at {corner}")
    steps = [sigmas[r][corner] for r in STEP_ROWS if corner in sigmas.get(r, {})]
    if len(steps) != 1:
        _fail("values", f"{len(steps)} step sigma rows at {corner}; one is needed")
    lsb = lsb_mv(lsb_na, gm)
    sigma = pretrim_sigma_mv(pair_mv, sink_pct, load_pct, gm)
    res = residual_mv(lsb, dnl_max, steps[0])
    reach_min = min(abs(low), abs(high))
    halved_ratio = min(past_range(ha, low, high), past_range(hb, low, high))
    four = SIGMAS_OF_RANGE * sigma
    checks = [
        (f"residual {res:.3f} mV <= {RESIDUAL_MAX_MV} mV", res <= RESIDUAL_MAX_MV),
        (f"range {reach_min:.2f} mV >= {SIGMAS_OF_RANGE:g} population sigma = {four:.2f} mV "
         f"({reach_min - four:+.2f} mV)", reach_min >= four),
        (f"both signs: code 0 at {low:+.2f} mV, code 31 at {high:+.2f} mV", low * high < 0),
        (f"halved pair {halved_ratio:.2f} times past the range", halved_ratio > 1.0),
    ]
    return {"corner": corner, "gm_over_id": gmid, "gm_us": gm, "lsb_na": lsb_na, "lsb_mv": lsb,
            "step_sigma": steps[0], "residual_mv": res, "pair_mv": pair_mv, "sink_pct": sink_pct,
            "load_pct": load_pct, "sigma_mv": sigma, "range_mv": reach_min, "range_over_four": reach_min / four,
            "halved_a_mv": ha, "halved_b_mv": hb, "halved_ratio": halved_ratio, "checks": checks}


# ---- table and reach -------------------------------------------------------

def table(rows):
    """The datasheet's LSB table, in Markdown."""
    head = ("| corner | gm/Id of the pair (/V) | gm (uS) | LSB (nA) | LSB (mV) | MSB step sigma (LSB) "
            "| residual (mV) | pair sigma (mV) | sinks' match sigma (%) | load's ratio sigma (%) "
            "| offset sigma before trim (mV) | range a side (mV) | range over 4 sigma | halved pair A / B (mV) |")
    out = [head, "|" + "---|" * head.count(" | ") + "---|"]
    for r in rows:
        out.append(f"| {r['corner']} | {r['gm_over_id']:.2f} | {r['gm_us']:.3f} | {r['lsb_na']:.3f} "
                   f"| {r['lsb_mv']:.3f} | {r['step_sigma']:.3f} | {r['residual_mv']:.3f} | {r['pair_mv']:.3f} "
                   f"| {r['sink_pct']:.3f} | {r['load_pct']:.3f} | {r['sigma_mv']:.3f} | {r['range_mv']:.2f} "
                   f"| {r['range_over_four']:.3f} | {r['halved_a_mv']:+.1f} / {r['halved_b_mv']:+.1f} |")
    return "\n".join(out)


def write_lsb_table(rows, path):
    """The LSB and the population sigma before trim of each corner, for the
    calibration's summary."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", encoding="utf-8") as fh:
        fh.write("corner,lsb_mv,sigma_mv,range_mv\n")
        for r in rows:
            fh.write(f"{r['corner']},{r['lsb_mv']:.5f},{r['sigma_mv']:.5f},{r['range_mv']:.4f}\n")


def short_corners(rows):
    """Corners whose range holds less than 4 population sigmas."""
    return [r["corner"] for r in rows if r["range_over_four"] < 1.0]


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
    t.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", ""), KIT_NAME))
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
            sigmas = read_sigmas(args.values, STEP_ROWS)
            unit_na = unit_current_na(args.cell)
            cells = load_cells(args.kit)
            rows = []
            # every corner's nominal runs at once, each in a folder of its own
            jobs = [(b, c) for c in CORNERS for b in BENCHES]
            with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
                done = dict(zip(jobs, pool.map(lambda job: simulate(job[0], job[1], args.config), jobs)))
            for corner in CORNERS:
                sims = {b: done[(b, corner)] for b in BENCHES}
                gmids = {b: need(sims[b], ("gm_over_id",), f"{b} at {corner}")[0] for b in ("pair", "nsink", "pload")}
                population = population_sigmas(args.kit, cells, gmids)
                print(f"trim: {corner} population sigmas at gm/Id {gmids['pair']:.2f}, {gmids['nsink']:.2f} and "
                      f"{gmids['pload']:.2f} /V: pair {population['pair_offset_sigma']:.4f} mV, sinks' match "
                      f"{population['nsink_match_sigma']:.4f} %, "
                      f"load's ratio {population['pload_ratio_b_sigma']:.4f} %", flush=True)
                rows.append(corner_row(corner, sims["pair"], sims["dac"], sims["reach"], population, sigmas))
                results += dac_checks(corner, sims["dac"], unit_na, args.tol)
                results += reach_checks(corner, sims["pair"], sims["dac"], sims["reach"], args.tol)
            print(table(rows))
            write_lsb_table(rows, LSB_TABLE)
            short = short_corners(rows)
            print("trim: the range holds 4 population sigmas at every corner" if not short else
                  f"trim: the range falls short of 4 population sigmas at {', '.join(short)}")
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
