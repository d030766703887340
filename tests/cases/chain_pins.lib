/* Pin capacitance and max_transition of srdr_and2_1 for the chain bench tests, with a second cell in front that must not be read. */
library ("chain") {
  /* Loop width of srdr_and2_1: 200.0 ps at half swing. */
  /* Each max_transition run pulses its inputs 200 ps wide at half swing, the narrowest loop width above. */
  capacitive_load_unit (1, "pf") ;
  cell ("other") {
    pin ("A") {
      direction : input ;
      capacitance : 0.009 ;
      max_transition : 0.35 ;
    }
    pin ("A_N") {
      direction : input ;
      capacitance : 0.009 ;
      max_transition : 0.35 ;
    }
  }
  cell ("srdr_and2_1") {
    pin ("A") {
      direction : input ;
      capacitance : 0.0025 ;
      max_transition : 0.06 ;
    }
    pin ("A_N") {
      direction : input ;
      capacitance : 0.001 ;
      max_transition : 0.08 ;
    }
    pin ("B") {
      direction : input ;
      capacitance : 0.0027 ;
      max_transition : 0.06 ;
    }
    pin ("B_N") {
      direction : input ;
      capacitance : 0.00095 ;
      max_transition : 0.06 ;
    }
    pin ("X") {
      direction : output ;
      function : "(A&B)" ;
      max_capacitance : 0.015 ;
    }
    pin ("X_N") {
      direction : output ;
      function : "(A_N|B_N)" ;
      max_capacitance : 0.015 ;
    }
  }
}
