Floating internal supply in detector power-down
===============================================

With the header off and no clamp on vint, vint decayed only through the detector's own devices, from 2.4 V to 0.35 V over 25 ns. The sumdiff_detector_phase bench read 0.84 uA from vcc_cal during that time, which is displacement current through the header's drain junction. At DC the same node has nothing to hold it, so header leakage at the fast corner would charge vint towards vcc_cal and leave the peak followers with vcc_cal across them once their emitters are clamped.

An sg13_hv NMOS clamp (xm_cl_vint) now pulls vint to vss whenever det_en is low, and the vint capacitor was reduced to 0.3 pF so the clamp empties it within about 2 ns. The power-down current is 0.8 nA at tt, 1.5 nA at slow and 1.8 nA at fast (sumdiff_detector_phase, schematic).
