* lo8_vtune_cap_tran -- the capacitance the oscillating four-core ring puts on its tuning port
* (VTUNE), the load the PLL's loop filter sees (issue 5). Large signal: the ring oscillates (tanks
* started from the eight-phase pattern by .ic, as in lo8_pll_lock_tr), VTUNE is a bench source
* at <vt> plus a small sine (<va> at <fm>); the sine's quadrature current, projected over whole
* periods of <fm> after the start (vuoct8/pll_design.py), gives C = Iq / (2 pi fm va). The ring's
* own ripple current on VTUNE (2 f0 and up) averages out of the projection.
* Placeholders: <corner_libs> <params> <netlists> <temp> <vdd> <iref> <b0> <b1> <vt> <va> <fm>
*   <ic> <tstep> <tstop> <tmax> <tm> (start of the projection window)
* <wire_caps>: the layout's wiring C as a BENCH-SIDE estimate (vuoct8/wiring.py; schematic only)
{corner_libs}
.include {params}
{netlists}
.temp {temp}
VDDR VDD 0 {vdd}
IREF VDD IREF {iref}
VB0 B0 0 {b0}
VB1 B1 0 {b1}
VTUNE VTUNE 0 sin({vt} {va} {fm} 0 0 0)
XLO VDD 0 IREF VTUNE B0 B1 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 lo8_ring
{wire_caps}
.ic {ic}
.options klu
.control
tran {tstep} {tstop} 0 {tmax}
let w = 2 * 3.14159265358979 * {fm}
let iq = -i(vtune) * cos(w * time)
let ii = -i(vtune) * sin(w * time)
meas tran iq_avg avg iq from={tm} to={tstop}
meas tran ii_avg avg ii from={tm} to={tstop}
meas tran pp_out0 pp v(out0) from={tm} to={tstop}
quit
.endc
.end
