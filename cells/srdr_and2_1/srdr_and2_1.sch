v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {true rail: precharge, keeper and its series device, stack A over B, st1 precharge and its refill while A and B are low, HI-skew inverter} 0 -480 0 0 0.4 0.4 {}
T {complement rail: precharge, keeper, A_N and B_N, HI-skew inverter} 1100 -480 0 0 0.4 0.4 {}
T {reset NOR, rstb = !(X | X_N)} 1800 -480 0 0 0.4 0.4 {}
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -300 0 0 {name=Mps1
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
N 420 -300 450 -300 {lab=VPB}
C {lab_pin.sym} 420 -330 0 1 {name=l9 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 380 -300 0 0 {name=l10 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 420 -270 0 1 {name=l11 sig_type=std_logic lab=st1}
C {lab_pin.sym} 450 -300 0 1 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -300 0 0 {name=Mfs1
L=0.15
W=0.63
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 620 -300 650 -300 {lab=VPB}
C {lab_pin.sym} 620 -330 0 1 {name=l13 sig_type=std_logic lab=fs}
C {lab_pin.sym} 580 -300 0 0 {name=l14 sig_type=std_logic lab=B}
C {lab_pin.sym} 620 -270 0 1 {name=l15 sig_type=std_logic lab=st1}
C {lab_pin.sym} 650 -300 0 1 {name=l16 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -300 0 0 {name=Mxp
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
N 820 -300 850 -300 {lab=VPB}
C {lab_pin.sym} 820 -330 0 1 {name=l17 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 780 -300 0 0 {name=l18 sig_type=std_logic lab=dt}
C {lab_pin.sym} 820 -270 0 1 {name=l19 sig_type=std_logic lab=X}
C {lab_pin.sym} 850 -300 0 1 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Ma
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
N 20 0 50 0 {lab=VNB}
C {lab_pin.sym} 20 -30 0 1 {name=l21 sig_type=std_logic lab=dt}
C {lab_pin.sym} -20 0 0 0 {name=l22 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l23 sig_type=std_logic lab=st1}
C {lab_pin.sym} 50 0 0 1 {name=l24 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mb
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
N 220 0 250 0 {lab=VNB}
C {lab_pin.sym} 220 -30 0 1 {name=l25 sig_type=std_logic lab=st1}
C {lab_pin.sym} 180 0 0 0 {name=l26 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 30 0 1 {name=l27 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 250 0 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mxn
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
N 820 0 850 0 {lab=VNB}
C {lab_pin.sym} 820 -30 0 1 {name=l29 sig_type=std_logic lab=X}
C {lab_pin.sym} 780 0 0 0 {name=l30 sig_type=std_logic lab=dt}
C {lab_pin.sym} 820 30 0 1 {name=l31 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 850 0 0 1 {name=l32 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -300 0 0 {name=Mpf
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
C {lab_pin.sym} 1120 -330 0 1 {name=l33 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1080 -300 0 0 {name=l34 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1120 -270 0 1 {name=l35 sig_type=std_logic lab=df}
C {lab_pin.sym} 1150 -300 0 1 {name=l36 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -300 0 0 {name=Mkf
L=0.3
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
C {lab_pin.sym} 1320 -330 0 1 {name=l37 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1280 -300 0 0 {name=l38 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 1320 -270 0 1 {name=l39 sig_type=std_logic lab=df}
C {lab_pin.sym} 1350 -300 0 1 {name=l40 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -300 0 0 {name=Myp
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
C {lab_pin.sym} 1520 -330 0 1 {name=l41 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1480 -300 0 0 {name=l42 sig_type=std_logic lab=df}
C {lab_pin.sym} 1520 -270 0 1 {name=l43 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 1550 -300 0 1 {name=l44 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=Man
L=0.15
W=0.55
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
C {lab_pin.sym} 1120 -30 0 1 {name=l45 sig_type=std_logic lab=df}
C {lab_pin.sym} 1080 0 0 0 {name=l46 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 1120 30 0 1 {name=l47 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1150 0 0 1 {name=l48 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=Mbn
L=0.15
W=0.55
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
C {lab_pin.sym} 1320 -30 0 1 {name=l49 sig_type=std_logic lab=df}
C {lab_pin.sym} 1280 0 0 0 {name=l50 sig_type=std_logic lab=B_N}
C {lab_pin.sym} 1320 30 0 1 {name=l51 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1350 0 0 1 {name=l52 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Myn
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
N 1520 0 1550 0 {lab=VNB}
C {lab_pin.sym} 1520 -30 0 1 {name=l53 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 1480 0 0 0 {name=l54 sig_type=std_logic lab=df}
C {lab_pin.sym} 1520 30 0 1 {name=l55 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1550 0 0 1 {name=l56 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -300 0 0 {name=Mr1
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
N 1820 -300 1850 -300 {lab=VPB}
C {lab_pin.sym} 1820 -330 0 1 {name=l57 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1780 -300 0 0 {name=l58 sig_type=std_logic lab=X}
C {lab_pin.sym} 1820 -270 0 1 {name=l59 sig_type=std_logic lab=nor1}
C {lab_pin.sym} 1850 -300 0 1 {name=l60 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -300 0 0 {name=Mr2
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
N 2020 -300 2050 -300 {lab=VPB}
C {lab_pin.sym} 2020 -330 0 1 {name=l61 sig_type=std_logic lab=nor1}
C {lab_pin.sym} 1980 -300 0 0 {name=l62 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 2020 -270 0 1 {name=l63 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2050 -300 0 1 {name=l64 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mr3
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
N 1820 0 1850 0 {lab=VNB}
C {lab_pin.sym} 1820 -30 0 1 {name=l65 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1780 0 0 0 {name=l66 sig_type=std_logic lab=X}
C {lab_pin.sym} 1820 30 0 1 {name=l67 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1850 0 0 1 {name=l68 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=Mr4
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
N 2020 0 2050 0 {lab=VNB}
C {lab_pin.sym} 2020 -30 0 1 {name=l69 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1980 0 0 0 {name=l70 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 2020 30 0 1 {name=l71 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 2050 0 0 1 {name=l72 sig_type=std_logic lab=VNB}
C {ipin.sym} 0 -640 0 0 {name=p73 lab=A}
C {ipin.sym} 0 -620 0 0 {name=p74 lab=A_N}
C {ipin.sym} 0 -600 0 0 {name=p75 lab=B}
C {ipin.sym} 0 -580 0 0 {name=p76 lab=B_N}
C {opin.sym} 0 -560 0 0 {name=p77 lab=X}
C {opin.sym} 0 -540 0 0 {name=p78 lab=X_N}
C {iopin.sym} 0 -520 0 0 {name=p79 lab=VPWR}
C {iopin.sym} 0 -500 0 0 {name=p80 lab=VGND}
C {iopin.sym} 0 -480 0 0 {name=p81 lab=VPB}
C {iopin.sym} 0 -460 0 0 {name=p82 lab=VNB}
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
C {lab_pin.sym} 220 -180 0 1 {name=l83 sig_type=std_logic lab=kt}
C {lab_pin.sym} 180 -150 0 0 {name=l84 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 220 -120 0 1 {name=l85 sig_type=std_logic lab=dt}
C {lab_pin.sym} 250 -150 0 1 {name=l86 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -150 0 0 {name=Mfa
L=0.15
W=0.63
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 620 -150 650 -150 {lab=VPB}
C {lab_pin.sym} 620 -180 0 1 {name=l91 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 580 -150 0 0 {name=l92 sig_type=std_logic lab=A}
C {lab_pin.sym} 620 -120 0 1 {name=l93 sig_type=std_logic lab=fs}
C {lab_pin.sym} 650 -150 0 1 {name=l94 sig_type=std_logic lab=VPB}
