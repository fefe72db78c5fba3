library (ensettle_asap7_R_TT_pex_po10) {
  comment : "Ensettle: measured with ngspice on the kit's extracted netlists, TT 25 C 0.7 V, setup/hold by 10% clock-to-Q pushout";
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  define (ensettle_netlist_kind, library, string);
  define (ensettle_corner, library, string);
  define (ensettle_pushout, library, string);
  define (ensettle_pushout_pct, library, float);
  define (ensettle_tau_b, cell, float);
  define (ensettle_t0_b, cell, float);
  define (ensettle_meta_b_note, cell, string);
  define (ensettle_tau_a, cell, float);
  define (ensettle_meta_a_note, cell, string);
  define (ensettle_cap_held, pin, string);
  ensettle_netlist_kind : "pex";
  ensettle_corner : "TT";
  ensettle_pushout : "po10";
  ensettle_pushout_pct : 10;
  lu_table_template (constraint_template_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10, 40, 160");
    index_2 ("10, 40, 160");
  }
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (delay_template_7x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
    ensettle_tau_b : 13.1005;
    ensettle_t0_b : 144.05;
    ensettle_meta_b_note : "Method B, pex netlist, D rise (larger tau of both D edges), CLK slew 20 ps, D slew 20 ps, QN load 1.44 fF, tmax 0.25 ps; fit over 11 points, |dt-dt_meta| 5.6e-18..1.8e-15 s, residual rms 0.078 ps max 0.121 ps; floor 5.8e-22 s; t_res from CLK threshold to QN threshold, both sides of dt_meta";
    ensettle_tau_a : 13.8399;
    ensettle_meta_a_note : "Method A, pex netlist: .ic on N_M6_g (partner N_M5_g), CLK=1VDD D=0VDD, sign down (D rise; larger tau of both signs), Vmeta 0.347524529240 V, tmax 0.25 ps; settling to the far slew threshold, fit over 11 points, |dV| 1.8e-08..5.6e-06 V, residual rms 0.318 ps; floor 1.0e-09 V";
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.469767;
      rise_capacitance : 0.469758;
      fall_capacitance : 0.469767;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      ensettle_cap_held : "rise D=VSS, fall D=VSS";
    }
    pin (D) {
      direction : input;
      capacitance : 0.559599;
      rise_capacitance : 0.559599;
      fall_capacitance : 0.543371;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      ensettle_cap_held : "rise CLK=VSS, fall CLK=VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "9.99756, 4.99146, -3.89465", \
            "16.1096, 10.3931, 1.31836", \
            "29.6466, 22.1484, 10.946" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "1.69189, -7.47437, -29.4836", \
            "8.10791, -0.98877, -23.6426", \
            "25.7886, 16.084, -7.97974" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "-4.24072, -0.0622559, 8.15186", \
            "-9.15894, -4.88525, 3.25195", \
            "-19.0118, -13.7988, -4.99146" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "11.3159, 19.8157, 39.3311", \
            "6.76025, 15.4175, 35.332", \
            "-1.69006, 7.38281, 30.1831" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      max_capacitance : 46.08;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.9031, 53.9724, 62.2096, 75.8682, 100.147, 147.089, 240.433", \
            "50.3851, 55.4546, 63.6912, 77.3508, 101.629, 148.571, 241.915", \
            "53.3857, 58.4552, 66.6915, 80.351, 104.63, 151.571, 244.915", \
            "59.0336, 64.1041, 72.3401, 86, 110.278, 157.219, 250.563", \
            "67.7832, 72.857, 81.0942, 94.7556, 119.034, 165.975, 259.32", \
            "80.1479, 85.2267, 93.4635, 107.125, 131.401, 178.344, 271.69", \
            "97.2847, 102.369, 110.606, 124.276, 148.559, 195.503, 288.849" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.1929, 53.7158, 62.4264, 75.4104, 97.0107, 137.093, 215.887", \
            "49.6949, 55.2151, 63.9268, 76.9114, 98.5105, 138.593, 217.388", \
            "52.7109, 58.2328, 66.9451, 79.9292, 101.529, 141.612, 220.407", \
            "58.4459, 63.967, 72.681, 85.6691, 107.271, 147.354, 226.149", \
            "67.3974, 72.9114, 81.6226, 94.6134, 116.219, 156.305, 235.101", \
            "80.1098, 85.6209, 94.3327, 107.335, 128.953, 169.044, 247.842", \
            "97.9417, 103.432, 112.129, 125.129, 146.752, 186.848, 265.657" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.478, 25.5556, 38.1379, 62.2099, 110.986, 210.623, 413.037", \
            "18.475, 25.5601, 38.1356, 62.2124, 110.982, 210.623, 413.038", \
            "18.4729, 25.5499, 38.1382, 62.2091, 110.986, 210.624, 413.038", \
            "18.4692, 25.5559, 38.1373, 62.2105, 110.986, 210.624, 413.038", \
            "18.488, 25.5617, 38.1453, 62.2188, 110.993, 210.626, 413.038", \
            "18.4963, 25.577, 38.1497, 62.2262, 110.99, 210.624, 413.039", \
            "18.5169, 25.5946, 38.1692, 62.2543, 111.011, 210.635, 413.039" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.6499, 26.0692, 36.4044, 55.1987, 92.3429, 168.865, 326.347", \
            "19.6665, 26.047, 36.4045, 55.2045, 92.3426, 168.866, 326.347", \
            "19.657, 26.0699, 36.4133, 55.2062, 92.3442, 168.865, 326.347", \
            "19.7017, 26.0813, 36.431, 55.2214, 92.3513, 168.869, 326.348", \
            "19.712, 26.0944, 36.4464, 55.2296, 92.3542, 168.869, 326.348", \
            "19.7448, 26.1755, 36.5041, 55.2735, 92.3844, 168.887, 326.355", \
            "19.8012, 26.2225, 36.5357, 55.2825, 92.388, 168.886, 326.361" \
          );
        }
      }
    }
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
  }
  cell (DFFHQNx2_ASAP7_75t_R) {
    area : 0.30618;
    ensettle_tau_b : 13.7834;
    ensettle_t0_b : 143.038;
    ensettle_meta_b_note : "Method B, pex netlist, D rise (larger tau of both D edges), CLK slew 20 ps, D slew 20 ps, QN load 1.44 fF, tmax 0.25 ps; fit over 12 points, |dt-dt_meta| 1.8e-18..1.0e-15 s, residual rms 0.174 ps max 0.358 ps; floor 9.3e-21 s; t_res from CLK threshold to QN threshold, both sides of dt_meta";
    ensettle_tau_a : 14.6008;
    ensettle_meta_a_note : "Method A, pex netlist: .ic on N_M6_g (partner N_M5_g), CLK=1VDD D=0VDD, sign down (D rise; larger tau of both signs), Vmeta 0.347524533865 V, tmax 0.25 ps; settling to the far slew threshold, fit over 10 points, |dV| 3.2e-08..5.6e-06 V, residual rms 0.130 ps; floor 1.8e-09 V";
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.469768;
      rise_capacitance : 0.469758;
      fall_capacitance : 0.469768;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      ensettle_cap_held : "rise D=VSS, fall D=VSS";
    }
    pin (D) {
      direction : input;
      capacitance : 0.559685;
      rise_capacitance : 0.559685;
      fall_capacitance : 0.543487;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      ensettle_cap_held : "rise CLK=VSS, fall CLK=VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "9.66797, 4.90723, -3.73718", \
            "15.6885, 10.3418, 1.49414", \
            "29.0955, 21.9727, 11.1328" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "2.15332, -7.05322, -29.1687", \
            "8.61328, -0.578613, -23.291", \
            "26.1823, 16.5234, -7.48169" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "-4.04297, 0.19043, 8.38806", \
            "-8.90625, -4.62891, 3.51563", \
            "-18.6182, -13.3594, -4.68018" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "11.4478, 20.0684, 39.646", \
            "6.92871, 15.6738, 35.5957", \
            "-1.53259, 7.82227, 30.7434" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      max_capacitance : 92.16;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "56.5007, 62.4452, 71.7329, 86.4793, 111.693, 159.186, 252.901", \
            "57.9875, 63.9323, 73.2168, 87.9633, 113.179, 160.669, 254.385", \
            "60.9999, 66.9448, 76.2254, 90.9713, 116.186, 163.678, 257.393", \
            "66.6694, 72.6153, 81.8935, 96.6393, 121.854, 169.346, 263.061", \
            "75.4704, 81.4183, 90.697, 105.443, 130.658, 178.15, 271.865", \
            "87.9222, 93.8734, 103.152, 117.896, 143.11, 190.602, 284.319", \
            "105.213, 111.169, 120.448, 135.202, 160.419, 207.913, 301.629" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "60.6486, 67.0186, 76.8657, 91.2043, 114.251, 155.492, 234.966", \
            "62.1518, 68.523, 78.37, 92.7095, 115.755, 156.998, 236.472", \
            "65.1951, 71.5651, 81.4121, 95.7521, 118.799, 160.041, 239.515", \
            "70.9917, 77.362, 87.2089, 101.55, 124.597, 165.84, 245.314", \
            "79.9683, 86.3351, 96.1792, 110.521, 133.571, 174.815, 254.29", \
            "92.7105, 99.0785, 108.93, 123.277, 146.331, 187.578, 267.055", \
            "110.437, 116.792, 126.631, 140.977, 164.04, 205.291, 284.774" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "22.2147, 29.8352, 42.8687, 67.1442, 115.741, 215.151, 417.924", \
            "22.2233, 29.8464, 42.8722, 67.1443, 115.743, 215.153, 417.923", \
            "22.2129, 29.8416, 42.865, 67.1453, 115.741, 215.153, 417.924", \
            "22.2204, 29.8467, 42.8697, 67.146, 115.743, 215.154, 417.924", \
            "22.2264, 29.8497, 42.874, 67.1527, 115.747, 215.155, 417.925", \
            "22.2603, 29.8596, 42.892, 67.1516, 115.75, 215.155, 417.924", \
            "22.2844, 29.8727, 42.9195, 67.1774, 115.767, 215.161, 417.925" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "24.8403, 31.7195, 42.5625, 61.9512, 99.6422, 176.659, 335.418", \
            "24.8199, 31.7094, 42.5612, 61.952, 99.6427, 176.661, 335.418", \
            "24.8323, 31.7196, 42.5635, 61.9474, 99.6441, 176.66, 335.418", \
            "24.8405, 31.722, 42.5704, 61.9612, 99.6448, 176.662, 335.418", \
            "24.8345, 31.7241, 42.5771, 61.9655, 99.6472, 176.663, 335.419", \
            "24.8863, 31.7894, 42.634, 62.0035, 99.6776, 176.673, 335.424", \
            "24.866, 31.7688, 42.6368, 62.0221, 99.6874, 176.683, 335.433" \
          );
        }
      }
    }
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
  }
  cell (DFFLQNx1_ASAP7_75t_R) {
    area : 0.2916;
    ensettle_meta_b_note : "Method B, pex netlist: no tau written; D fall: FitError: the log-linear run holds 5 points (indices 4..8), the fit needs at least 6 (fitted alone, not written: D rise tau 13.172 ps)";
    ensettle_tau_a : 13.7883;
    ensettle_meta_a_note : "Method A, pex netlist: .ic on N_M6_g (partner N_M5_g), CLK=0VDD D=0VDD, sign down (D rise; larger tau of both signs), Vmeta 0.347524559896 V, tmax 0.25 ps; settling to the far slew threshold, fit over 9 points, |dV| 5.6e-08..5.6e-06 V, residual rms 0.038 ps; floor 3.2e-09 V";
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.47252;
      rise_capacitance : 0.472514;
      fall_capacitance : 0.47252;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      ensettle_cap_held : "rise D=VDD, fall D=VDD";
    }
    pin (D) {
      direction : input;
      capacitance : 0.55689;
      rise_capacitance : 0.55689;
      fall_capacitance : 0.540356;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      ensettle_cap_held : "rise CLK=VDD, fall CLK=VDD";
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "-3.18604, -13.2019, -39.0894", \
            "2.96997, -7.03857, -33.75", \
            "18.5449, 8.61328, -20.5554" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "9.47021, 4.48608, -7.59521", \
            "15.4358, 9.77783, -2.10937", \
            "29.4104, 21.6211, 7.33521" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "11.3818, 20.5737, 44.2914", \
            "6.67603, 15.8276, 40.0781", \
            "-4.05212, 5.80078, 33.2336" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "-4.83398, 0.527344, 11.38", \
            "-9.91699, -4.62891, 6.15234", \
            "-20.1141, -13.5352, -2.37671" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      max_capacitance : 46.08;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.6886, 53.8681, 62.2166, 75.9386, 100.23, 147.157, 240.485", \
            "50.2146, 55.3942, 63.7421, 77.4638, 101.754, 148.682, 242.011", \
            "53.3175, 58.4985, 66.8458, 80.5668, 104.858, 151.786, 245.115", \
            "59.5598, 64.7403, 73.087, 86.8087, 111.1, 158.029, 251.357", \
            "70.6295, 75.8035, 84.143, 97.8644, 122.161, 169.094, 262.426", \
            "87.051, 92.2254, 100.561, 114.295, 138.603, 185.544, 278.882", \
            "109.789, 114.977, 123.317, 137.056, 161.376, 208.332, 301.683" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "54.5089, 59.9284, 68.5351, 81.4662, 103.053, 143.138, 221.941", \
            "56.025, 61.4449, 70.0508, 82.9833, 104.57, 144.656, 223.458", \
            "59.1304, 64.5495, 73.1562, 86.088, 107.675, 147.761, 226.564", \
            "65.3639, 70.784, 79.3906, 92.3216, 113.908, 153.995, 232.798", \
            "76.1672, 81.5902, 90.1965, 103.129, 124.717, 164.804, 243.606", \
            "91.6816, 97.0959, 105.698, 118.625, 140.212, 180.3, 259.105", \
            "112.597, 117.992, 126.585, 139.518, 161.109, 201.201, 280.001" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.8998, 25.9127, 38.4074, 62.3928, 111.091, 210.669, 413.049", \
            "18.8907, 25.9262, 38.4069, 62.3947, 111.087, 210.668, 413.05", \
            "18.8788, 25.9181, 38.4107, 62.3956, 111.09, 210.669, 413.05", \
            "18.9151, 25.9254, 38.4177, 62.4008, 111.095, 210.67, 413.05", \
            "18.9349, 25.9439, 38.4389, 62.4122, 111.098, 210.67, 413.05", \
            "19.1323, 26.1274, 38.5624, 62.4952, 111.139, 210.689, 413.055", \
            "19.5293, 26.4484, 38.7994, 62.6435, 111.216, 210.725, 413.073" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.3493, 25.7779, 36.1882, 55.0401, 92.2382, 168.819, 326.334", \
            "19.3627, 25.7872, 36.1786, 55.0418, 92.2421, 168.822, 326.335", \
            "19.3547, 25.7762, 36.1849, 55.0432, 92.24, 168.821, 326.335", \
            "19.3499, 25.7787, 36.1879, 55.0405, 92.2399, 168.821, 326.336", \
            "19.353, 25.7915, 36.1862, 55.0395, 92.2482, 168.826, 326.337", \
            "19.2984, 25.7401, 36.1566, 55.0298, 92.2339, 168.819, 326.335", \
            "19.1982, 25.6487, 36.1063, 55.0073, 92.2336, 168.817, 326.331" \
          );
        }
      }
    }
    ff (IQN, IQNN) {
      clocked_on : "!CLK";
      next_state : "!D";
    }
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      capacitance : 0.61512;
      rise_capacitance : 0.615087;
      fall_capacitance : 0.61512;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 46.08;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.73923, 9.75401, 15.6623, 27.3788, 50.7379, 97.4164, 189.98", \
            "8.2765, 11.2968, 17.2335, 28.9764, 52.3572, 99.0477, 191.649", \
            "11.2795, 14.4435, 20.39, 32.1643, 55.5762, 102.288, 194.96", \
            "15.6572, 20.1638, 26.7792, 38.5736, 62.0204, 108.764, 201.56", \
            "21.6626, 28.2942, 37.8522, 51.447, 74.9424, 121.726, 214.717", \
            "29.6389, 39.337, 53.4262, 73.1749, 100.782, 147.674, 240.919", \
            "40.1899, 53.9795, 74.4928, 103.607, 143.792, 199.443, 293.082" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.01775, 8.5363, 13.4922, 23.3355, 42.9751, 82.2297, 160.726", \
            "7.51268, 10.0597, 15.0419, 24.9059, 44.5601, 83.8229, 162.324", \
            "10.2435, 13.1333, 18.1429, 28.0343, 47.7117, 86.9886, 165.497", \
            "14.0855, 18.2494, 24.3571, 34.3131, 54.0174, 93.3152, 171.837", \
            "19.3487, 25.3944, 34.1853, 46.7378, 66.6534, 105.978, 184.518", \
            "26.321, 35.0769, 47.878, 66.0076, 91.4848, 131.333, 209.898", \
            "35.307, 47.841, 66.3639, 92.7771, 129.625, 180.967, 260.695" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.88694, 15.2591, 28.0291, 53.5786, 104.682, 206.895, 411.324", \
            "9.36557, 15.4112, 28.0244, 53.5748, 104.682, 206.895, 411.323", \
            "11.3187, 16.7886, 28.6505, 53.5999, 104.682, 206.895, 411.323", \
            "16.2795, 21.1077, 31.7982, 55.2352, 104.845, 206.894, 411.323", \
            "23.8837, 30.5331, 40.7603, 61.9221, 108.449, 207.341, 411.324", \
            "35.2774, 44.9147, 59.0282, 80.0528, 122.197, 214.914, 412.391", \
            "52.2254, 66.3432, 86.8711, 116.01, 158.652, 242.786, 427.919" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "6.94617, 11.8744, 21.8093, 41.7077, 81.4987, 161.081, 320.247", \
            "7.46141, 12.1326, 21.8263, 41.7102, 81.4962, 161.079, 320.247", \
            "9.49182, 13.6128, 22.6576, 41.8371, 81.4973, 161.079, 320.247", \
            "13.6921, 17.8739, 25.9517, 43.7955, 81.9061, 161.08, 320.246", \
            "20.2266, 25.8514, 34.7546, 50.8026, 86.1715, 162.069, 320.247", \
            "30.6105, 38.4226, 50.2367, 68.3873, 100.531, 170.959, 322.411", \
            "47.004, 58.2156, 74.7266, 98.9958, 135.682, 200.028, 340.553" \
          );
        }
      }
    }
  }
}
