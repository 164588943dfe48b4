Design review
=============

The architecture was reviewed before design work by reading and hand calculation against the
specification, the locked limits and the PDK's device models. Each finding below came with a
failing case, and the architecture was changed before the blocks were designed. The last column
names the bench figure or test that now covers the finding. Bench figures are printed by
``signoff run signoff/sorrel_quad.toml``.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The trim steers the tails by up to 12.5%, so I and Q amplitudes differ by that much and
       image rejection falls to 18 dB at codes 0 and 63, which the phase detector cannot see.
     - blocking
     - Each ring output feeds a limiting pair on a fixed tail before the emitter followers.
     - ``trim.amp_imbalance_db`` (codes 0 and 63), ``cal.amp_imbalance_db`` (code reached)
   * - Inverting Q after its transconductor delays Q alone by 1.4 to 4.5 ps (2.8 to 9 degrees),
       which the two-pass mean does not cancel.
     - blocking
     - An identical commutator, held straight, sits in the I path. The detector taps the quad
       bases on equal routes, with a skew budget of 0.3 degrees.
     - detector block testbench (``benches/blocks``), skew with q_inv low and high
   * - A model whose second pass inverts the offset with the signal nulls both passes at the same
       point and cancels nothing.
     - blocking
     - The model's second decision is sign(-phase error - skew + offset) before the controller
       inverts it.
     - ``logic.failures``: phase error of plus and minus 3 degrees against offset of plus and
       minus 2 degrees, all four signs, result within one step of the null
   * - A 1.08 V logic level saturates a commutator or starves an npn steering switch in the
       2.5 V stacks.
     - blocking
     - sg13_hv level shifters with no static current, inside the trim DAC and the detector.
     - ``trim`` DC sweep of all 64 codes at every corner, including 1.08 V logic at slow
   * - The trim window was miscomputed. From code 32 to 63 there are 31 steps, so the mean step
       must lie between 0.1935 and 0.25 degrees, while corners alone move the phase per step by
       about 1.28.
     - erodes trim_step
     - Window restated. The phase per step is measured at slow and fast.
     - ``trim.span_low_deg``, ``trim.span_high_deg``, ``trim.step_max_deg`` and the per-code
       figures at every corner
   * - With a pair switched, its emitters sit at 1.83 V at the fast corner, and the tail then
       sees 1.53 to 1.60 V.
     - blocking
     - A series resistor between each pair's emitters and its tail collector, and at least 0.45 V
       of tail degeneration.
     - ``lock.vce_max_v`` at both band edges and codes 0, 32 and 63
   * - Once the detector's bias is removed, its followers hold up to 2.1 V above sinks whose
       emitters sit at vss.
     - blocking
     - An sg13_hv PMOS header on vcc_cal, sg13_hv NMOS clamps on the hold, filter, s and d nodes,
       and AC-coupled inputs whose bias collapses.
     - ``cal.vce_max_v`` and ``cal.pd_current_ua`` at every corner
   * - The free-running frequency moves to 4.9 GHz at slow and 6.2 GHz at fast, so the lock range
       needed is about three times the band.
     - blocking
     - Injection set for at least 25% one-sided lock range at every corner and trim extreme.
     - ``lock.drift_deg`` at both band edges, rows ``lock_slow_hot_*`` (slow models at 85 C); ``make lock-edges`` on the extracted netlist (not run to the end on the current cells)
   * - Supply ripple reaches both tail bases through the input buffer's loads and a 72 MHz
       coupling corner, about -29 dBc of sideband.
     - blocking
     - The input buffer's output common mode is held independent of vcc.
     - ``ripple.spur_dbc`` and ``ripple.tail_ripple_a_pct`` at both band edges
   * - Ripple and start-up were judged at 11 GHz, while the band edges raise phase sensitivity
       and lock time by 1.6 to 1.9 times.
     - erodes ripple and startup
     - Ripple runs at 10.3 and 11.65 GHz, start-up at both band edges and three codes.
     - ``ripple.spur_dbc`` and ``lock.lock_time_ns`` at the band edges
   * - The second search started from the first result, and the detector had 5 ns to wake.
     - blocking for large errors
     - No decision in the cycle that turns the detector on or flips q_inv. Both searches start
       at code 32, and done rises at edge 14.
     - ``cal.cycles``, and ``logic.failures`` (every trial code of both searches)
   * - 200 mVpp could be read as the source EMF, and three locked transients need more than the
       mismatch bench's budget.
     - erodes lock margin and CI time
     - 200 mVpp is the differential voltage into a matched load (400 mVpp EMF). The mismatch
       budget is 250,000 points a sample.
     - source of ``benches/fixture.spice``; the mismatch bench is not built yet

A second reading of the plan against the specification added four cases.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With a stuck comparator the two searches end at 0 and 63, their mean is 32, and the cal
       rows pass on a symmetric ring that needed no trim.
     - blocking
     - The cal bench also runs with I advanced and Q delayed by about 2 degrees each, or the
       reverse, by a resistive shunt on one pair of pins and a capacitive one on the other, and
       must start below 32 dB and end at or above it. Either shunt alone also unbalanced the
       amplitudes (1.1 dB for 60 fF, 0.54 dB for 715 ohm), which no phase trim can correct.
     - rows ``cal_unbalanced`` and ``cal_unbalanced_before``
   * - With vcc up and iref absent, the ring's tail transistors see at least 2.1 V.
     - blocking
     - Port rule: iref flows whenever vcc is above 1.5 V. Every bench brings iref in as vcc passes
       1.5 V, and the lock bench also removes it as vcc falls through 1.5 V.
     - ``lock.vce_max_v`` and ``cal.vce_max_v``
   * - The lock rows could pass on the schematic while the drawn core loses lock.
     - blocking at release
     - The lock bench is to be held on the extracted divider and DAC.
     - not built yet (listed in signoff/pending)
   * - A start held high until done launches a second calibration.
     - blocking
     - start is taken on its rising edge and must fall before another run. done falls at edge 0
       of each run.
     - ``logic.failures`` (start held high for 40 cycles past done)

The first whole circuit was read again against the specification, with its sign-off figures, waveforms
of its runs and a few runs that no bench makes. The cases below name the bench figure, record or note
that now covers each of them.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The phase moves 0.224, 0.207 and 0.125 degrees a code at slow, tt and fast, and the end steps
       are 1.55 times the mean, a product near 2.8 against the 1.29 that the trim window allows.
     - blocks the trim rows
     - Measured variable by variable: the slope follows the npn13G2 speed (4.6 times over
       temperature, 3.2 times over the HBT corners). Three changes were simulated and none met the
       window, so the rows stay open with their figures.
     - ``trim`` bench at every corner; doc/notes/trim_mechanism.rst; signoff/pending
   * - The quads move the other way from the ring's own outputs, and the block testbench with
       stand-in buffers shows the opposite sign of the whole circuit.
     - misleads block-level trim design
     - The quads follow the zero crossings of the ring outputs, whose third harmonic (0.22 of the
       fundamental on the weaker stage) moves them against the fundamental. The buffers add no
       amplitude-to-phase conversion of their own.
     - ``trim.ring_error_code*_deg`` beside ``trim.error_code*_deg``; ``make trim-sweep``, record not yet made (ring and
       quad bases, settled, every code at tt and fast)
   * - Codes 31 and 32 read within 0.04 degrees of each other at every corner.
     - erodes trim_step and the search
     - Not a settling artefact: the phase settles within 4 ns of each code step, and separate runs
       per code agree. The middle of the curve is shallow because the ring pulls its outputs back
       towards quadrature, and the carry itself moves about 50 fF of DAC capacitance from one tail
       base feed to the other.
     - ``trim.settling_deg``; doc/notes/trim_mechanism.rst; ``make trim-sweep``, whose record is not
       yet made (signoff/pending, trim_sweep_record)
   * - With I and Q 4 degrees apart the loop ends 0.7 to 0.9 degrees from quadrature at tt and
       1.2 to 1.5 at slow.
     - blocks the stretch, erodes cal_irr
     - The detector settles between the fundamental and the zero crossings of the LO, which a
       capacitive imbalance moves apart. A 40 fF capacitor across each limiter's loads halves the
       third harmonic at the quad bases.
     - ``cal.phase_error_after_deg`` with unbalance +1 and -1 at every corner;
       doc/notes/loop_residual.rst
   * - The stretch row is met where the loop has nothing to do, since the symmetric schematic gives
       72 to 78 dB at code 32.
     - misleading report
     - The stretch is also judged with I and Q unbalanced.
     - row ``irr_stretch_unbalanced``
   * - A supply that rises over microseconds visits quasi-static states that no 40 ns ramp does.
     - may block vce
     - DC sweep of vcc from 0 to the supply and back, with iref from the lowest vcc that the pin
       takes and from 1.5 V.
     - row ``vce_quasi_static`` (``powerup.vce_max_v``)
   * - CI took about an hour before the core was drawn.
     - risks every landing
     - The calibration starts 10 ns earlier with a 10 ns window before it, and benches without ripple
       no longer carry a zero-height ripple pulse, which cut a lock run from 6.1 to 4.4 CPU-minutes.
       Running both configurations side by side with more runs than cores made every run slower and
       was reverted. A lock run on the extracted core takes 3.4 times the CPU time of the schematic,
       so the extracted core waits for a layout with fewer devices. CI still takes more than 60
       minutes.
     - README bench table from the CI run; doc/notes/ci_time.rst; signoff/pending (ci_time,
       lock_on_extracted_core)
   * - Nothing had been run with mismatch.
     - may block trim_step and the loop
     - ``make mismatch-record`` runs fixed seeds at each corner through the trim bench and the
       detector's testbench with the kit's mismatch models, and the loop on the seeds with the largest
       raw error.
     - doc/records/mismatch.md (4 of 10 seeds a corner, no loop runs); signoff/pending
       (mismatch_record_partial)
   * - On the record's seeds the detector's I-Q skew in its block testbench is -3.0 to +6.0 degrees
       against the architecture's 0.3, and the two-pass search cancels offset, not skew.
     - may block cal_irr under mismatch
     - None yet: the detector's pairs are not sized or drawn for matching, and the loop has not run
       on these seeds to show what the skew does to the rejection.
     - doc/records/mismatch.md; signoff/pending (mismatch_detector_skew)
   * - On a few seeds the 31 to 32 carry of the former DAC ranged from 0.14 to 1.55 LSB, which alone
       breaks trim_step at 0.2 degrees a code.
     - blocks trim_step under mismatch
     - Bit units of 2 um by 3 um, each bit one instance, a reference of their own, drawn in
       common-centroid order: 0.19 LSB at 3 sigma on that carry by the kit's mismatch model.
     - doc/notes/trim_dac_matching.rst; ``trim.dac_carry_*_lsb`` and ``trim.carry_*_deg``;
       doc/records/mismatch.md: carries 0.944 to 1.055 LSB and carry phase steps at most 0.246
       degrees on every seed, while the end steps of 0.29 to 0.35 degrees still miss trim_step

The trim DAC was then resized for matching, with a reference of its own for the fixed halves and two
start-up kicks on its gate nodes. A reviewer who had no part in the change read it against the
specification and ran the DAC's block testbenches at slow, fast and the crossings.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The larger DAC settles more slowly after power-up (tail difference within a quarter LSB 19 ns
       after the supplies at fast against 10 ns before), and the drawn core's own row, run from a 5 ns
       ramp over 40 ns, read 1.86 degrees of drift against 2 at slow.
     - erodes a margin
     - The core row now ramps over 40 ns, the shortest ramp the datasheet allows, and runs 100 ns.
     - row ``core_lock``; ``lock.lock_time_ns`` of the whole circuit at every corner
   * - The fixed halves overshoot by 15 to 22 % at start-up while the vc kick undershoots, because
       their reference cascode leaves saturation.
     - cosmetic
     - None. More tail current lowers the tails' Vce.
     - ``lock.vce_max_v``, ``cal.vce_max_v``
   * - The fixed reference's cascode has 0.16 V across it against 0.24 V of saturation voltage at
       85 C.
     - cosmetic
     - None. The fixed tail moves by less than 0.5 % over temperature.
     - DAC DC sweep of the trim bench
   * - The DAC testbench's steering figure divides each bit's move by the DAC's own mean step, so a
       loss common to every bit cannot fail it.
     - verification gap
     - Checked directly against each bit source's own current at ss_bcs_hot and 1.08 V logic:
       every bit steers 99.990 %. The testbench now divides each bit's move by its source's drain
       current: 99.99 % at tt, slow and fast.
     - ``trim_dac_dc.steer_min_pct`` (``make crossed-corners``)
   * - The note added the length terms of the 15 to 16 carry over 341 units instead of 85.
     - cosmetic
     - Corrected. The carry is 0.134 LSB at 3 sigma.
     - doc/notes/trim_dac_matching.rst

The benches of the whole circuit then took the extracted divider and trim DAC, the detector was rebuilt
for matching and the input buffer was mended at the crossings. Each of the two cell changes was read
by a reviewer who had no part in it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Every bench of the whole circuit simulated the schematic divider and trim DAC with estimated
       wire loads, and the extracted trim DAC, with every unit and dummy a transistor of its own, made
       a lock run three times slower.
     - verification gap
     - The benches take the extracted netlists. ``layout/reduce.py`` merges units that share all four
       nets and their size into one instance with ``m`` and leaves out dummies with every terminal
       on one net, and signoff matches the merged netlist against the schematic and the layout.
     - every row of ``signoff/sorrel_quad.toml``; ``tests/test_reduce.py``
   * - The drawn wiring loads the ring by about twice the estimate, so it ran free at 4.92 GHz
       against 5.49 GHz and the trim span at tt fell from 6.6 to 3.6 deg.
     - erodes a margin
     - Delay lines narrowed from 7.8 to 6.2 um at the same resistance, 5.60 GHz free-running on the
       extracted netlist. The span at tt is 5.3 to 5.5 deg.
     - doc/notes/divider_drawn_frequency.rst; rows ``trim_span_low``, ``trim_span_high``, ``lock``
   * - On the extracted core the steps at the ends of the code range are 0.51 to 0.53 deg at tt
       against 0.16 deg in the middle, while the ring's own phase hardly moves there.
     - blocks trim_step
     - None found within the session. The trim rows stay open with their figures.
     - row ``trim_step``; signoff/pending
   * - Merged units share one mismatch draw, which would overstate a bit's mismatch by the square
       root of its unit count.
     - verification gap
     - The mismatch record keeps the schematic trim DAC, whose bits are separate instances, and takes
       only the divider, which has nothing to merge, from its extraction.
     - records/mismatch.toml
   * - The cal runs took about 22 CPU-minutes each at reltol 1e-4, nine of them in every CI run.
     - verification gap
     - The cal bench runs at reltol 1e-3, checked against a run at 1e-4: the same code, 0.13 deg and
       1.1 dB apart after calibration.
     - doc/notes/ci_time.rst
   * - Under the kit's mismatch models the detector's I-Q skew was -3.0 to +6.0 deg, because both
       devices of a commutator pair split the current by their area ratio and Q inverted used other
       pairs.
     - blocks cal_irr under mismatch
     - Each pin drives separate transconductors for the sum and difference channels, and one device
       of each commutator pair conducts. Skew is -0.49 to +0.55 deg on 10 samples at tt, still beyond
       the 0.3 deg budget on half of them.
     - doc/notes/detector_matching.rst; signoff/pending (mismatch_detector_skew)
   * - At the crossing ss_bcs_hot the input buffer gave 419 mVpp at the tail bases against 600, with
       a fifth of its 50 uA reference lost to base current of the wcs npn13G2 at 85 C.
     - erodes the lock range at a crossing
     - nmos tail mirror with a reference share from rhigh, and Nx=3 in the pair: 562 mVpp there,
       628 mVpp at ss_cold_bcs, 668 mVpp or more at the locked corners.
     - doc/notes/crossed_corners.rst; signoff/pending (crossed_lo_buffer_injection)

The reviewer of the detector change found the following, by reading, hand calculation and five runs of
the detector's and the comparator's testbenches. The fixes proposed in rows 1 to 3 were not made in that
change. The wider filter resistors of row 2 were made afterwards, and the coupling of row 1 was tried and not
taken; what is still open stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Skew sigma 0.32 deg on 10 samples at tt, half of them beyond the 0.3 deg budget. The 13 fF
       coupling capacitors put the input high-pass at 306 MHz, a 3.2 deg lead at 5.5 GHz, and the
       bases are now 46 % of that node, so the kit's 10 % area draw gives about 0.1 deg sigma there.
     - blocks the skew budget, erodes the stretch
     - Tried later and not taken: 31 fF coupling capacitors with 60 kohm bias resistors moved the skew of
       samples 10001 to 10003 by only 0.07 to 0.12 deg, and cost 46 % more pin load, 1.457 V of Vce at
       fast and up to 0.5 deg of error at the first decision after wake-up. The rest needs more current
       per device.
     - signoff/pending (mismatch_detector_skew); ``detector_skew`` of the mismatch record
   * - Offset sigma 3.8 deg at tt (up to 7.0 deg), mostly from the ratio of the output filter and
       divider resistors (w=0.5 um, 0.51 % ratio sigma, about 4.7 deg by calculation; +1.4 % on
       xr_div_s alone gave 3.7 deg). With the comparator's estimated 2.2 to 3.1 deg the two searches
       can clip against a trim range of about +-5 deg, and a hand model of the search put 1.6 % of
       samples at fast below 32 dB.
     - erodes a margin, near blocking for mismatch_irr at fast
     - Made later: filter and divider resistors at w=2 um with the same values, and the filter
       capacitors 3 and 7 fF smaller for the resistors' own. On samples 10001 to 10003 of seed 1 at tt
       the offset went from 1.57, 2.32 and -2.64 deg to 1.27, 0.92 and -0.84 deg, with the slope, skew and
       settling unchanged without mismatch.
     - doc/notes/detector_matching.rst; signoff/pending (mismatch_detector_offset); loop runs of the
       mismatch record
   * - The slope fell from 1.63 to 1.30 mV/deg at tt, and to 0.96 and 0.90 mV/deg at the smallest
       swings of fast and slow, so comparator and kT/C noise of about 0.3 mV is 0.24 to 0.35 deg a
       decision.
     - erodes the stretch
     - Not made: the 30 fF coupling of row 1 raises the base swing from 0.5 to about 0.7 of the pin's.
     - signoff/pending (mismatch_detector_skew)
   * - The detector testbench leaves the comparator's offset out of ``offset_deg``, drives clean sines
       at 500 mVpp where the circuit gives 410 to 469 mVpp with a third harmonic, and its
       ``wrong_calls`` counts against a null at 0 deg, so it reads up to 8 under mismatch.
     - verification gap
     - Open.
     - ``benches/blocks/sumdiff_detector_phase.sp``
   * - Headroom, Vce (1.28 V at fast with 410 mVpp, 1.24 V at slow with 300 mVpp), power-down and
       wake-up, and the input load (9.31 fF on, 8.99 fF off, equal on I and Q at tt).
     - none
     - None needed.
     - detector testbench; load testbench at tt only

The reviewer of the input buffer change found the following, by hand calculation, the kit's models and
single runs of the buffer's testbench, the ripple bench and operating points. The fixes proposed in rows 1
to 3 and 10 were not made, so the buffer's injection stays open in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ss_bcs_hot at 2.375 V gives 530 mVpp against 600 (562 at 2.625 V), because the rhigh share
       follows vcc, so the crossings as run no longer hold the worst case.
     - blocks the injection budget at a crossing
     - Not made: an extra tail current that tracks the slow hot HBT rather than vcc and rhigh, sized
       at ss_bcs_hot and 2.375 V.
     - signoff/pending (crossed_lo_buffer_injection); a crossing at 2.375 V in ``sorrel.kit.CROSSINGS``
   * - At 11.65 GHz ss_cold_bcs reads 607 mVpp against 628 at 11 GHz, while the crossed record runs
       11 GHz only.
     - erodes a margin, verification gap
     - Not made: the swing judged at both band edges in the crossed record.
     - ``make crossed-corners``
   * - rhigh and rppd move apart in the kit's statistics (sheet sigma 8.3 % against 3.3 %), which the
       bcs and wcs corners never do. With rhigh alone at its wcs sheet, ss_cold_bcs gives 584 mVpp.
     - erodes a margin
     - Not made: the extra current from rppd or from a reference that does not depend on rhigh.
     - signoff/pending (crossed_lo_buffer_injection)
   * - The 1.3 pF tail gate behind about 5 kohm settles with a time constant near 6 ns, so after a
       40 ns ramp the tail is within 1 % only at 52 to 62 ns against 42 ns before.
     - erodes a margin
     - None. The lock time stays far below its 50 ns limit; the comment was corrected.
     - ``lock.lock_time_ns``, ``cal.irr_before_db``
   * - Supply ripple through the new path from vcc: at 100 MHz the tail moves 0.70 mA/V against
       1.65 mA/V before, and the spur at tt and 11.65 GHz is -38.6 dBc against -38.2 dBc.
     - none
     - None needed.
     - row ``ripple``
   * - The tail moves 3.4 % for 5 % of vcc (0.3 % before), and at fast the buffer draws 0.74 mA more.
     - cosmetic
     - None. No row limits power at fast; the datasheet gives it.
     - ``cal.power_mw``
   * - The tail turns on through rhigh before iref arrives (0.34 to 0.82 mA at 1.45 V of vcc), with the
       pair's Vce at most 0.92 V at slow, tt, fast and ss_bcs_hot.
     - cosmetic
     - None. The bleed's comment was corrected.
     - row ``vce_quasi_static``
   * - Threshold mismatch of the reference gives about 0.9 % sigma of tail current, 15 mVpp of swing at
       3 sigma.
     - erodes a margin
     - Not made: larger reference devices.
     - none yet
   * - Values in comments (rhigh 23.7 kohm, a 26 uA share, the switched current at hot corners, a 3 ns
       settling that applied only to the filter node).
     - cosmetic
     - Corrected.
     - cells/lo_buffer.spice

The first runs of every bench on the extracted core added the following.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The drawn trim DAC settles in 10 ns from code 31 to 32 and in 15 ns over the full scale at slow
       (1.6 and 5.6 ns on the schematic), while the comparator decides 5 ns after each code change, so the
       loop ends at code 48 at slow with I and Q balanced (39.3 dB) and 1.0 to 1.5 deg from quadrature with
       them unbalanced.
     - blocks the loop's residual and the stretch
     - The switch gate lines drawn beside their own bit (13 to 26 fF instead of 114 to 151 fF), bias tracks
       a free slot from switching ones, unit tracks only as far as their units and the two tails apart:
       6.8 ns from 31 to 32 and 11.5 ns over the full scale at slow, and the loop's residual with
       unbalance +1 went from -1.00, -1.52 and -0.93 deg to -0.18, -0.34 and -0.30 deg at slow, tt and fast
       (CI run of commit 112a875). Stronger shifters settled faster but lost operating points in the DC
       sweeps, and switch drivers of their own were slower; neither was kept.
     - doc/notes/trim_dac_drawn_settling.rst; ``benches/blocks/trim_dac_step.sp`` on the extracted
       netlist; rows ``cal_unbalanced`` and ``irr_stretch_unbalanced``
   * - A lock run takes 2 to 3 times as long on the extracted core, so the CI run of commit 6fdab98 passed
       60 minutes and its runs passed the 30-minute limit while other runs shared the machine.
     - verification gap
     - The KLU solver, checked against the default on the core, cal and lock benches, a 45-minute limit
       on the lock, trim and ripple benches, and a 4 ps step limit on the lock bench, checked against 3 ps.
     - doc/notes/ci_time.rst; signoff/pending (ci_time)
   * - With the extracted core, runs stopped with a time step too small at corners of the bench's pulse
       sources: the ripple run at tt and 11.65 GHz, then cal runs at a clock edge (trapezoidal at tt,
       Gear at slow). A run that stops gives no figure and fails its rows.
     - verification gap
     - The ripple and the cal bench's clock come from smooth sources with the same 10 to 90 % edge times
       and edge centres, which read the ripple spur within 0.006 dB of the pulse.
     - doc/notes/ripple_breakpoints.rst; rows ``ripple`` and ``cal_unbalanced`` at every corner
   * - The trim bench's DC sweep of the 64 codes, one operating point a code from scratch, lost 7 of them at
       tt in the CI run of commit 112a875 (and 1 to 9 a corner with stronger level shifters), so the trim
       rows had no tt figure.
     - verification gap
     - One DC sweep of a code source, each point from the one before, with rshunt=1e10 and gmin stepped by
       a factor of 3 (finding 22 below).
     - doc/notes/trim_dac_dc_sweep.rst; rows ``trim_span_low``, ``trim_span_high`` and ``trim_step``

The drawn core and the plan for the model were then reviewed again (findings 22 to 30 of that review). Each
case below names the fix that was made and the bench, row or record that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The trim bench gives no figure at tt: 7 of the 64 operating points of its DC sweep fail on the
       extracted trim DAC, 4 to 6 on each mismatch sample.
     - blocks the trim rows at tt
     - One DC sweep of a code source from which the six bit levels follow through the standard cells, each
       point starting from the one before, with rshunt=1e10 and gmin stepped by a factor of 3. Every code
       converged at tt, slow and fast and on ten mismatch samples. Each line of the sweep carries the code
       read back at the DAC's inputs, and a missing, repeated or misread code fails the run. The tt run now
       reads spans of 6.09 and 6.05 deg and a largest step of 0.436 deg.
     - doc/notes/trim_dac_dc_sweep.rst; trim bench at every corner; ``tests/test_post.py``
   * - A cal run on mismatch sample 70002 stopped at 60 ns, the corner of the start source's edge.
     - blocks the mismatch row
     - Start, reset, iref, the code drivers and the supply ramps' bends are smooth sources with the old edge
       times. Both samples of ``--samples 2 --seed 7`` now run to the end.
     - doc/notes/smooth_source_edges.rst; cal bench on samples 70001 and 70002
   * - Image rejection is taken from the LO fundamentals while the quads switch at its zero crossings,
       0.4 to 0.46 deg apart with the unbalance networks.
     - erodes the stretch rows
     - Two 10 mV RF tones into both quads at the LO plus 200 MHz and minus 700 MHz, the Hartley sum of the
       IF phasors with an exact quarter period, and the rows take the lower of the two figures. At tt with
       unbalance +1 the quads read 44.3 dB against 46.8 dB from the fundamentals. The tones moved the
       phase after calibration by 0.00003 deg and left the code unchanged.
     - doc/notes/irr_through_quads.rst; cal bench figures ``irr_after_quads_db`` and ``irr_after_lo_db``
   * - The agreement row would have read another bench's output.
     - blocks model_agree
     - The model bench simulates its own bit currents (a DC walk of seven codes), the LO path at the fit
       codes 4, 16, 48 and 60 and at the reference codes 0, 32 and 63, fits and runs the compiled model.
     - doc/notes/model.rst; row ``model_agree``
   * - A mismatch sample of 250,000 time points would take CI past its limit.
     - blocks CI
     - One ngspice session a sample with no second lock: the DAC walk, lock, four 2.5 ns windows, a pause in
       which the sample's model is fitted and calibrated, and one window at the code reached. About 24,000
       time points and 6 to 9 CPU-minutes a sample.
     - doc/notes/mismatch_bench.rst; mismatch bench
   * - Averaging the two codes cancels offset only on a straight trim curve.
     - erodes mismatch_irr
     - None yet. The mismatch bench runs the controller's searches on each sample's model but takes the
       detector's skew and offset and the comparator's offset as zero, because they are not simulated in
       the sample's session. The compressive steering stage of the architecture is the lever.
     - signoff/pending (mismatch_detector_offset); ``tests/test_model.py`` (residual of a 3.5 deg offset)
   * - The model's supply and temperature terms are fitted but never judged.
     - unverified property
     - The terms are in the model and stay zero: the model holds at the corner of its fit only, as
       doc/notes/model.rst states. The record that would fit and judge them is not built.
     - signoff/pending (model_sweep_record)
   * - A 200-seed yield drawn from 10 samples overstates what is known.
     - misleading record
     - None yet: the yield record is not built.
     - signoff/pending (yield_record)
   * - CI is over its time with the model's rows to come.
     - risks every landing
     - The lock bench at a 6 ps step limit and the ripple bench over 103 ns at 4 ps with a plain window over
       the last four ripple periods, each checked against the old settings at two or one worst cases. The
       trim bench keeps 2 ps (3 ps moved its spans by 0.09 deg) and the cal bench 4 ps (6 ps moved the phase
       after calibration by 0.2 deg).
     - doc/notes/ci_time.rst; README bench table

The phase model, its bench, the mismatch bench and the measurement through the quads were then read by a
reviewer who had no part in them, with pytest, one trim run at tt and hand calculation with the project's own
functions. The calibration's sign, the steered fraction, the separation of fit and reference codes, the check
of the compiled model, the failure of stopped or lost runs, the single session of a mismatch sample, the sign
and normalisation of the Hartley figure and the tones' effect on the LO were found to hold.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The model bench's own transistor phase at codes 0 and 63 moves with its step limit and schedule by about
       as much as agree_deg: the trim bench (2 ps, code 0 held from power-up) read -6.363 and +5.774 deg where
       the model bench (4 ps, code 0 reached from code 4) read -6.116 and +5.566 deg, on the same netlists at
       tt.
     - erodes model_agree
     - None yet. A tight reference run of the model bench's LO path at 2 ps, with the movement at codes 0, 32
       and 63 recorded, is next.
     - model bench; doc/notes/model.rst
   * - No run shows on transistors that a wrong bit current moves the phase as the model says: the planted
       fault's turn-back at code 31 is read from the model alone.
     - misleading report
     - None yet. Code 31 in the model bench's schedule (about 3,000 time points) with the transistors' step
       from 31 to 32 printed beside min_step_deg is the fix asked for.
     - fault dac_msb_switch_narrow; row trim_monotonic
   * - The model's odd cubic was chosen on the codes it is judged at, and fits mismatch samples poorly (0.07 to
       0.21 deg rms against 0.017 nominal). At tt sample 10001 the model gave -0.022 deg at code 23 where the
       transistors read +0.406 deg, because a mismatch between the tail mirrors offsets the ring's fraction and
       makes an even term.
     - erodes mismatch_irr
     - None yet. x read at the ring tails, an x squared term and a fifth fit code are asked for.
     - mismatch bench (fit_rms_deg, model and transistor error at the code reached)
   * - No limit holds the settling of the windows that are fitted and judged. A 0.25 deg creep at code 4 moves
       the code reached on the tt curve from 34 to 33.
     - minor
     - None yet: settling is printed and not judged.
     - model and mismatch benches (settling figures)
   * - The model's temperature and supply terms are never fitted or judged, and make model-sweep does not
       exist.
     - blocks the specified model
     - Open: the model holds at the corner of its fit only, as its note states.
     - signoff/pending (model_sweep_record)
   * - make yield does not exist, and the joint spread it would draw from has no detector or comparator column.
     - blocks the specified record
     - Open.
     - signoff/pending (yield_record)
   * - The mismatch bench calibrates with an ideal detector and comparator. With a raw error of -1.57 deg, 3.5
       deg of offset and 0.55 deg of skew the tt curve leaves 1.42 deg, which with fast sample 10001's 0.365 dB
       imbalance gives 32.26 dB against the 33.45 dB reported.
     - erodes mismatch_irr
     - Open: settled detector readings at both settings of q_inv in the same session are asked for.
     - signoff/pending (mismatch_irr, mismatch_detector_offset)
   * - mismatch_irr is taken from the LO fundamentals only, while the cal rows take the lower of the LO and the
       quads.
     - erodes mismatch_irr
     - Open: the two RF tones in the mismatch session.
     - signoff/pending (mismatch_irr)
   * - Through the quads, a mismatch sample of the cal bench reads 38.00 dB against 46.53 dB from the LO,
       because the receiver model's own devices are drawn too and its two quads differ by 0.19 dB of IF gain.
     - misleading report
     - None yet. The receiver's own imbalance is to be measured and printed, or its devices kept out of the
       draw.
     - cal bench with samples
   * - Untrimmed amplitude imbalance takes most of mismatch_irr's margin: Q over I read 0.22 to 0.37 dB on six
       samples, and the row fails at 0.437 dB with no phase error.
     - erodes mismatch_irr
     - Open: find and size down the source of the amplitude mismatch, and give it a budget.
     - mismatch record (q_over_i_reached_db)
   * - CI is over its budget with the mismatch row in it: about 630 to 715 CPU-minutes against about 500.
     - blocks CI
     - The mismatch row's 30 samples run as the record make mismatch-irr-record and not in CI.
     - signoff/pending (mismatch_irr, ci_time); README bench table
   * - The old mismatch record and the mismatch row come from different benches.
     - misleading report
     - doc/records/mismatch_irr.md is written from the mismatch bench's own runs; the old record stays as it
       was and is marked partial.
     - make mismatch-irr-record; signoff/pending (mismatch_record_partial)
   * - The project's row cal_unbalanced_before (at most 32 dB) takes the lower of the two figures before start,
       which errs towards passing while the receiver model is still settling.
     - minor
     - None yet: the higher of the two is asked for on that row.
     - cal bench, unbalanced cases
   * - figures.hartley_rejection_db does not check that its window holds whole periods of both IF tones: a 25
       ns window with tones at 200 and 300 MHz reads 9.87 dB against 41.2 dB. The bench's 10 and 20 ns windows
       do hold them.
     - minor
     - None yet: a check as in sideband_whole_dbc is asked for.
     - tests/test_figures.py
   * - The pending list and the model note were stale.
     - minor
     - Pending list rewritten, note corrected.
     - signoff/pending
   * - With the slow models at 85 C the extracted ring ran free at 4.72 GHz and did not lock at 11.65 GHz.
     - blocking
     - Delay lines narrowed from 6.2 to 4.7 um at the same resistance (5.32 GHz free-running there).
     - rows ``lock_slow_hot_*`` and ``quadrature_slow_hot_*``; doc/notes/divider_lock_slow_hot.rst
   * - At fast a mismatch sample's untrimmed error lay beyond its trim range (4.7 um lines, 40 % steering).
     - blocking
     - The trim DAC steers 49 % of each tail.
     - row ``mismatch_range_fast``; doc/notes/trim_range_mismatch.rst
   * - The locked trim rows named their attempts in prose, which signoff reads as file paths, so it judged none
       of the three.
     - misleading report
     - Lock mended; each attempt recorded in its own file.
     - rows ``trim_span_low``, ``trim_span_high``, ``trim_step``
