"""Injection efficiency against its hand figures"""
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from escra.errors import EscraError  # noqa: E402
from escra.figures import inject  # noqa: E402

UT27 = 1.380649e-23 * 300.15 / 1.602176634e-19
UT125 = 1.380649e-23 * 398.15 / 1.602176634e-19

# made-up plain case: vbias -20 mV over 400 kohm, so 50 nA dark, and 100 nA lit more
PLAIN = {"vbias_mv": -20.0, "plain_bias_dark_mv": -20.0, "iph_na": 100.0, "rd_kohm": 400.0}

# made-up channel figures
CHANNEL = {"window_us": 10.0, "int_start_dark_v": 2.8, "int_start_lit_v": 2.8, "int_end_dark_v": 2.4,
           "int_end_lit_v": 1.7, "g_in_dark_ms": 200.0, "g_in_lit_ms": 500.0, "tau_dark_ns": 2.0,
           "tau_lit_ns": 3.0, "iph_na": 100.0, "rd_kohm": 400.0, "cd_pf": 1.0}
# log mean 300 mS / ln 2.5 = 327.4 mS; slopes 40 and 110 V/ms; in moves
# 3 ns x 110 V/ms - 2 ns x 40 V/ms = 250 uV further lit; with cd's 4 % that is
# 260 uV over 100 nA, 2600 ohm, beside 1/g_dc = 3.054 ohm
G_DC = 0.3 / math.log(2.5)
R_IN = 1 / G_DC + 250e-6 * 1.04 / 100e-9
LOSS_HAND = R_IN / (4e5 + R_IN)


def plain_hand(dark, photo, rd, ut):
    """The large-signal root by fixed-point iteration, which contracts here."""
    eta = 0.5
    for _ in range(500):
        eta = 1 - ut / (photo * rd) * math.log(1 + photo * eta / dark)
    return eta


def write_log(path, figures):
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in figures.items()))
    return str(path)


def plain_log(tmp_path, difference, temp=27.0, bias_difference=0.0, **changes):
    """A log whose efficiency lies difference from the hand figure, and whose
    lit bias gives bias_difference less than that efficiency."""
    figures = dict(PLAIN, **changes)
    figures.setdefault("plain_dark_na", -figures["vbias_mv"] / figures["rd_kohm"] * 1e3)
    ut = inject.thermal_voltage(temp)
    hand = plain_hand(figures["plain_dark_na"] * 1e-9, figures["iph_na"] * 1e-9, figures["rd_kohm"] * 1e3, ut)
    eta = hand + difference
    rise_mv = (1 - eta + bias_difference) * figures["iph_na"] * figures["rd_kohm"] * 1e-3
    figures.setdefault("plain_bias_lit_mv", figures["plain_bias_dark_mv"] + rise_mv)
    (tmp_path / "run.sp").write_text(f"* run at tt\n.temp {temp:g}\n.param vdd=3.3\n")
    return write_log(tmp_path / "run.log", dict(figures, plain_efficiency=eta))


def channel_log(tmp_path, ratio, **changes):
    return write_log(tmp_path / "run.log", dict(CHANNEL, efficiency=1 - ratio * LOSS_HAND, **changes))


def run(capsys, *args):
    rc = inject.main([str(a) for a in args])
    out = capsys.readouterr()
    print(out.out + out.err)
    return rc, out.out, out.err


# ---- hand formulas --------------------------------------------------------------

def test_thermal_voltage():
    assert inject.thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)
    assert inject.thermal_voltage(125) == pytest.approx(34.310e-3, rel=1e-4)


@pytest.mark.parametrize("temp", [-274.0, float("nan"), "27"])
def test_thermal_voltage_refuses_a_bad_temperature(temp):
    with pytest.raises(EscraError):
        inject.thermal_voltage(temp)


@pytest.mark.parametrize("ut,value", [(UT27, 0.5771), (UT125, 0.4975)])
def test_plain_figure_at_the_design_point(ut, value):
    # 62.5 nA dark, 100 nA lit more, 400 kohm: about 0.58 at 27 C and 0.50 at 125 C
    eta = inject.plain_efficiency(62.5e-9, 100e-9, 4e5, ut)
    assert eta == pytest.approx(value, abs=5e-4)
    assert eta == pytest.approx(1 - ut / 0.04 * math.log(1 + 1.6 * eta), abs=1e-12)
    assert eta == pytest.approx(plain_hand(62.5e-9, 100e-9, 4e5, ut), abs=1e-9)


def test_small_signal_figure_at_the_design_point():
    # 162.5 nA / 25.865 mV x 400 kohm = 2.513: 0.7154
    assert inject.small_signal_efficiency(62.5e-9, 100e-9, 4e5, UT27) == pytest.approx(0.7154, abs=5e-4)


@pytest.mark.parametrize("name", ["dark", "photo", "rd", "ut"])
def test_plain_figure_refuses_a_value_that_is_not_positive(name):
    values = dict(dict(dark=62.5e-9, photo=100e-9, rd=4e5, ut=UT27), **{name: 0.0})
    with pytest.raises(EscraError):
        inject.plain_efficiency(**values)


@pytest.mark.parametrize("one,two", [(0.2, 0.5), (0.5, 0.2)])
def test_log_mean_either_order(one, two):
    assert inject.log_mean(one, two) == pytest.approx(0.3 / math.log(2.5), rel=1e-12)


def test_log_mean_of_equal_values():
    assert inject.log_mean(0.25, 0.25) == 0.25


def test_channel_formula():
    t = inject.channel_terms(CHANNEL)
    assert t["g_dc"] == pytest.approx(G_DC, rel=1e-12)
    assert t["slope_dark"] == pytest.approx(4e4, rel=1e-12)
    assert t["slope_lit"] == pytest.approx(1.1e5, rel=1e-12)
    assert t["shift"] == pytest.approx(250e-6, rel=1e-12)
    assert t["loss"] == pytest.approx(LOSS_HAND, rel=1e-12)
    assert t["loss_dc"] == pytest.approx(1 / (1 + G_DC * 4e5), rel=1e-12)
    assert t["loss"] / t["loss_dc"] > 100


def test_channel_with_dark_and_lit_swapped_is_refused():
    swapped = dict(CHANNEL)
    for name in ("int_end", "tau"):
        unit = "_v" if name == "int_end" else "_ns"
        swapped[f"{name}_dark{unit}"], swapped[f"{name}_lit{unit}"] = CHANNEL[f"{name}_lit{unit}"], \
            CHANNEL[f"{name}_dark{unit}"]
    with pytest.raises(EscraError, match="not positive"):
        inject.channel_terms(swapped)


# ---- plain case against the tolerance ----------------------------------------------

@pytest.mark.parametrize("difference,rc", [(0.029, 0), (0.031, 1), (-0.029, 0), (-0.031, 1)])
def test_plain_tolerance_either_way(tmp_path, capsys, difference, rc):
    got, out, err = run(capsys, "plain", plain_log(tmp_path, difference))
    assert got == rc, out + err
    assert ("PASS" if rc == 0 else "FAIL") in out


def test_plain_reads_the_run_temperature(tmp_path, capsys):
    # the hand figure at 125 C passes, and held against 27 C, 0.08 higher, it fails
    log = plain_log(tmp_path, 0.0, temp=125.0)
    rc, out, err = run(capsys, "plain", log)
    assert rc == 0, out + err
    assert "U_T = 34.310 mV" in out
    (tmp_path / "run.sp").write_text(".temp 27\n")
    rc, out, err = run(capsys, "plain", log)
    assert rc == 1, out + err


def test_plain_fails_the_small_signal_figure(tmp_path, capsys):
    # a bench that read g_s rd / (1 + g_s rd), about 0.69 here, with its biases to match
    hand = plain_hand(50e-9, 100e-9, 4e5, UT27)
    small = inject.small_signal_efficiency(50e-9, 100e-9, 4e5, UT27)
    rc, out, err = run(capsys, "plain", plain_log(tmp_path, small - hand))
    assert rc == 1, out + err
    assert "efficiency 0.69" in out and "through rd\n" in out


@pytest.mark.parametrize("share,rc", [(0.9989, 1), (0.9991, 0), (1.0009, 0), (1.0011, 1)])
def test_plain_dark_current_off_vbias_over_rd_fails(tmp_path, capsys, share, rc):
    # 50 nA by vbias/rd; 0.1 % is 50 pA either way
    got, out, err = run(capsys, "plain", plain_log(tmp_path, 0.0, plain_dark_na=50.0 * share))
    assert got == rc, out + err
    assert ("off the design point" in out) == (rc == 1)


@pytest.mark.parametrize("difference,rc", [(0.0011, 1), (0.0009, 0), (-0.0009, 0), (-0.0011, 1)])
def test_plain_bias_route_off_the_current_route_fails(tmp_path, capsys, difference, rc):
    got, out, err = run(capsys, "plain", plain_log(tmp_path, 0.0, bias_difference=difference))
    assert got == rc, out + err
    assert ("unlike the drain current" in out) == (rc == 1)


def test_plain_with_dark_and_lit_swapped_fails(tmp_path, capsys):
    log = plain_log(tmp_path, 0.0)
    figures = {name: inject.log_figure(log, name) for name in inject.PLAIN_FIGURES}
    figures["plain_bias_dark_mv"], figures["plain_bias_lit_mv"] = figures["plain_bias_lit_mv"], -20.0
    figures["plain_efficiency"] = -figures["plain_efficiency"]
    write_log(tmp_path / "run.log", figures)
    rc, out, err = run(capsys, "plain", log)
    assert rc == 1, out + err


def test_plain_with_vbias_forward_is_refused(tmp_path, capsys):
    rc, out, err = run(capsys, "plain", plain_log(tmp_path, 0.0, vbias_mv=20.0, plain_dark_na=50.0))
    assert rc == 2
    assert "-vbias" in err


def test_plain_fails_when_the_small_signal_figure_passes_too(tmp_path, capsys):
    # at 40 Mohm both figures lie near 1, so the check cannot tell them apart
    rc, out, err = run(capsys, "plain", plain_log(tmp_path, 0.0, rd_kohm=4e4, vbias_mv=-2000.0,
                                                  plain_bias_dark_mv=-2000.0))
    assert rc == 1, out + err
    assert "passes too" in out


@pytest.mark.parametrize("tol", [0.0, 0.06, -0.01])
def test_plain_tolerance_out_of_range_is_refused(tmp_path, capsys, tol):
    rc, out, err = run(capsys, "plain", plain_log(tmp_path, 0.0), "--tol", tol)
    assert rc == 2
    assert "tol" in err


def test_plain_without_a_temperature_fails(tmp_path, capsys):
    log = plain_log(tmp_path, 0.0)
    (tmp_path / "run.sp").unlink()
    rc, out, err = run(capsys, "plain", log)
    assert rc == 2
    assert "--temp" in err
    rc, out, err = run(capsys, "plain", log, "--temp", 27)
    assert rc == 0, out + err


def test_plain_with_a_temperature_unlike_the_run_fails(tmp_path, capsys):
    rc, out, err = run(capsys, "plain", plain_log(tmp_path, 0.0, temp=125.0), "--temp", 27)
    assert rc == 2
    assert "125" in err


def test_plain_with_two_temperatures_in_the_deck_fails(tmp_path, capsys):
    log = plain_log(tmp_path, 0.0)
    (tmp_path / "run.sp").write_text(".temp 27\n.temp 125\n")
    rc, out, err = run(capsys, "plain", log)
    assert rc == 2
    assert "2 .temp lines" in err


# The plain bench at tt and ss_hot (signoff sim signoff/escra.toml plain --corner C --samples 0)
PLAIN_RUNS = {
    27.0: {"plain_efficiency": 0.55886943, "plain_dark_na": 62.500012, "plain_bias_dark_mv": -25.000003,
           "plain_bias_lit_mv": -7.3547804, "vbias_mv": -25.0, "iph_na": 100.0, "rd_kohm": 400.0},
    125.0: {"plain_efficiency": 0.48258501, "plain_dark_na": 62.500272, "plain_bias_dark_mv": -25.000003,
            "plain_bias_lit_mv": -4.3034038, "vbias_mv": -25.0, "iph_na": 100.0, "rd_kohm": 400.0},
}


@pytest.mark.parametrize("temp,hand", [(27.0, 0.5771), (125.0, 0.4976)])
def test_plain_runs_against_the_large_signal_figure(tmp_path, capsys, temp, hand):
    # 0.5589 against 0.5771 and 0.4826 against 0.4976
    log = write_log(tmp_path / "run.log", PLAIN_RUNS[temp])
    (tmp_path / "run.sp").write_text(f".temp {temp:g}\n")
    rc, out, err = run(capsys, "plain", log)
    assert rc == 0, out + err
    assert f"large-signal hand {hand:.4f}" in out


@pytest.mark.parametrize("temp", [27.0, 125.0])
def test_plain_runs_miss_the_small_signal_figure(temp):
    # 0.7153 and 0.6545, 0.16 and 0.17 above the runs
    f = PLAIN_RUNS[temp]
    small = inject.small_signal_efficiency(f["plain_dark_na"] * 1e-9, 1e-7, 4e5, inject.thermal_voltage(temp))
    print(f"plain at {temp:g} C: small-signal {small:.4f}, measured {f['plain_efficiency']:.4f}")
    assert small - f["plain_efficiency"] > 2 * inject.PLAIN_TOL


# ---- channel against the tolerance ---------------------------------------------------

@pytest.mark.parametrize("ratio,rc", [(1.249, 0), (1.251, 1), (0.751, 0), (0.749, 1), (2.0, 1), (0.5, 1)])
def test_channel_tolerance_either_way(tmp_path, capsys, ratio, rc):
    got, out, err = run(capsys, "channel", channel_log(tmp_path, ratio))
    assert got == rc, out + err
    assert f"ratio {ratio:.3f}" in out


def test_channel_above_one_fails(tmp_path, capsys):
    rc, out, err = run(capsys, "channel", channel_log(tmp_path, -1.0))
    assert rc == 1, out + err


# The tt figures of the inject bench with the channel alone at the top, all on
# the schematic (signoff run signoff/escra.toml --only spec -j 2).
TT_RUN = {"efficiency": 0.995461, "window_us": 10.0, "int_start_dark_v": 2.800242, "int_start_lit_v": 2.799473,
          "int_end_dark_v": 2.395276, "int_end_lit_v": 1.740475, "g_in_dark_ms": 251.76855, "g_in_lit_ms": 620.43519,
          "tau_dark_ns": 2.6065141, "tau_lit_ns": 2.6691672, "iph_na": 100.0, "rd_kohm": 400.0, "cd_pf": 1.0}


def test_tt_run_against_the_hand_figure(tmp_path, capsys):
    rc, out, err = run(capsys, "channel", write_log(tmp_path / "run.log", TT_RUN))
    assert rc == 0, out + err


def test_tt_run_misses_the_operating_point_figure():
    # g_in at dc alone leaves a loss of 6.1e-6 against the 4.54e-3 measured
    t = inject.channel_terms(TT_RUN)
    ok, ratio = inject.compare(1 - TT_RUN["efficiency"], t["loss_dc"], inject.LOSS_TOL)
    print(f"loss against the operating point's: ratio {ratio:.4g}")
    assert not ok


def test_tt_run_misses_without_the_lit_ramp():
    # the lit run's tau and slope taken as the dark run's
    t = inject.channel_terms(dict(TT_RUN, tau_lit_ns=TT_RUN["tau_dark_ns"], int_end_lit_v=TT_RUN["int_end_dark_v"],
                                  int_start_lit_v=TT_RUN["int_start_dark_v"]))
    assert not inject.compare(1 - TT_RUN["efficiency"], t["loss"], inject.LOSS_TOL)[0]


@pytest.mark.parametrize("tol", [0.0, 0.5, -0.1])
def test_channel_tolerance_that_cannot_fail_a_factor_of_2_is_refused(tmp_path, capsys, tol):
    rc, out, err = run(capsys, "channel", channel_log(tmp_path, 1.0), "--tol", tol)
    assert rc == 2
    assert "tol" in err


# ---- bad logs -------------------------------------------------------------------------

@pytest.mark.parametrize("command,name", [("plain", "plain_dark_na"), ("plain", "plain_efficiency"),
                                          ("plain", "plain_bias_lit_mv"), ("plain", "vbias_mv"),
                                          ("channel", "tau_lit_ns"), ("channel", "efficiency")])
def test_missing_line_fails(tmp_path, capsys, command, name):
    log = plain_log(tmp_path, 0.0) if command == "plain" else channel_log(tmp_path, 1.0)
    text = "".join(row + "\n" for row in open(log).read().splitlines() if not row.startswith(name + " ="))
    open(log, "w").write(text)
    rc, out, err = run(capsys, command, log)
    assert rc == 2
    assert f"printed no {name}" in err


@pytest.mark.parametrize("command,line", [
    ("plain", "plain_efficiency = 0.5.5"),
    ("plain", "iph_na = nan"),
    ("plain", "plain_bias_dark_mv = -25.0.1"),
    ("channel", "g_in_lit_ms = 6.2e+0.2"),
    ("channel", "efficiency = -"),
])
def test_garbled_line_fails(tmp_path, capsys, command, line):
    log = plain_log(tmp_path, 0.0) if command == "plain" else channel_log(tmp_path, 1.0)
    name = line.split()[0]
    text = "".join(line + "\n" if row.startswith(name + " =") else row + "\n" for row in open(log).read().splitlines())
    open(log, "w").write(text)
    rc, out, err = run(capsys, command, log)
    assert rc == 2
    assert repr(line) in err


@pytest.mark.parametrize("command", ["plain", "channel"])
def test_missing_log_fails(tmp_path, capsys, command):
    rc, out, err = run(capsys, command, tmp_path / "none.log", *(["--temp", 27] if command == "plain" else []))
    assert rc == 2
    assert "missing" in err


@pytest.mark.parametrize("name,says", [("g_in_dark_ms", "g_in_dark"), ("window_us", "window"), ("rd_kohm", "rd")])
def test_channel_refuses_a_figure_that_is_not_positive(tmp_path, capsys, name, says):
    rc, out, err = run(capsys, "channel", channel_log(tmp_path, 1.0, **{name: 0.0}))
    assert rc == 2
    assert f"{says} = 0.0 is not positive" in err
