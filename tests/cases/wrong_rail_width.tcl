set template::met1_rail_width 0.48
