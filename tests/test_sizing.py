"""Pelgrom hand figures and compare-values"""
import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from escra.errors import EscraError  # noqa: E402
from escra.figures import sizing  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
CASES = os.path.join(ROOT, "tests", "cases")
PAIR = ("sg13_hv_pmos", 8.0, 1.0, 4, 23.7)        # ota_inpair at tt


def fake_kit(tmp_path, lib_text=None, case=None, raw=None):
    """tmp_path/ihp-sg13g2 holding only a mismatch library."""
    kit = tmp_path / "ihp-sg13g2"
    models = kit / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    target = models / "sg13g2_moshv_mismatch.lib"
    if case:
        shutil.copy(os.path.join(CASES, case), target)
    elif raw is not None:
        target.write_bytes(raw)
    elif lib_text is not None:
        target.write_text(lib_text)
    return str(kit)


# ---- the hand figure -----------------------------------------------------------

def test_hand_figure_ota_inpair():
    assert os.path.isdir(KIT), f"no kit at {KIT}"
    sigma = sizing.pair_offset_sigma_mv(KIT, *PAIR)
    assert sigma == pytest.approx(1.13, abs=0.005)
    # the same figure written out from the kit's numbers
    vt = math.sqrt(2 / 4) * 4.5 / math.sqrt(8 * 1)
    beta = math.sqrt(2 / 4) * 1e3 * math.sqrt((0.004 / math.sqrt(8)) ** 2 + (3e-9 / 8e-6) ** 2 + (3e-9 / 1e-6) ** 2) / 23.7
    assert sigma == pytest.approx(math.hypot(vt, beta), rel=1e-12)
    terms = sizing.pair_offset_terms(KIT, *PAIR)
    assert terms["vt_mv"] == pytest.approx(1.125, rel=1e-12)
    assert terms["params"]["sg13g2_hv_pmos_delvto_mm"] == 0.0045


def test_hand_figure_scales_as_pelgrom():
    base = sizing.pair_offset_terms(KIT, *PAIR)
    four = sizing.pair_offset_terms(KIT, "sg13_hv_pmos", 8.0, 1.0, 16, 23.7)   # 4x the area a side
    assert four["vt_mv"] == pytest.approx(base["vt_mv"] / 2, rel=1e-12)
    low_gm = sizing.pair_offset_terms(KIT, "sg13_hv_pmos", 8.0, 1.0, 4, 11.85)  # half the gm/Id
    assert low_gm["beta_mv"] == pytest.approx(2 * base["beta_mv"], rel=1e-12)
    assert low_gm["vt_mv"] == base["vt_mv"]


def test_nmos_reads_its_own_parameters():
    n = sizing.pair_offset_terms(KIT, "sg13_hv_nmos", 8.0, 1.0, 4, 23.7)
    assert n["vt_mv"] == pytest.approx(math.sqrt(2 / 4) * 7 / math.sqrt(8), rel=1e-12)
    assert set(n["params"]) == {f"sg13g2_hv_nmos_{p}" for p in sizing.PARAMS}


@pytest.mark.parametrize("case", ["sizing_garbled_value.lib", "sizing_garbled_line.lib", "sizing_twice.lib"])
def test_garbled_lib_fails(tmp_path, case):
    kit = fake_kit(tmp_path, case=case)
    with pytest.raises(EscraError) as err:
        sizing.pair_offset_sigma_mv(kit, *PAIR)
    assert "sg13g2_moshv_mismatch.lib" in str(err.value)


def test_binary_lib_fails(tmp_path):
    kit = fake_kit(tmp_path, raw=b"\x00\x01binary\xff\xfe\n")
    with pytest.raises(EscraError):
        sizing.pair_offset_sigma_mv(kit, *PAIR)


def test_missing_parameter_fails(tmp_path):
    kit = fake_kit(tmp_path, case="sizing_missing_param.lib")
    with pytest.raises(EscraError) as err:
        sizing.pair_offset_sigma_mv(kit, *PAIR)
    assert "sg13g2_hv_pmos_factuo_mm is missing" in str(err.value)
    # the nmos figure does not need the pmos parameter
    assert sizing.pair_offset_sigma_mv(kit, "sg13_hv_nmos", 8.0, 1.0, 4, 23.7) > 0


def test_missing_lib_and_wrong_kit_fail(tmp_path):
    empty = tmp_path / "ihp-sg13g2"
    empty.mkdir()
    with pytest.raises(EscraError) as err:
        sizing.pair_offset_sigma_mv(str(empty), *PAIR)
    assert "missing" in str(err.value)
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    with pytest.raises(EscraError) as err:
        sizing.pair_offset_sigma_mv(str(nokit), *PAIR)
    assert "nokit" in str(err.value)


@pytest.mark.parametrize("args,param", [
    (("sg13_hv_pmos", 0, 1.0, 4, 23.7), "w_um"),
    (("sg13_hv_pmos", -8.0, 1.0, 4, 23.7), "w_um"),
    (("sg13_hv_pmos", 8.0, 0.0, 4, 23.7), "l_um"),
    (("sg13_hv_pmos", 8.0, -1.0, 4, 23.7), "l_um"),
    (("sg13_hv_pmos", 8.0, 1.0, 0, 23.7), "units_per_side"),
    (("sg13_hv_pmos", 8.0, 1.0, 2.5, 23.7), "units_per_side"),
    (("sg13_hv_pmos", 8.0, 1.0, 4, 0), "gm_over_id"),
    (("sg13_hv_pmos", 8.0, 1.0, 4, -23.7), "gm_over_id"),
    (("sg13_hv_pmos", "8u", 1.0, 4, 23.7), "w_um"),
    (("sg13_hv_pmos", float("nan"), 1.0, 4, 23.7), "w_um"),
    (("sg13_lv_pmos", 8.0, 1.0, 4, 23.7), "device"),
])
def test_bad_sizes_fail(args, param):
    with pytest.raises(EscraError) as err:
        sizing.pair_offset_sigma_mv(KIT, *args)
    assert f": {param}:" in str(err.value)


# ---- compare -------------------------------------------------------------------

HAND = 1.13


@pytest.mark.parametrize("ratio,ok", [
    (1.2499, True), (1.2501, False),         # upper limit, measured > hand
    (0.7501, True), (0.7499, False),         # lower limit, measured < hand
    (1.0, True),
    (2.0, False), (0.5, False),              # a factor of 2 either way
    (math.sqrt(2), False), (1 / math.sqrt(2), False),   # per-device sigma for the pair's, or the reverse
])
def test_compare_limits(ratio, ok):
    got_ok, got_ratio = sizing.compare(HAND * ratio, HAND)
    assert got_ok is ok
    assert got_ratio == pytest.approx(ratio, rel=1e-12)


def test_compare_both_orders():
    assert sizing.compare(1.2, 1.0) == (True, pytest.approx(1.2))
    assert sizing.compare(1.0, 1.2) == (True, pytest.approx(1 / 1.2))
    assert sizing.compare(1.4, 1.0)[0] is False      # 1.4
    assert sizing.compare(1.0, 1.4)[0] is False      # 0.714


@pytest.mark.parametrize("measured,hand", [(0, 1.13), (-1.0, 1.13), (1.13, 0), (1.13, -1.0),
                                           (float("nan"), 1.13), (1.13, float("inf")), ("1.1", 1.13), (None, 1.13)])
def test_compare_refuses_bad_input(measured, hand):
    with pytest.raises(ValueError):
        sizing.compare(measured, hand)


@pytest.mark.parametrize("tol", [0, -0.1, 0.3, 1.0])
def test_compare_refuses_a_tolerance_that_passes_sqrt2(tol):
    with pytest.raises(ValueError):
        sizing.compare(1.0, 1.0, tol)


# ---- compare-values --------------------------------------------------------------

HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, rows, header=HEADER):
    path = tmp_path / "values.csv"
    path.write_text(header + "".join(rows))
    return str(path)


def row(value, where="tt, sigma of 30 samples", name="pair_offset_sigma", netlist="layout"):
    return f'{name},"{where}",{value},mV,{netlist}\n'


def cli(*args):
    return subprocess.run([sys.executable, "-m", "escra.figures.sizing", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


TOML = os.path.join(ROOT, "cells", "ota_inpair.toml")


def hand_ota():
    return sizing.pair_offset_sigma_mv(KIT, *PAIR)


@pytest.mark.parametrize("ratio,tol,rc", [(1.24, "0.25", 0), (0.76, "0.25", 0), (1.26, "0.25", 1), (0.74, "0.25", 1),
                                          (1.11, "0.12", 0), (0.89, "0.12", 0), (1.13, "0.12", 1), (0.87, "0.12", 1)])
def test_compare_values(tmp_path, ratio, tol, rc):
    proc = cli("compare-values", values(tmp_path, [row(hand_ota() * ratio)]), TOML, "--tol", tol)
    assert proc.returncode == rc, proc.stdout + proc.stderr
    assert ("PASS" if rc == 0 else "FAIL") in proc.stdout


@pytest.mark.parametrize("first,second", [(1.0, 1.5), (1.5, 1.0)])
def test_compare_values_every_corner_counts(tmp_path, first, second):
    h = hand_ota()
    proc = cli("compare-values", values(tmp_path, [row(h * first), row(h * second, "ss_hot, sigma of 30 samples")]), TOML)
    assert proc.returncode == 1, proc.stdout + proc.stderr
    assert proc.stdout.count("PASS") == 1 and proc.stdout.count("FAIL") == 1


def test_compare_values_other_rows_ignored(tmp_path):
    proc = cli("compare-values", values(tmp_path, [row(99.0, name="other_row"), row(hand_ota())]), TOML)
    assert proc.returncode == 0, proc.stdout + proc.stderr


@pytest.mark.parametrize("rows,header,says", [
    (None, HEADER, "no values file"),
    (["garbage\n"], "not,a,header\n", "lacks the columns"),
    ([], HEADER, "holds no row"),
    ([row(1.1, name="other_row")], HEADER, "holds no row"),
    ([row(1.1, netlist="schematic")], HEADER, "not the layout"),
    ([row(1.1, where="tt")], HEADER, "not a sigma of samples"),
    ([row("x")], HEADER, "not a number"),
    ([row(0.0)], HEADER, "not positive"),
])
def test_compare_values_cannot_run(tmp_path, rows, header, says):
    path = values(tmp_path, rows, header) if rows is not None else str(tmp_path / "none.csv")
    proc = cli("compare-values", path, TOML)
    assert proc.returncode == 2, proc.stdout + proc.stderr
    assert says in proc.stderr


def test_compare_values_bad_description(tmp_path):
    bad = tmp_path / "ota_inpair.toml"
    bad.write_text('primitive = "pair"\n[device]\ntype = "sg13_hv_pmos"\nw = "8u"\nl = "1u"\n[array]\npattern = "ABB"\n')
    proc = cli("compare-values", values(tmp_path, [row(1.1)]), str(bad))
    assert proc.returncode == 2 and "pattern" in proc.stderr


# ---- compare-values on a mirror ----------------------------------------------------

NSINK = os.path.join(ROOT, "cells", "ota_nsink.toml")
NSINK_GMID = "16.66"


def hand_nsink(n_ref=2):
    return sizing.mirror_ratio_terms(KIT, "sg13_hv_nmos", 4.0, 8.0, n_ref, 4, 16.66)["sigma_pct"]


def mirror_row(value, where="tt, sigma of 30 samples", name="nsink_ratio_b_sigma"):
    return f'{name},"{where}",{value},%,layout\n'


@pytest.mark.parametrize("ratio,rc", [(1.24, 0), (0.76, 0), (1.26, 1), (0.74, 1)])
def test_compare_values_mirror(tmp_path, ratio, rc):
    proc = cli("compare-values", values(tmp_path, [mirror_row(hand_nsink() * ratio)]), NSINK,
               "--row", "nsink_ratio_b_sigma", "--between", "B/A", "--gm-over-id", NSINK_GMID)
    assert proc.returncode == rc, proc.stdout + proc.stderr
    assert "B 4 units against A 2" in proc.stdout


def test_compare_values_mirror_between_two_outputs(tmp_path):
    h = sizing.mirror_ratio_terms(KIT, "sg13_hv_nmos", 4.0, 8.0, 4, 4, 16.66)["sigma_pct"]
    proc = cli("compare-values", values(tmp_path, [mirror_row(h, name="nsink_match_sigma")]), NSINK,
               "--row", "nsink_match_sigma", "--between", "B/C", "--gm-over-id", NSINK_GMID)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "ratio 1.000" in proc.stdout


@pytest.mark.parametrize("first,second,rc", [(1.0, 2.0, 0), (2.0, 1.0, 1)])
def test_compare_values_corner_picks_one(tmp_path, first, second, rc):
    """Only tt is compared; the other corner's sigma, at its own gm/Id, is left out."""
    rows = [mirror_row(hand_nsink() * first), mirror_row(hand_nsink() * second, "ff_cold, sigma of 30 samples")]
    proc = cli("compare-values", values(tmp_path, rows), NSINK, "--row", "nsink_ratio_b_sigma",
               "--corner", "tt", "--gm-over-id", NSINK_GMID)
    assert proc.returncode == rc, proc.stdout + proc.stderr
    assert proc.stdout.count("at tt") == 1 and "ff_cold" not in proc.stdout


@pytest.mark.parametrize("extra,says", [
    ([], "needs --gm-over-id"),
    (["--gm-over-id", NSINK_GMID, "--between", "B/E"], "does not name two sides"),
    (["--gm-over-id", NSINK_GMID, "--between", "B"], "does not name two sides"),
    (["--gm-over-id", NSINK_GMID, "--corner", "ss_hot"], "no nsink_ratio_b_sigma at corner ss_hot"),
])
def test_compare_values_mirror_cannot_run(tmp_path, extra, says):
    proc = cli("compare-values", values(tmp_path, [mirror_row(hand_nsink())]), NSINK,
               "--row", "nsink_ratio_b_sigma", "--corner", "tt", *extra)
    assert proc.returncode == 2, proc.stdout + proc.stderr
    assert says in proc.stderr


def test_compare_values_pair_refuses_between(tmp_path):
    proc = cli("compare-values", values(tmp_path, [row(hand_ota())]), TOML, "--between", "B/A")
    assert proc.returncode == 2 and "always A against B" in proc.stderr


# ---- the DAC's MSB step --------------------------------------------------------

def test_dac_step_hand_figure():
    """sqrt(31) units' current sigma, in LSB: threshold 4.5 mV um / sqrt(16 um^2) times
    gm/Id 25.33, current factor from factuo 0.004 um / 4 um and dW, dL of 3 nm on 4 um."""
    assert os.path.isdir(KIT), f"no kit at {KIT}"
    vt = 4.5e-3 / 4.0 * 25.33
    beta = math.sqrt((0.004 / 4.0) ** 2 + 2 * (3e-9 / 4e-6) ** 2)
    hand = math.sqrt(31) * math.hypot(vt, beta)
    t = sizing.dac_step_terms(KIT, "sg13_hv_pmos", 4.0, 4.0, 31, 25.33)
    print(f"dac step: {t['sigma_lsb']:.5f} LSB, hand {hand:.5f} LSB")
    assert t["sigma_lsb"] == pytest.approx(hand, rel=1e-9)
    assert t["sigma_lsb"] == pytest.approx(0.1589, abs=1e-4)
    # one unit moved has sqrt(31) less
    one = sizing.dac_step_terms(KIT, "sg13_hv_pmos", 4.0, 4.0, 1, 25.33)
    assert t["sigma_lsb"] / one["sigma_lsb"] == pytest.approx(math.sqrt(31))


@pytest.mark.parametrize("units", [0, -1, 1.5, True, "31"])
def test_dac_step_refuses_bad_unit_counts(units):
    with pytest.raises(EscraError):
        sizing.dac_step_terms(KIT, "sg13_hv_pmos", 4.0, 4.0, units, 25.33)


def test_dac_hand_needs_gm_over_id_and_no_sides(capsys):
    dac = os.path.join(ROOT, "cells", "trim_dac.toml")
    assert sizing.main(["hand", dac]) == 2
    assert "needs --gm-over-id" in capsys.readouterr().err
    assert sizing.main(["hand", dac, "--gm-over-id", "25.33", "--between", "B/A"]) == 2
    assert sizing.main(["hand", dac, "--gm-over-id", "25.33"]) == 0
    assert "hand sigma 0.1590 LSB of the MSB step" in capsys.readouterr().out
