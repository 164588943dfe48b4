iq_buffer bias node capacitor and start-up Vce
==============================================

The first version of iq_buffer had a 1 pF cap_cmim from the ib node to vss to hold the mirror
bases against the second-harmonic swing of the limiter tail. On a supply ramp the 50 uA bias
current needs about 25 ns to charge that capacitor to a Vbe, and in that time the tail and the
follower sinks are off while their collectors rise with vcc. The follower sinks reached 2.65 V
and the limiter tail 1.92 V Vce at the typical corner (iq_buffer_swing.sp, schematic).

The capacitor was removed. The base-emitter capacitance of the mirror devices is enough to
hold the node at 5.5 GHz, and the node now settles within about 2 ns of the bias current.
