v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {true rail: precharge, keeper and its series device, B1 beside the stack A1 over A2, st1 precharge and its refill while A1 and A2 are low, HI-skew inverter} 0 -480 0 0 0.4 0.4 {}
T {complement rail: precharge, keeper and its series device, A1_N over B1_N and A2_N over B1_N, sf1 and sf2 precharges and their refills while both inputs of their stack are low, HI-skew inverter} 1300 -480 0 0 0.4 0.4 {}
T {reset NOR, rstb = !(X | X_N)} 2800 -480 0 0 0.4 0.4 {}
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
N 220 -150 250 -150 {lab=VPB}
C {lab_pin.sym} 220 -180 0 1 {name=l9 sig_type=std_logic lab=kt}
C {lab_pin.sym} 180 -150 0 0 {name=l10 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 220 -120 0 1 {name=l11 sig_type=std_logic lab=dt}
C {lab_pin.sym} 250 -150 0 1 {name=l12 sig_type=std_logic lab=VPB}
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
C {lab_pin.sym} 420 -330 0 1 {name=l13 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 380 -300 0 0 {name=l14 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 420 -270 0 1 {name=l15 sig_type=std_logic lab=st1}
C {lab_pin.sym} 450 -300 0 1 {name=l16 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -300 0 0 {name=Mfa1
L=0.15
W=0.84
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
C {lab_pin.sym} 620 -330 0 1 {name=l17 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 580 -300 0 0 {name=l18 sig_type=std_logic lab=A1}
C {lab_pin.sym} 620 -270 0 1 {name=l19 sig_type=std_logic lab=fs}
C {lab_pin.sym} 650 -300 0 1 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -150 0 0 {name=Mfa2
L=0.15
W=0.84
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
C {lab_pin.sym} 620 -180 0 1 {name=l21 sig_type=std_logic lab=fs}
C {lab_pin.sym} 580 -150 0 0 {name=l22 sig_type=std_logic lab=A2}
C {lab_pin.sym} 620 -120 0 1 {name=l23 sig_type=std_logic lab=st1}
C {lab_pin.sym} 650 -150 0 1 {name=l24 sig_type=std_logic lab=VPB}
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
C {lab_pin.sym} 820 -330 0 1 {name=l25 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 780 -300 0 0 {name=l26 sig_type=std_logic lab=dt}
C {lab_pin.sym} 820 -270 0 1 {name=l27 sig_type=std_logic lab=X}
C {lab_pin.sym} 850 -300 0 1 {name=l28 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mb1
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
C {lab_pin.sym} 20 -30 0 1 {name=l29 sig_type=std_logic lab=dt}
C {lab_pin.sym} -20 0 0 0 {name=l30 sig_type=std_logic lab=B1}
C {lab_pin.sym} 20 30 0 1 {name=l31 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 50 0 0 1 {name=l32 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Ma1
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
N 220 0 250 0 {lab=VNB}
C {lab_pin.sym} 220 -30 0 1 {name=l33 sig_type=std_logic lab=dt}
C {lab_pin.sym} 180 0 0 0 {name=l34 sig_type=std_logic lab=A1}
C {lab_pin.sym} 220 30 0 1 {name=l35 sig_type=std_logic lab=st1}
C {lab_pin.sym} 250 0 0 1 {name=l36 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=Ma2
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
N 220 150 250 150 {lab=VNB}
C {lab_pin.sym} 220 120 0 1 {name=l37 sig_type=std_logic lab=st1}
C {lab_pin.sym} 180 150 0 0 {name=l38 sig_type=std_logic lab=A2}
C {lab_pin.sym} 220 180 0 1 {name=l39 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 250 150 0 1 {name=l40 sig_type=std_logic lab=VNB}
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
C {lab_pin.sym} 820 -30 0 1 {name=l41 sig_type=std_logic lab=X}
C {lab_pin.sym} 780 0 0 0 {name=l42 sig_type=std_logic lab=dt}
C {lab_pin.sym} 820 30 0 1 {name=l43 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 850 0 0 1 {name=l44 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -300 0 0 {name=Mpf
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
C {lab_pin.sym} 1320 -330 0 1 {name=l45 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1280 -300 0 0 {name=l46 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1320 -270 0 1 {name=l47 sig_type=std_logic lab=df}
C {lab_pin.sym} 1350 -300 0 1 {name=l48 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -300 0 0 {name=Mkf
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
N 1520 -300 1550 -300 {lab=VPB}
C {lab_pin.sym} 1520 -330 0 1 {name=l49 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1480 -300 0 0 {name=l50 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 1520 -270 0 1 {name=l51 sig_type=std_logic lab=kf}
C {lab_pin.sym} 1550 -300 0 1 {name=l52 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -150 0 0 {name=Mkf2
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
N 1520 -150 1550 -150 {lab=VPB}
C {lab_pin.sym} 1520 -180 0 1 {name=l53 sig_type=std_logic lab=kf}
C {lab_pin.sym} 1480 -150 0 0 {name=l54 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1520 -120 0 1 {name=l55 sig_type=std_logic lab=df}
C {lab_pin.sym} 1550 -150 0 1 {name=l56 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 -300 0 0 {name=Mpsf1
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
N 1720 -300 1750 -300 {lab=VPB}
C {lab_pin.sym} 1720 -330 0 1 {name=l57 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1680 -300 0 0 {name=l58 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1720 -270 0 1 {name=l59 sig_type=std_logic lab=sf1}
C {lab_pin.sym} 1750 -300 0 1 {name=l60 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1900 -300 0 0 {name=Mpsf2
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
N 1920 -300 1950 -300 {lab=VPB}
C {lab_pin.sym} 1920 -330 0 1 {name=l61 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1880 -300 0 0 {name=l62 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1920 -270 0 1 {name=l63 sig_type=std_logic lab=sf2}
C {lab_pin.sym} 1950 -300 0 1 {name=l64 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 -300 0 0 {name=Mga1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 2120 -300 2150 -300 {lab=VPB}
C {lab_pin.sym} 2120 -330 0 1 {name=l65 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2080 -300 0 0 {name=l66 sig_type=std_logic lab=A1_N}
C {lab_pin.sym} 2120 -270 0 1 {name=l67 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2150 -300 0 1 {name=l68 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 -150 0 0 {name=Mgb1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 2120 -150 2150 -150 {lab=VPB}
C {lab_pin.sym} 2120 -180 0 1 {name=l69 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2080 -150 0 0 {name=l70 sig_type=std_logic lab=B1_N}
C {lab_pin.sym} 2120 -120 0 1 {name=l71 sig_type=std_logic lab=sf1}
C {lab_pin.sym} 2150 -150 0 1 {name=l72 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 -300 0 0 {name=Mga2
L=0.15
W=0.84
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
C {lab_pin.sym} 2320 -330 0 1 {name=l73 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2280 -300 0 0 {name=l74 sig_type=std_logic lab=A2_N}
C {lab_pin.sym} 2320 -270 0 1 {name=l75 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2350 -300 0 1 {name=l76 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 -150 0 0 {name=Mgb2
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 2320 -150 2350 -150 {lab=VPB}
C {lab_pin.sym} 2320 -180 0 1 {name=l77 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2280 -150 0 0 {name=l78 sig_type=std_logic lab=B1_N}
C {lab_pin.sym} 2320 -120 0 1 {name=l79 sig_type=std_logic lab=sf2}
C {lab_pin.sym} 2350 -150 0 1 {name=l80 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 -300 0 0 {name=Myp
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
N 2520 -300 2550 -300 {lab=VPB}
C {lab_pin.sym} 2520 -330 0 1 {name=l81 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2480 -300 0 0 {name=l82 sig_type=std_logic lab=df}
C {lab_pin.sym} 2520 -270 0 1 {name=l83 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 2550 -300 0 1 {name=l84 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=Ma1n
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
C {lab_pin.sym} 1320 -30 0 1 {name=l85 sig_type=std_logic lab=df}
C {lab_pin.sym} 1280 0 0 0 {name=l86 sig_type=std_logic lab=A1_N}
C {lab_pin.sym} 1320 30 0 1 {name=l87 sig_type=std_logic lab=sf1}
C {lab_pin.sym} 1350 0 0 1 {name=l88 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=Mb1n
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
N 1320 150 1350 150 {lab=VNB}
C {lab_pin.sym} 1320 120 0 1 {name=l89 sig_type=std_logic lab=sf1}
C {lab_pin.sym} 1280 150 0 0 {name=l90 sig_type=std_logic lab=B1_N}
C {lab_pin.sym} 1320 180 0 1 {name=l91 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1350 150 0 1 {name=l92 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Ma2n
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
C {lab_pin.sym} 1520 -30 0 1 {name=l93 sig_type=std_logic lab=df}
C {lab_pin.sym} 1480 0 0 0 {name=l94 sig_type=std_logic lab=A2_N}
C {lab_pin.sym} 1520 30 0 1 {name=l95 sig_type=std_logic lab=sf2}
C {lab_pin.sym} 1550 0 0 1 {name=l96 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=Mb1n2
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
N 1520 150 1550 150 {lab=VNB}
C {lab_pin.sym} 1520 120 0 1 {name=l97 sig_type=std_logic lab=sf2}
C {lab_pin.sym} 1480 150 0 0 {name=l98 sig_type=std_logic lab=B1_N}
C {lab_pin.sym} 1520 180 0 1 {name=l99 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1550 150 0 1 {name=l100 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=Myn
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
N 2520 0 2550 0 {lab=VNB}
C {lab_pin.sym} 2520 -30 0 1 {name=l101 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 2480 0 0 0 {name=l102 sig_type=std_logic lab=df}
C {lab_pin.sym} 2520 30 0 1 {name=l103 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 2550 0 0 1 {name=l104 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 -300 0 0 {name=Mr1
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
N 2820 -300 2850 -300 {lab=VPB}
C {lab_pin.sym} 2820 -330 0 1 {name=l105 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2780 -300 0 0 {name=l106 sig_type=std_logic lab=X}
C {lab_pin.sym} 2820 -270 0 1 {name=l107 sig_type=std_logic lab=nor1}
C {lab_pin.sym} 2850 -300 0 1 {name=l108 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 -150 0 0 {name=Mr2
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
N 2820 -150 2850 -150 {lab=VPB}
C {lab_pin.sym} 2820 -180 0 1 {name=l109 sig_type=std_logic lab=nor1}
C {lab_pin.sym} 2780 -150 0 0 {name=l110 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 2820 -120 0 1 {name=l111 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2850 -150 0 1 {name=l112 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=Mr3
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
N 2820 0 2850 0 {lab=VNB}
C {lab_pin.sym} 2820 -30 0 1 {name=l113 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2780 0 0 0 {name=l114 sig_type=std_logic lab=X}
C {lab_pin.sym} 2820 30 0 1 {name=l115 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 2850 0 0 1 {name=l116 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=Mr4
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
N 3020 0 3050 0 {lab=VNB}
C {lab_pin.sym} 3020 -30 0 1 {name=l117 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2980 0 0 0 {name=l118 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 3020 30 0 1 {name=l119 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 3050 0 0 1 {name=l120 sig_type=std_logic lab=VNB}
C {ipin.sym} 0 -640 0 0 {name=p1 lab=A1}
C {ipin.sym} 0 -620 0 0 {name=p2 lab=A1_N}
C {ipin.sym} 0 -600 0 0 {name=p3 lab=A2}
C {ipin.sym} 0 -580 0 0 {name=p4 lab=A2_N}
C {ipin.sym} 0 -560 0 0 {name=p5 lab=B1}
C {ipin.sym} 0 -540 0 0 {name=p6 lab=B1_N}
C {opin.sym} 0 -520 0 0 {name=p7 lab=X}
C {opin.sym} 0 -500 0 0 {name=p8 lab=X_N}
C {iopin.sym} 0 -480 0 0 {name=p9 lab=VPWR}
C {iopin.sym} 0 -460 0 0 {name=p10 lab=VGND}
C {iopin.sym} 0 -440 0 0 {name=p11 lab=VPB}
C {iopin.sym} 0 -420 0 0 {name=p12 lab=VNB}
