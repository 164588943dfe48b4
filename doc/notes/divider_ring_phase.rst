Divider ring without a second pole
==================================

The first ring had rppd loads only, each stage a single pole at its collectors. An ac run of the broken
loop at typical showed a dc loop gain of 14 but only -138 degrees of phase where the loop gain fell to one,
near 50 GHz, and the transient stayed at its balanced operating point after a start-up kick. The cause is the
speed of npn13G2: with fT near 300 GHz the transistors add almost no excess phase, and the distributed load
capacitance gives less phase than a lumped one, so each stage never reaches 90 degrees with gain left.

The fix follows the regenerative doubler of 'A Low-Voltage 5.1-5.8-GHz Image-Reject Receiver with Wide
Dynamic Range', section III.B: each collector reaches the next stage's bases through an rppd delay line of
three segments (1200 ohm), and the load grows to 250 ohm for more gain. The ring then starts at every corner,
and the free-running frequency is set by the widths of the delay lines and loads at fixed resistance.
