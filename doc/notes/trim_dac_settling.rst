Reference settling and mirror error
===================================

The first DAC used unit sources of 8 um by 2 um and a weak 1 um by 4 um diode for the cascode bias. In a
transient from a supply ramp the outputs were still at 80% of their value 10 ns after the ramp, and the
cascode gate sat near 0.5 V because the weak diode could not carry its 12.5 uA bias. The reference gate node
held about 2800 um^2 of gate, charged by 50 uA.

The units are now 1.5 um by 0.5 um and the cascode bias diode carries 50 uA at four times the unit density.
The shorter units first gave a sum of 452 uA instead of 500 uA, because the diode-connected reference sat at
a larger Vds than the cascoded units. The reference branch now has its own cascode, and the sum is 498 to
504 uA at every corner.
