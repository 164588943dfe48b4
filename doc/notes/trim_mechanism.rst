What carries the trim to the quads
==================================

The quad bases follow the zero crossings of the ring outputs, not their fundamental. In settled runs of
the LO path with the real I/Q buffers (``python3 -m sorrel.trim_sweep``, benches/blocks/lo_path_phase.sp,
11 GHz, schematic of commit 17a869f, whose trim DAC steered 40 % of each tail; the figures of this note
come from that design), the delay from a ring output's zero crossings to the fundamental at its quad base is
21.9 to 22.6 degrees at every code at typical, the same for I and Q within 0.35 degrees. The buffers
therefore add no amplitude-to-phase conversion of their own. What separates the two figures is the ring's
waveform. At code 0 the I stage runs on 1.2 mA and its output carries a third harmonic of 0.22 of the
fundamental, against 0.06 on the Q stage, and the harmonic moves the zero crossings of I against its
fundamental.

+---------------------+-----------------+--------------------------+-------------------+
| typical, code 0     | ring fundamental| ring zero crossings      | quad bases        |
+=====================+=================+==========================+===================+
| phase error, deg    | +2.69           | -6.77                    | -6.44             |
+---------------------+-----------------+--------------------------+-------------------+

The two terms have opposite signs. The fundamental moves with the ring's stage delays, which grow with
the tail current through the diffusion capacitance of the next pair, and the harmonic term grows with
the speed of the transistors.

Single corner variables
-----------------------

Each row changes one variable of the typical corner (the MOS rows also move the logic supply to 1.08 or
1.32 V). Figures are code 0 less code 32, so a full trim span is their negative, and the step is the
measured step from code 0 to code 1. The end-to-mean ratio is that step over the mean step from 0 to 32.

=============== ========== ========== ========= ========= =========
variable        ring, deg  quads, deg step 0-1  mean step end/mean
=============== ========== ========== ========= ========= =========
typical         +2.81      -6.46      0.306     0.202     1.52
HBT wcs         +4.13      -3.12      0.228     0.098     2.34
HBT bcs         +0.81      -10.13     0.331     0.317     1.05
res wcs         +4.26      -6.28      0.284     0.196     1.45
res bcs         +1.48      -5.38      0.317     0.168     1.88
cap wcs         +2.72      -6.68      0.316     0.209     1.51
cap bcs         +2.91      -6.18      0.317     0.193     1.64
MOS ss          +2.81      -6.47      0.311     0.202     1.54
MOS ff          +2.80      -6.45      0.321     0.202     1.59
-40 C           +1.13      -11.34     0.341     0.354     0.96
85 C            +3.80      -2.48      0.206     0.078     2.66
2.375 V         +2.85      -6.36      0.313     0.199     1.58
2.625 V         +2.79      -6.53      0.318     0.204     1.56
slow corner     +4.82      -6.99
fast corner     +1.14      -3.88
=============== ========== ========== ========= ========= =========

Temperature and the HBT corner dominate. The trim at the quads falls by 4.6 times from -40 to 85 C and
by 3.2 times from bcs to wcs HBTs. Split further, the HBT's series resistances (re, rbx, rcx at their
wcs factors) take the quad figure from -6.44 to -4.54 degrees, its junction capacitances to -5.51, its
saturation current to -5.50 and its transit time to -6.28. Scaling iref with absolute temperature, which
holds every tail's swing over the thermal voltage constant, moves the figure by less than 0.4 degrees
(-11.06 at -40 C, -2.15 at 85 C), so the cause is the transistors' own speed and not the bias. The locked
corners pair cold with wcs HBTs and hot with bcs HBTs, and the two largest terms partly cancel there,
which leaves 0.125 to 0.224 degrees a code.

The end steps stay near 0.3 degrees at every corner while the mean step moves fivefold. At -40 C the
curve is straight; at 85 C its middle is nearly flat. The ring pulls its outputs back towards quadrature
against a small imbalance, and that pull weakens as the transistors get faster.

The flat middle
---------------

The settled curve at typical is 0.15 degrees a code from 30 to 31 and from 32 to 33, and 0.045 from 31
to 32. Both are real and not a settling artefact. Within each 10 ns dwell of the trim bench the phase
settles to 0.01 degrees in 4 ns, and separate runs per code give the same steps within 0.02 degrees. The
shallow middle is the pull towards quadrature described above. The extra dip at the 31 to 32 carry comes
from the DAC's switched capacitance: the ON switch connects the cascode drain of each bit to its side, so
bit 5 moves about 50 fF from one tail base's 600 ohm feed to the other at the carry and shifts the phase
of the injection into the two tails. A 1 pF capacitor at each tail reference node removes it (30 to 33 in
steps of 0.124, 0.123 and 0.124 degrees). The trim bench prints the settling within each window as
trim.settling_deg.

Attempts on the trim rows
-------------------------

Three changes were simulated at the three locked corners on the design of commit 17a869f, each recorded in a
file of its own with its change, runs and figures:

1. doc/notes/trim_attempt_tail_capacitors.rst: 1 pF and 0.5 pF at the tail reference nodes.
2. doc/notes/trim_attempt_coupled_tails.rst: emitter-coupled tails.
3. doc/notes/trim_attempt_degenerated_ring.rst: 60 ohm in each ring emitter.

A fourth idea was checked on saved waveforms only: a buffer input summed from the collector and the end
of the delay line. Its weights can level the three locked corners near 3.5 degrees at code 0 (0.7 of the
collector), but the single-variable runs then spread from -0.3 to -7.5 degrees, so the flat corners
would be a coincidence. It was not built.

Conclusion
----------

With tail steering in this ring, the phase per code follows the speed of the npn13G2 by a factor of four
over temperature and three over its process corners, and the end-to-mean ratio runs from 0.96 to 2.66
with it. Meeting the spans and the step together needs the product of the corner spread and the end ratio
under 1.29, against about 2.8 at the locked corners. The trim DAC steers 49 % of each tail, which the range
under mismatch at fast needs (doc/notes/trim_range_mismatch.rst), so trim_span_low and trim_span_high meet 6
degrees at every corner and trim_step is missed, its end steps steeper than the middle at every corner. The
three attempts above record it as out of reach, and it stays in signoff/pending with the figures of the
landed design.
