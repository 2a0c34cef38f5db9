"""Hold memory against the charge share"""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from escra.errors import EscraError  # noqa: E402
from escra.figures import hold  # noqa: E402

# made-up capacitor figures, pF: a sampled hold keeps 0.48 / 1.5 = 0.32 of a step
CAPS = {"c_int_pf": 1.02, "c_hold_pf": 0.48}
# 1 iph then the dark (a step of -0.654 V), the dark then k_top (+1.549 V)
STEPS = (-0.654, 1.549)
SHARES_MV = (-209.28, 495.68)


def write_log(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return str(path)


def hold_lines(memories, steps=STEPS):
    lines = ["k_top = 2.3738", "history_mv = 0.043"]
    for step, memory, multiple in zip(steps, memories, (0.0, 2.3738)):
        lines += [f"iph_multiple = {multiple!r}", f"step_v = {step!r}", f"memory_mv = {memory!r}"]
    return lines


def logs(tmp_path, memories=(0.164, 0.198), lines=None, caps=CAPS):
    hold_log = write_log(tmp_path / "hold.log", lines if lines is not None else hold_lines(memories))
    caps_log = write_log(tmp_path / "caps.log", [f"{name} = {value!r}" for name, value in caps.items()])
    return hold_log, caps_log


def run(capsys, *args):
    rc = hold.main([str(a) for a in args])
    out = capsys.readouterr()
    print(out.out + out.err)
    return rc, out.out, out.err


# ---- hand formula ----------------------------------------------------------------

def test_charge_share():
    # finding L5: C_hold 0.5 pF on C_int 1 pF keeps a third, 0.516 V of a 1.549 V step
    assert hold.charge_share(1.549, 1.0, 0.5) == pytest.approx(0.516333, rel=1e-6)
    assert [1e3 * hold.charge_share(step, **CAPS) for step in STEPS] == pytest.approx(SHARES_MV, rel=1e-9)


@pytest.mark.parametrize("name", ["c_int_pf", "c_hold_pf"])
@pytest.mark.parametrize("value", [0.0, -0.5, float("nan")])
def test_capacitor_that_is_not_positive_is_refused(name, value):
    values = dict(CAPS, **{name: value})
    with pytest.raises(EscraError, match=name):
        hold.charge_share(1.0, values["c_int_pf"], values["c_hold_pf"])


# ---- against the ratio -------------------------------------------------------------

@pytest.mark.parametrize("first,second,rc", [
    (0.99, 0.99, 0), (1.01, 0.99, 1), (0.99, 1.01, 1), (-1.01, 0.5, 1), (0.5, -1.01, 1)])
def test_ratio_just_past_either_way_in_either_pass(tmp_path, capsys, first, second, rc):
    # memory as a percentage of each pass's share, either sign
    memories = (first * abs(SHARES_MV[0]) / 100, second * abs(SHARES_MV[1]) / 100)
    got, out, err = run(capsys, "compare", *logs(tmp_path, memories))
    assert got == rc, out + err
    assert out.count("PASS") + out.count("FAIL") == 2


def test_tracked_figures_pass_far_under_the_share(tmp_path, capsys):
    # the tt run: 0.164 and 0.198 mV against 209 and 496 mV
    got, out, err = run(capsys, "compare", *logs(tmp_path))
    assert got == 0
    assert "7.84e-04 of it" in out and "3.99e-04 of it" in out


def test_sampled_hold_fails(tmp_path, capsys):
    # a hold without tracking reads its whole step at the read
    got, out, err = run(capsys, "compare", *logs(tmp_path, [1e3 * step for step in STEPS]))
    assert got == 1
    assert out.count("FAIL") == 2


# ---- bad input -----------------------------------------------------------------------

def test_missing_log_stops(tmp_path, capsys):
    hold_log, caps_log = logs(tmp_path)
    got, out, err = run(capsys, "compare", tmp_path / "nosuch.log", caps_log)
    assert got == 2 and "missing" in err


@pytest.mark.parametrize("old,new,message", [
    ("memory_mv = 0.198", "memory_mv = 0.1.98", "is not memory_mv = number"),
    ("memory_mv = 0.198", "memory_mv = nan", "is not memory_mv = number"),
    ("memory_mv = 0.198", "", "printed memory_mv 1 times, not 2"),
    ("step_v = -0.654", "step_v = -0.654\nstep_v = -0.654", "printed step_v 3 times, not 2"),
])
def test_garbled_or_missing_figure_stops(tmp_path, capsys, old, new, message):
    lines = "\n".join(hold_lines((0.164, 0.198))).replace(old, new).splitlines()
    got, out, err = run(capsys, "compare", *logs(tmp_path, lines=lines))
    assert got == 2
    assert message in err
    assert "PASS" not in out and "FAIL" not in out


def test_caps_log_without_c_hold_stops(tmp_path, capsys):
    got, out, err = run(capsys, "compare", *logs(tmp_path, caps={"c_int_pf": 1.02}))
    assert got == 2 and "c_hold_pf" in err


@pytest.mark.parametrize("ratio", ["0", "0.5", "-0.01"])
def test_ratio_out_of_range_stops(tmp_path, capsys, ratio):
    got, out, err = run(capsys, "compare", *logs(tmp_path), "--ratio", ratio)
    assert got == 2 and "ratio" in err
