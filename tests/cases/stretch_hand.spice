* A stretcher of known capacitance for the hand calculation of its energy.
* Every switched net has 1 fF to VGND, xb and xf share 0.5 fF, arm has 3 fF
* and swings in no energy window, and one nfet puts its gate on xb and its
* drain on X through a wire resistor.
.subckt srdr_stretch_1 A D D_N RESET_B VGND VNB VPB VPWR X
X1 X_1 xb VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.5 pd=3 as=0.5 ps=3
R1 X X_1 10
C1 X VGND 1f
C2 xb VGND 1f
C3 xf VGND 1f
C4 s3 VGND 1f
C5 clrb VGND 1f
C6 armb VGND 1f
C7 b1 VGND 1f
C8 s1 VGND 1f
C9 s2 VGND 1f
C10 a1 VGND 1f
C11 xb xf 0.5f
C12 arm VGND 3f
.ends
