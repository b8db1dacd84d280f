"""Our LVS's pin-order check (issue 37, vuoct8/layout/check.py): the kit's LVS pairs the top
cell's pins by name, so a `.subckt` line with two ports swapped matches there while every
parent (which connects by position) is miswired. These tests hold the check on small synthetic
CDL text and GDS files (no kit run, no build output) and hold the declared table
(vuoct8/layout/ports.py) against the netlists and docs/pins.md."""
import itertools
import re

import klayout.db as kdb
import pytest

from vuoct8 import REPO
from vuoct8.layout import cdl, check, ports, tech

TOPS = sorted(ports.PORTS)


def _cdl(top, pins, body="M1 A B C D sg13_lv_nmos W=1e-06 L=1.3e-07 ng=1 m=1"):
    return f"* {top}\n\n.SUBCKT {top} {' '.join(pins)}\n{body}\n.ENDS {top}\n"


def _ok(top, pins, labels=None):
    return check.pin_order(_cdl(top, pins), ports.PORTS[top] if labels is None else labels, top)


@pytest.mark.parametrize("top", TOPS)
def test_declared_order_passes(top):
    r = _ok(top, ports.PORTS[top])
    assert r["ok"] and r["problems"] == [] and r["cdl"] == list(ports.PORTS[top])


@pytest.mark.parametrize("top", TOPS)
def test_every_swap_of_two_ports_fails(top):
    # each pair of positions swapped: the CDL is a permutation of the declared names (the kit's
    # by-name pairing passes it); ours must fail and name both ports at their positions
    want = list(ports.PORTS[top])
    for i, j in itertools.combinations(range(len(want)), 2):
        got = list(want)
        got[i], got[j] = got[j], got[i]
        r = _ok(top, got)
        assert not r["ok"], (top, got)
        msg = " ".join(r["problems"])
        assert f"#{i + 1} {want[j]} (declared {want[i]})" in msg and f"#{j + 1} {want[i]} (declared {want[j]})" in msg


@pytest.mark.parametrize("top", TOPS)
def test_reversed_order_fails(top):
    assert not _ok(top, list(reversed(ports.PORTS[top])))["ok"]


def test_ring_iref_vtune_swap_both_ways():
    # the fault pair: VTUNE before IREF fails, and so does the declared line read against a
    # table with the pair swapped (the check is symmetric, not a constant verdict)
    want = list(ports.PORTS["lo8_ring"])
    swapped = want[:2] + ["VTUNE", "IREF"] + want[4:]
    assert not _ok("lo8_ring", swapped)["ok"]
    assert _ok("lo8_ring", want)["ok"]
    saved = ports.PORTS["lo8_ring"]
    try:
        ports.PORTS["lo8_ring"] = tuple(swapped)
        assert not check.pin_order(_cdl("lo8_ring", want), want, "lo8_ring")["ok"]
        assert check.pin_order(_cdl("lo8_ring", swapped), want, "lo8_ring")["ok"]
    finally:
        ports.PORTS["lo8_ring"] = saved


def test_cp_up_dn_swap():
    want = list(ports.PORTS["lo8_cp"])
    got = [{"UP": "DN", "DN": "UP"}.get(p, p) for p in want]
    r = _ok("lo8_cp", got)
    assert not r["ok"] and "out of order" in r["problems"][0]


@pytest.mark.parametrize("top", TOPS)
def test_missing_extra_or_repeated_port_fails(top):
    want = list(ports.PORTS[top])
    assert "missing ['" + want[-1] + "']" in _ok(top, want[:-1])["problems"][0]
    assert "extra ['SPARE']" in _ok(top, want + ["SPARE"])["problems"][0]
    assert "repeated" in _ok(top, want[:-1] + [want[0]])["problems"][0]


@pytest.mark.parametrize("top", TOPS)
def test_gds_labels_missing_or_extra_fail(top):
    want = list(ports.PORTS[top])
    r = _ok(top, want, labels=want[1:])
    assert not r["ok"] and r["problems"] == [f"pin labels: GDS top cell {top}: missing ['{want[0]}']"]
    r = _ok(top, want, labels=want + ["NC1"])
    assert not r["ok"] and r["problems"] == [f"pin labels: GDS top cell {top}: extra ['NC1']"]
    # a pin drawn with several labels is still one pin
    assert _ok(top, want, labels=want + want[:2])["ok"]


@pytest.mark.parametrize("line", [
    ".SUBCKT lo8_cp VDD VSS IBN UPB=1 UP DN DNB OUT",      # a parameter on the port line
    ".SUBCKT lo8_cp VDD VSS IBN 'UPB' UP DN DNB OUT",      # a quoted name
    ".SUBCKT lo8_cp VDD VSS IBN {UPB} UP DN DNB OUT",      # an expression
    ".SUBCKT lo8_cp VDD VSS IBN UPB UP DN DNB OUT $PINS",  # a trailing annotation
])
def test_unreadable_port_line_fails_loudly(line):
    text = f"{line}\n.ENDS lo8_cp\n"
    with pytest.raises(check.PinOrderError):
        check.cdl_ports(text, "lo8_cp")
    r = check.pin_order(text, ports.PORTS["lo8_cp"], "lo8_cp")
    assert not r["ok"] and r["problems"][0].startswith("pin order: unreadable:")


@pytest.mark.parametrize("text,why", [
    ("* nothing here\n", "no .SUBCKT lo8_cp line"),
    (".SUBCKT lo8_cpx VDD VSS\n.ENDS\n", "no .SUBCKT lo8_cp line"),
    (_cdl("lo8_cp", ports.PORTS["lo8_cp"]) * 2, "defined 2 times"),
    ("+ VDD VSS\n" + _cdl("lo8_cp", ports.PORTS["lo8_cp"]), "continuation line before any statement"),
    (".SUBCKT\n", "without a name"),
])
def test_unreadable_cdl_fails_loudly(text, why):
    with pytest.raises(check.PinOrderError, match=re.escape(why)):
        check.cdl_ports(text, "lo8_cp")
    assert not check.pin_order(text, ports.PORTS["lo8_cp"], "lo8_cp")["ok"]


def test_continuation_lines_and_case():
    # a '+' continuation is one statement; SPICE names are case-blind
    text = ".subckt LO8_CP vdd vss IBN UPB\n+ UP DN\n+ DNB OUT\nM1 a b c d nmos\n.ends\n"
    assert check.cdl_ports(text, "lo8_cp") == ["vdd", "vss", "IBN", "UPB", "UP", "DN", "DNB", "OUT"]
    assert check.pin_order(text, ports.PORTS["lo8_cp"], "lo8_cp")["ok"]


def test_undeclared_top_fails():
    r = check.pin_order(_cdl("lo8_pfd", ["VDD", "VSS"]), ["VDD", "VSS"], "lo8_pfd")
    assert not r["ok"] and "no declared port order" in r["problems"][0]


def _gds(path, top, labels, purpose="label"):
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(top)
    li = ly.layer(*tech.gds_layer("Metal4", purpose))
    for k, name in enumerate(labels):
        c.shapes(li).insert(kdb.Text(name, kdb.Trans(k * 1000, 0)))
    # a subcell's label is no port of the top
    sub = ly.create_cell("sub")
    sub.shapes(li).insert(kdb.Text("INNER", kdb.Trans(0, 0)))
    c.insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans()))
    ly.write(str(path))
    return path


def test_pin_check_on_files(tmp_path):
    top, want = "lo8_cp", list(ports.PORTS["lo8_cp"])
    g = _gds(tmp_path / "a.gds", top, want)
    good = tmp_path / "good.cdl"
    good.write_text(_cdl(top, want))
    assert check.gds_pin_labels(g) == (top, want)
    assert check.pin_check(g, good)["ok"]
    swapped = tmp_path / "swapped.cdl"
    swapped.write_text(_cdl(top, [{"UP": "DN", "DN": "UP"}.get(p, p) for p in want]))
    assert not check.pin_check(g, swapped)["ok"]
    # one label short in the GDS
    assert not check.pin_check(_gds(tmp_path / "b.gds", top, want[:-1]), good)["ok"]
    # labels on the drawing purpose are not pins (the kit's LVS ignores them too)
    r = check.pin_check(_gds(tmp_path / "c.gds", top, want, purpose="drawing"), good)
    assert not r["ok"] and "missing" in r["problems"][0]
    # a CDL that is not there fails, never passes
    r = check.pin_check(g, tmp_path / "none.cdl")
    assert not r["ok"] and "unreadable input" in r["problems"][0]


@pytest.mark.parametrize("top", TOPS)
def test_table_is_the_netlists_subckt_order(top):
    # the simulation netlists (which the CDL is generated from) declare the same order
    _, subs = cdl.read()
    assert [p.upper() for p in subs[top][0]] == list(ports.PORTS[top])
    assert cdl.flatten(top)[0] == list(ports.PORTS[top])


def test_table_is_docs_pins_md_ring_list():
    text = (REPO / "docs/pins.md").read_text()
    sec = text.split("## lo8_ring", 1)[1].split("\n## ", 1)[0]
    names = []
    for num, pin in re.findall(r"^\| ([\d-]+) \| ([^|]+) \|", sec, flags=re.M):
        m = re.fullmatch(r"(\w+?)(\d+) \.\. \1(\d+)", pin.strip())
        names += [f"{m[1]}{k}" for k in range(int(m[2]), int(m[3]) + 1)] if m else [pin.strip()]
    assert names == list(ports.PORTS["lo8_ring"])


def test_lvsdb_error_messages_are_read(tmp_path):
    # a label swap passes KLayout's comparer (pins paired by topology) and fails only in the
    # deck's flag_missing_ports, whose messages sit in the lvsdb as M(E B('...')) entries that
    # klayout.db's Python API does not expose: check.lvs reads them from the text
    f = tmp_path / "x.lvsdb"
    f.write_text(" X(lo8_cp LO8_CP 1\n  L(\n   M(E B('Port mismatch \\'DN\\' vs. \\'UP\\''))\n"
                 "   M(W B('a warning only'))\n  )\n")
    assert check._lvsdb_errors(f) == ["Port mismatch 'DN' vs. 'UP'"]
    f.write_text(" X(lo8_cp LO8_CP 1\n  Z(\n  )\n")
    assert check._lvsdb_errors(f) == []
