/* Load and pulse limits of srdr_and2_1 pins for the limits bench tests, with a second cell in front that must not be read. */
library ("limits") {
  /* Loop width of other: 150.0 ps at half swing. */
  /* Loop width of srdr_and2_1: 210.0 ps at half swing. */
  /* Each max_transition run pulses its inputs 150 ps wide at half swing, the narrowest loop width above. */
  cell ("other") {
    pin ("A") {
      direction : input ;
      max_transition : 0.35 ;
      timing () {
        related_pin : "A" ;
        timing_type : min_pulse_width ;
        rise_constraint ("scalar") {
          values ("0.2") ;
        }
      }
    }
    pin ("B") {
      direction : input ;
      max_transition : 0.35 ;
      timing () {
        related_pin : "B" ;
        timing_type : min_pulse_width ;
        rise_constraint ("scalar") {
          values ("0.2") ;
        }
      }
    }
    pin ("X") {
      direction : output ;
      max_capacitance : 0.03 ;
      timing () {
        related_pin : "A" ;
        timing_type : combinational ;
        cell_rise ("scalar") {
          values ("0.5") ;
        }
      }
    }
  }
  cell ("srdr_and2_1") {
    pin ("A") {
      direction : input ;
      max_transition : 0.06 ;
      timing () {
        related_pin : "A" ;
        timing_type : min_pulse_width ;
        rise_constraint ("scalar") {
          values ("0.06") ;
        }
      }
    }
    pin ("A_N") {
      direction : input ;
      max_transition : 0.025 ;
      timing () {
        related_pin : "A_N" ;
        timing_type : min_pulse_width ;
        rise_constraint ("scalar") {
          values ("0.065") ;
        }
      }
    }
    pin ("B") {
      direction : input ;
      max_transition : 0.06 ;
      timing () {
        related_pin : "B" ;
        timing_type : min_pulse_width ;
        rise_constraint ("scalar") {
          values ("0.06") ;
        }
      }
    }
    pin ("B_N") {
      direction : input ;
      max_transition : 0.025 ;
      timing () {
        related_pin : "B_N" ;
        timing_type : min_pulse_width ;
        rise_constraint ("scalar") {
          values ("0.055") ;
        }
      }
    }
    pin ("X") {
      direction : output ;
      max_capacitance : 0.005 ;
      timing () {
        related_pin : "A" ;
        timing_type : combinational ;
        cell_rise ("scalar") {
          values ("0.5") ;
        }
      }
    }
    pin ("X_N") {
      direction : output ;
      max_capacitance : 0.002 ;
      timing () {
        related_pin : "A_N" ;
        timing_type : combinational ;
        cell_rise ("scalar") {
          values ("0.5") ;
        }
      }
    }
  }
}
