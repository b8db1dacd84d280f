* lo8_ring_tune_op -- the eight-phase LO for the FULL corner set's tuning windows: a tuning
* measurement, not a start-up claim (start-up from noise is lo8_ring_tran's: the CI short form
* and the Monte Carlo start-up bench). The supply is DC from t = 0 and the transient starts from
* the DC operating point (no uic): the bias is fully up there (VBG, the soft start's clamp off,
* VBT at its no-swing value). <start> gives the ring its eight-phase state (an .ic pattern on
* the tank nodes, docs/aac.md#cheap-start), so it reaches its steady swing within tens of ns; a
* corner whose ring cannot sustain oscillation decays and its windows fail the swing check.
* Otherwise the same bench as lo8_ring_tran (the same bench noise, saves and measurements, the
* IREF pin's highest voltage and VDD's average among them).
* Placeholders: as lo8_ring_tran (<t_ramp> unused) plus <start> (.ic lines, bench-side)
*   <wire_caps> the layout's wiring C as a BENCH-SIDE estimate (schematic netlist only; empty
*   for the extracted netlist, which holds the real wiring): capacitors to ground on the tank
*   and inner nodes of the ring, one value per kind of node from
*   blocks/lo8_core/spec/lo8_core_wiring.json (vuoct8/wiring.py, make wiring)
{corner_libs}
.include {params}
{netlists}
.temp {temp}
* supply: DC plus white noise (two sources in series, as in lo8_ring_tran)
VDDR VDDR 0 {vdd}
IREF VDD IREF {iref}
VTUNE VTUNE 0 {vtune}
VB0 B0 0 {b0}
VB1 B1 0 {b1}
XLO VDD 0 IREF VTUNE B0 B1 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 lo8_ring
{wire_caps}
* the start (bench-side initial state of the tanks)
{start}
* bench noise at every output, independent per node: stands in for the device noise that
* the transient models do not generate, so the symmetric ring leaves its balance point.
* Supply noise (1 mV rms, in series with the ramp) and output noise come from one XSPICE
* filesource (linear between samples, like trnoise) whose samples vuoct8/ring.py draws with
* numpy from <seed>: ngspice 45's trnoise ignores setseed, so a trnoise bench did not repeat
ANOISE [%vd(VDD VDDR) %vd(N0 0) %vd(N1 0) %vd(N2 0) %vd(N3 0) %vd(N4 0) %vd(N5 0) %vd(N6 0) %vd(N7 0)] benchnoise
.model benchnoise filesource (file="{noise_file}" amploffset=[0 0 0 0 0 0 0 0 0]
+ amplscale=[0.001 {noise} {noise} {noise} {noise} {noise} {noise} {noise} {noise}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
RN0 N0 OUT0 10k
RN1 N1 OUT1 10k
RN2 N2 OUT2 10k
RN3 N3 OUT3 10k
RN4 N4 OUT4 10k
RN5 N5 OUT5 10k
RN6 N6 OUT6 10k
RN7 N7 OUT7 10k
.options method=gear
.control
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) i(vddr) v(iref) v(vdd)
{extra_save}
save v(xlo.c1p) v(xlo.c1n) v(xlo.c2p) v(xlo.c3p) v(xlo.c4p) v(xlo.xcore1.gp) v(xlo.xcore1.tp) v(xlo.vbg) v(xlo.vbt)
save l.xlo.xcore1.xl1p.l1#branch l.xlo.xcore1.xl1n.l1#branch l.xlo.xcore2.xl1p.l1#branch l.xlo.xcore2.xl1n.l1#branch
save l.xlo.xcore3.xl1p.l1#branch l.xlo.xcore3.xl1n.l1#branch l.xlo.xcore4.xl1p.l1#branch l.xlo.xcore4.xl1n.l1#branch
setseed {seed}
tran {tstep} {tstop} 0
meas tran idd avg i(vddr) from={tm} to={tstop}
let icore1 = l.xlo.xcore1.xl1p.l1#branch + l.xlo.xcore1.xl1n.l1#branch
let icore2 = l.xlo.xcore2.xl1p.l1#branch + l.xlo.xcore2.xl1n.l1#branch
let icore3 = l.xlo.xcore3.xl1p.l1#branch + l.xlo.xcore3.xl1n.l1#branch
let icore4 = l.xlo.xcore4.xl1p.l1#branch + l.xlo.xcore4.xl1n.l1#branch
meas tran icore1 avg icore1 from={tm} to={tstop}
meas tran icore2 avg icore2 from={tm} to={tstop}
meas tran icore3 avg icore3 from={tm} to={tstop}
meas tran icore4 avg icore4 from={tm} to={tstop}
meas tran vbg avg v(xlo.vbg) from={tm} to={tstop}
meas tran vbt avg v(xlo.vbt) from={tm} to={tstop}
* the IREF pin's headroom below the supply (vuoct8/ring.py iref_figures): the pin's highest
* voltage and VDD's average (it carries the bench's 1 mV supply noise) over the window
meas tran v_iref_max max v(iref) from={tm} to={tstop}
meas tran vdd_avg avg v(vdd) from={tm} to={tstop}
* swings (peak to peak) of drains, gate-tank nodes, a gate and a tail gate
foreach n out0 out1 out2 out3 out4 out5 out6 out7 xlo.c1p xlo.c1n xlo.c2p xlo.c3p xlo.c4p xlo.xcore1.gp xlo.xcore1.tp
  meas tran pp_$n pp v($n) from={tm} to={tstop}
  meas tran max_$n max v($n) from={tm} to={tstop}
  meas tran min_$n min v($n) from={tm} to={tstop}
end
* eight phases: each output's rising crossing of its own mean, after OUT0's first one
meas tran avg0 avg v(out0) from={tm} to={tstop}
meas tran t0 when v(out0)=$&avg0 rise=1 td={tm}
meas tran t0_20 when v(out0)=$&avg0 rise=21 td={tm}
foreach k 1 2 3 4 5 6 7
  meas tran avg$k avg v(out$k) from={tm} to={tstop}
  let thr = avg$k
  meas tran t$k when v(out$k)=$&thr rise=1 td=$&t0
end
* the eight phases averaged over the window (issue 36): each output's first ncross rising
* crossings of its own mean after tm (ncross: the whole periods in the window less one, so every
* output has them); the mean of those times against OUT0's gives each lag with the bench noise's
* cycle-to-cycle scatter averaged out (one crossing per output scattered about +-0.1 deg).
* nok_out<k> counts the crossings found: a crossing not found leaves tx at 0 and is not counted,
* and vuoct8/ring.py refuses lags with nok < ncross. The means are printed with 12 digits:
* meas prints 7, i.e. 0.1 ps at 160 ns, 0.08 deg at 2.25 GHz, which alone made the
* one-crossing phases step in 0.08 deg
let per = (t0_20 - t0) / 20
let ncross = floor(({tstop} - {tm}) / per) - 1
print ncross
set numdgt=12
foreach k 0 1 2 3 4 5 6 7
  let thr = avg$k
  let acc = 0
  let nok = 0
  let i = 1
  while i <= ncross
    let tx = 0
    meas tran tx when v(out$k)=$&thr rise=$&i td={tm}
    let acc = acc + tx
    let nok = nok + (tx gt 0)
    let i = i + 1
  end
  let tavg_out$k = acc / ncross
  let nok_out$k = nok
  print tavg_out$k
  print nok_out$k
end
unset numdgt
* gate-tank phase against the drain (G_g/d' is a ratio of in-phase swings)
meas tran avgc1 avg v(xlo.c1p) from={tm} to={tstop}
meas tran tc1 when v(xlo.c1p)=$&avgc1 rise=1 td=$&t0
{extra_control}
quit
.endc
.end
