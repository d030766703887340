set template::track_x_pitch 0.46
