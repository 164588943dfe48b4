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

The supplies must rise and fall over at least 40 ns. iref must flow whenever vcc is above 1.5 V, during
power-up and power-down, because the ring and buffer tails otherwise float and their npn13G2 exceed
1.5 V collector to emitter. Calibration needs the LO input present and the divider locked, which takes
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

.. image:: img/cal_tt.png

RESULTS

Known limitations
-----------------

LIMITATIONS
