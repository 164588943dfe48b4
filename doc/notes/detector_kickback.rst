Comparator kickback on the detector outputs
===========================================

With 45 fF at s and d, the strongarm pulled s down by 0.2 V at each evaluating edge and pushed it up by 0.42 V at each reset edge. At the fast corner s then peaked at 1.45 V against a common mode of 1.03 V, above the 1.32 V that an sg13_lv gate may see to its bulk (sumdiff_detector_phase with the strongarm as load, schematic). At reset the tail node of the input pair rises by about 0.6 V as the precharged drains feed it, and the gates follow through their gate-source capacitance.

The capacitors at s and d are now 200 fF, and the filter and divider resistors were halved (2k, 2k and 6.5k) so that the output time constant stays near 0.5 ns. The peak at s is now 1.18 V at fast. The lower divider resistance raises the bleed of each hold node to 140 uA, so the commutator base ladder was cut from 100 uA to about 50 uA to hold the detector near 1.5 mA.
