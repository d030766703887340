* srdr_and2_1's devices, flat, for the reset rule tests. rstb comes from the NOR.
.subckt srdr_and2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
XMpt dt rstb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMkt dt X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.75
XMps1 st1 rstb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMks1 st1 X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35
XMxp X dt VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMa dt A st1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMb st1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMxn X dt VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMpf df rstb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMkf df X_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMyp X_N df VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMan df A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMbn df B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMyn X_N df VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMr1 nor1 X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMr2 rstb X_N nor1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMr3 rstb X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMr4 rstb X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw1 rstb VGND 1e-15
.ends
