/* A hand-made stretcher for the power check's tests: flat tables, so that any slew and load reads the same. */
library ("stretch_power") {
  leakage_power_unit : "1nW" ;
  cell ("srdr_stretch_1") {
    cell_leakage_power : 0.05 ;
    pin ("A") {
      direction : input ;
      internal_power () {
        fall_power ("input_energy_template") {
          index_1 ("0.01, 0.35") ;
          values ("0.005, 0.005") ;
        }
      }
    }
    pin ("D") {
      direction : input ;
      internal_power () {
        fall_power ("input_energy_template") {
          index_1 ("0.01, 0.35") ;
          values ("0.015, 0.025") ;
        }
      }
    }
    pin ("X") {
      direction : output ;
      function : "IQ" ;
      timing () {
        related_pin : "A" ;
        timing_type : rising_edge ;
        cell_rise ("delay_template") {
          index_1 ("0.01, 0.35") ;
          index_2 ("0.0005, 0.03") ;
          values ("0.1, 0.1", \
                  "0.1, 0.1") ;
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        timing_type : clear ;
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.35") ;
          index_2 ("0.0005, 0.03") ;
          values ("0.2, 0.2", \
                  "0.2, 0.2") ;
        }
      }
      timing () {
        related_pin : "D_N" ;
        timing_sense : negative_unate ;
        timing_type : clear ;
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.35") ;
          index_2 ("0.0005, 0.03") ;
          values ("0.25, 0.25", \
                  "0.25, 0.25") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power ("energy_template") {
          index_1 ("0.01, 0.35") ;
          index_2 ("0.0005, 0.03") ;
          values ("0.02, 0.02", \
                  "0.02, 0.02") ;
        }
      }
      internal_power () {
        related_pin : "D" ;
        fall_power ("energy_template") {
          index_1 ("0.01, 0.35") ;
          index_2 ("0.0005, 0.03") ;
          values ("0.03, 0.03", \
                  "0.03, 0.03") ;
        }
      }
      internal_power () {
        related_pin : "D_N" ;
        fall_power ("energy_template") {
          index_1 ("0.01, 0.35") ;
          index_2 ("0.0005, 0.03") ;
          values ("0.04, 0.04", \
                  "0.04, 0.04") ;
        }
      }
    }
  }
}
