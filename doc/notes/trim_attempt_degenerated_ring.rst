Trim attempt 3: degenerated ring pairs
======================================

One of three recorded attempts on the row trim_step (largest phase step between adjacent codes, at most 0.25
degrees). The analysis behind them is in the design note What carries the trim to the quads; the other two
attempts are doc/notes/trim_attempt_tail_capacitors.rst and doc/notes/trim_attempt_coupled_tails.rst.

Change
------

On the design of commit 17a869f (schematic, trim DAC steering 40 % of each tail), 60 ohm in each emitter of
the ring's differential pairs, so that the stage gain becomes a resistor ratio and the phase per code depends
less on the speed of the npn13G2, which sets the end-to-mean ratio of the steps.

Runs
----

Settled runs of the schematic at the three locked corners, tt, slow and fast, at codes 0, 1, 31 and 32, with
the 11 GHz input. The change
was not committed and was not run on the later cells.

Figures
-------

The ring no longer locked at 11 GHz at any of the three corners: its phase was still moving by 1.7 to 150
degrees between the last two 10 ns windows, so no trim figure was taken.

Outcome
-------

Not kept. The degeneration costs the ring the gain that holds it locked to the injection.
