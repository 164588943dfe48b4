.subckt bias vcc vss iref ib_lo ib_dac ib_iqi ib_iqq ib_det

* iref input, 100 uA in two 50 uA halves
xq1 iref iref ref_e1 vss npn13G2 Nx=1 ; 50 uA, same density as xq3
xr1 ref_e1 vss vss rppd w=1u l=15u b=0 ; 4 kohm, 0.2 V keeps the pin near 1.06 V at slow
xq2 iref iref ref_e2 vss npn13G2 Nx=1 ; as xq1
xr2 ref_e2 vss vss rppd w=1u l=15u b=0 ; as xr1

* 50 uA sink for the pmos reference
xq3 sink iref sink_e vss npn13G2 Nx=1 ; half of iref
xr3 sink_e vss vss rppd w=1u l=15u b=0 ; as xr1
xr4 gate_cas sink vss rppd w=1u l=7.5u b=0 ; 0.1 V off the Vce of xq3 at fast

* wide-swing cascode reference, xr5 sets the Vds of the top devices
xm1 top_ref gate vcc vcc sg13_hv_pmos w=10u l=0.45u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u ; 5 uA/um, gm/ID 5, small gate load
xm2 gate gate_cas top_ref top_ref sg13_hv_pmos w=10u l=0.45u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u ; as xm1
xr5 gate gate_cas vss rppd w=1u l=26u b=0 ; 7 kohm, 0.35 V

* outputs, 50 uA each
xm3 top_lo gate vcc vcc sg13_hv_pmos w=10u l=0.45u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u ; matches xm1
xm4 ib_lo gate_cas top_lo top_lo sg13_hv_pmos w=10u l=0.45u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u ; matches xm2
xm5 top_dac gate vcc vcc sg13_hv_pmos w=10u l=0.45u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u ; matches xm1
xm6 ib_dac gate_cas top_dac top_dac sg13_hv_pmos w=10u l=0.45u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u ; matches xm2
xm7 top_iqi gate vcc vcc sg13_hv_pmos w=10u l=0.45u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u ; matches xm1
xm8 ib_iqi gate_cas top_iqi top_iqi sg13_hv_pmos w=10u l=0.45u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u ; matches xm2
xm9 top_iqq gate vcc vcc sg13_hv_pmos w=10u l=0.45u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u ; matches xm1
xm10 ib_iqq gate_cas top_iqq top_iqq sg13_hv_pmos w=10u l=0.45u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u ; matches xm2
xm11 top_det gate vcc vcc sg13_hv_pmos w=10u l=0.45u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u ; matches xm1
xm12 ib_det gate_cas top_det top_det sg13_hv_pmos w=10u l=0.45u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u ; matches xm2

* wire estimates
cw_gate gate vss 5f
cw_gate_cas gate_cas vss 5f

.ends bias
