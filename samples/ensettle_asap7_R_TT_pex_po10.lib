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
  lu_table_template (constraint_template_7x8) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 160, 240, 320");
  }
  lu_table_template (constraint_template_7x13) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 100, 120, 125, 130, 140, 160, 240, 320");
  }
  lu_table_template (constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 160, 320");
  }
  lu_table_template (constraint_template_7x9) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
  }
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (constraint_template_7x13_2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 120, 140, 145, 150, 160, 200, 240, 320");
  }
  lu_table_template (delay_template_7x7_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (constraint_template_7x13_3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 120, 140, 150, 160, 180, 200, 240, 320");
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
    ensettle_tau_b : 13.1754;
    ensettle_t0_b : 134.205;
    ensettle_meta_b_note : "Method B, pex netlist, D rise (larger tau of both D edges), CLK slew 20 ps, D slew 20 ps, QN load 1.44 fF, tmax 0.25 ps; fit over 13 points, |dt-dt_meta| 1.8e-18..1.8e-15 s, residual rms 0.157 ps max 0.383 ps; floor 1.2e-21 s; t_res from CLK threshold to QN threshold, both sides of dt_meta";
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
        rise_constraint (constraint_template_7x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 240, 320");
          values ( \
            "10.2419, 8.70971, 6.62124, 3.69829, -0.112575, -5.16533, -8.99125, -11.9909", \
            "11.4699, 9.98548, 7.87366, 4.96642, 1.14979, -3.9262, -7.71205, -10.7518", \
            "13.7007, 12.1484, 9.97068, 7.03172, 3.21149, -1.88314, -5.68015, -8.7143", \
            "17.587, 16.0569, 13.6051, 10.3661, 6.41734, 1.30818, -2.47807, -5.57114", \
            "23.2509, 21.67, 18.9183, 15.1235, 10.7833, 5.50268, 1.75456, -1.327", \
            "31.2663, 29.6449, 26.603, 22.1175, 16.8843, 10.9287, 6.91768, 3.70902", \
            "41.9955, 40.3837, 37.0419, 31.9619, 25.8372, 18.8119, 14.0719, 10.5066" \
          );
        }
        fall_constraint (constraint_template_7x13) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 100, 120, 125, 130, 140, 160, 240, 320");
          values ( \
            "1.98987, 0.511245, -2.63128, -8.82841, -18.1993, -21.8929, -25.1253, -25.8911, -26.6593, -28.1229, -30.8021, -39.9827, -47.3294", \
            "3.11861, 1.64313, -1.43635, -7.54135, -16.8674, -20.539, -23.7668, -24.5333, -25.3022, -26.7674, -29.4256, -38.6303, -45.9843", \
            "5.34746, 3.78276, 0.754347, -5.27494, -14.6168, -18.3175, -21.5816, -22.3468, -23.1207, -24.598, -27.3213, -36.5433, -43.9587", \
            "9.68907, 8.10436, 5.0192, -0.95724, -10.4809, -14.3275, -17.7243, -18.5134, -19.3098, -20.8319, -23.6574, -33.1551, -40.7388", \
            "16.9529, 15.328, 12.1022, 5.99107, -3.68959, -7.66383, -11.2095, -12.0981, -12.9446, -14.5287, -17.5629, -27.7442, -35.9022", \
            "27.3624, 25.7161, 22.346, 16.0861, 6.31858, 2.29262, -1.3814, -2.27685, -3.09417, -4.74872, -7.90392, -18.9293, -27.8346", \
            "41.969, 40.3661, 36.838, 30.368, 20.4281, 16.3851, 12.6311, 11.8014, 10.8934, 9.20435, 5.99562, -5.38374, -14.8801" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-4.01351, -3.01351, -1.27997, 1.17485, 4.61823, 9.30189, 15.5245", \
            "-5.21992, -4.2348, -2.51819, -0.0479531, 3.39252, 8.17689, 14.3995", \
            "-7.2042, -6.2282, -4.50237, -2.01403, 1.4644, 6.25398, 12.5666", \
            "-10.2868, -9.17136, -7.36673, -4.86145, -1.43156, 3.30956, 9.56687", \
            "-14.5657, -13.3348, -11.3202, -8.58988, -5.00684, -0.346618, 5.76346", \
            "-20.3701, -19.0625, -16.8172, -13.7829, -9.93721, -4.97698, 1.18833", \
            "-28.0662, -26.7835, -24.4694, -21.2531, -17.1074, -11.802, -5.11887" \
          );
        }
        fall_constraint (constraint_template_7x9) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          values ( \
            "11.376, 12.872, 15.8037, 21.3056, 29.4048, 35.5732, 40.6182, 48.8508, 55.4816", \
            "9.89992, 11.3392, 14.274, 19.8, 27.9945, 34.2459, 39.3811, 47.6288, 54.3555", \
            "7.72339, 9.23283, 12.1908, 17.7737, 26.0642, 32.3943, 37.4809, 45.8403, 52.5591", \
            "5.38723, 6.79728, 9.75026, 15.3983, 23.8011, 30.1244, 35.31, 43.6828, 50.4364", \
            "2.01574, 3.34637, 6.27312, 12.3112, 21.153, 27.733, 33.0473, 41.5474, 48.385", \
            "-2.87886, -1.69422, 1.08773, 7.3893, 17.1378, 24.4188, 30.1415, 39.2448, 46.4297", \
            "-9.62865, -8.54756, -6.22765, -0.409833, 9.96193, 18.1922, 24.7146, 34.9194, 42.8684" \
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
            "48.9031, 53.9724, 62.2097, 75.8683, 100.147, 147.089, 240.433", \
            "50.3852, 55.4546, 63.6914, 77.3509, 101.629, 148.571, 241.915", \
            "53.3858, 58.4553, 66.6919, 80.3511, 104.63, 151.571, 244.915", \
            "59.0337, 64.1042, 72.3405, 86.0001, 110.278, 157.22, 250.563", \
            "67.7834, 72.8572, 81.0945, 94.7557, 119.034, 165.976, 259.32", \
            "80.148, 85.2268, 93.4637, 107.126, 131.401, 178.344, 271.69", \
            "97.2848, 102.369, 110.606, 124.277, 148.559, 195.503, 288.849" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.1934, 53.7163, 62.4268, 75.4108, 97.0111, 137.093, 215.887", \
            "49.6953, 55.2155, 63.9272, 76.9118, 98.5109, 138.593, 217.388", \
            "52.7112, 58.2331, 66.9454, 79.9295, 101.53, 141.612, 220.407", \
            "58.4462, 63.9672, 72.6812, 85.6693, 107.271, 147.354, 226.149", \
            "67.3975, 72.9115, 81.6228, 94.6136, 116.219, 156.305, 235.101", \
            "80.1099, 85.621, 94.3327, 107.335, 128.953, 169.044, 247.842", \
            "97.9417, 103.432, 112.129, 125.129, 146.752, 186.848, 265.657" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.4781, 25.556, 38.1379, 62.21, 110.986, 210.623, 413.037", \
            "18.475, 25.5605, 38.1357, 62.2124, 110.982, 210.623, 413.038", \
            "18.4729, 25.5502, 38.1385, 62.2091, 110.986, 210.624, 413.038", \
            "18.4692, 25.5562, 38.1375, 62.2106, 110.986, 210.624, 413.038", \
            "18.488, 25.5619, 38.1454, 62.2188, 110.993, 210.626, 413.038", \
            "18.4963, 25.5772, 38.1498, 62.2263, 110.99, 210.624, 413.039", \
            "18.5169, 25.5947, 38.1693, 62.2544, 111.011, 210.635, 413.039" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.65, 26.0693, 36.4045, 55.1987, 92.343, 168.865, 326.347", \
            "19.6666, 26.0471, 36.4045, 55.2046, 92.3426, 168.866, 326.347", \
            "19.6571, 26.0699, 36.4133, 55.2062, 92.3442, 168.865, 326.347", \
            "19.7018, 26.0814, 36.4311, 55.2214, 92.3513, 168.869, 326.348", \
            "19.7121, 26.0945, 36.4464, 55.2296, 92.3542, 168.869, 326.348", \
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
    ensettle_tau_b : 13.7258;
    ensettle_t0_b : 151.048;
    ensettle_meta_b_note : "Method B, pex netlist, D rise (larger tau of both D edges), CLK slew 20 ps, D slew 20 ps, QN load 1.44 fF, tmax 0.25 ps; fit over 11 points, |dt-dt_meta| 3.2e-18..1.0e-15 s, residual rms 0.109 ps max 0.160 ps; floor 4.7e-21 s; t_res from CLK threshold to QN threshold, both sides of dt_meta";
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
        rise_constraint (constraint_template_7x8) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 240, 320");
          values ( \
            "9.70509, 8.37359, 6.45733, 3.66395, -0.00710223, -4.99466, -8.68799, -11.7206", \
            "10.9868, 9.6391, 7.67709, 4.93411, 1.24367, -3.71511, -7.40844, -10.441", \
            "13.1495, 11.7818, 9.7623, 6.9952, 3.31083, -1.66588, -5.35796, -8.38958", \
            "17.0704, 15.6485, 13.3836, 10.3165, 6.51593, 1.53635, -2.18789, -5.24452", \
            "22.7217, 21.1883, 18.6235, 15.0164, 10.848, 5.69335, 2.00522, -1.02333", \
            "30.6643, 29.1365, 26.1962, 21.9756, 16.9297, 11.1901, 7.20495, 4.08338", \
            "41.3917, 39.6651, 36.5148, 31.7354, 25.8514, 19.0125, 14.4062, 10.8873" \
          );
        }
        fall_constraint (constraint_template_7x13_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 120, 140, 145, 150, 160, 200, 240, 320");
          values ( \
            "2.45616, 0.912411, -2.22219, -8.41254, -17.8593, -24.8041, -27.8053, -28.4586, -29.1815, -30.4794, -35.3794, -39.6719, -47.094", \
            "3.52892, 2.04637, -1.02374, -7.13481, -16.5038, -23.4494, -26.4529, -27.1038, -27.8287, -29.1251, -34.0358, -38.3913, -45.7469", \
            "5.7322, 4.18095, 1.15973, -4.87136, -14.2495, -21.2565, -24.2787, -24.9358, -25.6611, -27.0138, -31.9127, -36.2429, -43.7276", \
            "10.0616, 8.48331, 5.40549, -0.567952, -10.0752, -17.3705, -20.4798, -21.1847, -21.926, -23.3198, -28.3962, -32.8853, -40.5548", \
            "17.3937, 15.7118, 12.4895, 6.38987, -3.28383, -10.8121, -14.1321, -14.9109, -15.616, -17.1692, -22.6107, -27.4015, -35.5914", \
            "27.816, 26.166, 22.7887, 16.5257, 6.75286, -0.936888, -4.29717, -5.17077, -5.93661, -7.48167, -13.3264, -18.5071, -27.4253", \
            "42.4709, 40.8518, 37.412, 30.939, 20.9411, 13.1303, 9.70765, 8.92108, 8.06345, 6.45912, 0.506345, -4.88694, -14.4171" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-3.89317, -2.80317, -1.07364, 1.40094, 4.85186, 9.5049, 15.755", \
            "-5.04364, -4.0436, -2.3058, 0.179085, 3.61736, 8.36865, 14.5287", \
            "-7.10408, -6.03091, -4.28939, -1.78729, 1.6961, 6.48686, 12.7369", \
            "-10.0695, -8.95414, -7.13447, -4.62095, -1.18923, 3.51354, 9.7909", \
            "-14.2799, -13.0461, -11.0165, -8.28553, -4.74184, -0.107171, 5.96019", \
            "-19.9747, -18.6531, -16.4404, -13.3914, -9.53271, -4.68804, 1.40321", \
            "-27.4959, -26.2224, -23.9295, -20.7581, -16.7146, -11.4683, -4.89992" \
          );
        }
        fall_constraint (constraint_template_7x9) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          values ( \
            "11.5602, 12.9546, 15.9358, 21.5582, 29.6341, 35.8858, 40.925, 49.1712, 55.7265", \
            "9.94844, 11.4015, 14.3613, 20.0184, 28.2537, 34.4662, 39.6387, 47.9399, 54.5471", \
            "7.88857, 9.29408, 12.2809, 18.0032, 26.3309, 32.6023, 37.7661, 46.0872, 52.8191", \
            "5.42459, 6.85608, 9.84606, 15.6431, 24.0843, 30.4127, 35.6037, 44.0281, 50.7451", \
            "2.15361, 3.51295, 6.50173, 12.6888, 21.5267, 28.0733, 33.4205, 41.9158, 48.7121", \
            "-2.77066, -1.53055, 1.29641, 7.84583, 17.6822, 24.8954, 30.6975, 39.7739, 46.8891", \
            "-9.54569, -8.4153, -5.88835, 0.121072, 10.7675, 18.9743, 25.6269, 35.7719, 43.6177" \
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
            "56.4978, 62.4452, 71.7329, 86.4793, 111.694, 159.186, 252.901", \
            "57.9855, 63.9313, 73.2169, 87.9633, 113.179, 160.669, 254.385", \
            "60.999, 66.9438, 76.2255, 90.9714, 116.186, 163.678, 257.393", \
            "66.6693, 72.6152, 81.8936, 96.6394, 121.854, 169.346, 263.061", \
            "75.4705, 81.4184, 90.6971, 105.443, 130.658, 178.15, 271.866", \
            "87.9223, 93.8736, 103.152, 117.896, 143.11, 190.602, 284.319", \
            "105.214, 111.169, 120.448, 135.202, 160.419, 207.913, 301.629" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "60.6492, 67.0189, 76.866, 91.2046, 114.251, 155.493, 234.966", \
            "62.1523, 68.5234, 78.3703, 92.7099, 115.756, 156.998, 236.472", \
            "65.1955, 71.5654, 81.4124, 95.7524, 118.799, 160.041, 239.515", \
            "70.992, 77.3623, 87.2091, 101.55, 124.598, 165.84, 245.314", \
            "79.9684, 86.3353, 96.1794, 110.521, 133.571, 174.816, 254.29", \
            "92.7105, 99.0785, 108.93, 123.277, 146.331, 187.578, 267.055", \
            "110.436, 116.792, 126.631, 140.977, 164.04, 205.291, 284.774" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "22.215, 29.8352, 42.8687, 67.1442, 115.741, 215.151, 417.924", \
            "22.2232, 29.8466, 42.8723, 67.1443, 115.743, 215.153, 417.923", \
            "22.2128, 29.8419, 42.865, 67.1453, 115.741, 215.153, 417.924", \
            "22.2204, 29.847, 42.8697, 67.146, 115.743, 215.154, 417.924", \
            "22.2264, 29.8499, 42.874, 67.1527, 115.747, 215.155, 417.925", \
            "22.2603, 29.8597, 42.8921, 67.1516, 115.75, 215.155, 417.924", \
            "22.2844, 29.8728, 42.9195, 67.1774, 115.767, 215.161, 417.925" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "24.8404, 31.7196, 42.5625, 61.9512, 99.6423, 176.659, 335.418", \
            "24.8199, 31.7094, 42.5612, 61.952, 99.6427, 176.661, 335.418", \
            "24.8323, 31.7196, 42.5635, 61.9474, 99.6441, 176.66, 335.418", \
            "24.8405, 31.722, 42.5704, 61.9612, 99.6448, 176.662, 335.418", \
            "24.8346, 31.7241, 42.5771, 61.9655, 99.6472, 176.663, 335.419", \
            "24.8863, 31.7895, 42.634, 62.0035, 99.6776, 176.673, 335.424", \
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
    ensettle_meta_b_note : "Method B, pex netlist: no tau written; D fall: FitError: the log-linear run holds 4 points (indices 4..7), the fit needs at least 6 (fitted alone, not written: D rise tau 13.202 ps)";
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
        rise_constraint (constraint_template_7x13_3) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 120, 140, 150, 160, 180, 200, 240, 320");
          values ( \
            "-2.84136, -4.54405, -7.94072, -14.5585, -25.6509, -33.829, -37.3437, -39.0002, -40.5, -43.5051, -46.2257, -51.2594, -59.9644", \
            "-1.6154, -3.22963, -6.57967, -13.1913, -24.1662, -32.3997, -35.9315, -37.5918, -39.1113, -42.1112, -44.8424, -49.8812, -58.5974", \
            "0.596577, -1.05351, -4.36337, -10.9399, -21.9373, -30.2479, -33.8077, -35.423, -37.0382, -40.0462, -42.8143, -47.8923, -56.6586", \
            "4.55531, 2.95564, -0.344675, -6.96701, -18.2331, -26.8367, -30.4777, -32.1354, -33.7931, -36.8745, -39.6812, -44.9494, -53.8487", \
            "10.9782, 9.3467, 6.04894, -0.678048, -12.4231, -21.4649, -25.3098, -27.0302, -28.7914, -32.053, -35.0466, -40.4308, -49.7876", \
            "20.1904, 18.5225, 15.2023, 8.63152, -3.20392, -12.6967, -16.8167, -18.7141, -20.5906, -24.0617, -27.2987, -33.2081, -43.2418", \
            "32.4766, 30.8052, 27.4482, 20.8331, 9.29767, -0.0319786, -4.20068, -6.17526, -8.06898, -11.7002, -15.1309, -21.3618, -32.2103" \
          );
        }
        fall_constraint (constraint_template_7x9) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          values ( \
            "9.4893, 8.33666, 6.46764, 3.27007, -1.69245, -5.59846, -8.79026, -14.0677, -18.4135", \
            "10.619, 9.48253, 7.63085, 4.46325, -0.504489, -4.3929, -7.58254, -12.9056, -17.2958", \
            "12.819, 11.5893, 9.65633, 6.48418, 1.59257, -2.29397, -5.5421, -10.9697, -15.3943", \
            "16.7179, 15.4448, 13.2606, 9.78848, 4.88491, 1.06178, -2.13592, -7.54166, -11.9983", \
            "22.5693, 21.1219, 18.5245, 14.5226, 9.11616, 5.25982, 2.01409, -3.26296, -7.65159", \
            "31.0031, 29.4139, 26.3996, 21.5962, 15.2451, 10.853, 7.33999, 1.90473, -2.4827", \
            "43.2267, 41.5165, 38.2022, 32.6002, 25.2837, 20.2654, 16.3068, 10.1343, 5.33338" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_7x9) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          values ( \
            "11.3904, 12.9077, 15.9373, 22.0029, 31.9101, 39.4103, 45.6652, 55.8282, 64.1622", \
            "9.84741, 11.3265, 14.364, 20.5516, 30.4898, 38.0445, 44.3041, 54.4349, 62.7885", \
            "7.77669, 9.22618, 12.2574, 18.4597, 28.5352, 36.1623, 42.4278, 52.6498, 61.028", \
            "5.21154, 6.65569, 9.6599, 15.8182, 26.0117, 33.7336, 40.0718, 50.4309, 58.8819", \
            "1.20456, 2.65133, 5.70529, 12.0648, 22.7391, 30.6794, 37.1864, 47.645, 56.236", \
            "-5.55118, -4.09525, -0.997427, 5.74076, 17.5552, 26.2215, 33.1973, 44.3483, 53.2154", \
            "-13.8532, -12.4041, -9.47819, -3.33877, 8.44876, 17.9487, 25.826, 38.3506, 48.2316" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-4.67562, -3.58562, -1.49562, 1.82871, 6.19099, 12.4636, 21.3852", \
            "-5.77356, -4.77644, -2.73332, 0.53325, 5.08248, 11.3545, 20.3655", \
            "-7.8204, -6.79264, -4.77484, -1.5215, 3.03101, 9.43383, 18.566", \
            "-11.0664, -9.92241, -7.81665, -4.5968, -0.173919, 6.13922, 15.4332", \
            "-15.3508, -14.0919, -11.7762, -8.15131, -3.7286, 2.28454, 11.2185", \
            "-21.4392, -20.096, -17.5566, -13.5683, -8.71849, -2.36064, 6.2835", \
            "-30.5033, -29.1633, -26.525, -22.2367, -17.0634, -10.3508, -1.17465" \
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
            "48.6873, 53.8668, 62.2165, 75.938, 100.229, 147.157, 240.485", \
            "50.2136, 55.3932, 63.7418, 77.4637, 101.754, 148.682, 242.011", \
            "53.3168, 58.4978, 66.8454, 80.5668, 104.858, 151.786, 245.114", \
            "59.5594, 64.7399, 73.0868, 86.8086, 111.101, 158.029, 251.357", \
            "70.6292, 75.8032, 84.1429, 97.8652, 122.161, 169.094, 262.426", \
            "87.0508, 92.2251, 100.561, 114.295, 138.603, 185.544, 278.882", \
            "109.789, 114.977, 123.317, 137.056, 161.376, 208.332, 301.683" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "54.509, 59.9285, 68.5352, 81.4663, 103.053, 143.138, 221.94", \
            "56.0252, 61.445, 70.051, 82.9834, 104.57, 144.656, 223.458", \
            "59.1305, 64.5496, 73.1563, 86.0881, 107.675, 147.762, 226.564", \
            "65.364, 70.7841, 79.3907, 92.3222, 113.909, 153.996, 232.798", \
            "76.1673, 81.5903, 90.1966, 103.129, 124.717, 164.804, 243.607", \
            "91.6817, 97.096, 105.698, 118.625, 140.212, 180.301, 259.104", \
            "112.597, 117.992, 126.585, 139.518, 161.109, 201.201, 280.001" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.9, 25.9133, 38.4074, 62.3922, 111.091, 210.669, 413.049", \
            "18.8906, 25.9266, 38.4071, 62.3947, 111.087, 210.668, 413.05", \
            "18.8788, 25.9184, 38.411, 62.3956, 111.09, 210.669, 413.05", \
            "18.9152, 25.9257, 38.4179, 62.4008, 111.095, 210.67, 413.05", \
            "18.935, 25.9441, 38.439, 62.4134, 111.098, 210.671, 413.05", \
            "19.1322, 26.1276, 38.5625, 62.4953, 111.139, 210.689, 413.055", \
            "19.5293, 26.4485, 38.7995, 62.6436, 111.216, 210.725, 413.073" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.3493, 25.7779, 36.1883, 55.0401, 92.2385, 168.818, 326.334", \
            "19.3627, 25.7872, 36.1786, 55.0418, 92.2421, 168.822, 326.335", \
            "19.3547, 25.7762, 36.1849, 55.0432, 92.24, 168.822, 326.335", \
            "19.3499, 25.7787, 36.1879, 55.0412, 92.2403, 168.822, 326.336", \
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
