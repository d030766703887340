set template::gds_li1_label 67/20
