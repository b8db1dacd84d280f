"""lo8_ldo: unit tests of the driver's helpers (no ngspice) and checks on the CI reports
(reports/ldo_short.json and reports/ldo_fault.json, produced by the CI before pytest)."""
import json

import pytest

from vuoct8 import REPO, ldo

SHORT = REPO / "reports/ldo_short.json"
FAULT = REPO / "reports/ldo_fault.json"


def test_params_written(tmp_path):
    p = ldo.write_params(path=tmp_path / "p.spice")
    text = p.read_text()
    for k in ldo.SIZES:
        assert f".param {k}=" in text


def test_netlist_uses_kit_devices_only():
    for line in ldo.NETLIST.read_text().splitlines():
        s = line.strip()
        if not s or s[0] in "*." or s.startswith("+"):
            continue
        assert s[0] == "X", s
        assert s.split()[-1].split("=")[0] and any(d in s for d in (
            "sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "npn13G2")), s


def test_variants(tmp_path):
    loop = ldo.netlist_variant("loop", tmp_path).read_text()
    assert "XME1 ED FBX ET" in loop and "VINJ FBX FB" in loop
    nocc = ldo.netlist_variant("loop_nocc", tmp_path).read_text()
    assert "XCC " not in nocc and "XCC " in ldo.NETLIST.read_text()


def test_libs_and_pm():
    t = ldo.libs("ss", "wcs", mismatch=True)
    assert "mos_ss_mismatch" in t and "hbt_wcs_mismatch" in t and "res_wcs_mismatch" in t
    assert ldo.pm_of({"ph_0": -120.0, "t0db_1": -3.0}, loads=(0, 1)) == [60.0, 180.0]


def test_checks():
    rep = dict(vout_min=0.98, vout_max=1.02, pm_min_deg=50, psrr_1m_db=-35, psrr_40m_db=-25,
               vin_ok=1, dropout_mv=90, load_reg_mv=5, line_reg_mv=5, iq_ma=0.5, startup_peak_v=1.1)
    assert all(ldo.checks(rep).values())
    rep["pm_min_deg"] = 40
    assert not ldo.checks(rep)["pm_min_deg"]


@pytest.fixture(scope="module")
def short():
    if not SHORT.exists():
        pytest.skip("reports/ldo_short.json not produced (run python -m vuoct8.ldo --short)")
    return json.loads(SHORT.read_text())


def test_short_report_keys(short):
    for k in ldo.KEYS:
        assert k in short, k
    for k in ("corner", "temp", "vdd"):
        assert k in short["conditions"]
    assert short["mc_samples"] == 8


def test_limits_come_from_the_spec_table():
    from vuoct8 import spec
    rows = {r["id"]: r["limit"] for r in spec.load_table()}
    assert ldo.LIMITS["vout_min"] == rows["ldo_vout"]["min"]
    assert ldo.LIMITS["vout_max"] == rows["ldo_vout"]["max"]
    assert ldo.LIMITS["pm_min_deg"] == rows["ldo_pm"]["min"]
    assert ldo.LIMITS["psrr_1m_db"] == rows["ldo_psrr_1m"]["max"]
    assert ldo.LIMITS["dropout_mv"] == rows["ldo_dropout"]["max"]


def test_fault_caught():
    if not FAULT.exists():
        pytest.skip("reports/ldo_fault.json not produced (run python -m vuoct8.ldo fault)")
    f = json.loads(FAULT.read_text())
    assert f["caught"] is True and f["pm_min_deg"] < 45
