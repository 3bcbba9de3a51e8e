library (truncated) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (odds_delay_1) {
    area : 9.072;
    pin (A) {
      direction : "input";
      capacitance : 0.0032;
