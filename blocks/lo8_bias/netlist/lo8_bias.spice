* lo8_bias -- bias for the four cores from one reference current (issue 25: a current-defined core)
* Pins (docs/pins.md): VDD VSS IREF VBG VBT
*   IREF  reference current sunk into the pin (nominal bias_iref, from the tile's PMOS source):
*         a wide, long diode MB0, so the pin sits well below VDD at every corner (row iref_headroom)
*   VBT   tail gate bias: the gate voltage at which a replica of one core half at 1/N carries the
*         VBT branch current (below), through R_T (the soft-start ramp); the tails then carry N x it
*   VBG   gate bias of the cross-coupled pairs: a mirrored current into a diode (MBG)
* Sizes are global bias_* parameters written by `make size` (lo8_core_params.spice).
.subckt lo8_bias VDD VSS IREF VBG VBT
* input: IREF into MB0; MB1 (bias_np_ratio x MB0) sinks the PMOS mirror's unit current from MP0
XMB0 IREF IREF VSS VSS sg13_lv_nmos w={bias_in_w} l=1u ng={bias_in_ng}
XMB1 NP IREF VSS VSS sg13_lv_nmos w={bias_mb1_w} l=1u ng={bias_mb1_ng}
XMP0 NP NP VDD VDD sg13_lv_pmos w={bias_mp_w} l=0.5u ng=1
* VBG branch at bias_vbg_ratio x the unit current: the mirror's current, not the diode, charges
* the eight gates' coupling capacitors (~20 pF) at power-up, so it sets how soon the pairs are biased
XMP1 VBG NP VDD VDD sg13_lv_pmos w={bias_mp_w*bias_vbg_ratio} l=0.5u ng={bias_vbg_ratio}
XMBG VBG VBG VSS VSS sg13_lv_nmos w={bias_mbg_w} l={m1_l} ng=1
* VBT branch: MP2's current into the replica of one core half at 1/N (bias_rep_n): MR1 is the pair
* device (gate VBG), MR3 the tail (gate VBD). The loop MP2 -> VBD -> MR3 settles VBD where the
* stack carries MP2's current; MR3's drain (SR) sits where the pair's sources do, so each tail, at
* the same gate voltage and the same Vds, carries N x MP2's current at every corner, temperature and
* supply, in saturation or not (docs/hand-analysis.md#bias25). CRD is the local loop's dominant pole.
XMP2 VBD NP VDD VDD sg13_lv_pmos w={bias_mp2_w} l=0.5u ng={bias_mp2_ng}
XMR1 VBD VBG SR VSS sg13_lv_nmos w={m1_w/bias_rep_n} l={m1_l} ng=1
XMR3 SR VBD VSS VSS sg13_lv_nmos w={tail_w/bias_rep_n} l={tail_l} ng=1
XCRD VBD VSS cap_cmim w=10u l=10u
* R_T into C_DT and the eight tail gates (behind R_b): the soft-start ramp of VBT, and the
* resistance the amplitude loop's steal current (lo8_aac, MS) drops VBT across
XRT VBD VBT VSS rppd w=0.5u l={bias_rt_l} b=0 m=1
* soft start (docs/aac.md): an inverter of VBG drives the clamp MCL, which holds VBT near 0 V
* from the supply ramp until VBG passes about VDD/2; then VBT rises through R_T, so the ring
* crosses its start threshold on a ramp instead of from full bias.
* Off in operation: VBG (0.75-0.9 V) keeps the inverter's PMOS off and CL at 0 V.
XMPCL CL VBG VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNCL CL VBG VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMCL VBT CL VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XCDT VBT VSS cap_cmim w=12u l=12u
XCDG VBG VSS cap_cmim w=30u l=30u
.ends lo8_bias
