* lo8_ring_trnoise -- transient noise of the eight-phase LO: the ring with one differential
* white-noise current source across each core's tank (OUTk to OUTk+4), sized by
* vuoct8/pn_trnoise.py from the .noise run of the same core (lo8_ring_noise_core.spice):
* one-sided density S_i (A^2/Hz) -> rms <ina> = sqrt(S_i/(2 <tnoise>)) of white samples every
* <tnoise>, linear between samples (what trnoise makes). The samples come from an XSPICE
* filesource whose file <noise_file> vuoct8/pn_trnoise.py draws with numpy from <seed>:
* ngspice 45's trnoise ignores setseed, so a trnoise run did not repeat.
* The MOS models add no noise in transient, so these sources are the only noise; the supply
* ramp is clean and the noise currents start the ring (no ideal kick).
* Placeholders: <corner_libs> <params> <netlists> <temp> <vdd> <t_ramp> <iref> <vtune> <b0> <b1>
*   <ina> (A rms per source) <tnoise> (noise sample interval) <tmax> (max step) <tstop> <tm>
*   (start of the written window) <seed> <noise_file> (unit-normal samples every <tnoise>,
*   one column per core)
* Result: trnoise.raw (binary) with vd1..vd4 = v(OUTk) - v(OUTk+4) from <tm> to <tstop>.
* <wire_caps>: the layout's wiring C as a BENCH-SIDE estimate (vuoct8/wiring.py; schematic only)
{corner_libs}
.include {params}
{netlists}
.temp {temp}
VDD VDD 0 pwl(0 0 {t_ramp} {vdd})
IREF VDD IREF {iref}
VTUNE VTUNE 0 {vtune}
VB0 B0 0 {b0}
VB1 B1 0 {b1}
XLO VDD 0 IREF VTUNE B0 B1 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 lo8_ring
{wire_caps}
* the tank-referred device and tank noise of each core, independent per core
ANOISE [%id(OUT0 OUT4) %id(OUT1 OUT5) %id(OUT2 OUT6) %id(OUT3 OUT7)] tanknoise
.model tanknoise filesource (file="{noise_file}" amploffset=[0 0 0 0]
+ amplscale=[{ina} {ina} {ina} {ina}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.options method=gear
.control
save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
tran {tmax} {tstop} {tm} {tmax}
let vd1 = v(out0) - v(out4)
let vd2 = v(out1) - v(out5)
let vd3 = v(out2) - v(out6)
let vd4 = v(out3) - v(out7)
set filetype=binary
write trnoise.raw vd1 vd2 vd3 vd4
quit
.endc
.end
