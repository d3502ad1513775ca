/* tunrosc CLK rating for the tests, as make views writes it for ff_hot */
library (tunrosc_fast) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  cell (tunrosc) {
    pin (EN) {
      direction : input ;
      capacitance : 0.00410787 ;
    }
    pin (CLK) {
      direction : output ;
      max_capacitance : 0.011854 ;
    }
  }
}
