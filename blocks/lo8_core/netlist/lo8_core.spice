* lo8_core -- one unit core of the eight-phase LO (Jiang, Noori, Dai 2018, Figs. 3 and 8)
* Pins (docs/pins.md): VDD VSS DP DN CP CN IP IN VBG VBT VTUNE B0 B1
*   DP/DN  drains = the two outputs (phases), CP/CN gate-tank nodes (V_C, in phase with DP/DN)
*   IP/IN  injection inputs: through C_PC onto the gates, from the previous core's CN/CP
*   VBG    DC gate bias of M1/M2 (through R_S), VBT DC gate bias of the tails M3/M4 (through R_b):
*          the tails are current sources, N x lo8_bias's replica branch (issue 25)
* Sizes are global parameters written by `make size` into lo8_core_params.spice.
.subckt lo8_core VDD VSS DP DN CP CN IP IN VBG VBT VTUNE B0 B1
* drain tank L1: one kit inductor2 per side, fed from VDD (the kit device has no centre tap)
XL1P VDD DP VSS inductor2 w={tank_l1_w} s={tank_l1_s} d={tank_l1_d} nr_r={tank_l1_nr} lm={tank_l1_lm}
XL1N VDD DN VSS inductor2 w={tank_l1_w} s={tank_l1_s} d={tank_l1_d} nr_r={tank_l1_nr} lm={tank_l1_lm}
* series C2 from drain to the gate-tank node: sets G_g/d with L2 (eq. 1/5)
XC2P DP CP cap_cmim w={c2_w} l={c2_w}
XC2N DN CN cap_cmim w={c2_w} l={c2_w}
* gate tank L2 from the C node to ground (DC of CP/CN is 0 V; the gates are isolated by C_CC)
XL2P CP VSS VSS inductor2 w={tank_l2_w} s={tank_l2_s} d={tank_l2_d} nr_r={tank_l2_nr} lm={tank_l2_lm}
XL2N CN VSS VSS inductor2 w={tank_l2_w} s={tank_l2_s} d={tank_l2_d} nr_r={tank_l2_nr} lm={tank_l2_lm}
* fixed part of the tank capacitance C1, drawn as two anti-parallel halves so that the
* polarised MIM's plates load both outputs alike
XC1A DP DN cap_cmim w={c1_w} l={c1_w}
XC1B DN DP cap_cmim w={c1_w} l={c1_w}
* cross-coupled pair; sources split onto their own tails (no common-mode node)
XM1 DP GP SP VSS sg13_lv_nmos w={m1_w} l={m1_l} ng={m1_ng}
XM2 DN GN SN VSS sg13_lv_nmos w={m1_w} l={m1_l} ng={m1_ng}
XM3 SP TP VSS VSS sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng}
XM4 SN TN VSS VSS sg13_lv_nmos w={tail_w} l={tail_l} ng={tail_ng}
* C_SS: the pair's sources joined for the differential signal (two anti-parallel halves of the
* polarised MIM), so the tails can be current sources (lo8_bias's replica sets their current)
* without degenerating the pair; each tail still takes its own side's adaptive feedback (C_F)
XCSSA SP SN cap_cmim w={c_ss_w} l={c_ss_w}
XCSSB SN SP cap_cmim w={c_ss_w} l={c_ss_w}
* C_CC: own C node of the opposite side onto the gate (the cross-coupling, Fig. 8)
XCCP CN GP cap_cmim w={c_cc_w} l={c_cc_w}
XCCN CP GN cap_cmim w={c_cc_w} l={c_cc_w}
* C_PC: injection from the previous core; M = C_PC/C_CC. R_PC in series delays the injected
* current by atan(w R_PC C_PC): the mode in which each core lags its predecessor (eq. 14) then
* sees its injection closer in phase to its own drive and out-grows the other 45-degree mode
* (eq. 15), which symmetric coupling leaves to the start-up noise (docs/hand-analysis.md)
XRPCP IP IPR VSS rppd w={r_pc_w} l={r_pc_l} b=0 m=1
XRPCN IN INR VSS rppd w={r_pc_w} l={r_pc_l} b=0 m=1
XCPP IPR GP cap_cmim w={c_pc_w} l={c_pc_w}
XCPN INR GN cap_cmim w={c_pc_w} l={c_pc_w}
* R_S brings the DC gate bias; kept >> 1/(w C) of the gate node so it adds little noise
XRSP GP VBG VSS rppd w={r_s_w} l={r_s_l} b=0 m=1
XRSN GN VBG VSS rppd w={r_s_w} l={r_s_l} b=0 m=1
* adaptive bias feedback: C_F from the C node in phase with each device's gate to its tail
XCFP CN TP cap_cmim w={c_f_w} l={c_f_w}
XCFN CP TN cap_cmim w={c_f_w} l={c_f_w}
XRBP TP VBT VSS rppd w={r_b_w} l={r_b_l} b=0 m=1
XRBN TN VBT VSS rppd w={r_b_w} l={r_b_l} b=0 m=1
* MOS varactor: LV nmos, gate on the tank, drain and source on VTUNE (Vgs = V(D) - VTUNE)
XVARP VTUNE DP VTUNE VSS sg13_lv_nmos w={var_w} l={var_l} ng={var_ng}
XVARN VTUNE DN VTUNE VSS sg13_lv_nmos w={var_w} l={var_l} ng={var_ng}
* 2-bit switched cap_cmim bank (bit 1 = twice bit 0)
XBANK0 VDD VSS DP DN B0 lo8_capbit cw={bank_c0_w} sw_w={bank_sw0_w}
XBANK1 VDD VSS DP DN B1 lo8_capbit cw={bank_c1_w} sw_w={bank_sw1_w}
.ends lo8_core

* lo8_capbit -- one bank bit: MIM - nmos switch - MIM across the outputs. The switch's
* floating nodes are pulled to the inverted control bit, so an OFF switch sits at VDD
* (deep off, junctions reverse-biased under the swing) and an ON switch at 0 V (full Vgs).
.subckt lo8_capbit VDD VSS DP DN B cw=10u sw_w=10u
XCP DP NA cap_cmim w={cw} l={cw}
XCN DN NB cap_cmim w={cw} l={cw}
XSW NA B NB VSS sg13_lv_nmos w={sw_w} l=0.13u ng={max(1,floor(sw_w/2u))}
XRA NA BN VSS rppd w=0.5u l={bank_r_l} b=0 m=1
XRB NB BN VSS rppd w=0.5u l={bank_r_l} b=0 m=1
XINVP BN B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XINVN BN B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends lo8_capbit
