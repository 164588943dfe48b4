Commutator base level over corners
==================================

The commutator bases were first set a fixed drop below vint (0.45 V, then 0.55 V) by a resistor ladder on a 50 to 100 uA sink. At 0.45 V the transconductors reached 1.45 V collector to emitter at the fast corner with 700 mVpp at the inputs, because the tail bias falls to 0.94 V at 85 C while vint rises to 2.55 V. At 0.55 V the commutators reached 1.55 V at the slow corner during the q_inv flip and at power-down, because the colder Vbe pushes their emitters down (sumdiff_detector_phase, schematic). A fixed drop cannot serve both ends, since the headroom to be shared moves with the supply and the tail bias together.

The ladder now runs from vint to a diode replica of the tail bias (xq_ladder), so vh sits at 0.6 of the way from the tail bias to vint and vl at 0.3, whatever the resistor corner. The switches that pass vl were made weak (1/1 um) against the 4/0.45 um switches that pass vh, so at a q_inv flip the line going high leads and the collectors of the Q transconductors do not dip. The largest collector-emitter voltage is now 1.32 V at slow and 1.36 V at fast.
