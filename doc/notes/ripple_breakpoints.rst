Time step too small at the end of the supply ramp
=================================================

Failure
-------

In the CI run of commit 17a869f three sign-off runs stopped with ngspice's "Timestep too small" and gave
no figures: both lock runs at slow with code 0 (10.3 and 11.65 GHz), at 40.1 ns, in the receiver model's
tail transistor ``xquad_i.xq7``, and the cal run at tt with unbalance +1, at 220.1 ns, in the divider's
``xq3``. The commit before had passed the same runs; the circuit changes of the commit (the capacitors
across the limiter loads, the resized trim DAC) moved the waveforms enough to expose the cause.

Cause
-----

Every bench that includes ``benches/fixture.spice`` had a pulse source ``vripple`` in series with vcc,
also where the bench sets no ripple. At zero height it adds nothing to vcc, but its edges at every 5 ns and
100 ps after them are time points that ngspice must hit. 40.1 ns is the point 100 ps after the supply
ramp ends at 40 ns, and 220.1 ns is the one after a clock edge of the cal bench at 220 ns: in both the
trapezoidal step that follows a slope change was cut to 100 ps and failed to converge. Scratch copies of
the failing lock deck, run to 42 ns, showed it:

=================================================  ===========================
Change to the slow, code 0, 10.3 GHz lock deck      Result at 40.1 ns
=================================================  ===========================
none                                               time step too small
itl4=100, abstol=1e-11, vntol=1e-5, gmin=1e-11     time step too small
xmu=0.49                                           time step too small
xmu=0.45 or 0.4, method=gear, trtol=1              passes
maximum step 2.9 ps in place of 3 ps               passes
``vripple`` a plain 0 V source                     passes
=================================================  ===========================

The integration changes pass by damping: xmu=0.4 moved the lag of Q behind I at tt, code 0, 10.3 GHz from
82.676 to 83.069 degrees, which is two trim steps, so none was kept. A different maximum step passes by
chance.

Fix
---

``vripple`` is a pulse only where the bench sets ripple above zero (an ``.if`` in the fixture), and a
plain 0 V source otherwise. The ripple bench, which needs the pulse, is unchanged. On the lock deck at tt,
code 0 and 10.3 GHz the figures did not move (lag 82.6763 against 82.676 degrees, swing 445.133 against
445.135 mVpp, Vce 1.3606 against 1.3611 V, lock time 6.718 ns in both, drift 0.009 against 0.010 deg),
and the run took 4.4 minutes of CPU against 6.1, because the solver no longer steps down at 48 needless
time points.

On the extracted core
---------------------

With the extracted divider and trim DAC the ripple run at tt and 11.65 GHz stops with "Timestep too small"
at 60 ns, an edge of the 100 MHz ripple pulse, in the divider's ``xq4``, and gives no figure. It did so in
the CI runs of commits 6fdab98 (default solver) and 91c255a (KLU), so the solver is not the cause. The other
five ripple runs read -36.3 to -38.1 dBc. The row stands in signoff/pending (sorrel_quad:spec:ripple) until
the pulse's edges or the step control are changed and checked against a run that passes, as above.

Two scratch runs of that case, each with one change, both passed (``signoff sim`` by hand, commit 91c255a):
ripple pulse edges of 300 ps in place of 100 ps, with the same 50 mVpp and 10 ns period, read -37.38 dBc,
and a maximum step of 2.5 ps in place of 3 ps read -37.36 dBc. As above, a different step may pass by chance,
while the slower edges also change what every ripple run drives; neither was run at the other corners or in
CI, so the bench is unchanged.
