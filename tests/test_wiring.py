"""The layout's wiring C as a design input (vuoct8/wiring.py): the sizing and the schematic benches
take the extraction's per-node C; the extracted benches take none."""
import json

import pytest

from vuoct8 import design, report, ring, spec, wiring


def test_bench_caps_one_capacitor_per_node():
    nodes = wiring.ring_nodes()
    txt = wiring.bench_caps(nodes, {"drain": 500e-15, "gate_tank": 400e-15})
    lines = [ln for ln in txt.splitlines() if not ln.startswith("*")]
    assert len(lines) == 16
    assert "OUT7 0 500.00f" in txt and "xlo.c4n 0 400.00f" in txt
    assert "xlo.xcore1.gp" not in txt          # no estimate for that kind: no capacitor
    assert wiring.bench_caps(nodes, {}).startswith("*")


def test_ring_nodes_cover_every_core():
    nodes = wiring.ring_nodes()
    assert nodes["drain"] == [f"OUT{k}" for k in (0, 4, 1, 5, 2, 6, 3, 7)]
    assert "xlo.xcore4.xbank1.nb" in nodes["bank1"]
    assert nodes["bank0_bn"] == [f"xlo.xcore{k}.xbank0.bn" for k in range(1, 5)]


def test_schematic_deck_has_the_estimate_extracted_has_none(monkeypatch):
    est = wiring.load()
    assert est.get("drain", 0) > 100e-15, "the committed wiring estimate is missing"
    monkeypatch.setenv(ring.NETLIST_ENV, "schematic")
    d = ring.deck(tstop=1e-9, tm=0.5e-9)
    assert f"OUT0 0 {est['drain'] * 1e15:.2f}f" in d
    assert f"xlo.c1p 0 {est['gate_tank'] * 1e15:.2f}f" in d
    monkeypatch.setenv(ring.NETLIST_ENV, "extracted")
    d = ring.deck(tstop=1e-9, tm=0.5e-9)
    assert not any(ln.startswith("CW") for ln in d.splitlines())


def test_estimate_is_the_mean_c_of_each_kind():
    bal = {"kinds": {"drain": {"max_fF": 510.0, "mean_fF": 490.0}, "gate_tank": {"mean_fF": 420.0},
                     "other": {"mean_fF": 1.0}}}
    assert wiring.from_balance(bal) == {"drain": 490.0, "gate_tank": 420.0}


def test_sizing_used_the_committed_estimate():
    s = json.loads(design.REPORT.read_text())
    est = wiring.load()
    for k in ("drain", "gate_tank", "pair_gate"):
        assert s["wiring"][k] == pytest.approx(est[k], rel=1e-9), k


def _row():
    return next(r for r in spec.load_table() if r["id"] == "wiring_estimate")


def _judge_estimate(tmp_path, monkeypatch, est_fF, layout_fF, stamped_balance=True):
    """Write an estimate and an extraction's balance report into tmp_path, run the real
    `python -m vuoct8.wiring report` writer (its report lands in tmp_path), and judge the row
    wiring_estimate on tmp_path: (row result, the report written)."""
    w = tmp_path / "wiring.json"
    w.write_text(json.dumps({"c_fF": est_fF}))
    bal = {"kinds": {k: {"mean_fF": v, "spread_pct": 1.0} for k, v in layout_fF.items()}}
    b = tmp_path / "pex_balance.json"
    if stamped_balance:
        report.write(b, bal)
    else:
        b.write_text(json.dumps(bal))          # no stamp: an extraction of unknown design
    monkeypatch.setattr(report, "REPORTS", tmp_path)
    rep = wiring.write_report(bal_path=b, path=w)
    assert (tmp_path / "wiring_check.json").is_file()
    return spec.evaluate(rows=[_row()], reports=tmp_path)[0], rep


def test_row_reads_the_wiring_report():
    row = _row()
    assert row["measure"] == "wiring_check.worst_abs_dev_pct" and row["limit"] == {"max": 5.0}


def test_row_passes_when_every_kind_is_within_5_percent(tmp_path, monkeypatch):
    lay = {"drain": 490.0, "gate_tank": 400.0, "pair_gate": 190.0}
    est = {"drain": 490.0 * 1.049, "gate_tank": 400.0 * 0.97, "pair_gate": 190.0}
    res, rep = _judge_estimate(tmp_path, monkeypatch, est, lay)
    assert rep["stale_kinds"] == [] and rep["worst_abs_dev_pct"] == pytest.approx(4.9)
    assert res["status"] == "PASS", res
    assert spec.unmet([res]) == []


def test_row_fails_when_a_kind_deviates_more_than_5_percent(tmp_path, monkeypatch):
    lay = {"drain": 490.0, "gate_tank": 400.0, "pair_gate": 190.0}
    est = {"drain": 490.0, "gate_tank": 400.0 * 0.94, "pair_gate": 190.0}
    res, rep = _judge_estimate(tmp_path, monkeypatch, est, lay)
    assert rep["stale_kinds"] == ["gate_tank"] and rep["worst_abs_dev_pct"] == pytest.approx(6.0)
    assert res["status"] == "FAIL" and res["value"] == pytest.approx(6.0), res
    assert [(u["id"], u["status"]) for u in spec.unmet([res])] == [("wiring_estimate", "FAIL")]


def test_row_is_stricter_than_check_on_a_small_node(tmp_path, monkeypatch):
    """`check` lets a node within 3 fF pass; the row judges the percentage alone."""
    lay = {"drain": 490.0, "bank0_bn": 20.0}
    est = {"drain": 490.0, "bank0_bn": 22.0}                 # 10 %, but 2 fF
    res, rep = _judge_estimate(tmp_path, monkeypatch, est, lay)
    assert rep["stale_kinds"] == [] and res["status"] == "FAIL"


def test_row_is_stale_on_a_stale_extraction(tmp_path, monkeypatch):
    lay = {"drain": 490.0}
    res, _ = _judge_estimate(tmp_path, monkeypatch, {"drain": 490.0}, lay, stamped_balance=False)
    assert res["status"] == "STALE" and "pex_balance.json (stale)" in res["source"], res
    assert [u["id"] for u in spec.unmet([res])] == ["wiring_estimate"]


def test_committed_estimate_against_the_last_extraction_is_judged():
    """The sizing's estimate and reports/pex_balance.json (make pex-balance) disagree today
    (docs/handover.md: the layout re-trimmed for equal effective load carries less gate-tank
    and bank-node wiring than the estimate the sizing used; another size -> layout -> trim
    round is due, make wiring size layout-trim): whatever wiring.check finds, the row
    wiring_estimate says -- FAIL on a fresh report, STALE while the report or the extraction
    it was computed from is not of this design -- and stands in the unmet list."""
    bad = wiring.check()
    res = spec.evaluate(rows=[_row()])[0]
    unmet = {u["id"]: u["status"] for u in spec.unmet([res])}
    path = report.REPORTS / "wiring_check.json"
    d = json.loads(path.read_text()) if path.is_file() else None
    state = report.check("wiring_check", d)[0] if d is not None else "missing"
    if state == "ok":
        dev = wiring.deviations()
        assert res["value"] == pytest.approx(max(abs(v["dev_pct"]) for v in dev.values()))
        assert sorted(d["stale_kinds"]) == sorted(k for k, _, _ in bad)
        if bad:
            assert res["status"] == "FAIL"
    else:
        assert res["status"] == {"missing": "NOT MEASURED", "stale": "STALE", "partial": "PARTIAL"}[state]
    if bad:
        assert unmet.get("wiring_estimate") in ("FAIL", "STALE", "PARTIAL", "NOT MEASURED"), unmet


def test_check_catches_a_stale_estimate(tmp_path):
    est = {"drain": 480.0, "gate_tank": 430.0, "pair_gate": 190.0}
    w = tmp_path / "wiring.json"
    w.write_text(json.dumps({"c_fF": est}))
    bal = {"kinds": {k: {"mean_fF": v, "spread_pct": 1.0} for k, v in est.items()}}
    p = tmp_path / "bal.json"
    p.write_text(json.dumps(bal))
    assert wiring.check(bal_path=p, path=w) == []
    bal["kinds"]["drain"]["mean_fF"] *= 1.06
    p.write_text(json.dumps(bal))
    assert [k for k, _, _ in wiring.check(bal_path=p, path=w)] == ["drain"]


def test_a_kind_missing_from_the_estimate_is_a_failed_item_not_zero(tmp_path):
    """issue 23: a kind the committed estimate lacks was read as 0 fF. Now it is a difference
    for `check` and a failed item of wiring_check.json (incomplete: the row cannot pass)."""
    from vuoct8 import report as rpt
    bal = json.loads(wiring.BALANCE.read_text())
    est = json.loads(wiring.WIRING.read_text())
    kinds = list(est["c_fF"])
    assert kinds
    gone = kinds[0]
    est["c_fF"].pop(gone)
    est_path = tmp_path / "wiring.json"
    est_path.write_text(json.dumps(est))
    bal_path = tmp_path / "pex_balance.json"
    bal_path.write_text(json.dumps(bal))
    assert gone in [k for k, e, _ in wiring.check(bal_path, est_path) if e is None]
    dev = wiring.deviations(bal_path, est_path)
    assert dev[gone]["estimate_fF"] is None and dev[gone]["dev_pct"] is None
    out = tmp_path / "reports"
    out.mkdir()
    import unittest.mock as mock
    with mock.patch.object(rpt, "REPORTS", out):
        rep = wiring.write_report(bal_path, est_path)
    assert rep["failed_items"] and gone in rep["failed_items"][0]
    d = json.loads((out / "wiring_check.json").read_text())
    assert d["provenance"]["complete"] is False
