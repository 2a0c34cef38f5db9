"""Bus settling against its hand figure"""
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from escra.errors import EscraError  # noqa: E402
from escra.figures import bus  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
CASES = os.path.join(ROOT, "tests", "cases")
SPICE = os.path.join(ROOT, "build", "spice")
UT = bus.thermal_voltage(27.0)
C = 2e-12

# made-up follower figures near the tt ones: 1 uA, (gm + gmb) U_T / I = 0.7
FOLLOWER = {"fo_v": 1.45, "id_fol": 1e-6, "gm_fol": 0.7 * 1e-6 / UT * 0.84, "gmb_fol": 0.7 * 1e-6 / UT * 0.16,
            "gds_fol": 1.5e-7, "gds_sink": 1e-8, "r_sel": 1.4e3}
FOLLOWER["g_fo"] = FOLLOWER["gm_fol"] + FOLLOWER["gmb_fol"] + FOLLOWER["gds_fol"] + FOLLOWER["gds_sink"]


def figures_at(ratio, r_sel=1e-6, g_lin=1e-15, current=1e-6):
    """Follower figures whose (gm + gmb) U_T / I is ratio, with g_lin split between the two gds."""
    g = ratio * current / UT
    return {"fo_v": 1.45, "id_fol": current, "gm_fol": 0.8 * g, "gmb_fol": 0.2 * g,
            "gds_fol": g_lin / 2, "gds_sink": g_lin / 2, "r_sel": r_sel, "g_fo": g + g_lin}


def write_log(path, lines):
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in lines))
    return str(path)


def bench_log(tmp_path, settle_ns, final_v=1.45, low_settle_ns=300.0, low_v=0.13):
    # two passes as the bench prints them, the dark one first, with meas's echo of a level
    return write_log(tmp_path / "bench.log", [
        ("final_v            ", final_v),
        ("settle_ns", settle_ns), ("final_v", final_v), ("pch_end_v", -1.2e-3), ("drift_mv", -1e-3),
        ("final_v            ", low_v),
        ("settle_ns", low_settle_ns), ("final_v", low_v), ("pch_end_v", -1.2e-3), ("drift_mv", -3e-4)])


def hand_ns(figures=FOLLOWER, start=-1.2e-3):
    return bus.settling_terms(figures, start)["settle"] * 1e9


def run(capsys, *args):
    rc = bus.main([str(a) for a in args])
    out = capsys.readouterr()
    print(out.out + out.err)
    return rc, out.out, out.err


# ---- limits of the hand figure ---------------------------------------------------

def test_weak_inversion_is_the_exponential_law():
    # I e^(dV/U_T) less I into C: t = (C U_T / I) ln((1 - e^-x0) / (1 - e^-x1)), x = dV / U_T
    t = bus.settling_terms(figures_at(0.9999), 1.45 - 0.1, cbus=C)
    x0, x1 = 0.1 / UT, 1e-3 / UT
    exact = C * UT / 1e-6 * math.log((1 - math.exp(-x0)) / (1 - math.exp(-x1)))
    print(f"weak inversion: {t['settle'] * 1e9:.4g} ns against {exact * 1e9:.4g} ns")
    assert t["settle"] == pytest.approx(exact, rel=0.01)
    # U_T / 1 mV sets the tail, not the step: about 3.25 tau
    assert t["settle"] == pytest.approx(C * UT / 1e-6 * math.log(UT / 1e-3), rel=0.05)


def test_strong_inversion_is_the_square_law():
    # g (dV + dV^2 / a) with a = 4 I / g: t = (C / g) ln(dV0 (1 + dV1 / a) / (dV1 (1 + dV0 / a)))
    f = figures_at(0.05)
    g = f["gm_fol"] + f["gmb_fol"]
    a = 4e-6 / g
    t = bus.settling_terms(f, 0.0, cbus=C)
    exact = C / g * math.log(1.45 * (1 + 1e-3 / a) / (1e-3 * (1 + 1.45 / a)))
    print(f"strong inversion: {t['settle'] * 1e9:.4g} ns against {exact * 1e9:.4g} ns, a = {a:.4g} V")
    assert t["settle"] == pytest.approx(exact, rel=1e-3)


@pytest.mark.parametrize("share", [0.2, 0.8])
def test_switch_and_drain_conductances_add_on_a_small_step(share):
    # 10 mV against a = 2 V is nearly linear: tau = C (1 / (g + g_lin) + r_sel), within 1 %
    f = figures_at(0.05, g_lin=1e-7)
    g = f["gm_fol"] + f["gmb_fol"] + 1e-7
    f["r_sel"] = share / (1 - share) / g
    t = bus.settling_terms(f, 1.45 - 0.01, cbus=C)
    tau = C * (1 / g + f["r_sel"])
    assert t["tau"] == pytest.approx(tau, rel=1e-12)
    assert t["settle"] == pytest.approx(tau * math.log(10), rel=0.01)


def test_switch_limits_the_slew():
    # the same follower behind 20 kohm more takes longer, and the slew most of all
    fast = bus.settling_terms(FOLLOWER, 0.0)
    slow = bus.settling_terms(dict(FOLLOWER, r_sel=21.4e3), 0.0)
    assert slow["slew"] > 2 * fast["slew"]
    assert slow["settle"] > fast["settle"]


@pytest.mark.parametrize("ratio", [1.0, 1.2])
def test_conductance_past_weak_inversion_is_refused(ratio):
    with pytest.raises(EscraError, match="EKV"):
        bus.settling_terms(figures_at(ratio), 0.0)


@pytest.mark.parametrize("name", ["id_fol", "gm_fol", "gds_sink", "r_sel"])
def test_figure_that_is_not_positive_is_refused(name):
    with pytest.raises(EscraError, match=name):
        bus.settling_terms(dict(FOLLOWER, **{name: 0.0}), 0.0)


@pytest.mark.parametrize("start", [1.45, 1.4495, 1.6])
def test_start_inside_the_band_or_above_is_refused(start):
    with pytest.raises(EscraError, match="band"):
        bus.settling_terms(FOLLOWER, start)


# ---- the bench's dark pass --------------------------------------------------------

@pytest.mark.parametrize("dark,low", [(355.8, 333.3), (333.3, 355.8)])
def test_dark_pass_is_the_first_printed_either_order(tmp_path, dark, low):
    got = bus.dark_pass(bench_log(tmp_path, dark, low_settle_ns=low))
    assert got == {"settle_ns": dark, "final_v": 1.45, "pch_end_v": -1.2e-3}


def test_first_pass_below_the_other_is_refused(tmp_path):
    with pytest.raises(EscraError, match="not the dark one"):
        bus.dark_pass(bench_log(tmp_path, 355.8, final_v=0.13, low_v=1.45))


def test_one_pass_only_is_refused(tmp_path):
    path = write_log(tmp_path / "bench.log", [("settle_ns", 355.8), ("final_v", 1.45), ("pch_end_v", 0.0)])
    with pytest.raises(EscraError, match="two passes"):
        bus.dark_pass(path)


# ---- against the tolerance ----------------------------------------------------------

@pytest.mark.parametrize("ratio,rc", [(1.249, 0), (1.251, 1), (0.751, 0), (0.749, 1), (2.0, 1), (0.5, 1)])
def test_tolerance_either_way(tmp_path, capsys, ratio, rc):
    follower = write_log(tmp_path / "follower.log", FOLLOWER.items())
    got, out, err = run(capsys, "compare", bench_log(tmp_path, ratio * hand_ns()), follower, "--tol", 0.25)
    assert got == rc, out + err
    assert f"ratio {ratio:.3f}" in out
    assert ("PASS" if rc == 0 else "FAIL") in out


@pytest.mark.parametrize("tol", [0.0, 0.5])
def test_tolerance_that_cannot_fail_a_factor_of_2_is_refused(tmp_path, capsys, tol):
    follower = write_log(tmp_path / "follower.log", FOLLOWER.items())
    rc, out, err = run(capsys, "compare", bench_log(tmp_path, hand_ns()), follower, "--tol", tol)
    assert rc == 2
    assert "tol" in err


# ---- bad logs ---------------------------------------------------------------------------

def test_follower_at_another_level_fails(tmp_path, capsys):
    follower = write_log(tmp_path / "follower.log", dict(FOLLOWER, fo_v=1.4485).items())
    rc, out, err = run(capsys, "compare", bench_log(tmp_path, hand_ns()), follower)
    assert rc == 2
    assert "dark level" in err


def test_device_figures_that_miss_the_ac_conductance_fail(tmp_path, capsys):
    follower = write_log(tmp_path / "follower.log", dict(FOLLOWER, g_fo=FOLLOWER["g_fo"] * 1.03).items())
    rc, out, err = run(capsys, "compare", bench_log(tmp_path, hand_ns()), follower)
    assert rc == 2
    assert "fo sees" in err


@pytest.mark.parametrize("name", ["gm_fol", "r_sel", "g_fo"])
def test_missing_follower_figure_fails(tmp_path, capsys, name):
    follower = write_log(tmp_path / "follower.log", [(k, v) for k, v in FOLLOWER.items() if k != name])
    rc, out, err = run(capsys, "compare", bench_log(tmp_path, hand_ns()), follower)
    assert rc == 2
    assert f"printed no {name}" in err


@pytest.mark.parametrize("line", ["settle_ns = 3.5.5", "final_v = nan", "pch_end_v = -"])
def test_garbled_bench_line_fails(tmp_path, capsys, line):
    follower = write_log(tmp_path / "follower.log", FOLLOWER.items())
    path = bench_log(tmp_path, hand_ns())
    name = line.split()[0]
    rows = open(path).read().splitlines()
    first = next(i for i, row in enumerate(rows) if row.startswith(name + " ="))
    rows[first] = line
    open(path, "w").write("\n".join(rows) + "\n")
    rc, out, err = run(capsys, "compare", path, follower)
    assert rc == 2
    assert name in err


def test_bench_log_without_the_final_level_fails(tmp_path, capsys):
    follower = write_log(tmp_path / "follower.log", FOLLOWER.items())
    path = write_log(tmp_path / "bench.log", [("settle_ns", 355.8), ("pch_end_v", 0.0)] * 2)
    rc, out, err = run(capsys, "compare", path, follower)
    assert rc == 2
    assert "printed no final_v" in err


def test_missing_log_fails(tmp_path, capsys):
    rc, out, err = run(capsys, "compare", tmp_path / "none.log", tmp_path / "none2.log")
    assert rc == 2
    assert "missing" in err


def test_deck_without_level_is_refused(tmp_path):
    deck = tmp_path / "plain.sp"
    deck.write_text("* no level\n.end\n")
    with pytest.raises(EscraError, match="LEVEL"):
        bus.run_deck(str(deck), SPICE, str(tmp_path / "out" / "run.log"), KIT, 1.45)


# ---- the follower deck at tt ---------------------------------------------------------------

@pytest.fixture(scope="module")
def follower_log(tmp_path_factory):
    """The follower deck on the schematic netlists at the bench's tt dark level."""
    folder = tmp_path_factory.mktemp("bus_figures")
    print("running bus_follower.sp at 1.4547 V")
    return bus.run_deck(os.path.join(CASES, "bus_follower.sp"), SPICE, str(folder / "run.log"), KIT, 1.454746)


def test_follower_deck_sits_at_the_level(follower_log):
    f = bus.read_figures(follower_log, bus.FOLLOWER_FIGURES)
    assert f["fo_v"] == pytest.approx(1.454746, abs=1e-3)
    # the sink's current, within 10 % of 1 uA
    assert f["id_fol"] == pytest.approx(1e-6, rel=0.1)


def test_follower_device_figures_add_up_to_the_ac_conductance(follower_log):
    f = bus.read_figures(follower_log, bus.FOLLOWER_FIGURES)
    total = f["gm_fol"] + f["gmb_fol"] + f["gds_fol"] + f["gds_sink"]
    print(f"gm + gmb + gds + gds_sink = {total * 1e6:.4g} uS, ac at fo {f['g_fo'] * 1e6:.4g} uS")
    assert total == pytest.approx(f["g_fo"], rel=0.02)
