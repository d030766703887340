* srdr_and2_1 with its ports in reverse order, for the deck's instance line.
.subckt srdr_and2_1 X_N X VPWR VPB VNB VGND B_N B A_N A
R1 X VGND 1k
R2 X_N VGND 1k
.ends
