.subckt sorrel_quad vcc vcc_cal vdd_cal vdd_logic vss iref lo_in_p lo_in_n i_p i_n q_p q_n
+ code0 code1 code2 code3 code4 code5 det_en q_inv cmp_clk cmp_out

* bias distribution
xbias vcc vss iref ib_lo ib_dac ib_iqi ib_iqq ib_det bias

* lo path
xlo vcc vss ib_lo lo_in_p lo_in_n inj_p inj_n lo_buffer
xdac vcc vss vdd_logic ib_dac code0 code1 code2 code3 code4 code5 itail_a itail_b trim_dac
xdiv vcc vss inj_p inj_n itail_a itail_b ri_p ri_n rq_p rq_n divider
xbufi vcc vss ib_iqi ri_p ri_n i_p i_n iq_buffer
xbufq vcc vss ib_iqq rq_p rq_n q_p q_n iq_buffer

* calibration path
xdet vcc_cal vss vdd_logic ib_det i_p i_n q_p q_n q_inv det_en s d sumdiff_detector
xcmp vdd_cal vss s d cmp_clk cmp_out strongarm

* wire estimates between blocks
cw_injp inj_p vss 6f
cw_injn inj_n vss 6f
cw_ita itail_a vss 8f
cw_itb itail_b vss 8f
cw_rip ri_p vss 5f
cw_rin ri_n vss 5f
cw_rqp rq_p vss 5f
cw_rqn rq_n vss 5f
cw_s s vss 10f
cw_d d vss 10f
.ends sorrel_quad
