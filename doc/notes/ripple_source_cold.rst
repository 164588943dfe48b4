Ripple source below ground at start
===================================

The ripple bench stopped at its first operating point at the slow corner (-40 C), with "timestep too small"
in the quad load's switching pair. The square ripple source sat in series with the supply ramp and began at
its low level, so vcc started at -25 mV, and the HBT models do not converge cold with their junctions
reverse biased by the supply.

The ripple now steps between 0 and +50 mV above a ramp that stops 25 mV short of the corner's supply. The
mean supply is unchanged and vcc never goes below 0 V. Both band edges then ran at slow and gave -38.3 dBc
(11.65 GHz) and -37.9 dBc (10.3 GHz) (ripple bench, schematic, hand runs).
