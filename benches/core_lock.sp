* sorrel-quad core lock: drawn divider and trim DAC, driven at the tail bases
.param vdd=2.5 vdd_logic=1.2 fin=11e9 code=32
.param tramp=40n tstop=100n emf=0.3 rdrive=300
.param ton={tramp*1.5/vdd}
.param fo={fin/2} tgrid={1/fo/128}
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/divider.spice
.include $ROOT/cells/trim_dac.spice
* KLU for the matrix that the extracted coupling capacitances fill
.option method=gear klu

* supplies
vcc vcc 0 pwl 0 0 {tramp} {vdd}
vdl vdl 0 pwl 0 0 {tramp} {vdd_logic}

* DAC reference from the bias block, on once vcc passes 1.5 V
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

* tone at the injection capacitors, from the input buffer's 300 ohm collector loads about 0.5 V under vcc
vsp sp 0 sin({vdd-0.5} {emf} {fin})
vsn sn 0 sin({vdd-0.5} {-emf} {fin})
rsp sp inj_p {rdrive}
rsn sn inj_n {rdrive}

* core
xdiv vcc 0 inj_p inj_n ta tb i_p i_n q_p q_n divider
xdac vcc 0 vdl ibd c0 c1 c2 c3 c4 c5 ta tb trim_dac

* loads: the I and Q buffers' limiting pairs, Nx=2 on 1.5 mA tails with 200 ohm loads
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
* a 100 ps pulse on i_p stands in for the noise that starts the ring in silicon, which ngspice does not make
ikick i_p 0 pulse 0 100u {tramp} 20p 20p 100p 1

.tran {tgrid} {tstop} 0 5p

* parameters read by the analysis below
vpfo pfo 0 {fo}

.control
set num_threads=1
save v(i_p) v(i_n) v(pfo)
run

* uniform grid of 128 points a period of fin/2, then the phase of I in eight windows over the last 20 ns
linearize v(i_p) v(i_n) v(pfo)
let fo = v(pfo)[0]
let tt = time
let per = 128
let n1 = length(tt) - 2
let n0 = n1 - floor(20e-9*fo)*per + 1
if n0 < 1
  echo "core_lock: the run is shorter than the 20 ns window"
  quit 1
end
let vi = v(i_p) - v(i_n)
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
let swing_i_mvpp = 4000*mag(mean(vi[n0,n1]*cos(2*pi*fo*tt[n0,n1])) - j(mean(vi[n0,n1]*sin(2*pi*fo*tt[n0,n1]))))
print drift_deg swing_i_mvpp
.endc
.end
