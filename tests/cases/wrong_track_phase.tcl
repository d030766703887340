set template::track_x_offset 0
