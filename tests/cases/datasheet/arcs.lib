/* test Liberty for the datasheet: every table is one value, so the nominal point reads it back */
library (arcs) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (table_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174");
    index_2 ("0.001, 0.039");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174");
    index_2 ("0.001, 0.039");
  }
  cell (C2R_X1) {
    area : 20.0;
    cell_leakage_power : 300;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (table_2x2) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (table_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (table_2x2) {
          values ("0.12, 0.12", "0.12, 0.12");
        }
        fall_transition (table_2x2) {
          values ("0.04, 0.04", "0.04, 0.04");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (table_2x2) {
          values ("0.11, 0.11", "0.11, 0.11");
        }
        rise_transition (table_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (table_2x2) {
          values ("0.13, 0.13", "0.13, 0.13");
        }
        fall_transition (table_2x2) {
          values ("0.04, 0.04", "0.04, 0.04");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (table_2x2) {
          values ("0.08, 0.08", "0.08, 0.08");
        }
        fall_transition (table_2x2) {
          values ("0.03, 0.03", "0.03, 0.03");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (table_2x2) {
          values ("0.15, 0.15", "0.15, 0.15");
        }
        rise_transition (table_2x2) {
          values ("0.06, 0.06", "0.06, 0.06");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          values ("0.009, 0.009", "0.009, 0.009");
        }
        fall_power (power_2x2) {
          values ("0.015, 0.015", "0.015, 0.015");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_2x2) {
          values ("0.0095, 0.0095", "0.0095, 0.0095");
        }
        fall_power (power_2x2) {
          values ("0.016, 0.016", "0.016, 0.016");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (power_2x2) {
          values ("0.012, 0.012", "0.012, 0.012");
        }
        fall_power (power_2x2) {
          values ("0.01, 0.01", "0.01, 0.01");
        }
      }
    }
  }
  cell (C2R_X1_BASE) {
    area : 25.4016;
    cell_leakage_power : 350;
    pin (A) {
      direction : input;
      capacitance : 0.0063;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0064;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0031;
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (table_2x2) {
          values ("0.17, 0.17", "0.17, 0.17");
        }
        rise_transition (table_2x2) {
          values ("0.07, 0.07", "0.07, 0.07");
        }
        cell_fall (table_2x2) {
          values ("0.28, 0.28", "0.28, 0.28");
        }
        fall_transition (table_2x2) {
          values ("0.06, 0.06", "0.06, 0.06");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (table_2x2) {
          values ("0.175, 0.175", "0.175, 0.175");
        }
        rise_transition (table_2x2) {
          values ("0.07, 0.07", "0.07, 0.07");
        }
        cell_fall (table_2x2) {
          values ("0.27, 0.27", "0.27, 0.27");
        }
        fall_transition (table_2x2) {
          values ("0.06, 0.06", "0.06, 0.06");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (table_2x2) {
          values ("0.09, 0.09", "0.09, 0.09");
        }
        fall_transition (table_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (table_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        rise_transition (table_2x2) {
          values ("0.07, 0.07", "0.07, 0.07");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          values ("0.01, 0.01", "0.01, 0.01");
        }
        fall_power (power_2x2) {
          values ("0.022, 0.022", "0.022, 0.022");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_2x2) {
          values ("0.01, 0.01", "0.01, 0.01");
        }
        fall_power (power_2x2) {
          values ("0.021, 0.021", "0.021, 0.021");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (power_2x2) {
          values ("0.014, 0.014", "0.014, 0.014");
        }
        fall_power (power_2x2) {
          values ("0.011, 0.011", "0.011, 0.011");
        }
      }
    }
  }
  cell (C2R_X1_NOCLEAR) {
    area : 25.4016;
    cell_leakage_power : 350;
    pin (A) {
      direction : input;
      capacitance : 0.0063;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0064;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0031;
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (table_2x2) {
          values ("0.17, 0.17", "0.17, 0.17");
        }
        rise_transition (table_2x2) {
          values ("0.07, 0.07", "0.07, 0.07");
        }
        cell_fall (table_2x2) {
          values ("0.28, 0.28", "0.28, 0.28");
        }
        fall_transition (table_2x2) {
          values ("0.06, 0.06", "0.06, 0.06");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (table_2x2) {
          values ("0.175, 0.175", "0.175, 0.175");
        }
        rise_transition (table_2x2) {
          values ("0.07, 0.07", "0.07, 0.07");
        }
        cell_fall (table_2x2) {
          values ("0.27, 0.27", "0.27, 0.27");
        }
        fall_transition (table_2x2) {
          values ("0.06, 0.06", "0.06, 0.06");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          values ("0.01, 0.01", "0.01, 0.01");
        }
        fall_power (power_2x2) {
          values ("0.022, 0.022", "0.022, 0.022");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_2x2) {
          values ("0.01, 0.01", "0.01, 0.01");
        }
        fall_power (power_2x2) {
          values ("0.021, 0.021", "0.021, 0.021");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (power_2x2) {
          values ("0.014, 0.014", "0.014, 0.014");
        }
        fall_power (power_2x2) {
          values ("0.011, 0.011", "0.011, 0.011");
        }
      }
    }
  }
  cell (C2N_X1) {
    area : 16.3296;
    cell_leakage_power : 250;
    pin (A) {
      direction : input;
      capacitance : 0.0027;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0027;
    }
    pin (QN) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (table_2x2) {
          values ("0.2, 0.2", "0.2, 0.2");
        }
        rise_transition (table_2x2) {
          values ("0.09, 0.09", "0.09, 0.09");
        }
        cell_fall (table_2x2) {
          values ("0.18, 0.18", "0.18, 0.18");
        }
        fall_transition (table_2x2) {
          values ("0.08, 0.08", "0.08, 0.08");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (table_2x2) {
          values ("0.21, 0.21", "0.21, 0.21");
        }
        rise_transition (table_2x2) {
          values ("0.09, 0.09", "0.09, 0.09");
        }
        cell_fall (table_2x2) {
          values ("0.19, 0.19", "0.19, 0.19");
        }
        fall_transition (table_2x2) {
          values ("0.08, 0.08", "0.08, 0.08");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          values ("0.008, 0.008", "0.008, 0.008");
        }
        fall_power (power_2x2) {
          values ("0.012, 0.012", "0.012, 0.012");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_2x2) {
          values ("0.008, 0.008", "0.008, 0.008");
        }
        fall_power (power_2x2) {
          values ("0.012, 0.012", "0.012, 0.012");
        }
      }
    }
  }
  cell (ACP2_X1) {
    area : 14.5152;
    cell_leakage_power : 200;
    pin (A) {
      direction : input;
      capacitance : 0.0028;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0014;
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (table_2x2) {
          values ("0.14, 0.14", "0.14, 0.14");
        }
        rise_transition (table_2x2) {
          values ("0.07, 0.07", "0.07, 0.07");
        }
        cell_fall (table_2x2) {
          values ("0.09, 0.09", "0.09, 0.09");
        }
        fall_transition (table_2x2) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (table_2x2) {
          values ("0.12, 0.12", "0.12, 0.12");
        }
        rise_transition (table_2x2) {
          values ("0.07, 0.07", "0.07, 0.07");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          values ("0.007, 0.007", "0.007, 0.007");
        }
        fall_power (power_2x2) {
          values ("0.006, 0.006", "0.006, 0.006");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_2x2) {
          values ("0.005, 0.005", "0.005, 0.005");
        }
      }
    }
  }
}
