* Three of srdr_and2_1's devices, for the sizing probe's tests.
.subckt srdr_and2_1 A B X VGND VNB VPB VPWR
XMxp X dt VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.5 nf=2 m=1
XMkt kt X VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMb st1 B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1.05 nf=1 m=1
.ends
