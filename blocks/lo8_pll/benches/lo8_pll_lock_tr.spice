* lo8_pll_lock_tr -- the whole PLL at transistor level: four-core ring, buffer, stdcell divider,
* PFD, charge pump, filter. The ring starts from a noisy supply ramp (as lo8_ring_tran); the
* divider is held in reset and the reference starts once the ring oscillates.
* Placeholders: <corner_libs> <params> <netlists> <temp> <vdd> <vddd> <iref> <ibias> <b0> <b1>
*   <sa> <sb> <vstart> <t_ramp> <tstep> <noise> <seed> <t_rb> <t_rb2> (divider reset release)
*   <tref0> (first reference edge) <tstop> <tmax> <options>
{corner_libs}
.include {params}
{netlists}
.temp {temp}
VDDR VDDR 0 pwl(0 0 {t_ramp} {vdd})
VDDN VDD VDDR dc 0 trnoise(1m {tstep} 0 0)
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
* bench noise at the outputs (the symmetric ring leaves its balance point; see lo8_ring_tran)
VN0 N0 0 dc 0 trnoise({noise} {tstep} 0 0)
RN0 N0 OUT0 10k
VN1 N1 0 dc 0 trnoise({noise} {tstep} 0 0)
RN1 N1 OUT1 10k
VN2 N2 0 dc 0 trnoise({noise} {tstep} 0 0)
RN2 N2 OUT2 10k
VN3 N3 0 dc 0 trnoise({noise} {tstep} 0 0)
RN3 N3 OUT3 10k
.ic v(vc)={vstart} v(xpll.xlf.vz)={vstart}
.options {options}
.control
setseed {seed}
save v(ref) v(div) v(vc) v(out0) v(xpll.ck) i(vddd) i(vddr) v(xpll.upb) v(xpll.dn)
tran {tstep} {tstop} 0 {tmax}
set filetype=binary
write lock_tr.raw v(ref) v(div) v(vc) v(out0) v(xpll.ck) i(vddd) i(vddr) v(xpll.upb) v(xpll.dn)
quit
.endc
.end
