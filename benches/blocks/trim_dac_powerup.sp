* trim_dac output currents after a 40 ns supply ramp, ib from the bias block
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/trim_dac.spice

.param vdd=2.5 vdd_logic=1.2 code=0
.param tramp=40n ton={tramp*1.5/vdd} tstop=120n
.csparam supply_v = {vdd}
.option method=gear reltol=1e-4

* supplies as in the whole-circuit fixture, iref on once vcc passes 1.5 V
vcc vcc 0 pwl(0 0 {tramp} {vdd})
vdl vdl 0 pwl(0 0 {tramp} {vdd_logic})
vgen gen 0 pwl(0 0 {tramp} {vdd})
iiref gen iref pwl(0 0 {ton} 0 {ton+0.2n} 100u)
riref gen iref 1meg

xbias vcc 0 iref ib_lo ib_dac ib_iqi ib_iqq ib_det bias

* loads of the other bias outputs, degenerated npn13G2 diodes
xq_lo ib_lo ib_lo e_lo 0 npn13G2 Nx=1
xr_lo e_lo 0 0 rppd w=1u l=7.5u b=0
xq_iqi ib_iqi ib_iqi e_iqi 0 npn13G2 Nx=1
xr_iqi e_iqi 0 0 rppd w=1u l=46u b=0
xq_iqq ib_iqq ib_iqq e_iqq 0 npn13G2 Nx=1
xr_iqq e_iqq 0 0 rppd w=1u l=46u b=0
xq_det ib_det ib_det e_det 0 npn13G2 Nx=1
xr_det e_det 0 0 rppd w=1u l=50u b=0

* code bits through standard cells
vb0 b0 0 pwl(0 0 {tramp} {vdd_logic*(floor(code/1)-2*floor(code/2))})
vb1 b1 0 pwl(0 0 {tramp} {vdd_logic*(floor(code/2)-2*floor(code/4))})
vb2 b2 0 pwl(0 0 {tramp} {vdd_logic*(floor(code/4)-2*floor(code/8))})
vb3 b3 0 pwl(0 0 {tramp} {vdd_logic*(floor(code/8)-2*floor(code/16))})
vb4 b4 0 pwl(0 0 {tramp} {vdd_logic*(floor(code/16)-2*floor(code/32))})
vb5 b5 0 pwl(0 0 {tramp} {vdd_logic*(floor(code/32)-2*floor(code/64))})
xbf0 c0 b0 vdl 0 sg13g2_buf_1
xbf1 c1 b1 vdl 0 sg13g2_buf_1
xbf2 c2 b2 vdl 0 sg13g2_buf_1
xbf3 c3 b3 vdl 0 sg13g2_buf_1
xbf4 c4 b4 vdl 0 sg13g2_buf_1
xbf5 c5 b5 vdl 0 sg13g2_buf_1

xdac vcc 0 vdl ib_dac c0 c1 c2 c3 c4 c5 da db trim_dac

* the divider's tail mirrors without the ring, so that the outputs sit where they do in the divider
.subckt tail_mirror in vcc vss
xqd in in de vss npn13G2 Nx=1
xrd de dc vss rppd w=1u l=2.192u b=0
xrdc dc vss vss rppd w=1u l=2.192u b=0
xcdc dc vss cap_cmim w=51.6u l=51.6u
xri in base vss rppd w=1u l=2.038u b=0
xq vcc base te vss npn13G2 Nx=8
xre te sc vss rppd w=4u l=0.962u b=0
xrec sc vss vss rppd w=8u l=2.192u b=0
xce sc vss cap_cmim w=36.5u l=36.5u
.ends tail_mirror
vma da ta 0
vmb db tb 0
xma ta vcc 0 tail_mirror
xmb tb vcc 0 tail_mirror

.tran 20p {tstop} 0 50p
.save v(vcc) i(vma) i(vmb) v(ta) v(tb) v(xdac.vp) v(xdac.vc) v(xdac.vp_boost) v(xdac.vc_kick)
.save @n.xdac.xmkpd.nsg13_hv_nmos[ids] @n.xdac.xmkcd.nsg13_hv_nmos[ids]

.control
run
let ia = 1e6*i(vma)
let ib = 1e6*i(vmb)
let sum = ia + ib
let diff = ib - ia
let vcc_90 = 0.9*supply_v
meas tran vcc_up when v(vcc)=vcc_90 rise=1
meas tran sum_final avg sum from=110n to=120n
meas tran diff_final avg diff from=110n to=120n

* last time that either figure lies outside its band: 1 % of the sum, a quarter of an LSB of the difference
let lsb = sum_final/159
let sum_err = abs(sum - sum_final) - 0.01*sum_final
let diff_err = abs(diff - diff_final) - 0.25*lsb
meas tran sum_out when sum_err=0 cross=last
meas tran diff_out when diff_err=0 cross=last
* settled before the supplies reach 90 % counts as no time at all
let sum_settle_ns = 1e9*(sum_out - vcc_up)
let sum_settle_ns = (sum_settle_ns + abs(sum_settle_ns))/2
let diff_settle_ns = 1e9*(diff_out - vcc_up)
let diff_settle_ns = (diff_settle_ns + abs(diff_settle_ns))/2
let settle_ns = (sum_settle_ns + diff_settle_ns + abs(sum_settle_ns - diff_settle_ns))/2

* the kicks end, and stay off once the outputs have settled; the one on vp is timed at half its peak gate voltage
let half = supply_v/2
meas tran vp_boost_peak max v(xdac.vp_boost)
let boost_half = vp_boost_peak/2
meas tran vp_kick_end when v(xdac.vp_boost)=boost_half fall=last
meas tran vc_kick_end when v(xdac.vc_kick)=half fall=last
let vp_kick_ns = 1e9*(vp_kick_end - vcc_up)
let vc_kick_ns = 1e9*(vc_kick_end - vcc_up)
let vp_pull = @n.xdac.xmkpd.nsg13_hv_nmos[ids]
let vc_pull = @n.xdac.xmkcd.nsg13_hv_nmos[ids]
meas tran vp_pull_peak max vp_pull
meas tran vp_pull_idle avg vp_pull from=100n to=120n
meas tran vc_pull_idle avg vc_pull from=100n to=120n
let vp_pull_peak_ua = 1e6*vp_pull_peak
let kick_idle_na = 1e9*(vp_pull_idle + vc_pull_idle + abs(vp_pull_idle - vc_pull_idle))/2
print sum_final diff_final sum_settle_ns diff_settle_ns settle_ns vp_pull_peak_ua vp_kick_ns vc_kick_ns kick_idle_na
.endc
.end
