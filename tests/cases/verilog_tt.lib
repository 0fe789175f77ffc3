/* ------------------------------------------------------------------------------
   verilog_tt.lib  Small case library for the Verilog writer's tests
   ------------------------------------------------------------------------------ */
library (case_tt) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.05, 0.2, 1.0") ;
    index_2 ("0.002, 0.01, 0.05") ;
  }
  cell (case_inv) {
    pin (A) { direction : input ; }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay_3x3) {
          values ("0.11, 0.12, 0.13", "0.21, 0.22, 0.23", "0.31, 0.32, 0.33") ;
        }
        cell_fall (delay_3x3) {
          values ("0.41, 0.42, 0.43", "0.51, 0.52, 0.53", "0.61, 0.62, 0.63") ;
        }
      }
    }
  }
  cell (case_hold) {
    pin (P) { direction : input ; }
    pin (D) { direction : input ; }
    pin (Z) {
      direction : output ;
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        when : "!P" ;
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9") ;
        }
      }
      timing () {
        related_pin : "P" ;
        timing_sense : negative_unate ;
        cell_fall (delay_3x3) {
          values ("1.1, 1.2, 1.3", "1.4, 1.5, 1.6", "1.7, 1.8, 1.9") ;
        }
      }
    }
  }
}
