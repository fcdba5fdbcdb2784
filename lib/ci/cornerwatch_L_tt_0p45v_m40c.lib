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
            "19.9365, 22.6248, 25.3472, 36.2198, 57.7765, 100.611, 186.466, 359.617", \
            "21.8916, 24.6071, 27.3366, 38.2323, 59.9254, 103.007, 188.965, 361.539", \
            "25.5379, 28.2236, 30.9523, 41.8794, 63.6119, 106.739, 192.597, 364.933", \
            "32.6152, 35.2307, 37.9223, 48.7918, 70.5161, 113.608, 199.467, 372.454", \
            "45.9905, 48.8965, 51.7279, 62.8399, 84.8204, 127.771, 213.291, 386.663", \
            "58.0076, 61.5111, 64.6997, 76.5403, 99.1847, 142.227, 227.46, 400.521", \
            "68.9378, 73.1523, 76.7883, 89.6274, 113.166, 156.531, 241.752, 414.489", \
            "88.3526, 94.0675, 98.6893, 113.909, 139.496, 183.985, 269.856, 442.458", \
            "105.297, 112.461, 118.092, 135.801, 163.56, 209.611, 296.725, 469.848"\
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.2131, 14.9499, 16.7018, 23.6606, 37.4456, 64.7231, 119.328, 229.432", \
            "14.9921, 16.7608, 18.5239, 25.4939, 39.3128, 66.6933, 121.372, 231.282", \
            "18.3466, 20.0869, 21.8274, 28.7617, 42.6646, 70.1488, 124.744, 234.325", \
            "24.8329, 26.6442, 28.4255, 35.3258, 49.1538, 76.5941, 131.231, 241.08", \
            "36.3712, 38.638, 40.7319, 48.2705, 62.4296, 89.9027, 144.523, 254.502", \
            "46.2411, 49.0975, 51.596, 60.1986, 75.5019, 103.517, 158.153, 267.754", \
            "55.0606, 58.5737, 61.4965, 71.2674, 88.0219, 116.907, 171.761, 281.045", \
            "70.5252, 75.421, 79.2151, 91.4053, 111.191, 142.296, 198.18, 307.511", \
            "83.7743, 90.0103, 94.6987, 109.292, 131.99, 165.606, 223.078, 333.283"\
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "25.3026, 30.4474, 35.6705, 56.5884, 98.111, 180.968, 347.429, 681.292", \
            "25.2446, 30.4817, 35.7338, 56.6062, 98.1982, 181.307, 347.714, 681.264", \
            "25.077, 30.418, 35.6986, 56.4824, 98.0818, 181.376, 347.531, 681.237", \
            "25.8609, 31.1022, 36.2603, 56.6357, 98.0972, 181.448, 346.947, 680.94", \
            "29.8976, 34.7271, 39.5138, 58.7381, 98.8071, 180.471, 344.301, 678.551", \
            "35.077, 39.7048, 44.2745, 62.6725, 101.22, 180.516, 342.185, 676.057", \
            "40.4909, 45.1443, 49.699, 67.813, 105.327, 182.519, 341.817, 674.601", \
            "51.2682, 56.3628, 61.2515, 79.8665, 116.455, 190.746, 346.095, 675.89", \
            "61.7802, 67.5392, 72.9457, 92.6256, 129.175, 202.044, 355.052, 681.972"\
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.47, 20.7251, 24.0177, 37.2242, 63.541, 115.687, 220.583, 431.296", \
            "17.3839, 20.7094, 24.0318, 37.1881, 63.5935, 115.948, 220.782, 431.132", \
            "17.6958, 20.9546, 24.2008, 37.1304, 63.3717, 115.844, 220.677, 431.139", \
            "19.4481, 22.4954, 25.5353, 37.9011, 63.6031, 115.656, 220.147, 431.314", \
            "24.4302, 27.2291, 30.0563, 41.7382, 66.293, 116.445, 219.032, 430.324", \
            "29.8566, 32.6689, 35.5005, 46.9863, 70.6393, 118.839, 219.2, 429.439", \
            "35.247, 38.2181, 41.1734, 52.7939, 75.8932, 122.489, 220.735, 429.23", \
            "45.6968, 49.1641, 52.5091, 64.9108, 87.5871, 132.005, 226.904, 431.372", \
            "55.6984, 59.7475, 63.5444, 76.9446, 99.6967, 142.968, 235.725, 436.475"\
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
            "21.2064, 24.0165, 26.7835, 37.6885, 48.5469, 59.3685, 80.9308, 102.454, 188.573, 360.802", \
            "24.695, 27.4823, 30.2509, 41.2201, 52.1359, 62.9962, 84.6162, 106.189, 192.388, 364.188", \
            "31.5729, 34.3697, 37.1166, 47.9714, 58.8368, 69.7023, 91.4121, 113.096, 199.598, 371.455", \
            "38.2358, 41.164, 43.9563, 54.8341, 65.6807, 76.5345, 98.2432, 119.929, 206.437, 378.39", \
            "44.5734, 47.719, 50.6148, 61.6799, 72.593, 83.4727, 105.198, 126.877, 213.3, 385.223", \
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
        cell_rise (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "19.9585, 25.373, 30.8256, 36.2137, 46.9256, 57.6459, 100.648, 143.707, 186.696, 358.241", \
            "21.5378, 27.0321, 32.5456, 37.9849, 48.7707, 59.5321, 102.595, 145.626, 188.577, 360.238", \
            "25.0479, 30.5244, 36.1234, 41.6538, 52.5663, 63.3854, 106.384, 149.217, 192.041, 364.252", \
            "32.5027, 37.7921, 43.3312, 48.856, 59.7831, 70.6023, 113.541, 156.397, 199.358, 372.808", \
            "39.921, 45.3384, 50.8884, 56.3986, 67.2872, 78.0601, 120.827, 163.683, 206.792, 380.865", \
            "46.9547, 52.7382, 58.4268, 64.0031, 74.9542, 85.7392, 128.351, 171.06, 214.117, 388.132", \
            "59.6794, 66.5414, 72.8056, 78.7561, 90.1825, 101.22, 143.821, 186.117, 228.8, 401.828", \
            "70.8089, 78.9484, 86.0524, 92.62, 104.883, 116.408, 159.42, 201.44, 243.8, 415.953", \
            "89.5565, 100.541, 109.743, 117.908, 132.36, 145.198, 189.871, 231.974, 274.209, 445.89", \
            "105.237, 119.215, 130.717, 140.611, 157.393, 171.661, 218.631, 261.481, 304.129, 476.456"\
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "11.7966, 15.3072, 18.7474, 22.1671, 29.0359, 35.9371, 63.518, 90.9648, 118.282, 227.332", \
            "13.4679, 17.0285, 20.514, 23.9701, 30.891, 37.8203, 65.4013, 92.8024, 120.099, 229.378", \
            "16.7354, 20.2504, 23.7554, 27.2304, 34.1677, 41.0881, 68.5503, 95.8503, 123.12, 232.793", \
            "22.9833, 26.6186, 30.1856, 33.6672, 40.5482, 47.3966, 74.7514, 102.149, 129.594, 240.028", \
            "28.6803, 32.7024, 36.4739, 40.0649, 47.0357, 53.9046, 81.2666, 108.725, 136.257, 246.816", \
            "33.8839, 38.3953, 42.4568, 46.2416, 53.4447, 60.4357, 87.9493, 115.43, 142.949, 253.218", \
            "43.0999, 48.6944, 53.467, 57.785, 65.7192, 73.1624, 101.377, 128.974, 156.41, 265.773", \
            "51.0716, 57.8251, 63.418, 68.3758, 77.2316, 85.283, 114.563, 142.444, 169.892, 278.578", \
            "64.4106, 73.6457, 81.069, 87.4379, 98.3333, 107.763, 139.669, 168.501, 196.315, 304.797", \
            "75.5097, 87.2653, 96.586, 104.392, 117.333, 128.158, 162.901, 192.956, 221.432, 330.837"\
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "25.3444, 35.6732, 46.1695, 56.5902, 77.2905, 97.9671, 181.048, 264.446, 347.782, 678.941", \
            "25.2964, 35.6781, 46.1808, 56.6047, 77.2931, 97.9255, 180.766, 263.959, 347.159, 678.605", \
            "25.3132, 35.5929, 46.1152, 56.6171, 77.4755, 98.2339, 181.194, 264.204, 347.26, 679.901", \
            "26.7617, 36.2335, 46.3377, 56.6276, 77.3178, 98.0454, 181.125, 264.251, 347.515, 682.814", \
            "29.7484, 38.4919, 47.983, 57.7897, 77.7924, 98.0678, 180.329, 263.279, 346.658, 683.601", \
            "33.3349, 41.6516, 50.6289, 59.9701, 79.2387, 98.9756, 179.945, 262.216, 345.248, 682.56", \
            "40.9427, 49.21, 57.6252, 66.3074, 84.3914, 103.163, 181.281, 261.528, 343.18, 679.365", \
            "48.4718, 57.2903, 65.5801, 73.9144, 91.1984, 109.219, 184.779, 262.992, 343.192, 677.673", \
            "62.5594, 73.1087, 81.7901, 89.9543, 106.349, 123.337, 195.067, 270.172, 348.093, 678.854", \
            "75.2595, 87.7254, 97.1373, 105.459, 121.496, 137.866, 207.151, 280.311, 356.707, 683.456"\
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "15.6818, 22.2126, 28.7988, 35.3416, 48.3775, 61.4154, 113.668, 166.038, 218.408, 427.301", \
            "15.6909, 22.1772, 28.752, 35.31, 48.3881, 61.454, 113.759, 166.131, 218.508, 427.826", \
            "15.9798, 22.2964, 28.8334, 35.4125, 48.5394, 61.6207, 113.855, 166.075, 218.343, 428.27", \
            "17.8163, 23.7081, 29.9211, 36.2757, 49.0938, 61.9583, 113.743, 165.854, 218.181, 429.417", \
            "20.3282, 26.0446, 31.9675, 38.0313, 50.3794, 62.8951, 113.873, 165.703, 218.04, 430.086", \
            "23.0126, 28.7133, 34.4554, 40.296, 52.2484, 64.448, 114.524, 165.805, 217.858, 429.937", \
            "28.4585, 34.3603, 40.0016, 45.6151, 57.0839, 68.8373, 117.247, 167.095, 218.081, 428.647", \
            "33.8934, 40.1234, 45.8502, 51.4257, 62.698, 74.1936, 121.264, 169.711, 219.53, 427.827", \
            "44.5729, 51.6085, 57.7042, 63.4368, 74.6983, 85.9552, 131.178, 177.5, 225.452, 429.269", \
            "54.7235, 62.7042, 69.2809, 75.2792, 86.7075, 97.8813, 142.012, 187.049, 233.818, 434.004"\
          );
        }
      }
    }
  }
}
