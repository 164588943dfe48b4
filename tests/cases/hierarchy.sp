* two-level hierarchy with bipolars on ports, inner nodes and ground
.subckt stage vcc vss in out
xq1 out in tail vss npn13G2 Nx=2
xq2 in in vss vss npn13G2 Nx=1 ; diode on the port
.ends stage
.subckt chain vcc vss in out
xa vcc vss in mid stage
xb vcc vss mid vcc stage
r1 out mid 1k
.ends chain
xdut vcc 0 in out chain
.end
