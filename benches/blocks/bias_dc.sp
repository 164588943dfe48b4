bias output currents against supply and output voltage

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/cells/bias.spice

.param vdd=2.5 vdd_logic=1.2
.option method=gear reltol=1e-4 warn=1

* The sweeps are slow transient ramps. DC sweeps at the slow corner need gmin stepping, and its
* first Newton steps overflow the rppd model. The ramps take 5 us so that the gate capacitors carry
* under 0.1 % of the output current.
vcc vcc 0 dc {vdd} pwl(0 0 10n 1.5 5010n 2.625)
iiref vcc iref dc 100u pwl(0 0 10n 100u)
x1 vcc 0 iref ib_lo ib_dac ib_iqi ib_iqq ib_det bias

* block inputs: degenerated diode-connected npn13G2, pins from about 0.8 V to 1.55 V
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

* copies at both supply ends with one output swept over the allowed pin range
vcc2 vcc2 0 dc 2.375 pwl(0 0 10n 2.375)
iiref2 vcc2 iref2 dc 100u pwl(0 0 10n 100u)
x2 vcc2 0 iref2 o2_lo o2_dac o2_iqi o2_iqq o2_det bias
vcc3 vcc3 0 dc 2.625 pwl(0 0 10n 2.625)
iiref3 vcc3 iref3 dc 100u pwl(0 0 10n 100u)
x3 vcc3 0 iref3 o3_lo o3_dac o3_iqi o3_iqq o3_det bias
vo2_lo o2_lo 0 1.0
vo2_dac o2_dac 0 1.0
vo2_iqi o2_iqi 0 1.0
vo2_iqq o2_iqq 0 1.0
vo2_det o2_det 0 dc 1.0 pwl(0 0.7 50n 0.7 5010n 1.6)
vo3_lo o3_lo 0 1.0
vo3_dac o3_dac 0 1.0
vo3_iqi o3_iqi 0 1.0
vo3_iqq o3_iqq 0 1.0
vo3_det o3_det 0 dc 1.0 pwl(0 0.7 50n 0.7 5010n 1.6)

.save v(vcc) v(iref) v(x1.ref_e1) v(x1.sink) v(x1.sink_e) v(x1.top_ref) v(o2_det) v(o3_det)
.save v(ib_lo) v(ib_iqi) v(ib_det) i(vcc)
.save i(vp_lo) i(vp_dac) i(vp_iqi) i(vp_iqq) i(vp_det) i(vo2_det) i(vo3_det)

.control
op
let i_lo = i(vp_lo)
let i_dac = i(vp_dac)
let i_iqi = i(vp_iqi)
let i_iqq = i(vp_iqq)
let i_det = i(vp_det)
let v_iref = v(iref)
let v_lo = v(ib_lo)
let v_iqi = v(ib_iqi)
let v_det = v(ib_det)
let i_total = -i(vcc) - 100e-6
let vce_sink = v(x1.sink) - v(x1.sink_e)
let vds_top = v(vcc) - v(x1.top_ref)
print i_lo i_dac i_iqi i_iqq i_det v_iref v_lo v_iqi v_det i_total vce_sink vds_top

tran 1n 5010n 0 5n uic

* lowest supply that gives 97 % of the output current
meas tran t_knee when i(vp_det)=48.5u cross=1
meas tran t_knee_lo when i(vp_lo)=48.5u cross=1
let vcc_knee = 1.5 + 1.125*(t_knee - 10e-9)/5000e-9
let vcc_knee_lo = 1.5 + 1.125*(t_knee_lo - 10e-9)/5000e-9

* every output over vcc 2.375 to 2.625 V
let w = v(vcc) ge 2.375
let hi = vecmax(w*i(vp_lo))
let hi = max(hi, max(vecmax(w*i(vp_dac)), max(vecmax(w*i(vp_iqi)), max(vecmax(w*i(vp_iqq)), vecmax(w*i(vp_det))))))
let lo = vecmin(i(vp_lo) + 1-w)
let lo = min(lo, min(vecmin(i(vp_dac)+1-w), min(vecmin(i(vp_iqi)+1-w), min(vecmin(i(vp_iqq)+1-w), vecmin(i(vp_det)+1-w)))))
let err_hi = 100*(hi/50e-6 - 1)
let err_lo = 100*(lo/50e-6 - 1)
meas tran i_iqi_2375 find i(vp_iqi) when v(vcc)=2.375
meas tran i_iqi_2625 find i(vp_iqi) at=5009e-9
let slope = 1e9*(i_iqi_2625 - i_iqi_2375)/0.25
let vce_max = max(vecmax(v(iref)-v(x1.ref_e1)), vecmax(v(x1.sink)-v(x1.sink_e)))

* output resistance over pin voltages 0.7 to 1.6 V
meas tran i2_07 find i(vo2_det) at=50e-9
meas tran i2_16 find i(vo2_det) at=5009e-9
meas tran i3_07 find i(vo3_det) at=50e-9
meas tran i3_16 find i(vo3_det) at=5009e-9
let rout_2375 = 0.9/(i2_07 - i2_16)
let rout_2625 = 0.9/(i3_07 - i3_16)

echo "vcc_knee = $&vcc_knee"
echo "vcc_knee_lo = $&vcc_knee_lo"
echo "i_out_max = $&hi"
echo "i_out_min = $&lo"
echo "i_err_max_pct = $&err_hi"
echo "i_err_min_pct = $&err_lo"
echo "supply_slope_iqi_na_per_v = $&slope"
echo "vce_max = $&vce_max"
echo "rout_2375 = $&rout_2375"
echo "rout_2625 = $&rout_2625"
echo "i_det_1v6_2375 = $&i2_16"
.endc

.end
