v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {true rail: precharge, keeper and its series device, HI-skew inverter} 0 -480 0 0 0.4 0.4 {}
T {merged pull-down: A and A_N at the bottom, each shared by a path of both rails, B and B_N on top} 1100 -480 0 0 0.4 0.4 {}
T {complement rail: precharge, keeper and its series device, HI-skew inverter} 2300 -480 0 0 0.4 0.4 {}
T {reset NOR, rstb = !(X | X_N)} 3200 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -300 0 0 {name=Mpt
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 20 -300 50 -300 {lab=VPB}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=dt}
C {lab_pin.sym} 50 -300 0 1 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -300 0 0 {name=Mkt
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 220 -300 250 -300 {lab=VPB}
C {lab_pin.sym} 220 -330 0 1 {name=l5 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 180 -300 0 0 {name=l6 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 -270 0 1 {name=l7 sig_type=std_logic lab=kt}
C {lab_pin.sym} 250 -300 0 1 {name=l8 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -150 0 0 {name=Mkt2
L=0.75
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 220 -150 250 -150 {lab=VPB}
C {lab_pin.sym} 220 -180 0 1 {name=l9 sig_type=std_logic lab=kt}
C {lab_pin.sym} 180 -150 0 0 {name=l10 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 220 -120 0 1 {name=l11 sig_type=std_logic lab=dt}
C {lab_pin.sym} 250 -150 0 1 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -300 0 0 {name=Mxp
L=0.15
W=1.68
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 420 -300 450 -300 {lab=VPB}
C {lab_pin.sym} 420 -330 0 1 {name=l13 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 380 -300 0 0 {name=l14 sig_type=std_logic lab=dt}
C {lab_pin.sym} 420 -270 0 1 {name=l15 sig_type=std_logic lab=X}
C {lab_pin.sym} 450 -300 0 1 {name=l16 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mxn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 420 0 450 0 {lab=VNB}
C {lab_pin.sym} 420 -30 0 1 {name=l17 sig_type=std_logic lab=X}
C {lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=dt}
C {lab_pin.sym} 420 30 0 1 {name=l19 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 450 0 0 1 {name=l20 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -300 0 0 {name=Mps1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 1120 -300 1150 -300 {lab=VPB}
C {lab_pin.sym} 1120 -330 0 1 {name=l21 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1080 -300 0 0 {name=l22 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1120 -270 0 1 {name=l23 sig_type=std_logic lab=st1}
C {lab_pin.sym} 1150 -300 0 1 {name=l24 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -300 0 0 {name=Mpsf1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 1320 -300 1350 -300 {lab=VPB}
C {lab_pin.sym} 1320 -330 0 1 {name=l25 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1280 -300 0 0 {name=l26 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1320 -270 0 1 {name=l27 sig_type=std_logic lab=sf1}
C {lab_pin.sym} 1350 -300 0 1 {name=l28 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -300 0 0 {name=Mrb
L=0.15
W=1.68
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 1520 -300 1550 -300 {lab=VPB}
C {lab_pin.sym} 1520 -330 0 1 {name=l29 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1480 -300 0 0 {name=l30 sig_type=std_logic lab=B}
C {lab_pin.sym} 1520 -270 0 1 {name=l31 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1550 -300 0 1 {name=l32 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -150 0 0 {name=Mrbn
L=0.15
W=1.68
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 1520 -150 1550 -150 {lab=VPB}
C {lab_pin.sym} 1520 -180 0 1 {name=l33 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1480 -150 0 0 {name=l34 sig_type=std_logic lab=B_N}
C {lab_pin.sym} 1520 -120 0 1 {name=l35 sig_type=std_logic lab=rf}
C {lab_pin.sym} 1550 -150 0 1 {name=l36 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 -300 0 0 {name=Mra
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 1720 -300 1750 -300 {lab=VPB}
C {lab_pin.sym} 1720 -330 0 1 {name=l37 sig_type=std_logic lab=rf}
C {lab_pin.sym} 1680 -300 0 0 {name=l38 sig_type=std_logic lab=A}
C {lab_pin.sym} 1720 -270 0 1 {name=l39 sig_type=std_logic lab=st1}
C {lab_pin.sym} 1750 -300 0 1 {name=l40 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1900 -300 0 0 {name=Mran
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 1920 -300 1950 -300 {lab=VPB}
C {lab_pin.sym} 1920 -330 0 1 {name=l41 sig_type=std_logic lab=rf}
C {lab_pin.sym} 1880 -300 0 0 {name=l42 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 1920 -270 0 1 {name=l43 sig_type=std_logic lab=sf1}
C {lab_pin.sym} 1950 -300 0 1 {name=l44 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=Mtbn
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1120 0 1150 0 {lab=VNB}
C {lab_pin.sym} 1120 -30 0 1 {name=l45 sig_type=std_logic lab=dt}
C {lab_pin.sym} 1080 0 0 0 {name=l46 sig_type=std_logic lab=B_N}
C {lab_pin.sym} 1120 30 0 1 {name=l47 sig_type=std_logic lab=st1}
C {lab_pin.sym} 1150 0 0 1 {name=l48 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=Mtb
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1320 0 1350 0 {lab=VNB}
C {lab_pin.sym} 1320 -30 0 1 {name=l49 sig_type=std_logic lab=dt}
C {lab_pin.sym} 1280 0 0 0 {name=l50 sig_type=std_logic lab=B}
C {lab_pin.sym} 1320 30 0 1 {name=l51 sig_type=std_logic lab=sf1}
C {lab_pin.sym} 1350 0 0 1 {name=l52 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mfb
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1520 0 1550 0 {lab=VNB}
C {lab_pin.sym} 1520 -30 0 1 {name=l53 sig_type=std_logic lab=df}
C {lab_pin.sym} 1480 0 0 0 {name=l54 sig_type=std_logic lab=B}
C {lab_pin.sym} 1520 30 0 1 {name=l55 sig_type=std_logic lab=st1}
C {lab_pin.sym} 1550 0 0 1 {name=l56 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=Mfbn
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1720 0 1750 0 {lab=VNB}
C {lab_pin.sym} 1720 -30 0 1 {name=l57 sig_type=std_logic lab=df}
C {lab_pin.sym} 1680 0 0 0 {name=l58 sig_type=std_logic lab=B_N}
C {lab_pin.sym} 1720 30 0 1 {name=l59 sig_type=std_logic lab=sf1}
C {lab_pin.sym} 1750 0 0 1 {name=l60 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=Ma
L=0.15
W=1.05
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1120 150 1150 150 {lab=VNB}
C {lab_pin.sym} 1120 120 0 1 {name=l61 sig_type=std_logic lab=st1}
C {lab_pin.sym} 1080 150 0 0 {name=l62 sig_type=std_logic lab=A}
C {lab_pin.sym} 1120 180 0 1 {name=l63 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1150 150 0 1 {name=l64 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1700 150 0 0 {name=Man
L=0.15
W=1.05
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1720 150 1750 150 {lab=VNB}
C {lab_pin.sym} 1720 120 0 1 {name=l65 sig_type=std_logic lab=sf1}
C {lab_pin.sym} 1680 150 0 0 {name=l66 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 1720 180 0 1 {name=l67 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1750 150 0 1 {name=l68 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 -300 0 0 {name=Mpf
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 2320 -300 2350 -300 {lab=VPB}
C {lab_pin.sym} 2320 -330 0 1 {name=l69 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2280 -300 0 0 {name=l70 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2320 -270 0 1 {name=l71 sig_type=std_logic lab=df}
C {lab_pin.sym} 2350 -300 0 1 {name=l72 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 -300 0 0 {name=Mkf
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 2520 -300 2550 -300 {lab=VPB}
C {lab_pin.sym} 2520 -330 0 1 {name=l73 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2480 -300 0 0 {name=l74 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 2520 -270 0 1 {name=l75 sig_type=std_logic lab=kf}
C {lab_pin.sym} 2550 -300 0 1 {name=l76 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 -150 0 0 {name=Mkf2
L=0.75
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 2520 -150 2550 -150 {lab=VPB}
C {lab_pin.sym} 2520 -180 0 1 {name=l77 sig_type=std_logic lab=kf}
C {lab_pin.sym} 2480 -150 0 0 {name=l78 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 2520 -120 0 1 {name=l79 sig_type=std_logic lab=df}
C {lab_pin.sym} 2550 -150 0 1 {name=l80 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 -300 0 0 {name=Myp
L=0.15
W=1.68
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 2720 -300 2750 -300 {lab=VPB}
C {lab_pin.sym} 2720 -330 0 1 {name=l81 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2680 -300 0 0 {name=l82 sig_type=std_logic lab=df}
C {lab_pin.sym} 2720 -270 0 1 {name=l83 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 2750 -300 0 1 {name=l84 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=Myn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2720 0 2750 0 {lab=VNB}
C {lab_pin.sym} 2720 -30 0 1 {name=l85 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 2680 0 0 0 {name=l86 sig_type=std_logic lab=df}
C {lab_pin.sym} 2720 30 0 1 {name=l87 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 2750 0 0 1 {name=l88 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3200 -300 0 0 {name=Mr1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 3220 -300 3250 -300 {lab=VPB}
C {lab_pin.sym} 3220 -330 0 1 {name=l89 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 3180 -300 0 0 {name=l90 sig_type=std_logic lab=X}
C {lab_pin.sym} 3220 -270 0 1 {name=l91 sig_type=std_logic lab=nor1}
C {lab_pin.sym} 3250 -300 0 1 {name=l92 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3200 -150 0 0 {name=Mr2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 3220 -150 3250 -150 {lab=VPB}
C {lab_pin.sym} 3220 -180 0 1 {name=l93 sig_type=std_logic lab=nor1}
C {lab_pin.sym} 3180 -150 0 0 {name=l94 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 3220 -120 0 1 {name=l95 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 3250 -150 0 1 {name=l96 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=Mr3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3220 0 3250 0 {lab=VNB}
C {lab_pin.sym} 3220 -30 0 1 {name=l97 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 3180 0 0 0 {name=l98 sig_type=std_logic lab=X}
C {lab_pin.sym} 3220 30 0 1 {name=l99 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 3250 0 0 1 {name=l100 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=Mr4
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3420 0 3450 0 {lab=VNB}
C {lab_pin.sym} 3420 -30 0 1 {name=l101 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 3380 0 0 0 {name=l102 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 3420 30 0 1 {name=l103 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 3450 0 0 1 {name=l104 sig_type=std_logic lab=VNB}
C {ipin.sym} 0 -640 0 0 {name=p1 lab=A}
C {ipin.sym} 0 -620 0 0 {name=p2 lab=A_N}
C {ipin.sym} 0 -600 0 0 {name=p3 lab=B}
C {ipin.sym} 0 -580 0 0 {name=p4 lab=B_N}
C {opin.sym} 0 -560 0 0 {name=p5 lab=X}
C {opin.sym} 0 -540 0 0 {name=p6 lab=X_N}
C {iopin.sym} 0 -520 0 0 {name=p7 lab=VPWR}
C {iopin.sym} 0 -500 0 0 {name=p8 lab=VGND}
C {iopin.sym} 0 -480 0 0 {name=p9 lab=VPB}
C {iopin.sym} 0 -460 0 0 {name=p10 lab=VNB}
