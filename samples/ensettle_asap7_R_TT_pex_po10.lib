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
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : input;
      capacitance : 0.559599;
      related_power_pin : VDD;
      related_ground_pin : VSS;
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
