set template::li1_rail_width 0.14
