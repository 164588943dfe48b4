sorrel-quad datasheet
=====================

sorrel-quad generates the quadrature LO of a 5 GHz WLAN receiver on IHP SG13G2. A 10.3 to 11.65 GHz
differential tone is divided by two in an injection-locked ring of two npn13G2 emitter-coupled pairs, and
I and Q at 5.15 to 5.825 GHz drive the switching quads of a Hartley image-reject receiver through limiting
buffers and emitter followers. A 6-bit current DAC trims the I-Q phase by steering current between the two
ring tails while their sum stays constant. At start-up the controller ``sorrel_cal`` searches the trim code
twice through a sum and difference detector and a StrongARM comparator, the second time with Q inverted at
the detector, and sets the rounded mean of the two codes. The detector and comparator are then powered down.

Every figure on this page is from the schematic with estimated wire loads. None is from an extracted
layout yet, because the core is not drawn.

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
above 1.5 V, during power-up and power-down, because the ring and buffer tails otherwise float and
their npn13G2 exceed 1.5 V collector to emitter. It may also flow from lower vcc. Calibration needs the LO input present and the divider locked, which takes
less than 50 ns after the supplies reach 90 %.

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
   schematic, CI run of commit 2cd3bea). Drawn by ``python3 -m sorrel.plots cal`` from that run.

Performance
-----------

The figures below are from the CI run of commit 2cd3bea (``signoff run signoff/sorrel_quad.toml``), on the
schematic netlists with estimated wire loads. tt is 2.5 V and 27 C, slow is ss with 2.375 V and -40 C, and
fast is ff with 2.625 V and 85 C, with the kit's matching resistor, capacitor and HBT corners.

.. list-table::
   :header-rows: 1
   :widths: 40 15 12 12 12 9

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Unit
   * - Image rejection at 5.5 GHz after calibration
     - at least 32
     - 74.8
     - 71.9
     - 77.9
     - dB
   * - Image rejection before calibration
     - reported
     - 73.4
     - 72.0
     - 82.5
     - dB
   * - Image rejection after calibration, I and Q 4 degrees apart, lower of both signs
     - at least 32
     - 41.8
     - 37.5
     - 41.9
     - dB
   * - Image rejection before calibration, I and Q 4 degrees apart, higher of both signs
     - at most 32
     - 29.7
     - 29.4
     - 29.8
     - dB
   * - Calibration cycles, start to done
     - at most 16
     - 14
     - 14
     - 14
     - cycles
   * - Power with calibration done
     - at most 40 at tt
     - 38.7
     - 37.5
     - 41.0
     - mW
   * - Detector and comparator current after calibration
     - at most 1
     - 0.009
     - 0.014
     - 0.034
     - uA
   * - Largest Vce, power-up through calibration
     - at most 1.5
     - 1.38
     - 1.32
     - 1.43
     - V
   * - Largest Vce over the band and trim range, with power-down
     - at most 1.5
     - 1.38
     - 1.33
     - 1.43
     - V
   * - Lock time after the supplies reach 90 %, worst of band and codes
     - at most 50
     - 5.6
     - 9.4
     - 2.4
     - ns
   * - Phase drift over the last 20 ns, worst of band and codes
     - at most 2
     - 0.015
     - 0.014
     - 0.014
     - deg
   * - I and Q swing at the quad load, smallest
     - at least 300
     - 539
     - 610
     - 481
     - mVpp
   * - Phase error span below code 32
     - at least 6
     - 6.57
     - 7.08
     - 3.99
     - deg
   * - Phase error span above code 32
     - at least 6
     - 6.53
     - 7.02
     - 4.04
     - deg
   * - Largest step between adjacent codes
     - at most 0.25
     - 0.322
     - 0.297
     - 0.286
     - deg
   * - Spur at 100 MHz offset, 50 mVpp ripple on vcc, worse band edge
     - at most -35
     - -38.2
     - -37.9
     - -38.5
     - dBc

The trim span at fast and the code step at every corner miss the specification, and are listed as open
in the project's pending list.

Trim
----

The trim bench steps the code through 0, 1, 31, 32, 62 and 63 at 11 GHz and reads the phase error of the
output (lag of Q behind I less 90 degrees) after each step. The amplitude imbalance between I and Q stays
below 0.12 dB at codes 0 and 63.

.. list-table::
   :header-rows: 1

   * - Code
     - tt (deg)
     - slow (deg)
     - fast (deg)
   * - 0
     - -6.54
     - -7.04
     - -4.01
   * - 1
     - -6.22
     - -6.74
     - -3.73
   * - 31
     - -0.01
     - -0.01
     - 0.02
   * - 32
     - 0.03
     - 0.04
     - -0.01
   * - 62
     - 6.25
     - 6.79
     - 3.74
   * - 63
     - 6.56
     - 7.06
     - 4.02
   * - Mean step, codes 1 to 31
     - 0.207
     - 0.224
     - 0.125
   * - Amplitude imbalance at codes 0 and 63 (dB)
     - 0.058
     - 0.036
     - 0.112

The phase is steeper against the code at the ends of the range than at its middle, so the steps between
codes 0 and 1 and between 62 and 63 are the largest, and the step from 31 to 32 is the smallest. The tail
currents themselves follow the code to within 0.2 % of a step at every corner (DC sweep of all 64 codes in
the same bench).

Lock range
----------

``make lock-edges`` bisects the input frequency of the LO path's block testbench (lo_buffer, divider and
trim DAC, with stand-in limiting pairs as the divider's load, 400 mVpp EMF through 2 x 50 ohm) outwards from
twice the free-running frequency, five steps on each side within a bracket of 45 % of that frequency. A
point counts as locked when the phase of I against half the input drifts by less than 2 degrees over the
last 20 ns of a 120 ns run. The edges are given as the last locked input frequency, and the true edge
lies less than one step (1.4 % of the free-running frequency) beyond it. Codes 0 and 63 gave the same
edges at this resolution. The sweep was run on 2026-12-20 with the cells of commit 2cd3bea, on the
schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Free-running output (GHz)
     - Lowest locked input (GHz)
     - Highest locked input (GHz)
     - One-sided range, low / high
   * - tt
     - 5.36
     - 5.89 or lower (bracket end)
     - 13.88
     - 45 % or more / 29.5 %
   * - slow
     - 4.85
     - 5.33 or lower (bracket end)
     - 12.83
     - 45 % or more / 32.3 %
   * - fast
     - 6.01
     - 7.63
     - 15.24
     - 36.6 % / 26.7 %

The band of 10.3 to 11.65 GHz lies inside every range, with the least margin at slow above the band
(12.83 GHz against 11.65 GHz).

Headroom
--------

The largest collector-emitter voltage of each block, by mode, from the cal bench at slow and fast
(``python3 -m sorrel.headroom`` on the runs of the CI run above). Power-up runs from the start of the supply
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
     - 1.17 xqs / 1.27 xqt
     - 0.94 xq1 / 1.27 xqt
     - 0.94 xq2 / 1.27 xqt
   * - divider
     - slow / fast
     - 1.32 xqa / 1.43 xqa
     - 1.19 xq4 / 1.43 xqb
     - 1.15 xq4 / 1.40 xqb
   * - iq_buffer (I)
     - slow / fast
     - 1.25 xq8 / 1.38 xq10
     - 1.22 xq7 / 1.38 xq9
     - 1.22 xq7 / 1.38 xq10
   * - iq_buffer (Q)
     - slow / fast
     - 1.25 xq8 / 1.38 xq10
     - 1.22 xq8 / 1.38 xq9
     - 1.22 xq7 / 1.38 xq9
   * - sumdiff_detector
     - slow / fast
     - 0.84 xq_ref / 0.69 xq_ref
     - 1.32 xq_i4 / 1.38 xq_i4
     - 0.83 xq_ref / 0.69 xq_ref

The lock bench also ramps the supplies down, removing iref as vcc falls through 1.5 V, and its largest
Vce over the band and trim range is in the performance table above.

Known limitations
-----------------

- Every figure is from the schematic. The divider and trim DAC are not drawn, and the lock rows are not
  yet held on the extracted core.
- The trim span at fast (about 4 degrees each side) and the largest code step (0.29 to 0.32 degrees)
  miss the specification.
- The supplies must ramp over at least 40 ns. A faster ramp takes the divider tails above 1.5 V.
- The Verilog-A model, its agreement with the transistors and the mismatch run are not built yet.
- Noise is not characterised.
