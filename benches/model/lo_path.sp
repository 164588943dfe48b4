* sorrel-quad model bench: LO path at 11 GHz through a schedule of trim codes, detector off
.param fin=11e9 ripple=0 t_ramp=40n t_down=1
.include @header@
.include @netlist@
.include @root@/cells/sorrel_quad.spice
.include @root@/benches/quad_load.spice
.include @pdk@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include @root@/benches/fixture.spice
.include schedule.spice

xdut vcc vcc_cal vdd_cal vdd_logic 0 iref lo_in_p lo_in_n i_p i_n q_p q_n
+ code0 code1 code2 code3 code4 code5 det_en q_inv cmp_clk cmp_out sorrel_quad

* detector and comparator held off
xdet_en det_en 0 drive 0 sg13g2_buf_1
xq_inv q_inv 0 drive 0 sg13g2_buf_1
xcmp_clk cmp_clk 0 drive_cal 0 sg13g2_buf_1

.option method=trap
.save v(i_p) v(i_n) v(q_p) v(q_n)

.control
set filetype=binary
tran 1p @stop@ 0 4p
write waves.raw all
.endc
.end
