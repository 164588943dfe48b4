bias and iq_buffer on a 2 ns supply ramp
========================================

The sign-off testbenches ramp vcc from 0 V to full in 2 ns, and iref arrives as vcc passes
1.5 V. With no capacitance on its gate lines other than that of the devices, the bias block
held its outputs off for about 3 ns after iref arrived. The gate-source capacitance of the
output pmos ties both gate lines to vcc, and the 50 uA reference cannot pull them down
against a 1.25 V/ns ramp. Meanwhile the limiter tail of iq_buffer reached 1.85 V Vce and the
follower sinks 1.79 V at the fast corner, and the limiter tail 1.68 V at the slow corner
(iq_buffer_startup.sp, schematic).

A cap_cmim from each gate line to vss now holds the gates back in proportion to the ramp, so
the outputs come up with vcc. The size is a balance. With 54 fF the limiter tail still reached
1.56 V at slow. With 96 fF the bias overshoots on the ramp, the limiter tail current pulls the
limiter collectors down, and the follower Vce reached 1.51 V. A capacitor-driven nmos that
pulls the gate lines down during the ramp was tried instead and left 1.55 V to 1.75 V.

The final design uses 84 fF on each gate line, and the limiter loads of iq_buffer were reduced
from 300 ohm to 250 ohm to widen the window. The largest Vce in iq_buffer_startup.sp is 1.38 V
(tt), 1.41 V (slow) and 1.43 V (fast) on a 2 ns ramp, and at most 1.44 V on 5, 10 and 20 ns
ramps. The capacitors cost supply rejection. Under 50 mVpp of 100 MHz square ripple the
100 MHz component of each output current rose from 0.53 uA to 2.5 uA at tt (bias_ripple.sp,
schematic). They can be removed if the supply ramp takes 20 ns or more.

The capacitors were later removed, because their supply ripple gave -29 dBc LO spurs in the whole
circuit, and the supplies now ramp over at least 40 ns (see the notes on supply ripple and the supply
ramp).
