.subckt strongarm vdd_cal vss inp inn clk out

* input pair and tail
xm_tail tail clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; about 0.2 ns of integration at tt, 1.6 ns to decide 0.2 mV at slow
xm_in_p drain_p inp tail vss sg13_lv_nmos w=12u l=0.5u ng=6 as=2.32p ad=1.74p ps=18.3u pd=13.7u ; Pelgrom 2.2 mV pair sigma at WL 6 um2
xm_in_n drain_n inn tail vss sg13_lv_nmos w=12u l=0.5u ng=6 as=2.32p ad=1.74p ps=18.3u pd=13.7u
xc_drain_p drain_p vss cap_cmim w=7.3u l=7.3u ; 80 fF stretches the integration, which lowers its noise
xc_drain_n drain_n vss cap_cmim w=7.3u l=7.3u

* cross-coupled inverters
xm_latch_np latch_p latch_n drain_p vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u ; 0.29 of its threshold reaches the input, so WL 1 um2
xm_latch_nn latch_n latch_p drain_n vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
xm_latch_pp latch_p latch_n vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 0.02 of its threshold reaches the input
xm_latch_pn latch_n latch_p vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* precharge
xm_pre_lp latch_p clk vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; every node within 2 % of vdd_cal 1 ns after clk falls, at slow
xm_pre_ln latch_n clk vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_pre_dp drain_p clk vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; twice the latch precharge for the 80 fF
xm_pre_dn drain_n clk vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* equal loads on both latch outputs, whatever the set-reset state
xm_sense_np sense_p latch_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; small, 2 fF on the latch
xm_sense_pp sense_p latch_p vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_sense_nn sense_n latch_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm_sense_pn sense_n latch_n vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* set-reset latch of nor gates, sense_p rises when inp wins
xm_set_p1 set_mid sense_n vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; series pmos doubled against the 0.5 um nmos
xm_set_p2 set reset set_mid vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm_set_n1 set sense_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm_set_n2 set reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm_reset_p1 reset_mid sense_p vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm_reset_p2 reset set reset_mid vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm_reset_n1 reset sense_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm_reset_n2 reset set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* output buffer, with a matching dummy on reset
xm_buf_n out_b set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm_buf_p out_b set vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_dummy_n dummy reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm_dummy_p dummy reset vdd_cal vdd_cal sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm_out_n out out_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; drives a logic input and routing, about 10 fF
xm_out_p out out_b vdd_cal vdd_cal sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* wire estimates
cw_inp inp vss 2f
cw_inn inn vss 2f
cw_latch_p latch_p vss 1f
cw_latch_n latch_n vss 1f
cw_out out vss 2f

.ends strongarm
