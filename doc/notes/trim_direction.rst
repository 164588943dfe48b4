Trim direction
==============

With the DAC's set bits steering current into the Q stage's tail, the lag of Q behind I fell as the code
rose: 82.7 degrees at code 63 and 10.3 GHz, and 95.4 degrees at code 0 and 11.65 GHz (lock bench, typical,
schematic). More current in the Q stage's tail makes Q lag less in this ring, the opposite of what the DAC
had assumed, and the calibration then searched the wrong way and ran to the end of the range.

The switch gates were swapped, so that a set bit now sends its current to the I stage's tail. Code 63 then
gives 97.3 degrees at 10.3 GHz and code 0 gives 84.6 degrees at 11.65 GHz, and the trim bench reads a phase
error of -6.54 degrees at code 0 and +6.56 degrees at code 63 at typical.
