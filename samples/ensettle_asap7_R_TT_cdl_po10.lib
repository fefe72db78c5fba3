library (ensettle_asap7_R_TT_cdl_po10) {
  comment : "Ensettle: measured with ngspice on the kit's plain netlists, TT 25 C 0.7 V, setup/hold by 10% clock-to-Q pushout";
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
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "4.39453, 2.38037, -1.45386", \
            "8.02368, 5.21484, 1.31836", \
            "15.9467, 11.6895, 5.77881" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "1.62598, -4.86328, -16.4136", \
            "7.01294, 0.241699, -13.0078", \
            "17.915, 11.0742, -3.12378" \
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
            "-3.0542, -1.40991, 1.93176", \
            "-5.95825, -3.85986, -0.703125", \
            "-12.0831, -9.31641, -4.9292" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "1.62598, 7.68677, 18.7024", \
            "-2.08374, 4.85596, 17.0508", \
            "-9.16992, -3.25195, 11.0083" \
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
            "22.6399, 26.5718, 33.1188, 45.1128, 68.523, 115.126, 208.22", \
            "24.1255, 28.0577, 34.602, 46.5962, 70.0078, 116.609, 209.704", \
            "26.6469, 30.5801, 37.1244, 49.1228, 72.531, 119.133, 212.228", \
            "30.2289, 34.1641, 40.7102, 52.7066, 76.1167, 122.719, 215.815", \
            "35.2005, 39.1383, 45.6852, 57.6836, 81.0955, 127.697, 220.793", \
            "41.8884, 45.8305, 52.3797, 64.3784, 87.7926, 134.395, 227.492", \
            "50.4541, 54.4007, 60.9569, 72.9596, 96.3694, 142.975, 236.074" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "24.3762, 28.2688, 34.343, 44.8806, 64.7824, 104.078, 182.508", \
            "25.8997, 29.7936, 35.87, 46.4151, 66.3123, 105.605, 184.037", \
            "28.6249, 32.5189, 38.5991, 49.1366, 69.0367, 108.332, 186.763", \
            "32.6421, 36.536, 42.6161, 53.1642, 73.0624, 112.356, 190.785", \
            "38.1902, 42.0851, 48.1719, 58.728, 78.6355, 117.93, 196.36", \
            "45.8102, 49.704, 55.7922, 66.3495, 86.2601, 125.559, 203.991", \
            "56.0388, 59.9376, 66.0316, 76.5919, 96.5095, 135.812, 214.249" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.4095, 17.5518, 29.6183, 54.1251, 104.111, 205.166, 407.926", \
            "11.4187, 17.5482, 29.6249, 54.1175, 104.103, 205.16, 407.926", \
            "11.4233, 17.5594, 29.6256, 54.1263, 104.111, 205.166, 407.927", \
            "11.3972, 17.5617, 29.6272, 54.1291, 104.114, 205.167, 407.929", \
            "11.4393, 17.576, 29.6352, 54.1346, 104.12, 205.172, 407.932", \
            "11.458, 17.5872, 29.654, 54.1354, 104.117, 205.172, 407.931", \
            "11.4563, 17.5989, 29.6586, 54.1546, 104.119, 205.168, 407.931" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.1654, 16.1038, 25.4371, 44.1433, 82.5442, 160.778, 318.508", \
            "11.2084, 16.0769, 25.4448, 44.1558, 82.5494, 160.777, 318.505", \
            "11.1646, 16.1155, 25.4446, 44.1431, 82.5446, 160.778, 318.509", \
            "11.2303, 16.0914, 25.4527, 44.1585, 82.5501, 160.777, 318.506", \
            "11.2021, 16.1188, 25.4694, 44.1714, 82.5669, 160.792, 318.515", \
            "11.2533, 16.1481, 25.475, 44.1678, 82.5688, 160.791, 318.518", \
            "11.3335, 16.2489, 25.535, 44.1923, 82.576, 160.797, 318.52" \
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
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "4.52637, 2.54883, -1.29639", \
            "8.27637, 5.41992, 1.49414", \
            "16.2616, 12.041, 6.15234" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "1.75781, -4.77905, -16.3348", \
            "7.1814, 0.395508, -12.9199", \
            "18.1512, 11.25, -2.99927" \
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
            "-2.98828, -1.32568, 2.0105", \
            "-5.78979, -3.75732, -0.615234", \
            "-11.8469, -9.14062, -4.86694" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "1.75781, 7.93945, 18.8599", \
            "-1.6626, 5.41992, 17.4902", \
            "-8.38257, -2.19727, 12.2534" \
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
            "28.19, 32.6348, 39.7411, 52.1986, 75.8327, 122.52, 215.656", \
            "29.6784, 34.1235, 41.2284, 53.6821, 77.3204, 124.006, 217.143", \
            "32.2124, 36.6577, 43.7641, 56.2259, 79.8622, 126.543, 219.68", \
            "35.8341, 40.2803, 47.3868, 59.8498, 83.4871, 130.169, 223.306", \
            "40.8391, 45.2864, 52.3927, 64.855, 88.4924, 135.179, 228.314", \
            "47.616, 52.0658, 59.1751, 71.6379, 95.2757, 141.963, 235.101", \
            "56.3955, 60.8484, 67.9603, 80.422, 104.06, 150.75, 243.889" \
          );
        }
        cell_fall (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "31.6584, 36.1318, 42.9323, 54.2294, 74.6752, 114.187, 192.694", \
            "33.1906, 37.6691, 44.4727, 55.7637, 76.2109, 115.722, 194.229", \
            "35.9392, 40.4133, 47.2163, 58.5161, 78.9592, 118.471, 196.98", \
            "39.937, 44.4142, 51.2192, 62.5222, 82.962, 122.474, 200.98", \
            "45.4525, 49.9293, 56.7392, 68.0507, 88.5025, 128.014, 206.519", \
            "52.9188, 57.3945, 64.2023, 75.5157, 95.9698, 135.485, 213.991", \
            "62.9169, 67.3929, 74.2036, 85.5092, 105.967, 145.483, 223.992" \
          );
        }
        rise_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.1323, 20.4315, 32.5112, 56.7477, 106.284, 206.884, 409.402", \
            "14.127, 20.4382, 32.5059, 56.7401, 106.282, 206.881, 409.402", \
            "14.1535, 20.4451, 32.5151, 56.7565, 106.295, 206.889, 409.406", \
            "14.1582, 20.45, 32.5185, 56.7601, 106.298, 206.892, 409.404", \
            "14.1682, 20.4552, 32.5218, 56.7611, 106.297, 206.895, 409.41", \
            "14.1788, 20.467, 32.5331, 56.7659, 106.296, 206.894, 409.409", \
            "14.172, 20.4857, 32.5426, 56.7658, 106.29, 206.886, 409.409" \
          );
        }
        fall_transition (delay_template_7x7_2) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.5176, 19.6188, 29.1417, 47.7733, 85.7439, 163.318, 320.474", \
            "14.5247, 19.6391, 29.1511, 47.7805, 85.7426, 163.317, 320.473", \
            "14.525, 19.6277, 29.1403, 47.7786, 85.7454, 163.318, 320.474", \
            "14.5265, 19.6429, 29.1535, 47.7942, 85.7458, 163.318, 320.473", \
            "14.5468, 19.6569, 29.1716, 47.8077, 85.7765, 163.337, 320.487", \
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
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "-0.0878906, -7.30591, -6.25671", \
            "4.57031, -3.09082, -3.86719", \
            "14.2932, 6.50391, -7.85522" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "5.25146, 3.22266, -1.37512", \
            "9.37134, 6.1377, 1.66992", \
            "18.1512, 13.3594, 6.46362" \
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
            "3.20801, 10.0452, 22.7179", \
            "0.358887, 8.03467, 21.4453", \
            "-5.7843, 1.66992, 17.5452" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "-3.7793, -2.2522, 1.61682", \
            "-6.96899, -4.78271, -1.14258", \
            "-13.9728, -10.9863, -5.80078" \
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
            "23.2925, 27.2638, 33.8269, 45.821, 69.2256, 115.822, 208.913", \
            "24.8759, 28.8473, 35.4123, 47.4074, 70.8104, 117.405, 210.497", \
            "27.8933, 31.8651, 38.4323, 50.4289, 73.8325, 120.428, 213.519", \
            "32.6104, 36.5794, 43.1476, 55.1498, 78.5533, 125.151, 218.243", \
            "39.1381, 43.1066, 49.6761, 61.6917, 85.1035, 131.701, 224.793", \
            "48.0477, 52.0159, 58.5883, 70.6052, 94.0219, 140.626, 233.721", \
            "60.114, 64.0963, 70.6824, 82.7061, 106.131, 152.738, 245.839" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "24.8049, 28.6777, 34.7502, 45.2987, 65.1999, 104.498, 182.931", \
            "26.3657, 30.2379, 36.3122, 46.8548, 66.7594, 106.059, 184.492", \
            "29.1761, 33.0492, 39.1217, 49.6704, 69.5732, 108.871, 187.305", \
            "33.3277, 37.2005, 43.2759, 53.8182, 73.7239, 113.022, 191.455", \
            "38.9287, 42.805, 48.8821, 59.4298, 79.3388, 118.637, 197.07", \
            "46.3975, 50.2741, 56.3532, 66.9078, 86.8177, 126.117, 204.551", \
            "56.1807, 60.0582, 66.1427, 76.6934, 96.6067, 135.909, 214.344" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.5287, 17.6299, 29.6653, 54.1446, 104.121, 205.168, 407.927", \
            "11.541, 17.622, 29.6635, 54.1466, 104.112, 205.162, 407.926", \
            "11.5325, 17.6306, 29.6687, 54.1514, 104.121, 205.166, 407.927", \
            "11.5709, 17.6437, 29.674, 54.1557, 104.122, 205.167, 407.926", \
            "11.5925, 17.6908, 29.7074, 54.1723, 104.14, 205.18, 407.933", \
            "11.6627, 17.7476, 29.7441, 54.1847, 104.144, 205.182, 407.937", \
            "11.8519, 17.9108, 29.853, 54.2421, 104.165, 205.187, 407.937" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.159, 16.0601, 25.4345, 44.1495, 82.5437, 160.772, 318.505", \
            "11.1017, 16.0915, 25.4303, 44.138, 82.5423, 160.776, 318.509", \
            "11.1624, 16.0622, 25.4367, 44.151, 82.547, 160.776, 318.507", \
            "11.1398, 16.089, 25.4372, 44.1463, 82.5418, 160.776, 318.508", \
            "11.1521, 16.0885, 25.4337, 44.1441, 82.5513, 160.782, 318.514", \
            "11.1572, 16.0924, 25.4445, 44.1618, 82.5499, 160.783, 318.512", \
            "11.0976, 16.0947, 25.4429, 44.1505, 82.5498, 160.779, 318.512" \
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
