set template::psdm_bottom 1.70
