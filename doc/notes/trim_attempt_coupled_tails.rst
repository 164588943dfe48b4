Trim attempt 2: emitter-coupled tails
=====================================

One of three recorded attempts on the row trim_step (largest phase step between adjacent codes, at most 0.25
degrees). The analysis behind them is in the design note What carries the trim to the quads; the other two
attempts are doc/notes/trim_attempt_tail_capacitors.rst and doc/notes/trim_attempt_degenerated_ring.rst.

Change
------

On the design of commit 17a869f (schematic, trim DAC steering 40 % of each tail), each divider tail's own
emitter degeneration went from 80 to 20 ohm and the shared 110 ohm between the tails lost its bypass. The
injected current then divides as I_a I_b / (I_a + I_b), which makes the injection share of each tail linear in
the steered fraction; the aim was a phase linear in the code, with end steps equal to the mean. The injection was cut by
a 0.1 pF / 0.2 pF capacitive divider to keep the tail swing.

Runs
----

Settled runs of the schematic at the three locked corners, tt, slow and fast, at codes 0, 1, 31 and 32, phase
taken at the ring outputs and at the quad bases. The change was not committed and was not run on the later cells.

Figures
-------

Phase error at code 0 less that at code 32, in degrees (a full trim span is its negative):

====== ================= ================= ======================
corner ring, attempt     ring, without     quad bases, attempt
====== ================= ================= ======================
tt     +4.78             +2.81             +0.66
slow   +7.14             +4.82             -0.58
fast   +2.38             +1.14             +3.16
====== ================= ================= ======================

Without the change the quad bases read -6.46, -6.99 and -3.88 degrees. The ring's own phase grew, and the
harmonic term that carries the trim to the quads fell with it, so the two nearly cancelled.

Outcome
-------

Not kept. The trim at the quads collapsed to under 3.2 degrees a side, with the sign changing between corners.
