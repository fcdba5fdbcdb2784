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
    index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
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
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 1.98, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 8.28, 11.52, 15.84, 23.04, 46.08");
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
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "18.8525, 22.7085, 29.6292, 43.0489, 69.2773, 121.005, 225.779", \
            "20.4299, 24.2034, 31.0504, 44.4703, 70.7037, 122.338, 226.534", \
            "23.6044, 27.282, 34.2131, 47.7125, 74.0219, 125.765, 229.571", \
            "29.3787, 33.0808, 40.0339, 53.4221, 79.7861, 131.822, 235.621", \
            "34.2024, 38.0318, 44.9578, 58.192, 84.5595, 136.799, 240.825", \
            "38.2451, 42.2072, 49.1562, 62.3067, 88.6484, 140.971, 245.16", \
            "44.0723, 48.2253, 55.3005, 68.4403, 94.6972, 146.989, 251.287", \
            "50.1279, 54.4584, 61.744, 74.9714, 101.104, 153.246, 257.546", \
            "57.6823, 62.2021, 69.7723, 83.1511, 109.146, 161.094, 265.374", \
            "65.4068, 70.0859, 77.8906, 91.4146, 117.357, 169.238, 273.6"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "20.5502, 23.8616, 29.5755, 40.0705, 60.2704, 99.9797, 179.889", \
            "22.1498, 25.4329, 31.1177, 41.6013, 61.7401, 101.356, 181.246", \
            "25.5477, 28.7705, 34.5018, 45.0314, 65.1861, 104.794, 184.632", \
            "32.2469, 35.5714, 41.316, 51.6984, 71.8892, 111.646, 191.437", \
            "38.386, 41.8881, 47.5827, 57.8025, 78.0441, 118.002, 197.868", \
            "43.7904, 47.4574, 53.1711, 63.3317, 83.6276, 123.728, 203.651", \
            "51.8277, 55.7108, 61.6472, 71.9133, 92.2606, 132.43, 212.318", \
            "60.4787, 64.5559, 70.905, 81.4512, 101.777, 141.848, 221.581", \
            "71.8916, 76.1831, 83.1002, 94.0327, 114.257, 154.12, 233.678", \
            "84.593, 89.056, 96.43, 107.661, 127.791, 167.536, 247.127"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.8944, 18.661, 32.6006, 60.891, 117.395, 230.191, 458.505", \
            "11.8793, 18.6689, 32.5402, 60.7873, 117.343, 230.145, 457.638", \
            "11.8139, 18.6987, 32.5504, 60.6565, 117.246, 230.4, 457.039", \
            "12.1923, 18.9828, 32.7376, 60.6789, 117.217, 230.683, 456.911", \
            "12.9165, 19.4987, 33.0756, 60.9019, 117.28, 230.786, 457.185", \
            "13.6835, 20.0934, 33.4764, 61.1812, 117.362, 230.798, 457.343", \
            "14.9619, 21.1556, 34.2117, 61.6923, 117.521, 230.763, 457.406", \
            "16.4778, 22.4669, 35.1466, 62.3382, 117.772, 230.788, 457.489", \
            "18.5841, 24.3477, 36.558, 63.3292, 118.301, 231.076, 457.906", \
            "20.9416, 26.5186, 38.3172, 64.6392, 119.217, 231.795, 458.822"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.6616, 15.5898, 25.4958, 45.6009, 86.1889, 167.661, 331.909", \
            "10.6185, 15.5132, 25.3601, 45.4576, 85.95, 167.183, 330.964", \
            "10.5847, 15.5761, 25.4001, 45.4548, 85.8894, 167.31, 331.065", \
            "10.8613, 15.8199, 25.6133, 45.5451, 85.93, 167.547, 331.261", \
            "11.5957, 16.3454, 25.9939, 45.8015, 86.0814, 167.716, 331.411", \
            "12.4629, 17.0817, 26.5491, 46.1686, 86.2612, 167.835, 331.552", \
            "13.9868, 18.518, 27.7013, 46.9326, 86.5953, 167.972, 331.73", \
            "15.8103, 20.2695, 29.195, 47.9646, 87.0729, 168.149, 331.882", \
            "18.2781, 22.6241, 31.3077, 49.5299, 87.9722, 168.599, 332.13", \
            "20.959, 25.187, 33.6945, 51.4829, 89.3928, 169.522, 332.685"\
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
        cell_rise (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 8.28, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "7.45574, 9.08905, 10.7649, 13.7055, 17.4517, 23.2218, 30.593, 41.9779, 56.5109, 75.8183, 108.063, 212.55", \
            "9.07384, 10.7631, 12.4451, 15.3427, 19.0287, 24.7631, 32.1641, 43.6671, 58.3607, 77.7852, 109.938, 213.011", \
            "12.3208, 14.2414, 15.9949, 18.8339, 22.3995, 28.0692, 35.5237, 47.1637, 62.0095, 81.6038, 113.95, 216.912", \
            "17.8051, 20.3142, 22.4644, 25.7034, 29.4558, 35.1343, 42.5177, 54.0495, 68.8088, 88.4518, 121.183, 225.54", \
            "22.1141, 25.2012, 27.8631, 31.847, 36.1813, 42.1815, 49.6137, 61.058, 75.6734, 95.1995, 127.94, 232.866", \
            "25.7322, 29.3743, 32.5417, 37.3137, 42.3879, 48.9854, 56.6823, 68.2124, 82.7865, 102.19, 134.77, 239.81", \
            "31.0403, 35.5429, 39.4965, 45.5027, 51.866, 59.7843, 68.3761, 80.5894, 95.4812, 114.83, 147.044, 251.841", \
            "36.7602, 42.1418, 46.9266, 54.2192, 61.9859, 71.6444, 81.8635, 95.6823, 111.546, 131.152, 163.02, 267.324", \
            "44.4533, 50.8819, 56.6617, 65.5326, 75.0867, 87.2376, 100.175, 116.975, 134.873, 155.432, 187.466, 291.737", \
            "53.1457, 60.6792, 67.4654, 77.9662, 89.4357, 104.341, 120.368, 140.727, 161.389, 183.844, 217.315, 323.266"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 8.28, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "6.1227, 7.31737, 8.57322, 10.792, 13.6326, 18.0404, 23.6979, 32.4381, 43.5767, 58.3611, 83.0632, 163.046", \
            "7.67437, 8.92086, 10.1872, 12.3963, 15.2182, 19.6032, 25.2461, 34.0124, 45.2393, 60.1293, 84.8544, 164.196", \
            "10.4773, 12.0254, 13.4012, 15.6098, 18.3565, 22.6694, 28.2958, 37.0959, 48.3938, 63.3854, 88.2082, 167.29", \
            "14.3729, 16.6448, 18.5821, 21.4535, 24.6476, 29.2034, 34.8316, 43.4306, 54.5041, 69.4537, 94.5602, 174.518", \
            "17.2058, 20.0542, 22.516, 26.1861, 30.1227, 35.3626, 41.4019, 50.1176, 61.0588, 75.8547, 100.884, 181.091", \
            "19.5118, 22.8734, 25.7808, 30.1456, 34.807, 40.8603, 47.5583, 56.7579, 67.8483, 82.5549, 107.337, 187.458", \
            "22.6783, 26.8269, 30.4132, 35.8093, 41.5971, 49.0443, 57.053, 67.5778, 79.4839, 94.3879, 118.828, 198.456", \
            "25.7516, 30.6951, 35.0334, 41.5659, 48.5835, 57.608, 67.2562, 79.7404, 93.2176, 109.013, 133.61, 212.592", \
            "29.4471, 35.3342, 40.6029, 48.6093, 57.2157, 68.2907, 80.1983, 95.6099, 111.824, 129.818, 155.956, 235.232", \
            "33.0403, 39.8951, 46.0923, 55.6107, 65.8988, 79.193, 93.5835, 112.306, 131.903, 153.135, 182.468, 264.651"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 8.28, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "9.75441, 13.2536, 16.7794, 22.994, 31.0106, 43.438, 59.3259, 83.9178, 115.432, 157.425, 227.663, 454.09", \
            "10.0459, 13.4226, 16.8394, 22.9209, 30.8699, 43.3042, 59.251, 83.9506, 115.595, 157.696, 227.853, 452.99", \
            "11.7385, 14.7157, 17.8276, 23.5408, 31.1944, 43.3646, 59.1278, 83.6982, 115.343, 157.588, 227.968, 452.739", \
            "16.4829, 19.1001, 21.7661, 26.7612, 33.717, 45.1554, 60.301, 84.2593, 115.491, 157.606, 228.276, 454.565", \
            "20.987, 23.7824, 26.4008, 31.0534, 37.4882, 48.2258, 62.6149, 85.6677, 116.184, 157.862, 228.381, 455.067", \
            "24.9596, 28.1838, 31.0526, 35.784, 41.9971, 52.1921, 65.8395, 87.9146, 117.596, 158.659, 228.711, 454.928", \
            "31.0585, 35.1644, 38.7421, 44.1904, 50.6031, 60.3431, 73.0018, 93.5938, 121.801, 161.469, 230.014, 454.2", \
            "37.7993, 42.9464, 47.4534, 54.0933, 61.2964, 71.2817, 83.5177, 103.056, 129.782, 167.537, 233.46, 453.642", \
            "46.7479, 53.1331, 58.7848, 67.0132, 75.6271, 86.8937, 99.8507, 119.378, 145.007, 180.559, 242.907, 456.376", \
            "56.9495, 64.3853, 71.0417, 80.7684, 90.9768, 104.18, 118.815, 139.517, 165.103, 199.464, 259.316, 466.086"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 8.28, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "6.99067, 9.42376, 11.9188, 16.3545, 22.1178, 31.1078, 42.6187, 60.3708, 83.0213, 113.15, 163.563, 326.199", \
            "7.52215, 9.85501, 12.2442, 16.5328, 22.1734, 31.0478, 42.4865, 60.265, 83.0813, 113.439, 163.997, 326.265", \
            "9.47235, 11.6092, 13.7625, 17.6659, 22.9391, 31.4768, 42.6893, 60.2906, 83.0289, 113.4, 163.948, 325.641", \
            "13.9583, 16.1303, 18.1297, 21.6047, 26.3216, 34.1537, 44.6746, 61.5116, 83.6461, 113.63, 164.053, 326.427", \
            "17.888, 20.3675, 22.5309, 26.0787, 30.6691, 38.0222, 47.8008, 63.7264, 85.1381, 114.579, 164.56, 326.737", \
            "21.3392, 24.1887, 26.668, 30.6118, 35.4335, 42.6286, 51.8056, 66.8651, 87.5343, 116.323, 165.586, 326.768", \
            "26.7438, 30.2024, 33.2739, 38.0783, 43.5689, 50.9507, 59.6403, 73.7457, 93.327, 120.859, 168.466, 326.857", \
            "32.901, 37.0442, 40.7603, 46.4788, 52.7574, 60.8391, 69.9264, 83.9716, 102.737, 128.733, 174.02, 328.176", \
            "41.3645, 46.3766, 50.8966, 57.7116, 65.0672, 74.6597, 85.38, 100.646, 119.115, 143.43, 185.862, 334.157", \
            "51.3339, 57.1525, 62.4655, 70.4527, 79.1076, 90.6532, 103.542, 120.725, 139.694, 163.273, 203.887, 346.913"\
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
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 1.98, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "8.56283, 11.0635, 13.6125, 16.1418, 19.9186, 26.1757, 34.8338, 45.8096, 60.2832, 84.313, 162.847", \
            "10.1665, 12.5369, 15.0331, 17.5393, 21.2996, 27.5505, 36.2246, 47.2494, 61.8032, 85.8917, 163.892", \
            "13.5067, 15.8949, 18.4117, 20.9193, 24.656, 30.8507, 39.4584, 50.4589, 65.0639, 89.2654, 167.206", \
            "19.3558, 22.5143, 25.4187, 28.097, 31.8945, 38.0098, 46.4755, 57.3907, 71.9785, 96.1958, 174.48", \
            "24.2057, 28.2863, 31.7224, 34.7218, 38.7875, 45.0508, 53.5384, 64.4764, 79.088, 103.274, 181.562", \
            "28.3557, 33.2233, 37.2177, 40.6514, 45.2002, 51.8786, 60.5751, 71.6245, 86.2759, 110.423, 188.524", \
            "35.4086, 41.473, 46.505, 50.8835, 56.6598, 64.6391, 74.2542, 85.8377, 100.656, 124.702, 202.105", \
            "41.466, 48.4064, 54.3524, 59.5764, 66.4955, 75.9533, 86.9458, 99.4876, 114.789, 138.987, 215.772", \
            "51.9452, 60.095, 67.5706, 74.1893, 82.917, 95.0715, 109.185, 124.439, 141.758, 167.345, 244.038", \
            "61.2547, 70.3374, 79.0483, 86.8065, 97.028, 111.51, 128.568, 146.801, 166.776, 194.617, 272.643"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 1.98, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.40219, 9.68468, 11.9888, 14.2949, 17.7447, 23.4694, 31.4353, 41.5872, 55.001, 77.2435, 149.586", \
            "8.62238, 10.9313, 13.1797, 15.4279, 18.8137, 24.4809, 32.4202, 42.5872, 56.0584, 78.3703, 150.303", \
            "10.5602, 13.0895, 15.4329, 17.7096, 21.0917, 26.7231, 34.6033, 44.7257, 58.2154, 80.6515, 152.752", \
            "13.469, 16.7122, 19.5068, 22.0571, 25.6871, 31.5338, 39.5033, 49.5777, 62.929, 85.1927, 157.503", \
            "15.7149, 19.6352, 22.9054, 25.8138, 29.8253, 36.0399, 44.2553, 54.4376, 67.762, 89.8832, 162.128", \
            "17.4665, 21.9612, 25.6702, 28.9444, 33.3886, 40.0662, 48.6494, 59.0853, 72.5501, 94.7296, 166.922", \
            "20.0119, 25.4929, 30.0228, 33.9871, 39.2999, 47.0071, 56.5384, 67.7329, 81.7276, 104.255, 176.263", \
            "21.7862, 28.1028, 33.4443, 38.0508, 44.145, 52.8851, 63.4942, 75.612, 90.3219, 113.413, 185.439", \
            "24.0107, 31.6243, 38.4609, 44.2678, 51.7606, 62.4295, 75.2087, 89.3533, 105.896, 130.751, 204.068", \
            "25.1142, 33.7225, 41.7296, 48.5654, 57.3356, 69.7807, 84.5889, 100.774, 119.342, 146.375, 222.278"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 1.98, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "10.9733, 16.2137, 21.6238, 27.0387, 35.1254, 48.5124, 67.1085, 90.8545, 122.374, 174.878, 344.302", \
            "10.8874, 16.0356, 21.2963, 26.5921, 34.5562, 47.8308, 66.3823, 90.1949, 121.912, 174.752, 344.682", \
            "12.2105, 17.2057, 22.2305, 27.3246, 35.0549, 48.0157, 66.2194, 89.746, 121.283, 173.999, 343.713", \
            "16.5215, 21.2127, 25.7037, 30.3002, 37.4787, 49.9129, 67.7371, 90.95, 122.134, 174.307, 343.362", \
            "20.9617, 25.7268, 30.0295, 34.3182, 41.0452, 52.9379, 70.223, 92.8708, 123.457, 174.95, 343.358", \
            "24.9723, 30.132, 34.5736, 38.8013, 45.2823, 56.6678, 73.2551, 95.1104, 124.886, 175.585, 343.26", \
            "31.8756, 38.2076, 43.3335, 47.8692, 54.402, 65.2686, 80.7187, 101.058, 129.173, 178.17, 343.369", \
            "37.7874, 45.318, 51.3368, 56.4739, 63.5391, 74.5985, 89.533, 108.807, 135.618, 183.09, 344.837", \
            "47.9638, 57.2237, 64.9396, 71.4661, 80.1046, 92.6397, 107.946, 126.471, 151.933, 197.314, 352.022", \
            "57.0657, 67.3288, 76.2996, 83.9712, 94.052, 108.3, 124.831, 143.848, 169.212, 213.658, 363.091"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 1.98, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "8.72376, 13.2498, 17.9938, 22.749, 29.8457, 41.5797, 57.8717, 78.6925, 106.365, 152.473, 300.735", \
            "8.8247, 13.1989, 17.801, 22.4441, 29.4237, 41.0565, 57.3115, 78.1806, 106.003, 152.394, 301.135", \
            "9.99587, 14.1726, 18.592, 23.0952, 29.9063, 41.2962, 57.2728, 77.906, 105.575, 151.865, 300.412", \
            "12.9534, 17.1486, 21.2909, 25.4758, 31.8974, 42.8557, 58.4449, 78.7366, 106.068, 151.891, 299.676", \
            "15.8309, 20.3782, 24.5157, 28.5457, 34.7062, 45.286, 60.4073, 80.2193, 107.112, 152.485, 299.816", \
            "18.5941, 23.4788, 27.7646, 31.8424, 37.9779, 48.3105, 62.9237, 82.1502, 108.487, 153.336, 300.16", \
            "23.9592, 29.347, 33.9798, 38.3678, 44.823, 55.0822, 69.0287, 87.3013, 112.568, 156.237, 301.224", \
            "29.0988, 34.9751, 39.9584, 44.6459, 51.4625, 61.9807, 75.8358, 93.6711, 118.22, 160.832, 303.227", \
            "38.6292, 45.4109, 51.1197, 56.34, 63.7732, 75.096, 89.6289, 107.661, 131.762, 172.963, 310.007", \
            "47.4586, 54.9186, 61.2879, 67.0124, 75.0477, 87.2555, 102.747, 121.473, 145.801, 186.399, 319.388"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 8.28, 11.52, 23.04");
          values ( \
            "7.7511, 10.3576, 12.5714, 15.3777, 19.7212, 25.2882, 32.669, 44.8662, 61.8164, 83.5515, 161.626", \
            "9.22635, 11.9135, 14.173, 17.007, 21.3427, 26.8777, 34.2355, 46.4461, 63.4632, 85.295, 163.41", \
            "12.4724, 15.2759, 17.5973, 20.4787, 24.8219, 30.3379, 37.6785, 49.8868, 66.9071, 88.7074, 166.571", \
            "17.8582, 21.6126, 24.2766, 27.3334, 31.6942, 37.1254, 44.4213, 56.6894, 73.8285, 95.757, 173.841", \
            "22.1527, 26.8911, 30.1101, 33.6698, 38.4344, 44.0336, 51.4093, 63.7491, 80.9266, 102.914, 181.183", \
            "25.7569, 31.3242, 35.1427, 39.3386, 44.7743, 50.8153, 58.4493, 70.9065, 88.0661, 110.027, 188.277", \
            "31.137, 37.9003, 42.6624, 47.8952, 54.6011, 61.7337, 70.1697, 83.1301, 100.472, 122.476, 200.446", \
            "37.1227, 45.0702, 50.8352, 57.1601, 65.3153, 73.9281, 83.6992, 97.9101, 116.15, 138.586, 216.219", \
            "45.2795, 54.586, 61.6205, 69.3686, 79.4577, 90.1832, 102.183, 119.129, 139.764, 163.418, 241.21", \
            "54.5555, 65.2653, 73.6444, 82.9648, 95.22, 108.377, 123.155, 143.864, 167.97, 193.69, 273.356"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 8.28, 11.52, 23.04");
          values ( \
            "7.1526, 9.45251, 11.4405, 13.9838, 17.9567, 23.0809, 29.8884, 41.1368, 56.7664, 76.8202, 148.855", \
            "8.42787, 10.8273, 12.8302, 15.3676, 19.3039, 24.3812, 31.1559, 42.4007, 58.0743, 78.1927, 150.142", \
            "10.9015, 13.6542, 15.772, 18.3605, 22.2863, 27.3344, 34.0908, 45.3314, 61.0109, 81.1159, 152.9", \
            "14.3573, 18.1564, 20.8713, 23.8843, 28.043, 33.1686, 39.9784, 51.2386, 66.8885, 87.0155, 159.086", \
            "16.7947, 21.4263, 24.7663, 28.4587, 33.297, 38.8528, 45.917, 57.2672, 72.8479, 92.9294, 165.032", \
            "18.6538, 24.0199, 27.895, 32.2276, 37.8641, 44.0689, 51.5972, 63.24, 78.8662, 98.8889, 170.759", \
            "21.0749, 27.5959, 32.2955, 37.5459, 44.425, 51.8714, 60.5166, 73.1625, 89.3194, 109.436, 180.668", \
            "23.3501, 31.046, 36.6777, 42.9071, 51.1067, 59.9978, 70.1433, 84.5144, 102.066, 122.905, 193.667", \
            "25.8332, 34.8218, 41.6632, 49.2086, 59.1467, 69.9181, 82.1513, 99.4183, 120.001, 143.004, 214.707", \
            "27.934, 38.0997, 46.1439, 55.0825, 66.892, 79.7129, 94.3279, 115.154, 139.819, 166.275, 241.893"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 8.28, 11.52, 23.04");
          values ( \
            "9.32623, 14.6806, 19.3275, 25.2939, 34.54, 46.3674, 62.09, 88.3223, 125.197, 172.707, 341.856", \
            "9.61037, 14.6826, 19.2388, 25.1668, 34.4299, 46.3316, 62.1504, 88.4207, 125.181, 172.594, 342.243", \
            "11.1214, 15.6866, 19.9245, 25.5367, 34.5162, 46.2863, 62.0772, 88.3744, 125.128, 172.379, 341.31", \
            "15.7847, 19.8079, 23.4633, 28.4683, 36.7628, 47.9079, 63.1219, 88.9407, 125.536, 172.778, 341.834", \
            "20.3457, 24.4878, 28.0034, 32.6869, 40.3784, 50.7343, 65.1163, 90.1562, 126.308, 173.344, 342.486", \
            "24.2421, 29.0139, 32.7854, 37.4406, 44.7305, 54.4335, 68.0876, 92.3245, 127.792, 174.268, 342.595", \
            "29.8549, 36.0298, 40.6345, 45.7246, 52.9326, 62.1095, 74.9869, 98.0324, 132.099, 177.181, 342.674", \
            "35.9503, 43.633, 49.3373, 55.3813, 63.3235, 72.7651, 85.4152, 107.44, 139.818, 183.028, 344.351", \
            "44.5163, 53.7502, 60.8226, 68.4242, 78.2505, 89.1023, 102.243, 123.383, 153.695, 194.549, 350.568", \
            "55.0084, 65.4854, 73.8512, 83.1344, 95.276, 108.105, 122.301, 143.165, 171.997, 211.024, 362.511"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 8.28, 11.52, 23.04");
          values ( \
            "8.68653, 13.3729, 17.428, 22.624, 30.7126, 41.1061, 54.9402, 77.9957, 110.356, 152.021, 300.388", \
            "9.09443, 13.4575, 17.3621, 22.4636, 30.5299, 40.9678, 54.879, 77.9733, 110.241, 151.832, 300.417", \
            "10.9269, 14.8561, 18.4469, 23.2619, 31.0821, 41.3205, 55.0106, 77.8631, 110.008, 151.52, 300.039", \
            "15.3721, 19.6241, 22.7085, 26.8836, 34.0173, 43.5524, 56.5217, 78.7423, 110.566, 151.901, 300.388", \
            "19.1575, 24.0122, 27.2426, 31.3992, 38.2134, 47.0943, 59.3142, 80.7896, 111.997, 152.807, 300.538", \
            "22.3641, 27.7111, 31.4418, 36.0247, 42.9063, 51.4085, 63.0646, 83.7765, 114.167, 154.221, 300.633", \
            "27.3455, 33.5185, 38.1215, 43.4838, 50.8315, 59.328, 70.6082, 90.3392, 119.39, 158.107, 301.599", \
            "33.1435, 40.2326, 45.6712, 51.7749, 59.8954, 69.0491, 80.6209, 99.9287, 127.886, 165.238, 304.859", \
            "41.4659, 49.5411, 55.9439, 63.0443, 72.5518, 83.1779, 95.873, 115.593, 142.885, 178.748, 313.161", \
            "51.6575, 60.5767, 67.9683, 76.2493, 87.4764, 99.9426, 114.252, 135.15, 162.476, 197.294, 327.119"\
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
        sdf_cond : "~B";
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.2647, 23.9041, 30.8755, 44.5906, 71.508, 124.56, 231.02", \
            "21.7869, 25.3107, 32.3045, 45.9958, 72.8361, 125.938, 232.514", \
            "24.8478, 28.2923, 35.2917, 48.9552, 75.7564, 128.867, 235.41", \
            "30.1183, 33.5622, 40.4928, 54.0995, 80.9321, 134.147, 240.597", \
            "37.908, 41.4055, 48.3094, 61.8983, 88.7547, 142.05, 248.359", \
            "43.1015, 46.6079, 53.5068, 67.0741, 93.9258, 147.181, 253.438", \
            "48.5883, 52.0743, 58.9862, 72.5005, 99.3408, 152.547, 258.795", \
            "55.5893, 59.0012, 65.9406, 79.3762, 106.203, 159.424, 265.743", \
            "63.024, 66.3031, 73.238, 86.6218, 113.463, 166.824, 273.354"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.9614, 21.7072, 24.7732, 30.2834, 40.6121, 60.6171, 100.511", \
            "21.2592, 22.9961, 26.15, 31.6954, 41.9573, 61.9711, 101.983", \
            "23.829, 25.5105, 28.6625, 34.2407, 44.4931, 64.5456, 104.554", \
            "28.6738, 30.3675, 33.4849, 39.0264, 49.3236, 69.5253, 109.481", \
            "36.2255, 38.1601, 41.4711, 47.126, 57.5685, 77.8581, 117.72", \
            "41.4724, 43.5369, 47.0069, 52.8496, 63.4099, 83.6112, 123.509", \
            "47.2387, 49.37, 53.0351, 59.0774, 69.7749, 89.9042, 129.876", \
            "54.9076, 57.0385, 60.9629, 67.2566, 78.136, 98.2775, 138.341", \
            "63.2622, 65.3423, 69.4959, 76.0682, 87.1452, 107.418, 147.689"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "16.9048, 23.7621, 37.4717, 65.1396, 120.94, 232.364, 455.173", \
            "16.9209, 23.7496, 37.5113, 65.2914, 121.07, 232.377, 455.582", \
            "16.9187, 23.7372, 37.5301, 65.3242, 120.838, 231.775, 455.303", \
            "17.1378, 23.8827, 37.6357, 65.3318, 120.727, 231.544, 454.433", \
            "17.7652, 24.3835, 37.9662, 65.4403, 120.828, 231.9, 453.851", \
            "18.3847, 24.8993, 38.2899, 65.5727, 120.843, 231.943, 453.793", \
            "19.2504, 25.5998, 38.7178, 65.7852, 120.871, 231.915, 453.972", \
            "20.6014, 26.6772, 39.4036, 66.1926, 121.023, 231.955, 454.519", \
            "22.2022, 27.9749, 40.3226, 66.8177, 121.373, 232.155, 455.301"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "8.97944, 11.5122, 16.4642, 26.3785, 46.2065, 85.9928, 166.788", \
            "9.0087, 11.6046, 16.4865, 26.321, 46.089, 85.9977, 167.107", \
            "9.02712, 11.6178, 16.4653, 26.2758, 45.9107, 85.798, 166.895", \
            "9.40181, 11.8798, 16.7575, 26.5396, 46.0122, 85.777, 166.613", \
            "10.46, 12.9108, 17.7194, 27.328, 46.6871, 86.2309, 166.563", \
            "11.3845, 13.8465, 18.5567, 28.0029, 47.2354, 86.6612, 166.696", \
            "12.5576, 14.9842, 19.5864, 28.8535, 47.8604, 87.1585, 166.947", \
            "14.2929, 16.6231, 21.1113, 30.1599, 48.8148, 87.8938, 167.405", \
            "16.3198, 18.5338, 22.9248, 31.7815, 50.1099, 88.914, 168.118"\
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "12.8264, 16.2183, 19.5657, 22.9059, 28.8078, 36.442, 48.2538, 63.2906, 83.1895, 116.241, 222.686", \
            "14.1751, 17.5223, 20.9025, 24.2902, 30.2455, 37.8977, 49.7061, 64.7302, 84.6085, 117.625, 223.982", \
            "16.7494, 20.0386, 23.433, 26.8666, 32.8784, 40.5376, 52.2896, 67.2139, 86.973, 119.875, 226.193", \
            "21.4084, 25.0439, 28.5782, 32.0996, 38.183, 45.8446, 57.5326, 72.3798, 92.1131, 125.103, 231.638", \
            "28.6582, 33.4294, 37.683, 41.6623, 48.2278, 56.1813, 67.9904, 82.8401, 102.62, 135.767, 242.372", \
            "33.7985, 39.331, 44.2226, 48.716, 55.9624, 64.5005, 76.8152, 91.9344, 111.813, 144.903, 251.191", \
            "39.5842, 45.8286, 51.4762, 56.6318, 64.8199, 74.2873, 87.6042, 103.448, 123.73, 156.896, 262.755", \
            "47.5183, 54.5891, 61.2316, 67.3086, 76.8604, 87.7549, 102.798, 120.164, 141.579, 175.456, 281.501", \
            "56.5404, 64.52, 72.2035, 79.2739, 90.3478, 102.876, 119.986, 139.345, 162.511, 197.979, 305.746"\
          );
        }
        cell_fall (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "8.80677, 11.1276, 13.4225, 15.6978, 19.7038, 24.8779, 32.8815, 43.0706, 56.563, 79.0008, 151.098", \
            "10.0055, 12.3114, 14.6237, 16.9133, 20.9127, 26.0517, 34.0196, 44.2147, 57.7595, 80.3047, 152.738", \
            "12.2509, 14.5561, 16.8904, 19.2025, 23.1998, 28.2922, 36.1871, 46.3343, 59.8655, 82.4254, 154.893", \
            "15.8298, 18.5863, 21.1667, 23.6514, 27.815, 32.9618, 40.7998, 50.8328, 64.268, 86.8077, 159.272", \
            "20.8389, 24.6608, 27.9813, 31.0333, 35.9471, 41.736, 50.0775, 60.2938, 73.7167, 96.2231, 168.5", \
            "24.0145, 28.5633, 32.4879, 36.0349, 41.6737, 48.2023, 57.3277, 68.0906, 81.8294, 104.437, 176.352", \
            "27.2535, 32.5073, 37.1734, 41.3418, 47.8576, 55.3033, 65.5523, 77.3133, 91.8226, 114.907, 186.666", \
            "31.1403, 37.2459, 42.9262, 48.0011, 55.7849, 64.5165, 76.4474, 89.9511, 106.05, 130.491, 203.377", \
            "34.8239, 41.8572, 48.5823, 54.6426, 63.8728, 74.0817, 87.9446, 103.531, 121.745, 148.467, 224.53"\
          );
        }
        rise_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "18.2956, 25.2267, 32.1595, 39.0505, 51.1244, 66.7267, 91.0959, 122.496, 164.371, 234.07, 456.791", \
            "18.3086, 25.117, 32.0653, 39.0257, 51.2284, 66.9553, 91.4621, 122.972, 164.895, 234.521, 456.845", \
            "18.8505, 25.5578, 32.4049, 39.2912, 51.4018, 67.0288, 91.3944, 122.74, 164.475, 233.897, 456.454", \
            "21.3406, 27.6963, 34.2408, 40.857, 52.5611, 67.7991, 91.7473, 122.696, 164.015, 232.996, 455.803", \
            "27.9908, 34.0412, 40.0721, 46.1859, 57.1497, 71.6512, 94.7357, 124.855, 165.347, 233.405, 455.096", \
            "33.4383, 39.8701, 45.8198, 51.7713, 62.4218, 76.4471, 98.7793, 128.131, 167.911, 235.165, 454.851", \
            "39.5587, 46.6612, 52.988, 59.1531, 69.8743, 83.6037, 105.164, 133.584, 172.444, 238.646, 455.631", \
            "48.0614, 56.1448, 63.4379, 70.3473, 81.7458, 95.5385, 116.458, 143.792, 181.442, 246.237, 459.901", \
            "58.3471, 67.5101, 76.0125, 83.9108, 96.3699, 110.637, 131.431, 158.134, 194.907, 258.524, 469.183"\
          );
        }
        fall_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "11.9763, 16.5745, 21.2232, 25.8709, 34.0363, 44.5607, 60.9086, 81.8946, 109.863, 156.47, 305.548", \
            "12.1951, 16.7796, 21.3839, 25.994, 34.1118, 44.6021, 60.9448, 81.9537, 109.955, 156.619, 306.24", \
            "13.2147, 17.5753, 22.0059, 26.513, 34.522, 44.9, 61.0689, 81.8588, 109.607, 156.017, 305.994", \
            "16.3313, 20.3436, 24.4449, 28.6964, 36.3741, 46.4231, 62.1827, 82.5694, 109.919, 155.868, 305.44", \
            "22.4546, 26.8535, 31.0509, 35.0962, 42.2314, 51.5966, 66.4454, 85.9379, 112.455, 157.416, 305.301", \
            "27.4926, 32.2349, 36.621, 40.7796, 47.9444, 57.1354, 71.5129, 90.3356, 116.065, 160.009, 305.648", \
            "33.5304, 38.6102, 43.2966, 47.766, 55.3014, 64.6446, 78.8678, 97.2207, 122.221, 165.037, 307.615", \
            "42.1489, 47.7085, 52.9906, 58.0518, 66.3313, 76.1371, 90.5222, 108.667, 133.125, 174.851, 313.599", \
            "52.5129, 58.7002, 64.7704, 70.5418, 79.7034, 90.1274, 104.945, 123.236, 147.563, 188.685, 324.153"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "~A";
        cell_rise (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.116, 24.481, 31.045, 44.0871, 70.5992, 123.68, 229.545", \
            "22.3368, 25.7677, 32.4086, 45.3811, 71.7726, 124.802, 230.085", \
            "24.8717, 28.3535, 35.1064, 48.2636, 74.7127, 127.847, 233.348", \
            "29.3603, 32.9168, 39.7238, 53.0527, 79.6144, 132.788, 238.665", \
            "32.6633, 36.2411, 43.0236, 56.3819, 82.9772, 136.111, 242.105", \
            "36.292, 39.8562, 46.5863, 59.9517, 86.5503, 139.634, 245.681", \
            "40.9819, 44.5113, 51.2094, 64.5689, 91.1433, 144.185, 250.246", \
            "45.8861, 49.4096, 56.1454, 69.4851, 96.0475, 149.074, 255.128", \
            "51.9651, 55.5429, 62.3787, 75.6786, 102.284, 155.34, 261.424", \
            "58.128, 61.7784, 68.708, 81.9731, 108.676, 161.834, 268.048"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.5612, 21.3225, 24.3164, 29.7215, 40.0794, 60.1172, 99.8006", \
            "20.8156, 22.5659, 25.5634, 30.9563, 41.27, 61.2591, 100.878", \
            "23.7092, 25.4114, 28.3651, 33.8123, 44.1465, 64.1299, 103.807", \
            "29.2632, 31.0929, 34.0981, 39.5993, 49.9017, 69.8926, 109.658", \
            "33.3748, 35.3276, 38.4471, 44.0701, 54.4266, 74.4143, 114.185", \
            "37.8858, 39.9316, 43.1518, 48.9144, 59.3728, 79.3738, 119.127", \
            "43.7851, 45.9165, 49.239, 55.1025, 65.6491, 85.7096, 125.439", \
            "50.1147, 52.3448, 55.8262, 61.7616, 72.3488, 92.4428, 132.156", \
            "58.3238, 60.7039, 64.4692, 70.5515, 81.1961, 101.296, 141.076", \
            "67.2724, 69.7887, 73.8561, 80.1572, 90.9287, 111.124, 151.191"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "18.479, 25.4388, 39.3255, 66.9927, 123.146, 235.118, 457.686", \
            "18.4952, 25.3706, 39.2033, 66.7999, 122.68, 234.323, 455.781", \
            "18.5057, 25.3561, 39.2235, 66.9249, 122.578, 234.354, 456.753", \
            "18.5559, 25.3721, 39.1792, 66.8575, 122.372, 234.095, 457.037", \
            "18.5375, 25.3132, 39.0682, 66.6686, 122.129, 233.738, 456.507", \
            "18.6073, 25.3026, 38.9658, 66.462, 121.902, 233.423, 455.85", \
            "19.008, 25.5299, 38.9792, 66.2955, 121.75, 233.224, 455.304", \
            "19.8133, 26.1098, 39.2462, 66.3044, 121.743, 233.21, 455.189", \
            "21.1921, 27.2308, 39.9672, 66.6514, 121.911, 233.334, 455.555", \
            "22.8716, 28.6982, 41.1084, 67.4254, 122.319, 233.585, 456.317"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "9.11508, 11.6924, 16.6867, 26.5691, 46.4171, 86.3519, 166.947", \
            "9.17626, 11.729, 16.6086, 26.4044, 46.2248, 86.144, 166.579", \
            "9.24374, 11.7898, 16.5944, 26.337, 46.1354, 86.0203, 166.586", \
            "9.62852, 12.1702, 16.9618, 26.6233, 46.2287, 86.0614, 166.666", \
            "10.0761, 12.613, 17.4008, 27.0188, 46.4648, 86.256, 166.794", \
            "10.7242, 13.2418, 17.9844, 27.5356, 46.825, 86.5192, 166.966", \
            "11.8294, 14.2707, 18.8691, 28.2701, 47.3706, 86.8412, 167.183", \
            "13.2699, 15.5785, 19.9731, 29.1255, 47.9953, 87.1603, 167.394", \
            "15.3217, 17.4619, 21.6278, 30.4051, 48.9204, 87.6809, 167.751", \
            "17.6341, 19.6219, 23.6212, 32.0443, 50.1794, 88.5591, 168.435"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 1.98, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "12.1763, 15.7237, 18.7368, 22.5758, 27.672, 36.1493, 47.982, 63.1242, 83.2081, 116.508, 156.369, 223.063", \
            "13.3164, 16.8939, 19.9427, 23.7999, 28.8821, 37.309, 49.0952, 64.2307, 84.3292, 117.571, 157.179, 223.177", \
            "15.5803, 19.2036, 22.2515, 26.1212, 31.2478, 39.7632, 51.6514, 66.8796, 87.0635, 120.415, 160.14, 226.242", \
            "20.028, 24.1114, 27.258, 31.188, 36.3612, 44.904, 56.7782, 71.9471, 92.0662, 125.462, 165.408, 231.87", \
            "23.6459, 28.3073, 31.8196, 36.0651, 41.4352, 50.0108, 61.7724, 76.7921, 96.794, 130.162, 170.143, 236.552", \
            "26.7852, 31.9548, 35.8731, 40.5219, 46.2033, 54.9544, 66.7389, 81.7275, 101.704, 135.068, 175, 241.169", \
            "31.5633, 37.5082, 42.0527, 47.3834, 53.7423, 63.1693, 75.4257, 90.7273, 110.911, 144.334, 184.097, 249.722", \
            "36.789, 43.6306, 48.8753, 54.9903, 62.2629, 72.8869, 86.222, 102.345, 123.105, 156.795, 196.44, 261.52", \
            "43.7166, 51.8339, 58.0551, 65.2416, 73.7941, 86.2552, 101.418, 119.017, 140.947, 175.552, 215.525, 280.454", \
            "51.4065, 61.0136, 68.3182, 76.6693, 86.5809, 101.004, 118.244, 137.658, 161.222, 197.501, 238.543, 304.239"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 1.98, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "8.89476, 11.2318, 13.2576, 15.8413, 19.2748, 24.9962, 32.9991, 43.2537, 56.8541, 79.3828, 106.334, 151.47", \
            "10.1973, 12.5049, 14.5648, 17.1812, 20.6221, 26.3226, 34.2968, 44.5304, 58.1091, 80.5792, 107.406, 152.245", \
            "12.9766, 15.2696, 17.2932, 19.9051, 23.3767, 29.1251, 37.1238, 47.3581, 60.9368, 83.4497, 110.393, 155.458", \
            "17.571, 20.5842, 22.9291, 25.8122, 29.4718, 35.2485, 43.0726, 53.0791, 66.5036, 89.0665, 116.308, 161.841", \
            "20.8838, 24.687, 27.5718, 30.9692, 35.0458, 41.0851, 48.927, 58.8492, 72.1833, 94.6594, 121.814, 167.068", \
            "23.5033, 27.9564, 31.3439, 35.2641, 39.8422, 46.3677, 54.5367, 64.6522, 78.0728, 100.471, 127.361, 172.014", \
            "27.1743, 32.5416, 36.647, 41.3722, 46.8496, 54.524, 63.7875, 74.7594, 88.7315, 111.257, 137.759, 181.4", \
            "30.8457, 37.1554, 42.0053, 47.6077, 54.1665, 63.4304, 74.4285, 86.9442, 102.135, 125.458, 151.999, 194.921", \
            "35.1645, 42.6814, 48.4949, 55.224, 63.1791, 74.5789, 88.0405, 102.961, 120.445, 146.011, 173.673, 216.714", \
            "39.4158, 48.1728, 54.9932, 62.8632, 72.1929, 85.6866, 101.649, 119.186, 139.498, 168.414, 198.346, 242.889"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 1.98, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "16.7252, 23.5821, 29.6852, 37.5049, 47.9105, 65.2994, 89.7681, 121.321, 163.38, 233.304, 316.972, 456.048", \
            "16.6174, 23.4797, 29.5666, 37.3624, 47.7317, 65.0431, 89.3862, 120.782, 162.641, 232.199, 315.374, 453.715", \
            "17.38, 24.0094, 29.9677, 37.6682, 47.952, 65.1398, 89.3329, 120.611, 162.45, 232.191, 315.708, 454.57", \
            "19.9295, 26.1842, 31.8219, 39.1835, 49.1255, 65.9207, 89.7353, 120.645, 162.132, 231.532, 314.862, 453.889", \
            "23.0773, 29.244, 34.5855, 41.5772, 51.1347, 67.4718, 90.7696, 121.127, 162.12, 231.148, 314.418, 453.838", \
            "26.3631, 32.6771, 37.8679, 44.6196, 53.9063, 69.8865, 92.7035, 122.48, 162.918, 231.533, 314.795, 454.647", \
            "31.8634, 38.7044, 43.963, 50.6507, 59.773, 75.3689, 97.4934, 126.3, 165.633, 233.172, 316.015, 455.951", \
            "38.222, 45.7947, 51.4563, 58.4643, 67.7357, 83.1581, 104.64, 132.399, 170.416, 236.378, 318.122, 457.093", \
            "46.8351, 55.3657, 61.8159, 69.6744, 79.5971, 95.2759, 116.36, 143.174, 179.847, 243.857, 323.764, 460.45", \
            "56.7008, 66.2089, 73.6515, 82.6691, 93.6546, 110.163, 131.515, 158.134, 194.21, 256.928, 335.221, 469.38"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 1.98, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "12.0697, 16.6494, 20.7106, 25.959, 32.9853, 44.7258, 61.1655, 82.2825, 110.396, 157.129, 213.036, 305.987", \
            "12.2221, 16.7976, 20.818, 25.9904, 32.9171, 44.5406, 60.9005, 81.9731, 110.034, 156.61, 212.245, 304.805", \
            "13.9272, 18.1669, 21.8665, 26.7196, 33.3729, 44.7623, 60.9919, 82.0175, 110.085, 156.74, 212.552, 305.556", \
            "18.2504, 22.4335, 25.7712, 30.1088, 36.1718, 46.8575, 62.4365, 82.8762, 110.411, 156.578, 212.144, 305.185", \
            "22.1397, 26.7152, 30.1033, 34.3147, 40.0747, 50.1716, 64.9574, 84.5606, 111.342, 156.871, 212.077, 304.776", \
            "25.6028, 30.6286, 34.2514, 38.6059, 44.3602, 54.1598, 68.3156, 87.1444, 113.171, 157.986, 212.71, 304.811", \
            "31.0695, 36.812, 40.953, 45.8272, 51.9924, 61.8695, 75.4805, 93.3489, 118.231, 161.652, 215.209, 305.761", \
            "37.4127, 43.9279, 48.7166, 54.3541, 61.3101, 71.8867, 85.5674, 102.87, 126.748, 168.554, 220.481, 308.748", \
            "46.2334, 53.7787, 59.436, 66.1352, 74.2744, 86.2401, 100.82, 118.216, 141.488, 181.737, 231.712, 316.986", \
            "56.549, 65.1886, 71.7974, 79.5963, 88.9642, 102.545, 118.65, 137.022, 160.593, 200.235, 248.917, 331.77"\
          );
        }
      }
    }
  }
}
