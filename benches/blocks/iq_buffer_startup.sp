iq_buffer start-up and power-down from the bias block on supply ramps

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/cells/iq_buffer.spice
.include $ROOT/cells/bias.spice
.include $ROOT/benches/quad_load.spice

.param vdd=2.5 vdd_logic=1.2
.param tramp=2n tdown=30n cm_drop=0.15 amp=0.8
.csparam tstop={tdown+tramp+3n}
.option method=gear reltol=1e-4 warn=1

* supply ramps up and down, iref present only while vcc is above 1.5 V
vcc vcc 0 pwl(0 0 {tramp} {vdd} {tdown} {vdd} {tdown+tramp} 0)
iiref vcc iref pwl(0 0 {1.5*tramp/vdd} 0 {1.5*tramp/vdd+0.2n} 100u {tdown+tramp*(1-1.5/vdd)} 100u {tdown+tramp*(1-1.5/vdd)+0.2n} 0)
xb vcc 0 iref ib_lo ib_dac ib_i ib_q ib_det bias
xq_lo ib_lo ib_lo e_lo 0 npn13G2 Nx=1
xr_lo e_lo 0 0 rppd w=1u l=7.5u b=0
xq_dac ib_dac ib_dac e_dac 0 npn13G2 Nx=1
xr_dac e_dac 0 0 rppd w=1u l=23u b=0
xq_det ib_det ib_det e_det 0 npn13G2 Nx=1
xr_det e_det 0 0 rppd w=1u l=50u b=0

* ring stand-in running from the start of the ramp, highest common mode
bsrc_p src_p 0 v=v(vcc)*(1-cm_drop/vdd)+0.25*amp*sin(6.283185307*5.5e9*time)*min(v(vcc)/vdd,1)
bsrc_n src_n 0 v=v(vcc)*(1-cm_drop/vdd)-0.25*amp*sin(6.283185307*5.5e9*time)*min(v(vcc)/vdd,1)
rs_p src_p in_p 200
rs_n src_n in_n 200
xi vcc 0 ib_i in_p in_n lo_p lo_n iq_buffer
xli vcc 0 lo_p lo_n rf_p rf_n if_p if_n quad_load
cd_p lo_p 0 30f
cd_n lo_n 0 30f

.save v(vcc) v(ib_i) v(xi.pre_n) v(xi.pre_p) v(xi.pre_tail) v(xi.pre_tail_e) v(xi.col_n) v(xi.col_p)
.save v(xi.tail) v(xi.tail_e) v(xi.fol_p) v(xi.fol_n) v(xi.sink_p) v(xi.sink_n) v(xi.ref_e)
.save v(iref) v(xb.ref_e1) v(xb.sink) v(xb.sink_e) v(in_p) v(in_n) v(lo_p) v(lo_n)

.control
tran 2p $&tstop 0 2p uic
let vce_pre = max(vecmax(v(xi.pre_n)-v(xi.pre_tail)), vecmax(v(xi.pre_p)-v(xi.pre_tail)))
let vce_lim = max(vecmax(v(xi.col_n)-v(xi.tail)), vecmax(v(xi.col_p)-v(xi.tail)))
let vce_tail = max(vecmax(v(xi.pre_tail)-v(xi.pre_tail_e)), vecmax(v(xi.tail)-v(xi.tail_e)))
let vce_fol = max(vecmax(v(vcc)-v(xi.fol_p)), vecmax(v(vcc)-v(xi.fol_n)))
let vce_sink = max(vecmax(v(xi.fol_p)-v(xi.sink_p)), vecmax(v(xi.fol_n)-v(xi.sink_n)))
let vce_ref = vecmax(v(ib_i)-v(xi.ref_e))
let vce_bias = max(vecmax(v(iref)-v(xb.ref_e1)), vecmax(v(xb.sink)-v(xb.sink_e)))
let vbe_max = max(vecmax(v(in_p)-v(xi.pre_tail)), vecmax(v(in_n)-v(xi.pre_tail)))
let vce_max = max(max(max(vce_pre, vce_lim), max(vce_tail, vce_fol)), max(max(vce_sink, vce_ref), vce_bias))
echo "vce_pre = $&vce_pre"
echo "vce_lim = $&vce_lim"
echo "vce_tail = $&vce_tail"
echo "vce_fol = $&vce_fol"
echo "vce_sink = $&vce_sink"
echo "vce_ref = $&vce_ref"
echo "vce_bias = $&vce_bias"
echo "vce_max = $&vce_max"
echo "vbe_in_max = $&vbe_max"
.endc

.end
