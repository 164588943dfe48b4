* supplies ramp up over t_ramp and down again from t_down, ripple on vcc where the bench asks for it
* the ripple steps between 0 and +ripple above a ramp that stops ripple/2 short, so that vcc never goes
* below 0 V, where the cold HBT models fail their first operating point
* the ramps bend at their corners along the 80 ps tanh edge of the clock and ripple, because every corner of
* a pwl source is a time point that the solver must hit; they still start from exactly 0 V
* every shape is zero from 1 ms on, because a DC sweep (trim) gives time the swept value, and the dc values
* of the v sources, which the bench alters there, must act alone
* a brace in a b source line is pasted in as text, without parentheses, so every sum is a parameter
.param edge_rate=2.746e10 vcc_top={vdd - ripple/2}
.func bend(x) {0.5*(x + abs(x) + ln(1 + exp(-2*edge_rate*abs(x)))/edge_rate)}
.func supply_shape(t) {(t - bend(t - t_ramp) - bend(t - t_down) + bend(t - t_down - t_ramp))/t_ramp*u(1m - t)}
bvcc vcc_shape 0 v = {vcc_top}*supply_shape(time)
vvcc vcc_ramp vcc_shape dc 0
* the ripple's edges are smooth, 80 ps from 10 to 90 % as on a 100 ps linear edge and centred where that
* edge is, because the corners of a pulse are time points that the solver must hit: one at 60 ns stopped the
* extracted divider with a time step too small, and without ripple the source is a plain 0 V for the same
* reason (doc/notes/ripple_breakpoints.rst); it starts from 0 V over the first nanosecond, because the
* cold HBT models fail their first operating point with vcc a few millivolts above 0 V as well
.if (ripple > 0)
bripple vcc vcc_ramp v = {ripple}*0.5*(1 + tanh(43.7*sin(6.2831853e8*(time - 50p))))*min(time/1n, 1)
.else
vripple vcc vcc_ramp dc 0
.endif
bvcc_cal vcc_cal_shape 0 v = {vdd}*supply_shape(time)
vvcc_cal vcc_cal vcc_cal_shape dc 0
bvdd_cal vdd_cal_shape 0 v = {vdd_logic}*supply_shape(time)
vvdd_cal vdd_cal vdd_cal_shape dc 0
bvdd_logic vdd_logic_shape 0 v = {vdd_logic}*supply_shape(time)
vvdd_logic vdd_logic vdd_logic_shape dc 0

* bench drivers have supplies of their own, so the ip's currents are measured alone
bdrive drive_shape 0 v = {vdd_logic}*supply_shape(time)
vdrive drive drive_shape dc 0
bdrive_cal drive_cal_shape 0 v = {vdd_logic}*supply_shape(time)
vdrive_cal drive_cal drive_cal_shape dc 0
bgenerator generator_shape 0 v = {vdd}*supply_shape(time)
vgenerator generator generator_shape dc 0
breceiver receiver_shape 0 v = {vdd}*supply_shape(time)
vreceiver receiver receiver_shape dc 0

* iref arrives as late and leaves as early as the port rule allows, when vcc passes 1.5 V
.param t_iref_on={t_ramp*1.5/vdd} t_iref_off={t_down + t_ramp*(1 - 1.5/vdd)}
* edges centred where the 200 ps linear ones were; iiref carries the dc value
.param iref_rise={t_iref_on + 0.1n} iref_fall={t_iref_off + 0.1n}
biref generator iref_source i = 100u*0.5*(tanh(edge_rate*(time - iref_rise)) - tanh(edge_rate*(time - iref_fall)))*u(1m - time)
iiref generator iref_source dc 0
riref generator iref_source 1meg
viref iref_source iref 0

* 2 x 50 ohm source, 400 mVpp differential emf, so 200 mVpp into the matched input
vlo_p lo_source_p 0 dc 0 sin(0 0.1 {fin})
vlo_n lo_source_n 0 dc 0 sin(0 -0.1 {fin})
rlo_p lo_source_p lo_in_p 50
rlo_n lo_source_n lo_in_n 50

* receiver's switching quads on the ip outputs
xquad_i receiver 0 i_p i_n rf_ip rf_in if_ip if_in quad_load
xquad_q receiver 0 q_p q_n rf_qp rf_qn if_qp if_qn quad_load

* the controller's input buffer loads cmp_out
xcmp_seen cmp_seen cmp_out drive_cal 0 sg13g2_buf_1
ccmp_seen cmp_seen 0 2f
