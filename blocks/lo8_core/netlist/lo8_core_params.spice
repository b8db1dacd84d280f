* lo8_core_params -- sizes of the eight-phase LO, written by `make size`
* (vuoct8/design.py from blocks/lo8_core/spec/lo8_core_design.yaml). Do not edit.
.param tank_l1_w=25.500u
.param tank_l1_s=2.100u
.param tank_l1_d=232.060u
.param tank_l1_nr=2
.param tank_l1_lm=1.848147e-09
.param tank_l2_w=25.500u
.param tank_l2_s=2.100u
.param tank_l2_d=232.060u
.param tank_l2_nr=2
.param tank_l2_lm=1.848147e-09
.param c2_w=66.979u
.param c1_w=16.336u
.param m1_w=96.000u
.param m1_l=0.130u
.param m1_ng=48
.param tail_w=128.000u
.param tail_l=0.300u
.param tail_ng=32
.param c_cc_w=25.767u
.param c_pc_w=25.767u
.param r_pc_w=8u
.param r_pc_l=0.755u
.param r_s_w=0.5u
.param r_s_l=5.566u
.param c_f_w=4.846u
.param r_b_w=0.5u
.param r_b_l=11.404u
.param var_w=360.000u
.param var_l=0.500u
.param var_ng=180
.param bank_c0_w=19.947u
.param bank_c1_w=28.231u
.param bank_sw0_w=120.000u
.param bank_sw1_w=240.000u
.param bank_r_l=38.651u
.param c_ss_w=39.947u
.param bias_rt_l=6.053u
.param bias_in_w=16.000u
.param bias_in_ng=4
.param bias_mb1_w=16.000u
.param bias_mb1_ng=4
.param bias_mp_w=24.000u
.param bias_mbg_w=5.399u
.param bias_vbg_ratio=12
.param bias_mp2_w=48.000u
.param bias_mp2_ng=2
.param bias_rep_n=16
.param aac_rs1_l=1.122u
.param aac_rs2_l=217.260u
.param aac_md_w=2.000u
.param aac_rpk_l=38.651u
.param aac_cpk_w=15.002u
.param aac_ms_w=8.000u
.param aac_ms_l=0.500u
