StrongARM memory through the set-reset latch
============================================

In the first cut the latch outputs drove a NAND set-reset latch directly. In the strongarm_decision bench at the typical corner every input of 1 mV or less repeated the previous decision, including -0.2 mV after +50 mV and +1 mV after -1 mV. The gate load that each latch output saw depended on the state of the set-reset latch through the Miller capacitance of its input devices, so the side that had won last time was lighter.

Each latch output now drives its own small inverter (xm_sense_*), and the set-reset latch, now made of NOR gates, hangs behind these. Both latch outputs see the same load in every cycle, and the bench decides ±0.1 mV correctly after ±50 mV of the other sign at all three corners.
