iq_buffer amplitude imbalance of a single limiting pair
=======================================================

The first version of iq_buffer had one npn13G2 pair on a 1.5 mA tail ahead of the emitter
followers. With a ring output of about 300 mVpp differential and the Q input 12.5 % smaller
than the I input, the I/Q amplitude imbalance at the quad bases was 0.31 dB at the slow corner
and 0.45 dB at the fast corner (iq_buffer_swing.sp, schematic).

A single pair cannot compress a 300 mVpp input enough, because its peak input is only about
2.5 thermal voltages per side at 85 C. The emitter resistance of the npn13G2 softens the
limiting further.

A preamplifier pair (Nx=1, 0.5 mA tail, 400 ohm loads, gain about 3) now sits ahead of the
limiter, and the limiter tail was reduced from 1.5 mA to 1.0 mA, so the total current stays
near 3.5 mA. The imbalance dropped to 0.013 dB (slow), 0.030 dB (tt) and 0.059 dB (fast) at
5.5 GHz. The cost is about 7 ps of extra delay, equal in both instances.
