* Test cell for the energy measure: X follows A through ideal switches, and A charges a 10 fF inner node.
.subckt capcell A VGND VNB VPB VPWR X
S1 VPWR X A VGND on_high
S2 X VGND VGND A on_low
S3 VPWR inner A VGND on_high
S4 inner VGND VGND A on_low
Cinner inner VGND 10f
.model on_high sw vt=0.9 vh=0.05 ron=100 roff=1e12
.model on_low sw vt=-0.9 vh=0.05 ron=100 roff=1e12
.ends
