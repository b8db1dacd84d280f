"""The declared port order of every laid-out top (issue 37), written once.

A parent places a block by position: its `.subckt` port order is part of the interface, as
binding as the names. The kit's LVS pairs the top cell's pins by name and never sees a swap, so
our LVS (vuoct8/layout/check.py) holds the CDL's `.SUBCKT <top>` line against this order and the
GDS top cell's pin labels against this set; the LEF (vuoct8/lef.py) writes its pins in this
order. docs/pins.md describes each pin; tests/test_lvs_pins.py holds the table against the
netlists' `.subckt` lines and against docs/pins.md.
"""

PORTS = {
    "lo8_ring": ("VDD", "VSS", "IREF", "VTUNE", "B0", "B1") + tuple(f"OUT{k}" for k in range(8)),
    "lo8_core": ("VDD", "VSS", "DP", "DN", "CP", "CN", "IP", "IN", "VBG", "VBT", "VTUNE", "B0", "B1"),
    "lo8_cp": ("VDD", "VSS", "IBN", "UPB", "UP", "DN", "DNB", "OUT"),
}


def ports(top):
    """The declared order of `top`; KeyError for a top that has none (never a guess)."""
    try:
        return PORTS[top]
    except KeyError:
        raise KeyError(f"no declared port order for top {top!r} (vuoct8/layout/ports.py holds "
                       f"{sorted(PORTS)})") from None
