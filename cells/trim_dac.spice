.subckt trim_dac vcc vss vdd_logic ib code0 code1 code2 code3 code4 code5 itail_a itail_b

* reference, 50 uA from ib, and its copies
xmn0 ib ib sn0 vss sg13_hv_nmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u ; 50 uA at W/L 5, gm/ID 8; 1 um long, so that ib charges its five copies' gates within a few ns
xrn0 sn0 vss vss rppd w=1u l=7.42u b=0 ; 2 kohm, pin near 1.1 V
xmn1a vp ib sn1a vss sg13_hv_nmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u ; two copies of xmn0 give the bit reference 100 uA
xrn1a sn1a vss vss rppd w=1u l=7.42u b=0
xmn1b vp ib sn1b vss sg13_hv_nmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u
xrn1b sn1b vss vss rppd w=1u l=7.42u b=0
xmn2 vc ib sn2 vss sg13_hv_nmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u ; 50 uA for the cascode bias
xrn2 sn2 vss vss rppd w=1u l=7.42u b=0
xmn3 vf ib sn3 vss sg13_hv_nmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u ; 50 uA for the fixed halves' reference
xrn3 sn3 vss vss rppd w=1u l=7.42u b=0

* bit reference and cascode bias
xmp0 r0 vp vcc vcc sg13_hv_pmos w=52u l=3u ng=26 as=15.08p ad=15.08p ps=119.1u pd=119.1u ; 26 bit units, 100 uA, which settles the 2 pF of gate on vp with a 6 ns time constant
xmp0c vp vc r0 vcc sg13_hv_pmos w=39u l=0.45u ng=26 as=11.31p ad=11.31p ps=93.08u pd=93.08u ; same Vds as the units
xmpc vc vc vcc vcc sg13_hv_pmos w=12u l=3u ng=6 as=3.48p ad=3.48p ps=27.48u pd=27.48u ; 2.7 times the unit density, leaves 0.47 V across each bit source and 0.3 V across its cascode at slow

* start-up kicks on vp and vc
* Each gate node holds more gate than its branch can slew soon after power-up. A sense copy of the node's
* devices is compared with a sink on ib, so neither kick acts before the reference does, nor once its node
* has settled. The kick on vp is proportional to the sink's excess and fades before vp settles, because an
* undershoot there sets every unit's current; the one on vc is switched, because the cascodes tolerate one.
xmkps vp_sense vp vcc vcc sg13_hv_pmos w=16u l=3u ng=8 as=4.64p ad=4.64p ps=36.64u pd=36.64u ; 8 bit units, 25 uA once vp has settled
xmkpt vp_sense ib vss vss sg13_hv_nmos w=2u l=5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; about 6 uA
xmkpm vp_sense vp_sense vcc vcc sg13_hv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; carries the sink's excess
xmkpo vp_boost vp_sense vcc vcc sg13_hv_pmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u
xmkpq vp_boost vp_boost vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmkpd vp vp_boost vss vss sg13_hv_nmos w=6u l=1u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u ; 30 times the excess, up to about 180 uA
xmkcs vc_sense vc vcc vcc sg13_hv_pmos w=2u l=3u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; a sixth of xmpc, 8.3 uA once vc has settled
xmkct vc_sense ib vss vss sg13_hv_nmos w=2u l=5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; about 6 uA
xmkci vc_kick vc_sense vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmkcn vc_kick vc_sense vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmkcd vc vc_kick vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; about 180 uA with its gate at vcc

* fixed halves, 40 units each, on a gate and reference of their own
* the bits carry about half of the tails' sum, so codes 0 and 63 steer 49 % of each tail, which keeps a
* mismatched sample's untrimmed error inside the range at fast
* their mismatch is an offset that calibration removes, so they keep short units, and their gate area stays off vp
* a set bit sends its current to itail_a, the I stage's tail, which raises the lag of Q behind I
xmf0 rf vf vcc vcc sg13_hv_pmos w=24u l=0.5u ng=16 as=6.96p ad=6.96p ps=57.28u pd=57.28u ; 16 fixed units, 50 uA
xmf0c vf vc rf vcc sg13_hv_pmos w=24u l=0.45u ng=16 as=6.96p ad=6.96p ps=57.28u pd=57.28u
xmfa fa vf vcc vcc sg13_hv_pmos w=60u l=0.5u ng=40 as=17.4p ad=17.4p ps=143.2u pd=143.2u ; 125 uA
xmfca itail_a vc fa vcc sg13_hv_pmos w=60u l=0.45u ng=40 as=17.4p ad=17.4p ps=143.2u pd=143.2u ; cascode, unit width at minimum length
xmfb fb vf vcc vcc sg13_hv_pmos w=60u l=0.5u ng=40 as=17.4p ad=17.4p ps=143.2u pd=143.2u ; 125 uA
xmfcb itail_b vc fb vcc sg13_hv_pmos w=60u l=0.45u ng=40 as=17.4p ad=17.4p ps=143.2u pd=143.2u ; as xmfca

* bit units, 2 um by 3 um at gm/ID 2.7 (fast) to 3.4 (slow), each bit one instance of ng units
* The kit draws delvto (4.5 mV um) and factuo (0.4 % um) once for each instance over its whole area, which gives
* 0.65 % a unit at slow and 0.052 LSB (sigma) on the 31 to 32 carry of 63 units. It draws dl (3 nm) once for
* each instance with no area scaling, which moves a whole bit by 0.11 % at l=3u and that carry by 0.039 LSB.
* Together they give 0.065 LSB, or 0.19 LSB at 3 sigma, and 0.12 LSB on the 15 to 16 and 47 to 48 carries.

* bit 0
xms0 s0 vp vcc vcc sg13_hv_pmos w=2u l=3u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; unit, 3.85 uA at 1.9 uA/um
xmc0 c0 vc s0 vcc sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u ; cascode
xmsa0 itail_a hb0 c0 vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; switch, with its gate at vss it sees 1.7 V of |Vgs| and drops a few mV
xmsb0 itail_b h0 c0 vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; as xmsa0
xmi0n cb0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; inverter for the shifter's second input
xmi0p cb0 code0 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xml0a hb0 code0 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u ; wide enough to flip the latch from 1.08 V at -40 C
xml0b h0 cb0 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xml0c h0 hb0 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; weak latch, no static current
xml0d hb0 h0 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* bit 1
xms1 s1 vp vcc vcc sg13_hv_pmos w=4u l=3u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u ; 2 units
xmc1 c1 vc s1 vcc sg13_hv_pmos w=3u l=0.45u ng=2 as=0.87p ad=0.87p ps=7.16u pd=7.16u
xmsa1 itail_a hb1 c1 vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmsb1 itail_b h1 c1 vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmi1n cb1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmi1p cb1 code1 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xml1a hb1 code1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xml1b h1 cb1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xml1c h1 hb1 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xml1d hb1 h1 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* bit 2
xms2 s2 vp vcc vcc sg13_hv_pmos w=8u l=3u ng=4 as=2.32p ad=2.32p ps=18.32u pd=18.32u ; 4 units
xmc2 c2 vc s2 vcc sg13_hv_pmos w=6u l=0.45u ng=4 as=1.74p ad=1.74p ps=14.32u pd=14.32u
xmsa2 itail_a hb2 c2 vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmsb2 itail_b h2 c2 vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmi2n cb2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmi2p cb2 code2 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xml2a hb2 code2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xml2b h2 cb2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xml2c h2 hb2 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xml2d hb2 h2 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* bit 3
xms3 s3 vp vcc vcc sg13_hv_pmos w=16u l=3u ng=8 as=4.64p ad=4.64p ps=36.64u pd=36.64u ; 8 units
xmc3 c3 vc s3 vcc sg13_hv_pmos w=12u l=0.45u ng=8 as=3.48p ad=3.48p ps=28.64u pd=28.64u
xmsa3 itail_a hb3 c3 vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmsb3 itail_b h3 c3 vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmi3n cb3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmi3p cb3 code3 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xml3a hb3 code3 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xml3b h3 cb3 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xml3c h3 hb3 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xml3d hb3 h3 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* bit 4
xms4 s4 vp vcc vcc sg13_hv_pmos w=32u l=3u ng=16 as=9.28p ad=9.28p ps=73.28u pd=73.28u ; 16 units
xmc4 c4 vc s4 vcc sg13_hv_pmos w=24u l=0.45u ng=16 as=6.96p ad=6.96p ps=57.28u pd=57.28u
xmsa4 itail_a hb4 c4 vcc sg13_hv_pmos w=8u l=0.45u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xmsb4 itail_b h4 c4 vcc sg13_hv_pmos w=8u l=0.45u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xmi4n cb4 code4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmi4p cb4 code4 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xml4a hb4 code4 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xml4b h4 cb4 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xml4c h4 hb4 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xml4d hb4 h4 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* bit 5
xms5 s5 vp vcc vcc sg13_hv_pmos w=64u l=3u ng=32 as=18.56p ad=18.56p ps=146.6u pd=146.6u ; 32 units
xmc5 c5 vc s5 vcc sg13_hv_pmos w=48u l=0.45u ng=32 as=13.92p ad=13.92p ps=114.6u pd=114.6u
xmsa5 itail_a hb5 c5 vcc sg13_hv_pmos w=16u l=0.45u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
xmsb5 itail_b h5 c5 vcc sg13_hv_pmos w=16u l=0.45u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
xmi5n cb5 code5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmi5p cb5 code5 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xml5a hb5 code5 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xml5b h5 cb5 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xml5c h5 hb5 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xml5d hb5 h5 vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

.ends trim_dac
