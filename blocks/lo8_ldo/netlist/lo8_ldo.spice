* lo8_ldo -- 1.0 V regulator for the eight-phase LO, fed from the 1.2 V rail (issue 4)
* Pins (docs/ldo.md): VIN (1.08-1.32 V rail), VSS, VOUT (1.0 V, 0-50 mA, on-chip cap only)
* Kit devices only. Sizes are global parameters in lo8_ldo_params.spice (vuoct8/ldo.py).
*
* Reference: sub-1 V current-mode bandgap (Banba): I = Vbe/R1 + dVbe/R2 in each mirror
* branch, VREF = I*R3 (about 0.6 V), HBT npn13G2 units 16:128, own 5T OTA, start-up pull-down.
* Error amplifier: symmetrical (current-mirror) OTA, NMOS pair, output at the pass gate G, tail
* from the bias diode NB; the pull-down to G is cascoded (MC, gate VBC).
* Pass device: sg13_lv_pmos, L = 0.2 um (7 mm). Compensation: cascode (indirect) Miller: cap_cmim
* CC from VOUT into the cascode's source NC (a low-impedance node), so the compensation current
* reaches G through MC and G is not tied to VOUT by a capacitor; plus the on-chip output cap_cmim CO,
* a PMOS accumulation decap and a load-adaptive ripple feed-forward into G (PSRR) whose gain is a
* resistor ratio (constant-gm bias at full load).
.subckt lo8_ldo VIN VSS VOUT
* ---------------- bandgap reference (Banba) ----------------
XMP1 A PG VIN VIN sg13_lv_pmos w={bg_mp_w} l={bg_mp_l} ng={bg_mp_ng}
XMP2 B PG VIN VIN sg13_lv_pmos w={bg_mp_w} l={bg_mp_l} ng={bg_mp_ng}
XMP3 VREFU PG VIN VIN sg13_lv_pmos w={bg_mp_w} l={bg_mp_l} ng={bg_mp_ng}
* Q1: 16 unit HBTs, Q2: 128 unit HBTs (separate instances: the kit draws each unit's emitter
* area mismatch, 10 % per instance whatever its size, so only separate units average it).
* selft=0: no self-heating node (2 uA per unit; the thermal node gave NaN in the first op)
XQ1_1 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_2 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_3 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_4 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_5 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_6 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_7 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_8 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_9 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_10 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_11 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_12 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_13 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_14 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_15 A A VSS VSS npn13G2 Nx=1 selft=0
XQ1_16 A A VSS VSS npn13G2 Nx=1 selft=0
XQ2_1 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_2 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_3 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_4 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_5 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_6 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_7 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_8 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_9 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_10 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_11 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_12 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_13 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_14 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_15 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_16 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_17 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_18 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_19 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_20 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_21 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_22 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_23 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_24 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_25 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_26 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_27 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_28 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_29 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_30 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_31 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_32 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_33 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_34 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_35 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_36 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_37 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_38 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_39 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_40 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_41 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_42 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_43 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_44 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_45 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_46 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_47 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_48 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_49 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_50 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_51 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_52 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_53 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_54 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_55 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_56 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_57 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_58 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_59 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_60 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_61 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_62 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_63 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_64 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_65 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_66 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_67 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_68 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_69 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_70 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_71 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_72 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_73 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_74 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_75 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_76 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_77 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_78 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_79 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_80 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_81 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_82 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_83 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_84 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_85 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_86 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_87 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_88 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_89 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_90 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_91 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_92 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_93 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_94 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_95 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_96 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_97 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_98 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_99 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_100 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_101 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_102 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_103 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_104 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_105 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_106 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_107 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_108 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_109 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_110 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_111 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_112 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_113 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_114 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_115 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_116 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_117 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_118 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_119 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_120 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_121 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_122 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_123 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_124 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_125 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_126 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_127 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_128 E2 E2 VSS VSS npn13G2 Nx=1 selft=0
XR2 B E2 VSS rppd w={bg_r_w} l={bg_r2_l} b=0 m=1
XR1A A VSS VSS rppd w={bg_r_w} l={bg_r1_l} b=0 m=1
XR1B B VSS VSS rppd w={bg_r_w} l={bg_r1_l} b=0 m=1
XR3 VREFU VSS VSS rppd w={bg_r_w} l={bg_r3_l} b=0 m=1
* reference OTA: B to the diode side (non-inverting towards PG), A to the output side
XMB1 BD B BT VSS sg13_lv_nmos w={bo_in_w} l={bo_in_l} ng=1
XMB2 PG A BT VSS sg13_lv_nmos w={bo_in_w} l={bo_in_l} ng=1
XMB3 BD BD VIN VIN sg13_lv_pmos w={bo_ld_w} l={bo_ld_l} ng=1
XMB4 PG BD VIN VIN sg13_lv_pmos w={bo_ld_w} l={bo_ld_l} ng=1
XMB5 BT NB VSS VSS sg13_lv_nmos w={nb_w} l={nb_l} ng=1
XCB PG VIN cap_cmim w={bg_cc_w} l={bg_cc_w}
* bias of both OTA tails: rppd from VIN into an NMOS diode (independent of the reference
* loop, which would otherwise have a latched high-current state through its own tail)
XRNB VIN NB VSS rppd w={bg_r_w} l={rnb_l} b=0 m=1
XMN0 NB NB VSS VSS sg13_lv_nmos w={nb_w} l={nb_l} ng=1
* start-up: while VREF is low, SU is high and MS1 pulls PG down
XMS2 SU VSS VIN VIN sg13_lv_pmos w=0.3u l=10u ng=1
XMS3 SU VREFU VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
XMS1 PG SU SN VSS sg13_lv_nmos w=0.3u l=2u ng=1
XMS4 SN SU VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
* reference filter (PSRR and noise of the reference)
XRF VREFU VREF VSS rppd w={bg_r_w} l={rf_l} b=0 m=1
XCF VREF VSS cap_cmim w={cf_w} l={cf_w}
* ---------------- error amplifier (symmetrical current-mirror OTA) ----------------
* NMOS pair into PMOS diodes D1/D2; D2 mirrored (x ea_b) to G as the pull-up, D1 mirrored
* (x ea_b) through the NMOS diode N1 and the cascode MC to G as the pull-down. G is the only
* high-impedance node; it swings from NC + Vds,sat(MC) (about 0.35 V) to VIN.
XME1 D1 VREF ET VSS sg13_lv_nmos w={ea_in_w} l={ea_in_l} ng={ea_in_ng}
XME2 D2 FB ET VSS sg13_lv_nmos w={ea_in_w} l={ea_in_l} ng={ea_in_ng}
XME3 D1 D1 VIN VIN sg13_lv_pmos w={ea_ld_w} l={ea_ld_l} ng={ea_ld_ng}
XME4 D2 D2 VIN VIN sg13_lv_pmos w={ea_ld_w} l={ea_ld_l} ng={ea_ld_ng}
XME6 G D2 VIN VIN sg13_lv_pmos w={ea_ld_w} l={ea_ld_l} ng={ea_ld_ng} m={ea_b}
XME7 N1 D1 VIN VIN sg13_lv_pmos w={ea_ld_w} l={ea_ld_l} ng={ea_ld_ng} m={ea_b}
XME8 N1 N1 VSS VSS sg13_lv_nmos w={ea_mn_w} l={ea_mn_l} ng={ea_mn_ng}
XME9 NC N1 VSS VSS sg13_lv_nmos w={ea_mn_w} l={ea_mn_l} ng={ea_mn_ng}
XMC G VBC NC VSS sg13_lv_nmos w={mc_w} l={mc_l} ng={mc_ng}
* cascode gate: a fourth copy of the reference's mirror current (PG) into an NMOS diode,
* decoupled to VSS (quiet: the compensation current flows through MC's source, not its gate)
XMP4 VBC PG VIN VIN sg13_lv_pmos w={bg_mp_w} l={bg_mp_l} ng={bg_mp_ng}
XMBC VBC VBC VSS VSS sg13_lv_nmos w={mbc_w} l={mbc_l} ng=1
XCBC VBC VSS cap_cmim w={cbc_w} l={cbc_w}
XME5 ET NB VSS VSS sg13_lv_nmos w={ea_t_w} l={nb_l} ng={ea_t_ng}
* ---------------- pass device, divider, compensation ----------------
XMPASS VOUT G VIN VIN sg13_lv_pmos w={pass_w} l={pass_l} ng={pass_ng} m={pass_m}
XRT1 VOUT RT VSS rppd w={div_w} l={div_l} b=0 m=1
XRT2 RT FB VSS rppd w={div_w} l={div_l} b=0 m=1
XRB1 FB RB1 VSS rppd w={div_w} l={div_l} b=0 m=1
XRB2 RB1 RB2 VSS rppd w={div_w} l={div_l} b=0 m=1
XRB3 RB2 VSS VSS rppd w={div_w} l={div_l} b=0 m=1
XCC NC VOUT cap_cmim w={cc_w} l={cc_w}
XCO VOUT VSS cap_cmim w={co_w} l={co_w} m={co_m}
* output decoupling: PMOS accumulation capacitor (gate VOUT, n-well/source/drain VSS), dc_m units
* 10u x 10u, about 2.4 nF (40 MHz: w CO >> gds of the pass device, docs/ldo.md)
XCD VSS VOUT VSS VSS sg13_lv_pmos w=10u l=10u ng=1 m={dc_m}
* ---------------- ripple feed-forward into the pass gate (PSRR, docs/ldo.md) ----------------
* The pass device injects gm (vin - vg) + gds vin into VOUT; it is nulled for vg = vin (1 + gds/gm).
* MFF, a common-gate PMOS (source VIN, gate FBF held quiet by rhigh x CBF), turns the rail ripple
* into a current through RL (rsil + rppd to VSS): X carries a x vin, coupled into G by CFF.
* a = gm(MFF) x RL. At full load gm(MFF) is set by a constant-gm cell (MB1/MB2/RB, a PMOS beta
* multiplier: gm(MB1) ~ const/RB, RB rppd), of which MFD (8 x MB1) and MFF (80 x MB1) are copies at
* the same current density: a ~ RL/RB, a ratio of resistors (the MOS corner and the resistor corner
* cancel); the rsil part of RL (+3100 ppm/K against rppd's +170 ppm/K) gives a the positive
* temperature slope that gds/gm of the pass device has (0.13 at -40 C, 0.25 at 125 C).
* Load-adaptive: MFD's current is the smaller of the sense copy of the pass device (MFS, gate G ->
* MF1 -> MF2, x16) and the cell's copy (MLIM, 8 x MNA) in series: at full load MLIM limits (MF2
* overdriven), at low load the sense path does. MDZ (a ~2 uA copy of the cell's current) takes
* the sense current below ~1.5 mA of load (the bleeder's 0.45 mA would otherwise bias MFF through
* the x16 overdrive: +0.14 mA of Iq); the cell itself adds ~40 uA of Iq.
* CFF is a PMOS accumulation capacitor (gate G, n-well X): it tracks the pass device's gate
* capacitance over the MOS corners instead of following the MIM corner.
* Shelf RSH (rhigh) + CSH: above ~10 MHz RL is shunted by RSH (a ~8 % lower at 40 MHz than at
* 1 MHz); rhigh's negative temperature coefficient deepens the shelf when hot, where the 1 MHz
* null asks for more gain than the 40 MHz null.
XMFS FA G VIN VIN sg13_lv_pmos w={fs_w} l={pass_l} ng=2
XMF1 FA FA VSS VSS sg13_lv_nmos w=4u l={mf_l} ng=1
XMDZ FA NBB VSS VSS sg13_lv_nmos w={dz_w} l={nl_l} ng=1
XMF2 FD FA FL VSS sg13_lv_nmos w=4u l={mf_l} ng=1 m={mf2_m}
XMLIM FL NBB VSS VSS sg13_lv_nmos w={nl_w} l={nl_l} ng=1 m={lim_m}
XMFD FD FD VIN VIN sg13_lv_pmos w={fd_w} l={ff_l} ng={fd_ng}
XRBF FD FBF VSS rhigh w=0.5u l={rbf_l} b=0 m=1
XCBF FBF VSS cap_cmim w={cbf_w} l={cbf_w}
XMFF X FBF VIN VIN sg13_lv_pmos w={fd_w} l={ff_l} ng={fd_ng} m={ff_m}
XRL1 X XM VSS rsil w={rl_w} l={rl_l} b=0 m=1
XRL2 XM VSS VSS rppd w={rl_w} l={rp_l} b=0 m=1
XRSH X XSH VSS rhigh w=1u l={sh_l} b=0 m=1
XCSH XSH VSS cap_cmim w={csh_w} l={csh_w}
XCFF X G X X sg13_lv_pmos w=10u l=10u ng=1 m={cff_m}
* constant-gm cell: MB1 (diode) and MB2 (gb_k x MB1, source through RB) carry equal currents
* (NMOS mirror MNA/MNB, long L so that their drain voltages do not matter) -> gm(MB1) RB ~ const;
* start-up: SU is pulled up weakly while NBB is low and then MSU3 pulls PB down
XMB1 PB PB VIN VIN sg13_lv_pmos w={gb_w} l={ff_l} ng=1
XRB VIN RBS VSS rppd w=1u l={rb_l} b=0 m=1
XMB2 NBB PB RBS RBS sg13_lv_pmos w={gb_w} l={ff_l} ng=1 m={gb_k}
XMNA NBB NBB VSS VSS sg13_lv_nmos w={nl_w} l={nl_l} ng=1
XMNB PB NBB VSS VSS sg13_lv_nmos w={nl_w} l={nl_l} ng=1
XMSU1 SU2 VSS VIN VIN sg13_lv_pmos w=0.3u l=10u ng=1
XMSU2 SU2 NBB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
XMSU3 PB SU2 VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
.ends lo8_ldo
