Settling of the drawn trim DAC
==============================

Failing case
------------

On the extracted core the loop no longer ends at quadrature. In the CI run of commit 6fdab98 (stopped
after 109 minutes, see doc/notes/ci_time.rst) the cal bench with I and Q balanced ended at code 33 at tt
and fast (55.2 dB) but at code 48 at slow: +1.23 degrees and 39.3 dB after calibration, against 54.6 dB
before. With I and Q moved about 4 degrees apart (``signoff sim signoff/sorrel_quad.toml cal``, the same
circuit with the KLU solver) the loop ended at code 3 and -1.52 degrees at tt with unbalance +1 (37.2 dB),
and at -1.00 degrees (code 3, 41.1 dB) and -0.17 degrees (code 57, 55.8 dB) at slow with +1 and -1. On the
schematic the same cases had ended within 0.30 degrees (CI run of commit 5ae1c46, doc/notes/loop_residual.rst).

Cause
-----

The controller changes the code on a rising clock edge and the comparator decides 5 ns later. In the balanced
cal run at slow the phase at the quad bases only began to move about 4.5 ns after the code changed from 32 to
48 (2.5 ns at tt), so the decision was taken on the phase of the code before, set the wrong bit and the search
ended in the upper half. Both searches make the same mistake, so it does not cancel.

The trim DAC's block testbench (``benches/blocks/trim_dac_step.sp``, ``python3 -m sorrel.run`` at slow) with
the extracted netlist in place of the schematic shows where the time goes:

.. list-table::
   :header-rows: 1

   * - Netlist, slow
     - Step 31 to 32 settles into 0.25 LSB (ns)
     - Full-scale step (ns)
     - 31 to 32 step within 5 ns (LSB)
   * - schematic
     - 1.6
     - 5.6
     - 1.00
   * - extracted, merged
     - 10.0
     - 15.4
     - 0.43
   * - extracted, every capacitor left out
     - 1.6
     - 5.8
     - 1.00

At tt the extracted DAC takes 8.1 and 14.4 ns. The drawn wiring is what slows it, and no single group of
capacitors does: leaving out the couplings between the cascode drain nodes c0 to c5, those between the
switch gate lines, every capacitor on the c nodes, every coupling of the bias lines vp, vc and vf to a node
that moves, or those of the reference ib, each left the full-scale step at 14 to 15 ns. The waveforms show
two mechanisms. The switch gate lines carry 114 to 151 fF of wiring each, which the 0.5 um by 1 um latch
PMOS of each level shifter charges, so h5 reached 2 V only 15 ns after the code edge at slow (3 ns on the
schematic). And every
switching event moves the shared bias lines vp, vc and vf by 10 to 35 mV, which then recover over about
10 ns (on the schematic vc moves 7 mV and is back within 2 ns); 2 pF of decoupling on each of them alone
did not shorten the step.

Attempt
-------

1. Stronger level shifters (latch PMOS 2 um by 0.45 um, pull-down NMOS 32 um, code inverters 2 um and 4 um)
   and the unit array's source and cascode-drain tracks drawn only in the rows that hold their group and only
   as far as its units, which took the wiring on c0 from 235 to 63 fF and on c3 from 277 to 206 fF. DRC, LVS,
   the layout fault and core_lock passed (``signoff run signoff/sorrel_core.toml``). On the extracted block
   the step from 31 to 32 settled in 7.4 ns and stood at 0.97 LSB after 5 ns, but the full-scale step still
   took 14.6 ns, held by the bias lines. The cal bench at slow with unbalance +1 on this netlist stopped at
   50 ns with 'timestep too small' in the quad load model. Not kept.

2. The switch gate lines (h, hb) and the shifters' second inputs (cb) routed beside their own bit instead of
   to the riser bank, which took their wiring from 114 to 151 fF to 13 to 26 fF, and the bias nets given the
   first tracks of every channel and of every unit row, a free slot away from nets that switch (the coupling
   of c5 to vp went from 107 to 4 fF, that of hb5 to vc from 16 to 0.1 fF). With the shifters of the schematic
   the step from 31 to 32 settled in 7.5 to 7.6 ns and the full-scale step in 12.8 to 13.8 ns at slow. The waveforms
   showed why: h5 still rose 5 to 7 ns after the code edge, because the 0.5 by 1 um latch pmos charges the
   switch gate itself. Not kept alone.
3. Two inverters between each latch node and its switch gate (1 um, then 4 um pmos and 2 um nmos). The latch
   nodes then reach both device rows, so they carried 33 fF, and the weak latch pmos still set the timing:
   7.2 ns for 31 to 32 and 14.4 ns over the full scale at slow. Not kept.
4. Attempt 1's shifters on attempt 2's routing, with the tracks confined to the rows and extent of their
   units and the two tails a free slot apart in every channel, in the fixed halves' rows and in the riser bank
   (the coupling of itail_a to itail_b went from 121 to 40 fF). DRC, LVS, the layout fault and core_lock pass
   (``signoff run signoff/sorrel_core.toml``), and the area stays at 90330 um2. The figures below and the
   loop runs after them are of this attempt. Not kept: in the CI run of commit 6872af6 the trim bench's DC
   sweep of the 64 codes lost 1 to 9 operating points at each corner and the powerup bench's sweep of vcc
   stopped at three of its six runs, so those rows had no figures. The same DC sweep at slow had no failure
   with the former DAC in place of the new one, 9 with the new one, and 1 and 2 with its latch pmos at
   0.5 by 1 um and 1 by 0.45 um, so the stronger cross-coupled latch and its wide pull-downs cost the
   operating point its convergence.
5. Attempt 4's routing with the shifters, latches and code inverters of the schematic, whose operating points
   converged in every CI run before. DRC and LVS pass and the area is 86738 um2. At slow the extracted block
   settles in 6.83 ns from 31 to 32, 7.62 ns from 32 to 31, 10.2 ns from 31 to 0 and 11.5 ns over the full
   scale. Kept; its loop figures are those of the CI run that follows it.

Settling of the extracted block (``benches/blocks/trim_dac_step.sp`` with the merged extraction,
``python3 -m sorrel.run``), in ns:

============  =======  ===========  ===========  ==========  ==========
Netlist       Corner   31 to 32     32 to 31     31 to 0     full scale
============  =======  ===========  ===========  ==========  ==========
attempt 4     slow     5.85         3.96         9.63        11.0
attempt 4     tt       3.39         2.69         8.23        9.32
attempt 4     fast     1.98         3.25         7.12        8.10
attempt 5     slow     6.83         7.62         10.2        11.5
attempt 5     tt       5.51         6.83         8.78        9.79
attempt 5     fast     5.24         6.49         7.60        8.69
============  =======  ===========  ===========  ==========  ==========

With attempt 4's latch the switch gates settled within 3 to 4 ns of the code edge at slow. What remains of the large steps is the
divider's tail mirror: its input moves by 290 mV over a full-scale step and settles with the 3 ns time constant
of the capacitor on its degeneration, and the DAC's output wiring and cascode drains (itail_a 143 fF, itail_b
162 fF) follow it, which shows as a slow tail in the DAC's current. The loop's large steps come first in each
search, where the phase is far from quadrature, so they are not the ones that set its residual.

With attempt 4's DAC the loop ended within two codes of quadrature where it had not before. Cal runs with
unbalance +1 on the extracted core (``signoff sim signoff/sorrel_quad.toml cal --at unbalance=1``, with the
detector's former filter resistors and the pulse clock):

=======  ===================================  ===================================
Corner   before (CI run of commit 91c255a)    with attempt 4
=======  ===================================  ===================================
slow     -1.00 deg, 41.1 dB, code 3           -0.18 deg, 55.3 dB, code 6
tt       -1.52 deg, 37.2 dB, code 3           -0.24 deg, 47.3 dB, code 6 (Gear integration)
fast     -0.93 deg, 39.0 dB, code 3           -0.30 deg, 42.0 dB, code 5
=======  ===================================  ===================================

The tt run with trapezoidal integration stopped at a clock edge, so the clock of the cal bench became a smooth
source (doc/notes/ripple_breakpoints.rst). At fast the same case with Gear integration ended at code 4, -0.41 deg
and 40.5 dB, one code from the trapezoidal run. In the CI run of commit 6872af6 (attempt 4, the detector's
wider filter resistors, the smooth clock) the loop ended within 0.34 deg of quadrature in every cal run that
finished: -0.02, -0.007 and -0.10 deg with I and Q balanced at tt, slow and fast (66.2, 66.5 and 60.8 dB, codes
35, 37 and 34 where the balanced slow run had ended at code 48), and -0.34, -0.18, +0.05, -0.30 and -0.05 deg
with them 4 degrees apart (tt +1, slow +1 and -1, fast +1 and -1). The run at tt with unbalance -1 stopped with
a time step too small at its last time point, 237 ns, in the receiver model's ``xquad_q.xq7``.

Attempt 5 keeps the loop's accuracy. In the CI run of commit 112a875 every cal run finished, and the loop ended
within 0.34 deg of quadrature everywhere:

=======  ==========================  ==========================  ==========================
Corner   balanced                    unbalance +1                unbalance -1
=======  ==========================  ==========================  ==========================
tt       -0.02 deg, 66.3 dB, 35      -0.34 deg, 46.9 dB, 7       +0.08 deg, 48.8 dB, 57
slow     -0.01 deg, 66.5 dB, 37      -0.18 deg, 55.3 dB, 6       +0.05 deg, 62.4 dB, 58
fast     -0.09 deg, 61.0 dB, 34      -0.30 deg, 42.0 dB, 5       -0.05 deg, 42.2 dB, 59
=======  ==========================  ==========================  ==========================

Each cell gives the phase error after calibration, the image rejection and the code reached. At fast the 0.13 dB
amplitude imbalance that the limiters leave near the ends of the code range holds the rejection near 42 dB
(doc/notes/loop_residual.rst). The 40 dB stretch rows are met at every corner.

Open
----

With attempt 5 the trim bench's DC sweep, one operating point a code solved from scratch, still lost 7 of its 64
points at tt in the CI run of commit 112a875 (codes 23, 25, 35, 48, 52, 59 and 61), while slow and fast lost none,
so the trim rows have no tt figure in that run. The cause is not traced. In a scratch copy of that deck
``rshunt=1e10`` left one failure (code 55), and a retry of a failed point inside the sweep's loop, keyed on the
current plot, never ran. Starting each point from the one before is next.
