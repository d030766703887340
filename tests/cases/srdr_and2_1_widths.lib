/* min_pulse_width of srdr_and2_1 pins for the bench tests, with a second cell in front that must not be read. */
library ("widths") {
  cell ("other") {
    pin ("A") {
      direction : input ;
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
      timing () {
        related_pin : "A" ;
        timing_type : combinational ;
        cell_rise ("scalar") {
          values ("0.5") ;
        }
      }
    }
  }
}
