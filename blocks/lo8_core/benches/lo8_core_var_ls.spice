* lo8_core_var_ls -- large-signal (describing-function) capacitance of the varactor: its gate
* driven at the tank's DC level plus the expected swing, D/S on VTUNE. C_eff = a1/(A w), a1 the
* in-phase (cosine) Fourier coefficient of the gate current over whole cycles.
* Placeholders: <corner_libs> <params> <vdd> <amp> <f0> <vtune> <temp>
{corner_libs}
.include {params}
.temp {temp}
XVAR VT4 ND4 VT4 0 sg13_lv_nmos w={{var_w}} l={{var_l}} ng={{var_ng}}
VD4 ND4 0 dc {vdd} sin({vdd} {amp} {f0})
VT4 VT4 0 dc {vtune}
.control
tran {tstep} {tstop} 0 {tstep}
let ic = -i(VD4) * cos(2 * pi * {f0} * time)
meas tran a1 integ ic from={tfrom} to={tstop}
let c_var_ls = 2 * a1 / ({tstop} - {tfrom}) / ({amp} * 2 * pi * {f0})
print c_var_ls
quit
.endc
.end
