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
            "4.11042, 3.53188, 2.70334, 1.54479, -0.108749, -2.31917, -5.10386", \
            "5.07589, 4.40735, 3.64365, 2.39511, 0.741566, -1.51385, -4.23605", \
            "6.73556, 5.85702, 4.86833, 3.61978, 2.01124, -0.169178, -2.96637", \
            "9.18808, 8.04428, 6.73331, 5.26991, 3.45627, 1.34099, -1.30621", \
            "12.721, 11.3877, 9.65846, 7.69947, 5.51414, 3.05039, 0.403196", \
            "17.4638, 15.9585, 13.9888, 11.6671, 8.90688, 5.7966, 2.61902", \
            "23.9698, 22.3022, 20.1226, 17.4858, 14.4712, 10.9793, 7.22933" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.96206, 0.506969, -2.16705, -5.96441, -10.9355, -17.2429, -4.19527", \
            "3.0981, 1.61675, -1.00211, -4.86286, -10.0048, -16.4283, -3.10447", \
            "5.30397, 3.76231, 1.12613, -2.87168, -8.31366, -15.1872, -1.48105", \
            "8.59831, 6.99836, 4.31149, 0.290466, -5.57858, -13.0643, -0.0434894", \
            "13.2339, 11.5734, 8.84677, 4.75894, -1.17317, -9.1791, 1.80954", \
            "19.5266, 17.8851, 15.118, 11.0547, 5.11765, -3.09397, 3.2653", \
            "28.213, 26.5475, 23.7898, 19.7105, 13.7128, 5.29121, -5.4978" \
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
            "-2.76156, -2.26156, -1.60104, -0.550525, 0.882494, 2.74582, 5.01257", \
            "-3.60228, -3.10228, -2.34104, -1.38053, 0.0524936, 1.91582, 4.26257", \
            "-4.87158, -4.23512, -3.47388, -2.51336, -1.18534, 0.677989, 2.94974", \
            "-6.77275, -5.97772, -5.0226, -3.86539, -2.4339, -0.720564, 1.47618", \
            "-9.48393, -8.53808, -7.37297, -5.94575, -4.22176, -2.28905, -0.174569", \
            "-13.0812, -12.0898, -10.8438, -9.28656, -7.33913, -4.89687, -2.33239", \
            "-17.89, -16.8906, -15.6741, -14.0664, -12.1829, -9.74067, -6.87619" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.06656, 2.56656, 4.97656, 8.50031, 13.1259, 19.2878, 27.2229", \
            "0.0579686, 1.59511, 4.15779, 7.71466, 12.505, 18.6668, 26.6604", \
            "-1.39799, 0.170835, 2.869, 6.72586, 11.6525, 18.0158, 26.0994", \
            "-3.56375, -2.07162, 0.651837, 4.87699, 10.3436, 17.0669, 25.4505", \
            "-6.52306, -5.05369, -2.63024, 1.6445, 7.60024, 15.0573, 24.1459", \
            "-10.6315, -9.17459, -6.99188, -3.25251, 2.81692, 11.0372, 21.0934", \
            "-16.3126, -15.0054, -12.9159, -9.56952, -4.08951, 4.24788, 15.4449" \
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
            "4.23433, 3.64835, 2.90237, 1.70639, 0.0491625, -2.21346, -4.93012", \
            "5.23185, 4.55587, 3.71989, 2.59292, 0.935694, -1.32692, -4.10609", \
            "6.91043, 6.02446, 5.02895, 3.79698, 2.18475, -0.0028697, -2.78203", \
            "9.4062, 8.22383, 6.89468, 5.44028, 3.67805, 1.49043, -1.13873", \
            "12.9497, 11.6213, 9.90645, 7.98317, 5.74174, 3.28456, 0.655402", \
            "17.7764, 16.2992, 14.3742, 12.0851, 9.2994, 6.1166, 2.84244", \
            "24.3711, 22.7759, 20.6409, 18.0367, 15.0051, 11.4534, 7.55673" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "2.12548, 0.637357, -2.05187, -5.86461, -10.8667, -17.1168, -5.56263", \
            "3.24783, 1.75752, -0.871767, -4.75851, -9.93462, -16.2889, -4.46426", \
            "5.49897, 3.89996, 1.26398, -2.74704, -8.22315, -15.1174, -2.87386", \
            "8.77022, 7.1632, 4.44237, 0.423957, -5.42538, -12.9351, -1.55886", \
            "13.4278, 11.7646, 9.0291, 4.91498, -1.02142, -9.04885, 0.087975", \
            "19.7524, 18.1131, 15.3425, 11.2629, 5.30803, -2.9331, 0.07383", \
            "28.4345, 26.8022, 24.0629, 19.9797, 13.9611, 5.51002, -5.42616" \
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
            "-2.71111, -2.12111, -1.44111, -0.506108, 0.901392, 2.75186, 5.10067", \
            "-3.49652, -2.99652, -2.31652, -1.26438, 0.0531216, 2.01217, 4.27098", \
            "-4.71875, -4.12875, -3.35875, -2.41941, -1.10191, 0.707144, 3.04095", \
            "-6.6284, -5.8284, -4.89338, -3.76694, -2.36759, -0.655493, 1.48332", \
            "-9.26873, -8.33952, -7.1945, -5.80638, -4.12983, -2.20985, -0.0710377", \
            "-12.7876, -11.7971, -10.6669, -9.07727, -7.19093, -4.83071, -2.24191", \
            "-17.4989, -16.511, -15.352, -13.9157, -12.0294, -9.57918, -6.7929" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.22625, 2.72625, 5.13625, 8.66, 13.3237, 19.4837, 27.417", \
            "0.250766, 1.79312, 4.36397, 7.89279, 12.6541, 18.8762, 26.8545", \
            "-1.18063, 0.51348, 3.15472, 6.98354, 11.9927, 18.2148, 26.2909", \
            "-3.18901, -1.66461, 1.12814, 5.41945, 10.8006, 17.4488, 25.7274", \
            "-6.00739, -4.52645, -1.9437, 2.44505, 8.4975, 15.8336, 24.7033", \
            "-9.90807, -8.38953, -6.18156, -2.22145, 4.03988, 12.2014, 22.0878", \
            "-15.2495, -13.8306, -11.7245, -8.22463, -2.5299, 6.1079, 17.1601" \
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
            "0.488198, -1.04288, -3.93085, -8.1851, -13.7095, -7.25311, -7.84603", \
            "1.46134, -0.113639, -3.03545, -7.30192, -12.9197, -6.25328, -6.88567", \
            "3.3508, 1.74627, -1.25039, -5.72686, -11.6596, -4.92946, -5.41932", \
            "6.25439, 4.597, 1.60813, -3.10459, -9.33388, -3.86142, -3.87707", \
            "10.4796, 8.73127, 5.66961, 1.00938, -5.42991, -2.4292, -1.72734", \
            "15.9733, 14.2724, 11.1767, 6.54576, 0.016465, -7.85669, 0.217563", \
            "23.1443, 21.3944, 18.3194, 13.5832, 6.86599, -2.00994, -2.8827" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "4.80469, 4.30469, 3.55469, 2.33845, 0.422851, -2.41065, -6.44891", \
            "5.82891, 5.23094, 4.48094, 3.2647, 1.4541, -1.3794, -5.41766", \
            "7.8467, 6.94873, 5.83873, 4.53249, 2.76689, 0.0833859, -3.95487", \
            "10.459, 9.36181, 7.86535, 6.16911, 4.20852, 1.69376, -2.1195", \
            "14.2596, 12.9524, 11.0378, 8.80433, 6.17973, 3.16697, -0.552913", \
            "19.687, 18.163, 16.0327, 13.37, 10.2698, 6.45834, 1.79345", \
            "27.7576, 26.0721, 23.6417, 20.6635, 17.3022, 13.2948, 8.25493" \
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
            "2.41211, 4.00211, 6.68211, 10.6784, 16.0105, 23.1859, 32.7217", \
            "1.64061, 3.22155, 6.0588, 10.0758, 15.5179, 22.6933, 32.3196", \
            "0.637039, 2.21223, 5.17091, 9.32031, 14.8697, 22.1524, 31.8687", \
            "-1.29388, 0.420143, 3.50805, 8.06466, 13.9455, 21.4492, 31.3728", \
            "-3.99296, -2.41871, 0.737986, 5.59459, 12.0646, 20.1996, 30.6867", \
            "-7.31915, -5.78286, -3.01789, 1.63756, 8.60141, 17.5619, 28.8942", \
            "-11.4334, -9.94046, -7.36224, -3.30246, 3.28499, 12.9485, 25.6508" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-3.33008, -2.93551, -2.37505, -1.41854, 0.22203, 2.63218, 6.19669", \
            "-4.24168, -3.81307, -3.158, -2.29149, -0.712232, 1.60792, 5.23493", \
            "-5.74598, -5.11931, -4.37424, -3.41774, -2.04847, 0.271674, 3.74869", \
            "-7.86846, -6.97158, -5.95709, -4.7642, -3.28693, -1.13683, 2.04018", \
            "-10.6985, -9.74465, -8.43016, -6.92228, -5.0175, -2.54678, 0.675231", \
            "-15.0617, -13.9574, -12.6468, -11.0032, -8.81228, -5.75997, -1.82965", \
            "-21.4102, -20.3357, -19.0111, -17.4299, -15.239, -12.244, -8.11865" \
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
