/* the slow rating in a library that counts capacitance in fF */
library (tunrosc_slow) {
  capacitive_load_unit (1, ff) ;
  cell (tunrosc) {
    pin (CLK) {
      direction : output ;
      max_capacitance : 11.517 ;
    }
  }
}
