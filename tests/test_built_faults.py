"""Checks of built cells with faults cut in"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
for p in (ROOT, CASES):
    if p not in sys.path:
        sys.path.insert(0, p)

import builtedit                                  # noqa: E402
from escra.checks import run_cell                 # noqa: E402
from escra.kit import Kit                         # noqa: E402

CELLS = ("trim_dac", "sw_rst", "sw_thn")
NO_BAR_CONT = "ntap ring has no Cont joining diffusion and Metal1 on its bar {} of 4"
HALF = "half dummy H gate width {} nm, switch A 1000 nm, not exactly half (H must be 500 nm)"


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """trim_dac, sw_rst and sw_thn as the generator builds them, two KLayout runs at a time."""
    out = tmp_path_factory.mktemp("built")

    def one(cell):
        gds = out / f"{cell}.gds"
        print(f"building {cell} into {gds}")
        run = subprocess.run([sys.executable, "-m", "escra", "build", cell, "--gds", str(gds), "--no-views"],
                             cwd=ROOT, capture_output=True, text=True, timeout=300)
        assert run.returncode == 0, run.stdout + run.stderr
        return gds
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(CELLS, pool.map(one, CELLS)))


def checks(kit, cell, gds, desc=None):
    desc = desc or os.path.join(ROOT, "cells", f"{cell}.toml")
    results = {c: (s, m) for s, c, _, m in run_cell(cell, str(gds), desc, kit=kit)}
    for name, (status, message) in results.items():
        print(f"{status} {name} {cell}: {message}")
    return results


# ---------------------------------------------------------------- as built

@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_passes(kit, built, cell):
    res = checks(kit, cell, built[cell])
    assert all(s in ("PASS", "N/A") for s, _ in res.values()), res
    if cell == "trim_dac":
        counts = res["rings"][1].split("Cont on every bar (bottom first: ")[1].split(")")[0].split(", ")
        assert len(counts) == 4 and all(int(c) > 0 for c in counts), res["rings"]
    else:
        assert "half dummy H gate width 500 nm, switch A 1000 nm, exactly half" in res["dummies"][1]


# ---------------------------------------------------------------- tap bars of trim_dac

@pytest.mark.parametrize("bar", range(1, 5), ids=["bottom", "inner_low", "inner_high", "top"])
def test_bar_without_cont_fails(kit, built, tmp_path, bar):
    """Every Cont of one of the four ntap bars removed: the survivor of the geometry draw."""
    gds = tmp_path / "trim_dac.gds"
    found, removed, kept = builtedit.bar_conts(built["trim_dac"], gds, "trim_dac", bar)
    assert (found, kept) == (4, 0) and removed > 0
    res = checks(kit, "trim_dac", gds)
    assert res["rings"][0] == "FAIL", res["rings"]
    assert NO_BAR_CONT.format(bar) in res["rings"][1], res["rings"]
    assert res["centroid"][0] == "PASS" and res["dummies"][0] == "PASS"


@pytest.mark.parametrize("bar", [1, 2], ids=["bottom", "inner_low"])
def test_bar_with_one_cont_passes(kit, built, tmp_path, bar):
    gds = tmp_path / "trim_dac.gds"
    builtedit.bar_conts(built["trim_dac"], gds, "trim_dac", bar, keep=1)
    res = checks(kit, "trim_dac", gds)
    assert res["rings"][0] == "PASS", res["rings"]
    counts = res["rings"][1].split("Cont on every bar (bottom first: ")[1].split(")")[0].split(", ")
    assert counts[bar - 1] == "1", res["rings"]


def test_two_bars_without_cont_are_both_named(kit, built, tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "trim_dac.gds"
    builtedit.bar_conts(built["trim_dac"], first, "trim_dac", 4)
    builtedit.bar_conts(first, second, "trim_dac", 1)
    res = checks(kit, "trim_dac", second)
    assert "on its bars 1, 4 of 4" in res["rings"][1], res["rings"]


def test_bars_read_as_pieces_across_the_holes():
    """Two straight bars give two pieces; two bars that cross give one piece for three
    holes more than a loop has, which the rings check fails as a count mismatch."""
    import klayout.db as db
    from escra.checks.rings import _bars

    ring = db.Region(db.Box(0, 0, 10000, 10000)) - db.Region(db.Box(500, 500, 9500, 9500))
    straight = (ring + db.Region(db.Box(0, 3000, 10000, 3500)) + db.Region(db.Box(0, 6000, 10000, 6500))).merged()
    cross = (ring + db.Region(db.Box(0, 4750, 10000, 5250)) + db.Region(db.Box(4750, 0, 5250, 10000))).merged()
    conts = db.Region(db.Box(2000, 3170, 2160, 3330))
    assert _bars(next(straight.each()), conts) == [1, 0]
    assert len(_bars(next(cross.each()), conts)) == 1


# ---------------------------------------------------------------- half dummies

@pytest.mark.parametrize("dw", [100, 200, -100])
@pytest.mark.parametrize("cell", ["sw_rst", "sw_thn"])
def test_half_dummy_resized_fails(kit, built, tmp_path, cell, dw):
    """The half dummy alone, about its own centre, so the rows stay as built."""
    gds = tmp_path / f"{cell}.gds"
    assert builtedit.half_dummy_width(built[cell], gds, cell, dw) == (500, 500 + dw)
    res = checks(kit, cell, gds)
    assert res["dummies"][0] == "FAIL", res["dummies"]
    assert res["dummies"][1].endswith("; " + HALF.format(500 + dw)), res["dummies"]
    assert res["rings"][0] == "PASS"


@pytest.mark.parametrize("dw, status", [(5, "FAIL"), (-5, "FAIL"), (0, "PASS")])
@pytest.mark.parametrize("cell", ["sw_rst", "sw_thn"])
def test_half_row_one_grid_step(kit, built, tmp_path, cell, dw, status):
    """The whole half row one 5 nm step wider or narrower at its bottom end; the
    unchanged edit passes."""
    gds = tmp_path / f"{cell}.gds"
    builtedit.half_dummy_width(built[cell], gds, cell, dw, row=True)
    res = checks(kit, cell, gds)
    assert res["dummies"][0] == status, res["dummies"]
    if dw:
        assert HALF.format(500 + dw) in res["dummies"][1], res["dummies"]


def test_half_dummy_not_found_fails(kit, built):
    """sw_rst against a description with its dummy on the source: no H to compare."""
    res = checks(kit, "sw_rst", built["sw_rst"], os.path.join(CASES, "sw_rst_half_source.toml"))
    assert res["dummies"][0] == "FAIL", res["dummies"]
    assert ("half dummy width not compared: 1 switch device(s) A and 0 half dummy(s) H found, "
            "one of each is drawn") in res["dummies"][1]


# ---------------------------------------------------------------- inputs that cannot be read

@pytest.mark.parametrize("cell", CELLS)
def test_truncated_built_gds_cannot_run(kit, built, tmp_path, cell):
    gds = tmp_path / f"{cell}.gds"
    data = built[cell].read_bytes()
    gds.write_bytes(data[: len(data) // 2])
    res = checks(kit, cell, gds)
    assert all(s == "FAIL" and m.startswith("cannot run: ") for s, m in res.values()), res


def test_edits_refuse_a_cell_without_the_part(built, tmp_path, capsys):
    with pytest.raises(ValueError, match="0 tap bar"):
        builtedit.bar_conts(built["sw_rst"], tmp_path / "x.gds", "sw_rst", 1)
    with pytest.raises(ValueError, match="trim_dac_half"):
        builtedit.half_dummy_width(built["trim_dac"], tmp_path / "x.gds", "trim_dac", 100)
    with pytest.raises(ValueError, match="split evenly"):
        builtedit.half_dummy_width(built["sw_rst"], tmp_path / "x.gds", "sw_rst", 5)
    assert builtedit.main(["bar-conts", str(tmp_path / "none.gds"), str(tmp_path / "x.gds"), "trim_dac", "1"]) == 2
    assert "builtedit.py bar-conts: " in capsys.readouterr().err
