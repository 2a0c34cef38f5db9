"""MIM array hand capacitance and compares"""
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from escra.errors import EscraError  # noqa: E402
from escra.figures import capacitance  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
KIT_MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")
CASES = os.path.join(ROOT, "tests", "cases")
CELL = "capacitance_aba"
DESC = os.path.join(CASES, f"{CELL}.toml")
NOCJSW = os.path.join(CASES, "capacitance_models_nocjsw")
LIMITS = os.path.join(ROOT, "signoff", "escra.limits.toml")

# Hand figures of capacitance_aba, pattern ABA/ABA, unit w = 6u, l = 5u:
#   one plate  area 6 * 5 = 30 um^2, perimeter 2 * (6 + 5) = 22 um
#   A, 4 plates  120 um^2, 88 um, 120 * 1.5 + 88 * 0.04 = 183.52 fF
#   B, 2 plates   60 um^2, 44 um,  60 * 1.5 + 44 * 0.04 =  91.76 fF
#   unit sigma 1 % / sqrt(30) = 0.18257 %
#   sigma/mean of n equal plates is the unit's over sqrt(n):
#   A 0.0018257 / 2 = 0.00091287, B 0.0018257 / sqrt(2) = 0.0012910
C_A_PF = 0.18352
C_B_PF = 0.09176
SIGMA_A = 0.01 / (30 ** 0.5 * 2)
SIGMA_B = 0.01 / (30 ** 0.5 * 2 ** 0.5)


@pytest.fixture(scope="session")
def gds(tmp_path_factory):
    """capacitance_aba as the KLayout build draws it, once a session."""
    assert os.path.isdir(KIT), f"no kit at {KIT}"
    out = tmp_path_factory.mktemp("capacitance") / f"{CELL}.gds"
    print(f"building {CELL} into {out}")
    proc = subprocess.run([sys.executable, "-m", "escra", "build", CELL, "--cells", CASES,
                           "--gds", str(out), "--no-views"], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return str(out)


def figures(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", text, re.M)}


def run(capsys, *args):
    rc = capacitance.main([str(a) for a in args])
    out = capsys.readouterr()
    return rc, out.out, out.err


def run_log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(f"No. of Data Rows : 1\n{text}\nNote: Simulation executed from .control section\n")
    return str(path)


def values_csv(tmp_path, rows):
    path = tmp_path / "values.csv"
    lines = ["row,where,value,unit,netlist"]
    lines += [f'{row},"{corner}, sigma/mean of 30 samples",{value!r},,layout' for row, corner, value in rows]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def desc_copy(tmp_path, old, new):
    """tmp_path/capacitance_aba.toml: the description with one edit."""
    with open(DESC) as fh:
        text = fh.read()
    assert old in text
    path = tmp_path / f"{CELL}.toml"
    path.write_text(text.replace(old, new, 1))
    return str(path)


def models_copy(tmp_path, name=None, old=None, new=None):
    """tmp_path/models: the kit's three capacitor model files, one edited."""
    target = tmp_path / "models"
    target.mkdir()
    for f in (capacitance.CORNER_LIB, capacitance.MOD_LIB, capacitance.MISMATCH_LIB):
        shutil.copy(os.path.join(KIT_MODELS, f), target / f)
    if name is not None:
        path = target / name
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
    return str(target)


# ---- the hand figures ----------------------------------------------------------

@pytest.fixture(scope="module")
def typ(gds):
    """The hand figures at typ, from the command line as a user runs it."""
    proc = subprocess.run([sys.executable, "-m", "escra.figures.capacitance", "hand", DESC, "--gds", gds],
                          cwd=ROOT, capture_output=True, text=True)
    print(proc.stdout)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert f"capacitance: reading {gds}" in proc.stdout
    return figures(proc.stdout)


def test_plates_as_drawn(typ):
    assert typ["ta_plates"] == 4 and typ["tb_plates"] == 2
    assert typ["ta_area_um2"] == pytest.approx(120.0, rel=1e-9)
    assert typ["ta_perimeter_um"] == pytest.approx(88.0, rel=1e-9)
    assert typ["tb_area_um2"] == pytest.approx(60.0, rel=1e-9)
    assert typ["tb_perimeter_um"] == pytest.approx(44.0, rel=1e-9)


def test_hand_capacitance(typ):
    assert typ["carea_ff_per_um2"] == 1.5
    assert typ["cjsw_ff_per_um"] == 0.04
    assert typ["c_ta_pf"] == pytest.approx(C_A_PF, rel=1e-5)
    assert typ["c_tb_pf"] == pytest.approx(C_B_PF, rel=1e-5)
    assert typ["capacitance_aba_a_hand_pf"] == typ["c_ta_pf"]
    assert typ["capacitance_aba_b_hand_pf"] == typ["c_tb_pf"]


def test_hand_sigma(typ):
    assert typ["mismatch_pct_um"] == 1
    assert typ["ta_unit_sigma_pct"] == pytest.approx(0.18257, rel=1e-4)
    assert typ["ta_sigma_over_mean"] == pytest.approx(SIGMA_A, rel=1e-4)
    assert typ["tb_sigma_over_mean"] == pytest.approx(SIGMA_B, rel=1e-4)


@pytest.mark.parametrize("corner,c_a_pf", [
    ("bcs", 0.120 * 1.35 + 0.00352),    # cap_carea 0.9 * 1.5E-15, CJSW as at typ
    ("wcs", 0.120 * 1.65 + 0.00352),
])
def test_hand_corners(capsys, gds, corner, c_a_pf):
    rc, out, err = run(capsys, "hand", DESC, "--gds", gds, "--corner", corner)
    assert rc == 0, err
    assert f"section cap_{corner}" in out
    assert figures(out)["c_ta_pf"] == pytest.approx(c_a_pf, rel=1e-5)


def test_figures_by_hand():
    numbers = {"carea": 1.5e-15, "cjsw": 40e-18, "mismatch": 0.01}
    f = capacitance.hand_figures([(30.0, 22.0)] * 4, numbers)
    assert f["c_pf"] == pytest.approx(C_A_PF, rel=1e-12)
    assert f["sigma_over_mean"] == pytest.approx(SIGMA_A, rel=1e-12)
    # unequal plates weigh by their capacitance
    g = capacitance.hand_figures([(30.0, 22.0), (120.0, 44.0)], numbers)
    small, large = 30 * 1.5e-15 + 22 * 40e-18, 120 * 1.5e-15 + 44 * 40e-18
    want = ((small * 0.01 / 30 ** 0.5) ** 2 + (large * 0.01 / 120 ** 0.5) ** 2) ** 0.5 / (small + large)
    assert g["sigma_over_mean"] == pytest.approx(want, rel=1e-12)


def test_kit_numbers():
    n = capacitance.kit_numbers(KIT_MODELS, "cap_typ")
    assert n == {"section": "cap_typ", "carea": 1.5e-15, "cjsw": 40e-18, "mismatch": 0.01}
    assert capacitance.area_capacitance(KIT_MODELS, "cap_bcs") == pytest.approx(1.35e-15, rel=1e-12)
    with pytest.raises(EscraError) as err:
        capacitance.area_capacitance(KIT_MODELS, "cap_xx")
    assert "has no section cap_xx" in str(err.value)


# ---- the plates against the description ----------------------------------------

def test_plate_of_no_capacitor_fails(capsys, tmp_path, gds):
    desc = desc_copy(tmp_path, 'top = "tb"', 'top = "tc"')
    rc, out, err = run(capsys, "hand", desc, "--gds", gds)
    assert rc == 2
    assert "2 MIM plate(s)" in err and "fit no capacitor" in err


def test_plate_count_unlike_units_fails(capsys, tmp_path, gds):
    desc = desc_copy(tmp_path, 'pattern = "ABA/ABA"', 'pattern = "ABA/ABA/ABA"')
    with open(desc) as fh:
        text = fh.read().replace("units = 4", "units = 6").replace("units = 2", "units = 3")
    with open(desc, "w") as fh:
        fh.write(text)
    rc, out, err = run(capsys, "hand", desc, "--gds", gds)
    assert rc == 2
    assert "capacitor A has 4 plates" in err and "has 6" in err


def test_missing_gds_fails(capsys, tmp_path):
    rc, out, err = run(capsys, "hand", DESC, "--gds", tmp_path / "none.gds")
    assert rc == 2 and "no GDS at" in err


def test_nokit_fails(capsys, gds):
    rc, out, err = run(capsys, "hand", DESC, "--gds", gds, "--kit", "nokit")
    assert rc == 2
    assert "kit path 'nokit' is not an ihp-sg13g2 kit" in err


# ---- the model files -------------------------------------------------------------

def test_model_without_cjsw_fails(capsys, gds):
    rc, out, err = run(capsys, "hand", DESC, "--gds", gds, "--models", NOCJSW)
    assert rc == 2
    assert "CJSW is missing from model cmim_core" in err
    assert len(err.strip().splitlines()) == 1
    assert not figures(out)


@pytest.mark.parametrize("name", [capacitance.CORNER_LIB, capacitance.MOD_LIB, capacitance.MISMATCH_LIB])
def test_missing_model_file_fails(capsys, tmp_path, gds, name):
    models = models_copy(tmp_path)
    os.remove(os.path.join(models, name))
    rc, out, err = run(capsys, "hand", DESC, "--gds", gds, "--models", models)
    assert rc == 2 and f"{name} is missing" in err


@pytest.mark.parametrize("name,old,new,says", [
    ("cornerCAP.lib", ".param cap_carea = 1.5E-15\n.param cap_cpara  = 1.0\n\n.include capacitors_mod.lib",
     ".param cap_cpara  = 1.0\n\n.include capacitors_mod.lib", "sets no cap_carea"),
    ("cornerCAP.lib", ".param cap_carea = 1.5E-15", ".param cap_carea = 1.5Q-15", "is not an expression"),
    ("cornerCAP.lib", ".LIB cap_typ\n", ".LIB cap_tt\n", "has no section cap_typ"),
    ("capacitors_mod.lib", "CJSW=40E-18", "CJSW=40X", "is not a number"),
    ("capacitors_mod.lib", "CJ=cap_carea", "CJ=1.5E-15", "not cap_carea"),
    ("capacitors_mod_mismatch.lib", "agauss(1, 0.01,", "agauss(1, 0.0x1,", "is not a positive number"),
    ("capacitors_mod_mismatch.lib", "/sqrt(l*w*1e12)", "/sqrt(l*w)", "as the hand figure takes it"),
    ("capacitors_mod_mismatch.lib", ".param mm_ok=1", ".param mm_ok=0", "draws no mismatch"),
])
def test_garbled_model_fails(capsys, tmp_path, gds, name, old, new, says):
    models = models_copy(tmp_path, name, old, new)
    rc, out, err = run(capsys, "hand", DESC, "--gds", gds, "--models", models)
    assert rc == 2
    assert says in err
    assert len(err.strip().splitlines()) == 1


# ---- compare-value ---------------------------------------------------------------

@pytest.mark.parametrize("ratio,rc", [
    (1.0, 0),
    (1.0499, 0), (1.0501, 1),          # measured above the hand figure
    (0.9501, 0), (0.9499, 1),          # measured below it
    (2.0, 1), (0.5, 1),                # a factor of 2 either way
])
def test_compare_value_limits(capsys, tmp_path, gds, ratio, rc):
    log = run_log(tmp_path, f"c_ta_pf = {C_A_PF * ratio:.10e}")
    got, out, err = run(capsys, "compare-value", log, DESC, "--gds", gds, "--figure", "c_ta_pf", "--tol", "0.05")
    assert got == rc, out + err
    verdict = out.strip().splitlines()[-1]
    assert f"ratio {ratio:.4f}" in verdict
    assert verdict.endswith("PASS" if rc == 0 else "FAIL")


def test_compare_value_second_capacitor(capsys, tmp_path, gds):
    log = run_log(tmp_path, f"c_ta_pf = {C_A_PF:.6e}\nc_tb_pf = {C_B_PF * 1.03:.6e}")
    rc, out, err = run(capsys, "compare-value", log, DESC, "--gds", gds, "--figure", "c_tb_pf", "--letter", "B")
    assert rc == 0, err
    assert "ratio 1.0300" in out and "capacitor B, top tb" in out


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_fails_at_widest_tolerance(capsys, tmp_path, gds, factor):
    log = run_log(tmp_path, f"c_ta_pf = {C_A_PF * factor:.6e}")
    rc, out, err = run(capsys, "compare-value", log, DESC, "--gds", gds, "--figure", "c_ta_pf", "--tol", "0.499")
    assert rc == 1


@pytest.mark.parametrize("tol", ["0", "0.5", "-0.1", "2"])
def test_tolerance_out_of_range_fails(capsys, tmp_path, gds, tol):
    log = run_log(tmp_path, f"c_ta_pf = {C_A_PF:.6e}")
    rc, out, err = run(capsys, "compare-value", log, DESC, "--gds", gds, "--figure", "c_ta_pf", "--tol", tol)
    assert rc == 2 and "must lie in (0, 0.5)" in err


@pytest.mark.parametrize("text,says", [
    (None, "is missing"),
    ("c_tb_pf = 0.0917", "printed no c_ta_pf"),
    ("c_ta_pf = 0.18.352", "is not name = number"),
    ("c_ta_pf = 0.18352 pF", "is not c_ta_pf = number"),
    ("c_ta_pf = 0.18352\nc_ta_pf = 0.18352", "printed twice"),
])
def test_bad_run_log_fails(capsys, tmp_path, gds, text, says):
    log = str(tmp_path / "run.log") if text is None else run_log(tmp_path, text)
    rc, out, err = run(capsys, "compare-value", log, DESC, "--gds", gds, "--figure", "c_ta_pf")
    assert rc == 2
    assert says in err
    assert len(err.strip().splitlines()) == 1


# ---- compare-sigma ---------------------------------------------------------------

def sigma_args(values, gds, *more):
    return ("compare-sigma", values, DESC, "--gds", gds, "--row", "aba_sigma", "--limits", LIMITS, *more)


@pytest.mark.parametrize("ratio,rc", [
    (1.0, 0),
    (1.2499, 0), (1.2501, 1),
    (0.7501, 0), (0.7499, 1),
    (2.0, 1), (0.5, 1),
])
def test_compare_sigma_limits(capsys, tmp_path, gds, ratio, rc):
    values = values_csv(tmp_path, [("aba_sigma", "tt", SIGMA_A * ratio), ("aba_sigma", "ss_hot", SIGMA_A)])
    got, out, err = run(capsys, *sigma_args(values, gds, "--corner", "tt", "--tol", "0.25"))
    assert got == rc, out + err
    verdict = out.strip().splitlines()[-1]
    assert f"measured {SIGMA_A * ratio:.5g}" in verdict and f"hand {SIGMA_A:.5g}" in verdict
    assert f"ratio {ratio:.4f}" in verdict
    assert verdict.endswith("PASS" if rc == 0 else "FAIL")


def test_compare_sigma_reads_the_corner(capsys, tmp_path, gds):
    values = values_csv(tmp_path, [("aba_sigma", "tt", SIGMA_A * 2), ("aba_sigma", "ss_hot", SIGMA_A)])
    rc, out, err = run(capsys, *sigma_args(values, gds, "--corner", "ss_hot"))
    assert rc == 0, err
    assert "section cap_wcs" in out
    rc, out, err = run(capsys, *sigma_args(values, gds, "--corner", "sf"))
    assert rc == 2 and "holds no aba_sigma at corner sf" in err
    rc, out, err = run(capsys, *sigma_args(values, gds, "--corner", "xx"))
    assert rc == 2 and "corner 'xx' is not in" in err


def test_compare_sigma_second_capacitor(capsys, tmp_path, gds):
    values = values_csv(tmp_path, [("aba_sigma", "tt", SIGMA_B * 1.1)])
    rc, out, err = run(capsys, *sigma_args(values, gds, "--letter", "B"))
    assert rc == 0, err
    assert "ratio 1.1000" in out


def test_missing_values_file_fails(capsys, tmp_path, gds):
    rc, out, err = run(capsys, *sigma_args(str(tmp_path / "values.csv"), gds))
    assert rc == 2 and "no values file at" in err


def test_missing_row_fails(capsys, tmp_path, gds):
    values = values_csv(tmp_path, [("other_sigma", "tt", SIGMA_A)])
    rc, out, err = run(capsys, *sigma_args(values, gds))
    assert rc == 2 and "holds no row aba_sigma" in err


def test_letter_not_in_pattern_fails(capsys, tmp_path, gds):
    values = values_csv(tmp_path, [("aba_sigma", "tt", SIGMA_A)])
    rc, out, err = run(capsys, *sigma_args(values, gds, "--letter", "C"))
    assert rc == 2 and "--letter C is no capacitor" in err
