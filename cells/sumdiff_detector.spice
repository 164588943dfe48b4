.subckt sumdiff_detector vcc_cal vss vdd_logic ib i_p i_n q_p q_n q_inv det_en s d

* det_en level shifter
xm_en_inv_n en_b det_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; drives two small gates only
xm_en_inv_p en_b det_en vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_en_pull_a en_x det_en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 30 uA/um at a 1.08 V gate at slow, about 3x the cross-coupled pmos
xm_en_pull_b en_y en_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm_en_cross_a en_x en_y vcc_cal vcc_cal sg13_hv_pmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; long, so the pull-downs win at 1.08 V
xm_en_cross_b en_y en_x vcc_cal vcc_cal sg13_hv_pmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm_en_buf_n off en_y vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; weak, so vint ramps over about 2 ns
xm_en_buf_p off en_y vcc_cal vcc_cal sg13_hv_pmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; turns the header off within 1 ns

* q_inv level shifter
xm_qi_inv_n qi_b q_inv vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm_qi_inv_p qi_b q_inv vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_qi_pull_a qi_x q_inv vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm_qi_pull_b qi_y qi_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm_qi_cross_a qi_x qi_y vcc_cal vcc_cal sg13_hv_pmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm_qi_cross_b qi_y qi_x vcc_cal vcc_cal sg13_hv_pmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm_qi_buf_n inv_b qi_y vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; four switch gates, 15 ns to settle
xm_qi_buf_p inv_b qi_y vcc_cal vcc_cal sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_qi_out_n inv inv_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm_qi_out_p inv inv_b vcc_cal vcc_cal sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* header and internal supply
xm_header vint off vcc_cal vcc_cal sg13_hv_pmos w=120u l=0.45u ng=12 as=20.3p ad=17.4p ps=146u pd=125u ; about 60 ohm on, 80 mV at 1.4 mA
xc_vint vint vss cap_cmim w=14u l=14u ; 0.3 pF, small enough for xm_cl_vint to empty in 2 ns

* bias
xq_ref ib ib e_ref vss npn13G2 Nx=1 ; sinks the 50 uA in every mode, so ib stays near 1 V
xr_ref e_ref vss vss rppd w=1u l=20u b=0 ; 5.2k, 0.26 V of degeneration
xr_mirror_drop mirror mirror_col vss rppd w=0.5u l=9.6u b=0 ; 5k, keeps xq_mirror under 1.1 V Vce at fast
xq_mirror mirror_col ib e_mirror vss npn13G2 Nx=1 ; copy of xq_ref, 50 uA
xr_mirror e_mirror vss vss rppd w=1u l=20u b=0 ; same as xr_ref
xm_mirror_diode mirror mirror vint vint sg13_hv_pmos w=10u l=1u ng=2 as=1.74p ad=1.45p ps=13.2u pd=10.6u ; 5 uA/um, Vsg near 1.2 V
xm_mirror_out vb mirror vint vint sg13_hv_pmos w=10u l=1u ng=2 as=1.74p ad=1.45p ps=13.2u pd=10.6u ; 1:1, l=1u for output resistance
xq_bias vb vb e_bias vss npn13G2 Nx=1 ; replica of xq_ref fed from vint, so the transconductor bias rises and falls with vint
xr_bias e_bias vss vss rppd w=1u l=20u b=0 ; same as xr_ref
xm_bias_clamp vb off vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; weak, finishes the collapse after vint
xc_vb vint vb cap_cmim w=8u l=8u ; kicks vb up with vint, because the transconductors must be on before vint is up

* commutator base levels
xr_high vint vh vss rppd w=0.5u l=21.5u b=0 ; 11.2k, vh at 0.6 of the way from the transconductor bias to vint, which splits the headroom over corners
xr_low vh vl vss rppd w=0.5u l=16.2u b=0 ; 8.4k, 0.35 to 0.48 V between on and off bases
xr_ladder vl ladder vss rppd w=0.5u l=16.2u b=0 ; 8.4k, vl at 0.3 of the span
xq_ladder ladder ladder e_ladder vss npn13G2 Nx=1 ; near 50 uA, a copy of the transconductor bias level
xr_ladder_e e_ladder vss vss rppd w=1u l=20u b=0 ; same as xr_ref
xc_vh vint vh cap_cmim w=8u l=8u ; to vint, so vh follows vint when the header switches
xc_vl vl vss cap_cmim w=4.5u l=4.5u ; 30 fF, vl may lag because it only holds bases off

* base selection
xm_i_ha sel_i_a vss vh vh sg13_hv_pmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; 4 um, 1 kohm into 30 fF, the i path held straight through the same switches as q
xm_i_la sel_i_a vint vl vl sg13_hv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; weak, so at a flip the rising line leads and the collectors never dip
xm_i_lb sel_i_b vss vl vl sg13_hv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_i_hb sel_i_b vint vh vh sg13_hv_pmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xm_q_ha sel_q_a inv vh vh sg13_hv_pmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xm_q_la sel_q_a inv_b vl vl sg13_hv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_q_lb sel_q_b inv vl vl sg13_hv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_q_hb sel_q_b inv_b vh vh sg13_hv_pmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xc_sel_i_a vint sel_i_a cap_cmim w=4.5u l=4.5u ; 30 fF, the base currents are mostly common mode
xc_sel_i_b vint sel_i_b cap_cmim w=4.5u l=4.5u
xc_sel_q_a vint sel_q_a cap_cmim w=4.5u l=4.5u
xc_sel_q_b vint sel_q_b cap_cmim w=4.5u l=4.5u

* input coupling
xc_in_ip i_p base_ip cap_cmim w=2.9u l=2.9u ; 13 fF against about 12 fF of two bases, 0.5 of the swing and the former 9.4 fF at the pin
xc_in_in i_n base_in cap_cmim w=2.9u l=2.9u
xc_in_qp q_p base_qp cap_cmim w=2.9u l=2.9u
xc_in_qn q_n base_qn cap_cmim w=2.9u l=2.9u
xr_in_ip vb base_ip vss rppd w=0.5u l=38.5u b=0 ; 20k, high-pass near 300 MHz
xr_in_in vb base_in vss rppd w=0.5u l=38.5u b=0
xr_in_qp vb base_qp vss rppd w=0.5u l=38.5u b=0
xr_in_qn vb base_qn vss rppd w=0.5u l=38.5u b=0

* transconductors
xq_ip_sum col_ip_sum base_ip em_ip_sum vss npn13G2 Nx=1 ; 0.15 mA, one device for the sum share and one for the diff share of each input, so that q_inv never changes which device sets a share
xq_ip_diff col_ip_diff base_ip em_ip_diff vss npn13G2 Nx=1
xq_in_sum col_in_sum base_in em_in_sum vss npn13G2 Nx=1
xq_in_diff col_in_diff base_in em_in_diff vss npn13G2 Nx=1
xq_qp_sum col_qp_sum base_qp em_qp_sum vss npn13G2 Nx=1
xq_qp_diff col_qp_diff base_qp em_qp_diff vss npn13G2 Nx=1
xq_qn_sum col_qn_sum base_qn em_qn_sum vss npn13G2 Nx=1
xq_qn_diff col_qn_diff base_qn em_qn_diff vss npn13G2 Nx=1
xr_bias_ip_sum em_ip_sum vss vss rppd w=2u l=12.4u b=0 ; 1.64k, 0.25 V, so that a Vbe draw moves the current by about 1 %
xr_bias_ip_diff em_ip_diff vss vss rppd w=2u l=12.4u b=0
xr_bias_in_sum em_in_sum vss vss rppd w=2u l=12.4u b=0
xr_bias_in_diff em_in_diff vss vss rppd w=2u l=12.4u b=0
xr_bias_qp_sum em_qp_sum vss vss rppd w=2u l=12.4u b=0
xr_bias_qp_diff em_qp_diff vss vss rppd w=2u l=12.4u b=0
xr_bias_qn_sum em_qn_sum vss vss rppd w=2u l=12.4u b=0
xr_bias_qn_diff em_qn_diff vss vss rppd w=2u l=12.4u b=0
xr_em_i_sum em_ip_sum em_in_sum vss rppd w=2u l=5.2u b=0 ; 707 ohm across the pair, 290 ohm a side with xr_bias, the former degeneration at half the current
xr_em_i_diff em_ip_diff em_in_diff vss rppd w=2u l=5.2u b=0
xr_em_q_sum em_qp_sum em_qn_sum vss rppd w=2u l=5.2u b=0
xr_em_q_diff em_qp_diff em_qn_diff vss rppd w=2u l=5.2u b=0

* i commutator, held straight
xq_i1 sum_p sel_i_a col_ip_sum vss npn13G2 Nx=1 ; the on device takes its whole collector current, so its area draw changes no share
xq_i2 sum_n sel_i_b col_ip_sum vss npn13G2 Nx=1
xq_i3 sum_n sel_i_a col_in_sum vss npn13G2 Nx=1
xq_i4 sum_p sel_i_b col_in_sum vss npn13G2 Nx=1
xq_i5 diff_p sel_i_a col_ip_diff vss npn13G2 Nx=1
xq_i6 diff_n sel_i_b col_ip_diff vss npn13G2 Nx=1
xq_i7 diff_n sel_i_a col_in_diff vss npn13G2 Nx=1
xq_i8 diff_p sel_i_b col_in_diff vss npn13G2 Nx=1

* q commutator
xq_q1 sum_p sel_q_a col_qp_sum vss npn13G2 Nx=1
xq_q2 sum_n sel_q_b col_qp_sum vss npn13G2 Nx=1
xq_q3 sum_n sel_q_a col_qn_sum vss npn13G2 Nx=1
xq_q4 sum_p sel_q_b col_qn_sum vss npn13G2 Nx=1
xq_q5 diff_n sel_q_a col_qp_diff vss npn13G2 Nx=1
xq_q6 diff_p sel_q_b col_qp_diff vss npn13G2 Nx=1
xq_q7 diff_p sel_q_a col_qn_diff vss npn13G2 Nx=1
xq_q8 diff_n sel_q_b col_qn_diff vss npn13G2 Nx=1

* loads
xr_sum_p vint sum_p vss rppd w=1u l=4.6u b=0 ; 1.2k, 0.36 V drop, pole near 6.5 GHz with the node
xr_sum_n vint sum_n vss rppd w=1u l=4.6u b=0
xr_diff_p vint diff_p vss rppd w=1u l=4.6u b=0
xr_diff_n vint diff_n vss rppd w=1u l=4.6u b=0

* peak rectifiers
xq_pk_sp vint sum_p hold_s vss npn13G2 Nx=1 ; conducts in pulses of several times its 70 uA mean
xq_pk_sn vint sum_n hold_s vss npn13G2 Nx=1
xq_pk_dp vint diff_p hold_d vss npn13G2 Nx=1
xq_pk_dn vint diff_n hold_d vss npn13G2 Nx=1
xc_hold_s hold_s vss cap_cmim w=18u l=18u ; 0.5 pF, small-signal time constant Ch*Vt/I near 0.16 ns
xc_hold_d hold_d vss cap_cmim w=18u l=18u

* filters and level shift
xr_f1_s hold_s filt_s vss rppd w=2u l=15.95u b=0 ; 2.1k, with xc_filt_s a pole near 0.1 ns against the 11 GHz ripple
xr_f2_s filt_s s vss rppd w=2u l=15.95u b=0
xr_div_s s vss vss rppd w=2u l=49.9u b=0 ; 6.5k, s at 0.62 of the hold level and 140 uA of bleed, all three at w=2u because their ratio sets the null
xc_filt_s filt_s vss cap_cmim w=6.63u l=6.63u ; 67 fF, 70 fF with the filter resistors
xc_out_s s vss cap_cmim w=11.3u l=11.3u ; 193 fF, 200 fF with the resistors, keeps the comparator kickback near 0.1 V so s stays under 1.32 V
xr_f1_d hold_d filt_d vss rppd w=2u l=15.95u b=0
xr_f2_d filt_d d vss rppd w=2u l=15.95u b=0
xr_div_d d vss vss rppd w=2u l=49.9u b=0
xc_filt_d filt_d vss cap_cmim w=6.63u l=6.63u
xc_out_d d vss cap_cmim w=11.3u l=11.3u

* power-down clamps
xm_cl_vint vint off vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; vint must never float up through header leakage
xm_cl_hold_s hold_s off vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; weak, empties 0.5 pF in about 10 ns
xm_cl_hold_d hold_d off vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_cl_filt_s filt_s off vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_cl_filt_d filt_d off vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_cl_s s off vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_cl_d d off vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* wire estimates
cw_ip i_p vss 3f
cw_in i_n vss 3f
cw_qp q_p vss 3f
cw_qn q_n vss 3f
cw_base_ip base_ip vss 1f
cw_base_in base_in vss 1f
cw_base_qp base_qp vss 1f
cw_base_qn base_qn vss 1f
cw_col_ip_sum col_ip_sum vss 2f
cw_col_ip_diff col_ip_diff vss 2f
cw_col_in_sum col_in_sum vss 2f
cw_col_in_diff col_in_diff vss 2f
cw_col_qp_sum col_qp_sum vss 2f
cw_col_qp_diff col_qp_diff vss 2f
cw_col_qn_sum col_qn_sum vss 2f
cw_col_qn_diff col_qn_diff vss 2f
cw_sum_p sum_p vss 4f
cw_sum_n sum_n vss 4f
cw_diff_p diff_p vss 4f
cw_diff_n diff_n vss 4f
cw_s s vss 5f
cw_d d vss 5f

.ends sumdiff_detector
