* lo8_ldo_ac -- loop gain (voltage injection at the feedback node) and PSRR (AC on VIN).
* The netlist is a copy of lo8_ldo with the error amplifier's FB gate moved to node FBX;
* VINJ (FBX - FB = 1 V AC) closes the loop for DC. The gate draws no current, so
* T = -V(FB)/V(FBX) is the loop gain exactly (Middlebrook, voltage injection into an
* infinite impedance). PSRR: VINJ ac 0, VIN ac 1, PSRR = V(VOUT)/V(VIN).
* Placeholders: <corner_libs> <params> <netlist> <temp> <vin>
*   <loop_block> (one AC run per load, written by vuoct8/ldo.py) <imax> (load of the PSRR run) <fstart> <fstop>
{corner_libs}
.include {params}
.include {netlist}
.temp {temp}
VIN VIN 0 dc {vin} ac 0
IL VOUT 0 0
XL VIN 0 VOUT lo8_ldo
.options klu rshunt=1e12
.control
{loop_block}
alter il dc = {imax}
alter v.xl.vinj ac = 0
alter vin ac = 1
ac dec 20 {fstart} {fstop}
let ps = db(v(vout)/v(vin))
meas ac psrr_1k find ps at=1e3
meas ac psrr_1m find ps at=1e6
meas ac psrr_40m find ps at=40e6
meas ac psrr_max max ps
wrdata psrr.txt ps
quit
.endc
.end
