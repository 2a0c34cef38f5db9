"""DAC builds, refused DAC descriptions and checks of DAC layouts"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from escra_cases import BUILD_CASES, CASES, ROOT, assert_refused, build, check

if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from escra.primitives.rows import bar_gaps       # noqa: E402

GOOD = ["good_dac", "good_dac_bars", "good_dac_limits"]

REFUSED = [
    ("bad_dac_bits_zero", "bits"),
    ("bad_dac_bits_string", "bits"),
    ("bad_dac_bits_beyond_pattern", "pattern"),
    ("bad_dac_bit2_three_units", "pattern"),
    ("bad_dac_digit_beyond_bits", "pattern"),
    ("bad_dac_no_reference", "pattern"),
    ("bad_dac_off_centre", "pattern"),
    ("bad_dac_current_missing", "unit_current"),
    ("bad_dac_current_negative", "unit_current"),
    ("bad_dac_current_garbled", "unit_current"),
    ("bad_dac_current_1000u", "unit_current"),
    ("bad_dac_switch_missing", "switch"),
    ("bad_dac_switch_w_below_min", "switch.w"),
    ("bad_dac_w_offgrid", "device.w"),
    ("bad_dac_outputs_same", "nets"),
    ("bad_dac_bars_negative", "ring.bars"),
    ("bad_dac_bars_ptap_ring", "ring.bars"),
    ("bad_bars_on_pair", "ring.bars"),
]

BARS_UNPLACEABLE = [("bad_bars_one_of_three_rows", "ring.bars"), ("bad_bars_more_than_gaps", "ring.bars")]

# four KLayout runs at a time, each in a folder of its own
WORKERS = 4


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    """Every build this file judges, run once."""
    cells = GOOD + [c for c, _ in REFUSED + BARS_UNPLACEABLE]
    folders = {cell: tmp_path_factory.mktemp(cell) for cell in cells}
    print(f"building {len(cells)} descriptions, {WORKERS} at a time")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        done = dict(zip(cells, pool.map(lambda c: build(c, folders[c]), cells)))
    return done


# ---------------------------------------------------------------- good cases

@pytest.mark.parametrize("cell, rings", [
    ("good_dac", "ntap ring closed (diffusion and Metal1 one loop each)"),
    ("good_dac_bars", "ntap ring closed (diffusion and Metal1 one loop each, 2 bar(s) across)"),
])
def test_good_dac_builds_and_checks(builds, cell, rings):
    run = builds[cell]
    assert run.proc.returncode == 0, run.proc.stderr
    assert run.gds.read_bytes()[:4] == b"\x00\x06\x00\x02"
    assert (run.views / f"{cell}.sch").exists() and (run.views / f"{cell}.sym").exists()
    proc, res = check(cell, run.gds, os.path.join(BUILD_CASES, "{cell}.toml"))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    for name in ("centroid", "dummies", "rings"):
        assert res[name][0] == "PASS", res[name]
    assert "not compared: switch_a, switch_b rows" in res["centroid"][1]
    assert "unit A-0 dx = 0 nm, dy = 0 nm" in res["centroid"][1]
    assert "units 2 A, 1 0, 2 1, 4 2" in res["centroid"][1]
    assert "unit D21AD / unit D202D / unit DA12D / switch_a D012D / switch_b D012D" in res["dummies"][1]
    assert rings in res["rings"][1]


def test_dac_at_the_limits_builds(builds):
    """A unit current of 999u (1 mA is refused) and switches at the PCell's minimum width 0.3u."""
    run = builds["good_dac_limits"]
    assert run.proc.returncode == 0, run.proc.stderr
    assert run.gds.read_bytes()[:4] == b"\x00\x06\x00\x02"


# ---------------------------------------------------------------- refused descriptions

@pytest.mark.parametrize("cell, param", REFUSED)
def test_bad_dac_description_stops(builds, cell, param):
    assert_refused(builds[cell], cell, param)


@pytest.mark.parametrize("cell, param", BARS_UNPLACEABLE)
def test_bars_the_rows_cannot_hold_stop(builds, cell, param):
    """One bar among three rows has no symmetric gap, and three bars among three rows
    have two gaps. Both must stop, because a bar placed off the middle moves the
    centroids and a bar left out fails the rings check."""
    run = builds[cell]
    if run.proc.returncode == 0:
        proc, _ = check(cell, run.gds, os.path.join(BUILD_CASES, "{cell}.toml"))
        pytest.fail(f"{cell} built, and its checks say:\n{proc.stdout}")
    assert_refused(run, cell, param)


# ---------------------------------------------------------------- rings with bars

@pytest.mark.parametrize("cell, desc, want", [
    ("good_dac_bars", "dac_bars_undeclared", "ntap ring diffusion is one polygon with 3 holes (a loop has one)"),
    ("good_dac", "dac_bars_declared", "ntap ring diffusion is one polygon with 1 holes (a loop with 2 bar(s) has 3)"),
])
def test_bars_against_the_description_fail_rings(builds, cell, desc, want):
    """Two bars drawn and none declared, and none drawn and two declared."""
    run = builds[cell]
    assert run.proc.returncode == 0, run.proc.stderr
    proc, res = check(cell, run.gds, os.path.join(CASES, f"{desc}.toml"))
    assert proc.returncode == 1
    assert res["rings"][0] == "FAIL", res["rings"]
    assert want in res["rings"][1]
    assert "ntap ring Metal1 is one polygon" in res["rings"][1]
    assert res["centroid"][0] == "PASS" and res["dummies"][0] == "PASS"


# ---------------------------------------------------------------- centroid and rows

def test_dac_rows_against_another_pattern_fail_dummies(builds):
    """good_dac checked against a valid pattern of the same counts: the centroids agree,
    and only the rows as built tell the layout from the description."""
    run = builds["good_dac"]
    proc, res = check("good_dac", run.gds, os.path.join(CASES, "dac_rows_swapped.toml"))
    assert proc.returncode == 1
    assert res["dummies"][0] == "FAIL", res["dummies"]
    assert "reads unit D21AD, pattern and dummies give unit D12AD" in res["dummies"][1]
    assert "reads unit DA12D, pattern and dummies give unit DA21D" in res["dummies"][1]
    assert res["centroid"][0] == "PASS" and res["rings"][0] == "PASS"


@pytest.mark.parametrize("dx, want", [(5, "unit A-1 dx = -2.50 nm, dy = 0 nm"),
                                      (-5, "unit A-1 dx = 2.50 nm, dy = 0 nm")])
def test_dac_bit1_unit_one_step_off_fails_centroid(builds, tmp_path, dx, want):
    """One of bit 1's two units moved 5 nm in x in good_dac as built, both directions.
    The move keeps its wiring overlapping, so the unit keeps its role."""
    import klayout.db as db

    # find the bottom row's bit-1 unit (D21AD, third from the left)
    layout = db.Layout()
    layout.read(str(builds["good_dac"].gds))
    top = layout.cell("good_dac")
    bottom = sorted((i for i in top.each_inst() if i.cell.name == "good_dac_unit" and i.trans.disp.y == 0),
                    key=lambda i: i.trans.disp.x)
    assert len(bottom) == 5
    unit = bottom[2]

    # move it and write the layout under the cell's own name
    print(f"moving the unit at {unit.trans.disp} by {dx} nm")
    unit.transform(db.Trans(dx, 0))
    gds = tmp_path / "good_dac.gds"
    layout.write(str(gds))

    proc, res = check("good_dac", gds, os.path.join(BUILD_CASES, "good_dac.toml"))
    assert res["centroid"][0] == "FAIL", res["centroid"]
    assert want in res["centroid"][1]
    assert "unit 1 centroid apart from A's" in res["centroid"][1]
    assert "unit A-0 dx = 0 nm, dy = 0 nm" in res["centroid"][1]
    assert res["dummies"][0] == "PASS" and res["rings"][0] == "PASS"


# ---------------------------------------------------------------- bar gaps

@pytest.mark.parametrize("bars", range(0, 4))
@pytest.mark.parametrize("count", range(1, 10))
def test_bar_gaps_symmetric_and_inside(count, bars):
    if bars > count - 1 or (bars % 2 and count % 2):
        with pytest.raises(ValueError):
            bar_gaps(count, bars)
        return
    gaps = bar_gaps(count, bars)
    print(f"bar_gaps({count}, {bars}) = {gaps}")
    assert len(gaps) == bars, gaps
    assert all(0 < g < count for g in gaps), gaps
    assert sorted(count - g for g in gaps) == sorted(gaps), gaps


def test_bar_gaps_of_trim_dac():
    assert bar_gaps(5, 2) == [2, 3]
    assert bar_gaps(5, 0) == []
