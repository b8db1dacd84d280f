"""The layout run of `make test` (layout-ci) as written to reports/layout.json. The planted
layout faults are not in it: tests/run_faults.py applies tests/faults/ and writes
reports/faults.json."""


def test_lvs_match(report):
    d = report("layout")
    assert d["lvs"]["match"] and d["lvs"]["n_mismatches"] == 0


def test_drc_clean(report):
    d = report("layout")["drc"]
    assert d["errors"] == 0, d["rules"]


def test_pair_rule_on_every_core(report):
    d = report("layout")
    assert d["pair_rule_ok"] and len(d["pair_rule"]) == 4


def test_area_from_bbox(report):
    d = report("layout")
    w, h = d["width_um"], d["height_um"]
    assert abs(w * h / 1e6 - d["area_mm2"]) < 1e-3


def test_supply_current_density(report):
    d = report("layout")["current_density"]
    assert d["ok"], d
    assert len(d["stacks"]) == 4 and all(c["ok"] for s in d["stacks"] for c in s["vias"].values())


def test_thin_supply_wires_hang_from_one_point(report):
    d = report("layout")["current_density"]["thin"]
    assert set(d) == {"VDD", "VSS"}, d
    assert all(v["ok"] and v["wires"] > 0 and v["wires_in_parallel"] == 0 for v in d.values()), d
