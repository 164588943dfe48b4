Trim attempt 1: fixed capacitance at the tail reference nodes
=============================================================

One of three recorded attempts on the row trim_step (largest phase step between adjacent codes, at most 0.25
degrees). The analysis behind them is in the design note What carries the trim to the quads; the other two
attempts are doc/notes/trim_attempt_coupled_tails.rst and doc/notes/trim_attempt_degenerated_ring.rst.

Change
------

A fixed capacitor at each tail reference node of the divider, 1 pF and then 0.5 pF, on the design
of commit 17a869f (schematic, trim DAC steering 40 % of each tail). The aim was the dip at the 31 to 32 carry,
where bit 5 moves about 50 fF of the DAC's switched capacitance from one tail base's 600 ohm feed to the other.

Runs
----

Settled runs of the schematic at the three locked corners, tt, slow and fast, at codes 0, 1, 31 and 32 (codes 62
and 63 mirror 1 and 0 within 0.01 degrees). The change was not committed and was not run on the later cells.

Figures
-------

The carry step became uniform at tt and slow: 0.123 and 0.128 degrees, against 0.15 either side. The span from
code 0 to code 32 and the end step (code 0 to 1) did not move towards the rows:

====== ================= ============== =========================
corner span 0 to 32, deg end step, deg  31 to 32, deg
====== ================= ============== =========================
tt     6.33              0.294          0.123
slow   7.00              0.27           0.128
fast   3.60              0.247          0.051
====== ================= ============== =========================

Without the capacitors the same runs gave 6.46 degrees and a 0.306 degree end step at tt, 6.99 degrees at slow
and 3.88 at fast. The capacitor ties the tail bases to ac ground through their 600 ohm feeds and loads the
injection. It slowed the settling at slow from 0.012 to 0.23 degrees between the last two 10 ns windows (0.057
with 0.5 pF).

Outcome
-------

Not kept. It removes the carry dip but leaves the end steps, which miss trim_step at tt and slow, and it lowers
the span at fast and slows the settling.
