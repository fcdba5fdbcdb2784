/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_SL_tt_0p45v_m40c) {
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
  lu_table_template (delay_template_9x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_11x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
  }
  lu_table_template (delay_template_12x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
    index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
  }
  cell (BUFx2_ASAP7_75t_SL) {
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
      capacitance : 0.524091;
      rise_capacitance : 0.524091;
      fall_capacitance : 0.524083;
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
        cell_rise (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "18.879, 22.6894, 29.5477, 42.8528, 69.0896, 120.911, 225.293", \
            "20.3073, 24.2316, 31.1346, 44.374, 70.5751, 122.336, 226.275", \
            "23.4798, 27.4309, 34.3003, 47.5393, 73.8617, 125.783, 229.587", \
            "29.3439, 33.266, 40.0728, 53.3522, 79.77, 131.866, 235.712", \
            "34.1643, 38.1033, 44.9596, 58.2745, 84.6422, 136.816, 240.744", \
            "38.189, 42.1767, 49.127, 62.4669, 88.7597, 140.968, 244.944", \
            "44.7468, 48.8703, 56.0087, 69.3966, 95.5631, 147.758, 251.744", \
            "50.0905, 54.3541, 61.6311, 75.0744, 101.155, 153.28, 257.232", \
            "58.6823, 63.1737, 70.6158, 84.165, 110.151, 162.123, 266.022", \
            "65.5397, 70.1899, 77.7232, 91.3453, 117.306, 169.195, 273.114"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "20.5885, 23.8722, 29.4994, 39.8939, 60.0532, 99.729, 179.446", \
            "22.2273, 25.6075, 31.2198, 41.545, 61.6805, 101.415, 181.138", \
            "25.4671, 28.9179, 34.5812, 44.917, 65.0897, 104.895, 184.477", \
            "32.2925, 35.7219, 41.3628, 51.654, 71.8338, 111.77, 191.26", \
            "38.499, 41.9419, 47.6245, 57.9114, 78.0645, 118.127, 197.613", \
            "43.8635, 47.3775, 53.2092, 63.5567, 83.6899, 123.84, 203.32", \
            "52.8051, 56.5452, 62.7663, 73.323, 93.4674, 133.664, 213.111", \
            "60.3525, 64.3132, 70.8571, 81.6533, 101.835, 141.953, 221.364", \
            "73.37, 77.5971, 84.5161, 95.7214, 115.928, 155.782, 235.188", \
            "84.8719, 89.1827, 96.2485, 107.683, 127.874, 167.544, 247.067"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.8676, 18.6868, 32.5092, 60.7501, 117.535, 230.518, 458.25", \
            "11.9325, 18.7294, 32.4731, 60.6779, 117.375, 230.208, 457.302", \
            "11.8637, 18.6792, 32.4851, 60.6638, 117.258, 230.469, 457.543", \
            "12.2497, 18.9499, 32.72, 60.7913, 117.277, 230.68, 457.82", \
            "12.891, 19.473, 33.0846, 61.0187, 117.352, 230.629, 457.793", \
            "13.5755, 20.0647, 33.476, 61.2552, 117.424, 230.523, 457.663", \
            "14.9395, 21.2694, 34.2659, 61.6934, 117.572, 230.377, 457.417", \
            "16.2438, 22.4291, 35.0559, 62.1237, 117.78, 230.387, 457.354", \
            "18.6192, 24.5617, 36.6347, 63.0901, 118.416, 230.77, 457.748", \
            "20.723, 26.4768, 38.1921, 64.2106, 119.276, 231.458, 458.567"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.6598, 15.5991, 25.3926, 45.55, 86.2038, 167.667, 331.662", \
            "10.7579, 15.6807, 25.4166, 45.4889, 85.9602, 167.317, 331.221", \
            "10.6282, 15.5552, 25.413, 45.5521, 85.9655, 167.482, 331.498", \
            "10.9608, 15.7326, 25.5291, 45.6321, 86.1064, 167.731, 331.657", \
            "11.699, 16.3191, 25.9518, 45.8667, 86.2519, 167.805, 331.652", \
            "12.5217, 17.0568, 26.5269, 46.1977, 86.396, 167.798, 331.575", \
            "14.1317, 18.6131, 27.7958, 46.965, 86.718, 167.769, 331.417", \
            "15.6372, 20.0999, 29.0454, 47.7891, 87.1324, 167.86, 331.388", \
            "18.3565, 22.7603, 31.3591, 49.5084, 88.2308, 168.427, 331.776", \
            "20.7615, 25.0816, 33.465, 51.2609, 89.5625, 169.348, 332.581"\
          );
        }
      }
    }
  }
  cell (INVx1_ASAP7_75t_SL) {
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
      capacitance : 0.60404;
      rise_capacitance : 0.60404;
      fall_capacitance : 0.603601;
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
        cell_rise (delay_template_12x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "7.41932, 10.768, 14.072, 17.3598, 23.9208, 30.4619, 43.4629, 56.384, 82.1587, 107.988, 160.04, 212.686", \
            "9.06514, 12.4417, 15.7499, 19.0558, 25.6465, 32.1859, 45.1911, 58.1764, 84.1319, 110.099, 162.208, 214.709", \
            "12.4363, 15.9993, 19.2151, 22.4552, 29.0325, 35.5981, 48.6633, 61.6973, 87.655, 113.505, 165.24, 217.395", \
            "17.926, 22.5171, 26.11, 29.444, 35.9879, 42.4712, 55.4569, 68.5312, 94.6231, 120.602, 172.705, 225.283", \
            "22.1432, 27.9333, 32.3671, 36.1578, 43.0427, 49.5944, 62.5273, 75.5152, 101.477, 127.439, 179.722, 232.527", \
            "25.6593, 32.5642, 37.9037, 42.2973, 49.8263, 56.6867, 69.8413, 82.8175, 108.621, 134.46, 186.658, 239.433", \
            "28.7408, 36.6376, 42.8225, 47.8528, 56.1942, 63.529, 77.1382, 90.2401, 115.993, 141.712, 193.72, 246.332", \
            "31.531, 40.3098, 47.2527, 52.9042, 62.1342, 70.0416, 84.2694, 97.6185, 123.456, 149.101, 200.903, 253.302", \
            "36.5411, 46.8353, 55.063, 61.8463, 72.8823, 82.0655, 97.8168, 111.913, 138.269, 163.953, 215.458, 267.436", \
            "41.0498, 52.6325, 61.9234, 69.6857, 82.4178, 92.9015, 110.346, 125.388, 152.595, 178.544, 229.987, 281.667", \
            "45.221, 57.9447, 68.1555, 76.7738, 91.0438, 102.77, 121.933, 138.012, 166.276, 192.661, 244.271, 295.812", \
            "52.8746, 67.6053, 79.4027, 89.4832, 106.409, 120.365, 142.798, 161.008, 191.68, 219.246, 271.724, 323.41"\
          );
        }
        cell_fall (delay_template_12x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "6.0705, 8.60904, 11.1298, 13.631, 18.6195, 23.5987, 33.5432, 43.4796, 63.3225, 83.1527, 122.922, 162.989", \
            "7.52722, 10.1526, 12.7135, 15.2391, 20.2408, 25.2083, 35.1443, 45.1033, 65.0179, 84.9271, 124.881, 165.187", \
            "10.4201, 13.3754, 15.9095, 18.3968, 23.386, 28.3774, 38.3852, 48.3877, 68.254, 88.004, 127.602, 167.676", \
            "14.4138, 18.6429, 21.8282, 24.6404, 29.824, 34.7958, 44.7061, 54.6763, 74.5666, 94.3846, 134.227, 174.553", \
            "17.2255, 22.587, 26.6845, 30.1272, 35.9869, 41.23, 51.2373, 61.132, 80.8517, 100.621, 140.578, 181.02", \
            "19.4471, 25.7836, 30.7133, 34.8107, 41.552, 47.3092, 57.7702, 67.7684, 87.4262, 107.107, 146.982, 187.325", \
            "21.2829, 28.485, 34.1447, 38.8496, 46.5139, 52.8977, 64.0547, 74.3496, 94.1506, 113.791, 153.509, 193.625", \
            "22.8606, 30.8455, 37.1503, 42.4063, 50.9682, 58.0148, 70.0041, 80.7398, 100.88, 120.562, 160.123, 199.959", \
            "25.5187, 34.8829, 42.2936, 48.5114, 58.7265, 67.0868, 80.9129, 92.7918, 114.06, 134.089, 173.496, 212.797", \
            "27.7278, 38.2873, 46.6378, 53.6839, 65.3769, 74.9764, 90.6845, 103.876, 126.654, 147.313, 186.855, 225.781", \
            "29.6145, 41.2294, 50.4112, 58.1972, 71.2303, 81.9846, 99.528, 114.078, 138.546, 160.015, 199.964, 238.721", \
            "32.6962, 46.0965, 56.727, 65.8155, 81.2114, 94.0457, 115.014, 132.199, 160.152, 183.51, 224.895, 263.867"\
          );
        }
        rise_transition (delay_template_12x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "9.69847, 16.6794, 23.779, 30.8896, 45.0921, 59.2537, 87.4866, 115.614, 171.727, 227.927, 341.109, 455.244", \
            "10.0858, 16.8337, 23.8569, 30.929, 45.0762, 59.2035, 87.4429, 115.658, 171.985, 228.308, 341.397, 455.205", \
            "11.8177, 17.9611, 24.6133, 31.426, 45.2139, 59.1121, 87.1523, 115.373, 171.846, 228.14, 340.533, 453.385", \
            "16.4242, 21.9506, 27.8112, 33.9624, 46.7875, 60.0301, 87.3925, 115.467, 172.173, 228.755, 341.602, 454.976", \
            "20.9103, 26.6877, 32.1153, 37.7396, 49.7415, 62.3866, 88.9016, 116.415, 172.438, 228.688, 341.561, 455.507", \
            "24.9835, 31.5183, 36.9427, 42.2815, 53.6749, 65.808, 91.4395, 118.181, 173.033, 228.578, 340.99, 455.118", \
            "28.6245, 36.1309, 41.8908, 47.1946, 58.1784, 69.8645, 94.6509, 120.6, 174.181, 228.908, 340.57, 454.523", \
            "31.9013, 40.385, 46.6629, 52.12, 62.9033, 74.2443, 98.3033, 123.535, 175.922, 229.828, 340.572, 454.082", \
            "37.6856, 47.8304, 55.2832, 61.382, 72.3892, 83.4138, 106.435, 130.517, 180.902, 233.331, 342.093, 454.286", \
            "42.8235, 54.2415, 62.8368, 69.8159, 81.6795, 92.7989, 115.201, 138.426, 187.274, 238.514, 345.432, 456.157", \
            "47.5902, 60.0334, 69.6944, 77.6392, 90.7048, 102.176, 124.234, 146.81, 194.478, 244.794, 350.155, 459.513", \
            "56.5722, 70.6969, 82.2518, 92.0326, 107.695, 120.227, 142.241, 164.05, 210.167, 259.214, 362.307, 469.49"\
          );
        }
        fall_transition (delay_template_12x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "7.03158, 11.9912, 17.0622, 22.1597, 32.3579, 42.539, 62.7988, 82.9824, 123.321, 163.705, 244.788, 326.404", \
            "7.63634, 12.2945, 17.2086, 22.2357, 32.373, 42.5126, 62.7616, 83.0184, 123.578, 164.154, 245.489, 327.361", \
            "9.63488, 13.7612, 18.2492, 22.9927, 32.7955, 42.7367, 62.78, 82.9762, 123.531, 163.989, 244.724, 326.078", \
            "13.9661, 18.2, 22.2635, 26.4275, 35.2558, 44.5342, 63.8224, 83.621, 123.698, 163.924, 244.78, 326.766", \
            "17.8545, 22.7282, 26.8735, 30.79, 38.9663, 47.6811, 66.1057, 85.2669, 124.425, 164.118, 244.808, 327.271", \
            "21.3264, 26.8829, 31.4343, 35.4346, 43.3906, 51.7782, 69.5286, 88.0387, 126.124, 165.092, 245.145, 327.52", \
            "24.457, 30.6928, 35.7795, 40.0618, 48.1029, 56.358, 73.6534, 91.6107, 128.653, 166.821, 245.894, 327.732", \
            "27.3404, 34.2299, 39.8539, 44.5049, 52.8433, 61.1222, 78.1543, 95.6731, 131.779, 169.15, 247.067, 328.099", \
            "32.637, 40.6979, 47.2469, 52.6713, 61.9734, 70.6262, 87.5469, 104.468, 139.075, 175.045, 250.636, 329.798", \
            "37.5262, 46.586, 53.8854, 60.0289, 70.4628, 79.7063, 96.8392, 113.423, 146.979, 181.9, 255.539, 332.951", \
            "42.1467, 52.0808, 60.0303, 66.8198, 78.3529, 88.2364, 105.729, 122.145, 155.005, 189.197, 261.353, 337.312", \
            "50.9199, 62.3517, 71.4463, 79.3318, 92.7336, 103.79, 122.151, 138.567, 170.778, 204.166, 274.463, 348.369"\
          );
        }
      }
    }
  }
  cell (NAND2xp5_ASAP7_75t_SL) {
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
      capacitance : 0.481078;
      rise_capacitance : 0.481078;
      fall_capacitance : 0.47079;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.506941;
      rise_capacitance : 0.506896;
      fall_capacitance : 0.506941;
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
        cell_rise (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "8.54915, 11.0638, 13.5072, 15.9199, 20.7733, 25.6948, 35.5807, 45.3795, 64.7557, 84.0616, 122.946, 162.369", \
            "10.1784, 12.7082, 15.1913, 17.6475, 22.5616, 27.4968, 37.3472, 47.1168, 66.4917, 85.8055, 124.568, 163.716", \
            "13.6433, 16.1801, 18.6235, 21.0696, 26.0144, 30.9798, 40.8474, 50.6222, 70.0254, 89.3559, 128.06, 167.087", \
            "19.4905, 22.7035, 25.4329, 27.9985, 33.044, 38.0444, 47.871, 57.5532, 76.821, 96.1361, 135.101, 174.547", \
            "24.2516, 28.3178, 31.6136, 34.5318, 39.95, 45.1182, 55.03, 64.6637, 83.7877, 103.039, 142.111, 181.747", \
            "28.348, 33.214, 37.1475, 40.524, 46.5047, 51.9753, 62.1386, 71.831, 90.9359, 110.155, 149.206, 188.779", \
            "35.2836, 41.4695, 46.6094, 50.9681, 58.3414, 64.668, 75.7226, 85.8457, 105.35, 124.694, 163.584, 202.697", \
            "41.2197, 48.366, 54.5081, 59.7716, 68.5815, 75.9214, 88.2651, 99.1874, 119.598, 139.324, 178.16, 216.776", \
            "46.6019, 54.4285, 61.3772, 67.428, 77.5886, 85.9873, 99.8694, 111.851, 133.523, 153.817, 192.791, 231.055", \
            "51.6414, 59.9681, 67.5808, 74.3184, 85.7249, 95.1732, 110.704, 123.884, 147.022, 168.009, 207.315, 245.397", \
            "61.063, 70.1499, 78.8409, 86.7407, 100.366, 111.795, 130.611, 146.274, 172.56, 195.157, 235.595, 273.752"\
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "7.38532, 9.67499, 11.9361, 14.1721, 18.6529, 23.1693, 32.2498, 41.3016, 59.2294, 77.0356, 112.787, 149.002", \
            "8.59163, 10.8938, 13.182, 15.4483, 19.9645, 24.4835, 33.5283, 42.5472, 60.4745, 78.3213, 114.041, 150.048", \
            "10.6252, 13.1144, 15.4679, 17.7569, 22.2846, 26.8039, 35.858, 44.9045, 62.8949, 80.7742, 116.475, 152.426", \
            "13.568, 16.7678, 19.5343, 22.0851, 26.9108, 31.545, 40.6181, 49.5938, 67.4169, 85.2184, 121.122, 157.549", \
            "15.7664, 19.6068, 22.8351, 25.7461, 31.0781, 36.0053, 45.3027, 54.2667, 71.9135, 89.6322, 125.702, 162.439", \
            "17.5109, 21.9325, 25.611, 28.8736, 34.7164, 39.9969, 49.689, 58.8001, 76.4882, 94.2213, 130.407, 167.229", \
            "20.0204, 25.4751, 30.0187, 33.9848, 40.8825, 46.9185, 57.6227, 67.3665, 85.7393, 103.785, 140.115, 176.724", \
            "21.7254, 28.0393, 33.3743, 38.0352, 46.0186, 52.8409, 64.6837, 75.2932, 94.8308, 113.449, 149.98, 186.278", \
            "22.9659, 29.9833, 36.0119, 41.3211, 50.3575, 57.964, 70.9836, 82.5335, 103.418, 122.755, 159.662, 195.78", \
            "23.8829, 31.4872, 38.1157, 44.0062, 54.0216, 62.3858, 76.5744, 89.0648, 111.326, 131.453, 168.918, 205.034", \
            "25.0205, 33.5701, 41.1681, 48.0117, 59.7097, 69.4634, 85.8748, 100.138, 125.012, 146.771, 185.752, 222.317"\
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "10.825, 16.0917, 21.3829, 26.648, 37.1824, 47.7899, 69.0756, 90.256, 132.395, 174.575, 259.37, 344.499", \
            "11.0253, 16.2835, 21.518, 26.7323, 37.238, 47.8443, 69.114, 90.2887, 132.407, 174.5, 258.983, 343.841", \
            "12.3126, 17.2731, 22.2393, 27.2762, 37.6205, 48.1466, 69.2863, 90.3752, 132.41, 174.377, 258.455, 343.152", \
            "16.4038, 21.1044, 25.5236, 30.0625, 39.7166, 49.7796, 70.2195, 90.7989, 132.257, 174.012, 258.383, 344.093", \
            "20.8103, 25.7671, 29.9661, 34.1648, 43.1508, 52.6529, 72.2499, 92.2486, 132.966, 174.281, 258.374, 344.339", \
            "24.7905, 30.3884, 34.7256, 38.8449, 47.4686, 56.5494, 75.4004, 94.8246, 134.681, 175.325, 258.514, 343.991", \
            "31.4563, 38.5873, 43.6924, 48.1715, 56.92, 65.6895, 83.5431, 101.965, 140.022, 179.109, 259.88, 343.55", \
            "37.1132, 45.424, 51.4802, 56.6553, 66.1613, 75.0722, 92.4559, 110.142, 146.633, 184.333, 262.917, 344.768", \
            "42.29, 51.3479, 58.3352, 64.3076, 74.7948, 84.0623, 101.348, 118.565, 153.862, 190.487, 267.398, 347.755", \
            "47.2203, 56.7427, 64.5787, 71.3384, 82.8471, 92.5733, 110.02, 126.991, 161.451, 197.298, 272.982, 352.159", \
            "56.7417, 66.829, 76.0775, 84.2185, 97.6404, 108.396, 126.603, 143.539, 177.191, 212.178, 286.334, 363.837"\
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "8.62358, 13.2115, 17.8394, 22.4567, 31.6945, 40.9766, 59.5992, 78.1893, 115.247, 152.249, 226.266, 300.297", \
            "8.88487, 13.4509, 17.993, 22.5431, 31.7097, 40.9498, 59.516, 78.0879, 115.158, 152.172, 226.137, 300.101", \
            "9.97645, 14.3082, 18.6537, 23.0992, 32.1659, 41.3327, 59.7505, 78.1925, 115.096, 152.024, 225.963, 300.159", \
            "12.8975, 17.176, 21.2478, 25.4152, 34.0423, 42.8883, 60.801, 78.8409, 115.168, 151.734, 225.526, 300.308", \
            "15.7795, 20.3355, 24.4124, 28.4553, 36.7305, 45.2389, 62.6112, 80.2618, 116.07, 152.3, 225.811, 300.732", \
            "18.5257, 23.4373, 27.6946, 31.7843, 39.9594, 48.2647, 65.1996, 82.4793, 117.733, 153.565, 226.591, 301.275", \
            "23.7589, 29.3131, 34.0518, 38.4452, 46.8815, 55.1367, 71.5757, 88.2321, 122.324, 157.207, 228.839, 302.462", \
            "28.791, 34.8331, 40.0049, 44.7475, 53.6477, 62.0836, 78.3966, 94.6534, 127.774, 161.772, 231.958, 304.316", \
            "33.6461, 40.0582, 45.5993, 50.6688, 60.0463, 68.7431, 85.1665, 101.243, 133.706, 167.022, 235.987, 307.176", \
            "38.3275, 45.039, 50.912, 56.2836, 66.1141, 75.0985, 91.7733, 107.833, 139.922, 172.762, 240.778, 310.97", \
            "47.2816, 54.504, 60.9679, 66.8797, 77.5417, 87.1105, 104.467, 120.77, 152.704, 185.079, 251.866, 320.558"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "7.72737, 9.08077, 10.3823, 12.9007, 15.3755, 20.2698, 25.1381, 34.9328, 44.7912, 64.4417, 83.9851, 162.786", \
            "9.25879, 10.6145, 11.933, 14.4822, 16.9811, 21.93, 26.8556, 36.6972, 46.5268, 66.0552, 85.4305, 163.218", \
            "12.5325, 13.9477, 15.3043, 17.8855, 20.3685, 25.2787, 30.2406, 40.229, 50.1598, 69.7736, 89.162, 166.792", \
            "17.9224, 19.7767, 21.4926, 24.5464, 27.2216, 32.1536, 37.0663, 47.0411, 57.0103, 76.7231, 96.2328, 174.582", \
            "22.1706, 24.5534, 26.7408, 30.4855, 33.5864, 38.957, 44.0559, 54.1468, 64.1223, 83.768, 103.228, 181.727", \
            "25.7639, 28.6036, 31.2172, 35.6596, 39.2796, 45.3201, 50.7812, 61.2079, 71.3154, 91.0032, 110.425, 188.803", \
            "31.8155, 35.3463, 38.6272, 44.2962, 48.9691, 56.5504, 62.9974, 74.5965, 85.3671, 105.664, 125.28, 203.331", \
            "37.0114, 41.0794, 44.874, 51.543, 57.1503, 66.2448, 73.7934, 86.8851, 98.6204, 119.993, 140.077, 217.964", \
            "41.72, 46.2611, 50.4883, 58.0027, 64.4291, 74.9243, 83.5586, 98.2113, 111.017, 133.674, 154.366, 232.303", \
            "46.107, 51.082, 55.693, 63.9524, 71.1099, 82.892, 92.5581, 108.744, 122.634, 146.644, 168.014, 246.233", \
            "54.2101, 59.9673, 65.2696, 74.8413, 83.2679, 97.3276, 108.879, 127.941, 143.912, 170.6, 193.42, 272.841"\
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "7.09578, 8.30221, 9.46493, 11.7343, 13.9877, 18.4824, 22.9676, 31.974, 41.0192, 59.0737, 77.0615, 149.257", \
            "8.40377, 9.65428, 10.8356, 13.1164, 15.3776, 19.8933, 24.3971, 33.4081, 42.4322, 60.4277, 78.3254, 149.976", \
            "10.8598, 12.2977, 13.5868, 15.952, 18.2297, 22.7541, 27.2749, 36.3204, 45.3641, 63.3723, 81.2655, 152.971", \
            "14.356, 16.3656, 18.135, 21.145, 23.756, 28.5355, 33.1345, 42.2032, 51.2106, 69.1389, 87.038, 159.334", \
            "16.7389, 19.2387, 21.4742, 25.2434, 28.3987, 33.8632, 38.8527, 48.2763, 57.3663, 75.2053, 92.9828, 165.15", \
            "18.552, 21.4444, 24.0613, 28.5026, 32.2093, 38.4858, 44.0153, 54.0527, 63.4172, 81.3818, 99.1114, 170.995", \
            "21.2575, 24.7877, 28.0093, 33.5581, 38.2416, 46.096, 52.8059, 64.4417, 74.7664, 93.6569, 111.724, 183.382", \
            "23.2169, 27.2913, 31.0033, 37.4492, 42.9507, 52.205, 60.0521, 73.4128, 84.9487, 105.303, 124.105, 196.04", \
            "24.6878, 29.2435, 33.3774, 40.5912, 46.7985, 57.2901, 66.1798, 81.209, 94.0065, 116.03, 135.749, 208.331", \
            "25.8177, 30.7942, 35.2986, 43.1896, 50.0208, 61.6186, 71.4573, 88.0483, 102.074, 125.8, 146.507, 220.038", \
            "27.4188, 33.0727, 38.1993, 47.2404, 55.1313, 68.63, 80.1278, 99.5053, 115.779, 142.746, 165.466, 241.593"\
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "9.3282, 12.0048, 14.6651, 19.9494, 25.214, 35.7234, 46.2276, 67.3136, 88.5246, 131.04, 173.532, 343.954", \
            "9.54094, 12.1224, 14.7106, 19.9142, 25.1514, 35.6714, 46.2144, 67.3372, 88.4842, 130.735, 172.927, 342.312", \
            "11.0864, 13.4368, 15.8149, 20.6679, 25.6164, 35.7625, 46.1982, 67.4233, 88.6888, 131.002, 173.087, 341.383", \
            "15.3996, 17.5917, 19.7207, 24.0526, 28.5536, 38.0259, 47.9494, 68.4405, 89.3033, 131.432, 173.626, 342.058", \
            "19.8059, 22.1232, 24.2355, 28.3948, 32.6747, 41.6693, 51.0673, 70.5346, 90.6183, 131.948, 173.936, 342.501", \
            "23.773, 26.3877, 28.6803, 33.0125, 37.3189, 46.1014, 55.0829, 73.5759, 92.8215, 133.084, 174.573, 342.613", \
            "30.5368, 33.8875, 36.7604, 41.9004, 46.6665, 55.6389, 64.2331, 81.3812, 99.2705, 137.45, 177.575, 342.872", \
            "36.2349, 40.2771, 43.7524, 49.834, 55.2563, 64.9208, 73.6612, 90.3168, 107.372, 143.877, 182.613, 344.315", \
            "41.2414, 45.8761, 49.8947, 56.8746, 62.9878, 73.5736, 82.7761, 99.5198, 116.15, 151.453, 189.042, 347.316", \
            "45.8062, 50.9339, 55.4258, 63.2195, 69.9956, 81.5625, 91.3675, 108.531, 125.029, 159.568, 196.304, 351.634", \
            "54.2356, 60.0897, 65.3412, 74.5015, 82.4439, 95.8548, 106.935, 125.386, 142.184, 176.188, 211.945, 362.851"\
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "8.62404, 10.9851, 13.3255, 17.9408, 22.5422, 31.7683, 41, 59.4909, 78.0571, 115.261, 152.448, 301.142", \
            "9.02546, 11.2131, 13.4492, 17.9724, 22.5413, 31.7485, 40.9886, 59.4938, 78.0194, 115.071, 152.091, 300.351", \
            "11.1028, 12.996, 14.986, 19.1603, 23.4424, 32.2016, 41.2273, 59.6468, 78.1643, 115.166, 152.086, 300.046", \
            "15.2914, 17.2126, 19.1483, 23.1028, 27.055, 35.0943, 43.516, 61.0979, 79.1269, 115.719, 152.554, 300.725", \
            "18.9143, 21.2015, 23.3913, 27.5324, 31.427, 39.1375, 47.1452, 63.9003, 81.2638, 117.001, 153.364, 300.743", \
            "22.1759, 24.8512, 27.3549, 31.8773, 35.9355, 43.6441, 51.415, 67.507, 84.2528, 119.054, 154.781, 300.874", \
            "28.0263, 31.2877, 34.2938, 39.6258, 44.2767, 52.5415, 60.2961, 75.7513, 91.7175, 125.103, 159.671, 302.589", \
            "33.2768, 36.9702, 40.35, 46.3668, 51.6284, 60.7435, 68.9107, 84.4811, 100.176, 132.704, 166.35, 305.889", \
            "38.0907, 42.1641, 45.8762, 52.4983, 58.3251, 68.3568, 77.1222, 93.2046, 108.924, 140.967, 173.904, 310.295", \
            "42.6022, 47.0202, 51.0457, 58.2303, 64.5812, 75.5095, 84.9215, 101.683, 117.592, 149.412, 181.831, 315.501", \
            "51.1386, 56.1187, 60.7125, 68.9274, 76.2166, 88.7626, 99.4035, 117.631, 134.157, 166.037, 197.867, 327.439"\
          );
        }
      }
    }
  }
  cell (XOR2xp5_ASAP7_75t_SL) {
    area : 0.13122;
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
      capacitance : 0.944629;
      rise_capacitance : 0.944629;
      fall_capacitance : 0.939691;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.79882;
      rise_capacitance : 0.788019;
      fall_capacitance : 0.79882;
    }
    pin (Y) {
      direction : output;
      function : "(A ^ B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 23.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.2549, 23.8856, 30.8931, 44.4637, 71.1546, 124.087, 230.633", \
            "21.755, 25.3411, 32.3337, 45.8886, 72.593, 125.514, 231.965", \
            "24.8324, 28.3572, 35.3732, 48.9508, 75.7064, 128.689, 235.073", \
            "30.1175, 33.6395, 40.6114, 54.1398, 80.9417, 134.133, 240.568", \
            "37.8598, 41.4299, 48.3458, 61.852, 88.6996, 142.003, 248.483", \
            "43.6983, 47.2498, 54.1231, 67.6623, 94.4996, 147.694, 254.165", \
            "48.5406, 52.0405, 58.8561, 72.413, 99.2255, 152.299, 258.779", \
            "56.5134, 59.8765, 66.5643, 80.1018, 106.874, 159.825, 266.405", \
            "63.1268, 66.3378, 72.9015, 86.3839, 113.139, 166.107, 272.878"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.8723, 21.6635, 24.7655, 30.2483, 40.5107, 60.4465, 100.371", \
            "21.2553, 23.0041, 26.1257, 31.616, 41.882, 61.846, 101.847", \
            "23.8804, 25.5508, 28.6928, 34.2036, 44.5028, 64.4993, 104.468", \
            "28.6932, 30.4255, 33.6056, 39.0458, 49.3818, 69.5169, 109.488", \
            "36.1614, 38.1174, 41.5536, 47.0695, 57.5243, 77.8318, 117.763", \
            "42.0715, 44.1158, 47.7571, 53.5247, 64.0351, 84.2847, 124.145", \
            "47.1716, 49.2386, 53.012, 59.0211, 69.5736, 89.7039, 129.523", \
            "55.8769, 57.9589, 61.9225, 68.3069, 78.9852, 98.9688, 138.841", \
            "63.2731, 65.395, 69.5081, 76.1575, 87.0032, 107.03, 147.17"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.9103, 23.7534, 37.5649, 65.358, 120.827, 231.471, 454.657", \
            "16.921, 23.7108, 37.5058, 65.3071, 120.826, 231.381, 454.609", \
            "16.9793, 23.7043, 37.5161, 65.3344, 120.761, 231.337, 454.442", \
            "17.139, 23.833, 37.6146, 65.4037, 120.673, 231.501, 454.235", \
            "17.7695, 24.3759, 37.9304, 65.5255, 120.732, 231.957, 454.345", \
            "18.5242, 24.9767, 38.2989, 65.6586, 120.819, 232.121, 454.575", \
            "19.3222, 25.5902, 38.6893, 65.8315, 120.917, 232.157, 454.766", \
            "20.8489, 26.7929, 39.5183, 66.3102, 121.196, 232.196, 455.046", \
            "22.2039, 27.9288, 40.3975, 66.936, 121.615, 232.366, 455.346"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.9978, 11.5514, 16.4786, 26.2763, 46.0312, 85.775, 166.597", \
            "9.08255, 11.5444, 16.475, 26.3104, 46.0037, 85.7311, 166.703", \
            "9.2064, 11.5486, 16.4451, 26.2624, 45.8975, 85.6765, 166.643", \
            "9.48523, 11.7876, 16.7561, 26.4158, 45.9182, 85.8177, 166.693", \
            "10.4665, 12.7601, 17.8131, 27.3053, 46.6113, 86.3683, 166.965", \
            "11.5619, 13.8056, 18.8434, 28.2222, 47.3445, 86.7922, 167.124", \
            "12.6868, 14.8423, 19.7894, 29.0246, 47.9791, 87.1517, 167.249", \
            "14.7489, 16.772, 21.4882, 30.4235, 49.1069, 87.8863, 167.565", \
            "16.4788, 18.4509, 22.9917, 31.7112, 50.2114, 88.7451, 168.079"\
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template_11x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "12.7621, 16.1735, 22.9394, 29.6416, 36.3145, 49.615, 62.8881, 89.3552, 115.727, 222.384", \
            "14.2002, 17.5244, 24.3271, 31.0611, 37.7651, 51.1198, 64.4155, 90.8575, 117.189, 223.43", \
            "16.7822, 19.9939, 26.8409, 33.601, 40.3105, 53.6813, 66.9899, 93.4564, 119.843, 225.942", \
            "21.4401, 24.961, 32.051, 38.8052, 45.4749, 58.8137, 72.1, 98.5585, 125.052, 231.606", \
            "25.2824, 29.38, 37.0785, 44.0422, 50.8277, 64.2556, 77.4938, 103.752, 130.157, 236.852", \
            "28.6168, 33.2616, 41.6777, 49.0215, 56.0442, 69.6727, 82.902, 108.974, 135.274, 241.968", \
            "34.4804, 39.9665, 49.6938, 57.9775, 65.6494, 79.9824, 93.4707, 119.634, 145.946, 252.57", \
            "39.6482, 45.7571, 56.6219, 65.849, 74.2363, 89.542, 103.627, 130.414, 156.971, 263.47", \
            "44.3315, 50.9683, 62.868, 72.9734, 82.06, 98.4344, 113.286, 140.954, 167.875, 274.29", \
            "48.6651, 55.7943, 68.6572, 79.5717, 89.3173, 106.751, 122.407, 151.044, 178.396, 284.861", \
            "56.6161, 64.7118, 79.3271, 91.6839, 102.618, 121.986, 139.144, 169.713, 198.038, 305.082"\
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "8.81934, 11.1565, 15.6925, 20.1895, 24.6973, 33.7411, 42.7974, 60.8311, 78.7075, 150.511", \
            "9.98923, 12.3184, 16.9189, 21.4605, 25.9895, 35.0122, 44.0087, 61.9526, 79.8519, 152.005", \
            "12.248, 14.5696, 19.2227, 23.7833, 28.322, 37.3381, 46.2983, 64.194, 82.1182, 154.288", \
            "15.838, 18.6541, 23.6965, 28.3282, 32.872, 41.8955, 50.8768, 68.8386, 86.8556, 159.056", \
            "18.5778, 21.9057, 27.6031, 32.5596, 37.2928, 46.5042, 55.551, 73.5439, 91.5875, 163.768", \
            "20.8089, 24.5911, 31.003, 36.4247, 41.463, 50.9911, 60.1532, 78.1934, 96.2551, 168.442", \
            "24.4271, 28.9754, 36.6875, 43.1288, 48.9114, 59.3315, 68.9324, 87.3614, 105.629, 178.155", \
            "27.3545, 32.5008, 41.3224, 48.741, 55.3015, 66.8071, 77.0876, 96.2768, 114.943, 188.024", \
            "29.7817, 35.4327, 45.2346, 53.5457, 60.8494, 73.4908, 84.5732, 104.729, 123.904, 197.644", \
            "31.8195, 37.9298, 48.6199, 57.7365, 65.7268, 79.4715, 91.3809, 112.585, 132.333, 206.852", \
            "35.0466, 42.0058, 54.2546, 64.7533, 73.9419, 89.675, 103.139, 126.452, 147.447, 223.919"\
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "18.3136, 25.1937, 39.1555, 53.1262, 67.0579, 94.8448, 122.586, 177.965, 233.264, 456.065", \
            "18.1968, 25.1453, 39.0359, 52.978, 66.9301, 94.8095, 122.632, 178.098, 233.469, 456.598", \
            "18.8878, 25.6565, 39.2644, 53.0877, 66.9569, 94.7233, 122.489, 177.961, 233.419, 456.5", \
            "21.4034, 27.6746, 40.9231, 54.4283, 67.9744, 95.1817, 122.567, 177.728, 233.178, 456.501", \
            "24.6072, 30.5044, 43.4626, 56.6221, 69.8248, 96.4458, 123.41, 178.113, 233.384, 456.641", \
            "27.8777, 33.6315, 46.4064, 59.2944, 72.2025, 98.2975, 124.856, 179.019, 233.973, 456.719", \
            "33.9166, 39.9717, 52.8466, 65.4319, 77.9356, 103.243, 129.132, 182.229, 236.376, 457.279", \
            "39.3348, 46.0197, 59.392, 71.9494, 84.2816, 109.145, 134.569, 186.77, 240.106, 458.613", \
            "44.3646, 51.7373, 65.7549, 78.4504, 90.7708, 115.44, 140.559, 192.058, 244.687, 460.675", \
            "49.1638, 57.1825, 71.8705, 84.7887, 97.1881, 121.818, 146.756, 197.732, 249.777, 463.356", \
            "58.401, 67.4644, 83.3957, 96.8541, 109.534, 134.336, 159.153, 209.507, 260.707, 470.116"\
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "11.9598, 16.5632, 25.9265, 35.2908, 44.6082, 63.1867, 81.7663, 118.918, 155.99, 304.617", \
            "12.268, 16.6528, 25.863, 35.225, 44.5658, 63.1724, 81.7406, 118.846, 155.957, 305.349", \
            "13.3021, 17.4496, 26.427, 35.6422, 44.8645, 63.2959, 81.7332, 118.685, 155.772, 305.397", \
            "16.3463, 20.3166, 28.8223, 37.5292, 46.3221, 64.1856, 82.2959, 118.944, 155.963, 305.814", \
            "19.4808, 23.5479, 31.9572, 40.3382, 48.8234, 66.1864, 83.8872, 119.92, 156.575, 305.993", \
            "22.4649, 26.7134, 35.2713, 43.5485, 51.8639, 68.8216, 86.0982, 121.391, 157.556, 306.172", \
            "28.0877, 32.6918, 41.7319, 50.1494, 58.4024, 74.9278, 91.6136, 125.75, 161.006, 307.528", \
            "33.3589, 38.3009, 47.8768, 56.5987, 64.9841, 81.4924, 97.9751, 131.495, 166.041, 309.991", \
            "38.3629, 43.661, 53.7852, 62.8477, 71.4418, 88.1532, 104.66, 137.88, 171.871, 313.108", \
            "43.1733, 48.8437, 59.5136, 68.9155, 77.7398, 94.7353, 111.361, 144.441, 177.995, 316.649", \
            "52.447, 58.849, 70.5598, 80.5987, 89.8666, 107.433, 124.337, 157.344, 190.284, 324.553"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.1056, 24.4146, 30.9733, 43.8586, 70.1262, 122.845, 229.218", \
            "22.4682, 25.7113, 32.3397, 45.2629, 71.5662, 124.457, 230.285", \
            "25.038, 28.2545, 35.0113, 48.1789, 74.6069, 127.634, 233.366", \
            "29.5035, 32.8055, 39.5956, 52.947, 79.4968, 132.557, 238.653", \
            "33.2239, 36.5891, 43.3308, 56.6995, 83.2697, 136.309, 242.616", \
            "36.3922, 39.7946, 46.4991, 59.8684, 86.4377, 139.434, 245.801", \
            "41.6231, 45.0782, 51.7674, 65.1433, 91.7058, 144.607, 250.909", \
            "45.8971, 49.4063, 56.1223, 69.4946, 96.0538, 148.892, 255.097", \
            "52.7386, 56.3654, 63.1543, 76.4867, 103.05, 155.871, 262.035", \
            "58.1738, 61.901, 68.7424, 82.0306, 108.61, 161.499, 267.784"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.459, 21.1915, 24.2312, 29.5861, 39.7923, 59.6896, 99.4627", \
            "20.726, 22.4001, 25.4288, 30.7681, 41.0144, 60.9832, 100.686", \
            "23.6229, 25.2442, 28.3113, 33.7078, 44.0219, 64.0314, 103.71", \
            "29.1119, 30.8186, 33.9773, 39.4972, 49.7661, 69.7316, 109.592", \
            "33.8242, 35.6524, 38.8378, 44.4635, 54.7302, 74.6939, 114.713", \
            "37.854, 39.7904, 42.9974, 48.723, 59.0473, 79.0358, 119.148", \
            "44.5352, 46.6489, 49.942, 55.8289, 66.2946, 86.3496, 126.541", \
            "50.0859, 52.3423, 55.7708, 61.7697, 72.336, 92.4392, 132.643", \
            "59.4021, 61.8837, 65.5988, 71.7412, 82.411, 102.555, 142.748", \
            "67.4367, 70.0826, 74.015, 80.2474, 90.9667, 111.148, 151.411"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.5063, 25.4406, 39.3363, 66.7917, 122.461, 234.032, 457.957", \
            "18.4933, 25.338, 39.157, 66.7558, 122.608, 234.125, 456.61", \
            "18.6916, 25.4585, 39.132, 66.7519, 122.482, 234.187, 456.545", \
            "18.5854, 25.4178, 39.172, 66.7451, 122.247, 234.055, 457.2", \
            "18.5136, 25.3189, 39.0948, 66.6603, 122.097, 233.753, 457.039", \
            "18.6062, 25.3206, 39.0343, 66.5501, 121.987, 233.52, 456.644", \
            "19.128, 25.6096, 39.0903, 66.4223, 121.857, 233.232, 455.883", \
            "19.8674, 26.1267, 39.3354, 66.4564, 121.826, 233.084, 455.432", \
            "21.4573, 27.3795, 40.1172, 66.846, 121.958, 233.027, 455.411", \
            "22.9577, 28.6428, 41.059, 67.4672, 122.262, 233.154, 455.925"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.03788, 11.6371, 16.6131, 26.4987, 46.1358, 86.0306, 166.859", \
            "9.06775, 11.6761, 16.5888, 26.3945, 46.0718, 85.9849, 166.641", \
            "9.10479, 11.7403, 16.6022, 26.3052, 45.9951, 85.9889, 166.635", \
            "9.59885, 12.1365, 16.9476, 26.5605, 46.1327, 85.9772, 166.636", \
            "10.1812, 12.6446, 17.3887, 26.9759, 46.5004, 86.1733, 166.699", \
            "10.7706, 13.2077, 17.8834, 27.4131, 46.8802, 86.4539, 166.838", \
            "12.0184, 14.4108, 18.9626, 28.2733, 47.5087, 86.9277, 167.103", \
            "13.3, 15.5929, 20.0503, 29.1028, 48.04, 87.2702, 167.281", \
            "15.6625, 17.7046, 22.0188, 30.6512, 49.0838, 87.9104, 167.61", \
            "17.6933, 19.5215, 23.6905, 32.0684, 50.1837, 88.6806, 168.092"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "12.1562, 13.9282, 15.7152, 19.1888, 22.5675, 29.2369, 35.8998, 49.2615, 62.6308, 89.2936, 115.873, 222.54", \
            "13.422, 15.1343, 16.8946, 20.3602, 23.7514, 30.4604, 37.163, 50.6041, 64.0612, 90.8789, 117.514, 223.606", \
            "15.7803, 17.4652, 19.2277, 22.7347, 26.1796, 32.9902, 39.7381, 53.1697, 66.6102, 93.4378, 120.091, 226.085", \
            "20.049, 22.0249, 23.9534, 27.5975, 31.0966, 37.9523, 44.7158, 58.1719, 71.6352, 98.5036, 125.26, 232.136", \
            "23.7306, 26.0443, 28.1966, 32.0927, 35.7389, 42.7875, 49.6901, 63.3123, 76.8086, 103.608, 130.335, 237.559", \
            "26.9069, 29.5127, 31.9092, 36.1772, 40.0991, 47.5408, 54.7102, 68.6154, 82.184, 108.917, 135.554, 242.574", \
            "32.2576, 35.3451, 38.2126, 43.3219, 47.9386, 56.419, 64.3024, 79.0201, 92.9363, 119.811, 146.33, 252.303", \
            "36.8222, 40.3194, 43.608, 49.509, 54.8032, 64.3292, 72.9642, 88.6445, 103.113, 130.495, 157.132, 262.323", \
            "40.9406, 44.8124, 48.4768, 55.0751, 60.9665, 71.4359, 80.7839, 97.4531, 112.556, 140.677, 167.668, 272.75", \
            "44.7633, 48.9861, 52.9878, 60.1988, 66.6141, 77.9262, 87.9364, 105.573, 121.336, 150.323, 177.829, 283.388", \
            "51.7725, 56.6449, 61.2352, 69.4877, 76.7941, 89.5743, 100.776, 120.239, 137.336, 168.207, 196.968, 304.494"\
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "8.85995, 10.0378, 11.2233, 13.5343, 15.8042, 20.3333, 24.8728, 33.9514, 42.997, 60.9806, 78.8993, 150.934", \
            "10.2681, 11.3886, 12.5567, 14.8809, 17.1663, 21.6852, 26.1968, 35.2593, 44.3453, 62.4493, 80.4256, 152.137", \
            "13.0404, 14.1786, 15.3619, 17.7235, 20.0404, 24.5822, 29.0794, 38.1055, 47.1923, 65.3487, 83.3795, 155.212", \
            "17.4989, 19.0635, 20.557, 23.2913, 25.799, 30.4996, 35.0426, 44.04, 53.0326, 71.0404, 89.1014, 161.863", \
            "20.8686, 22.8239, 24.6422, 27.8738, 30.7417, 35.9222, 40.7603, 50.0296, 59.0541, 76.9471, 94.959, 167.927", \
            "23.5505, 25.8166, 27.9257, 31.6751, 34.9793, 40.8321, 46.1412, 55.9414, 65.1715, 83.1195, 101.071, 173.592", \
            "27.6978, 30.4699, 33.0832, 37.7866, 41.9475, 49.2227, 55.6215, 66.8631, 76.905, 95.5283, 113.547, 184.637", \
            "30.8883, 34.0807, 37.1195, 42.6318, 47.5223, 56.0476, 63.4795, 76.3082, 87.4636, 107.336, 125.796, 196.066", \
            "33.5147, 37.0709, 40.4756, 46.6737, 52.1742, 61.7568, 70.1115, 84.4868, 96.8387, 118.263, 137.495, 207.951", \
            "35.7815, 39.6597, 43.3838, 50.1713, 56.1926, 66.6875, 75.8666, 91.6882, 105.216, 128.309, 148.525, 219.998", \
            "39.6608, 44.0896, 48.3471, 56.1057, 62.9904, 75.0345, 85.6423, 104.036, 119.738, 146.138, 168.556, 243.469"\
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "16.6212, 20.1103, 23.6115, 30.5875, 37.5224, 51.332, 65.1441, 92.885, 120.737, 176.507, 232.27, 456.199", \
            "16.6491, 20.0927, 23.5363, 30.4342, 37.3429, 51.1868, 65.069, 92.9405, 120.881, 176.709, 232.379, 454.964", \
            "17.0903, 20.4074, 23.7689, 30.5618, 37.391, 51.0927, 64.836, 92.4909, 120.337, 176.201, 231.965, 454.209", \
            "20.1564, 23.2824, 26.3648, 32.6671, 39.1319, 52.3068, 65.6708, 92.8547, 120.481, 176.239, 232.075, 455.207", \
            "23.5921, 26.7388, 29.6823, 35.6026, 41.7334, 54.4603, 67.5375, 94.2592, 121.458, 176.53, 231.931, 455.081", \
            "26.7284, 30.0451, 33.0245, 38.8014, 44.7238, 57.1017, 69.8958, 96.0873, 122.787, 177.045, 231.906, 454.577", \
            "32.5242, 36.2984, 39.5658, 45.5173, 51.3821, 63.4487, 75.8145, 101.016, 126.733, 179.357, 233.079, 453.812", \
            "37.9405, 42.0762, 45.658, 52.0997, 58.2711, 70.505, 82.6996, 107.197, 132.109, 183.338, 236.013, 454.155", \
            "42.9626, 47.3456, 51.203, 58.2416, 64.8982, 77.5794, 89.7971, 113.9, 138.27, 188.486, 240.327, 455.884", \
            "47.6385, 52.2016, 56.3028, 63.9321, 71.1133, 84.3575, 96.7299, 120.706, 144.78, 194.354, 245.588, 458.877", \
            "56.3052, 61.1392, 65.6609, 74.2981, 82.3954, 96.793, 109.704, 133.997, 158.018, 207.132, 257.713, 467.672"\
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "12.0024, 14.2755, 16.6035, 21.2799, 25.9495, 35.2688, 44.5772, 63.2027, 81.845, 119.099, 156.321, 305.837", \
            "12.2656, 14.4224, 16.6853, 21.2861, 25.904, 35.1627, 44.4546, 63.1196, 81.8418, 119.24, 156.48, 305.174", \
            "13.8049, 15.7265, 17.8078, 22.1408, 26.5556, 35.5314, 44.6192, 63.0274, 81.6628, 119.087, 156.349, 304.852", \
            "18.2054, 20.123, 22.0217, 25.879, 29.8367, 38.0326, 46.5266, 64.1815, 82.397, 119.401, 156.542, 306.127", \
            "22.2284, 24.4218, 26.415, 30.2071, 33.9791, 41.7437, 49.8427, 66.8094, 84.4025, 120.419, 156.96, 306.257", \
            "25.7183, 28.2328, 30.446, 34.4552, 38.2978, 46.0254, 53.9646, 70.4286, 87.4333, 122.393, 158.173, 306.008", \
            "31.8493, 34.9211, 37.6095, 42.3074, 46.6267, 54.898, 62.9627, 78.9565, 95.1183, 128.355, 162.7, 306.248", \
            "37.3564, 40.8307, 43.9211, 49.3481, 54.2711, 63.3521, 71.7971, 87.7936, 103.525, 135.684, 168.992, 308.379", \
            "42.4721, 46.2403, 49.659, 55.7515, 61.2597, 71.1625, 80.075, 96.3619, 111.967, 143.583, 176.268, 312.401", \
            "47.3343, 51.3293, 55.0206, 61.688, 67.7196, 78.3901, 87.8007, 104.563, 120.263, 151.729, 184.099, 317.866", \
            "56.6617, 60.9949, 65.1151, 72.6915, 79.5695, 91.5911, 102, 120.007, 136.323, 168.225, 200.509, 331.394"\
          );
        }
      }
    }
  }
}
