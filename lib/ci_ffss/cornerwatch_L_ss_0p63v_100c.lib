/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_L_ss_0p63v_100c) {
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
  nom_voltage : 0.63;
  nom_temperature : 100;
  operating_conditions (ss_0p63v_100c) {
    process : 1;
    voltage : 0.63;
    temperature : 100;
  }
  default_operating_conditions : ss_0p63v_100c;
  voltage_map (VDD, 0.63);
  voltage_map (VSS, 0);
  lu_table_template (delay_template_9x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
    index_2 ("0.72, 1.035, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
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
      capacitance : 0.517121;
      rise_capacitance : 0.517117;
      fall_capacitance : 0.517121;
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
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "19.9378, 24.2619, 32.2587, 47.6938, 78.0617, 138.354, 260", \
            "21.1939, 25.4665, 33.42, 48.8245, 79.2321, 139.705, 261.604", \
            "23.9121, 28.1168, 36.0275, 51.4454, 81.8791, 142.303, 263.962", \
            "28.7135, 32.9532, 40.8757, 56.2929, 86.6974, 147.124, 268.782", \
            "32.5591, 36.8725, 44.8347, 60.2436, 90.6049, 151.073, 272.855", \
            "35.7435, 40.136, 48.1458, 63.555, 93.8835, 154.38, 276.228", \
            "40.3105, 44.8538, 52.9602, 68.385, 98.6737, 159.18, 280.998", \
            "45.0384, 49.7855, 58.0246, 73.4829, 103.743, 164.226, 285.871", \
            "50.9285, 55.9672, 64.4009, 79.9285, 110.197, 170.651, 291.991", \
            "56.9737, 62.3002, 70.9475, 86.5958, 116.96, 177.451, 298.505"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "22.0374, 25.9836, 32.6918, 45.088, 69.0025, 116.019, 211.398", \
            "23.2135, 27.1238, 33.8045, 46.1741, 70.0976, 117.285, 213.192", \
            "25.8599, 29.7118, 36.3762, 48.7771, 72.6887, 119.718, 215.318", \
            "31.0271, 34.9322, 41.6417, 54.0373, 77.8913, 124.866, 220.334", \
            "35.3609, 39.3638, 46.1726, 58.5983, 82.4547, 129.563, 225.209", \
            "38.9971, 43.0996, 50.0235, 62.5077, 86.3904, 133.627, 229.391", \
            "44.262, 48.5371, 55.6689, 68.2822, 92.2154, 139.575, 235.308", \
            "49.807, 54.301, 61.6895, 74.4729, 98.4539, 145.837, 241.296", \
            "56.9436, 61.7434, 69.4724, 82.4958, 106.556, 153.916, 248.884", \
            "64.6289, 69.7243, 77.7807, 91.0857, 115.339, 162.767, 257.317"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.2376, 22.2441, 38.8369, 72.5699, 140.847, 278.138, 552.263", \
            "14.1994, 22.2555, 38.8557, 72.6514, 141.09, 278.509, 552.64", \
            "14.2741, 22.3421, 38.8843, 72.5854, 140.999, 278.336, 552.407", \
            "14.892, 22.8149, 39.1432, 72.6694, 140.914, 277.981, 552.216", \
            "15.7258, 23.4863, 39.5694, 72.9099, 140.95, 277.752, 552.072", \
            "16.5882, 24.2148, 40.0602, 73.1986, 141.037, 277.626, 551.938", \
            "18.0416, 25.4976, 40.9783, 73.7534, 141.258, 277.574, 551.762", \
            "19.7675, 27.0811, 42.1963, 74.5343, 141.639, 277.696, 551.659", \
            "22.1895, 29.3606, 44.0836, 75.8627, 142.42, 278.136, 551.743", \
            "24.9723, 32.002, 46.4127, 77.6789, 143.678, 278.999, 552.199"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.8562, 18.6954, 30.4961, 54.4372, 103.234, 202.128, 400.206", \
            "12.8226, 18.7594, 30.5492, 54.4723, 103.348, 202.297, 400.161", \
            "12.7821, 18.7589, 30.5351, 54.4342, 103.322, 202.244, 399.938", \
            "13.3926, 19.1803, 30.7442, 54.4936, 103.242, 202.013, 399.948", \
            "14.4039, 20.0314, 31.3645, 54.8916, 103.366, 201.909, 400.118", \
            "15.4493, 20.9858, 32.1313, 55.4319, 103.628, 201.961, 400.337", \
            "17.1337, 22.598, 33.492, 56.4267, 104.196, 202.218, 400.641", \
            "19.0117, 24.4427, 35.1108, 57.6506, 104.96, 202.608, 400.781", \
            "21.4958, 26.8986, 37.3522, 59.4424, 106.178, 203.228, 400.697", \
            "24.2273, 29.5813, 39.8927, 61.6292, 107.829, 204.15, 400.593"\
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
      capacitance : 0.593595;
      rise_capacitance : 0.593584;
      fall_capacitance : 0.593595;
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
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.035, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "7.87205, 9.55605, 11.7382, 15.5908, 19.4242, 26.1097, 34.6566, 45.9863, 64.8002, 87.3602, 124.988, 245.95", \
            "9.19046, 10.8738, 13.0287, 16.8307, 20.6298, 27.2853, 35.8325, 47.2042, 66.1316, 88.8343, 126.623, 247.345", \
            "11.6274, 13.4526, 15.6785, 19.4988, 23.2747, 29.8706, 38.3535, 49.6809, 68.6075, 91.366, 129.273, 249.96", \
            "15.3128, 17.6966, 20.4533, 24.8315, 28.8554, 35.5467, 43.9216, 55.0121, 73.5987, 96.1388, 134.029, 255.498", \
            "17.9666, 20.8678, 24.2151, 29.3959, 33.9399, 41.1113, 49.6896, 60.75, 79.0922, 101.371, 139.055, 260.696", \
            "20.1074, 23.4203, 27.2663, 33.2129, 38.3411, 46.186, 55.2153, 66.4918, 84.8203, 106.945, 144.417, 265.843", \
            "23.6338, 27.5601, 32.1454, 39.3209, 45.5192, 54.8236, 65.0876, 77.2579, 96.1277, 118.326, 155.608, 276.422", \
            "26.5965, 30.9935, 36.1191, 44.2218, 51.3046, 61.9657, 73.5591, 86.8974, 106.763, 129.416, 166.848, 287.336", \
            "30.9581, 36.0412, 41.9265, 51.3184, 59.669, 72.3933, 86.1907, 101.684, 123.694, 147.609, 185.863, 306.674", \
            "35.5772, 41.4425, 48.1962, 59.0176, 68.7457, 83.7269, 100.022, 118.103, 142.952, 168.803, 208.67, 331.049"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.035, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "6.63853, 7.93969, 9.63653, 12.6434, 15.6348, 20.8452, 27.5134, 36.3729, 51.0923, 68.7185, 98.0917, 192.848", \
            "8.00645, 9.33216, 11.0055, 13.9522, 16.9029, 22.0894, 28.7719, 37.6703, 52.4651, 70.1947, 99.7096, 194.362", \
            "10.3467, 11.8743, 13.6675, 16.6727, 19.6197, 24.7883, 31.4632, 40.3639, 55.1806, 72.9546, 102.549, 197.013", \
            "13.5402, 15.6757, 18.0768, 21.7952, 25.1261, 30.5309, 37.1599, 45.8446, 60.3517, 77.9591, 107.602, 202.65", \
            "15.7193, 18.3531, 21.3292, 25.8838, 29.8056, 35.8091, 42.748, 51.4992, 65.883, 83.3339, 112.839, 207.698", \
            "17.4424, 20.4604, 23.8864, 29.1648, 33.6812, 40.4353, 47.9487, 57.0655, 71.6245, 89.0591, 118.417, 212.67", \
            "20.2095, 23.8329, 27.9211, 34.3042, 39.8358, 48.0902, 57.0168, 67.3187, 82.8454, 100.679, 130.025, 223.131", \
            "22.4092, 26.547, 31.1539, 38.3702, 44.7028, 54.2507, 64.5592, 76.2226, 93.1256, 111.76, 141.521, 234.212", \
            "25.3405, 30.2584, 35.6441, 44.0485, 51.5017, 62.9043, 75.3285, 89.2823, 108.815, 129.276, 160.456, 254.052", \
            "28.0157, 33.7601, 40.0174, 49.736, 58.3884, 71.7501, 86.4512, 102.985, 125.732, 148.723, 182.326, 278.844"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.035, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "11.679, 15.3557, 20.1861, 28.7603, 37.2898, 52.1929, 71.3857, 97.0221, 139.721, 190.808, 275.742, 547.574", \
            "12.3066, 15.788, 20.4399, 28.8315, 37.2685, 52.0939, 71.2441, 96.8612, 139.575, 190.728, 275.784, 547.499", \
            "14.4689, 17.5997, 21.8586, 29.753, 37.8596, 52.2989, 71.1384, 96.5388, 139.174, 190.427, 275.727, 547.598", \
            "19.6283, 22.6552, 26.5916, 33.7888, 41.2348, 54.7256, 72.6971, 97.3616, 139.351, 190.241, 275.226, 546.679", \
            "24.4669, 27.7783, 31.7913, 38.7456, 45.805, 58.6161, 75.8497, 99.7539, 140.857, 191.087, 275.528, 546.744", \
            "28.7086, 32.4294, 36.7369, 43.8077, 50.7522, 63.1925, 79.8853, 103.107, 143.253, 192.637, 276.244, 546.878", \
            "35.8575, 40.3866, 45.512, 53.4261, 60.701, 73.1032, 89.2586, 111.5, 149.94, 197.542, 279.011, 546.877", \
            "42.0037, 47.1671, 53.0955, 62.1426, 70.1353, 83.1076, 99.3102, 121.088, 158.323, 204.406, 283.717, 547.632", \
            "51.7441, 57.7104, 64.7964, 75.7999, 85.2904, 99.8628, 116.906, 138.715, 174.911, 219.231, 295.605, 552.717", \
            "63.4683, 70.3004, 78.6092, 91.7788, 103.084, 119.874, 138.47, 161.07, 197.145, 240.468, 314.692, 565.394"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.035, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "8.39785, 11.0468, 14.508, 20.6565, 26.7955, 37.5354, 51.3347, 69.7193, 100.322, 136.976, 198.01, 393.877", \
            "9.00287, 11.4872, 14.7871, 20.7613, 26.8103, 37.4732, 51.2327, 69.6193, 100.305, 137.102, 198.298, 393.86", \
            "11.2858, 13.477, 16.4199, 21.9137, 27.6384, 37.9294, 51.4004, 69.5927, 100.205, 137.079, 198.452, 393.931", \
            "16.1659, 18.3722, 21.1739, 26.1766, 31.3341, 40.7519, 53.3862, 70.7918, 100.557, 136.844, 197.767, 393.387", \
            "20.5514, 23.0461, 26.0623, 31.1091, 36.0867, 45.0245, 57.0166, 73.654, 102.384, 137.791, 197.902, 393.225", \
            "24.4954, 27.3124, 30.6417, 35.9826, 41.0262, 49.8086, 61.4114, 77.4553, 105.245, 139.743, 198.888, 393.399", \
            "31.5457, 34.9216, 38.8812, 45.0411, 50.5482, 59.5852, 70.9903, 86.3854, 112.79, 145.68, 202.767, 394.236", \
            "37.9558, 41.7615, 46.2569, 53.2625, 59.3974, 69.089, 80.8083, 96.1009, 121.722, 153.382, 208.55, 396.12", \
            "48.3916, 52.8029, 58.0793, 66.4556, 73.76, 84.9555, 97.7959, 113.608, 138.775, 169.065, 221.64, 402.819", \
            "60.9949, 66.1729, 72.3894, 82.3969, 91.1591, 104.378, 118.917, 135.838, 161.238, 190.718, 241.285, 416.523"\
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
      capacitance : 0.470761;
      rise_capacitance : 0.470761;
      fall_capacitance : 0.46456;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.496753;
      rise_capacitance : 0.496731;
      fall_capacitance : 0.496753;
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
        cell_rise (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "9.01242, 11.9462, 14.8197, 17.6597, 22.6165, 28.9977, 37.5, 51.61, 68.4866, 96.6582, 188.159", \
            "10.2653, 13.1591, 16.0359, 18.8997, 23.905, 30.3302, 38.8597, 52.9771, 69.8346, 97.9461, 189.261", \
            "12.9048, 15.8269, 18.6653, 21.4866, 26.4423, 32.8454, 41.3745, 55.5024, 72.3671, 100.476, 191.751", \
            "17.2076, 20.8393, 24.0635, 27.0982, 32.2089, 38.6413, 47.1322, 61.1949, 78.0326, 106.154, 197.21", \
            "23.165, 28.1289, 32.4533, 36.3439, 42.477, 49.6695, 58.6942, 73.1299, 90.0549, 117.948, 207.077", \
            "27.2786, 33.0785, 38.1306, 42.6586, 49.7085, 57.7864, 67.6421, 82.9048, 100.275, 128.236, 215.921", \
            "31.8886, 38.515, 44.2635, 49.4361, 57.5041, 66.6901, 77.7224, 94.3392, 112.622, 141.138, 228.109", \
            "38.1362, 45.7468, 52.3185, 58.2828, 67.6724, 78.395, 91.1815, 110.022, 130.038, 160.055, 247.825", \
            "45.1509, 53.7986, 61.2633, 68.0867, 78.9205, 91.3472, 106.114, 127.569, 149.806, 182.116, 272.564"\
          );
        }
        cell_fall (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.86793, 10.4984, 13.0869, 15.6558, 20.1412, 25.9161, 33.6154, 46.397, 61.6796, 87.1681, 169.849", \
            "8.72345, 11.4053, 13.965, 16.5293, 21.0413, 26.849, 34.5669, 47.3585, 62.654, 88.1793, 171.003", \
            "10.1645, 13.0749, 15.6741, 18.2389, 22.7459, 28.5534, 36.2633, 49.0186, 64.2587, 89.7012, 172.391", \
            "12.1219, 15.6127, 18.6285, 21.4677, 26.2382, 32.1871, 39.9592, 52.7343, 67.9787, 93.4233, 175.851", \
            "14.3976, 18.9391, 22.7696, 26.2781, 31.9042, 38.5498, 46.8737, 60.1314, 75.6223, 101.098, 182.384", \
            "15.4184, 20.8203, 25.2641, 29.2801, 35.6268, 42.9649, 51.9374, 65.8637, 81.7675, 107.431, 187.929", \
            "16.0551, 22.4473, 27.6074, 32.2128, 39.4167, 47.6304, 57.4928, 72.4446, 89.1035, 115.366, 195.805", \
            "16.2943, 23.9145, 30.0448, 35.4645, 43.8657, 53.3424, 64.567, 81.2341, 99.3303, 127.068, 209.037", \
            "16.0292, 24.8035, 31.9284, 38.2076, 47.9005, 58.7849, 71.591, 90.3599, 110.353, 140.285, 225.506"\
          );
        }
        rise_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "13.1844, 19.5308, 25.9139, 32.3148, 43.5225, 57.8936, 76.9834, 108.731, 146.856, 210.589, 415.346", \
            "13.4812, 19.6959, 25.9789, 32.317, 43.4714, 57.8325, 76.9558, 108.778, 146.951, 210.604, 414.218", \
            "15.5007, 21.2078, 27.0873, 33.1361, 43.9583, 58.0808, 77.0678, 108.881, 147.131, 210.767, 413.362", \
            "20.4168, 25.7707, 31.166, 36.7205, 46.7695, 60.102, 78.3368, 109.444, 147.389, 211.101, 415.134", \
            "29.3875, 35.7878, 41.3449, 46.6162, 55.7763, 67.8216, 84.4772, 113.484, 149.665, 211.769, 415.802", \
            "35.954, 43.4557, 49.693, 55.3182, 64.6123, 76.3728, 92.3434, 120.031, 154.719, 214.835, 415.621", \
            "43.3808, 51.8554, 58.9978, 65.3713, 75.5293, 87.7546, 103.67, 130.512, 163.849, 221.82, 417.758", \
            "53.7404, 63.0481, 71.316, 78.8917, 90.8574, 104.615, 121.415, 148.107, 180.333, 236.096, 425.655", \
            "65.9558, 75.9887, 85.3831, 94.2606, 108.362, 124.172, 142.511, 169.913, 201.748, 256.058, 439.827"\
          );
        }
        fall_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "10.2059, 15.7029, 21.1898, 26.6771, 36.3044, 48.687, 65.1573, 92.5465, 125.418, 180.322, 356.963", \
            "10.4332, 15.8018, 21.2529, 26.7072, 36.2829, 48.6318, 65.1022, 92.5368, 125.471, 180.413, 356.523", \
            "11.9393, 16.9306, 22.1208, 27.3865, 36.7222, 48.8765, 65.2307, 92.6664, 125.679, 180.619, 356.065", \
            "15.7301, 20.5149, 25.3211, 30.2219, 39.0061, 50.5894, 66.3867, 93.2796, 126.009, 180.823, 356.617", \
            "23.0343, 28.1724, 33.0018, 37.7195, 45.9493, 56.6955, 71.4467, 96.9472, 128.472, 182.052, 357.083", \
            "29.0894, 34.5954, 39.6715, 44.5215, 52.7637, 63.2962, 77.6174, 102.323, 132.896, 185.065, 357.396", \
            "36.4358, 42.3106, 47.7345, 52.8867, 61.4697, 72.1498, 86.3778, 110.563, 140.245, 190.847, 359.365", \
            "47.112, 53.4188, 59.3747, 65.0672, 74.4074, 85.66, 100.165, 124.099, 152.94, 201.848, 365.565", \
            "60.1078, 66.8685, 73.4659, 79.8071, 90.0853, 102.11, 117.089, 141.032, 169.333, 217.009, 376.583"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "8.21975, 11.2705, 14.2018, 17.0845, 22.1108, 28.5611, 37.118, 51.2916, 68.2534, 96.5367, 187.238", \
            "9.471, 12.5574, 15.4284, 18.2667, 23.2669, 29.7282, 38.3229, 52.5727, 69.6081, 97.925, 188.367", \
            "11.9087, 15.2431, 18.0989, 20.8734, 25.7919, 32.2266, 40.8423, 55.1376, 72.1995, 100.548, 191.401", \
            "15.6081, 19.8204, 23.1883, 26.2035, 31.2429, 37.6714, 46.2254, 60.3961, 77.3293, 105.597, 196.978", \
            "18.3007, 23.2813, 27.3164, 30.822, 36.3836, 43.1282, 51.8312, 66.0004, 82.8165, 110.894, 202.053", \
            "20.5467, 26.1167, 30.7259, 34.7346, 40.9586, 48.2334, 57.3175, 71.7251, 88.5569, 116.479, 207.085", \
            "23.9587, 30.3408, 35.7331, 40.4911, 47.851, 56.2238, 66.2782, 81.5246, 98.704, 126.597, 216.228", \
            "27.7588, 35.0057, 41.1543, 46.6571, 55.2706, 65.0428, 76.5245, 93.2387, 111.259, 139.558, 228.575", \
            "32.7737, 41.1562, 48.2459, 54.6585, 64.8651, 76.5592, 90.1796, 109.365, 129.08, 158.656, 248.118", \
            "38.1604, 47.7859, 55.9371, 63.3498, 75.263, 89.0263, 105.032, 127.197, 149.238, 180.982, 272.482"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.60715, 10.3256, 12.9402, 15.5105, 20.0061, 25.8059, 33.5312, 46.3475, 61.6733, 87.2002, 169.359", \
            "8.73253, 11.4955, 14.0823, 16.6316, 21.114, 26.9131, 34.6487, 47.504, 62.8796, 88.4253, 170.298", \
            "10.7707, 13.8271, 16.4646, 19.0068, 23.4618, 29.2455, 36.981, 49.849, 65.2433, 90.8372, 173.092", \
            "13.5595, 17.565, 20.8088, 23.7053, 28.4483, 34.3372, 42.046, 54.7628, 69.9931, 95.4803, 178.136", \
            "15.3681, 20.1612, 24.0908, 27.525, 32.8943, 39.2084, 47.155, 59.9402, 75.0879, 100.403, 182.687", \
            "16.7509, 22.1388, 26.6252, 30.5641, 36.6335, 43.5475, 51.9654, 65.1074, 80.3637, 105.597, 187.224", \
            "18.6327, 24.8602, 30.1, 34.7617, 41.9569, 50.012, 59.5093, 73.7029, 89.5163, 114.914, 195.534", \
            "20.3975, 27.5588, 33.5657, 38.947, 47.3385, 56.7619, 67.7322, 83.5901, 100.501, 126.603, 206.868", \
            "22.2416, 30.6287, 37.6366, 43.9108, 53.7864, 65.0041, 78.0594, 96.5191, 115.421, 143.28, 224.855", \
            "23.8026, 33.4044, 41.4845, 48.7078, 60.1227, 73.1988, 88.4782, 109.915, 131.385, 161.985, 247.087"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "11.1624, 17.5426, 23.9832, 30.3787, 41.4999, 55.7533, 74.7876, 106.688, 145.193, 209.491, 412.747", \
            "11.4775, 17.5257, 23.8515, 30.2137, 41.3457, 55.6533, 74.7741, 106.805, 145.409, 209.717, 412.713", \
            "13.6842, 19.0456, 24.9206, 30.9999, 41.84, 55.941, 74.901, 106.762, 145.214, 209.382, 413.262", \
            "18.7794, 23.8554, 29.1641, 34.6842, 44.7019, 58.005, 76.2075, 107.239, 145.068, 208.718, 414.073", \
            "23.259, 28.9127, 34.2533, 39.5568, 49.0401, 61.6653, 79.0964, 109.122, 146.07, 208.812, 414.305", \
            "27.2159, 33.6841, 39.3644, 44.7006, 53.95, 66.1288, 82.9484, 112.049, 148.074, 209.719, 414.244", \
            "33.4472, 41.2002, 47.6648, 53.366, 62.7182, 74.5983, 90.7632, 118.635, 153.26, 213.002, 414.429", \
            "40.7309, 49.6326, 57.0505, 63.4537, 73.5129, 85.6676, 101.64, 128.654, 162.016, 219.74, 416.43", \
            "50.9575, 61.0301, 69.7046, 77.3127, 89.022, 102.412, 119.003, 145.789, 178.107, 233.669, 423.568", \
            "62.8209, 74.1136, 84.2285, 93.3232, 107.292, 122.691, 140.723, 168.184, 200.112, 254.104, 437.294"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "10.1912, 15.724, 21.2474, 26.7392, 36.3224, 48.6383, 65.0835, 92.5867, 125.707, 180.955, 356.539", \
            "10.6202, 15.8658, 21.227, 26.6393, 36.1833, 48.5176, 65.0169, 92.6153, 125.816, 181.064, 356.15", \
            "12.8418, 17.6348, 22.5718, 27.66, 36.8243, 48.8759, 65.1724, 92.6161, 125.747, 181.003, 356.888", \
            "17.5661, 22.4013, 27.0397, 31.7084, 40.1232, 51.3577, 66.8276, 93.3339, 125.772, 180.516, 357.652", \
            "21.6958, 27.0106, 31.8264, 36.4619, 44.5888, 55.316, 70.1036, 95.6282, 127.163, 180.951, 357.646", \
            "25.4785, 31.3057, 36.4404, 41.217, 49.3446, 59.853, 74.2167, 98.9866, 129.698, 182.411, 357.503", \
            "31.7121, 38.2839, 43.9889, 49.1425, 57.5937, 68.1343, 82.2116, 106.187, 135.81, 186.793, 357.991", \
            "39.2595, 46.5551, 52.8895, 58.5733, 67.6987, 78.7025, 92.9369, 116.573, 145.352, 194.636, 360.83", \
            "50.0871, 58.3103, 65.5149, 72.0278, 82.3988, 94.5221, 109.555, 133.441, 161.658, 209.277, 369.333", \
            "62.8421, 72.1716, 80.476, 88.0392, 100.033, 113.729, 130.057, 154.788, 182.949, 229.524, 384.399"\
          );
        }
      }
    }
  }
}
