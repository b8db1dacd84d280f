* lo8_ldo_ring_tran -- the eight-phase LO supplied by lo8_ldo from a noisy 1.2 V rail ramp.
* Same measurements as blocks/lo8_ring/benches/lo8_ring_tran.spice (vuoct8.ring.figures works on it).
* Placeholders: <corner_libs> <params> <ldo_params> <ldo_netlist> <netlists> <temp> <supply>
*   (rail ramp + trnoise + the regulator, or the ring VDD directly) <vsrc> (rail source name)
*   <iref> <vtune> <b0> (B1 follows VDD) <seed> <noise> <tstep> <tstop> <tm> <tend> (the figures' window tm..tend)
*   <extra_meas> (further measurement windows: the rail-step pushing run, written by vuoct8/ldo.py)
* <wire_caps>: the layout's wiring C as a BENCH-SIDE estimate (vuoct8/wiring.py; schematic only)
{corner_libs}
.include {params}
.include {ldo_params}
.include {ldo_netlist}
{netlists}
.temp {temp}
* supply: ramp plus white noise on the rail, then the regulator (or the ring's VDD directly)
{supply}
IREF VDD IREF {iref}
VTUNE VTUNE 0 {vtune}
VB0 B0 0 {b0}
EB1 B1 0 VDD 0 1
XLO VDD 0 IREF VTUNE B0 B1 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 lo8_ring
{wire_caps}
VN0 N0 0 dc 0 trnoise({noise} {tstep} 0 0)
RN0 N0 OUT0 10k
VN1 N1 0 dc 0 trnoise({noise} {tstep} 0 0)
RN1 N1 OUT1 10k
VN2 N2 0 dc 0 trnoise({noise} {tstep} 0 0)
RN2 N2 OUT2 10k
VN3 N3 0 dc 0 trnoise({noise} {tstep} 0 0)
RN3 N3 OUT3 10k
VN4 N4 0 dc 0 trnoise({noise} {tstep} 0 0)
RN4 N4 OUT4 10k
VN5 N5 0 dc 0 trnoise({noise} {tstep} 0 0)
RN5 N5 OUT5 10k
VN6 N6 0 dc 0 trnoise({noise} {tstep} 0 0)
RN6 N6 OUT6 10k
VN7 N7 0 dc 0 trnoise({noise} {tstep} 0 0)
RN7 N7 OUT7 10k
.options method=gear
.control
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) i({vsrc}) v(vdd)
save v(xlo.c1p) v(xlo.c1n) v(xlo.c2p) v(xlo.c3p) v(xlo.c4p) v(xlo.xcore1.gp) v(xlo.xcore1.tp) v(xlo.vbg) v(xlo.vbt)
save l.xlo.xcore1.xl1p.l1#branch l.xlo.xcore1.xl1n.l1#branch l.xlo.xcore2.xl1p.l1#branch l.xlo.xcore2.xl1n.l1#branch
save l.xlo.xcore3.xl1p.l1#branch l.xlo.xcore3.xl1n.l1#branch l.xlo.xcore4.xl1p.l1#branch l.xlo.xcore4.xl1n.l1#branch
setseed {seed}
tran {tstep} {tstop} 0
meas tran idd avg i({vsrc}) from={tm} to={tend}
meas tran vdd_avg avg v(vdd) from={tm} to={tend}
let icore1 = l.xlo.xcore1.xl1p.l1#branch + l.xlo.xcore1.xl1n.l1#branch
let icore2 = l.xlo.xcore2.xl1p.l1#branch + l.xlo.xcore2.xl1n.l1#branch
let icore3 = l.xlo.xcore3.xl1p.l1#branch + l.xlo.xcore3.xl1n.l1#branch
let icore4 = l.xlo.xcore4.xl1p.l1#branch + l.xlo.xcore4.xl1n.l1#branch
meas tran icore1 avg icore1 from={tm} to={tend}
meas tran icore2 avg icore2 from={tm} to={tend}
meas tran icore3 avg icore3 from={tm} to={tend}
meas tran icore4 avg icore4 from={tm} to={tend}
meas tran vbg avg v(xlo.vbg) from={tm} to={tend}
meas tran vbt avg v(xlo.vbt) from={tm} to={tend}
foreach n out0 out1 out2 out3 out4 out5 out6 out7 xlo.c1p xlo.c1n xlo.c2p xlo.c3p xlo.c4p xlo.xcore1.gp xlo.xcore1.tp
  meas tran pp_$n pp v($n) from={tm} to={tend}
  meas tran max_$n max v($n) from={tm} to={tend}
  meas tran min_$n min v($n) from={tm} to={tend}
end
meas tran avg0 avg v(out0) from={tm} to={tend}
meas tran t0 when v(out0)=$&avg0 rise=1 td={tm}
meas tran t0_20 when v(out0)=$&avg0 rise=21 td={tm}
foreach k 1 2 3 4 5 6 7
  meas tran avg$k avg v(out$k) from={tm} to={tend}
  let thr = avg$k
  meas tran t$k when v(out$k)=$&thr rise=1 td=$&t0
end
meas tran avgc1 avg v(xlo.c1p) from={tm} to={tend}
meas tran tc1 when v(xlo.c1p)=$&avgc1 rise=1 td=$&t0
{extra_meas}
quit
.endc
.end
