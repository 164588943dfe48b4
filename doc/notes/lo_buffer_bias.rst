Input bias settling and swing
=============================

The first buffer biased its bases from an 8 kohm string with 1 pF coupling capacitors. The bases settled
with a time constant near 8 ns, and during the supply ramp the pair saw up to 2.5 V collector to emitter
while its bases lagged vcc. The string now carries 150 uA through 2.67 kohm, the coupling capacitors are
0.35 pF and the base resistors 1 kohm, so the bases follow vcc within about 1 ns.

At the fast corner the first 170 ohm loads at 2.5 mA gave 0.52 Vpp differential at the divider's tail bases
at 11 GHz. After the divider's isolation resistors were lowered for the coupling high-pass, 290 ohm at 3 mA
gave 572 mVpp at 11.65 GHz. The loads are now 300 ohm at 3.3 mA, which gives 605 mVpp there
(lo_buffer_swing.sp, fast, schematic).
