"""The readout paper's sizing conditions"""
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from escra.errors import EscraError  # noqa: E402
from escra.figures import paper, sizing  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "escra.limits.toml")

# constants and the specification's point, written out
Q = 1.602176634e-19
K = 1.380649e-23
IPH = 100e-9
RD = 400e3
DARK = 0.025 / 400e3            # 62.5 nA
CURRENT = IPH + DARK            # 162.5 nA
CD = 1e-12
THETA = 10e-6


def by_temp(temp_c):
    corner = next(c for c in paper.read_corners(LIMITS) if c["temp"] == temp_c)
    return paper.point_figures(corner)


def cli(*args):
    return subprocess.run([sys.executable, "-m", "escra.figures.sizing", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# ---- the specification's point -------------------------------------------------

def test_limits_file_reads_every_corner():
    corners = paper.read_corners(LIMITS)
    assert [c["name"] for c in corners] == ["tt", "ss_hot", "ff_cold", "sf", "fs"]
    assert corners[0] == {"name": "tt", "temp": 27.0, "iph": IPH, "rd": RD, "cd": CD,
                          "vbias": -0.025, "theta": THETA}
    groups = paper.group_corners(corners)
    assert [names for names, _ in groups] == [["tt", "sf", "fs"], ["ss_hot"], ["ff_cold"]]


def test_injection_at_27c():
    f = by_temp(27.0)
    t = 300.15
    g = Q * CURRENT / (K * t)
    assert f["current"] == pytest.approx(162.5e-9, rel=1e-12)
    assert f["dark"] == pytest.approx(62.5e-9, rel=1e-12)
    assert f["injection"]["g"] == pytest.approx(g, rel=1e-12)
    assert f["injection"]["g"] == pytest.approx(6.2826e-6, rel=1e-4)
    assert f["injection"]["rd_strict"] == pytest.approx(1.5917e6, rel=1e-4)
    assert f["injection"]["loop"] == pytest.approx(2.5130, rel=1e-4)
    assert f["injection"]["efficiency"] == pytest.approx(0.7153, abs=1e-4)
    assert f["injection"]["meets"] is False
    assert f["gain_strict"] == pytest.approx(10 / (g * RD) - 1, rel=1e-12)


def test_ota_gains_at_27c():
    f = by_temp(27.0)
    g = Q * CURRENT / (K * 300.15)
    small = 0.98 / 0.02 / (g * RD) - 1
    lit_dark = (K * 300.15 / Q) * math.log(162.5 / 62.5) / (0.02 * IPH * RD) - 1
    assert f["gain_small_signal"] == pytest.approx(small, rel=1e-12)
    assert f["gain_small_signal"] == pytest.approx(18.498, abs=1e-3)
    assert f["gain_lit_dark"] == pytest.approx(lit_dark, rel=1e-12)
    assert f["gain_lit_dark"] == pytest.approx(29.893, abs=1e-3)


def test_ktc_at_27c():
    f = by_temp(27.0)["ktc"]
    signal = Q * IPH * THETA
    weak = 2 * 0.5 * K * 300.15 * CD
    strong = 2 * (2 / 3) * K * 300.15 * CD
    assert f["1/2"]["signal"] == pytest.approx(signal, rel=1e-12)
    assert f["1/2"]["noise"] == pytest.approx(weak, rel=1e-12)
    assert f["2/3"]["noise"] == pytest.approx(strong, rel=1e-12)
    assert f["1/2"]["noise"] == pytest.approx(4.144e-33, rel=1e-3)
    assert signal == pytest.approx(1.602e-31, rel=1e-3)
    assert f["1/2"]["ratio"] == pytest.approx(38.66, abs=0.01)
    assert f["2/3"]["ratio"] == pytest.approx(29.00, abs=0.01)
    assert f["1/2"]["meets"] and f["2/3"]["meets"]


@pytest.mark.parametrize("temp_c,g_us,ratio_weak", [(125.0, 4.736, 29.15), (-40.0, 8.088, 49.77)])
def test_other_temperatures(temp_c, g_us, ratio_weak):
    f = by_temp(temp_c)
    t = temp_c + 273.15
    assert f["injection"]["g"] == pytest.approx(Q * CURRENT / (K * t), rel=1e-12)
    assert f["injection"]["g"] * 1e6 == pytest.approx(g_us, abs=1e-3)
    assert f["injection"]["meets"] is False
    assert f["ktc"]["1/2"]["ratio"] == pytest.approx(Q * IPH * THETA / (K * t * CD), rel=1e-12)
    assert f["ktc"]["1/2"]["ratio"] == pytest.approx(ratio_weak, abs=0.01)


# ---- each condition just past its limit ------------------------------------------

@pytest.mark.parametrize("scale,meets", [(1 - 1e-9, False), (1 + 1e-9, True)])
def test_strict_form_edges(scale, meets):
    rd = 10 * K * 300.15 / (Q * CURRENT) * scale
    assert paper.injection(CURRENT, rd, 27.0)["meets"] is meets


@pytest.mark.parametrize("scale,meets", [(1 + 1e-9, False), (1 - 1e-9, True)])
@pytest.mark.parametrize("label,factor", [("1/2", 0.5), ("2/3", 2 / 3)])
def test_ktc_ratio_edges(scale, meets, label, factor):
    c1 = Q * IPH * THETA / (10 * 2 * factor * K * 300.15) * scale
    result = paper.ktc(27.0, c1, IPH, THETA, factor)
    assert result["ratio"] == pytest.approx(10, rel=1e-8)
    assert result["meets"] is meets


def test_small_signal_gain_edges():
    g = paper.conductance(CURRENT, 27.0)
    gain = paper.gain_small_signal(g, RD)
    assert paper.buffered_efficiency(gain, g, RD) == pytest.approx(0.98, rel=1e-12)
    assert paper.buffered_efficiency(gain - 1e-6, g, RD) < 0.98 < paper.buffered_efficiency(gain + 1e-6, g, RD)


def test_lit_dark_gain_edges():
    gain = paper.gain_lit_dark(IPH, DARK, RD, 27.0)
    assert paper.lit_dark_efficiency(gain, IPH, DARK, RD, 27.0) == pytest.approx(0.98, rel=1e-12)
    below = paper.lit_dark_efficiency(gain - 1e-6, IPH, DARK, RD, 27.0)
    above = paper.lit_dark_efficiency(gain + 1e-6, IPH, DARK, RD, 27.0)
    assert below < 0.98 < above


def test_direct_efficiency():
    assert paper.direct_efficiency(1e-6, 1e6) == pytest.approx(0.5, rel=1e-12)
    assert paper.direct_efficiency(1e-5, 1e6) == pytest.approx(10 / 11, rel=1e-12)


# ---- the paper's own points --------------------------------------------------------

def test_paper_points():
    f = paper.paper_figures()
    hot, cold = f[300.0], f[77.0]
    assert hot["limit_resistance"] == pytest.approx(K * 300 / (Q * 1e-7), rel=1e-9)
    assert hot["limit_resistance"] == pytest.approx(258.5e3, rel=1e-3)
    assert cold["limit_resistance"] == pytest.approx(66.35e3, rel=1e-3)
    assert hot["rd_strict"] == pytest.approx(2.585e6, rel=1e-3)
    assert cold["rd_strict"] == pytest.approx(0.6635e6, rel=1e-3)
    assert hot["table_1"] == {"14/50": 1.2e6, "70/10": 0.4e6}
    assert cold["table_1"] == {"14/50": 0.48e6, "70/10": 0.14e6}
    assert all(hot["table_1_larger"].values()) and all(cold["table_1_larger"].values())
    assert hot["kt3_meets"] is False and cold["kt3_meets"] is True
    assert hot["kt3_efficiency"] == pytest.approx(1e6 / 258.52e3 / (1 + 1e6 / 258.52e3), rel=1e-4)
    assert hot["di_limit_rd_strict"] == pytest.approx(10 * K * 300 / (Q * 1e-9), rel=1e-9)
    assert hot["buffered_limit_rd_strict"] == pytest.approx(10 * K * 300 / (Q * 1e-11) / 101, rel=1e-9)
    assert f["cmos"]["rd_strict"] == pytest.approx(10 / 3e-4, rel=1e-12)
    assert f["cmos"]["loop"] == pytest.approx(3.0, rel=1e-12)


# ---- bad input -----------------------------------------------------------------------

@pytest.mark.parametrize("value", [0, -1.0, float("nan"), float("inf"), "1e-7", None, True])
def test_functions_refuse_bad_numbers(value):
    for call, param in [
        (lambda: paper.injection(value, RD, 27.0), "current"),
        (lambda: paper.injection(CURRENT, value, 27.0), "rd"),
        (lambda: paper.ktc(27.0, value, IPH, THETA, 0.5), "c1"),
        (lambda: paper.ktc(27.0, CD, IPH, value, 0.5), "theta"),
        (lambda: paper.ktc(27.0, CD, IPH, THETA, value), "noise_factor"),
        (lambda: paper.gain_lit_dark(IPH, value, RD, 27.0), "dark"),
        (lambda: paper.buffered_efficiency(value, 1e-6, RD), "gain"),
    ]:
        with pytest.raises(EscraError) as err:
            call()
        assert f": {param}:" in str(err.value)


@pytest.mark.parametrize("temp_c", [-273.15, -300.0, float("nan"), "27", None])
def test_functions_refuse_bad_temperatures(temp_c):
    with pytest.raises(EscraError) as err:
        paper.conductance(CURRENT, temp_c)
    assert ": temp:" in str(err.value)


def limits(tmp_path, old=None, new=None, text=None):
    """A copy of the locked limits file, changed in one place, in tmp_path."""
    body = open(LIMITS).read() if text is None else text
    if old is not None:
        assert old in body
        body = body.replace(old, new, 1)
    path = tmp_path / "limits.toml"
    path.write_text(body)
    return str(path)


@pytest.mark.parametrize("change,param,says", [
    (None, "limits", "no limits file"),
    ({"text": "[[corner]\nname = 'tt'\n"}, "limits", "does not parse"),
    ({"old": "rd = 4.0e5, ", "new": ""}, "rd", "no rd in params"),
    ({"old": "iph = 1.0e-7", "new": 'iph = "100n"'}, "iph", "is not a finite number"),
    ({"old": "cd = 1.0e-12", "new": "cd = 0.0"}, "cd", "is not positive"),
    ({"old": "theta = 1.0e-5", "new": "theta = -1.0e-5"}, "theta", "is not positive"),
    ({"old": "vbias = -0.025", "new": "vbias = 0.0"}, "vbias", "no dark current"),
    ({"old": "temp = 125", "new": "temp = -274"}, "temp", "not above -273.15"),
    ({"old": "temp = 27\n", "new": ""}, "temp", "no temp"),
    ({"text": 'kind = "analog"\n'}, "corner", "no [[corner]] table"),
])
def test_bad_limits_fail(tmp_path, change, param, says):
    path = str(tmp_path / "none.toml") if change is None else limits(tmp_path, **change)
    print(f"limits case {param}: expecting {says!r}")
    with pytest.raises(EscraError) as err:
        paper.read_corners(path)
    assert f": {param}:" in str(err.value) and says in str(err.value)
    assert sizing.main(["paper", "--limits", path]) == 2
    proc = cli("paper", "--limits", path)
    assert proc.returncode == 2, proc.stdout + proc.stderr
    assert proc.stdout == ""
    assert proc.stderr.count("\n") == 1 and f": {param}: " in proc.stderr


# ---- the command -----------------------------------------------------------------

def test_command_prints_both_tables():
    proc = cli("paper")
    assert proc.returncode == 0, proc.stdout + proc.stderr
    out = proc.stdout
    print(out)
    lines = out.splitlines()
    assert any(line.split()[:3] == ["corners", "tt", "sf"] for line in lines)
    assert "condition (1) strict, R_d >= 10/g, plain DI             fails      fails      fails" in out
    assert "kTC criterion, H_n 1/2, ratio >= 10                     meets      meets      meets" in out
    assert "ratio, H_n 1/2                                          38.66      29.15      49.77" in out
    assert "slope factor n > 1" in out and 'number for "<<"' in out
    assert "Differences from the paper:" in out
    assert "2.59 times the paper's \"above 1 MOhm\"" in out


def test_command_passes_a_limits_path(tmp_path):
    path = limits(tmp_path, "rd = 4.0e5, cd = 1.0e-12, vbias = -0.025, theta = 1.0e-5, cbus = 2.0e-12}\n\n[[corner]]\n"
                  'name = "ss_hot"', "rd = 4.0e7, cd = 1.0e-12, vbias = -0.025, theta = 1.0e-5, cbus = 2.0e-12}\n\n"
                  '[[corner]]\nname = "ss_hot"')
    proc = cli("paper", "--limits", path)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    line = next(x for x in proc.stdout.splitlines() if x.startswith("condition (1) strict"))
    assert line.split()[-4:] == ["meets", "fails", "fails", "fails"]
