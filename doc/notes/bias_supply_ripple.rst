Supply ripple through the bias gate lines
=========================================

With 50 mVpp of 100 MHz square ripple on vcc, the LO spurs at 100 MHz offset were -29.2 dBc at 10.3 GHz and
-29.6 dBc at 11.65 GHz (ripple bench, typical, schematic). The bias block's PMOS gate lines carried 84 fF
each to vss, placed to hold the outputs back during a 2 ns supply ramp. At 100 MHz those capacitors hold
the gates still while the sources move with vcc, so every bias output, the trim DAC's reference among them,
carried the ripple.

Tying the capacitors to vcc instead kept the gate-source voltage still under ripple and brought the spur
at 11.65 GHz to -40.3 dBc, but held the bias outputs off for longer on the supply ramp. Without the
capacitors the spur is -38.4 dBc at 11.65 GHz (typical, 30 ns ramp), and the supply ramp was lengthened to
40 ns to keep start-up within the Vce limit (see the supply ramp note).
