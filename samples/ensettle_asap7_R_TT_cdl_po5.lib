library (ensettle_asap7_R_TT_cdl_po5) {
  comment : "Ensettle: measured with ngspice on the kit's plain netlists, TT 25 C 0.7 V, setup/hold by 5% clock-to-Q pushout";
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
  ensettle_netlist_kind : "cdl";
  ensettle_corner : "TT";
  ensettle_pushout : "po5";
  ensettle_pushout_pct : 5;
  lu_table_template (constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 160, 320");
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
    ensettle_tau_b : 4.98443;
    ensettle_t0_b : 259.517;
    ensettle_meta_b_note : "Method B, cdl netlist, D rise (larger tau of both D edges), CLK slew 20 ps, D slew 20 ps, QN load 1.44 fF, tmax 0.25 ps; fit over 11 points, |dt-dt_meta| 1.0e-18..3.2e-16 s, residual rms 0.028 ps max 0.052 ps; floor 2.3e-21 s; t_res from CLK threshold to QN threshold, both sides of dt_meta";
    ensettle_tau_a : 5.16406;
    ensettle_meta_a_note : "Method A, cdl netlist: .ic on MH (partner MS), CLK=1VDD D=0VDD, sign up (D fall; larger tau of both signs), Vmeta 0.347525550004 V, tmax 0.25 ps; settling to the far slew threshold, fit over 9 points, |dV| 5.6e-08..5.6e-06 V, residual rms 0.037 ps; floor 3.2e-09 V";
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
      capacitance : 0.217213;
      rise_capacitance : 0.217209;
      fall_capacitance : 0.217213;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      ensettle_cap_held : "rise D=VSS, fall D=VDD";
    }
    pin (D) {
      direction : input;
      capacitance : 0.315519;
      rise_capacitance : 0.315519;
      fall_capacitance : 0.309035;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      ensettle_cap_held : "rise CLK=VSS, fall CLK=VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "4.43547, 3.74282, 2.84142, 1.68729, -0.0187494, -2.31917, -5.05166", \
            "5.37848, 4.63148, 3.73365, 2.48511, 0.786566, -1.45135, -4.23605", \
            "7.14939, 6.14901, 5.01724, 3.79978, 2.05624, -0.169178, -2.89137", \
            "9.67714, 8.44449, 6.97227, 5.36482, 3.52141, 1.34099, -1.30621", \
            "13.3078, 11.8757, 9.99391, 7.89007, 5.60414, 3.12008, 0.468533", \
            "18.2399, 16.6454, 14.4885, 11.9444, 9.10093, 5.86622, 2.61902", \
            "25.0428, 23.2769, 20.7754, 17.9091, 14.7497, 11.1593, 7.22933" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.68652, 2.25134, 0.288916, 2.82784, 3.63288, 4.7042, 6.85783", \
            "4.67775, 3.33256, 1.40112, 3.82005, 4.68653, 5.66736, 7.89302", \
            "6.58289, 5.18846, 3.0024, 5.03734, 6.20508, 7.37815, 9.61804", \
            "9.77092, 8.19296, 5.8849, 5.81319, 7.61715, 9.01042, 11.4444", \
            "14.1884, 12.6216, 10.0749, 7.00476, 9.56282, 11.3698, 13.3894", \
            "20.376, 18.7388, 16.1878, 12.5739, 9.48149, 14.5848, 17.6956", \
            "28.9565, 27.354, 24.737, 20.9889, 15.7962, 16.26, 22.0682" \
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
            "-2.58156, -2.09254, -1.42156, -0.460525, 0.882494, 2.74582, 5.01257", \
            "-3.4531, -2.91156, -2.25104, -1.29053, 0.0524936, 1.99582, 4.26257", \
            "-4.65899, -3.98158, -3.35344, -2.41955, -1.13179, 0.677989, 3.02474", \
            "-6.45223, -5.65169, -4.77855, -3.67191, -2.3889, -0.645564, 1.47618", \
            "-8.97393, -8.08054, -7.03377, -5.71713, -4.10926, -2.19905, -0.0923036", \
            "-12.3773, -11.4682, -10.3786, -8.96855, -7.14189, -4.85187, -2.28095", \
            "-16.8325, -15.986, -15.0115, -13.6742, -11.9129, -9.58931, -6.80063" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.3013, 2.78435, 5.2674, 8.75156, 13.4125, 19.5438, 27.4009", \
            "0.395111, 1.9188, 4.49091, 8.02008, 12.805, 18.9892, 26.8249", \
            "-0.770625, 0.787041, 3.44896, 7.27813, 12.0863, 18.3503, 26.3116", \
            "-2.66145, -1.12106, 1.6856, 5.86265, 11.1536, 17.6669, 25.8544", \
            "-5.28288, -3.81006, -1.21701, 3.28046, 9.15241, 16.336, 24.9417", \
            "-8.89617, -7.51026, -5.37708, -1.43285, 5.03151, 13.0624, 22.3671", \
            "-14.0268, -12.6746, -10.7952, -7.53135, -1.77035, 6.77429, 17.3867" \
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
            "22.6401, 26.5719, 33.1189, 45.113, 68.5231, 115.126, 208.22", \
            "24.1257, 28.0579, 34.6021, 46.5963, 70.0079, 116.609, 209.705", \
            "26.6471, 30.5802, 37.1245, 49.1229, 72.5311, 119.133, 212.228", \
            "30.229, 34.1642, 40.7103, 52.7067, 76.1168, 122.719, 215.815", \
            "35.2007, 39.1384, 45.6853, 57.6837, 81.0956, 127.697, 220.793", \
            "41.8884, 45.8305, 52.3797, 64.3784, 87.7927, 134.395, 227.492", \
            "50.4542, 54.4008, 60.9569, 72.9596, 96.3694, 142.975, 236.074" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "24.3764, 28.269, 34.3433, 44.8809, 64.7826, 104.078, 182.509", \
            "25.8999, 29.7938, 35.8703, 46.4153, 66.3126, 105.606, 184.037", \
            "28.625, 32.5191, 38.5992, 49.1368, 69.0368, 108.332, 186.763", \
            "32.6421, 36.5361, 42.6161, 53.1643, 73.0625, 112.356, 190.785", \
            "38.1902, 42.0851, 48.1718, 58.728, 78.6354, 117.93, 196.36", \
            "45.8101, 49.7039, 55.792, 66.3494, 86.26, 125.559, 203.991", \
            "56.0386, 59.9375, 66.0315, 76.5918, 96.5093, 135.812, 214.249" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.4095, 17.5518, 29.6183, 54.1251, 104.111, 205.166, 407.926", \
            "11.4187, 17.5482, 29.6249, 54.1175, 104.103, 205.16, 407.926", \
            "11.4233, 17.5595, 29.6256, 54.1263, 104.111, 205.166, 407.927", \
            "11.3973, 17.5617, 29.6272, 54.1291, 104.114, 205.167, 407.929", \
            "11.4394, 17.5761, 29.6352, 54.1346, 104.12, 205.172, 407.932", \
            "11.458, 17.5872, 29.654, 54.1354, 104.117, 205.172, 407.931", \
            "11.4563, 17.5989, 29.6586, 54.1546, 104.119, 205.168, 407.931" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.1655, 16.1038, 25.4372, 44.1433, 82.5442, 160.778, 318.508", \
            "11.2084, 16.077, 25.4449, 44.1558, 82.5494, 160.777, 318.505", \
            "11.1647, 16.1155, 25.4447, 44.1431, 82.5446, 160.778, 318.509", \
            "11.2304, 16.0915, 25.4528, 44.1585, 82.5501, 160.777, 318.506", \
            "11.2021, 16.1189, 25.4694, 44.1714, 82.5669, 160.792, 318.515", \
            "11.2533, 16.1481, 25.475, 44.1678, 82.5688, 160.791, 318.518", \
            "11.3336, 16.2489, 25.535, 44.1923, 82.576, 160.797, 318.52" \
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
    ensettle_tau_b : 5.24221;
    ensettle_t0_b : 251.654;
    ensettle_meta_b_note : "Method B, cdl netlist, D rise (larger tau of both D edges), CLK slew 20 ps, D slew 20 ps, QN load 1.44 fF, tmax 0.25 ps; fit over 14 points, |dt-dt_meta| 1.8e-19..3.2e-16 s, residual rms 0.079 ps max 0.139 ps; floor 5.8e-22 s; t_res from CLK threshold to QN threshold, both sides of dt_meta";
    ensettle_tau_a : 5.46799;
    ensettle_meta_a_note : "Method A, cdl netlist: .ic on net15 (partner net29), CLK=1VDD D=0VDD, sign up (D fall; larger tau of both signs), Vmeta 0.347525556930 V, tmax 0.25 ps; settling to the far slew threshold, fit over 9 points, |dV| 5.6e-08..5.6e-06 V, residual rms 0.026 ps; floor 3.2e-09 V";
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
      capacitance : 0.21721;
      rise_capacitance : 0.21721;
      fall_capacitance : 0.217206;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      ensettle_cap_held : "rise D=VSS, fall D=VDD";
    }
    pin (D) {
      direction : input;
      capacitance : 0.315521;
      rise_capacitance : 0.315521;
      fall_capacitance : 0.309035;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      ensettle_cap_held : "rise CLK=VSS, fall CLK=VSS";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "4.53467, 3.84672, 2.9533, 1.75139, 0.0941625, -2.12697, -4.93012", \
            "5.53185, 4.76587, 3.8789, 2.68292, 1.02569, -1.26442, -4.10609", \
            "7.28279, 6.29978, 5.20895, 3.90198, 2.22975, 0.0721303, -2.78203", \
            "9.80812, 8.57755, 7.09559, 5.59028, 3.76805, 1.56543, -1.13873", \
            "13.4458, 12.056, 10.2065, 8.12004, 5.823, 3.37442, 0.655402", \
            "18.4175, 16.8675, 14.7312, 12.2644, 9.40446, 6.1616, 2.94066", \
            "25.2394, 23.5756, 21.2409, 18.3881, 15.2268, 11.5434, 7.6259" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.81659, 2.3376, 0.239239, 2.31242, 3.17063, 4.1529, 6.12516", \
            "4.80959, 3.43102, 1.35836, 3.33855, 4.21092, 5.12412, 7.17751", \
            "6.75963, 5.32322, 3.14932, 4.51655, 5.694, 6.82375, 8.89412", \
            "9.94372, 8.44781, 6.03335, 5.22594, 7.11881, 8.44101, 10.6958", \
            "14.3745, 12.8035, 10.2458, 7.09181, 9.05475, 10.767, 12.6499", \
            "20.5804, 18.9608, 16.3979, 12.7306, 9.43959, 13.8889, 16.846", \
            "29.145, 27.58, 24.9803, 21.1531, 16.0546, 15.8492, 21.1166" \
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
            "-2.48221, -1.98551, -1.35111, -0.326706, 0.953142, 2.84045, 5.10067", \
            "-3.28652, -2.80812, -2.10938, -1.17438, 0.161704, 2.01217, 4.32629", \
            "-4.5034, -3.91875, -3.23875, -2.3066, -1.01191, 0.752144, 3.04095", \
            "-6.25059, -5.46813, -4.61655, -3.59084, -2.27732, -0.610493, 1.48332", \
            "-8.65861, -7.80145, -6.79982, -5.47411, -3.9245, -2.11985, -0.0710377", \
            "-11.9451, -11.0652, -10.0607, -8.72925, -6.98758, -4.76048, -2.1734", \
            "-16.2868, -15.4371, -14.5615, -13.3724, -11.7294, -9.48918, -6.73537" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.4142, 2.87678, 5.33937, 8.91125, 13.5421, 19.6975, 27.5011", \
            "0.451899, 2.04147, 4.56135, 8.17065, 12.9114, 19.0654, 26.9404", \
            "-0.634718, 1.0023, 3.65881, 7.4299, 12.2848, 18.5866, 26.4931", \
            "-2.41388, -0.819363, 2.0441, 6.25468, 11.5304, 17.9513, 26.0165", \
            "-4.98739, -3.46049, -0.778036, 3.82254, 9.77322, 16.8761, 25.2981", \
            "-8.43852, -7.02371, -4.84327, -0.577377, 6.0727, 14.0031, 23.215", \
            "-13.3287, -11.8839, -10.0337, -6.47939, -0.352913, 8.4529, 18.7828" \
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
            "28.1901, 32.635, 39.7412, 52.1988, 75.8329, 122.52, 215.656", \
            "29.6785, 34.1236, 41.2286, 53.6823, 77.3206, 124.006, 217.144", \
            "32.2125, 36.6578, 43.7642, 56.2261, 79.8623, 126.543, 219.68", \
            "35.8342, 40.2804, 47.3869, 59.8499, 83.4872, 130.17, 223.306", \
            "40.8392, 45.2866, 52.3928, 64.8551, 88.4925, 135.179, 228.315", \
            "47.6161, 52.0659, 59.1752, 71.638, 95.2758, 141.963, 235.101", \
            "56.3956, 60.8484, 67.9603, 80.422, 104.06, 150.75, 243.889" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "31.6586, 36.1321, 42.9326, 54.2297, 74.6756, 114.188, 192.694", \
            "33.1909, 37.6694, 44.473, 55.764, 76.2112, 115.723, 194.229", \
            "35.9394, 40.4135, 47.2165, 58.5163, 78.9594, 118.472, 196.98", \
            "39.9371, 44.4143, 51.2193, 62.5223, 82.9621, 122.474, 200.981", \
            "45.4525, 49.9293, 56.7391, 68.0507, 88.5025, 128.014, 206.519", \
            "52.9187, 57.3944, 64.2022, 75.5156, 95.9697, 135.485, 213.991", \
            "62.9168, 67.3928, 74.2034, 85.5091, 105.966, 145.483, 223.992" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.1324, 20.4315, 32.5112, 56.7477, 106.284, 206.884, 409.402", \
            "14.1271, 20.4382, 32.5059, 56.7401, 106.283, 206.881, 409.402", \
            "14.1536, 20.4452, 32.5151, 56.7565, 106.295, 206.889, 409.406", \
            "14.1582, 20.45, 32.5185, 56.7601, 106.298, 206.892, 409.404", \
            "14.1683, 20.4552, 32.5218, 56.7611, 106.297, 206.895, 409.41", \
            "14.1788, 20.467, 32.5331, 56.7659, 106.296, 206.894, 409.409", \
            "14.172, 20.4857, 32.5426, 56.7658, 106.29, 206.886, 409.409" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.5176, 19.6188, 29.1418, 47.7733, 85.7439, 163.318, 320.474", \
            "14.5248, 19.6391, 29.1511, 47.7805, 85.7426, 163.317, 320.473", \
            "14.5251, 19.6277, 29.1403, 47.7786, 85.7454, 163.318, 320.474", \
            "14.5266, 19.6429, 29.1535, 47.7942, 85.7458, 163.318, 320.473", \
            "14.5468, 19.6569, 29.1717, 47.8077, 85.7765, 163.337, 320.487", \
            "14.5523, 19.6751, 29.1825, 47.8203, 85.7768, 163.341, 320.49", \
            "14.6006, 19.7224, 29.2209, 47.8293, 85.7746, 163.339, 320.49" \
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
    ensettle_tau_b : 5.00459;
    ensettle_t0_b : 936.185;
    ensettle_meta_b_note : "Method B, cdl netlist, D rise (larger tau of both D edges), CLK slew 20 ps, D slew 20 ps, QN load 1.44 fF, tmax 0.25 ps; fit over 16 points, |dt-dt_meta| 1.8e-19..1.0e-15 s, residual rms 0.080 ps max 0.200 ps; floor 4.7e-21 s; t_res from CLK threshold to QN threshold, both sides of dt_meta";
    ensettle_tau_a : 5.17973;
    ensettle_meta_a_note : "Method A, cdl netlist: .ic on MH (partner net029), CLK=0VDD D=0VDD, sign down (D rise; larger tau of both signs), Vmeta 0.347525549113 V, tmax 0.25 ps; settling to the far slew threshold, fit over 9 points, |dV| 5.6e-08..5.6e-06 V, residual rms 0.055 ps; floor 1.0e-09 V";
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
      capacitance : 0.217207;
      rise_capacitance : 0.217203;
      fall_capacitance : 0.217207;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      ensettle_cap_held : "rise D=VDD, fall D=VDD";
    }
    pin (D) {
      direction : input;
      capacitance : 0.315528;
      rise_capacitance : 0.315528;
      fall_capacitance : 0.309034;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      ensettle_cap_held : "rise CLK=VDD, fall CLK=VDD";
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.75249, 1.4882, 0.826215, 1.5216, 1.75225, 1.9029, 2.09739", \
            "3.526, 2.20038, 1.503, 2.36915, 2.63972, 2.75866, 3.01556", \
            "5.00999, 3.68559, 1.94825, 3.47194, 3.92477, 4.16583, 4.51696", \
            "7.59481, 6.11996, 3.85442, 4.95176, 5.51112, 5.79432, 6.18475", \
            "11.6062, 10.0195, 7.29921, 6.03824, 7.84644, 8.22736, 8.18325", \
            "16.9861, 15.2845, 12.4397, 8.71368, 9.27065, 11.0882, 11.8324", \
            "23.9499, 22.312, 19.4047, 15.1868, 10.5516, 13.3399, 15.0877" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "5.06678, 4.41737, 3.69504, 2.42969, 0.467851, -2.41065, -6.44891", \
            "6.12094, 5.41355, 4.57094, 3.3697, 1.4541, -1.3794, -5.41766", \
            "8.1582, 7.251, 6.07948, 4.71249, 2.81189, 0.158386, -3.95487", \
            "10.9295, 9.68309, 8.17078, 6.36411, 4.29852, 1.69376, -2.1195", \
            "14.838, 13.4624, 11.467, 9.06395, 6.32936, 3.22922, -0.552913", \
            "20.4478, 18.9502, 16.6021, 13.7653, 10.4498, 6.50334, 1.84915", \
            "28.8579, 27.1513, 24.4762, 21.1592, 17.5534, 13.3398, 8.25493" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.53596, 4.29097, 6.97492, 10.9071, 16.2665, 23.4364, 32.8707", \
            "1.93155, 3.53841, 6.37958, 10.3375, 15.8179, 22.9216, 32.5136", \
            "1.19078, 2.72393, 5.62616, 9.74161, 15.2253, 22.4447, 32.0787", \
            "-0.394808, 1.25017, 4.41245, 8.81759, 14.5675, 21.9565, 31.6522", \
            "-2.77061, -1.12534, 2.16977, 6.98169, 13.2517, 21.1163, 31.1746", \
            "-5.77656, -4.28803, -1.29292, 3.68222, 10.6948, 19.2524, 30.0053", \
            "-9.29084, -7.82697, -5.20419, -1.08046, 5.83909, 15.3867, 27.4443" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-3.12492, -2.74008, -2.20094, -1.28354, 0.22203, 2.63218, 6.19669", \
            "-4.05587, -3.59941, -3.04355, -2.17818, -0.712232, 1.67042, 5.23493", \
            "-5.47482, -4.86912, -4.16424, -3.32774, -1.98847, 0.271674, 3.74869", \
            "-7.35654, -6.51271, -5.62199, -4.56619, -3.23198, -1.13683, 2.04018", \
            "-10.0686, -9.12374, -8.03366, -6.67786, -4.89365, -2.45678, 0.675231", \
            "-14.1227, -13.144, -12.0818, -10.6271, -8.62228, -5.66997, -1.75101", \
            "-20.1454, -19.2033, -18.211, -16.9291, -14.939, -12.0902, -8.05865" \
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
            "23.2926, 27.2638, 33.827, 45.8211, 69.2257, 115.822, 208.913", \
            "24.876, 28.8473, 35.4124, 47.4075, 70.8105, 117.406, 210.497", \
            "27.8934, 31.8651, 38.4323, 50.4289, 73.8326, 120.428, 213.519", \
            "32.6104, 36.5793, 43.1476, 55.1498, 78.5533, 125.151, 218.243", \
            "39.138, 43.1065, 49.676, 61.6917, 85.1034, 131.701, 224.793", \
            "48.0476, 52.0157, 58.5881, 70.6051, 94.0218, 140.626, 233.721", \
            "60.1138, 64.0962, 70.6823, 82.7059, 106.131, 152.738, 245.838" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "24.8052, 28.678, 34.7504, 45.2989, 65.2001, 104.498, 182.931", \
            "26.366, 30.2382, 36.3125, 46.8551, 66.7597, 106.059, 184.492", \
            "29.1764, 33.0494, 39.1219, 49.6707, 69.5734, 108.872, 187.305", \
            "33.3279, 37.2007, 43.2761, 53.8184, 73.7241, 113.022, 191.456", \
            "38.9289, 42.8052, 48.8822, 59.43, 79.3389, 118.637, 197.07", \
            "46.3976, 50.2742, 56.3533, 66.9079, 86.8178, 126.117, 204.551", \
            "56.1808, 60.0583, 66.1428, 76.6934, 96.6068, 135.909, 214.344" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.5288, 17.63, 29.6653, 54.1446, 104.121, 205.168, 407.927", \
            "11.541, 17.622, 29.6635, 54.1466, 104.112, 205.162, 407.926", \
            "11.5325, 17.6306, 29.6687, 54.1514, 104.121, 205.166, 407.927", \
            "11.5709, 17.6437, 29.674, 54.1557, 104.122, 205.167, 407.926", \
            "11.5926, 17.6908, 29.7074, 54.1723, 104.14, 205.18, 407.933", \
            "11.6627, 17.7477, 29.7441, 54.1846, 104.144, 205.182, 407.937", \
            "11.8519, 17.9108, 29.853, 54.2421, 104.165, 205.187, 407.937" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.1591, 16.0602, 25.4345, 44.1495, 82.5437, 160.772, 318.505", \
            "11.1018, 16.0916, 25.4303, 44.1381, 82.5423, 160.776, 318.509", \
            "11.1624, 16.0622, 25.4368, 44.151, 82.547, 160.776, 318.507", \
            "11.1399, 16.089, 25.4372, 44.1463, 82.5418, 160.776, 318.508", \
            "11.1521, 16.0886, 25.4337, 44.1441, 82.5513, 160.782, 318.514", \
            "11.1572, 16.0924, 25.4446, 44.1618, 82.5499, 160.783, 318.512", \
            "11.0977, 16.0947, 25.4429, 44.1505, 82.5498, 160.779, 318.512" \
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
      capacitance : 0.325943;
      rise_capacitance : 0.325943;
      fall_capacitance : 0.325787;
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
            "5.44803, 8.42242, 14.2878, 25.9485, 49.2273, 95.7603, 188.15", \
            "7.01854, 10.0008, 15.8824, 27.5638, 50.8563, 97.3982, 189.818", \
            "9.78754, 13.184, 19.0798, 30.783, 54.0955, 100.651, 193.13", \
            "13.6874, 18.6174, 25.5114, 37.2381, 60.574, 107.15, 199.733", \
            "18.9668, 26.2321, 36.2636, 50.1578, 73.5472, 120.152, 212.897", \
            "25.9618, 36.5203, 51.3072, 71.5524, 99.4439, 146.165, 239.123", \
            "35.2412, 50.146, 71.6008, 101.448, 142.125, 198.013, 291.35" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "4.87438, 7.37018, 12.3015, 22.1173, 41.7202, 80.9133, 159.292", \
            "6.40389, 8.91987, 13.8686, 23.699, 43.3129, 82.5105, 160.892", \
            "8.85098, 12.0051, 17.0001, 26.8504, 46.4776, 85.6838, 164.07", \
            "12.2727, 16.8082, 23.1851, 33.1625, 52.8061, 92.0244, 170.417", \
            "16.9044, 23.5049, 32.7131, 45.5497, 65.4786, 104.713, 183.114", \
            "22.9928, 32.5293, 45.9404, 64.5134, 90.2731, 130.111, 208.525", \
            "30.7584, 44.3658, 63.7493, 90.8099, 128.107, 179.72, 259.375" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "7.23758, 13.4531, 26.1136, 51.4735, 102.182, 203.603, 406.448", \
            "7.96316, 13.7999, 26.141, 51.4681, 102.18, 203.602, 406.448", \
            "10.1807, 15.3926, 26.9715, 51.5566, 102.18, 203.602, 406.448", \
            "14.7697, 19.9321, 30.3305, 53.364, 102.407, 203.602, 406.448", \
            "21.7186, 28.9622, 39.4699, 60.2747, 106.204, 204.118, 406.448", \
            "32.0728, 42.6147, 57.3458, 78.5969, 120.189, 211.904, 407.59", \
            "47.5429, 62.9094, 84.4255, 114.158, 156.852, 240.033, 423.346" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "5.72841, 10.4712, 20.3459, 40.1049, 79.6116, 158.64, 316.696", \
            "6.4166, 10.9236, 20.4376, 40.0971, 79.6135, 158.638, 316.695", \
            "8.63837, 12.6001, 21.4076, 40.3099, 79.6128, 158.639, 316.695", \
            "12.4908, 16.9845, 24.9054, 42.4479, 80.1031, 158.64, 316.695", \
            "18.5717, 24.6188, 33.7332, 49.6461, 84.5574, 159.724, 316.696", \
            "28.1628, 36.6636, 48.9282, 67.2611, 99.1178, 168.801, 318.96", \
            "43.3783, 55.6221, 72.8757, 97.5828, 134.338, 198.099, 337.303" \
          );
        }
      }
    }
  }
}
