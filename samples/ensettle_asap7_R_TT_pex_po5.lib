library (ensettle_asap7_R_TT_pex_po5) {
  comment : "Ensettle: measured with ngspice on the kit's extracted netlists, TT 25 C 0.7 V, setup/hold by 5% clock-to-Q pushout";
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
  ensettle_pushout : "po5";
  ensettle_pushout_pct : 5;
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
            "12.7776, 10.9524, 8.26755, 4.92483, 0.717866, -4.54586, -8.29105, -11.4092", \
            "14.0687, 12.2406, 9.5355, 6.21807, 2.04223, -3.21108, -7.01739, -10.154", \
            "16.3188, 14.4284, 11.6813, 8.30061, 4.10654, -1.14989, -4.98095, -8.13545", \
            "20.2102, 18.4497, 15.5871, 11.6801, 7.36454, 2.05232, -1.7753, -4.93111", \
            "26.0002, 24.2681, 21.2243, 16.8295, 11.8949, 6.26117, 2.45616, -0.699551", \
            "34.1404, 32.4424, 29.1707, 24.1924, 18.3073, 11.9819, 7.78283, 4.46208", \
            "45.0759, 43.437, 40.0608, 34.6607, 27.8732, 20.2002, 15.3468, 11.54" \
          );
        }
        fall_constraint (constraint_template_7x13) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 100, 120, 125, 130, 140, 160, 240, 320");
          values ( \
            "7.0934, 5.62044, 2.43049, -3.99003, -13.1844, -16.6711, -4.95152, -3.54652, -2.85275, -2.01868, -1.14516, 0.60413, 1.64859", \
            "8.15854, 6.77538, 3.6494, -2.77147, -11.9421, -15.4119, -3.05254, -2.01089, -1.51163, -0.6798, 0.16035, 1.86363, 2.87038", \
            "10.1342, 8.73354, 5.65901, -0.461866, -9.54906, -13.0016, -0.874511, 0.0755384, 0.557454, 1.37606, 2.24536, 3.9377, 5.00252", \
            "13.9447, 12.5312, 9.47909, 3.65515, -5.04533, -8.4532, -11.3317, -12.0459, 2.435, 3.65413, 4.85305, 6.89567, 8.09776", \
            "20.7172, 19.2656, 16.1144, 10.4565, 2.05602, -1.11631, -3.86959, -4.40806, -4.83055, 2.28744, 6.62277, 9.92088, 11.4113", \
            "30.596, 29.0304, 25.8067, 19.9584, 11.4336, 8.16462, 5.2728, 4.64023, 4.05415, 2.93423, 1.51711, 14.1182, 16.1734", \
            "44.7907, 43.1589, 39.8758, 33.8057, 24.7802, 21.1804, 18.039, 17.2529, 16.5401, 15.1699, 12.6035, 6.43697, 20.6606" \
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
            "-3.71859, -2.62859, -0.875752, 1.64387, 4.92674, 9.63444, 15.6955", \
            "-4.8448, -3.86173, -2.11278, 0.339145, 3.79323, 8.42065, 14.6331", \
            "-6.87169, -5.82908, -4.10973, -1.64145, 1.81644, 6.54877, 12.7766", \
            "-9.75736, -8.70256, -6.9171, -4.45509, -1.09002, 3.55427, 9.81872", \
            "-13.9159, -12.6973, -10.6118, -8.03616, -4.62782, -0.0598436, 6.03816", \
            "-19.3805, -18.1208, -15.9475, -12.9802, -9.33721, -4.53174, 1.49868", \
            "-26.6139, -25.3888, -23.1816, -20.1745, -16.3456, -11.2401, -4.75968" \
          );
        }
        fall_constraint (constraint_template_7x9) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          values ( \
            "12.6522, 14.0972, 16.9453, 22.6183, 30.7526, 36.9841, 42.1447, 50.4327, 57.0522", \
            "11.2146, 12.6572, 15.5979, 21.2318, 29.4637, 35.6903, 40.88, 49.2377, 55.9135", \
            "9.36068, 10.8017, 13.755, 19.4383, 27.7482, 34.0177, 39.1361, 47.5555, 54.3012", \
            "7.50031, 8.92146, 11.8734, 17.5668, 25.9452, 32.2795, 37.4869, 45.8684, 52.5651", \
            "5.7347, 7.0782, 10.0084, 15.8538, 24.5323, 30.914, 36.2356, 44.6127, 51.3252", \
            "3.35203, 4.58366, 7.41605, 13.8548, 23.3967, 30.4027, 35.8975, 44.7218, 51.5877", \
            "-0.424063, 0.571281, 2.9909, 9.79281, 20.8361, 29.0684, 35.3696, 45.1887, 52.638" \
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
            "11.9162, 10.2164, 7.77149, 4.59753, 0.582471, -4.53754, -8.26762, -11.3758", \
            "13.1837, 11.4854, 9.05248, 5.87963, 1.94989, -3.20137, -6.98807, -10.1168", \
            "15.3413, 13.6628, 11.1808, 7.95422, 4.01406, -1.13217, -4.93773, -8.09179", \
            "19.3312, 17.6691, 14.9996, 11.3831, 7.26202, 2.07419, -1.76408, -4.89731", \
            "25.0911, 23.4084, 20.4623, 16.3552, 11.6675, 6.25595, 2.52422, -0.641376", \
            "33.2215, 31.4813, 28.3408, 23.6609, 18.1198, 11.873, 7.83765, 4.58566", \
            "44.1685, 42.539, 39.2527, 34.0874, 27.5277, 20.1721, 15.3292, 11.5953" \
          );
        }
        fall_constraint (constraint_template_7x13_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 120, 140, 145, 150, 160, 200, 240, 320");
          values ( \
            "7.43081, 5.9136, 2.69108, -3.63357, -12.7819, -19.2765, -5.12733, -4.30729, -3.80656, -3.06799, -1.65296, -0.861015, 0.26517", \
            "8.45275, 6.97484, 3.89227, -2.40108, -11.4599, -17.953, -3.56065, -2.81797, -2.36878, -1.73271, -0.361517, 0.412879, 1.47268", \
            "10.3861, 8.96065, 5.91359, -0.169762, -9.14847, -15.5843, -1.33048, -0.686149, -0.263414, 0.340281, 1.72659, 2.50738, 3.62316", \
            "14.3032, 12.7852, 9.80373, 3.95858, -4.79579, -11.138, -13.6461, 1.1802, 1.83662, 2.77233, 4.52274, 5.42607, 6.69662", \
            "20.9953, 19.5558, 16.3978, 10.7358, 2.28144, -3.86911, -6.15335, -6.58614, -6.90461, 2.92143, 6.93116, 8.29519, 9.89972", \
            "31.0291, 29.4459, 26.2486, 20.3847, 11.6864, 5.44218, 2.98538, 2.37427, 1.88863, 1.01808, 8.84245, 12.0873, 14.4766", \
            "45.2472, 43.5999, 40.3034, 34.2327, 25.1551, 18.3814, 15.4642, 14.7896, 14.142, 12.8363, 8.4282, 5.57417, 18.122" \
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
            "-3.50852, -2.32821, -0.623172, 1.86897, 5.15867, 9.7673, 15.8629", \
            "-4.70553, -3.64534, -1.89515, 0.567254, 4.01561, 8.67019, 14.7189", \
            "-6.66368, -5.63863, -3.87057, -1.39452, 2.04098, 6.74739, 12.9469", \
            "-9.58361, -8.47295, -6.65161, -4.19161, -0.863493, 3.74483, 10.0077", \
            "-13.5385, -12.352, -10.3506, -7.72564, -4.35044, 0.167473, 6.2164", \
            "-18.8901, -17.6403, -15.4815, -12.6186, -9.02271, -4.25915, 1.71904", \
            "-25.9066, -24.7013, -22.5231, -19.5994, -15.8794, -10.9249, -4.55675" \
          );
        }
        fall_constraint (constraint_template_7x9) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          values ( \
            "12.6651, 14.1784, 17.0468, 22.7333, 30.8613, 37.1275, 42.1938, 50.48, 57.1284", \
            "11.2889, 12.7381, 15.6885, 21.3493, 29.5059, 35.8252, 41.0001, 49.2824, 55.9697", \
            "9.41447, 10.8627, 13.8311, 19.5394, 27.7714, 34.1353, 39.243, 47.6519, 54.3424", \
            "7.51645, 8.94782, 11.918, 17.6452, 25.9492, 32.3063, 37.465, 45.8647, 52.5668", \
            "5.65979, 7.03314, 9.99281, 15.8772, 24.5712, 30.9985, 36.1744, 44.5785, 51.2599", \
            "3.15294, 4.42265, 7.32232, 13.7523, 23.3311, 30.2997, 35.883, 44.5872, 51.421", \
            "-0.781053, 0.26045, 2.76216, 9.67854, 20.7713, 28.8571, 35.2723, 44.9748, 52.3251" \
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
            "1.64024, -0.168424, -3.62046, -10.4315, -20.8617, -27.6522, -29.8434, -30.0425, -19.5716, -12.8058, -11.7582, -11.2318, -11.2318", \
            "2.88386, 1.21228, -2.25796, -9.00369, -19.4046, -26.223, -28.3936, -28.5707, -17.6382, -11.2124, -10.3415, -9.80679, -9.80679", \
            "4.82306, 3.31513, 0.051297, -6.73193, -17.1192, -23.9298, -26.0896, -26.2599, -11.9162, -8.45463, -7.78328, -7.47632, -7.56632", \
            "8.29017, 6.79783, 3.76683, -2.69884, -13.0893, -19.9834, -22.2586, -22.5084, -6.51575, -4.89755, -4.3895, -4.19249, -4.28249", \
            "14.1185, 12.6415, 9.64355, 3.47789, -6.58874, -13.0643, -14.3423, -12.7407, -6.82306, -2.83192, -1.65876, -0.924671, -0.708428", \
            "22.8765, 21.2321, 18.1202, 11.9906, 1.87539, -5.04767, -7.2276, -7.69592, -7.55196, -4.28802, -1.1969, 1.40949, 2.55796", \
            "34.7364, 33.1284, 29.8991, 23.5126, 13.0116, 5.13276, 1.87601, 0.439984, -0.978419, -3.38049, -5.28242, -6.75372, 0.352695" \
          );
        }
        fall_constraint (constraint_template_7x9) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          values ( \
            "10.7574, 9.41944, 7.38406, 4.00813, -1.02142, -4.98133, -8.17589, -13.6019, -18.0318", \
            "11.9336, 10.5589, 8.48052, 5.28228, 0.242912, -3.77334, -6.99821, -12.4392, -17.0114", \
            "14.1595, 12.7177, 10.5451, 7.30045, 2.32499, -1.6841, -4.93208, -10.4682, -15.0909", \
            "18.2092, 16.7384, 14.3172, 10.6825, 5.64347, 1.6855, -1.52855, -7.0671, -11.7576", \
            "24.3781, 22.7873, 19.9046, 15.5386, 10.0249, 6.02705, 2.72541, -2.72875, -7.33998", \
            "33.2449, 31.5175, 28.2289, 23.0368, 16.4701, 11.8783, 8.26123, 2.51865, -2.10417", \
            "46.1118, 44.2335, 40.6027, 34.6871, 26.9418, 21.6667, 17.4926, 11.0966, 5.95506" \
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
            "12.4721, 13.9438, 16.9588, 23.0448, 32.9439, 40.4955, 46.8029, 56.9884, 65.3283", \
            "10.924, 12.3982, 15.4209, 21.5537, 31.5391, 39.1233, 45.3918, 55.6666, 64.0122", \
            "8.96638, 10.375, 13.3911, 19.5529, 29.6506, 37.2964, 43.6119, 53.9266, 62.3079", \
            "6.7606, 8.18581, 11.149, 17.2283, 27.3946, 35.1096, 41.4835, 51.8025, 60.2561", \
            "3.63178, 5.07034, 8.0574, 14.253, 24.8093, 32.6883, 39.1404, 49.5822, 58.0877", \
            "-1.89283, -0.461747, 2.69192, 9.53568, 21.2917, 29.8866, 36.7477, 47.7073, 56.4932", \
            "-9.60635, -8.16257, -5.1903, 1.31636, 14.2436, 24.4063, 32.5538, 45.1483, 55.0025" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-3.87972, -2.77341, -0.577109, 2.65564, 6.81043, 12.865, 21.6016", \
            "-5.0227, -3.98211, -1.86809, 1.36049, 5.62427, 11.7125, 20.5677", \
            "-7.01098, -5.95732, -3.91301, -0.719586, 3.57152, 9.7982, 18.8348", \
            "-9.91664, -8.84465, -6.82316, -3.74874, 0.381751, 6.51099, 15.6608", \
            "-13.705, -12.513, -10.3095, -7.07739, -3.03092, 2.74236, 11.4416", \
            "-18.9821, -17.8696, -15.4831, -11.926, -7.73293, -1.82511, 6.63616", \
            "-27.0461, -25.8998, -23.6423, -19.9308, -15.6404, -9.56768, -0.716416" \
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
