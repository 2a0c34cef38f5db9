"""Integrator slope against its hand figure"""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from escra.errors import EscraError  # noqa: E402
from escra.figures import integ  # noqa: E402

# made-up capacitor figures, pF: 1 / (1.02 + 0.48) = 0.666667 V/pC
CAPS = {"c_int_pf": 1.02, "c_hold_pf": 0.48, "c_comp_pf": 2.5}
HAND = 1 / 1.5


def write_log(path, figures):
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in figures.items()))
    return str(path)


def logs(tmp_path, slope=HAND, caps=CAPS):
    integ_log = write_log(tmp_path / "integ.log", {"k_top": 2.37, "swing_v": 1.55, "slope_v_pc": slope})
    return integ_log, write_log(tmp_path / "caps.log", caps)


def run(capsys, *args):
    rc = integ.main([str(a) for a in args])
    out = capsys.readouterr()
    print(out.out + out.err)
    return rc, out.out, out.err


# ---- hand formula ----------------------------------------------------------------

def test_hand_slope():
    assert integ.hand_slope(1.02, 0.48) == pytest.approx(HAND, rel=1e-12)


def test_implied_capacitance_and_excess():
    # 1 / 0.65 V/pC = 1.53846 pF, 38.5 fF over 1.5 pF
    t = integ.slope_terms(0.65, 1.02, 0.48)
    assert t["implied_pf"] == pytest.approx(1.538462, rel=1e-6)
    assert t["excess_ff"] == pytest.approx(38.46, abs=0.01)


@pytest.mark.parametrize("name", ["c_int_pf", "c_hold_pf"])
@pytest.mark.parametrize("value", [0.0, -0.5, float("nan")])
def test_capacitor_that_is_not_positive_is_refused(name, value):
    values = dict(CAPS, **{name: value})
    with pytest.raises(EscraError, match=name):
        integ.hand_slope(values["c_int_pf"], values["c_hold_pf"])


# ---- against the tolerance ---------------------------------------------------------

@pytest.mark.parametrize("ratio,rc", [(1.049, 0), (1.051, 1), (0.951, 0), (0.949, 1)])
def test_tolerance_either_way(tmp_path, capsys, ratio, rc):
    got, out, err = run(capsys, "slope", *logs(tmp_path, slope=ratio * HAND))
    assert got == rc, out + err
    assert f"ratio {ratio:.4f}" in out
    assert ("PASS" if rc == 0 else "FAIL") in out


def test_missing_c_hold_fails(tmp_path, capsys):
    # int on C_int alone: 1 / 1.02 V/pC, 47 % over the hand slope
    rc, out, err = run(capsys, "slope", *logs(tmp_path, slope=1 / 1.02))
    assert rc == 1, out + err
    assert "ratio 1.4706" in out


def test_doubled_c_hold_fails(tmp_path, capsys):
    # 1 / 1.98 V/pC, 24 % under
    rc, out, err = run(capsys, "slope", *logs(tmp_path, slope=1 / 1.98))
    assert rc == 1, out + err


@pytest.mark.parametrize("tol", [0.0, 0.5, -0.05])
def test_tolerance_that_cannot_fail_a_factor_of_2_is_refused(tmp_path, capsys, tol):
    rc, out, err = run(capsys, "slope", *logs(tmp_path), "--tol", tol)
    assert rc == 2
    assert "tol" in err


# ---- bad logs ----------------------------------------------------------------------

@pytest.mark.parametrize("which,name", [("integ", "slope_v_pc"), ("caps", "c_int_pf"), ("caps", "c_hold_pf")])
def test_missing_figure_fails(tmp_path, capsys, which, name):
    integ_log, caps_log = logs(tmp_path)
    path = integ_log if which == "integ" else caps_log
    text = "".join(line + "\n" for line in open(path).read().splitlines() if not line.startswith(name))
    open(path, "w").write(text)
    rc, out, err = run(capsys, "slope", integ_log, caps_log)
    assert rc == 2
    assert f"printed no {name}" in err
    assert "PASS" not in out and "FAIL" not in out


@pytest.mark.parametrize("line", ["slope_v_pc = 0.6.6", "slope_v_pc = nan", "slope_v_pc = -0.66"])
def test_garbled_or_negative_slope_fails(tmp_path, capsys, line):
    integ_log, caps_log = logs(tmp_path)
    open(integ_log, "w").write(f"k_top = 2.37\n{line}\n")
    rc, out, err = run(capsys, "slope", integ_log, caps_log)
    assert rc == 2
    assert "slope_v_pc" in err


def test_logs_swapped_fail(tmp_path, capsys):
    integ_log, caps_log = logs(tmp_path)
    rc, out, err = run(capsys, "slope", caps_log, integ_log)
    assert rc == 2
    assert "printed no slope_v_pc" in err


def test_missing_log_fails(tmp_path, capsys):
    rc, out, err = run(capsys, "slope", tmp_path / "none.log", logs(tmp_path)[1])
    assert rc == 2
    assert "missing" in err
