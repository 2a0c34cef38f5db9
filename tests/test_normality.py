"""Dark-level spread: theta/sigma against a normal spread"""
import math
import os
import sys
from statistics import NormalDist

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from escra.errors import EscraError  # noqa: E402
from escra.figures import normality  # noqa: E402

# normal quantiles at (i - 0.5)/16, i = 1 ... 16
QUANTILES = [NormalDist().inv_cdf((i - 0.5) / 16) for i in range(1, 17)]
# theta = 2/16 of the upper eight, sigma = sqrt(sum of squares / 15)
THETA_HAND = 2.0 / 16.0 * (0.0784124 + 0.2372021 + 0.4022501 + 0.5791322 + 0.7764218 + 1.0099902
                           + 1.3180109 + 1.8627319)
SIGMA_HAND = math.sqrt(2.0 * (0.0784124 ** 2 + 0.2372021 ** 2 + 0.4022501 ** 2 + 0.5791322 ** 2
                              + 0.7764218 ** 2 + 1.0099902 ** 2 + 1.3180109 ** 2 + 1.8627319 ** 2) / 15.0)
# the band for sets of 16 from a second draw (numpy, 400000 sets, seed 1)
BAND_16 = (0.6829, 0.8709)


def levels(values, mean=500.0, scale=1.5):
    return [mean + scale * v for v in values]


def write_logs(tmp_path, values, lines=None):
    paths = []
    for i, value in enumerate(values, start=1):
        folder = tmp_path / f"tt_sample_{i}"
        folder.mkdir()
        path = folder / "command.log"
        text = lines[i - 1] if lines else f"calibration: sample {i}\nlevel_mv = {value!r}\n"
        path.write_text(text)
        paths.append(str(path))
    return paths


def run(capsys, *args):
    rc = normality.main([str(a) for a in args])
    out = capsys.readouterr()
    print(out.out + out.err)
    return rc, out.out, out.err


def solve(family, target, low, high):
    """The parameter at which the family's ratio meets target, by bisection."""
    f_low = normality.spread(family(low))["ratio"] - target
    for _ in range(80):
        mid = 0.5 * (low + high)
        f_mid = normality.spread(family(mid))["ratio"] - target
        if (f_mid > 0) == (f_low > 0):
            low, f_low = mid, f_mid
        else:
            high = mid
    return 0.5 * (low + high)


# ---- figures -------------------------------------------------------------------

def test_quantile_set_against_the_hand_figures():
    got = normality.spread(QUANTILES)
    assert got["theta"] == pytest.approx(THETA_HAND, rel=1e-6)
    assert got["sigma"] == pytest.approx(SIGMA_HAND, rel=1e-6)
    assert THETA_HAND / SIGMA_HAND == pytest.approx(0.78885, abs=1e-5)
    assert got["ratio"] == pytest.approx(0.78885, abs=1e-5)
    # sigma over n gives the paper's form, sqrt(16/15) higher
    assert got["ratio_n"] == pytest.approx(0.78885 * math.sqrt(16.0 / 15.0), abs=1e-5)


def test_figures_follow_the_levels_not_their_scale():
    got = normality.spread(levels(QUANTILES))
    assert got["mean"] == pytest.approx(500.0)
    assert got["sigma"] == pytest.approx(1.5 * SIGMA_HAND, rel=1e-6)
    assert got["theta"] == pytest.approx(1.5 * THETA_HAND, rel=1e-6)
    assert got["ratio"] == pytest.approx(0.78885, abs=1e-5)


def test_two_valued_set_reads_the_root_of_15_over_16():
    got = normality.spread([-1.0] * 8 + [1.0] * 8)
    assert got["theta"] == pytest.approx(1.0)
    assert got["ratio"] == pytest.approx(math.sqrt(15.0 / 16.0))
    assert got["ratio_n"] == pytest.approx(1.0)


@pytest.mark.parametrize("order", ["ascending", "descending", "shuffled"])
def test_order_of_the_values_changes_nothing(order):
    values = levels(QUANTILES[:-1] + [4.0])
    if order == "descending":
        values = values[::-1]
    elif order == "shuffled":
        values = values[1::2] + values[0::2]
    got = normality.spread(values)
    reference = normality.spread(sorted(values))
    for key in ("mean", "sigma", "theta", "ratio"):
        assert got[key] == pytest.approx(reference[key], rel=1e-12)


def test_equal_values_have_no_sigma():
    with pytest.raises(EscraError, match="sigma is zero"):
        normality.spread([512.0] * 16)


# ---- band ----------------------------------------------------------------------

def test_band_of_16_against_a_second_draw():
    low, high = normality.band(16)
    assert low == pytest.approx(BAND_16[0], abs=0.004)
    assert high == pytest.approx(BAND_16[1], abs=0.004)


def test_band_of_400_against_the_large_sample_figure():
    # sqrt(2/pi) +- 1.96 sqrt((1 - 3/pi)/n), the ratio's spread for large n
    half = 1.96 * math.sqrt((1.0 - 3.0 / math.pi) / 400.0)
    low, high = normality.band(400, draws=4000)
    assert low == pytest.approx(normality.NORMAL_RATIO - half, abs=0.003)
    assert high == pytest.approx(normality.NORMAL_RATIO + half, abs=0.003)


def test_band_is_the_same_every_run():
    assert normality.band(16) == normality.band(16)


@pytest.mark.parametrize("ratio,ok", [(0.70, True), (0.86, True), (0.60, False), (0.95, False)])
def test_verdict_sides(ratio, ok):
    assert normality.verdict(ratio, *BAND_16) is ok


# ---- command line --------------------------------------------------------------

def test_quantile_set_passes(tmp_path, capsys):
    rc, out, _ = run(capsys, *write_logs(tmp_path, levels(QUANTILES)))
    assert rc == 0
    assert "theta/sigma 0.7889 against 0.7979" in out
    assert "over n - 1" in out
    assert out.count("normality: read ") == 16
    assert "inside the band: PASS" in out


@pytest.mark.parametrize("values,ratio", [
    ([-1.0] * 8 + [1.0] * 8, "0.9682"),
    (QUANTILES[:-1] + [10.0], "0.5210"),
])
def test_sets_far_from_normal_fail(tmp_path, capsys, values, ratio):
    rc, out, _ = run(capsys, *write_logs(tmp_path, levels(values)))
    assert rc == 1
    assert f"theta/sigma {ratio} outside the band: FAIL" in out


def test_uniform_set_of_16_is_not_told_apart(tmp_path, capsys):
    # a uniform spread reads sqrt(3)/2 = 0.866 for large n (0.840 here), inside the band of 16
    uniform = [(i - 0.5) / 16 for i in range(1, 17)]
    rc, out, _ = run(capsys, *write_logs(tmp_path, levels(uniform, scale=10.0)))
    assert rc == 0
    assert "theta/sigma 0.8402 inside the band" in out


def test_just_past_each_end_of_the_band(tmp_path, capsys):
    low, high = normality.band(16)

    # an outlier pulled out lowers the ratio; a pull towards two values raises it
    def outlier(u):
        return QUANTILES[:-1] + [QUANTILES[-1] + u]

    def two_valued(t):
        return [(1.0 - t) * z + t * math.copysign(1.0, z) for z in QUANTILES]

    cases = [(outlier(solve(outlier, low + 0.002, 0.0, 10.0)), 0),
             (outlier(solve(outlier, low - 0.002, 0.0, 10.0)), 1),
             (two_valued(solve(two_valued, high - 0.002, 0.0, 1.0)), 0),
             (two_valued(solve(two_valued, high + 0.002, 0.0, 1.0)), 1)]
    for i, (values, rc_expected) in enumerate(cases):
        folder = tmp_path / f"case_{i}"
        folder.mkdir()
        rc, _, _ = run(capsys, *write_logs(folder, levels(values)))
        assert rc == rc_expected, i


@pytest.mark.parametrize("count", [15, 17])
def test_wrong_count_of_logs_fails(tmp_path, capsys, count):
    values = levels(QUANTILES) + [501.0]
    rc, _, err = run(capsys, *write_logs(tmp_path, values[:count]))
    assert rc == 2
    assert f"{count} logs given, 16 expected" in err


def test_count_option(tmp_path, capsys):
    paths = write_logs(tmp_path, levels(QUANTILES))
    rc, out, _ = run(capsys, *paths[:8], "--count", "8")
    assert rc in (0, 1) and "count 8" in out
    rc, _, _ = run(capsys, *paths, "--count", "8")
    assert rc == 2


def test_missing_log_fails(tmp_path, capsys):
    paths = write_logs(tmp_path, levels(QUANTILES))
    os.remove(paths[6])
    rc, _, err = run(capsys, *paths)
    assert rc == 2 and f"{paths[6]} is missing" in err


def test_unmatched_glob_fails(tmp_path, capsys):
    # the shell hands an unmatched pattern over as it is
    rc, _, err = run(capsys, str(tmp_path / "tt_sample_*" / "command.log"))
    assert rc == 2 and "1 logs given, 16 expected" in err
    rc, _, err = run(capsys, str(tmp_path / "tt_sample_*" / "command.log"), "--count", "1")
    assert rc == 2


@pytest.mark.parametrize("text", [
    "calibration: sample 3\n",
    "level_mv = 500.1\nlevel_mv = 500.2\n",
    "level_mv = 5.0.1\n",
    "level_mv = nan\n",
    "level_mv = inf\n",
    "level_mv = \n",
    "level_mv = 500.1 mV\n",
])
def test_garbled_or_missing_level_fails(tmp_path, capsys, text):
    values = levels(QUANTILES)
    lines = [f"level_mv = {v!r}\n" for v in values]
    lines[2] = text
    rc, _, err = run(capsys, *write_logs(tmp_path, values, lines))
    assert rc == 2
    assert "tt_sample_3" in err


def test_equal_levels_fail(tmp_path, capsys):
    rc, _, err = run(capsys, *write_logs(tmp_path, [512.0] * 16))
    assert rc == 2 and "sigma is zero" in err


@pytest.mark.parametrize("text,value", [
    ("level_mv = 5.123e+02\n", 512.3),
    ("  level_mv   =   -3.5\n", -3.5),
    ("code = 16\nlevel_mv = .5\nbias_error_mv = 0.2\n", 0.5),
])
def test_read_level_forms(tmp_path, text, value):
    path = tmp_path / "command.log"
    path.write_text(text)
    assert normality.read_level(str(path)) == pytest.approx(value)
