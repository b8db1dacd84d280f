"""Our pair rule (vuoct8.layout.rules) on the pair block as the oscillator draws it: all three
items pass, and each detail is the measured figure. The bad pairs (centroid broken, a dummy
left out, the ring opened) are planted faults: patches in tests/faults/, applied to a copy of
the tree by tests/run_faults.py, which requires the rule to fail exactly that item."""
import re

import pytest

from vuoct8.layout import build, canvas, rules


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    gds = tmp_path_factory.mktemp("pair") / "pair.gds"
    canvas.write_gds(build.pair().cv, gds)
    res = rules.check(gds)
    assert list(res) == ["lo8_ccpair_t"], res
    return res["lo8_ccpair_t"]


def test_rule_passes_on_the_pair(result):
    assert set(result) == {"centroid", "dummies", "ring"}
    assert all(ok for ok, _ in result.values()), result


def test_details_are_measured(result):
    # the centroids coincide: both offsets read from the gates, within the 10 nm placement grid
    m = re.search(r"dx=([-\d.]+) um dy=([-\d.]+) um \(limit 0\.010 um\)", result["centroid"][1])
    assert m, result["centroid"]
    assert abs(float(m.group(1))) <= 0.010 and abs(float(m.group(2))) <= 0.010
    # one row of gates (A B B A), a dummy at each end
    assert result["dummies"][1] == "1 row(s), dummies at both ends"
    assert result["ring"][1] == "closed p+ ring around the pair"


def test_build_cli_writes_the_pair(tmp_path):
    out = tmp_path / "sub" / "pair.gds"
    assert build.main([str(out)]) == 0
    assert list(rules.check(out)) == ["lo8_ccpair_t"]
