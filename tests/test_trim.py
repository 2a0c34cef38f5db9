"""Trim DAC sizing: LSB table and reach"""
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from escra.errors import EscraError  # noqa: E402
from escra.figures import trim  # noqa: E402
from escra.figures.measured import compare, parse_log  # noqa: E402

PAIR = {"gm_us": 7.2, "gm_over_id": 24.0}
DAC = {"lsb_na": 3.6, "dnl_max": 0.004}
REACH = {"range_low_mv": 7.75, "range_high_mv": -7.75, "halved_a_mv": 29.0, "halved_b_mv": -29.0,
         "shift_c7_mv": 4.25, "step_c7_mv": -0.5, "shift_c24_mv": -4.25, "step_c24_mv": -0.5}
POPULATION = {"pair_offset_sigma": 0.93, "nsink_match_sigma": 1.34, "pload_ratio_b_sigma": 1.0}
SIGMAS = {"dac_step_sigma": {"tt": 0.15}, "dac_step_sigma_hot": {}}


def checks_of(row):
    return {text.split()[0]: ok for text, ok in row["checks"]}


# ---- simulation output ---------------------------------------------------------

def test_parse_log_reads_the_figures():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "i_code0 = -56.0848\nlsb_na = 3.618374e+00\ndnl_min = -1.18677e-03\n"
            "Note: Simulation executed from .control section\n")
    assert parse_log(text, "dac at tt") == {"i_code0": -56.0848, "lsb_na": 3.618374, "dnl_min": -0.00118677}


@pytest.mark.parametrize("text", [
    "",
    "Note: Simulation executed from .control section\n",
    "lsb_na = 3.6\nlsb_na = 3.7\n",
    "lsb_na = nan\n",
    "lsb_na = 1.2.3\n",
])
def test_parse_log_refuses_missing_or_garbled_output(text):
    with pytest.raises(EscraError):
        parse_log(text, "dac at tt")


def test_need_names_what_is_missing():
    with pytest.raises(EscraError, match="gm_us"):
        trim.need({"gm_over_id": 24.0}, ("gm_us",), "pair at tt")


def test_read_sigmas(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\n'
                    'pair_offset_sigma,"tt, sigma of 30 samples",0.93,mV,layout\n'
                    'dac_lsb,tt,3.6,nA,layout\n')
    assert trim.read_sigmas(str(path), ("pair_offset_sigma",)) == {"pair_offset_sigma": {"tt": 0.93}}


@pytest.mark.parametrize("body", [
    'row,where,value\npair_offset_sigma,"tt, sigma of 30 samples",0.93\n',
    'row,where,value,unit,netlist\npair_offset_sigma,tt,0.93,mV,layout\n',
    'row,where,value,unit,netlist\npair_offset_sigma,"tt, sigma of 30 samples",x,mV,layout\n',
    'row,where,value,unit,netlist\npair_offset_sigma,"tt, sigma of 30 samples",0.93,mV,schematic\n',
])
def test_read_sigmas_refuses_garbled_files(tmp_path, body):
    path = tmp_path / "values.csv"
    path.write_text(body)
    with pytest.raises(EscraError):
        trim.read_sigmas(str(path), ("pair_offset_sigma",))


def test_read_sigmas_refuses_a_missing_file(tmp_path):
    with pytest.raises(EscraError, match="no values file"):
        trim.read_sigmas(str(tmp_path / "none.csv"), ("pair_offset_sigma",))


# ---- hand figures --------------------------------------------------------------

def test_lsb_in_mv_is_current_over_gm():
    # 3.6 nA over 7.2 uS: 0.5 mV
    assert trim.lsb_mv(3.6, 7.2) == pytest.approx(0.5)
    for bad in ((0.0, 7.2), (3.6, 0.0), (-3.6, 7.2)):
        with pytest.raises(EscraError):
            trim.lsb_mv(*bad)


def test_expected_shift_sign_and_size():
    # code 7: (2*7 - 31)/2 = -8.5 LSB of net current into A's node, so +8.5 LSB of offset
    assert trim.expected_shift_mv(7, 0.5) == pytest.approx(4.25)
    assert trim.expected_shift_mv(24, 0.5) == pytest.approx(-4.25)
    assert trim.expected_shift_mv(0, 1.0) == pytest.approx(15.5)
    assert trim.expected_shift_mv(31, 1.0) == pytest.approx(-15.5)


def test_pretrim_sigma_hand():
    # 0.93 mV, 1.34 % of 500 nA and 1 % of 200 nA over 7.12 uS, in quadrature
    hand = math.sqrt(0.93 ** 2 + (0.0134 * 500 / 7.12) ** 2 + (0.01 * 200 / 7.12) ** 2)
    assert trim.pretrim_sigma_mv(0.93, 1.34, 1.0, 7.12) == pytest.approx(hand)
    assert hand == pytest.approx(1.3525, abs=1e-4)


def test_residual_hand_and_negative_dnl():
    # 0.35 + (0.02 + 0.45) * 0.7 + 0.05 = 0.729 mV
    assert trim.residual_mv(0.7, 0.02, 0.15) == pytest.approx(0.729)
    # a step shorter than an LSB leaves no wider gap
    assert trim.residual_mv(0.7, -0.3, 0.15) == pytest.approx(0.35 + 0.45 * 0.7 + 0.05)


def test_past_range_picks_the_end_of_the_same_sign_in_both_orders():
    assert trim.past_range(20.0, 8.0, -5.0) == pytest.approx(2.5)
    assert trim.past_range(20.0, -5.0, 8.0) == pytest.approx(2.5)
    assert trim.past_range(-20.0, 8.0, -5.0) == pytest.approx(4.0)
    assert trim.past_range(-20.0, -5.0, 8.0) == pytest.approx(4.0)
    with pytest.raises(EscraError):
        trim.past_range(20.0, 8.0, 5.0)


# ---- comparison ----------------------------------------------------------------

@pytest.mark.parametrize("measured,ok", [
    (1.049, True), (0.951, True), (1.051, False), (0.949, False), (2.0, False), (0.5, False), (-1.0, False)])
def test_compare_limits(measured, ok):
    assert compare(measured, 1.0, 0.05)[0] is ok


def test_compare_refuses_a_tolerance_that_passes_a_factor_of_two():
    with pytest.raises(ValueError):
        compare(1.0, 1.0, 0.5)


def test_reach_checks_pass_and_catch_a_swapped_sign():
    good = trim.reach_checks("tt", PAIR, DAC, REACH, 0.05)
    assert len(good) == 4 and all(ok for _, ok in good)
    swapped = dict(REACH, shift_c7_mv=-4.25)
    assert [ok for _, ok in trim.reach_checks("tt", PAIR, DAC, swapped, 0.05)] == [False, True, True, True]
    doubled = dict(REACH, step_c24_mv=-1.0)
    assert [ok for _, ok in trim.reach_checks("tt", PAIR, DAC, doubled, 0.05)] == [True, True, True, False]


# ---- the LSB table's budget ----------------------------------------------------

def test_corner_row_meets_every_budget():
    row = trim.corner_row("tt", PAIR, DAC, REACH, POPULATION, SIGMAS)
    assert row["lsb_mv"] == pytest.approx(0.5)
    assert all(ok for _, ok in row["checks"]), row["checks"]
    assert "| tt |" in trim.table([row])


def test_residual_just_past_its_limit_fails():
    # 0.5 * L + (0.004 + 0.45) * L + 0.05 = 0.8 at L = 0.78616 mV
    lsb_na = 0.786164 * PAIR["gm_us"]
    inside = trim.corner_row("tt", PAIR, dict(DAC, lsb_na=lsb_na * 0.999), REACH, POPULATION, SIGMAS)
    past = trim.corner_row("tt", PAIR, dict(DAC, lsb_na=lsb_na * 1.001), REACH, POPULATION, SIGMAS)
    assert checks_of(inside)["residual"] is True
    assert checks_of(past)["residual"] is False


def test_range_just_under_four_sigma_fails():
    sigma = trim.pretrim_sigma_mv(0.93, 1.34, 1.0, PAIR["gm_us"])
    for scale, ok in ((1.001, True), (0.999, False)):
        end = 4 * sigma * scale
        reach = dict(REACH, range_low_mv=end, range_high_mv=-end - 1.0)
        assert checks_of(trim.corner_row("tt", PAIR, DAC, reach, POPULATION, SIGMAS))["range"] is ok
        reach = dict(REACH, range_low_mv=end + 1.0, range_high_mv=-end)
        assert checks_of(trim.corner_row("tt", PAIR, DAC, reach, POPULATION, SIGMAS))["range"] is ok


def test_one_sided_range_fails():
    with pytest.raises(EscraError):
        trim.corner_row("tt", PAIR, DAC, dict(REACH, range_high_mv=0.5), POPULATION, SIGMAS)


def test_halved_offset_at_the_range_is_no_catch():
    reach = dict(REACH, halved_a_mv=7.75)
    assert checks_of(trim.corner_row("tt", PAIR, DAC, reach, POPULATION, SIGMAS))["halved"] is False
    reach = dict(REACH, halved_b_mv=-7.76)
    assert checks_of(trim.corner_row("tt", PAIR, DAC, reach, POPULATION, SIGMAS))["halved"] is True


def test_corner_row_needs_exactly_one_step_sigma():
    both = dict(SIGMAS, dac_step_sigma_hot={"tt": 0.1})
    with pytest.raises(EscraError):
        trim.corner_row("tt", PAIR, DAC, REACH, POPULATION, both)
    none = dict(SIGMAS, dac_step_sigma={})
    with pytest.raises(EscraError):
        trim.corner_row("tt", PAIR, DAC, REACH, POPULATION, none)
    partial = {k: v for k, v in POPULATION.items() if k != "pload_ratio_b_sigma"}
    with pytest.raises(EscraError, match="pload_ratio_b_sigma"):
        trim.corner_row("tt", PAIR, DAC, REACH, partial, SIGMAS)


def test_dac_checks_against_two_units():
    dac = {"lsb_na": 3.618, "msb_step_lsb": 0.9988}
    assert all(ok for _, ok in trim.dac_checks("tt", dac, 1.8, 0.05))
    # a unit current taken for the LSB is off by 2
    assert not any(ok for _, ok in trim.dac_checks("tt", dac, 3.6, 0.05))
    deleted = dict(dac, msb_step_lsb=0.0)
    assert [ok for _, ok in trim.dac_checks("tt", deleted, 1.8, 0.05)] == [True, False]
    half = dict(dac, msb_step_lsb=0.5)
    assert [ok for _, ok in trim.dac_checks("tt", half, 1.8, 0.05)] == [True, False]


def test_unit_current_of_the_channel_dac():
    assert trim.unit_current_na(os.path.join(ROOT, "cells", "trim_dac.toml")) == pytest.approx(1.75)
    with pytest.raises(EscraError, match="not a dac"):
        trim.unit_current_na(os.path.join(ROOT, "cells", "ota_inpair.toml"))


def test_read_sigmas_refuses_a_row_that_is_not_there(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\n'
                    'pair_offset_sigma,"tt, sigma of 30 samples",0.93,mV,layout\n')
    with pytest.raises(EscraError, match="dac_step_sigma"):
        trim.read_sigmas(str(path), ("pair_offset_sigma", "dac_step_sigma"))


# ---- population sigmas -----------------------------------------------------------

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
GM_OVER_ID_TT = {"pair": 23.7, "nsink": 16.66, "pload": 10.05}


def population(gm_over_id):
    assert os.path.isdir(KIT), f"no kit at {KIT}"
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        return trim.population_sigmas(KIT, trim.load_cells(KIT), gm_over_id)
    finally:
        os.chdir(cwd)


def test_population_sigmas_at_tt_against_the_hand_figures():
    # sqrt(2/n) sqrt(sigma_VT^2 + (sigma_beta / gm/Id)^2) for the pair's 4 units a side,
    # sqrt(1/n_out + 1/n_ref) sqrt((gm/Id sigma_VT)^2 + sigma_beta^2) for a mirror:
    # sinks B 4 against C 4 at 16.66 /V, load B 2 against A 2 at 10.05 /V
    got = population(GM_OVER_ID_TT)
    assert got["pair_offset_sigma"] == pytest.approx(1.1294, abs=1e-3)
    assert got["nsink_match_sigma"] == pytest.approx(1.4603, abs=1e-3)
    assert got["pload_ratio_b_sigma"] == pytest.approx(1.1455, abs=1e-3)
    # the offset before trim at gm 7.12 uS a side
    hand = math.sqrt(1.1294 ** 2 + (0.014603 * 500 / 7.12) ** 2 + (0.011455 * 200 / 7.12) ** 2)
    assert hand == pytest.approx(1.5596, abs=1e-3)


def test_population_sigmas_take_each_bench_its_own_gm_over_id():
    swapped = population(dict(GM_OVER_ID_TT, nsink=10.05, pload=16.66))
    good = population(GM_OVER_ID_TT)
    assert swapped["nsink_match_sigma"] < 0.75 * good["nsink_match_sigma"]
    assert swapped["pload_ratio_b_sigma"] > 1.4 * good["pload_ratio_b_sigma"]


def rows_of(ratios):
    return [{"corner": c, "range_over_four": r} for c, r in ratios]


@pytest.mark.parametrize("ratios,short", [
    ([("tt", 1.24), ("ff_cold", 0.999)], ["ff_cold"]),
    ([("ff_cold", 0.999), ("tt", 1.24)], ["ff_cold"]),
    ([("tt", 1.24), ("ff_cold", 1.001)], []),
    ([("ff_cold", 1.001), ("tt", 0.98)], ["tt"]),
])
def test_short_corners_in_both_orders(ratios, short):
    assert trim.short_corners(rows_of(ratios)) == short


def test_range_over_four_sigma_in_the_row():
    sigma = trim.pretrim_sigma_mv(0.93, 1.34, 1.0, PAIR["gm_us"])
    end = 4 * sigma * 0.999
    row = trim.corner_row("tt", PAIR, DAC, dict(REACH, range_low_mv=end, range_high_mv=-end - 1.0),
                          POPULATION, SIGMAS)
    assert row["range_over_four"] == pytest.approx(0.999)
    assert trim.short_corners([row]) == ["tt"]
    assert "| 0.999 |" in trim.table([row])


def read_population300():
    with open(os.path.join(ROOT, "tests", "cases", "trim_population300.csv")) as fh:
        lines = [line.strip().split(",") for line in fh if line.strip()]
    head = lines[0]
    return [dict(zip(head, [row[0]] + [float(v) for v in row[1:]])) for row in lines[1:]]


def test_population_sigmas_against_300_samples():
    # The sigmas of 300 samples (signoff sim ... --samples 300, extracted
    # netlists, seeds 1 to 300) and the nominal gm/Id of the pair, nsink and
    # pload benches at each corner, from commit fad25a7. A 300-sample sigma
    # scatters by about 4 %, so 0.12 holds them and still fails a factor of
    # sqrt(2), a per-device sigma taken for the pair's.
    recorded = read_population300()
    assert [r["corner"] for r in recorded] == list(trim.CORNERS)
    for r in recorded:
        gmids = {b: r[f"gm_over_id_{b}"] for b in ("pair", "nsink", "pload")}
        hand = population(gmids)
        for row in ("pair_offset_sigma", "nsink_match_sigma", "pload_ratio_b_sigma"):
            ok, ratio = compare(r[row], hand[row], 0.12)
            print(f"{r['corner']} {row}: 300 samples {r[row]:.4f}, Pelgrom {hand[row]:.4f}, ratio {ratio:.3f}")
            assert ok, (r["corner"], row, ratio)
            assert not compare(r[row] * math.sqrt(2.0), hand[row], 0.12)[0]
