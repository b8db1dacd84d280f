"""Issue 6, symmetry for the N-phase ring: the column order, dummy-wire stubs, the balance report."""
from vuoct8.layout import assemble, balance
from vuoct8.layout import router as R
from vuoct8.layout.canvas import Box, Canvas


def test_ring_order_links_at_most_two_pitches():
    for n in (3, 4, 5, 6, 8):
        line = assemble.ring_order(n)
        assert sorted(line) == list(range(n))
        pos = {k: i for i, k in enumerate(line)}
        links = [abs(pos[k] - pos[(k + 1) % n]) for k in range(n)]
        assert max(links) <= 2, (n, line, links)
    assert assemble.ring_order(4) == [0, 1, 3, 2]


def _router():
    r = R.Router(Box(0, 0, 200000, 200000))
    r.terminal("A", 100000, 100000)
    r.terminal("A", 120000, 100000)
    cv = Canvas("t")
    r.route("A", cv)
    return r, cv


def test_stub_draws_the_length_off_the_route():
    r, cv = _router()
    before = R.wire_length(r, "A")
    got = R.stub(r, "A", cv, 50000)
    assert 50000 <= got <= 52000
    assert R.wire_length(r, "A") == before          # a stub is no connection of the net
    assert sum(max(b.w, b.h) - R.W for _, b in r.stubs["A"]) == got


def test_stub_keeps_a_free_track_to_other_nets():
    r, cv = _router()
    # another net's wire one track above the route: no stub point may sit beside it
    r.terminal("B", 60000, 102000)
    r.terminal("B", 160000, 102000)
    r.route("B", cv)
    tree = set(r.nodes["A"])
    R.stub(r, "A", cv, 30000)
    k_b = r.nid("B")
    new = set(r.nodes["A"]) - tree
    assert len(new) >= 15
    for li, i, j in new:
        assert k_b not in (r.own[li, i + 1, j], r.own[li, i - 1, j], r.own[li, i, j + 1], r.own[li, i, j - 1])


def test_balance_spread_and_pn():
    lines = ["CP1 OUT0 VSS 100f", "CP2 OUT4 VSS 110f", "CP3 OUT0 OUT4 10f"]
    lines += [f"CP{10 + k} OUT{k} VSS 110f" for k in (1, 2, 3, 5, 6, 7)]
    d = balance.balance("\n".join(lines).replace("f", "e-15"))
    dr = d["kinds"]["drain"]
    assert d["nodes"]["OUT0"]["c_fF"] == 110.0 and d["nodes"]["OUT4"]["c_fF"] == 120.0
    assert dr["max_fF"] == 120.0 and dr["min_fF"] == 110.0
    assert abs(dr["pn_diff_pct"]["core1"] - 100 * -10 / dr["mean_fF"]) < 0.01
    assert dr["pn_diff_pct"]["core2"] == 0.0


def _reserved(length, other_length=None):
    """Two nets A, B side by side, tracks reserved for both, A's stub drawn `length` nm long
    (and B's `other_length`): A's stub boxes."""
    r = R.Router(Box(0, 0, 200000, 200000))
    for net, y in (("A", 100000), ("B", 130000)):
        r.terminal(net, 60000, y)
        r.terminal(net, 120000, y)
    cv = Canvas("t")
    r.route("A", cv)
    r.route("B", cv)
    R.reserve(r, ["A", "B"], {"A": 60000, "B": 60000})
    R.stub_reserved(r, "A", cv, length)
    if other_length:
        R.stub_reserved(r, "B", cv, other_length)
    return r


def test_reserved_stub_grows_along_its_own_tracks():
    """A longer stub is the shorter one extended (the same tracks), whatever the other net's
    stub is: a length change moves no other stub (make layout-trim converges)."""
    short = _reserved(20000)
    long_ = _reserved(50000, other_length=40000)
    pts = lambda r: {(layer, x, y) for layer, b in r.stubs["A"]  # noqa: E731
                     for x in range(b.x0 + R.W // 2, b.x1, R.P) for y in range(b.y0 + R.W // 2, b.y1, R.P)}
    assert pts(short) < pts(long_)
    assert 20000 <= sum(max(b.w, b.h) - R.W for _, b in short.stubs["A"]) <= 22000
    # B's stub never comes next to A's reserved points (one free track between nets)
    k_a = long_.nid("A")
    for layer, b in long_.stubs["B"]:
        li = R.LAYERS.index(layer)
        for x in range(b.x0 + R.W // 2, b.x1, R.P):
            for y in range(b.y0 + R.W // 2, b.y1, R.P):
                i, j = x // R.P - long_.i0, y // R.P - long_.j0
                assert k_a not in (long_.own[li, i, j + 1], long_.own[li, i, j - 1])


def test_reservation_does_not_depend_on_the_stub_lengths():
    a = _reserved(10000)
    b = _reserved(58000, other_length=58000)
    assert a.reserved == b.reserved


def test_effective_load_weights_couplings_by_phase():
    """A P-N coupling (antiphase, same amplitude) loads twice, one to the node's own gate-tank
    node (in phase, larger swing) less than nothing, one to a supply once; couplings between
    cores are summed per pair of cores."""
    lines = ["CA OUT0 VSS 100f", "CB OUT0 OUT4 10f", "CC OUT0 C1P 10f", "CD OUT1 C3N 5f"]
    d = balance.balance("\n".join(lines).replace("f", "e-15"))
    a = balance.AMP
    want = 100 + 10 * 2 + 10 * (1 - a["gate_tank"] / a["drain"])
    assert abs(d["nodes"]["OUT0"]["c_eff_fF"] - want) < 0.1
    assert d["nodes"]["OUT0"]["c_fF"] == 120.0
    assert d["cross_core_fF"] == {"2-3": 5.0}
    assert balance.phase("CORE2_GP")[0] == 45 + 180 and balance.phase("VDD") is None


def test_balance_names_an_absent_or_nan_node():
    """A tank node missing from the extraction is not 0 fF, a NaN C is not skipped: both are
    failed items, the figures those of the other nodes (issue 23)."""
    lines = [f"CP{k} OUT{k} VSS 110f" for k in range(8) if k != 3] + ["CQ OUT5 VSS nan"]
    d = balance.balance("\n".join(lines).replace("f", "e-15"))
    dr = d["kinds"]["drain"]
    assert "pex_balance drain OUT3: missing" in d["failed_items"]
    assert "pex_balance drain OUT5: NaN" in d["failed_items"]
    assert dr["min_fF"] == dr["max_fF"] == 110.0 and d["nodes"]["OUT3"]["c_fF"] is None
    assert "core4" not in dr["pn_diff_pct"] and "core2" not in dr["pn_diff_pct"]   # OUT3/OUT7, OUT1/OUT5
    full = [f"CP{k} OUT{k} VSS 110f" for k in range(8)]
    d = balance.balance("\n".join(full).replace("f", "e-15"))
    assert not any(t.startswith("pex_balance drain") for t in d["failed_items"])
