* sorrel-quad lock: LO path locked over the band at the trim extremes
.param vdd=2.5 vdd_logic=1.2 fin=11e9 code=32 ripple=0 t_ramp=40n t_down=90n
.csparam fin_hz = {fin}
.csparam down_s = {t_down}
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

* a 6 ps step limit read within 0.38 deg of lag, 0.04 deg of drift, 0.7 mV of swing, 0.7 mV of Vce and
* 0.35 ns of lock time of 4 ps at fast (code 0, 10.3 GHz) and slow (code 63, 11.65 GHz), with a quarter fewer
* time points (doc/notes/ci_time.rst)
.option method=trap reltol=1e-4
.save v(i_p) v(i_n) v(q_p) v(q_n) v(vcc)
.include $ROOT/benches/vce_probes.inc

.control
set filetype=binary
tran 1p 120n 0 6p
let fin = time * 0 + fin_hz
let supplies_down = time * 0 + down_s
write waves.raw all fin supplies_down
.endc
.end
