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


def _instance(path, name):
    """{param: text} of one instance line of a netlist, by its instance name."""
    for ln in (design.REPO / path).read_text().splitlines():
        if ln.split() and ln.split()[0] == name:
            return dict(kv.split("=", 1) for kv in ln.split() if "=" in kv)
    raise AssertionError(f"{name} not in {path}")


def test_the_bias_replica_is_a_scaled_copy_of_one_core_half():
    """The tails' current is the replica's times N only if the replica is the core's pair device
    over its tail at the same lengths, each at 1/N of the width (docs/hand-analysis.md#bias25)."""
    core, bias = "blocks/lo8_core/netlist/lo8_core.spice", "blocks/lo8_bias/netlist/lo8_bias.spice"
    m1, m3 = _instance(core, "XM1"), _instance(core, "XM3")
    r1, r3 = _instance(bias, "XMR1"), _instance(bias, "XMR3")
    assert (m1["w"], m1["l"]) == ("{m1_w}", "{m1_l}") and (m3["w"], m3["l"]) == ("{tail_w}", "{tail_l}")
    assert (r1["w"], r1["l"]) == ("{m1_w/bias_rep_n}", "{m1_l}")
    assert (r3["w"], r3["l"]) == ("{tail_w/bias_rep_n}", "{tail_l}")


def test_bias_sizes_follow_the_design_file():
    """The PMOS branch into the replica carries i_vbt: its width is the unit's times
    i_vbt / (np_ratio x iref) rounded to whole unit fingers; the IREF diode and its mirror are
    the design file's."""
    cfg = design.load_design()
    b = cfg["bias"]
    text = design.PARAMS.read_text()
    par = dict(ln.split()[1].split("=", 1) for ln in text.splitlines() if ln.startswith(".param"))
    um = lambda x: float(x.rstrip("u")) * 1e-6          # noqa: E731
    ratio = b["i_vbt"] / (b["np_ratio"] * b["iref"])
    assert um(par["bias_mp2_w"]) == pytest.approx(b["mp_w"] * round(ratio), rel=1e-3)
    assert um(par["bias_mb1_w"]) == pytest.approx(b["in_w"] * b["np_ratio"], rel=1e-3)
    assert um(par["bias_in_w"]) == pytest.approx(b["in_w"], rel=1e-3)
    assert int(par["bias_rep_n"]) == b["rep_n"]
    # the tails' nominal current, 2 x rep_n x i_vbt a core, leaves room under the row's limit for
    # what the swing adds (measured +15-20 %, docs/hand-analysis.md#bias25)
    from vuoct8 import spec
    row = spec.row("i_core")
    assert 2 * b["rep_n"] * b["i_vbt"] * 1.2 < row["limit"]["max"] / row["scale"]


def _sized(cfg):
    """sized_params for cfg with the design's coils and placeholder capacitor sizes (the bias
    sizes read only cfg['bias'])."""
    geo = {n: dict(zip(("w", "s", "d", "nr_r"), cfg["tank_geometry"][n])) for n in ("tank_l1", "tank_l2")}
    return design.sized_params(cfg, geo, 30.0, 20.0, 0.5e-12, 0.5e-12, 100.0)


def test_mp2_is_whole_unit_fingers():
    """MP2 mirrors the PMOS unit MP0 (one finger of bias_mp_w, lo8_bias.spice): it is drawn as
    whole fingers of the unit's width, also when i_vbt / (np_ratio x iref) is no integer (a finger
    of another width does not copy the unit's current in proportion to its width)."""
    um = lambda x: float(x.rstrip("u")) * 1e-6          # noqa: E731
    cfg = design.load_design()
    b = cfg["bias"]
    assert "XMP0 NP NP VDD VDD sg13_lv_pmos w={bias_mp_w} l=0.5u ng=1" in (
        design.REPO / "blocks/lo8_bias/netlist/lo8_bias.spice").read_text()
    p = _sized(cfg)
    assert (p["bias_mp2_w"], p["bias_mp2_ng"]) == ("48.000u", 2)      # today's design: ratio 2
    b["i_vbt"] *= 1.3                                                 # ratio 2.6
    p = _sized(cfg)
    assert p["bias_mp2_ng"] == 3
    assert um(p["bias_mp2_w"]) / p["bias_mp2_ng"] == pytest.approx(b["mp_w"], abs=1e-9)
