/* wikeep_kdly_1 alone, with round numbers, for the tests of the Verilog writer */
library (wikeep_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408");
    index_2 ("0.001, 0.039, 0.108");
  }
  cell (wikeep_kdly_1) {
    area : 10;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (CLKD_N) {
      direction : output;
      function : "!CLK";
      max_capacitance : 0.065;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.039, 0.108");
          values ("0.40, 0.45, 0.50", "0.48, 0.52, 0.58", "0.60, 0.66, 0.72");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.039, 0.108");
          values ("0.03, 0.09, 0.18", "0.04, 0.10, 0.19", "0.05, 0.11, 0.20");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.039, 0.108");
          values ("0.20, 0.25, 0.30", "0.24, 0.28, 0.33", "0.30, 0.35, 0.41");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.039, 0.108");
          values ("0.03, 0.09, 0.18", "0.04, 0.10, 0.19", "0.05, 0.11, 0.20");
        }
      }
    }
  }
}
