Coupling high-pass for supply ripple
====================================

The lo_buffer's output common mode follows vcc, so supply ripple reaches both tail bases through the
0.25 pF coupling capacitors. With 1 kohm isolation resistors the common-mode high-pass had a time constant
of 0.73 ns, because the path to ac ground also ran through the mirror diode and the 640 ohm resistor that
both diodes share. An ac run of the divider alone gave 0.42 of the band gain at 100 MHz.

A 4 pF capacitor now bypasses the shared diode resistor. That node carries the constant sum of both tail
references, so the capacitor does not slow the code steps. Lowering the isolation resistors to 300 ohm as
well cost 15% of the injection, because the DAC's drain capacitance then loaded the tail bases, so they were
set to 600 ohm. The time constant is 0.49 ns, taken from the 100 MHz gain relative to the gain at 5 GHz.
