* divider injection coupling, common-mode high-pass from the tail-base inputs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/cells/divider.spice

.param vdd=2.5 vdd_logic=1.2

* inputs at the lo_buffer's output common mode through its 300 ohm loads, driven together as supply ripple drives them
vcc vcc 0 {vdd}
vcm cm 0 dc {vdd-0.44} ac 1
rsp cm inj_p 300
rsn cm inj_n 300

* tail references at mid code, from high-impedance sources like the DAC's
iia vcc ta 250u
iib vcc tb 250u

xdiv vcc 0 inj_p inj_n ta tb i_p i_n q_p q_n divider

.control
op
ac dec 20 10e6 20e9
let h = mag(v(xdiv.ba))
meas ac h100 find h at=100e6
meas ac hband find h at=5e9
let hn = h100/hband
let tau_ns = 1e9*hn/(2*pi*100e6*sqrt(1 - hn^2))
let tail = 1000*mag(i(vcc))
meas ac tail_ma_per_v find tail at=100e6
print hn tau_ns
.endc
.end
