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

With the extracted divider and trim DAC the ripple run at tt and 11.65 GHz stopped with "Timestep too small"
at 60 ns, an edge of the 100 MHz ripple pulse, in the divider's ``xq4``, and gave no figure. It did so in
the CI runs of commits 6fdab98 (default solver) and 91c255a (KLU), so the solver is not the cause.

Scratch copies of that deck, run to 63 ns with one change each on the netlists of commit 91c255a:

============================================================  ===========================
Change                                                        Result at 60 ns
============================================================  ===========================
none                                                          time step too small
``method=gear``                                               passes
``trtol=1``                                                   stopped by hand, no result
maximum step 2.5 ps in place of 3 ps                          passes
ripple from a smooth source with the pulse's edge times       passes
============================================================  ===========================

Earlier full runs of the same case passed with pulse edges of 300 ps (-37.38 dBc) and with a maximum step
of 2.5 ps (-37.36 dBc). Slower edges change what the specification asks for, and a different step may pass
by chance, so neither was kept.

Fix
~~~

The ripple is a behavioural source, 0.5 x 50 mV x (1 + tanh(43.7 sin(2 pi 100 MHz (t - 50 ps)))). Each edge
is centred where the pulse's edge was centred and takes 80 ps from 10 to 90 %, as a 100 ps linear edge does,
so the bench still applies 100 ps edges, and the source has no corners for the solver to hit. It ramps in over
the first nanosecond: the first version started at 3 mV, and both slow runs failed their first operating point
("singular matrix" in the detector, then "Transient op failed"), which they pass with vcc at 0 V.

All six ripple runs passed on the extracted core of commit 91c255a (``signoff sim signoff/sorrel_quad.toml
ripple``, the slow runs again after the ramp-in was added):

=======  ============  ============
Corner   10.3 GHz      11.65 GHz
=======  ============  ============
tt       -36.65 dBc    -37.37 dBc
slow     -37.33 dBc    -38.07 dBc
fast     -36.28 dBc    -36.88 dBc
=======  ============  ============

The five cases that passed with the pulse in the CI run of commit 91c255a read within 0.006 dB of these
(tt at 10.3 GHz -36.654 dBc, slow -37.321 and -38.062 dBc, fast -36.280 and -36.878 dBc), so the shape of the
edge does not move the spur.

The cal bench's clock
---------------------

With the trim DAC of attempt 4 in doc/notes/trim_dac_drawn_settling.rst, the cal run at tt with unbalance +1
stopped with "Timestep too small" at 60 ns in the divider's ``xq3``, where the clock pulse falls (and the start
signal rises). Scratch copies run to 63 or 75 ns with one change each:

============================================================  ===========================
Change                                                        Result at 60 ns
============================================================  ===========================
none                                                          time step too small
``itl4=100``                                                  time step too small
``rshunt=1e12``                                               time step too small
start at 62 ns instead of 60 ns                               time step too small
maximum step 3.9 ps in place of 4 ps                          passes
``method=gear``                                               passes
clock from a smooth source with the pulse's edge times         passes
============================================================  ===========================

Gear integration passed this case but stopped the run at slow with unbalance +1 at a clock edge at 225 ns, in
the receiver model's ``xquad_i.xq7``. The clock is now a smooth source like the ripple, with edges of 80 ps from
10 to 90 % centred where the pulse's edges were centred. Every stop recorded here, before and after, was at a
corner of a pulse or piecewise-linear source.
