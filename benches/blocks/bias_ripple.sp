bias start-up and output current under supply ripple

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/cells/bias.spice

.param vdd=2.5 vdd_logic=1.2
.param tramp=2n ripple=50m
.csparam t_iref={1.5*tramp/vdd}
.option method=gear reltol=1e-4 warn=1

* supply ramp, then 50 mVpp 100 MHz square ripple with 100 ps edges from 40 ns
vramp ramp 0 pwl(0 0 {tramp} {vdd})
vrip vcc ramp pulse({-ripple/2} {ripple/2} 40n 100p 100p 4.9n 10n)

* iref arrives as vcc passes 1.5 V
iiref vcc iref pwl(0 0 {1.5*tramp/vdd} 0 {1.5*tramp/vdd+0.2n} 100u)
x1 vcc 0 iref ib_lo ib_dac ib_iqi ib_iqq ib_det bias

* block inputs: degenerated diode-connected npn13G2, pins from about 0.9 V to 1.55 V
vp_lo ib_lo in_lo 0
xq_lo in_lo in_lo e_lo 0 npn13G2 Nx=1
xr_lo e_lo 0 0 rppd w=1u l=7.5u b=0
vp_dac ib_dac in_dac 0
xq_dac in_dac in_dac e_dac 0 npn13G2 Nx=1
xr_dac e_dac 0 0 rppd w=1u l=23u b=0
vp_iqi ib_iqi in_iqi 0
xq_iqi in_iqi in_iqi e_iqi 0 npn13G2 Nx=1
xr_iqi e_iqi 0 0 rppd w=1u l=46u b=0
vp_iqq ib_iqq in_iqq 0
xq_iqq in_iqq in_iqq e_iqq 0 npn13G2 Nx=1
xr_iqq e_iqq 0 0 rppd w=1u l=46u b=0
vp_det ib_det in_det 0
xq_det in_det in_det e_det 0 npn13G2 Nx=1
xr_det e_det 0 0 rppd w=1u l=50u b=0

.save v(vcc) v(iref) v(x1.ref_e1) v(x1.ref_e2) v(x1.sink) v(x1.sink_e) v(x1.gate) v(x1.gate_cas)
.save i(vp_lo) i(vp_dac) i(vp_iqi) i(vp_iqq) i(vp_det) v(in_det) v(e_det)

.control
tran 2p 100n 0 5p uic

* start-up: time from iref to the last entry of each output into 50 uA +-3 %, and the peak on the way
let band = abs(i(vp_iqi)/50e-6 - 1) gt 0.03
let early = time lt 40e-9
let t_out = vecmax(band*early*time) - t_iref
let band = abs(i(vp_det)/50e-6 - 1) gt 0.03
let t_out = max(t_out, vecmax(band*early*time) - t_iref)
let band = abs(i(vp_lo)/50e-6 - 1) gt 0.03
let t_out = max(t_out, vecmax(band*early*time) - t_iref)
let i_peak = vecmax(early*i(vp_iqi))

* npn13G2 Vce over the whole run
let vce_max = max(vecmax(v(iref)-v(x1.ref_e1)), vecmax(v(x1.sink)-v(x1.sink_e)))
let vce_load = vecmax(v(in_det)-v(e_det))

* ripple: peak-to-peak, settled step and 100 MHz component over the last five periods
let w = (time ge 50e-9)
let wn = mean(w)
let arg = 2*pi*100e6*time
let iq = i(vp_iqi)
let i_mean = mean(w*iq)/wn
let ripple_pp = vecmax(w*iq + (1-w)*i_mean) - vecmin(w*iq + (1-w)*i_mean)
let hi_w = (time ge 94e-9) & (time le 95e-9)
let lo_w = (time ge 99e-9) & (time le 100e-9)
let i_hi = mean(hi_w*iq)/mean(hi_w)
let i_lo = mean(lo_w*iq)/mean(lo_w)
let step_settled = i_hi - i_lo
let c1 = 2*mean(w*iq*cos(arg))/wn
let s1 = 2*mean(w*iq*sin(arg))/wn
let ripple_100m = sqrt(c1^2 + s1^2)
let i_mean_det = mean(w*i(vp_det))/wn
let i_mean_lo = mean(w*i(vp_lo))/wn
let ripple_pp_det = vecmax(w*i(vp_det) + (1-w)*i_mean_det) - vecmin(w*i(vp_det) + (1-w)*i_mean_det)
let ripple_pp_lo = vecmax(w*i(vp_lo) + (1-w)*i_mean_lo) - vecmin(w*i(vp_lo) + (1-w)*i_mean_lo)
echo "t_settle_after_iref = $&t_out"
echo "i_iqi_peak_startup = $&i_peak"
echo "vce_max = $&vce_max"
echo "vce_load_max = $&vce_load"
echo "i_iqi_mean = $&i_mean"
echo "ripple_pp_iqi = $&ripple_pp"
echo "ripple_pp_det = $&ripple_pp_det"
echo "ripple_pp_lo = $&ripple_pp_lo"
echo "ripple_step_iqi = $&step_settled"
echo "ripple_100mhz_amp_iqi = $&ripple_100m"
.endc

.end
