* lo8_ring_noise_core -- small-signal noise of one unit core at its operating point, as the ring's
* tank sees it: the core with its gates cut from the tank (lo8_core_tank, generated from lo8_core
* by vuoct8/charz.py: C_CC and C_F end on ground), biased by lo8_bias from the same IREF.
* .noise of v(DP,DN) referred to the differential test current IAC gives the equivalent
* parallel noise current density of the tank, i_n^2 = v_n^2/|Z|^2 (A^2/Hz, one-sided), which
* vuoct8/pn_trnoise.py turns into trnoise current sources across each core of the ring.
* Placeholders: <corner_libs> <params> <netlists> <temp> <vdd> <iref> <vtune> <b0> <b1> <fstart> <fstop>
* Results: noise_f0.txt and noise_lf.txt (columns: f, inoise A/rtHz, f, onoise V/rtHz)
* <wire_caps>: the layout's wiring C as a BENCH-SIDE estimate (vuoct8/wiring.py; schematic only)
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
XT VDD 0 DP DN CP CN 0 0 VBG VBT VTUNE B0 B1 lo8_core_tank
{wire_caps}
* differential test current into DP (out of DN): the input the noise is referred to
IAC DN DP dc 0 ac 1
.control
op
noise v(DP,DN) IAC lin 201 {fstart} {fstop}
setplot noise1
wrdata noise_f0.txt inoise_spectrum onoise_spectrum
* low-frequency (flicker) view of the same source, for the record
noise v(DP,DN) IAC dec 10 1e3 1e9
setplot noise3
wrdata noise_lf.txt inoise_spectrum onoise_spectrum
quit
.endc
.end
