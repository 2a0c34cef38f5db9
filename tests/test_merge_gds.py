"""Library GDS of every cell"""
import glob
import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "merge_gds.py")


def write_cell(path, top, subcells):
    """A top cell placing one sub-cell a name, each a box of its own size."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for size, name in enumerate(subcells, start=1):
        sub = layout.create_cell(name)
        sub.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000 * size, 500))
        cell.insert(db.CellInstArray(sub.cell_index(), db.Trans(0, 2000 * size)))
    layout.write(str(path))
    return str(path)


def merge(target, *sources):
    print(f"merge {' '.join(os.path.basename(source) for source in sources)}")
    return subprocess.run([sys.executable, SCRIPT, str(target), *sources], capture_output=True, text=True, timeout=60)


def flat(path, top):
    layout = db.Layout()
    layout.read(path)
    return db.Region(layout.cell(top).begin_shapes_rec(layout.find_layer(8, 0)))


def test_subcells_of_one_name_are_renamed(tmp_path):
    first = write_cell(tmp_path / "first.gds", "first", ["unit", "dummy"])
    second = write_cell(tmp_path / "second.gds", "second", ["dummy", "unit", "unit$1"])
    proc = merge(tmp_path / "lib.gds", first, second)
    assert proc.returncode == 0, proc.stderr
    print(proc.stdout.strip())

    # check tops, names and geometry
    layout = db.Layout()
    layout.read(str(tmp_path / "lib.gds"))
    assert sorted(cell.name for cell in layout.top_cells()) == ["first", "second"]
    assert sorted(cell.name for cell in layout.each_cell()) == ["dummy", "dummy$1", "first", "second", "unit", "unit$1", "unit$2"]
    for path, top in ((first, "first"), (second, "second")):
        assert (flat(str(tmp_path / "lib.gds"), top) ^ flat(path, top)).is_empty()


def test_same_bytes_twice(tmp_path):
    sources = [write_cell(tmp_path / f"{name}.gds", name, ["unit"]) for name in ("first", "second")]
    assert merge(tmp_path / "one.gds", *sources).returncode == 0
    assert merge(tmp_path / "two.gds", *sources).returncode == 0
    assert (tmp_path / "one.gds").read_bytes() == (tmp_path / "two.gds").read_bytes()


def test_colliding_tops_fail(tmp_path):
    os.makedirs(tmp_path / "other")
    first = write_cell(tmp_path / "first.gds", "first", ["unit"])
    again = write_cell(tmp_path / "other" / "first.gds", "first", ["unit"])
    proc = merge(tmp_path / "lib.gds", first, again)
    assert proc.returncode == 1 and "a second top cell first" in proc.stderr
    assert not (tmp_path / "lib.gds").exists()


def test_top_named_otherwise_fails(tmp_path):
    wrong = write_cell(tmp_path / "first.gds", "second", ["unit"])
    proc = merge(tmp_path / "lib.gds", wrong)
    assert proc.returncode == 1 and "should be first alone" in proc.stderr
    assert not (tmp_path / "lib.gds").exists()


def test_garbled_cell_fails(tmp_path):
    (tmp_path / "first.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
    proc = merge(tmp_path / "lib.gds", str(tmp_path / "first.gds"))
    assert proc.returncode == 1 and "first.gds" in proc.stderr
    assert not (tmp_path / "lib.gds").exists()


def test_built_library_holds_every_cell():
    cells = sorted(os.path.splitext(os.path.basename(path))[0] for path in glob.glob(os.path.join(ROOT, "cells", "*.toml")))
    library = os.path.join(ROOT, "build", "gds", "escra.gds")
    assert os.path.isfile(library), f"{library} is missing: run make first"
    layout = db.Layout()
    layout.read(library)
    assert sorted(cell.name for cell in layout.top_cells()) == cells
