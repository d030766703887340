* One nfet and two wiring capacitors of known size, for the hand calculation.
.subckt handcell g d s b
X1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.5 pd=3 as=0.5 ps=3
C1 g s 1f
C2 g g 2f
.ends
