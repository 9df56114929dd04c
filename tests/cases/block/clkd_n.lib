/* the CLKD_N pins of the block, for the block report's capacitance check */
library (clkd_n) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (wikeep_kdly_1) {
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0020;
    }
    pin (CLKD_N) {
      direction : output;
      max_capacitance : 0.065;
    }
  }
  cell (wikeep_dmux16_cond_1) {
    pin (CLKD_N) {
      direction : input;
      capacitance : 0.00140;
      rise_capacitance : 0.00142;
      fall_capacitance : 0.00138;
    }
  }
  cell (sg13g2_antennanp) {
    pin (A) {
      direction : input;
      capacitance : 0.0010804;
    }
  }
}
