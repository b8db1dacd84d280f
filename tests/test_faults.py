"""Every planted fault is caught by the row it names (reports/faults.json from `make faults`)."""
from vuoct8 import spec
from vuoct8.faults import FAULTS


def test_every_fault_caught_by_its_row(report):
    res = report("faults")["faults"]
    assert set(res) == {f["name"] for f in FAULTS}
    for f in FAULTS:
        r = res[f["name"]]
        assert r["must_fail"] == f["must_fail"]
        assert r["caught"] and r["status"] == "FAIL"
        if r["design_status"] == "FAIL":
            # the design fails the row already (it is in the unmet list): the fault must move the
            # figure further past the limit (a ring that does not start, a wrong mode)
            row = next(x for x in spec.load_table() if x["id"] == f["must_fail"])
            assert spec._badness(row, r["value"]) > spec._badness(row, r["design_value"])
        else:
            assert f["must_fail"] in r["flipped"]
        others = [k for k in r["flipped"] if k != f["must_fail"]]
        if f["exact"]:
            assert others == []
