"""Switch charge injection hand figure"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

from ..errors import EscraError
from ..kit import KIT_NAME
from .measured import log_figure
from .models import MODELS, evaluate, find_model, model_lines, spice_number

SPICEINIT = os.path.join("libs.tech", "ngspice", ".spiceinit")
CORNER_LIB = "cornerMOShv.lib"
MOD_LIB = "sg13g2_moshv_mod.lib"
PARM_LIB = "sg13g2_moshv_parm.lib"

EPSILON_0 = 8.8541878128e-12        # F/m

# device -> prefix of its model card and corner parameters
DEVICES = {
    "sg13_hv_nmos": "sg13g2_hv_nmos",
    "sg13_hv_pmos": "sg13g2_hv_pmos",
}
# bulk when --bulk is not given: the 3.3 V devices' rails
BULK = {"sg13_hv_nmos": 0.0, "sg13_hv_pmos": 3.3}

# A tolerance of 0.5 or more would pass a hand figure that is half the measured one.
TOL_MAX = 0.5
TOL = 0.35

_CARD_ITEM = re.compile(r"([A-Za-z_]\w*)\s*=\s*('[^']*'|[^\s'=]+)")
_PARAM = re.compile(r"\.param\s+([A-Za-z_]\w*)\s*=\s*(\S+)\s*\Z", re.I)


def _fail(param, message, cell="-"):
    raise EscraError(cell, param, message)


# ---- model files -------------------------------------------------------------

def corner_params(models, device, corner):
    """(section, {name: (text, file:line)}) of the device's .param lines in the corner's section of
    cornerMOShv.lib.

    The section is mos_ and the corner's name up to its first underscore, so
    the sign-off corner ss_hot takes mos_ss.
    """
    path = os.path.join(models, CORNER_LIB)
    section = "mos_" + corner.split("_")[0]
    prefix = DEVICES[device] + "_"
    params, inside, found = {}, False, False
    for num, line in enumerate(model_lines(path), 1):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib" and words[1].lower() == section:
            if found:
                _fail("corner", f"{path}:{num}: section {section} is given twice")
            inside = found = True
            continue
        if inside and words and words[0].lower() == ".endl":
            inside = False
            continue
        if not inside or not words or words[0].lower() != ".param":
            continue
        m = _PARAM.match(line.strip())
        if not m:
            _fail("models", f"{path}:{num}: .param line {line.strip()!r} does not parse")
        name = m.group(1).lower()
        if not name.startswith(prefix):
            continue
        if name in params:
            _fail("models", f"{path}:{num}: {name} is given twice in {section}")
        params[name] = (m.group(2), f"{path}:{num}")
    if not found:
        _fail("corner", f"corner {corner!r}: {path} has no section {section}")
    if inside:
        _fail("models", f"{path}: section {section} has no .ENDL")
    return section, params


def subckt_defaults(models, device):
    """{name: (text, file:line)} of the parameters on the device's .subckt line in sg13g2_moshv_mod.lib."""
    path = os.path.join(models, MOD_LIB)
    lines = model_lines(path)
    model = DEVICES[device] + "_psp"
    for num, line in enumerate(lines, 1):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() != device:
            continue
        header = words[2:]
        body = []
        for more in lines[num:]:
            if more.strip().lower().startswith(".ends"):
                break
            body.append(more)
        for more in body:
            if not more.startswith("+"):
                break
            header += more[1:].split()
        if not any(model in more.lower().split() for more in body):
            _fail("models", f"{path}: subckt {device} does not instantiate {model}")
        defaults = {}
        for item in header:
            if "=" in item:
                name, _, text = item.partition("=")
                defaults[name.lower()] = (text, f"{path}:{num}")
        return defaults
    _fail("models", f"{path} has no .subckt {device}")


def model_card(models, device):
    """{name: (text, file:line)} of the .model card that the device's subckt uses, in sg13g2_moshv_parm.lib."""
    path = os.path.join(models, PARM_LIB)
    lines = model_lines(path)
    model = DEVICES[device] + "_psp"
    start = find_model(path, lines, model)
    card = {}
    first = lines[start - 1].split(None, 3)[3:]
    body = [(start, first[0] if first else "")]
    for num, line in enumerate(lines[start:], start + 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if not text.startswith("+"):
            break
        body.append((num, text[1:]))
    for num, text in body:
        rest = _CARD_ITEM.sub("", text)
        if rest.strip():
            _fail("models", f"{path}:{num}: {rest.strip()!r} in model {model} does not parse")
        for name, value in _CARD_ITEM.findall(text):
            name = name.lower()
            if name in card:
                _fail("models", f"{path}:{num}: {name} is given twice in model {model}")
            card[name] = (value.strip("'"), f"{path}:{num}")
    return card


def oxide(models, device, corner):
    """Oxide and overlap figures of the device's model card at a corner.

        C_ox = EPSROXO * eps_0 / TOXO                   (F/m^2)
        C_ov = EPSROXO * eps_0 / TOXOVO * LOV           (F/m of width)

    With SWJUNASYM other than 0 the card's drain side has its own overlap,
    and TOXOVDO and LOVD are read in place of TOXOVO and LOV.
    """
    section, corner_values = corner_params(models, device, corner)
    defaults = subckt_defaults(models, device)
    card = model_card(models, device)
    model = DEVICES[device] + "_psp"

    def number(table, name, kind):
        def get():
            text, where = table[name]
            value = spice_number(text)
            if value is None:
                _fail("models", f"{where}: {name} = {text!r} in {kind} is not a number")
            return value
        return get

    names = {k: number(corner_values, k, section) for k in corner_values}
    names.update({k: number(defaults, k, f"subckt {device}") for k in defaults if k not in names})

    def read(name):
        if name not in card:
            _fail("models", f"{name} is missing from model {model} in {os.path.join(models, PARM_LIB)}")
        text, where = card[name]
        return evaluate(text, names, f"{where}: {name} of {model} at {section}"), text

    asymmetric = read("swjunasym")
    ov_tox, ov_length = ("toxovdo", "lovd") if asymmetric[0] else ("toxovo", "lov")
    got = {name: read(name) for name in ("epsroxo", "toxo", ov_tox, ov_length)}
    for name, (value, text) in got.items():
        if value <= 0:
            _fail("models", f"{name} = {text!r} of {model} at {section} is {value:g}, not positive")
    permittivity = got["epsroxo"][0] * EPSILON_0
    return {
        "section": section,
        "model": model,
        "params": {name: {"value": value, "text": text}
                   for name, (value, text) in [("swjunasym", asymmetric)] + list(got.items())},
        "overlap": (ov_tox, ov_length),
        "cox": permittivity / got["toxo"][0],
        "cov": permittivity / got[ov_tox][0] * got[ov_length][0],
    }


# ---- threshold ----------------------------------------------------------------

def threshold(kit, models, device, w_um, l_um, node, gate, bulk, corner, temp):
    """V_T (V) of the kit device from one ngspice op at V_DS = 0, as PSP reports it.

    PSP gives vth in the n-type sense, so a PMOS threshold comes out
    positive, as |V_T|.
    """
    spiceinit = os.path.join(kit, SPICEINIT)
    if not os.path.isfile(spiceinit):
        _fail("kit", f"the kit's {spiceinit} is missing")
    section = "mos_" + corner.split("_")[0]
    probe = f"@n.xm1.n{device}[vth]"
    deck = "\n".join([
        "switch threshold at V_DS = 0",
        f".lib {os.path.join(os.path.abspath(models), CORNER_LIB)} {section}",
        f".option temp={temp:g}",
        f"XM1 d g s b {device} w={w_um:g}u l={l_um:g}u ng=1 m=1",
        f"VD d 0 {node:g}",
        f"VS s 0 {node:g}",
        f"VG g 0 {gate:g}",
        f"VB b 0 {bulk:g}",
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        "op",
        f"print {probe}",
        ".endc",
        ".end",
        "",
    ])
    env = dict(os.environ, PDK_ROOT=os.path.dirname(kit), PDK=os.path.basename(kit), OMP_NUM_THREADS="1")
    with tempfile.TemporaryDirectory(prefix="charge_") as run:
        shutil.copy(spiceinit, os.path.join(run, ".spiceinit"))
        with open(os.path.join(run, "deck.sp"), "w") as fh:
            fh.write(deck)
        try:
            proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, env=env, capture_output=True, text=True)
        except OSError as exc:
            _fail("ngspice", f"ngspice did not run: {exc}")
    said = proc.stdout + proc.stderr
    m = re.search(re.escape(probe) + r"\s*=\s*(\S+)", said, re.I)
    value = spice_number(m.group(1)) if m else None
    if proc.returncode != 0 or value is None or not math.isfinite(value):
        _fail("ngspice", f"the op of {device} at {section} gave no vth (exit {proc.returncode}): "
                         f"{' '.join(said.split()[-30:])}")
    return value


# ---- hand figure ------------------------------------------------------------

def injection(device, w_um, l_um, cox, cov, vt, node, gate_on, gate_off):
    """Charge (fC) that the switch leaves on its node as it opens, term by term.

    cox in fF/um^2, cov in fF/um of width, vt as threshold() gives it. For an
    NMOS (a PMOS in brackets, with every voltage's sign turned):

        V_ov    = V_gate,on - V_node - V_T            (V_node - V_T - V_gate,on)
        Q_ch    = W * L * C_ox * V_ov
        Q_half  = Q_ch / 2                            fast edge, half to each side
        V_swing = V_node + V_T - V_gate,off           (V_gate,off - V_node + V_T)
        Q_ov    = C_ov * W * V_swing                  the gate's travel after the channel is gone

    The total Q_half + Q_ov lands negative for an NMOS (electrons, gate
    falling) and positive for a PMOS (holes, gate rising).
    """
    if device not in DEVICES:
        _fail("device", f"unknown device {device!r} (known: {', '.join(DEVICES)})")
    for name, value in (("w_um", w_um), ("l_um", l_um), ("cox", cox), ("cov", cov), ("vt", vt),
                        ("node", node), ("gate_on", gate_on), ("gate_off", gate_off)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            _fail(name, f"{name} = {value!r} is not a finite number")
    for name, value in (("w_um", w_um), ("l_um", l_um), ("cox", cox), ("cov", cov)):
        if value <= 0:
            _fail(name, f"{name} = {value!r} is not positive")
    sign = -1.0 if device == "sg13_hv_nmos" else 1.0
    edge = node - sign * vt
    overdrive = sign * (edge - gate_on)
    swing = sign * (gate_off - edge)
    if overdrive <= 0:
        _fail("gate_on", f"gate at {gate_on:g} V leaves the switch off: its edge of conduction is at {edge:.4g} V "
                         f"(node {node:g} V, V_T {vt:.4g} V)")
    if swing <= 0:
        _fail("gate_off", f"gate at {gate_off:g} V does not pass the edge of conduction at {edge:.4g} V, "
                          f"so the channel never vanishes")
    channel = sign * w_um * l_um * cox * overdrive
    overlap = sign * cov * w_um * swing
    return {
        "overdrive": overdrive,
        "edge": edge,
        "swing": swing,
        "channel": channel,
        "half": channel / 2.0,
        "overlap": overlap,
        "total": channel / 2.0 + overlap,
    }


def compare(measured, hand, tol=TOL):
    """(ok, ratio): ratio = measured / hand; ok when |ratio - 1| <= tol.

    Figures of opposite sign give a negative ratio, which no tol below 0.5 passes.
    """
    for name, value in (("measured", measured), ("hand", hand), ("tol", tol)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"compare: {name} = {value!r} is not a finite number")
    if hand == 0:
        raise ValueError("compare: the hand figure is zero")
    if not 0 < tol < TOL_MAX:
        raise ValueError(f"compare: tol = {tol!r} must lie in (0, {TOL_MAX:g}) to fail a factor of 2")
    ratio = measured / hand
    return abs(ratio - 1.0) <= tol, ratio


# ---- command line --------------------------------------------------------------

def switch_cell(toml_path, kit):
    """Name, device, W, L (um) and nets of a switch description."""
    from .. import celldesc
    cell = os.path.splitext(os.path.basename(toml_path))[0]
    d = celldesc.read_toml(toml_path, cell)
    name = d.get("name", cell)
    if name != cell:
        _fail("name", f"description names the cell {name!r}, its file {cell!r}", cell)
    if d.get("primitive") != "switch":
        _fail("primitive", f"primitive {d.get('primitive')!r}; the charge figure is a switch's", cell)
    dev = d.get("device", {})
    device = dev.get("type") if isinstance(dev, dict) else None
    if device not in DEVICES:
        _fail("device.type", f"unknown device {device!r} (known: {', '.join(DEVICES)})", cell)
    wmin, lmin = celldesc.pcell_minimum(kit, device, cell)
    w, l = celldesc.device_size(dev, cell, "device", wmin, lmin)
    nets = d.get("nets", {})
    if not isinstance(nets, dict):
        _fail("nets", "the [nets] table is missing", cell)
    nets = {k: celldesc.net_name(nets.get(k), cell, f"nets.{k}") for k in ("gate", "drain", "source")}
    return {"name": cell, "device": device, "w": w, "l": l, "nets": nets}


def _finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite number")
    return value


def measured_charge(path, figure):
    """The figure (fC) that one bench's run log printed."""
    return log_figure(path, figure)


def _hand(args):
    """Print the hand figure's progress and figures; returns (cell, total in fC)."""
    from ..kit import Kit
    kit = Kit(args.kit)
    desc = switch_cell(args.cell_toml, kit)
    try:
        return _figures(args, kit, desc)
    except EscraError as exc:
        if exc.cell != "-":
            raise
        raise EscraError(desc["name"], exc.param, exc.message)


def _figures(args, kit, desc):
    cell, device, nets = desc["name"], desc["device"], desc["nets"]
    models = args.models or os.path.join(kit.path, MODELS)
    bulk = BULK[device] if args.bulk is None else args.bulk
    size = f"{device} W={desc['w']:g}u L={desc['l']:g}u"
    print(f"charge: {cell}: {size}, node {nets['drain']} at {args.node:g} V, bulk at {bulk:g} V, "
          f"gate {nets['gate']} from {args.gate_on:g} to {args.gate_off:g} V", flush=True)

    # read the oxide and overlap from the cards
    ox = oxide(models, device, args.corner)
    print(f"charge: {cell}: model {ox['model']} at {ox['section']}, from {models}", flush=True)
    for name, p in ox["params"].items():
        value = f"{p['value']:.6g}"
        shown = value if spice_number(p["text"]) == p["value"] else f"{p['text']} = {value}"
        print(f"charge: {cell}: {name} = {shown}", flush=True)

    # take V_T from the kit's op in the on state
    if args.vt is None:
        print(f"charge: {cell}: ngspice op of {size} at V_DS = 0, V_G {args.gate_on:g} V, "
              f"{ox['section']}, {args.temp:g} degC", flush=True)
        vt = threshold(kit.path, models, device, desc["w"], desc["l"], args.node, args.gate_on, bulk,
                       args.corner, args.temp)
        print(f"charge: {cell}: vth of the op {vt:.6g} V", flush=True)
    else:
        vt = args.vt
        print(f"charge: {cell}: V_T given, {vt:g} V (no ngspice run)", flush=True)

    # work out the terms and print them
    t = injection(device, desc["w"], desc["l"], ox["cox"] * 1e3, ox["cov"] * 1e9, vt,
                  args.node, args.gate_on, args.gate_off)
    tox, ov_tox, ov_length = (ox["params"][k]["value"] for k in ("toxo",) + ox["overlap"])
    figures = [
        ("tox_nm", f"{tox * 1e9:.5g}"),
        ("toxov_nm", f"{ov_tox * 1e9:.5g}"),
        ("lov_nm", f"{ov_length * 1e9:.5g}"),
        ("cox_ff_per_um2", f"{ox['cox'] * 1e3:.5g}"),
        ("cov_ff_per_um", f"{ox['cov'] * 1e9:.5g}"),
        ("vt_v", f"{vt:.5g}"),
        ("overdrive_v", f"{t['overdrive']:.5g}"),
        ("swing_after_channel_v", f"{t['swing']:.5g}"),
        ("q_channel_fc", f"{t['channel']:+.5g}"),
        ("q_half_fc", f"{t['half']:+.5g}"),
        ("q_overlap_fc", f"{t['overlap']:+.5g}"),
        ("q_total_fc", f"{t['total']:+.5g}"),
    ]
    for name, text in figures:
        print(f"{name} = {text}")
    return cell, t["total"]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m escra.figures.charge")
    sub = ap.add_subparsers(dest="command", required=True)
    h = sub.add_parser("hand", help="the charge a switch leaves on its node as it opens")
    v = sub.add_parser("compare", help="a charge that a bench printed in its run log against the hand figure")
    v.add_argument("run_log", help="the run.log that signoff sim left for one bench and corner")
    for p in (h, v):
        p.add_argument("cell_toml")
        p.add_argument("--node", type=_finite, required=True, help="the node's voltage (V)")
        p.add_argument("--gate-on", type=_finite, required=True, help="the gate while the switch conducts (V)")
        p.add_argument("--gate-off", type=_finite, required=True, help="the gate once it has opened (V)")
        p.add_argument("--bulk", type=_finite, help="the bulk (V; default 0 for NMOS, 3.3 for PMOS)")
        p.add_argument("--corner", default="tt", help="kit corner; ss_hot takes mos_ss (default tt)")
        p.add_argument("--temp", type=_finite, default=27.0, help="temperature of the op (degC, default 27)")
        p.add_argument("--vt", type=_finite, help="take this V_T (V, |V_T| for PMOS) and run no ngspice")
        p.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", ""), KIT_NAME))
        p.add_argument("--models", help="folder of the three HV MOS model files (default: the kit's)")
    v.add_argument("--figure", required=True, help="the name of the charge (fC) that the bench prints")
    v.add_argument("--tol", type=float, default=TOL, help=f"allowed |measured/hand - 1| (default {TOL:g})")
    args = ap.parse_args(argv)
    try:
        # read the measured charge before any simulation
        if args.command == "compare":
            if not 0 < args.tol < TOL_MAX:
                _fail("tol", f"--tol {args.tol:g} must lie in (0, {TOL_MAX:g}) to fail a factor of 2")
            measured = measured_charge(args.run_log, args.figure)
            print(f"charge: {args.figure} = {measured:+.6g} fC, from {args.run_log}", flush=True)

        cell, hand = _hand(args)
        if args.command == "hand":
            return 0
        ok, ratio = compare(measured, hand, args.tol)
    except (EscraError, ValueError) as exc:
        print(exc if isinstance(exc, EscraError) else f"escra: error: charge: {exc}", file=sys.stderr)
        return 2
    verdict = "PASS" if ok else "FAIL, signs differ" if ratio < 0 else "FAIL"
    print(f"charge: {cell}: {args.figure} of {args.run_log}: measured {measured:+.4g} fC, hand {hand:+.4g} fC, "
          f"ratio {ratio:.3f}, tolerance {args.tol:g}: {verdict}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
