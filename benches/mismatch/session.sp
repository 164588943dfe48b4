* sorrel-quad mismatch bench: one sample's LO path, calibration on its own model and the code reached
.param fin=11e9 ripple=0 t_ramp=40n t_down=1
.csparam supply_v = {vdd}
.csparam logic_v = {vdd_logic}
.include @header@
.include @netlist@
.include sensed.spice
.include quad_load.spice
.include @pdk@/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include @root@/benches/fixture.spice
.include codes.spice

xdut vcc vcc_cal vdd_cal vdd_logic 0 iref lo_in_p lo_in_n i_p i_n q_p q_n
+ code0 code1 code2 code3 code4 code5 det_en q_inv cmp_clk cmp_out dac_a dac_b itail_a itail_b sorrel_quad_sensed
vsense_a dac_a itail_a dc 0
vsense_b dac_b itail_b dc 0

* detector and comparator held off
xdet_en det_en 0 drive 0 sg13g2_buf_1
xq_inv q_inv 0 drive 0 sg13g2_buf_1
xcmp_clk cmp_clk 0 drive_cal 0 sg13g2_buf_1

* 10 Gohm from every node, as in the trim bench's dc sweep
.option method=trap rshunt=1e10
.save v(i_p) v(i_n) v(q_p) v(q_n) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.save vsense_a#branch vsense_b#branch

.control
set wr_singlescale
set wr_vecnames
set filetype=binary

* the transient starts from the ramp's zero
alter vvcc dc = 0
alter vvcc_cal dc = 0
alter vgenerator dc = 0
alter vreceiver dc = 0
alter vvdd_cal dc = 0
alter vvdd_logic dc = 0
alter vdrive dc = 0
alter vdrive_cal dc = 0
alter iiref dc = 0
alter vedges dc = 1

* power-up and the fit codes, then the calibration on this sample's model
stop when time > @hold@
tran 1p @stop@ 0 @step@
delete all
set lo_plot = $curplot
write lo_fit.raw v(i_p) v(i_n) v(q_p) v(q_n)
shell @python@ -m sorrel.mismatch reach
load reach.raw
alter vreach0 dc = $&bit0
alter vreach1 dc = $&bit1
alter vreach2 dc = $&bit2
alter vreach3 dc = $&bit3
alter vreach4 dc = $&bit4
alter vreach5 dc = $&bit5
setplot $lo_plot

* the code reached, in the same transient
resume
write waves.raw all
.endc
.end
