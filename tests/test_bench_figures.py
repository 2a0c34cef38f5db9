"""Bench figures against ideal stand-ins"""
import cmath
import collections
import math
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "build", "benches")
STANDINS = os.path.join(ROOT, "tests", "cases", "standins")
SYMBOLS = [os.path.join(ROOT, "xschem"), os.path.join(ROOT, "schematics")]
# vdd and the bench conditions of the tt corner, as sign-off passes them
PARAMS = {"vdd": 3.3, "iph": 1.0e-7, "rd": 4.0e5, "cd": 1.0e-12, "vbias": -0.025, "theta": 1.0e-5, "cbus": 2.0e-12}
# The ota bench reads its saturation margins from three kit replica diodes and
# the vdss of their PSP models. The margins need the kit's models, so they are
# not held here: their arithmetic is a node voltage less vdss.
KIT_REPLICAS = {"ota": ("Xrs", "Irs", "Xrl", "Irl", "Xrt", "Irt", "Vrep")}
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*")


# ---- decks and runs ------------------------------------------------------------

def bench_deck(bench):
    path = os.path.join(DECKS, f"{bench}.spice")
    if not os.path.isfile(path):
        pytest.fail(f"{path} is missing: run `make build/benches/{bench}.spice` in {ROOT}")
    with open(path) as fh:
        return fh.read()


def subckt_ports(text):
    return {m.group(1): m.group(2).split() for m in re.finditer(r"^\.subckt (\S+)(.*)$", text, re.M)}


def symbol_path(cell):
    found = [path for path in (os.path.join(folder, f"{cell}.sym") for folder in SYMBOLS) if os.path.isfile(path)]
    return found[0] if found else None


def symbol_ports(cell):
    with open(symbol_path(cell)) as fh:
        return re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\w+) dir=\w+", fh.read(), re.M)


def instantiated(lines):
    """Subcircuit names of the instance lines, the last word that is no parameter."""
    names = set()
    for line in lines:
        if re.match(r"x", line, re.I):
            words = [word for word in line.split() if "=" not in word]
            names.add(words[-1])
    return names


def without_kit_replicas(deck, devices):
    """The deck without the named replica devices and the margin lines that read them."""
    kept, found = [], set()
    for line in deck.splitlines():
        first = line.split()[0] if line.split() else ""
        if first in devices:
            found.add(first)
            continue
        if re.match(r"\s*(let|print)\s.*margin", line):
            continue
        kept.append(line)
    assert found == set(devices), f"the deck has no replica {sorted(set(devices) - found)}"
    assert not re.search(r"margin", "\n".join(line for line in kept if not line.startswith("*"))), \
        "a margin line is left"
    return "\n".join(kept) + "\n"


def with_standins(deck, standins):
    """The deck without the cells' own .subckt blocks or any kit line, and with
    the stand-ins and the parameters that sign-off would add. A cell that only
    another cell instantiates needs no stand-in."""
    kept, removed, inside = [], {}, False
    for line in deck.splitlines():
        m = re.match(r"\.subckt (\S+)(.*)", line)
        if m and symbol_path(m.group(1)):
            removed[m.group(1)] = m.group(2).split()
            inside = True
            continue
        if inside:
            inside = not line.startswith(".ends")
            continue
        if re.match(r"\s*\.(lib|include|inc)\b", line, re.I):
            continue
        kept.append(line)

    # check the stand-ins against the deck's cells and their symbols
    for cell, ports in removed.items():
        assert symbol_ports(cell) == ports, f"{cell}: the deck's ports {ports} are not the symbol's"
    wanted = {cell: ports for cell, ports in removed.items() if cell in instantiated(kept)}
    offered = subckt_ports(standins)
    assert offered == wanted, f"stand-ins {offered} against the deck's cells {wanted}"
    body = "\n".join(kept)
    assert not re.search(r"sg13|cap_cmim", body, re.I), "a kit device is left outside the cells"

    # check that every name in a brace is a parameter that sign-off or the deck gives
    # a .param line may set several names (the frame's edges and gaps)
    defined = {name for line in re.findall(r"^\s*\.(?:param|csparam)\s+(.*)$", body, re.M | re.I)
               for name in re.findall(r"(\w+)\s*=", line)}
    # and on a bench subcircuit's own line (the frame's stretch)
    defined |= {name for line in re.findall(r"^\.subckt\s+\S+(.*)$", body, re.M | re.I)
                for name in re.findall(r"(\w+)\s*=", line)}
    needed = {name for expression in re.findall(r"\{([^{}]*)\}", body)
              for name in re.findall(r"(?<![\w.$])([A-Za-z_]\w*)\b(?!\s*\()", expression)}
    assert needed <= set(PARAMS) | defined, f"the deck needs {sorted(needed - set(PARAMS) - defined)}"

    # add the parameters and the stand-ins ahead of .end
    end = max(i for i, line in enumerate(kept) if line.strip().lower() == ".end")
    params = [f".param {name}={value:g}" for name, value in PARAMS.items()]
    kept[end:end] = params + [".option seed=1", standins]
    return "\n".join(kept) + "\n"


class Figures(dict):
    """Every value of each figure, in the order of the log."""

    def __getitem__(self, name):
        values = self.series(name)
        assert len(values) == 1, f"{name} was printed as {values}: read it with series()"
        return values[0]

    def series(self, name):
        # merge repeats, because meas echoes a figure that the deck then prints
        values = dict.__getitem__(self, name)
        return [value for i, value in enumerate(values) if i == 0 or value != values[i - 1]]


def printed_names(deck):
    return [name for names in re.findall(r"^\s*print\s+(.+?)\s*$", deck, re.M) for name in names.split()]


def figures(log, deck):
    """Every 'name = number' line, each printed name at least once."""
    found = Figures()
    for line in log.splitlines():
        m = FIGURE.fullmatch(line)
        if m:
            found.setdefault(m.group(1), []).append(float(m.group(2)))
    printed = printed_names(deck)
    assert printed, "the deck prints no figure"
    missing = [name for name in printed if name not in found]
    assert not missing, f"the run printed no {missing}: {' '.join(log.split()[-40:])}"
    return found


def read_standins(names):
    texts = []
    for name in names:
        with open(os.path.join(STANDINS, name)) as fh:
            texts.append(fh.read())
    return "\n".join(texts)


def simulate(folder, bench, standins):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = bench_deck(bench)
    if bench in KIT_REPLICAS:
        deck = without_kit_replicas(deck, KIT_REPLICAS[bench])
    deck = with_standins(deck, read_standins(standins))

    # write the deck and a one-thread .spiceinit into a folder of its own
    home = folder / "home"
    home.mkdir(parents=True)
    (folder / "deck.spice").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset rndseed=1\n")
    env = {"PATH": os.environ["PATH"], "HOME": str(home), "OMP_NUM_THREADS": "1"}

    # run ngspice and keep its log beside the deck
    print(f"{bench}: ngspice on the deck with {' '.join(standins)} in {folder}", flush=True)
    proc = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    assert proc.returncode == 0, f"ngspice exit {proc.returncode}: {log[-2000:]}"
    got = figures(log, deck)
    for name in dict.fromkeys(printed_names(deck)):
        print(f"{bench}: {name} = {' '.join(f'{value:.6g}' for value in got.series(name))}", flush=True)
    return got


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    done = {}

    def figures_of(bench, *standins):
        key = (bench,) + standins
        if key not in done:
            folder = tmp_path_factory.mktemp("_".join(name.split(".")[0] for name in key))
            done[key] = simulate(folder, bench, standins)
        return done[key]
    return figures_of


def test_missing_deck_says_make():
    with pytest.raises(pytest.fail.Exception, match=r"run `make build/benches/nosuch\.spice`"):
        bench_deck("nosuch")


def top_cells(deck):
    """Cells that the bench itself instantiates, outside every .subckt block."""
    outside = re.sub(r"^\.subckt .*?^\.ends.*?$", "", deck, flags=re.M | re.S)
    return {cell for cell in instantiated(outside.splitlines()) if symbol_path(cell)}


STANDIN_SETS = {
    "caps": [("caps.sp",)],
    "switch": [("switch.sp",), ("switch_worst_hi.sp",)],
    "follower": [("follower.sp",), ("follower_knee.sp",)],
    "minj": [("minj.sp",)],
    "ota": [("ota.sp", "fsink.sp", f"{name}.sp") for name in ("ota_pos", "ota_neg", "ota_floor1100", "ota_floor900")],
    "offset": [("ota.sp", "fsink.sp", f"{name}.sp") for name in ("ota_pos", "ota_neg")],
    "bias": [("bias.sp", "fsink.sp")],
    "loop": [("ota.sp", "fsink.sp", "loop.sp", f"{name}.sp") for name in ("loop_wide", "loop_slew")],
    "bus": [(f"{name}.sp",) for name in
            ("bus_dark_slow", "bus_low_slow", "bus_past_limit", "bus_pch_slow", "bus_flat")],
    "power": [("power_slot.sp",), ("power_recharge.sp",), ("power_flat.sp",)],
    "inject": [(f"inject_channel_{share}.sp",) for share in ("979", "981", "ramp")],
    "plain": [("plain.sp",), ("plain_slope_n.sp",)],
    "hold": [("hold_tracked.sp",), ("hold_lag.sp",), ("hold_sampled.sp",), ("power_flat.sp",)],
    "frame_long": [("hold_tracked.sp",), ("frame_drift.sp",)],
}


def test_standins_replace_every_cell():
    for bench, sets in STANDIN_SETS.items():
        cells = top_cells(bench_deck(bench))
        for names in sets:
            assert set(subckt_ports(read_standins(names))) == cells, names
        print(f"{bench}: stand-ins for {', '.join(sorted(cells))}")


def test_every_standin_file_is_used():
    used = {name for sets in STANDIN_SETS.values() for names in sets for name in names}
    assert used == set(os.listdir(STANDINS))


def test_standins_missing_a_cell_fail():
    with pytest.raises(AssertionError, match="stand-ins"):
        with_standins(bench_deck("offset"), read_standins(("follower.sp",)))


def test_replica_missing_fails():
    deck = re.sub(r"^Xrt .*$", "", bench_deck("ota"), flags=re.M)
    with pytest.raises(AssertionError, match="Xrt"):
        without_kit_replicas(deck, KIT_REPLICAS["ota"])


def test_garbled_figure_fails():
    with pytest.raises(AssertionError, match="printed no"):
        figures("offset_mv = 1.2.3\n", "print offset_mv\n")


def test_figure_printed_twice_reads_as_a_series():
    got = figures("ref_ua = 1\nref_ua = 1\nref_ua = 2\n", "print ref_ua\n")
    assert got.series("ref_ua") == [1.0, 2.0]
    with pytest.raises(AssertionError, match="series"):
        got["ref_ua"]


# ---- caps ----------------------------------------------------------------------

def test_caps_read_the_capacitors(run):
    got = run("caps", "caps.sp")
    # 1.0 pF from int to vss, within 0.1 %
    assert got["c_int_pf"] == pytest.approx(1.0, rel=1e-3)
    # 0.5 pF from hold to vss, within 0.1 %
    assert got["c_hold_pf"] == pytest.approx(0.5, rel=1e-3)
    # 0.8 pF from og to vss, within 0.1 %
    assert got["c_comp_pf"] == pytest.approx(0.8, rel=1e-3)


# ---- switch --------------------------------------------------------------------
# The stand-in switches open as their gates leave the rail, so each gate's
# whole 3.3 V couples. A hold node of the charge cases carries 1 pF plus the
# stand-ins' own capacitors: 6.5 fF in switch.sp, 7.5 fF in switch_worst_hi.sp.

def test_switch_reset_charge(run):
    got = run("switch", "switch.sp")
    # +2 fF x 3.3 V = 6.6 fC, over 1 pF + 2 fF + 1 fF: +6.580 fC, within 0.5 %
    assert got["rst_q_nodummy_fc"] == pytest.approx(6.580, rel=5e-3)
    # (2 fF - 1 fF) x 3.3 V = 3.3 fC, the dummy's gate falling: +3.290 fC, within 0.5 %
    assert got["rst_q_fc"] == pytest.approx(3.290, rel=5e-3)
    # 3.290 / 6.580 = 0.5, within 0.005
    assert got["rst_q_ratio"] == pytest.approx(0.5, abs=5e-3)


def test_switch_gate_charge_worst_at_lo(run):
    got = run("switch", "switch.sp")
    # Dummies clocked: 3.3 V x (2 fF + 1 fF - 0.5 fF - 1 fF/V x level), over 1.0065 pF.
    # 3.3 x 1.62 fF = 5.346 fC: 5.311 fC at 0.88 V, within 0.5 % or 2 aC
    assert got["th_q_lo_fc"] == pytest.approx(5.311, rel=5e-3, abs=2e-3)
    # 3.3 x 0.87 fF = 2.871 fC: 2.852 fC at 1.63 V
    assert got["th_q_mid_fc"] == pytest.approx(2.852, rel=5e-3, abs=2e-3)
    # 3.3 x 0.12 fF = 0.396 fC: 0.393 fC at 2.38 V
    assert got["th_q_hi_fc"] == pytest.approx(0.393, rel=5e-3, abs=2e-3)

    # Dummies held off: 3.3 V x (2 fF - 1 fF/V x level), over 1.0065 pF.
    # 3.3 x 1.12 fF = 3.696 fC: 3.672 fC at 0.88 V
    assert got["th_q_nodummy_lo_fc"] == pytest.approx(3.672, rel=5e-3, abs=2e-3)
    # 3.3 x 0.37 fF = 1.221 fC: 1.213 fC at 1.63 V
    assert got["th_q_nodummy_mid_fc"] == pytest.approx(1.213, rel=5e-3, abs=2e-3)
    # 3.3 x -0.38 fF = -1.254 fC: -1.246 fC at 2.38 V
    assert got["th_q_nodummy_hi_fc"] == pytest.approx(-1.246, rel=5e-3, abs=2e-3)

    # 3.3 V x 1 fF/V x 1.5 V = 4.95 fC over 1.0065 pF: 4.918 fC, within 0.5 %
    assert got["th_q_spread_fc"] == pytest.approx(4.918, rel=5e-3)
    # the largest is the low level's, 5.311 fC, within 0.5 %
    assert got["th_q_worst_fc"] == pytest.approx(5.311, rel=5e-3)


def test_switch_gate_charge_worst_at_hi(run):
    got = run("switch", "switch_worst_hi.sp")
    # Dummies clocked: 3.3 V x (2.5 fF - 2 fF/V x level), less 0.5 us of the
    # 100 Gohm leak (level x 5 aC/V), over 1.0075 pF.
    # 3.3 x 0.74 fF - 0.004 fC = 2.438 fC: 2.419 fC at 0.88 V, within 0.5 % or 2 aC
    assert got["th_q_lo_fc"] == pytest.approx(2.419, rel=5e-3, abs=2e-3)
    # 3.3 x -0.76 fF - 0.008 fC = -2.516 fC: -2.497 fC at 1.63 V
    assert got["th_q_mid_fc"] == pytest.approx(-2.497, rel=5e-3, abs=2e-3)
    # 3.3 x -2.26 fF - 0.012 fC = -7.470 fC: -7.414 fC at 2.38 V
    assert got["th_q_hi_fc"] == pytest.approx(-7.414, rel=5e-3, abs=2e-3)

    # Dummies held off: 3.3 V x (2 fF - 2 fF/V x level), the same leak, over 1.0075 pF.
    # 3.3 x 0.24 fF - 0.004 fC = 0.788 fC: 0.782 fC at 0.88 V
    assert got["th_q_nodummy_lo_fc"] == pytest.approx(0.782, rel=5e-3, abs=2e-3)
    # 3.3 x -1.26 fF - 0.008 fC = -4.166 fC: -4.135 fC at 1.63 V
    assert got["th_q_nodummy_mid_fc"] == pytest.approx(-4.135, rel=5e-3, abs=2e-3)
    # 3.3 x -2.76 fF - 0.012 fC = -9.120 fC: -9.052 fC at 2.38 V
    assert got["th_q_nodummy_hi_fc"] == pytest.approx(-9.052, rel=5e-3, abs=2e-3)

    # 2.419 fC less -7.414 fC: 9.834 fC, within 0.5 %
    assert got["th_q_spread_fc"] == pytest.approx(9.834, rel=5e-3)
    # the largest is the high level's, negative, so its size: 7.414 fC, within 0.5 %
    assert got["th_q_worst_fc"] == pytest.approx(7.414, rel=5e-3)


def test_switch_droop_worst_at_lo(run):
    got = run("switch", "switch.sp")
    # The held level starts at the level plus the gate's charge and 2 fF x (2.8 V -
    # level) from int, over 0.5 pF + 6.5 fF, and leaks to 2.8 V through 100 Gohm
    # (2 x 200 Gohm) for 20 us.
    # 0.88 V + (5.346 fC + 3.840 fC) / 0.5065 pF = 0.89814 V, then
    # (2.8 - 0.89814) V / 100 Gohm x 20 us / 0.5065 pF = +0.7510 mV, within 1 %
    assert got["th_droop_lo_mv"] == pytest.approx(0.7510, rel=0.01, abs=1e-3)
    # 2.38 V + (0.396 fC + 0.840 fC) / 0.5065 pF = 2.38244 V: +0.1649 mV
    assert got["th_droop_hi_mv"] == pytest.approx(0.1649, rel=0.01, abs=1e-3)
    # the low level's 0.7510 mV, within 1 %
    assert got["th_droop_worst_mv"] == pytest.approx(0.7510, rel=0.01)


def test_switch_droop_worst_at_hi(run):
    got = run("switch", "switch_worst_hi.sp")
    # As above over 0.5075 pF, with 100 Gohm more from hold to vss.
    # 0.88 V + (2.442 fC + 3.840 fC) / 0.5075 pF = 0.89238 V, then
    # ((2.8 - 0.89238) V - 0.89238 V) / 100 Gohm = 10.15 pA: +0.4001 mV, within 1 %
    assert got["th_droop_lo_mv"] == pytest.approx(0.4001, rel=0.01, abs=1e-3)
    # 2.38 V + (-7.458 fC + 0.840 fC) / 0.5075 pF = 2.36696 V, then
    # (0.43304 V - 2.36696 V) / 100 Gohm = -19.34 pA: -0.7621 mV
    assert got["th_droop_hi_mv"] == pytest.approx(-0.7621, rel=0.01, abs=1e-3)
    # the high level's, by size: 0.7621 mV, within 1 %
    assert got["th_droop_worst_mv"] == pytest.approx(0.7621, rel=0.01)


def test_switch_kick_is_the_step_from_int(run):
    """The kick is read from the held level just before int moves, so the
    gate's own charge as it opens stays out of it."""
    got = run("switch", "switch.sp")
    # 2 fF from hold to int x (2.8 - 0.88) V over 0.5065 pF: +7.581 mV, within 2 %
    assert got["th_kick_lo_mv"] == pytest.approx(7.581, rel=0.02)
    # 2 fF x (2.8 - 2.38) V over 0.5065 pF: +1.658 mV, within 2 %
    assert got["th_kick_hi_mv"] == pytest.approx(1.658, rel=0.02)


def test_switch_on_resistance(run):
    got = run("switch", "switch.sp")
    # ron of the reset switch, 1 ohm: 0.001 kohm, within 0.1 %
    assert got["rst_ron_kohm"] == pytest.approx(0.001, rel=1e-3)
    # ron of the precharge switch, 500 ohm: 0.5 kohm, within 0.1 %
    assert got["pch_ron_kohm"] == pytest.approx(0.5, rel=1e-3)
    # 1 ohm of sw_thn beside 1.5 ohm of sw_thp: 0.0006 kohm, within 0.1 %
    assert got["th_ron_max_kohm"] == pytest.approx(0.0006, rel=1e-3)
    # the peak at 0.8 V, 3 kohm (1.25 kohm at 0.1 V, 1 kohm at 1.6 V), within 0.5 %
    assert got["sel_ron_max_kohm"] == pytest.approx(3.0, rel=5e-3)


# ---- follower ------------------------------------------------------------------
# fo = 0.9 hold - 0.4 V + 0.05 /V (2.38 V - hold)^2, so the gain is
# 0.9 - 0.1 /V (2.38 V - hold). The sink is 1 uA x (1 + 0.1 /V (fo - 1 V)) with
# its diode at 1 V. The bench reads its gains one 5 mV step in from each end.

def test_follower_linear_sink(run):
    got = run("follower", "follower.sp")
    # 0.792 - 0.4 + 0.05 x 2.25 = 0.5045 V, within 0.1 mV
    assert got["out_lo_v"] == pytest.approx(0.5045, abs=1e-4)
    # 2.142 - 0.4 = 1.742 V, within 0.1 mV
    assert got["out_hi_v"] == pytest.approx(1.742, abs=1e-4)
    # 0.9 - 0.1 x 1.5 = 0.75 at 0.88 V, within 0.2 %
    assert got["gain_lo"] == pytest.approx(0.75, rel=2e-3)
    # 0.9 at 2.38 V, within 0.2 %
    assert got["gain_hi"] == pytest.approx(0.9, rel=2e-3)
    # 0.75 / 0.9 = 0.8333, within 0.2 %
    assert got["gain_ratio"] == pytest.approx(0.8333, rel=2e-3)
    # 0.05 x 0.75^2 = 28.125 mV at 1.63 V over the 1.2375 V span: 2.273 %, within 0.1 %
    assert got["nonlinearity_pct"] == pytest.approx(2.273, rel=1e-3)
    # 0.95045 uA over 1.0742 uA, less 1: -11.52 %, within 0.1 %
    assert got["sink_change_pct"] == pytest.approx(-11.52, rel=1e-3)
    # the sink is its own line: 0 %, within 0.001 %
    assert got["sink_knee_pct"] == pytest.approx(0.0, abs=1e-3)


def test_follower_sink_knee(run):
    got = run("follower", "follower_knee.sp")
    # 0.1 uA/V x (0.7 - 0.5045) V = 19.55 nA under the line at fo = 0.5045 V:
    # -19.55 nA / 950.45 nA = -2.057 %, within 0.1 %
    assert got["sink_knee_pct"] == pytest.approx(-2.057, rel=1e-3)
    # (950.45 - 19.55) nA over 1074.2 nA, less 1: -13.34 %, within 0.1 %
    assert got["sink_change_pct"] == pytest.approx(-13.34, rel=1e-3)
    # the follower as before: 0.8333, within 0.2 %
    assert got["gain_ratio"] == pytest.approx(0.8333, rel=2e-3)


# ---- minj ----------------------------------------------------------------------
# I = 100 nA x exp((og - in - 0.5 V) / (1.5 x 25.852 mV)), in at 0.525 V

def test_minj_gate_levels(run):
    got = run("minj", "minj.sp")
    # 1.025 V + 38.778 mV x ln(162.5 / 100) = 1.04383 V, within 1 mV
    assert got["og_v"] == pytest.approx(1.04383, abs=1e-3)
    # 1.025 V + 38.778 mV x ln(62.5 / 100) = 1.00677 V, within 1 mV
    assert got["og_dark_v"] == pytest.approx(1.00677, abs=1e-3)
    # 38.778 mV x ln(162.5 / 62.5) = 37.05 mV, within 1 mV
    assert got["og_span_mv"] == pytest.approx(37.05, abs=1.0)
    # 1 / 38.778 mV = 25.79 /V, within 1 %
    assert got["gm_over_id"] == pytest.approx(25.79, rel=0.01)


# ---- ota and offset ------------------------------------------------------------
# The stand-in OTA (ota.sp) has A = 4 uS x 2.5 Gohm = 10000 and an incremental
# gain of A / (1/w_cm + 1/w_out - 1). Each window edge adds
# (1 + e^y) / (1 + floor e^y) - 1 to 1/w, with y the distance beyond the edge
# over 20 mV: input level 0.2 to 1.6 V on inp, output level 0.6 to 2.6 V.

OTA_GAIN = 4e-6 * 2.5e9
SLOPE = 0.02
CM_WINDOW = (0.2, 1.6)
OUT_WINDOW = (0.6, 2.6)
CM_STEP, OUT_STEP = 0.005, 0.01
OTA_SETS = {name: ("ota.sp", "fsink.sp", f"{name}.sp") for name in ("ota_pos", "ota_neg", "ota_floor1100", "ota_floor900")}


def inverse_window(level, window, floor):
    def edge(y):
        return (1 + math.exp(y)) / (1 + floor * math.exp(y))
    low, high = window
    return edge((low - level) / SLOPE) + edge((level - high) / SLOPE) - 1


def ota_gain(inp, out, floor):
    return OTA_GAIN / (inverse_window(inp, CM_WINDOW, floor) + inverse_window(out, OUT_WINDOW, floor) - 1)


def crossing(gain_at, inside, outside, threshold=1000):
    """The level between inside and outside where gain_at falls to the threshold."""
    assert gain_at(inside) > threshold > gain_at(outside), "the gain does not cross the threshold"
    for _ in range(60):
        middle = (inside + outside) / 2
        if gain_at(middle) > threshold:
            inside = middle
        else:
            outside = middle
    return inside


def cm_edge(offset, floor, outside):
    # The CM scan's figure is 0.01 V over the step of inn, 1 + the gain, with the
    # output at inp + offset + 0.68 V (Vsh between its two values).
    return crossing(lambda level: 1 + ota_gain(level, level + offset + 0.68, floor), 0.525, outside)


def out_edge(floor, outside):
    # the output scan's figure is the gain between two points, inp at 0.525 V
    return crossing(lambda level: ota_gain(0.525, level, floor), 1.2, outside)


def assert_low_edge(got, edge, step, secant=False):
    # The last point that keeps the threshold, at the crossing or up to one step
    # above it. The output scan's gain is a secant over one step, which sits at
    # the step's middle, so its edge may also fall half a step short.
    slack = step / 2 if secant else 0.0
    assert edge - slack - 1e-3 <= got <= edge + step + 1e-3, f"{got} against the crossing at {edge}"


def assert_high_edge(got, edge, step, secant=False):
    # the last point that keeps the threshold, at the crossing or up to one step below it
    slack = step / 2 if secant else 0.0
    assert edge - step - 1e-3 <= got <= edge + slack + 1e-3, f"{got} against the crossing at {edge}"


@pytest.mark.parametrize("name,offset", [("ota_pos", 2e-3), ("ota_neg", -3e-3)])
def test_ota_gain_supply_and_offset(run, name, offset):
    got = run("ota", *OTA_SETS[name])
    # 20 log10(10000) = 80 dB. At 10 Hz Lf and Cf return 1 / (w^2 L C) = 2.5e-10
    # of the output, 2.5e-6 of the gain: within 0.05 dB.
    assert got["gain_db"] == pytest.approx(80.0, abs=0.05)
    # ibias 0.25 uA + the stand-in's 1.0 uA draw + its 0.1 uA fbias feed: 1.35 uA, within 0.1 nA
    assert got["idd_ua"] == pytest.approx(1.35, abs=1e-4)
    # the forced offset less its 1/A share: within 10 uV
    assert got["offset_mv"] == pytest.approx(1e3 * offset, abs=0.01)
    # 0.525 V + offset + 0.675 V, within 0.1 mV
    assert got["out_v"] == pytest.approx(1.2 + offset, abs=1e-4)


@pytest.mark.parametrize("name,offset", [("ota_pos", 2e-3), ("ota_neg", -3e-3)])
def test_ota_ranges_at_the_window_edges(run, name, offset):
    got = run("ota", *OTA_SETS[name])
    # gain 999 at 0.2 V - 20 mV x ln 9.0: 0.1561 V
    assert_low_edge(got["cm_low_v"], cm_edge(offset, 1e-4, -0.3), CM_STEP)
    # and at 1.6 V + 20 mV x ln 9.0: 1.6439 V
    assert_high_edge(got["cm_high_v"], cm_edge(offset, 1e-4, 3.0), CM_STEP)
    # gain 1000 at 0.6 V - 20 mV x ln 9.0: 0.5561 V
    assert_low_edge(got["out_low_v"], out_edge(1e-4, 0.075), OUT_STEP, secant=True)
    # and at 2.6 V + 20 mV x ln 9.0: 2.6439 V
    assert_high_edge(got["out_high_v"], out_edge(1e-4, 3.275), OUT_STEP, secant=True)


def test_ota_gain_of_900_ends_the_scans(run):
    got = run("ota", *OTA_SETS["ota_floor900"])
    # 1/w = 1/0.09 far out: gain 999 at 0.2 V - 20 mV x ln(9.01 / 0.0991), 0.1098 V
    assert_low_edge(got["cm_low_v"], cm_edge(2e-3, 0.09, -0.3), CM_STEP)
    # 1.6 V + 90.2 mV: 1.6902 V
    assert_high_edge(got["cm_high_v"], cm_edge(2e-3, 0.09, 3.0), CM_STEP)
    # gain 1000 at 0.6 V - 20 mV x ln(9.0 / 0.1), 0.5100 V
    assert_low_edge(got["out_low_v"], out_edge(0.09, 0.075), OUT_STEP, secant=True)
    # 2.6 V + 90.0 mV: 2.6900 V
    assert_high_edge(got["out_high_v"], out_edge(0.09, 3.275), OUT_STEP, secant=True)


def test_ota_gain_of_1100_runs_on(run):
    got = run("ota", *OTA_SETS["ota_floor1100"])
    # The input window alone stays at 1100, so the CM scan runs on to where the
    # output window joins it, 1/w_cm + 1/w_out - 1 = 10.01: near -0.09 V and 1.925 V.
    assert_low_edge(got["cm_low_v"], cm_edge(2e-3, 0.11, -0.3), CM_STEP)
    assert_high_edge(got["cm_high_v"], cm_edge(2e-3, 0.11, 3.0), CM_STEP)
    assert got["cm_low_v"] < CM_WINDOW[0] - 0.25 and got["cm_high_v"] > CM_WINDOW[1] + 0.25
    # The output scans run to the sweep's ends: 0.525 V + 2 mV + Vsh of -0.45 V and
    # 2.75 V, less the 0.37 mV that h(out) takes at the low end. Within 1 mV.
    assert got["out_low_v"] == pytest.approx(0.0770, abs=1e-3)
    assert got["out_high_v"] == pytest.approx(3.277, abs=1e-3)


@pytest.mark.parametrize("name,offset", [("ota_pos", 2e-3), ("ota_neg", -3e-3)])
def test_offset_is_the_forced_offset(run, name, offset):
    got = run("offset", *OTA_SETS[name])
    # the forced offset less its 1/A share, within 10 uV
    assert got["offset_mv"] == pytest.approx(1e3 * offset, abs=0.01)


# ---- bias ----------------------------------------------------------------------
# ibias's 0.25 uA into 2 Mohm is 0.5 V, and m_tref's 84 nS makes 42 nA of it.
# The stack's 10 Mohm carries that, and every mirror reads it.

BIAS_FIGURES = {
    # 84 nS x 0.5 V = 42 nA
    "tref_ua": 0.042,
    # 14 x 1.01 x 42 nA = 593.88 nA
    "tail_ua": 0.59388,
    # 0.98 x 42 nA = 41.16 nA
    "ncas_ua": 0.04116,
    # 2 x 1.03 x 42 nA = 86.52 nA
    "fbias_ua": 0.08652,
    # 1.005 / 6 x 41.16 nA = 6.8943 nA
    "iref_na": 6.8943,
    # 1.15 uS x 86.52 nA x 10 Mohm = 0.99498 uA
    "fsink_ua": 0.99498,
    # 42 nA over 0.25 uA x 0.173, less 1: -2.890 %
    "tref_ratio_pct": -2.8902,
    # each other ratio error is the stand-in's own: +1 %, -2 %, +3 %, +0.5 % and +15 %
    "tail_ratio_pct": 1.0,
    "ncas_ratio_pct": -2.0,
    "fbias_ratio_pct": 3.0,
    "iref_ratio_pct": 0.5,
    "fsink_ratio_pct": 15.0,
}


def test_bias_currents_and_ratios(run):
    got = run("bias", "bias.sp", "fsink.sp")
    # every current within 0.01 %, every ratio error within 0.001 %
    for name, value in BIAS_FIGURES.items():
        tolerance = {"abs": 1e-3} if name.endswith("_pct") else {"rel": 1e-4}
        assert got[name] == pytest.approx(value, **tolerance), name

    # the tail reference, the ncas stack and the fbias diode, in that order
    assert got.series("ref_ua") == pytest.approx([0.042, 0.04116, 0.08652], rel=1e-4)


# ---- loop ----------------------------------------------------------------------
# m_inj (loop.sp) carries 100 nA x softplus((og - in - 0.68 V) / 38.778 mV), so
# g_inj = 2.579 uS x (1 - exp(-I / 100 nA)). Its 0.5 pF of gate capacitance is
# to vss, so T = Gm / (1/Ro + s (C_comp + C_g)) x g_inj / (g_inj + 1/rd + s cd).
# In sits at 0.525 V, so I is 62.5 nA in the dark, 162.5 nA at 1 iph and
# 327.5 nA at 2.65 iph, the last of the bench's nine passes. loop_shaped.sp
# takes the device's scale, slope, threshold, an extra capacitance on in and
# C_comp from each case's parameters.
# Well above the Ro pole the in pole's lag goes with g_inj / (g_inj + 1/rd)^2,
# which peaks at 2.5 uS, so the pass whose g_inj lies nearest 2.5 uS in ratio keeps
# the least margin.

LOOP_GM, LOOP_RO, LOOP_C = 4e-6, 2.5e9, 1.5e-12 + 0.5e-12
INJ_I0, INJ_NUT, INJ_V0 = 100e-9, 1.5 * 0.025852, 0.68
RD, CD, IN_LEVEL = 4e5, 1e-12, 0.525
LOOP_LEVELS = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 2.65)
LOOP_SETS = {name: ("ota.sp", "fsink.sp", "loop.sp", f"{name}.sp") for name in ("loop_wide", "loop_slew")}

Injection = collections.namedtuple("Injection", "i0 nut cin c")
LOOP_PLAIN = Injection(INJ_I0, INJ_NUT, 0.0, LOOP_C)
LOOP_SHAPED = {
    # 3 uA over 25.852 mV and 2 pF on in: g_inj 2.39 uS dark, 3.34 at 0.25 iph, 12.0 lit
    "loop_pm_dark_under": Injection(3e-6, 0.025852, 2e-12, 1.27e-12 + 0.5e-12),
    "loop_pm_dark_over": Injection(3e-6, 0.025852, 2e-12, 1.33e-12 + 0.5e-12),
    # 100 uA over 64 mV and 1 pF on in, exponential: g_inj 2.15, 2.54 and 2.93 uS at
    # 0.75, 1 and 1.25 iph, so the neighbours keep only 0.115 deg more than 1 iph
    "loop_pm_mid_under": Injection(100e-6, 0.064, 1e-12, 0.696e-12 + 0.5e-12),
    "loop_pm_mid_over": Injection(100e-6, 0.064, 1e-12, 0.703e-12 + 0.5e-12),
    # 1 uA over 150 mV and 1 pF on in: g_inj 0.40 uS dark, 1.54 at 2 iph, 1.86 lit
    "loop_pm_lit_under": Injection(1e-6, 0.15, 1e-12, 0.656e-12 + 0.5e-12),
    "loop_pm_lit_over": Injection(1e-6, 0.15, 1e-12, 0.691e-12 + 0.5e-12),
    # 2.5 nA over 1 mV: a linear 2.5 uS, with 2.6 pF on in
    "loop_step_under": Injection(2.5e-9, 1e-3, 2.6e-12, 1.54e-12 + 0.5e-12),
    "loop_step_over": Injection(2.5e-9, 1e-3, 2.6e-12, 1.48e-12 + 0.5e-12),
}
STANDIN_SETS["loop"] += [("ota.sp", "fsink.sp", "loop_shaped.sp", f"{name}.sp") for name in LOOP_SHAPED]


def injection_gm(current, model=LOOP_PLAIN):
    return model.i0 / model.nut * (1 - math.exp(-current / model.i0))


def injection_current(level):
    return (IN_LEVEL - 0.5) / RD + level * PARAMS["iph"]


def loop_gain(frequency, level, model=LOOP_PLAIN):
    g = injection_gm(injection_current(level), model)
    s = 2j * math.pi * frequency
    return LOOP_GM / (1 / LOOP_RO + s * model.c) * g / (g + 1 / RD + s * (CD + model.cin))


def crossover(level, model=LOOP_PLAIN):
    low, high = 1e3, 1e8
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle, level, model)) > 1:
            low = middle
        else:
            high = middle
    return low


def loop_hand(level, model=LOOP_PLAIN):
    fc = crossover(level, model)
    pm = 180 + math.degrees(cmath.phase(loop_gain(fc, level, model)))
    gain = 20 * math.log10(abs(loop_gain(10, level, model)))
    print(f"loop: {level:g} iph: fc {fc:.6g} Hz, pm {pm:.5g} deg, gain {gain:.5g} dB")
    return fc, pm, gain


def loop_series(got, name):
    values = got.series(name)
    assert len(values) == len(LOOP_LEVELS), f"{name} was printed {len(values)} times, not {len(LOOP_LEVELS)}: {values}"
    return values


def project_row(name):
    import tomllib
    with open(os.path.join(ROOT, "signoff", "escra.toml"), "rb") as fh:
        rows = tomllib.load(fh)["spec"]
    return next(row for row in rows if row["name"] == name)


@pytest.mark.parametrize("name", ["loop_wide", "loop_slew"])
def test_loop_gain_phase_margin_and_crossover(run, name):
    got = run("loop", *LOOP_SETS[name])
    passes = zip(LOOP_LEVELS, loop_series(got, "pm_deg"), loop_series(got, "gain_db"), loop_series(got, "fc_hz"))
    for level, pm, gain, fc in passes:
        hand_fc, hand_pm, hand_gain = loop_hand(level)
        # fc 101.6, 117.6, 128.4, 136.0, 141.6, 145.6, 148.7, 152.7 and 155.6 kHz,
        # pm 80.22, 79.56, 79.25, 79.09, 79.00, 78.96, 78.93, 78.91 and 78.91 deg,
        # gain 69.80, 71.09, 71.86, 72.37, 72.71, 72.96, 73.14, 73.38 and 73.54 dB
        assert fc == pytest.approx(hand_fc, rel=0.02)
        assert pm == pytest.approx(hand_pm, abs=1.0)
        assert gain == pytest.approx(hand_gain, abs=0.1)


@pytest.mark.parametrize("name,least,margins", [
    ("loop_pm_dark_under", 0, (59.689, 60.089, 61.078, 62.254, 63.463, 64.641, 65.759, 67.789, 70.025)),
    ("loop_pm_dark_over", 0, (60.351, 60.749, 61.732, 62.899, 64.097, 65.262, 66.368, 68.370, 70.569)),
    ("loop_pm_mid_under", 4, (64.102, 61.722, 60.563, 60.063, 59.948, 60.069, 60.340, 61.136, 62.398)),
    ("loop_pm_mid_over", 4, (64.212, 61.836, 60.678, 60.179, 60.064, 60.185, 60.456, 61.251, 62.511)),
    ("loop_pm_lit_under", 8, (72.503, 68.950, 66.434, 64.609, 63.257, 62.241, 61.471, 60.431, 59.703)),
    ("loop_pm_lit_over", 8, (72.949, 69.454, 66.971, 65.165, 63.826, 62.818, 62.053, 61.020, 60.295)),
])
def test_loop_every_pass_is_printed_and_judged(run, name, least, margins):
    got = run("loop", "ota.sp", "fsink.sp", "loop_shaped.sp", f"{name}.sp")
    model = LOOP_SHAPED[name]
    hand = [loop_hand(level, model) for level in LOOP_LEVELS]

    # the closed form's margins at each level, to 1 mdeg
    assert [pm for _, pm, _ in hand] == pytest.approx(margins, abs=1e-3)

    # each pass against its closed form: fc within 2 %, pm within 0.05 deg, gain within 0.1 dB
    for (hand_fc, hand_pm, hand_gain), fc, pm, gain in zip(hand, loop_series(got, "fc_hz"),
                                                           loop_series(got, "pm_deg"), loop_series(got, "gain_db")):
        assert fc == pytest.approx(hand_fc, rel=0.02)
        assert pm == pytest.approx(hand_pm, abs=0.05)
        assert gain == pytest.approx(hand_gain, abs=0.1)

    # The bench picks no worst pass, so sign-off judges all nine values. Only
    # the least one may sit on the wrong side of 60 deg, and only in an under case.
    margins_got = loop_series(got, "pm_deg")
    limit = project_row("pm_deg")["min"]
    assert limit == 60.0
    assert margins_got.index(min(margins_got)) == least
    held = [value >= limit for value in margins_got]
    assert held == [j != least or name.endswith("_over") for j in range(len(LOOP_LEVELS))]
    print(f"loop: {name}: pm_deg {' '.join(f'{value:.4f}' for value in margins_got)}, held {held}")


def step_overshoot(model):
    """Overshoot in % of og after a current step into in, for a linear m_inj.

    og / step = Gm / (s (cd' C s^2 + (cd'/Ro + C (1/rd + g)) s + (1/rd + g)/Ro + g Gm)),
    two poles and no zero, with cd' = cd + cin and C at og."""
    dark, lit = (injection_gm(injection_current(level), model) for level in (0.0, 2.65))
    assert lit == pytest.approx(dark, rel=1e-9), "m_inj is not linear"
    capacitance = CD + model.cin
    a = capacitance * model.c
    b = capacitance / LOOP_RO + model.c * (1 / RD + dark)
    c = (1 / RD + dark) / LOOP_RO + dark * LOOP_GM
    zeta = b / (2 * math.sqrt(a * c))
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


@pytest.mark.parametrize("name,overshoot", [("loop_step_under", 9.7627), ("loop_step_over", 10.2913)])
def test_loop_step_either_side_of_the_limit(run, name, overshoot):
    got = run("loop", "ota.sp", "fsink.sp", "loop_shaped.sp", f"{name}.sp")
    model = LOOP_SHAPED[name]

    # zeta 0.5951 with 2.04 pF at og, 0.5863 with 1.98 pF: 9.7627 % and 10.2913 %
    hand = step_overshoot(model)
    assert hand == pytest.approx(overshoot, abs=1e-4)
    print(f"loop: {name}: overshoot {got['step_overshoot_pct']:.5g} %, hand {hand:.5g} %")
    # within 0.01 % of the step
    assert got["step_overshoot_pct"] == pytest.approx(hand, abs=0.01)

    # a linear m_inj gives every pass the same margin: 58.87 deg just under 10 %, 58.27 deg just over
    hand_pm = loop_hand(0.0, model)[1]
    assert all(pm == pytest.approx(hand_pm, abs=0.05) for pm in got.series("pm_deg"))

    limit = project_row("loop_overshoot")["max"]
    assert limit == 10.0
    assert (got["step_overshoot_pct"] <= limit) == name.endswith("_under")


def test_loop_step_is_well_damped(run):
    got = run("loop", *LOOP_SETS["loop_wide"])
    # phase margins near 80 deg: og rises to its lit level without overshoot, within 0.5 %
    assert got["step_overshoot_pct"] == pytest.approx(0.0, abs=0.5)


def test_loop_recovery_is_the_slew_time_plus_settling(run):
    got = run("loop", *LOOP_SETS["loop_slew"])
    slew_limit = 400e-9

    # og lit: 0.525 V + 0.68 V + 38.778 mV x ln(exp(3.275) - 1) = 1.3305 V
    og_lit = IN_LEVEL + INJ_V0 + INJ_NUT * math.log(math.exp(327.5e-9 / INJ_I0) - 1)

    # The output slews at I_max / C until in is I_max / Gm = 0.1 V from its level,
    # where og is 0.1 V over m_inj's linear share g / (g + 1/rd) = 0.508 above
    # og_lit. From there in settles to 1 mV with tau = C / (Gm x 0.4981).
    deviation = slew_limit / LOOP_GM
    share = (INJ_I0 / INJ_NUT) / (INJ_I0 / INJ_NUT + 1 / RD)
    g_lit = injection_gm(327.5e-9)
    tau = LOOP_C / (LOOP_GM * g_lit / (g_lit + 1 / RD))
    slew = LOOP_C * (got["og_rail"] - og_lit - deviation / share) / slew_limit
    settling = tau * math.log(deviation / 1e-3)
    print(f"loop: slew {slew * 1e6:.3g} us + settling {settling * 1e6:.3g} us from og_rail {got['og_rail']:.4g} V")
    # about 4.81 us + 4.62 us = 9.43 us with og_rail at 2.489 V, within 25 %
    assert got["recover_us"] == pytest.approx(1e6 * (slew + settling), rel=0.25)

    # the unlimited output recovers sooner
    assert run("loop", *LOOP_SETS["loop_wide"])["recover_us"] < got["recover_us"]


LOOP_LOG = ("pm_deg = 80.22\ngain_db = 69.80\nfc_hz = 101642\n"
            "pm_deg = 79.56\ngain_db = 71.09\nfc_hz = 117570\n"
            "pm_deg = 79.25\ngain_db = 71.86\nfc_hz = 128395\n"
            "pm_deg = 79.09\ngain_db = 72.37\nfc_hz = 136033\n"
            "pm_deg = 79.00\ngain_db = 72.71\nfc_hz = 141562\n"
            "pm_deg = 78.96\ngain_db = 72.96\nfc_hz = 145639\n"
            "pm_deg = 78.93\ngain_db = 73.14\nfc_hz = 148685\n"
            "pm_deg = 78.914\ngain_db = 73.38\nfc_hz = 152730\n"
            "pm_deg = 78.908\ngain_db = 73.54\nfc_hz = 155588\n"
            "step_overshoot_pct = 0\nog_rail = 2.49\nrecover_us = 9.43\n")


def read_loop_log(log):
    got = figures(log, bench_deck("loop"))
    return {name: loop_series(got, name) for name in ("pm_deg", "gain_db", "fc_hz")}


def test_loop_log_reads_nine_passes():
    assert read_loop_log(LOOP_LOG)["pm_deg"] == [80.22, 79.56, 79.25, 79.09, 79.0, 78.96, 78.93, 78.914, 78.908]


@pytest.mark.parametrize("old,new,message", [
    ("pm_deg = 79.00\n", "pm_deg = 79.0.0\n", "pm_deg was printed 8 times"),
    ("gain_db = 73.54\n", "gain_db = nan\n", "gain_db was printed 8 times"),
    ("fc_hz = 101642\n", "", "fc_hz was printed 8 times"),
    ("recover_us = 9.43\n", "", "printed no"),
    ("step_overshoot_pct = 0\n", "step_overshoot_pct = -\n", "printed no"),
])
def test_loop_missing_or_garbled_figure_fails(old, new, message):
    assert old in LOOP_LOG
    with pytest.raises(AssertionError, match=message):
        read_loop_log(LOOP_LOG.replace(old, new))


def test_loop_pass_missing_altogether_fails():
    log = re.sub(r"^pm_deg = .*\n", "", LOOP_LOG, flags=re.M)
    with pytest.raises(AssertionError, match=r"printed no \['pm_deg'\]"):
        read_loop_log(log)


# ---- bus -----------------------------------------------------------------------
# Each stand-in closes the bus onto a level through a resistance R (plus the
# switch's 1 ohm) as sel crosses vdd/2, so from a start V0 the bus reaches 1 mV
# of the level after R cbus ln(|level - V0| / 1 mV). in sits k x 100 nA x
# 400 kohm below 0.5 V. The level falls 14 V and int 16 V per volt of in, so
# int falls 0.64 V at 1 iph, k_top is 1.55 / 0.64 = 2.421875, and the levels
# are 1.5 V, 0.94 V and 0.14375 V. The bench starts the bus at 1.8 V.

BUS_K_TOP = 1.55 / (16 * 0.04)
BUS_LEVELS = (1.5, 1.5 - 14 * 0.04, 1.5 - 14 * 0.04 * BUS_K_TOP)
BUS_START = 1.8


def bus_settle_ns(resistance, start, level):
    return (resistance + 1) * PARAMS["cbus"] * math.log(abs(level - start) / 1e-3) * 1e9


def test_bus_levels_hand_figures():
    assert BUS_K_TOP == pytest.approx(2.421875, rel=1e-12)
    assert BUS_LEVELS == pytest.approx((1.5, 0.94, 0.14375), rel=1e-12)


def test_bus_dark_level_settles_slowest(run):
    got = run("bus", "bus_dark_slow.sp")
    # k_top from int's drop at 1 iph, within 0.02 %
    assert got["k_top"] == pytest.approx(BUS_K_TOP, rel=2e-4)
    assert got.series("iph_multiple") == pytest.approx([0, 1, BUS_K_TOP], rel=2e-4)
    # 40 ns x ln(1500) = 292.5 ns in the dark, 40 ns x ln(940) = 273.8 ns at 1 iph
    # and 40 ns x ln(143.75) = 198.7 ns at k_top, within 0.5 %
    assert got.series("settle_ns") == pytest.approx([bus_settle_ns(20e3, 0, level) for level in BUS_LEVELS],
                                                    rel=5e-3)
    # each level, the precharge at vss and no drift, each within 0.1 mV
    assert got.series("final_v") == pytest.approx(BUS_LEVELS, abs=1e-4)
    assert max(abs(value) for value in got.series("pch_end_v")) < 1e-4
    assert max(abs(value) for value in got.series("drift_mv")) < 0.1


def test_bus_low_level_settles_slowest(run):
    got = run("bus", "bus_low_slow.sp")
    # 292.5 ns in the dark, 105.6 ns x ln(940) = 722.9 ns at 1 iph, then
    # 198.9 ns x ln(143.75) = 988.0 ns at k_top, just inside 1000 ns, within 0.5 %
    dark, middle, low = got.series("settle_ns")
    assert dark == pytest.approx(bus_settle_ns(20e3, 0, BUS_LEVELS[0]), rel=5e-3)
    assert middle == pytest.approx(bus_settle_ns(52.8e3, 0, BUS_LEVELS[1]), rel=5e-3)
    assert low == pytest.approx(bus_settle_ns(99.4375e3, 0, BUS_LEVELS[2]), rel=5e-3)
    assert max(dark, middle) < low < 1000


def test_bus_settling_just_past_the_limit(run):
    got = run("bus", "bus_past_limit.sp")
    # 138 ns x ln(1500) = 1009.2 ns in the dark, 138 ns x ln(940) = 944.7 ns at
    # 1 iph, 138 ns x ln(143.75) = 685.6 ns at k_top, within 0.5 %
    dark, middle, low = got.series("settle_ns")
    assert [dark, middle, low] == pytest.approx([bus_settle_ns(69e3, 0, level) for level in BUS_LEVELS], rel=5e-3)
    assert dark > 1000 > max(middle, low)


def test_bus_unfinished_precharge_shows(run):
    got = run("bus", "bus_pch_slow.sp")
    # 200 ns of 100 kohm x 2 pF from 1.8 V: 1.8 V / e = 0.6622 V in every pass, within 1 %
    start = BUS_START * math.exp(-200e-9 / ((100e3 + 1) * PARAMS["cbus"]))
    assert got.series("pch_end_v") == pytest.approx([start] * 3, rel=0.01)
    # 40 ns x ln(837.8) = 269.2 ns up to the dark level, 40 ns x ln(277.8) = 225.1 ns
    # up to 1 iph's and 40 ns x ln(518.4) = 250.0 ns down to k_top's, within 0.5 %
    assert got.series("settle_ns") == pytest.approx([bus_settle_ns(20e3, start, level) for level in BUS_LEVELS],
                                                    rel=5e-3)


def test_bus_flat_int_prints_no_figure(run):
    with pytest.raises(AssertionError, match="printed no"):
        run("bus", "bus_flat.sp")


@pytest.mark.parametrize("log", [
    "k_top = 2.37\niph_multiple = 0\nsettle_ns = 355.8\nfinal_v = 1.45\ndrift_mv = 0\n",
    "k_top = 2.37\niph_multiple = 0\nsettle_ns = 355.8\nfinal_v = 1.45\npch_end_v = -1.2e-3.1\ndrift_mv = 0\n",
    "k_top = 2.37\niph_multiple = 0\nsettle_ns = nan\nfinal_v = 1.45\npch_end_v = 0\ndrift_mv = 0\n",
    "iph_multiple = 0\nsettle_ns = 355.8\nfinal_v = 1.45\npch_end_v = 0\ndrift_mv = 0\n",
])
def test_bus_missing_or_garbled_figure_fails(log):
    with pytest.raises(AssertionError, match="printed no"):
        figures(log, bench_deck("bus"))


# ---- integ ---------------------------------------------------------------------
# The stand-in channel (integ.sp) holds in at vref = 0.525 V less g I^2, so the
# detector draws I = k iph + (25 mV - g I^2) / rd. Its int falls from 2.8 V by
# a u + b u^2 + c max(u - uk, 0)^2, where u = I (theta - 10 ns) in pC is the
# charge up to the read, 10 ns before th falls. The bench integrates I over
# the whole window, I theta. k_top is 1.55 V over the drop at 1 iph, and the
# seven points run from 0 to k_top in equal steps.

INTEG_NAMES = ("bow_under", "bow_over", "sag_short", "sag_long", "kink", "loss", "flat")
INTEG_SETS = {name: ("integ.sp", f"integ_{name}.sp") for name in INTEG_NAMES}
STANDIN_SETS["integ"] = list(INTEG_SETS.values())
INTEG_A = 0.666667


def integ_current(k, g):
    source = k * PARAMS["iph"] - PARAMS["vbias"] / PARAMS["rd"]
    if g == 0:
        return source
    x = g / PARAMS["rd"]
    return (math.sqrt(1 + 4 * x * source) - 1) / (2 * x)


def integ_hand(a=INTEG_A, b=0.0, c=0.0, uk=100.0, g=0.0):
    theta = PARAMS["theta"]

    def level(k):
        u = 1e12 * integ_current(k, g) * (theta - 10e-9)
        return 2.8 - a * u - b * u * u - c * max(u - uk, 0) ** 2

    k_top = 1.55 / (level(0) - level(1))
    ks = [k_top * j / 6 for j in range(7)]
    levels = [level(k) for k in ks]
    charges = [integ_current(k, g) * theta for k in ks]
    photo = [k * PARAMS["iph"] * theta for k in ks]
    swing = levels[0] - levels[-1]

    def deviations(x):
        return [v - (levels[0] - swing * (xi - x[0]) / (x[-1] - x[0])) for v, xi in zip(levels, x)]

    return {"k_top": k_top, "swing_v": swing, "int_low_v": levels[-1],
            "slope_v_pc": swing / (1e12 * (charges[-1] - charges[0])),
            "deviations": deviations(charges),
            "nonlinearity_pct": 100 * max(abs(d) for d in deviations(charges)) / swing,
            "photo_nonlinearity_pct": 100 * max(abs(d) for d in deviations(photo)) / swing}


def assert_integ(got, hand):
    for name in ("k_top", "swing_v", "int_low_v", "slope_v_pc"):
        print(f"integ: {name} = {got[name]:.6g}, hand {hand[name]:.6g}")
        assert got[name] == pytest.approx(hand[name], rel=2e-4), name
    for name in ("nonlinearity_pct", "photo_nonlinearity_pct"):
        print(f"integ: {name} = {got[name]:.6g}, hand {hand[name]:.6g}")
        assert got[name] == pytest.approx(hand[name], abs=2e-3), name


def test_integ_straight_line_hand_figures():
    hand = integ_hand()
    # 1.55 V / (0.1 x 9.99 pC x 0.666667 V/pC) = 2.3273
    assert hand["k_top"] == pytest.approx(2.32733, rel=1e-5)
    # 2.8 V - 0.666667 x (0.23273 + 0.0625) x 9.99 pC = 0.83375 V
    assert hand["int_low_v"] == pytest.approx(0.83375, abs=1e-5)
    # 0.666667 x 9.99 / 10 = 0.666 V/pC
    assert hand["slope_v_pc"] == pytest.approx(0.666, rel=1e-5)
    assert hand["nonlinearity_pct"] < 1e-9


@pytest.mark.parametrize("name,b,nonlinearity", [("bow_under", 0.0059, 0.4891), ("bow_over", 0.0062, 0.5127)])
def test_integ_bow_either_side_of_the_limit(run, name, b, nonlinearity):
    got = run("integ", *INTEG_SETS[name])
    hand = integ_hand(b=b)
    # b (3 x 0.38 pC)^2 at the middle point over the 1.567 V swing
    assert hand["nonlinearity_pct"] == pytest.approx(nonlinearity, abs=1e-4)
    assert max(range(7), key=lambda j: abs(hand["deviations"][j])) == 3
    assert_integ(got, hand)


@pytest.mark.parametrize("name,b,swing", [("sag_short", -0.0166, 1.4902), ("sag_long", -0.0117, 1.5097)])
def test_integ_sag_either_side_of_the_swing(run, name, b, swing):
    got = run("integ", *INTEG_SETS[name])
    hand = integ_hand(b=b)
    # the line through 0 and 1 iph overshoots a level that flattens, and the
    # deviations lie under the end-point line, so their size counts
    assert hand["swing_v"] == pytest.approx(swing, abs=1e-4)
    assert max(hand["deviations"]) < 1e-9
    assert_integ(got, hand)


def test_integ_kink_largest_next_to_the_end(run):
    got = run("integ", *INTEG_SETS["kink"])
    hand = integ_hand(c=0.1, uk=2.7)
    # point 6 falls 0.1 x (2.949 - 2.7)^2 = 6.22 mV under the line through points 0 to 5,
    # so point 5 lies 5/6 of that, 5.18 mV, from the end-point line: 0.333 % of 1.556 V
    assert hand["nonlinearity_pct"] == pytest.approx(0.3330, abs=1e-4)
    assert max(range(7), key=lambda j: abs(hand["deviations"][j])) == 5
    assert_integ(got, hand)


def test_integ_injection_loss_bends_only_the_photo_line(run):
    got = run("integ", *INTEG_SETS["loss"])
    hand = integ_hand(g=5e10)
    # int is straight against the charge out of in, not against k iph theta
    assert hand["nonlinearity_pct"] < 1e-9
    assert hand["photo_nonlinearity_pct"] == pytest.approx(0.6854, abs=1e-4)
    assert_integ(got, hand)


def test_integ_flat_level_prints_no_figure(run):
    with pytest.raises(AssertionError, match="printed no"):
        run("integ", *INTEG_SETS["flat"])


def test_integ_garbled_figure_fails():
    deck = "print k_top swing_v nonlinearity_pct photo_nonlinearity_pct slope_v_pc int_low_v\n"
    log = "k_top = 2.3\nswing_v = 1.5.5\nnonlinearity_pct = 0.1\nphoto_nonlinearity_pct = 0.1\n" \
          "slope_v_pc = 0.66\nint_low_v = 0.83\n"
    with pytest.raises(AssertionError, match="printed no.*swing_v"):
        figures(log, deck)


# ---- power ---------------------------------------------------------------------
# The stand-ins hold in at vref, so the detector draws 62.5 nA + k x 100 nA
# from int. Reset and track are 10 kohm switches that act at the clocks' 50 %
# points; int carries 1 pF and hold 0.5 pF. A follower drives the bus from vdd
# to hold less a fixed drop, the precharge empties it to vss, and a fixed
# current runs from vdd to vss. int at th's fall is 2.8 V less I_det x
# (10 kohm + 6.6667 Mohm + 1.1 kohm), and 10 ns earlier 6.667 kohm less, so
# k_top = 1.55 V / (100 nA x 6.6711 Mohm) = 2.32345 and the levels are k = 0,
# 1 and 2.32345. Per level, with I_0 that current plus ibias's 0.25 uA:
#   integrate  I_0
#   recharge   I_0 + I_det (10 us / 1.5 + 3 us) / 3 us (C_int from int at th's fall, then I_det)
#   slot       I_0 + I_det + 2 pF x (held level - drop) / 4 us
#   preset     I_0 + I_det + 0.5 pF x (vrst - held level) / 2 us
# with the held level 2.8 V - I_det x 6.674 Mohm (10 us over 1.5 pF, 10 kohm of
# reset, less two thirds of the track switch's lag). The runs come within
# 0.14 % of these figures (the recharge at k_top), so the means are held within 0.2 %.

POWER_K_TOP = 1.55 / (100e-9 * (10e3 + 10e-6 / 1.5e-12 + 1.1e3 - 10e-9 / 1.5e-12))
POWER_LEVELS = (0.0, 1.0, POWER_K_TOP)


def power_row_limit():
    import tomllib
    with open(os.path.join(ROOT, "signoff", "escra.limits.toml"), "rb") as fh:
        rows = tomllib.load(fh)["spec"]
    return next(row["max"] for row in rows if row["name"] == "channel_current")


def power_series(got, name, count):
    values = got.series(name)
    assert len(values) == count, f"{name} was printed {len(values)} times, not {count}: {values}"
    return values


def test_power_k_top_hand_figure():
    assert POWER_K_TOP == pytest.approx(2.32345, rel=1e-5)


def test_power_slot_standin_phase_means(run):
    got = run("power", "power_slot.sp")
    # I_0 = 2.61 + 0.25 uA, drop 0.2 V. Dark: I_det 62.5 nA, held 2.38285 V
    # 2.86 | 2.86 + 0.0625 x 3.2222 = 3.06139 | 2.86 + 0.0625 + 2 x 2.18285 / 4 = 4.01392 | 2.86 + 0.0625 x 2.66611 = 3.02663
    # 1 iph: I_det 162.5 nA, held 1.71540 V
    # 2.86 | 3.38361 | 2.86 + 0.1625 + 2 x 1.51540 / 4 = 3.78020 | 3.29324
    # k_top: I_det 294.845 nA, held 0.83208 V
    # 2.86 | 3.81006 | 2.86 + 0.294845 + 2 x 0.63208 / 4 = 3.47088 | 3.64609
    hand = [2.86, 3.06139, 4.01392, 3.02663, 2.86, 3.38361, 3.78020, 3.29324, 2.86, 3.81006, 3.47088, 3.64609]
    assert power_series(got, "idd_ua", 12) == pytest.approx(hand, rel=2e-3)
    assert power_series(got, "idd_slot_ua", 3) == pytest.approx(hand[2::4], rel=2e-3)
    assert power_series(got, "idd_recharge_ua", 3) == pytest.approx(hand[1::4], rel=2e-3)
    assert power_series(got, "idd_preset_ua", 3) == pytest.approx(hand[3::4], rel=2e-3)
    # every integrate mean is 2.86 uA, and equal neighbours merge in the series
    integrate = got.series("idd_integrate_ua")
    assert 1 <= len(integrate) <= 3
    assert integrate == pytest.approx([2.86] * len(integrate), rel=2e-3)

    # the largest is the dark slot, 13.9 nA past the row's 4 uA
    values = got.series("idd_ua")
    assert values.index(max(values)) == 2
    assert max(values) > power_row_limit() == 4.0


def test_power_recharge_standin_phase_means(run):
    got = run("power", "power_recharge.sp")
    # I_0 = 2.0 + 0.25 uA, drop 0.7 V
    # dark: 2.25 | 2.45139 | 2.25 + 0.0625 + 2 x 1.68285 / 4 = 3.15392 | 2.41663
    # 1 iph: 2.25 | 2.77361 | 2.25 + 0.1625 + 2 x 1.01540 / 4 = 2.92020 | 2.68324
    # k_top: 2.25 | 3.20006 | 2.25 + 0.294845 + 2 x 0.13208 / 4 = 2.61088 | 3.03609
    hand = [2.25, 2.45139, 3.15392, 2.41663, 2.25, 2.77361, 2.92020, 2.68324, 2.25, 3.20006, 2.61088, 3.03609]
    assert power_series(got, "idd_ua", 12) == pytest.approx(hand, rel=2e-3)

    # the largest is the recharge at k_top, 46 nA over the dark slot and under the row's 4 uA
    values = got.series("idd_ua")
    assert values.index(max(values)) == 9
    assert max(values) <= power_row_limit()


@pytest.mark.parametrize("standin,fixed", [("power_slot.sp", 2.61), ("power_recharge.sp", 2.0)])
def test_power_static_counts_ibias(run, standin, fixed):
    got = run("power", standin)
    # the stand-in's own draw plus the 0.25 uA of Ibias, which hangs from vdd, within 0.01 %
    assert got["idd_static_ua"] == pytest.approx(fixed + 0.25, rel=1e-4)
    # vrst carries the detector current at the operating point: 62.5 nA + k x 100 nA, within 0.1 %
    assert power_series(got, "irst_static_ua", 3) == pytest.approx([0.0625, 0.1625, 0.294845], rel=1e-3)
    # k_top from int's drop at 1 iph, within 0.02 %
    assert got["k_top"] == pytest.approx(POWER_K_TOP, rel=2e-4)
    assert power_series(got, "iph_multiple", 3) == pytest.approx(POWER_LEVELS, rel=2e-4)
    assert got["cbus_pf"] == pytest.approx(2.0, rel=1e-9)


def test_power_phase_lengths_and_levels(run):
    got = run("power", "power_slot.sp")
    # the frame's phases, from its 50 % points: 10, 3, 4 and 2 us; reset closes 55 ns into the recharge
    for name, length in (("t_integrate_us", 10), ("t_recharge_us", 3), ("t_slot_us", 4), ("t_preset_us", 2),
                         ("t_closed_us", 2.945)):
        assert got[name] == pytest.approx(length, abs=1e-4), name
    # int at th's fall: 2.8 V - I_det x (10 kohm + 6.6667 Mohm + 1.1 kohm), within 1 mV
    assert power_series(got, "int_th_v", 3) == pytest.approx([2.38264, 1.71487, 0.83111], abs=1e-3)
    # the held level, 10 ns before th rises, and the bus 0.2 V under it, within 1 mV
    assert power_series(got, "hold_v", 3) == pytest.approx([2.38285, 1.71540, 0.83208], abs=1e-3)
    assert power_series(got, "bus_end_v", 3) == pytest.approx([2.18285, 1.51540, 0.63208], abs=1e-3)


def test_power_flat_int_prints_no_figure(run):
    with pytest.raises(AssertionError, match="printed no"):
        run("power", "power_flat.sp")


def test_power_garbled_or_missing_figure_fails(run):
    deck = bench_deck("power")
    got = run("power", "power_slot.sp")
    log = "".join(f"{name} = {value}\n" for name in ("idd_ua", "idd_slot_ua") for value in got.series(name))

    # a garbled value drops out of its series, which then falls short
    garbled = log.replace(f"idd_ua = {got.series('idd_ua')[2]}", "idd_ua = 4.0x", 1)
    with pytest.raises(AssertionError, match="printed 11 times"):
        power_series(figures(garbled, "print idd_ua\n"), "idd_ua", 12)

    # a figure the deck prints and the log lacks
    with pytest.raises(AssertionError, match="printed no"):
        figures(log, deck)



# ---- inject --------------------------------------------------------------------
# The channel stand-ins carry 62.5 nA + g (vref - in) from int to in, so in
# sits at vref in the dark and iph / (g + 1/rd) lower when lit, and the
# injected current grows by iph g rd / (1 + g rd). int integrates that current
# on 1.5 pF from vrst.

INJECT_SETS = {share: (f"inject_channel_{share}.sp",) for share in ("979", "981", "ramp")}
INJECT_G = {"979": 0.979 / 0.021 / RD, "981": 0.981 / 0.019 / RD}


@pytest.mark.parametrize("share", ["979", "981"])
def test_inject_efficiency_resolves_either_side_of_the_limit(run, share):
    got = run("inject", *INJECT_SETS[share])
    target = int(share) / 1000
    # g rd / (1 + g rd) by construction: 0.979 and 0.981, within 1e-4
    assert got["efficiency"] == pytest.approx(target, abs=1e-4)
    assert (got["efficiency"] >= 0.98) == (share == "981")
    # the operating points read the same, within 1e-4
    assert got["op_efficiency"] == pytest.approx(target, abs=1e-4)
    # rst's falling edge to th's, 50 % points: 10 us, within 1 ns
    assert got["window_us"] == pytest.approx(10.0, abs=1e-3)


@pytest.mark.parametrize("share", ["979", "981"])
def test_inject_bias_and_integration_levels(run, share):
    got = run("inject", *INJECT_SETS[share])
    g = INJECT_G[share]
    # -25 mV dark; lit, 100 nA / (g + 2.5 uS) higher: -24.160 and -24.240 mV, within 2 uV
    assert got["bias_dark_mv"] == pytest.approx(-25.0, abs=2e-3)
    assert got["bias_lit_mv"] == pytest.approx(-25.0 + 1e3 * 1e-7 / (g + 1 / RD), abs=2e-3)
    # vrst less the reset's 1 kohm drop, within 0.5 mV
    for name in ("int_start_dark_v", "int_start_lit_v"):
        assert got[name] == pytest.approx(2.8, abs=5e-4), name
    # 62.5 nA x 10 us / 1.5 pF = 0.41667 V below the start, within 1 mV
    assert got["int_end_dark_v"] == pytest.approx(got["int_start_dark_v"] - 62.5e-9 * 1e-5 / 1.5e-12, abs=1e-3)
    # (62.5 nA + 100 nA x 0.979 or 0.981) x 10 us / 1.5 pF: 1.06933 or 1.07067 V below, within 1 mV
    lit = 62.5e-9 + 1e-7 * int(share) / 1000
    assert got["int_end_lit_v"] == pytest.approx(got["int_start_lit_v"] - lit * 1e-5 / 1.5e-12, abs=1e-3)


@pytest.mark.parametrize("share", ["979", "981"])
def test_inject_conductance_and_ramp(run, share):
    got = run("inject", *INJECT_SETS[share])
    # g itself, dark and lit, within 0.01 %: 0.11655 and 0.12908 mS
    assert got["g_in_dark_ms"] == pytest.approx(1e3 * INJECT_G[share], rel=1e-4)
    assert got["g_in_lit_ms"] == pytest.approx(1e3 * INJECT_G[share], rel=1e-4)
    # in does not follow int: 0 ns, within 1 fs
    assert got["tau_dark_ns"] == pytest.approx(0.0, abs=1e-6)
    assert got["tau_lit_ns"] == pytest.approx(0.0, abs=1e-6)
    # the bench conditions: 100 nA, 400 kohm, 1 pF
    assert (got["iph_na"], got["rd_kohm"], got["cd_pf"]) == pytest.approx((100.0, 400.0, 1.0), rel=1e-9)


def test_inject_prints_efficiency_once():
    assert printed_names(bench_deck("inject")).count("efficiency") == 1


@pytest.mark.parametrize("line", ["efficiency = 0.99.5", "efficiency = ", None])
def test_inject_garbled_or_missing_efficiency_fails(line):
    deck = bench_deck("inject")
    lines = [f"{name} = 1.0" for name in printed_names(deck) if name != "efficiency"]
    log = "\n".join(lines + ([line] if line else [])) + "\n"
    with pytest.raises(AssertionError, match=r"printed no \['efficiency'\]"):
        figures(log, deck)


def test_inject_ramp(run, tmp_path):
    """inject_channel_ramp.sp takes 1.19 pF x int's slope off the current, so
    in falls by tau = 10 ns times the slope while int falls."""
    got = run("inject", *INJECT_SETS["ramp"])
    g = INJECT_G["979"]
    tau = 1.19047619e-12 / (g + 1 / RD)
    # 10 ns dark and lit, within 0.1 %
    assert got["tau_dark_ns"] == pytest.approx(1e9 * tau, rel=1e-3)
    assert got["tau_lit_ns"] == pytest.approx(1e9 * tau, rel=1e-3)

    # In a steady ramp the current is the 979 stand-in's less 1.19 pF x I / 1.5 pF
    # over G rd, so efficiency is 0.979 / (1 + tau / (1.5 pF x rd)) = 0.96295.
    # cd gives back tau x its drop in slope as in falls, 1 pF x 10 ns x 64.2 kV/s,
    # 0.64 fC of the 1 pC: 0.96231, within 2e-4.
    steady = 0.979 / (1 + tau / (1.5e-12 * RD))
    given_back = 1e-12 * tau * steady * 1e-7 / 1.5e-12 / 1e-12
    print(f"inject: ramp stand-in, steady {steady:.5f}, less cd's {given_back:.5f}")
    assert got["efficiency"] == pytest.approx(steady - given_back, abs=2e-4)

    # and the hand figure of escra.figures.inject holds it within its 0.25
    from escra.figures import inject
    names = inject.CHANNEL_FIGURES
    log = tmp_path / "run.log"
    log.write_text("".join(f"{name} = {got[name]!r}\n" for name in names))
    assert inject.main(["channel", str(log)]) == 0


def test_inject_holds_only_the_channel():
    assert top_cells(bench_deck("inject")) == {"bdi_channel"}


# ---- plain ---------------------------------------------------------------------
# plain.sp carries 100 nA exp((og - in - 0.675 V) / U) and plain_slope_n.sp 100 nA
# exp((og - in - 0.5 V) / (1.5 U)), U = 25.852 mV. With the gate held, the lit
# source sits S ln(I_lit / I_dark) lower, S being U or 1.5 U, and rd carries
# that drop less, so the efficiency is the root of 1 - (S / (iph rd)) ln(1 +
# iph eta / I_dark). Their 100 mA limit moves it by about 1e-6.

PLAIN_U = 0.025852
PLAIN_LAWS = {"plain.sp": (0.675, PLAIN_U), "plain_slope_n.sp": (0.5, 1.5 * PLAIN_U)}


def plain_root(slope, dark=62.5e-9, photo=1e-7):
    """The root by halving [0, 1], where the left side less the right grows."""
    low, high = 0.0, 1.0
    for _ in range(200):
        middle = (low + high) / 2
        if middle - 1 + slope / (photo * RD) * math.log(1 + photo * middle / dark) < 0:
            low = middle
        else:
            high = middle
    return low


@pytest.mark.parametrize("standin", ["plain.sp", "plain_slope_n.sp"])
def test_plain_dark_point(run, standin):
    got = run("plain", standin)
    offset, slope = PLAIN_LAWS[standin]
    # vbias/rd = 62.5 nA and -25 mV, within 0.01 %
    assert got["plain_dark_na"] == pytest.approx(62.5, rel=1e-4)
    assert got["plain_bias_dark_mv"] == pytest.approx(-25.0, rel=1e-4)
    assert got["vbias_mv"] == pytest.approx(-25.0, rel=1e-9)
    # in at 0.525 V, where the law gives 62.5 nA: 1.187849 or 1.006773 V, within 10 uV
    gate = 0.525 + offset + slope * math.log(0.625)
    print(f"plain: {standin} holds its gate at {gate:.6f} V by hand")
    assert got["plain_gate_v"] == pytest.approx(gate, abs=1e-5)


@pytest.mark.parametrize("standin", ["plain.sp", "plain_slope_n.sp"])
def test_plain_efficiency_is_the_large_signal_root(run, standin):
    got = run("plain", standin)
    slope = PLAIN_LAWS[standin][1]
    eta = plain_root(slope)
    print(f"plain: {standin}, source slope {slope * 1e3:.3f} mV, root {eta:.5f}")
    # 0.57721 with U and 0.46278 with 1.5 U, within 1e-4
    assert got["plain_efficiency"] == pytest.approx(eta, abs=1e-4)
    # the lit source sits (1 - eta) iph rd lower, so the bias rises by 16.91 or 21.49 mV
    assert got["plain_bias_lit_mv"] == pytest.approx(-25.0 + (1 - eta) * 40.0, abs=5e-3)
    assert (got["iph_na"], got["rd_kohm"]) == pytest.approx((100.0, 400.0), rel=1e-9)


def test_plain_figure_passes_only_the_device_whose_source_slope_is_u(run, tmp_path):
    from escra.figures import inject
    for standin, rc in (("plain.sp", 0), ("plain_slope_n.sp", 1)):
        got = run("plain", standin)
        folder = tmp_path / standin.split(".")[0]
        folder.mkdir()
        log = folder / "run.log"
        log.write_text("".join(f"{name} = {got[name]!r}\n" for name in inject.PLAIN_FIGURES))
        # the stand-ins are exact at U = 25.852 mV, kT/q at 26.85 C
        assert inject.main(["plain", str(log), "--temp", "26.85"]) == rc, standin


def test_plain_prints_no_row_figure():
    with open(os.path.join(ROOT, "signoff", "escra.limits.toml")) as fh:
        rows = set(re.findall(r'^figure\s*=\s*"[^".]+\.(\w+)"', fh.read(), re.M))
    assert rows, "no row figure read from the limits"
    assert not set(printed_names(bench_deck("plain"))) & rows


def test_plain_holds_only_m_inj():
    assert top_cells(bench_deck("plain")) == {"m_inj"}


# ---- hold ----------------------------------------------------------------------
# The stand-ins hold in at vref, so the detector draws I = 62.5 nA + k x 100 nA
# from int, and reset (10 kohm) leaves int at vrst - I x 10 kohm in the preset.
# Tracked (hold_tracked.sp, 5 kohm; hold_lag.sp, 7.63 kohm): int and hold fall
# together on 1.5 pF and hold lags by I R C_hold / 1.5 pF, so int at the read,
# 10 ns before th falls, is vrst - I (10 kohm + (theta - 10 ns) / 1.5 pF + R / 9).
# th couples 1.65 fC out of hold as it opens: a kick of -3.29 mV. Sampled
# (hold_sampled.sp, finding L5): int falls on 1 pF alone until th falls, then
# hold meets it with the last frame's level and keeps a third of it. In the
# tracked stand-ins the kick's 1 fF adds to C_hold.

HOLD_I0 = -PARAMS["vbias"] / PARAMS["rd"]
HOLD_C = 0.5e-12 + 1e-15
HOLD_KICK = -1e-15 * PARAMS["vdd"] / 2 / HOLD_C
HOLD_LIMIT_MV = 0.73


def hold_current(k):
    return HOLD_I0 + k * PARAMS["iph"]


def tracked_read(current, track):
    total = 1e-12 + HOLD_C
    return 2.8 - current * (1e4 + (PARAMS["theta"] - 10e-9) / total + track * (HOLD_C / total) ** 2)


def tracked_lag(current, track):
    return current * track * HOLD_C / (1e-12 + HOLD_C)


def tracked_held(current, track):
    return tracked_read(current, track) + tracked_lag(current, track) - current * 10e-9 / (1e-12 + HOLD_C) + HOLD_KICK


def hold_tracked(track):
    """Figures of the two passes with a tracking switch of `track` ohm."""
    def read(current):
        return tracked_read(current, track)

    def held(current):
        return tracked_held(current, track)

    k_top = 1.55 / (read(hold_current(0)) - read(hold_current(1)))
    frames = ((1.0, 0.0), (0.0, k_top))
    return {"k_top": k_top, "history_mv": 0.0,
            "first_multiple": [first for first, _ in frames], "iph_multiple": [last for _, last in frames],
            "int_first_v": [read(hold_current(first)) for first, _ in frames],
            "int_v": [read(hold_current(last)) for _, last in frames],
            "held_v": [held(hold_current(last)) for _, last in frames],
            "step_v": [held(hold_current(first)) - read(hold_current(last)) for first, last in frames],
            "first_mv": [1e3 * tracked_lag(hold_current(first), track) for first, _ in frames],
            "memory_mv": [1e3 * tracked_lag(hold_current(last), track) for _, last in frames],
            "kick_mv": [1e3 * HOLD_KICK] * 2}


def hold_sampled():
    theta = PARAMS["theta"]

    def read(current):
        return 2.8 - current * (1e4 + (theta - 10e-9) / 1e-12)

    def end(current):
        return read(current) - current * 10e-9 / 1e-12

    def sample(current, before):
        return (2 * end(current) + before) / 3

    k_top = 1.55 / (read(hold_current(0)) - read(hold_current(1)))
    figures = {name: [] for name in ("int_first_v", "int_v", "held_v", "step_v", "first_mv", "memory_mv",
                                     "kick_mv")}
    held_dark = []
    for first, last in ((1.0, 0.0), (0.0, k_top)):
        first_current, last_current = hold_current(first), hold_current(last)
        held_first = sample(first_current, 2.8)
        held_last = sample(last_current, held_first)
        held_dark.append(held_last if last == 0 else held_first)
        figures["int_first_v"].append(read(first_current))
        figures["int_v"].append(read(last_current))
        figures["held_v"].append(held_last)
        figures["step_v"].append(held_first - read(last_current))
        figures["first_mv"].append(1e3 * (2.8 - read(first_current)))
        figures["memory_mv"].append(1e3 * (held_first - read(last_current)))
        figures["kick_mv"].append(1e3 * (held_last - held_first + last_current * 10e-9 / 1e-12))
    figures.update(k_top=k_top, history_mv=1e3 * (held_dark[0] - held_dark[1]),
                   first_multiple=[1.0, 0.0], iph_multiple=[0.0, k_top])
    return figures


def assert_hold(got, hand):
    assert got["k_top"] == pytest.approx(hand["k_top"], rel=2e-4)
    assert got["history_mv"] == pytest.approx(hand["history_mv"], rel=2e-4, abs=0.01)
    for name in ("first_multiple", "iph_multiple"):
        assert hold_series(got, name) == pytest.approx(hand[name], rel=2e-4, abs=1e-9), name
    # levels within 0.1 mV, millivolt figures within 0.02 mV or 0.02 %
    for name in ("int_first_v", "int_v", "held_v", "step_v"):
        print(f"hold: {name} = {hold_series(got, name)}, hand {hand[name]}")
        assert hold_series(got, name) == pytest.approx(hand[name], abs=1e-4), name
    for name in ("first_mv", "memory_mv", "kick_mv"):
        print(f"hold: {name} = {hold_series(got, name)}, hand {hand[name]}")
        assert hold_series(got, name) == pytest.approx(hand[name], rel=2e-4, abs=0.02), name


def hold_series(got, name):
    # equal neighbours merge in a series, so take each pass's value from the log in full
    values = dict.__getitem__(got, name)
    assert len(values) == 2, f"{name} was printed {len(values)} times, not once a pass: {values}"
    return values


def test_hold_hand_figures():
    tracked = hold_tracked(5e3)
    # 1.55 V / (100 nA x (10 kohm + 9.99 us / 1.501 pF + 0.557 kohm)) = 2.32519
    assert tracked["k_top"] == pytest.approx(2.32519, rel=1e-5)
    # lag at k_top: 295.02 nA x 5 kohm x 0.501 / 1.501 = 0.4924 mV
    assert tracked["memory_mv"][1] == pytest.approx(0.49235, abs=1e-5)
    # 7.63 kohm puts it at 0.7513 mV, 2.9 % past the row's 0.73 mV
    assert hold_tracked(7.63e3)["memory_mv"][1] == pytest.approx(0.75131, abs=1e-5)
    assert HOLD_KICK == pytest.approx(-3.29341e-3, rel=1e-5)
    sampled = hold_sampled()
    # 1.55 V / (100 nA x (10 kohm + 9.99 Mohm)) = 1.55
    assert sampled["k_top"] == pytest.approx(1.55, rel=1e-9)
    # the dark held level of 2.3 V less a third of the third of 1.627 V that the 1 iph frame left
    assert sampled["history_mv"] == pytest.approx(-361.47, abs=0.01)


def test_hold_tracked_memory_is_the_lag(run):
    got = run("hold", "hold_tracked.sp")
    hand = hold_tracked(5e3)
    assert_hold(got, hand)
    # dark 0.104 mV, k_top 0.492 mV, both inside the row
    assert max(hold_series(got, "memory_mv")) < HOLD_LIMIT_MV == project_hold_limit()


def test_hold_lag_just_past_the_limit(run):
    got = run("hold", "hold_lag.sp")
    hand = hold_tracked(7.63e3)
    assert_hold(got, hand)
    # the dark frame's 0.159 mV passes and k_top's 0.751 mV does not
    dark, low = hold_series(got, "memory_mv")
    assert dark < HOLD_LIMIT_MV < low


def test_hold_sampled_shows_the_charge_share(run):
    got = run("hold", "hold_sampled.sp")
    hand = hold_sampled()
    assert_hold(got, hand)
    # Without tracking, hold still carries the first frame at the read, so
    # memory_mv is the whole step, and once th opens the held value keeps
    # C_hold / (C_int + C_hold) of it, less int's last 10 ns on 1 pF.
    step = hold_series(got, "step_v")
    share = [value / 3 - 2 / 3 * hold_current(last) * 10e-9 / 1e-12
             for value, last in zip(step, hand["iph_multiple"])]
    held_error = [held - level for held, level in zip(hold_series(got, "held_v"), hold_series(got, "int_v"))]
    print(f"hold: sampled stand-in, held minus int {held_error}, charge share {share}")
    assert held_error == pytest.approx(share, abs=1e-4)
    # within 0.05 mV, because hold creeps 41 uV towards vrst through 1 Tohm between the frames
    assert hold_series(got, "memory_mv") == pytest.approx([1e3 * value for value in step], abs=0.05)
    # the dark frame's held 2.383 V over k_top's 0.625 V: 1758 mV at the read, and 584.5 mV held
    assert hold_series(got, "memory_mv")[1] > 1000 * HOLD_LIMIT_MV


def test_hold_flat_int_prints_no_figure(run):
    with pytest.raises(AssertionError, match="printed no"):
        run("hold", "power_flat.sp")


@pytest.mark.parametrize("old,new", [("memory_mv = 0.39", "memory_mv = 0.3.9"), ("memory_mv = 0.39", ""),
                                     ("kick_mv = -1.4", "kick_mv = nan")])
def test_hold_missing_or_garbled_figure_fails(old, new):
    deck = bench_deck("hold")
    log = "".join(f"{name} = 1.0\n" for name in printed_names(deck) if name not in ("memory_mv", "kick_mv"))
    log += "memory_mv = 0.39\nkick_mv = -1.4\n"
    figures(log, deck)
    with pytest.raises(AssertionError, match="printed no"):
        figures(log.replace(old, new), deck)


def test_hold_one_pass_missing_fails():
    got = figures("memory_mv = 0.2\n", "print memory_mv\n")
    with pytest.raises(AssertionError, match="not once a pass"):
        hold_series(got, "memory_mv")


def project_hold_limit():
    import tomllib
    with open(os.path.join(ROOT, "signoff", "escra.toml"), "rb") as fh:
        rows = tomllib.load(fh)["spec"]
    row = next(row for row in rows if row["figure"] == "hold.memory_mv")
    assert row["min"] == -row["max"], row
    return row["max"]


# ---- frame ---------------------------------------------------------------------
# The bench's deck is frame_long.spice. With hold_tracked.sp every frame at
# 1 iph ends at the same level. frame_drift.sp lowers the reset level by
# 10 uV for every microsecond that sel is high at 3.3 V. sel is high for
# 4 us - 200 ns - 2 x 5 ns - 2 x 50 ns = 3.69 us in the first slot and
# 20 us - 310 ns = 19.69 us in the long one, so the integration after the
# long slot starts 196.9 uV lower, 7.6 % past the row's 0.18 mV.

FRAME_LIMIT_MV = 0.18


def test_frame_slots_and_levels(run):
    got = run("frame_long", "hold_tracked.sp")
    # slots from pch rising to th rising, within 1 ns
    assert got["slot_us"] == pytest.approx(4.0, abs=1e-3)
    assert got["long_us"] == pytest.approx(20.0, abs=1e-3)
    assert got["iph_multiple"] == 1.0
    # 2.8 V - 162.5 nA x (10 kohm + 9.99 us / 1.501 pF + 0.557 kohm) = 1.71676 V, within 0.1 mV
    level = tracked_read(hold_current(1.0), 5e3)
    assert level == pytest.approx(1.71676, abs=1e-5)
    for name in ("int_first_v", "int_v", "int_long_v"):
        assert got[name] == pytest.approx(level, abs=1e-4), name
    # the held level: the lag of 0.271 mV, 10 ns of ramp and the kick
    assert got["held_v"] == pytest.approx(tracked_held(hold_current(1.0), 5e3), abs=1e-4)
    for name in ("first_slot_mv", "long_slot_mv", "held_slot_mv"):
        assert got[name] == pytest.approx(0.0, abs=2e-3), name


def test_frame_drift_just_past_the_limit(run):
    got = run("frame_long", "frame_drift.sp")
    # -36.9 uV after the first slot, -196.9 uV more after the long one, within 2 uV
    assert got["first_slot_mv"] == pytest.approx(-0.0369, abs=2e-3)
    assert got["long_slot_mv"] == pytest.approx(-0.1969, abs=2e-3)
    assert got["held_slot_mv"] == pytest.approx(-0.1969, abs=2e-3)
    assert got["long_slot_mv"] < -FRAME_LIMIT_MV == -project_frame_limit()
    assert abs(got["first_slot_mv"]) < FRAME_LIMIT_MV


@pytest.mark.parametrize("line", ["long_slot_mv = 0.1.2", "long_slot_mv = ", None])
def test_frame_garbled_or_missing_figure_fails(line):
    deck = bench_deck("frame_long")
    lines = [f"{name} = 1.0" for name in printed_names(deck) if name != "long_slot_mv"]
    log = "\n".join(lines + ([line] if line else [])) + "\n"
    with pytest.raises(AssertionError, match=r"printed no \['long_slot_mv'\]"):
        figures(log, deck)


def test_frame_stretch_only_in_the_frame_bench():
    # every channel bench takes the frame with one-slot frames, and the frame bench stretches the second
    for bench in ("bus", "integ", "power", "inject", "hold", "frame_long"):
        found = re.findall(r"^x\S* rst rstb th thb sel selb pch frame stretch=(\S+)$", bench_deck(bench), re.M)
        assert found == (["5"] if bench == "frame_long" else ["1"]), (bench, found)


def project_frame_limit():
    import tomllib
    with open(os.path.join(ROOT, "signoff", "escra.toml"), "rb") as fh:
        rows = tomllib.load(fh)["spec"]
    row = next(row for row in rows if row["figure"] == "frame.long_slot_mv")
    assert row["min"] == -row["max"], row
    return row["max"]

# ---- transfer ------------------------------------------------------------------
# The stand-in channel (transfer.sp) holds in at vref, so the detector draws
# I = k iph + 62.5 nA, and counts the charge u = I t (pC) from rst's fall to
# th's. int and hold sit at 2.8 V less a u + e u^2, so int, read 10 ns before
# th falls, has seen I (theta - 10 ns) and hold, frozen as th falls, I theta.
# The bus settles through 1 kohm onto v0 - g d - b d^2 - c max(d - dk, 0)^2,
# d = 2.8 V - hold. k_top is 1.55 V over int's drop at 1 iph, and the nine
# points run from 0 to k_top in equal steps.

TRANSFER_NAMES = ("line", "bow_under", "bow_over", "knee_under", "knee_over", "int_bow", "flat")
TRANSFER_SETS = {name: ("transfer.sp", f"transfer_{name}.sp") for name in TRANSFER_NAMES}
STANDIN_SETS["transfer"] = list(TRANSFER_SETS.values())
TRANSFER_POINTS = 9


def transfer_hand(a=0.666667, e=0.0, v0=1.8, g=0.8, b=0.0, c=0.0, dk=100.0):
    theta = PARAMS["theta"]

    def current(k):
        return k * PARAMS["iph"] - PARAMS["vbias"] / PARAMS["rd"]

    def drop(u):
        return a * u + e * u * u

    def level(k):
        return 2.8 - drop(1e12 * current(k) * (theta - 10e-9))

    k_top = 1.55 / (level(0) - level(1))
    ks = [k_top * j / (TRANSFER_POINTS - 1) for j in range(TRANSFER_POINTS)]
    charges = [current(k) * theta for k in ks]
    drops = [drop(1e12 * q) for q in charges]
    held = [2.8 - d for d in drops]
    bus = [v0 - g * d - b * d * d - c * max(d - dk, 0) ** 2 for d in drops]
    levels = [level(k) for k in ks]

    def deviations(y, x, cut):
        return [y[j] - (y[0] + (y[cut] - y[0]) * (x[j] - x[0]) / (x[cut] - x[0])) for j in range(cut + 1)]

    def percent(y, x, cut=TRANSFER_POINTS - 1):
        return 100 * max(abs(d) for d in deviations(y, x, cut)) / abs(y[0] - y[cut])

    last = TRANSFER_POINTS - 1
    return {"k_top": k_top, "bus_swing_v": bus[0] - bus[last], "bus_high_v": bus[0], "bus_low_v": bus[last],
            "int_low_v": levels[last], "hold_low_v": held[last],
            "bus_slope_v_pc": (bus[0] - bus[last]) / (1e12 * (charges[last] - charges[0])),
            "follower_gain": (bus[0] - bus[last]) / (held[0] - held[last]),
            "bus_nonlinearity_pct": percent(bus, charges), "int_nonlinearity_pct": percent(levels, charges),
            "follower_nonlinearity_pct": percent(bus, held),
            "worst": max(range(TRANSFER_POINTS), key=lambda j: abs(deviations(bus, charges, last)[j])),
            "span_int_v": levels[2:], "span_nonlinearity_pct": [percent(bus, charges, cut)
                                                                for cut in range(2, TRANSFER_POINTS)]}


def assert_transfer(got, hand):
    for name in ("k_top", "bus_swing_v", "bus_high_v", "bus_low_v", "int_low_v", "hold_low_v", "bus_slope_v_pc",
                 "follower_gain"):
        print(f"transfer: {name} = {got[name]:.6g}, hand {hand[name]:.6g}")
        assert got[name] == pytest.approx(hand[name], rel=2e-4), name
    for name in ("bus_nonlinearity_pct", "int_nonlinearity_pct", "follower_nonlinearity_pct"):
        print(f"transfer: {name} = {got[name]:.6g}, hand {hand[name]:.6g}")
        assert got[name] == pytest.approx(hand[name], abs=2e-3), name

    # one span figure for each cut from the third point on; equal neighbours merge in a series
    levels = got.series("span_int_v")
    assert levels == pytest.approx(hand["span_int_v"], rel=2e-4)
    spans = dict.__getitem__(got, "span_nonlinearity_pct")
    assert len(spans) >= TRANSFER_POINTS - 2
    assert spans[-(TRANSFER_POINTS - 2):] == pytest.approx(hand["span_nonlinearity_pct"], abs=2e-3)


def transfer_row_limit():
    return project_row("bus_nonlinearity")["max"]


def test_transfer_straight_line_hand_figures():
    hand = transfer_hand()
    # 1.55 V / (0.1 x 9.99 pC x 0.666667 V/pC) = 2.32733
    assert hand["k_top"] == pytest.approx(2.32733, rel=1e-5)
    # hold falls 0.666667 x (0.232733 + 0.0625) x 10 pC = 1.96822 V, so the bus
    # ends at 1.8 - 0.8 x 1.96822 = 0.22543 V
    assert hand["bus_low_v"] == pytest.approx(0.22543, abs=1e-5)
    # 0.8 x 0.666667 = 0.53333 V/pC
    assert hand["bus_slope_v_pc"] == pytest.approx(0.533334, rel=1e-5)
    assert hand["bus_nonlinearity_pct"] < 1e-9


def test_transfer_line(run):
    got = run("transfer", *TRANSFER_SETS["line"])
    assert_transfer(got, transfer_hand())


@pytest.mark.parametrize("name,b,nonlinearity", [("bow_under", 0.0104, 0.4891), ("bow_over", 0.0109, 0.5119)])
def test_transfer_bow_either_side_of_the_limit(run, name, b, nonlinearity):
    got = run("transfer", *TRANSFER_SETS[name])
    hand = transfer_hand(b=b)
    # b (4 x 0.194 V)^2 at the middle point over the 1.28 V swing
    assert hand["bus_nonlinearity_pct"] == pytest.approx(nonlinearity, abs=1e-4)
    assert hand["worst"] == 4
    assert_transfer(got, hand)
    assert (got["bus_nonlinearity_pct"] <= transfer_row_limit()) == (name == "bow_under")


@pytest.mark.parametrize("name,c,nonlinearity", [("knee_under", 0.2, 0.3971), ("knee_over", 0.3, 0.5944)])
def test_transfer_knee_largest_next_to_the_end(run, name, c, nonlinearity):
    got = run("transfer", *TRANSFER_SETS[name])
    hand = transfer_hand(c=c, dk=1.8)
    # the last point falls c (1.96822 - 1.8)^2 under the line through points 0
    # to 7, so point 7 lies 7/8 of that from the end-point line
    assert hand["bus_nonlinearity_pct"] == pytest.approx(nonlinearity, abs=1e-4)
    assert hand["worst"] == 7
    assert_transfer(got, hand)
    assert (got["bus_nonlinearity_pct"] <= transfer_row_limit()) == (name == "knee_under")

    # every cut short of the last point is straight, so the lowest usable int
    # level is the last point's for the under case and point 7's for the over case
    spans = got.series("span_nonlinearity_pct")
    assert max(spans[:-1]) < 1e-3 and spans[-1] == pytest.approx(nonlinearity, abs=2e-3)


def test_transfer_int_bow_is_the_integrators_not_the_followers(run):
    got = run("transfer", *TRANSFER_SETS["int_bow"])
    hand = transfer_hand(e=0.01)
    # int bows 0.80 % against the charge and the bus follows hold on a line,
    # so the bus carries int's bend and the follower's figure stays at zero
    assert hand["int_nonlinearity_pct"] == pytest.approx(0.8014, abs=1e-4)
    assert hand["bus_nonlinearity_pct"] == pytest.approx(0.8022, abs=1e-4)
    assert hand["follower_nonlinearity_pct"] < 1e-9
    assert_transfer(got, hand)


def test_transfer_flat_int_prints_no_figure(run):
    with pytest.raises(AssertionError, match="printed no"):
        run("transfer", *TRANSFER_SETS["flat"])


def test_transfer_row_is_the_projects():
    row = project_row("bus_nonlinearity")
    assert row["figure"] == "transfer.bus_nonlinearity_pct" and row["cell"] == "bdi_channel"
    assert printed_names(bench_deck("transfer")).count("bus_nonlinearity_pct") == 1


@pytest.mark.parametrize("line", ["bus_nonlinearity_pct = 0.8.1", "bus_nonlinearity_pct = ", None])
def test_transfer_garbled_or_missing_figure_fails(line):
    deck = bench_deck("transfer")
    lines = [f"{name} = 1.0" for name in printed_names(deck) if name != "bus_nonlinearity_pct"]
    log = "\n".join(lines + ([line] if line else [])) + "\n"
    with pytest.raises(AssertionError, match=r"printed no \['bus_nonlinearity_pct'\]"):
        figures(log, deck)


def test_transfer_holds_only_the_channel():
    assert top_cells(bench_deck("transfer")) == {"bdi_channel"}
