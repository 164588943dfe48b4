iq_buffer operating point, input capacitance and the quad load it drives

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/cells/iq_buffer.spice
.include $ROOT/benches/quad_load.spice

.param vdd=2.5 vdd_logic=1.2
.param cm_drop=0.25
.option method=gear reltol=1e-4 warn=1 gmin=1e-15

vcc vcc 0 {vdd}
iib vcc ib 50u

* buffer with its input at the ring common mode
vin_p in_p 0 dc {vdd-cm_drop} ac 0.5
vin_n in_n 0 dc {vdd-cm_drop} ac 0.5 180
vsup vcc vcc_buf 0
x1 vcc_buf 0 ib in_p in_n lo_p lo_n iq_buffer
xl1 vcc 0 lo_p lo_n rf1_p rf1_n if1_p if1_n quad_load
cd_p lo_p 0 30f
cd_n lo_n 0 30f

* quad load alone, ac coupled so that its own network sets the base bias
vlo_p drv_p 0 dc 0 ac 0.5
vlo_n drv_n 0 dc 0 ac 0.5 180
cbig_p drv_p ld_p 1
cbig_n drv_n ld_n 1
vprobe_p ld_p pin_p 0
xl2 vcc 0 pin_p ld_n rf2_p rf2_n if2_p if2_n quad_load

.control
op
let i_buf = i(vsup)
let i_pre_tail = @q.x1.xq3.qnpn13g2[ic]
let i_tail = @q.x1.xq6.qnpn13g2[ic]
let i_sink = @q.x1.xq9.qnpn13g2[ic]
let v_ib = v(ib)
let v_pre = v(x1.pre_p)
let v_col = v(x1.col_p)
let v_fol = v(x1.fol_p)
let v_lo = v(lo_p)
let v_lo_load = v(pin_p)
let v_quad_e = v(xl2.em_p)
let v_if = v(if2_p)
let v_rf_b = v(rf2_p)
let v_tail = v(xl2.tail)
let i_mixer = @q.xl2.xq7.qnpn13g2[ic]
print i_buf i_pre_tail i_tail i_sink v_ib v_pre v_col v_fol v_lo v_lo_load
print v_quad_e v_if v_rf_b v_tail i_mixer

ac lin 28 5.15e9 5.825e9
let w = 2*pi*frequency
let y_in = -i(vin_p)/v(in_p)
let y_in_diff = -i(vin_p)/(v(in_p)-v(in_n))
let y_load = i(vprobe_p)/v(pin_p)
let y_load_diff = i(vprobe_p)/(v(pin_p)-v(ld_n))
let cin = imag(y_in)/w
let rin = 1/real(y_in)
let cload = imag(y_load)/w
let rload = 1/real(y_load)
let cload_diff = imag(y_load_diff)/w
let gain = mag((v(lo_p)-v(lo_n))/(v(in_p)-v(in_n)))
let cin_5150 = cin[0]
echo "cin_5150 = $&cin_5150"
let cin_5500 = cin[14]
echo "cin_5500 = $&cin_5500"
let cin_5825 = cin[27]
echo "cin_5825 = $&cin_5825"
let rin_5500 = rin[14]
echo "rin_5500 = $&rin_5500"
let cload_5150 = cload[0]
echo "cload_5150 = $&cload_5150"
let cload_5500 = cload[14]
echo "cload_5500 = $&cload_5500"
let cload_5825 = cload[27]
echo "cload_5825 = $&cload_5825"
let rload_5500 = rload[14]
echo "rload_5500 = $&rload_5500"
let cload_diff_5500 = cload_diff[14]
echo "cload_diff_5500 = $&cload_diff_5500"
let gain_ss_5500 = gain[14]
echo "gain_ss_5500 = $&gain_ss_5500"
.endc

.end
