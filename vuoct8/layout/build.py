"""The cross-coupled pair alone (for our rule's tests and for quick looks): the same block the
oscillator uses (assemble.cc_block), optionally with a planted fault."""
from . import assemble, cdl


def pair(fault=None):
    _, devs = cdl.flatten("lo8_core")
    d = {x[1]: x for x in devs}
    return assemble.cc_block("t", 0, d["M1"], d["M2"], fault=fault)
