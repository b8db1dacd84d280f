* lo8_bias -- bias for the four cores from one reference current
* Pins (docs/pins.md): VDD VSS IREF VBG VBT
*   IREF  reference current sunk into the pin (nominal bias_iref, from the PLL bias or a pad)
*   VBT   tail gate bias (diode MB0, a scaled replica of the tails at their length)
*   VBG   gate bias of the cross-coupled pairs: a mirrored current into an rppd
.subckt lo8_bias VDD VSS IREF VBG VBT
XMB0 IREF IREF VSS VSS sg13_lv_nmos w={bias_mb0_w} l={tail_l} ng=1
XRT IREF VBT VSS rppd w=0.5u l={bias_rt_l} b=0 m=1
XMB1 NP IREF VSS VSS sg13_lv_nmos w={bias_mb0_w} l={tail_l} ng=1
XMP0 NP NP VDD VDD sg13_lv_pmos w={bias_mp_w} l=0.5u ng=1
* VBG branch at bias_vbg_ratio x iref: the mirror's current, not the diode, charges the
* eight gates' coupling capacitors (~20 pF) at power-up, so it sets the start-up time
XMP1 VBG NP VDD VDD sg13_lv_pmos w={bias_mp_w*bias_vbg_ratio} l=0.5u ng={bias_vbg_ratio}
XMBG VBG VBG VSS VSS sg13_lv_nmos w={bias_mbg_w} l={m1_l} ng=1
* decoupling: R_S and R_b return the cores' AC gate currents here
* (C_DT 0.2 pF; R_T = bias.r_t, 13 kohm (20.8 kohm before the tail gates' layout wiring C was
* counted): with the tail gates the soft-start ramp; the tails' gate currents are differential)
* soft start (docs/aac.md): an inverter of VBG drives the clamp MCL, which holds VBT near 0 V
* from the supply ramp until VBG (slewed by its 4 x iref branch into ~20 pF) passes about VDD/2;
* then VBT rises through R_T (13 kohm) into C_DT and the eight tail gates (~3 pF behind R_b with
* their wiring), tau ~40 ns, so the ring crosses its start threshold slowly instead of starting from full bias.
* Off in operation: VBG (0.72-0.8 V) keeps the inverter's PMOS off and CL at 0 V.
XMPCL CL VBG VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNCL CL VBG VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMCL VBT CL VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XCDT VBT VSS cap_cmim w=12u l=12u
XCDG VBG VSS cap_cmim w=30u l=30u
.ends lo8_bias
