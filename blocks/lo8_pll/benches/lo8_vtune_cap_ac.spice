* lo8_vtune_cap_ac -- small-signal capacitance of the ring's tuning port at its DC operating point
* (the ring not oscillating: tanks at their bias), VTUNE swept <vts>, ac 1 V at <fac>.
* Placeholders: <corner_libs> <params> <netlists> <temp> <vdd> <iref> <b0> <b1> <fac> <alters>
* <wire_caps>: the layout's wiring C as a BENCH-SIDE estimate (vuoct8/wiring.py; schematic only)
{corner_libs}
.include {params}
{netlists}
.temp {temp}
VDDR VDD 0 {vdd}
IREF VDD IREF {iref}
VB0 B0 0 {b0}
VB1 B1 0 {b1}
VTUNE VTUNE 0 dc 0.5 ac 1
XLO VDD 0 IREF VTUNE B0 B1 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 lo8_ring
{wire_caps}
.control
{alters}
quit
.endc
.end
