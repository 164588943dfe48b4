StrongARM kickback and early collapse
=====================================

The first cut had a 16/0.5 um input pair on an 8 um tail. Its drains fell to vss within 100 ps of the clock edge, before the cross-coupled pair had any gain, and the clock edge pulled the inputs down by 250 mV through the gate capacitance. The residual differential kick on the detector's filter (up to 6 mV) was larger than the input during the long common-mode phase that followed, so inputs up to 10 mV were decided wrongly.

The tail is now 2 um and the pair 12/0.5 um, with 80 fF added at each drain. Integration lasts about 0.2 ns at tt, the drains stay in the range where the latch can regenerate from the integrated difference, and the kick is mostly common mode.
