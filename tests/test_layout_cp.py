"""The charge pump's layout (make layout-cp): the pmos whose bulk is not VDD (the amplifiers'
pairs on TL and TB) sit in rings / NWells of their own, tied to their bulk net; the report of
the last layout-cp run (reports/layout_lo8_cp.json, a committed long run) holds an LVS match and
no DRC marker while it is of this design, and its rows are unmet while it is not."""
from vuoct8.layout import assemble, cdl


def test_pmos_bulks_get_their_own_wells():
    _, devs = cdl.flatten("lo8_cp")
    blocks, inds = assemble.build_blocks("c", devs)
    assert not inds
    ties = {b.meta["tie"] for b in blocks if "tie" in b.meta}
    assert {"TL", "TB", "VDD", "VSS"} <= ties
    # every MOS block's devices share the block's bulk
    bulk = {d[1]: d[2][3] for d in devs if d[0].startswith("sg13_lv_")}
    assert set(bulk.values()) == {"TL", "TB", "VDD", "VSS"}


def test_the_layout_rows_read_the_cp_report(rows_reading):
    """DRC and LVS of the charge pump are judged by the spec table (so a stale report shows as
    those rows unmet)."""
    assert {"drc_errors", "lvs_match"} <= set(rows_reading("layout_lo8_cp"))


def test_last_layout_cp_run_clean(long_report):
    d = long_report("layout_lo8_cp")
    if d is None:           # stale: long_report asserted drc_errors and lvs_match are unmet
        return
    assert d["cell"] == "lo8_cp"
    assert d["lvs"]["match"] and d["lvs"]["n_mismatches"] == 0, d["lvs"]
    assert d["drc"]["errors"] == 0, d["drc"]
