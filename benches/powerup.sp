* sorrel-quad powerup: quasi-static supply ramp up and down, largest Vce with iref at either end of the port rule
.param vdd=2.5 vdd_logic=1.2 code=32 iref_on=1.5 step=1m
.csparam supply_v = {vdd}
.csparam sweep_stop = {2*vdd}
.csparam sweep_step = {step}
.include $ROOT/benches/dut.spice
.include $ROOT/benches/quad_load.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt

xdut vcc vcc_cal vdd_cal vdd_logic 0 iref lo_in_p lo_in_n i_p i_n q_p q_n
+ code0 code1 code2 code3 code4 code5 det_en q_inv cmp_clk cmp_out sorrel_quad

* supplies
* one sweep from 0 to 2 vdd folds into vcc rising to vdd and falling back, so the way down starts from
* the state that the way up left
vsweep sweep 0 dc 0
bvcc vcc 0 v = {vdd} - abs(v(sweep) - {vdd})
evcc_cal vcc_cal 0 vcc 0 1
evdd_cal vdd_cal 0 vcc 0 {vdd_logic/vdd}
evdd_logic vdd_logic 0 vcc 0 {vdd_logic/vdd}

* bench drivers have supplies of their own
edrive drive 0 vcc 0 {vdd_logic/vdd}
edrive_cal drive_cal 0 vcc 0 {vdd_logic/vdd}
egenerator generator 0 vcc 0 1
ereceiver receiver 0 vcc 0 1

* iref
* 100 uA switched over a few mV as vcc passes iref_on, and only while the generator stands at least
* 0.1 V above the pin, which is where iref_on=0 puts the earliest current
biref generator iref_source i = 100u * (0.5 + 0.5*tanh((v(vcc) - {iref_on}) / 1m)) *
+ (0.5 + 0.5*tanh((v(generator) - v(iref_source) - 0.1) / 20m))
riref generator iref_source 1meg
viref iref_source iref 0

* no lo tone, inputs terminated in 50 ohm
rlo_p lo_in_p 0 50
rlo_n lo_in_n 0 50

* trim code as after reset, bits following the logic supply
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)} bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)} bit4={floor(code/16) - 2*floor(code/32)} bit5={floor(code/32) - 2*floor(code/64)}
ebit0 bit0 0 drive 0 {bit0}
ebit1 bit1 0 drive 0 {bit1}
ebit2 bit2 0 drive 0 {bit2}
ebit3 bit3 0 drive 0 {bit3}
ebit4 bit4 0 drive 0 {bit4}
ebit5 bit5 0 drive 0 {bit5}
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

* receiver's switching quads on the ip outputs
xquad_i receiver 0 i_p i_n rf_ip rf_in if_ip if_in quad_load
xquad_q receiver 0 q_p q_n rf_qp rf_qn if_qp if_qn quad_load

* the controller's input buffer loads cmp_out
xcmp_seen cmp_seen cmp_out drive_cal 0 sg13g2_buf_1

* 10 Gohm from every node to ground, because nodes that carry only junction leakage at low vcc stop the
* sweep without it (seen between 0.1 and 0.5 V, most often at -40 C). It draws at most 0.27 nA a node.
* gmin stepped by a factor of 3, as in the trim bench: without it the way down stopped where iref switches at
* 1.5 V on the circuit with the iq_buffer reference fault, so that run gave no figure
.option reltol=1e-4 rshunt=1e10 gminfactor=3
.save v(sweep) v(vcc) v(iref) i(viref)
.include $ROOT/benches/vce_probes.inc

.control
set num_threads=1
set filetype=binary
dc vsweep 0 $&sweep_stop $&sweep_step
let supply = v(sweep) * 0 + supply_v
write waves.raw all supply
.endc
.end
