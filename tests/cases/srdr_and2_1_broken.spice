* srdr_and2_1 with a device of a model no library defines, so ngspice cannot run it.
.subckt srdr_and2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
M1 X A VGND VNB no_such_model W=1 L=1
R1 X_N VGND 1k
.ends
