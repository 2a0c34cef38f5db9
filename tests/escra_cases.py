"""Builds and checks of the description cases"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BUILD_CASES = os.path.join(CASES, "build")


class Built:
    def __init__(self, proc, folder, cell):
        self.proc = proc
        self.gds = folder / f"{cell}.gds"
        self.views = folder / "views"


def build(cell, folder):
    """python -m escra build of one case into its own folder, over a stale GDS."""
    gds = folder / f"{cell}.gds"
    gds.write_bytes(b"stale output of an earlier build")
    proc = subprocess.run([sys.executable, "-m", "escra", "build", cell, "--cells", BUILD_CASES,
                           "--gds", str(folder / "{cell}.gds"), "--views", str(folder / "views")],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    return Built(proc, folder, cell)


def check(cell, gds, desc):
    """{check: (status, message)} from python -m escra check, and the run itself."""
    proc = subprocess.run([sys.executable, "-m", "escra", "check", cell, "--gds", str(gds), "--desc", desc],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(proc.stdout)
    results = {}
    for ln in proc.stdout.splitlines():
        status, name, rest = ln.split(" ", 2)
        results[name] = (status, rest.split(": ", 1)[1])
    return proc, results


def assert_refused(run, cell, param):
    """One line naming the cell and the parameter, exit code 2, and no GDS or views left."""
    lines = run.proc.stderr.strip().splitlines()
    assert run.proc.returncode == 2, run.proc.stdout + run.proc.stderr
    assert len(lines) == 1, run.proc.stderr
    assert f"cell {cell}: {param}:" in lines[0]
    assert not run.gds.exists()
    assert not (run.views / f"{cell}.sch").exists()
    assert not (run.views / f"{cell}.sym").exists()
