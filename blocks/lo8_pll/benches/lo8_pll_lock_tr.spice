* lo8_pll_lock_tr -- the whole PLL at transistor level: four-core ring, buffer, divider (own /4/5 prescaler + stdcell counter),
* PFD, charge pump, filter (TT).
* Start: the supplies are on; the ring's tanks start charged to the wanted eight-phase pattern
* (.ic OUTk = VDD + A cos(k 45 deg), A = <ic_amp>): the ring oscillates at full amplitude after
* ~5 ns, without the noisy supply ramp of lo8_ring_tran whose trnoise sources bound every step to
* 5 ps (no start-up time is claimed here). The loop filter starts precharged to <vstart>.
* The divider is held in reset until <t_rb>; the reference starts at <tref0>, about when the
* divider's first edge comes, so the first phase errors come from the frequency error.
* Placeholders: <corner_libs> <params> <netlists> <temp> <vdd> <vddd> <iref> <ibias> <b0> <b1>
*   <sa> <sb> <vstart> <ic_amp> <ic> (the .ic list) <t_rb> <t_rb2> <tref0> <tstep> <tstop> <tmax>
*   <options> <snapshots> (stop/write/resume lines: partial results while a long run goes on)
* <wire_caps>: the layout's wiring C as a BENCH-SIDE estimate (vuoct8/wiring.py; schematic only)
{corner_libs}
.include {params}
{netlists}
.temp {temp}
VDDR VDD 0 {vdd}
VDDD VDDD 0 {vddd}
IREF VDD IREF {iref}
IB VDDD IBN {ibias}
VB0 B0 0 {b0}
VB1 B1 0 {b1}
VSA SA 0 {sa}
VSB SB 0 {sb}
VRB RB 0 pwl(0 0 {t_rb} 0 {t_rb2} {vddd})
VREF REF 0 pulse(0 {vddd} {tref0} 30p 30p 12.47n 25n)
XPLL VDD VDDD 0 IREF IBN REF RB B0 B1 SA SB VC OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 DIV lo8_pll
{wire_caps}
.ic {ic} v(vc)={vstart} v(xpll.xlf.vz)={vstart}
.options {options}
.control
set filetype=binary
save v(ref) v(div) v(vc) v(out0) i(vddd) i(vddr)
{snapshots}
tran {tstep} {tstop} 0 {tmax}
{resumes}
rusage all
write lock_tr.raw v(ref) v(div) v(vc) v(out0) i(vddd) i(vddr)
quit
.endc
.end
