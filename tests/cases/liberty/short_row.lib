/* rise values follow 0.1 + 2 s + 3 c + 10 s c, fall values 0.2 + s + 4 c */
library (nominal) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.3294");
    index_2 ("0.001, 0.039, 0.0648");
  }
  cell (C2_X1) {
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (delay_3x3) {
          values ( \
            "0.140386, 0.261454, 0.343653", \
            "0.45274, 0.63286", \
            "0.765094, 1.00427, 1.16665" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.174, 0.3294");
          index_2 ("0.001, 0.039, 0.0648");
          values ("0.2226, 0.3746, 0.4778", "0.378, 0.53, 0.6332", "0.5334, 0.6854, 0.7886");
        }
      }
    }
  }
}
