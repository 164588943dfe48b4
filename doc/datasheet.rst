sorrel-quad datasheet
=====================

sorrel-quad generates the quadrature LO of a 5 GHz WLAN receiver on IHP SG13G2. A 10.3 to 11.65 GHz
differential tone is divided by two in an injection-locked ring of two npn13G2 emitter-coupled pairs, and
I and Q at 5.15 to 5.825 GHz drive the switching quads of a Hartley image-reject receiver through limiting
buffers and emitter followers. A 6-bit current DAC trims the I-Q phase by steering current between the two
ring tails while their sum stays constant. At start-up the controller ``sorrel_cal`` searches the trim code
twice through a sum and difference detector and a StrongARM comparator, the second time with Q inverted at
the detector, and sets the rounded mean of the two codes. The detector and comparator are then powered down.

A Verilog-A model of the trim, fitted in each run to the transistors' bit currents and phase, gives the
phase error and amplitude imbalance against the code for the records that are too long for transistors.

The figures of the whole circuit on this page are simulated with the divider and the trim DAC taken from
the extraction of their layouts, wiring capacitance included, and the other blocks from their schematics.
Block testbenches and the older records run on schematics, as each of them states, except where a figure
names the extracted netlist. Figures of the model say so.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 30 40

   * - Port
     - Direction
     - Level
     - Function
   * - vcc
     - supply
     - 2.375 to 2.625 V
     - LO path: input buffer, divider, trim DAC, I/Q buffers
   * - vcc_cal
     - supply
     - as vcc
     - detector, behind its power-down header
   * - vdd_cal
     - supply
     - 1.08 to 1.32 V
     - StrongARM comparator
   * - vdd_logic
     - supply
     - 1.08 to 1.32 V
     - low side of the level shifters
   * - vss
     - ground
     - 0 V
     - common ground
   * - lo_in_p, lo_in_n
     - input
     - 200 mVpp differential into 2 x 50 ohm
     - 2fLO tone, 10.3 to 11.65 GHz
   * - i_p, i_n, q_p, q_n
     - output
     - at least 300 mVpp differential
     - AC-coupled LO to the quad bases, Q lagging I
   * - iref
     - input
     - 100 uA into the pin
     - reference current, present whenever vcc is above 1.5 V
   * - code0 to code5
     - input
     - vdd_logic levels
     - trim code, 32 after reset
   * - det_en
     - input
     - vdd_logic level
     - detector and comparator enable
   * - q_inv
     - input
     - vdd_logic level
     - inverts Q at the detector input
   * - cmp_clk
     - input
     - vdd_cal level
     - comparator clock, held low when idle
   * - cmp_out
     - output
     - vdd_cal level
     - comparator decision, high when Q lags I by less than 90 degrees

Operating conditions
--------------------

The supplies must rise and fall over at least 40 ns, and may take any longer time. The lock and cal
benches start from 40 ns ramps, and the powerup bench sweeps vcc quasi-statically from 0 V to the supply
and back, where no npn13G2 exceeds 1.28 V at any corner. Ramps between those two ends, and a slow ramp
with no LO input while the divider runs free, have not been simulated. iref must flow whenever vcc is
above 1.5 V, during power-up and power-down, because the ring tails otherwise float and their npn13G2
exceed 1.5 V collector to emitter. It may also flow from lower vcc. The input buffer's tail takes part of
its reference from vcc through rhigh, so the buffer draws some current before iref flows. Calibration needs the LO input present and the divider locked, which takes
less than 50 ns after the supplies reach 90 %.

The controller's clock must be stopped once done is high. With every input held and the clock stopped,
``sorrel_cal`` draws 0.035 uW at the typical Liberty corner, against 168 uW with the 100 MHz clock still
running (flow power report, see Calibration controller below).

Calibration
-----------

``sorrel_cal`` runs on a 100 MHz clock. start is taken on its rising edge and must return low before
another calibration. done falls at the first edge of each run and rises at edge 14.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Rising edge
     - Action
   * - 0
     - start seen, done low, det_en high, q_inv low, code 32
   * - 2 to 7
     - first search, bits 5 to 0
   * - 7
     - first result held, q_inv high, code 32
   * - 9 to 14
     - second search with the decision inverted, bits 5 to 0
   * - 14
     - code set to the rounded mean of both results, det_en low, cmp_clk stopped, done high

The comparator evaluates on the falling edge of clk. No decision is taken in the cycle that turns the
detector on or flips q_inv, which leaves 15 ns to settle.

.. figure:: img/cal_tt.png

   Calibration at typical with I and Q moved about 4 degrees apart at the pins (cal bench, unbalance +1,
   extracted divider and trim DAC, run of ``.ci/run`` on commit a99f6b2). Drawn by
   ``python3 -m sorrel.plots cal`` from that run. The title's figures are the lower of the LO and quad ones.

Performance
-----------

The figures below are from the run of ``.ci/run`` on a clean clone of commit a99f6b2
(``signoff run signoff/sorrel_quad.toml``), with the divider and the trim DAC taken from the extraction of
their layouts and the other blocks from their schematics, and the two model rows from the Verilog-A model
fitted in the same run. tt is 2.5 V and 27 C, slow is ss with 2.375 V and -40 C, and fast is ff with
2.625 V and 85 C, with the kit's matching resistor, capacitor and HBT corners.

.. list-table::
   :header-rows: 1
   :widths: 40 15 12 12 12 9

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Unit
   * - Image rejection at 5.5 GHz after calibration, lower of LO and quads
     - at least 32
     - 65.2
     - 61.6
     - 53.8
     - dB
   * - Image rejection before calibration, lower of LO and quads
     - reported
     - 47.2
     - 45.6
     - 44.6
     - dB
   * - Image rejection after calibration, I and Q 4 degrees apart, lower of both signs
     - at least 32 (stretch 40)
     - 46.7
     - 57.5
     - 36.0
     - dB
   * - Image rejection before calibration, I and Q 4 degrees apart, higher of both signs
     - at most 32
     - 30.5
     - 31.0
     - 29.9
     - dB
   * - Calibration cycles, start to done
     - at most 16
     - 14
     - 14
     - 14
     - cycles
   * - Power with calibration done
     - at most 40 at tt
     - 38.6
     - 
     - 
     - mW
   * - Detector and comparator current after calibration
     - at most 1
     - 0.007
     - 0.012
     - 0.032
     - uA
   * - Largest Vce, power-up through calibration
     - at most 1.5
     - 1.33
     - 1.29
     - 1.43
     - V
   * - Largest Vce over the band and trim range, with power-down
     - at most 1.5
     - 1.34
     - 1.30
     - 1.41
     - V
   * - Largest Vce, vcc swept slowly up and down, iref from 0 V or from 1.5 V
     - at most 1.5
     - 1.05
     - 1.06
     - 1.28
     - V
   * - Lock time after the supplies reach 90 %, worst of band and codes
     - at most 50
     - 17.6
     - 9.0
     - 17.6
     - ns
   * - Phase drift over the last 20 ns, worst of band and codes
     - at most 2
     - 0.231
     - 0.181
     - 0.300
     - deg
   * - Lag of Q behind I, over the band and trim range
     - 0 to 180
     - 81.5 to 97.9
     - 79.5 to 100.1
     - 83.0 to 96.4
     - deg
   * - I and Q swing at the quad load, smallest
     - at least 300
     - 432
     - 466
     - 407
     - mVpp
   * - Phase error span below code 32
     - at least 6
     - 9.17
     - 9.76
     - 6.52
     - deg
   * - Phase error span above code 32
     - at least 6
     - 9.11
     - 10.00
     - 6.42
     - deg
   * - Largest step between adjacent codes
     - at most 0.25
     - 0.670
     - 0.585
     - 0.714
     - deg
   * - Spur at 100 MHz offset, 50 mVpp ripple on vcc, worse band edge
     - at most -35
     - -36.7
     - -37.1
     - -36.6
     - dBc
   * - Model against transistors, phase error at codes 0, 32 and 63 (model)
     - at most 0.5
     - 0.409
     - 
     - 
     - deg
   * - Smallest phase step between adjacent codes (model)
     - at least 0
     - 0.092
     - 
     - 
     - deg

Image rejection is taken from the LO fundamentals at the quad bases and through the receiver's quads from
two small RF tones, and each row takes the lower figure (see Image rejection through the quads). The trim DAC
steers 49 % of each tail, which gives at least 6.42 degrees on each side of code 32 at every corner. The 40 dB
stretch with I and Q 4 degrees apart is met at tt and slow and missed at fast: with unbalance +1 the loop
ends at code 4, where the steps are coarsest, 0.49 degrees from quadrature with Q over I at +0.21 dB, and the
quads read 35.9 dB against 37.9 dB from the fundamentals. The largest code step misses the specification at
every corner, and analysis with three recorded attempts shows it out of reach (doc/notes/trim_mechanism.rst).
Power at fast is 43.1 mW; the power row holds at typical.

With the slow models at 85 C (rows lock_slow_hot_low and _high, quadrature_slow_hot_low and _high, vcc 2.375
and 2.625 V) the phase drift is at most 0.276 degree and Q lags I by 84.5 to 95.0 degrees over the band
and codes 0, 32 and 63 (run of ``.ci/run`` on commit 31f2bf9).

Image rejection through the quads
---------------------------------

A switching quad follows the zero crossings of its LO, which wiring at the receiver's pins can move apart
from the fundamental. The cal bench therefore feeds two RF tones of 10 mV peak differential EMF from
2 x 50 ohm (-39 dBm available) through 0.5 pF into both quads, at the LO plus 200 MHz and minus 700 MHz, takes
the two quads' IF phasors over whole periods, and forms the Hartley output with an exact quarter period of
IF shift. The wanted tone's gain over the image's is the figure. The tones moved the LO's phase after
calibration by less than 0.0001 degree and left the code unchanged, and added 0.14 % of time points
(doc/notes/irr_through_quads.rst).

Supply ripple
-------------

With 50 mVpp of 100 MHz square ripple on vcc (80 ps edges from 10 to 90 %) the ripple bench reads the
sidebands of I at the LO plus and minus 100 MHz over the last 40 ns of a 103 ns run, four ripple periods
with whole periods of the LO at both band edges, with a plain window. The worst case, fast at 10.3 GHz,
reads -36.3 dBc. With the fast models at -40 C, where the ring runs fastest and the locked ring sits
furthest below its free-running frequency, the bench read -35.45 dBc at 2.375 V and -35.76 dBc at 2.625 V
(10.3 GHz, ``signoff sim signoff/sorrel_quad.toml ripple --corner fast --at temp=-40`` on the cells of
commit d72d307, which has the delay lines of this one).

.. figure:: img/ripple_fast.png

   Spectrum of I around the LO at fast and 10.3 GHz input, ripple bench, run of ``.ci/run`` on commit
   a99f6b2, extracted divider and trim DAC. Drawn by ``python3 -m sorrel.plots ripple``.

Trim
----

The trim bench steps the code through 0, 1, 31, 32, 62 and 63 at 11 GHz and reads the phase error (lag of Q
behind I less 90 degrees) over the last 5 ns of each 10 ns step, at the quad bases and at the ring's own
outputs, with the DAC's currents from a DC sweep of all 64 codes in the same bench, each point starting from
the one before (doc/notes/trim_dac_dc_sweep.rst). Figures from the run of ``.ci/run`` on commit a99f6b2,
extracted divider and trim DAC.

.. list-table::
   :header-rows: 1

   * - Code
     - tt, quad bases / ring (deg)
     - slow (deg)
     - fast (deg)
   * - 0
     - -9.44 / +0.02
     - -10.07 / +2.16
     - -6.83 / -2.33
   * - 1
     - -8.77 / +0.06
     - -9.49 / +2.15
     - -6.11 / -2.17
   * - 31
     - -0.36 / -0.51
     - -0.36 / -0.46
     - -0.36 / -0.51
   * - 32
     - -0.27 / -0.66
     - -0.31 / -0.56
     - -0.30 / -0.58
   * - 62
     - +8.30 / -0.78
     - +9.18 / -2.76
     - +5.57 / +1.33
   * - 63
     - +8.84 / -0.72
     - +9.68 / -2.77
     - +6.12 / +1.46
   * - Mean step, codes 1 to 31, quad bases
     - 0.280
     - 0.304
     - 0.192
   * - Steps 0 to 1 and 62 to 63, quad bases
     - 0.669 / 0.536
     - 0.585 / 0.501
     - 0.714 / 0.549
   * - DAC step at the 31 to 32 carry (LSB)
     - 0.9997
     - 0.9995
     - 0.9997
   * - Largest change within a step's window (settling)
     - 0.063
     - 0.189
     - 0.064
   * - Amplitude imbalance at codes 0 and 63 (dB)
     - 0.085
     - 0.043
     - 0.202

The quads follow the zero crossings of the ring's outputs, whose third harmonic moves them against the
ring's fundamental, so the quad bases and the ring move in opposite directions (doc/notes/trim_mechanism.rst).
The phase is steeper against the code at the ends of the range than in its middle, so the steps between
codes 0 and 1 and between 62 and 63 are the largest, although the DAC's own step at the middle carry is one
LSB within 0.05 %. On the extracted core the phase within each step's window still moves by 0.06 to 0.19
degrees (0.08 to 0.22 before the DAC's gate lines were drawn beside their bits), because the drawn DAC
settles more slowly than the schematic (doc/notes/trim_dac_drawn_settling.rst), so these step figures are not
fully settled; on the schematic the change was 0.01 degrees or less.

Phase model
-----------

``model/sorrel_phase.va`` gives the phase error and the Q over I amplitude at the quad bases against the
code bits, vcc and temperature. The steered fraction x = (I_a - I_b) / (I_a + I_b) is built from the trim
DAC's fixed halves and its six bit currents, a set bit going to the I stage's tail, and the phase error is
an offset plus a linear and a cubic term in x, which carry the flat middle and the steep ends of the
measured curve (doc/notes/model.rst). The model bench fits it in its own run: the bit currents from a DC walk
of code 0 and the six one-hot codes, the LO path's phase at codes 4, 16, 48 and 60, and the compiled model
judged against the transistors at codes 0, 32 and 63, which the fit does not use.

Figures from the model bench in the run of ``.ci/run`` on commit a99f6b2 at tt, transistors on the extracted
divider and trim DAC, model with the parameters fitted in that run.

.. list-table::
   :header-rows: 1

   * - Code
     - Transistors (deg)
     - Model (deg)
     - Transistors, Q/I (dB)
     - Model, Q/I (dB)
   * - 0
     - -9.125
     - -9.487
     - 0.088
     - 0.086
   * - 32
     - -0.254
     - -0.208
     - -0.001
     - -0.002
   * - 63
     - +8.570
     - +8.978
     - -0.090
     - -0.086

The model agrees within 0.409 deg (row model_agree, at most 0.5 deg), worst at code 63: the curve of the DAC
that steers 49 % of each tail is steeper at its ends than the offset, linear and cubic terms follow. The fit's
residual at its four codes is 0.036 deg rms, its coefficients are -0.254 deg of offset, 5.918 deg of linear
and 54.35 deg of cubic term, and the bit currents read 3.848, 7.696, 15.392, 30.784, 61.569 and 123.140 uA
against fixed halves of 126.861 uA. The model's smallest step between adjacent codes is +0.092 deg, at code
31 (row trim_monotonic, at least 0). The model's temperature and supply terms are zero, so it holds at the
corner of its fit only.

.. figure:: img/model_tt.png

   Phase error against code: the model at every code and the transistors at the model bench's seven codes
   (tt), with the trim bench's six codes at slow and fast. Run of ``.ci/run`` on commit a99f6b2, extracted
   divider and trim DAC. Drawn by ``python3 -m sorrel.plots model``.

Mismatch
--------

The mismatch bench runs each mismatch sample as one ngspice session of the LO path, lock and four windows at
the fit codes, a pause in which the sample's own model is fitted and the controller's two searches run on it,
and one window at the code reached, where the image rejection is taken on transistors from the LO
fundamentals. The trim DAC's bit currents come from a DC walk of the codes in decks of the same circuit,
which draw the same mismatch (doc/notes/mismatch_bench.rst). The detector's and comparator's offsets are not
simulated and are taken as zero. The row runs as a record and not in CI. From ``make mismatch-irr-record`` on
commit a5d86af (doc/records/mismatch_irr.md), extracted divider and trim DAC:

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples run to the end
     - Lowest (dB)
     - Median (dB)
     - Raw error at code 32 (deg)
     - Least range margin (deg)
   * - tt
     - 10 of 10
     - 39.2
     - 42.8
     - -1.68 to +1.63
     - 7.17
   * - slow
     - 9 of 10
     - 38.1
     - 42.0
     - -1.31 to +1.36
     - 8.42
   * - fast
     - 10 of 10
     - 37.5
     - 43.0
     - -2.07 to +1.59
     - 3.46

Every sample that ran meets 32 dB. The range margin is how far the sample's trim range, from its own model at
codes 0 and 63, reaches past quadrature at its nearer end, and the row mismatch_range_fast of
``signoff/sorrel_mismatch.toml`` holds the first five samples at fast to at least 1.3 degrees, the detector's
skew and offset budgets, in CI. Slow sample 3 stopped, both of its DAC walks ending with a time step too
small, and fails the row. The lowest figure, fast sample 5, has an untrimmed error of -2.07 degrees at code 32
and ends at code 55, with 3.46 degrees of range left past quadrature. With the trim DAC steering 40 % of each
tail, the same sample's range ended 0.31 degrees short of quadrature and both searches stopped at code 63
(doc/notes/trim_range_mismatch.rst).

Lock range
----------

The lock rows hold the band edges at codes 0, 32 and 63 at the three locked corners, and the rows
lock_slow_hot_* and quadrature_slow_hot_* hold them with the slow models at 85 C at both supplies, where the
ring runs slowest (Performance). The table gives the ring's free-running frequency and the points run
at the band's edges on the LO path's block testbench (lo_buffer, divider and trim DAC, with stand-in limiting
pairs as the divider's load, 400 mVpp EMF through 2 x 50 ohm), with the divider and trim DAC from their
extracted netlists, one point at a time with ``python3 -m sorrel.run`` on the cells of commit d72d307. A
point counts as locked when the phase of I against half the input drifts by less than 2 degrees over the
last 20 ns of a 120 ns run. The free-running frequency is at code 32.

.. list-table::
   :header-rows: 1

   * - Models
     - Free-running output (GHz)
     - Points run by hand at and beyond the band's edges
   * - tt, 27 C
     - 6.35
     - none (band edges in the lock rows)
   * - slow, -40 C (locked corner)
     - 5.74
     - none (band edges in the lock rows)
   * - fast, 85 C (locked corner)
     - 7.15
     - none (band edges in the lock rows)
   * - slow, 85 C
     - 5.32
     - 11.65 GHz locked (code 0; code 63 at 2.625 V); code 0 at 2.375 V: 11.84 and 12.0 GHz locked,
       12.44, 13.03 and 15.43 GHz not locked
   * - fast, -40 C
     - 7.74
     - 10.3 GHz locked (code 0, 2.375 V); code 0 at 2.625 V: 8.51 GHz locked, the sweep's lower bracket end

The injection pulls the ring down much further than up: with the 6.2 um lines of earlier cells the fast models
at -40 C still locked at 9.0 GHz, 0.66 of twice the free-running frequency, while the slow models at 85 C
reached about 1.2 times (doc/notes/divider_lock_slow_hot.rst). The band's upper edge therefore has the least
margin, with the slow models hot: the upper edge lies between 12.0 and 12.44 GHz there, 3 to 7 % above the
band, while with the fast models cold the lower edge lies at 8.51 GHz or below, 17 % or more below the band.
``make lock-edges`` bisects the edges of the same testbench on the extracted netlist (both edges at tt, the
upper one with the slow models at 85 C and the lower one with the fast models at -40 C, codes 0 and 63). It
did not run to the end on these cells: its first run shared the machine with a CI run at the lowest priority
and reached its one-hour time-out per simulation, and the points at 8.51 to 15.43 GHz above come from
``python3 -m sorrel.lock_sweep ... --extracted`` at code 0 on each crossing alone, stopped after three steps of
the upper search for lack of time.

The points in the table were run on the cells of commit d72d307, whose trim DAC steered 40 % of each tail.
With the present DAC, which steers 49 %, the whole circuit's lock bench locked at 10.3 GHz at codes 0 and 63
with the fast models at -40 C and 2.375 V (drift at most 0.10 degree, ``signoff sim signoff/sorrel_quad.toml
lock --corner fast --at temp=-40``, on a first drawing of the same DAC sizes whose fixed array was 28 units
wide), and the rows lock_slow_hot_* hold the upper edge; the edges were not bisected again.

Headroom
--------

The largest collector-emitter voltage of each block, by mode, from the cal bench at slow and fast with
I and Q balanced (``python3 -m sorrel.headroom`` on the runs of the CI run of commit 112a875, divider and trim DAC from
their extracted layouts, the other blocks from their schematics). Power-up runs from the start of the supply
ramp to start, calibration from start to done, and power-down of the detector and comparator from 10 ns
after done to the end of the run. The device with the largest value follows each figure.

.. list-table::
   :header-rows: 1

   * - Block
     - Corner
     - Power-up (V)
     - Calibration (V)
     - Power-down (V)
   * - bias
     - slow / fast
     - 1.00 xq3 / 1.14 xq3
     - 0.85 xq1 / 1.14 xq3
     - 0.85 xq1 / 1.14 xq3
   * - lo_buffer
     - slow / fast
     - 1.10 xq1 / 0.95 xq1
     - 1.00 xq1 / 0.87 xq1
     - 1.00 xq1 / 0.87 xq1
   * - divider
     - slow / fast
     - 1.30 xqa / 1.41 xqb
     - 1.18 xq4 / 1.44 xqb
     - 1.15 xq4 / 1.43 xqb
   * - iq_buffer (I)
     - slow / fast
     - 1.22 xq8 / 1.39 xq9
     - 1.19 xq7 / 1.39 xq10
     - 1.19 xq8 / 1.39 xq9
   * - iq_buffer (Q)
     - slow / fast
     - 1.22 xq8 / 1.39 xq9
     - 1.19 xq7 / 1.39 xq9
     - 1.19 xq8 / 1.39 xq9
   * - sumdiff_detector
     - slow / fast
     - 0.84 xq_ref / 0.69 xq_ref
     - 1.24 xq_q4 / 1.29 xq_i6
     - 0.84 xq_ref / 0.69 xq_ref

The lock bench also ramps the supplies down, removing iref as vcc falls through 1.5 V, and its largest
Vce over the band and trim range is in the performance table above.

Calibration controller
----------------------

``sorrel_cal`` goes through the kit's OpenROAD flow on sg13g2_stdcell (``flow/run.sh``). It is timed at the
slow Liberty corner (1.08 V, 125 C) for setup and at the fast one (1.32 V, -40 C) for hold, each with a 5 %
derate on early and late paths, from the routed database and its extracted parasitics. Power after done
comes from OpenROAD's power report at the typical Liberty corner (1.2 V, 25 C) with every input held. The
report needs a clock for its activities, so the stopped clock is a clock of 1 Hz.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - Worst setup slack, slow corner, 100 MHz
     - 5.93 ns
     - flow_setup, at least 0
   * - Worst hold slack, fast corner
     - 0.090 ns
     - flow_hold, at least 0
   * - Routing and antenna violations
     - 0
     - flow_route, 0
   * - Power after done, clock stopped
     - 0.035 uW
     - controller_power, at most 0.1 mW
   * - Power after done, clock running at 100 MHz
     - 168 uW
     - reported

Figures from the flow bench in the run of ``.ci/run`` on commit a99f6b2.

Drawn core
----------

``layout/core.py`` draws the divider and the trim DAC with the kit's npn13G2 cells and PCells: the ring
mirrored about the I-Q axis, the load resistors as their three modelled segments, the tail mirrors and the
DAC's units in common-centroid order inside rings of dummies, and I and Q routes of equal length
(doc/notes/core_layout.rst). ``layout/reduce.py`` merges the extraction's parallel units into instances with
``m`` and leaves out dummies with every terminal on one net, and every bench of the whole circuit simulates
that netlist. ``signoff run signoff/sorrel_core.toml`` in the run of ``.ci/run`` on commit a99f6b2 found no DRC errors in
either cell, matched both merged extractions against their schematics and layouts in LVS, and caught the
planted layout fault.

.. list-table::
   :header-rows: 1
   :widths: 40 15 12 12 12 9

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Unit
   * - Phase drift of I over the last 20 ns, 11 GHz, code 32, extracted netlists (row core_lock)
     - at most 2
     - 0.060
     - 0.014
     - 0.137
     - deg
   * - Area, divider / trim DAC
     - 
     - 27265 / 86738
     - 
     - 
     - um2

The drawn trim DAC settles more slowly than its schematic: from code 31 to 32 in 6.8 ns and over the full
scale in 11.5 ns at slow, against 1.6 and 5.6 ns (``benches/blocks/trim_dac_step.sp`` with the extracted
netlist, doc/notes/trim_dac_drawn_settling.rst, on the cell that steered 40 % of each tail, not run again). Its switch gate lines are drawn beside their own bits, bias
tracks stand a free slot from tracks that switch, and the two tails are kept apart, which took the step from
31 to 32 from 10 ns and the full scale from 15 ns; the loop's residual then stays within 0.34 degrees.

.. figure:: img/core_layout.png

   The divider and the trim DAC as drawn by ``layout/core.py`` (``make layout``), drawn by
   ``layout/picture.py``.

Known limitations
-----------------

- The largest code step (0.585 to 0.714 degrees against 0.25, at the ends of the range) misses the
  specification at every corner. Three recorded attempts and an analysis show it out of reach with this
  steering (doc/notes/trim_mechanism.rst).
- At fast, with I and Q 4 degrees apart at the pins, the calibration reaches 35.9 dB, which meets the 32 dB
  row and misses the 40 dB stretch.
- With the fast models at -40 C the supply-ripple sideband at 10.3 GHz was -35.45 dBc at 2.375 V, 0.55 dB
  inside the limit, on the cells of commit d72d307, whose trim DAC steered 40 % of each tail.
- The mismatch row runs as a record and not in CI, and its bench takes the detector's and comparator's
  offsets as zero (doc/notes/mismatch_bench.rst, doc/records/mismatch_irr.md). One sample of the 30, slow
  sample 3, stops in both DAC walks and fails the row. The detector's I-Q skew is
  -0.49 to +0.55 degrees on 10 samples at typical (block testbench), beyond the 0.3 degree budget on half of
  them, and averaging the two codes cancels offset only where the phase per code is uniform.
- The trim does not correct amplitude imbalance. Under mismatch Q over I reaches 0.22 dB at the code reached
  (fast sample 5 of the mismatch record), which alone limits image rejection there to 37.8 dB.
- The model's temperature and supply terms are zero, so the model holds at the corner of its fit only, and
  the model sweep and yield records are not built.
- The drawn trim DAC settles in 6.8 to 11.5 ns at slow, against 1.6 to 5.6 ns on the schematic, while the
  comparator decides 5 ns after each code change (doc/notes/trim_dac_drawn_settling.rst).
- The supplies must ramp over at least 40 ns. A faster ramp takes the divider tails above 1.5 V.
- The controller's clock must be stopped after done.
- At the crossing ss_bcs_hot the input buffer injects 562 mVpp (530 mVpp at 2.375 V) against its 600 mVpp
  budget (block testbench); the lock range there was not run.
- Noise is not characterised.
