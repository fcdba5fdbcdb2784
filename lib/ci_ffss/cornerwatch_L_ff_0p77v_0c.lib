/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_L_ff_0p77v_0c) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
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
  default_max_transition : 320;
  nom_process : 1;
  nom_voltage : 0.77;
  nom_temperature : 0;
  operating_conditions (ff_0p77v_0c) {
    process : 1;
    voltage : 0.77;
    temperature : 0;
  }
  default_operating_conditions : ff_0p77v_0c;
  voltage_map (VDD, 0.77);
  voltage_map (VSS, 0);
  lu_table_template (delay_template_8x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_10x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 7.92, 11.52, 15.84, 23.04");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
  }
  lu_table_template (delay_template_10x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
    index_2 ("0.72, 1.44, 2.07, 2.88, 4.32, 5.76, 8.28, 11.52, 15.84, 23.04, 31.68, 46.08");
  }
  cell (BUFx2_ASAP7_75t_L) {
    area : 0.0729;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.59231;
      rise_capacitance : 0.59231;
      fall_capacitance : 0.592276;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 92.16;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.0904, 13.1761, 16.8001, 23.6275, 37.1577, 63.9242, 117.807", \
            "12.1955, 14.2464, 17.8164, 24.6579, 38.2231, 65.0594, 119.007", \
            "14.1018, 16.158, 19.704, 26.5829, 40.1934, 67.0563, 120.938", \
            "16.8005, 18.8701, 22.4546, 29.3434, 42.9517, 69.8315, 123.706", \
            "20.1765, 22.2653, 25.9569, 32.8949, 46.448, 73.284, 127.226", \
            "23.8692, 26.0893, 30.0116, 37.044, 50.5041, 77.3521, 131.466", \
            "25.7977, 28.1161, 32.2006, 39.3178, 52.7803, 79.7183, 133.98", \
            "27.5747, 29.9775, 34.2152, 41.4487, 54.9983, 82.0828, 136.496"\
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.3897, 13.4618, 16.8703, 23.0853, 35.2627, 59.3303, 108.094", \
            "12.6007, 14.6188, 17.9868, 24.2276, 36.4548, 60.6037, 109.422", \
            "14.9443, 16.9764, 20.3406, 26.6142, 38.8796, 63.0527, 111.744", \
            "18.6429, 20.7376, 24.1807, 30.4571, 42.701, 66.9336, 115.642", \
            "24.0365, 26.1943, 29.8194, 36.2165, 48.4667, 72.6945, 121.336", \
            "32.1211, 34.4832, 38.4, 44.9672, 57.1893, 81.3536, 129.782", \
            "37.9179, 40.4293, 44.5257, 51.199, 63.4606, 87.7329, 136.242", \
            "44.3954, 47.0354, 51.2879, 58.0998, 70.5271, 95.0948, 143.925"\
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.89935, 10.5698, 18.009, 33.1883, 64.0411, 126.021, 250.501", \
            "6.9197, 10.6064, 17.9721, 33.1531, 64.0327, 126.082, 250.392", \
            "7.17677, 10.857, 18.1244, 33.2538, 64.0386, 126.068, 250.275", \
            "7.79127, 11.4155, 18.5415, 33.5132, 64.1675, 126.138, 250.417", \
            "8.92614, 12.4246, 19.367, 34.052, 64.4552, 126.248, 250.676", \
            "10.9092, 14.274, 21.0432, 35.2678, 65.1406, 126.511, 250.879", \
            "12.4567, 15.7689, 22.4592, 36.4046, 65.9165, 126.949, 251.107", \
            "14.2704, 17.5376, 24.1544, 37.8581, 67.0407, 127.725, 251.593"\
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.44819, 9.63564, 15.8709, 28.5748, 54.5838, 107.017, 212.915", \
            "6.45699, 9.63263, 15.8105, 28.537, 54.5813, 107.068, 212.689", \
            "6.75389, 9.87795, 15.9737, 28.6533, 54.5854, 107.078, 212.527", \
            "7.52403, 10.5682, 16.5596, 29.0669, 54.785, 107.148, 212.62", \
            "8.85013, 11.7598, 17.5993, 29.8652, 55.2807, 107.308, 212.802", \
            "10.9504, 13.7385, 19.4243, 31.2651, 56.149, 107.713, 213.007", \
            "12.5297, 15.303, 20.9416, 32.5287, 57.0575, 108.258, 213.224", \
            "14.3851, 17.1687, 22.7866, 34.1816, 58.4044, 109.211, 213.736"\
          );
        }
      }
    }
  }
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.706353;
      rise_capacitance : 0.706344;
      fall_capacitance : 0.706353;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.44, 2.07, 2.88, 4.32, 5.76, 8.28, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "4.24051, 5.98359, 7.50921, 9.43309, 12.7884, 16.1148, 21.9379, 29.4458, 39.4423, 56.0239, 75.9113, 109.4", \
            "5.35221, 7.28385, 8.81971, 10.7131, 14.0286, 17.3426, 23.1606, 30.6635, 40.6674, 57.2955, 77.247, 110.811", \
            "6.94942, 9.3205, 11.0515, 13.0733, 16.4731, 19.8015, 25.6002, 33.0653, 43.0368, 59.6767, 79.7015, 113.35", \
            "9.29319, 12.3729, 14.6157, 17.1505, 21.1238, 24.7381, 30.7041, 38.1735, 48.1077, 64.7486, 84.8073, 118.333", \
            "11.1792, 14.7726, 17.427, 20.4472, 25.1123, 29.202, 35.6318, 43.3403, 53.372, 70.0143, 89.9692, 123.15", \
            "12.8207, 16.8292, 19.8032, 23.2151, 28.5036, 33.0876, 40.096, 48.2004, 58.4711, 75.2269, 95.1308, 128.04", \
            "15.3544, 19.9674, 23.3719, 27.2979, 33.4501, 38.7904, 46.8164, 55.7788, 66.7193, 84.0008, 104.095, 136.901", \
            "18.2371, 23.4831, 27.3158, 31.7296, 38.7035, 44.8116, 54.0027, 64.1348, 76.1776, 94.5573, 115.316, 148.553", \
            "21.6656, 27.5976, 31.9036, 36.8497, 44.6854, 51.6094, 62.134, 73.759, 87.3757, 107.536, 129.574, 163.969", \
            "26.66, 33.5627, 38.568, 44.3038, 53.3715, 61.4399, 73.8733, 87.7342, 103.851, 127.084, 151.596, 188.584"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.44, 2.07, 2.88, 4.32, 5.76, 8.28, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "3.9149, 5.48552, 6.85515, 8.58047, 11.5908, 14.5748, 19.8054, 26.5726, 35.6042, 50.5793, 68.501, 98.6265", \
            "4.77949, 6.58061, 7.98442, 9.69851, 12.6924, 15.6795, 20.9123, 27.6591, 36.6657, 51.6431, 69.6015, 99.7957", \
            "5.80588, 8.14556, 9.81019, 11.7151, 14.8659, 17.9061, 23.1409, 29.8388, 38.7858, 53.7528, 71.7918, 102.1", \
            "6.93652, 10.0464, 12.2826, 14.7912, 18.6774, 22.137, 27.6986, 34.5102, 43.4756, 58.4581, 76.5164, 106.635", \
            "7.62908, 11.2654, 13.9142, 16.9251, 21.5773, 25.611, 31.8066, 39.0201, 48.2021, 63.2555, 81.2058, 110.899", \
            "8.10049, 12.163, 15.1191, 18.5109, 23.802, 28.3773, 35.2626, 43.0085, 52.5669, 67.8646, 85.8212, 115.241", \
            "8.55582, 13.2529, 16.6407, 20.5323, 26.6757, 32.0287, 40.0259, 48.7966, 59.2514, 75.3688, 93.7324, 123.226", \
            "8.67661, 14.0452, 17.913, 22.3185, 29.2834, 35.3999, 44.5945, 54.6483, 66.4187, 84.0006, 103.393, 133.733", \
            "8.43759, 14.5105, 18.9458, 23.9565, 31.8104, 38.726, 49.231, 60.8186, 74.3214, 94.0592, 115.196, 147.323", \
            "7.84286, 14.8116, 20.0213, 25.8855, 34.9659, 42.9566, 55.2456, 69.0024, 85.0869, 108.286, 132.496, 168.145"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.44, 2.07, 2.88, 4.32, 5.76, 8.28, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "5.69213, 9.30132, 12.5964, 16.8739, 24.5214, 32.1853, 45.6077, 62.8758, 85.8989, 124.219, 170.096, 246.369", \
            "6.72777, 10.1435, 13.241, 17.3088, 24.6987, 32.2093, 45.504, 62.7297, 85.7689, 124.136, 170.036, 246.396", \
            "8.8733, 12.2847, 15.1893, 18.9884, 25.9725, 33.1759, 46.0936, 63.0121, 85.8099, 123.99, 169.881, 246.668", \
            "12.4328, 16.4625, 19.5175, 23.2574, 29.8674, 36.6185, 48.8039, 64.9472, 86.9504, 124.286, 169.796, 246.98", \
            "15.3925, 20.0844, 23.4715, 27.408, 34.0646, 40.6937, 52.5177, 68.1191, 89.4316, 125.866, 170.73, 247.535", \
            "18.0718, 23.3088, 27.0298, 31.229, 38.1276, 44.8401, 56.5933, 71.9082, 92.7299, 128.376, 172.501, 248.481", \
            "22.4219, 28.3747, 32.6225, 37.3101, 44.8062, 51.8842, 63.8839, 79.0848, 99.4212, 134.031, 176.948, 251.185", \
            "27.7025, 34.276, 39.098, 44.393, 52.7306, 60.4095, 73.012, 88.4493, 108.62, 142.468, 184.224, 256.429", \
            "34.5273, 41.6447, 47.1078, 53.1545, 62.5688, 71.0457, 84.5607, 100.582, 120.956, 154.458, 195.311, 265.53", \
            "45.7909, 53.5734, 59.9205, 67.0686, 78.0588, 87.7001, 102.623, 119.725, 140.801, 174.507, 214.8, 283.103"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.44, 2.07, 2.88, 4.32, 5.76, 8.28, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "4.86694, 7.89266, 10.6375, 14.2006, 20.5934, 27.0239, 38.3144, 52.8547, 72.2347, 104.47, 143.07, 207.356", \
            "5.98639, 8.89149, 11.467, 14.8174, 20.9196, 27.1692, 38.3016, 52.767, 72.1202, 104.358, 142.996, 207.519", \
            "8.08695, 11.1217, 13.6091, 16.753, 22.4628, 28.3823, 39.0907, 53.1967, 72.2504, 104.233, 142.812, 207.685", \
            "11.4849, 15.1171, 17.8742, 21.1288, 26.6717, 32.2368, 42.2583, 55.5756, 73.8081, 104.903, 142.987, 207.848", \
            "14.5067, 18.6587, 21.7312, 25.2587, 31.0352, 36.618, 46.399, 59.2222, 76.7873, 106.985, 144.339, 208.468", \
            "17.3378, 21.9209, 25.2685, 29.0611, 35.1791, 40.953, 50.7848, 63.3944, 80.5193, 109.974, 146.573, 209.684", \
            "21.9938, 27.2088, 30.9789, 35.184, 41.9097, 48.1285, 58.3439, 70.9695, 87.7418, 116.327, 151.816, 213.131", \
            "27.6216, 33.4738, 37.7257, 42.4091, 49.8507, 56.6439, 67.5169, 80.5182, 97.3338, 125.454, 160.013, 219.47", \
            "34.782, 41.2536, 46.0797, 51.3769, 59.6917, 67.1776, 78.9483, 92.6806, 109.979, 138.168, 172.164, 230.003", \
            "46.3774, 53.626, 59.2863, 65.5439, 75.1786, 83.6747, 96.8213, 111.841, 130.237, 159.22, 193.182, 249.787"\
          );
        }
      }
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
    area : 0.05832;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.566249;
      rise_capacitance : 0.566249;
      fall_capacitance : 0.557552;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.591925;
      rise_capacitance : 0.5919;
      fall_capacitance : 0.591925;
    }
    pin (Y) {
      direction : output;
      function : "!(A * B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 23.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "5.02003, 6.33759, 8.96231, 13.9635, 18.9437, 23.9463, 31.4582, 43.9366, 58.869, 83.8972", \
            "6.22946, 7.57785, 10.1416, 15.1163, 20.1117, 25.1291, 32.6638, 45.202, 60.2522, 85.5665", \
            "8.14544, 9.76211, 12.5456, 17.6777, 22.6886, 27.6643, 35.1113, 47.5356, 62.5348, 87.893", \
            "11.0813, 13.1937, 16.718, 22.655, 27.9058, 32.8817, 40.2085, 52.4553, 67.3592, 92.6374", \
            "13.5148, 15.9446, 20.0601, 26.894, 32.6304, 37.8382, 45.3083, 57.635, 72.5737, 97.7918", \
            "15.7051, 18.3761, 22.9378, 30.5305, 36.8052, 42.3695, 50.1688, 62.7821, 77.8704, 103.1", \
            "19.2026, 22.2278, 27.3907, 35.9979, 43.1461, 49.416, 57.9863, 71.377, 86.9387, 112.426", \
            "23.3294, 26.7467, 32.5215, 42.1195, 50.2207, 57.3476, 66.9539, 81.5161, 97.9129, 124.114", \
            "29.2775, 33.2097, 39.7836, 50.6806, 60.0285, 68.3023, 79.3672, 95.7314, 113.593, 141.351", \
            "36.3824, 40.889, 48.4036, 60.8624, 71.6146, 81.1522, 93.8505, 112.351, 132.109, 162.098"\
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "4.40306, 5.73678, 8.316, 13.3089, 18.3339, 23.3777, 30.9189, 43.3932, 58.3138, 83.4196", \
            "4.77543, 6.28316, 8.91307, 13.8766, 18.8829, 23.9193, 31.4665, 43.9886, 59.0152, 84.38", \
            "5.22635, 6.95692, 9.81829, 15.0235, 20.1171, 25.1694, 32.6931, 45.1649, 60.1672, 85.543", \
            "5.5428, 7.69466, 11.1482, 17.0453, 22.4389, 27.6067, 35.1665, 47.597, 62.5162, 87.6665", \
            "5.50493, 8.05428, 12.0509, 18.6312, 24.4193, 29.8207, 37.5735, 50.1302, 65.0516, 90.0062", \
            "5.3, 8.19076, 12.6541, 19.8606, 26.0701, 31.7649, 39.8085, 52.6212, 67.6471, 92.5311", \
            "4.64825, 8.01328, 13.1669, 21.354, 28.2942, 34.5522, 43.2158, 56.6711, 72.089, 97.1667", \
            "3.38453, 7.20812, 13.1105, 22.4092, 30.228, 37.2071, 46.7223, 61.1626, 77.3175, 103.057", \
            "0.925676, 5.29557, 12.1914, 22.9768, 31.9818, 39.9651, 50.7192, 66.7054, 84.1625, 111.324", \
            "-2.33811, 2.59744, 10.5624, 22.903, 33.1149, 42.129, 54.1976, 71.9317, 90.9916, 120.092"\
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "6.65243, 9.45866, 15.0631, 26.431, 37.8906, 49.3534, 66.5276, 95.1259, 129.46, 186.775", \
            "7.49783, 10.1706, 15.482, 26.5744, 37.9497, 49.3895, 66.5754, 95.2534, 129.751, 187.507", \
            "9.71223, 12.2792, 17.2106, 27.6813, 38.6516, 49.8093, 66.7011, 95.0845, 129.422, 187.223", \
            "13.4074, 16.3442, 21.4674, 31.4313, 41.765, 52.3823, 68.6468, 96.3223, 130.139, 187.464", \
            "16.6329, 19.9721, 25.6123, 35.6701, 45.7107, 55.9747, 71.7363, 98.7016, 131.827, 188.185", \
            "19.6284, 23.2866, 29.4372, 39.8504, 49.846, 59.9354, 75.3586, 101.717, 134.125, 189.339", \
            "24.5148, 28.5966, 35.5043, 46.7897, 57.0813, 67.1862, 82.365, 107.988, 139.315, 192.624", \
            "30.4159, 34.9143, 42.5981, 55.1246, 66.1524, 76.6273, 91.9207, 117.101, 147.457, 198.844", \
            "39.196, 44.227, 52.9061, 67.2841, 79.6759, 91.0234, 106.937, 132.094, 161.663, 211.167", \
            "50.1786, 55.8053, 65.6364, 82.1612, 96.2229, 108.726, 125.63, 151.288, 180.616, 229.004"\
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "5.7715, 8.56645, 14.1234, 25.3003, 36.5896, 47.8976, 64.8342, 92.9983, 126.787, 183.318", \
            "6.60322, 9.20104, 14.4938, 25.5095, 36.7408, 48.0161, 64.931, 93.1, 126.921, 183.555", \
            "8.25974, 10.7804, 15.794, 26.3895, 37.3261, 48.3851, 65.0817, 93.0603, 126.798, 183.48", \
            "11.3439, 14.057, 19.1, 29.2699, 39.71, 50.3275, 66.5172, 93.9791, 127.414, 183.958", \
            "14.364, 17.2515, 22.4658, 32.595, 42.7967, 53.111, 68.8661, 95.7636, 128.751, 184.827", \
            "17.2899, 20.3386, 25.7314, 35.9172, 46.0157, 56.1582, 71.6149, 98.0323, 130.539, 185.966", \
            "22.137, 25.464, 31.1985, 41.5783, 51.6699, 61.7195, 76.9095, 102.716, 134.437, 188.616", \
            "27.9768, 31.6195, 37.8259, 48.6693, 58.977, 69.1021, 84.2014, 109.521, 140.437, 193.184", \
            "36.6166, 40.6215, 47.5647, 59.4717, 70.4, 80.8405, 96.0476, 121.006, 151.116, 202.302", \
            "47.5284, 51.8512, 59.7135, 73.1585, 85.0371, 96.0016, 111.53, 136.427, 166.076, 216.206"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "4.47295, 5.84527, 8.46645, 11.0295, 13.5669, 17.9683, 23.593, 31.0674, 43.5104, 58.4981, 83.7867", \
            "5.49362, 6.95488, 9.65105, 12.2302, 14.7615, 19.1474, 24.771, 32.2705, 44.7783, 59.8414, 85.2023", \
            "7.10879, 8.92697, 12.0135, 14.7168, 17.2704, 21.6486, 27.2748, 34.8042, 47.3797, 62.5023, 87.8358", \
            "9.4695, 11.8415, 15.7452, 18.9896, 21.8905, 26.5957, 32.3689, 39.9016, 52.3568, 67.3108, 92.2913", \
            "11.4176, 14.1627, 18.7024, 22.5079, 25.856, 31.0868, 37.2113, 44.9277, 57.4099, 72.2511, 96.9334", \
            "13.1406, 16.1946, 21.2478, 25.5332, 29.2977, 35.0803, 41.6579, 49.7176, 62.4484, 77.3522, 101.932", \
            "16.1752, 19.7627, 25.6402, 30.6801, 35.1311, 41.9177, 49.4712, 58.4448, 72.0892, 87.5383, 112.448", \
            "18.87, 22.9215, 29.4772, 35.1071, 40.1025, 47.7406, 56.2239, 66.1877, 80.9919, 97.3076, 123.012", \
            "23.6402, 28.4755, 36.1761, 42.7717, 48.654, 57.7184, 67.842, 79.6812, 96.9112, 115.271, 143.136", \
            "27.8396, 33.3385, 42.0451, 49.4853, 56.1382, 66.4439, 78.007, 91.5266, 111.031, 131.438, 161.638"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "4.3941, 5.72814, 8.29335, 10.8284, 13.3519, 17.7431, 23.3657, 30.8436, 43.2925, 58.2766, 83.5251", \
            "5.13126, 6.64371, 9.33577, 11.8839, 14.3901, 18.7561, 24.3838, 31.8993, 44.4178, 59.4729, 84.7979", \
            "6.08447, 8.04083, 11.2769, 14.0319, 16.5943, 20.9641, 26.579, 34.093, 46.6357, 61.7246, 87.0253", \
            "7.08928, 9.66148, 13.876, 17.3083, 20.3294, 25.1658, 31.0179, 38.5672, 50.9788, 65.8823, 90.8248", \
            "7.67581, 10.6652, 15.5577, 19.5973, 23.1297, 28.6179, 34.9603, 42.8187, 55.3678, 70.2192, 94.9008", \
            "8.05057, 11.3787, 16.7844, 21.3245, 25.3123, 31.4452, 38.3658, 46.7039, 59.6462, 74.6493, 99.298", \
            "8.36445, 12.2679, 18.4705, 23.7978, 28.5283, 35.7917, 43.8703, 53.3507, 67.4954, 83.2631, 108.471", \
            "8.27262, 12.6868, 19.5536, 25.4999, 30.8137, 39.0042, 48.1224, 58.7546, 74.3146, 91.1945, 117.501", \
            "7.47386, 12.7857, 20.8265, 27.7554, 33.9723, 43.6197, 54.4481, 67.1187, 85.4712, 104.845, 133.953", \
            "6.44898, 12.4965, 21.5688, 29.2884, 36.212, 47.0037, 59.2032, 73.5633, 94.3732, 116.121, 148.13"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "5.3102, 8.14331, 13.8176, 19.5166, 25.2407, 35.2682, 48.1319, 65.2435, 93.7783, 128.146, 185.691", \
            "6.31719, 8.8829, 14.1788, 19.6891, 25.3025, 35.2349, 48.0803, 65.2558, 93.9351, 128.412, 186.065", \
            "8.54001, 11.0118, 15.8697, 21.0631, 26.4338, 36.0469, 48.6151, 65.5773, 94.1369, 128.655, 186.511", \
            "11.9064, 15.0739, 20.218, 25.1734, 30.2005, 39.2011, 51.0658, 67.2711, 94.9719, 128.928, 186.403", \
            "14.7153, 18.5107, 24.3415, 29.499, 34.5167, 43.2829, 54.7017, 70.2869, 97.0899, 130.218, 186.688", \
            "17.4117, 21.6426, 28.0887, 33.5827, 38.7583, 47.5482, 58.7684, 73.9577, 100.07, 132.449, 187.83", \
            "22.6841, 27.4502, 34.7605, 40.9457, 46.597, 55.807, 67.1023, 82.0211, 107.371, 138.708, 192.274", \
            "27.7607, 32.8713, 40.7618, 47.5777, 53.7588, 63.6004, 75.3051, 90.3658, 115.489, 146.243, 198.514", \
            "37.2575, 42.9416, 51.8362, 59.8101, 67.0435, 78.3006, 91.1579, 106.987, 132.366, 162.649, 213.319", \
            "46.1006, 52.372, 62.3918, 71.4629, 79.6713, 92.2793, 106.318, 123.062, 149.024, 179.249, 229.033"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "5.81463, 8.59553, 14.12, 19.7033, 25.3361, 35.2301, 47.9337, 64.8171, 92.9184, 126.723, 183.388", \
            "7.03397, 9.51589, 14.6706, 20.0292, 25.5055, 35.2429, 47.8895, 64.8239, 93.0867, 127.042, 183.871", \
            "9.39213, 11.8014, 16.6808, 21.754, 26.9609, 36.3, 48.5685, 65.1813, 93.2124, 127.153, 184.164", \
            "12.3965, 15.5494, 21.0283, 26.1242, 31.175, 40.0848, 51.7054, 67.4844, 94.4174, 127.511, 183.742", \
            "15.0981, 18.7775, 24.9238, 30.3817, 35.6097, 44.537, 55.8846, 71.1274, 97.148, 129.299, 184.259", \
            "17.863, 21.8792, 28.483, 34.3082, 39.7973, 48.9353, 60.2572, 75.2518, 100.713, 132.152, 185.948", \
            "23.3911, 27.8603, 35.0299, 41.4296, 47.403, 57.0935, 68.7175, 83.7351, 108.809, 139.472, 191.637", \
            "28.697, 33.5349, 41.1479, 48.0157, 54.4031, 64.648, 76.7417, 92.0914, 117.278, 147.682, 198.94", \
            "38.527, 44.0842, 52.6859, 60.453, 67.6091, 78.9281, 92.0343, 108.272, 134.181, 164.726, 215.282", \
            "47.6426, 53.9191, 63.6771, 72.3574, 80.2561, 92.599, 106.68, 123.819, 150.601, 181.584, 232.063"\
          );
        }
      }
    }
  }
}
