set template::nwell_overhang 0.18
