set template::site_width 0.46
