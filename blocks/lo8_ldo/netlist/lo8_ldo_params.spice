* lo8_ldo_params -- sizes of the 1.0 V regulator, written by vuoct8/ldo.py (python -m vuoct8.ldo params). Do not edit.
.param bg_mp_w=64u
.param bg_mp_l=4u
.param bg_mp_ng=8
.param bg_r_w=1u
.param bg_r1_l=360u
.param bg_r2_l=48u
.param bg_r3_l=203.4u
.param bo_in_w=32u
.param bo_in_l=8u
.param bo_ld_w=24u
.param bo_ld_l=4u
.param nb_w=2u
.param nb_l=2u
.param bg_cc_w=25u
.param rf_l=390u
.param cf_w=115u
.param rnb_l=194u
.param ea_in_w=80u
.param ea_in_l=2u
.param ea_in_ng=16
.param ea_ld_w=80u
.param ea_ld_l=1u
.param ea_ld_ng=8
.param ea_mn_w=80u
.param ea_mn_l=2u
.param ea_mn_ng=8
.param ea_b=2
.param ea_t_w=8u
.param ea_t_ng=1
.param mc_w=40u
.param mc_l=0.5u
.param mc_ng=4
.param mbc_w=2u
.param mbc_l=4u
.param cbc_w=40u
.param pass_w=100u
.param pass_l=0.2u
.param pass_ng=20
.param pass_m=70
.param div_w=4u
.param div_l=6.8u
.param cc_w=230u
.param co_w=129u
.param co_m=8
.param dc_m=2400
.param fs_w=10u
.param fd_w=80u
.param fd_ng=8
.param ff_l=0.3u
.param ff_m=10
.param rbf_l=500u
.param cbf_w=150u
.param rl_w=4u
.param rl_l=64u
.param rp_l=0.44u
.param gb_w=10u
.param gb_k=4
.param rb_l=22u
.param nl_w=2u
.param nl_l=8u
.param lim_m=8
.param mf_l=4u
.param mf2_m=16
.param cff_m=20
.param sh_l=0.8u
.param csh_w=115u
.param dz_w=0.3u
