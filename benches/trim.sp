* sorrel-quad trim: phase at codes 0, 1, 31, 32, 62 and 63 at 11 GHz, and a DC sweep of every code
.param vdd=2.5 vdd_logic=1.2 fin=11e9 ripple=0 t_ramp=40n t_down=1
.param first=68n dwell=10n edge=100p
.param t1={first + dwell} t2={first + 2*dwell} t3={first + 3*dwell} t4={first + 4*dwell} t5={first + 5*dwell}
.csparam fin_hz = {fin}
.csparam dwell_s = {dwell}
.csparam first_s = {first}
.csparam logic_v = {vdd_logic}
.csparam supply_v = {vdd}
.include $ROOT/benches/dut.spice
.include $ROOT/benches/quad_load.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/fixture.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt

xdut vcc vcc_cal vdd_cal vdd_logic 0 iref lo_in_p lo_in_n i_p i_n q_p q_n
+ code0 code1 code2 code3 code4 code5 det_en q_inv cmp_clk cmp_out sorrel_quad

* code sequence 0, 1, 31, 32, 62, 63, one dwell each after the first
* the bit edges are smooth, 80 ps from 10 to 90 % and centred where a 100 ps linear edge would be, because
* the corners of a pwl source are time points that the solver must hit (doc/notes/ripple_breakpoints.rst)
* vcode holds the code of the DC sweep and is 0 V in the transient; the edges are switched off for the
* sweep by vedges, because ngspice gives time the swept value in a DC sweep
.param high={vdd_logic} rate=2.746e10
.param c1={t1 + edge/2} c2={t2 + edge/2} c3={t3 + edge/2} c4={t4 + edge/2} c5={t5 + edge/2}
vcode code_sweep 0 dc 0
vedges edges 0 dc 1
bbit0 bit0 0 v = {high}*(floor(v(code_sweep) + 0.5) - 2*floor((v(code_sweep) + 0.5)/2)
+ + v(edges)*0.5*(1 + tanh({rate}*(time - {c1})) - tanh({rate}*(time - {c3})) + tanh({rate}*(time - {c5}))))
bbit1 bit1 0 v = {high}*(floor((v(code_sweep) + 0.5)/2) - 2*floor((v(code_sweep) + 0.5)/4)
+ + v(edges)*0.5*(1 + tanh({rate}*(time - {c2})) - tanh({rate}*(time - {c3})) + tanh({rate}*(time - {c4}))))
bbit2 bit2 0 v = {high}*(floor((v(code_sweep) + 0.5)/4) - 2*floor((v(code_sweep) + 0.5)/8)
+ + v(edges)*0.5*(1 + tanh({rate}*(time - {c2})) - tanh({rate}*(time - {c3})) + tanh({rate}*(time - {c4}))))
bbit3 bit3 0 v = {high}*(floor((v(code_sweep) + 0.5)/8) - 2*floor((v(code_sweep) + 0.5)/16)
+ + v(edges)*0.5*(1 + tanh({rate}*(time - {c2})) - tanh({rate}*(time - {c3})) + tanh({rate}*(time - {c4}))))
bbit4 bit4 0 v = {high}*(floor((v(code_sweep) + 0.5)/16) - 2*floor((v(code_sweep) + 0.5)/32)
+ + v(edges)*0.5*(1 + tanh({rate}*(time - {c2})) - tanh({rate}*(time - {c3})) + tanh({rate}*(time - {c4}))))
bbit5 bit5 0 v = {high}*(floor((v(code_sweep) + 0.5)/32) - 2*floor((v(code_sweep) + 0.5)/64)
+ + v(edges)*0.5*(1 + tanh({rate}*(time - {c3}))))
xbit0 code0 bit0 drive 0 sg13g2_buf_1
xbit1 code1 bit1 drive 0 sg13g2_buf_1
xbit2 code2 bit2 drive 0 sg13g2_buf_1
xbit3 code3 bit3 drive 0 sg13g2_buf_1
xbit4 code4 bit4 drive 0 sg13g2_buf_1
xbit5 code5 bit5 drive 0 sg13g2_buf_1

* detector and comparator held off
xdet_en det_en 0 drive 0 sg13g2_buf_1
xq_inv q_inv 0 drive 0 sg13g2_buf_1
xcmp_clk cmp_clk 0 drive_cal 0 sg13g2_buf_1

* 10 Gohm from every node to ground and gmin stepped by a factor of 3, not 10, so that every code's operating
* point of the DC sweep converges on the extracted DAC at every corner and on mismatch samples; the shunt moves
* the tail difference by 3 uV and the phases by 0.0003 deg (doc/notes/trim_dac_dc_sweep.rst)
.option method=trap reltol=1e-4 rshunt=1e10 gminfactor=3
.save v(i_p) v(i_n) v(q_p) v(q_n) v(vcc) v(xdut.xdiv.sa) v(xdut.xdiv.sb)
.save v(xdut.ri_p) v(xdut.ri_n) v(xdut.rq_p) v(xdut.rq_n)
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code_sweep)

.control
set filetype=binary
* dc sweep of every code with the supplies held up: difference of the two tail currents across their degeneration
* one sweep of vcode, so that each code starts from the one before; an op a code, solved from nothing, lost
* points on the extracted DAC (doc/notes/trim_dac_dc_sweep.rst)
alter vvcc dc = $&supply_v
alter vvcc_cal dc = $&supply_v
alter vgenerator dc = $&supply_v
alter vreceiver dc = $&supply_v
alter vvdd_cal dc = $&logic_v
alter vvdd_logic dc = $&logic_v
alter vdrive dc = $&logic_v
alter vdrive_cal dc = $&logic_v
alter iiref dc = 100u
alter vedges dc = 0
dc vcode 0 63 1
let difference = v(xdut.xdiv.sa) - v(xdut.xdiv.sb)
let swept = v(code_sweep)
let seen = (v(code0) gt logic_v/2) + 2*(v(code1) gt logic_v/2) + 4*(v(code2) gt logic_v/2)
let seen = seen + 8*(v(code3) gt logic_v/2) + 16*(v(code4) gt logic_v/2) + 32*(v(code5) gt logic_v/2)

* one line a point of the sweep: a point that did not converge is missing and fails the post script
echo "# code, code at the dac inputs, tail difference (V)" > dac_sweep.txt
let point = 0
while point < length(difference)
  let code = swept[point]
  let code_seen = seen[point]
  let value = difference[point]
  echo "$&code $&code_seen $&value" >> dac_sweep.txt
  let point = point + 1
end
destroy

* the transient starts from the ramp's zero, so every source returns to 0 V for its operating point
alter vvcc dc = 0
alter vvcc_cal dc = 0
alter vgenerator dc = 0
alter vreceiver dc = 0
alter vvdd_cal dc = 0
alter vvdd_logic dc = 0
alter vdrive dc = 0
alter vdrive_cal dc = 0
alter iiref dc = 0
alter vcode dc = 0
alter vedges dc = 1
tran 1p 128n 0 2p
let fin = time * 0 + fin_hz
let dwell = time * 0 + dwell_s
let first_code_at = time * 0 + first_s
write waves.raw all fin dwell first_code_at
.endc
.end
