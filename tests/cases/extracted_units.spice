* two units of one bit, one unit drawn with its ends swapped, a dummy and a switch
.subckt cell vcc vss vp c0 itail_a h0
X0 c0 vp vcc vcc sg13_hv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=2u l=3u pre_layout=0
X1 vcc vp c0 vcc sg13_hv_pmos ad=0.61p pd=3.68u as=0.41p ps=3.68u w=2u l=3u pre_layout=0
X2 c0 vp vcc vcc sg13_hv_pmos ad=0.71p pd=4.68u as=0.31p ps=2.68u w=2u l=3u pre_layout=0
X3 vcc vcc vcc vcc sg13_hv_pmos ad=0.51p pd=3.68u as=1.28n ps=9.5m w=2u l=3u pre_layout=0
X4 itail_a h0 c0 vcc sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X5 c0 vp vcc vcc sg13_hv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=2u l=0.5u pre_layout=0
X6 c0 vss rppd l=7.42u w=1u b=0
Cw0 c0 vcc 1.2e-15
.ends cell
