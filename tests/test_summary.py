"""tests/summary.py, the last line of make test."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
JUNIT = """<?xml version="1.0" encoding="utf-8"?><testsuites><testsuite name="pytest">
<testcase classname="t" name="ok1"/><testcase classname="t" name="ok2"/>
{extra}
</testsuite></testsuites>"""


def run(tmp_path, steps, extra=""):
    (tmp_path / "steps").write_text(steps)
    (tmp_path / "junit.xml").write_text(JUNIT.format(extra=extra))
    p = subprocess.run([sys.executable, os.path.join(ROOT, "tests", "summary.py"),
                        str(tmp_path / "steps"), str(tmp_path / "junit.xml")],
                       capture_output=True, text=True)
    return p.returncode, p.stdout.strip().splitlines()


def test_all_pass(tmp_path):
    rc, out = run(tmp_path, "pytest 0\ncheck 0\nsignoff 0\n")
    assert rc == 0 and out[-1] == "4 passed, 0 failed"


def test_failed_step_and_case(tmp_path):
    rc, out = run(tmp_path, "pytest 1\ncheck 0\nsignoff 1\n",
                  '<testcase classname="t" name="bad"><failure message="x"/></testcase>')
    assert rc == 1 and out[-1] == "3 passed, 2 failed"


def test_xfail_is_a_listed_miss_and_skip_fails(tmp_path):
    rc, out = run(tmp_path, "pytest 0\n",
                  '<testcase classname="t" name="miss"><skipped type="pytest.xfail" message="m"/></testcase>'
                  '<testcase classname="t" name="skip"><skipped type="pytest.skip" message="s"/></testcase>')
    assert "listed miss (xfail): t::miss" in out
    assert rc == 1 and out[-1] == "3 passed, 1 failed"


def test_garbled_or_missing_inputs_fail(tmp_path):
    rc, out = run(tmp_path, "pytest zero\n")
    assert rc == 1 and out[-1].endswith("1 failed")
    rc, out = run(tmp_path, "")
    assert rc == 1 and out[-1] == "0 passed, 1 failed"
    (tmp_path / "steps").write_text("pytest 0\n")
    (tmp_path / "junit.xml").write_text("<testsuites><testsuite")
    p = subprocess.run([sys.executable, os.path.join(ROOT, "tests", "summary.py"),
                        str(tmp_path / "steps"), str(tmp_path / "junit.xml")], capture_output=True, text=True)
    assert p.returncode == 1 and p.stdout.strip().splitlines()[-1] == "0 passed, 1 failed"
