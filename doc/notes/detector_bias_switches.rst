Detector bias and base switches under body effect
=================================================

In the first cut the tail bias of the transconductors was passed from ib to the base resistors through an sg13_hv NMOS switch, and the commutator bases were switched between vh and vl by sg13_hv PMOS devices whose wells sat at vint. At the typical corner the bias line reached only 0.42 V within 20 ns of det_en and the low select line lagged vl by 0.6 V. Both switches pass levels of 1.0 to 2.0 V with their wells at vss or vint, so body effect raised their thresholds to about the gate drive left to them.

The tail bias is now made inside the enabled domain: a mirror of the ib reference (xq_mirror, xm_mirror_diode, xm_mirror_out) feeds a replica diode (xq_bias) from vint, so vb rises and collapses with vint and ib itself is never switched. Each select switch has its well tied to the level it passes (vh or vl).
