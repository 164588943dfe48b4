strongarm input-referred noise, estimate from the integration phase
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/cells/strongarm.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=2.5 vdd_logic=1.2
.param cm=0.87
.option sparse

vvdd_cal vdd_cal 0 {vdd_logic}
vinp inp 0 dc {cm} ac 1
vinn inn 0 dc {cm}

* one clock edge on the cell, to time the integration phase
vclk clk_src 0 pwl(0 0 2n 0 2.03n {vdd_logic})
xbuf_clk clk clk_src vdd_cal 0 sg13g2_buf_1
xsa vdd_cal 0 inp inn clk out strongarm

* input stage of the cell at the start of evaluation, drains held near vdd_cal
xm_tail tail vdd_cal 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xm_in_p drain_p inp tail 0 sg13_lv_nmos w=12u l=0.5u ng=6 as=2.32p ad=1.74p ps=18.3u pd=13.7u
xm_in_n drain_n inn tail 0 sg13_lv_nmos w=12u l=0.5u ng=6 as=2.32p ad=1.74p ps=18.3u pd=13.7u
rload_p vdd_cal drain_p 100 noisy=0
rload_n vdd_cal drain_n 100 noisy=0

.tran 1p 4n

.control
run
let half = v(vdd_cal)[0]/2
let drop = v(vdd_cal)[0] - 0.4
meas tran t_integrate trig v(clk) val=$&half rise=1 targ v(xsa.drain_p) val=$&drop fall=1
let fstop = 1/(2*t_integrate)
let t_integrate_ps = 1e12*t_integrate
let bandwidth_ghz = 1e-9*fstop
noise v(drain_p, drain_n) vinp dec 20 1e6 $&fstop
let noise_uv_rms = 1e6*noise2.inoise_total
setplot tran1
let noise_uv_rms = noise2.noise_uv_rms
print t_integrate_ps bandwidth_ghz noise_uv_rms
.endc
.end
