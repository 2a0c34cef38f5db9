"""Bus slope against its hand figure"""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from escra.errors import EscraError  # noqa: E402
from escra.figures import transfer  # noqa: E402

# made-up figures: a follower gain of (1.44 - 0.24) / 1.5 = 0.8 over 1.02 + 0.48 pF
CAPS = {"c_int_pf": 1.02, "c_hold_pf": 0.48, "c_comp_pf": 2.5}
FOLLOWER = {"out_lo_v": 0.24, "out_hi_v": 1.44, "gain_lo": 0.78, "gain_hi": 0.83}
HAND = 0.8 / 1.5


def write_log(path, lines):
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in lines))
    return str(path)


def transfer_lines(slope):
    # the bench prints the span figures once for each cut, and meas echoes in its own spacing
    return [("k_top", 2.37), ("bus_swing_v", 1.25), ("bus_nonlinearity_pct", 0.8), ("bus_slope_v_pc", slope),
            ("span_int_v", 2.0), ("span_nonlinearity_pct", 0.14), ("span_int_v", 1.8),
            ("span_nonlinearity_pct", 0.19)]


def logs(tmp_path, slope=HAND, follower=FOLLOWER, caps=CAPS):
    transfer_log = write_log(tmp_path / "transfer.log", transfer_lines(slope))
    (tmp_path / "transfer.log").open("a").write("bus_v               =  1.454748e+00\n")
    return (transfer_log, write_log(tmp_path / "follower.log", follower.items()),
            write_log(tmp_path / "caps.log", caps.items()))


def run(capsys, *args):
    rc = transfer.main([str(a) for a in args])
    out = capsys.readouterr()
    print(out.out + out.err)
    return rc, out.out, out.err


# ---- hand formula ----------------------------------------------------------------

def test_follower_gain_over_the_bench_range():
    assert transfer.follower_gain(0.24, 1.44) == pytest.approx(0.8, rel=1e-12)


def test_hand_slope():
    assert transfer.hand_slope(0.8, 1.02, 0.48) == pytest.approx(HAND, rel=1e-12)


@pytest.mark.parametrize("low,high", [(1.44, 0.24), (0.5, 0.5), (float("nan"), 1.44)])
def test_follower_that_does_not_rise_is_refused(low, high):
    with pytest.raises(EscraError, match="out_hi_v"):
        transfer.follower_gain(low, high)


@pytest.mark.parametrize("name", ["c_int_pf", "c_hold_pf"])
@pytest.mark.parametrize("value", [0.0, -0.5, float("nan")])
def test_capacitor_that_is_not_positive_is_refused(name, value):
    values = dict(CAPS, **{name: value})
    with pytest.raises(EscraError, match=name):
        transfer.hand_slope(0.8, values["c_int_pf"], values["c_hold_pf"])


# ---- against the tolerance ---------------------------------------------------------

@pytest.mark.parametrize("ratio,rc", [(1.049, 0), (1.051, 1), (0.951, 0), (0.949, 1)])
def test_tolerance_either_way(tmp_path, capsys, ratio, rc):
    got, out, err = run(capsys, "slope", *logs(tmp_path, slope=ratio * HAND))
    assert got == rc, out + err
    assert f"ratio {ratio:.4f}" in out
    assert ("PASS" if rc == 0 else "FAIL") in out


@pytest.mark.parametrize("slope,ratio", [
    (0.8 / 1.02, 1.4706),   # int on C_int alone
    (0.8 / 1.98, 0.7576),   # C_hold doubled
    (1.0 / 1.5, 1.25),      # the follower's gain left out
    (2 * HAND, 2.0),        # a factor of 2
])
def test_slope_off_by_a_missing_term_fails(tmp_path, capsys, slope, ratio):
    rc, out, err = run(capsys, "slope", *logs(tmp_path, slope=slope))
    assert rc == 1, out + err
    assert f"ratio {ratio:.4f}" in out


def test_follower_and_caps_logs_swapped_fail(tmp_path, capsys):
    transfer_log, follower_log, caps_log = logs(tmp_path)
    rc, out, err = run(capsys, "slope", transfer_log, caps_log, follower_log)
    assert rc == 2
    assert "printed no out_lo_v" in err


@pytest.mark.parametrize("tol", [0.0, 0.5, -0.05])
def test_tolerance_that_cannot_fail_a_factor_of_2_is_refused(tmp_path, capsys, tol):
    rc, out, err = run(capsys, "slope", *logs(tmp_path), "--tol", tol)
    assert rc == 2
    assert "tol" in err


# ---- bad logs ----------------------------------------------------------------------

@pytest.mark.parametrize("which,name", [("transfer", "bus_slope_v_pc"), ("follower", "out_lo_v"),
                                        ("follower", "out_hi_v"), ("caps", "c_int_pf"), ("caps", "c_hold_pf")])
def test_missing_figure_fails(tmp_path, capsys, which, name):
    paths = dict(zip(("transfer", "follower", "caps"), logs(tmp_path)))
    path = paths[which]
    text = "".join(line + "\n" for line in open(path).read().splitlines() if not line.startswith(name))
    open(path, "w").write(text)
    rc, out, err = run(capsys, "slope", *paths.values())
    assert rc == 2
    assert f"printed no {name}" in err
    assert "PASS" not in out and "FAIL" not in out


@pytest.mark.parametrize("line", ["bus_slope_v_pc = 0.5.3", "bus_slope_v_pc = nan", "bus_slope_v_pc = -0.53"])
def test_garbled_or_negative_slope_fails(tmp_path, capsys, line):
    transfer_log, follower_log, caps_log = logs(tmp_path)
    open(transfer_log, "w").write(f"k_top = 2.37\n{line}\n")
    rc, out, err = run(capsys, "slope", transfer_log, follower_log, caps_log)
    assert rc == 2
    assert "bus_slope_v_pc" in err


def test_slope_printed_twice_fails(tmp_path, capsys):
    transfer_log, follower_log, caps_log = logs(tmp_path)
    open(transfer_log, "a").write(f"bus_slope_v_pc = {HAND!r}\n")
    rc, out, err = run(capsys, "slope", transfer_log, follower_log, caps_log)
    assert rc == 2
    assert "printed 2 times" in err


def test_missing_log_fails(tmp_path, capsys):
    rc, out, err = run(capsys, "slope", tmp_path / "none.log", *logs(tmp_path)[1:])
    assert rc == 2
    assert "missing" in err
