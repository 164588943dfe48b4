* trim code from the parameter code, each bit through a standard cell
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)} bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)} bit4={floor(code/16) - 2*floor(code/32)} bit5={floor(code/32) - 2*floor(code/64)}
* each bit rises on a smooth 80 ps edge centred at 1 ns, where the 2 ns linear ramp was centred
bbit0 bit0 0 v = {vdd_logic*bit0}*0.5*(1 + tanh(2.746e10*(time - 1n)))
bbit1 bit1 0 v = {vdd_logic*bit1}*0.5*(1 + tanh(2.746e10*(time - 1n)))
bbit2 bit2 0 v = {vdd_logic*bit2}*0.5*(1 + tanh(2.746e10*(time - 1n)))
bbit3 bit3 0 v = {vdd_logic*bit3}*0.5*(1 + tanh(2.746e10*(time - 1n)))
bbit4 bit4 0 v = {vdd_logic*bit4}*0.5*(1 + tanh(2.746e10*(time - 1n)))
bbit5 bit5 0 v = {vdd_logic*bit5}*0.5*(1 + tanh(2.746e10*(time - 1n)))
xbit0 code0 bit0 drive 0 sg13g2_buf_1
xbit1 code1 bit1 drive 0 sg13g2_buf_1
xbit2 code2 bit2 drive 0 sg13g2_buf_1
xbit3 code3 bit3 drive 0 sg13g2_buf_1
xbit4 code4 bit4 drive 0 sg13g2_buf_1
xbit5 code5 bit5 drive 0 sg13g2_buf_1
