"""Our current-density check (vuoct8/layout/current.py) on small hand-made supply paths: a
TopMetal1 strap wide enough for one core passes; the same path with one Metal3 piece too thin
for the current fails, and exactly on that layer."""
import klayout.db as kdb
import pytest

from vuoct8.layout import current, tech


def _gds(tmp_path, m3_width_um):
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("cur")
    L = lambda n, p="drawing": ly.layer(*tech.gds_layer(n, p))  # noqa: E731
    # VSS: a TopMetal1 strap 5 um wide, 100 um long, onto a Metal3 piece through a via stack
    top.shapes(L("TopMetal1")).insert(kdb.Box(0, 0, 100000, 5000))
    top.shapes(L("TopMetal1", "label")).insert(kdb.Text("VSS", 1000, 2500))
    # VDD: a TopMetal1 strap of its own (the check fails on a supply net it cannot find)
    top.shapes(L("TopMetal1")).insert(kdb.Box(0, 20000, 100000, 25000))
    top.shapes(L("TopMetal1", "label")).insert(kdb.Text("VDD", 1000, 22500))
    w = int(m3_width_um * 1000)
    top.shapes(L("Metal3")).insert(kdb.Box(90000, 0, 90000 + w, 60000))
    for lo, hi in (("Metal3", "Metal4"), ("Metal4", "Metal5"), ("Metal5", "TopMetal1")):
        top.shapes(L(tech.VIAS[(lo, hi)])).insert(kdb.Box(90500, 500, 90500 + 420, 920))
    for m in ("Metal4", "Metal5"):
        top.shapes(L(m)).insert(kdb.Box(90000, 0, 90000 + w, 5000))
    p = tmp_path / f"cur_{m3_width_um}.gds"
    ly.write(str(p))
    return p


def test_wide_path_passes(tmp_path):
    r = current.check(_gds(tmp_path, 6.0), i_core=9.4e-3, i_supply=38e-3)
    assert r["ok"], r
    assert set(r["nets"]["VSS"]) >= {"Metal3", "TopMetal1"}


def test_planted_thin_path_fails(tmp_path):
    r = current.check(_gds(tmp_path, 1.4), i_core=9.4e-3, i_supply=38e-3)
    assert not r["ok"]
    bad = {m for m, v in r["nets"]["VSS"].items() if not v["ok"]}
    assert "Metal3" in bad and "TopMetal1" not in bad
    assert r["nets"]["VSS"]["Metal3"]["w_min_um"] == pytest.approx(9.4 / 2.0, abs=1e-3)


def test_jmax_from_process_spec():
    assert current.JMAX_MA_PER_UM["Metal3"] == 2.0 and current.JMAX_MA_PER_UM["TopMetal2"] == 16.0


def _stack(top, L, x, y, lo="Metal3"):
    """A via stack lo -> TopMetal2 at (x, y) (nm) with 4 um pads."""
    ms = tech.METALS[tech.METALS.index(lo):]
    for m in ms:
        top.shapes(L(m)).insert(kdb.Box(x - 2000, y - 2000, x + 2000, y + 2000))
    for a, b in zip(ms, ms[1:]):
        s = 900 if tech.VIAS[(a, b)] == "TopVia2" else 420
        top.shapes(L(tech.VIAS[(a, b)])).insert(kdb.Box(x - s // 2, y - s // 2, x + s // 2, y + s // 2))


def _thin_gds(tmp_path, second_stack):
    """A VSS TopMetal2 bus; a 1.4 um Metal3 wire hanging from one attachment stack at x=10 um
    out to a load; with `second_stack` the wire's far end is also stacked onto the bus (a thin
    path in parallel with the bus: must fail)."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("thin")
    L = lambda n, p="drawing": ly.layer(*tech.gds_layer(n, p))  # noqa: E731
    top.shapes(L("TopMetal2")).insert(kdb.Box(0, 0, 200000, 10000))
    top.shapes(L("TopMetal2", "label")).insert(kdb.Text("VSS", 1000, 5000))
    _stack(top, L, 10000, 5000)
    wire = kdb.Box(10000, 4300, 150000, 5700)
    top.shapes(L("Metal3")).insert(wire)
    if second_stack:
        _stack(top, L, 150000, 5000)
    p = tmp_path / f"thin_{second_stack}.gds"
    ly.write(str(p))
    thin = {"VSS": dict(attach=[7000, 2000, 13000, 8000], bus_point=[100000, 9000],
                        wires=[["Metal3", [80000, 4300, 82000, 5700]]])}
    return p, thin


def test_thin_tree_passes(tmp_path):
    p, thin = _thin_gds(tmp_path, False)
    r, ok = current.check_thin(p, thin, [], i_other=1e-3)
    assert ok, r
    assert r["VSS"]["wires_in_parallel"] == 0 and r["VSS"]["layers"]["Metal3"]["ok"]


def test_planted_thin_parallel_path_fails(tmp_path):
    p, thin = _thin_gds(tmp_path, True)
    r, ok = current.check_thin(p, thin, [], i_other=1e-3)
    assert not ok and r["VSS"]["wires_in_parallel"] == 1


def test_thin_wire_too_thin_for_the_other_current_fails(tmp_path):
    p, thin = _thin_gds(tmp_path, False)
    r, ok = current.check_thin(p, thin, [], i_other=4e-3)       # needs 2 um of Metal3
    assert not ok and not r["VSS"]["layers"]["Metal3"]["ok"]
