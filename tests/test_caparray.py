"""Capacitor arrays and switches: builds, refused descriptions and checks"""

import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from escra_cases import BUILD_CASES, CASES, assert_refused, build, check

GOOD = ["good_cap_shared", "good_cap_rows", "good_cap_single",
        "good_switch_half", "good_switch_half_source", "good_switch_lone", "good_switch_diode"]

REFUSED = [
    ("bad_cap_w_below_min", "device.w"),
    ("bad_cap_w_pad", "device.w"),
    ("bad_cap_units_short", "nets.A.units"),
    ("bad_cap_letter_d", "pattern"),
    ("bad_cap_rows_unlike", "pattern"),
    ("bad_cap_off_centre", "pattern"),
    ("bad_cap_three_split", "pattern"),
    ("bad_cap_ntap_ring", "ring.type"),
    ("bad_cap_ring_net", "ring.ptap"),
    ("bad_cap_no_table_b", "nets.B"),
    ("bad_cap_tops_same", "nets"),
    ("bad_cap_dummy_ring", "dummy_ring"),
    ("bad_cap_mos", "device.type"),
    ("bad_switch_half_w_below_min", "device.w"),
    ("bad_switch_half_w_offgrid", "device.w"),
    ("bad_switch_half_side", "half_dummy.side"),
    ("bad_switch_half_gate_same", "half_dummy.gate"),
    ("bad_switch_drain_is_source", "nets"),
    ("bad_switch_gate_source", "nets.gate"),
    ("bad_switch_diode_half", "nets.gate"),
    ("bad_switch_bars", "ring.bars"),
    ("bad_switch_cap", "device.type"),
]

WORKERS = 4


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    cells = GOOD + [c for c, _ in REFUSED]
    folders = {cell: tmp_path_factory.mktemp(cell) for cell in cells}
    print(f"building {len(cells)} descriptions, {WORKERS} at a time")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        done = dict(zip(cells, pool.map(lambda c: build(c, folders[c]), cells)))
    return done


def own_desc(cell):
    return os.path.join(BUILD_CASES, "{cell}.toml")


# ---------------------------------------------------------------- capacitor arrays

def test_shared_array_builds_and_checks(builds):
    run = builds["good_cap_shared"]
    assert run.proc.returncode == 0, run.proc.stderr
    proc, res = check("good_cap_shared", run.gds, own_desc("good_cap_shared"))
    assert proc.returncode == 0, proc.stdout
    assert res["centroid"] == ("PASS", "plate-area centroid offsets (must be 0 exactly): A-B dx = 0 nm, "
                                       "dy = 0 nm, A-C dx = 0 nm, dy = 0 nm; plates 4 A, 4 B, 2 C")
    assert "DDDDDDD / DABCBAD / DABCBAD / DDDDDDD" in res["dummies"][1]
    assert "18 dummy units in a full ring, 1 deep" in res["dummies"][1]
    assert res["rings"][0] == "PASS"
    assert "holds all 28 MIM plates" in res["rings"][1] and "tied to vss" in res["rings"][1]


def test_shared_array_schematic_lists_top_plate_first(builds):
    """cap_cmim's first pin (c0) is the top plate; the dummies tie both plates to vss."""
    text = (builds["good_cap_shared"].views / "good_cap_shared.sch").read_text()
    assert "C {sg13g2_pr/cap_cmim.sym}" in text
    assert text.count("model=cap_cmim w=5u l=6u m=1") == 28
    lines = text.splitlines()
    first = next(i for i, ln in enumerate(lines) if "name=CA1 " in ln)
    assert "lab=ca}" in lines[first + 1] and "lab=vss}" in lines[first + 2]


def test_dummy_rows_array_checks(builds):
    run = builds["good_cap_rows"]
    assert run.proc.returncode == 0, run.proc.stderr
    proc, res = check("good_cap_rows", run.gds, own_desc("good_cap_rows"))
    assert proc.returncode == 0, proc.stdout
    assert res["centroid"][0] == "PASS" and "A-B dx = 0 nm, dy = 0 nm" in res["centroid"][1]
    assert "DDD / ABA / ABA / DDD" in res["dummies"][1]
    assert "6 dummy units in rows above and below" in res["dummies"][1]
    assert res["rings"][0] == "N/A"


def test_single_capacitor_centroid_is_not_applicable(builds):
    run = builds["good_cap_single"]
    assert run.proc.returncode == 0, run.proc.stderr
    proc, res = check("good_cap_single", run.gds, own_desc("good_cap_single"))
    assert proc.returncode == 0, proc.stdout
    assert res["centroid"][0] == "N/A"
    assert "one capacitor (4 plates of A), so no centroid to compare" in res["centroid"][1]
    assert res["dummies"][0] == "PASS"


def test_shared_array_against_swapped_description_fails(builds):
    """B and C swapped in the description: the plate counts and rows as built disagree."""
    proc, res = check("good_cap_shared", builds["good_cap_shared"].gds, os.path.join(CASES, "cap_shared_swapped.toml"))
    assert proc.returncode == 1
    assert res["centroid"][0] == "FAIL"
    assert "capacitor B: 4 plates found, pattern ACBCA/ACBCA has 2" in res["centroid"][1]
    assert res["dummies"][0] == "FAIL"
    assert "reads DABCBAD, the pattern with its dummies gives DACBCAD" in res["dummies"][1]


@pytest.mark.parametrize("dx, want", [(5, "A-B dx = -1.25 nm, dy = 0 nm"), (-5, "A-B dx = 1.25 nm, dy = 0 nm")])
def test_one_plate_one_step_off_fails_centroid(builds, tmp_path, dx, want):
    """One of B's four plates moved 5 nm in x, both ways; it keeps its wiring."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(builds["good_cap_shared"].gds))
    top = layout.cell("good_cap_shared")
    plates = [i for i in top.each_inst() if i.cell.name.startswith("cmim")]
    assert len(plates) == 28
    ys = sorted({i.trans.disp.y for i in plates})
    row = sorted((i for i in plates if i.trans.disp.y == ys[1]), key=lambda i: i.trans.disp.x)
    plate = row[2]                        # D A B C B A D: the first B

    print(f"moving the plate at {plate.trans.disp} by {dx} nm")
    plate.transform(db.Trans(dx, 0))
    gds = tmp_path / "good_cap_shared.gds"
    layout.write(str(gds))
    proc, res = check("good_cap_shared", gds, own_desc("good_cap_shared"))
    assert res["centroid"][0] == "FAIL", res["centroid"]
    assert want in res["centroid"][1]
    assert "capacitor B's plate centroid apart from A's" in res["centroid"][1]
    assert "A-C dx = 0 nm, dy = 0 nm" in res["centroid"][1]


def test_plate_without_top_wiring_fits_no_capacitor(builds, tmp_path):
    """A's first plate loses its Vmim: its top plate reaches no label, so it is no capacitor of the pattern."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(builds["good_cap_rows"].gds))
    top = layout.cell("good_cap_rows")
    top.flatten(-1, True)
    vmim = layout.layer(129, 0)
    plates = sorted(db.Region(top.shapes(layout.layer(36, 0))).each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
    target = plates[3].bbox()             # bottom dummy row holds three plates; the fourth is A
    cut = db.Region(top.shapes(vmim)) - db.Region(target)
    top.shapes(vmim).clear()
    top.shapes(vmim).insert(cut)
    gds = tmp_path / "good_cap_rows.gds"
    layout.write(str(gds))
    proc, res = check("good_cap_rows", gds, own_desc("good_cap_rows"))
    assert res["centroid"][0] == "FAIL"
    assert "capacitor A: 3 plates found, pattern ABA/ABA has 4" in res["centroid"][1]
    assert "1 plate(s) fit no capacitor: MIM top unlabelled, bottom vss" in res["centroid"][1]
    assert res["dummies"][0] == "FAIL" and "reads ?BA" in res["dummies"][1]


# ---------------------------------------------------------------- switches

def test_switch_with_half_dummy_builds_and_checks(builds):
    run = builds["good_switch_half"]
    assert run.proc.returncode == 0, run.proc.stderr
    proc, res = check("good_switch_half", run.gds, own_desc("good_switch_half"))
    assert proc.returncode == 0, proc.stdout
    assert res["centroid"][0] == "N/A" and "no two sides to compare" in res["centroid"][1]
    assert "switch DAD / half DHD" in res["dummies"][1]
    assert res["rings"][0] == "PASS"
    text = (run.views / "good_switch_half.sch").read_text()
    assert "name=MA1 model=sg13_hv_pmos w=1u l=0.5u" in text
    assert "name=MH1 model=sg13_hv_pmos w=0.5u l=0.5u" in text


def test_half_dummy_on_the_source_side(builds):
    run = builds["good_switch_half_source"]
    assert run.proc.returncode == 0, run.proc.stderr
    proc, res = check("good_switch_half_source", run.gds, own_desc("good_switch_half_source"))
    assert proc.returncode == 0, proc.stdout
    text = (run.views / "good_switch_half_source.sch").read_text()
    assert "name=MH1 model=sg13_hv_nmos w=0.3u l=0.5u" in text


@pytest.mark.parametrize("cell, diode", [("good_switch_lone", False), ("good_switch_diode", True)])
def test_lone_device_builds_and_checks(builds, cell, diode):
    """good_switch_diode has its gate on its drain: a lone diode, whose one port is both."""
    run = builds[cell]
    assert run.proc.returncode == 0, run.proc.stderr
    proc, res = check(cell, run.gds, own_desc(cell))
    assert proc.returncode == 0, proc.stdout
    assert "rows as built, bottom first: DAD" in res["dummies"][1]
    assert res["rings"][0] == "PASS"
    if diode:
        text = (run.views / f"{cell}.sch").read_text()
        assert "{name=p1 lab=d}" in text and "lab=g}" not in text


def test_half_dummy_on_the_wrong_side_fails(builds):
    """good_switch_half described with its dummy on the source: the dummy as built fits no role."""
    proc, res = check("good_switch_half", builds["good_switch_half"].gds,
                      os.path.join(CASES, "switch_half_wrong_side.toml"))
    assert proc.returncode == 1
    assert res["dummies"][0] == "FAIL" and "reads - D?D, pattern and dummies give half DHD" in res["dummies"][1]
    assert res["centroid"][0] == "FAIL" and "fit no role" in res["centroid"][1]


# ---------------------------------------------------------------- refused descriptions

@pytest.mark.parametrize("cell, param", REFUSED)
def test_bad_description_stops(builds, cell, param):
    assert_refused(builds[cell], cell, param)


def test_plates_joined_into_one_shape_cannot_be_read(builds, tmp_path):
    """Two plates of the bottom dummy row joined by a strip of MIM along their
    top edge make one U-shaped plate whose centre lies outside it: the checks
    cannot read it, and they fail rather than guess."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(builds["good_cap_rows"].gds))
    top = layout.cell("good_cap_rows")
    top.flatten(-1, True)
    mim = layout.layer(36, 0)
    plates = sorted(db.Region(top.shapes(mim)).each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
    first, second = plates[0].bbox(), plates[1].bbox()
    top.shapes(mim).insert(db.Box(first.left, first.top - 500, second.right, first.top))
    gds = tmp_path / "good_cap_rows.gds"
    layout.write(str(gds))
    proc, res = check("good_cap_rows", gds, own_desc("good_cap_rows"))
    assert proc.returncode == 1
    for name in ("centroid", "dummies"):
        assert res[name][0] == "FAIL", res[name]
        assert "cannot run" in res[name][1] and "does not hold its own centre" in res[name][1]
