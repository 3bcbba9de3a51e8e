library (short_row) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (odds_delay_1) {
    area : 9.072;
    pin (A) {
      direction : "input";
      capacitance : 0.0032;
    }
    pin (Y) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0399763, 0.103517", \
            "0.0699045" \
          );
        }
      }
    }
  }
}
