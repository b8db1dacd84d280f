* lo8_cp_dc -- up and down currents against the control voltage; their mismatch.
* Placeholders: <corner_libs> <netlist> <temp> <vdd> <ibias> <vlo> <vhi>
{corner_libs}
.include {netlist}
.temp {temp}
VDD VDD 0 {vdd}
IB VDD IBN {ibias}
VUPB UPB 0 0
EUP UP 0 VDD UPB 1
VDN DN 0 0
EDNB DNB 0 VDD DN 1
VO OUT 0 0.5
XCP VDD 0 IBN UPB UP DN DNB OUT lo8_cp
.options klu gmin=1e-15
.control
* up only: UPB low, DN low; current out of OUT into VO is i(vo)
alter vupb dc = 0
alter vdn dc = 0
dc vo {vlo} {vhi} 0.01
let iup = i(vo)
let vrep_up = v(xcp.rep)
wrdata cp_up.txt iup vrep_up
* down only: UPB high, DN high
alter vupb dc = {vdd}
alter vdn dc = {vdd}
dc vo {vlo} {vhi} 0.01
let idn = -i(vo)
wrdata cp_dn.txt idn
* both on (reset overlap): the net current
alter vupb dc = 0
alter vdn dc = {vdd}
dc vo {vlo} {vhi} 0.01
let inet = i(vo)
wrdata cp_both.txt inet
* both off: leakage
alter vupb dc = {vdd}
alter vdn dc = 0
dc vo {vlo} {vhi} 0.01
let ileak = i(vo)
wrdata cp_off.txt ileak
op
let idd = -i(vdd)
print idd
quit
.endc
.end
