"""The layout's wiring C as a design input (vuoct8/wiring.py): the sizing and the schematic benches
take the extraction's per-node C; the extracted benches take none."""
import json

import pytest

from vuoct8 import design, ring, wiring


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


@pytest.mark.xfail(strict=True, reason="known, docs/handover.md: the layout re-trimmed for equal effective "
                   "load (halo, reserved stubs) carries less gate-tank and bank-node wiring than the "
                   "estimate the sizing used (drain and pair gate within 5 %); another size -> layout "
                   "-> trim round is due (make wiring size layout-trim)")
def test_committed_estimate_matches_the_last_extraction():
    """The sizing's estimate and reports/pex_balance.json (make pex-balance) agree within 5 %
    (else `make wiring size` and a new layout are due)."""
    assert wiring.check() == []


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
