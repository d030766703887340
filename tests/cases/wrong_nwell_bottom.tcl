set template::nwell_bottom 1.70
