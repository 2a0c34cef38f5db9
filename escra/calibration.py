"""Trim calibration of the channel"""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

from .errors import EscraError

BITS = 5
TOP = (1 << BITS) - 1

# The bias rises with the code, by about 0.43 mV a code at tt.
FALLS_WITH_CODE = False

FRAME = "build/spice/frame.spice"
# The frame's phase lengths, here only to know where a transient may stop; the
# windows themselves are found from the clocks' edges.
PRESET = 2e-6
RECHARGE = 3e-6
SLOT = 4e-6
STEP = "50n"
KIT = "ihp-sg13g2"
PDK_ROOT = "/opt/pdk"
TABLE_FIELDS = ("corner", "sample", "code", "offset_pre_mv", "error_op_mv", "neighbour", "neighbour_mv",
                "step_mv", "bias_error_mv", "verdict")

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(" + _NUMBER + r")\s*$")
_QUESTION = re.compile(r"[^\n]*\? *y/n *\?", re.IGNORECASE)
_TROUBLE = re.compile(r"error|abort|singular|timestep too small|no convergence|not found|unknown",
                      re.IGNORECASE)


def _fail(param, message):
    raise EscraError("bdi_channel", param, message)


# ---- the search ---------------------------------------------------------------

class Search:
    """Successive approximation on the code, then the nearer of the last code
    and its upper neighbour. `measure(code)` gives the bias error in mV at
    that code; each code is measured once."""

    def __init__(self, measure, falls_with_code=FALLS_WITH_CODE):
        self.measure_at = measure
        self.sense = 1.0 if falls_with_code else -1.0
        self.errors = {}
        self.trail = []

    def error(self, code):
        if code not in self.errors:
            value = self.measure_at(code)
            if not isinstance(value, float) or not math.isfinite(value):
                _fail("search", f"code {code} gave no bias error ({value!r})")
            self.errors[code] = value
            self.trail.append((code, value))
        return self.errors[code]

    def above(self, code):
        """True while the bias error still lies on the side that a higher code lowers."""
        return self.sense * self.error(code) >= 0.0

    def run(self):
        code = 0
        for bit in reversed(range(BITS)):
            trial = code | (1 << bit)
            if self.above(trial):
                code = trial

        # nearer of code and code + 1
        pair = (code, code + 1) if code < TOP else (TOP - 1, TOP)
        errors = [self.error(c) for c in pair]
        best = 0 if abs(errors[0]) <= abs(errors[1]) else 1
        chosen, other = pair[best], pair[1 - best]
        step = abs(errors[0] - errors[1])
        if step == 0.0:
            _fail("search", f"codes {pair[0]} and {pair[1]} give the same bias error {errors[0]:.4f} mV")
        bracketed = self.above(pair[0]) and not self.above(pair[1])
        at_end = (chosen == 0 and not self.above(0)) or (chosen == TOP and self.above(TOP))
        return {"code": chosen, "error_op_mv": self.errors[chosen], "neighbour": other,
                "neighbour_mv": self.errors[other], "step_mv": step,
                "converged": bracketed or at_end, "at_end": at_end}


def offset_pre(search):
    """The offset before trim: the bias error at mid-scale, between codes 15 and 16."""
    low, high = (TOP - 1) // 2, (TOP + 1) // 2
    return 0.5 * (search.error(low) + search.error(high))


def over_theta(result, window):
    """Of the last pair of codes, keep the one whose bias stays nearer the
    target over theta. `window(code)` gives the bias error's highest and
    lowest values over the window, in mV. The bias drifts over theta much
    alike at both codes, so the other code is simulated only where the first
    one's drift says that it could do better."""
    code, other = result["code"], result["neighbour"]
    high, low = window(code)
    result["windows"] = [(code, high, low)]
    worst = max((high, low), key=abs)
    up, down = high - result["error_op_mv"], low - result["error_op_mv"]
    guess = max(abs(result["neighbour_mv"] + up), abs(result["neighbour_mv"] + down))
    if guess < abs(worst):
        high, low = window(other)
        result["windows"].append((other, high, low))
        if abs(max((high, low), key=abs)) < abs(worst):
            worst = max((high, low), key=abs)
            result["code"], result["neighbour"] = other, code
            result["error_op_mv"], result["neighbour_mv"] = result["neighbour_mv"], result["error_op_mv"]
    result["bias_error_mv"] = worst
    return result


def verdict(result):
    """'pass', or what makes the sample fail the row."""
    if not result["converged"]:
        return "not converged"
    if result["at_end"] and abs(result["error_op_mv"]) > 0.5 * result["step_mv"]:
        return f"range end {result['code']} with {result['error_op_mv']:+.3f} mV left"
    return "pass"


# ---- ngspice in pipe mode ---------------------------------------------------

class Session:
    """One ngspice process, driven line by line, so that every analysis sees
    the same mismatch draw."""

    def __init__(self, deck, folder, log):
        if shutil.which("ngspice") is None:
            _fail("ngspice", "ngspice is not on PATH")
        self.log = log
        self.count = 0
        env = dict(os.environ, OMP_NUM_THREADS="1", PDK=KIT)
        env.setdefault("PDK_ROOT", PDK_ROOT)
        self.proc = subprocess.Popen(["ngspice", "-p", os.path.basename(deck)], cwd=folder, env=env,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, bufsize=0)
        try:
            self.send("set numdgt = 10")
        except EscraError:
            self.close()
            raise

    def send(self, command):
        """Run one command and return its output lines; stop on any sign of trouble."""
        self.count += 1
        mark = f"@@done{self.count}"
        self.log.write(f"> {command}\n")
        try:
            self.proc.stdin.write(f"{command}\necho {mark}\n".encode())
        except (BrokenPipeError, OSError) as exc:
            _fail("ngspice", f"ngspice stopped before {command!r}: {exc}")

        # Read what is there, not whole lines: a question such as numparam's
        # "Run Spice anyway? y/n ?" ends in no newline and would take the
        # next command as its answer.
        said = ""
        while not re.search(rf"^{mark}$", said, re.M):
            chunk = os.read(self.proc.stdout.fileno(), 65536)
            if not chunk:
                self.log.write(said)
                _fail("ngspice", f"ngspice ended during {command!r}")
            said += chunk.decode(errors="replace")
            if _QUESTION.search(said):
                self.log.write(said)
                _fail("ngspice", f"{command!r}: ngspice asks {_QUESTION.search(said).group(0)!r}")
        self.log.write(said)
        lines = said[:re.search(rf"^{mark}$", said, re.M).start()].splitlines()
        trouble = [ln for ln in lines if _TROUBLE.search(ln)]
        if trouble:
            _fail("ngspice", f"{command!r}: {trouble[0].strip()}")
        return lines

    def value(self, expression):
        """One real number that ngspice prints for an expression."""
        self.send(f"let calval = {expression}")
        lines = self.send("print calval")
        found = [m.group(2) for m in map(_PRINTED.match, lines) if m]
        if len(found) != 1:
            _fail("ngspice", f"print {expression} gave {lines!r}, not one number")
        number = float(found[0])
        if not math.isfinite(number):
            _fail("ngspice", f"print {expression} gave {found[0]}")
        return number

    def close(self):
        # quit, then end its input too, so that nothing waits on a line
        try:
            self.proc.stdin.write(b"quit\n")
            self.proc.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        self.log.write(self.proc.stdout.read().decode(errors="replace"))
        self.proc.wait()


# ---- the deck ---------------------------------------------------------------

def deck_text(header, netlist, frame, vdd, shift_mv, nodesets=None):
    """The channel at its frame's preset, trim code 0, the detector model at iph,
    with nodesets when they are given."""
    lines = [
        "* trim calibration of bdi_channel",
        f".include {header}",
        f".include {netlist}",
        f".include {frame}",
        "* every select slot of the usual length",
        ".param stretch = 1",
        "x1 in vref vrst rst rstb th thb sel selb pch d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b ibias bus vdd 0 "
        "bdi_channel",
        "x2 rst rstb th thb sel selb pch frame",
        "Vdd vdd 0 {vdd}",
        "Ibias vdd ibias 0.25u",
        "Vdet vdet 0 0.5",
        f"Vref vref 0 {{0.5 - vbias + {shift_mv:.6g}m}}",
        "Vrst vrst 0 2.8",
        "Iph det vdet {iph}",
        "Rd det vdet {rd}",
        "Cd det vdet {cd}",
        "Vinj in det 0",
        "Cbus bus 0 {cbus}",
    ]
    for bit in range(BITS):
        lines.append(f"Vd{bit} d{bit} 0 0")
        lines.append(f"Vd{bit}b d{bit}b 0 {vdd:.6g}")
    # From scratch the plain Newton run that starts an operating point fails on
    # this circuit and gmin stepping has to finish it, so it is skipped. From
    # nodesets it converges in some 50 iterations, within 1 uV at reltol 1e-4.
    if nodesets is None:
        lines.append(".option itl1=500 itl6=500 noopiter reltol=1e-4")
    else:
        lines += [f".nodeset v({node})={value:.9g}" for node, value in nodesets.items()]
        lines.append(".option itl1=500 itl6=500 reltol=1e-4")
    lines += [".end", ""]
    return "\n".join(lines)


# nodes that a source drives, and the frame's own
DRIVEN = {"vdd", "vdet", "vref", "vrst", "ibias", "rst", "rstb", "th", "thb", "sel", "selb", "pch"}
DRIVEN |= {f"d{bit}" for bit in range(BITS)} | {f"d{bit}b" for bit in range(BITS)}
_NODE = re.compile(r"^\s*([a-z_][\w.]*)\s*=\s*(" + _NUMBER + r")\s*$", re.IGNORECASE)


def preset_nodes(session):
    """Every node voltage of the operating point at the preset, code 0, but
    those that a source drives and the frame's, as nodesets for the search."""
    session.send("op")
    nodes = {}
    for line in session.send("print all"):
        m = _NODE.match(line)
        if m and m.group(1).lower() not in DRIVEN and not m.group(1).lower().startswith("x2."):
            nodes[m.group(1)] = float(m.group(2))
    for node in ("in", "x1.og", "x1.int"):
        if node not in nodes:
            _fail("ngspice", f"the preset's operating point holds no {node}")
    return nodes


def set_code(session, code, vdd):
    for bit in range(BITS):
        high = (code >> bit) & 1
        session.send(f"alter vd{bit} dc = {vdd * high:.6g}")
        session.send(f"alter vd{bit}b dc = {vdd * (1 - high):.6g}")


def bias_at(session, code, vdd, vbias):
    """The bias error at the operating point, preset closed, in mV."""
    set_code(session, code, vdd)
    session.send("op")
    return (session.value("v(vdet) - v(in)") - vbias) * 1e3


def worst_over_theta(session, theta, vdd):
    """The two extremes of the bias over the integration window, from reset
    opening to track opening, in V, and the window's length."""
    stop = PRESET + theta + 0.2e-6
    session.send(f"tran {STEP} {stop:.6g}")
    session.send("let bias = v(vdet) - v(in)")
    session.send(f"meas tran t_open when v(rst)={vdd / 2:.6g} fall=1")
    session.send(f"meas tran t_close when v(th)={vdd / 2:.6g} fall=1")
    session.send("meas tran bias_high max bias from=t_open to=t_close")
    session.send("meas tran bias_low min bias from=t_open to=t_close")
    return session.value("bias_high"), session.value("bias_low"), session.value("t_close - t_open")


def dark_level(session, theta, vdd):
    """The bus at the end of select after one dark frame, in V."""
    session.send("alter iph dc = 0")
    stop = PRESET + theta + RECHARGE + SLOT
    session.send(f"tran {STEP} {stop:.6g}")
    session.send(f"meas tran t_done when v(sel)={vdd / 2:.6g} fall=1")
    session.send("meas tran level find v(bus) at=t_done")
    return session.value("level")


# ---- signoff's environment ----------------------------------------------------

def environment(env):
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_VBIAS", "SIGNOFF_THETA")
    missing = [n for n in names if not env.get(n)]
    if missing:
        _fail("environment", f"{', '.join(missing)} not set: run this under signoff's trim bench")
    got = {n: env[n] for n in names}
    # a nominal run has no seed
    got["SIGNOFF_SEED"] = env.get("SIGNOFF_SEED") or "nominal"
    for n in ("SIGNOFF_VDD", "SIGNOFF_VBIAS", "SIGNOFF_THETA"):
        try:
            got[n] = float(got[n])
        except ValueError:
            _fail("environment", f"{n} = {env[n]!r} is not a number")
    for n in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(got[n]):
            _fail("environment", f"{n} names no file ({got[n]})")
    return got


def calibrate(env, mode="trim", shift_mv=0.0, frame=FRAME):
    """Search one sample's code and keep it. Then the trim bench measures the
    bias over theta, and the dark bench the output after a dark frame."""
    got = environment(env)
    folder = got["SIGNOFF_DIR"]
    frame = os.path.abspath(frame)
    if not os.path.isfile(frame):
        _fail("frame", f"no frame netlist at {frame}: run make first")
    frame_args = (got["SIGNOFF_HEADER"], got["SIGNOFF_NETLIST"], frame, got["SIGNOFF_VDD"], shift_mv)
    spiceinit = os.path.join(os.environ.get("PDK_ROOT", PDK_ROOT), KIT, "libs.tech", "ngspice", ".spiceinit")
    # one thread a run: the OSDI models otherwise evaluate in parallel
    with open(spiceinit, encoding="utf-8") as src, open(os.path.join(folder, ".spiceinit"), "w") as dst:
        dst.write(src.read() + "\nset num_threads=1\n")

    vdd, vbias, theta = got["SIGNOFF_VDD"], got["SIGNOFF_VBIAS"], got["SIGNOFF_THETA"]
    with open(os.path.join(folder, "ngspice.log"), "w", encoding="utf-8") as log:
        # one run from scratch for the nodesets, then the search from them
        preset = os.path.join(folder, "preset.sp")
        with open(preset, "w", encoding="utf-8") as fh:
            fh.write(deck_text(*frame_args))
        session = Session(preset, folder, log)
        try:
            nodesets = preset_nodes(session)
        finally:
            session.close()

        deck = os.path.join(folder, f"{mode}.sp")
        with open(deck, "w", encoding="utf-8") as fh:
            fh.write(deck_text(*frame_args, nodesets=nodesets))
        session = Session(deck, folder, log)
        try:
            search = Search(lambda code: bias_at(session, code, vdd, vbias))
            result = search.run()
            result["offset_pre_mv"] = offset_pre(search)
            result["trail"] = search.trail
            result["corner"] = got["SIGNOFF_CORNER"]
            result["sample"] = got["SIGNOFF_SEED"]
            result["verdict"] = verdict(result)

            # A failed search still gets its window, so that it prints what the
            # sample's bias does; the dark bench needs a trimmed channel.
            if result["verdict"] == "pass" or mode == "trim":
                def window(code):
                    set_code(session, code, vdd)
                    high, low, length = worst_over_theta(session, theta, vdd)
                    result["window_us"] = length * 1e6
                    return (high - vbias) * 1e3, (low - vbias) * 1e3

                over_theta(result, window)
                if mode == "dark" and result["verdict"] == "pass":
                    set_code(session, result["code"], vdd)
                    result["level_mv"] = dark_level(session, theta, vdd) * 1e3
        finally:
            session.close()
    return result


def write_table(result, path):
    with open(path, "w", newline="", encoding="utf-8") as fh:
        writer = csv.writer(fh)
        writer.writerow(TABLE_FIELDS)
        cells = []
        for field in TABLE_FIELDS:
            value = result.get(field, "")
            cells.append(f"{value:.5f}" if isinstance(value, float) else value)
        writer.writerow(cells)


# ---- a failed search ---------------------------------------------------------

LIMITS = "signoff/escra.limits.toml"
FIGURE = "trim.bias_error_mv"


def row_limits(path=LIMITS, figure=FIGURE):
    """(min, max) of the specification's row on the trim bench's figure."""
    try:
        with open(path, "rb") as fh:
            rows = tomllib.load(fh).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as exc:
        _fail("limits", f"{path} is not readable: {exc}")
    found = [r for r in rows if r.get("figure") == figure and not r.get("stretch")]
    if len(found) != 1 or not all(isinstance(found[0].get(k), (int, float)) for k in ("min", "max")):
        _fail("limits", f"{path} holds no single row on {figure} with a min and a max")
    return float(found[0]["min"]), float(found[0]["max"])


def failed_search_exit(figure, limits):
    """A failed search fails its row either way: through its own figure where
    that already lies outside the limits (0), else as a run in error (1)."""
    low, high = limits
    return 0 if not low <= figure <= high else 1


# ---- the trim table over every sample --------------------------------------

SUMMARY_FIELDS = ("corner", "sample", "code", "offset_pre_mv", "error_op_mv", "bias_error_mv", "verdict")
# The 30-sample sigma before trim against the LSB table's population figure:
# a factor of 2 either way fails.
SIGMA_RATIO = (0.67, 1.5)


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        _fail("summary", f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        _fail("summary", f"{where}: {text!r} is not finite")
    return value


def read_tables(folder):
    """{corner: [row]} of every run's trim_table.csv under a trim bench's folder."""
    if not os.path.isdir(folder):
        _fail("summary", f"no trim runs at {folder}")
    out = {}
    for name in sorted(os.listdir(folder)):
        path = os.path.join(folder, name, "trim_table.csv")
        if not os.path.isfile(path):
            _fail("summary", f"{os.path.join(folder, name)} holds no trim_table.csv")
        with open(path, newline="", encoding="utf-8") as fh:
            rows = list(csv.reader(fh))
        if len(rows) != 2 or tuple(rows[0]) != TABLE_FIELDS or len(rows[1]) != len(TABLE_FIELDS):
            _fail("summary", f"{path} is not one row under the header {','.join(TABLE_FIELDS)}")
        row = dict(zip(TABLE_FIELDS, rows[1]))
        for field in ("offset_pre_mv", "error_op_mv"):
            row[field] = _number(row[field], f"{path} {field}")
        row["code"] = int(_number(row["code"], f"{path} code"))
        row["bias_error_mv"] = (_number(row["bias_error_mv"], f"{path} bias_error_mv")
                                if row["verdict"] == "pass" else None)
        out.setdefault(row["corner"], []).append(row)
    if not out:
        _fail("summary", f"no trim runs at {folder}")
    return out


def read_lsb_table(path):
    """{corner: (lsb_mv, sigma_mv)} that the LSB table step wrote."""
    if not os.path.isfile(path):
        _fail("summary", f"no LSB table at {path}: run python -m escra.figures.trim table first")
    with open(path, newline="", encoding="utf-8") as fh:
        rows = list(csv.DictReader(fh))
    if not rows or any(set(r) != {"corner", "lsb_mv", "sigma_mv", "range_mv"} for r in rows):
        _fail("summary", f"{path} is not the LSB table's corner,lsb_mv,sigma_mv,range_mv")
    return {r["corner"]: (_number(r["lsb_mv"], f"{path} lsb_mv"), _number(r["sigma_mv"], f"{path} sigma_mv"))
            for r in rows}


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def summarize(tables, population, samples):
    """Per corner: the codes used, the worst residual with its sample, and the
    sigma before trim against the population figure, with the checks."""
    lines, checks = [], []
    for corner in population:
        rows = tables.get(corner, [])
        checks.append((f"{corner}: {len(rows)} samples, {samples} expected", len(rows) == samples))
        if len(rows) < 2:
            continue
        failed = [r["sample"] for r in rows if r["verdict"] != "pass"]
        checks.append((f"{corner}: every search passed" + (f" but samples {', '.join(failed)}" if failed else ""),
                       not failed))
        codes = sorted(r["code"] for r in rows)
        done = [r for r in rows if r["bias_error_mv"] is not None]
        worst = max(done, key=lambda r: abs(r["bias_error_mv"])) if done else None
        spread = sigma([r["offset_pre_mv"] for r in rows])
        expected = population[corner][1]
        ratio = spread / expected
        checks.append((f"{corner}: sigma before trim {spread:.3f} mV over the population's {expected:.3f} mV "
                       f"= {ratio:.3f}, within {SIGMA_RATIO[0]} to {SIGMA_RATIO[1]}",
                       SIGMA_RATIO[0] <= ratio <= SIGMA_RATIO[1]))
        worst_text = (f"{worst['bias_error_mv']:+.3f} mV (sample {worst['sample']})" if worst else "none")
        lines.append(f"| {corner} | {len(rows)} | {codes[0]} to {codes[-1]} ({len(set(codes))} codes) "
                     f"| {worst_text} | {max(abs(r['error_op_mv']) for r in rows):.3f} mV "
                     f"| {spread:.3f} mV | {expected:.3f} mV |")
    head = ["| corner | samples | codes used | worst bias error over theta | worst at the operating point "
            "| sigma before trim | population sigma |", "|---|---|---|---|---|---|---|"]
    return head + lines, checks


def write_summary_table(tables, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w", newline="", encoding="utf-8") as fh:
        writer = csv.writer(fh)
        writer.writerow(SUMMARY_FIELDS)
        for corner in sorted(tables):
            for row in sorted(tables[corner], key=lambda r: (len(r["sample"]), r["sample"])):
                writer.writerow(["" if row[f] is None else row[f] for f in SUMMARY_FIELDS])


def summary_main(args):
    try:
        tables = read_tables(args.folder)
        population = read_lsb_table(args.lsb)
        lines, checks = summarize(tables, population, args.samples)
        write_summary_table(tables, args.out)
    except EscraError as exc:
        print(exc.line(), file=sys.stderr)
        return exc.exit_code
    print("\n".join(lines))
    print(f"trim: every sample's row in {args.out}")
    for text, ok in checks:
        print(f"trim: {text}: {'PASS' if ok else 'FAIL'}")
    return 0 if all(ok for _, ok in checks) else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m escra.calibration")
    parser.add_argument("mode", choices=("trim", "dark", "summary"))
    parser.add_argument("--shift-mv", type=float, default=0.0,
                        help="offset added to vref, for the forced-offset cases")
    parser.add_argument("--folder", default="build/signoff/escra/spec/trim", help="summary: the trim runs")
    parser.add_argument("--lsb", default="build/trim/lsb_table.csv", help="summary: the LSB table's figures")
    parser.add_argument("--samples", type=int, default=30, help="summary: samples a corner")
    parser.add_argument("--out", default="build/trim/trim_table.csv", help="summary: every sample's row")
    args = parser.parse_args(argv)
    if args.mode == "summary":
        return summary_main(args)
    try:
        result = calibrate(os.environ, args.mode, args.shift_mv)
    except EscraError as exc:
        print(exc.line(), file=sys.stderr)
        return exc.exit_code

    for code, error in result["trail"]:
        print(f"trim: code {code:2d}: {error:+.4f} mV at the operating point")
    for code, high, low in result.get("windows", []):
        print(f"trim: code {code:2d}: {low:+.4f} to {high:+.4f} mV over theta")
    write_table(result, os.path.join(os.environ["SIGNOFF_DIR"], "trim_table.csv"))
    print(f"code = {result['code']}")
    print(f"error_op_mv = {result['error_op_mv']:.5f}")
    print(f"step_mv = {result['step_mv']:.5f}")
    if args.mode == "trim":
        print(f"offset_pre_mv = {result['offset_pre_mv']:.5f}")
    if args.mode == "trim":
        print(f"window_us = {result['window_us']:.4f}")
        print(f"bias_error_mv = {result['bias_error_mv']:.5f}")
    if result["verdict"] == "pass":
        if args.mode == "dark":
            print(f"level_mv = {result['level_mv']:.4f}")
        return 0

    print(f"trim: sample {result['sample']} at {result['corner']} fails: {result['verdict']}", flush=True)
    if args.mode == "dark":
        return 1
    try:
        status = failed_search_exit(result["bias_error_mv"], row_limits())
    except EscraError as exc:
        print(exc.line(), file=sys.stderr)
        return exc.exit_code
    if status:
        print("trim: its bias error lies within the row's limits, so the run ends in error", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
