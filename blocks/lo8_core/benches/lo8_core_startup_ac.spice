* lo8_core_startup_ac -- small-signal start-up check of one core at its operating point.
* The core's injection inputs take its own C nodes (a ring's in-phase drive, N -> large), and a
* differential AC current probes the drains: where the admittance's imaginary part crosses zero
* (the oscillation frequency) a negative real part means the core starts; the gates-cut tank
* (lo8_core_tank) gives the loss it must beat. Margin = (G_tank - G_core) / G_tank ... > 0 starts.
* Placeholders: <corner_libs> <params> <netlists> <temp> <vdd> <iref> <vtune> <b0> <b1> <fstart> <fstop>
*   <wire_caps> the layout's wiring C as a BENCH-SIDE estimate on the core's nodes (capacitors
*   to ground, blocks/lo8_core/spec/lo8_core_wiring.json, vuoct8/wiring.py), as in the ring bench
{corner_libs}
.include {params}
{netlists}
.temp {temp}
VDD VDD 0 {vdd}
IREF VDD IREF {iref}
VTUNE VTUNE 0 {vtune}
VB0 B0 0 {b0}
VB1 B1 0 {b1}
XB VDD 0 IREF VBG VBT lo8_bias
XC VDD 0 DP DN CP CN CN CP VBG VBT VTUNE B0 B1 lo8_core
XT VDD 0 TDP TDN TCP TCN 0 0 VBG VBT VTUNE B0 B1 lo8_core_tank
{wire_caps}
IAC DN DP dc 0 ac 1
IACT TDN TDP dc 0 ac 1
.control
op
let i_core = -i(VDD)
print i_core
ac lin 4001 {fstart} {fstop}
let y = 1 / (v(DP) - v(DN))
let yt = 1 / (v(TDP) - v(TDN))
let yti = imag(yt)
let yci = imag(y)
let yr = real(y)
let ytr = real(yt)
meas ac f_tank when yti=0 cross=1
meas ac f_core when yci=0 cross=LAST
meas ac g_core find yr at=$&f_core
meas ac g_tank find ytr at=$&f_tank
quit
.endc
.end
