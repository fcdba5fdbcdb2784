/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_L_tt_0p45v_m40c) {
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
  nom_voltage : 0.45;
  nom_temperature : -40;
  operating_conditions (tt_0p45v_m40c) {
    process : 1;
    voltage : 0.45;
    temperature : -40;
  }
  default_operating_conditions : tt_0p45v_m40c;
  voltage_map (VDD, 0.45);
  voltage_map (VSS, 0);
  lu_table_template (delay_template_8x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_9x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 5.76, 8.28, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("0.72, 1.035, 1.44, 1.98, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04, 31.68, 46.08");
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
      capacitance : 0.502601;
      rise_capacitance : 0.502601;
      fall_capacitance : 0.502599;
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
            "28.1019, 33.7729, 44.3981, 64.8721, 105.655, 186.8, 348.325", \
            "29.9524, 35.5446, 46.118, 66.6626, 107.52, 188.493, 349.354", \
            "33.9268, 39.4353, 50.0367, 70.6855, 111.582, 192.589, 354.17", \
            "41.8878, 47.3113, 57.8611, 78.5607, 119.386, 200.35, 362.499", \
            "56.7718, 62.3032, 72.8815, 93.5468, 134.189, 214.854, 376.639", \
            "82.1184, 87.9565, 98.6894, 119.244, 159.794, 240.453, 401.894", \
            "100.891, 106.96, 117.752, 138.192, 178.742, 259.608, 421.231", \
            "121.867, 128.23, 139.025, 159.302, 199.872, 281.136, 443.375"\
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "32.0106, 36.5864, 44.6627, 59.4746, 88.5554, 146.044, 260.981", \
            "33.9857, 38.4726, 46.4934, 61.4011, 90.5278, 148.001, 263.039", \
            "38.0504, 42.4831, 50.4867, 65.4373, 94.5132, 151.93, 267.504", \
            "46.2808, 50.6794, 58.5983, 73.4961, 102.526, 159.94, 275.688", \
            "62.5256, 67.0077, 75.0021, 89.9567, 118.984, 176.509, 292.142", \
            "92.1851, 96.9643, 105.18, 120.222, 149.198, 206.975, 322.54", \
            "114.587, 119.773, 128.197, 143.223, 172.194, 230.071, 345.581", \
            "139.637, 145.424, 154.117, 169.101, 198.044, 256.068, 371.749"\
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "16.9055, 27.0945, 47.3733, 88.3335, 171.158, 337.048, 665.514", \
            "17.0324, 26.9903, 47.1607, 88.2041, 170.981, 336.413, 663.814", \
            "17.0991, 26.9928, 47.2256, 88.404, 170.892, 336.192, 664.953", \
            "17.0655, 27.0298, 47.2379, 88.4709, 170.62, 335.837, 666.137", \
            "17.3395, 27.3582, 47.4001, 88.4233, 170.306, 335.081, 665.359", \
            "19.1384, 28.8733, 48.4916, 88.9283, 170.456, 334.717, 664.222", \
            "21.1099, 30.495, 49.7188, 89.7208, 170.97, 335.066, 664.475", \
            "23.5864, 32.5857, 51.3752, 90.941, 171.897, 335.957, 665.72"\
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.9776, 21.793, 35.3932, 62.5628, 118.06, 230.179, 452.797", \
            "15.0083, 21.6966, 35.2173, 62.5715, 118.06, 229.806, 451.958", \
            "15.0714, 21.7444, 35.2286, 62.7477, 118.061, 229.515, 452.379", \
            "15.1037, 21.7427, 35.2571, 62.8221, 117.916, 229.242, 452.717", \
            "15.2656, 21.8154, 35.2973, 62.7122, 117.774, 229.171, 453.177", \
            "17.2467, 23.6296, 36.6556, 63.3802, 118.05, 229.087, 452.91", \
            "19.6699, 25.8499, 38.4275, 64.6542, 118.903, 229.472, 452.817", \
            "22.6842, 28.6803, 40.8163, 66.5881, 120.405, 230.531, 453.446"\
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
      capacitance : 0.57181;
      rise_capacitance : 0.57181;
      fall_capacitance : 0.571356;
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
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.035, 1.44, 1.98, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04, 31.68, 46.08");
          values ( \
            "11.0825, 13.4498, 16.416, 20.3041, 26.7337, 34.4473, 47.3392, 62.843, 88.6804, 170.886, 232.237, 334.45", \
            "12.9721, 15.3094, 18.2793, 22.1765, 28.5787, 36.1938, 48.8487, 64.0358, 89.3526, 170.27, 230.817, 331.919", \
            "17.0019, 19.3167, 22.2891, 26.2034, 32.6373, 40.278, 52.9599, 68.1677, 93.4945, 174.462, 235.074, 336.282", \
            "24.9696, 27.4257, 30.4778, 34.3902, 40.736, 48.3117, 61.0607, 76.4936, 102.196, 183.853, 245.012, 347.241", \
            "32.3884, 35.2442, 38.5884, 42.6688, 49.0328, 56.53, 69.1707, 84.536, 110.16, 191.784, 253.216, 356.106", \
            "39.1725, 42.5573, 46.3388, 50.7635, 57.3643, 64.8929, 77.4023, 92.5764, 117.972, 199.294, 260.787, 364.004", \
            "49.7976, 54.1898, 58.8781, 64.1398, 71.5593, 79.4665, 91.9682, 106.915, 132.039, 212.753, 274.043, 377.291", \
            "61.8649, 67.5366, 73.423, 79.894, 88.7609, 97.6518, 110.711, 125.785, 150.942, 231.087, 291.927, 394.812", \
            "78.2583, 85.7954, 93.4456, 101.769, 113.149, 124.168, 139.02, 155, 180.795, 260.776, 321.038, 423.37", \
            "96.219, 105.907, 115.64, 126.193, 140.682, 154.602, 172.498, 190.403, 217.661, 298.615, 358.777, 460.956"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.035, 1.44, 1.98, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04, 31.68, 46.08");
          values ( \
            "8.52314, 10.1245, 12.1936, 14.9328, 19.4846, 24.9722, 34.169, 45.208, 63.496, 121.352, 164.692, 237.508", \
            "10.4175, 12.0003, 14.0793, 16.832, 21.3565, 26.7546, 35.7788, 46.6421, 64.706, 122.132, 165.168, 237.502", \
            "14.2238, 15.812, 17.9092, 20.6968, 25.2704, 30.6951, 39.7047, 50.4974, 68.4352, 125.899, 169.181, 241.879", \
            "21.3792, 23.3027, 25.6174, 28.5058, 33.102, 38.5249, 47.5579, 58.4125, 76.477, 134.309, 177.904, 250.999", \
            "27.7055, 30.1958, 32.9793, 36.2027, 41.0108, 46.4961, 55.5023, 66.301, 84.3297, 142.236, 185.909, 258.995", \
            "33.3033, 36.3883, 39.7222, 43.4254, 48.6781, 54.3994, 63.4833, 74.2206, 92.1346, 149.931, 193.611, 266.627", \
            "41.9472, 45.9819, 50.2333, 54.8426, 61.1604, 67.6632, 77.3372, 88.2368, 106.043, 163.458, 207.007, 279.803", \
            "51.7617, 56.8943, 62.2016, 67.9113, 75.6865, 83.5308, 94.646, 106.321, 124.362, 181.315, 224.584, 297.065", \
            "65.0623, 71.8032, 78.6404, 85.926, 95.8341, 105.883, 119.809, 133.395, 152.607, 209.586, 252.504, 324.716", \
            "79.3309, 87.9848, 96.6774, 105.885, 118.367, 131.054, 148.487, 164.844, 186.442, 245.079, 288.127, 360.568"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.035, 1.44, 1.98, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04, 31.68, 46.08");
          values ( \
            "14.2207, 18.9638, 24.8702, 32.6141, 45.4233, 60.7879, 86.526, 117.646, 169.896, 338.123, 464.056, 671.939", \
            "13.8157, 18.5469, 24.4887, 32.3027, 45.2073, 60.6057, 86.2122, 116.959, 168.359, 333.791, 457.729, 662.952", \
            "14.4441, 18.9861, 24.7447, 32.4136, 45.2231, 60.579, 86.1135, 116.739, 167.903, 332.749, 456.278, 661.01", \
            "17.3501, 21.2825, 26.3424, 33.3514, 45.5572, 60.5638, 85.9106, 116.613, 168.047, 333.277, 457.193, 663.392", \
            "21.1546, 24.7158, 29.2793, 35.7144, 47.1966, 61.5772, 86.3047, 116.7, 167.959, 332.889, 456.85, 664.119", \
            "25.3618, 28.7468, 32.9888, 38.9914, 49.8116, 63.5032, 87.3901, 117.191, 167.942, 332.118, 455.882, 663.746", \
            "32.7903, 36.1528, 40.1568, 45.7574, 55.7768, 68.4333, 90.7742, 119.24, 168.714, 330.785, 453.741, 661.74", \
            "41.7902, 45.4864, 49.6279, 55.1774, 64.7323, 76.4923, 97.1539, 123.915, 171.523, 330.173, 451.711, 659.008", \
            "54.4771, 59.1812, 64.1018, 70.1039, 79.5931, 90.6229, 109.554, 134.303, 179.259, 332.73, 452.157, 657.807", \
            "68.8724, 75.1643, 81.4522, 88.4301, 98.4115, 109.229, 127.136, 150.38, 192.885, 341.398, 458.838, 662.371"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.035, 1.44, 1.98, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04, 31.68, 46.08");
          values ( \
            "9.60366, 12.7184, 16.6627, 21.9042, 30.6307, 41.0795, 58.5006, 79.4836, 114.58, 227.02, 311.267, 451.139", \
            "9.47307, 12.5602, 16.5036, 21.7518, 30.4714, 40.8758, 58.1739, 78.9699, 113.713, 225.147, 308.651, 447.665", \
            "10.3794, 13.2738, 17.0135, 22.0639, 30.5941, 40.8741, 58.0506, 78.7434, 113.332, 224.561, 308.035, 447.16", \
            "13.656, 16.1575, 19.4347, 23.9536, 31.8213, 41.6053, 58.4027, 78.9738, 113.553, 224.702, 308.218, 448.067", \
            "17.3894, 19.769, 22.8365, 26.9987, 34.2307, 43.4058, 59.5568, 79.6452, 113.666, 224.098, 307.706, 448.521", \
            "21.1897, 23.6282, 26.6737, 30.6874, 37.4963, 46.1177, 61.5018, 80.91, 114.153, 223.462, 307.023, 448.602", \
            "27.632, 30.3667, 33.5983, 37.6717, 44.2206, 52.1822, 66.2984, 84.4723, 116.373, 223.181, 305.99, 447.729", \
            "35.3826, 38.6361, 42.2521, 46.6327, 53.3987, 61.0838, 74.0302, 90.8919, 121.358, 224.723, 305.809, 446.211", \
            "46.2933, 50.4428, 54.7501, 59.7391, 67.3498, 75.4071, 87.5946, 103.2, 132.033, 230.668, 308.876, 446.146", \
            "58.5587, 63.8362, 69.1002, 74.9907, 83.8765, 92.9126, 105.389, 120.482, 147.993, 242.277, 317.699, 451.307"\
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
      capacitance : 0.453821;
      rise_capacitance : 0.453821;
      fall_capacitance : 0.437219;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.480063;
      rise_capacitance : 0.479988;
      fall_capacitance : 0.480063;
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
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 5.76, 8.28, 11.52, 23.04");
          values ( \
            "12.4859, 14.2197, 16.447, 19.8879, 24.2834, 31.0824, 39.7595, 70.0849, 96.319, 130.208, 254.406", \
            "14.3326, 16.0911, 18.3092, 21.7053, 26.0604, 32.8362, 41.4991, 71.9807, 98.5391, 132.775, 257.021", \
            "18.428, 20.1882, 22.383, 25.7275, 30.0202, 36.722, 45.3324, 75.9313, 102.693, 137.028, 260.131", \
            "26.5163, 28.4328, 30.7567, 34.1636, 38.4019, 44.9561, 53.4543, 84.0621, 110.873, 145.154, 266.897", \
            "34.1533, 36.3237, 38.8424, 42.3862, 46.6551, 53.1731, 61.6286, 92.0837, 118.838, 153.152, 274.787", \
            "41.2595, 43.7468, 46.5309, 50.3297, 54.7704, 61.4021, 69.8901, 100.09, 126.715, 161.084, 283.191", \
            "52.4842, 55.6204, 59.0208, 63.5375, 68.6124, 75.793, 84.5161, 114.335, 140.742, 175.219, 298.393", \
            "65.14, 69.1652, 73.4892, 79.1831, 85.4233, 93.7559, 103.156, 133.17, 159.472, 194.057, 318.124", \
            "82.2265, 87.5586, 93.3036, 100.888, 109.129, 119.694, 130.792, 162.776, 189.375, 224.121, 348.704", \
            "101.331, 108.132, 115.513, 125.313, 135.967, 149.458, 163.194, 199.431, 227.114, 262.342, 387.426"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 5.76, 8.28, 11.52, 23.04");
          values ( \
            "10.7722, 12.2875, 14.2499, 17.3089, 21.2505, 27.3775, 35.2079, 62.6242, 86.4133, 117.07, 228.094", \
            "12.5819, 14.0631, 15.9979, 19.0359, 22.9727, 29.1037, 36.9306, 64.4101, 88.3315, 119.107, 229.894", \
            "16.0264, 17.5023, 19.4298, 22.4524, 26.3727, 32.4928, 40.3292, 67.9496, 91.9878, 122.792, 232.793", \
            "22.204, 23.8381, 25.9132, 29.0649, 33.0523, 39.1946, 47.029, 74.6575, 98.7095, 129.486, 238.741", \
            "27.7288, 29.6212, 31.9405, 35.3456, 39.5205, 45.7881, 53.6508, 81.1674, 105.15, 135.885, 244.928", \
            "32.7596, 34.9516, 37.5473, 41.2482, 45.6688, 52.1447, 60.1146, 87.6361, 111.568, 142.286, 251.394", \
            "40.6523, 43.4134, 46.5263, 50.7958, 55.736, 62.7361, 71.083, 98.9903, 122.955, 153.729, 263.215", \
            "49.5428, 53.0624, 56.8737, 61.9483, 67.684, 75.5731, 84.6563, 113.563, 137.735, 168.675, 278.647", \
            "61.3323, 66.018, 70.9503, 77.3869, 84.5144, 94.0189, 104.52, 135.575, 160.304, 191.598, 302.149", \
            "73.7535, 79.8475, 86.2164, 94.4549, 103.421, 115.076, 127.514, 161.803, 187.575, 219.518, 330.973"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 5.76, 8.28, 11.52, 23.04");
          values ( \
            "15.3676, 18.8817, 23.3921, 30.322, 39.1052, 52.6236, 69.9252, 131.525, 185.641, 255.647, 507.532", \
            "15.2551, 18.7362, 23.1619, 29.951, 38.6247, 52.1105, 69.4742, 131.571, 186.209, 256.679, 508.916", \
            "15.9118, 19.1365, 23.3229, 29.8919, 38.4104, 51.7627, 69.0552, 131.291, 186.082, 256.514, 507.942", \
            "18.1879, 20.9746, 24.8251, 31.0873, 39.3339, 52.376, 69.4333, 131.364, 185.828, 255.756, 506.949", \
            "21.5582, 24.0902, 27.629, 33.4466, 41.2098, 53.7187, 70.3672, 131.43, 185.25, 254.628, 506.462", \
            "25.359, 27.809, 31.1597, 36.6189, 43.9303, 55.8887, 72.0423, 131.742, 184.62, 253.303, 505.73", \
            "32.1849, 34.7804, 38.0992, 43.2699, 50.0635, 61.2217, 76.4575, 133.299, 184.304, 251.6, 504.092", \
            "40.6923, 43.7268, 47.31, 52.5255, 59.0318, 69.4391, 83.6341, 137.25, 186.178, 251.813, 502.743", \
            "53.0174, 56.8855, 61.1234, 66.8599, 73.456, 83.3109, 96.5039, 147.001, 193.894, 257.704, 504.916", \
            "67.3097, 72.2982, 77.5383, 84.308, 91.5969, 101.682, 114.559, 163.424, 209.246, 271.878, 514.851"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 5.76, 8.28, 11.52, 23.04");
          values ( \
            "12.0418, 15.0118, 18.8116, 24.657, 32.0978, 43.5929, 58.3196, 110.718, 156.692, 215.95, 427.607", \
            "11.9921, 14.9313, 18.6576, 24.39, 31.7554, 43.2408, 58.0029, 110.555, 156.663, 215.961, 427.256", \
            "12.4009, 15.2166, 18.8301, 24.4611, 31.7579, 43.1943, 57.9461, 110.645, 156.842, 216.106, 427.306", \
            "14.1609, 16.8482, 20.3081, 25.7144, 32.7449, 43.8768, 58.4577, 111.105, 157.09, 215.971, 427.338", \
            "16.316, 19.0006, 22.38, 27.5519, 34.248, 44.997, 59.326, 111.442, 156.92, 215.319, 426.879", \
            "18.6234, 21.3808, 24.7848, 29.8624, 36.3321, 46.7444, 60.7559, 111.887, 156.694, 214.655, 426.645", \
            "22.7849, 25.7294, 29.3104, 34.4979, 40.8728, 50.9243, 64.3647, 113.394, 156.959, 214.199, 426.664", \
            "28.1318, 31.3178, 35.1793, 40.7021, 47.2621, 57.1907, 70.1205, 116.965, 159.16, 215.445, 427.026", \
            "36.2995, 39.837, 44.0998, 50.188, 57.2523, 67.424, 80.1237, 125.254, 166.058, 221.036, 429.339", \
            "46.4264, 50.417, 55.1543, 61.9156, 69.6794, 80.4878, 93.4835, 138.246, 178.309, 232.223, 436.246"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 1.8, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "11.4871, 13.2995, 15.5726, 19.0569, 23.5015, 27.4136, 38.9003, 51.9963, 68.6983, 128.481, 251.067", \
            "13.2574, 15.1135, 17.4211, 20.9129, 25.3524, 29.2781, 40.9085, 54.2301, 71.1563, 131.079, 252.741", \
            "17.0139, 18.8528, 21.1485, 24.601, 28.9852, 32.887, 44.5901, 58.1032, 75.2609, 135.552, 256.707", \
            "24.8023, 26.7363, 29.094, 32.5996, 37.0034, 40.8895, 52.486, 65.9256, 83.1307, 144.067, 266.1", \
            "31.3088, 33.5197, 36.1044, 39.8421, 44.4066, 48.341, 59.8261, 73.064, 90.1479, 151.213, 273.796", \
            "38.9855, 41.692, 44.7095, 48.8981, 53.7977, 57.8738, 69.3603, 82.422, 99.3558, 160.333, 283.15", \
            "49.5708, 53.1722, 56.9967, 62.0367, 67.6182, 72.0566, 83.9422, 97.0443, 113.908, 174.655, 297.326", \
            "61.3998, 66.197, 71.1159, 77.3301, 83.9239, 88.9876, 101.918, 115.525, 132.632, 193.374, 315.553", \
            "77.1375, 83.7265, 90.3242, 98.4025, 106.711, 112.93, 128.112, 143.096, 161.111, 222.652, 344.279", \
            "94.2928, 102.981, 111.629, 122.1, 132.723, 140.56, 159.067, 176.276, 195.935, 259.573, 381.563"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 1.8, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "10.4815, 12.0671, 14.07, 17.1614, 21.1298, 24.6385, 34.9935, 46.856, 62.0319, 116.318, 226.901", \
            "12.1367, 13.7491, 15.7674, 18.8398, 22.7703, 26.2655, 36.6849, 48.6776, 63.9753, 118.356, 228.461", \
            "15.469, 17.1214, 19.1672, 22.2252, 26.1075, 29.5775, 40.0517, 52.1957, 67.6634, 122.23, 231.551", \
            "21.9599, 23.8382, 26.0761, 29.3123, 33.2854, 36.7645, 47.1676, 59.2591, 74.7438, 129.631, 239.56", \
            "27.141, 29.3471, 31.8895, 35.4676, 39.6992, 43.2833, 53.685, 65.6457, 81.0169, 135.852, 246.523", \
            "33.0439, 35.7593, 38.7927, 42.9368, 47.6372, 51.4579, 62.058, 73.9876, 89.2941, 143.911, 254.985", \
            "40.9107, 44.4954, 48.3681, 53.4671, 59.0039, 63.3177, 74.6521, 86.9242, 102.404, 156.761, 267.653", \
            "49.4174, 54.1344, 59.0831, 65.3894, 72.0363, 77.0887, 89.8556, 103.063, 119.166, 173.652, 283.834", \
            "60.2652, 66.6348, 73.167, 81.2806, 89.6733, 95.9728, 111.444, 126.637, 144.24, 199.934, 309.293", \
            "71.3952, 79.6161, 88.002, 98.3436, 108.991, 116.949, 136.137, 154.166, 174.054, 232.561, 342.145"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 1.8, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "13.5342, 16.9825, 21.4436, 28.3655, 37.1984, 44.9836, 68.0519, 94.6938, 128.914, 251.729, 500.225", \
            "13.5084, 16.9246, 21.3451, 28.2105, 37.0059, 44.7925, 67.9969, 94.8653, 129.266, 251.879, 499.797", \
            "14.1586, 17.3341, 21.5252, 28.1397, 36.7337, 44.4232, 67.598, 94.6067, 129.185, 251.859, 498.224", \
            "16.7105, 19.3888, 23.0824, 29.1242, 37.2088, 44.6033, 67.3892, 94.237, 128.733, 252.131, 499.587", \
            "19.7164, 22.2184, 25.6743, 31.3169, 38.9081, 45.9398, 68.0356, 94.4194, 128.568, 252.158, 500.803", \
            "24.1038, 26.6319, 29.9592, 35.1987, 42.1545, 48.66, 69.632, 95.2669, 128.9, 252.255, 501.795", \
            "31.1572, 34.0555, 37.4366, 42.2933, 48.4591, 54.2574, 73.6331, 98.1015, 130.741, 252.334, 502.136", \
            "39.867, 43.4917, 47.1713, 51.9144, 57.616, 62.9524, 81.0705, 104.221, 135.299, 252.828, 500.94", \
            "52.1784, 57.0116, 61.346, 66.4828, 72.409, 77.7937, 95.2849, 116.895, 145.694, 256.298, 499.099", \
            "65.971, 72.2228, 77.5702, 83.7408, 90.6551, 96.6134, 114.356, 134.878, 161.752, 266.052, 502.064"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 1.8, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "11.9465, 14.9107, 18.6519, 24.485, 32.0102, 38.6741, 58.3909, 81.0534, 110.116, 214.439, 425.679", \
            "11.9036, 14.8633, 18.5866, 24.3739, 31.8485, 38.4938, 58.2902, 81.1274, 110.321, 214.535, 425.671", \
            "12.6426, 15.4265, 18.9384, 24.4531, 31.6727, 38.1715, 57.8287, 80.7729, 110.187, 214.613, 423.887", \
            "15.5755, 18.0502, 21.1336, 26.091, 32.7773, 38.9226, 57.9089, 80.4243, 109.622, 214.62, 424.63", \
            "18.6358, 21.0896, 24.0728, 28.8093, 35.161, 41.012, 59.2704, 81.1279, 109.748, 214.418, 425.502", \
            "22.6756, 25.2971, 28.3647, 33.0393, 39.0974, 44.6244, 62.0221, 83.1225, 111.029, 214.622, 426.153", \
            "28.7673, 31.8468, 35.212, 39.9726, 45.7788, 50.959, 67.363, 87.5316, 114.416, 215.511, 426.48", \
            "36.1063, 39.8759, 43.6514, 48.6222, 54.4255, 59.4955, 75.2915, 94.539, 120.194, 217.591, 426.042", \
            "46.4369, 51.2608, 55.6807, 61.2072, 67.5736, 73.0062, 88.8918, 107.231, 131.385, 223.558, 426.264", \
            "58.1474, 64.2104, 69.579, 76.1842, 83.743, 89.9905, 106.806, 124.733, 147.766, 235.456, 431.814"\
          );
        }
      }
    }
  }
  cell (AOI22xp5_ASAP7_75t_L) {
    area : 0.08748;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.457193;
      rise_capacitance : 0.457193;
      fall_capacitance : 0.447464;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.49063;
      rise_capacitance : 0.49063;
      fall_capacitance : 0.490242;
    }
    pin (B2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.531719;
      rise_capacitance : 0.531719;
      fall_capacitance : 0.530731;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.498055;
      rise_capacitance : 0.498055;
      fall_capacitance : 0.487636;
    }
    pin (Y) {
      direction : output;
      function : "!((A1 * A2) + (B1 * B2))";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 23.04;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.0745, 25.4654, 36.4714, 58.0421, 101.014, 186.836, 358.738", \
            "21.807, 27.3301, 38.4855, 60.212, 103.317, 189.266, 360.876", \
            "25.5242, 31.043, 42.0818, 63.7098, 106.85, 192.977, 365.177", \
            "32.762, 38.1381, 48.941, 70.2703, 113.249, 199.994, 374.143", \
            "46.1346, 51.8806, 63.1071, 84.5324, 127.237, 214.04, 388.718", \
            "56.7663, 63.2302, 75.2575, 97.2912, 140.083, 226.629, 400.643", \
            "69.2461, 76.7914, 90.0448, 113.12, 156.354, 242.876, 416.435", \
            "86.55, 95.8475, 111.113, 135.973, 180.458, 267.873, 442.164", \
            "106.025, 117.518, 135.298, 162.585, 209.37, 299.13, 476.157"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.2946, 16.7821, 23.7556, 37.5154, 64.9058, 119.452, 228.938", \
            "14.9989, 18.4794, 25.4608, 39.2952, 66.7951, 121.374, 230.693", \
            "18.3114, 21.8259, 28.7971, 42.6118, 70.1207, 124.825, 234.496", \
            "24.7676, 28.4317, 35.4138, 49.0046, 76.3302, 131.517, 242.399", \
            "36.3009, 40.6705, 48.342, 62.2339, 89.7022, 145.385, 256.396", \
            "45.1785, 50.3397, 58.9258, 73.6933, 101.767, 157.641, 268.003", \
            "55.4555, 61.6439, 71.4999, 87.747, 116.955, 173.166, 283.003", \
            "69.3586, 77.172, 89.0883, 107.881, 139.268, 196.554, 306.72", \
            "84.4432, 94.3634, 108.965, 131.068, 165.609, 225.146, 337.253"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "25.418, 35.7831, 56.7738, 98.38, 181.513, 347.612, 679.912", \
            "25.296, 35.7885, 56.916, 98.7613, 182.132, 348.432, 679.952", \
            "25.2966, 35.9139, 56.7969, 98.2436, 181.498, 348.393, 680.617", \
            "26.0357, 36.5302, 56.9233, 97.8998, 181.304, 348.818, 682.621", \
            "29.951, 39.8767, 59.1935, 99.0356, 181.333, 347.336, 682.326", \
            "34.4992, 43.99, 62.5517, 101.218, 181.454, 344.854, 679.955", \
            "40.8608, 50.1424, 68.1433, 105.495, 183.008, 343.245, 678.053", \
            "50.8964, 60.4882, 78.3214, 114.379, 188.732, 345.535, 679.699", \
            "63.0794, 73.6885, 92.0923, 127.615, 199.979, 354.695, 688.352"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.5527, 24.0735, 37.3439, 63.4683, 115.756, 220.514, 430.229", \
            "17.4583, 23.9725, 37.3089, 63.6514, 116.06, 220.645, 430.055", \
            "17.7721, 24.2246, 37.342, 63.4696, 115.735, 220.561, 430.703", \
            "19.5003, 25.563, 38.0159, 63.3262, 114.993, 220.131, 431.952", \
            "24.4185, 30.1598, 41.9212, 66.0377, 116.065, 219.861, 432.345", \
            "29.1179, 34.9441, 46.5704, 70.0223, 118.508, 220.3, 431.848", \
            "35.2876, 41.3848, 53.108, 75.9147, 122.649, 222.05, 431.931", \
            "44.895, 51.4495, 63.4745, 85.5917, 130.433, 227.27, 434.873", \
            "56.7155, 63.8796, 76.3576, 98.1079, 141.787, 237.021, 442.813"\
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "19.5766, 25.158, 36.1158, 45.6541, 57.8655, 74.063, 100.939, 186.787, 359.673", \
            "21.3345, 26.8016, 37.7225, 47.3197, 59.6238, 75.9425, 102.992, 189.037, 361.437", \
            "24.8598, 30.2623, 41.2789, 50.9439, 63.2912, 79.6633, 106.827, 193.123, 365.491", \
            "31.6692, 37.0478, 48.0542, 57.6367, 69.9417, 86.3638, 113.706, 200.558, 373.816", \
            "38.3517, 43.8854, 54.9493, 64.488, 76.7605, 93.1681, 120.512, 207.502, 381.231", \
            "44.7366, 50.6092, 61.9432, 71.5457, 83.7981, 100.124, 127.351, 214.177, 387.821", \
            "55.0189, 61.7252, 73.8896, 83.8237, 96.1496, 112.339, 139.308, 225.638, 398.657", \
            "66.8566, 74.8222, 88.3538, 98.9676, 111.641, 127.846, 154.613, 240.485, 413", \
            "83.1472, 93.2276, 109.115, 121.043, 134.698, 151.45, 178.424, 264.342, 437.267", \
            "101.564, 114.426, 133.49, 147.264, 162.576, 180.702, 208.816, 296.044, 470.832"\
          );
        }
        cell_fall (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "13.4406, 16.8574, 23.9679, 30.1822, 38.0666, 48.4308, 65.5197, 120.06, 230.624", \
            "15.0885, 18.5221, 25.5877, 31.766, 39.6266, 49.992, 67.1175, 121.653, 231.641", \
            "18.7392, 22.1704, 29.1802, 35.3465, 43.2192, 53.6399, 70.9088, 125.784, 235.584", \
            "25.8148, 29.4577, 36.3387, 42.3872, 50.2124, 60.6514, 78.0192, 133.162, 243.038", \
            "32.3881, 36.4983, 43.672, 49.7046, 57.4754, 67.8408, 85.1014, 140.128, 250.302", \
            "38.3695, 43.0599, 50.9399, 57.1466, 64.941, 75.2548, 92.3896, 147.156, 257.459", \
            "47.5833, 53.3463, 62.8312, 69.743, 77.9206, 88.4094, 105.53, 159.843, 269.946", \
            "57.8025, 64.9578, 76.5482, 84.7254, 93.8611, 105.025, 122.54, 176.638, 286.351", \
            "71.444, 80.7471, 95.293, 105.498, 116.486, 129.186, 147.924, 202.742, 312.426", \
            "86.3974, 98.3171, 116.215, 128.754, 142.093, 156.95, 177.779, 235.069, 345.822"\
          );
        }
        rise_transition (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "23.5472, 34.1569, 54.928, 73.0123, 96.3466, 127.59, 179.78, 346.546, 680.785", \
            "23.4876, 33.9212, 54.5809, 72.7034, 96.1226, 127.461, 179.721, 346.289, 679.283", \
            "23.4539, 33.7751, 54.4504, 72.6344, 96.1078, 127.482, 179.781, 346.494, 679.327", \
            "24.2556, 34.2928, 54.6341, 72.6573, 96.0267, 127.36, 179.732, 347.131, 682.252", \
            "25.9364, 35.7224, 55.6517, 73.375, 96.4677, 127.59, 179.848, 347.48, 684.138", \
            "28.1399, 37.7032, 57.1214, 74.4961, 97.2413, 128.035, 179.971, 347.197, 684.267", \
            "32.6849, 41.9986, 60.4957, 77.1706, 99.2034, 129.259, 180.319, 345.894, 682.18", \
            "39.0829, 48.3914, 66.1301, 82.0128, 103.129, 132.161, 181.893, 344.673, 679.044", \
            "49.1227, 58.8556, 76.3607, 91.5468, 111.685, 139.51, 187.49, 346.237, 677.68", \
            "61.1298, 71.6182, 89.5924, 104.631, 124.337, 151.477, 198.243, 353.821, 682.5"\
          );
        }
        fall_transition (delay_template_10x9) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "17.5848, 24.0274, 37.3556, 49.0133, 63.8834, 83.5887, 116.342, 221.264, 432.527", \
            "17.6735, 23.9611, 37.0853, 48.6693, 63.5142, 83.2484, 116.105, 221.147, 431.217", \
            "18.0815, 24.1664, 37.0317, 48.4612, 63.1932, 82.9059, 115.916, 221.574, 431.556", \
            "20.5391, 26.1068, 38.1515, 49.1069, 63.479, 82.9771, 115.922, 221.781, 432.913", \
            "24.0518, 29.2321, 40.5068, 51.0384, 65.0102, 84.0881, 116.53, 221.93, 434.421", \
            "27.8279, 32.9613, 43.6965, 53.865, 67.3685, 85.8428, 117.491, 221.834, 434.871", \
            "34.3373, 39.9225, 50.3108, 59.9328, 72.5752, 89.8785, 119.947, 221.571, 433.47", \
            "42.2635, 48.6176, 59.2752, 68.516, 80.3339, 96.4085, 124.689, 222.481, 431.027", \
            "53.7512, 61.093, 72.764, 82.1016, 93.5427, 108.737, 135.319, 228.196, 431.136", \
            "67.2842, 75.7433, 89.0102, 99.1079, 111.06, 126.425, 152.445, 241.673, 439.172"\
          );
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "19.1987, 21.7342, 24.974, 29.8978, 36.0577, 45.4532, 57.4846, 73.6478, 100.869, 188.479, 363.253", \
            "20.7323, 23.2378, 26.4386, 31.3324, 37.5175, 47.0192, 59.1968, 75.4904, 102.737, 189.359, 361.061", \
            "24.1265, 26.5811, 29.7784, 34.6956, 40.9129, 50.473, 62.7525, 79.1764, 106.508, 192.672, 363.684", \
            "31.3156, 33.6119, 36.684, 41.5158, 47.6994, 57.3127, 69.7552, 86.3899, 113.902, 200.346, 372.75", \
            "37.5282, 39.8697, 42.9562, 47.8184, 54.0374, 63.7118, 76.2441, 92.961, 120.525, 207.128, 379.504", \
            "44.9999, 47.6256, 50.9241, 55.9688, 62.2958, 72.0299, 84.5813, 101.282, 128.816, 215.507, 386.954", \
            "55.4631, 58.7632, 62.6332, 68.1998, 74.8894, 84.8583, 97.4519, 114.07, 141.496, 228.348, 398.52", \
            "67.3839, 71.6187, 76.3712, 82.8856, 90.3735, 101.028, 113.962, 130.657, 158.056, 245.277, 414.957", \
            "83.6664, 89.2243, 95.2975, 103.425, 112.473, 124.739, 138.848, 156.304, 184.225, 272.561, 442.981", \
            "101.792, 108.785, 116.306, 126.324, 137.374, 152.008, 168.229, 187.468, 217.026, 307.777, 480.206"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "11.7301, 13.3443, 15.3744, 18.4508, 22.333, 28.34, 36.1157, 46.5905, 64.1287, 119.752, 230.35", \
            "13.4072, 15.02, 17.0343, 20.1131, 24.0326, 30.1111, 37.964, 48.4906, 66.0005, 121.042, 230.332", \
            "16.886, 18.6043, 20.7022, 23.8221, 27.7273, 33.7664, 41.6074, 52.1455, 69.6224, 124.261, 233.215", \
            "23.56, 25.5288, 27.8314, 31.091, 35.029, 41.0507, 48.8699, 59.3695, 76.7303, 131.378, 241.355", \
            "28.8712, 31.1186, 33.6665, 37.1905, 41.3474, 47.5641, 55.491, 65.9963, 83.2481, 137.832, 247.959", \
            "34.898, 37.566, 40.5181, 44.5253, 49.1333, 55.7804, 63.9625, 74.556, 91.7539, 146.169, 255.749", \
            "42.9465, 46.309, 49.9666, 54.8571, 60.3502, 67.9093, 76.7046, 87.6484, 105.031, 159.376, 267.855", \
            "51.8565, 56.0533, 60.59, 66.6188, 73.3016, 82.1976, 92.0836, 103.866, 121.91, 176.588, 284.361", \
            "63.8894, 69.209, 74.9072, 82.4806, 90.8453, 101.826, 113.751, 127.412, 147.105, 203.049, 311.308", \
            "77.1968, 83.7482, 90.6819, 99.9337, 110.2, 123.715, 138.324, 154.65, 176.959, 235.763, 346.214"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "23.541, 28.2322, 34.2568, 43.5213, 55.2625, 73.352, 96.6038, 127.824, 180.4, 350.433, 689.01", \
            "23.3583, 27.974, 33.9113, 43.0913, 54.7959, 72.8986, 96.1761, 127.354, 179.611, 347.192, 680.179", \
            "23.5513, 28.0488, 33.8621, 42.9424, 54.6326, 72.8315, 96.2994, 127.708, 180.13, 346.821, 677.395", \
            "25.1026, 29.1913, 34.5063, 43.0169, 54.2992, 72.3094, 95.9064, 127.662, 180.567, 347.835, 680.302", \
            "27.462, 31.37, 36.3904, 44.4497, 55.2716, 72.8173, 96.1063, 127.693, 180.496, 347.558, 680.367", \
            "31.3549, 35.2553, 40.0986, 47.725, 57.9574, 74.7137, 97.2641, 128.219, 180.437, 346.671, 678.498", \
            "38.1017, 42.2027, 47.0273, 54.3103, 63.8605, 79.4851, 100.783, 130.457, 181.245, 345.477, 675.718", \
            "46.7113, 51.1962, 56.2206, 63.4711, 72.6661, 87.4685, 107.568, 135.693, 184.348, 345.178, 674.251", \
            "59.3001, 64.4716, 69.9874, 77.6648, 87.0719, 101.616, 120.683, 146.994, 192.742, 348.359, 675.739", \
            "73.9181, 80.0488, 86.3717, 94.9716, 105.172, 120.136, 138.752, 163.772, 207.201, 358.126, 682.478"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "15.759, 18.674, 22.42, 28.2185, 35.6173, 47.05, 61.7398, 81.4463, 114.601, 221.408, 432.599", \
            "15.753, 18.5778, 22.2236, 27.9457, 35.3352, 46.8095, 61.5493, 81.2691, 114.31, 220.036, 428.723", \
            "16.2642, 18.9452, 22.5024, 28.1599, 35.4999, 46.9209, 61.6222, 81.3094, 114.259, 219.316, 426.911", \
            "19.1473, 21.3629, 24.4265, 29.556, 36.4741, 47.5379, 62.0207, 81.556, 114.337, 219.439, 429.494", \
            "22.4172, 24.4437, 27.2096, 31.9391, 38.4629, 49.1017, 63.2294, 82.4319, 114.803, 219.388, 430.283", \
            "26.6993, 28.7619, 31.4199, 35.8559, 41.9614, 52.0263, 65.5883, 84.217, 115.87, 219.205, 429.203", \
            "33.0895, 35.4769, 38.3065, 42.6583, 48.4069, 57.8064, 70.5684, 88.2797, 118.721, 219.778, 427.152", \
            "40.9418, 43.8251, 47.0416, 51.6295, 57.3723, 66.4442, 78.5262, 95.2469, 124.235, 222.412, 426.642", \
            "52.6554, 56.2034, 59.952, 65.1158, 71.321, 80.5324, 92.1389, 107.85, 135.145, 229.695, 430.063", \
            "66.5653, 70.823, 75.1423, 81.0498, 87.9916, 97.7452, 109.329, 124.519, 150.705, 242.436, 438.967"\
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.1015, 22.4443, 25.5777, 30.4795, 36.7132, 46.2698, 58.4454, 101.533, 187.244, 359.288", \
            "21.8026, 24.1767, 27.3259, 32.2368, 38.4848, 48.0737, 60.2786, 103.384, 189.316, 361.67", \
            "25.1754, 27.5171, 30.6541, 35.5538, 41.792, 51.3827, 63.5871, 106.601, 192.676, 366.483", \
            "32.2301, 34.5699, 37.7042, 42.5889, 48.8115, 58.4131, 70.6679, 113.697, 199.526, 374.356", \
            "38.5941, 41.0781, 44.2804, 49.1474, 55.3062, 64.8614, 77.1316, 120.08, 205.52, 380.695", \
            "46.4838, 49.2979, 52.694, 57.6194, 63.7343, 73.2672, 85.576, 128.27, 213.002, 388.062", \
            "57.6552, 61.1083, 65.0139, 70.3174, 76.6229, 86.3591, 98.8635, 141.193, 224.861, 399.346", \
            "70.3134, 74.5852, 79.2818, 85.4306, 92.4299, 102.872, 115.9, 158.094, 241.132, 415.323", \
            "87.3364, 92.7116, 98.6087, 106.369, 115.022, 127.237, 141.521, 184.556, 268.294, 443.223", \
            "106.052, 112.614, 119.918, 129.755, 140.721, 155.528, 171.831, 217.867, 304.323, 481.396"\
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.882, 13.3757, 15.3481, 18.4323, 22.3895, 28.5285, 36.4133, 64.2698, 118.956, 228.262", \
            "13.5484, 15.0387, 17.0253, 20.1264, 24.0863, 30.2144, 38.078, 65.8652, 120.579, 230.077", \
            "16.7747, 18.2605, 20.2627, 23.3858, 27.3433, 33.4397, 41.2494, 68.8385, 123.548, 233.983", \
            "22.917, 24.5409, 26.6043, 29.7659, 33.7624, 39.8971, 47.7062, 75.1592, 129.831, 240.654", \
            "27.7885, 29.6493, 31.8812, 35.1979, 39.3317, 45.5897, 53.4519, 80.9013, 135.538, 246.113", \
            "33.4906, 35.7076, 38.2278, 41.8411, 46.2507, 52.7723, 60.7823, 88.3054, 142.854, 252.774", \
            "41.4891, 44.2881, 47.3025, 51.4515, 56.3955, 63.4921, 71.9175, 99.8722, 154.375, 263.247", \
            "50.595, 54.122, 57.8178, 62.761, 68.4902, 76.4707, 85.6318, 114.655, 169.506, 277.628", \
            "62.655, 67.2068, 72.0265, 78.3876, 85.4615, 94.9547, 105.484, 136.877, 193.123, 301.478", \
            "75.5624, 81.2448, 87.4197, 95.5759, 104.441, 115.985, 128.415, 163.424, 222.429, 332.732"\
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "25.3851, 29.9246, 35.863, 45.1385, 57.0138, 75.3466, 98.772, 181.736, 347.681, 680.694", \
            "25.6145, 30.1336, 35.989, 45.1445, 56.9419, 75.2771, 98.7968, 182.203, 348.845, 682.023", \
            "25.3118, 29.8549, 35.7472, 44.928, 56.724, 75.0334, 98.5032, 181.824, 348.91, 683.191", \
            "26.3591, 30.6069, 36.2845, 45.2791, 56.9104, 75.0027, 98.2419, 181.124, 347.875, 682.676", \
            "28.8665, 32.7966, 38.0902, 46.6206, 57.8375, 75.5002, 98.3749, 180.634, 346.81, 682.088", \
            "32.8386, 36.5143, 41.3754, 49.2939, 59.9066, 76.9107, 99.2181, 180.366, 345.367, 681.293", \
            "39.4046, 43.0425, 47.6, 54.8978, 64.7411, 80.7702, 102.184, 181.265, 343.881, 680.602", \
            "47.9147, 51.9645, 56.6617, 63.7194, 72.9582, 88.0263, 108.443, 184.716, 344.132, 681.061", \
            "60.4654, 65.5346, 70.95, 78.3023, 87.2511, 101.576, 120.977, 193.756, 349.195, 684.827", \
            "74.6116, 80.8804, 87.2328, 95.3032, 104.585, 118.906, 137.919, 208.635, 361.2, 693.995"\
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.8121, 18.561, 22.2546, 28.1015, 35.6186, 47.2195, 62.0447, 114.673, 219.575, 428.605", \
            "15.9286, 18.6706, 22.3309, 28.1227, 35.5935, 47.1666, 61.9791, 114.572, 219.656, 429.099", \
            "16.0796, 18.7746, 22.378, 28.0843, 35.4734, 46.9801, 61.7437, 114.155, 219.212, 429.596", \
            "17.6613, 20.2354, 23.6782, 29.1161, 36.2032, 47.3937, 61.9317, 113.926, 218.628, 430.048", \
            "19.8319, 22.3444, 25.6745, 30.8754, 37.6475, 48.4565, 62.6755, 113.987, 217.93, 429.745", \
            "22.9205, 25.4181, 28.6846, 33.6812, 40.1185, 50.4851, 64.3044, 114.524, 217.006, 428.643", \
            "27.7712, 30.3344, 33.6492, 38.5549, 44.6925, 54.5886, 67.9318, 116.476, 216.561, 427.425", \
            "33.9096, 36.6344, 40.1122, 45.1249, 51.2038, 60.8588, 73.8214, 120.517, 218.144, 427.841", \
            "43.3127, 46.3573, 50.0979, 55.4224, 61.7905, 71.563, 84.2336, 128.909, 224.168, 431.929", \
            "54.9687, 58.4772, 62.5647, 68.338, 75.1895, 85.3196, 97.914, 141.484, 235.351, 440.782"\
          );
        }
      }
    }
  }
}
