/* A test input of huvox.verilog: two cells with made-up tables, where cell_rise and cell_fall
   differ at every point so that a swapped pair shows. Not a characterised library. */
library (two_cells) {
  time_unit : "1ns";
  lu_table_template (t3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.01, 0.045");
  }
  cell (inv_t) {
    area : 2;
    pin (A) { direction : input; capacitance : 0.001; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (t3x3) { values ("1, 2, 3", "4, 5, 6.25", "7, 8, 9"); }
        cell_fall (t3x3) { values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.625", "0.7, 0.8, 0.9"); }
      }
    }
  }
  cell (bad_t) {
    area : 2;
    pin (A) { direction : input; }
    pin (Y) { direction : output; }
  }
  cell (tap_t) {
    area : 2;
  }
}
