bias start-up with filter capacitors to vcc
===========================================

Every block turns its tails and sinks on from its bias input, so until the bias block delivers
its currents the collectors of the blocks' npn13G2 rise with vcc. A block's npn13G2 with no
current and vcc near its top can see well over 1.5 V Vce.

The first version of the bias block had 20 um by 0.5 um hv pmos mirror devices and 150 fF
cap_cmim filters from both gate lines to vcc. Capacitance from the gate lines to vcc couples
the supply ramp into the gates faster than the 50 uA reference can pull them down. On a 20 ns
ramp the outputs reached 97 % only 20 ns after iref arrived, and the sink npn13G2 of the
reference branch reached 1.41 V Vce meanwhile (bias_ripple.sp, typical corner, schematic).

The filter capacitors were removed and the mirror devices reduced to 10 um by 0.45 um, which
halves the gate capacitance. On a 20 ns ramp the largest Vce of iq_buffer fell to 1.34 V at
the slow corner (iq_buffer_startup.sp, schematic). The output resistance fell from 7.5 to
23 Mohm to 2.7 to 8.4 Mohm, which is still ample.
