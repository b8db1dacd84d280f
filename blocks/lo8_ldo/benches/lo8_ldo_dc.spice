* lo8_ldo_dc -- DC: output vs load and vs input, dropout, quiescent current.
* Placeholders: <corner_libs> <params> <netlist> <temp> <vin> (nominal input) <vlo> <vhi> (input extremes)
*   <imax> (full load) <vdrop> (output level that defines dropout)
{corner_libs}
.include {params}
.include {netlist}
.temp {temp}
VIN VIN 0 {vin}
IL VOUT 0 0
XL VIN 0 VOUT lo8_ldo
.options klu itl1=500 itl6=500 rshunt=1e12
.control
* quiescent (ground) current and output at no load, each input extreme
op
let iq_nom = -i(vin)
print iq_nom
alter vin dc = {vlo}
op
let vo_lo_0 = v(vout)
let iq_lo = -i(vin)
print vo_lo_0 iq_lo
alter vin dc = {vhi}
op
let vo_hi_0 = v(vout)
let iq_hi = -i(vin)
print vo_hi_0 iq_hi
* output against load at the input extremes and the nominal input
alter vin dc = {vlo}
dc il 0 {imax} 0.5m
meas dc vo_lo_full find v(vout) at={imax}
meas dc vo_lo_min min v(vout)
meas dc vo_lo_max max v(vout)
alter vin dc = {vhi}
dc il 0 {imax} 0.5m
meas dc vo_hi_full find v(vout) at={imax}
meas dc vo_hi_min min v(vout)
meas dc vo_hi_max max v(vout)
alter vin dc = {vin}
dc il 0 {imax} 0.5m
meas dc vo_nom_0 find v(vout) at=0
meas dc vo_nom_full find v(vout) at={imax}
meas dc vo_nom_min min v(vout)
meas dc vo_nom_max max v(vout)
* output against input at full load (line) and the dropout point
alter il dc = {imax}
* the dropout sweep runs downwards from the highest input: each point starts from a regulating
* one (started at 0.9 V, the fast corner's first point did not converge with the cascoded amplifier)
dc vin {vhi} 0.9 -2m
meas dc vin_drop when v(vout)={vdrop} cross=1
* line regulation over the input range, exactly {vhi} down to {vlo} (downwards for the same
* reason: an upward sweep's first point at {vlo} and full load did not converge at -40 C)
dc vin {vhi} {vlo} -2m
meas dc vo_line_min min v(vout)
meas dc vo_line_max max v(vout)
quit
.endc
.end
