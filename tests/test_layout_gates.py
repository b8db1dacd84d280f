"""The layout gates at their edges (issue 38): each check must fail one database unit, one port,
one net past its limit, and must fail -- in one line naming what is wrong -- on an input that is
missing or garbled, never pass on it.

  DRC     the kit's deck (vuoct8.layout.check.drc, the Metal1 table alone: two full kit runs;
          the runs on a missing or cut GDS stop in under a second)
          on a small GDS made here: two Metal1 lines at exactly the kit's min width and min
          space report 0; one edge moved by one database unit (1 nm) fails exactly M1.a (width)
          or M1.b (space), at that spot.
  LVS     our pin-order half (check.pin_check, pure Python) on a small lo8_cp GDS and CDL: one
          pin label or one .SUBCKT name renamed fails naming that port. The kit's own LVS runs
          here only on inputs it cannot read (it stops in under a second); its verdict on a
          port is held by the planted faults (tests/faults/*pin_labels_swapped.py), which run it
          on the built layouts.
  current our current-density check (vuoct8.layout.current) on synthetic straps and currents:
          one net one nm narrower than I/J_max fails naming that net, the other net passing.
  pair    our pair rule (vuoct8.layout.rules) on the pair built alone, garbled.

GDS files are made in tmp_path at test time; nothing here is committed output.
"""
import json
import re
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb
import pytest

from vuoct8 import spec
from vuoct8.layout import build, canvas, check, current, ports, rules, tech
from vuoct8.pdk import kit_root

KLAYOUT = kit_root() / "libs.tech" / "klayout"
DRC_DIR = KLAYOUT / "tech" / "drc"


# --------------------------------------------------------------------------------- helpers
def _one_line(msg, *names):
    """The message of a failing gate: one line, naming each of `names` (a file or a field)."""
    msg = str(msg)
    assert msg.strip() and "\n" not in msg.strip(), f"not one line: {msg!r}"
    for n in names:
        assert str(n) in msg, f"{n!r} not named in {msg!r}"
    return msg


def _halved(src, dst):
    """A copy of `src` cut to half its bytes (a GDS whose writing was interrupted)."""
    data = Path(src).read_bytes()
    Path(dst).write_bytes(data[:len(data) // 2])
    return Path(dst)


def _kit_dbu():
    # the kit's database unit: libs.tech/klayout/tech/sg13g2.lyt, <dbu>0.001</dbu> (line 18)
    lyt = kdb.Technology()
    lyt.load(str(KLAYOUT / "tech" / "sg13g2.lyt"))
    return lyt.dbu


def _deck_rules():
    """The rule values the kit's DRC deck uses. ihp-sg13g2.drc, get_drc_values (lines 181-219):
    drc_rules of libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json, then
    `tech_rules.merge(default_rules)` with rule_decks/sg13g2_tech_default.json: in Ruby the
    argument of merge wins, so a key in both takes the default file's value (M1_a, M1_b: that
    file's lines 201-202; sg13g2_tech_mod.json lines 215-216 hold the same keys)."""
    tech_mod = json.loads((KLAYOUT / "python/sg13g2_pycell_lib/sg13g2_tech_mod.json").read_text())
    default = json.loads((DRC_DIR / "rule_decks/sg13g2_tech_default.json").read_text())
    return {**tech_mod["drc_rules"], **default["drc_rules"]}


def _nm(um, dbu):
    """A rule value in database units; it must be a whole number of them."""
    n = round(um / dbu)
    assert abs(n * dbu - um) < dbu * 1e-6, (um, dbu)
    return n


# --------------------------------------------------------------------------------- DRC
def _m1_rules():
    """(dbu, min width, min space) of Metal1 in database units, from the kit's files. The deck's
    Metal1 table (rule_decks/beol/5_16_metal1.drc lines 28-39) flags widths below M1_a
    (`metal1_drw.width(m1_a_value.um, euclidian)`, line 31) and spaces below M1_b
    (`metal1_drw.space(m1_b_value.um, euclidian)`, line 38): read here, so that a deck that
    judges otherwise fails this test instead of silently changing its meaning."""
    deck = (DRC_DIR / "rule_decks/beol/5_16_metal1.drc").read_text()
    assert "m1_a_value = drc_rules['M1_a'].to_f" in deck and "metal1_drw.width(m1_a_value.um, euclidian)" in deck
    assert "m1_b_value = drc_rules['M1_b'].to_f" in deck and "metal1_drw.space(m1_b_value.um, euclidian)" in deck
    r, dbu = _deck_rules(), _kit_dbu()
    w, s = _nm(r["M1_a"], dbu), _nm(r["M1_b"], dbu)
    # the lines stay narrower than M1.e's wide-line width (M1_e_w): only M1.a and M1.b apply
    assert w + 1 < _nm(r["M1_e_w"], dbu)
    return dbu, w, s


LENGTH = 2000           # nm: the lines' length (their area stays far above M1_d)
PITCH = 20000           # nm between the two pairs of lines: far past every Metal1 rule distance


def _m1_boxes(w, s):
    """Two pairs of Metal1 lines, each pair at exactly min width and min space:
    pair k: line A [x, x+w], line B [x+w+s, x+2w+s]."""
    out = []
    for k in range(2):
        x = k * PITCH
        out += [[x, 0, x + w, LENGTH], [x + w + s, 0, x + 2 * w + s, LENGTH]]
    return out


def _write_m1(path, boxes, dbu):
    ly = kdb.Layout()
    ly.dbu = dbu
    c = ly.create_cell("m1_limits")
    li = ly.layer(*tech.gds_layer("Metal1"))
    for b in boxes:
        c.shapes(li).insert(kdb.Box(*b))
    ly.write(str(path))
    return path


def test_drc_metal1_lines_at_exactly_min_width_and_space_report_zero(tmp_path):
    # the control: every line exactly M1_a wide and every gap exactly M1_b, the values at the
    # limit of both rules, pass; the count allowed is the spec row's (drc_errors: max 0)
    dbu, w, s = _m1_rules()
    g = _write_m1(tmp_path / "limits.gds", _m1_boxes(w, s), dbu)
    r = check.drc(g, tmp_path / "drc", tables=["metal1"])
    assert r["errors"] <= spec.row("drc_errors")["limit"]["max"] and r["rules"] == {} and r["items"] == [], r


def test_drc_one_dbu_below_min_width_or_space_fails_exactly_that_rule_there(tmp_path):
    # a copy of the control with one edge moved by ONE database unit in each pair of lines:
    # pair 0, line A's left edge 1 nm right (width w-1, space unchanged) -> M1.a only;
    # pair 1, line A's right edge 1 nm right (space s-1, width w+1)      -> M1.b only.
    # One kit run holds both copies 20 um apart; each marker must sit at its own edit.
    dbu, w, s = _m1_rules()
    clean = _m1_boxes(w, s)
    bad = [list(b) for b in clean]
    bad[0][0] += 1
    bad[2][2] += 1
    # the copy differs from the control by exactly two edges, each moved by one unit
    moved = [(i, j) for i, (a, b) in enumerate(zip(clean, bad)) for j in range(4) if a[j] != b[j]]
    assert moved == [(0, 0), (2, 2)] and all(abs(bad[i][j] - clean[i][j]) == 1 for i, j in moved)
    g = _write_m1(tmp_path / "one_dbu.gds", bad, dbu)
    r = check.drc(g, tmp_path / "drc", tables=["metal1"])
    assert r["rules"] == {"M1.a": 1, "M1.b": 1}, r
    where = dict(r["items"])
    # M1.a: the narrowed line itself; M1.b: the gap between pair 1's lines, now s-1 wide
    assert where["M1.a"] == [1, 0, w, LENGTH], r["items"]
    assert where["M1.b"] == [PITCH + w + 1, 0, PITCH + w + s, LENGTH], r["items"]
    assert where["M1.b"][2] - where["M1.b"][0] == s - 1 and where["M1.a"][2] - where["M1.a"][0] == w - 1


def test_drc_missing_gds_fails_in_one_line_naming_it(tmp_path):
    g = tmp_path / "absent.gds"
    with pytest.raises(Exception) as e:
        check.drc(g, tmp_path / "drc", tables=["metal1"])
    _one_line(e.value, g.name)


def test_drc_gds_cut_to_half_its_bytes_fails_in_one_line_naming_it(tmp_path):
    # never a "0 errors" read from an empty result database
    dbu, w, s = _m1_rules()
    g = _halved(_write_m1(tmp_path / "whole.gds", _m1_boxes(w, s), dbu), tmp_path / "half.gds")
    with pytest.raises(Exception) as e:
        check.drc(g, tmp_path / "drc", tables=["metal1"])
    _one_line(e.value, g.name)


# --------------------------------------------------------------------------------- LVS
TOP = "lo8_cp"          # the smallest declared top (vuoct8/layout/ports.py)


def _pin_gds(path, names):
    """A lo8_cp top cell: one Metal1 strip per port with its label on Metal1's pin-text purpose
    (8/25, the one the kit's LVS reads as pins)."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(TOP)
    li, lt = ly.layer(*tech.gds_layer("Metal1")), ly.layer(*tech.gds_layer("Metal1", "label"))
    for k, n in enumerate(names):
        c.shapes(li).insert(kdb.Box(k * 1000, 0, k * 1000 + 500, 2000))
        c.shapes(lt).insert(kdb.Text(n, kdb.Trans(k * 1000 + 250, 1000)))
    ly.write(str(path))
    return path


def _cdl_text(names):
    return f"* {TOP}\n.SUBCKT {TOP} {' '.join(names)}\nM1 OUT UP VSS VSS sg13_lv_nmos W=1e-06 L=1.3e-07 ng=1 m=1\n.ENDS {TOP}\n"


@pytest.fixture
def pin_files(tmp_path):
    want = list(ports.ports(TOP))
    g = _pin_gds(tmp_path / "pins.gds", want)
    c = tmp_path / "pins.cdl"
    c.write_text(_cdl_text(want))
    # the control: both files as declared pass
    r = check.pin_check(g, c)
    assert r["ok"] and r["problems"] == [], r
    return want, g, c


def test_lvs_one_gds_pin_label_renamed_fails_naming_that_port(tmp_path, pin_files):
    # each port in turn: its label alone renamed, every other label and the CDL as declared
    want, _, c = pin_files
    assert len(want) == 8
    for k, p in enumerate(want):
        names = list(want)
        names[k] = p + "X"
        r = check.pin_check(_pin_gds(tmp_path / f"ren{k}.gds", names), c)
        assert not r["ok"], (p, r)
        assert r["problems"] == [f"pin labels: GDS top cell {TOP}: missing ['{p}']; extra ['{p}X']"], r


def test_lvs_one_subckt_name_renamed_fails_naming_that_port(tmp_path, pin_files):
    want, g, _ = pin_files
    for k, p in enumerate(want):
        names = list(want)
        names[k] = p + "X"
        c = tmp_path / f"ren{k}.cdl"
        c.write_text(_cdl_text(names))
        r = check.pin_check(g, c)
        assert not r["ok"] and len(r["problems"]) == 1, (p, r)
        msg = _one_line(r["problems"][0], f"missing ['{p}']", f"extra ['{p}X']",
                        f"#{k + 1} {p}X (declared {p})")
        # no other port is named as moved
        assert msg.count("(declared ") == 1, msg


@pytest.mark.parametrize("bad", ["gds_missing", "cdl_missing", "gds_cut_to_half"])
def test_kit_lvs_on_a_missing_or_cut_input_fails_in_one_line_naming_it(tmp_path, pin_files, bad):
    _, g, c = pin_files
    if bad == "gds_missing":
        g = named = tmp_path / "absent.gds"
    elif bad == "cdl_missing":
        c = named = tmp_path / "absent.cdl"
    else:
        g = named = _halved(g, tmp_path / "half.gds")
    with pytest.raises(Exception) as e:
        check.lvs(g, c, tmp_path / "lvs")
    _one_line(e.value, named.name)


def test_pin_check_missing_gds_or_cdl_fails_in_one_line_naming_it(tmp_path, pin_files):
    _, g, c = pin_files
    for gds, cdl, missing in ((tmp_path / "absent.gds", c, "absent.gds"), (g, tmp_path / "absent.cdl", "absent.cdl")):
        r = check.pin_check(gds, cdl)
        assert not r["ok"] and len(r["problems"]) == 1, r
        _one_line(r["problems"][0], "unreadable input", missing)


def test_pin_check_gds_cut_to_half_fails_in_one_line_naming_it(tmp_path, pin_files):
    _, g, c = pin_files
    h = _halved(g, tmp_path / "half.gds")
    r = check.pin_check(h, c)
    assert not r["ok"] and len(r["problems"]) == 1, r
    _one_line(r["problems"][0], "unreadable input", h.name)


def test_pin_check_binary_cdl_fails_in_one_line_naming_it(tmp_path, pin_files):
    # the GDS given where the CDL belongs (two arguments swapped): not text at all
    _, g, _ = pin_files
    c = tmp_path / "binary.cdl"
    c.write_bytes(g.read_bytes())
    r = check.pin_check(g, c)
    assert not r["ok"] and len(r["problems"]) == 1, r
    _one_line(r["problems"][0], c.name)


def test_pin_check_subckt_line_cut_mid_name_fails_naming_the_lost_ports(tmp_path, pin_files):
    # the CDL cut inside its .SUBCKT line (a write interrupted): the line ends in "U"
    want, g, _ = pin_files
    text = _cdl_text(want)
    cut = text[:text.index(" UP ") + 2]
    assert cut.endswith(" U") and ".SUBCKT" in cut
    c = tmp_path / "cut.cdl"
    c.write_text(cut)
    r = check.pin_check(g, c)
    assert not r["ok"] and len(r["problems"]) == 1, r
    lost = want[want.index("UP"):]
    _one_line(r["problems"][0], f"missing {lost}", "extra ['U']")


def test_cdl_ports_without_the_subckt_line_raises_one_line_naming_the_top():
    # the .SUBCKT line removed (the CDL empty, or cut before it)
    for text in ("", f"* {TOP}\n.SUBC"):
        with pytest.raises(check.PinOrderError) as e:
            check.cdl_ports(text, TOP)
        _one_line(e.value, f".SUBCKT {TOP}")


def test_cdl_ports_subckt_line_with_a_garbled_port_raises_one_line_naming_it():
    # a port name cut into a parameter (UPB=) and one renamed into a bus expression
    want = list(ports.ports(TOP))
    for k, bad in ((want.index("UPB"), "UPB="), (want.index("UP"), "{UP}")):
        names = list(want)
        names[k] = bad
        with pytest.raises(check.PinOrderError) as e:
            check.cdl_ports(_cdl_text(names), TOP)
        _one_line(e.value, repr(bad), f".SUBCKT {TOP}")


# --------------------------------------------------------------------------------- current density
J = current.JMAX_MA_PER_UM["Metal3"]      # mA/um, the module's table (the kit's process spec)
I_CORE = "9.4e-3"                          # A, synthetic (a decimal string: the exact width below)
I_SUPPLY = 38e-3                           # A; TopMetal2 is not drawn here


def _need_nm(i_a=I_CORE):
    """The narrowest Metal3 width (nm) that carries i_a at J, computed exactly (Fraction), not by
    the module's own arithmetic."""
    w = Fraction(i_a) * 1000 / Fraction(J) * 1000
    assert w.denominator == 1, w          # the chosen current needs a whole number of nm
    return int(w)


def _supply_gds(path, widths, labels=("VDD", "VSS")):
    """One Metal3 strap per supply net, 100 um long, 20 um apart, labelled on Metal3's pin-text
    purpose: {net: width nm}."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("supply")
    li, lt = ly.layer(*tech.gds_layer("Metal3")), ly.layer(*tech.gds_layer("Metal3", "label"))
    for k, (net, lab) in enumerate(zip(("VDD", "VSS"), labels)):
        y = k * 20000
        c.shapes(li).insert(kdb.Box(0, y, 100000, y + widths[net]))
        c.shapes(lt).insert(kdb.Text(lab, kdb.Trans(1000, y + widths[net] // 2)))
    ly.write(str(path))
    return path


def _verdicts(r):
    return {n: {m: v["ok"] for m, v in ls.items()} for n, ls in r["nets"].items()}


def test_current_one_net_one_nm_narrower_than_i_over_j_fails_naming_only_it(tmp_path):
    need = _need_nm()
    # the control: both straps exactly as wide as the current needs
    r = current.check(_supply_gds(tmp_path / "at.gds", {"VDD": need, "VSS": need}),
                      i_core=float(I_CORE), i_supply=I_SUPPLY)
    assert r["ok"] and _verdicts(r) == {"VDD": {"Metal3": True}, "VSS": {"Metal3": True}}, r
    assert r["nets"]["VSS"]["Metal3"]["w_min_um"] * 1000 == pytest.approx(need, abs=1e-6)
    # each net in turn one nm narrower, the other at the limit: only that net fails
    for net, other in (("VDD", "VSS"), ("VSS", "VDD")):
        r = current.check(_supply_gds(tmp_path / f"{net}.gds", {net: need - 1, other: need}),
                          i_core=float(I_CORE), i_supply=I_SUPPLY)
        assert not r["ok"], r
        assert _verdicts(r) == {net: {"Metal3": False}, other: {"Metal3": True}}, r
        assert r["nets"][net]["Metal3"]["n_too_thin"] == 1


def test_current_one_net_carrying_1e6_relative_past_its_limit_fails_naming_only_it(tmp_path):
    # VSS exactly as wide as I_CORE needs, VDD one um wider; the current 1e-6 relative past
    # what VSS carries: VSS fails, VDD passes
    need = _need_nm()
    g = _supply_gds(tmp_path / "s.gds", {"VDD": need + 1000, "VSS": need})
    assert current.check(g, i_core=float(I_CORE), i_supply=I_SUPPLY)["ok"]
    r = current.check(g, i_core=float(I_CORE) * (1 + 1e-6), i_supply=I_SUPPLY)
    assert _verdicts(r) == {"VDD": {"Metal3": True}, "VSS": {"Metal3": False}}, r
    assert not r["ok"]


def test_current_missing_gds_raises_one_line_naming_it(tmp_path):
    g = tmp_path / "absent.gds"
    with pytest.raises(Exception) as e:
        current.check(g, i_core=float(I_CORE), i_supply=I_SUPPLY)
    _one_line(e.value, g.name)


def test_current_gds_cut_to_half_raises_one_line_naming_it(tmp_path):
    need = _need_nm()
    g = _halved(_supply_gds(tmp_path / "whole.gds", {"VDD": need, "VSS": need}), tmp_path / "half.gds")
    with pytest.raises(Exception) as e:
        current.check(g, i_core=float(I_CORE), i_supply=I_SUPPLY)
    _one_line(e.value, g.name)


def test_current_supply_label_renamed_fails_naming_the_lost_net(tmp_path):
    # VDD's label renamed (VDDX) on a strap far too thin for the current: the net must not
    # drop out of the check unseen -- the verdict fails and the result names VDD
    need = _need_nm()
    g = _supply_gds(tmp_path / "renamed.gds", {"VDD": need // 4, "VSS": need}, labels=("VDDX", "VSS"))
    r = current.check(g, i_core=float(I_CORE), i_supply=I_SUPPLY)
    assert not r["ok"], r
    # the verdict carries its reason as one line naming the net and the file (as pin_check's
    # 'problems' do): a bare not-ok with nets == {'VSS': ...} names nothing
    named = [p for p in r.get("problems", []) if "VDD" in p]
    assert len(named) == 1, r
    _one_line(named[0], "VDD", g.name)


def _tt_root(tmp_path, monkeypatch, record):
    """current.currents() reads <ROOT>/reports/tt.json: point ROOT at a scratch tree holding
    `record` (None: no tt.json at all)."""
    (tmp_path / "reports").mkdir()
    if record is not None:
        (tmp_path / "reports" / "tt.json").write_text(json.dumps(record))
    monkeypatch.setattr(current, "ROOT", tmp_path)


def test_current_missing_tt_record_raises_one_line_naming_it(tmp_path, monkeypatch):
    need = _need_nm()
    g = _supply_gds(tmp_path / "s.gds", {"VDD": need, "VSS": need})
    _tt_root(tmp_path, monkeypatch, None)
    with pytest.raises(Exception) as e:
        current.check(g)
    _one_line(e.value, "tt.json")


def test_current_tt_record_with_the_current_key_renamed_raises_one_line_naming_it(tmp_path, monkeypatch):
    need = _need_nm()
    g = _supply_gds(tmp_path / "s.gds", {"VDD": need, "VSS": need})
    _tt_root(tmp_path, monkeypatch, {"i_core_maximum": float(I_CORE), "i_supply": I_SUPPLY, "i_core": [float(I_CORE)]})
    with pytest.raises(Exception) as e:
        current.check(g)
    _one_line(e.value, "i_core_max")


def test_current_tt_record_with_a_zero_current_fails_naming_it(tmp_path, monkeypatch):
    # a current of 0 A (a run that wrote no figure) would make every width pass: a strap a
    # quarter of the needed width must still fail, or the record be refused naming the field
    need = _need_nm()
    g = _supply_gds(tmp_path / "s.gds", {"VDD": need // 4, "VSS": need // 4})
    _tt_root(tmp_path, monkeypatch, {"i_core_max": 0.0, "i_supply": I_SUPPLY, "i_core": [0.0]})
    try:
        r = current.check(g)
    except Exception as e:          # refused: one line naming the field
        _one_line(e, "i_core_max")
    else:
        assert not r["ok"], r


def test_current_region_record_with_the_net_key_renamed_raises_one_line_naming_it(tmp_path):
    # the tail-region record (build/layout/<top>_supply.json: [{"net", "box" (nm), "what"}])
    # with its "net" key renamed
    need = _need_nm()
    g = _supply_gds(tmp_path / "s.gds", {"VDD": need, "VSS": need})
    regions = [{"name": "VSS", "box": [0, 0, 10000, 10000], "what": "tail"}]
    with pytest.raises(Exception) as e:
        current.check(g, i_core=float(I_CORE), i_supply=I_SUPPLY, regions=regions)
    assert re.search(r"\bnet\b", _one_line(e.value)), e.value


# --------------------------------------------------------------------------------- pair rule
@pytest.fixture(scope="module")
def pair_gds(tmp_path_factory):
    """The pair built alone (vuoct8.layout.build), checked clean: the control."""
    g = tmp_path_factory.mktemp("pair") / "pair.gds"
    canvas.write_gds(build.pair().cv, g)
    res = rules.check(g)
    assert list(res) == [f"{rules.CELL_PREFIX}_t"] and all(ok for ok, _ in res[f"{rules.CELL_PREFIX}_t"].values()), res
    return g


def test_pair_rule_missing_gds_raises_one_line_naming_it(tmp_path):
    g = tmp_path / "absent.gds"
    with pytest.raises(Exception) as e:
        rules.check(g)
    _one_line(e.value, g.name)


def test_pair_rule_gds_cut_to_half_raises_one_line_naming_it(tmp_path, pair_gds):
    h = _halved(pair_gds, tmp_path / "half.gds")
    with pytest.raises(Exception) as e:
        rules.check(h)
    _one_line(e.value, h.name)


def test_pair_rule_pair_cell_renamed_fails_in_one_line_naming_the_file(tmp_path, pair_gds, capsys):
    # the cell name is the field the rule keys on: renamed, the rule finds no pair; rules.check
    # returns {} (no verdict) and the gate (rules.main, `make`'s rule command) fails in one line
    ly = kdb.Layout()
    ly.read(str(pair_gds))
    c = ly.cell(f"{rules.CELL_PREFIX}_t")
    c.name = "ccpair_t"
    g = tmp_path / "renamed.gds"
    ly.write(str(g))
    assert rules.check(g) == {}
    assert rules.main([str(g)]) == 1
    out = capsys.readouterr().out
    _one_line(out, g.name, rules.CELL_PREFIX)
