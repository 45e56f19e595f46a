cell (sg13g2_inv_1) {
  time_unit : "1ns" ;
  cell_rise (delay_template_7x7) {
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
}
