* divider phase settling after a trim code step, lo_buffer and trim_dac in place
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
.param fin=11e9 code=32 code2=63 tstep=60n emf=0.4 tstop=80n
.param tramp=30n ton={tramp*1.5/vdd}
.param fo={fin/2} tgrid={1/fo/128}
.option method=gear reltol=1e-4

* supplies, 30 ns ramp
vcc vcc 0 pwl 0 0 {tramp} {vdd}
vdl vdl 0 pwl 0 0 {tramp} {vdd_logic}

* bias block outputs, on once vcc passes 1.5 V
ibl vcc ibl pwl 0 0 {ton} 0 {ton+1n} 50u
ibd vcc ibd pwl 0 0 {ton} 0 {ton+1n} 50u

* code bits through standard cells, code to code2 at tstep
vb0 b0 0 pwl 0 0 {tramp} {vdd_logic*(floor(code/1)-2*floor(code/2))} {tstep} {vdd_logic*(floor(code/1)-2*floor(code/2))} {tstep+50p} {vdd_logic*(floor(code2/1)-2*floor(code2/2))}
vb1 b1 0 pwl 0 0 {tramp} {vdd_logic*(floor(code/2)-2*floor(code/4))} {tstep} {vdd_logic*(floor(code/2)-2*floor(code/4))} {tstep+50p} {vdd_logic*(floor(code2/2)-2*floor(code2/4))}
vb2 b2 0 pwl 0 0 {tramp} {vdd_logic*(floor(code/4)-2*floor(code/8))} {tstep} {vdd_logic*(floor(code/4)-2*floor(code/8))} {tstep+50p} {vdd_logic*(floor(code2/4)-2*floor(code2/8))}
vb3 b3 0 pwl 0 0 {tramp} {vdd_logic*(floor(code/8)-2*floor(code/16))} {tstep} {vdd_logic*(floor(code/8)-2*floor(code/16))} {tstep+50p} {vdd_logic*(floor(code2/8)-2*floor(code2/16))}
vb4 b4 0 pwl 0 0 {tramp} {vdd_logic*(floor(code/16)-2*floor(code/32))} {tstep} {vdd_logic*(floor(code/16)-2*floor(code/32))} {tstep+50p} {vdd_logic*(floor(code2/16)-2*floor(code2/32))}
vb5 b5 0 pwl 0 0 {tramp} {vdd_logic*(floor(code/32)-2*floor(code/64))} {tstep} {vdd_logic*(floor(code/32)-2*floor(code/64))} {tstep+50p} {vdd_logic*(floor(code2/32)-2*floor(code2/64))}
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
vpst pst 0 {tstep}

.control
save v(i_p) v(i_n) v(q_p) v(q_n) v(pfo) v(pdt) v(pst)
run
linearize v(i_p) v(i_n) v(q_p) v(q_n) v(pfo) v(pdt) v(pst)
let fo = v(pfo)[0]
let dt = v(pdt)[0]
let ts = v(pst)[0]
let tt = time
let per = 128
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)

* lag of Q in 4-period windows, one period apart
let w4 = 4*per
let n1 = length(tt) - 2
let m0 = floor(ts/dt) - 10*per
let nw = floor((n1 - m0 - w4)/per)
let lagw = vector(nw)
let tw = vector(nw)
let k = 0
while k < nw
  let a0 = m0 + k*per
  let a1 = a0 + w4 - 1
  let ci = mean(vi[a0,a1]*cos(2*pi*fo*tt[a0,a1])) - j(mean(vi[a0,a1]*sin(2*pi*fo*tt[a0,a1])))
  let cq = mean(vq[a0,a1]*cos(2*pi*fo*tt[a0,a1])) - j(mean(vq[a0,a1]*sin(2*pi*fo*tt[a0,a1])))
  let lg = 180/pi*(cph(ci) - cph(cq))
  let lagw[k] = lg - 360*floor(lg/360)
  let tw[k] = tt[a1]
  let k = k + 1
end

* settling time, end of the last window after the step that is more than 0.05 degrees off the final lag
let lag_before_deg = mean(lagw[0,4])
let lag_after_deg = mean(lagw[nw-10,nw-1])
let step_deg = lag_after_deg - lag_before_deg
let tset = ts
let k = 0
while k < nw
  if tw[k] > ts & abs(lagw[k] - lag_after_deg) > 0.05
    let tset = tw[k]
  end
  let k = k + 1
end
let settle_ns = 1e9*(tset - ts)
print lag_before_deg lag_after_deg step_deg settle_ns
.endc
.end
