DC sweep of the trim codes
==========================

The trim bench (``benches/trim.sp``) reads the DAC's tail-current difference at every code from a DC
sweep, as the voltage between the divider's tail emitters ``xdut.xdiv.sa`` and ``xdut.xdiv.sb``, and then
runs the transient through codes 0, 1, 31, 32, 62 and 63. The post script (``python3 -m sorrel.post trim``)
takes the step figure and the carries from the sweep and the phases from the transient.

Failing case
------------

In the CI run of commit 112a875 the sweep, one ``op`` a code inside the deck's ``.control`` loop, lost 7 of
its 64 operating points at tt on the extracted DAC (codes 23, 25, 35, 48, 52, 59 and 61, 'timestep too
small'), and the trim rows got no tt figure. Each ``op`` starts from nothing: after the first Newton
iteration fails, ngspice steps gmin, then the sources, then runs a transient operating point. In every
failure met below all three failed, and the transient operating point stopped in the receiver model's
``xquad_i.xq1``.

Cause
-----

A sweep that starts each code from the one before (``dc vcode 0 63 1``) does not avoid the search from
nothing. Two-point sweeps at tt showed that Newton's iteration from the previous code fails at every step
from a code ending in binary 11 (3 to 4, 7 to 8 and so on, up to 51 to 52) and at single-bit steps such as
1 to 0, 0 to 4 and 0 to 32, while the other steps converge. A limit of 1000 iterations in place of 50
changed nothing. ngspice then solves that code from nothing, as the ``op`` did. Scratch DC-only copies of
the deck that ``signoff sim signoff/sorrel_quad.toml trim`` wrote (working tree with the smooth supply
ramps) gave:

========================================  ===============================================================
Sweep options                             Result
========================================  ===============================================================
none                                      stops at code 20 (tt), 16 (fast), 18 (sample 70001), 44 (70002);
                                          slow complete
``rshunt=1e10``                           complete at tt, slow, fast and samples 70001 to 70003 and
                                          70006; stops at code 54 (70004) and 52 (70005)
``rshunt=1e9``                            stops at code 62 (tt) and 0 (fast)
``rshunt=1e10 itl2=1000``                 stops as with ``rshunt=1e10`` alone
``gminfactor=3``                          stops at code 10 (fast)
``rshunt=1e10 gminfactor=3``              complete at tt, slow, fast, samples 70001 to 70010 at tt and
                                          samples 70001 to 70003 at slow and fast
========================================  ===============================================================

Bits moved one at a time between codes, or in steps of 1/128 of a code, did not help: Newton then fails
where a level shifter's latch flips. The dynamic gmin stepping that
follows a failed iteration failed at that code (2 of 162 times with ``rshunt=1e10``, 4 of 62 with no
option), and true gmin stepping, source stepping and the transient operating point failed after it. With
the smaller gmin factor it completed at all 249 codes where it was needed, and true gmin stepping was never
reached.

Fix
---

The bench sweeps one source, ``vcode``, and a B source for each bit derives its level from it, so the levels
still reach the DAC through the ``sg13g2_buf_1`` cells. The deck sets ``rshunt=1e10`` (10 Gohm from every
node to ground, as the powerup bench does) and ``gminfactor=3``. The sweep's file holds one line a code,
with the code that the buffered bits at the DAC's inputs make up, and the post script fails on a missing,
repeated, garbled or non-finite line and on a code that did not reach the DAC as swept, and never
interpolates. In the transient it checks that the DAC's inputs hold the scheduled code in every window.

Two hazards of ngspice showed on the way. In a DC sweep ngspice gives ``time`` the swept value, so the bits'
transient edges are switched off by ``vedges`` during the sweep. And a sweep that stops early leaves
``vcode`` at its last value, which an aborted sweep carried into the transient as code 20 added to every
scheduled code, so ``vcode`` is set back to 0 V before the transient.

The shunt moves the tail difference by at most 3.2 uV at tt (codes 0 to 19, against 3.95 mV a code), and
the phases of the transient by at most 0.0003 deg (below).

Code edges
----------

The code drivers were pwl sources with 100 ps linear edges. They are now smooth, a tanh of time with 80 ps
from 10 to 90 % centred where the linear edge was, like the cal clock and the ripple, because every corner
of a pwl source is a time point that the solver must hit.

Step limit
----------

The plan's budget for the trim bench is 45,000 time points. With a 2 ps step limit over 128 ns it takes
about 64,000. Transient-only copies of the tt deck (supply ramps of commit ec02153, extracted core, the DC
sweep taken out) compared the edges, the shunt and a 3 ps step limit:

=================  ===========  ===========  =============  =============
Figure (deg)       pwl, 2 ps    tanh, 2 ps   tanh, 2 ps,    tanh, 3 ps,
                                             shunt          shunt
=================  ===========  ===========  =============  =============
span_low_deg       6.08616      6.08618      6.08586        5.99440
span_high_deg      6.05147      6.05146      6.05113        5.95702
step_max_deg       0.435991     0.435955     0.435916       0.433263
error_code0_deg    -6.36292     -6.36292     -6.36258       -6.27035
error_code63_deg   5.77471      5.77472      5.77441        5.68107
time points        64,048       64,018       64,018         42,711
CPU time (s)       783          810          906            561
=================  ===========  ===========  =============  =============

The smooth edges move every phase figure by less than 0.0001 deg, and the shunt by 0.0003 deg. The 3 ps
step limit would meet the budget but moves the spans by 0.09 deg, more than the 0.02 deg allowed, so the
bench keeps 2 ps. The dwell of 10 ns was not shortened, because the extracted DAC takes up to 11.5 ns over
the full scale at slow (doc/notes/trim_dac_drawn_settling.rst). The trim bench stays over its budget.

Runs
----

The bench as it stands was run with the extracted divider and trim DAC (``build/reduced``) and the other
blocks from their schematics, in the working tree with the smooth supply ramps. Each run's sweep held all 64 codes,
each read back at the DAC's inputs as swept.

============================================================  ============  =============  ============  ===========
Run                                                           span_low_deg  span_high_deg  step_max_deg  time points
============================================================  ============  =============  ============  ===========
``signoff sim signoff/sorrel_quad.toml trim --corner tt``     6.0858        6.0512         0.4359        64,009
``signoff sim signoff/sorrel_quad.toml trim --corner slow``   5.1572        5.2650         0.3868        64,009
``signoff sim signoff/sorrel_quad.toml trim --corner fast``   5.7985        5.6689         0.4776        64,009
sample 70001 of the same at tt with ``--samples 2 --seed 7``  4.6542        5.1510         0.4089        64,009
============================================================  ============  =============  ============  ===========

At slow and fast the figures are those of the CI run of commit 112a875 (5.16, 5.27 and 0.387 deg at slow,
5.80, 5.67 and 0.478 deg at fast). At tt the spans now read 6.09 and 6.05 deg, which meets both span rows at
that corner, and the end step 0.436 deg, which misses trim_step as at the other corners. On mismatch
sample 70001 the spans read 4.65 and 5.15 deg, with the phase error running from -7.53 deg at code 0
to 2.28 deg at code 63. That signoff run was stopped after the sample's simulation and before its own post
step, so these figures are from the same post script, run on the sample's run folder afterwards. No whole run
was made of a mismatch sample at slow or fast. There only the DC sweep was checked, in the scratch copies above.
