* divider lock through lo_buffer, trim code from trim_dac
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/lo_buffer.spice
.include $ROOT/cells/divider.spice
.include $ROOT/cells/trim_dac.spice

.param vdd=2.5 vdd_logic=1.2
.param fin=11e9 code=32 emf=0.4 tstop=120n
.param tramp=40n ton={tramp*1.5/vdd}
.param fo={fin/2} tgrid={1/fo/128}
.option method=gear reltol=1e-4

* supplies, 40 ns ramp, the shortest that the datasheet allows
vcc vcc 0 pwl 0 0 {tramp} {vdd}
vdl vdl 0 pwl 0 0 {tramp} {vdd_logic}

* bias block outputs, on once vcc passes 1.5 V
ibl vcc ibl pwl 0 0 {ton} 0 {ton+1n} 50u
ibd vcc ibd pwl 0 0 {ton} 0 {ton+1n} 50u

* code bits through standard cells
vb0 b0 0 pwl 0 0 {tramp} {vdd_logic*(floor(code/1)-2*floor(code/2))}
vb1 b1 0 pwl 0 0 {tramp} {vdd_logic*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 pwl 0 0 {tramp} {vdd_logic*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 pwl 0 0 {tramp} {vdd_logic*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 pwl 0 0 {tramp} {vdd_logic*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 pwl 0 0 {tramp} {vdd_logic*(floor(code/32)-2*floor(code/64))}
xbf0 c0 b0 vdl 0 sg13g2_buf_1
xbf1 c1 b1 vdl 0 sg13g2_buf_1
xbf2 c2 b2 vdl 0 sg13g2_buf_1
xbf3 c3 b3 vdl 0 sg13g2_buf_1
xbf4 c4 b4 vdl 0 sg13g2_buf_1
xbf5 c5 b5 vdl 0 sg13g2_buf_1

* LO source, 2 x 50 ohm, EMF 400 mVpp differential
vsp sp 0 sin(0 {emf/4} {fin})
vsn sn 0 sin(0 {-emf/4} {fin})
rsp sp lo_p 50
rsn sn lo_n 50

* LO path
xlb vcc 0 ibl lo_p lo_n inj_p inj_n lo_buffer
xdiv vcc 0 inj_p inj_n ta tb i_p i_n q_p q_n divider
xdac vcc 0 vdl ibd c0 c1 c2 c3 c4 c5 ta tb trim_dac

* iq_buffer stand-ins: Nx=2 limiting pairs, 1.5 mA tails, 200 ohm loads
xsi1 si1 i_p sie 0 npn13G2 Nx=2
xsi2 si2 i_n sie 0 npn13G2 Nx=2
xrsi1 vcc si1 0 rppd w=2u l=1.27u b=0
xrsi2 vcc si2 0 rppd w=2u l=1.27u b=0
xsit sie sb sit 0 npn13G2 Nx=4
xrsit sit 0 0 rppd w=4u l=3.48u b=0
xsq1 sq1 q_p sqe 0 npn13G2 Nx=2
xsq2 sq2 q_n sqe 0 npn13G2 Nx=2
xrsq1 vcc sq1 0 rppd w=2u l=1.27u b=0
xrsq2 vcc sq2 0 rppd w=2u l=1.27u b=0
xsqt sqe sb sqt 0 npn13G2 Nx=4
xrsqt sqt 0 0 rppd w=4u l=3.48u b=0
xsd sb sb sd 0 npn13G2 Nx=1
xrsd sd 0 0 rppd w=1u l=15.1u b=0
isb vcc sb pwl 0 0 {ton} 0 {ton+1n} 100u

* start-up kick
* the ring is exactly symmetric in simulation, so a 100 ps pulse on i_p stands in for the noise that starts it in silicon
ikick i_p 0 pulse 0 100u {tramp} 20p 20p 100p 1

.tran {tgrid} {tstop} 0 2p

* parameters read by the analysis below
vpfo pfo 0 {fo}
vpdt pdt 0 {tgrid}
vp90 p90 0 {0.9*tramp}

.control
save v(i_p) v(i_n) v(q_p) v(q_n) v(inj_p) v(inj_n) v(ta) v(tb) v(ibl) v(ibd) v(pfo) v(pdt) v(p90) i(vcc)
+ v(xdiv.ea) v(xdiv.eb) v(xdiv.ca) v(xdiv.cb) v(xdiv.sa) v(xdiv.sb) v(xdiv.ba) v(xdiv.bb) v(xdiv.da) v(xdiv.db)
+ v(xlb.e) v(xlb.et) v(xlb.er) v(xlb.sk) v(xlb.es)
+ v(si1) v(si2) v(sie) v(sit) v(sq1) v(sq2) v(sqe) v(sqt) v(sd) v(sb)
run

* largest Vce of every npn13G2 over the whole run, the blocks' own and the stand-ins'
let vce = vector(20)
let vce[0] = vecmax(v(i_n) - v(xdiv.ea))
let vce[1] = vecmax(v(i_p) - v(xdiv.ea))
let vce[2] = vecmax(v(q_n) - v(xdiv.eb))
let vce[3] = vecmax(v(q_p) - v(xdiv.eb))
let vce[4] = vecmax(v(xdiv.ca) - v(xdiv.sa))
let vce[5] = vecmax(v(xdiv.cb) - v(xdiv.sb))
let vce[6] = vecmax(v(ta) - v(xdiv.da))
let vce[7] = vecmax(v(tb) - v(xdiv.db))
let vce[8] = vecmax(v(inj_n) - v(xlb.e))
let vce[9] = vecmax(v(inj_p) - v(xlb.e))
let vce[10] = vecmax(v(xlb.e) - v(xlb.et))
let vce[11] = vecmax(v(ibl) - v(xlb.er))
let vce[12] = vecmax(v(xlb.sk) - v(xlb.es))
let vce[13] = vecmax(v(si1) - v(sie))
let vce[14] = vecmax(v(si2) - v(sie))
let vce[15] = vecmax(v(sie) - v(sit))
let vce[16] = vecmax(v(sq1) - v(sqe))
let vce[17] = vecmax(v(sq2) - v(sqe))
let vce[18] = vecmax(v(sqe) - v(sqt))
let vce[19] = vecmax(v(sb) - v(sd))
let vce_max_v = vecmax(vce[0,12])
let vce_divider_v = vecmax(vce[0,7])
let vce_lo_buffer_v = vecmax(vce[8,12])
let vce_standin_v = vecmax(vce[13,19])
print vce_max_v vce_divider_v vce_lo_buffer_v vce_standin_v

* uniform grid of 128 points a period of fin/2
linearize v(i_p) v(i_n) v(q_p) v(q_n) v(xdiv.ca) v(xdiv.sa) v(xdiv.cb) v(xdiv.sb) v(xdiv.ba) v(xdiv.bb) i(vcc) v(pfo) v(pdt) v(p90)
let fo = v(pfo)[0]
let dt = v(pdt)[0]
let t90 = v(p90)[0]
let tt = time
let per = 128
let npts = length(tt)
let n1 = npts - 2
let n0 = n1 - floor(20e-9*fo)*per + 1

* tail Vce, injection and supply current once locked
let vtail_a = v(xdiv.ca) - v(xdiv.sa)
let vtail_b = v(xdiv.cb) - v(xdiv.sb)
let vce_lock_v = max(vecmax(vtail_a[n0,n1]), vecmax(vtail_b[n0,n1]))
let vce_tail_min_v = min(vecmin(vtail_a[n0,n1]), vecmin(vtail_b[n0,n1]))
let vinj = v(xdiv.ba) - v(xdiv.bb)
let inj_mvpp = 1000*(vecmax(vinj[n0,n1]) - vecmin(vinj[n0,n1]))
let icc_ma = -1000*mean(i(vcc)[n0,n1])

* fundamental phasors of I and Q over the last 20 ns
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
let ci = mean(vi[n0,n1]*cos(2*pi*fo*tt[n0,n1])) - j(mean(vi[n0,n1]*sin(2*pi*fo*tt[n0,n1])))
let cq = mean(vq[n0,n1]*cos(2*pi*fo*tt[n0,n1])) - j(mean(vq[n0,n1]*sin(2*pi*fo*tt[n0,n1])))
let ph_i = 180/pi*cph(ci)
let lag = ph_i - 180/pi*cph(cq)
let q_lag_deg = lag - 360*floor(lag/360)
let phase_error_deg = q_lag_deg - 90
let swing_i_mvpp = 4000*mag(ci)
let swing_q_mvpp = 4000*mag(cq)
let amp_ratio_db = 20*log10(mag(ci)/mag(cq))

* drift of I against fin/2, eight windows over the last 20 ns
let nw = floor((n1 - n0 + 1)/(8*per))*per
let phw = vector(8)
let k = 0
while k < 8
  let a0 = n0 + k*nw
  let a1 = a0 + nw - 1
  let cw = mean(vi[a0,a1]*cos(2*pi*fo*tt[a0,a1])) - j(mean(vi[a0,a1]*sin(2*pi*fo*tt[a0,a1])))
  let phw[k] = cph(cw)
  let k = k + 1
end
let phu = 180/pi*unwrap(phw)
let drift_deg = vecmax(phu) - vecmin(phu)

* lock time, end of the last 4-period window after 90% supply that is 2 degrees or more off the final phase
let w4 = 4*per
let m = floor(t90/dt)
let tlock = t90
while m < n0
  let a1 = m + w4 - 1
  let cw = mean(vi[m,a1]*cos(2*pi*fo*tt[m,a1])) - j(mean(vi[m,a1]*sin(2*pi*fo*tt[m,a1])))
  let dp = 180/pi*cph(cw) - ph_i
  let dp = dp - 360*floor((dp + 180)/360)
  if abs(dp) > 2 | 4*mag(cw) < 0.5*swing_i_mvpp/1000
    let tlock = tt[a1]
  end
  let m = m + per
end
let lock_time_ns = 1e9*(tlock - t90)

print q_lag_deg phase_error_deg drift_deg lock_time_ns swing_i_mvpp swing_q_mvpp amp_ratio_db
print vce_lock_v vce_tail_min_v inj_mvpp icc_ma
.endc
.end
