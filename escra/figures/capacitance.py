"""MIM array hand capacitance and mismatch"""

import argparse
import math
import os
import re
import sys
import tomllib

from ..errors import EscraError
from ..kit import KIT_NAME
from .measured import compare, corner_of, log_figure, measured_values
from .models import MODELS, evaluate, find_model, model_lines, spice_number

CORNER_LIB = "cornerCAP.lib"
MOD_LIB = "capacitors_mod.lib"
MISMATCH_LIB = "capacitors_mod_mismatch.lib"
MODEL = "cmim_core"
SUBCKT = "cap_cmim"
LIMITS = os.path.join("signoff", "escra.limits.toml")

# --corner of the hand figure -> section of cornerCAP.lib
SECTIONS = {"typ": "cap_typ", "tt": "cap_typ", "bcs": "cap_bcs", "wcs": "cap_wcs"}

TOL_VALUE = 0.05
TOL_SIGMA = 0.25

# The mismatch library scales every instance by this, with l and w in metres.
# Any other form would need another hand formula, so it is refused.
SCALE_FORM = "(1+(cap_carea_mm-1)/sqrt(l*w*1e12))"

_PARAM = re.compile(r"\.param\s+([A-Za-z_]\w*)\s*=\s*(.+?)\s*\Z", re.I)
_MODEL_ITEM = re.compile(r"([A-Za-z_]\w*)\s*=\s*('[^']*'|[^\s()=]+)")
_AGAUSS = re.compile(r"'?\s*agauss\(\s*([^,()]+?)\s*,\s*([^,()]+?)\s*,\s*(.+?)\s*\)\s*'?", re.I)
_MM_OK = re.compile(r"\(?\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\s*\)?", re.I)


def _fail(param, message, cell="-"):
    raise EscraError(cell, param, message)


def _number(text, where):
    value = spice_number(text)
    if value is None:
        value = evaluate(text, {}, where)
    return value


# ---- model files -------------------------------------------------------------

def area_capacitance(models, section):
    """cap_carea (F per um^2 of plate) as the section of cornerCAP.lib sets it."""
    path = os.path.join(models, CORNER_LIB)
    inside = found = False
    value = None
    for num, line in enumerate(model_lines(path), 1):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".lib" and len(words) >= 2 and words[1].lower() == section:
            if found:
                _fail("corner", f"{path}:{num}: section {section} is given twice")
            inside = found = True
        elif inside and head == ".endl":
            inside = False
        elif inside and head == ".param":
            m = _PARAM.match(line.strip())
            if not m:
                _fail("models", f"{path}:{num}: .param line {line.strip()!r} does not parse")
            if m.group(1).lower() != "cap_carea":
                continue
            if value is not None:
                _fail("models", f"{path}:{num}: cap_carea is given twice in {section}")
            value = _number(m.group(2), f"{path}:{num}: cap_carea of {section}")
    if not found:
        _fail("corner", f"{path} has no section {section}")
    if inside:
        _fail("models", f"{path}: section {section} has no .ENDL")
    if value is None:
        _fail("models", f"{path}: section {section} sets no cap_carea")
    if value <= 0:
        _fail("models", f"{path}: cap_carea of {section} is {value:g}, not positive")
    return value


def sidewall_capacitance(models):
    """CJSW (F per um of plate edge) of the cmim_core model card; its CJ must be cap_carea."""
    path = os.path.join(models, MOD_LIB)
    lines = model_lines(path)
    start = find_model(path, lines, MODEL)
    first = lines[start - 1].split(None, 2)
    card = [first[2] if len(first) > 2 else ""]
    for more in lines[start:]:
        if not more.strip().startswith("+"):
            break
        card.append(more.strip()[1:])
    text = " ".join(card)
    items = {}
    for name, value in _MODEL_ITEM.findall(text):
        if name.lower() in items:
            _fail("models", f"{path}:{start}: {name} is given twice in model {MODEL}")
        items[name.lower()] = value.strip("'")
    if items.get("cj", "").lower() != "cap_carea":
        _fail("models", f"{path}:{start}: CJ of model {MODEL} is {items.get('cj')!r}, not cap_carea, "
                        f"so the corner's area capacitance does not reach it")
    if "cjsw" not in items:
        _fail("models", f"CJSW is missing from model {MODEL} in {path}")
    value = spice_number(items["cjsw"])
    if value is None or not math.isfinite(value):
        _fail("models", f"{path}:{start}: CJSW = {items['cjsw']!r} of model {MODEL} is not a number")
    if value < 0:
        _fail("models", f"{path}:{start}: CJSW = {items['cjsw']!r} of model {MODEL} is negative")
    return value


def unit_mismatch(models):
    """Relative sigma of cap_carea_mm in the cap_cmim subckt: a plate of A um^2 draws this over sqrt(A)."""
    path = os.path.join(models, MISMATCH_LIB)
    lines = model_lines(path)
    body, start = None, None
    for num, line in enumerate(lines, 1):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == SUBCKT:
            start = num
            body = []
            for more in lines[num:]:
                if more.strip().lower().startswith(".ends"):
                    break
                body.append(more)
            break
    if body is None:
        _fail("models", f"{path} has no .subckt {SUBCKT}")

    # read the subckt's parameters and the scale of its cmim_core
    params, scales = {}, []
    for k, line in enumerate(body, start + 1):
        text = line.strip()
        if text.lower().startswith(".param"):
            m = _PARAM.match(text)
            if not m:
                _fail("models", f"{path}:{k}: .param line {text!r} does not parse")
            params[m.group(1).lower()] = (m.group(2), k)
        elif MODEL in text.lower().split():
            m = re.search(r"scale\s*=\s*('[^']*'|\S+)", text, re.I)
            scales.append((m.group(1).strip("'") if m else "1", k))
    if "cap_carea_mm" not in params:
        _fail("models", f"cap_carea_mm is missing from subckt {SUBCKT} in {path}")
    if not scales:
        _fail("models", f"{path}: subckt {SUBCKT} has no {MODEL} instance")
    for scale, k in scales:
        if "".join(scale.split()).lower() != SCALE_FORM:
            _fail("models", f"{path}:{k}: {MODEL} of {SUBCKT} is scaled by {scale!r}, "
                            f"not by {SCALE_FORM} as the hand figure takes it")

    # take the sigma of the agauss draw
    text, k = params["cap_carea_mm"]
    where = f"{path}:{k}: cap_carea_mm"
    m = _AGAUSS.fullmatch(text)
    if not m:
        _fail("models", f"{where} = {text} is not an agauss draw")
    nominal, variation, divisor = (spice_number(g) for g in m.groups())
    if nominal != 1.0:
        _fail("models", f"{where} draws about {m.group(1)!r}, not about 1")
    if variation is None or not math.isfinite(variation) or variation <= 0:
        _fail("models", f"{where}: variation {m.group(2)!r} is not a positive number")
    if divisor is None:
        if not _MM_OK.fullmatch(m.group(3)):
            _fail("models", f"{where}: sigma argument {m.group(3)!r} does not parse")
        mm_ok = spice_number(params.get("mm_ok", ("", k))[0])
        if mm_ok is None:
            _fail("models", f"{path}: subckt {SUBCKT} sets no numeric mm_ok")
        if mm_ok != 1:
            _fail("models", f"{path}: subckt {SUBCKT} has mm_ok = {mm_ok:g}, so it draws no mismatch")
        divisor = 1.0
    if divisor <= 0:
        _fail("models", f"{where}: sigma argument {m.group(3)!r} is not positive")
    return variation / divisor


def kit_numbers(models, section):
    """The three numbers of the hand figures, each from its own file."""
    return {
        "section": section,
        "carea": area_capacitance(models, section),
        "cjsw": sidewall_capacitance(models),
        "mismatch": unit_mismatch(models),
    }


# ---- plates as built ---------------------------------------------------------

def plates(gds, desc, kit):
    """{letter: [(area um^2, perimeter um)]} of every capacitor's plates in the GDS."""
    from ..checks.extract import CheckError, Extracted
    cell = desc["name"]
    try:
        ext = Extracted(gds, cell, kit)
    except CheckError as exc:
        _fail("gds", str(exc), cell)
    scale = ext.dbu_nm / 1000.0
    groups = {}
    for cap in ext.caps:
        groups.setdefault(cap.role(desc), []).append(cap)
    odd = groups.get("?", [])
    if odd:
        _fail("gds", f"{len(odd)} MIM plate(s) in {gds} fit no capacitor of the description, "
                     f"the first {odd[0].describe()}", cell)
    pattern = "/".join(desc["rows"])
    for letter, want in desc["units"].items():
        have = len(groups.get(letter, []))
        if have != want:
            _fail("gds", f"capacitor {letter} has {have} plates in {gds}, pattern {pattern} has {want}", cell)
    return {letter: [(cap.a2 / 2.0 * scale * scale, cap.perimeter * scale) for cap in groups[letter]]
            for letter in desc["letters"]}


# ---- hand figures ------------------------------------------------------------

def hand_figures(plate_list, numbers):
    """Area, perimeter, capacitance and mismatch of one capacitor's plates.

        C_i     = A_i * cap_carea + P_i * CJSW
        sigma_i = mismatch / sqrt(A_i)                 relative, of C_i as a whole
        C       = sum C_i
        sigma/C = sqrt(sum (C_i * sigma_i)^2) / C

    Every plate draws its own cap_carea_mm, so the plates add in quadrature.
    """
    if not plate_list:
        _fail("gds", "a capacitor has no plates")
    carea, cjsw, mismatch = numbers["carea"], numbers["cjsw"], numbers["mismatch"]
    area = sum(a for a, _ in plate_list)
    perimeter = sum(p for _, p in plate_list)
    values = [a * carea + p * cjsw for a, p in plate_list]
    spread = math.sqrt(sum((c * mismatch / math.sqrt(a)) ** 2 for c, (a, _) in zip(values, plate_list)))
    total = sum(values)
    return {
        "plates": len(plate_list),
        "area_um2": area,
        "perimeter_um": perimeter,
        "c_pf": total * 1e12,
        "unit_sigma_pct": 100.0 * mismatch / math.sqrt(area / len(plate_list)),
        "sigma_over_mean": spread / total,
    }


def _desc(toml_path, kit):
    from .. import celldesc
    cell = os.path.splitext(os.path.basename(toml_path))[0]
    desc = celldesc.load(toml_path, kit, cell)
    if desc["primitive"] != "caparray":
        _fail("primitive", f"primitive {desc['primitive']!r}; a hand capacitance is a caparray's", cell)
    return desc


def _hand(args, section):
    """Print the progress and every figure of the cell at a section; returns (desc, {letter: figures})."""
    from ..kit import Kit
    cell = os.path.splitext(os.path.basename(args.cell_toml))[0]
    kit = Kit(args.kit, cell)
    desc = _desc(args.cell_toml, kit)
    models = args.models or os.path.join(kit.path, MODELS)
    gds = args.gds or os.path.join("build", "gds", f"{cell}.gds")

    # read the kit's numbers
    print(f"capacitance: {cell}: models from {models}, section {section}", flush=True)
    try:
        numbers = kit_numbers(models, section)
    except EscraError as exc:
        _fail(exc.param, exc.message, cell)
    print(f"capacitance: {cell}: cap_carea {numbers['carea']:.6g} F/um^2, CJSW {numbers['cjsw']:.6g} F/um, "
          f"cap_carea_mm sigma {numbers['mismatch']:.6g} over sqrt(area in um^2)", flush=True)

    # read the plates
    print(f"capacitance: reading {gds}", flush=True)
    found = plates(gds, desc, kit)

    # work out and print every capacitor
    figures = [("carea_ff_per_um2", f"{numbers['carea'] * 1e15:.6g}"),
               ("cjsw_ff_per_um", f"{numbers['cjsw'] * 1e15:.6g}"),
               ("mismatch_pct_um", f"{numbers['mismatch'] * 100:.6g}")]
    out = {}
    for letter in desc["letters"]:
        net = desc["nets"]["tops"][letter]
        f = hand_figures(found[letter], numbers)
        out[letter] = f
        print(f"capacitance: {cell}: capacitor {letter}, top {net}: {f['plates']} plates", flush=True)
        own = f"{cell}_hand_pf" if len(desc["letters"]) == 1 else f"{cell}_{letter.lower()}_hand_pf"
        figures += [
            (f"{net}_plates", str(f["plates"])),
            (f"{net}_area_um2", f"{f['area_um2']:.7g}"),
            (f"{net}_perimeter_um", f"{f['perimeter_um']:.7g}"),
            (f"c_{net}_pf", f"{f['c_pf']:.6g}"),
            (own, f"{f['c_pf']:.6g}"),
            (f"{net}_unit_sigma_pct", f"{f['unit_sigma_pct']:.5g}"),
            (f"{net}_sigma_over_mean", f"{f['sigma_over_mean']:.5g}"),
        ]
    for name, text in figures:
        print(f"{name} = {text}")
    return desc, out


# ---- measured figures ----------------------------------------------------------

def measured_figure(path, figure):
    """The figure that a bench printed in its run log."""
    return log_figure(path, figure)


def measured_sigma(path, row, corner):
    """The sigma/mean that signoff measured for a row at one corner."""
    found = [(where, n, value) for where, n, value in measured_values(path, row) if corner_of(where) == corner]
    if not found:
        _fail("values", f"{path} holds no {row} at corner {corner}")
    if len(found) > 1:
        _fail("values", f"{path} holds {row} at corner {corner} {len(found)} times")
    where, samples, value = found[0]
    if not math.isfinite(value) or value <= 0:
        _fail("values", f"{path}: {row} at {where!r} is {value!r}, not a positive number")
    return samples, value


def signoff_section(limits, corner):
    """The cornerCAP.lib section that signoff loads at a corner (its cap key, else typ)."""
    if not os.path.isfile(limits):
        _fail("limits", f"no limits table at {limits}")
    try:
        with open(limits, "rb") as fh:
            table = tomllib.load(fh)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        _fail("limits", f"{limits} does not read: {exc}")
    corners = {c.get("name"): c for c in table.get("corner", []) if isinstance(c, dict)}
    if corner not in corners:
        _fail("corner", f"corner {corner!r} is not in {limits} (corners: {', '.join(sorted(map(str, corners)))})")
    cap = corners[corner].get("cap", "typ")
    if cap not in ("typ", "bcs", "wcs"):
        _fail("limits", f"{limits}: corner {corner} has cap = {cap!r}")
    return SECTIONS[cap]


# ---- command line --------------------------------------------------------------

def _tolerance(tol):
    if not 0 < tol < 0.5:
        _fail("tol", f"--tol {tol:g} must lie in (0, 0.5) to fail a factor of 2")


def _letter(desc, letter):
    if letter not in desc["letters"]:
        _fail("letter", f"--letter {letter} is no capacitor of pattern {'/'.join(desc['rows'])}", desc["name"])
    return letter


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m escra.figures.capacitance")
    sub = ap.add_subparsers(dest="command", required=True)
    h = sub.add_parser("hand", help="plate area, perimeter, capacitance and mismatch of every capacitor")
    v = sub.add_parser("compare-value", help="a capacitance that a bench printed against the hand figure at typ")
    s = sub.add_parser("compare-sigma", help="a sigma/mean that signoff measured against the hand figure")
    v.add_argument("run_log", help="the run.log that signoff left for the bench at tt")
    s.add_argument("values", help="signoff's spec/values.csv")
    for p in (h, v, s):
        p.add_argument("cell_toml")
        p.add_argument("--gds", help="the built GDS (default build/gds/CELL.gds)")
        p.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", ""), KIT_NAME))
        p.add_argument("--models", help="folder of the three capacitor model files (default: the kit's)")
    h.add_argument("--corner", default="typ", choices=sorted(SECTIONS), help="cornerCAP.lib section (default typ)")
    v.add_argument("--figure", required=True, help="the name of the capacitance (pF) that the bench prints")
    s.add_argument("--row", required=True, help="the sigma/mean row of values.csv")
    s.add_argument("--corner", default="tt", help="the signoff corner of the row (default tt)")
    s.add_argument("--limits", default=LIMITS, help="signoff's limits table, for the corner's capacitor section")
    for p, tol in ((v, TOL_VALUE), (s, TOL_SIGMA)):
        p.add_argument("--letter", default="A", help="the capacitor of the cell (default A)")
        p.add_argument("--tol", type=float, default=tol, help=f"allowed |measured/hand - 1| (default {tol:g})")
    args = ap.parse_args(argv)
    try:
        # read the measured figure before the GDS
        section = SECTIONS[args.corner] if args.command == "hand" else SECTIONS["typ"]
        if args.command != "hand":
            _tolerance(args.tol)
        if args.command == "compare-value":
            measured = measured_figure(args.run_log, args.figure)
            source = f"{args.figure} of {args.run_log}"
            print(f"capacitance: {args.figure} = {measured:.6g} pF, from {args.run_log}", flush=True)
        elif args.command == "compare-sigma":
            section = signoff_section(args.limits, args.corner)
            samples, measured = measured_sigma(args.values, args.row, args.corner)
            source = f"{args.row} at {args.corner}"
            print(f"capacitance: {args.row} at {args.corner} = {measured:.6g}, {samples} samples, "
                  f"from {args.values}", flush=True)

        desc, figures = _hand(args, section)
        if args.command == "hand":
            return 0
        letter = _letter(desc, args.letter)
        key, unit = ("c_pf", " pF") if args.command == "compare-value" else ("sigma_over_mean", "")
        hand = figures[letter][key]
        ok, ratio = compare(measured, hand, args.tol)
    except (EscraError, ValueError) as exc:
        print(exc if isinstance(exc, EscraError) else f"escra: error: capacitance: {exc}", file=sys.stderr)
        return 2
    net = desc["nets"]["tops"][letter]
    print(f"capacitance: {desc['name']}: {source}: measured {measured:.5g}{unit}, hand {hand:.5g}{unit} "
          f"(capacitor {letter}, top {net}, {section}), ratio {ratio:.4f}, tolerance {args.tol:g}: "
          f"{'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
