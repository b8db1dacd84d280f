* lo8_pll_lock_behav -- lock from the 40 MHz reference: transistor PFD, charge pump and loop
* filter (kit devices) around the Verilog-A bench model of the oscillator and divider.
* The Verilog-A model is loaded (osdi) by vuoct8/pll_lock.py before this circuit is sourced.
* Placeholders: <corner_libs> <netlists> <temp> <vdd> <ibias> <f0> <k1> <k2> <fnom> <ndiv> <sharp> (divider edge steepness)
*   <cv0> <cv1> <cv2> (the tuning port's capacitance C(v), measured by vuoct8/pll_design.py)
*   <x0> (initial phase, cycles) <vstart> (filter precharge) <tref_delay> <tstop> <tmax> (max step) <options> (solver options)
{corner_libs}
{netlists}
.temp {temp}
.model vcomod lo8_vco_va f0={f0} k1={k1} k2={k2} fnom={fnom} ndiv={ndiv} x0={x0} vdig={vdd} sharp={sharp} cv0={cv0} cv1={cv1} cv2={cv2}
VDDP VDDP 0 {vdd}
VDDC VDDC 0 {vdd}
IB VDDC IBN {ibias}
VREF REF 0 pulse(0 {vdd} {tref_delay} 30p 30p 12.47n 25n)
XPFD VDDP 0 REF DIV UPB UP DN DNB lo8_pfd
XCP VDDC 0 IBN UPB UP DN DNB VC lo8_cp
XLF VC 0 lo8_lf
NVCO VC OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 DIV XPH vcomod
.ic v(vc)={vstart} v(xlf.vz)={vstart}
.options {options}
.control
save v(ref) v(div) v(vc) v(xph) i(vddp) i(vddc) v(upb) v(dn)
tran 10p {tstop} 0 {tmax}
set filetype=binary
write lock.raw v(ref) v(div) v(vc) v(xph) i(vddp) i(vddc) v(upb) v(dn)
quit
.endc
.end
