* The same three devices as extracted, Mxp in two fingers.
.subckt srdr_and2_1 A B X VGND VNB VPB VPWR
X0 X dt VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=1.6 as=0.1 ps=1 w=0.75 l=0.15
X1 VPWR dt X VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.2 ps=1.6 w=0.75 l=0.15
X2 VPWR X kt VPB sky130_fd_pr__pfet_01v8_hvt ad=0.06 pd=0.7 as=0.06 ps=0.7 w=0.42 l=0.15
X3 VGND B st1 VNB sky130_fd_pr__nfet_01v8 ad=0.3 pd=1.7 as=0.15 ps=1.3 w=1.05 l=0.15
Cw0 X VGND 1e-15
.ends
