Supply ramp at power-up and power-down
======================================

With a 2 ns supply ramp and iref arriving as vcc passes 1.5 V, the lo_buffer pair reached 2.36 V collector to
emitter at the end of the ramp, the divider tails 1.86 V about 2 ns later, and the lo_buffer base-string sink
1.70 V on the way down (lock bench, typical, schematic). The pair bases follow vcc through the bias string and
the input coupling capacitors, and the ring tails carry no current until the trim DAC's cascoded sources have
settled, about 10 ns after iref. Until then the ring's emitters float near vcc less a Vbe while the tail
emitters sit at vss.

The supplies must therefore rise and fall over at least 40 ns, with iref present whenever vcc is above
1.5 V. The ramp time was found as follows (lock bench, schematic, fast corner at 10.3 GHz and code 63 unless
noted).

.. list-table::
   :header-rows: 1

   * - Ramp
     - Bias gate lines
     - Largest Vce
   * - 30 ns
     - 84 fF to vss
     - 1.46 V (xlo.xqs), but -29 dBc ripple spurs
   * - 30 ns
     - 84 fF to vcc
     - 1.86 V (xdiv.xqa)
   * - 30 ns
     - none
     - 1.61 V (xdiv.xqa)
   * - 40 ns
     - none
     - 1.48 V (xlo.xqs), 1.52 V at slow and 11.65 GHz
   * - 50 ns
     - none
     - 1.48 V (xlo.xqs)

The bias block's PMOS outputs need about 1.8 V of vcc when cold, so the lo_buffer's base-string sink was
still off while vcc rose past 1.5 V and its collector followed vcc. A 20 kohm bleed from that collector to
vss now holds it at 0.74 of vcc until the sink turns on, and the string's top resistor was lowered to keep
the bases 0.4 V below vcc. A faster ramp would need a keep-alive current in the ring tails that does not
depend on the DAC, which the design does not have.
