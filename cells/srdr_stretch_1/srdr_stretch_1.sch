v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {reset inverter and release NOR, clrb = !(D | D_N | !RESET_B)} 0 -480 0 0 0.4 0.4 {}
T {arming latch, arm = !(A & armb), armb = !(arm & clrb)} 900 -480 0 0 0.4 0.4 {}
T {set-reset gate, xb = !(clrb & (A & arm | xf)), feedback and output inverters} 1800 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -300 0 0 {name=Mip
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
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=rst}
C {lab_pin.sym} 50 -300 0 1 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Min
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
N 20 0 50 0 {lab=VNB}
C {lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=rst}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 50 0 0 1 {name=l8 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -450 0 0 {name=Mr1
L=0.15
W=1.26
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 220 -450 250 -450 {lab=VPB}
C {lab_pin.sym} 220 -480 0 1 {name=l9 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 180 -450 0 0 {name=l10 sig_type=std_logic lab=rst}
C {lab_pin.sym} 220 -420 0 1 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 250 -450 0 1 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -300 0 0 {name=Mr2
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
N 220 -300 250 -300 {lab=VPB}
C {lab_pin.sym} 220 -330 0 1 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 180 -300 0 0 {name=l14 sig_type=std_logic lab=D_N}
C {lab_pin.sym} 220 -270 0 1 {name=l15 sig_type=std_logic lab=n2}
C {lab_pin.sym} 250 -300 0 1 {name=l16 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -150 0 0 {name=Mr3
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
N 220 -150 250 -150 {lab=VPB}
C {lab_pin.sym} 220 -180 0 1 {name=l17 sig_type=std_logic lab=n2}
C {lab_pin.sym} 180 -150 0 0 {name=l18 sig_type=std_logic lab=D}
C {lab_pin.sym} 220 -120 0 1 {name=l19 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 250 -150 0 1 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mr4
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
C {lab_pin.sym} 220 -30 0 1 {name=l21 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 180 0 0 0 {name=l22 sig_type=std_logic lab=D}
C {lab_pin.sym} 220 30 0 1 {name=l23 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 250 0 0 1 {name=l24 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mr5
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
N 420 0 450 0 {lab=VNB}
C {lab_pin.sym} 420 -30 0 1 {name=l25 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 380 0 0 0 {name=l26 sig_type=std_logic lab=D_N}
C {lab_pin.sym} 420 30 0 1 {name=l27 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 450 0 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mr6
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
N 620 0 650 0 {lab=VNB}
C {lab_pin.sym} 620 -30 0 1 {name=l29 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 580 0 0 0 {name=l30 sig_type=std_logic lab=rst}
C {lab_pin.sym} 620 30 0 1 {name=l31 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 650 0 0 1 {name=l32 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -300 0 0 {name=Ma1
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
N 920 -300 950 -300 {lab=VPB}
C {lab_pin.sym} 920 -330 0 1 {name=l33 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 880 -300 0 0 {name=l34 sig_type=std_logic lab=A}
C {lab_pin.sym} 920 -270 0 1 {name=l35 sig_type=std_logic lab=arm}
C {lab_pin.sym} 950 -300 0 1 {name=l36 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 -300 0 0 {name=Ma2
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
C {lab_pin.sym} 1120 -330 0 1 {name=l37 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1080 -300 0 0 {name=l38 sig_type=std_logic lab=armb}
C {lab_pin.sym} 1120 -270 0 1 {name=l39 sig_type=std_logic lab=arm}
C {lab_pin.sym} 1150 -300 0 1 {name=l40 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Ma3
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
N 920 0 950 0 {lab=VNB}
C {lab_pin.sym} 920 -30 0 1 {name=l41 sig_type=std_logic lab=arm}
C {lab_pin.sym} 880 0 0 0 {name=l42 sig_type=std_logic lab=A}
C {lab_pin.sym} 920 30 0 1 {name=l43 sig_type=std_logic lab=a1}
C {lab_pin.sym} 950 0 0 1 {name=l44 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=Ma4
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
N 920 150 950 150 {lab=VNB}
C {lab_pin.sym} 920 120 0 1 {name=l45 sig_type=std_logic lab=a1}
C {lab_pin.sym} 880 150 0 0 {name=l46 sig_type=std_logic lab=armb}
C {lab_pin.sym} 920 180 0 1 {name=l47 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 950 150 0 1 {name=l48 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 -300 0 0 {name=Mb1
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
C {lab_pin.sym} 1320 -330 0 1 {name=l49 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1280 -300 0 0 {name=l50 sig_type=std_logic lab=arm}
C {lab_pin.sym} 1320 -270 0 1 {name=l51 sig_type=std_logic lab=armb}
C {lab_pin.sym} 1350 -300 0 1 {name=l52 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -300 0 0 {name=Mb2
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
C {lab_pin.sym} 1520 -330 0 1 {name=l53 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1480 -300 0 0 {name=l54 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 1520 -270 0 1 {name=l55 sig_type=std_logic lab=armb}
C {lab_pin.sym} 1550 -300 0 1 {name=l56 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=Mb3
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
N 1320 0 1350 0 {lab=VNB}
C {lab_pin.sym} 1320 -30 0 1 {name=l57 sig_type=std_logic lab=armb}
C {lab_pin.sym} 1280 0 0 0 {name=l58 sig_type=std_logic lab=arm}
C {lab_pin.sym} 1320 30 0 1 {name=l59 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1350 0 0 1 {name=l60 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=Mb4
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
N 1320 150 1350 150 {lab=VNB}
C {lab_pin.sym} 1320 120 0 1 {name=l61 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1280 150 0 0 {name=l62 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 1320 180 0 1 {name=l63 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1350 150 0 1 {name=l64 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Ms1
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
N 1820 0 1850 0 {lab=VNB}
C {lab_pin.sym} 1820 -30 0 1 {name=l65 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1780 0 0 0 {name=l66 sig_type=std_logic lab=A}
C {lab_pin.sym} 1820 30 0 1 {name=l67 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1850 0 0 1 {name=l68 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=Ms2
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
N 1820 150 1850 150 {lab=VNB}
C {lab_pin.sym} 1820 120 0 1 {name=l69 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1780 150 0 0 {name=l70 sig_type=std_logic lab=arm}
C {lab_pin.sym} 1820 180 0 1 {name=l71 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1850 150 0 1 {name=l72 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=Ms3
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
C {lab_pin.sym} 2020 -30 0 1 {name=l73 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1980 0 0 0 {name=l74 sig_type=std_logic lab=xf}
C {lab_pin.sym} 2020 30 0 1 {name=l75 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2050 0 0 1 {name=l76 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=Ms4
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
N 1820 300 1850 300 {lab=VNB}
C {lab_pin.sym} 1820 270 0 1 {name=l77 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1780 300 0 0 {name=l78 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 1820 330 0 1 {name=l79 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1850 300 0 1 {name=l80 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -300 0 0 {name=Mc1
L=0.15
W=1.26
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
N 1820 -300 1850 -300 {lab=VPB}
C {lab_pin.sym} 1820 -330 0 1 {name=l81 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1780 -300 0 0 {name=l82 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 1820 -270 0 1 {name=l83 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1850 -300 0 1 {name=l84 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -450 0 0 {name=Mh1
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
N 2020 -450 2050 -450 {lab=VPB}
C {lab_pin.sym} 2020 -480 0 1 {name=l85 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1980 -450 0 0 {name=l86 sig_type=std_logic lab=A}
C {lab_pin.sym} 2020 -420 0 1 {name=l87 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2050 -450 0 1 {name=l88 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 -450 0 0 {name=Mh2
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
N 2220 -450 2250 -450 {lab=VPB}
C {lab_pin.sym} 2220 -480 0 1 {name=l89 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2180 -450 0 0 {name=l90 sig_type=std_logic lab=arm}
C {lab_pin.sym} 2220 -420 0 1 {name=l91 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2250 -450 0 1 {name=l92 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -300 0 0 {name=Mh3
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
C {lab_pin.sym} 2020 -330 0 1 {name=l93 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1980 -300 0 0 {name=l94 sig_type=std_logic lab=xf}
C {lab_pin.sym} 2020 -270 0 1 {name=l95 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2050 -300 0 1 {name=l96 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 -300 0 0 {name=Mfp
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
N 2420 -300 2450 -300 {lab=VPB}
C {lab_pin.sym} 2420 -330 0 1 {name=l97 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2380 -300 0 0 {name=l98 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2420 -270 0 1 {name=l99 sig_type=std_logic lab=xf}
C {lab_pin.sym} 2450 -300 0 1 {name=l100 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=Mfn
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
N 2420 0 2450 0 {lab=VNB}
C {lab_pin.sym} 2420 -30 0 1 {name=l101 sig_type=std_logic lab=xf}
C {lab_pin.sym} 2380 0 0 0 {name=l102 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2420 30 0 1 {name=l103 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 2450 0 0 1 {name=l104 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2600 -300 0 0 {name=Mop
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
N 2620 -300 2650 -300 {lab=VPB}
C {lab_pin.sym} 2620 -330 0 1 {name=l105 sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 2580 -300 0 0 {name=l106 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2620 -270 0 1 {name=l107 sig_type=std_logic lab=X}
C {lab_pin.sym} 2650 -300 0 1 {name=l108 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=Mon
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
N 2620 0 2650 0 {lab=VNB}
C {lab_pin.sym} 2620 -30 0 1 {name=l109 sig_type=std_logic lab=X}
C {lab_pin.sym} 2580 0 0 0 {name=l110 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2620 30 0 1 {name=l111 sig_type=std_logic lab=VGND}
C {lab_pin.sym} 2650 0 0 1 {name=l112 sig_type=std_logic lab=VNB}
C {ipin.sym} 0 -640 0 0 {name=p1 lab=A}
C {ipin.sym} 0 -620 0 0 {name=p2 lab=D}
C {ipin.sym} 0 -600 0 0 {name=p3 lab=D_N}
C {ipin.sym} 0 -580 0 0 {name=p4 lab=RESET_B}
C {opin.sym} 0 -560 0 0 {name=p5 lab=X}
C {iopin.sym} 0 -540 0 0 {name=p6 lab=VPWR}
C {iopin.sym} 0 -520 0 0 {name=p7 lab=VGND}
C {iopin.sym} 0 -500 0 0 {name=p8 lab=VPB}
C {iopin.sym} 0 -480 0 0 {name=p9 lab=VNB}
