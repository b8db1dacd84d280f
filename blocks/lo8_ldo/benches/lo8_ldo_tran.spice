* lo8_ldo_tran -- load step (0 <-> full load, 1 ns edges) and start-up from a rail ramp.
* Placeholders: <corner_libs> <params> <netlist> <temp> <vin_src> (VIN source value: dc or pwl)
*   <il_src> (load current source value) <tstep> <tstop> <t1> <t2> (load step times) <extra_control>
{corner_libs}
.include {params}
.include {netlist}
.temp {temp}
VIN VIN 0 {vin_src}
IL VOUT 0 {il_src}
XL VIN 0 VOUT lo8_ldo
.options klu method=gear rshunt=1e12
.control
tran {tstep} {tstop} 0
meas tran vo_peak max v(vout)
meas tran vo_final avg v(vout) from={t2} to={tstop}
meas tran vin_final find v(vin) at={tstop}
{extra_control}
wrdata tran.txt v(vout) v(vin)
quit
.endc
.end
