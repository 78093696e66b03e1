/* Delay tables for the Verilog model tests, in the layout of char/liberty.tcl */
library (afra_small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  lu_table_template (afra_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0966, 0.3294, 1.263");
    index_2 ("0.001, 0.0108, 0.0234");
  }
  lu_table_template (afra_delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.0234, 0.18");
  }
  power_lut_template (afra_energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0966, 0.3294, 1.263");
    index_2 ("0.001, 0.0108, 0.0234");
  }
  lu_table_template (afra_constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.0186, 2.5074");
  }
  cell (afra_fill_1) {
    area : 1.6128;
    dont_touch : true;
    dont_use : true;
  }
  cell (afra_fill_2) {
    area : 3.2256;
    dont_touch : true;
    dont_use : true;
  }
  cell (afra_inv_1) {
    area : 4.8384;
    cell_leakage_power : 41.5;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0311, 0.0368, 0.0425", \
            "0.0524, 0.0581, 0.0638", \
            "0.0737, 0.0794, 0.0851" \
          );
        }
        rise_transition (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0442, 0.0499, 0.0556", \
            "0.0655, 0.0712, 0.0769", \
            "0.0868, 0.0925, 0.0982" \
          );
        }
        cell_fall (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0187, 0.0244, 0.0301", \
            "0.04, 0.0457, 0.0514", \
            "0.0613, 0.067, 0.0727" \
          );
        }
        fall_transition (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0356, 0.0413, 0.047", \
            "0.0569, 0.0626, 0.0683", \
            "0.0782, 0.0839, 0.0896" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (afra_energy_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0009, 0.0066, 0.0123", \
            "0.0222, 0.0279, 0.0336", \
            "0.0435, 0.0492, 0.0549" \
          );
        }
        fall_power (afra_energy_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0006, 0.0063, 0.012", \
            "0.0219, 0.0276, 0.0333", \
            "0.0432, 0.0489, 0.0546" \
          );
        }
      }
    }
  }
  cell (afra_tap) {
    area : 3.2256;
    dont_touch : true;
    dont_use : true;
  }
  cell (afra_th22n_1) {
    area : 19.3536;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
      max_transition : 2.5074;
    }
    pin (RST) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
      max_transition : 2.5074;
      timing () {
        related_pin : "A";
        timing_type : recovery_falling;
        fall_constraint (afra_constraint_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ( \
            "0.0071, 0.0128", \
            "0.0284, 0.0341" \
          );
        }
      }
    }
    statetable ("A B RST", "IQ") {
      table : "L L L : - : L, \
               L L H : - : L, \
               L H L : - : N, \
               L H H : - : L, \
               H L L : - : N, \
               H L H : - : L, \
               H H L : - : H, \
               H H H : - : L";
    }
    pin (Z) {
      direction : output;
      function : "IQ";
      internal_node : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0523, 0.058, 0.0637", \
            "0.0736, 0.0793, 0.085", \
            "0.0949, 0.1006, 0.1063" \
          );
        }
        rise_transition (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0614, 0.0671, 0.0728", \
            "0.0827, 0.0884, 0.0941", \
            "0.104, 0.1097, 0.1154" \
          );
        }
        cell_fall (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0479, 0.0536, 0.0593", \
            "0.0692, 0.0749, 0.0806", \
            "0.0905, 0.0962, 0.1019" \
          );
        }
        fall_transition (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0588, 0.0645, 0.0702", \
            "0.0801, 0.0858, 0.0915", \
            "0.1014, 0.1071, 0.1128" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0547, 0.0604, 0.0661", \
            "0.076, 0.0817, 0.0874", \
            "0.0973, 0.103, 0.1087" \
          );
        }
        rise_transition (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0639, 0.0696, 0.0753", \
            "0.0852, 0.0909, 0.0966", \
            "0.1065, 0.1122, 0.1179" \
          );
        }
        cell_fall (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0491, 0.0548, 0.0605", \
            "0.0704, 0.0761, 0.0818", \
            "0.0917, 0.0974, 0.1031" \
          );
        }
        fall_transition (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0601, 0.0658, 0.0715", \
            "0.0814, 0.0871, 0.0928", \
            "0.1027, 0.1084, 0.1141" \
          );
        }
      }
      timing () {
        related_pin : "RST";
        timing_sense : negative_unate;
        timing_type : clear;
        cell_fall (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0262, 0.0319, 0.0376", \
            "0.0475, 0.0532, 0.0589", \
            "0.0688, 0.0745, 0.0802" \
          );
        }
        fall_transition (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.03, 0.0357, 0.0414", \
            "0.0513, 0.057, 0.0627", \
            "0.0726, 0.0783, 0.084" \
          );
        }
      }
      timing () {
        related_pin : "RST";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0735, 0.0792, 0.0849", \
            "0.0948, 0.1005, 0.1062", \
            "0.1161, 0.1218, 0.1275" \
          );
        }
        rise_transition (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0813, 0.087, 0.0927", \
            "0.1026, 0.1083, 0.114", \
            "0.1239, 0.1296, 0.1353" \
          );
        }
      }
    }
  }
  cell (afra_th23s_1) {
    area : 20.9664;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      function : "IQ";
      internal_node : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0659, 0.0716, 0.0773", \
            "0.0872, 0.0929, 0.0986", \
            "0.1085, 0.1142, 0.1199" \
          );
        }
        cell_fall (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0572, 0.0629, 0.0686", \
            "0.0785, 0.0842, 0.0899", \
            "0.0998, 0.1055, 0.1112" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0672, 0.0729, 0.0786", \
            "0.0885, 0.0942, 0.0999", \
            "0.1098, 0.1155, 0.1212" \
          );
        }
        cell_fall (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0583, 0.064, 0.0697", \
            "0.0796, 0.0853, 0.091", \
            "0.1009, 0.1066, 0.1123" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0677, 0.0734, 0.0791", \
            "0.089, 0.0947, 0.1004", \
            "0.1103, 0.116, 0.1217" \
          );
        }
        cell_fall (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0594, 0.0651, 0.0708", \
            "0.0807, 0.0864, 0.0921", \
            "0.102, 0.1077, 0.1134" \
          );
        }
      }
    }
  }
  cell (afra_th34w2s_1) {
    area : 30.6432;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
      max_transition : 2.5074;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      function : "IQ";
      internal_node : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (afra_delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.18");
          values ( \
            "0.0854, 0.0911", \
            "0.1067, 0.1124" \
          );
        }
        cell_fall (afra_delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.18");
          values ( \
            "0.0701, 0.0758", \
            "0.0914, 0.0971" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (afra_delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.18");
          values ( \
            "0.0863, 0.092", \
            "0.1076, 0.1133" \
          );
        }
        cell_fall (afra_delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.18");
          values ( \
            "0.0713, 0.077", \
            "0.0926, 0.0983" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (afra_delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.18");
          values ( \
            "0.0875, 0.0932", \
            "0.1088, 0.1145" \
          );
        }
        cell_fall (afra_delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.18");
          values ( \
            "0.0723, 0.078", \
            "0.0936, 0.0993" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (afra_delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.18");
          values ( \
            "0.0886, 0.0943", \
            "0.1099, 0.1156" \
          );
        }
        cell_fall (afra_delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.0234, 0.18");
          values ( \
            "0.0738, 0.0795", \
            "0.0951, 0.1008" \
          );
        }
      }
    }
  }
  cell (afra_th23ss_1) {
    area : 20.9664;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      function : "IQ";
      internal_node : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0659, 0.0716, 0.0773", \
            "0.0872, 0.0929, 0.0986", \
            "0.1085, 0.1142, 0.1199" \
          );
        }
        cell_fall (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0572, 0.0629, 0.0686", \
            "0.0785, 0.0842, 0.0899", \
            "0.0998, 0.1055, 0.1112" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0672, 0.0729, 0.0786", \
            "0.0885, 0.0942, 0.0999", \
            "0.1098, 0.1155, 0.1212" \
          );
        }
        cell_fall (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0583, 0.064, 0.0697", \
            "0.0796, 0.0853, 0.091", \
            "0.1009, 0.1066, 0.1123" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0677, 0.0734, 0.0791", \
            "0.089, 0.0947, 0.1004", \
            "0.1103, 0.116, 0.1217" \
          );
        }
        cell_fall (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0594, 0.0651, 0.0708", \
            "0.0807, 0.0864, 0.0921", \
            "0.102, 0.1077, 0.1134" \
          );
        }
      }
    }
  }
  cell (afra_th34w2ss_1) {
    area : 22.5792;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
      max_transition : 2.5074;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      function : "IQ";
      internal_node : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0711, 0.0768, 0.0825", \
            "0.0924, 0.0981, 0.1038", \
            "0.1137, 0.1194, 0.1251" \
          );
        }
        cell_fall (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0624, 0.0681, 0.0738", \
            "0.0837, 0.0894, 0.0951", \
            "0.105, 0.1107, 0.1164" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0722, 0.0779, 0.0836", \
            "0.0935, 0.0992, 0.1049", \
            "0.1148, 0.1205, 0.1262" \
          );
        }
        cell_fall (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0635, 0.0692, 0.0749", \
            "0.0848, 0.0905, 0.0962", \
            "0.1061, 0.1118, 0.1175" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0733, 0.079, 0.0847", \
            "0.0946, 0.1003, 0.106", \
            "0.1159, 0.1216, 0.1273" \
          );
        }
        cell_fall (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0646, 0.0703, 0.076", \
            "0.0859, 0.0916, 0.0973", \
            "0.1072, 0.1129, 0.1186" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0744, 0.0801, 0.0858", \
            "0.0957, 0.1014, 0.1071", \
            "0.117, 0.1227, 0.1284" \
          );
        }
        cell_fall (afra_delay_3x3) {
          index_1 ("0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.0108, 0.0234");
          values ( \
            "0.0657, 0.0714, 0.0771", \
            "0.087, 0.0927, 0.0984", \
            "0.1083, 0.114, 0.1197" \
          );
        }
      }
    }
  }
}
