/* Two cells written as the kit writes them, with related_pin and when after a group's tables. */
library ("kit_order") {
  cell ("nokit_xor2_1") {
    pin ("X") {
      direction : output ;
      timing () {
        cell_fall ("scalar") {
          values ("0.2") ;
        }
        cell_rise ("scalar") {
          values ("0.1") ;
        }
        related_pin : "A" ;
        timing_sense : "positive_unate" ;
        when : "(!B)" ;
      }
      timing () {
        cell_fall ("scalar") {
          values ("0.4") ;
        }
        cell_rise ("scalar") {
          values ("0.3") ;
        }
        related_pin : "A" ;
        timing_sense : "negative_unate" ;
        when : "(B)" ;
      }
      timing () {
        related_pin : "B" ;
        cell_rise ("scalar") {
          values ("0.5") ;
        }
      }
    }
    pin ("Y") {
      direction : output ;
      timing () {
        cell_rise ("scalar") {
          values ("0.9") ;
        }
        related_pin : "A" ;
      }
    }
  }
  cell ("nokit_other_1") {
    pin ("X") {
      timing () {
        cell_rise ("scalar") {
          values ("0.8") ;
        }
        related_pin : "A" ;
      }
    }
  }
}
