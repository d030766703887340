set template::gds_nwell 64/21
