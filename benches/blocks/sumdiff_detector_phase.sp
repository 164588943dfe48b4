sumdiff_detector phase response, settling, skew and power-down
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/cells/sumdiff_detector.spice
.include $ROOT/cells/strongarm.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=2.5 vdd_logic=1.2
.param freq=5.5e9 swing=0.5
.option method=gear reltol=1e-4

* supplies from a ramp
vvcc vcc 0 pwl(0 0 10n {vdd})
vvcc_cal vcc_cal 0 pwl(0 0 10n {vdd})
vvdd_logic vdd_logic 0 pwl(0 0 10n {vdd_logic})
vvdd_cal vdd_cal 0 pwl(0 0 10n {vdd_logic})

* bias block stand-in, 50 uA from vcc, rising with the supply
ibias_ref bias_gate 0 pwl(0 0 10n 50u)
xm_bias_diode bias_gate bias_gate vcc vcc sg13_hv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xm_bias_out ib bias_gate vcc vcc sg13_hv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* phase error in degrees, stepped on the controller's rising edges
vphase phase 0 pwl(0 -2 42n -2 42.01n -0.5 62n -0.5 62.01n 0.5 82n 0.5 82.01n 2
+ 132n 2 132.01n -2 152n -2 152.01n -0.5 172n -0.5 172.01n 0.5 220n 0.5)

* lo at the quad bases through 50 ohm, q lagging i by 90 degrees plus the error
bi_p src_ip 0 v = {vdd-0.7} + {swing/4}*sin(2*pi*freq*time)
bi_n src_in 0 v = {vdd-0.7} - {swing/4}*sin(2*pi*freq*time)
bq_p src_qp 0 v = {vdd-0.7} + {swing/4}*sin(2*pi*freq*time - pi/2 - v(phase)*pi/180)
bq_n src_qn 0 v = {vdd-0.7} - {swing/4}*sin(2*pi*freq*time - pi/2 - v(phase)*pi/180)
rs_ip src_ip i_p 50
rs_in src_in i_n 50
rs_qp src_qp q_p 50
rs_qn src_qn q_n 50

* controls through logic cells, enabled from 12 to 192 ns, q inverted from 102 ns
ven en_src 0 pwl(0 0 12n 0 12.03n {vdd_logic} 192n {vdd_logic} 192.03n 0)
vqi qi_src 0 pwl(0 0 102n 0 102.03n {vdd_logic} 192n {vdd_logic} 192.03n 0)
ren en_src en_in 50
rqi qi_src qi_in 50
xbuf_en det_en en_in vdd_logic 0 sg13g2_buf_1
xbuf_qi q_inv qi_in vdd_logic 0 sg13g2_buf_1

* comparator clock, 5 ns after each controller edge
vcmp cmp_src 0 pwl(0 0 17n 0 17.03n {vdd_logic} 22n {vdd_logic} 22.03n 0 27n 0 27.03n {vdd_logic} 32n {vdd_logic} 32.03n
+ 0 37n 0 37.03n {vdd_logic} 42n {vdd_logic} 42.03n 0 47n 0 47.03n {vdd_logic} 52n {vdd_logic} 52.03n 0 57n 0 57.03n
+ {vdd_logic} 62n {vdd_logic} 62.03n 0 67n 0 67.03n {vdd_logic} 72n {vdd_logic} 72.03n 0 77n 0 77.03n {vdd_logic} 82n
+ {vdd_logic} 82.03n 0 87n 0 87.03n {vdd_logic} 92n {vdd_logic} 92.03n 0 97n 0 97.03n {vdd_logic} 102n {vdd_logic}
+ 102.03n 0 107n 0 107.03n {vdd_logic} 112n {vdd_logic} 112.03n 0 117n 0 117.03n {vdd_logic} 122n {vdd_logic} 122.03n 0
+ 127n 0 127.03n {vdd_logic} 132n {vdd_logic} 132.03n 0 137n 0 137.03n {vdd_logic} 142n {vdd_logic} 142.03n 0 147n 0
+ 147.03n {vdd_logic} 152n {vdd_logic} 152.03n 0 157n 0 157.03n {vdd_logic} 162n {vdd_logic} 162.03n 0 167n 0 167.03n
+ {vdd_logic} 172n {vdd_logic} 172.03n 0 177n 0 177.03n {vdd_logic} 182n {vdd_logic} 182.03n 0 187n 0 187.03n
+ {vdd_logic} 192n {vdd_logic} 192.03n 0)
rcmp cmp_src cmp_in 50
xbuf_cmp cmp_clk cmp_in vdd_logic 0 sg13g2_buf_1

xdet vcc_cal 0 vdd_logic ib i_p i_n q_p q_n q_inv det_en s d sumdiff_detector
xcmp vdd_cal 0 s d cmp_clk cmp_out strongarm
xload cmp_load cmp_out vdd_logic 0 sg13g2_buf_1

.save v(s) v(d) v(cmp_out) v(vdd_cal) i(vvcc_cal) v(ib)
.save v(xdet.base_in) v(xdet.base_ip) v(xdet.base_qn) v(xdet.base_qp) v(xdet.col_in_diff) v(xdet.col_in_sum) v(xdet.col_ip_diff) v(xdet.col_ip_sum)
.save v(xdet.col_qn_diff) v(xdet.col_qn_sum) v(xdet.col_qp_diff) v(xdet.col_qp_sum) v(xdet.diff_n) v(xdet.diff_p) v(xdet.e_bias) v(xdet.e_ladder)
.save v(xdet.e_mirror) v(xdet.e_ref) v(xdet.em_in_diff) v(xdet.em_in_sum) v(xdet.em_ip_diff) v(xdet.em_ip_sum) v(xdet.em_qn_diff) v(xdet.em_qn_sum)
.save v(xdet.em_qp_diff) v(xdet.em_qp_sum) v(xdet.hold_d) v(xdet.hold_s) v(xdet.ladder) v(xdet.mirror_col) v(xdet.sel_i_a) v(xdet.sel_i_b)
.save v(xdet.sel_q_a) v(xdet.sel_q_b) v(xdet.sum_n) v(xdet.sum_p) v(xdet.vb) v(xdet.vint)

.tran 2p 220n 0 2p

.control
run
let sd = v(s) - v(d)
let half = vecmax(v(vdd_cal))/2

* s-d just before each comparator edge
meas tran wake avg sd from=26.7n to=26.98n
meas tran lo_m2 avg sd from=36.7n to=36.98n
meas tran step1 avg sd from=46.7n to=46.98n
meas tran lo_m05 avg sd from=56.7n to=56.98n
meas tran step2 avg sd from=66.7n to=66.98n
meas tran lo_p05 avg sd from=76.7n to=76.98n
meas tran step3 avg sd from=86.7n to=86.98n
meas tran lo_p2 avg sd from=96.7n to=96.98n
meas tran flip avg sd from=116.7n to=116.98n
meas tran hi_p2 avg sd from=126.7n to=126.98n
meas tran step4 avg sd from=136.7n to=136.98n
meas tran hi_m2 avg sd from=146.7n to=146.98n
meas tran step5 avg sd from=156.7n to=156.98n
meas tran hi_m05 avg sd from=166.7n to=166.98n
meas tran step6 avg sd from=176.7n to=176.98n
meas tran hi_p05 avg sd from=186.7n to=186.98n

let slope = (lo_m2 - lo_p2)/4
let slope_lo_mv_deg = 1000*slope
let slope_hi_mv_deg = 1000*(hi_p2 - hi_m2)/4
* nulls from the two points around each, or from the outer pair beyond them
let null_lo_deg = -0.5 + lo_m05/(lo_m05 - lo_p05)
if null_lo_deg lt -0.5
  let null_lo_deg = -2 + 1.5*lo_m2/(lo_m2 - lo_m05)
end
if null_lo_deg gt 0.5
  let null_lo_deg = 0.5 + 1.5*lo_p05/(lo_p05 - lo_p2)
end
let null_hi_deg = -0.5 + hi_m05/(hi_m05 - hi_p05)
if null_hi_deg lt -0.5
  let null_hi_deg = -2 + 1.5*hi_m2/(hi_m2 - hi_m05)
end
if null_hi_deg gt 0.5
  let null_hi_deg = 0.5 + 1.5*hi_p05/(hi_p05 - hi_p2)
end
let skew_deg = (null_lo_deg + null_hi_deg)/2
let offset_deg = (null_lo_deg - null_hi_deg)/2
let wake_err_deg = (wake - lo_m2)/slope
let flip_err_deg = (flip - hi_p2)/slope
let step_err_deg = abs(step1 - lo_m05)
let step_err_deg = (step_err_deg + abs(step2 - lo_p05) + abs(step_err_deg - abs(step2 - lo_p05)))/2
let step_err_deg = (step_err_deg + abs(step3 - lo_p2) + abs(step_err_deg - abs(step3 - lo_p2)))/2
let step_err_deg = (step_err_deg + abs(step4 - hi_m2) + abs(step_err_deg - abs(step4 - hi_m2)))/2
let step_err_deg = (step_err_deg + abs(step5 - hi_m05) + abs(step_err_deg - abs(step5 - hi_m05)))/2
let step_err_deg = (step_err_deg + abs(step6 - hi_p05) + abs(step_err_deg - abs(step6 - hi_p05)))/2
let step_err_deg = step_err_deg/slope

* settling of the 4 degree step at 132 ns into 0.05 degree, before the next comparator edge
let band = hi_m2 + 0.05*slope
meas tran settle_at when sd=$&band fall=last from=132n to=136.95n
let settle_ns = (settle_at - 132e-9)*1e9

* comparator calls read by the controller
let wrong_calls = 0
meas tran call27 find v(cmp_out) at=31.5n
let wrong_calls = wrong_calls + (call27 lt half)
meas tran call37 find v(cmp_out) at=41.5n
let wrong_calls = wrong_calls + (call37 lt half)
meas tran call47 find v(cmp_out) at=51.5n
let wrong_calls = wrong_calls + (call47 lt half)
meas tran call57 find v(cmp_out) at=61.5n
let wrong_calls = wrong_calls + (call57 lt half)
meas tran call67 find v(cmp_out) at=71.5n
let wrong_calls = wrong_calls + (call67 gt half)
meas tran call77 find v(cmp_out) at=81.5n
let wrong_calls = wrong_calls + (call77 gt half)
meas tran call87 find v(cmp_out) at=91.5n
let wrong_calls = wrong_calls + (call87 gt half)
meas tran call97 find v(cmp_out) at=101.5n
let wrong_calls = wrong_calls + (call97 gt half)
meas tran call117 find v(cmp_out) at=121.5n
let wrong_calls = wrong_calls + (call117 lt half)
meas tran call127 find v(cmp_out) at=131.5n
let wrong_calls = wrong_calls + (call127 lt half)
meas tran call137 find v(cmp_out) at=141.5n
let wrong_calls = wrong_calls + (call137 gt half)
meas tran call147 find v(cmp_out) at=151.5n
let wrong_calls = wrong_calls + (call147 gt half)
meas tran call157 find v(cmp_out) at=161.5n
let wrong_calls = wrong_calls + (call157 gt half)
meas tran call167 find v(cmp_out) at=171.5n
let wrong_calls = wrong_calls + (call167 gt half)
meas tran call177 find v(cmp_out) at=181.5n
let wrong_calls = wrong_calls + (call177 lt half)
meas tran call187 find v(cmp_out) at=191.5n
let wrong_calls = wrong_calls + (call187 lt half)

meas tran s_cm avg v(s) from=62n to=82n
meas tran d_cm avg v(d) from=62n to=82n
meas tran i_on avg i(vvcc_cal) from=62n to=82n
meas tran i_off avg i(vvcc_cal) from=210n to=220n
meas tran ib_on avg v(ib) from=62n to=82n
meas tran ib_off avg v(ib) from=210n to=220n
meas tran s_off max v(s) from=210n to=220n
meas tran s_max max v(s)
meas tran d_max max v(d)
let input_max = (s_max + d_max + abs(s_max - d_max))/2
let cal_current_ma = -1000*i_on
let pd_current_ua = -1e6*i_off

* npn13G2 extremes over the whole run
let vce_max = -10
let vbe_max = -10
let vbe_min = 10
let x = vecmax(v(ib) - v(xdet.e_ref))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.mirror_col) - v(xdet.e_mirror))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.vb) - v(xdet.e_bias))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.ladder) - v(xdet.e_ladder))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.col_ip_sum) - v(xdet.em_ip_sum))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.col_ip_diff) - v(xdet.em_ip_diff))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.col_in_sum) - v(xdet.em_in_sum))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.col_in_diff) - v(xdet.em_in_diff))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.col_qp_sum) - v(xdet.em_qp_sum))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.col_qp_diff) - v(xdet.em_qp_diff))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.col_qn_sum) - v(xdet.em_qn_sum))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.col_qn_diff) - v(xdet.em_qn_diff))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.sum_p) - v(xdet.col_ip_sum))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.sum_n) - v(xdet.col_ip_sum))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.sum_n) - v(xdet.col_in_sum))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.sum_p) - v(xdet.col_in_sum))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.diff_p) - v(xdet.col_ip_diff))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.diff_n) - v(xdet.col_ip_diff))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.diff_n) - v(xdet.col_in_diff))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.diff_p) - v(xdet.col_in_diff))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.sum_p) - v(xdet.col_qp_sum))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.sum_n) - v(xdet.col_qp_sum))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.sum_n) - v(xdet.col_qn_sum))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.sum_p) - v(xdet.col_qn_sum))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.diff_n) - v(xdet.col_qp_diff))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.diff_p) - v(xdet.col_qp_diff))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.diff_p) - v(xdet.col_qn_diff))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.diff_n) - v(xdet.col_qn_diff))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.vint) - v(xdet.hold_s))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = vecmax(v(xdet.vint) - v(xdet.hold_d))
let vce_max = (vce_max + x + abs(vce_max - x))/2
let x = v(ib) - v(xdet.e_ref)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(ib) - v(xdet.e_mirror)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.vb) - v(xdet.e_bias)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.ladder) - v(xdet.e_ladder)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.base_ip) - v(xdet.em_ip_sum)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.base_ip) - v(xdet.em_ip_diff)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.base_in) - v(xdet.em_in_sum)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.base_in) - v(xdet.em_in_diff)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.base_qp) - v(xdet.em_qp_sum)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.base_qp) - v(xdet.em_qp_diff)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.base_qn) - v(xdet.em_qn_sum)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.base_qn) - v(xdet.em_qn_diff)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.sel_i_a) - v(xdet.col_ip_sum)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.sel_i_b) - v(xdet.col_ip_sum)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.sel_i_a) - v(xdet.col_in_sum)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.sel_i_b) - v(xdet.col_in_sum)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.sel_i_a) - v(xdet.col_ip_diff)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.sel_i_b) - v(xdet.col_ip_diff)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.sel_i_a) - v(xdet.col_in_diff)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.sel_i_b) - v(xdet.col_in_diff)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.sel_q_a) - v(xdet.col_qp_sum)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.sel_q_b) - v(xdet.col_qp_sum)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.sel_q_a) - v(xdet.col_qn_sum)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.sel_q_b) - v(xdet.col_qn_sum)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.sel_q_a) - v(xdet.col_qp_diff)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.sel_q_b) - v(xdet.col_qp_diff)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.sel_q_a) - v(xdet.col_qn_diff)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.sel_q_b) - v(xdet.col_qn_diff)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.sum_p) - v(xdet.hold_s)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.sum_n) - v(xdet.hold_s)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.diff_p) - v(xdet.hold_d)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2
let x = v(xdet.diff_n) - v(xdet.hold_d)
let vbe_max = (vbe_max + vecmax(x) + abs(vbe_max - vecmax(x)))/2
let vbe_min = (vbe_min + vecmin(x) - abs(vbe_min - vecmin(x)))/2

print slope_lo_mv_deg slope_hi_mv_deg null_lo_deg null_hi_deg skew_deg offset_deg
print wake_err_deg flip_err_deg step_err_deg settle_ns wrong_calls
print s_cm d_cm input_max cal_current_ma pd_current_ua ib_on ib_off s_off
print vce_max vbe_max vbe_min
.endc
.end
