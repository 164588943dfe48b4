* lo_buffer swing at the divider's tail bases, 2 x 50 ohm source, divider and trim_dac as load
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
.param fin=11e9 code=32 emf=0.4 tstop=60n
.param tramp=30n ton={tramp*1.5/vdd}
.option method=gear reltol=1e-4

* supplies, 30 ns ramp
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

* LO path, lo_buffer on its own supply source to read its current
vccb vccb 0 pwl 0 0 {tramp} {vdd}
xlb vccb 0 ibl lo_p lo_n inj_p inj_n lo_buffer
xdiv vcc 0 inj_p inj_n ta tb i_p i_n q_p q_n divider
xdac vcc 0 vdl ibd c0 c1 c2 c3 c4 c5 ta tb trim_dac

* iq_buffer stand-ins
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

.tran 1p {tstop} 0 2p

.meas tran inj_mvpp pp par('1000*(v(xdiv.ba)-v(xdiv.bb))') from={tstop-10n} to={tstop}
.meas tran out_mvpp pp par('1000*(v(inj_p)-v(inj_n))') from={tstop-10n} to={tstop}
.meas tran in_mvpp pp par('1000*(v(lo_p)-v(lo_n))') from={tstop-10n} to={tstop}
.meas tran out_cm_v avg par('(v(inj_p)+v(inj_n))/2') from={tstop-10n} to={tstop}
.meas tran icc_buffer_ma avg par('-1000*i(vccb)') from={tstop-10n} to={tstop}
* the pair is the buffer's only npn13G2
.meas tran vce_pair_v max par('max(v(inj_p),v(inj_n))-v(xlb.e)')
.meas tran ib_pin_v avg v(ibl) from={tstop-10n} to={tstop}

.control
run
.endc
.end
