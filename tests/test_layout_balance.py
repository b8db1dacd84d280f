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
