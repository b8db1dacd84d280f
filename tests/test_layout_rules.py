"""Our pair rule (vuoct8.layout.rules) on the pair block and on planted bad layouts: each bad
layout breaks exactly one of the three checks, and the rule flags exactly that one."""
import pytest

from vuoct8.layout import build, canvas, rules

CASES = {None: set(), "centroid": {"centroid"}, "dummy": {"dummies"}, "ring": {"ring"}}


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    d = tmp_path_factory.mktemp("pair")
    out = {}
    for fault in CASES:
        b = build.pair(fault=fault)
        gds = d / f"pair_{fault}.gds"
        canvas.write_gds(b.cv, gds)
        res = rules.check(gds)
        assert list(res) == ["lo8_ccpair_t"], res
        out[fault] = res["lo8_ccpair_t"]
    return out


@pytest.mark.parametrize("fault", list(CASES))
def test_rule_flags_exactly_the_planted_fault(results, fault):
    failed = {k for k, (ok, _) in results[fault].items() if not ok}
    assert failed == CASES[fault], results[fault]


def test_centroid_detail_is_measured(results):
    ok, det = results["centroid"]["centroid"]
    assert not ok and "dx=" in det
