"""Cell builds and refused descriptions"""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "build")


def build(cell, tmp_path, *extra):
    gds = tmp_path / f"{cell}.gds"
    gds.write_bytes(b"stale output of an earlier build")
    proc = subprocess.run([sys.executable, "-m", "escra", "build", cell, "--cells", CASES,
                           "--gds", str(tmp_path / "{cell}.gds"), "--views", str(tmp_path / "views"),
                           *extra], cwd=ROOT, capture_output=True, text=True, timeout=300)
    return proc, gds


@pytest.mark.parametrize("cell,param", [
    ("bad_primitive", "primitive"),
    ("bad_pattern_abb", "pattern"),
    ("bad_pattern_abbc", "pattern"),
    ("bad_w_negative", "device.w"),
    ("bad_w_zero", "device.w"),
    ("bad_w_offgrid", "device.w"),
    ("bad_l_below_min", "device.l"),
    ("bad_dummies_zero", "dummies"),
    ("bad_ring_type", "ring.type"),
    ("bad_mirror_side_unused", "nets.E"),
    ("bad_mirror_pattern_abbab", "pattern"),
    ("bad_mirror_pattern_aab", "pattern"),
    ("bad_mirror_cascode_l", "cascode.l"),
    ("bad_mirror_no_cascode", "cascode"),
    ("bad_mirror_letter_d", "pattern"),
])
def test_bad_description_stops(cell, param, tmp_path):
    proc, gds = build(cell, tmp_path)
    lines = proc.stderr.strip().splitlines()
    assert proc.returncode == 2, proc.stderr
    assert len(lines) == 1, proc.stderr
    assert f"cell {cell}: {param}:" in lines[0]
    assert not gds.exists()
    assert not (tmp_path / "views" / f"{cell}.sch").exists()


def test_wrong_kit_stops(tmp_path):
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    proc, gds = build("good", tmp_path, "--kit", str(nokit))
    lines = proc.stderr.strip().splitlines()
    assert proc.returncode == 2, proc.stderr
    assert len(lines) == 1 and "cell good: kit:" in lines[0] and "nokit" in lines[0]
    assert not gds.exists()


def test_missing_description_stops(tmp_path):
    proc, gds = build("no_such_cell", tmp_path)
    assert proc.returncode == 2
    assert "cell no_such_cell: description:" in proc.stderr
    assert not gds.exists()


@pytest.mark.parametrize("cell", ["good", "good_l_min"])
def test_good_description_builds(cell, tmp_path):
    """good_l_min sits exactly at the PCell's minimum length (0.4u): it builds."""
    proc, gds = build(cell, tmp_path)
    assert proc.returncode == 0, proc.stderr
    assert gds.read_bytes()[:4] == b"\x00\x06\x00\x02"   # a GDS HEADER record
    assert (tmp_path / "views" / f"{cell}.sch").exists()
    assert (tmp_path / "views" / f"{cell}.sym").exists()


def test_pcell_faults_stop():
    env = dict(os.environ, ESCRA_ROOT=ROOT,
               KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    proc = subprocess.run(["klayout", "-zz", "-r", os.path.join(CASES, "pcell_empty.py")],
                          env=env, capture_output=True, text=True, timeout=300)
    out = dict(line.split(": ", 1) for line in proc.stdout.strip().splitlines())
    assert "cell emptycell: device: PCell nosuchdevice not found" in out["unknown"]
    assert "came back empty" in out["empty"] and "cell emptycell: device:" in out["empty"]
    assert "cell emptycell: w:" in out["nonstring"]
    assert out["fine"] == "no error"


@pytest.mark.parametrize("cell,rings", [("good_ring_ntap", "PASS rings"), ("good_ring_ptap", "PASS rings"),
                                        ("good_ring_none", "N/A rings")])
def test_every_ring_type_builds_and_checks(cell, rings, tmp_path):
    """The generator's output for the ring types other than ota_inpair's 'double'
    (which make check judges on the real cell), through the project's own geometry checks."""
    proc, gds = build(cell, tmp_path)
    assert proc.returncode == 0, proc.stderr
    chk = subprocess.run([sys.executable, "-m", "escra", "check", cell, "--gds", str(gds),
                          "--desc", os.path.join(CASES, "{cell}.toml")],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert chk.returncode == 0, chk.stdout + chk.stderr
    assert f"PASS centroid {cell}" in chk.stdout and f"PASS dummies {cell}" in chk.stdout
    assert f"{rings} {cell}" in chk.stdout


@pytest.mark.parametrize("cell", ["good_mirror_nmos", "good_mirror_pmos"])
def test_good_mirror_builds_and_checks(cell, tmp_path):
    """An NMOS mirror of three sides (A 2, B 2, C 3 units) in a ptap ring, and a PMOS
    one (A 2, B 1) in a double ring: both build, and every geometry check passes."""
    proc, gds = build(cell, tmp_path)
    assert proc.returncode == 0, proc.stderr
    assert gds.read_bytes()[:4] == b"\x00\x06\x00\x02"
    assert (tmp_path / "views" / f"{cell}.sch").exists()
    chk = subprocess.run([sys.executable, "-m", "escra", "check", cell, "--gds", str(gds),
                          "--desc", os.path.join(CASES, "{cell}.toml")],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(chk.stdout)
    assert chk.returncode == 0, chk.stdout + chk.stderr
    for name in ("centroid", "dummies", "rings"):
        assert f"PASS {name} {cell}: " in chk.stdout, chk.stdout
