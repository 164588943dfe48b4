Collector-emitter voltage at detector wake-up
=============================================

With a fast header the internal supply vint rose to 2.4 V in about 1 ns, while the commutator bases followed through the vh ladder and the tails through the bias mirror. For about 2 ns the commutators had vint across them with their emitters still at vss (2.38 V at the typical corner), and once the commutator bases were up but the tails were not, the transconductors saw up to 1.6 V.

The rule is met by making every level that an npn13G2 depends on follow vint. The decoupling capacitors of vh, of the four select lines and of vb are returned to vint instead of vss, so a step on vint carries them along, and the header gate is pulled down by a weak device so that vint ramps over about 2 ns. With the ladder of the note on the commutator base level, the largest collector-emitter voltage over the sumdiff_detector_phase bench is 1.32 V at tt, 1.32 V at slow and 1.36 V at fast (1.39 V at fast with 700 mVpp), from the schematic.
