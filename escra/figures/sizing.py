"""Hand sizing figures from the kit's mismatch parameters"""

import argparse
import math
import os
import sys

from ..errors import EscraError
from ..kit import KIT_NAME
from .measured import corner_of, measured_values, positive
from .models import read_mismatch_params

# device -> prefix of its parameters in the mismatch library
DEVICE_PREFIX = {
    "sg13_hv_pmos": "sg13g2_hv_pmos",
    "sg13_hv_nmos": "sg13g2_hv_nmos",
}
# the parameters the hand calculation reads, per device
PARAMS = ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm")

# compare(): a per-device sigma taken for the pair's is off by sqrt(2) either
# way (ratio 1.414 or 0.707); a tolerance must keep both outside.
TOL_MAX = 1.0 - 1.0 / math.sqrt(2.0) - 1e-3


def _fail(param, message):
    raise EscraError("-", param, message)


def pair_offset_terms(kit_path, device, w_um, l_um, units_per_side, gm_over_id):
    """The pair's offset sigma (mV) and its terms; see pair_offset_sigma_mv."""
    if device not in DEVICE_PREFIX:
        _fail("device", f"unknown device {device!r} (known: {', '.join(DEVICE_PREFIX)})")
    w = positive("w_um", w_um)
    l = positive("l_um", l_um)
    gmid = positive("gm_over_id", gm_over_id)
    if isinstance(units_per_side, bool) or not isinstance(units_per_side, int) or units_per_side < 1:
        _fail("units_per_side", f"units_per_side = {units_per_side!r} is not a positive whole number")
    n = units_per_side
    params = read_mismatch_params(kit_path)
    prefix = DEVICE_PREFIX[device]
    got = {}
    for p in PARAMS:
        key = f"{prefix}_{p}"
        if key not in params:
            _fail("kit", f"{key} is missing from the kit's mismatch library")
        got[p] = params[key]
        if got[p] < 0:
            _fail("kit", f"{key} = {got[p]!r} is negative")
    area = w * l                                              # um^2, one unit
    svt_unit = got["delvto_mm"] / math.sqrt(area)            # V, one unit
    sbeta_factuo_unit = got["factuo_mm"] / math.sqrt(area)   # relative, one unit
    sbeta_w_unit = got["dw_mm"] / (w * 1e-6)                 # relative, one unit
    sbeta_l_unit = got["dl_mm"] / (l * 1e-6)                 # relative, one unit
    sbeta_unit = math.sqrt(sbeta_factuo_unit ** 2 + sbeta_w_unit ** 2 + sbeta_l_unit ** 2)
    side = 1.0 / math.sqrt(n)        # n independent units in parallel
    pair = math.sqrt(2.0)            # difference of two independent sides
    vt_mv = 1e3 * svt_unit * side * pair
    beta_mv = 1e3 * sbeta_unit * side * pair / gmid
    factuo_mv = 1e3 * sbeta_factuo_unit * side * pair / gmid
    geometry_mv = 1e3 * math.sqrt(sbeta_w_unit ** 2 + sbeta_l_unit ** 2) * side * pair / gmid
    return {
        "sigma_mv": math.hypot(vt_mv, beta_mv),
        "vt_mv": vt_mv,                    # threshold term
        "beta_mv": beta_mv,                # current-factor term (factuo, W and L together)
        "factuo_mv": factuo_mv,            # of which: factuo alone
        "geometry_mv": geometry_mv,        # of which: W and L alone
        "unit_vt_mv": 1e3 * svt_unit,      # one device's threshold sigma
        "unit_beta": sbeta_unit,           # one device's relative current-factor sigma
        "params": {f"{prefix}_{p}": got[p] for p in PARAMS},
    }


def pair_offset_sigma_mv(kit_path, device, w_um, l_um, units_per_side, gm_over_id):
    """Sigma (mV) of a common-centroid pair's input offset, by Pelgrom's law,
    from the kit's own mismatch parameters.

    The offset is the pair's Delta V_GS at equal drain currents: side A's gate
    minus side B's gate when both carry the same current.

    How the kit applies mismatch (sg13g2_moshv_mod_mismatch.lib, the
    sg13_hv_pmos / sg13_hv_nmos subcircuits, parameters from
    sg13g2_moshv_mismatch.lib), per device instance:

        delvto = agauss(0, delvto_mm / sqrt(m*l*w*1e12), 1)     [V]
        factuo = agauss(1, factuo_mm / sqrt(m*l*w*1e12), 1)     [current factor]
        w      = agauss(w, dw_mm, 1),  l = agauss(l, dl_mm, 1)   [m, not area-scaled]

    with w and l in metres, so m*l*w*1e12 is the gate area in um^2, and
    agauss(nominal, a, 1) drawing a Gaussian of sigma a.

    Derivation, for one unit of area A = W*L (um^2), m = 1:
        sigma_VT,unit   = delvto_mm / sqrt(A)
        sigma_beta,unit = sqrt((factuo_mm/sqrt(A))^2 + (dw_mm/W)^2 + (dl_mm/L)^2)
                          (relative; beta ~ factuo * W / L)
    One side is n such units in parallel carrying equal currents, so its
    effective threshold and current factor are the units' means:
        sigma_side = sigma_unit / sqrt(n)
    The offset is the difference of two independent sides:
        sigma_pair = sqrt(2) * sigma_side
    A current-factor error d(beta)/beta moves V_GS at a fixed current by
    (d(beta)/beta) / (gm/Id), so
        sigma_offset = sqrt(2/n) * sqrt(sigma_VT,unit^2 + (sigma_beta,unit / (gm/Id))^2)

    Assumptions, each stated:
    - every unit draws its own, independent delvto, factuo, W and L (the
      kit's agauss calls are per instance); no correlation between them;
    - each unit is one instance with m = 1 (a unit written with m > 1 gets
      the smaller sigma of its total area in the kit, which this does not model);
    - first order: small deviations, all units of a side at the same bias and
      the same gm/Id, so a side's figures are its units' plain means;
    - W and L errors act on the current factor only (W/L); the threshold's
      dependence on L (roll-off) is neglected, which holds for L = 1 um;
    - the dummies carry no current and add nothing;
    - gm/Id is the units' at the pair's operating point and corner, given by
      the caller (23.7 /V at tt for ota_inpair at 0.3 uA a side);
    - layout gradients are taken as cancelled by the common centroid; only
      random mismatch is counted.

    For ota_inpair (sg13_hv_pmos, W = 8u, L = 1u, 4 units a side, gm/Id 23.7):
    sqrt(2) * 4.5 mV / sqrt(32) = 1.125 mV from the threshold, 0.10 mV from the
    current factor (0.04 of it factuo), 1.13 mV in all.

    Fails with an EscraError on an unknown device, a non-positive or
    non-numeric size, units_per_side or gm/Id, a kit path that is not
    ihp-sg13g2, and a missing or garbled library or parameter.
    """
    return pair_offset_terms(kit_path, device, w_um, l_um, units_per_side, gm_over_id)["sigma_mv"]


def mirror_ratio_terms(kit_path, device, w_um, l_um, n_ref, n_out, gm_over_id):
    """Sigma (%) of a mirror's current ratio between two sides of n_ref and n_out units.

    Each unit's current error is gm/Id times its threshold error plus its
    current-factor error, from the same kit parameters as the pair:
        sigma_unit = sqrt((gm/Id * sigma_VT,unit)^2 + sigma_beta,unit^2)
    A side of n units in parallel averages n such errors, and the ratio is
    the difference of two independent sides:
        sigma_ratio = sqrt(1/n_ref + 1/n_out) * sigma_unit
    gm/Id is the units' at the bench's operating point. The cascodes are
    taken as adding nothing: they carry the unit's current whatever their
    own threshold.
    """
    for name, n in (("n_ref", n_ref), ("n_out", n_out)):
        if isinstance(n, bool) or not isinstance(n, int) or n < 1:
            _fail(name, f"{name} = {n!r} is not a positive whole number")
    unit = pair_offset_terms(kit_path, device, w_um, l_um, 1, gm_over_id)
    side = math.sqrt(1.0 / n_ref + 1.0 / n_out)
    vt = unit["unit_vt_mv"] * 1e-3 * positive("gm_over_id", gm_over_id)
    beta = unit["unit_beta"]
    return {
        "sigma_pct": 100.0 * side * math.hypot(vt, beta),
        "vt_pct": 100.0 * side * vt,
        "beta_pct": 100.0 * side * beta,
        "params": unit["params"],
    }


def dac_step_terms(kit_path, device, w_um, l_um, units, gm_over_id):
    """Sigma (in LSB) of a steered DAC's step that moves `units` units from one
    output to the other (all 2^bits - 1 of them at the MSB step).

    Each unit's current error is sigma_unit as in mirror_ratio_terms. At the
    MSB step the top bit's units move to out_a and all the others to out_b,
    so the net output changes by 2 (sum of the top bit's units - sum of the
    rest). Its sigma is 2 sqrt(units) sigma_unit I_u, and an LSB is 2 I_u:
        sigma_step = sqrt(units) * sigma_unit   (LSB)
    """
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        _fail("units", f"units = {units!r} is not a positive whole number")
    unit = pair_offset_terms(kit_path, device, w_um, l_um, 1, gm_over_id)
    vt = unit["unit_vt_mv"] * 1e-3 * positive("gm_over_id", gm_over_id)
    beta = unit["unit_beta"]
    root = math.sqrt(units)
    return {"sigma_lsb": root * math.hypot(vt, beta), "vt_lsb": root * vt, "beta_lsb": root * beta,
            "params": unit["params"]}


def cascode_rout(gm_cascode, gmb_cascode, gds_cascode, gds_unit):
    """Output resistance (ohm) of a cascoded side from its devices' small-signal figures.

    Every figure is the side's total (its units in parallel):
        R_out = r_c + r_u + (gm_c + gmb_c) * r_c * r_u,   r = 1/gds
    """
    for name, value in (("gm_cascode", gm_cascode), ("gds_cascode", gds_cascode), ("gds_unit", gds_unit)):
        positive(name, value)
    if isinstance(gmb_cascode, bool) or not isinstance(gmb_cascode, (int, float)) or gmb_cascode < 0:
        _fail("gmb_cascode", f"gmb_cascode = {gmb_cascode!r} is not a number of 0 or more")
    r_c, r_u = 1.0 / gds_cascode, 1.0 / gds_unit
    return r_c + r_u + (gm_cascode + gmb_cascode) * r_c * r_u


def compare(measured, hand, tol=0.25):
    """(ok, ratio): ratio = measured / hand; ok when |ratio - 1| <= tol.

    The default 0.25 fails a factor of 2 either way and a factor of sqrt(2)
    either way (a per-device sigma taken for the pair's, or the reverse: ratio
    0.707 or 1.414). A tolerance of TOL_MAX (0.29) or more could pass 0.707 and
    is refused. A measured or hand figure that is zero, negative or not a
    finite number raises ValueError.
    """
    for name, value in (("measured", measured), ("hand", hand), ("tol", tol)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"compare: {name} = {value!r} is not a finite number")
    if measured <= 0:
        raise ValueError(f"compare: measured sigma {measured!r} is not positive")
    if hand <= 0:
        raise ValueError(f"compare: hand sigma {hand!r} is not positive")
    if not 0 < tol <= TOL_MAX:
        raise ValueError(f"compare: tol = {tol!r} must lie in (0, {TOL_MAX:.3f}] to fail a factor of sqrt(2)")
    ratio = measured / hand
    return abs(ratio - 1.0) <= tol, ratio


# ---- command line ----------------------------------------------------------

# gm/Id of the ota_inpair units at 0.3 uA each, sg13_hv_pmos W/L = 8u/1u, tt
# (ngspice op of benches/tb_pair.sch, inn moved by 0.1 mV: 23.75 /V; the
# description's comment gives 23.7, and 17.3 at ss_hot).
GM_OVER_ID_TT = 23.7


def _cell(toml_path, kit_path):
    """A cell's description, read and checked by escra.celldesc as the build reads it."""
    from .. import celldesc
    from ..kit import Kit
    cell = os.path.splitext(os.path.basename(toml_path))[0]
    return celldesc.load(toml_path, Kit(kit_path, cell), cell)


def _hand(desc, args):
    """(text, figure) of the hand sigma that a row of this cell is held against."""
    kit, gmid = args.kit, args.gm_over_id
    if gmid is None:
        if desc["primitive"] != "pair":
            raise EscraError(desc["name"], "gm_over_id", f"a {desc['primitive']}'s hand figure needs "
                             f"--gm-over-id of its units")
        gmid = GM_OVER_ID_TT
    count = {x: sum(r.count(x) for r in desc["rows"]) for x in set("".join(desc["rows"]))}
    size = f"{desc['device']} W={desc['w']:g}u L={desc['l']:g}u"
    if desc["primitive"] == "dac":
        if args.between:
            raise EscraError(desc["name"], "between", "a DAC's hand figure is always its MSB step")
        units = 2 ** desc["bits"] - 1
        t = dac_step_terms(kit, desc["device"], desc["w"], desc["l"], units, gmid)
        return (f"hand sigma {t['sigma_lsb']:.4f} LSB of the MSB step ({size}, {units} units moved, "
                f"gm/Id {gmid:g}: threshold {t['vt_lsb']:.4f}, current factor {t['beta_lsb']:.4f})",
                t["sigma_lsb"], "LSB")
    if desc["primitive"] == "pair":
        if args.between:
            raise EscraError(desc["name"], "between", "a pair's offset is always A against B")
        t = pair_offset_terms(kit, desc["device"], desc["w"], desc["l"], count["A"], gmid)
        return (f"hand sigma {t['sigma_mv']:.4f} mV ({size}, {count['A']} units a side, gm/Id {gmid:g}: "
                f"threshold {t['vt_mv']:.4f} mV, current factor {t['beta_mv']:.4f} mV)", t["sigma_mv"], "mV")
    sides = (args.between or "B/A").split("/")
    if len(sides) != 2 or any(x not in count for x in sides):
        raise EscraError(desc["name"], "between", f"--between {args.between!r} does not name two sides of "
                         f"pattern {'/'.join(desc['rows'])!r}")
    n_out, n_ref = (count[x] for x in sides)
    t = mirror_ratio_terms(kit, desc["device"], desc["w"], desc["l"], n_ref, n_out, gmid)
    return (f"hand sigma {t['sigma_pct']:.4f} % ({size}, {sides[0]} {n_out} units against {sides[1]} {n_ref}, "
            f"gm/Id {gmid:g}: threshold {t['vt_pct']:.4f} %, current factor {t['beta_pct']:.4f} %)",
            t["sigma_pct"], "%")


def _paper(limits):
    """Print the paper's conditions; a condition that fails is a result, so 0 unless the input is bad."""
    from . import paper
    try:
        lines = paper.report(limits)
    except EscraError as exc:
        print(exc, file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m escra.figures.sizing")
    sub = ap.add_subparsers(dest="command", required=True)
    h = sub.add_parser("hand", help="the Pelgrom hand figure of a pair or of a mirror's ratio")
    h.add_argument("cell_toml")
    v = sub.add_parser("compare-values", help="sigmas from signoff's spec/values.csv against the hand figure")
    v.add_argument("values")
    v.add_argument("cell_toml")
    v.add_argument("--row", default="pair_offset_sigma")
    v.add_argument("--tol", type=float, default=0.25)
    v.add_argument("--corner", help="compare this corner's sigma only (gm/Id is that corner's)")
    for p in (h, v):
        p.add_argument("--gm-over-id", type=float, help=f"the units' gm/Id (a pair's default: {GM_OVER_ID_TT})")
        p.add_argument("--between", help="a mirror's two sides, output/reference (default B/A)")
        p.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", ""), KIT_NAME))
    r = sub.add_parser("paper", help="the readout paper's injection and kTC conditions at the specification's point")
    r.add_argument("--limits", default=os.path.join("signoff", "escra.limits.toml"))
    args = ap.parse_args(argv)
    if args.command == "paper":
        return _paper(args.limits)
    try:
        desc = _cell(args.cell_toml, args.kit)
        text, hand, unit = _hand(desc, args)
        print(f"pelgrom: {desc['name']}: {text}")
        if args.command == "hand":
            return 0
        measured = measured_values(args.values, args.row)
        if args.corner:
            measured = [m for m in measured if corner_of(m[0]) == args.corner]
            if not measured:
                raise EscraError("-", "values", f"{args.values} holds no {args.row} at corner {args.corner}")
        results = [(where, n_s, sigma) + compare(sigma, hand, args.tol) for where, n_s, sigma in measured]
    except (EscraError, ValueError) as exc:
        print(exc if isinstance(exc, EscraError) else f"escra: error: pelgrom: {exc}", file=sys.stderr)
        return 2
    for where, n_s, sigma, ok, ratio in results:
        print(f"pelgrom: {desc['name']}: {args.row} at {where}: {sigma:.4f} {unit}, ratio {ratio:.3f}, "
              f"tolerance {args.tol:g}: {'PASS' if ok else 'FAIL'}")
    return 0 if all(r[3] for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
