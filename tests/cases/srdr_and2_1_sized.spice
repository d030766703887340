* srdr_and2_1 as in its CDL, with the junction sizes of its schematic and one
* wiring capacitor on each inner net, for the post-processing tests.
.subckt srdr_and2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
XMpt dt rstb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XMkt dt X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.75 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XMps1 st1 rstb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XMks1 st1 X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XMxp X dt VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 pd=2.26 as=0.2436 ps=2.26
XMa dt A st1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 pd=2.26 as=0.2436 ps=2.26
XMb st1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 pd=2.26 as=0.2436 ps=2.26
XMxn X dt VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XMpf df rstb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XMkf df X_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XMyp X_N df VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 pd=2.26 as=0.2436 ps=2.26
XMan df A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XMbn df B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XMyn X_N df VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XMr1 nor1 X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XMr2 rstb X_N nor1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XMr3 rstb X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
XMr4 rstb X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
Cw0 dt VGND 0.5f
Cw1 df VGND 0.5f
Cw2 st1 VGND 0.5f
Cw3 rstb VGND 0.5f
Cw4 nor1 VGND 0.5f
Cw5 X VGND 0.5f
Cw6 X_N VGND 0.5f
.ends
