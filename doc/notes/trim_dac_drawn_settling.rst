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

What is left to try: switch drivers of their own beside each switch pair, so that the long lines carry only
the shifter's input; the bit and cascode bias lines decoupled to vcc right at the units and fed through a
resistor, so that a switching event does not reach the reference; and the comparator's decision later in
the clock cycle. signoff/pending lists the case (trim_dac_drawn_settling) until one of them holds the loop's
residual within two codes on the extracted core.
