.subckt iq_buffer vcc vss ib in_p in_n out_p out_n

* preamplifier
* A single pair leaves 0.3 to 0.45 dB of a 12.5 % input step at 300 mVpp, so 0.5 mA of the
* limiter's current goes to this gain stage ahead of it.
xq1 pre_n in_p pre_tail vss npn13G2 Nx=1 ; Nx=1 at 0.25 mA, fT 180 GHz, light load on the ring
xq2 pre_p in_n pre_tail vss npn13G2 Nx=1 ; as xq1
xr1 vcc pre_n vss rppd w=1u l=1.4u b=0 ; 400 ohm, gain about 3
xr2 vcc pre_p vss rppd w=1u l=1.4u b=0 ; as xr1
xq3 pre_tail ib pre_tail_e vss npn13G2 Nx=2 ; 0.5 mA, 0.25 mA per Nx
xr3 pre_tail_e vss vss rppd w=1u l=3.55u b=0 ; 960 ohm, 0.48 V keeps tail Vce under 1.5 V at fast

* limiter
xq4 col_n pre_p tail vss npn13G2 Nx=1 ; Nx=1 at 0.5 mA balanced, fT 250 GHz
xq5 col_p pre_n tail vss npn13G2 Nx=1 ; as xq4
xr4 vcc col_n vss rppd w=2u l=1.8u b=0 ; 250 ohm, follower Vce stays under 1.5 V while the bias overshoots on the ramp
xr5 vcc col_p vss rppd w=2u l=1.8u b=0 ; as xr4
xq6 tail ib tail_e vss npn13G2 Nx=4 ; 1 mA, 0.25 mA per Nx
xr6 tail_e vss vss rppd w=1u l=1.67u b=0 ; 470 ohm, 0.46 V, as xr3

* harmonic filter
* halves the third harmonic at the quad bases, so that a capacitive imbalance at the pins moves the
* zero crossings and the fundamental alike and the detector nulls the same phase as the quads see
xcf col_p col_n cap_cmim w=5.1u l=5.1u ; 40 fF across the 250 ohm loads, pole near 8 GHz

* emitter followers
xq7 vcc col_p fol_p vss npn13G2 Nx=2 ; Nx=2 at 0.5 mA per Nx, fT 250 GHz
xq8 vcc col_n fol_n vss npn13G2 Nx=2 ; as xq7

* follower sinks, 1 mA each
xq9 fol_p ib sink_p vss npn13G2 Nx=4 ; 0.25 mA per Nx
xr9 sink_p vss vss rppd w=1u l=1.67u b=0 ; 0.46 V keeps sink Vce under 1.5 V at fast
xq10 fol_n ib sink_n vss npn13G2 Nx=4 ; as xq9
xr10 sink_n vss vss rppd w=1u l=1.67u b=0 ; as xr9

* bias input
xq11 ib ib ref_e vss npn13G2 Nx=1 ; 50 uA
xr11 ref_e vss vss rppd w=1u l=46u b=0 ; 12 kohm, about 0.5 V after the mirror base currents

* coupling to the quad bases
xc1 fol_p out_p cap_cmim w=18u l=18u ; 490 fF against about 80 fF of quad and detector
xc2 fol_n out_n cap_cmim w=18u l=18u ; as xc1

* wire estimates
cw_pren pre_n vss 4f
cw_prep pre_p vss 4f
cw_coln col_n vss 4f
cw_colp col_p vss 4f
cw_folp fol_p vss 6f
cw_foln fol_n vss 6f
cw_outp out_p vss 4f
cw_outn out_n vss 4f

.ends iq_buffer
