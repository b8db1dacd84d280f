"""The LVS netlist generator: kit-device lines, evaluated parameters, the 5 nm snap."""
from vuoct8.layout import cdl


def test_core_devices_and_forms():
    pins, devs = cdl.flatten("lo8_core")
    assert pins[:2] == ["VDD", "VSS"]
    kinds = {d[0] for d in devs}
    assert kinds == {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "inductor2"}
    text = cdl.cdl("lo8_core")
    for line in text.splitlines():
        if line and line[0] in "MCRL" and not line.startswith("*"):
            assert not line.startswith("X")
    assert any(l.startswith("LL1P VDD DP VSS inductor ") for l in text.splitlines())
    m1 = [l for l in text.splitlines() if l.startswith("MM1 ")][0]
    assert "sg13_lv_nmos" in m1 and "ng=" in m1


def test_expressions_and_snap(tmp_path):
    f = tmp_path / "n.spice"
    f.write_text(".param a=1.2345u\n.subckt t P Q\nXM P P Q Q sg13_lv_nmos w={2*a} l=0.13u "
                 "ng={max(1,floor(2*a/1u))}\nXR P Q Q rppd w=0.5u l={a} b=0 m=1\n.ends t\n")
    pins, devs = cdl.flatten("t", paths=[f])
    m = [d for d in devs if d[0] == "sg13_lv_nmos"][0]
    assert abs(m[3]["w"] - 2.47e-6) < 1e-12          # 2.469u snapped to 5 nm
    assert m[3]["ng"] == 2
    r = [d for d in devs if d[0] == "rppd"][0]
    assert abs(r[3]["l"] - 1.235e-6) < 1e-12 or abs(r[3]["l"] - 1.234e-6) < 1e-12


def test_hierarchy_flattened_with_paths():
    pins, devs = cdl.flatten("lo8_ring")
    names = {d[1] for d in devs}
    assert "CORE1/M1" in names and "CORE4/BANK1/SW" in names
    core1_rpc = [d for d in devs if d[1] == "CORE1/RPCP"][0]
    assert core1_rpc[2][0] == "C4P"                  # the 180-degree crossover: IP of core 1
