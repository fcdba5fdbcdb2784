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
  lu_table_template (delay_template_9x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
    index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
    index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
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
      fall_capacitance : 0.448351;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.4906;
      rise_capacitance : 0.4906;
      fall_capacitance : 0.490232;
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
      fall_capacitance : 0.488517;
    }
    pin (Y) {
      direction : output;
      function : "(!A1 * !B2) + (!A1 * !B1) + (!A2 * !B2) + (!A2 * !B1)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 23.04;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.9401, 22.6402, 25.357, 36.1966, 57.7346, 100.636, 186.823, 359.717", \
            "21.8429, 24.5915, 27.3199, 38.1581, 59.8368, 102.966, 189.077, 361.259", \
            "25.4551, 28.2002, 30.953, 41.8785, 63.5975, 106.689, 192.563, 364.556", \
            "32.5486, 35.2109, 37.9338, 48.8476, 70.5045, 113.488, 199.435, 372.234", \
            "46.0581, 48.9822, 51.8118, 62.8764, 84.7832, 127.789, 213.306, 385.875", \
            "58.0593, 61.5772, 64.7619, 76.5643, 99.2933, 142.578, 227.482, 399.24", \
            "68.8624, 73.0854, 76.7329, 89.6261, 113.459, 157.208, 241.791, 413.185", \
            "87.8992, 93.6013, 98.281, 113.831, 140.11, 185.181, 270.135, 442.263", \
            "104.455, 111.597, 117.328, 135.624, 164.395, 211.193, 297.519, 471.648"\
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.2209, 14.9647, 16.7141, 23.6494, 37.4426, 64.6992, 119.266, 229.406", \
            "14.954, 16.7467, 18.5266, 25.478, 39.2653, 66.6784, 121.338, 231.201", \
            "18.2999, 20.0815, 21.8617, 28.789, 42.5568, 70.0856, 124.717, 234.178", \
            "24.8351, 26.669, 28.4785, 35.3762, 48.9906, 76.4715, 131.299, 240.993", \
            "36.4712, 38.7242, 40.7956, 48.2876, 62.423, 90.0228, 144.684, 254.144", \
            "46.308, 49.1295, 51.5914, 60.1714, 75.6425, 103.793, 158.037, 266.863", \
            "54.9991, 58.4504, 61.3484, 71.2066, 88.2729, 117.216, 171.287, 279.879", \
            "70.0836, 74.8598, 78.6842, 91.2813, 111.552, 142.484, 197.211, 306.714", \
            "82.941, 89.0238, 93.7928, 109.058, 132.32, 165.589, 221.994, 333.634"\
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "25.2878, 30.4929, 35.7371, 56.6537, 98.1509, 181.017, 347.963, 682.075", \
            "25.2288, 30.4676, 35.71, 56.5735, 98.0688, 181.114, 347.971, 680.875", \
            "25.197, 30.4852, 35.7399, 56.5561, 98.1442, 181.713, 348.74, 680.135", \
            "25.962, 31.1229, 36.2472, 56.6262, 98.2115, 182.543, 349.827, 680.088", \
            "29.8211, 34.5876, 39.3631, 58.5782, 98.7225, 181.683, 348.316, 680.032", \
            "35.0008, 39.5585, 44.1074, 62.4468, 101.015, 181.634, 346.871, 679.704", \
            "40.5459, 45.117, 49.6241, 67.5978, 105.029, 183.43, 346.81, 679.17", \
            "51.7679, 56.7664, 61.551, 79.8365, 115.98, 190.935, 350.449, 679.208", \
            "62.8179, 68.4624, 73.7167, 92.8573, 128.521, 201.387, 357.735, 681.991"\
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.4563, 20.735, 24.0378, 37.2623, 63.5369, 115.677, 220.722, 431.257", \
            "17.4139, 20.7164, 24.0167, 37.182, 63.3661, 115.625, 220.82, 431.077", \
            "17.7034, 20.9355, 24.1766, 37.2127, 63.3586, 115.85, 221.152, 430.732", \
            "19.4035, 22.4386, 25.4874, 37.8938, 63.5891, 116.035, 221.366, 430.609", \
            "24.4091, 27.1916, 30.0248, 41.657, 66.1342, 116.988, 220.979, 430.201", \
            "29.8429, 32.6179, 35.4471, 46.8775, 70.4977, 119.525, 221.522, 429.875", \
            "35.2474, 38.1628, 41.1069, 52.6804, 75.7922, 123.248, 223.205, 429.99", \
            "45.7615, 49.1461, 52.4693, 64.8458, 87.5258, 132.675, 229.174, 432.347", \
            "55.8676, 59.8056, 63.5706, 76.9401, 99.6016, 143.371, 237.443, 437.53"\
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "19.3899, 22.2118, 24.9733, 35.81, 46.6179, 57.4164, 78.9734, 100.513, 186.663, 358.943", \
            "21.2064, 24.0165, 26.7836, 37.6885, 48.5469, 59.3685, 80.9308, 102.454, 188.573, 360.802", \
            "24.695, 27.4823, 30.2509, 41.2201, 52.1359, 62.9962, 84.6162, 106.189, 192.388, 364.188", \
            "31.5729, 34.3697, 37.1166, 47.9714, 58.8368, 69.7023, 91.4121, 113.096, 199.598, 371.455", \
            "38.2358, 41.164, 43.9563, 54.8341, 65.6807, 76.5345, 98.2432, 119.929, 206.437, 378.39", \
            "44.5734, 47.7191, 50.6148, 61.6799, 72.5929, 83.4727, 105.198, 126.877, 213.3, 385.223", \
            "56.2512, 59.9982, 63.2321, 75.0395, 86.3039, 97.3618, 119.25, 140.973, 227.252, 398.894", \
            "66.8232, 71.2993, 74.9783, 87.8332, 99.6543, 111.022, 133.214, 155.061, 241.364, 412.7", \
            "85.4011, 91.4976, 96.2307, 111.635, 124.888, 137.118, 160.25, 182.581, 269.516, 440.495", \
            "101.282, 109.056, 114.953, 133.199, 148.075, 161.35, 185.737, 208.804, 296.971, 467.984"\
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "13.3376, 15.0811, 16.8235, 23.7202, 30.6393, 37.5568, 51.3108, 64.9804, 119.512, 229.01", \
            "14.9922, 16.7466, 18.5098, 25.5056, 32.4685, 39.404, 53.1861, 66.89, 121.527, 231.379", \
            "18.5866, 20.3034, 22.0327, 28.9999, 35.973, 42.9081, 56.6918, 70.4285, 125.219, 234.783", \
            "25.8716, 27.7406, 29.4974, 36.3179, 43.1867, 50.0704, 63.8165, 77.5585, 132.614, 242.595", \
            "32.4994, 34.6875, 36.6213, 43.7406, 50.7168, 57.6299, 71.3188, 84.9493, 139.732, 249.873", \
            "38.4441, 40.9947, 43.1715, 50.8948, 58.1762, 65.225, 78.9407, 92.4728, 146.862, 256.902", \
            "48.8395, 52.1366, 54.8634, 64.1406, 72.3363, 79.8977, 94.022, 107.59, 161.518, 271.179", \
            "57.8693, 61.8995, 65.1821, 76.113, 85.3982, 93.6816, 108.618, 122.538, 176.562, 285.894", \
            "73.1887, 78.6129, 82.9674, 97.171, 108.817, 118.848, 136.084, 151.284, 206.611, 315.511", \
            "85.8834, 92.6236, 98.022, 115.429, 129.468, 141.356, 161.182, 177.967, 235.418, 344.223"\
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "23.4359, 28.7235, 33.9717, 54.7062, 75.4378, 96.2382, 137.887, 179.492, 345.787, 679.36", \
            "23.4406, 28.701, 33.9141, 54.5771, 75.26, 96.0042, 137.574, 179.172, 345.674, 679.451", \
            "23.4339, 28.616, 33.7995, 54.5418, 75.2855, 96.034, 137.6, 179.249, 345.815, 677.897", \
            "24.1631, 29.0863, 34.125, 54.6236, 75.2333, 95.9525, 137.709, 179.642, 346.504, 677.255", \
            "25.8631, 30.6089, 35.5126, 55.4392, 75.5323, 95.9039, 137.359, 179.243, 346.237, 677.609", \
            "28.1063, 32.7469, 37.5418, 56.8948, 76.4394, 96.3883, 137.305, 178.903, 345.723, 678.319", \
            "33.3686, 37.9458, 42.6268, 61.2591, 80.0426, 99.3045, 139.076, 179.796, 345.174, 679.481", \
            "39.03, 43.6751, 48.3574, 66.7839, 85.2424, 104.076, 142.827, 182.549, 345.582, 679.866", \
            "50.4375, 55.4003, 60.2558, 78.9742, 97.3616, 115.755, 152.99, 190.992, 349.105, 680.053", \
            "61.3938, 66.7435, 71.8422, 91.0964, 109.619, 127.83, 164.182, 201.081, 355.4, 681.502"\
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "17.4332, 20.7157, 24.0052, 37.1456, 50.3045, 63.45, 89.6712, 115.847, 220.646, 430.603", \
            "17.5341, 20.7913, 24.0325, 37.0894, 50.237, 63.384, 89.6324, 115.858, 220.902, 431.286", \
            "17.8739, 21.0575, 24.2231, 37.0692, 50.1248, 63.2429, 89.5344, 115.855, 221.02, 430.418", \
            "20.3244, 23.2645, 26.1598, 38.1068, 50.6013, 63.3837, 89.3782, 115.62, 220.789, 430.687", \
            "23.936, 26.7791, 29.488, 40.5709, 52.3604, 64.6265, 89.9361, 115.736, 220.158, 431.04", \
            "27.7702, 30.643, 33.2792, 43.7655, 54.9388, 66.7025, 91.2641, 116.512, 219.769, 431.05", \
            "35.168, 38.29, 41.021, 51.1211, 61.5406, 72.5611, 95.8255, 119.967, 220.294, 430.356", \
            "42.1377, 45.5861, 48.547, 58.96, 69.1824, 79.7987, 102.072, 125.221, 222.526, 429.884", \
            "55.1394, 59.259, 62.7489, 74.5909, 85.2349, 95.6355, 116.713, 138.433, 230.91, 431.932", \
            "67.0456, 71.8694, 75.9172, 89.4086, 100.808, 111.372, 132.022, 153.01, 242.488, 437.866"\
          );
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "19.104, 21.886, 24.6576, 30.1634, 35.62, 46.415, 57.1222, 78.4768, 99.8697, 185.961, 358.129", \
            "20.6202, 23.4563, 26.2843, 31.8653, 37.3632, 48.2113, 58.9624, 80.3798, 101.79, 187.67, 359.534", \
            "23.9029, 26.708, 29.5346, 35.12, 40.6332, 51.5606, 62.4241, 84.0348, 105.548, 191.437, 363.212", \
            "31.064, 33.8254, 36.5763, 41.9833, 47.3565, 58.1537, 69.0257, 90.852, 112.671, 199.655, 372.694", \
            "38.2544, 41.1213, 43.8919, 49.2848, 54.618, 65.3414, 76.1973, 98.1153, 120.079, 207.498, 380.93", \
            "45.0127, 48.1383, 51.0538, 56.6244, 62.0435, 72.824, 83.7126, 105.699, 127.7, 214.995, 388.088", \
            "57.0659, 61.0438, 64.5422, 70.8716, 76.7301, 87.9495, 99.0533, 121.217, 143.202, 229.801, 401.526", \
            "67.4856, 72.5162, 76.805, 84.2117, 90.7456, 102.726, 114.219, 136.704, 158.742, 244.891, 415.517", \
            "76.6909, 82.8003, 87.9424, 96.5683, 103.906, 116.848, 128.872, 151.874, 174.106, 260.267, 430.38", \
            "85.0003, 92.1467, 98.1357, 108.016, 116.214, 130.232, 142.894, 166.585, 189.15, 275.738, 445.859", \
            "99.7411, 108.772, 116.335, 128.631, 138.564, 154.885, 169.004, 194.42, 217.956, 306.308, 477.536"\
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "11.6534, 13.4269, 15.1912, 18.6395, 22.0491, 28.8798, 35.7431, 49.5092, 63.2686, 118.119, 227.776", \
            "13.3335, 15.1758, 16.9983, 20.5131, 23.9448, 30.7781, 37.6421, 51.4295, 65.2122, 120.037, 229.476", \
            "16.8499, 18.6548, 20.4418, 23.9322, 27.3801, 34.273, 41.1889, 55.0312, 68.8283, 123.645, 232.885", \
            "23.7464, 25.6616, 27.4866, 31.0212, 34.5072, 41.4318, 48.3467, 62.194, 76.0426, 131.273, 241.034", \
            "29.8841, 32.128, 34.195, 38.0843, 41.7923, 48.9231, 55.8983, 69.7406, 83.5549, 138.767, 248.891", \
            "35.2966, 37.9569, 40.3594, 44.769, 48.8309, 56.3575, 63.5153, 77.4661, 91.2531, 146.181, 256.311", \
            "44.5195, 48.1201, 51.3073, 56.9433, 61.883, 70.5276, 78.324, 92.8351, 106.713, 161.012, 270.613", \
            "52.2756, 56.851, 60.8526, 67.7597, 73.6458, 83.6181, 92.2827, 107.711, 121.901, 175.943, 285.056", \
            "59.0149, 64.5394, 69.3327, 77.4838, 84.3241, 95.7131, 105.376, 121.969, 136.656, 190.9, 299.877", \
            "64.9965, 71.4234, 76.9728, 86.3258, 94.1091, 106.947, 117.675, 135.585, 150.911, 205.763, 314.97", \
            "75.3206, 83.4, 90.3489, 101.97, 111.577, 127.289, 140.185, 160.928, 177.812, 234.817, 345.355"\
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "23.4401, 28.6194, 33.83, 44.2489, 54.6347, 75.322, 95.9621, 137.274, 178.706, 345.354, 678.361", \
            "23.4551, 28.6636, 33.9184, 44.428, 54.8862, 75.662, 96.3352, 137.603, 178.89, 344.667, 677.297", \
            "23.4289, 28.5551, 33.7922, 44.2971, 54.7481, 75.5312, 96.2532, 137.642, 178.997, 344.813, 677.531", \
            "24.8387, 29.5618, 34.4625, 44.3976, 54.4051, 74.6738, 95.2555, 136.972, 178.987, 347.104, 680.531", \
            "27.7025, 32.156, 36.768, 46.1526, 55.6854, 75.2371, 95.3684, 136.743, 178.847, 348.093, 681.877", \
            "31.2513, 35.6586, 40.1369, 49.1468, 58.2709, 77.0573, 96.5591, 137.07, 178.709, 347.703, 681.675", \
            "38.9589, 43.6212, 48.1103, 56.7673, 65.3238, 82.8126, 101.061, 139.477, 179.581, 345.908, 679.105", \
            "46.5327, 51.5736, 56.2339, 64.8744, 73.1557, 89.7977, 107.101, 143.767, 182.445, 345.48, 676.472", \
            "53.7194, 59.1432, 64.025, 72.8084, 80.9917, 97.1312, 113.809, 149.271, 186.919, 347.103, 675.197", \
            "60.5433, 66.3295, 71.4395, 80.4287, 88.612, 104.485, 120.788, 155.502, 192.475, 350.431, 675.523", \
            "73.3312, 79.76, 85.2888, 94.7267, 103.058, 118.844, 134.891, 169, 205.324, 360.398, 680.238"\
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "15.7522, 18.9706, 22.2397, 28.8042, 35.3588, 48.4218, 61.4577, 87.5504, 113.706, 218.701, 428.365", \
            "15.6841, 18.8908, 22.1733, 28.7764, 35.361, 48.4604, 61.5201, 87.6474, 113.815, 218.661, 428.055", \
            "16.0346, 19.0917, 22.2907, 28.7878, 35.3081, 48.3627, 61.4407, 87.6442, 113.859, 218.643, 427.516", \
            "18.9859, 21.6462, 24.4237, 30.1884, 36.1591, 48.5124, 61.2132, 87.1588, 113.433, 218.987, 429.21", \
            "22.817, 25.3172, 27.8423, 33.0793, 38.5815, 50.2118, 62.4182, 87.7817, 113.76, 219.103, 430.497", \
            "26.7262, 29.2642, 31.7285, 36.7201, 41.9149, 52.9554, 64.6894, 89.367, 114.85, 219.136, 430.671", \
            "34.1178, 36.995, 39.64, 44.6576, 49.6149, 59.938, 70.9449, 94.3268, 118.685, 219.869, 429.282", \
            "40.8581, 44.1791, 47.1596, 52.5406, 57.5792, 67.6698, 78.243, 100.63, 124.012, 222.11, 428.003", \
            "47.1384, 50.9119, 54.2671, 60.14, 65.4103, 75.5388, 85.8919, 107.605, 130.255, 225.803, 428.055", \
            "53.1398, 57.3513, 61.0787, 67.4745, 73.0351, 83.341, 93.6138, 114.904, 137.035, 230.611, 429.608", \
            "64.6951, 69.7206, 74.1292, 81.5133, 87.6799, 98.5181, 108.864, 129.79, 151.334, 242.366, 436.404"\
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x9) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.977, 22.6759, 25.3972, 36.2673, 47.0869, 57.8556, 100.849, 187.007, 358.576", \
            "21.5676, 24.2957, 27.0695, 38.0817, 48.9518, 59.7473, 102.767, 188.864, 360.729", \
            "25.1515, 27.7845, 30.5273, 41.5713, 52.4894, 63.3221, 106.39, 192.204, 363.956", \
            "32.6124, 35.0923, 37.73, 48.6087, 59.4632, 70.2562, 113.457, 199.681, 371.51", \
            "40.0033, 42.5443, 45.1885, 56.0162, 66.7627, 77.4441, 120.622, 207.378, 379.67", \
            "47.043, 49.8221, 52.5893, 63.5533, 74.2483, 84.8459, 127.93, 214.861, 387.332", \
            "59.8334, 63.3652, 66.5913, 78.3282, 89.2693, 99.9719, 143.118, 229.788, 401.998", \
            "71.0474, 75.4603, 79.2702, 92.2622, 103.901, 115.062, 158.764, 245.055, 416.824", \
            "80.9818, 86.2953, 90.7389, 105.292, 117.919, 129.758, 174.41, 260.553, 432.068", \
            "89.9045, 96.1053, 101.205, 117.496, 131.267, 143.894, 189.767, 276.072, 447.635", \
            "105.509, 113.403, 119.828, 139.807, 156.016, 170.328, 219.11, 306.589, 479.106"\
          );
        }
        cell_fall (delay_template_11x9) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.827, 13.5827, 15.3176, 22.1684, 29.0488, 35.9435, 63.4222, 118.215, 227.613", \
            "13.4747, 15.2532, 17.0144, 23.9455, 30.8656, 37.7718, 65.2452, 120.105, 229.819", \
            "16.7364, 18.4913, 20.2598, 27.2438, 34.1977, 41.1183, 68.5715, 123.322, 233.014", \
            "23.0212, 24.8548, 26.6858, 33.7655, 40.7018, 47.5942, 75.0504, 129.908, 239.523", \
            "28.6884, 30.761, 32.771, 40.239, 47.291, 54.2082, 81.6534, 136.647, 246.375", \
            "33.8207, 36.1974, 38.4303, 46.4492, 53.7566, 60.7848, 88.2988, 143.35, 253.116", \
            "42.9183, 45.9944, 48.7211, 58.0274, 66.0942, 73.5585, 101.6, 156.687, 266.301", \
            "50.8986, 54.7358, 57.9895, 68.6786, 77.6683, 85.7538, 114.785, 169.986, 279.358", \
            "58.0459, 62.6619, 66.4587, 78.5803, 88.5707, 97.3757, 127.7, 183.187, 292.428", \
            "64.5212, 69.9066, 74.2549, 87.8457, 98.8704, 108.438, 140.228, 196.203, 305.535", \
            "75.8822, 82.7308, 88.1846, 104.768, 117.863, 128.971, 163.912, 221.409, 331.65"\
          );
        }
        rise_transition (delay_template_11x9) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "25.3225, 30.4915, 35.7095, 56.5754, 77.3736, 98.1435, 181.345, 348.108, 680.233", \
            "25.2759, 30.4469, 35.6665, 56.6221, 77.5208, 98.3486, 181.472, 347.954, 680.693", \
            "25.3309, 30.4508, 35.631, 56.5111, 77.3966, 98.2235, 181.334, 347.555, 679.408", \
            "26.841, 31.5609, 36.4196, 56.4819, 76.928, 97.522, 180.705, 347.27, 678.033", \
            "29.7936, 34.1501, 38.6481, 57.6434, 77.4103, 97.5429, 180.094, 346.869, 679.18", \
            "33.2979, 37.471, 41.733, 59.8315, 78.8755, 98.4314, 179.641, 345.838, 680.068", \
            "40.6469, 44.8768, 49.0186, 66.0407, 83.8695, 102.334, 180.371, 344.076, 680.441", \
            "47.8877, 52.4834, 56.7724, 73.4022, 90.4024, 108.033, 183.289, 344.109, 680.3", \
            "54.8674, 59.9648, 64.5249, 81.1651, 97.6313, 114.652, 187.708, 345.884, 680.52", \
            "61.5583, 67.213, 72.1, 88.9856, 105.125, 121.708, 193.083, 348.986, 681.371", \
            "74.1053, 80.9013, 86.4886, 104.218, 120.114, 136.2, 205.394, 357.782, 685.045"\
          );
        }
        fall_transition (delay_template_11x9) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.7157, 18.9131, 22.194, 35.3776, 48.4865, 61.5639, 113.953, 218.962, 427.917", \
            "15.7071, 18.8651, 22.1257, 35.3261, 48.4723, 61.5743, 113.997, 219.101, 428.886", \
            "16.0078, 19.0799, 22.2751, 35.3604, 48.4567, 61.5208, 113.871, 218.807, 428.361", \
            "17.773, 20.6285, 23.6045, 36.0763, 48.8134, 61.6345, 113.627, 218.509, 427.814", \
            "20.2699, 23.0088, 25.8253, 37.6833, 49.9515, 62.4148, 113.7, 218.264, 428.108", \
            "23.0315, 25.76, 28.5082, 39.9157, 51.74, 63.8368, 114.217, 218.036, 428.206", \
            "28.6904, 31.5727, 34.3571, 45.335, 56.5348, 68.0638, 116.68, 218.422, 428.139", \
            "34.2126, 37.3385, 40.262, 51.2268, 62.1295, 73.3231, 120.544, 220.172, 428.508", \
            "39.5284, 42.9279, 46.0276, 57.1999, 68.0068, 79.015, 125.196, 222.993, 429.618", \
            "44.6466, 48.3335, 51.6234, 63.1095, 73.9315, 84.8432, 130.261, 226.557, 431.445", \
            "54.3613, 58.6401, 62.3181, 74.5462, 85.5532, 96.4169, 140.879, 235.025, 436.801"\
          );
        }
      }
    }
  }
}
