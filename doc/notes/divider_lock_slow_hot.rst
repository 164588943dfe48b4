Divider lock with the slow models hot
=====================================

Fault
-----

With the slow corner's models (ss MOS, wcs HBT, wcs resistors, wcs capacitors) at 85 C instead of the
locked corner's -40 C, at vcc 2.375 V and 2.625 V, the whole circuit did not lock at 11.65 GHz input at
codes 0, 32 or 63: the phase of I against half the input moved by 22 to 634 degrees over the last 20 ns.
The ripple row's sideband at 11.65 GHz read +2.7 and +5.6 dBc there, because the ring was not locked.

Cause
-----

The ring's free-running frequency on the extracted netlist with 6.2 um delay lines was 5.60 GHz at tt,
5.08 GHz at the locked slow corner and 4.72 GHz with the slow models at 85 C, and the injection pulls the
ring up much less far than down. With the fast models at -40 C (free-running at 6.78 GHz) it still locked
at an input of 9.0 GHz, 0.66 of twice its free-running frequency, while with the slow models at 85 C it
locked at 11.15 GHz but not at 11.4 GHz, about 1.2 times. The locked corners never ran the slow models hot,
and the lock-edge sweep ran on the schematic at the three locked corners.

Attempts
--------

Block testbenches ``benches/blocks/divider_lock.sp`` and ``divider_freerun.sp`` with the extracted
divider and trim DAC from ``build/reduced``, run by hand with ``python3 -m sorrel.run ... --set temp=85``
(slow models at 85 C and 2.375 V unless a column says otherwise). A drift under 2 degrees counts as locked.

1. Stronger injection, with the 6.2 um lines: 0.35 pF coupling capacitors in place of 0.25 pF, or a
   lo_buffer tail 20 % larger. Neither locked code 32 at 11.65 GHz (drift 84 and 254 degrees, against 6
   degrees without the change), so the strength of the injection is not what limits the upper edge.
2. Narrower delay lines at the same 1200 ohm, which take capacitance off the ring's second pole and raise
   its free-running frequency at every corner:

==========  ==============  ==============  ===========  ============================================
Line width  Free run, slow  Free run, fast  Free run tt  Lock with the slow models at 85 C, code 0
            at 85 C (GHz)   at -40 C (GHz)  (GHz)
==========  ==============  ==============  ===========  ============================================
6.2 um      4.72            6.78            5.60         11.15 GHz, not 11.4 or 11.65 GHz
5.6 um [1]  4.90            7.07                         not 11.65 GHz (code 32 drifts 16 degrees)
5.0 um      5.20            7.55                         11.65 and 11.8 GHz, not 12.0 GHz
4.7 um      5.32            7.74            6.35         11.65 and 12.0 GHz
4.4 um      5.44            7.94            6.50         11.65, 12.0 and 12.3 GHz
==========  ==============  ==============  ===========  ============================================

[1] widths edited in the extracted netlist of the 6.2 um layout; the other rows are drawn and extracted.

Every drawn width locked at 10.3 GHz with the fast models at -40 C and 2.375 V (codes 0 and 63 at 5.0 and
4.4 um, code 0 at 4.7 um; 5.0 um also at 9.8 GHz). The
price of a faster ring is the supply-ripple sideband at the band's lower edge, where the locked ring sits
furthest below its free-running frequency and its phase follows the supply most: with 4.4 um lines the
ripple bench read -36.07 dBc at the fast corner and 10.3 GHz, against -37.1 dBc with 6.2 um lines (CI run
of commit d420243), and with 4.7 um it read -35.45 dBc with the fast models at -40 C, 2.375 V and
10.3 GHz, and -35.76 dBc at 2.625 V (``signoff sim signoff/sorrel_quad.toml ripple --corner fast
--at temp=-40``).

Fix
---

The delay lines are 4.7 um wide, segments 7.00 um long. 4.7 um keeps at least 3 % between 11.65 GHz and
the upper lock edge with the slow models at 85 C and is the widest of the widths tried that does; 4.4 um would widen that
margin at the cost of more ripple sideband cold at the fast corner, the row with the least margin. The
drawn cross-over routes land inside the narrower lines' end contacts (``layout/core.py``); with 6.2 um
lines the extraction is unchanged.

The rows ``lock_slow_hot_low``, ``lock_slow_hot_high``, ``quadrature_slow_hot_low`` and
``quadrature_slow_hot_high`` of ``signoff/sorrel_quad.toml`` run the whole circuit's lock bench with the slow
models at 85 C at both supplies, at 10.3 and 11.65 GHz and codes 0, 32 and 63. Run with
``signoff sim signoff/sorrel_quad.toml lock --corner slow --at temp=85`` on commit d72d307, all 12 runs
lock: drift at most 0.32 degree, Q lagging I by 86.5 to 92.9 degrees, swing at least 382 mVpp at the quad
load and Vce at most 1.434 V.

Cost
----

The trim span depends on how far the ring runs free above the 5.5 GHz of the trim and cal benches. In the run
of ``.ci/run`` on commit 01282e3 the spans read 5.86/5.76 degrees at tt (6.09/6.05 with 6.2 um lines), 6.79/6.91
at slow (5.16/5.27) and 3.40/3.36 at fast (5.80/5.67), where the ring now runs free at 7.15 GHz. At fast, with I
and Q moved 4 degrees apart, the loop therefore ends at the end of the code range: 36.3 dB, which meets
cal_unbalanced (32 dB) and misses the 40 dB stretch (signoff/pending). The trim span rows, out of reach
before, now miss at tt and fast and are met at slow. Every other row holds at every corner; the ripple row
reads -36.3 dBc at fast and 10.3 GHz.
