v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 -40 80 -40 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=A dir=in pinnumber=1}
B 5 -82.5 -22.5 -77.5 -17.5 {name=D dir=in pinnumber=2}
B 5 -82.5 -2.5 -77.5 2.5 {name=D_N dir=in pinnumber=3}
B 5 -82.5 17.5 -77.5 22.5 {name=RESET_B dir=in pinnumber=4}
B 5 -22.5 77.5 -17.5 82.5 {name=VGND dir=inout pinnumber=5}
B 5 17.5 77.5 22.5 82.5 {name=VNB dir=inout pinnumber=6}
B 5 17.5 -82.5 22.5 -77.5 {name=VPB dir=inout pinnumber=7}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VPWR dir=inout pinnumber=8}
B 5 77.5 -42.5 82.5 -37.5 {name=X dir=out pinnumber=9}
T {@symname} -50 -10 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.25 0.25 {}
T {A} -55 -47 0 0 0.2 0.2 {}
T {D} -55 -27 0 0 0.2 0.2 {}
T {D_N} -55 -7 0 0 0.2 0.2 {}
T {RESET_B} -55 13 0 0 0.2 0.2 {}
T {X} 55 -47 0 1 0.2 0.2 {}
T {VGND} -30 42 0 0 0.15 0.15 {}
T {VNB} 10 42 0 0 0.15 0.15 {}
T {VPWR} -30 -57 0 0 0.15 0.15 {}
T {VPB} 10 -57 0 0 0.15 0.15 {}
