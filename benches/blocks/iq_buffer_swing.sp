iq_buffer swing, amplitude imbalance and delay into the quad load

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/cells/iq_buffer.spice
.include $ROOT/benches/quad_load.spice

.param vdd=2.5 vdd_logic=1.2
.param fin=5.5e9 amp=0.3 step=0.125 third=0.1 cm_drop=0.25
.param tramp=20n
.csparam tramp={tramp}
.option method=gear reltol=1e-4 warn=1

* supply ramp and bias current
* ib arrives as vcc passes 1.5 V, as from the bias block
vcc vcc 0 pwl(0 0 {tramp} {vdd})
iib_i vcc ib_i pwl(0 0 {1.5*tramp/vdd} 0 {1.5*tramp/vdd+1n} 50u)
iib_q vcc ib_q pwl(0 0 {1.5*tramp/vdd} 0 {1.5*tramp/vdd+1n} 50u)

* ring stand-in, 200 ohm per side, cm tracks vcc, Q lags I by 90 degrees
.func env(t) {min(max((t-tramp)/1n,0),1)}
.func ring(t,a,ph) {0.25*a/0.9*(sin(6.283185307*fin*t-ph)+third*sin(3*(6.283185307*fin*t-ph)))*env(t)}
bsrc_ip src_ip 0 v=v(vcc)*(1-cm_drop/vdd)+ring(time,amp,0)
bsrc_in src_in 0 v=v(vcc)*(1-cm_drop/vdd)-ring(time,amp,0)
bsrc_qp src_qp 0 v=v(vcc)*(1-cm_drop/vdd)+ring(time,amp*(1-step),1.570796327)
bsrc_qn src_qn 0 v=v(vcc)*(1-cm_drop/vdd)-ring(time,amp*(1-step),1.570796327)
rs_ip src_ip in_ip 200
rs_in src_in in_in 200
rs_qp src_qp in_qp 200
rs_qn src_qn in_qn 200

* buffers
vsup_i vcc vcc_i 0
xi vcc_i 0 ib_i in_ip in_in lo_ip lo_in iq_buffer
xq vcc 0 ib_q in_qp in_qn lo_qp lo_qn iq_buffer

* quad loads and detector stand-in
vprobe_p lo_ip load_ip 0
xli vcc 0 load_ip lo_in rf_ip rf_in if_ip if_in quad_load
xlq vcc 0 lo_qp lo_qn rf_qp rf_qn if_qp if_qn quad_load
cd_ip lo_ip 0 30f
cd_in lo_in 0 30f
cd_qp lo_qp 0 30f
cd_qn lo_qn 0 30f

.save v(src_ip) i(vprobe_p) v(vcc) v(in_ip) v(in_in) v(in_qp) v(in_qn) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) i(vcc) i(vsup_i)
.save v(xi.pre_n) v(xi.pre_p) v(xi.pre_tail) v(xi.pre_tail_e) v(xi.col_n) v(xi.col_p) v(xi.tail) v(xi.tail_e)
.save v(xi.fol_p) v(xi.fol_n) v(xi.sink_p) v(xi.sink_n) v(ib_i) v(xi.ref_e)
.save v(xq.pre_n) v(xq.pre_p) v(xq.pre_tail) v(xq.pre_tail_e) v(xq.col_n) v(xq.col_p) v(xq.tail) v(xq.tail_e)
.save v(xq.fol_p) v(xq.fol_n) v(xq.sink_p) v(xq.sink_n) v(ib_q) v(xq.ref_e)

.control
set freqs = ( 5.15e9 5.5e9 5.825e9 )
let tstop = tramp + 14e-9
let nf = 0
let phase_i = vector(3)
let phase_q = vector(3)
let omega = vector(3)
foreach f $freqs
  alterparam fin=$f
  reset
  tran 1p $&tstop 0 1p uic
  let fr = $f

  * fundamentals by correlation over whole periods of the last 5 ns
  let tw = floor(5e-9*fr)/fr
  let t1 = tstop - tw
  let w = time ge t1
  let wn = mean(w)
  let arg = 2*pi*fr*time
  let vin_i = v(in_ip) - v(in_in)
  let vin_q = v(in_qp) - v(in_qn)
  let vo_i = v(lo_ip) - v(lo_in)
  let vo_q = v(lo_qp) - v(lo_qn)
  let ci1 = 2*mean(w*vin_i*cos(arg))/wn
  let si1 = 2*mean(w*vin_i*sin(arg))/wn
  let cq1 = 2*mean(w*vin_q*cos(arg))/wn
  let sq1 = 2*mean(w*vin_q*sin(arg))/wn
  let ci2 = 2*mean(w*vo_i*cos(arg))/wn
  let si2 = 2*mean(w*vo_i*sin(arg))/wn
  let cq2 = 2*mean(w*vo_q*cos(arg))/wn
  let sq2 = 2*mean(w*vo_q*sin(arg))/wn

  * large-signal admittance of the buffer input and of the load
  let cs = 2*mean(w*v(src_ip)*cos(arg))/wn
  let ss = 2*mean(w*v(src_ip)*sin(arg))/wn
  let cp = 2*mean(w*v(in_ip)*cos(arg))/wn
  let sp = 2*mean(w*v(in_ip)*sin(arg))/wn
  let cl = 2*mean(w*i(vprobe_p)*cos(arg))/wn
  let sl = 2*mean(w*i(vprobe_p)*sin(arg))/wn
  let co = 2*mean(w*v(lo_ip)*cos(arg))/wn
  let so = 2*mean(w*v(lo_ip)*sin(arg))/wn
  let y_in = ((cs - j(ss)) - (cp - j(sp)))/(200*(cp - j(sp)))
  let y_load = (cl - j(sl))/(co - j(so))
  let cin = imag(y_in)/(2*pi*fr)
  let cload = imag(y_load)/(2*pi*fr)

  * swing, imbalance and phase delay from the buffer pins to the quad bases
  let a_in_i = sqrt(ci1^2+si1^2)
  let a_in_q = sqrt(cq1^2+sq1^2)
  let a_out_i = sqrt(ci2^2+si2^2)
  let a_out_q = sqrt(cq2^2+sq2^2)
  let swing_i = vecmax(w*vo_i) - vecmin(w*vo_i)
  let swing_q = vecmax(w*vo_q) - vecmin(w*vo_q)
  let swing_in_i = vecmax(w*vin_i) - vecmin(w*vin_i)
  let swing_in_q = vecmax(w*vin_q) - vecmin(w*vin_q)
  let in_imb = 20*log10(a_in_i/a_in_q)
  let out_imb = 20*log10(a_out_i/a_out_q)
  let ph_i = cph(ci2 - j(si2)) - cph(ci1 - j(si1))
  let ph_q = cph(cq2 - j(sq2)) - cph(cq1 - j(sq1))
  let ph_i = ph_i - 2*pi*floor(ph_i/(2*pi))
  let ph_q = ph_q - 2*pi*floor(ph_q/(2*pi))
  let delay_i = (2*pi - ph_i)/(2*pi*fr)
  let delay_q = (2*pi - ph_q)/(2*pi*fr)
  let phase_i[$&nf] = 2*pi - ph_i
  let phase_q[$&nf] = 2*pi - ph_q
  let omega[$&nf] = 2*pi*fr

  * npn13G2 Vce over the whole run, supply ramp included
  let vce_lim = 0
  let vce_tail = 0
  let vce_fol = 0
  let vce_sink = 0
  let vce_lim = max(vce_lim, max(vecmax(v(xi.pre_n)-v(xi.pre_tail)), vecmax(v(xi.pre_p)-v(xi.pre_tail))))
  let vce_lim = max(vce_lim, max(vecmax(v(xi.col_n)-v(xi.tail)), vecmax(v(xi.col_p)-v(xi.tail))))
  let vce_tail = max(vce_tail, max(vecmax(v(xi.pre_tail)-v(xi.pre_tail_e)), vecmax(v(xi.tail)-v(xi.tail_e))))
  let vce_fol = max(vce_fol, max(vecmax(v(vcc)-v(xi.fol_p)), vecmax(v(vcc)-v(xi.fol_n))))
  let vce_sink = max(vce_sink, max(vecmax(v(xi.fol_p)-v(xi.sink_p)), vecmax(v(xi.fol_n)-v(xi.sink_n))))
  let vce_lim = max(vce_lim, max(vecmax(v(xq.pre_n)-v(xq.pre_tail)), vecmax(v(xq.pre_p)-v(xq.pre_tail))))
  let vce_lim = max(vce_lim, max(vecmax(v(xq.col_n)-v(xq.tail)), vecmax(v(xq.col_p)-v(xq.tail))))
  let vce_tail = max(vce_tail, max(vecmax(v(xq.pre_tail)-v(xq.pre_tail_e)), vecmax(v(xq.tail)-v(xq.tail_e))))
  let vce_fol = max(vce_fol, max(vecmax(v(vcc)-v(xq.fol_p)), vecmax(v(vcc)-v(xq.fol_n))))
  let vce_sink = max(vce_sink, max(vecmax(v(xq.fol_p)-v(xq.sink_p)), vecmax(v(xq.fol_n)-v(xq.sink_n))))
  * lowest tail and sink Vce once settled
  let vce_min = vecmin(v(xi.pre_tail)-v(xi.pre_tail_e)+10*(1-w))
  let vce_min = min(vce_min, vecmin(v(xi.tail)-v(xi.tail_e)+10*(1-w)))
  let vce_min = min(vce_min, min(vecmin(v(xi.fol_p)-v(xi.sink_p)+10*(1-w)), vecmin(v(xi.fol_n)-v(xi.sink_n)+10*(1-w))))
  let vce_ref = max(vecmax(v(ib_i)-v(xi.ref_e)), vecmax(v(ib_q)-v(xq.ref_e)))
  let vce_max = max(max(max(vce_lim, vce_tail), max(vce_fol, vce_sink)), vce_ref)
  let ibuf = mean(w*i(vsup_i))/wn

  let mhz = floor(fr/1e6+0.5)
  echo "swing_in_i_$&mhz = $&swing_in_i"
  echo "swing_in_q_$&mhz = $&swing_in_q"
  echo "swing_i_$&mhz = $&swing_i"
  echo "swing_q_$&mhz = $&swing_q"
  echo "in_imb_$&mhz = $&in_imb"
  echo "out_imb_$&mhz = $&out_imb"
  echo "delay_i_$&mhz = $&delay_i"
  echo "delay_q_$&mhz = $&delay_q"
  echo "vce_lim_$&mhz = $&vce_lim"
  echo "vce_tail_$&mhz = $&vce_tail"
  echo "vce_fol_$&mhz = $&vce_fol"
  echo "vce_sink_$&mhz = $&vce_sink"
  echo "vce_ref_$&mhz = $&vce_ref"
  echo "vce_max_$&mhz = $&vce_max"
  echo "vce_min_$&mhz = $&vce_min"
  echo "cin_$&mhz = $&cin"
  echo "cload_$&mhz = $&cload"
  echo "ibuf_$&mhz = $&ibuf"
  let nf = nf + 1
end

* group delay across the band
let gd_i = (phase_i[2]-phase_i[0])/(omega[2]-omega[0])
let gd_q = (phase_q[2]-phase_q[0])/(omega[2]-omega[0])
echo "group_delay_i = $&gd_i"
echo "group_delay_q = $&gd_q"
.endc

.end
