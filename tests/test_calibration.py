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
    # its bias error lies inside 1 mV, so the run itself must end in error
    assert abs(figure(log, "bias_error_mv")) < 1.0
    assert "ends in error" in log


@pytest.mark.parametrize("bench, code", [("trim_inside_high", 31), ("trim_inside_low", 0)])
def test_just_inside_a_range_end_passes(forced, bench, code):
    log = forced[bench]
    assert figure(log, "code") == code
    assert "fails" not in log
    assert abs(figure(log, "bias_error_mv")) < 1.0
    assert math.isfinite(figure(log, "window_us"))


# ---- the summary over every sample ----------------------------------------------------

def write_run(folder, corner, sample, offset, error, bias, verdict="pass", code=15):
    run = folder / f"{corner}_sample_{sample}"
    run.mkdir()
    row = {"corner": corner, "sample": str(sample), "code": code, "offset_pre_mv": offset, "error_op_mv": error,
           "neighbour": code + 1, "neighbour_mv": error + 0.5, "step_mv": 0.5,
           "bias_error_mv": bias if verdict == "pass" else "", "verdict": verdict}
    calibration.write_table(row, str(run / "trim_table.csv"))


def lsb_file(tmp_path, sigma_mv):
    path = tmp_path / "lsb_table.csv"
    path.write_text(f"corner,lsb_mv,sigma_mv,range_mv\ntt,0.497,{sigma_mv},7.72\n")
    return str(path)


def runs(tmp_path, offsets, biases):
    folder = tmp_path / "trim"
    folder.mkdir()
    for k, (offset, bias) in enumerate(zip(offsets, biases), start=1):
        write_run(folder, "tt", k, offset, 0.1, bias, code=15 + k % 3)
    return str(folder)


def summary(tmp_path, folder, sigma_mv, samples):
    return calibration.summarize(calibration.read_tables(folder),
                                 calibration.read_lsb_table(lsb_file(tmp_path, sigma_mv)), samples)


@pytest.mark.parametrize("biases, worst", [((0.2, -0.7, 0.5), "-0.700 mV (sample 2)"),
                                           ((-0.2, 0.7, -0.5), "+0.700 mV (sample 2)"),
                                           ((0.7, 0.2, -0.5), "+0.700 mV (sample 1)")])
def test_summary_names_the_worst_sample(tmp_path, biases, worst):
    lines, checks = summary(tmp_path, runs(tmp_path, (1.0, -1.0, 0.0), biases), 1.0, 3)
    assert worst in lines[-1] and "15 to 17 (3 codes)" in lines[-1]
    assert all(ok for _, ok in checks)


@pytest.mark.parametrize("population, passes", [(1.0 / 0.66, False), (1.0 / 0.68, True),
                                                (1.0 / 1.49, True), (1.0 / 1.51, False)])
def test_summary_sigma_against_the_population(tmp_path, population, passes):
    # offsets -1, 0, +1: a sigma of exactly 1 mV
    _, checks = summary(tmp_path, runs(tmp_path, (1.0, -1.0, 0.0), (0.1, 0.1, 0.1)), population, 3)
    assert dict(checks)[next(t for t, _ in checks if "sigma before trim" in t)] == passes


def test_summary_counts_samples_and_failed_searches(tmp_path):
    folder = tmp_path / "trim"
    folder.mkdir()
    write_run(folder, "tt", 1, 1.0, 0.1, 0.2)
    write_run(folder, "tt", 2, -1.0, 3.0, None, verdict="range end 31 with +3.000 mV left")
    _, checks = summary(tmp_path, str(folder), 1.4, 3)
    failed = [text for text, ok in checks if not ok]
    assert any("2 samples, 3 expected" in t for t in failed)
    assert any("but samples 2" in t for t in failed)


@pytest.mark.parametrize("text", ["corner,sample\ntt,1\n", "", None])
def test_summary_refuses_a_garbled_table(tmp_path, text):
    folder = tmp_path / "trim"
    (folder / "tt_sample_1").mkdir(parents=True)
    if text is not None:
        (folder / "tt_sample_1" / "trim_table.csv").write_text(text)
    with pytest.raises(EscraError):
        calibration.read_tables(str(folder))


def test_summary_refuses_a_garbled_figure(tmp_path):
    folder = tmp_path / "trim"
    folder.mkdir()
    write_run(folder, "tt", 1, 1.0, 0.1, 0.2)
    path = folder / "tt_sample_1" / "trim_table.csv"
    path.write_text(path.read_text().replace("1.00000", "1.0.0"))
    with pytest.raises(EscraError, match="not a number"):
        calibration.read_tables(str(folder))


@pytest.mark.parametrize("text", [None, "corner,lsb_mv\ntt,0.5\n", "corner,lsb_mv,sigma_mv,range_mv\ntt,0.5,x,7\n"])
def test_summary_refuses_a_missing_or_garbled_lsb_table(tmp_path, text):
    path = tmp_path / "lsb.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(EscraError):
        calibration.read_lsb_table(str(path))


# ---- the code kept over theta ----------------------------------------------------------

def drifting(drift, errors):
    """A window in which the bias rises by `drift` mV from its operating point."""
    seen = []

    def window(code):
        seen.append(code)
        return errors[code] + drift, errors[code]
    return window, seen


def pair(code, error, neighbour, neighbour_error):
    return {"code": code, "error_op_mv": error, "neighbour": neighbour, "neighbour_mv": neighbour_error}


def test_the_drift_moves_the_code_to_the_lower_neighbour():
    # at 13: +0.1 to +0.5 mV; at 12: -0.4 to 0.0 mV, so 12 stays nearer
    window, seen = drifting(0.4, {13: 0.1, 12: -0.4})
    result = calibration.over_theta(pair(13, 0.1, 12, -0.4), window)
    assert seen == [13, 12]
    assert (result["code"], result["neighbour"]) == (12, 13)
    assert result["error_op_mv"] == -0.4 and result["neighbour_mv"] == 0.1
    assert result["bias_error_mv"] == pytest.approx(-0.4)


def test_a_small_drift_keeps_the_nearer_code_without_a_second_run():
    # at 13: +0.1 to +0.15 mV; 12 would reach -0.4 mV, so it is not simulated
    window, seen = drifting(0.05, {13: 0.1, 12: -0.4})
    result = calibration.over_theta(pair(13, 0.1, 12, -0.4), window)
    assert seen == [13]
    assert result["code"] == 13 and result["bias_error_mv"] == pytest.approx(0.15)


@pytest.mark.parametrize("first, second, kept", [(0.30, 0.25, 12), (0.25, 0.30, 13)])
def test_the_second_run_decides_in_both_orders(first, second, kept):
    # the guess favours 12 both times; the simulated windows decide
    def window(code):
        return {13: (first, 0.0), 12: (0.0, -second)}[code]
    result = calibration.over_theta(pair(13, 0.0, 12, -0.1), window)
    assert result["code"] == kept
    assert abs(result["bias_error_mv"]) == pytest.approx(min(first, second))


# ---- a failed search fails its row ------------------------------------------------------

@pytest.mark.parametrize("figure, status", [(-1.01, 0), (1.01, 0), (-0.99, 1), (0.99, 1), (0.0, 1)])
def test_a_failed_search_fails_through_its_figure_or_as_an_error(figure, status):
    assert calibration.failed_search_exit(figure, (-1.0, 1.0)) == status


def test_row_limits_read_the_specification():
    assert calibration.row_limits(os.path.join(ROOT, calibration.LIMITS)) == (-1.0, 1.0)


@pytest.mark.parametrize("text", [None, "kind = 'analog'\n", "[[spec]]\nfigure = 'trim.bias_error_mv'\nmax = 1.0\n",
                                  "[[spec\nfigure = 1\n"])
def test_row_limits_refuse_a_missing_or_garbled_file(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(EscraError):
        calibration.row_limits(str(path))
