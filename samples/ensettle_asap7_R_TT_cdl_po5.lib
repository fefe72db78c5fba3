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
  ensettle_netlist_kind : "cdl";
  ensettle_corner : "TT";
  ensettle_pushout : "po5";
  ensettle_pushout_pct : 5;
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
      capacitance : 0.217209;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : input;
      capacitance : 0.315519;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "4.6582, 2.54883, -1.45386", \
            "8.44482, 5.36865, 1.31836", \
            "16.6553, 11.9531, 5.90332" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "3.27393, 3.81226, 5.71106", \
            "8.19214, 5.83008, 8.96484", \
            "18.7811, 12.5684, 14.4946" \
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
            "-2.92236, -1.24146, 1.93176", \
            "-5.62134, -3.70605, -0.615234", \
            "-11.4532, -8.96484, -4.80469" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("10, 40, 160");
          values ( \
            "1.95557, 8.02368, 18.9386", \
            "-1.15723, 5.88135, 17.666", \
            "-7.51648, -1.40625, 13.0005" \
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
