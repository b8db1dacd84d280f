"""A layout report's results keep the stamp of the run that computed them (issue 23, item 5).

Each step of vuoct8/layout/flow.py writes its own section (lvs, drc, current_density)
with its own `provenance`; the top-level stamp is the build's and only a build writes it. So a
check run after a netlist change cannot make an older check's result fresh again. Run in a
scratch copy of the design files: `flow._update` is called directly (no KLayout run), the
reports go to a scratch folder, and the digests are taken over the scratch copy.
"""
import json
import shutil

import pytest

from vuoct8 import REPO, report, spec
from vuoct8.layout import flow

TOP, STEM = "lo8_cp", "layout_lo8_cp"
NETLIST = "blocks/lo8_cp/netlist/lo8_cp.spice"
SINK = "XMNS SN IBN VSS VSS sg13_lv_nmos w=9.6u l=2u ng=1 m=40"


@pytest.fixture
def scratch(tmp_path, monkeypatch):
    """A copy of the charge-pump layout report's design files; the digests are taken over it
    and the flow writes its reports and build stamp under tmp_path."""
    root = tmp_path / "tree"
    sets = report.sets_for(STEM)
    for f in report.design_files(sets):
        dst = root / f.relative_to(REPO)
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(f, dst)
    digest = report.design_digest
    assert digest(sets, root) == digest(sets)          # the copy is the design in use
    monkeypatch.setattr(report, "design_digest", lambda s, *a, **k: digest(s, root))
    monkeypatch.delenv(report.OUT_ENV, raising=False)
    monkeypatch.setattr(flow, "REPORTS", tmp_path / "reports")
    monkeypatch.setattr(flow, "BUILD", tmp_path / "build")
    return root


def _change_netlist(root):
    net = root / NETLIST
    text = net.read_text()
    assert SINK in text
    net.write_text(text.replace(SINK, SINK.replace("w=9.6u", "w=9.8u")))


def _build_and_check():
    """What `layout-cp` writes, written directly by the test: the build's keys, then LVS and DRC."""
    flow._update(TOP, fresh=True, cell=TOP, area_mm2=0.1, pair_rule={}, pair_rule_ok=True,
                 conditions={"corner": "layout"})
    flow._update(TOP, lvs=dict(match=True, n_mismatches=0, mismatches=[]))
    flow._update(TOP, drc=dict(errors=0, rules={}))
    return _read()


def _later_check():
    """A check run later on the same GDS (our current-density check's section)."""
    flow._update(TOP, current_density=dict(ok=True, nets={}, stacks=[]))
    return _read()


def _read():
    return json.loads((flow.REPORTS / f"{STEM}.json").read_text())


def _look(key):
    return spec.lookup(f"{STEM}.{key}", reports=flow.REPORTS)


def test_lvs_reads_stale_after_a_netlist_change_and_a_later_check(scratch):
    before = _build_and_check()
    assert _look("lvs.match")["state"] == "ok"
    _change_netlist(scratch)
    after = _later_check()
    for key in ("lvs.match", "drc.errors", "area_mm2", "pair_rule_ok"):
        got = _look(key)
        assert got["state"] == "stale" and "digest differs" in got["source"], (key, got)
    assert report.check(STEM, {"provenance": after["lvs"]["provenance"]})[0] == "stale"
    # the later check wrote its own section and touched no other stamp
    assert after["lvs"] == before["lvs"] and after["drc"] == before["drc"]
    assert after["provenance"] == before["provenance"]
    # the later check ran on the GDS of the older design: it reads stale too
    assert report.check(STEM, {"provenance": after["current_density"]["provenance"]})[0] == "stale"
    assert _look("current_density.ok")["state"] == "stale"


def test_control_without_the_change_every_section_stays_fresh(scratch):
    before = _build_and_check()
    after = _later_check()
    assert after["lvs"] == before["lvs"] and after["provenance"] == before["provenance"]
    for key, want in (("lvs.match", 1), ("drc.errors", 0), ("area_mm2", 0.1), ("pair_rule_ok", 1),
                      ("current_density.ok", 1)):
        got = _look(key)
        assert got["state"] == "ok" and got["value"] == want, (key, got)
    for sec in ("lvs", "drc", "current_density"):
        assert report.check(STEM, {"provenance": after[sec]["provenance"]})[0] == "ok", sec


def test_a_new_build_drops_the_sections_of_the_older_gds(scratch):
    _build_and_check()
    _change_netlist(scratch)
    d = flow._update(TOP, fresh=True, cell=TOP, area_mm2=0.2, pair_rule={}, pair_rule_ok=True)
    assert not {"lvs", "drc", "current_density"} & set(d)
    assert _look("lvs.match")["state"] == "missing"
    assert _look("area_mm2")["state"] == "ok" and _look("area_mm2")["value"] == 0.2
    # a check on the new GDS is fresh again
    flow._update(TOP, lvs=dict(match=True, n_mismatches=0, mismatches=[]))
    assert _look("lvs.match")["state"] == "ok"


def test_flags_are_written_as_integers(scratch):
    _build_and_check()
    d = _later_check()
    assert type(d["lvs"]["match"]) is int and type(d["pair_rule_ok"]) is int
    assert type(d["current_density"]["ok"]) is int

    def bools(v, path=""):
        if isinstance(v, bool):
            yield path
        elif isinstance(v, dict):
            for k, x in v.items():
                if k != "provenance":           # the stamp's own `complete` stays a boolean
                    yield from bools(x, f"{path}.{k}")
        elif isinstance(v, list):
            for i, x in enumerate(v):
                yield from bools(x, f"{path}[{i}]")
    assert list(bools(d)) == []
