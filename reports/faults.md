# Planted faults (tests/faults/, planted by tests/run_faults.py)

1 faults, a subset (--only); not caught: 0.

| fault | damages | check | verdict | control | s |
|---|---|---|---|---|---|
| [layout_spacing_cut](../tests/faults/layout_spacing_cut.py) | a Metal3 space cut to 0.1 um: a floating 4 x 0.3 um Metal3 piece 0.1 um above a free Metal3 router run at least 20 um long (net CORE2/TP in today's build) | `drc lo8_ring metaln`: DRC 2 error(s) {'M3.b': 1, 'M3.e': 1} | caught | - | 4 |
