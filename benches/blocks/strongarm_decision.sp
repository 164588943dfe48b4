strongarm decision time, reset, supply current and both input polarities
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/cells/strongarm.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=2.5 vdd_logic=1.2
.param cm=0.87
.option method=gear reltol=1e-4

vvdd_cal vdd_cal 0 pwl(0 0 10n {vdd_logic})
vvdd_drive vdd_drive 0 pwl(0 0 10n {vdd_logic})

* detector output stand-in, same filter and divider as sumdiff_detector
vhold_p hold_p 0 pwl(0 0 10n {(cm-0.05/2)*21/13} 25n {(cm-0.05/2)*21/13} 25.02n {(cm+0.05/2)*21/13} 35n
+ {(cm+0.05/2)*21/13} 35.02n {(cm-0.0002/2)*21/13} 45n {(cm-0.0002/2)*21/13} 45.02n {(cm+0.0002/2)*21/13} 55n
+ {(cm+0.0002/2)*21/13} 55.02n {(cm-0.05/2)*21/13} 65n {(cm-0.05/2)*21/13} 65.02n {(cm+0.0002/2)*21/13} 75n
+ {(cm+0.0002/2)*21/13} 75.02n {(cm-0.0002/2)*21/13} 85n {(cm-0.0002/2)*21/13} 85.02n {(cm+0.001/2)*21/13} 95n
+ {(cm+0.001/2)*21/13} 95.02n {(cm-0.001/2)*21/13} 105n {(cm-0.001/2)*21/13} 105.02n {(cm+0.01/2)*21/13} 115n
+ {(cm+0.01/2)*21/13} 115.02n {(cm-0.01/2)*21/13} 125n {(cm-0.01/2)*21/13} 125.02n {(cm+0.0001/2)*21/13} 135n
+ {(cm+0.0001/2)*21/13} 135.02n {(cm-0.0001/2)*21/13} 145n {(cm-0.0001/2)*21/13} 145.02n {(cm+0.2/2)*21/13} 155n
+ {(cm+0.2/2)*21/13} 155.02n {(cm-0.2/2)*21/13} 170n {(cm-0.2/2)*21/13} 170.02n {cm*21/13} 185n {cm*21/13} 185.02n 0)
vhold_n hold_n 0 pwl(0 0 10n {(cm+0.05/2)*21/13} 25n {(cm+0.05/2)*21/13} 25.02n {(cm-0.05/2)*21/13} 35n
+ {(cm-0.05/2)*21/13} 35.02n {(cm+0.0002/2)*21/13} 45n {(cm+0.0002/2)*21/13} 45.02n {(cm-0.0002/2)*21/13} 55n
+ {(cm-0.0002/2)*21/13} 55.02n {(cm+0.05/2)*21/13} 65n {(cm+0.05/2)*21/13} 65.02n {(cm-0.0002/2)*21/13} 75n
+ {(cm-0.0002/2)*21/13} 75.02n {(cm+0.0002/2)*21/13} 85n {(cm+0.0002/2)*21/13} 85.02n {(cm-0.001/2)*21/13} 95n
+ {(cm-0.001/2)*21/13} 95.02n {(cm+0.001/2)*21/13} 105n {(cm+0.001/2)*21/13} 105.02n {(cm-0.01/2)*21/13} 115n
+ {(cm-0.01/2)*21/13} 115.02n {(cm+0.01/2)*21/13} 125n {(cm+0.01/2)*21/13} 125.02n {(cm-0.0001/2)*21/13} 135n
+ {(cm-0.0001/2)*21/13} 135.02n {(cm+0.0001/2)*21/13} 145n {(cm+0.0001/2)*21/13} 145.02n {(cm-0.2/2)*21/13} 155n
+ {(cm-0.2/2)*21/13} 155.02n {(cm+0.2/2)*21/13} 170n {(cm+0.2/2)*21/13} 170.02n {cm*21/13} 185n {cm*21/13} 185.02n 0)
xr_f1_p hold_p filt_p 0 rppd w=2u l=15.95u b=0
xr_f2_p filt_p inp 0 rppd w=2u l=15.95u b=0
xr_div_p inp 0 0 rppd w=2u l=49.9u b=0
xc_filt_p filt_p 0 cap_cmim w=6.63u l=6.63u
xc_out_p inp 0 cap_cmim w=11.3u l=11.3u
xr_f1_n hold_n filt_n 0 rppd w=2u l=15.95u b=0
xr_f2_n filt_n inn 0 rppd w=2u l=15.95u b=0
xr_div_n inn 0 0 rppd w=2u l=49.9u b=0
xc_filt_n filt_n 0 cap_cmim w=6.63u l=6.63u
xc_out_n inn 0 cap_cmim w=11.3u l=11.3u

* clock from the logic, 100 MHz, then held low
vclk clk_src 0 pwl(0 0 20n 0 20.03n {vdd_logic} 25n {vdd_logic} 25.03n 0 30n 0 30.03n {vdd_logic} 35n {vdd_logic} 35.03n
+ 0 40n 0 40.03n {vdd_logic} 45n {vdd_logic} 45.03n 0 50n 0 50.03n {vdd_logic} 55n {vdd_logic} 55.03n 0 60n 0 60.03n
+ {vdd_logic} 65n {vdd_logic} 65.03n 0 70n 0 70.03n {vdd_logic} 75n {vdd_logic} 75.03n 0 80n 0 80.03n {vdd_logic} 85n
+ {vdd_logic} 85.03n 0 90n 0 90.03n {vdd_logic} 95n {vdd_logic} 95.03n 0 100n 0 100.03n {vdd_logic} 105n {vdd_logic}
+ 105.03n 0 110n 0 110.03n {vdd_logic} 115n {vdd_logic} 115.03n 0 120n 0 120.03n {vdd_logic} 125n {vdd_logic} 125.03n 0
+ 130n 0 130.03n {vdd_logic} 135n {vdd_logic} 135.03n 0 140n 0 140.03n {vdd_logic} 145n {vdd_logic} 145.03n 0 150n 0
+ 150.03n {vdd_logic} 155n {vdd_logic} 155.03n 0 160n 0 160.03n {vdd_logic} 165n {vdd_logic} 165.03n 0)

rclk_src clk_src clk_in 50
xbuf_clk clk clk_in vdd_drive 0 sg13g2_buf_1

xsa vdd_cal 0 inp inn clk out strongarm

* controller input
xload out_load out vdd_drive 0 sg13g2_buf_1

.save v(vdd_cal) v(clk) v(out) v(inp) v(inn) i(vvdd_cal) v(xsa.latch_p) v(xsa.latch_n) v(xsa.drain_p) v(xsa.drain_n)

.tran 1p 210n 0 2p

.control
run
let half = vecmax(v(vdd_cal))/2

* clk rise to out, each cycle toggles out
meas tran o0 find v(out) at=24n
meas tran t1 trig v(clk) val=$&half td=29n rise=1 targ v(out) val=$&half td=30n cross=1
meas tran o1 find v(out) at=34n
meas tran t2 trig v(clk) val=$&half td=39n rise=1 targ v(out) val=$&half td=40n cross=1
meas tran o2 find v(out) at=44n
meas tran t3 trig v(clk) val=$&half td=49n rise=1 targ v(out) val=$&half td=50n cross=1
meas tran o3 find v(out) at=54n
meas tran t4 trig v(clk) val=$&half td=59n rise=1 targ v(out) val=$&half td=60n cross=1
meas tran o4 find v(out) at=64n
meas tran t5 trig v(clk) val=$&half td=69n rise=1 targ v(out) val=$&half td=70n cross=1
meas tran o5 find v(out) at=74n
meas tran t6 trig v(clk) val=$&half td=79n rise=1 targ v(out) val=$&half td=80n cross=1
meas tran o6 find v(out) at=84n
meas tran t7 trig v(clk) val=$&half td=89n rise=1 targ v(out) val=$&half td=90n cross=1
meas tran o7 find v(out) at=94n
meas tran t8 trig v(clk) val=$&half td=99n rise=1 targ v(out) val=$&half td=100n cross=1
meas tran o8 find v(out) at=104n
meas tran t9 trig v(clk) val=$&half td=109n rise=1 targ v(out) val=$&half td=110n cross=1
meas tran o9 find v(out) at=114n
meas tran t10 trig v(clk) val=$&half td=119n rise=1 targ v(out) val=$&half td=120n cross=1
meas tran o10 find v(out) at=124n
meas tran t11 trig v(clk) val=$&half td=129n rise=1 targ v(out) val=$&half td=130n cross=1
meas tran o11 find v(out) at=134n
meas tran t12 trig v(clk) val=$&half td=139n rise=1 targ v(out) val=$&half td=140n cross=1
meas tran o12 find v(out) at=144n
meas tran t13 trig v(clk) val=$&half td=149n rise=1 targ v(out) val=$&half td=150n cross=1
meas tran o13 find v(out) at=154n
meas tran t14 trig v(clk) val=$&half td=159n rise=1 targ v(out) val=$&half td=160n cross=1
meas tran o14 find v(out) at=164n

let wrong_decisions = 0
let wrong_decisions = wrong_decisions + (o0 gt half)
let wrong_decisions = wrong_decisions + (o1 lt half)
let wrong_decisions = wrong_decisions + (o2 gt half)
let wrong_decisions = wrong_decisions + (o3 lt half)
let wrong_decisions = wrong_decisions + (o4 gt half)
let wrong_decisions = wrong_decisions + (o5 lt half)
let wrong_decisions = wrong_decisions + (o6 gt half)
let wrong_decisions = wrong_decisions + (o7 lt half)
let wrong_decisions = wrong_decisions + (o8 gt half)
let wrong_decisions = wrong_decisions + (o9 lt half)
let wrong_decisions = wrong_decisions + (o10 gt half)
let wrong_decisions = wrong_decisions + (o11 lt half)
let wrong_decisions = wrong_decisions + (o12 gt half)
let wrong_decisions = wrong_decisions + (o13 lt half)
let wrong_decisions = wrong_decisions + (o14 gt half)
let t_02mv = t2
let t_02mv = (t_02mv + t3 + abs(t_02mv - t3))/2
let t_02mv = (t_02mv + t5 + abs(t_02mv - t5))/2
let t_02mv = (t_02mv + t6 + abs(t_02mv - t6))/2
let t_01mv = t11
let t_01mv = (t_01mv + t12 + abs(t_01mv - t12))/2
let t_1mv = t7
let t_1mv = (t_1mv + t8 + abs(t_1mv - t8))/2
let t_10mv = t9
let t_10mv = (t_10mv + t10 + abs(t_10mv - t10))/2
let t_large = t1
let t_large = (t_large + t4 + abs(t_large - t4))/2
let t_large = (t_large + t13 + abs(t_large - t13))/2
let t_large = (t_large + t14 + abs(t_large - t14))/2
let t_02mv_ns = t_02mv*1e9
let t_01mv_ns = t_01mv*1e9
let t_1mv_ns = t_1mv*1e9
let t_10mv_ns = t_10mv*1e9
let t_large_ns = t_large*1e9

* reset: every internal node back near vdd_cal 1 ns after clk falls
meas tran reset_min min v(xsa.latch_p) from=106n to=110n
meas tran reset_min_n min v(xsa.latch_n) from=106n to=110n
meas tran reset_min_dp min v(xsa.drain_p) from=106n to=110n
meas tran reset_min_dn min v(xsa.drain_n) from=106n to=110n
let reset_low = (reset_min + reset_min_n - abs(reset_min - reset_min_n))/2
let reset_low = (reset_low + reset_min_dp - abs(reset_low - reset_min_dp))/2
let reset_low = (reset_low + reset_min_dn - abs(reset_low - reset_min_dn))/2
let reset_frac = reset_low/(2*half)

meas tran i_clocked avg i(vvdd_cal) from=20n to=170n
meas tran i_idle_cm avg i(vvdd_cal) from=175n to=185n
meas tran i_idle_off avg i(vvdd_cal) from=195n to=210n
let avg_current_ua = -1e6*i_clocked
let idle_cm_na = -1e9*i_idle_cm
let idle_off_na = -1e9*i_idle_off

print wrong_decisions t_02mv_ns t_01mv_ns t_1mv_ns t_10mv_ns t_large_ns
print reset_frac avg_current_ua idle_cm_na idle_off_na
.endc
.end
