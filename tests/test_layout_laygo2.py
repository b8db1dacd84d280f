"""Our laygo2 technology (vuoct8/layout/tech.py, templates.py): routing grids with via maps for
every metal pair, wires and vias drawn through them, MOS unit templates whose stubs sit on the
channel-track grid, and the export of laygo2 wires (centre line + extensions) through klayout.db."""
import klayout.db as kdb
import laygo2  # noqa: F401  (the technology below is laygo2's: a missing one is a set-up error)
import numpy as np

from vuoct8.layout import tech


def test_a_routing_grid_with_a_via_map_per_metal_pair():
    g = tech.routing_grids()
    assert set(g) == set(tech.VIAS)
    for (lo, hi), rg in g.items():
        h, v = rg.hlayer[0][0], rg.vlayer[0][0]
        assert {h, v} == {lo, hi} and tech.horizontal(h) and not tech.horizontal(v)
        via = rg.via(mn=[1, 2])
        assert via.cellname.startswith(f"via_{lo}_{hi}_")
        cuts = [e for e in via.native_elements.values() if e.layer[0] == tech.VIAS[(lo, hi)]]
        assert cuts, (lo, hi)


def test_route_on_the_metal3_metal4_grid():
    rg = tech.routing_grid("Metal3", "Metal4")
    w = rg.route(mn=[[0, 0], [5, 0]])
    w = w[0] if isinstance(w, list) else w
    assert w.layer[0] == "Metal3" and int(w.vextension) == tech.WIRE["Metal3"] // 2
    assert np.array_equal(np.asarray(w.xy), [[0, 0], [5 * tech.PITCH["Metal3"], 0]])
    s = tech.routing_grid("Metal3", "Metal4", swapped=True).route(mn=[[0, 0], [0, 3]])
    s = s[0] if isinstance(s, list) else s
    assert s.layer[0] == "Metal3"          # Metal3 against its preferred direction


def test_export_draws_wire_width(tmp_path):
    from vuoct8.layout.canvas import Canvas, write_gds
    cv = Canvas("t")
    rg = tech.routing_grid("Metal3", "Metal4")
    w = rg.route(mn=[[0, 0], [5, 0]])
    cv.add(w[0] if isinstance(w, list) else w)
    cv.add(rg.via(mn=[5, 0]))
    p = tmp_path / "t.gds"
    write_gds(cv, p)
    ly = kdb.Layout()
    ly.read(str(p))
    m3 = kdb.Region(ly.top_cell().begin_shapes_rec(ly.layer(30, 0))).merged()
    assert m3.bbox() == kdb.Box(-700, -700, 10700, 700)
    assert kdb.Region(ly.top_cell().begin_shapes_rec(ly.layer(49, 0))).count() > 0


def test_mos_templates_on_the_track_grid():
    from vuoct8.layout import templates as T
    from vuoct8.layout.canvas import Canvas
    cv = Canvas("row")
    u = T.MOS["nmos"].place(cv, 1234, 0, 4.0, 0.13, 4, ("D1", "G1", "S1"))
    assert {s.net for s in u.stubs} == {"D1", "G1", "S1"}
    assert all(s.x % T.TRACK == 0 for s in u.stubs)
    pins = T.MOS["nmos"].pins(dict(w=4.0, l=0.13, ng=4))
    assert {p.netname for p in pins.values()} == {"D", "G", "S"}
