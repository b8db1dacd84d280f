"""Sizing helpers and the coded tank model (vuoct8/design.py)."""
import json

import pytest

from vuoct8 import design
from vuoct8.theory import dualtank


@pytest.mark.parametrize("c", [0.1e-12, 1e-12, 7.9e-12])
def test_cmim_side_inverts_the_kit_density(c):
    assert design.cmim_cap(design.cmim_side(c)) == pytest.approx(c, rel=1e-9)


def test_gate_loading_limits():
    # no coupling cap and no gate cap: the C node sees nothing
    assert design.gate_loading(1e-12, 0.0, 0.0) == pytest.approx(0.0, abs=1e-20)
    # gate held still by a huge gate cap: the full C_CC + C_PC load the node
    assert design.gate_loading(1e-12, 1e-12, 1e-6) == pytest.approx(2e-12, rel=1e-5)


def test_sizing_report_is_self_consistent():
    s = json.loads(design.REPORT.read_text())
    t, p = s["tank"], s["prediction"]
    w_hi = dualtank.resonances(t["L1"], t["C1_total"], t["L2"], t["C2"], t["Cx"])[1]
    assert w_hi / 6.283185307179586 == pytest.approx(p["f_tank"], rel=1e-9)
    # the ring mode sits above the tank (eq. 14) and near the band centre
    assert p["f_ring"] > p["f_tank"]
    assert p["f_ring"] == pytest.approx(s["design"]["f0"], rel=0.005)
    assert 1.2 < p["gain_gd"] < 1.5


def test_params_file_matches_sizing():
    s = json.loads(design.REPORT.read_text())
    text = design.PARAMS.read_text()
    for k, v in s["params"].items():
        assert f".param {k}={v}\n" in text
