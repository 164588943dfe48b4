Trim slope under strong injection
=================================

The trim does not reach its range. At 11 GHz the phase error at code 0 is -2.11 degrees at typical, -4.10
degrees at slow and -0.56 degrees at fast, and the error at code 63 is the mirror image (divider_lock.sp,
schematic), against the 6 degrees the specification asks for on each side of code 32. Codes 0 and 63 already
split the tail currents 2.8 mA to 1.2 mA.

Two effects set the slope. The injection fixes the instants at which each pair switches, so the steering
mostly changes the ratio of the stage gains, and with an fT some 50 times the output frequency the stage
delays hardly depend on the tail current. Stronger injection pins the phases harder: in an earlier version of
the ring, lowering the lo_buffer loads from 290 to 200 ohm took the tail-base swing from 656 to 546 mVpp,
raised the error at code 0 from 2.2 to 3.7 degrees and lowered the upper lock edge from +25% to +22%.
Second, the slope grows with the distance between the output frequency and the free-running frequency, which
at 5.5 GHz is about +10% at slow and -10% at fast. A tail degeneration bypassed for ac removed that
dependence but cut the slope to a third, since the injected current then scales with the tail bias.

The steering range was raised to 40% of each tail, beyond which the slope saturates, and the lo_buffer was
kept at the 600 mVpp that the lock range needs. The trim span remains open; meeting it needs a phase control
that acts after the injection, or an injection that shrinks as its tail's bias grows.

After the trim direction was corrected and the DAC's steering raised, the whole-circuit trim bench gives
6.57 and 6.53 degrees below and above code 32 at typical, 7.08 and 7.02 at slow, and 3.99 and 4.04 at fast
(signoff run, schematic). The fast corner still misses the 6 degrees, and the steps at the ends of the
range exceed 0.25 degrees at every corner, because the phase against tail current is steepest there.
