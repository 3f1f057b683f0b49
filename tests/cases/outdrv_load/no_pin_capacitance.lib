library (hand) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  cell (hv33_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.00505803;
    }
  }
  cell (hv33_outdrv) {
    area : 283.853; /* um2 */
    pin (A) {
      direction : input;
      rise_capacitance : 0.0492773;
      fall_capacitance : 0.0520597;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 2.4;
      timing () {
        related_pin : "A";
        cell_rise (delay) {
          index_1 ("0.02, 0.05");
          index_2 ("0.01875, 0.04209");
          values ( \
            "0.481193, 0.493938", \
            "0.488317, 0.501087" \
          );
        }
      }
    }
  }
}
