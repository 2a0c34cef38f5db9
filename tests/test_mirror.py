"""Mirror hand figures: ratio sigma and output resistance"""
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from escra.errors import EscraError  # noqa: E402
from escra.figures import sizing  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
CASES = os.path.join(ROOT, "tests", "cases")


def run_deck(tmp_path, case, netlist):
    """Run one deck of tests/cases against a cell's schematic netlist; its printed figures."""
    path = os.path.join(ROOT, "build", "spice", netlist)
    assert os.path.isfile(path), f"no netlist {path}: run make first"
    shutil.copy(os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit"), tmp_path / ".spiceinit")
    with open(os.path.join(CASES, case)) as fh:
        (tmp_path / case).write_text(fh.read().replace("NETLIST", path))
    env = dict(os.environ, PDK="ihp-sg13g2")
    proc = subprocess.run(["ngspice", "-b", case], cwd=tmp_path, env=env, capture_output=True, text=True,
                          timeout=120)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    values = dict(re.findall(r"^(\w+) = (\S+)$", proc.stdout, re.M))
    return {k: float(v) for k, v in values.items()}


# ---- ratio sigma --------------------------------------------------------------

def test_ratio_sigma_from_the_kit_numbers():
    # ota_nsink at tt: 4u/8u units, B 4 against A 2, gm/Id 16.66
    t = sizing.mirror_ratio_terms(KIT, "sg13_hv_nmos", 4.0, 8.0, 2, 4, 16.66)
    vt = 16.66 * 0.007 / (4 * 8) ** 0.5
    beta = ((0.005 / (4 * 8) ** 0.5) ** 2 + (3e-9 / 4e-6) ** 2 + (3e-9 / 8e-6) ** 2) ** 0.5
    assert t["sigma_pct"] == pytest.approx(100 * (1 / 2 + 1 / 4) ** 0.5 * (vt ** 2 + beta ** 2) ** 0.5, rel=1e-12)
    assert t["sigma_pct"] == pytest.approx(1.789, abs=0.001)


@pytest.mark.parametrize("n_ref,n_out", [(1, 4), (4, 1)])
def test_ratio_sigma_unequal_sides_either_way(n_ref, n_out):
    t = sizing.mirror_ratio_terms(KIT, "sg13_hv_pmos", 2.0, 8.0, n_ref, n_out, 10.0)
    unit = sizing.mirror_ratio_terms(KIT, "sg13_hv_pmos", 2.0, 8.0, 1, 1, 10.0)["sigma_pct"] / 2 ** 0.5
    assert t["sigma_pct"] == pytest.approx(unit * (1.25 ** 0.5), rel=1e-12)


@pytest.mark.parametrize("args,param", [
    (("sg13_hv_nmos", 4.0, 8.0, 0, 4, 16.0), "n_ref"),
    (("sg13_hv_nmos", 4.0, 8.0, 2, 1.5, 16.0), "n_out"),
    (("sg13_hv_nmos", 4.0, 8.0, 2, 4, 0.0), "gm_over_id"),
    (("nokit_device", 4.0, 8.0, 2, 4, 16.0), "device"),
])
def test_ratio_sigma_refuses_bad_input(args, param):
    with pytest.raises(EscraError) as err:
        sizing.mirror_ratio_terms(KIT, *args)
    assert err.value.param == param


# ---- output resistance ----------------------------------------------------------

def test_cascode_rout_formula():
    # r_c = 1 Gohm, r_u = 0.5 Gohm, gm + gmb = 10 uS: 1.5e9 + 1e-5 * 1e9 * 5e8
    assert sizing.cascode_rout(8e-6, 2e-6, 1e-9, 2e-9) == pytest.approx(1.5e9 + 5e12, rel=1e-12)


@pytest.mark.parametrize("args", [(0.0, 0.0, 1e-9, 1e-9), (1e-6, -1e-7, 1e-9, 1e-9), (1e-6, 0.0, 0.0, 1e-9),
                                  (1e-6, 0.0, 1e-9, "x")])
def test_cascode_rout_refuses_bad_input(args):
    with pytest.raises(EscraError):
        sizing.cascode_rout(*args)


@pytest.mark.parametrize("case,netlist", [("rout_nsink.sp", "ota_nsink.spice"), ("rout_pload.sp", "ota_pload.spice")])
def test_rout_ac_reading_against_hand_figure(tmp_path, case, netlist):
    """The bench's ac reading of R_out against gm*ro*ro from the same devices' figures, tt."""
    v = run_deck(tmp_path, case, netlist)
    hand = sizing.cascode_rout(v["gm_c"], v["gmb_c"], v["gds_c"], v["gds_u"])
    ok, ratio = sizing.compare(v["rout"], hand, 0.25)
    print(f"{case}: ac {v['rout']:.4g} ohm, hand {hand:.4g} ohm, ratio {ratio:.3f}")
    assert ok, (v, hand)
