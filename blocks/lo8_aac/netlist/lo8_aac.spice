* lo8_aac -- amplitude loop of the eight-phase LO: holds the drains' absolute peak near
* V_S + Vgs(MD) + Vth(MS), so the swing falls as VDD rises (device stress at the fast corner)
* and the ring starts with the full bias (the loop only acts once there is a swing).
* Pins (docs/pins.md): VDD VSS DP DN VBG VBT
*   DP/DN  drains of one core (sensed; two small follower gates load them)
*   VBG    cross-pair gate bias (a diode voltage from lo8_bias): divided down to the reference V_S
*   VBT    tail gate bias node of lo8_bias: MS pulls current out of it through lo8_bias's R_T
* Sizes: global aac_* parameters written by `make size` (lo8_core_params.spice).
.subckt lo8_aac VDD VSS DP DN VBG VBT
* V_S: a fraction of the VBG diode voltage that rises with temperature: rhigh on top
* (-2300 ppm/K) over rsil (+3100 ppm/K). The detector's Vgs and MS's Vth rise by ~0.13 V
* from 27 to -40 C; V_S falls by ~0.07 V there, so the regulated peak moves less with T
XRS1 VBG VS VSS rhigh w=1u l={aac_rs1_l} b=0 m=1
XRS2 VS VSS VSS rsil w=0.5u l={aac_rs2_l} b=0 m=1
XCS VS VSS cap_cmim w=10u l=10u
* full-wave peak detector: two followers on the drains into R_PK || C_PK
XMD1 VDD DP PK VSS sg13_lv_nmos w={aac_md_w} l=0.13u ng=1
XMD2 VDD DN PK VSS sg13_lv_nmos w={aac_md_w} l=0.13u ng=1
XRPK PK VSS VSS rppd w=0.5u l={aac_rpk_l} b=0 m=1
XCPK PK VSS cap_cmim w={aac_cpk_w} l={aac_cpk_w}
* steal: off while PK - V_S < Vth (no swing: PK = VDD - Vgs(MD), below V_S + Vth)
XMS VBT PK VS VSS sg13_lv_nmos w={aac_ms_w} l={aac_ms_l} ng=1
.ends lo8_aac
