set template::track_x_offset 0.25
