* lo8_bias -- bias for the four cores from one reference current
* Pins (docs/pins.md): VDD VSS IREF VBG VBT
*   IREF  reference current sunk into the pin (nominal bias_iref, from the PLL bias or a pad)
*   VBT   tail gate bias (diode MB0, a scaled replica of the tails at their length)
*   VBG   gate bias of the cross-coupled pairs: a mirrored current into an rppd
.subckt lo8_bias VDD VSS IREF VBG VBT
XMB0 IREF IREF VSS VSS sg13_lv_nmos w={bias_mb0_w} l={tail_l} ng=1
XRT IREF VBT VSS rppd w=0.5u l=20u b=0 m=1
XMB1 NP IREF VSS VSS sg13_lv_nmos w={bias_mb0_w} l={tail_l} ng=1
XMP0 NP NP VDD VDD sg13_lv_pmos w={bias_mp_w} l=0.5u ng=1
* VBG branch at bias_vbg_ratio x iref: the mirror's current, not the diode, charges the
* eight gates' coupling capacitors (~20 pF) at power-up, so it sets the start-up time
XMP1 VBG NP VDD VDD sg13_lv_pmos w={bias_mp_w*bias_vbg_ratio} l=0.5u ng={bias_vbg_ratio}
XMBG VBG VBG VSS VSS sg13_lv_nmos w={bias_mbg_w} l={m1_l} ng=1
* decoupling: R_S and R_b return the cores' AC gate currents here
* (VBT kept small, 0.2 pF: with R_T it is the amplitude loop's pole, fast enough to catch the
* start-up overshoot at the fast corner; the tails' gate currents are differential)
XCDT VBT VSS cap_cmim w=12u l=12u
XCDG VBG VSS cap_cmim w=30u l=30u
.ends lo8_bias
