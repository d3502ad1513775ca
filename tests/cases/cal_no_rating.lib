/* CLK without its max_capacitance */
library (tunrosc_slow) {
  capacitive_load_unit (1, pf) ;
  cell (tunrosc) {
    pin (CLK) {
      direction : output ;
    }
  }
}
