bias DC sweeps at the slow corner
=================================

The first version of bias_dc.sp used .dc sweeps of vcc and of the output voltage. At the slow
corner the starting point of each sweep needed dynamic gmin stepping, and its first Newton
steps drove the internal nodes of the rppd resistors far enough that the r3_cmc model printed
its voltage warnings, whose default limit is 9.9e9 V. The converged currents were correct.

The deck now sweeps with slow transient ramps from a supply ramp (vcc from 1.5 V to 2.625 V,
and the output from 0.7 V to 1.6 V, each over 500 ns), which needs no operating point search.
The warnings are gone at every corner.
