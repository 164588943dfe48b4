* sorrel-quad trim: phase at codes 0, 1, 31, 32, 62 and 63 at 11 GHz, and a DC sweep of every code
.param vdd=2.5 vdd_logic=1.2 fin=11e9 ripple=0 t_ramp=40n t_down=1
.param first=68n dwell=10n edge=100p
.param t1={first + dwell} t2={first + 2*dwell} t3={first + 3*dwell} t4={first + 4*dwell} t5={first + 5*dwell}
.csparam fin_hz = {fin}
.csparam dwell_s = {dwell}
.csparam first_s = {first}
.csparam logic_v = {vdd_logic}
.csparam supply_v = {vdd}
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

* code sequence 0, 1, 31, 32, 62, 63, one dwell each after the first
.param high={vdd_logic}
vbit0 bit0 0 dc 0 pwl(0 0 {t1} 0 {t1+edge} {high} {t3} {high} {t3+edge} 0 {t5} 0 {t5+edge} {high})
vbit1 bit1 0 dc 0 pwl(0 0 {t2} 0 {t2+edge} {high} {t3} {high} {t3+edge} 0 {t4} 0 {t4+edge} {high})
vbit2 bit2 0 dc 0 pwl(0 0 {t2} 0 {t2+edge} {high} {t3} {high} {t3+edge} 0 {t4} 0 {t4+edge} {high})
vbit3 bit3 0 dc 0 pwl(0 0 {t2} 0 {t2+edge} {high} {t3} {high} {t3+edge} 0 {t4} 0 {t4+edge} {high})
vbit4 bit4 0 dc 0 pwl(0 0 {t2} 0 {t2+edge} {high} {t3} {high} {t3+edge} 0 {t4} 0 {t4+edge} {high})
vbit5 bit5 0 dc 0 pwl(0 0 {t3} 0 {t3+edge} {high})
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

.option method=trap reltol=1e-4
.save v(i_p) v(i_n) v(q_p) v(q_n) v(vcc) v(xdut.xdiv.sa) v(xdut.xdiv.sb)
.save v(xdut.ri_p) v(xdut.ri_n) v(xdut.rq_p) v(xdut.rq_n)

.control
set filetype=binary
* dc sweep of every code with the supplies held up: difference of the two tail currents across their degeneration
alter vvcc dc = $&supply_v
alter vvcc_cal dc = $&supply_v
alter vgenerator dc = $&supply_v
alter vreceiver dc = $&supply_v
alter vvdd_cal dc = $&logic_v
alter vvdd_logic dc = $&logic_v
alter vdrive dc = $&logic_v
alter vdrive_cal dc = $&logic_v
alter iiref dc = 100u
echo "# code tail difference (V)" > dac_sweep.txt
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  setplot const
  let level0 = ($code - 2 * floor($code / 2)) * logic_v
  let level1 = (floor($code / 2) - 2 * floor($code / 4)) * logic_v
  let level2 = (floor($code / 4) - 2 * floor($code / 8)) * logic_v
  let level3 = (floor($code / 8) - 2 * floor($code / 16)) * logic_v
  let level4 = (floor($code / 16) - 2 * floor($code / 32)) * logic_v
  let level5 = (floor($code / 32) - 2 * floor($code / 64)) * logic_v
  alter vbit0 dc = $&level0
  alter vbit1 dc = $&level1
  alter vbit2 dc = $&level2
  alter vbit3 dc = $&level3
  alter vbit4 dc = $&level4
  alter vbit5 dc = $&level5
  op
  let difference = v(xdut.xdiv.sa) - v(xdut.xdiv.sb)
  echo "$code $&difference" >> dac_sweep.txt
  destroy
end

* the transient starts from the ramp's zero, so every source returns to 0 V for its operating point
alter vvcc dc = 0
alter vvcc_cal dc = 0
alter vgenerator dc = 0
alter vreceiver dc = 0
alter vvdd_cal dc = 0
alter vvdd_logic dc = 0
alter vdrive dc = 0
alter vdrive_cal dc = 0
alter iiref dc = 0
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 0
alter vbit3 dc = 0
alter vbit4 dc = 0
alter vbit5 dc = 0
tran 1p 128n 0 2p
let fin = time * 0 + fin_hz
let dwell = time * 0 + dwell_s
let first_code_at = time * 0 + first_s
write waves.raw all fin dwell first_code_at
.endc
.end
