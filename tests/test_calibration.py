"""Trim calibration: search, ngspice session, forced offsets on the channel"""
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from escra import calibration  # noqa: E402
from escra.errors import EscraError  # noqa: E402

LSB = 0.5
FORCED = os.path.join(ROOT, "tests", "cases", "trim_forced.toml")
DIVIDER = os.path.join(ROOT, "tests", "cases", "trim_divider.sp")


def line(zero, lsb=LSB, rising=True):
    """A DAC of equal steps whose bias error crosses zero at code `zero`."""
    calls = []

    def measure(code):
        calls.append(code)
        return (code - zero) * lsb if rising else (zero - code) * lsb
    return measure, calls


def search(zero, **kw):
    measure, calls = line(zero, **kw)
    finder = calibration.Search(measure, falls_with_code=not kw.get("rising", True))
    result = finder.run()
    result["verdict"] = calibration.verdict(result)
    return result, calls, finder


# ---- the search ----------------------------------------------------------------

@pytest.mark.parametrize("k", range(0, 31))
def test_offset_of_k_plus_0_9_lsb_ends_at_the_upper_code(k):
    result, _, _ = search(k + 0.9)
    assert result["code"] == k + 1
    assert result["error_op_mv"] == pytest.approx(0.1 * LSB)
    assert result["verdict"] == "pass"


@pytest.mark.parametrize("k", range(0, 31))
def test_offset_of_k_plus_0_1_lsb_ends_at_the_lower_code(k):
    result, _, _ = search(k + 0.1)
    assert result["code"] == k
    assert result["error_op_mv"] == pytest.approx(-0.1 * LSB)


@pytest.mark.parametrize("zero, code", [(4.9, 5), (4.1, 4), (27.9, 28), (27.1, 27)])
def test_falling_dac_finds_the_same_codes(zero, code):
    result, _, _ = search(zero, rising=False)
    assert result["code"] == code


def test_each_code_is_measured_once_and_at_most_six_times_in_all():
    _, calls, _ = search(13.9)
    assert len(calls) == len(set(calls)) <= 6


@pytest.mark.parametrize("zero, code, passes", [
    (31.4, 31, True),      # 0.4 LSB past code 31: inside half an LSB
    (31.6, 31, False),     # 0.6 LSB past: the range ends short
    (-0.4, 0, True),
    (-0.6, 0, False),
])
def test_range_ends(zero, code, passes):
    result, _, _ = search(zero)
    assert result["code"] == code
    assert result["at_end"]
    assert (result["verdict"] == "pass") == passes
    if not passes:
        assert "range end" in result["verdict"]


def test_a_dac_that_folds_back_does_not_converge():
    # the bias error turns round at code 20, so 16 and 17 never bracket zero
    def measure(code):
        return (code - 16.5) * LSB if code < 20 else (23.5 - code) * LSB
    finder = calibration.Search(measure, falls_with_code=False)
    result = finder.run()
    assert not result["converged"]
    assert calibration.verdict(result) == "not converged"


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "0.1"])
def test_a_measure_without_a_number_stops(value):
    finder = calibration.Search(lambda code: value)
    with pytest.raises(EscraError, match="no bias error"):
        finder.run()


def test_a_dac_that_does_not_move_stops():
    finder = calibration.Search(lambda code: 1.0, falls_with_code=False)
    with pytest.raises(EscraError, match="same bias error"):
        finder.run()


def test_offset_before_trim_is_the_mean_of_codes_15_and_16():
    _, _, finder = search(9.25)
    assert calibration.offset_pre(finder) == pytest.approx((15.5 - 9.25) * LSB)


# ---- ngspice session -------------------------------------------------------------

@pytest.fixture
def divider(tmp_path):
    shutil.copy(DIVIDER, tmp_path / "divider.sp")
    return tmp_path


def test_session_reads_a_value(divider):
    with open(divider / "ngspice.log", "w") as log:
        session = calibration.Session(str(divider / "divider.sp"), str(divider), log)
        try:
            session.send("op")
            assert session.value("v(b) - v(a)") == pytest.approx(-0.25)
            session.send("alter v1 dc = 2")
            session.send("op")
            assert session.value("v(b)") == pytest.approx(1.5)
        finally:
            session.close()


def test_session_stops_on_an_unknown_vector(divider):
    with open(divider / "ngspice.log", "w") as log:
        session = calibration.Session(str(divider / "divider.sp"), str(divider), log)
        try:
            session.send("op")
            with pytest.raises(EscraError):
                session.value("v(nowhere)")
        finally:
            session.close()


def test_session_stops_on_a_missing_deck(tmp_path):
    with open(tmp_path / "ngspice.log", "w") as log:
        with pytest.raises(EscraError):
            session = calibration.Session(str(tmp_path / "missing.sp"), str(tmp_path), log)
            session.send("op")


def fake_ngspice(folder, said):
    """An ngspice on PATH that answers every line with `said` and its echo."""
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\nwhile read -r line; do\n"
                      "  case \"$line\" in echo*) echo \"${line#echo }\";; *) echo \"" + said + "\";; esac\n"
                      "done\n")
    script.chmod(0o755)
    return str(folder)


@pytest.mark.parametrize("said", ["calval = banana", "calval = 1.0 2.0", "nothing useful", "calval = nan"])
def test_session_stops_on_garbled_output(tmp_path, monkeypatch, said):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, said) + os.pathsep + os.environ["PATH"])
    with open(tmp_path / "ngspice.log", "w") as log:
        session = calibration.Session(str(tmp_path / "any.sp"), str(tmp_path), log)
        try:
            with pytest.raises(EscraError):
                session.value("v(b)")
        finally:
            session.close()


def test_session_stops_on_a_question(tmp_path, monkeypatch):
    # numparam asks this, with no newline, when a deck holds an undefined parameter
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\nprintf 'Numparam expansion errors: Run Spice anyway? y/n ? '\n"
                      "while read -r line; do printf 'Run Spice anyway? y/n ? '; done\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path) + os.pathsep + os.environ["PATH"])
    with open(tmp_path / "ngspice.log", "w") as log:
        with pytest.raises(EscraError, match="asks"):
            calibration.Session(str(tmp_path / "any.sp"), str(tmp_path), log)


def test_session_stops_on_an_undefined_parameter(tmp_path):
    (tmp_path / "bad.sp").write_text("* undefined parameter\nV1 a 0 {nowhere}\nR1 a 0 1k\n.end\n")
    with open(tmp_path / "ngspice.log", "w") as log:
        with pytest.raises(EscraError):
            session = calibration.Session(str(tmp_path / "bad.sp"), str(tmp_path), log)
            session.close()


def test_session_stops_when_ngspice_ends(tmp_path, monkeypatch):
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\nexit 0\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path) + os.pathsep + os.environ["PATH"])
    with open(tmp_path / "ngspice.log", "w") as log:
        with pytest.raises(EscraError, match="ngspice"):
            calibration.Session(str(tmp_path / "any.sp"), str(tmp_path), log)


def test_no_ngspice_stops(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with open(tmp_path / "ngspice.log", "w") as log:
        with pytest.raises(EscraError, match="not on PATH"):
            calibration.Session(str(tmp_path / "any.sp"), str(tmp_path), log)


# ---- signoff's environment ---------------------------------------------------------

def signoff_env(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": "3",
            "SIGNOFF_VDD": "3.3", "SIGNOFF_VBIAS": "-0.025", "SIGNOFF_THETA": "1e-05"}


def test_environment_reads_signoff(tmp_path):
    got = calibration.environment(signoff_env(tmp_path))
    assert got["SIGNOFF_VDD"] == 3.3 and got["SIGNOFF_SEED"] == "3"


@pytest.mark.parametrize("name, value", [("SIGNOFF_VDD", None), ("SIGNOFF_VDD", "3.3V"),
                                         ("SIGNOFF_HEADER", "/nonexistent/header.spice"),
                                         ("SIGNOFF_THETA", "")])
def test_environment_refuses_missing_or_garbled(tmp_path, name, value):
    env = signoff_env(tmp_path)
    if value is None:
        del env[name]
    else:
        env[name] = value
    with pytest.raises(EscraError):
        calibration.environment(env)


def test_table_row(tmp_path):
    result = {"corner": "tt", "sample": "3", "code": 13, "offset_pre_mv": 1.3326, "error_op_mv": 0.1222,
              "neighbour": 12, "neighbour_mv": -0.3875, "step_mv": 0.5097, "bias_error_mv": 0.4114,
              "verdict": "pass"}
    path = tmp_path / "trim_table.csv"
    calibration.write_table(result, str(path))
    head, row = path.read_text().splitlines()
    assert head.split(",") == list(calibration.TABLE_FIELDS)
    assert row == "tt,3,13,1.33260,0.12220,12,-0.38750,0.50970,0.41140,pass"


# ---- forced offsets on the channel, nominal models ------------------------------------

# The LSB table of doc/trim_dac.md: one code moves the offset by 0.692 mV at ss_hot.
LSB_SS_HOT_MV = 0.692

CASES = [("trim_plus10", "ss_hot"), ("trim_minus10", "ss_hot"), ("trim_past_high", "tt"),
         ("trim_inside_high", "tt"), ("trim_past_low", "tt"), ("trim_inside_low", "tt")]


def run_case(bench, corner, out):
    folder = os.path.join(out, bench)
    subprocess.run(["signoff", "sim", FORCED, bench, "--corner", corner, "--samples", "0", "--out", folder],
                   cwd=ROOT, capture_output=True, text=True, check=False)
    log = os.path.join(folder, "spec", bench, corner, "command.log")
    with open(log, encoding="utf-8") as fh:
        return fh.read()


@pytest.fixture(scope="module")
def forced(tmp_path_factory):
    if shutil.which("signoff") is None or not os.path.isfile(os.path.join(ROOT, calibration.FRAME)):
        pytest.fail("the forced-offset cases need signoff and a built tree (make)")
    out = str(tmp_path_factory.mktemp("forced"))
    print(f"calibration: {len(CASES)} forced-offset cases in {out}", flush=True)
    with ThreadPoolExecutor(max_workers=len(CASES)) as pool:
        logs = list(pool.map(lambda case: run_case(case[0], case[1], out), CASES))
    return dict(zip((c[0] for c in CASES), logs))


def figure(log, name):
    values = [ln.split("=", 1)[1] for ln in log.splitlines() if ln.startswith(name + " = ")]
    assert len(values) == 1, f"{name} printed {len(values)} times in:\n{log}"
    return float(values[0])


def test_plus_10_mv_ends_near_the_top_with_the_predicted_code(forced):
    log = forced["trim_plus10"]
    code = figure(log, "code")
    # a higher vref pulls the bias negative, and a higher code lifts it back
    assert figure(log, "offset_pre_mv") == pytest.approx(-10.0, abs=0.5)
    predicted = round(15.5 + 10.0 / LSB_SS_HOT_MV)
    assert abs(code - predicted) <= 1, f"code {code}, LSB table predicts {predicted}"
    assert abs(figure(log, "bias_error_mv")) < 1.0


def test_minus_10_mv_ends_near_the_bottom(forced):
    log = forced["trim_minus10"]
    assert figure(log, "offset_pre_mv") == pytest.approx(10.0, abs=0.5)
    predicted = round(15.5 - 10.0 / LSB_SS_HOT_MV)
    assert abs(figure(log, "code") - predicted) <= 1
    assert abs(figure(log, "bias_error_mv")) < 1.0


@pytest.mark.parametrize("bench, code", [("trim_past_high", 31), ("trim_past_low", 0)])
def test_just_past_a_range_end_fails(forced, bench, code):
    log = forced[bench]
    assert figure(log, "code") == code
    assert "fails: range end" in log
    assert "bias_error_mv" not in log


@pytest.mark.parametrize("bench, code", [("trim_inside_high", 31), ("trim_inside_low", 0)])
def test_just_inside_a_range_end_passes(forced, bench, code):
    log = forced[bench]
    assert figure(log, "code") == code
    assert "fails" not in log
    assert abs(figure(log, "bias_error_mv")) < 1.0
    assert math.isfinite(figure(log, "window_us"))
