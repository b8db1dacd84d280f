* lo8_core_cpar -- small-signal capacitances of the core's active and switched parts at their
* DC operating points, for the coded tank model (vuoct8/design.py). AC at f0; each element is
* alone, its other terminals held at their DC (AC ground) so each current is one capacitance.
* Placeholders: <corner_libs> <params> <netlists> <f0> <vdd> <vbg> <vbt> <vs> <vtune> <b0> <b1>
*   <wire_caps> the layout's wiring C on the bank's inner nodes (bench-side estimate,
*   blocks/lo8_core/spec/lo8_core_wiring.json, vuoct8/wiring.py): part of the bank's C
{corner_libs}
.include {params}
{netlists}
* M1 seen from its drain (gate and source AC-grounded): Cdb + Cgd; gate current gives Cgd
XM1 ND1 NG1 NS1 0 sg13_lv_nmos w={{m1_w}} l={{m1_l}} ng={{m1_ng}}
VD1 ND1 0 dc {vdd} ac 1
VG1 NG1 0 dc {vbg}
VS1 NS1 0 dc {vs}
* M1 seen from its gate: Cgg (drain and source AC-grounded)
XM1G ND2 NG2 NS2 0 sg13_lv_nmos w={{m1_w}} l={{m1_l}} ng={{m1_ng}}
VD2 ND2 0 dc {vdd}
VG2 NG2 0 dc {vbg} ac 1
VS2 NS2 0 dc {vs}
* tail gate: Cgg of M3 at VBT
XM3 ND3 NG3 0 0 sg13_lv_nmos w={{tail_w}} l={{tail_l}} ng={{tail_ng}}
VD3 ND3 0 dc {vs}
VG3 NG3 0 dc {vbt} ac 1
* varactor: gate on the tank (DC = vdd), D/S on VTUNE
XVAR VT4 ND4 VT4 0 sg13_lv_nmos w={{var_w}} l={{var_l}} ng={{var_ng}}
VD4 ND4 0 dc {vdd} ac 1
VT4 VT4 0 dc {vtune}
* bank (both bits) and the fixed C1 pair, driven differentially: per-side capacitance
XBK0 NV 0 NP5 NN5 NB0 lo8_capbit cw={{bank_c0_w}} sw_w={{bank_sw0_w}}
XBK1 NV 0 NP5 NN5 NB1 lo8_capbit cw={{bank_c1_w}} sw_w={{bank_sw1_w}}
{wire_caps}
VP5 NP5 0 dc {vdd} ac 1
VN5 NN5 0 dc {vdd} ac 1 180
XC1A NP6 NN6 cap_cmim w={{c1_w}} l={{c1_w}}
XC1B NN6 NP6 cap_cmim w={{c1_w}} l={{c1_w}}
VP6 NP6 0 dc {vdd} ac 1
VN6 NN6 0 dc {vdd} ac 1 180
* C2 alone (the series capacitor) and the coupling caps into a gate held at AC ground
XC2 NP7 0 cap_cmim w={{c2_w}} l={{c2_w}}
VP7 NP7 0 dc 0 ac 1
XCF NP8 NG8 cap_cmim w={{c_f_w}} l={{c_f_w}}
XM3F ND8 NG8 0 0 sg13_lv_nmos w={{tail_w}} l={{tail_l}} ng={{tail_ng}}
VD8 ND8 0 dc {vs}
XRB NG8 NVBT 0 rppd w={{r_b_w}} l={{r_b_l}} b=0 m=1
VBT8 NVBT 0 dc {vbt}
VP8 NP8 0 dc 0 ac 1
VNV NV 0 dc {vdd}
VB0 NB0 0 dc {b0}
VB1 NB1 0 dc {b1}
.control
ac lin 1 {f0} {f0}
let w = 2*pi*{f0}
let c_m1_d = -imag(i(VD1))/w
let c_m1_gd = imag(i(VG1))/w
let c_m1_g = -imag(i(VG2))/w
let c_tail_g = -imag(i(VG3))/w
let c_var = -imag(i(VD4))/w
let c_bank = -imag(i(VP5))/w
let c_c1fix = -imag(i(VP6))/w
let c_c2 = -imag(i(VP7))/w
let c_f_load = -imag(i(VP8))/w
print c_m1_d c_m1_gd c_m1_g c_tail_g c_var c_bank c_c1fix c_c2 c_f_load
quit
.endc
.end
