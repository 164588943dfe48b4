Trim DAC sized for matching
===========================

The six bits of the trim DAC are drawn from units of 2 um by 3 um at 3.85 uA, each bit one instance of as many
fingers as it has units, over a cascode of 1.5 um by 0.45 um a unit. The bit units hang on their own gate node vp
with a reference of 26 of the same units at 100 uA. The two fixed halves keep the short units of 1.5 um by 0.5 um
on a second gate node vf with a reference of their own, because their mismatch is an offset that calibration
removes. The fixed halves carry 125 uA each and the bits 242 uA, so codes 0 and 63 steer 49 % of each tail
(doc/notes/trim_range_mismatch.rst). One cascode bias vc serves both. Two start-up kicks pull vp and vc down after power-up and stop before
either has settled. The sizes follow from the kit's mismatch model and the units' gm/ID below.

Mismatch model
--------------

The kit's hv pmos draws three terms for each instance, with one draw for all its fingers and for all copies made
with m.

=============  ============================  ==========================================
Term           Value                         Scaling
=============  ============================  ==========================================
delvto         4.5 mV um                     1/sqrt(m w l) over the whole instance
factuo         0.4 % um                      1/sqrt(m w l) over the whole instance
dl, dw         3 nm each                     none, one draw of the length and width
=============  ============================  ==========================================

A bit drawn as one instance of ng units therefore gets the area averaging of all its units in delvto and factuo,
but its whole current moves with one draw of dl. A 3 nm change of length moves a unit's current by 0.83 to 1.03 % at
l=0.5u, 0.16 % at 2 um and 0.106 % at 3 um (ngspice, over the three corners). This per-instance length term,
not delvto, set the length of the units.

Sizing
------

The step at the 31 to 32 carry is bit 5 less bits 0 to 4, so its area terms add over 63 units and its length
terms over 32 units in one draw and sqrt(341) units in five. The 15 to 16 and 47 to 48 carries are bit 4 less bits 0 to
3, so their area terms add over 31 units and their length terms over 16 units in one draw and sqrt(85) units in
four. The unit's gm/ID was taken at 3.85 uA and 0.5 V across it.

=======================  =========  =========  =========
Figure                   tt         slow       fast
=======================  =========  =========  =========
gm/ID of the unit        3.01 /V    3.42 /V    2.70 /V
unit, area terms         0.58 %     0.65 %     0.52 %
31 to 32, area terms     0.046 LSB  0.052 LSB  0.041 LSB
31 to 32, dl             0.039 LSB  0.039 LSB  0.039 LSB
31 to 32, 3 sigma        0.18 LSB   0.19 LSB   0.17 LSB
15 to 16, 3 sigma        0.11 LSB   0.12 LSB   0.11 LSB
=======================  =========  =========  =========

The dw term adds 0.004 LSB. The former units of 1.5 um by 0.5 um ran at gm/ID 7.4 to 8.1 and give 1.4 LSB at
3 sigma on the 31 to 32 carry, about 0.3 LSB (sigma) each from the area terms and from dl, which agrees with
the spread of 0.14 to 1.55 LSB seen on a few seeds. A longer unit would cut the dl term further, but 3 um already
leaves the bit sources 0.45 V at the slow corner, where the tails sit at up to 1.48 V under a 2.375 V supply. The
fixed halves keep their short units and give an offset of about 0.74 LSB (sigma) between the tails at code 32,
which the calibration removes at the cost of about 0.15 deg of trim range.

Bias and start-up
-----------------

The bit reference xmp0 is 26 bit units fed by two copies of the input sink, 100 uA, and the fixed halves have a
reference of 16 short units at 50 uA on a third copy. The cascode bias xmpc is six bit units at 50 uA, 2.7 times
the unit density, which leaves 0.45 V across each bit source and 0.29 V across its cascode at slow. The ib sinks
are 5 um by 1 um, the same W/L as before, so that ib charges the gates of its five copies within a few ns.

vp holds about 2 pF of gate, 2.5 pF with its extracted wiring, and its reference gives it a time constant of about
7 ns. From the supply ramp it would take vp and vc 20 ns or more to slew to their values, which the row core_lock
of the drawn core, then a 5 ns ramp and a 40 ns run, did not allow. Each node therefore has a kick. A sense copy of the
node's devices (8 bit units on vp, one sixth of xmpc on vc) is compared with a sink on ib of about a quarter and
three quarters of the sense current. The kick on vp is a mirror of the sink's excess, 30 times over and at most
about 200 uA, so that it fades before vp reaches its value, because an undershoot of vp raises every bit's current.
The kick on vc is an inverter that switches a 2 um by 2 um pull-down, because an undershoot of vc only lengthens the
cascodes' headroom. Neither kick acts before ib does, so the nodes rise with vcc as before until the bias block
starts. Once settled, the kicks leave 18 to 55 nA on vp, a gain change of the LSB under 0.06 %.

The reference branches draw 212 uA from vcc against 100 uA before, 0.28 mW more at 2.5 V. The power of the whole
circuit was not run again with the new cell.

Block testbenches
-----------------

Each testbench was run with ``python3 -m sorrel.run DECK --corner C`` at the three locked corners, without
mismatch.

=======================================  ==========  ==========  ==========  ================================
trim_dac_dc, DC sweep of the 64 codes    tt          slow        fast        Required
=======================================  ==========  ==========  ==========  ================================
steer_min_pct                            99.99       99.99       99.99       at least 99
sum of the outputs                       496.2 uA    491.7 uA    500.9 uA
sum_spread_pct over the codes            0.0021      0.0063      0.0009      at most 1
carry 31 to 32                           0.99958     0.99935     0.99968     one LSB
bit 5 source, least Vsd                  0.52 V      0.45 V      0.59 V
bit 5 cascode, least Vsd                 0.41 V      0.29 V      0.54 V
tail node range                          1.19-1.37   1.29-1.48   1.09-1.27
=======================================  ==========  ==========  ==========  ================================

steer_min_pct is each bit's move into itail_a over its own source's drain current. The step and power-up
tables below are from the cell whose bits steered 40 % of each tail (32 reference units, fixed halves of 48
units), and were not run again on the present one.

=======================================  ==========  ==========  ==========
trim_dac_step, into a quarter LSB        tt          slow        fast
=======================================  ==========  ==========  ==========
31 to 32 and back                        1.41 ns     1.67 ns     1.33 ns
0 to 63 and back                         4.59 ns     5.64 ns     3.86 ns
=======================================  ==========  ==========  ==========

The step times are those of the divider's tail mirrors, which the testbench puts at the outputs, and the former
cell gave the same within 0.15 ns.

=================================================  ==========  ==========  ==========
trim_dac_powerup, from vcc at 90 %                 tt          slow        fast
=================================================  ==========  ==========  ==========
40 ns ramp, sum within 1 %                         12.1 ns     15.7 ns     12.0 ns
40 ns ramp, difference within a quarter LSB        19.6 ns     23.9 ns     19.1 ns
5 ns ramp, difference within a quarter LSB         34.9 ns     35.3 ns     37.0 ns
vp kick ends, 40 ns ramp                           5.5 ns      10.5 ns     3.5 ns
current left in the kicks                          40 nA       25 nA       55 nA
=================================================  ==========  ==========  ==========

The 40 ns ramp is the whole circuit's, with ib from the bias block, which starts when vcc passes 1.5 V, so the DAC
has settled well before the calibration starts at 70 ns. The former cell settled 9.8 ns after the ramp. The
divider's own testbench (divider_lock, 10.3 GHz, 40 ns ramp) locks within 4.3 ns of vcc at 90 % at every corner
at codes 0 and 63.

Layout
------

``layout/core.py`` now draws two unit arrays in bands, each in common-centroid order in its own ring of dummies:
the fixed halves and their reference (fa, fb, fref) in 4 rows of 24 short units on top, and the bits and their
reference (b0 to b5, ref) in 5 rows of 19 places below, bit 0 in the centre cell and the 6 places that the 89
units leave as dummies at the array's corners. The kicks and the extra sinks
lie in the device rows under the arrays. The trim DAC is 220.1 um by 394.0 um with 3.22 pF of extracted wiring capacitance.

``signoff run signoff/sorrel_core.toml`` passed DRC on both cells, LVS of trim_dac, the planted fault
dac_unit_wrong_tail (its unit now lies in the fixed band) and the row core_lock, which drifted 0.049 deg at tt,
1.857 deg at slow and 0.497 deg at fast against the limit of 2 deg, from a 5 ns ramp over 40 ns. The slow corner
was close to the limit, as it was before (1.47 deg), because the divider's own lock transient was still in the
window there. With a 40 ns ramp over 100 ns, the CI run of commit 17a869f read 0.0018, 0.044 and 0.030 deg. LVS of the divider
failed, because its schematic held the estimated wire loads cw_* at the time of the run.

Mismatch record
---------------

The record ``doc/records/mismatch.md`` holds the per-seed figures. ``make mismatch-record`` runs
``records/mismatch.py``, which calls ``signoff sim records/mismatch.toml`` with two samples and ``--seed 1`` to
``--seed 5`` at each corner, so that every corner runs the same ten seeds. signoff takes no fewer than two samples,
so the whole loop runs on the pair that holds each chosen seed, and the other seed of the pair is recorded too.
The trim, cal and detector benches of the record have names of their own in that configuration, so that the rows of
the locked limits file do not run them again without mismatch.

The record committed is partial: 4 of the 10 seeds at each corner (the two samples of ``--seed 1`` and
``--seed 2``), with ``--pairs 1 2 --no-loop``, on the cells and benches of commit 17a869f. On those 12 seeds
every carry step lies between 0.944 and 1.055 LSB (the 3 sigma estimate above is 0.19 LSB for the 31 to 32
carry and 0.12 to 0.13 LSB for the others), and the phase steps at the carries are at most 0.246 degrees.
The largest phase step of each seed, 0.29 to 0.35 degrees, is still the end step between codes 0 and 1 or
62 and 63, as without mismatch, so trim_step stays missed for that reason and not for the DAC. The raw
error at code 32 lies between -1.87 and +2.21 degrees, and the range leaves at least 1.05 degrees beyond it
on each side, but the span on one side falls below 6 degrees on 9 of the 12 seeds (2.3 to 5.9 degrees,
every seed at fast). The detector's I-Q skew in its block testbench, -3.0 to +6.0 degrees, misses the
architecture's 0.3 degrees on every seed (signoff/pending, mismatch_detector_skew).
