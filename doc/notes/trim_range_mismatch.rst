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
On commit 55fbeee it reads -0.31 degrees at sample 5.

Cause
-----

The phase per code falls as the ring's free-running frequency rises above the 5.5 GHz output. The narrower
delay lines raised it to 7.15 GHz at fast, where the DAC's steering of 40 % of each tail no longer covers the
spread of the untrimmed error. The pull of the ring towards its own quadrature, which a mismatched ring places
off 90 degrees, flattens the middle of the curve further (doc/notes/trim_mechanism.rst).
