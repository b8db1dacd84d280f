* lo8_lf_ac -- the filter's R, C1 and C2 as the kit models them (AC at 100 kHz and 1 GHz).
* Placeholders: <corner_libs> <netlist>
{corner_libs}
.include {netlist}
* the bench drives VC; C1 = C_total - C2 (Python)
VA A 0 dc 0 ac 1
XLF A 0 lo8_lf
.control
* total: at 10 kHz the admittance is j w (C1 + C2)
ac lin 1 10k 10k
let ctot_meas = imag(-i(va)) / (2*pi*10e3)
print ctot_meas
* at 1 GHz C1 is a short beside R: admittance is 1/R + j w C2
ac lin 1 1g 1g
let y = -i(va)
let r_meas = 1 / real(y)
let c2_meas = imag(y) / (2*pi*1e9)
print r_meas c2_meas
quit
.endc
.end
