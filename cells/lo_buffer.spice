.subckt lo_buffer vcc vss ib lo_in_p lo_in_n out_p out_n

* terminations and input coupling
xrtp lo_in_p vss vss rppd w=4u l=0.5u b=0 ; 50 ohm
xrtn lo_in_n vss vss rppd w=4u l=0.5u b=0 ; 50 ohm
xcip lo_in_p bp cap_cmim w=15.3u l=15.3u ; 0.35 pF, 44 ohm at 10.3 GHz
xcin lo_in_n bn cap_cmim w=15.3u l=15.3u ; as xcip
xrbp vb bp vss rppd w=1u l=3.577u b=0 ; 1 kohm
xrbn vb bn vss rppd w=1u l=3.577u b=0 ; 1 kohm

* pair
xq1 out_n bp e vss npn13G2 Nx=2 ; 1.65 mA per side at 0.83 mA per Nx, fT 290 GHz
xq2 out_p bn e vss npn13G2 Nx=2 ; as xq1
xrlp vcc out_p vss rppd w=2u l=2.038u b=0 ; 300 ohm, 0.6 Vpp at the tail bases at 11.65 GHz and the fast corner
xrln vcc out_n vss rppd w=2u l=2.038u b=0 ; 300 ohm

* tail, 66:1 from ib
xqt e bias et vss npn13G2 Nx=4 ; 3.3 mA at 0.83 mA per Nx
xrt et vss vss rppd w=4u l=0.777u b=0 ; 68 ohm, 0.22 V

* reference diode
xqr ib ib er vss npn13G2 Nx=1 ; 50 uA
xrr er vss vss rppd w=1u l=27.8u b=0 ; 7.3 kohm, pin at 1.1 V
xrib ib bias vss rppd w=1u l=3.577u b=0 ; 1 kohm, keeps the tail base noise out of the pin

* base bias at vcc - 0.4 V
* the bases follow vcc so that the pair's Vce stays near Vbe + 0.4 V at every supply, and the sink's Vce stays under 1.5 V with the 0.75 V dropped in xrb2
* 150 uA keeps the string impedance low, so the coupling capacitors settle in about 2 ns after power-up
xrb1 vcc vb vss rppd w=1u l=6.76u b=0 ; 1.83 kohm, carries the sink and the bleed, 0.4 V
xrb2 vb sk vss rppd w=1u l=18.96u b=0 ; 5 kohm
xqs sk bias es vss npn13G2 Nx=3 ; 150 uA, same density as xqr
xrs es vss vss rppd w=1u l=9.09u b=0 ; 2.43 kohm

* sink bleed
* The bias block's PMOS outputs need about 1.8 V of vcc when cold, so xqs is still off while vcc passes
* 1.5 V on a ramp. The bleed holds its collector at 0.74 of vcc until then.
xrk sk vss vss rppd w=1u l=76.6u b=0 ; 20 kohm, 68 uA in operation

* wire estimates
cw_op out_p vss 8f
cw_on out_n vss 8f
cw_bp bp vss 3f
cw_bn bn vss 3f

.ends lo_buffer
