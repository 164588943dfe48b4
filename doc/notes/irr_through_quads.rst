Image rejection through the quads
=================================

The cal bench judges image rejection twice: from the LO fundamentals at the quad bases, and through the
receiver's switching quads themselves. A switching quad follows the zero crossings of its LO, and the
bench's unbalance networks move the zero crossings of I and Q apart from their fundamentals, so the two
figures differ. The rows take the lower of the two.

Method
------

Two RF tones reach both quad loads (``benches/quad_load.spice``, instances ``xquad_i`` and ``xquad_q``) from
one differential source of 2 x 50 ohm. Each quad's RF inputs are AC coupled through 0.5 pF, because the model
holds them at its own bias through 5 kohm. The model's RF inputs and IF outputs are ports for this
(``rf_p rf_n if_p if_n``).

=====================  ==================  ============  ======================================
Tone                   RF                  IF            Whole periods (10 ns / 20 ns window)
=====================  ==================  ============  ======================================
wanted, above the LO   fin/2 + 200 MHz     200 MHz       2 / 4
image, below the LO    fin/2 - 700 MHz     700 MHz       7 / 14
=====================  ==================  ============  ======================================

Each tone has an EMF of 10 mV peak differential (``tone`` in ``benches/cal.sp``), -39 dBm available from the
100 ohm source, and arrives at the RF inputs with 9.76 mV peak differential. Each quad gives 17.2 mV peak
differential of IF per tone. The windows are those of the LO figures, 10 ns before start and the last 20 ns of
the run, and both hold whole periods of the LO, of both tones and of both IF frequencies.

``figures.hartley_rejection_db`` takes the phasor of each quad's IF difference signal (``if_ip - if_in`` and
``if_qp - if_qn``) at each IF frequency, by a DFT over the whole periods in the window on a 1 ps grid. The
Hartley output is I plus Q delayed by an exact quarter period (``I - jQ``), which adds the wanted tone and
cancels the image because Q's LO lags I's. Each tone's output is divided by the mean of its own I and Q
amplitudes, and the rejection is the ratio of the wanted tone's gain to the image's. A tone that either
path lacks (below 1 uV, or below 1 % of the other path) is an error, and the post script then prints the
figure as nan, which fails its row.

=======================  ==============================================================
Figure                   Meaning
=======================  ==============================================================
irr_before_lo_db         LO fundamentals at the quad bases, before start
irr_after_lo_db          LO fundamentals at the quad bases, last 20 ns
irr_before_quads_db      through the quads, before start
irr_after_quads_db       through the quads, last 20 ns
irr_before_db            the lower of irr_before_lo_db and irr_before_quads_db
irr_after_db             the lower of irr_after_lo_db and irr_after_quads_db
=======================  ==============================================================

The tones do not move the LO
----------------------------

A cal run at tt with the tones and one without (``--at tone=0``, balanced, extracted divider and trim DAC,
other blocks from their schematics) reached the same code, 35, after 14 cycles. The LO fundamental's phase
error after calibration read -0.02023 and -0.02026 degrees, and the lag of Q before start 89.7129 and 89.7128
degrees, so the tones move the LO by less than 0.0001 degree. Power, power-down current and largest Vce agree
to four digits. Without tones the quad figures, and so irr_before_db and irr_after_db, are nan, as they must be.
The run with tones took 60,052 time points against 59,968 without, 0.14 % more.

The tones are small signals: a scratch deck of the two quad loads alone (model only, not a bench), driven by
ideal sine LOs through 50 ohm with a 2 degree phase error, gave 8.421, 16.837 and 33.631 mV of IF for tones of 5, 10 and 20 mV (0.1 % compression from 10 to
20 mV), and the same rejection, 35.41 dB, at all three. The LO fundamentals there read 35.25 dB, and with a
sine LO the zero crossings and the fundamental agree, so the measurement itself reads within 0.2 dB of the LO.

Choice of the IF frequencies
----------------------------

The first version placed the image at 300 MHz IF. The 10 ns window before start then holds the two tones in
adjacent DFT bins, and the receiver model is still settling there (its IF amplitude rises from 16.0 to 17.3 mV
between the windows ending at 50 and 60 ns), so the drift of the wanted tone leaked into the image's bin. At tt,
balanced, irr_before_quads_db read 40.9 dB where the LO fundamental gave 52.1 dB and the zero crossings about
50.0 dB. With the image at 700 MHz, five bins away, it reads 47.9 dB. The figure after calibration moved from
72.3 to 72.7 dB. A figure before start near 30 dB, where the rows act, is moved by less than a few tenths of a
dB by what is left.

Runs
----

Every run below is ``signoff sim signoff/sorrel_quad.toml cal --corner tt -j 1`` with the ``--at`` given, on the
extracted divider and trim DAC with the other blocks from their schematics. Every run took 14 cycles and drew
a power-down current of 0.0074 to 0.0076 uA, with 38.71 to 38.73 mW and a largest Vce of 1.337 V (38.60 to
39.09 mW and 1.334 to 1.339 V in the mismatch samples). The zero-crossing column is an estimate from the mean delay between the rising and falling zero crossings of I and Q at the quad bases, with
the fundamentals' amplitude ratio, and is not a figure of the bench.

================  =====  =========  ======  ======  ======  ======  ======  ==============  ===========
Run (``--at``)    Code   Phase      Before  Before  After   After   After   After, zero     Time points
                         error      LO      quads   LO      quads   (row)   crossings
                         (deg)      (dB)    (dB)    (dB)    (dB)    (dB)    (dB)
================  =====  =========  ======  ======  ======  ======  ======  ==============  ===========
unbalance=0       35     -0.020     52.02   47.94   66.27   72.72   66.27   61.9            60,052
unbalance=1       7      -0.342     30.56   31.03   46.83   44.33   44.33   42.7            59,970
unbalance=-1      57     +0.084     29.20   28.89   48.83   47.77   47.77   44.9            60,018
tone=0            35     -0.020     52.01   nan     66.27   nan     nan     61.9            59,968
sample 70001      53     -0.537     32.23   30.28   46.53   38.00   38.00   47.5            60,048
sample 70002      25     -0.593     39.83   44.66   39.49   41.49   39.49   38.9            60,056
================  =====  =========  ======  ======  ======  ======  ======  ==============  ===========

irr_before_db is the lower of the two before figures (47.94, 30.56 and 28.89 dB). With I and Q unbalanced the
quads read 1.1 to 2.5 dB below the LO fundamentals after calibration and lie between them and the zero
crossings: with unbalance +1 the fundamental's error is -0.34 degrees and the zero crossings' about -0.74
degrees, and the quads act like an error of about -0.58 degrees. Balanced, both errors are a few hundredths of
a degree, the image lies more than 66 dB down, and the quad figure there moves by a dB between windows.

Samples 70001 and 70002 are the mismatch samples of ``--samples 2 --seed 7 --at unbalance=0``. In sample 70001
the quads read 8.5 dB below the LO fundamentals, because the receiver model draws its own mismatch: its two
quads give 17.00 and 17.38 mV of IF for the same tone (0.19 dB), which alone limits the rejection to about
39 dB, while the LO amplitudes at the quad bases agree within 0.01 dB. The quad figure includes the receiver's own imbalance,
as an image-reject receiver does, and the LO figure does not. In sample 70002 the LO amplitudes at the quad
bases differ by 0.16 dB, which the fundamental figure counts in full and the switching quads mostly do not, so
the quads read 2.0 dB above the LO figure.

Run length and time step
------------------------

The windows of the five tone runs were also read 5 and 10 ns earlier (20 ns each, from
``figures.quadrature`` and ``figures.hartley_rejection_db`` on the same waveforms). Done rises at 206.1 ns in
every run. In sample 70001 the code set at done is still settling in the next few nanoseconds: the
window from 207 to 227 ns read a phase error of -0.419 degrees against -0.537. The window from 212 to 232 ns
read within 0.018 degrees, 0.06 dB (LO) and 0.06 dB (quads) of the last 20 ns in every run, the balanced quad
figure above 66 dB aside. A run 5 ns shorter would save about 2 % of its time points at tt, but the slow corner
settles more slowly and was not run, so the run length is unchanged.

A step limit of 6 ps (``--at unbalance=1 --at max_step=6p``) cut the time points from 59,970 to 45,434 and reached
the same code, 7, but read a phase error of -0.127 against -0.342 degrees, 48.10 against 46.83 dB from the LO
fundamentals and 46.79 against 44.33 dB through the quads. The limit stays at 4 ps (``max_step`` in
``benches/cal.sp``).
