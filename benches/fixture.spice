* supplies ramp up over t_ramp and down again from t_down, ripple on vcc where the bench asks for it
* the ripple steps between 0 and +ripple above a ramp that stops ripple/2 short, so that vcc never goes
* below 0 V, where the cold HBT models fail their first operating point
vvcc vcc_ramp 0 dc 0 pwl(0 0 {t_ramp} {vdd - ripple/2} {t_down} {vdd - ripple/2} {t_down + t_ramp} 0)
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
vvcc_cal vcc_cal 0 dc 0 pwl(0 0 {t_ramp} {vdd} {t_down} {vdd} {t_down + t_ramp} 0)
vvdd_cal vdd_cal 0 dc 0 pwl(0 0 {t_ramp} {vdd_logic} {t_down} {vdd_logic} {t_down + t_ramp} 0)
vvdd_logic vdd_logic 0 dc 0 pwl(0 0 {t_ramp} {vdd_logic} {t_down} {vdd_logic} {t_down + t_ramp} 0)

* bench drivers have supplies of their own, so the ip's currents are measured alone
vdrive drive 0 dc 0 pwl(0 0 {t_ramp} {vdd_logic} {t_down} {vdd_logic} {t_down + t_ramp} 0)
vdrive_cal drive_cal 0 dc 0 pwl(0 0 {t_ramp} {vdd_logic} {t_down} {vdd_logic} {t_down + t_ramp} 0)
vgenerator generator 0 dc 0 pwl(0 0 {t_ramp} {vdd} {t_down} {vdd} {t_down + t_ramp} 0)
vreceiver receiver 0 dc 0 pwl(0 0 {t_ramp} {vdd} {t_down} {vdd} {t_down + t_ramp} 0)

* iref arrives as late and leaves as early as the port rule allows, when vcc passes 1.5 V
.param t_iref_on={t_ramp*1.5/vdd} t_iref_off={t_down + t_ramp*(1 - 1.5/vdd)}
iiref generator iref_source dc 0 pwl(0 0 {t_iref_on} 0 {t_iref_on + 0.2n} 100u {t_iref_off} 100u {t_iref_off + 0.2n} 0)
riref generator iref_source 1meg
viref iref_source iref 0

* 2 x 50 ohm source, 400 mVpp differential emf, so 200 mVpp into the matched input
vlo_p lo_source_p 0 dc 0 sin(0 0.1 {fin})
vlo_n lo_source_n 0 dc 0 sin(0 -0.1 {fin})
rlo_p lo_source_p lo_in_p 50
rlo_n lo_source_n lo_in_n 50

* receiver's switching quads on the ip outputs
xquad_i receiver 0 i_p i_n quad_load
xquad_q receiver 0 q_p q_n quad_load

* the controller's input buffer loads cmp_out
xcmp_seen cmp_seen cmp_out drive_cal 0 sg13g2_buf_1
ccmp_seen cmp_seen 0 2f
