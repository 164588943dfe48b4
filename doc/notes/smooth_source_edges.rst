Smooth source edges in the cal, lock and ripple benches
=======================================================

Failure
-------

A cal run on a mismatch sample (``signoff sim signoff/sorrel_quad.toml cal --corner tt --samples 2 --seed 7``)
stopped at 60 ns with "Timestep too small" in the input buffer's npn13G2. 60 ns is the corner of the start
signal's 100 ps linear edge. The cal clock and the ripple had already become smooth sources for the same
reason (doc/notes/ripple_breakpoints.rst), but start, reset, iref, the supply ramps and the code drivers of
``benches/code.spice`` were still piecewise linear, and every corner of a pwl source is a time point that the
solver must hit, with a short step after it.

Fix
---

Every remaining edge is a behavioural source with a tanh of time, 80 ps from 10 to 90 % (a rate of
2.746e10 per second, as on the clock and the ripple) and centred where the linear edge was centred.

==================================  ======================================  =========================
Source                              Before                                  Now
==================================  ======================================  =========================
start (benches/cal.sp)              100 ps edge from tstart                 tanh centred at tstart + 50 ps
reset (benches/cal.sp)              100 ps edge from 20 ns                  tanh centred at 20.05 ns
iref (benches/fixture.spice)        200 ps edges at t_iref_on, t_iref_off   tanh edges centred 100 ps later
code bits (benches/code.spice)      2 ns linear ramp from 0                 tanh centred at 1 ns
supplies (benches/fixture.spice)    corners at t_ramp, t_down, t_down +     slope bends along the same
                                    t_ramp                                  tanh at each of these
==================================  ======================================  =========================

The supply ramps are 40 ns long, so only their corners are smoothed: the slope steps along the tanh edge, which
is the integral of the edge, ``0.5 (x + |x| + ln(1 + exp(-2 k |x|)) / k)`` at each corner. The ramps still
start from exactly 0 V at 0 s, where the cold HBT models need it, and they differ from the linear ramp by at
most 0.8 mV, at the corners. A corner at 0 s is the start of the run and needs no smoothing.

Every supply is now a behavioural source in series with the plain voltage source of the old name, which
carries the dc value and measures the current (``i(vvcc)`` and the others). The iref pulse is a behavioural
current source beside ``iiref``, which carries the dc value. The trim bench's DC sweep alters those dc values,
and ngspice gives ``time`` the swept value (0 to 63) in a DC sweep, so every shape in the fixture is multiplied
by a step that is zero from 1 ms on. At 0 s all shapes are zero, so a DC sweep sees the dc values alone, as
it saw them with the pwl sources.

A brace expression in a behavioural source is pasted into the line as text, without parentheses. The first
version of these sources wrote ``{vdd - ripple/2}*shape`` and ``time - {tstart + 50p}``, which ngspice read as
``vdd - ripple/2*shape`` and ``time - tstart + 50p``: vcc stood at 2.5 V from 0 s, start and iref rose 100 ps and
200 ps early, and a cal run at tt with unbalance -1 read a largest Vce of 3.22 V (in ``xdut.xbufi.xq10``, at
26 ns). Every sum is now a parameter of its own (``vcc_top``, ``iref_rise``, ``iref_fall``, ``start_edge``), and
a scratch deck of the fixture's sources read vcc at 0.625 V at 10 ns, iref crossing 50 uA at 24.099 ns and
106.1 ns (lock timing, t_down 90 ns), and start crossing half the logic supply at 60.050 ns with 80.1 ps from
10 to 90 %.

The quad load model gained its RF inputs and IF outputs as ports (``rf_p rf_n if_p if_n``) for the image
rejection measured through the quads (doc/notes/irr_through_quads.rst). Every instance connects them to nets
of its own, so the model is unchanged where nothing drives them.

Runs
----

All on the extracted divider and trim DAC with the other blocks from their schematics:

=====================================================  ======================================================
Run                                                    Result
=====================================================  ======================================================
cal, tt, ``--samples 2 --seed 7 --at unbalance=0``     both samples (70001, 70002) ran to 237 ns, 14 cycles
powerup, tt                                            largest Vce 1.0465 V, iref from 0 V and from 1.5 V
cal, tt, unbalance 0, +1 and -1                        ran to 237 ns, 14 cycles (doc/notes/irr_through_quads.rst)
lock, tt, ``--at fin=10.3e9 --at code=0``              drift 0.223 deg, lag of Q 83.56 deg, swing 446.7 mVpp,
                                                       largest Vce 1.345 V, lock time 13.7 ns, 22,606 time points
=====================================================  ======================================================

The lock run's figures lie within the spread of the CI run of commit 112a875 at tt, and it took 22,606 time
points, where every lock run of that CI run took 30,367 to 31,302. The trim and ripple benches were not run with
these sources. The block benches iq_buffer_input, iq_buffer_startup and iq_buffer_swing, run directly in ngspice
with the quad load before and after its new ports, printed the same figures to every digit.
