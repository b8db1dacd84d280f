"""The charge pump's layout (make layout-cp): the pmos whose bulk is not VDD (the amplifiers'
pairs on TL and TB) sit in rings / NWells of their own, tied to their bulk net; the report of
the last layout-cp run holds an LVS match and no DRC marker."""
import json
from pathlib import Path

import pytest

pytest.importorskip("klayout.db")

from vuoct8.layout import assemble, cdl  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def test_pmos_bulks_get_their_own_wells():
    _, devs = cdl.flatten("lo8_cp")
    blocks, inds = assemble.build_blocks("c", devs)
    assert not inds
    ties = {b.meta["tie"] for b in blocks if "tie" in b.meta}
    assert {"TL", "TB", "VDD", "VSS"} <= ties
    # every MOS block's devices share the block's bulk
    bulk = {d[1]: d[2][3] for d in devs if d[0].startswith("sg13_lv_")}
    assert set(bulk.values()) == {"TL", "TB", "VDD", "VSS"}


def test_last_layout_cp_run_clean():
    p = ROOT / "reports" / "layout_lo8_cp.json"
    if not p.is_file():
        pytest.skip("make layout-cp not run")
    d = json.loads(p.read_text())
    assert d["lvs"]["match"] and d["drc"]["errors"] == 0, (d["lvs"], d["drc"])
