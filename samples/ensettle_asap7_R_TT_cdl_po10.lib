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
  define (ensettle_cells_left_out, library, string);
  ensettle_netlist_kind : "cdl";
  ensettle_corner : "TT";
  ensettle_pushout : "po10";
  ensettle_pushout_pct : 10;
  ensettle_cells_left_out : "DFFHQNx1_ASAP7_75t_R: the cell left out: clock-to-Q cell_rise+cell_fall median against the kit's shipped tables: median 36.0 % (limit 25 %); DFFHQNx2_ASAP7_75t_R: the cell left out: clock-to-Q cell_rise+cell_fall median against the kit's shipped tables: median 35.7 % (limit 25 %); DFFLQNx1_ASAP7_75t_R: the cell left out: clock-to-Q cell_rise+cell_fall median against the kit's shipped tables: median 38.7 % (limit 25 %)";
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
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
