.subckt quad_load vcc vss lo_p lo_n rf_p rf_n if_p if_n

* switching quad
xq1 if_p lo_p em_p vss npn13G2 Nx=2 ; Nx=2 switches 1 mA peak at 0.5 mA per Nx, fT 250 GHz
xq2 if_n lo_n em_p vss npn13G2 Nx=2 ; as xq1
xq3 if_p lo_n em_n vss npn13G2 Nx=2 ; as xq1
xq4 if_n lo_p em_n vss npn13G2 Nx=2 ; as xq1

* rf transconductor, inputs held at bias
xq5 em_p rf_p rs_p vss npn13G2 Nx=4 ; Nx=4 at 0.25 mA per Nx, fT 180 GHz, low rb for noise
xq6 em_n rf_n rs_n vss npn13G2 Nx=4 ; as xq5
xr5 rs_p tail vss rppd w=4u l=0.8u b=0 ; 60 ohm degeneration
xr6 rs_n tail vss rppd w=4u l=0.8u b=0 ; as xr5

* tail sink, 2 mA
xq7 tail tref te vss npn13G2 Nx=8 ; Nx=8 at 0.25 mA per Nx
xr7 te vss vss rppd w=8u l=1.5u b=0 ; 50 ohm, 0.1 V
xq8 tref tref tre vss npn13G2 Nx=1 ; 1/8 of xq7 at twice its density
xr8 tre vss vss rppd w=1u l=1.5u b=0 ; 8 times xr7, so xq7 mirrors 8:1
xr9 vcc tref vss rppd w=1u l=24u b=0 ; about 250 uA reference
xc9 tref vss cap_cmim w=20u l=20u

* if loads
xr1 vcc if_p vss rppd w=4u l=4.6u b=0 ; 300 ohm, 0.3 V drop at 1 mA
xr2 vcc if_n vss rppd w=4u l=4.6u b=0 ; as xr1

* lo bias at 0.85 vcc
xr10 vcc lo_bias vss rppd w=1u l=11.5u b=0
xr11 lo_bias vss vss rppd w=1u l=65u b=0
xc10 lo_bias vss cap_cmim w=30u l=30u
xr12 lo_bias lo_p vss rppd w=1u l=7.5u b=0 ; 2 kohm feed
xr13 lo_bias lo_n vss rppd w=1u l=7.5u b=0 ; as xr12

* rf bias at 0.58 vcc
xr14 vcc rf_bias vss rppd w=1u l=40u b=0
xr15 rf_bias vss vss rppd w=1u l=55u b=0
xc11 rf_bias vss cap_cmim w=30u l=30u
xr16 rf_bias rf_p vss rppd w=1u l=19u b=0 ; 5 kohm feed
xr17 rf_bias rf_n vss rppd w=1u l=19u b=0 ; as xr16

* wire estimates
cw_lop lo_p vss 5f
cw_lon lo_n vss 5f
cw_emp em_p vss 3f
cw_emn em_n vss 3f

.ends quad_load
