Trim range under mismatch at fast
=================================

Fault
-----

With the 4.7 um delay lines that let the ring lock to 11.65 GHz with the slow models at 85 C, the trim range
at fast fell to 3.40 and 3.36 degrees a side (run of ``.ci/run`` on commit 01282e3), and mismatch shrinks it
further. In the mismatch record of commit 55fbeee (doc/records/mismatch_irr.md) fast sample 5 has an untrimmed
error of -2.36 degrees at code 32 and a range of only 2.05 degrees above code 32, so both searches end at code
63. Its image rejection from the LO fundamentals still reads 37.2 dB, because its amplitude imbalance is small,
but a sample with more imbalance, or any detector or comparator offset, has nothing left to trim with. Fast
samples 7 and 9 reach only 0.54 and 0.76 degrees past quadrature.

The row ``mismatch_range_fast`` of ``signoff/sorrel_mismatch.toml`` holds the first five samples at fast to a
range margin of 1.3 degrees, the detector's skew and offset budgets, so that neither search stops at a rail.
On the cells of commit 572c5b7 it read -0.31 degrees at sample 5.

Cause
-----

The phase per code falls as the ring's free-running frequency rises above the 5.5 GHz output. The narrower
delay lines raised it to 7.15 GHz at fast, where the DAC's steering of 40 % of each tail no longer covers the
spread of the untrimmed error. The pull of the ring towards its own quadrature, which a mismatched ring places
off 90 degrees, flattens the middle of the curve further (doc/notes/trim_mechanism.rst).

Attempts
--------

Both changes were drawn, extracted and run with ``signoff sim signoff/sorrel_quad.toml`` on the extracted
divider and trim DAC, the rest from their schematics.

1. Weaker injection, 0.2 pF coupling capacitors in place of 0.25 pF, because a stronger injection pins the
   phases harder (doc/notes/divider_trim_slope.rst). The trim span at fast fell from 3.40 and 3.36 degrees
   to 2.82 and 2.79 degrees, so the phase per code at fast does not follow the injection the way it did on
   the early ring. The lock with the slow models at 85 C held at 11.65 GHz. Not kept.
2. More steering. The fixed halves went from 48 to 40 units (150 to 125 uA) and the bit reference from 32 to
   26 units at the same 100 uA, so each bit unit carries 3.85 uA instead of 3.125 uA, the sum of the tails
   stays within 1 % of 500 uA, and codes 0 and 63 steer 49 % of each tail instead of 40 %. The curve is
   steepest at the ends, so the span grew by more than the steering:

=========================  ==============  ==============  ==============
Trim bench                 tt              slow            fast
=========================  ==============  ==============  ==============
span low / high, 40 %      5.86 / 5.76     6.79 / 6.91     3.40 / 3.36
span low / high, 49 %      9.16 / 9.11     9.75 / 10.00    6.51 / 6.42
largest step, 49 %         0.666           0.582           0.710
=========================  ==============  ==============  ==============

The 40 % figures are from the run of ``.ci/run`` on commit 01282e3, the 49 % figures from ``signoff sim
signoff/sorrel_quad.toml trim --corner C`` on the drawn cell. With 49 % the whole circuit locked at 11.65
GHz at codes 0 and 63 at slow and with the slow models at 85 C at both supplies (drift at most 0.28 degree),
and at 10.3 GHz with the fast models at -40 C and 2.375 V (drift at most 0.10 degree). The bit sources keep
0.45 V and their cascodes 0.29 V at slow (doc/notes/trim_dac_matching.rst).

Fix
---

The trim DAC steers 49 % of each tail (cells/trim_dac.spice, doc/notes/trim_dac_matching.rst). In the
mismatch record of commit a5d86af (doc/records/mismatch_irr.md) every sample's range reaches at least 3.46
degrees past quadrature at its nearer end (fast sample 5, untrimmed error -2.07 degrees, code 55 reached),
7.17 at tt and 8.42 at slow, and every sample that ran meets 32 dB, the lowest at 37.5 dB. The row
mismatch_range_fast holds samples 1 to 5 at fast, which read 5.71, 7.74, 4.97, 7.01 and 3.46 degrees.

The cost is a larger end step in the trim_step row, which was already out of reach, and a cubic model that
follows the steeper ends less closely. The mismatch bench's DAC walk also met more convergence failures on
the new cell, which the two walks of the bench now cover on all but one sample of the record
(doc/notes/mismatch_bench.rst).
