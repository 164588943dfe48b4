* sorrel-quad cal: whole circuit calibrated by the controller at 11 GHz
.param vdd=2.5 vdd_logic=1.2 fin=11e9 ripple=0 unbalance=0 t_ramp=40n t_down=1
.param tstart=60n tone=10m start_edge={tstart + 50p} max_step=4p
.csparam fin_hz = {fin}
.csparam max_step_s = {max_step}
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

* receiver wiring, 10 fF a pin
* unbalance = +1 delays Q by a 16 fF shunt on its pins and advances I by a 1.3 kohm shunt to ac ground on its
* pins, about 2 degrees each, and -1 does the reverse. Either shunt alone also lowers its side by about
* 0.3 dB, so one of each keeps the amplitudes equal and leaves the loop a phase error of about 4 degrees
* that it can correct.
.param cwire=10f
.param resistive_i={unbalance > 0 ? 26u : 1u} resistive_q={unbalance < 0 ? 26u : 1u}
.param capacitive_i={unbalance < 0 ? 3.28u : 1u} capacitive_q={unbalance > 0 ? 3.28u : 1u}
xwire_ip i_p 0 cap_cmim w={sqrt(cwire/1.5e-15)*1u} l={sqrt(cwire/1.5e-15)*1u}
xwire_in i_n 0 cap_cmim w={sqrt(cwire/1.5e-15)*1u} l={sqrt(cwire/1.5e-15)*1u}
xwire_qp q_p 0 cap_cmim w={sqrt(cwire/1.5e-15)*1u} l={sqrt(cwire/1.5e-15)*1u}
xwire_qn q_n 0 cap_cmim w={sqrt(cwire/1.5e-15)*1u} l={sqrt(cwire/1.5e-15)*1u}
xextra_ip i_p 0 cap_cmim w={capacitive_i} l={capacitive_i}
xextra_in i_n 0 cap_cmim w={capacitive_i} l={capacitive_i}
xextra_qp q_p 0 cap_cmim w={capacitive_q} l={capacitive_q}
xextra_qn q_n 0 cap_cmim w={capacitive_q} l={capacitive_q}
xshunt_ip i_p shunt_ip 0 rppd w=1u l=4.76u b=0
xshunt_in i_n shunt_in 0 rppd w=1u l=4.76u b=0
xshunt_qp q_p shunt_qp 0 rppd w=1u l=4.76u b=0
xshunt_qn q_n shunt_qn 0 rppd w=1u l=4.76u b=0
xblock_ip shunt_ip 0 cap_cmim w={resistive_i} l={resistive_i}
xblock_in shunt_in 0 cap_cmim w={resistive_i} l={resistive_i}
xblock_qp shunt_qp 0 cap_cmim w={resistive_q} l={resistive_q}
xblock_qn shunt_qn 0 cap_cmim w={resistive_q} l={resistive_q}

* rf tones for the image rejection through the quads, tone volts peak differential each
* the upper one is the wanted tone at 200 MHz IF and the lower one the image at 700 MHz IF, so both fit
* whole periods in the 10 ns window before start and the 20 ns window after calibration, as the LO does.
* The receiver is still settling before start, and the drift of one tone's amplitude leaks into the other's
* frequency less the farther apart they are: with the image at 300 MHz the figure before start read 40.9 dB
* against 47.9 dB at 700 MHz (tt, balanced, doc/notes/irr_through_quads.rst).
* One 2 x 50 ohm source feeds both quads, ac coupled to the inputs that the load model holds at bias.
.csparam upper_hz = {fin/2 + 200e6}
.csparam lower_hz = {fin/2 - 700e6}
vupper_p tone_mid_p 0 dc 0 sin(0 {tone/2} {fin/2 + 200e6})
vlower_p tone_p tone_mid_p dc 0 sin(0 {tone/2} {fin/2 - 700e6})
vupper_n tone_mid_n 0 dc 0 sin(0 {-tone/2} {fin/2 + 200e6})
vlower_n tone_n tone_mid_n dc 0 sin(0 {-tone/2} {fin/2 - 700e6})
rtone_p tone_p rf_p 50
rtone_n tone_n rf_n 50
crf_ip rf_p rf_ip 0.5p
crf_in rf_n rf_in 0.5p
crf_qp rf_p rf_qp 0.5p
crf_qn rf_n rf_qn 0.5p

* 100 MHz calibration clock with 100 ps edges, reset, and start after the divider has locked
* the clock's edges are smooth, 80 ps from 10 to 90 % and centred at 5.05 ns and every 5 ns after, because
* the corners of a pulse are time points that the solver must hit, and one at 60 ns stopped the extracted
* divider with a time step too small (doc/notes/ripple_breakpoints.rst); unlike the pulse it is high for the
* first 5 ns, while the controller is held in reset
bclk clk_source 0 v = {vdd_logic}*0.5*(1 + tanh(43.7*sin(6.2831853e8*(time - 5.05n))))*min(time/1n, 1)
rclk clk_source clk 50
xclk_in clk_in clk drive 0 sg13g2_buf_1
* reset and start rise on the same smooth edges, centred where their 100 ps linear edges were
breset reset 0 v = {vdd_logic}*0.5*(1 + tanh(2.746e10*(time - 20.05n)))
bstart start 0 v = {vdd_logic}*0.5*(1 + tanh(2.746e10*(time - start_edge)))

* controller through d_cosim; bridges switch at half the logic supply, with no unknown band
aadc [cmp_seen start reset clk_in] [cmp_digital start_digital reset_digital clk_digital] bridge_in
.model bridge_in adc_bridge(in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=10p fall_delay=10p)
acontroller [cmp_digital start_digital reset_digital clk_digital]
+ [cmp_clk_digital det_en_digital q_inv_digital done_digital code5_digital code4_digital code3_digital code2_digital code1_digital code0_digital]
+ null controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sorrel_cal_cosim.vvp"]
adac [cmp_clk_digital det_en_digital q_inv_digital done_digital code5_digital code4_digital code3_digital code2_digital code1_digital code0_digital]
+ [cmp_clk_bridge det_en_bridge q_inv_bridge done code5_bridge code4_bridge code3_bridge code2_bridge code1_bridge code0_bridge] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd_logic} t_rise=50p t_fall=50p)
rdone done 0 1meg

* controller outputs reach the ip through standard cells
xcmp_clk cmp_clk cmp_clk_bridge drive_cal 0 sg13g2_buf_1
xdet_en det_en det_en_bridge drive 0 sg13g2_buf_1
xq_inv q_inv q_inv_bridge drive 0 sg13g2_buf_1
xcode0 code0 code0_bridge drive 0 sg13g2_buf_1
xcode1 code1 code1_bridge drive 0 sg13g2_buf_1
xcode2 code2 code2_bridge drive 0 sg13g2_buf_1
xcode3 code3 code3_bridge drive 0 sg13g2_buf_1
xcode4 code4 code4_bridge drive 0 sg13g2_buf_1
xcode5 code5 code5_bridge drive 0 sg13g2_buf_1

* reltol 1e-3 reached the same code as 1e-4 and read within 0.13 deg and 1.1 dB of it after calibration,
* in less than half the time
.option method=trap reltol=1e-3
* a step limit (max_step) of 6 ps in place of 4 ps moved the phase error after calibration by 0.2 deg
.save v(i_p) v(i_n) v(q_p) v(q_n) v(vcc) v(vcc_cal) v(vdd_cal) v(vdd_logic) v(iref)
.save i(vvcc) i(vvcc_cal) i(vvdd_cal) i(vvdd_logic) i(viref)
.save v(clk) v(start) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.save v(xdut.s) v(xdut.d) v(cmp_out) v(cmp_clk) v(det_en) v(q_inv)
.save v(if_ip) v(if_in) v(if_qp) v(if_qn) v(rf_p) v(rf_n)
.include $ROOT/benches/vce_probes.inc

.control
set filetype=binary
tran 1p 237n 0 $&max_step_s
let fin = time * 0 + fin_hz
let upper = time * 0 + upper_hz
let lower = time * 0 + lower_hz
write waves.raw all fin upper lower
.endc
.end
