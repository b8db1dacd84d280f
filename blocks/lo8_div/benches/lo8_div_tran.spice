* lo8_div_tran -- buffer + divider at transistor level from a bench sinusoid at the channel
* frequency (the oscillator's drain swing): ratio, duty, current.
* Placeholders: <corner_libs> <netlists> <temp> <vdd> <vosc> (oscillator supply) <amp> <fin>
*   <sa> <sb> <tstop> <tm> (start of the measuring window) <tmax> <vhalf> (logic threshold, VDD/2)
{corner_libs}
{netlists}
.temp {temp}
VDDD VDDD 0 {vdd}
VDDB VDDB 0 {vdd}
VR RB 0 pwl(0 0 1n 0 1.1n {vdd})
VSA SA 0 {sa}
VSB SB 0 {sb}
* eight phases, 45 degrees apart, around the oscillator supply
V0 O0 0 sin({vosc} {amp} {fin} 0 0 0)
V1 O1 0 sin({vosc} {amp} {fin} 0 0 -45)
V2 O2 0 sin({vosc} {amp} {fin} 0 0 -90)
V3 O3 0 sin({vosc} {amp} {fin} 0 0 -135)
V4 O4 0 sin({vosc} {amp} {fin} 0 0 -180)
V5 O5 0 sin({vosc} {amp} {fin} 0 0 -225)
V6 O6 0 sin({vosc} {amp} {fin} 0 0 -270)
V7 O7 0 sin({vosc} {amp} {fin} 0 0 -315)
XBUF VDDB 0 O0 O1 O2 O3 O4 O5 O6 O7 CK lo8_buf
XDIV VDDD 0 CK RB SA SB DIV lo8_div
.options klu
.control
tran 5p {tstop} 0 {tmax}
meas tran idiv avg i(vddd) from={tm} to={tstop}
meas tran ibuf avg i(vddb) from={tm} to={tstop}
meas tran iin avg i(v0) from={tm} to={tstop}
meas tran td1 when v(div)={vhalf} rise=1 td={tm}
meas tran td2 when v(div)={vhalf} rise=2 td={tm}
meas tran tf1 when v(div)={vhalf} fall=1 td=$&td1
meas tran ck1 when v(ck)={vhalf} rise=1 td={tm}
meas tran ck11 when v(ck)={vhalf} rise=11 td={tm}
* one shift of the program counter: J0 -> J1 rising is the counter's state s1, one prescaler
* cycle: 5 clock periods when MC was 1 in s0 (N = 57, 58), else 4
meas tran tq0 when v(xdiv.j0)={vhalf} rise=1 td={tm}
meas tran tq1 when v(xdiv.j1)={vhalf} rise=1 td=$&tq0
quit
.endc
.end
