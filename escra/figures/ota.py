"""OTA gain and loop crossover hand figures"""

import argparse
import math
import os
import shutil
import subprocess
import sys

from ..errors import EscraError
from ..kit import KIT_NAME
from .measured import compare, log_figure, positive
from .sizing import cascode_rout

TOL = 0.25
SPICEINIT = os.path.join("libs.tech", "ngspice", ".spiceinit")

# figures each comparison reads from its deck's log
GAIN_FIGURES = ("gain_db", "gm_side", "gds_pair", "gm_nc", "gmb_nc", "gds_nc", "gds_nu",
                "gm_pc", "gmb_pc", "gds_pc", "gds_pu")
CROSSOVER_FIGURES = ("fc_hz", "gm_loop", "c_comp_f", "gm_inj", "gmb_inj", "gds_inj", "rd")


def parallel(r_one, r_two):
    """Two resistances (ohm) in parallel."""
    a, b = positive("r_one", r_one), positive("r_two", r_two)
    return a * b / (a + b)


def gain_terms(f):
    """Open-loop gain (V/V) as gm_side (R_C || R_B) with its two output resistances.

    R_C is ota_nsink's C cascodes over the folding node dn, where the C units
    and the pair's B side both sit, so both drain conductances degenerate the
    cascodes. R_B is ota_pload's B cascodes over their units.
    """
    positive("gm_side", f["gm_side"])
    positive("gds_pair", f["gds_pair"])
    r_sink = cascode_rout(f["gm_nc"], f["gmb_nc"], f["gds_nc"], f["gds_nu"] + f["gds_pair"])
    r_sink_units = cascode_rout(f["gm_nc"], f["gmb_nc"], f["gds_nc"], f["gds_nu"])
    r_load = cascode_rout(f["gm_pc"], f["gmb_pc"], f["gds_pc"], f["gds_pu"])
    return {
        "gain": f["gm_side"] * parallel(r_sink, r_load),
        "r_sink": r_sink,
        "r_load": r_load,
        "gain_units_only": f["gm_side"] * parallel(r_sink_units, r_load),
    }


def crossover_terms(f):
    """Loop crossover (Hz) as Gm / (2 pi C_comp) times the share of in's conductance that m_inj's gm holds.

    Below the pole of in, in follows og by gm_inj / (gm_inj + gmb_inj +
    gds_inj + 1/rd), since int is held and vdet is ac ground. The pole of in
    with cd is left out.
    """
    gm = positive("gm_loop", f["gm_loop"])
    c_comp = positive("c_comp_f", f["c_comp_f"])
    gm_inj = positive("gm_inj", f["gm_inj"])
    gmb_inj = positive("gmb_inj", f["gmb_inj"])
    gds_inj = positive("gds_inj", f["gds_inj"])
    rd = positive("rd", f["rd"])
    share = gm_inj / (gm_inj + gmb_inj + gds_inj + 1.0 / rd)
    unity = gm / (2.0 * math.pi * c_comp)
    return {"fc": unity * share, "share": share, "unity": unity}


def read_figures(log, names):
    """{name: value} of the figures a comparison needs, each from the log."""
    return {name: log_figure(log, name) for name in names}


def run_deck(deck, spice_dir, log, kit, values=None):
    """Run a deck at its own corner on the netlists in spice_dir, beside a copy of the kit's
    .spiceinit, and write ngspice's output to log. Each word of values that the deck holds
    is replaced by its value first, and a word it lacks is an error."""
    if not os.path.isfile(deck):
        raise EscraError("-", "deck", f"no deck at {deck}")
    if not os.path.isdir(spice_dir):
        raise EscraError("-", "spice", f"no netlists at {spice_dir}: run make first")
    folder = os.path.dirname(os.path.abspath(log))
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(kit, SPICEINIT), os.path.join(folder, ".spiceinit"))
    name = os.path.basename(deck)
    with open(deck) as fh:
        text = fh.read().replace("SPICEDIR", os.path.abspath(spice_dir))
    for word, value in (values or {}).items():
        if word not in text:
            raise EscraError("-", "deck", f"{deck} has no {word} to set")
        text = text.replace(word, value)
    with open(os.path.join(folder, name), "w") as fh:
        fh.write(text)

    # one thread a run
    env = dict(os.environ, PDK=os.path.basename(kit), OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=300)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise EscraError("-", "ngspice", f"{name} did not run: {exc}")
    with open(log, "w") as fh:
        fh.write(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise EscraError("-", "ngspice", f"{name} ended with exit code {proc.returncode}; see {log}")
    return log


def _gain(log, tol):
    f = read_figures(log, GAIN_FIGURES)
    t = gain_terms(f)
    measured = 10.0 ** (f["gain_db"] / 20.0)
    print(f"ota: R_C = {t['r_sink']:.4g} ohm, R_B = {t['r_load']:.4g} ohm, gm_side = {f['gm_side']:.4g} S")
    print(f"ota: without the pair's gds on dn the hand gain would be {t['gain_units_only']:.4g} V/V")
    ok, ratio = compare(measured, t["gain"], tol)
    print(f"ota: gain of {log}: measured {measured:.4g} V/V ({f['gain_db']:.2f} dB), hand {t['gain']:.4g} V/V "
          f"({20 * math.log10(t['gain']):.2f} dB), ratio {ratio:.3f}, tolerance {tol:g}: {'PASS' if ok else 'FAIL'}")
    return ok


def _crossover(log, tol):
    f = read_figures(log, CROSSOVER_FIGURES)
    t = crossover_terms(f)
    print(f"ota: Gm/(2 pi C_comp) = {t['unity']:.4g} Hz, C_comp = {f['c_comp_f'] * 1e12:.4f} pF, "
          f"m_inj's share of in = {t['share']:.4f}")
    ok, ratio = compare(f["fc_hz"], t["fc"], tol)
    print(f"ota: crossover of {log}: measured {f['fc_hz']:.4g} Hz, hand {t['fc']:.4g} Hz, ratio {ratio:.3f}, "
          f"tolerance {tol:g}: {'PASS' if ok else 'FAIL'}")
    return ok


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m escra.figures.ota")
    sub = ap.add_subparsers(dest="command", required=True)
    r = sub.add_parser("run", help="run a deck of tests/cases on the schematic netlists and keep its log")
    r.add_argument("deck")
    r.add_argument("log")
    r.add_argument("--spice", default=os.path.join("build", "spice"), help="folder of the netlists")
    r.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", ""), KIT_NAME))
    g = sub.add_parser("gain", help="the open-loop gain at 10 Hz against gm (R_C || R_B)")
    c = sub.add_parser("crossover", help="the loop's crossover against Gm/(2 pi C_comp) times m_inj's share")
    for p in (g, c):
        p.add_argument("log", help="the log of the deck's run")
        p.add_argument("--tol", type=float, default=TOL, help=f"allowed |measured/hand - 1| (default {TOL:g})")
    args = ap.parse_args(argv)
    try:
        if args.command == "run":
            run_deck(args.deck, args.spice, args.log, args.kit)
            print(f"ota: ran {args.deck}, log {args.log}")
            return 0
        ok = (_gain if args.command == "gain" else _crossover)(args.log, args.tol)
    except (EscraError, ValueError) as exc:
        print(exc if isinstance(exc, EscraError) else f"escra: error: ota: {exc}", file=sys.stderr)
        return 2
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
