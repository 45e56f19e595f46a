library (compare) {
  time_unit : "1ns";
  cell (T_X1) {
    pin (A) {
      direction : input;
      internal_power () {
        when : "!B";
        rise_power (passive) {
          index_1 ("0.0186, 0.0966");
          values ("0.002, -0.001");
        }
      }
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.100, 0.200", "0.300, 0.400");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.010, 0.020", "0.030, 0.040");
        }
      }
    }
  }
}
