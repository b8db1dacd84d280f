"""Every planted fault is caught by the row it names (reports/faults.json from `make faults`)."""
from vuoct8.faults import FAULTS


def test_every_fault_caught_by_its_row(report):
    res = {r["name"]: r for r in report("faults")}
    assert set(res) == {f["name"] for f in FAULTS}
    for f in FAULTS:
        r = res[f["name"]]
        assert r["must_fail"] == f["must_fail"]
        assert r["caught"] and r["status"] == "FAIL" and f["must_fail"] in r["flipped"]
        if f["exact"]:
            assert r["flipped"] == [f["must_fail"]]
        assert r["design_status"] == "PASS"      # the row held before the fault
