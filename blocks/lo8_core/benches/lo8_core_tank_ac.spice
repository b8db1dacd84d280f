* lo8_core_tank_ac -- the tank as the oscillator loads it: the core with its gates cut from the
* tank (lo8_core_tank, generated from lo8_core by vuoct8/charz.py), biased at its operating
* point, driven by a differential AC current. Gives the resonance, the tank's conductance G
* (differential), dB/dw (for Q = w/2 dB/dw / G) and the op gm of M1.
* Placeholders: <corner_libs> <params> <netlists> <vdd> <iref> <vtune> <b0> <b1> <fstart> <fstop>
*   <wire_caps> the layout's wiring C as a BENCH-SIDE estimate on the core's nodes (capacitors
*   to ground, blocks/lo8_core/spec/lo8_core_wiring.json, vuoct8/wiring.py), as in the ring bench
{corner_libs}
.include {params}
{netlists}
VDD VDD 0 {vdd}
IREF VDD IREF {iref}
VTUNE VTUNE 0 {vtune}
VB0 B0 0 {b0}
VB1 B1 0 {b1}
XB VDD 0 IREF VBG VBT lo8_bias
XT VDD 0 DP DN CP CN 0 0 VBG VBT VTUNE B0 B1 lo8_core_tank
{wire_caps}
* differential test current into DP (out of DN)
IAC DN DP dc 0 ac 1
.control
op
let gm_m1 = @n.xt.xm1.nsg13_lv_nmos[gm]
print gm_m1
ac lin 2001 {fstart} {fstop}
let y = 1 / (v(DP) - v(DN))
let yi = imag(y)
let yr = real(y)
let dyi = deriv(yi) / (2 * pi)
meas ac f_tank when yi=0 cross=1
meas ac g_tank find yr at=$&f_tank
meas ac dbdw find dyi at=$&f_tank
quit
.endc
.end
