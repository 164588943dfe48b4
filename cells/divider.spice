.subckt divider vcc vss inj_p inj_n itail_a itail_b i_p i_n q_p q_n

* stage 1, I
xq1 i_n dq_n ea vss npn13G2 Nx=4 ; 2 mA tail at 0.5 mA per Nx, fT 245 GHz; the Cbc of Nx=4 raises the trim slope
xq2 i_p dq_p ea vss npn13G2 Nx=4 ; as xq1

* stage 2, Q
xq3 q_n di_p eb vss npn13G2 Nx=4 ; as xq1
xq4 q_p di_n eb vss npn13G2 Nx=4 ; as xq1

* loads, 250 ohm in three segments
* 250 ohm gives 0.5 V per side at 2 mA
xrl1a vcc l1a vss rppd w=16u l=4.859u b=0
xrl1b l1a l1b vss rppd w=16u l=4.859u b=0
xrl1c l1b i_p vss rppd w=16u l=4.859u b=0
xrl2a vcc l2a vss rppd w=16u l=4.859u b=0
xrl2b l2a l2b vss rppd w=16u l=4.859u b=0
xrl2c l2b i_n vss rppd w=16u l=4.859u b=0
xrl3a vcc l3a vss rppd w=16u l=4.859u b=0
xrl3b l3a l3b vss rppd w=16u l=4.859u b=0
xrl3c l3b q_p vss rppd w=16u l=4.859u b=0
xrl4a vcc l4a vss rppd w=16u l=4.859u b=0
xrl4b l4a l4b vss rppd w=16u l=4.859u b=0
xrl4c l4b q_n vss rppd w=16u l=4.859u b=0

* delay lines, 1200 ohm in three segments
* the two-stage ring only oscillates with a second pole in each stage, so each collector reaches the next bases through an rc line
* their width at fixed resistance sets the free-running frequency: 4.7 um gives 6.35 GHz at typical and 5.32 GHz
* with the slow models at 85 C on the extracted netlist, so that the ring, pulled up less easily than down, still
* locks to 11.65 GHz there, while the fast models at -40 C (7.74 GHz) still lock down to 10.3 GHz
xdip1 i_p dip1 vss rppd w=4.7u l=7.00u b=0
xdip2 dip1 dip2 vss rppd w=4.7u l=7.00u b=0
xdip3 dip2 di_p vss rppd w=4.7u l=7.00u b=0
xdin1 i_n din1 vss rppd w=4.7u l=7.00u b=0
xdin2 din1 din2 vss rppd w=4.7u l=7.00u b=0
xdin3 din2 di_n vss rppd w=4.7u l=7.00u b=0
xdqp1 q_p dqp1 vss rppd w=4.7u l=7.00u b=0
xdqp2 dqp1 dqp2 vss rppd w=4.7u l=7.00u b=0
xdqp3 dqp2 dq_p vss rppd w=4.7u l=7.00u b=0
xdqn1 q_n dqn1 vss rppd w=4.7u l=7.00u b=0
xdqn2 dqn1 dqn2 vss rppd w=4.7u l=7.00u b=0
xdqn3 dqn2 dq_n vss rppd w=4.7u l=7.00u b=0

* series collector resistors
* kept at 60 ohm because the injected current flows through them and widens the tail's Vce swing
xrsa ea ca vss rppd w=4u l=0.654u b=0
xrsb eb cb vss rppd w=4u l=0.654u b=0

* tails
xqa ca ba sa vss npn13G2 Nx=8 ; 2 mA at 0.25 mA per Nx, same density as the mirror diode
xqb cb bb sb vss npn13G2 Nx=8 ; as xqa

* tail degeneration
* 80 ohm each keeps the injected current nearly independent of the tail bias, which gives the trim its slope
* the shared 80 ohm carries the constant sum of both tails and sets the headroom, so the steering does not move it
xrea sa sc vss rppd w=4u l=0.962u b=0
xreb sb sc vss rppd w=4u l=0.962u b=0
xrec sc vss vss rppd w=8u l=2.192u b=0
xce sc vss cap_cmim w=36.5u l=36.5u ; 2 pF, 7 ohm at 11 GHz

* tail mirror diodes, 1:8
xqda itail_a itail_a da vss npn13G2 Nx=1 ; 0.25 mA at mid code
xqdb itail_b itail_b db vss npn13G2 Nx=1 ; as xqda
xrda da dc vss rppd w=1u l=2.192u b=0
xrdb db dc vss rppd w=1u l=2.192u b=0
xrdc dc vss vss rppd w=1u l=2.192u b=0
* the shared node carries only the constant sum, so this capacitor does not slow the code steps
* it takes the shared resistor out of the supply-ripple path and keeps the coupling high-pass under 0.5 ns
xcdc dc vss cap_cmim w=51.6u l=51.6u ; 4 pF
xria itail_a ba vss rppd w=1u l=2.038u b=0 ; 600 ohm, isolates the injection from the DAC's drain capacitance
xrib itail_b bb vss rppd w=1u l=2.038u b=0 ; as xria

* injection
xcca inj_p ba cap_cmim w=12.9u l=12.9u ; 0.25 pF
xccb inj_n bb cap_cmim w=12.9u l=12.9u ; as xcca

.ends divider
