"""The resistance reduction of vuoct8/pex_rc.py on hand-made networks with known answers, and
the parsers on a hand-made Magic netlist / .res.ext excerpt."""
import pytest

from vuoct8 import pex_rc as P


def test_series_parallel():
    # A -1- B, B -2- C, B -2- C (parallel: 1 ohm), C -4- D: A to D = 1 + 1 + 4
    g = P.NetGraph([("A", "B", 1.0), ("B", "C", 2.0), ("B", "C", 2.0), ("C", "D", 4.0)])
    assert g.r_between(["A"], ["D"]) == pytest.approx(6.0, rel=1e-6)
    # to a set shorted together: A to {B, D}: the 1 ohm in parallel with nothing else = 1
    assert g.r_between(["A"], ["B", "D"]) == pytest.approx(1.0, rel=1e-6)


def test_bridge_and_dangling_branch():
    # Wheatstone bridge, balanced (no current in the 5 ohm bridge): 2 x (1+1) in parallel = 1;
    # a dangling node E (only reached by one resistor) must not change it
    g = P.NetGraph([("S", "a", 1.0), ("S", "b", 1.0), ("a", "T", 1.0), ("b", "T", 1.0),
                    ("a", "b", 5.0), ("T", "E", 3.0)])
    assert g.r_between(["S"], ["T"]) == pytest.approx(1.0, rel=1e-6)
    top = g.top_drops(["S"], ["T"], n=2)
    assert len(top) == 2 and all(t["ohm"] == 1.0 for t in top)
    assert sum(t["share"] for t in g.top_drops(["S"], ["T"], n=10)) == pytest.approx(1.0, rel=1e-6)


def test_parse_netlist_and_rnodes():
    text = ("X0 VTUNE.t3 OUT1.t29 VTUNE.t3 VSS.t2 sg13_lv_nmos ad=0.38p w=2u l=0.5u\n"
            "X1 OUT1.t28 C2P.t1 cap_cmim l=74.775u w=74.775u\n"
            "R0 OUT1 OUT1.n3 1.5\nC0 OUT1 VSS 1f\n")
    res, devs = P.parse_netlist(text)
    assert res == [("OUT1", "OUT1.n3", 1.5)]
    assert [(d[1], d[2]) for d in devs] == [("sg13_lv_nmos", ["VTUNE.t3", "OUT1.t29", "VTUNE.t3", "VSS.t2"]),
                                           ("cap_cmim", ["OUT1.t28", "C2P.t1"])]
    assert P.base("OUT1.n3") == "OUT1" and P.base("CORE1_GP.t12") == "CORE1_GP" and P.base("VDD") == "VDD"
    rn = P.parse_rnodes('rnode "OUT0.n0" 0 0.09 25504 178704 0\n')
    assert rn["OUT0.n0"] == (25504 * 5.0, 178704 * 5.0)
