# Sizing steps of srdr_and2_1. A step with no parent is an extracted
# drawing; every other step edits the devices of its parent's netlist.

probe::step base "" "the first drawn cell, extracted at commit ba8afd4" {} "starting point"

# First round, on the first cell's wiring
probe::step r1_out base "output pfets 1.68 um" {
    {size Mxp w 1.68} {size Myp w 1.68}
} "kept, drive at tt passes"
probe::step r1_kf75 base "df keeper 0.42/0.75" {
    {size Mkf l 0.75}
} "X_N drive rises, but far short"
probe::step r1_arch base "output pfets 1.68 um and df keeper 0.42/0.75, the architecture's probe" {
    {size Mxp w 1.68} {size Myp w 1.68} {size Mkf l 0.75}
} "passes, at 73.4 fJ"
probe::step r1_series base "every keeper 0.42/0.15 in series with a 0.42/0.15 device gated by VGND" {
    {size Mkt l 0.15} {move Mkt dt kt} {add Mkt2 pfet_01v8_hvt dt VGND kt VPB 0.42 0.15}
    {move Mkf df kf} {add Mkf2 pfet_01v8_hvt df VGND kf VPB 0.42 0.15}
    {size Mks1 l 0.15} {move Mks1 st1 ks} {add Mks2 pfet_01v8_hvt st1 VGND ks VPB 0.42 0.15}
} "keepers too strong for drive, st1 keeper too weak for the late input"

# Second round, on the 1.68 um outputs
probe::step r2_keep r1_out "dt and df keepers 0.42/0.15 on the output, in series with 0.42/0.6 gated by VGND" {
    {size Mkt l 0.15} {move Mkt dt kt} {add Mkt2 pfet_01v8_hvt dt VGND kt VPB 0.42 0.6}
    {move Mkf df kf} {add Mkf2 pfet_01v8_hvt df VGND kf VPB 0.42 0.6}
} "kept, 2 fF off X"
probe::step r2_refill r2_keep "st1 keeper replaced by a 0.42/0.15 refill gated by B" {
    {size Mks1 l 0.15} {gate Mks1 B}
} "kept, the st1 fight of code 01 gone"
probe::step r2_out126 r2_refill "output pfets 1.26 um" {
    {size Mxp w 1.26} {size Myp w 1.26}
} "drive fails"
probe::step r2_nor r2_refill "NOR nfets 0.42/0.3, so that the reset starts later" {
    {size Mr3 l 0.3} {size Mr4 l 0.3}
} "kept for now, drive passes"

# Third round
probe::step r3_an r2_nor "A_N and B_N devices 0.55 um" {
    {size Man w 0.55} {size Mbn w 0.55}
} "kept with a stronger df keeper, the glitch on A_N and B_N fails alone"
probe::step r3_out189 r2_nor "output pfets 1.89 um" {
    {size Mxp w 1.89} {size Myp w 1.89}
} "passes, at 1 fJ more"
probe::step r3_k45 r2_nor "keeper series devices 0.42/0.45" {
    {size Mkt2 l 0.45} {size Mkf2 l 0.45}
} "X drive fails at ss"
probe::step r3_k90 r2_nor "keeper series devices 0.42/0.9" {
    {size Mkt2 l 0.9} {size Mkf2 l 0.9}
} "glitch on A_N and B_N fails"
probe::step r3_an_kf30 r3_an "df keeper series device 0.42/0.3" {
    {size Mkf2 l 0.3}
} "glitch on A_N and B_N fails"
probe::step r3_an_kf15 r3_an "df keeper series device 0.42/0.15" {
    {size Mkf2 l 0.15}
} "kept"

# Fourth round
probe::step r4_nor15 r3_an_kf15 "NOR nfets back to 0.42/0.15" {
    {size Mr3 l 0.15} {size Mr4 l 0.15}
} "kept, 1.5 fJ less"
probe::step r4_kt75 r3_an_kf15 "dt keeper series device 0.42/0.75" {
    {size Mkt2 l 0.75}
} "passes at no cost, taken for the drawing's sake"
probe::step r4_kt90 r3_an_kf15 "dt keeper series device 0.42/0.9" {
    {size Mkt2 l 0.9}
} "passes, no gain"
probe::step r4_out150 r3_an_kf15 "output pfets 1.5 um" {
    {size Mxp w 1.5} {size Myp w 1.5}
} "fire_width_ps fails at ss"

# Fifth round
probe::step r5_mb105 r4_nor15 "bottom device Mb 1.05 um" {
    {size Mb w 1.05}
} "kept, fire_width_ps at ss from 110 to 95 ps"
probe::step r5_mb126 r4_nor15 "bottom device Mb 1.26 um" {
    {size Mb w 1.26}
} "passes, more input load for 5 ps"
probe::step r5_pt r4_nor15 "dt and st1 precharges 0.42/0.2" {
    {size Mpt l 0.2} {size Mps1 l 0.2}
} "passes, no energy gain"
probe::step r6_kf30 r5_mb105 "df keeper a single 0.42/0.3 device" {
    {remove Mkf2} {move Mkf kf df} {size Mkf l 0.3}
} "kept, the same figures with no VGND gate to draw"

# The sizing drawn, with output pfets of 1.68 um in two fingers. This
# drawing was not committed: the KLayout generator of efb50d2 gives it with
# Mxp and Myp at 0.84 um a finger and the single refill Mfs1 of 0.42 um.
probe::step drawn168 "" "the fifth round drawn, output pfets 1.68 um" {} "drawn"
probe::step d1_out150 drawn168 "output pfets 1.5 um" {
    {size Mxp w 1.5} {size Myp w 1.5}
} "kept, 1.3 fJ less"
probe::step d2_norp84 drawn168 "NOR pfets 0.84 um, for a faster rstb recovery" {
    {size Mr1 w 0.84} {size Mr2 w 0.84}
} "passes, 3 fJ more"
probe::step d3_nor30 drawn168 "NOR nfets 0.42/0.3" {
    {size Mr3 l 0.3} {size Mr4 l 0.3}
} "passes, 0.6 fJ more"
probe::step d4_kf15 drawn168 "df keeper 0.42/0.15" {
    {size Mkf l 0.15}
} "passes, no gain"
probe::step d5_out126 drawn168 "output pfets 1.26 um" {
    {size Mxp w 1.26} {size Myp w 1.26}
} "drive fails"
probe::step d6_sp drawn168 "the secondary-precharge fault, Mps1 gated by VPWR" {
    {gate Mps1 VPWR}
} "fault not seen by share_internal_pct"

# The same with 1.5 um outputs, drawn and not committed. Its min_pulse_width
# of B with A held high found no full pulse into 15 fF, since the refill
# through A pulled dt up as soon as B fell.
probe::step drawn150 "" "output pfets 1.5 um, drawn" {} "drawn"
probe::step f1_refill drawn150 "st1 refilled only while A is low too, by a 0.42/0.15 pfet gated by A in series" {
    {move Mfs1 VPWR fs} {add Mfa pfet_01v8_hvt fs A VPWR VPB 0.42 0.15}
} "late input fails at ss"
probe::step f2_refill84 f1_refill "both refill devices 0.84 um" {
    {size Mfs1 w 0.84} {size Mfa w 0.84}
} "passes"
probe::step f3_refill63 f1_refill "both refill devices 0.63 um" {
    {size Mfs1 w 0.63} {size Mfa w 0.63}
} "kept, the narrowest tried that passes"

# The refill drawn with 1.5 um outputs, not committed. Its Liberty at ss
# gave A and B_N a max_transition of 0.025 ns and A_N and B one of 0.06 ns,
# and the limits bench's code 11 with A and B at those slews peaked at 85.5%
# of vdd, since pulses that start together at unequal slews overlap for
# only 120 ps at half swing.
probe::step refill150 "" "Mfa and Mfs1 of 0.63 um drawn, output pfets 1.5 um" {} "limit_drive_pct fails at ss"

probe::step final "" "output pfets back to 1.68 um, drawn" {} "this commit"

probe::area base 20.779
probe::area drawn168 25.574
probe::area drawn150 25.574
probe::area refill150 27.173
probe::area final 27.173
probe::step final_sp final "the secondary-precharge fault, Mps1 gated by VPWR" {
    {gate Mps1 VPWR}
} "fault not seen by share_internal_pct"

# What shorter output wiring would buy, on the final cell
probe::step final_wire final "every wiring capacitor on X and X_N at 70%" {
    {wiring X 0.7} {wiring X_N 0.7}
} "estimate only, not drawn"
