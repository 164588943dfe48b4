sumdiff_detector input load at the quad bases, on and off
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
vfreq freq_node 0 {freq*1e-9}

* bias block stand-in, 50 uA from vcc, rising with the supply
ibias_ref bias_gate 0 pwl(0 0 10n 50u)
xm_bias_diode bias_gate bias_gate vcc vcc sg13_hv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xm_bias_out ib bias_gate vcc vcc sg13_hv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* lo in quadrature through 50 ohm
bi_p src_i_p 0 v = {vdd-0.7}*min(time/10n, 1) + {swing/4}*sin(2*pi*freq*time)
bi_n src_i_n 0 v = {vdd-0.7}*min(time/10n, 1) - {swing/4}*sin(2*pi*freq*time)
bq_p src_q_p 0 v = {vdd-0.7}*min(time/10n, 1) + {swing/4}*sin(2*pi*freq*time - pi/2)
bq_n src_q_n 0 v = {vdd-0.7}*min(time/10n, 1) - {swing/4}*sin(2*pi*freq*time - pi/2)
rs_ip src_i_p i_p 50
rs_in src_i_n i_n 50
rs_qp src_q_p q_p 50
rs_qn src_q_n q_n 50

* enabled from 12 to 40 ns
ven en_src 0 pwl(0 0 12n 0 12.03n {vdd_logic} 40n {vdd_logic} 40.03n 0)
vqi q_inv 0 0
ren en_src en_in 50
xbuf_en det_en en_in vdd_logic 0 sg13g2_buf_1

xdet vcc_cal 0 vdd_logic ib i_p i_n q_p q_n q_inv det_en s d sumdiff_detector

* comparator with its clock held low
xcmp vdd_cal 0 s d 0 cmp_out strongarm

.save v(i_p) v(i_n) v(q_p) v(q_n) v(src_i_p) v(src_i_n) v(src_q_p) v(src_q_n) v(freq_node)

.tran 2p 66n 0 2p

.control
run

* fundamental admittance of each pin over 55 lo periods
let f = 1e9*v(freq_node)[0]
let w = 2*pi*f
let c = cos(w*time)
let s = sin(w*time)
let t1 = 25n
let t2 = t1 + 55/f
let vr = v(i_p)*c
let vi = -v(i_p)*s
let ir = (v(src_i_p) - v(i_p))*c/50
let ii = -(v(src_i_p) - v(i_p))*s/50
meas tran vr_x integ vr from=$&t1 to=$&t2
meas tran vi_x integ vi from=$&t1 to=$&t2
meas tran ir_x integ ir from=$&t1 to=$&t2
meas tran ii_x integ ii from=$&t1 to=$&t2
let cin_i_p_on_ff = 1e15*(ii_x*vr_x - ir_x*vi_x)/(vr_x^2 + vi_x^2)/w
let vr = v(i_n)*c
let vi = -v(i_n)*s
let ir = (v(src_i_n) - v(i_n))*c/50
let ii = -(v(src_i_n) - v(i_n))*s/50
meas tran vr_x integ vr from=$&t1 to=$&t2
meas tran vi_x integ vi from=$&t1 to=$&t2
meas tran ir_x integ ir from=$&t1 to=$&t2
meas tran ii_x integ ii from=$&t1 to=$&t2
let cin_i_n_on_ff = 1e15*(ii_x*vr_x - ir_x*vi_x)/(vr_x^2 + vi_x^2)/w
let vr = v(q_p)*c
let vi = -v(q_p)*s
let ir = (v(src_q_p) - v(q_p))*c/50
let ii = -(v(src_q_p) - v(q_p))*s/50
meas tran vr_x integ vr from=$&t1 to=$&t2
meas tran vi_x integ vi from=$&t1 to=$&t2
meas tran ir_x integ ir from=$&t1 to=$&t2
meas tran ii_x integ ii from=$&t1 to=$&t2
let cin_q_p_on_ff = 1e15*(ii_x*vr_x - ir_x*vi_x)/(vr_x^2 + vi_x^2)/w
let vr = v(q_n)*c
let vi = -v(q_n)*s
let ir = (v(src_q_n) - v(q_n))*c/50
let ii = -(v(src_q_n) - v(q_n))*s/50
meas tran vr_x integ vr from=$&t1 to=$&t2
meas tran vi_x integ vi from=$&t1 to=$&t2
meas tran ir_x integ ir from=$&t1 to=$&t2
meas tran ii_x integ ii from=$&t1 to=$&t2
let cin_q_n_on_ff = 1e15*(ii_x*vr_x - ir_x*vi_x)/(vr_x^2 + vi_x^2)/w

let t1 = 55n
let t2 = t1 + 55/f
let vr = v(i_p)*c
let vi = -v(i_p)*s
let ir = (v(src_i_p) - v(i_p))*c/50
let ii = -(v(src_i_p) - v(i_p))*s/50
meas tran vr_x integ vr from=$&t1 to=$&t2
meas tran vi_x integ vi from=$&t1 to=$&t2
meas tran ir_x integ ir from=$&t1 to=$&t2
meas tran ii_x integ ii from=$&t1 to=$&t2
let cin_i_p_off_ff = 1e15*(ii_x*vr_x - ir_x*vi_x)/(vr_x^2 + vi_x^2)/w
let vr = v(i_n)*c
let vi = -v(i_n)*s
let ir = (v(src_i_n) - v(i_n))*c/50
let ii = -(v(src_i_n) - v(i_n))*s/50
meas tran vr_x integ vr from=$&t1 to=$&t2
meas tran vi_x integ vi from=$&t1 to=$&t2
meas tran ir_x integ ir from=$&t1 to=$&t2
meas tran ii_x integ ii from=$&t1 to=$&t2
let cin_i_n_off_ff = 1e15*(ii_x*vr_x - ir_x*vi_x)/(vr_x^2 + vi_x^2)/w
let vr = v(q_p)*c
let vi = -v(q_p)*s
let ir = (v(src_q_p) - v(q_p))*c/50
let ii = -(v(src_q_p) - v(q_p))*s/50
meas tran vr_x integ vr from=$&t1 to=$&t2
meas tran vi_x integ vi from=$&t1 to=$&t2
meas tran ir_x integ ir from=$&t1 to=$&t2
meas tran ii_x integ ii from=$&t1 to=$&t2
let cin_q_p_off_ff = 1e15*(ii_x*vr_x - ir_x*vi_x)/(vr_x^2 + vi_x^2)/w
let vr = v(q_n)*c
let vi = -v(q_n)*s
let ir = (v(src_q_n) - v(q_n))*c/50
let ii = -(v(src_q_n) - v(q_n))*s/50
meas tran vr_x integ vr from=$&t1 to=$&t2
meas tran vi_x integ vi from=$&t1 to=$&t2
meas tran ir_x integ ir from=$&t1 to=$&t2
meas tran ii_x integ ii from=$&t1 to=$&t2
let cin_q_n_off_ff = 1e15*(ii_x*vr_x - ir_x*vi_x)/(vr_x^2 + vi_x^2)/w
let cin_max_ff = cin_i_p_on_ff
let cin_max_ff = (cin_max_ff + cin_i_n_on_ff + abs(cin_max_ff - cin_i_n_on_ff))/2
let cin_max_ff = (cin_max_ff + cin_q_p_on_ff + abs(cin_max_ff - cin_q_p_on_ff))/2
let cin_max_ff = (cin_max_ff + cin_q_n_on_ff + abs(cin_max_ff - cin_q_n_on_ff))/2
let cin_iq_diff_ff = (cin_i_p_on_ff + cin_i_n_on_ff - cin_q_p_on_ff - cin_q_n_on_ff)/2
let cin_shift_ff = (cin_i_p_on_ff - cin_i_p_off_ff)
print cin_i_p_on_ff cin_i_n_on_ff cin_q_p_on_ff cin_q_n_on_ff
print cin_i_p_off_ff cin_i_n_off_ff cin_q_p_off_ff cin_q_n_off_ff
print cin_max_ff cin_iq_diff_ff cin_shift_ff
.endc
.end
