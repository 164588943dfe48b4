* trim_dac settling after code steps across the major carry and over the full scale
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/trim_dac.spice

.param vdd=2.5 vdd_logic=1.2
.param edge=50p
.option method=gear reltol=1e-4

vcc vcc 0 {vdd}
vdl vdl 0 {vdd_logic}
ibd vcc ibd 50u

* codes 31, 32, 31, 0, 63 and 0, stepped at 5, 25, 45, 65 and 85 ns
.param hi={vdd_logic}
vb5 b5 0 pwl(0 0 5n 0 {5n+edge} {hi} 25n {hi} {25n+edge} 0 65n 0 {65n+edge} {hi} 85n {hi} {85n+edge} 0)
vlow low 0 pwl(0 {hi} 5n {hi} {5n+edge} 0 25n 0 {25n+edge} {hi} 45n {hi} {45n+edge} 0 65n 0 {65n+edge} {hi} 85n {hi} {85n+edge} 0)
xbf0 c0 low vdl 0 sg13g2_buf_1
xbf1 c1 low vdl 0 sg13g2_buf_1
xbf2 c2 low vdl 0 sg13g2_buf_1
xbf3 c3 low vdl 0 sg13g2_buf_1
xbf4 c4 low vdl 0 sg13g2_buf_1
xbf5 c5 b5 vdl 0 sg13g2_buf_1

xdac vcc 0 vdl ibd c0 c1 c2 c3 c4 c5 da db trim_dac

* the divider's tail mirrors without the ring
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

.tran 5p 105n 0 20p
.save i(vma) i(vmb) v(c0) v(c5)

.control
run
let diff = 1e6*(i(vma) - i(vmb))
meas tran at32 avg diff from=20n to=25n
meas tran at31 avg diff from=40n to=45n
meas tran at0 avg diff from=60n to=65n
meas tran at63 avg diff from=80n to=85n
let diff_lsb_ua = (at63 - at0)/63
let band = 0.25*diff_lsb_ua

* settling of each step into a quarter of an LSB, from the code edge
let err = abs(diff - at32) - band
meas tran up_out when err=0 cross=last from=5n to=25n
let err = abs(diff - at31) - band
meas tran down_out when err=0 cross=last from=25n to=45n
let err = abs(diff - at0) - band
meas tran zero_out when err=0 cross=last from=45n to=65n
let err = abs(diff - at63) - band
meas tran full_out when err=0 cross=last from=65n to=85n
meas tran back0 avg diff from=100n to=105n
let err = abs(diff - back0) - band
meas tran back_out when err=0 cross=last from=85n to=105n

let settle_31_32_ns = 1e9*(up_out - 5n)
let settle_32_31_ns = 1e9*(down_out - 25n)
let settle_31_0_ns = 1e9*(zero_out - 45n)
let settle_0_63_ns = 1e9*(full_out - 65n)
let settle_63_0_ns = 1e9*(back_out - 85n)
let settle_max_ns = settle_31_32_ns
let settle_max_ns = (settle_max_ns + settle_32_31_ns + abs(settle_max_ns - settle_32_31_ns))/2
let settle_max_ns = (settle_max_ns + settle_31_0_ns + abs(settle_max_ns - settle_31_0_ns))/2
let settle_max_ns = (settle_max_ns + settle_0_63_ns + abs(settle_max_ns - settle_0_63_ns))/2
let settle_max_ns = (settle_max_ns + settle_63_0_ns + abs(settle_max_ns - settle_63_0_ns))/2
let carry_lsb = (at32 - at31)/diff_lsb_ua
print diff_lsb_ua carry_lsb settle_31_32_ns settle_32_31_ns settle_31_0_ns settle_0_63_ns settle_63_0_ns settle_max_ns
.endc
.end
