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
      capacitance : 0.0506685;
      rise_capacitance : 0.0492773;
      fall_capacitance : 0.0520597;
    }
    pin (Y) {
      direction : output;
