/* A two-arc library of known energies for the power check's tests. */
library ("power_arcs") {
  technology ("cmos") ;
  delay_model : "table_lookup" ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, "pf") ;
  nom_process : 1 ;
  nom_temperature : 25 ;
  nom_voltage : 1.8 ;
  voltage_map ("VPWR", 1.8) ;
  voltage_map ("VGND", 0) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;
  lu_table_template ("delay_template") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.025") ;
    index_2 ("0.0005, 0.002") ;
  }
  power_lut_template ("energy_template") {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.025") ;
    index_2 ("0.0005, 0.002") ;
  }
  cell ("srdr_and2_1") {
    area : 20 ;
    cell_leakage_power : 0.035 ;
    pg_pin ("VGND") {
      pg_type : primary_ground ;
      voltage_name : "VGND" ;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power ;
      voltage_name : "VPWR" ;
    }
    pin ("A") {
      direction : input ;
      capacitance : 0.001 ;
      related_ground_pin : "VGND" ;
      related_power_pin : "VPWR" ;
    }
    pin ("A_N") {
      direction : input ;
      capacitance : 0.001 ;
      related_ground_pin : "VGND" ;
      related_power_pin : "VPWR" ;
    }
    pin ("B") {
      direction : input ;
      capacitance : 0.001 ;
      related_ground_pin : "VGND" ;
      related_power_pin : "VPWR" ;
    }
    pin ("B_N") {
      direction : input ;
      capacitance : 0.001 ;
      related_ground_pin : "VGND" ;
      related_power_pin : "VPWR" ;
    }
    pin ("X") {
      direction : output ;
      function : "(A&B)" ;
      related_ground_pin : "VGND" ;
      related_power_pin : "VPWR" ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise ("delay_template") {
          values ("0.1, 0.1", "0.1, 0.1") ;
        }
        rise_transition ("delay_template") {
          values ("0.1, 0.1", "0.1, 0.1") ;
        }
        cell_fall ("delay_template") {
          values ("0.1, 0.1", "0.1, 0.1") ;
        }
        fall_transition ("delay_template") {
          values ("0.1, 0.1", "0.1, 0.1") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        when : "B&!A_N&!B_N" ;
        rise_power ("energy_template") {
          index_1 ("0.01, 0.025") ;
          index_2 ("0.0005, 0.002") ;
          values ("0.026, 0.026", "0.026, 0.026") ;
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.025") ;
          index_2 ("0.0005, 0.002") ;
          values ("0.037, 0.037", "0.037, 0.037") ;
        }
      }
    }
    pin ("X_N") {
      direction : output ;
      function : "(A_N|B_N)" ;
      related_ground_pin : "VGND" ;
      related_power_pin : "VPWR" ;
      timing () {
        related_pin : "A_N" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise ("delay_template") {
          values ("0.1, 0.1", "0.1, 0.1") ;
        }
        rise_transition ("delay_template") {
          values ("0.1, 0.1", "0.1, 0.1") ;
        }
        cell_fall ("delay_template") {
          values ("0.1, 0.1", "0.1, 0.1") ;
        }
        fall_transition ("delay_template") {
          values ("0.1, 0.1", "0.1, 0.1") ;
        }
      }
      internal_power () {
        related_pin : "A_N" ;
        when : "!A&!B_N" ;
        rise_power ("energy_template") {
          index_1 ("0.01, 0.025") ;
          index_2 ("0.0005, 0.002") ;
          values ("0.030, 0.030", "0.030, 0.030") ;
        }
        fall_power ("energy_template") {
          index_1 ("0.01, 0.025") ;
          index_2 ("0.0005, 0.002") ;
          values ("0.028, 0.028", "0.028, 0.028") ;
        }
      }
    }
  }
}
