set template::nsdm_top 1.70
