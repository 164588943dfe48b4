* sorrel-quad model bench: trim DAC currents at code 0 and at each one-hot code
* the DAC has the bias block's output as its reference and the divider's tail mirrors as its load
.include @header@
.include @netlist@

vvcc vcc 0 dc {vdd}
vlogic vdd_logic 0 dc {vdd_logic}
iiref vcc iref dc 100u
xbias vcc 0 iref ib_lo ib_dac ib_iqi ib_iqq ib_det bias
xdac vcc 0 vdd_logic ib_dac code0 code1 code2 code3 code4 code5 dac_a dac_b trim_dac
vsense_a dac_a itail_a dc 0
vsense_b dac_b itail_b dc 0
xdiv vcc 0 inj_p inj_n itail_a itail_b ri_p ri_n rq_p rq_n divider

* the injection reaches the tails through capacitors only, so its nodes just need a dc path; the LO buffer
* is left out, because with it the operating point at code 0 did not converge
rinj_p inj_p 0 1k
rinj_n inj_n 0 1k

* one dc sweep walks the code from 0 through 1, 2, 4 ... 32, each bit rising and falling smoothly,
* because an op per code starts from nothing and fails at some codes of the extracted DAC
vwalk walk 0 dc 0
bcode0 code0 0 v = {vdd_logic}*0.5*(tanh((v(walk) - 0.5)/0.05) - tanh((v(walk) - 1.5)/0.05))
bcode1 code1 0 v = {vdd_logic}*0.5*(tanh((v(walk) - 1.5)/0.05) - tanh((v(walk) - 2.5)/0.05))
bcode2 code2 0 v = {vdd_logic}*0.5*(tanh((v(walk) - 2.5)/0.05) - tanh((v(walk) - 3.5)/0.05))
bcode3 code3 0 v = {vdd_logic}*0.5*(tanh((v(walk) - 3.5)/0.05) - tanh((v(walk) - 4.5)/0.05))
bcode4 code4 0 v = {vdd_logic}*0.5*(tanh((v(walk) - 4.5)/0.05) - tanh((v(walk) - 5.5)/0.05))
bcode5 code5 0 v = {vdd_logic}*0.5*(tanh((v(walk) - 5.5)/0.05) - tanh((v(walk) - 6.5)/0.05))

* the solver's shunt and gmin steps as in the trim bench's dc sweep: without them the walk of a DAC with a
* narrowed switch stopped between codes 4 and 8 with a time step too small; on the drawn DAC they move no current by more
* than 1e-4 of itself
.option rshunt=1e10 gminfactor=3

.control
set wr_singlescale
set wr_vecnames
dc vwalk 0 6 @walk_step@
wrdata dac_walk.txt i(vsense_a) i(vsense_b)
.endc
.end
