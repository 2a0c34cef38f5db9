"""OTA gain and loop crossover against their hand figures"""
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from escra.errors import EscraError  # noqa: E402
from escra.figures import ota  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
CASES = os.path.join(ROOT, "tests", "cases")
SPICE = os.path.join(ROOT, "build", "spice")

# made-up device figures, S
GAIN = {"gm_side": 5e-6, "gds_pair": 5e-9, "gm_nc": 6e-6, "gmb_nc": 1.5e-6, "gds_nc": 2e-8, "gds_nu": 1.5e-8,
        "gm_pc": 3.5e-6, "gmb_pc": 1.4e-6, "gds_pc": 1.5e-9, "gds_pu": 1e-9}
LOOP = {"gm_loop": 6e-6, "c_comp_f": 2e-12, "gm_inj": 2e-6, "gmb_inj": 5e-7, "gds_inj": 1e-8, "rd": 4e5}

# R_C = 50 M + 50 M + 7.5 u / (2e-8 * 2e-8), R_B = 0.667 G + 1 G + 4.9 u / (1.5e-9 * 1e-9)
R_SINK = 5e7 + 5e7 + 7.5e-6 / 4e-16
R_LOAD = 1 / 1.5e-9 + 1e9 + 4.9e-6 / 1.5e-18
GAIN_HAND = 5e-6 * R_SINK * R_LOAD / (R_SINK + R_LOAD)
# 6 u / (2 pi 2 p) * 2 / (2 + 0.5 + 0.01 + 2.5)
FC_HAND = 6e-6 / (2 * math.pi * 2e-12) * 2.0 / 5.01


def write_log(path, figures):
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in figures.items()))
    return str(path)


def gain_log(tmp_path, ratio):
    return write_log(tmp_path / "gain.log", dict(GAIN, gain_db=20 * math.log10(ratio * GAIN_HAND)))


def loop_log(tmp_path, ratio):
    return write_log(tmp_path / "loop.log", dict(LOOP, fc_hz=ratio * FC_HAND))


def run(capsys, *args):
    rc = ota.main([str(a) for a in args])
    out = capsys.readouterr()
    print(out.out + out.err)
    return rc, out.out, out.err


# ---- hand formulas --------------------------------------------------------------

@pytest.mark.parametrize("one,two", [(1e9, 3e9), (3e9, 1e9)])
def test_parallel_either_order(one, two):
    assert ota.parallel(one, two) == pytest.approx(7.5e8, rel=1e-12)


def test_gain_formula():
    t = ota.gain_terms(GAIN)
    assert t["r_sink"] == pytest.approx(R_SINK, rel=1e-12)
    assert t["r_load"] == pytest.approx(R_LOAD, rel=1e-12)
    assert t["gain"] == pytest.approx(GAIN_HAND, rel=1e-12)


@pytest.mark.parametrize("smaller", ["sink", "load"])
def test_gain_takes_the_parallel_of_either_smaller_side(smaller):
    # swap the two cascoded sides' figures, so the smaller output resistance is the other one
    figures = dict(GAIN)
    if smaller == "load":
        for n, p in (("gm_nc", "gm_pc"), ("gmb_nc", "gmb_pc"), ("gds_nc", "gds_pc")):
            figures[n], figures[p] = figures[p], figures[n]
        figures["gds_nu"], figures["gds_pu"] = 1e-9, 1.5e-8
        figures["gds_pair"] = 1e-12
    t = ota.gain_terms(figures)
    low, high = sorted((t["r_sink"], t["r_load"]))
    assert (t["r_sink"] < t["r_load"]) == (smaller == "sink")
    assert t["gain"] == pytest.approx(figures["gm_side"] * low * high / (low + high), rel=1e-12)
    assert t["gain"] < figures["gm_side"] * low


def test_gain_counts_the_pair_on_the_folding_node():
    t = ota.gain_terms(GAIN)
    assert t["gain_units_only"] > t["gain"]
    assert t["r_sink"] == pytest.approx(1 / 2e-8 + 1 / 2e-8 + 7.5e-6 / (2e-8 * (1.5e-8 + 5e-9)), rel=1e-12)


def test_crossover_formula():
    t = ota.crossover_terms(LOOP)
    assert t["share"] == pytest.approx(2 / 5.01, rel=1e-12)
    assert t["fc"] == pytest.approx(FC_HAND, rel=1e-12)


@pytest.mark.parametrize("name", ["gm_loop", "c_comp_f", "gm_inj", "rd"])
def test_crossover_refuses_a_figure_that_is_not_positive(name):
    with pytest.raises(EscraError):
        ota.crossover_terms(dict(LOOP, **{name: 0.0}))


# ---- against the tolerance ---------------------------------------------------------

@pytest.mark.parametrize("command,log", [("gain", gain_log), ("crossover", loop_log)])
@pytest.mark.parametrize("ratio,rc", [(1.249, 0), (1.251, 1), (0.751, 0), (0.749, 1), (2.0, 1), (0.5, 1)])
def test_tolerance_either_way(tmp_path, capsys, command, log, ratio, rc):
    got, out, err = run(capsys, command, log(tmp_path, ratio), "--tol", 0.25)
    assert got == rc, out + err
    assert f"ratio {ratio:.3f}" in out
    assert ("PASS" if rc == 0 else "FAIL") in out


@pytest.mark.parametrize("tol", [0.0, 0.5, -0.1])
def test_tolerance_that_cannot_fail_a_factor_of_2_is_refused(tmp_path, capsys, tol):
    rc, out, err = run(capsys, "crossover", loop_log(tmp_path, 1.0), "--tol", tol)
    assert rc == 2
    assert "tol" in err


# ---- bad logs -------------------------------------------------------------------------

@pytest.mark.parametrize("command,figures,name", [
    ("gain", dict(GAIN, gain_db=100.0), "gds_pair"),
    ("gain", dict(GAIN, gds_pair=5e-9), "gain_db"),
    ("crossover", dict(LOOP, fc_hz=1e5), "c_comp_f"),
    ("crossover", dict(LOOP, gm_loop=6e-6), "fc_hz"),
])
def test_missing_line_fails(tmp_path, capsys, command, figures, name):
    figures = {k: v for k, v in figures.items() if k != name}
    rc, out, err = run(capsys, command, write_log(tmp_path / "run.log", figures))
    assert rc == 2
    assert f"printed no {name}" in err


@pytest.mark.parametrize("command,log,line", [
    ("gain", gain_log, "gm_nc = 6.0x-06"),
    ("gain", gain_log, "gain_db = nan"),
    ("crossover", loop_log, "fc_hz = 1.7e+0.5"),
    ("crossover", loop_log, "rd = -"),
])
def test_garbled_line_fails(tmp_path, capsys, command, log, line):
    path = log(tmp_path, 1.0)
    name = line.split()[0]
    text = "".join(line + "\n" if row.startswith(name + " =") else row + "\n"
                   for row in open(path).read().splitlines())
    open(path, "w").write(text)
    rc, out, err = run(capsys, command, path)
    assert rc == 2
    assert repr(line) in err


def test_missing_log_fails(tmp_path, capsys):
    rc, out, err = run(capsys, "gain", tmp_path / "none.log")
    assert rc == 2
    assert "missing" in err


# ---- the decks at tt ---------------------------------------------------------------------

@pytest.fixture(scope="module")
def logs(tmp_path_factory):
    """The two decks' runs on the schematic netlists, tt, 27 degC, 3.3 V."""
    folder = tmp_path_factory.mktemp("ota_figures")
    out = {}
    for deck in ("ota_gain", "ota_loop"):
        print(f"running {deck}.sp")
        out[deck] = ota.run_deck(os.path.join(CASES, deck + ".sp"), SPICE, str(folder / deck / "run.log"), KIT)
    return out


def test_gain_at_tt_against_hand_figure(logs, capsys):
    rc, out, err = run(capsys, "gain", logs["ota_gain"], "--tol", 0.25)
    assert rc == 0, out + err


def test_gain_at_tt_misses_without_the_pair_on_the_folding_node(logs):
    figures = ota.read_figures(logs["ota_gain"], ota.GAIN_FIGURES)
    measured = 10 ** (figures["gain_db"] / 20)
    ok, ratio = ota.compare(measured, ota.gain_terms(figures)["gain_units_only"], 0.25)
    print(f"gain against the units-only hand figure: ratio {ratio:.3f}")
    assert not ok


def test_crossover_at_tt_against_hand_figure(logs, capsys):
    rc, out, err = run(capsys, "crossover", logs["ota_loop"], "--tol", 0.25)
    assert rc == 0, out + err


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_crossover_at_tt_off_by_2_fails(logs, tmp_path, capsys, factor):
    figures = ota.read_figures(logs["ota_loop"], ota.CROSSOVER_FIGURES)
    path = write_log(tmp_path / "loop.log", dict(figures, fc_hz=factor * figures["fc_hz"]))
    rc, out, err = run(capsys, "crossover", path, "--tol", 0.25)
    assert rc == 1, out + err
