library (small) {
  /* comments are skipped */
  time_unit : "1ns";
  lu_table_template (delay_small) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (small_inv) {
    area : 6.6528;
    leakage_power () {
      value : 0.5;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_small) {
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.02");
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4" \
          );
        }
      }
    }
  }
}
