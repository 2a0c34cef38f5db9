"""Tests of ESCRA's geometry checks"""

import os
import random
import subprocess
import sys
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
for p in (ROOT, CASES):
    if p not in sys.path:
        sys.path.insert(0, p)

import builtedit                                  # noqa: E402
import pairdraw                                   # noqa: E402
from escra.checks import run_cell                 # noqa: E402
from escra.checks.__main__ import main            # noqa: E402
from escra.kit import Kit                         # noqa: E402


@pytest.fixture(scope="module")
def kit():
    return Kit()


def desc_path(cell):
    return os.path.join(CASES, f"{cell}.toml")


def build(tmp_path, cell, rows=None, **kw):
    """Draw the layout of description `cell`; `rows` are pattern rows as built
    (default the description's own), the drawer's keywords say what else differs."""
    with open(desc_path(cell), "rb") as fh:
        d = tomllib.load(fh)
    ring = d["ring"]
    ring_nets = {k: ring[k] for k in ("ntap", "ptap") if k in ring}
    rows = rows or d["array"]["pattern"].split("/")
    args = dict(dummies=d["array"]["dummies"], device="pmos" if "pmos" in d["device"]["type"] else "nmos",
                ring=ring["type"], ring_nets=ring_nets)
    if d["primitive"] == "mirror":
        rows, kinds, roles = pairdraw.mirror_layout(rows, d["nets"])
        args.update(nets={"dummy": d["nets"]["dummy"]}, kinds=kinds, roles=roles)
    else:
        args.update(nets={k: d["nets"][k] for k in pairdraw.NET_KEYS})
    args.update(kw)
    gds = tmp_path / f"{cell}.gds"
    pairdraw.draw(gds, cell, rows, **args)
    return gds


def check(tmp_path, kit, cell, rows=None, **kw):
    """{check: (status, message)} for a layout drawn with the drawer's keywords."""
    gds = build(tmp_path, cell, rows, **kw)
    return {c: (s, m) for s, c, _, m in run_cell(cell, str(gds), desc_path(cell), kit=kit)}


def cli(args, capsys):
    code = main(args)
    out = capsys.readouterr().out
    return code, [ln for ln in out.splitlines() if ln.strip()]


def pitch_cols(row):
    """Columns (with one dummy in front) of the B units of a row string."""
    return [1 + i for i, c in enumerate(row) if c == "B"]


# ---------------------------------------------------------------- clean cases

@pytest.mark.parametrize("cell", ["cc_pair", "cc_abba", "cc_dum2", "cc_ntap", "cc_nmos",
                                  "mm_bab", "mm_aba", "mm_ccbabcc", "mm_pabba"])
def test_clean_layout_passes_all(tmp_path, kit, cell):
    res = check(tmp_path, kit, cell)
    for name in ("centroid", "dummies", "rings"):
        assert res[name][0] == "PASS", res[name]
    assert "dx = 0 nm, dy = 0 nm" in res["centroid"][1]


@pytest.mark.parametrize("cell,drawn", [("cc_abba", "nmos"), ("cc_nmos", "pmos")])
def test_device_of_the_other_type_fails(tmp_path, kit, cell, drawn):
    """The description's device type, drawn as the other type: no device takes a role."""
    res = check(tmp_path, kit, cell, device=drawn)
    assert res["centroid"][0] == "FAIL", res["centroid"]
    assert "fit no role" in res["centroid"][1]
    assert res["dummies"][0] == "FAIL", res["dummies"]


def test_no_ring_declared_is_not_applicable(tmp_path, kit):
    res = check(tmp_path, kit, "cc_noring")
    assert res["rings"][0] == "N/A"
    assert "no ring declared" in res["rings"][1] and "rings not checked" in res["rings"][1]
    assert res["centroid"][0] == "PASS" and res["dummies"][0] == "PASS"


# ---------------------------------------------------------------- centroid

@pytest.mark.parametrize("dx, want", [(5, "dx = -5 nm"), (-5, "dx = 5 nm")])
def test_centroid_all_b_one_grid_step_off_fails(tmp_path, kit, dx, want):
    """Every B unit one 5 nm step off in x, both directions: offset exactly 5 nm fails."""
    shift = {(0, c): (dx, 0) for c in pitch_cols("ABBA")}
    res = check(tmp_path, kit, "cc_abba", shift=shift)
    assert res["centroid"][0] == "FAIL", res["centroid"]
    assert want in res["centroid"][1]


@pytest.mark.parametrize("dx, dy, status, want", [
    (0, 0, "PASS", "unit A-B dx = 0 nm, dy = 0 nm"),
    (1, 0, "FAIL", "unit A-B dx = -1 nm, dy = 0 nm"),
    (-1, 0, "FAIL", "unit A-B dx = 1 nm, dy = 0 nm"),
    (0, 1, "FAIL", "unit A-B dx = 0 nm, dy = -1 nm"),
    (0, -1, "FAIL", "unit A-B dx = 0 nm, dy = 1 nm"),
])
def test_centroid_every_b_one_database_unit_off(tmp_path, kit, dx, dy, status, want):
    """Every B unit 1 nm off (one database unit, off the grid): just past the limit, so it
    fails in both directions; the exact layout passes."""
    shift = {(0, c): (dx, dy) for c in pitch_cols("ABBA")}
    res = check(tmp_path, kit, "cc_abba", shift=shift)
    assert res["centroid"][0] == status, res["centroid"]
    assert want in res["centroid"][1], res["centroid"]


@pytest.mark.parametrize("dy, want", [(5, "dy = -5 nm"), (-5, "dy = 5 nm")])
def test_centroid_all_b_one_grid_step_off_in_y_fails(tmp_path, kit, dy, want):
    shift = {(0, c): (0, dy) for c in pitch_cols("ABBA")}
    res = check(tmp_path, kit, "cc_abba", shift=shift)
    assert res["centroid"][0] == "FAIL", res["centroid"]
    assert want in res["centroid"][1]


def test_centroid_one_b_unit_two_steps_off_fails(tmp_path, kit):
    """One of the two B units of ABBA 10 nm off: the B centroid moves 5 nm."""
    res = check(tmp_path, kit, "cc_abba", shift={(0, 2): (10, 0)})
    assert res["centroid"][0] == "FAIL", res["centroid"]
    assert "dx = -5 nm" in res["centroid"][1]


def test_centroid_one_b_unit_one_step_off_fails(tmp_path, kit):
    """One of the two B units of ABBA 5 nm off: the B centroid moves 2.5 nm."""
    res = check(tmp_path, kit, "cc_abba", shift={(0, 2): (5, 0)})
    assert res["centroid"][0] == "FAIL", res["centroid"]
    assert "unit A-B dx = -2.50 nm, dy = 0 nm" in res["centroid"][1]
    assert "unit B centroid apart from A's" in res["centroid"][1]


@pytest.mark.parametrize("cell, rows, row_y", [("cc_abba", ["BABA"], "1.000"),
                                               ("cc_pair", ["BABA", "BAAB"], "-2.000")])
def test_centroid_ab_swap_against_the_pattern_fails(tmp_path, kit, cell, rows, row_y):
    """One adjacent pair swapped in the layout only (ABBA built as BABA): the centroids
    move apart, and the row no longer reads as the pattern."""
    res = check(tmp_path, kit, cell, rows=rows)
    assert res["centroid"][0] == "FAIL", res["centroid"]
    assert res["dummies"][0] == "FAIL", res["dummies"]
    assert f"row 1 (gate y = {row_y} um) reads DBABAD, pattern and dummies give DABBAD" in res["dummies"][1]


@pytest.mark.parametrize("cell", ["cc_baba", "cc_baba_baab"])
def test_centroid_ab_swap_in_the_description_fails(tmp_path, kit, cell):
    """The planted fault as signoff applies it: the description swapped too, and the
    layout built from it. Only the centroid check can see it."""
    res = check(tmp_path, kit, cell)
    assert res["centroid"][0] == "FAIL", res["centroid"]
    assert "unit B centroid apart from A's" in res["centroid"][1]
    assert res["dummies"][0] == "PASS", res["dummies"]


@pytest.mark.parametrize("cell, status, want", [
    ("cc_abba", "PASS", "dx = 0 nm, dy = 0 nm"),
    ("cc_baab", "PASS", "dx = 0 nm, dy = 0 nm"),
    ("cc_aabb", "FAIL", "dx = -4000 nm, dy = 0 nm"),     # A left of B
    ("cc_bbaa", "FAIL", "dx = 4000 nm, dy = 0 nm"),      # B left of A
    ("cc_aa_bb", "FAIL", "dx = 0 nm, dy = -3000 nm"),    # A row below B row
    ("cc_bb_aa", "FAIL", "dx = 0 nm, dy = 3000 nm"),     # B row below A row
])
def test_centroid_both_orders(tmp_path, kit, cell, status, want):
    res = check(tmp_path, kit, cell)
    assert res["centroid"][0] == status, res["centroid"]
    assert want in res["centroid"][1], res["centroid"]


def test_centroid_unit_with_unlabelled_gate_fails_on_count(tmp_path, kit):
    res = check(tmp_path, kit, "cc_abba", unit_nets={(0, 1): {"g": "floating"}})
    assert res["centroid"][0] == "FAIL", res["centroid"]
    assert "unit A: 1 found, pattern ABBA has 2" in res["centroid"][1]
    assert "1 device(s) fit no role: PMOS gate floating" in res["centroid"][1]


@pytest.fixture(scope="module")
def inpair_gds(tmp_path_factory):
    """ota_inpair as the generator builds it, into a folder of the test's own."""
    out = tmp_path_factory.mktemp("inpair")
    gds = out / "ota_inpair.gds"
    print(f"building ota_inpair into {gds}")
    run = subprocess.run([sys.executable, "-m", "escra", "build", "ota_inpair", "--gds", str(gds), "--no-views"],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return gds


@pytest.mark.parametrize("dx, want", [(0, "unit A-B dx = 0 nm, dy = 0 nm"),
                                      (5, "unit A-B dx = -1.25 nm, dy = 0 nm"),
                                      (10, "unit A-B dx = -2.50 nm, dy = 0 nm")])
def test_centroid_ota_inpair_one_inner_unit_moved(tmp_path, kit, inpair_gds, dx, want):
    """The survivors of a random geometry draw on ota_inpair (ABBA/BAAB, 4 units a side):
    one inner unit moved 5 nm or 10 nm in x moves the B centroid 1.25 nm or 2.5 nm."""
    gds = tmp_path / "ota_inpair.gds"
    builtedit.moved_unit(inpair_gds, gds, "ota_inpair", dx)
    desc = os.path.join(ROOT, "cells", "ota_inpair.toml")
    res = {c: (st, m) for st, c, _, m in run_cell("ota_inpair", str(gds), desc, only=("centroid",), kit=kit)}
    assert res["centroid"][0] == ("PASS" if dx == 0 else "FAIL"), res["centroid"]
    assert want in res["centroid"][1], res["centroid"]


@pytest.mark.parametrize("cell, move, status, want", [
    ("mm_bab", None, "PASS", "unit A-B dx = 0 nm, dy = 0 nm, cascode A-B dx = 0 nm, dy = 0 nm"),
    ("mm_bab", (0, 2), "FAIL", "unit A-B dx = 5 nm, dy = 0 nm"),          # the one A
    ("mm_bab", (0, 1), "FAIL", "unit A-B dx = -2.50 nm, dy = 0 nm"),      # one of two B
    ("mm_aba", None, "PASS", "unit A-B dx = 0 nm, dy = 0 nm, cascode A-B dx = 0 nm, dy = 0 nm"),
    ("mm_aba", (1, 1), "FAIL", "cascode A-B dx = 2.50 nm, dy = 0 nm"),    # one of two A
    ("mm_aba", (1, 2), "FAIL", "cascode A-B dx = -5 nm, dy = 0 nm"),      # the one B
])
def test_centroid_unequal_counts_both_orders(tmp_path, kit, cell, move, status, want):
    """A 1 unit against B 2 units, and A 2 against B 1: exact passes, one unit moved one
    5 nm step fails, whichever side has more units."""
    shift = {move: (5, 0)} if move else None
    res = check(tmp_path, kit, cell, shift=shift)
    assert res["centroid"][0] == status, res["centroid"]
    assert want in res["centroid"][1], res["centroid"]
    assert res["dummies"][0] == "PASS", res["dummies"]


def test_centroid_three_sides_only_c_off_fails(tmp_path, kit):
    """CCBABCC (A 1, B 2, C 4): the outermost cascode C moved 5 nm; C alone is apart."""
    res = check(tmp_path, kit, "mm_ccbabcc", shift={(1, 7): (5, 0)})
    status, msg = res["centroid"]
    assert status == "FAIL", msg
    assert ("unit A-B dx = 0 nm, dy = 0 nm, unit A-C dx = 0 nm, dy = 0 nm, "
            "cascode A-B dx = 0 nm, dy = 0 nm, cascode A-C dx = -1.25 nm, dy = 0 nm") in msg
    assert msg.endswith("; cascode C centroid apart from A's"), msg


def test_centroid_three_sides_exact_passes(tmp_path, kit):
    res = check(tmp_path, kit, "mm_ccbabcc")
    assert res["centroid"][0] == "PASS", res["centroid"]
    assert "units 1 A, 2 B, 4 C; cascodes 1 A, 2 B, 4 C" in res["centroid"][1]


def test_centroid_letter_missing_fails(tmp_path, kit):
    """The A of CCBABCC built as a C: no A left to compare with, and C one too many."""
    res = check(tmp_path, kit, "mm_ccbabcc", rows=["CCBCBCC"])
    status, msg = res["centroid"]
    assert status == "FAIL", msg
    assert "unit A: 0 found, pattern CCBABCC has 1" in msg
    assert "unit C: 5 found, pattern CCBABCC has 4" in msg
    assert "no unit A found: no centroid to compare the other sides with" in msg
    assert "no cascode A found" in msg


def test_centroid_side_missing_fails(tmp_path, kit):
    """Both B units of ABBA on no role's nets: B is missing, not merely off centre."""
    res = check(tmp_path, kit, "cc_abba", unit_nets={(0, 2): {"g": "floating"}, (0, 3): {"g": "floating"}})
    status, msg = res["centroid"]
    assert status == "FAIL", msg
    assert "unit B: 0 found, pattern ABBA has 2" in msg
    assert "none measured" in msg


@pytest.mark.parametrize("cell, where, nets, want", [
    ("cc_abba", (0, 1), {"d": "dn"}, "unit A: 1 found"),         # A unit on B's drain
    ("mm_bab", (0, 1), {"d": "outb"}, "unit B: 1 found"),        # B unit on its cascode's drain
    ("mm_bab", (1, 2), {"s": "nb"}, "cascode A: 0 found"),       # A cascode on B's mid
])
def test_role_mismatch_is_unknown_and_fails(tmp_path, kit, cell, where, nets, want):
    """A device whose gate is its side's but whose source/drain nets are not: '?'."""
    res = check(tmp_path, kit, cell, unit_nets={where: nets})
    assert res["centroid"][0] == "FAIL", res["centroid"]
    assert want in res["centroid"][1], res["centroid"]
    assert "1 device(s) fit no role" in res["centroid"][1]
    assert res["dummies"][0] == "FAIL", res["dummies"]
    row = res["dummies"][1].split("rows as built, bottom first: ")[1].split(" (D off")[0]
    assert row.split(" / ")[where[0]].count("?") == 1, res["dummies"]


# ---------------------------------------------------------------- dummies

@pytest.mark.parametrize("col", [0, 5], ids=["left", "right"])
def test_dummies_missing_at_one_end_fails(tmp_path, kit, col):
    res = check(tmp_path, kit, "cc_abba", omit={(0, col)})
    assert res["dummies"][0] == "FAIL", res["dummies"]
    end = "left" if col == 0 else "right"
    assert f"{end} end" in res["dummies"][1]


@pytest.mark.parametrize("col", [0, 5], ids=["left", "right"])
def test_dummies_missing_in_second_row_fails(tmp_path, kit, col):
    """The pattern's second row is the upper one, as ESCRA builds it: row 2, bottom first."""
    res = check(tmp_path, kit, "cc_pair", omit={(1, col)})
    assert res["dummies"][0] == "FAIL", res["dummies"]
    assert "row 2 (gate y = 1.000 um)" in res["dummies"][1]
    assert "row 1" not in res["dummies"][1]


@pytest.mark.parametrize("col", [0, 4], ids=["left", "right"])
def test_dummies_missing_at_one_end_of_the_cascode_row_fails(tmp_path, kit, col):
    """A mirror's unit row with its cascode row above: the cascode row lacks one dummy."""
    res = check(tmp_path, kit, "mm_bab", omit={(1, col)})
    status, msg = res["dummies"]
    assert status == "FAIL", msg
    end = "left" if col == 0 else "right"
    assert "row 2 (gate y = 1.000 um) reads cascode " in msg, msg
    assert f"row 2 (gate y = 1.000 um) {end} end" in msg, msg
    assert "row 1" not in msg, msg


def test_dummies_mirror_rows_as_built_pass(tmp_path, kit):
    res = check(tmp_path, kit, "mm_ccbabcc")
    assert res["dummies"] == ("PASS", "rows as built, bottom first: unit DCCBABCCD / cascode DCCBABCCD "
                                      "(D off, letters by role, ? other): 1 off device(s) on vss at each end "
                                      "of 2 row(s)"), res["dummies"]


def test_dummies_cascode_and_unit_rows_swapped_fails(tmp_path, kit):
    """The unit row drawn above its cascode row: the rows read in the wrong order."""
    res = check(tmp_path, kit, "mm_bab", kinds=["cascode", "unit"])
    status, msg = res["dummies"]
    assert status == "FAIL", msg
    assert "row 1 (gate y = -2.000 um) reads cascode DBABD, pattern and dummies give unit DBABD" in msg, msg


def test_dummy_gate_on_signal_net_fails(tmp_path, kit):
    res = check(tmp_path, kit, "cc_abba", unit_nets={(0, 0): {"g": "inp"}})
    assert res["dummies"][0] == "FAIL", res["dummies"]
    assert "left end" in res["dummies"][1]
    assert res["centroid"][0] == "FAIL"          # a fifth A unit


def test_dummy_drain_on_signal_net_fails(tmp_path, kit):
    res = check(tmp_path, kit, "cc_abba", unit_nets={(0, 5): {"d": "dp"}})
    assert res["dummies"][0] == "FAIL", res["dummies"]
    assert "right end" in res["dummies"][1]


def test_dummies_two_at_each_end_where_one_is_declared_fails(tmp_path, kit):
    res = check(tmp_path, kit, "cc_abba", extra_dummies=1)
    assert res["dummies"][0] == "FAIL", res["dummies"]
    assert "next inside" in res["dummies"][1]


def test_dummies_one_at_each_end_where_two_are_declared_fails(tmp_path, kit):
    res = check(tmp_path, kit, "cc_dum2", dummies=1)
    assert res["dummies"][0] == "FAIL", res["dummies"]


def test_dummies_unit_off_the_row_line_fails(tmp_path, kit):
    """One unit 5 nm off in y forms a row of its own."""
    res = check(tmp_path, kit, "cc_abba", shift={(0, 2): (0, 5)})
    assert res["dummies"][0] == "FAIL", res["dummies"]
    assert "2 rows found" in res["dummies"][1]


# ---------------------------------------------------------------- rings

@pytest.mark.parametrize("kind", ["ntap", "ptap"])
def test_ring_gap_in_diffusion_fails(tmp_path, kit, kind):
    res = check(tmp_path, kit, "cc_pair", ring_faults={kind: {"diff_gap"}})
    assert res["rings"][0] == "FAIL", res["rings"]
    assert f"{kind} ring diffusion is open (no hole)" in res["rings"][1]
    assert "Metal1" not in res["rings"][1]          # the Metal1 loop runs on over the gap


@pytest.mark.parametrize("kind", ["ntap", "ptap"])
def test_ring_gap_in_metal1_only_fails(tmp_path, kit, kind):
    res = check(tmp_path, kit, "cc_pair", ring_faults={kind: {"m1_gap"}})
    assert res["rings"][0] == "FAIL", res["rings"]
    assert f"{kind} ring Metal1 is open (no hole)" in res["rings"][1]
    assert "diffusion is" not in res["rings"][1]


@pytest.mark.parametrize("kind", ["ntap", "ptap"])
def test_ring_side_removed_fails(tmp_path, kit, kind):
    """The planted ring fault: one side of the ring taken away."""
    res = check(tmp_path, kit, "cc_pair", ring_faults={kind: {"no_side"}})
    assert res["rings"][0] == "FAIL", res["rings"]
    assert f"{kind} ring diffusion is open" in res["rings"][1]


def test_ring_without_cont_on_one_side_fails(tmp_path, kit):
    res = check(tmp_path, kit, "cc_pair", ring_faults={"ptap": {"no_cont_side"}})
    assert res["rings"][0] == "FAIL", res["rings"]
    assert "ptap ring has no Cont joining diffusion and Metal1 on its right side" in res["rings"][1]


@pytest.mark.parametrize("cell, kind", [("cc_pair", "ntap"), ("cc_pair", "ptap"), ("cc_nmos", "ptap")])
def test_untied_ring_fails(tmp_path, kit, cell, kind):
    res = check(tmp_path, kit, cell, ring_faults={kind: {"untied"}})
    assert res["rings"][0] == "FAIL", res["rings"]
    assert f"{kind} ring is untied" in res["rings"][1]
    assert "reaches no label" in res["rings"][1]


def test_ring_tied_to_another_net_fails(tmp_path, kit):
    res = check(tmp_path, kit, "cc_pair", ring_faults={"ptap": {"wrong_net"}})
    assert res["rings"][0] == "FAIL", res["rings"]
    assert "ptap ring is untied: no label vss (its net reaches wrong_vss)" in res["rings"][1]


def test_ring_net_shorted_to_another_label_fails(tmp_path, kit):
    res = check(tmp_path, kit, "cc_pair", ring_faults={"ntap": {"extra_label"}})
    assert res["rings"][0] == "FAIL", res["rings"]
    assert "ntap ring net reaches cs and also other" in res["rings"][1]


def test_ntap_ring_on_a_well_apart_from_the_devices_fails(tmp_path, kit):
    """The ring's NWell is a band under it only; the units' wells do not reach it."""
    res = check(tmp_path, kit, "cc_pair", well="ring_band")
    assert res["rings"][0] == "FAIL", res["rings"]
    assert "12 PMOS gates sit outside the NWell the ntap ring ties" in res["rings"][1]
    assert "hole" not in res["rings"][1]


@pytest.mark.parametrize("kind", ["ntap", "ptap"])
def test_double_ring_missing_one_ring_fails(tmp_path, kit, kind):
    res = check(tmp_path, kit, "cc_pair", ring_faults={kind: {"absent"}})
    assert res["rings"][0] == "FAIL", res["rings"]
    assert f"declared {kind} ring not found" in res["rings"][1]


def test_ring_with_a_device_outside_fails(tmp_path, kit):
    res = check(tmp_path, kit, "cc_pair", extra_outside=True)
    assert res["rings"][0] == "FAIL", res["rings"]
    assert "1 of 13 MOS gates lie outside the ntap ring's hole" in res["rings"][1]
    assert "1 PMOS gates sit outside the NWell the ntap ring ties" in res["rings"][1]
    assert "outside the ptap ring's hole" in res["rings"][1]


def test_declared_double_but_drawn_none_fails(tmp_path, kit):
    res = check(tmp_path, kit, "cc_pair", ring="none")
    assert res["rings"][0] == "FAIL"
    assert "declared ntap ring not found" in res["rings"][1]
    assert "declared ptap ring not found" in res["rings"][1]


# ---------------------------------------------------------------- command line

def test_cli_clean_exits_0(tmp_path, capsys):
    build(tmp_path, "cc_pair")
    code, lines = cli(["cc_pair", "--gds", str(tmp_path / "{cell}.gds"), "--desc", CASES + "/{cell}.toml"], capsys)
    assert code == 0, lines
    assert [ln.split()[:3] for ln in lines] == [["PASS", "centroid", "cc_pair:"], ["PASS", "dummies", "cc_pair:"],
                                                ["PASS", "rings", "cc_pair:"]]


def test_cli_only_and_na_exit_0(tmp_path, capsys):
    build(tmp_path, "cc_noring")
    code, lines = cli(["cc_noring", "--gds", str(tmp_path / "{cell}.gds"), "--desc", CASES + "/{cell}.toml",
                       "--only", "rings"], capsys)
    assert code == 0, lines
    assert len(lines) == 1 and lines[0].startswith("N/A rings cc_noring: ")


def test_cli_failed_check_exits_1(tmp_path, capsys):
    build(tmp_path, "cc_abba", rows=["BABA"])
    code, lines = cli(["cc_abba", "--gds", str(tmp_path / "{cell}.gds"), "--desc", CASES + "/{cell}.toml"], capsys)
    assert code == 1
    assert lines[0].startswith("FAIL centroid cc_abba: ")


def test_cli_one_good_one_bad_cell_exits_1(tmp_path, capsys):
    build(tmp_path, "cc_pair")
    code, lines = cli(["cc_pair", "cc_abba", "--gds", str(tmp_path / "{cell}.gds"),
                       "--desc", CASES + "/{cell}.toml"], capsys)
    assert code == 1
    assert sum(ln.startswith("PASS") for ln in lines) == 3
    assert sum(ln.startswith("FAIL") and "cc_abba" in ln and "no GDS" in ln for ln in lines) == 3


def _garbled(path):
    rnd = random.Random(20240611)
    path.write_bytes(bytes(rnd.randrange(256) for _ in range(4096)))


def _truncated(path):
    tmp = path.parent / "full.gds"
    pairdraw.draw(tmp, "cc_pair", ["ABBA", "BAAB"])
    data = tmp.read_bytes()
    path.write_bytes(data[: len(data) // 2])


@pytest.mark.parametrize("case", ["missing_gds", "garbled_gds", "truncated_gds", "other_top", "not_top",
                                  "unknown_cell", "garbled_desc", "refused_desc", "refused_mirror_desc",
                                  "unknown_check"])
def test_cli_cannot_run_fails_with_exit_1(tmp_path, capsys, case):
    cell = "cc_pair"
    gds = tmp_path / "cc_pair.gds"
    args = None
    if case == "missing_gds":
        pass
    elif case == "garbled_gds":
        _garbled(gds)
    elif case == "truncated_gds":
        _truncated(gds)
    elif case == "other_top":
        pairdraw.draw(gds, cell, ["ABBA", "BAAB"], top_name="something_else")
    elif case == "not_top":
        import klayout.db as db
        pairdraw.draw(tmp_path / "inner.gds", cell, ["ABBA", "BAAB"])
        ly = db.Layout()
        ly.read(str(tmp_path / "inner.gds"))
        wrap = ly.create_cell("wrapper")
        wrap.insert(db.CellInstArray(ly.cell(cell).cell_index(), db.Trans()))
        ly.write(str(gds))
    elif case == "unknown_cell":
        cell = "cc_nosuchcell"
        pairdraw.draw(tmp_path / "cc_nosuchcell.gds", cell, ["ABBA", "BAAB"])
    elif case in ("garbled_desc", "refused_desc", "refused_mirror_desc"):
        cell = {"garbled_desc": "cc_garbled", "refused_desc": "cc_refused", "refused_mirror_desc": "mm_refused"}[case]
        pairdraw.draw(tmp_path / f"{cell}.gds", cell, ["ABBA", "BAAB"])
    elif case == "unknown_check":
        pairdraw.draw(gds, cell, ["ABBA", "BAAB"])
        args = [cell, "--gds", str(gds), "--desc", desc_path(cell), "--only", "centroid,nosuchcheck"]
    args = args or [cell, "--gds", str(tmp_path / "{cell}.gds"), "--desc", CASES + "/{cell}.toml"]
    code, lines = cli(args, capsys)
    assert code == 1, lines
    assert lines, "no line printed"
    for ln in lines:
        assert ln.startswith("FAIL "), ln
        assert cell in ln, ln
    if case != "unknown_check":
        assert len(lines) == 3, lines
        assert all("cannot run" in ln for ln in lines), lines


def test_cli_as_a_module_in_a_subprocess(tmp_path):
    """`python -m escra.checks` from the repository root: a pass and a missing GDS."""
    build(tmp_path, "cc_abba")
    env = dict(os.environ)
    run = subprocess.run([sys.executable, "-m", "escra.checks", "cc_abba", "cc_baab",
                          "--gds", str(tmp_path / "{cell}.gds"), "--desc", "tests/cases/{cell}.toml"],
                         cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    lines = run.stdout.splitlines()
    assert run.returncode == 1, run.stdout + run.stderr
    assert [ln.split()[0] for ln in lines] == ["PASS"] * 3 + ["FAIL"] * 3, lines
    assert all("cc_baab" in ln and "no GDS" in ln for ln in lines[3:]), lines


@pytest.mark.parametrize("case", ["nokit", "no_pdk_root", "no_klayout"])
def test_cli_without_kit_or_klayout_fails(tmp_path, case):
    """A kit that is not there (the made-up `nokit`), PDK_ROOT unset, or klayout.db not
    importable: every check is a FAIL line and the exit is 1."""
    build(tmp_path, "cc_abba")
    env = dict(os.environ)
    if case == "nokit":
        env["PDK_ROOT"] = str(tmp_path / "nokit")
    elif case == "no_pdk_root":
        env.pop("PDK_ROOT", None)
    else:
        fake = tmp_path / "hide" / "klayout"
        fake.mkdir(parents=True)
        (fake / "__init__.py").write_text("raise ImportError('klayout hidden by the test')\n")
        env["PYTHONPATH"] = str(tmp_path / "hide")
    run = subprocess.run([sys.executable, "-m", "escra.checks", "cc_abba",
                          "--gds", str(tmp_path / "{cell}.gds"), "--desc", "tests/cases/{cell}.toml"],
                         cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    lines = run.stdout.splitlines()
    assert run.returncode == 1, run.stdout + run.stderr
    assert len(lines) == 3 and all(ln.startswith("FAIL ") and "cc_abba: cannot run" in ln for ln in lines), lines
    if case == "no_klayout":
        assert "klayout.db not importable" in lines[0]
    else:
        assert "kit:" in lines[0]
