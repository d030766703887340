* srdr_and2_1: the glitch on every pull-down path, and a bottom input held past the reset
* The stimulus comes from the corner's parameters. A first X evaluation resets the cell,
* then the vdd/2 glitch goes on A with B, on A_N, on B_N, and on A_N with B_N. Last, the code
* A_N, B holds B until well after rstb has returned high, and the code A, B_N follows, so the
* top of the stack opens onto st1 with the bottom off.

.param ramp = {t_edge / 0.8}
.param flat = {w_in - ramp}
.param gramp = {glitch_edge}
.param glevel = {glitch_amp * vdd}
.param g1 = 3n g2 = 6n g3 = 9n g4 = 12n
.param late = 15n late_hold = 1.2n next = 16.5n

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

va a 0 pwl(0 0 1n 0 {1n + ramp} {vdd} {1n + ramp + flat} {vdd} {1n + 2 * ramp + flat} 0
+ {g1} 0 {g1 + gramp} {glevel} {g1 + gramp + glitch_w} {glevel} {g1 + 2 * gramp + glitch_w} 0
+ {next} 0 {next + ramp} {vdd} {next + ramp + flat} {vdd} {next + 2 * ramp + flat} 0)
vb b 0 pwl(0 0 1n 0 {1n + ramp} {vdd} {1n + ramp + flat} {vdd} {1n + 2 * ramp + flat} 0
+ {g1} 0 {g1 + gramp} {glevel} {g1 + gramp + glitch_w} {glevel} {g1 + 2 * gramp + glitch_w} 0
+ {late} 0 {late + ramp} {vdd} {late + ramp + late_hold} {vdd} {late + 2 * ramp + late_hold} 0)
va_n a_n 0 pwl(0 0 {g2} 0 {g2 + gramp} {glevel} {g2 + gramp + glitch_w} {glevel} {g2 + 2 * gramp + glitch_w} 0
+ {g4} 0 {g4 + gramp} {glevel} {g4 + gramp + glitch_w} {glevel} {g4 + 2 * gramp + glitch_w} 0
+ {late} 0 {late + ramp} {vdd} {late + ramp + flat} {vdd} {late + 2 * ramp + flat} 0)
vb_n b_n 0 pwl(0 0 {g3} 0 {g3 + gramp} {glevel} {g3 + gramp + glitch_w} {glevel} {g3 + 2 * gramp + glitch_w} 0
+ {g4} 0 {g4 + gramp} {glevel} {g4 + gramp + glitch_w} {glevel} {g4 + 2 * gramp + glitch_w} 0
+ {next} 0 {next + ramp} {vdd} {next + ramp + flat} {vdd} {next + 2 * ramp + flat} 0)

xdut a a_n b b_n vgnd vgnd vpwr vpwr x x_n srdr_and2_1
cx x 0 {c_load}
cx_n x_n 0 {c_load}

.param gend = {2 * glitch_edge + glitch_w}
.tran 1p 21n

.meas tran dt_ab find v(xdut.dt) at={g1 + gend + 1n}
.meas tran df_an find v(xdut.df) at={g2 + gend + 1n}
.meas tran df_bn find v(xdut.df) at={g3 + gend + 1n}
.meas tran df_both find v(xdut.df) at={g4 + gend + 1n}
.meas tran x_ab max v(x) from={g1} to={g2}
.meas tran xn_an max v(x_n) from={g2} to={g3}
.meas tran xn_bn max v(x_n) from={g3} to={g4}
.meas tran xn_both max v(x_n) from={g4} to={late}
.meas tran st1_start find v(xdut.st1) at={next}
.meas tran dt_late min v(xdut.dt) from={next} to={next + 2n}
.meas tran x_late max v(x) from={next} to={next + 2n}
.meas tran glitch_all_node_pct param='100 * min(min(dt_ab, df_an), min(df_bn, df_both)) / vdd'
.meas tran glitch_all_out_pct param='100 * max(max(x_ab, xn_an), max(xn_bn, xn_both)) / vdd'
.meas tran late_internal_pct param='100 * st1_start / vdd'
.meas tran late_node_pct param='100 * dt_late / vdd'
.meas tran late_out_pct param='100 * x_late / vdd'
.end
