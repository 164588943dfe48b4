Detector phase slope
====================

The first working cut gave only 0.8 mV per degree at s minus d for a 500 mVpp input at the typical corner. The peak rectifiers follow one side of each load, so they see half the differential swing, and the divider that brings the hold level to the comparator's common mode halved it again. The transconductors ran at 0.2 mA a side behind 400 ohm of degeneration and 1.5k loads, which kept them linear at 700 mVpp but left little gain.

The transconductors now run at 0.3 mA a side with 125 ohm of degeneration and 1.2k loads, which compresses gently at 700 mVpp (odd-order compression of I and Q leaves the null where it is), and the divider ratio was raised from 0.5 to 0.62. The slope at tt is now 1.63 mV per degree at 500 mVpp, 1.14 at 300 mVpp and 1.75 at 700 mVpp (sumdiff_detector_phase, schematic).
