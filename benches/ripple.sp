* sorrel-quad ripple: 50 mVpp 100 MHz square ripple on vcc at code 32
.param vdd=2.5 vdd_logic=1.2 fin=11e9 code=32 ripple=50m t_ramp=40n t_down=1
.csparam fin_hz = {fin}
.include $ROOT/benches/dut.spice
.include $ROOT/benches/quad_load.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/code.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt

xdut vcc vcc_cal vdd_cal vdd_logic 0 iref lo_in_p lo_in_n i_p i_n q_p q_n
+ code0 code1 code2 code3 code4 code5 det_en q_inv cmp_clk cmp_out sorrel_quad

* detector and comparator held off
xdet_en det_en 0 drive 0 sg13g2_buf_1
xq_inv q_inv 0 drive 0 sg13g2_buf_1
xcmp_clk cmp_clk 0 drive_cal 0 sg13g2_buf_1

* the spur is read over the last 40 ns, four ripple periods. Against 143 ns at 3 ps with an 80 ns tapered
* window, this run read it within 0.04 dB at fast and 10.3 GHz with 45 % fewer time points (doc/notes/ci_time.rst)
.option method=trap reltol=1e-4
.save v(i_p) v(i_n) v(q_p) v(q_n) v(vcc) v(xdut.xdiv.sa) v(xdut.xdiv.sb) v(xdut.xdiv.sc)

.control
set filetype=binary
tran 1p 103n 0 4p
let fin = time * 0 + fin_hz
write waves.raw all fin
.endc
.end
