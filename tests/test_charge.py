"""Switch charge injection: hand figure and compare"""
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from escra.errors import EscraError  # noqa: E402
from escra.figures import charge  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
KIT_MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")
CASES = os.path.join(ROOT, "tests", "cases")
NOLOV = os.path.join(CASES, "charge_models_nolov")
RST = os.path.join(CASES, "charge_cells", "sw_rst.toml")       # sg13_hv_pmos 1u/0.5u
SAMP = os.path.join(CASES, "charge_cells", "sw_samp.toml")     # sg13_hv_nmos 1u/0.45u

PMOS_POINT = ["--node", "2.8", "--gate-on", "0", "--gate-off", "3.3"]
NMOS_POINT = ["--node", "1.6", "--gate-on", "3.3", "--gate-off", "0"]
# V_T of sw_rst at its point, from the kit's op (vth 0.865199 V)
PMOS_VT = "0.8652"


def cli(*args):
    return subprocess.run([sys.executable, "-m", "escra.figures.charge", *args], cwd=ROOT,
                          capture_output=True, text=True)


def figures(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", text, re.M)}


def run(capsys, *args):
    rc = charge.main([str(a) for a in args])
    out = capsys.readouterr()
    return rc, out.out, out.err


# ---- the hand figure -----------------------------------------------------------

@pytest.fixture(scope="module")
def nmos_run():
    """The suite's one ngspice run: sw_samp's hand figure with the kit's own V_T."""
    assert os.path.isdir(KIT), f"no kit at {KIT}"
    proc = cli("hand", SAMP, *NMOS_POINT)
    print(proc.stdout)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return figures(proc.stdout)


def test_nmos_hand_figure(nmos_run):
    """sg13_hv_nmos 1u/0.45u, node 1.6 V, bulk 0, gate 3.3 V falling to 0, tt, 27 degC.

    eps_ox = 3.9 * 8.8542e-12 = 3.4531e-11 F/m
    C_ox   = eps_ox / TOXO 7.4256 nm          = 4.6503 fF/um^2
    C_ov   = eps_ox / TOXOVO 7.4256 nm * LOV 63.866 nm = 0.29700 fF/um
    V_T    = 0.9058 V (op, V_SB 1.6 V)
    V_ov   = 3.3 - 1.6 - 0.9058 = 0.7942 V
    Q_ch   = 1 * 0.45 * 4.6503 * 0.7942 = 1.6620 fC, half 0.8310 fC
    swing  = 1.6 + 0.9058 - 0 = 2.5058 V, Q_ov = 0.29700 * 2.5058 = 0.7442 fC
    total  = -(0.8310 + 0.7442) = -1.5752 fC, electrons onto the node
    """
    f = nmos_run
    assert f["vt_v"] == pytest.approx(0.9058, abs=0.002)
    assert f["cox_ff_per_um2"] == pytest.approx(4.6503, rel=1e-4)
    assert f["cov_ff_per_um"] == pytest.approx(0.29700, rel=1e-4)
    assert f["q_half_fc"] == pytest.approx(-0.8310, abs=0.003)
    assert f["q_overlap_fc"] == pytest.approx(-0.7442, abs=0.003)
    assert f["q_total_fc"] == pytest.approx(-1.5752, abs=0.005)


def test_pmos_hand_figure(capsys):
    """sg13_hv_pmos 1u/0.5u, node 2.8 V, bulk 3.3 V, gate 0 rising to 3.3 V, tt, |V_T| 0.8652 V.

    C_ox   = 3.4531e-11 / TOXO 6.945 nm       = 4.9721 fF/um^2
    C_ov   = 4.9721e-3 * LOV 34.71 nm          = 0.17258 fF/um
    V_ov   = 2.8 - 0.8652 - 0 = 1.9348 V
    Q_ch   = 1 * 0.5 * 4.9721 * 1.9348 = 4.8100 fC, half 2.4050 fC
    swing  = 3.3 - (2.8 - 0.8652) = 1.3652 V, Q_ov = 0.17258 * 1.3652 = 0.2356 fC
    total  = +(2.4050 + 0.2356) = +2.6406 fC, holes onto the node
    """
    rc, out, err = run(capsys, "hand", RST, *PMOS_POINT, "--vt", PMOS_VT)
    print(out)
    assert rc == 0, err
    f = figures(out)
    assert f["cox_ff_per_um2"] == pytest.approx(4.9721, rel=1e-4)
    assert f["cov_ff_per_um"] == pytest.approx(0.17258, rel=1e-4)
    assert f["q_channel_fc"] == pytest.approx(4.8100, abs=0.002)
    assert f["q_half_fc"] == pytest.approx(2.4050, abs=0.001)
    assert f["q_overlap_fc"] == pytest.approx(0.2356, abs=0.001)
    assert f["q_total_fc"] == pytest.approx(2.6406, abs=0.002)
    assert "q_total_fc = +2.6406" in out


def test_kit_cards_read():
    n = charge.oxide(KIT_MODELS, "sg13_hv_nmos", "tt")
    assert n["params"]["toxo"]["value"] == pytest.approx(7.4256e-9, rel=1e-12)
    assert n["params"]["lov"]["value"] == pytest.approx(6.3866e-8, rel=1e-12)
    assert n["overlap"] == ("toxovo", "lov")
    # ss thickens both oxides by 4 %
    ss = charge.oxide(KIT_MODELS, "sg13_hv_nmos", "ss_hot")
    assert ss["section"] == "mos_ss"
    assert ss["cox"] == pytest.approx(n["cox"] / 1.04, rel=1e-12)
    assert ss["cov"] == pytest.approx(n["cov"] / 1.04, rel=1e-12)


@pytest.mark.parametrize("device,gate_on,gate_off,says", [
    ("sg13_hv_nmos", 2.4, 0.0, "leaves the switch off"),
    ("sg13_hv_nmos", 3.3, 2.6, "never vanishes"),
    ("sg13_hv_pmos", 2.0, 3.3, "leaves the switch off"),
    ("sg13_hv_pmos", 0.0, 1.8, "never vanishes"),
])
def test_switch_that_does_not_open_fails(device, gate_on, gate_off, says):
    node = 1.6 if device == "sg13_hv_nmos" else 2.8
    with pytest.raises(EscraError) as err:
        charge.injection(device, 1.0, 0.5, 4.6, 0.3, 0.9, node, gate_on, gate_off)
    assert says in str(err.value)


def test_terms_scale():
    base = charge.injection("sg13_hv_nmos", 1.0, 0.45, 4.6503, 0.297, 0.9058, 1.6, 3.3, 0.0)
    wide = charge.injection("sg13_hv_nmos", 2.0, 0.45, 4.6503, 0.297, 0.9058, 1.6, 3.3, 0.0)
    assert wide["total"] == pytest.approx(2 * base["total"], rel=1e-12)
    assert base["half"] == pytest.approx(base["channel"] / 2, rel=1e-12)
    assert base["total"] < 0
    pmos = charge.injection("sg13_hv_pmos", 1.0, 0.45, 4.6503, 0.297, 0.9058, 1.7, 0.0, 3.3)
    assert pmos["total"] == pytest.approx(-base["total"], rel=1e-12)


# ---- the model files -------------------------------------------------------------

def models_copy(tmp_path, old=None, new=None, name="sg13g2_moshv_parm.lib"):
    """tmp_path/models: the own model folder, one file edited."""
    target = tmp_path / "models"
    shutil.copytree(NOLOV, target)
    if old is not None:
        path = target / name
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    return str(target)


def test_missing_model_parameter_fails(capsys):
    rc, out, err = run(capsys, "hand", RST, *PMOS_POINT, "--vt", PMOS_VT, "--models", NOLOV)
    assert rc == 2
    assert "lov is missing from model sg13g2_hv_pmos_psp" in err
    assert len(err.strip().splitlines()) == 1
    # the nmos card is whole and reads as the kit's
    rc, out, err = run(capsys, "hand", SAMP, *NMOS_POINT, "--vt", "0.9058", "--models", NOLOV)
    assert rc == 0, err
    kit = charge.oxide(KIT_MODELS, "sg13_hv_nmos", "tt")
    assert figures(out)["cov_ff_per_um"] == pytest.approx(kit["cov"] * 1e9, rel=1e-4)


@pytest.mark.parametrize("name,old,new,says", [
    ("sg13g2_moshv_parm.lib", "epsroxo       =  3.9", "epsroxo       =  3.9x", "is not an expression"),
    ("sg13g2_moshv_parm.lib", "(1-pre_layout)*1e-08", "(1-pre_layot)*1e-08", "which is not defined"),
    ("sg13g2_moshv_parm.lib", "+ toxovo ", "+ toxovo = ", "does not parse"),
    ("cornerMOShv.lib", "sg13g2_hv_nmos_toxo   = 1.0000", "sg13g2_hv_nmos_toxo   = 1.0q", "is not a number"),
    ("cornerMOShv.lib", ".ENDL mos_tt", "* no end", "has no .ENDL"),
    ("sg13g2_moshv_mod.lib", "pre_layout=1\n.include sg13g2_moshv_parm.lib\nNsg13_hv_nmos",
     "pre_layout=x\n.include sg13g2_moshv_parm.lib\nNsg13_hv_nmos", "pre_layout = 'x'"),
    ("sg13g2_moshv_mod.lib", "b sg13g2_hv_nmos_psp", "b sg13g2_hv_nmos_psp_rf", "does not instantiate"),
])
def test_garbled_model_fails(tmp_path, name, old, new, says):
    models = models_copy(tmp_path, old, new, name)
    with pytest.raises(EscraError) as err:
        charge.oxide(models, "sg13_hv_nmos", "tt")
    assert says in str(err.value)


@pytest.mark.parametrize("name", ["cornerMOShv.lib", "sg13g2_moshv_mod.lib", "sg13g2_moshv_parm.lib"])
def test_missing_model_file_fails(tmp_path, capsys, name):
    models = models_copy(tmp_path)
    os.remove(os.path.join(models, name))
    rc, out, err = run(capsys, "hand", SAMP, *NMOS_POINT, "--vt", "0.9", "--models", models)
    assert rc == 2
    assert f"{name} is missing" in err


def test_unknown_corner_fails(capsys):
    rc, out, err = run(capsys, "hand", SAMP, *NMOS_POINT, "--vt", "0.9", "--corner", "xx")
    assert rc == 2 and "no section mos_xx" in err


def test_asymmetric_card_reads_the_drain_side(tmp_path):
    models = models_copy(tmp_path, "swjunasym     =  0.0", "swjunasym     =  1.0")
    with open(os.path.join(models, "sg13g2_moshv_parm.lib")) as fh:
        text = fh.read().replace("lovd          =  0.0", "lovd          =  3e-08", 1)
    with open(os.path.join(models, "sg13g2_moshv_parm.lib"), "w") as fh:
        fh.write(text)
    ox = charge.oxide(models, "sg13_hv_nmos", "tt")
    assert ox["overlap"] == ("toxovdo", "lovd")
    assert ox["cov"] * 1e9 == pytest.approx(3.9 * 8.8541878128e-12 / 2e-9 * 3e-8 * 1e9, rel=1e-12)


def test_wrong_kit_fails(tmp_path, capsys):
    nokit = tmp_path / "nokit"
    nokit.symlink_to(KIT)           # the whole kit, under another name
    rc, out, err = run(capsys, "hand", SAMP, *NMOS_POINT, "--vt", "0.9", "--kit", str(nokit))
    assert rc == 2
    assert "nokit" in err and "is not an ihp-sg13g2 kit" in err


@pytest.mark.parametrize("old,new,says", [
    ('primitive = "switch"', 'primitive = "pair"', "primitive"),
    ('type = "sg13_hv_nmos"', 'type = "sg13_lv_nmos"', "device.type"),
    ('w = "1u"', 'w = "0.1u"', "below the PCell minimum"),
    ('name = "sw_samp"', 'name = "sw_other"', "names the cell"),
])
def test_bad_description_fails(tmp_path, capsys, old, new, says):
    with open(SAMP) as fh:
        text = fh.read()
    bad = tmp_path / "sw_samp.toml"
    bad.write_text(text.replace(old, new))
    rc, out, err = run(capsys, "hand", str(bad), *NMOS_POINT, "--vt", "0.9")
    assert rc == 2 and says in err


# ---- compare -------------------------------------------------------------------

FIGURE = "rst_q_nodummy_fc"


def pmos_hand():
    ox = charge.oxide(KIT_MODELS, "sg13_hv_pmos", "tt")
    return charge.injection("sg13_hv_pmos", 1.0, 0.5, ox["cox"] * 1e3, ox["cov"] * 1e9, float(PMOS_VT),
                            2.8, 0.0, 3.3)["total"]


def run_log(tmp_path, *printed):
    """tmp_path/run.log: ngspice's chatter around the lines that the bench printed."""
    path = tmp_path / "run.log"
    path.write_text("\n".join([
        "Note: Compatibility modes selected: hs a",
        "Circuit: switch charge injection",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "No. of Data Rows : 2417",
        *printed,
        "",
    ]))
    return str(path)


def line(value, name=FIGURE):
    return f"{name} = {value:.6e}" if isinstance(value, float) else f"{name} = {value}"


def compare(capsys, path, *extra, toml=RST, point=PMOS_POINT, vt=PMOS_VT, figure=FIGURE):
    return run(capsys, "compare", path, toml, "--figure", figure, *point, "--vt", vt, *extra)


@pytest.mark.parametrize("ratio,rc", [
    (1.0, 0),
    (1.349, 0), (1.351, 1),          # measured above the hand figure
    (0.651, 0), (0.649, 1),          # measured below it
    (2.0, 1), (0.5, 1),              # a factor of 2 either way
    (-1.0, 1),                        # the sign swapped
])
def test_compare_limits(tmp_path, capsys, ratio, rc):
    hand = pmos_hand()
    got, out, err = compare(capsys, run_log(tmp_path, line(hand * ratio)), "--tol", "0.35")
    print(out)
    assert got == rc, out + err
    assert ("PASS" if rc == 0 else "FAIL") in out
    assert f"ratio {ratio:.3f}" in out
    assert ("signs differ" in out) == (ratio < 0)


@pytest.mark.parametrize("ratio,ok", [(1.349, True), (1.351, False), (0.651, True), (0.649, False),
                                      (-1.0, False), (2.0, False)])
def test_compare_nmos_figure(ratio, ok):
    hand = -1.5752
    assert charge.compare(hand * ratio, hand, 0.35) == (ok, pytest.approx(ratio))


def test_compare_nmos_through_a_log(tmp_path, capsys):
    path = run_log(tmp_path, line(-1.5752 * 1.2, "samp_q_fc"))
    rc, out, err = compare(capsys, path, toml=SAMP, point=NMOS_POINT, vt="0.9058", figure="samp_q_fc")
    assert rc == 0, out + err
    assert "hand -1.575 fC" in out and "ratio 1.200" in out


def test_compare_takes_the_named_figure(tmp_path, capsys):
    hand = pmos_hand()
    path = run_log(tmp_path, line(hand * 3, "rst_q_fc"), line(hand), line(0.41, "rst_dv_mv"))
    rc, out, err = compare(capsys, path)
    assert rc == 0, out + err
    assert f"{FIGURE} of {path}" in out and "ratio 1.000" in out


@pytest.mark.parametrize("tol", ["0.5", "0.6", "0", "-0.1"])
def test_compare_refuses_a_tolerance_that_passes_a_factor_of_2(tmp_path, capsys, tol):
    rc, out, err = compare(capsys, run_log(tmp_path, line(pmos_hand())), "--tol", tol)
    assert rc == 2 and "factor of 2" in err


@pytest.mark.parametrize("printed,says", [
    (None, "is missing"),
    ([], "the run printed no figure"),
    ([line(2.9, "rst_q_fc")], f"printed no {FIGURE}"),
    ([line("2.352e")], "is not name = number"),
    ([line("1e999")], "is not finite"),
    ([line(2.9), line(2.9)], f"{FIGURE} printed twice"),
])
def test_compare_cannot_run(tmp_path, capsys, printed, says):
    path = run_log(tmp_path, *printed) if printed is not None else str(tmp_path / "run.log")
    rc, out, err = compare(capsys, path)
    assert rc == 2, out + err
    assert says in err
    assert len(err.strip().splitlines()) == 1


def test_compare_from_the_command_line(tmp_path):
    path = run_log(tmp_path, line(2.9))
    proc = cli("compare", path, RST, "--figure", FIGURE, "--corner", "tt", *PMOS_POINT, "--vt", PMOS_VT,
               "--tol", "0.35")
    print(proc.stdout)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert (f"{FIGURE} of {path}: measured +2.9 fC, hand +2.641 fC, ratio 1.098, tolerance 0.35: PASS"
            in proc.stdout)

    # check that a missing log stops on one line
    proc = cli("compare", str(tmp_path / "none.log"), RST, "--figure", FIGURE, *PMOS_POINT, "--vt", PMOS_VT)
    assert proc.returncode == 2
    assert proc.stderr.strip().splitlines() == [
        f"escra: error: cell -: log: the run log {tmp_path / 'none.log'} is missing"]
