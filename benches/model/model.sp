* sorrel-quad model bench: the Verilog-A phase model at a list of trim codes
.temp @temp@
.model phase_model sorrel_phase @parameters@
vvcc vcc 0 dc @vdd@
vhigh high 0 dc @vdd_logic@
@instances@

.control
op
@readout@
.endc
.end
