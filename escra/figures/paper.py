"""Sizing conditions of the readout paper"""

import math
import tomllib

from ..errors import EscraError

PAPER = ('Krymsky, Fomin, Cherepov, "Design features and some implementations of silicon '
         'multiplexers for IR photodiode arrays", Avtometriya')

CHARGE = 1.602176634e-19        # C
BOLTZMANN = 1.380649e-23        # J/K
ZERO_CELSIUS = 273.15           # K

# The paper's strict form of (1) is R_d >= 10/g (section 1.3.2). It gives no
# number for the "<<" of its kTC criterion, so the same factor 10 is taken
# there as the ratio q*I_ph*theta / (2*H_n*k*T*C1) that counts as met.
STRICT = 10.0

# injection_efficiency row of the specification
TARGET = 0.98

# H_n of the kTC criterion (section 1.3.1)
NOISE_FACTORS = (("1/2", 0.5, "weak inversion"), ("2/3", 2.0 / 3.0, "strong inversion"))

# bench conditions that the limits file gives each corner
POINT_PARAMS = ("iph", "rd", "cd", "vbias", "theta")

# section 2.1: noise measurements of the p-MOS multiplexer
PAPER_CURRENT = 1.0e-7           # A
PAPER_TEMPS = (300.0, 77.0)      # K
KT3_RD = 1.0e6                   # ohm, KT-3 "with detector resistance above 1 MOhm"
KT3_THETA = 100e-6               # s

# Table 1: W/L, curves of Fig. 5 and measured g_m^-1 in ohm, at PAPER_TEMPS
TABLE_1 = (
    ("14/50", (3, 4), (1.2e6, 0.48e6)),
    ("70/10", (5, 6), (0.4e6, 0.14e6)),
)

# section 2.2: the CMOS multiplexer and the background limits
DI_LIMIT = 1.0e-9                # A, direct injection fails at or below this background
BUFFERED_LIMIT = 1.0e-11         # A, the buffered scheme's limit
FOOTNOTE_GAIN = 100.0            # CMOS differential stages give gains up to 100 (section 1.2)
CMOS_GM = 3.0e-4                 # S, input stage at 77 K
CMOS_RD = 10.0e3                 # ohm, "photodiodes of about 10 kOhm" by condition (4)
CMOS_RD_MIN = 200.0e3            # ohm, the 1/f-noise minimum at theta = 100 us


def _fail(param, message):
    raise EscraError("-", param, message)


def _number(name, value, where=""):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        _fail(name, f"{where}{name} = {value!r} is not a finite number")
    return float(value)


def positive(name, value, where=""):
    """value as a float; anything but a finite positive number raises EscraError."""
    number = _number(name, value, where)
    if number <= 0:
        _fail(name, f"{where}{name} = {value!r} is not positive")
    return number


def kelvin(temp_c, where=""):
    number = _number("temp", temp_c, where)
    if number <= -ZERO_CELSIUS:
        _fail("temp", f"{where}temp = {temp_c!r} degC is not above -273.15 degC")
    return number + ZERO_CELSIUS


def celsius(temp_k):
    return positive("temp_k", temp_k) - ZERO_CELSIUS


def thermal_voltage(temp_c):
    """kT/q in V."""
    return BOLTZMANN * kelvin(temp_c) / CHARGE


def conductance(current, temp_c):
    """g = qI/kT in S, the weak-inversion limit of section 1.2."""
    return positive("current", current) / thermal_voltage(temp_c)


# ---- condition (1) ---------------------------------------------------------------

def injection(current, rd, temp_c):
    """Condition (1) in its strict form R_d >= 10/g, for plain direct injection.

    g is the weak-inversion limit qI/kT at the injection current I, so it is
    the largest g the transistor can have at that current (slope factor 1).
    """
    g = conductance(current, temp_c)
    rd = positive("rd", rd)
    return {
        "g": g,
        "resistance": 1.0 / g,
        "rd_strict": STRICT / g,
        "loop": g * rd,
        "meets": rd >= STRICT / g,
        "efficiency": direct_efficiency(g, rd),
    }


def direct_efficiency(g, rd):
    """g*R_d / (1 + g*R_d): share of the photocurrent that the transistor takes."""
    loop = positive("g", g) * positive("rd", rd)
    return loop / (1.0 + loop)


def _target(target):
    target = _number("target", target)
    if not 0.0 < target < 1.0:
        _fail("target", f"target = {target!r} does not lie between 0 and 1")
    return target


def buffered_efficiency(gain, g, rd):
    """Small-signal efficiency of Fig. 1c, input conductance (1 + A)*g."""
    loop = (1.0 + positive("gain", gain)) * positive("g", g) * positive("rd", rd)
    return loop / (1.0 + loop)


def gain_small_signal(g, rd, target=TARGET):
    """OTA gain A for which buffered_efficiency reaches target."""
    target = _target(target)
    return target / (1.0 - target) / (positive("g", g) * positive("rd", rd)) - 1.0


def input_move(gain, iph, dark, temp_c):
    """Input-node move in V from dark to lit, with the OTA holding it.

    The gate-source voltage moves by (kT/q)*ln(I_lit/I_dark), with
    I_lit = I_dark + iph, and the OTA divides what the input node sees by 1 + A.
    """
    iph = positive("iph", iph)
    dark = positive("dark", dark)
    return thermal_voltage(temp_c) * math.log((dark + iph) / dark) / (1.0 + positive("gain", gain))


def lit_dark_efficiency(gain, iph, dark, rd, temp_c):
    """Injected charge lit minus dark over iph*theta: 1 - move / (iph * R_d)."""
    move = input_move(gain, iph, dark, temp_c)
    return 1.0 - move / (positive("iph", iph) * positive("rd", rd))


def gain_lit_dark(iph, dark, rd, temp_c, target=TARGET):
    """OTA gain A for which lit_dark_efficiency reaches target."""
    target = _target(target)
    iph = positive("iph", iph)
    dark = positive("dark", dark)
    swing = thermal_voltage(temp_c) * math.log((dark + iph) / dark)
    return swing / ((1.0 - target) * iph * positive("rd", rd)) - 1.0


# ---- kTC criterion -------------------------------------------------------------

def ktc(temp_c, c1, iph, theta, noise_factor):
    """2*H_n*k*T*C1 against q*I_ph*theta (section 1.3.1), both in C^2."""
    noise = 2.0 * positive("noise_factor", noise_factor) * BOLTZMANN * kelvin(temp_c) * positive("c1", c1)
    signal = CHARGE * positive("iph", iph) * positive("theta", theta)
    ratio = signal / noise
    return {"noise": noise, "signal": signal, "ratio": ratio, "meets": ratio >= STRICT}


# ---- the specification's point -------------------------------------------------

def read_corners(path):
    """Every [[corner]] of a limits file: name, temp and the bench conditions.

    A missing or unreadable file, one that does not parse, no corner, or a
    corner without a name, temp or one of POINT_PARAMS, or with a value that is
    not a finite positive number, raises EscraError. vbias is a signed bias
    (negative is reverse) and must only be other than zero.
    """
    try:
        with open(path, "rb") as fh:
            data = tomllib.load(fh)
    except FileNotFoundError:
        _fail("limits", f"no limits file at {path}")
    except (OSError, UnicodeDecodeError) as exc:
        _fail("limits", f"{path} is not readable: {exc}")
    except tomllib.TOMLDecodeError as exc:
        _fail("limits", f"{path} does not parse: {exc}")

    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        _fail("corner", f"{path} holds no [[corner]] table")

    corners = []
    for index, table in enumerate(tables, 1):
        if not isinstance(table, dict):
            _fail("corner", f"{path}: corner {index} is not a table")
        name = table.get("name")
        if not isinstance(name, str) or not name:
            _fail("name", f"{path}: corner {index} has no name")
        where = f"{path}: corner {name}: "
        if "temp" not in table:
            _fail("temp", f"{where}no temp")
        corner = {"name": name, "temp": kelvin(table["temp"], where) - ZERO_CELSIUS}
        params = table.get("params")
        if not isinstance(params, dict):
            _fail("params", f"{where}no params table")
        for key in POINT_PARAMS:
            if key not in params:
                _fail(key, f"{where}no {key} in params")
            if key == "vbias":
                corner[key] = _number(key, params[key], where)
                if corner[key] == 0:
                    _fail(key, f"{where}vbias = 0 leaves no dark current through rd")
            else:
                corner[key] = positive(key, params[key], where)
        corners.append(corner)
    return corners


def point_figures(corner):
    """Both conditions and both OTA gains at one corner's bench conditions."""
    iph, rd, temp = corner["iph"], corner["rd"], corner["temp"]
    dark = abs(corner["vbias"]) / rd
    current = iph + dark
    return {
        "dark": dark,
        "current": current,
        "thermal_voltage": thermal_voltage(temp),
        "injection": injection(current, rd, temp),
        "gain_small_signal": gain_small_signal(conductance(current, temp), rd),
        "gain_lit_dark": gain_lit_dark(iph, dark, rd, temp),
        "gain_strict": STRICT / (conductance(current, temp) * rd) - 1.0,
        "ktc": {label: ktc(temp, corner["cd"], iph, corner["theta"], factor)
                for label, factor, _ in NOISE_FACTORS},
    }


def group_corners(corners):
    """[(names, corner)]: corners with the same temperature and conditions, once each."""
    groups = {}
    for corner in corners:
        key = (corner["temp"],) + tuple(corner[p] for p in POINT_PARAMS)
        groups.setdefault(key, ([], corner))[0].append(corner["name"])
    return list(groups.values())


# ---- the paper's own points ------------------------------------------------------

def paper_figures():
    """The paper's operating points, worked with the same formulas."""
    out = {}
    for index, temp_k in enumerate(PAPER_TEMPS):
        temp_c = celsius(temp_k)
        at_current = injection(PAPER_CURRENT, KT3_RD, temp_c)
        table = {ratio: measured[index] for ratio, _, measured in TABLE_1}
        buffered_g = (1.0 + FOOTNOTE_GAIN) * conductance(BUFFERED_LIMIT, temp_c)
        out[temp_k] = {
            "limit_resistance": at_current["resistance"],
            "rd_strict": at_current["rd_strict"],
            "table_1": table,
            "table_1_larger": {ratio: r > at_current["resistance"] for ratio, r in table.items()},
            "table_1_strict": {ratio: STRICT * r for ratio, r in table.items()},
            "kt3_meets": at_current["meets"],
            "kt3_efficiency": at_current["efficiency"],
            "di_limit_rd_strict": injection(DI_LIMIT, KT3_RD, temp_c)["rd_strict"],
            "buffered_limit_rd_strict": STRICT / buffered_g,
        }
    out["cmos"] = {
        "resistance": 1.0 / CMOS_GM,
        "rd_strict": STRICT / CMOS_GM,
        "loop": CMOS_GM * CMOS_RD,
    }
    return out


# ---- report ------------------------------------------------------------------------

def _table(head, rows):
    width = max(len(label) for label, _ in [head] + rows)
    columns = [max(len(cells[i]) for _, cells in [head] + rows) for i in range(len(head[1]))]
    return ["  ".join([label.ljust(width)] + [c.rjust(w) for c, w in zip(cells, columns)]).rstrip()
            for label, cells in [head] + rows]


def _verdict(ok):
    return "meets" if ok else "fails"


def spec_lines(path):
    groups = [(names, corner, point_figures(corner)) for names, corner in group_corners(read_corners(path))]
    head = ("corners", [" ".join(names) for names, _, _ in groups])
    rows = []

    def row(label, pick):
        rows.append((label, [pick(c, f) for _, c, f in groups]))

    # bench conditions
    row("temperature (degC)", lambda c, f: f"{c['temp']:g}")
    row("iph (nA)", lambda c, f: f"{c['iph'] * 1e9:g}")
    row("rd (kOhm)", lambda c, f: f"{c['rd'] * 1e-3:g}")
    row("vbias (mV)", lambda c, f: f"{c['vbias'] * 1e3:g}")
    row("C1 = cd (pF)", lambda c, f: f"{c['cd'] * 1e12:g}")
    row("theta (us)", lambda c, f: f"{c['theta'] * 1e6:g}")

    # condition (1)
    row("I_dark = |vbias|/rd (nA)", lambda c, f: f"{f['dark'] * 1e9:.1f}")
    row("I = iph + |vbias|/rd (nA)", lambda c, f: f"{f['current'] * 1e9:.1f}")
    row("kT/q (mV)", lambda c, f: f"{f['thermal_voltage'] * 1e3:.2f}")
    row("g = qI/kT (uS)", lambda c, f: f"{f['injection']['g'] * 1e6:.3f}")
    row("10/g (MOhm)", lambda c, f: f"{f['injection']['rd_strict'] * 1e-6:.3f}")
    row("g*R_d", lambda c, f: f"{f['injection']['loop']:.3f}")
    row("condition (1) strict, R_d >= 10/g, plain DI", lambda c, f: _verdict(f["injection"]["meets"]))
    row("plain DI efficiency g*R_d/(1 + g*R_d)", lambda c, f: f"{f['injection']['efficiency']:.3f}")
    row("OTA gain A for (1) strict, (1 + A)*g*R_d >= 10", lambda c, f: f"{f['gain_strict']:.2f}")
    row(f"OTA gain A for efficiency {TARGET:g}, (a) small-signal", lambda c, f: f"{f['gain_small_signal']:.2f}")
    row(f"OTA gain A for efficiency {TARGET:g}, (b) lit minus dark", lambda c, f: f"{f['gain_lit_dark']:.2f}")

    # kTC criterion
    row("q*I_ph*theta (C^2)", lambda c, f: f"{f['ktc'][NOISE_FACTORS[0][0]]['signal']:.3e}")
    for label, _, regime in NOISE_FACTORS:
        row(f"2*H_n*k*T*C1, H_n {label}, {regime} (C^2)", lambda c, f, label=label: f"{f['ktc'][label]['noise']:.3e}")
        row(f"ratio, H_n {label}", lambda c, f, label=label: f"{f['ktc'][label]['ratio']:.2f}")
        row(f"kTC criterion, H_n {label}, ratio >= {STRICT:g}",
            lambda c, f, label=label: _verdict(f["ktc"][label]["meets"]))

    return [f"The specification's point ({path})"] + _table(head, rows)


def paper_lines():
    fig = paper_figures()
    hot, cold = (fig[t] for t in PAPER_TEMPS)
    head = (f"I_ph = {PAPER_CURRENT * 1e9:g} nA", [f"{t:g} K" for t in PAPER_TEMPS])
    rows = []

    def row(label, pick):
        rows.append((label, [pick(fig[t]) for t in PAPER_TEMPS]))

    # Table 1 against the weak-inversion limit
    row("kT/(q*I_ph), weak-inversion limit of 1/g (kOhm)", lambda f: f"{f['limit_resistance'] * 1e-3:.1f}")
    for ratio, curves, _ in TABLE_1:
        row(f"Table 1 g_m^-1, W/L {ratio}, curves {curves[0]}/{curves[1]} (kOhm)",
            lambda f, ratio=ratio: f"{f['table_1'][ratio] * 1e-3:g}")
        row("  larger than kT/(q*I_ph), as the paper states",
            lambda f, ratio=ratio: "yes" if f["table_1_larger"][ratio] else "no")

    # R_d that the strict form needs
    row("R_d for (1) strict, 10*kT/(q*I_ph) (MOhm)", lambda f: f"{f['rd_strict'] * 1e-6:.3f}")
    for ratio, _, _ in TABLE_1:
        row(f"  with Table 1's g_m^-1, W/L {ratio} (MOhm)", lambda f, ratio=ratio: f"{f['table_1_strict'][ratio] * 1e-6:g}")
    row(f"KT-3, R_d above {KT3_RD * 1e-6:g} MOhm: (1) strict", lambda f: _verdict(f["kt3_meets"]))
    row(f"  plain DI efficiency at {KT3_RD * 1e-6:g} MOhm", lambda f: f"{f['kt3_efficiency']:.3f}")

    # background limits
    row(f"plain DI at I_ph = {DI_LIMIT * 1e9:g} nA: R_d for (1) strict (MOhm)",
        lambda f: f"{f['di_limit_rd_strict'] * 1e-6:.1f}")
    row(f"buffered at I_ph = {BUFFERED_LIMIT * 1e12:g} pA, A = {FOOTNOTE_GAIN:g}: R_d for (1) strict (MOhm)",
        lambda f: f"{f['buffered_limit_rd_strict'] * 1e-6:.1f}")

    cmos = fig["cmos"]
    kt3 = KT3_RD * 1e-6
    table_hot = sorted(hot["table_1_strict"].values())
    table_cold = sorted(cold["table_1_strict"].values())
    above = min(table_hot[0], table_cold[0]) > KT3_RD
    differences = [
        f"At 300 K, (1) strict needs R_d >= {hot['rd_strict'] * 1e-6:.3f} MOhm at the weak-inversion limit, "
        f"{hot['rd_strict'] / KT3_RD:.2f} times the paper's \"above {kt3:g} MOhm\" for KT-3 "
        f"(a statement on noise at theta ~{KT3_THETA * 1e6:g} us). At 77 K it needs "
        f"{cold['rd_strict'] * 1e-6:.3f} MOhm, which {kt3:g} MOhm "
        f"{'meets' if cold['kt3_meets'] else 'does not meet'}.",
        f"With Table 1's measured g_m^-1, (1) strict needs {table_hot[0] * 1e-6:g} to "
        f"{table_hot[-1] * 1e-6:g} MOhm at 300 K and {table_cold[0] * 1e-6:g} to "
        f"{table_cold[-1] * 1e-6:g} MOhm at 77 K, "
        + (f"above the paper's {kt3:g} MOhm in every case." if above else f"against the paper's {kt3:g} MOhm."),
        f"The paper gives no R_d with its {DI_LIMIT * 1e9:g} nA limit of plain DI. (1) strict needs "
        f"{hot['di_limit_rd_strict'] * 1e-6:.1f} MOhm there at 300 K and "
        f"{cold['di_limit_rd_strict'] * 1e-6:.1f} MOhm at 77 K.",
        f"The buffered limit of ~{BUFFERED_LIMIT * 1e12:g} pA lies {DI_LIMIT / BUFFERED_LIMIT:g} times below "
        f"that of plain DI, as an OTA gain of about {FOOTNOTE_GAIN:g} gives (the paper's footnote on CMOS "
        f"differential stages). At A = {FOOTNOTE_GAIN:g} the buffered scheme at {BUFFERED_LIMIT * 1e12:g} pA "
        f"needs {hot['buffered_limit_rd_strict'] * 1e-6:.1f} MOhm at 300 K, against "
        f"{hot['di_limit_rd_strict'] * 1e-6:.1f} MOhm for plain DI at {DI_LIMIT * 1e9:g} nA.",
        f"CMOS multiplexer, g_m = {CMOS_GM * 1e3:g} mS at 77 K: 1/g_m = {cmos['resistance'] * 1e-3:.2f} kOhm. "
        f"Condition (4), g_a*R_d >> 1, with the factor {STRICT:g} needs R_d >= "
        f"{cmos['rd_strict'] * 1e-3:.1f} kOhm. The paper's \"about {CMOS_RD * 1e-3:g} kOhm\" "
        f"gives g_a*R_d = {cmos['loop']:g}.",
        f"The CMOS multiplexer's minimum R_d of {CMOS_RD_MIN * 1e-3:g} kOhm at theta = {KT3_THETA * 1e6:g} us "
        "comes from 1/f noise, condition (6), which is not evaluated here.",
        "The caption of Fig. 5 gives g_m in ohms (1.2 MOhm, 480, 400 and 140 kOhm). Table 1 gives the same "
        "numbers as g_m^-1, and they are read as g_m^-1 here.",
    ]
    return ([f"The paper's own points ({PAPER})"]
            + _table(head, rows)
            + ["Differences from the paper:"]
            + [f"  - {text}" for text in differences])


def report(path):
    """Every line of `python -m escra.figures.sizing paper`, worked out before any is printed."""
    notes = [
        "DI is plain direct injection (Fig. 1a), the buffered scheme is Fig. 1c with input conductance (1 + A)*g. "
        "g = qI/kT is the paper's weak-inversion limit (slope factor 1). A real slope factor n > 1 divides g "
        "by n, so 10/g and both OTA gains (1 + A) grow about n times.",
        f"Condition (1) strict: R_d >= {STRICT:g}/g (section 1.3.2). kTC criterion: 2*H_n*k*T*C1 << "
        f"q*I_ph*theta (section 1.3.1). The paper gives no number for \"<<\", and a ratio of {STRICT:g} or more "
        "is taken as met, the factor of the strict form of (1).",
        f"OTA gain (a), small-signal: (1 + A)*g*R_d / (1 + (1 + A)*g*R_d) = {TARGET:g}. (b), lit minus dark: "
        f"1 + A = (kT/q)*ln(I_lit/I_dark) / ((1 - {TARGET:g})*iph*R_d), I_lit = I_dark + iph.",
    ]
    return notes + [""] + spec_lines(path) + [""] + paper_lines()
