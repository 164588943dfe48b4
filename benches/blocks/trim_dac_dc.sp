* trim_dac dc sweep of all 64 codes into the divider's mirror diodes
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/trim_dac.spice
.include $ROOT/cells/divider.spice

.param vdd=2.5 vdd_logic=1.2
.option method=gear reltol=1e-4

vcc vcc 0 {vdd}
vdl vdl 0 {vdd_logic}
ibd vcc ibd 50u

* code bits from the swept code value, through standard cells
vcode code 0 0
bb0 b0 0 v=v(vdl)*(floor(v(code)+0.5) - 2*floor((floor(v(code)+0.5))/2))
bb1 b1 0 v=v(vdl)*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bb2 b2 0 v=v(vdl)*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bb3 b3 0 v=v(vdl)*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bb4 b4 0 v=v(vdl)*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bb5 b5 0 v=v(vdl)*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
xbf0 c0 b0 vdl 0 sg13g2_buf_1
xbf1 c1 b1 vdl 0 sg13g2_buf_1
xbf2 c2 b2 vdl 0 sg13g2_buf_1
xbf3 c3 b3 vdl 0 sg13g2_buf_1
xbf4 c4 b4 vdl 0 sg13g2_buf_1
xbf5 c5 b5 vdl 0 sg13g2_buf_1

xdac vcc 0 vdl ibd c0 c1 c2 c3 c4 c5 da db trim_dac
vma da ta 0
vmb db tb 0
xdiv vcc 0 0 0 ta tb i_p i_n q_p q_n divider

* each bit source's own drain current, against which its steering is judged
.save all @n.xdac.xms0.nsg13_hv_pmos[ids] @n.xdac.xms1.nsg13_hv_pmos[ids] @n.xdac.xms2.nsg13_hv_pmos[ids] @n.xdac.xms3.nsg13_hv_pmos[ids] @n.xdac.xms4.nsg13_hv_pmos[ids] @n.xdac.xms5.nsg13_hv_pmos[ids]
.dc vcode 0 63 1

.control
run
let ia = 1e6*i(vma)
let ib = 1e6*i(vmb)
let itail_a_code0_ua = ia[0]
let itail_b_code0_ua = ib[0]
let itail_a_code32_ua = ia[32]
let itail_b_code32_ua = ib[32]
let itail_a_code63_ua = ia[63]
let itail_b_code63_ua = ib[63]
let sum = ia + ib
let sum_min_ua = vecmin(sum)
let sum_max_ua = vecmax(sum)

* steps of itail_a between adjacent codes, which rise with the code
let step = ia[1,63] - ia[0,62]
let lsb_ua = (ia[63] - ia[0])/63
let step_min_ua = vecmin(step)
let step_max_ua = vecmax(step)
let dnl_max_lsb = vecmax(abs(step/lsb_ua - 1))
let carry_15_16_lsb = step[15]/lsb_ua
let carry_31_32_lsb = step[31]/lsb_ua
let carry_47_48_lsb = step[47]/lsb_ua
let sum_spread_pct = 100*(sum_max_ua - sum_min_ua)/mean(sum)

* current each bit moves into itail_a, against the bit source's own drain current at that code, so that a loss
* common to every bit (leaking switches, a starved cascode) fails it as well as one of a single bit
let steer = vector(6)
let isrc0 = @n.xdac.xms0.nsg13_hv_pmos[ids]
let steer[0] = (ia[1] - ia[0])/(1e6*abs(isrc0[1]))
let isrc1 = @n.xdac.xms1.nsg13_hv_pmos[ids]
let steer[1] = (ia[2] - ia[0])/(1e6*abs(isrc1[2]))
let isrc2 = @n.xdac.xms2.nsg13_hv_pmos[ids]
let steer[2] = (ia[4] - ia[0])/(1e6*abs(isrc2[4]))
let isrc3 = @n.xdac.xms3.nsg13_hv_pmos[ids]
let steer[3] = (ia[8] - ia[0])/(1e6*abs(isrc3[8]))
let isrc4 = @n.xdac.xms4.nsg13_hv_pmos[ids]
let steer[4] = (ia[16] - ia[0])/(1e6*abs(isrc4[16]))
let isrc5 = @n.xdac.xms5.nsg13_hv_pmos[ids]
let steer[5] = (ia[32] - ia[0])/(1e6*abs(isrc5[32]))
let steer_min_pct = 100*vecmin(steer)

* mirror diode node range, the DAC's output compliance
let node_min_v = min(vecmin(v(ta)), vecmin(v(tb)))
let node_max_v = max(vecmax(v(ta)), vecmax(v(tb)))

* headroom of bit 5's source and cascode, the widest of each
let vsd_source_min_v = vecmin(v(vcc) - v(xdac.s5))
let vsd_cascode_min_v = vecmin(v(xdac.s5) - v(xdac.c5))

print itail_a_code0_ua itail_b_code0_ua itail_a_code32_ua itail_b_code32_ua itail_a_code63_ua itail_b_code63_ua
print sum_min_ua sum_max_ua sum_spread_pct lsb_ua step_min_ua step_max_ua dnl_max_lsb steer_min_pct
print carry_15_16_lsb carry_31_32_lsb carry_47_48_lsb node_min_v node_max_v vsd_source_min_v vsd_cascode_min_v
.endc
.end
