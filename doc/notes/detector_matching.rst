Detector matching
=================

The sum and difference detector finds the sign of the I-Q phase error from the peaks of I+Q and I-Q. Each input
pin drives two npn13G2 transconductors of 0.15 mA. The collector current of one forms the pin's share of the sum
channel and that of the other its share of the difference channel. Every collector feeds a commutator pair of which
exactly one device conducts and passes the whole current to one load. The I pairs are held straight, and q_inv moves
each Q collector between the p and n load of its own channel. A Q transconductor therefore feeds the same channel in
both calibration passes, and inverting Q changes only which commutator device carries its current.

The architecture's budget for the detector (Blocks and budgets) is an I-Q skew of at most 0.3 degrees, where skew is
the mean of the two nulls, with Q straight and with Q inverted. The calibration averages the two passes, which
cancels offset but leaves skew in the trim.

Cause
-----

In the former cell each pin had one transconductor of 0.3 mA, and both devices of a commutator pair conducted at
once. They divided the collector current between the sum and difference loads in the ratio of their saturation
currents. The kit's mismatch model draws one area factor for each npn13G2 instance, with a standard deviation of
10 % whatever Nx is. Each device of a pair therefore took half of the current give or take 3.5 % of it (one
sigma), and a larger emitter would not have improved that. Only separate instances average their draws. The Q
currents are divided by one set of pairs with Q straight and by another with Q inverted. The change of the division
between the passes moves the null as a phase error does, so the two passes cannot cancel it. A share that is off by
a fraction x of the current moves the null of its pass by about 2x radians, or 4 degrees at one sigma. The I
commutator divides its current with the same pairs in both passes, which gives offset only.

With the kit's mismatch on, the former cell gave the following at tt (sumdiff_detector_phase, schematic). Seeds 1, 3,
4 and 5 were run with ``signoff sim records/mismatch.toml sampled_detector --samples 2 --seed N --corner tt -j 1``,
and seed 2 is taken from the Mismatch record.

=========  ==========  ============  ==================
Sample     skew (deg)  offset (deg)  Run
=========  ==========  ============  ==================
10001      1.005       0.178         seed 1
10002      5.626       -2.667        seed 1
20001      3.876       not printed   the Mismatch record
20002      -2.842      not printed   the Mismatch record
30001      -0.120      0.160         seed 3
30002      -1.319      -0.111        seed 3
40001      -1.320      -10.046       seed 4
40002      2.992       4.552         seed 4
50001      -2.666      0.031         seed 5
50002      2.660       -2.423        seed 5
=========  ==========  ============  ==================

The group runs below kept the mismatch of one group of devices and switched off that of all others, on sample
10001 at tt. They used a scratch copy of the kit's mismatch models in which every draw is still taken but scaled by
an instance parameter, so that the draws of all other devices stay as they were. The kit's own mm_ok=0 skips the
draw, which hands every later device another draw. The runs measured only the four points at 0.5 degrees either
side of quadrature. With every group on they gave a skew of 1.013 degrees, against 1.005 from the full testbench.

=================================================  ==========  ============
Devices with mismatch                              skew (deg)  offset (deg)
=================================================  ==========  ============
all                                                1.013       0.215
q commutator, xq_q1 to xq_q8                       0.837       -0.856
i commutator, xq_i1 to xq_i8                       0.000       2.136
transconductors with emitter and tail resistors    0.026       0.002
input capacitors and resistors                     0.023       0.002
loads, rectifiers, holds and output filters        0.013       -0.928
bias, base ladder, switches, header and shifters   0.008       0.002
=================================================  ==========  ============

Change
------

=====================  ==============================================  ==============================================
Devices                Former                                          Now
=====================  ==============================================  ==============================================
transconductors        4, Nx=1, 0.3 mA                                 8, Nx=1, 0.15 mA, one for each channel and pin
transconductor bias    142 ohm from each emitter to a 310 ohm tail     1.64k from each emitter to vss, 707 ohm across
                       shared by the pair                              each pair
commutators            16, both devices of a pair on                   16, one device of a pair on
input capacitors       30 fF                                           13 fF
=====================  ==============================================  ==============================================

The resistances are those of the kit's rppd at typical. The 1.64k resistors set each transconductor's current
with 0.25 V across them, so that a Vbe draw moves the current by about 1 % rather than 4 %. Across each pair,
707 ohm gives 290 ohm of degeneration a side, the former degeneration at half the current. The second base on each
pin raised the input capacitance at the pin from 9.4 to 11.8 fF with 30 fF coupling capacitors, so these were cut
to 13 fF, which keeps the input load at 9.3 fF. The base now sees half of the pin swing instead of 0.79 of it, and
the slope falls from 1.63 to 1.30 mV per degree at tt. The loads, rectifiers, bias, base ladder, power-down and
level shifters are unchanged.

The detector has new internal nodes, so the probe list of the whole-circuit benches must be made again
(``make probes``) before those benches run.

Measurement
-----------

The testbench extrapolates a null that lies beyond the points at 0.5 degrees either side of quadrature. The error
of that extrapolation nearly cancels in the skew when the offset is large, because the two nulls lie on opposite
sides. A sample of the former cell with an offset of -10.0 degrees (sample 40001, nulls at -11.37 and 8.73 degrees)
gave a skew of -1.320 degrees from the inner points and -1.322 degrees from the outer points. Points placed on
either side of each of its nulls (-12 and -11, 8.2 and 9.2 degrees, a scratch run) put the nulls at -11.43 and 8.79
degrees and the skew at -1.321 degrees. The error adds up when the skew itself is large. A sample with nulls at
2.96 and 8.29 degrees (sample 10002) gave 5.63 degrees from the inner points and 5.79 degrees from the outer ones. The testbench now takes each null from the two points on either
side of it, and from the outer pair (0.5 and 2 degrees) beyond them. Its printed names are unchanged. On the ten
samples of the new cell at tt, with nulls up to 7.5 degrees out, the two methods agree within 0.01 degrees.

Results
-------

With the kit's mismatch on, the new cell gave the following for seeds 1 to 5 at tt and seed 1 at slow and fast
(sumdiff_detector_phase, schematic, ``signoff sim records/mismatch.toml sampled_detector --samples 2 --seed N
--corner C -j 1``).

======  =========  ==========  ============
Corner  Sample     skew (deg)  offset (deg)
======  =========  ==========  ============
tt      10001      0.011       1.569
tt      10002      0.553       2.321
tt      20001      0.363       2.144
tt      20002      -0.325      0.193
tt      30001      -0.009      -3.059
tt      30002      -0.002      6.371
tt      40001      -0.486      -6.970
tt      40002      -0.142      -2.857
tt      50001      -0.385      2.620
tt      50002      -0.028      -4.434
slow    10001      0.021       1.341
slow    10002      0.505       1.272
fast    10001      0.004       1.800
fast    10002      0.591       3.460
======  =========  ==========  ============

Without mismatch the testbench gave the following (``python3 -m sorrel.run
benches/blocks/sumdiff_detector_phase.sp --corner C``, schematic). The former figures are those of the crossed-corner
record.

===========================  =================  =================  =================
Figure                       tt former, now     slow former, now   fast former, now
===========================  =================  =================  =================
slope, Q straight (mV/deg)   1.63, 1.30         1.81, 1.47         1.47, 1.16
skew_deg                     0.0048, -0.0017    0.0039, -0.0026    0.0059, -0.0007
offset_deg                   0.0000, -0.0003    -0.0001, -0.0003   0.0001, -0.0002
settle_ns                    3.48, 3.30         3.85, 3.67         3.65, 3.38
wrong_calls                  0, 0               0, 0               0, 0
cal_current_ma               1.506, 1.496       1.471, 1.449       1.568, 1.571
pd_current_ua                0.0008, 0.0001     0.0015, 0.0008     0.0018, 0.0014
vce_max (V)                  1.324, 1.281       1.317, 1.269       1.357, 1.304
s_cm (V)                     0.870, 0.847       0.734, 0.715       0.997, 0.972
===========================  =================  =================  =================

The input load testbench gave the following at tt (``python3 -m sorrel.run benches/blocks/sumdiff_detector_load.sp
--corner tt``, schematic). The former cell was run through the same testbench.

===================================  ==========  ==========
Figure                               former      now
===================================  ==========  ==========
cin_max_ff, detector on              9.40        9.31
cin_i_p_off_ff, detector off         8.84        8.99
cin_shift_ff, on less off            0.57        0.32
cin_iq_diff_ff                       0.0000      0.0000
===================================  ==========  ==========

Remaining skew
--------------

The budget of 0.3 degrees is not met. The spread of the skew at tt fell from 2.91 to 0.32 degrees (standard
deviation over the samples above), and 5 of the 10 samples at tt still lie outside 0.3 degrees, as does sample 10002
at slow and at fast.

What is left is the phase of each signal path, which the same area draw moves through the junction capacitances of
the transconductor and of its commutator device, charged through the emitter resistance of a device at 0.15 mA.
With every other draw off, a 10 % larger area (one sigma) on a single device moved the skew by -0.070 degrees for a Q
transconductor (xq_qp_sum) and by -0.036 degrees for a Q commutator device (xq_q1), which conducts in one pass only
(scratch runs on an earlier cut with 30 fF input capacitors, tt). Over the 8 transconductors, the 4 I commutator
devices that conduct in both passes and the 8 Q devices that conduct in one, these add up to about 0.26 degrees (one
sigma, root sum of squares). The earlier cut gave skews of -0.107, 0.468, 0.432 and 0.003 degrees on samples 10001
to 20002, a spread like that of the cell as it now stands.

This phase falls with the current of each device, and the former transconductors at 0.3 mA gave only 0.026 and
-0.018 degrees on their own (samples 10001 and 10002, group runs). About three times less spread is needed before
0.3 degrees holds at three sigma. Neither larger emitters nor copies with m can give it in this kit. More current in
each device can, but not within the detector's 1.5 mA.

The offset is now 0.2 to 7.0 degrees in size at tt, against 0.03 to 10.0 before. The calibration cancels it only
while the raw phase error plus the offset stays inside the trim range of about 6 degrees, so the largest offsets
still cost range. With these offsets the testbench's comparator calls at 0.5 degrees either side of quadrature are
wrong by design, so wrong_calls reads up to 8 in the mismatch runs, against 0 without mismatch.

Output filter resistors
-----------------------

The filter and divider resistors of each channel, xr_f1, xr_f2 and xr_div, set the share of the hold level that
reaches s and d, so a mismatch of their ratio moves the null as a phase error does. At 0.5 um they gave most of the
offset of the samples above. They are now drawn 2 um wide, 15.95 and 49.9 um long, which gives 2.10k and 6.48k from
the kit's rppd at typical, within 0.1 % of the former values. The wider resistors bring 3.5 fF more to filt_s and 7.0
fF more to s, so xc_filt_s and xc_out_s were cut from 70 to 67 fF and from 200 to 193 fF, which keeps the total at
each node and with it every time constant of the filter. The d channel is the same.

Without mismatch the testbench gave the following (``python3 -m sorrel.run benches/blocks/sumdiff_detector_phase.sp
--corner C``, schematic, former and new cell on the same machine).

===========================  =================  =================  =================
Figure                       tt former, now     slow former, now   fast former, now
===========================  =================  =================  =================
slope, Q straight (mV/deg)   1.299, 1.298       1.468, 1.467       1.156, 1.156
skew_deg                     -0.0017, -0.0017   -0.0026, -0.0026   -0.0007, -0.0007
offset_deg                   -0.0003, -0.0003   -0.0003, -0.0003   -0.0002, -0.0002
wake_err_deg                 -0.0005, -0.0005   -0.0020, -0.0020   -0.0010, -0.0010
settle_ns                    3.30, 3.30         3.67, 3.67         3.38, 3.38
wrong_calls                  0, 0               0, 0               0, 0
cal_current_ma               1.496, 1.496       1.449, 1.449       1.571, 1.571
pd_current_ua                0.0001, 0.0001     0.0008, 0.0008     0.0014, 0.0014
vce_max (V)                  1.281, 1.281       1.269, 1.269       1.304, 1.304
s_cm (V)                     0.847, 0.847       0.715, 0.714       0.972, 0.972
===========================  =================  =================  =================

The input load testbench gave 9.31 fF on and 8.99 fF off at tt, equal on I and Q, as before.

With the kit's mismatch on, the samples of seed 1 at tt gave the following (``signoff sim records/mismatch.toml
sampled_detector --samples N --seed 1 --corner tt -j 1``). Samples 10001 and 10002 of the former cell match those of
the Results section.

======  ========================  ==========================
Sample  skew former, now (deg)    offset former, now (deg)
======  ========================  ==========================
10001   0.011, 0.011              1.569, 1.273
10002   0.553, 0.551              2.321, 0.918
10003   -0.218, -0.219            -2.638, -0.841
======  ========================  ==========================

Only three of the ten samples of the seed were run on each cell, because a sample takes about 8 CPU-minutes, and slow
and fast were not run with mismatch.

Input coupling
--------------

Coupling capacitors of 31 fF with bias resistors of 60k (rppd, 0.5 by 118 um) were tried together with the filter
change above. They move the input high-pass from about 320 to 56 MHz and its phase advance at 5.5 GHz from 3.3 to 0.6
degrees, and the base sees 0.66 of the pin swing instead of 0.52. On samples 10001 to 10003 the skew was -0.108, 0.461
and -0.148 degrees, against 0.011, 0.551 and -0.219 degrees with the filter change alone. That is a move of 0.07 to
0.12 degrees on each sample, about the 0.1 degrees that the Design review put on the phase advance, and most of the
skew stays, as the earlier cut with 30 fF in Remaining skew had shown. The offset fell further, to 0.735, 0.292 and
-0.510 degrees against 1.273, 0.918 and -0.841. The costs, without mismatch:

===============================  ===================================================
Figure                           filter change alone, with the input coupling too
===============================  ===================================================
cin_max_ff at tt                 9.31, 13.63
slope at tt, slow, fast          1.30, 1.47, 1.16 and 1.47, 1.63, 1.35 mV/deg
vce_max at fast                  1.304, 1.457 V
wake_err_deg at tt, slow, fast   -0.0005, -0.0020, -0.0010 and -0.26, -0.50, -0.13
cal_current_ma at tt             1.496, 1.468
===============================  ===================================================

The larger pin load stays equal on I and Q. The 60k bias resistors bring 5.7 fF of their own to each base and drop
three times the base current, which takes about 2 % from each transconductor. The null at the first decision, 15 ns
after det_en, moved by up to half a degree, for a cause not traced, and the Vce margin at fast fell to 43 mV with no
crossing run. The input coupling therefore stays at 13 fF and 20k until the Vce at the fast crossings and the wake-up
are understood.
