.subckt lo_buffer vcc vss ib lo_in_p lo_in_n out_p out_n

* terminations and input coupling
xrtp lo_in_p vss vss rppd w=4u l=0.5u b=0 ; 50 ohm
xrtn lo_in_n vss vss rppd w=4u l=0.5u b=0 ; 50 ohm
xcip lo_in_p bp cap_cmim w=15.3u l=15.3u ; 0.35 pF, 44 ohm at 10.3 GHz
xcin lo_in_n bn cap_cmim w=15.3u l=15.3u ; as xcip
xrbp vb bp vss rppd w=1u l=3.577u b=0 ; 1 kohm
xrbn vb bn vss rppd w=1u l=3.577u b=0 ; 1 kohm

* pair
xq1 out_n bp e vss npn13G2 Nx=3 ; 0.52 mA per Nx at rest, 1.03 mA switched at tt and 1.2 to 1.3 mA at fast and ss_bcs_hot
xq2 out_p bn e vss npn13G2 Nx=3 ; as xq1
xrlp vcc out_p vss rppd w=2u l=2.038u b=0 ; 300 ohm
xrln vcc out_n vss rppd w=2u l=2.038u b=0 ; 300 ohm

* tail, 42:1 from the reference
* The mirror is nmos because the npn mirror gave up to a fifth of its 50 uA reference to base current with
* the wcs HBT at 85 C, which took a quarter off the tail.
xmt e bias et vss sg13_hv_nmos w=274u l=1u ng=26 as=55.22p ad=52.06p ps=305.6u pd=283.9u ; 3.1 mA, same density as xmr
xrt et vss vss rppd w=6u l=0.839u b=0 ; 48 ohm, 0.15 V

* reference
* xrx1 and xrx2 add 26 uA to the pin's 50 uA at tt, so the tail rises at bcs and when hot, where the wcs pair
* is slowest. The share follows vcc (the tail moves 3.4 % for 5 % of vcc), and xcrx halves the supply ripple
* that reaches the mirror at 100 MHz. The tail gate of 1.3 pF settles with a time constant near 6 ns.
xmr ib ib er vss sg13_hv_nmos w=6.5u l=1u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u ; 76 uA, pin at 1.28 V at tt
xrr er vss vss rppd w=1u l=7.274u b=0 ; 1.95 kohm, 0.15 V as in xrt
xrx1 vcc rx vss rhigh w=1u l=15.91u b=0 ; 23.7 kohm
xrx2 rx ib vss rhigh w=1u l=15.91u b=0 ; as xrx1
xcrx rx vss cap_cmim w=13u l=13u ; 0.25 pF, 55 MHz with xrx1 and xrx2
xrib ib bias vss rppd w=1u l=3.577u b=0 ; 1 kohm, keeps the tail gate noise out of the pin

* base bias at vcc - 0.4 V
* the bases follow vcc so that the pair's Vce stays near Vbe + 0.4 V at every supply
* 150 uA keeps the string impedance low, so the coupling capacitors settle in about 2 ns after power-up
xrb1 vcc vb vss rppd w=1u l=6.76u b=0 ; 1.83 kohm, carries the sink and the bleed, 0.4 V
xrb2 vb sk vss rppd w=1u l=18.96u b=0 ; 5 kohm
xms sk bias es vss sg13_hv_nmos w=12.7u l=1u ng=1 as=4.318p ad=4.318p ps=26.08u pd=26.08u ; 150 uA, same density as xmr
xrs es vss vss rppd w=1u l=3.598u b=0 ; 1 kohm

* sink bleed
* The bias block's PMOS outputs need about 1.8 V of vcc when cold, so the sink waits for the rhigh share
* while vcc rises. The bleed holds the string at 0.74 of vcc until then.
xrk sk vss vss rppd w=1u l=76.6u b=0 ; 20 kohm, 68 uA in operation

* wire estimates
cw_op out_p vss 8f
cw_on out_n vss 8f
cw_bp bp vss 3f
cw_bn bn vss 3f

.ends lo_buffer
