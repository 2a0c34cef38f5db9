"""Channel current per phase against its charge"""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests"))

from escra.errors import EscraError  # noqa: E402
from escra.figures import power  # noqa: E402

# made-up levels of one run: the static current, the levels and the phase lengths
LEVEL = {"iph_multiple": 1.0, "cbus_pf": 2.0, "idd_static_ua": 2.4, "irst_static_ua": 0.16, "vrst_v": 2.8,
         "int_th_v": 1.6, "hold_v": 1.7, "bus_end_v": 0.9, "t_integrate_us": 10.0, "t_recharge_us": 3.0,
         "t_closed_us": 2.945, "t_slot_us": 4.0, "t_preset_us": 2.0}
C_INT, C_HOLD = 1.0, 0.5
HAND = {
    # (1.0 pF x 1.2 V + 0.16 uA x 2.945 us) / 3 us = 0.55707 uA
    "recharge": (1.0 * 1.2 + 0.16 * 2.945) / 3.0,
    # 2.0 pF x 0.9 V / 4 us + 0.16 uA = 0.61 uA
    "slot": 2.0 * 0.9 / 4.0 + 0.16,
    # 0.5 pF x 1.1 V / 2 us + 0.16 uA = 0.435 uA
    "preset": 0.5 * 1.1 / 2.0 + 0.16,
}


def level_with(ratio=1.0, phase=None, integrate=1.0, **changes):
    """A level whose phase means sit at ratio times the hand charge (every phase, or the one named)."""
    level = dict(LEVEL, **changes)
    level["idd_integrate_ua"] = integrate * level["idd_static_ua"]
    for name, charge in HAND.items():
        scale = ratio if phase in (None, name) else 1.0
        level[f"idd_{name}_ua"] = level["idd_static_ua"] + scale * charge
    return level


def write_power_log(path, levels, skip=(), garble=None):
    lines = ["Circuit: power bench", "t_int               =  2.002500e-06"]
    for level in levels:
        for name in power.LEVEL_FIGURES:
            if name in skip:
                continue
            lines.append(garble if garble and garble.split()[0] == name else f"{name} = {level[name]!r}")
            if name.startswith("idd_") and name != "idd_static_ua":
                lines.append(f"idd_ua = {level[name]!r}")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def write_caps_log(path, c_int=C_INT, c_hold=C_HOLD):
    path.write_text(f"c_int_pf = {c_int!r}\nc_hold_pf = {c_hold!r}\nc_comp_pf = 2.5\n")
    return str(path)


def run(capsys, *args):
    rc = power.main([str(a) for a in args])
    out = capsys.readouterr()
    print(out.out + out.err)
    return rc, out.out, out.err


# ---- hand sum ---------------------------------------------------------------------

def test_phase_terms_are_the_charge_over_the_length():
    terms = power.phase_terms(level_with(), C_INT, C_HOLD)
    for phase, (measured, hand) in terms.items():
        assert hand == pytest.approx(HAND[phase], rel=1e-12), phase
        assert measured == pytest.approx(HAND[phase], rel=1e-12), phase


def test_detector_current_counts_only_while_reset_is_closed():
    # a quarter of the recharge with reset open: 0.16 uA x 0.75 less than the whole phase
    whole = power.phase_terms(level_with(t_closed_us=3.0), C_INT, C_HOLD)["recharge"][1]
    part = power.phase_terms(level_with(t_closed_us=2.25), C_INT, C_HOLD)["recharge"][1]
    assert whole - part == pytest.approx(0.16 * 0.75 / 3.0, rel=1e-9)


def test_reset_closed_longer_than_the_recharge_fails():
    with pytest.raises(EscraError, match="t_closed_us"):
        power.phase_terms(level_with(t_closed_us=3.001), C_INT, C_HOLD)


@pytest.mark.parametrize("name", ["cbus_pf", "idd_static_ua", "irst_static_ua", "t_slot_us", "t_preset_us"])
def test_a_figure_that_is_not_positive_fails(name):
    with pytest.raises(EscraError, match=name):
        power.phase_terms(level_with(**{name: 0.0}), C_INT, C_HOLD)


@pytest.mark.parametrize("c_int,c_hold", [(0.0, 0.5), (1.0, -0.5)])
def test_a_capacitor_that_is_not_positive_fails(c_int, c_hold):
    with pytest.raises(EscraError):
        power.phase_terms(level_with(), c_int, c_hold)


# ---- against the tolerance -------------------------------------------------------

@pytest.mark.parametrize("phase", power.PHASES)
@pytest.mark.parametrize("ratio,rc", [(1.199, 0), (1.201, 1), (0.801, 0), (0.799, 1), (2.0, 1), (0.5, 1)])
def test_tolerance_either_way(tmp_path, capsys, phase, ratio, rc):
    log = write_power_log(tmp_path / "power.log", [level_with(), level_with(ratio, phase)])
    got, out, err = run(capsys, "compare", log, write_caps_log(tmp_path / "caps.log"), "--tol", 0.2)
    assert got == rc, out + err
    assert f"1 iph {phase}:" in out and f"ratio {ratio:.3f}" in out
    assert out.count("FAIL") == (0 if rc == 0 else 1)


@pytest.mark.parametrize("integrate,rc", [(1.19, 0), (1.21, 1), (0.81, 0), (0.79, 1)])
def test_integration_mean_against_the_static_current(tmp_path, capsys, integrate, rc):
    log = write_power_log(tmp_path / "power.log", [level_with(integrate=integrate)])
    got, out, err = run(capsys, "compare", log, write_caps_log(tmp_path / "caps.log"), "--tol", 0.2)
    assert got == rc, out + err


def test_a_miss_in_the_first_level_fails_as_well_as_in_the_last(tmp_path, capsys):
    for levels in ([level_with(1.5, "slot"), level_with()], [level_with(), level_with(1.5, "slot")]):
        log = write_power_log(tmp_path / "power.log", levels)
        rc, out, err = run(capsys, "compare", log, write_caps_log(tmp_path / "caps.log"))
        assert rc == 1, out + err


def test_caps_twice_as_large_fail(tmp_path, capsys):
    log = write_power_log(tmp_path / "power.log", [level_with()])
    rc, out, err = run(capsys, "compare", log, write_caps_log(tmp_path / "caps.log", 2.0, 1.0))
    assert rc == 1, out + err
    assert "recharge" in out and "preset" in out


@pytest.mark.parametrize("tol", [0.0, 0.5, -0.1])
def test_tolerance_that_cannot_fail_a_factor_of_2_is_refused(tmp_path, capsys, tol):
    log = write_power_log(tmp_path / "power.log", [level_with()])
    rc, out, err = run(capsys, "compare", log, write_caps_log(tmp_path / "caps.log"), "--tol", tol)
    assert rc == 2
    assert "tol" in err


# ---- bad logs --------------------------------------------------------------------

@pytest.mark.parametrize("name", ["idd_slot_ua", "hold_v", "t_closed_us", "cbus_pf"])
def test_missing_figure_fails(tmp_path, capsys, name):
    log = write_power_log(tmp_path / "power.log", [level_with()], skip=(name,))
    rc, out, err = run(capsys, "compare", log, write_caps_log(tmp_path / "caps.log"))
    assert rc == 2
    assert f"printed no {name}" in err


@pytest.mark.parametrize("line", ["idd_recharge_ua = 2.9x", "bus_end_v = nan", "int_th_v = 1.6 V", "vrst_v = -"])
def test_garbled_line_fails(tmp_path, capsys, line):
    log = write_power_log(tmp_path / "power.log", [level_with()], garble=line)
    rc, out, err = run(capsys, "compare", log, write_caps_log(tmp_path / "caps.log"))
    assert rc == 2
    assert repr(line) in err


def test_a_level_short_of_a_figure_fails(tmp_path, capsys):
    path = tmp_path / "power.log"
    write_power_log(path, [level_with(), level_with()])
    lines = path.read_text().splitlines()
    lines.remove(next(line for line in lines if line.startswith("idd_preset_ua")))
    path.write_text("\n".join(lines) + "\n")
    rc, out, err = run(capsys, "compare", str(path), write_caps_log(tmp_path / "caps.log"))
    assert rc == 2
    assert "unequal" in err


def test_missing_logs_fail(tmp_path, capsys):
    rc, out, err = run(capsys, "compare", tmp_path / "none.log", write_caps_log(tmp_path / "caps.log"))
    assert rc == 2 and "missing" in err
    log = write_power_log(tmp_path / "power.log", [level_with()])
    rc, out, err = run(capsys, "compare", log, tmp_path / "nocaps.log")
    assert rc == 2 and "missing" in err


def test_caps_log_without_c_hold_fails(tmp_path, capsys):
    caps = tmp_path / "caps.log"
    caps.write_text("c_int_pf = 1.0\n")
    rc, out, err = run(capsys, "compare", write_power_log(tmp_path / "power.log", [level_with()]), caps)
    assert rc == 2 and "printed no c_hold_pf" in err


# ---- the bench on its stand-ins ----------------------------------------------------
# The stand-ins carry ideal capacitors of 1 pF (int) and 0.5 pF (hold) and
# switches that act at the clocks' 50 % points, so the hand sum holds to
# within the bench's time step.

@pytest.fixture(scope="module")
def standin_log(tmp_path_factory):
    import test_bench_figures as bench
    folder = tmp_path_factory.mktemp("power_standin")
    bench.simulate(folder, "power", ("power_recharge.sp",))
    return str(folder / "run.log")


def test_standin_run_meets_the_hand_sum_closely(standin_log, tmp_path, capsys):
    caps = write_caps_log(tmp_path / "caps.log", 1.0, 0.5)
    rc, out, err = run(capsys, "compare", standin_log, caps, "--tol", 0.01)
    assert rc == 0, out + err


def test_standin_run_with_c_int_doubled_fails(standin_log, tmp_path, capsys):
    caps = write_caps_log(tmp_path / "caps.log", 2.0, 0.5)
    rc, out, err = run(capsys, "compare", standin_log, caps)
    assert rc == 1, out + err
    assert [line for line in out.splitlines() if "FAIL" in line and "recharge" in line]
