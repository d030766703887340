* Test cell for the energy measure. X follows A through ideal switches, A
* charges a 10 fF inner node as it rises, and a 5 fF back node recharges as A
* falls. The reset net rstb (1 fF) falls late on A's rise, once the inner node
* has charged, and rises again late on A's fall.
.subckt capcell A VGND VNB VPB VPWR X
S1 VPWR X A VGND on_high
S2 X VGND VGND A on_low
S3 VPWR inner A VGND on_high
S4 inner VGND VGND A on_low
Cinner inner VGND 10f
S5 VPWR back VGND A on_low
S6 back VGND A VGND on_high
Cback back VGND 5f
S7 VPWR rstb VGND A late_low
S8 rstb VGND A VGND late_high
Crstb rstb VGND 1f
.model on_high sw vt=0.9 vh=0.05 ron=100 roff=1e12
.model on_low sw vt=-0.9 vh=0.05 ron=100 roff=1e12
.model late_high sw vt=1.5 vh=0.05 ron=100 roff=1e12
.model late_low sw vt=-1.5 vh=0.05 ron=100 roff=1e12
.ends
