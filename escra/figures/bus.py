"""Bus settling hand figure"""

import argparse
import math
import os
import sys

from ..errors import EscraError
from ..kit import KIT_NAME
from .measured import compare, log_figure, positive
from . import ota

TOL = 0.25
CBUS = 2e-12
BAND = 1e-3
BOLTZMANN_OVER_Q = 8.617333e-5

# figures the comparison reads from the follower deck's log
FOLLOWER_FIGURES = ("fo_v", "id_fol", "gm_fol", "gmb_fol", "gds_fol", "gds_sink", "r_sel", "g_fo")
STEPS = 4000


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def ekv_current(v):
    """EKV's normalized drain current ln^2(1 + e^(v/2)) at a normalized pinch-off less source voltage v."""
    half = v / 2.0
    soft = half + math.log1p(math.exp(-half)) if half > 30 else math.log1p(math.exp(half))
    return soft * soft


def inversion_root(ratio):
    """q = sqrt(IC) at which (1 - e^-q) / q, the source conductance times U_T over the current, equals ratio."""
    if not 0.0 < ratio < 1.0:
        raise EscraError("-", "g_s", f"(gm + gmb) U_T / I = {ratio:.4g} lies outside (0, 1): "
                         "the follower is not in the EKV model's range")
    low, high = 0.0, 1.0
    while (1.0 - math.exp(-high)) / high > ratio:
        high *= 2.0
    for _ in range(200):
        middle = (low + high) / 2.0
        if middle > 0 and (1.0 - math.exp(-middle)) / middle > ratio:
            low = middle
        else:
            high = middle
    return (low + high) / 2.0


def follower_law(f, temp_c):
    """The follower's current against how far its source sits below the settled level.

    m_fol's gate is held and its source moves, so in EKV's form the current
    is I_spec F(v_f + dV / U_T) with no slope factor. I_spec and v_f come from
    the current and gm + gmb at the settled level. The drain conductances of
    m_fol and of the sink act as one linear conductance beside it.
    """
    current = positive("id_fol", f["id_fol"])
    g_ekv = positive("gm_fol", f["gm_fol"]) + positive("gmb_fol", f["gmb_fol"])
    g_lin = positive("gds_fol", f["gds_fol"]) + positive("gds_sink", f["gds_sink"])
    ut = thermal_voltage(temp_c)
    q = inversion_root(g_ekv * ut / current)
    i_spec = current / (q * q)
    v_final = 2.0 * math.log(math.expm1(q))

    def net(drop):
        return i_spec * ekv_current(v_final + drop / ut) - current + g_lin * drop
    return net, {"ic": q * q, "i_spec": i_spec, "g_s": g_ekv + g_lin, "ut": ut}


def charging_current(net, r_sel, step):
    """Current into the bus when it lies step below its settled level, with r_sel between fo and the bus."""
    low, high = 0.0, step
    for _ in range(100):
        drop = (low + high) / 2.0
        if drop + r_sel * net(drop) > step:
            high = drop
        else:
            low = drop
    drop = (low + high) / 2.0
    return net(drop)


def settling_terms(f, start_v, cbus=CBUS, band=BAND, temp_c=27.0):
    """Settling time (s) of the bus from start_v up to band below fo_v.

    cbus dV/dt is the follower's current above the sink's, as a quasi-static
    function of how far the bus lies below the settled level, through r_sel
    in series. The time is the integral of cbus dV over that current, on a
    logarithmic grid of the step.
    """
    final = f["fo_v"]
    step = final - start_v
    if step <= band:
        raise EscraError("-", "start", f"the bus must start more than the {band * 1e3:g} mV band below its level, "
                         f"and starts {step * 1e3:.4g} mV below it")
    cbus = positive("cbus", cbus)
    band = positive("band", band)
    r_sel = positive("r_sel", f["r_sel"])
    net, law = follower_law(f, temp_c)
    tau = cbus * (1.0 / law["g_s"] + r_sel)

    # integrate cbus / I dV with V = exp(u), splitting at 4 U_T
    knee = 4.0 * law["ut"]
    low, high = math.log(band), math.log(step)
    width = (high - low) / STEPS
    total, slew = 0.0, 0.0
    for k in range(STEPS):
        u = low + (k + 0.5) * width
        v = math.exp(u)
        part = cbus * v / charging_current(net, r_sel, v) * width
        total += part
        if v > knee:
            slew += part
    return {"settle": total, "slew": slew, "tail": total - slew, "tau": tau, "step": step,
            "small_signal": tau * math.log(step / band), **law}


def read_figures(log, names):
    return {name: log_figure(log, name) for name in names}


def run_deck(deck, spice_dir, log, kit, level):
    """Run the follower deck at the level (V) on the netlists in spice_dir and write ngspice's output to log."""
    level = positive("level", level)
    return ota.run_deck(deck, spice_dir, log, kit, {"LEVEL": f"{level:.6g}"})


def dark_pass(bench_log):
    """(settle_ns, final_v, pch_end_v) of the bench's dark pass, the first that it prints.
    Stops unless the dark pass ends at the highest level of all the passes."""
    values = {name: printed(bench_log, name) for name in ("settle_ns", "final_v", "pch_end_v")}
    levels = values["final_v"]
    if len(levels) < 2 or any(len(series) != len(levels) for series in values.values()):
        raise EscraError("-", "log", f"{bench_log}: settle_ns, final_v and pch_end_v are not printed "
                         "once in each of two passes or more")
    if levels[0] < max(levels):
        raise EscraError("-", "log", f"{bench_log}: the first pass ends at {levels[0]:.4f} V, below "
                         f"{max(levels):.4f} V, so it is not the dark one")
    return {name: series[0] for name, series in values.items()}


def printed(path, figure):
    """Every value that a bench's print line gave a figure, in order. meas echoes its
    figures in another spacing, so only the print form 'name = value' counts."""
    if not os.path.isfile(path):
        raise EscraError("-", "log", f"the run log {path} is missing")
    with open(path, encoding="utf-8", errors="replace") as fh:
        text = fh.read()
    values = []
    for line in text.splitlines():
        if not line.startswith(figure + " = "):
            continue
        word = line[len(figure) + 3:].strip()
        try:
            value = float(word)
        except ValueError:
            raise EscraError("-", "log", f"{path}: {line.strip()!r} is not {figure} = number")
        if not math.isfinite(value):
            raise EscraError("-", "log", f"{path}: {figure} = {word} is not finite")
        values.append(value)
    if not values:
        raise EscraError("-", "log", f"{path} printed no {figure}")
    return values


def _compare(bench_log, follower_log, tol, cbus):
    bench = dark_pass(bench_log)
    f = read_figures(follower_log, FOLLOWER_FIGURES)
    if abs(f["fo_v"] - bench["final_v"]) > 1e-3:
        raise EscraError("-", "level", f"the follower deck sits at {f['fo_v']:.4f} V, "
                         f"not at the bench's dark level {bench['final_v']:.4f} V")
    t = settling_terms(f, bench["pch_end_v"], cbus=cbus)

    # the device figures must add up to the conductance that the ac run sees at fo
    if abs(t["g_s"] / positive("g_fo", f["g_fo"]) - 1.0) > 0.02:
        raise EscraError("-", "g_s", f"gm + gmb + gds of m_fol and the sink's gds make {t['g_s'] * 1e6:.4g} uS, "
                         f"but fo sees {f['g_fo'] * 1e6:.4g} uS")
    print(f"bus: I = {f['id_fol'] * 1e6:.4g} uA, g_s = {t['g_s'] * 1e6:.4g} uS, IC = {t['ic']:.3g}, "
          f"r_sel = {f['r_sel']:.4g} ohm, tau = cbus (1/g_s + r_sel) = {t['tau'] * 1e9:.4g} ns")
    print(f"bus: {t['step']:.4f} V step: {t['slew'] * 1e9:.4g} ns to come within 4 U_T, {t['tail'] * 1e9:.4g} ns from there; "
          f"tau ln(step / 1 mV) alone would be {t['small_signal'] * 1e9:.4g} ns")
    hand = t["settle"] * 1e9
    ok, ratio = compare(bench["settle_ns"], hand, tol)
    print(f"bus: settling of {bench_log}: measured {bench['settle_ns']:.4g} ns, hand {hand:.4g} ns, "
          f"ratio {ratio:.3f}, tolerance {tol:g}: {'PASS' if ok else 'FAIL'}")
    return ok


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m escra.figures.bus")
    sub = ap.add_subparsers(dest="command", required=True)
    r = sub.add_parser("run", help="run the follower deck at the dark level of a bus bench log")
    r.add_argument("deck")
    r.add_argument("bench_log", help="the bus bench's run log at tt")
    r.add_argument("log")
    r.add_argument("--spice", default=os.path.join("build", "spice"), help="folder of the netlists")
    r.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", ""), KIT_NAME))
    c = sub.add_parser("compare", help="the dark level's settling time against the follower's hand figure")
    c.add_argument("bench_log", help="the bus bench's run log at tt")
    c.add_argument("follower_log", help="the follower deck's log")
    c.add_argument("--tol", type=float, default=TOL, help=f"allowed |measured/hand - 1| (default {TOL:g})")
    c.add_argument("--cbus", type=float, default=CBUS, help=f"bus capacitance in F (default {CBUS:g})")
    args = ap.parse_args(argv)
    try:
        if args.command == "run":
            level = dark_pass(args.bench_log)["final_v"]
            run_deck(args.deck, args.spice, args.log, args.kit, level)
            print(f"bus: ran {args.deck} at {level:.6g} V, log {args.log}")
            return 0
        ok = _compare(args.bench_log, args.follower_log, args.tol, args.cbus)
    except (EscraError, ValueError) as exc:
        print(exc if isinstance(exc, EscraError) else f"escra: error: bus: {exc}", file=sys.stderr)
        return 2
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
