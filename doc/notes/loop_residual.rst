Calibration residual with I and Q unbalanced at the pins
========================================================

With I and Q moved about 4 degrees apart at the pins (cal bench, unbalance +1 and -1), the loop ended
0.7 degrees from quadrature at typical and up to 1.5 degrees at slow, with steps of about 0.2 degrees.

Cause
-----

The phase at the quad bases was taken after every controller edge of the calibration runs (cal bench,
schematic). At typical with unbalance +1 the two searches visit the same codes (16, 8, 12, 14, 13) and
both end between 12 and 13, where the fundamental error is +0.70 to +0.95 degrees. At slow with
unbalance -1 the first search ends near 46.5 and the second near 48.5, both where the fundamental error
is -0.7 to -1.4 degrees. The comparator offset is therefore under a code, and the phase did not drift
between the two searches (code 12 read 0.703 and 0.701 degrees in the first and second search). What
the detector nulls is not the fundamental.

The limited LO at the quad bases carried a third harmonic of 0.28 of the fundamental. The capacitive
shunt on one pair of pins delays the harmonic by more than the fundamental and the resistive shunt on the
other pair advances the fundamental by more than the harmonic, so the zero crossings and the fundamental
of I and Q part by about 2.4 degrees (at typical, unbalance +1, code 12: fundamental +0.70 degrees,
zero crossings -1.66 degrees). The rectifying detector responds to the whole waveform and settles
between the two, while the image rejection is computed from the fundamental. Any capacitive imbalance
of the routes to the quads does the same.

Attempts
--------

1. A second pole (1 kohm and 30 fF) ahead of each peak rectifier of the detector, so that the detector
   sees less of the harmonic. The decisions at typical did not change (code 12, +0.70 degrees); at slow
   the residual was -0.99 degrees. Not kept.
2. A 40 fF capacitor across the limiter loads of each I/Q buffer, a pole near 8 GHz, which halves the
   third harmonic at the quad bases (0.28 to 0.14). The zero crossings and the fundamental then agree
   within 0.25 degrees, and the loop ends -0.03 degrees from quadrature at typical (unbalance +1),
   -0.15 at slow (unbalance -1) and -0.08 at fast (unbalance +1). The swing at the quad load falls by
   about a fifth (418 mVpp at fast, 10.3 GHz, code 0, against 481). Kept.

The filter also shrinks what the bench's unbalance network does to the fundamental, from 3.8 to 3.2
degrees at typical, which brought the rejection before calibration to 31.0 to 31.8 dB, close to the
32 dB that cal_unbalanced_before requires. Scaling the shunts by 1.4 (20 fF and 1.07 kohm) took the
error at fast beyond the trim range (code 63, -0.72 degrees left), so they were scaled by 1.15 instead
(16 fF and 1.3 kohm). With those the loop ends -0.08 and -0.20 degrees from quadrature at fast
(unbalance +1 at code 0, -1 at code 62) and +0.07 at slow (unbalance +1), from 29.1 to 30.3 dB
before calibration. At fast the rejection after calibration, 39.8 to 40.0 dB, is then set by the
amplitude imbalance of 0.17 to 0.18 dB that the limiters leave at the ends of the code range.

Sign-off figures
----------------

The cal bench with unbalance +1 and -1 in the CI run of commit 5ae1c46 (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Unbalance
     - Final code
     - Phase error after (deg)
     - Rejection before / after (dB)
     - Amplitude imbalance (dB)
   * - tt
     - +1
     - 10
     - +0.046
     - 29.8 / 48.9
     - +0.062
   * - tt
     - -1
     - 52
     - -0.299
     - 29.9 / 47.3
     - -0.060
   * - slow
     - +1
     - 13
     - +0.083
     - 30.3 / 61.7
     - +0.007
   * - slow
     - -1
     - 49
     - -0.359
     - 30.6 / 50.0
     - -0.007
   * - fast
     - +1
     - 0
     - +0.055
     - 29.2 / 39.9
     - +0.176
   * - fast
     - -1
     - 62
     - -0.334
     - 29.2 / 39.8
     - -0.170

The residual is within two steps, 0.5 degrees, at every corner and sign. The unbalanced stretch row
(irr_stretch_unbalanced, 40 dB) is met at tt and slow and missed at fast, where the amplitude imbalance
of about 0.17 dB that the limiters leave at the ends of the code range sets the rejection.
