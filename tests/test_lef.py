"""The committed LEF of the oscillator (blocks/lo8_ring/layout/lo8_ring.lef, `make lef`), read
into OpenROAD after the kit's sg13g2_tech.lef: macro, size (against the layout report), pins
with direction and use (docs/pins.md), an obstruction on every routing layer."""
import json
import re
import shutil

import pytest

from vuoct8 import REPO, lef
from vuoct8.layout.ports import PORTS

LAYOUT = json.loads((REPO / "reports/layout.json").read_text())
OPENROAD = shutil.which("openroad")


def _read(tmp_path, text):
    p = tmp_path / "x.lef"
    p.write_text(text)
    return lef.openroad_read(p)


@pytest.fixture(scope="module")
def info():
    assert OPENROAD, "openroad is not on PATH (tools/setup.sh checks it)"
    return lef.openroad_read(lef.LEF)


def test_lef_reads_into_openroad(info):
    assert info["name"] == "lo8_ring", info["log"][-2000:]
    assert lef.check(info, LAYOUT["width_um"], LAYOUT["height_um"]) == []


def test_lef_pins_in_schematic_order(info):
    assert [p[0] for p in info["pins"]] == [p for p, _, _ in lef.PINS]


def test_check_catches_a_missing_pin_and_a_wrong_size(tmp_path, info):
    text = lef.LEF.read_text()
    no_out3 = re.sub(r"\n  PIN OUT3\n.*?\n  END OUT3", "", text, flags=re.S)
    bad = lef.check(_read(tmp_path, no_out3), LAYOUT["width_um"], LAYOUT["height_um"])
    assert any("pins" in b for b in bad)
    bad = lef.check(info, LAYOUT["width_um"] + 1.0, LAYOUT["height_um"])
    assert any("size" in b for b in bad)
    wrong_dir = text.replace("PIN OUT5\n    DIRECTION OUTPUT", "PIN OUT5\n    DIRECTION INPUT")
    assert any("OUT5" in b for b in lef.check(_read(tmp_path, wrong_dir), LAYOUT["width_um"], LAYOUT["height_um"]))


def test_committed_lef_pin_order_is_the_declared_order():
    # the LEF's pins in the order of the one port table (vuoct8/layout/ports.py) that the LVS
    # pin-order check reads; read from the LEF text itself (no OpenROAD needed)
    names = re.findall(r"^  PIN (\S+)$", lef.LEF.read_text(), flags=re.M)
    assert names == list(PORTS["lo8_ring"])
    assert [p for p, _, _ in lef.PINS] == list(PORTS["lo8_ring"])
