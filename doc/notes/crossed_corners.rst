Crossed corners of the block testbenches
========================================

The locked corners move every kit variable and both supplies together. Slow is ss MOS with wcs
resistors, capacitors and HBT at 2.375 V and -40 C, and fast is ff with bcs passives and HBT at 2.625 V
and 85 C. The specification's ranges let each variable move on its own, so four crossings that the
locked corners never visit are run by hand, outside sign-off, on one testbench of each block.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - HBT
     - Resistors and capacitors
     - Temperature
     - vcc
     - vdd_logic
   * - ss_cold_bcs
     - ss
     - wcs
     - bcs
     - -40 C
     - 2.375 V
     - 1.08 V
   * - ff_hot_low
     - ff
     - bcs
     - bcs
     - 85 C
     - 2.375 V
     - 1.08 V
   * - ff_wcs
     - ff
     - bcs
     - wcs
     - 85 C
     - 2.625 V
     - 1.32 V
   * - ss_bcs_hot
     - ss
     - wcs
     - bcs
     - 85 C
     - 2.625 V
     - 1.32 V

The crossings are kept in ``sorrel.kit.CROSSINGS`` as changes to a locked corner, and any deck runs at
one of them with ``python3 -m sorrel.run DECK --corner ss_cold_bcs``. Single variables can be changed on
top of any corner with ``--set`` (for example ``--corner fast --set res=wcs``), which is how the causes
below were separated.

``make crossed-corners`` runs the testbenches below at the four crossings and at tt, slow and fast, two
runs at a time on one thread each, and writes the crossed-corner record (a table and its summary). A
failed run stands in the record as failed, and the target then exits non-zero. A run is not simulated
again when its deck, with the project's cells read in, is identical to that of an earlier run that
passed, so after a change to the divider or the trim DAC only the three testbenches that contain them
run again. On the shared 8-core machine all 49 runs took 42.5 minutes and such a rerun 21 minutes.
``python3 -m sorrel.run --crossed --fresh`` simulates every run again.

Testbenches
-----------

Each block is judged on the shortest of its testbenches that shows what the block must do.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Block
     - Testbench
     - Reason
   * - bias
     - bias_dc
     - Slow ramps of vcc and of the output pins, about 2 s a run. bias_ripple adds only the ripple and a
       2 ns start-up. The deck sweeps vcc itself from 1.5 to 2.625 V, so the corner's vcc does not act on it.
   * - lo_buffer
     - lo_buffer_swing
     - The only one. It loads the buffer with the divider and trim DAC.
   * - divider
     - divider_lock
     - The shortest that shows lock, by the drift of I against half the input. divider_highpass is an AC
       run, and divider_codestep and divider_freerun never compare I with the input.
   * - trim_dac
     - trim_dac_dc
     - DC sweep of all 64 codes at the corner's logic supply, a few seconds.
   * - iq_buffer
     - iq_buffer_swing
     - The only one that gives the swing into the quad load. iq_buffer_input is a small-signal run, and
       iq_buffer_startup ramps the supply in 2 ns, far outside the 40 ns of the datasheet, and exceeds
       1.5 V even at tt.
   * - sumdiff_detector
     - sumdiff_detector_phase
     - The only one with the phase response, skew, comparator calls and power-down. sumdiff_detector_load
       gives the input capacitance alone.
   * - strongarm
     - strongarm_decision
     - Decisions of both signs down to 0.1 mV, reset and idle current. strongarm_noise is a .noise
       estimate.

The limit of each figure and its basis are listed in the record. Each is the figure's own requirement
from the specification or from the architecture's table of blocks and budgets, or else the testbench's own
criterion, as the 4 ns at which strongarm_decision reads each decision.

Results
-------

The record in doc/records is that of the cells and block testbenches of commit c34dfcd. A first record,
made with the working tree before that commit, had the divider testbench on a 30 ns ramp and the former
steering figure of the DAC testbench; its divider misses are kept in the table below. The record's last
run reused 22 earlier runs of identical decks and simulated 27 in 10.1 minutes. Every run but one
completed. The divider locked with Q lagging I by 89.86 to 89.93 degrees at every corner, the comparator
decided every input, every DAC bit steered 99.989 % or more of its own source's current wherever the sweep
ran, and the detector's skew stayed under 0.01 degrees. The cases below missed or failed.

.. list-table::
   :header-rows: 1
   :widths: 16 14 16 54

   * - Block, figure
     - Corner
     - Value (limit)
     - Mechanism
   * - lo_buffer, swing at the tail bases
     - ss_cold_bcs
     - 580 mVpp (at least 600)
     - The bcs resistors make the 300 ohm loads 272 ohm (324 ohm at slow), and the tail current, which the
       mirror sets from two rppd resistors less a Vbe difference, falls from 3.46 to 3.17 mA (operating
       point of the buffer alone). Slow, which differs only in its resistors and capacitors, gives
       691 mVpp. Fast has the same loads and current but bcs HBT and gives 622 mVpp. With the capacitors moved back to wcs the swing is 598 mVpp, so the
       resistors carry most of the loss.
   * - lo_buffer, swing at the tail bases
     - ss_bcs_hot
     - 419 mVpp (at least 600)
     - In an operating point of the buffer alone, the current gain of the wcs npn13G2 at 85 C is 272,
       against 701 at -40 C and 859 for bcs at 85 C. The tail and sink then draw 9.4 uA of base current from the 50 uA pin, the reference diode carries
       40.5 uA instead of 46.2, and the tail 2.46 mA instead of 3.16. With hbt=bcs at the same crossing the
       swing is 621 mVpp, and with vcc at 2.375 V it is 412 mVpp, so the HBT corner at high temperature
       causes the loss and the supply plays no part.
   * - divider, largest Vce (first record only)
     - fast, ff_wcs, ss_bcs_hot
     - 1.571, 1.568 and 1.525 V (at most 1.5)
     - The peak is on the tail transistors xqa and xqb at 30.2 to 30.3 ns, where the testbench's 30 ns
       supply ramp ends. The DAC's tail references are still rising then (ta at 1.04 V against 1.25 V once
       settled, at fast), so the tails carry less than their current and their emitters sit low, while the
       ring's emitters follow vcc less a Vbe. In lock the tails stay at 1.43 V or less. The same runs on a
       40 ns ramp read 1.448, 1.429 and 1.356 V. With the trim DAC of commit 7ca50ba only ff_wcs missed,
       at 1.509 V on the same devices at 30.26 ns, and fast read 1.477 V.
   * - trim_dac, steering
     - ss_bcs_hot
     - failed
     - The DC sweep stops at code 14 with no convergence in the ring pair xq1 of the divider that loads
       the DAC (timestep too small). Each single variable moved off the crossing (27 C, bcs HBT, ff MOS or
       wcs resistors) converges and reads full steering, and a sweep in steps of a quarter code fails
       already at code 1.5. The DAC of commit 7ca50ba converged at this crossing and steered 99.98 %. The
       steering at ss_bcs_hot is therefore not shown for the present DAC.

Two figures met their limits with little margin at ss_bcs_hot: the iq_buffer swing of 0.301 V against
0.3 V (0.381 V at fast) and its largest Vce of 1.435 V. Their cause was not examined. The divider still
locked at both crossings where the lo_buffer missed, with a drift under 0.001 degrees at 11 GHz, but the
lock range at the band edges was not run there.

What would need mending
-----------------------

The lo_buffer's 300 ohm loads were sized for 600 mVpp at the fast corner, which is not its worst case.
Its tail mirror needs base-current compensation, for example a follower between the reference diode and
the tail and sink bases, so that the tail current no longer follows the gain of the wcs HBT at 85 C. The
loads or the tail current must then be sized at bcs resistors with wcs HBT, and the pair's headroom
checked again at slow and ff_wcs, where the wcs loads drop the most.

The divider's power-up peak came from the testbench's 30 ns ramp, which is shorter than the 40 ns that
the datasheet's operating conditions require. The testbench now ramps over 40 ns, and the record reads
1.448, 1.429 and 1.356 V at fast, ff_wcs and ss_bcs_hot. A faster ramp would need the DAC's tail
references to settle before the ramp ends. The note on the supply ramp at power-up and power-down names the other way for a
faster ramp, a keep-alive current in the ring tails that does not depend on the DAC.

The DC sweep of trim_dac_dc needs a method that does not rely on the DC solver finding the ring's state
at each code, such as the slow transient ramps that bias_dc uses, before the steering at ss_bcs_hot can
be judged.

Input buffer at the crossings
-----------------------------

The input buffer's tail is an sg13_hv_nmos mirror at 42:1. Its reference carries the bias block's 50 uA
and a further 27 uA that is drawn from vcc through rhigh, so the tail current rises where rhigh falls, at
bcs and at 85 C. The rhigh current follows vcc, so it passes a 0.25 pF filter, which halves the supply
ripple that reaches the mirror at 100 MHz and settles in about 3 ns. The pair has Nx=3 on each
side instead of 2, which keeps the switched transistor near 1 mA per Nx. At tt the buffer draws
3.34 mA from vcc against 3.45 mA before, its swing at the tail bases is 693 mVpp against 663 mVpp,
and its output common mode is 2.037 V against 2.015 V.

The npn mirror that it replaces set the tail at 66 times its 50 uA reference, and the base current of the
tail came out of that reference. In an operating point of the buffer alone the base current was 5.2 uA at
tt and 9.5 uA at ss_bcs_hot, where the current gain of the wcs npn13G2 at 85 C is 272, and the tail
carried 3.25 mA and 2.46 mA. At ss_cold_bcs the tail fell to 3.17 mA, because the 68 ohm tail resistor,
whose contacts do not follow the sheet resistance, drops less than the 7.3 kohm reference resistor, and
the bcs loads fell from 300 to 272 ohm. The runs below moved one variable at a crossing. They were made
with a divider netlist that lacked its twelve wire capacitors, so their unchanged figures differ from the
record.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Variable moved
     - Swing at the tail bases (mVpp)
   * - ss_cold_bcs
     - none
     - 596
   * - ss_cold_bcs
     - res=wcs
     - 690
   * - ss_cold_bcs
     - cap=wcs
     - 613
   * - ss_bcs_hot
     - none
     - 430
   * - ss_bcs_hot
     - hbt=bcs
     - 637

With the same divider netlist, an nmos mirror alone, which removed the base current and held the tail at
3.26 mA, raised ss_bcs_hot only to 496 mVpp, because the wcs HBT is slow at 85 C. The third Nx and the
rhigh share of the reference are there for that case.

The table compares the buffer of commit c219ee9 (before) with the present one (after), both loaded by
the divider and trim DAC of that commit. The before figures are those of the crossed-corner record, whose
decks are identical to the ones that the same command prepares from that commit. The after figures come
from ``python3 -m sorrel.run benches/blocks/lo_buffer_swing.sp --corner CORNER`` at each corner, on the
schematic. The largest Vce is that of every npn13G2 in the buffer over the whole run, including the 30 ns
supply ramp, which after the change means the pair alone. The pad swing is the differential swing across
the 50 ohm terminations, which would be 200 mVpp for a perfect match and was 184 to 198 mVpp before.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing before (mVpp)
     - Swing after (mVpp)
     - Common mode before (V)
     - Common mode after (V)
     - Current before (mA)
     - Current after (mA)
     - Largest Vce before (V)
     - Largest Vce after (V)
     - Pad swing after (mVpp)
   * - tt
     - 663
     - 693
     - 2.015
     - 2.037
     - 3.45
     - 3.34
     - 1.08
     - 1.07
     - 190
   * - slow
     - 691
     - 668
     - 1.815
     - 1.946
     - 3.64
     - 2.84
     - 1.09
     - 1.15
     - 197
   * - fast
     - 622
     - 734
     - 2.194
     - 2.104
     - 3.37
     - 4.11
     - 1.28
     - 1.00
     - 183
   * - ss_cold_bcs
     - 580
     - 628
     - 1.945
     - 1.964
     - 3.37
     - 3.26
     - 1.10
     - 1.12
     - 185
   * - ff_hot_low
     - 613
     - 691
     - 1.948
     - 1.895
     - 3.34
     - 3.78
     - 1.08
     - 0.98
     - 183
   * - ff_wcs
     - 772
     - 769
     - 2.058
     - 2.104
     - 3.67
     - 3.43
     - 1.18
     - 1.04
     - 195
   * - ss_bcs_hot
     - 419
     - 562
     - 2.291
     - 2.126
     - 2.65
     - 3.95
     - 1.32
     - 1.01
     - 182

Every limit is met except the swing at ss_bcs_hot, which rises from 419 to 562 mVpp and stays 38 mVpp
short of 600 mVpp. There the tail carries 3.7 mA in an operating point of the buffer alone, against
3.1 mA at tt. A larger rhigh share would raise it further but lowers slow and ss_cold_bcs as well,
which keep 68 and 28 mVpp of margin. Such a variant was not run to completion, because the earlier ones
were read before their slower filter had settled.

The whole circuit was not run with this buffer. Its power-up testbench, the lock, trim, cal and ripple
testbenches and the crossed-corner record still show the former buffer. The new tail has 274 um2 of
thick-oxide gate to charge after power-up, and the ripple that reaches the tail through the rhigh
current is filtered but not measured.

Not covered
-----------

Every testbench runs at its own conditions, so the LO path is seen at 11 GHz and code 32 only, and the
band edges and the ends of the trim range are not crossed. The whole-circuit benches (cal, lock, trim,
ripple) were not run at the crossings, and neither was any mismatch sample. The iq_buffer swing is held
to the specification's 300 mVpp at every corner, although the specification states it at the slow
corner only. Every figure is from the schematic.
