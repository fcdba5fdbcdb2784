/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_L_tt_0p70v_25c) {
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
  nom_voltage : 0.7;
  nom_temperature : 25;
  operating_conditions (tt_0p70v_25c) {
    process : 1;
    voltage : 0.7;
    temperature : 25;
  }
  default_operating_conditions : tt_0p70v_25c;
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  lu_table_template (delay_template_9x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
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
      capacitance : 0.529792;
      rise_capacitance : 0.529792;
      fall_capacitance : 0.525558;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.563039;
      rise_capacitance : 0.563039;
      fall_capacitance : 0.562892;
    }
    pin (B2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.597561;
      rise_capacitance : 0.597526;
      fall_capacitance : 0.597561;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.564703;
      rise_capacitance : 0.564703;
      fall_capacitance : 0.560298;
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
        cell_rise (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "9.75611, 12.0712, 16.6831, 21.2548, 25.8076, 34.8845, 43.9417, 62.0286, 80.1189, 153.217", \
            "10.6538, 13.0254, 17.6095, 22.1726, 26.7373, 35.8654, 44.9791, 63.1369, 81.2345, 154.056", \
            "12.3761, 14.8305, 19.4394, 23.9927, 28.559, 37.7146, 46.8626, 65.0864, 83.2481, 156.223", \
            "15.1566, 17.9033, 22.9241, 27.6147, 32.2084, 41.3181, 50.3978, 68.5491, 86.7372, 160.036", \
            "19.4735, 22.7692, 28.6843, 33.9783, 38.9556, 48.4566, 57.6902, 75.9014, 94.0291, 166.644", \
            "23.0151, 26.7519, 33.3938, 39.3248, 44.8155, 55.0365, 64.727, 83.4123, 101.682, 173.707", \
            "26.1328, 30.2288, 37.4891, 43.9953, 49.9921, 61.0147, 71.2881, 90.6878, 109.291, 181.26", \
            "31.6276, 36.3059, 44.6139, 52.1091, 59.0157, 71.5875, 83.0783, 104.126, 123.669, 196.636", \
            "36.4873, 41.6771, 50.9025, 59.2436, 66.9327, 80.8687, 93.4658, 116.105, 136.677, 211.35"\
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "7.46116, 9.22904, 12.8004, 16.2878, 19.743, 26.6441, 33.5494, 47.3431, 61.1152, 116.652", \
            "8.15768, 10.0095, 13.5747, 17.041, 20.4847, 27.394, 34.3264, 48.1651, 61.9454, 117.324", \
            "9.47, 11.4377, 15.073, 18.5727, 22.0296, 28.946, 35.8857, 49.7631, 63.6023, 119.15", \
            "11.405, 13.6824, 17.7677, 21.5345, 25.1272, 32.1197, 39.0419, 52.869, 66.7101, 122.368", \
            "13.8625, 16.7525, 21.7094, 26.1473, 30.2524, 37.8935, 45.1592, 59.2473, 73.0959, 128.165", \
            "15.4194, 18.8566, 24.5327, 29.5984, 34.2545, 42.7468, 50.6013, 65.3545, 79.469, 134.418", \
            "16.4686, 20.3609, 26.6877, 32.3238, 37.4944, 46.8412, 55.3546, 70.9823, 85.5795, 141.095", \
            "17.8142, 22.351, 29.8305, 36.4583, 42.521, 53.4122, 63.2063, 80.7344, 96.5864, 154.447", \
            "18.7363, 23.7082, 32.1352, 39.5782, 46.3725, 58.558, 69.4608, 88.7462, 105.896, 166.67"\
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "14.0501, 19.1452, 29.3682, 39.5912, 49.817, 70.2585, 90.6789, 131.474, 172.259, 335.985", \
            "14.2617, 19.3498, 29.4662, 39.6029, 49.7779, 70.202, 90.6611, 131.535, 172.305, 335.316", \
            "15.4404, 20.3672, 30.1254, 40.0534, 50.0829, 70.3136, 90.6648, 131.477, 172.3, 335.915", \
            "18.7731, 23.6386, 32.7569, 42.1965, 51.8413, 71.4782, 91.3958, 131.677, 172.289, 336.741", \
            "25.0238, 30.2999, 39.4236, 48.5618, 57.832, 76.6941, 95.9018, 135.052, 174.855, 337.785", \
            "30.7169, 36.4494, 46.1329, 55.4276, 64.6752, 83.2365, 101.999, 140.174, 179.065, 338.948", \
            "36.1708, 42.343, 52.6573, 62.2414, 71.6097, 90.1387, 108.673, 146.148, 184.239, 340.876", \
            "46.764, 53.8243, 65.3957, 75.6602, 85.4252, 104.277, 122.759, 159.547, 196.581, 347.988", \
            "57.2617, 65.2168, 78, 88.964, 99.1814, 118.54, 137.216, 173.88, 210.423, 358.544"\
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "11.4743, 15.2172, 22.7188, 30.2832, 37.86, 52.9872, 68.0865, 98.2661, 128.462, 249.813", \
            "11.8502, 15.555, 22.9262, 30.3777, 37.8772, 52.937, 68.0344, 98.2529, 128.445, 249.324", \
            "13.3561, 16.8167, 23.848, 31.0588, 38.3808, 53.2175, 68.1965, 98.3374, 128.565, 249.882", \
            "16.9493, 20.3284, 26.9287, 33.6986, 40.6333, 54.8721, 69.4147, 98.9576, 128.84, 250.228", \
            "23.6875, 27.3619, 34.002, 40.6102, 47.2589, 60.759, 74.5429, 102.809, 131.751, 251.029", \
            "29.9468, 33.9302, 40.8447, 47.6225, 54.312, 67.5814, 80.9661, 108.386, 136.546, 252.944", \
            "35.8717, 40.1754, 47.4095, 54.4139, 61.2451, 74.5634, 87.8343, 114.818, 142.394, 255.953", \
            "47.097, 52.1355, 60.1618, 67.6746, 74.8885, 88.6694, 102.137, 128.954, 155.847, 264.963", \
            "58.0128, 63.8425, 72.8095, 80.8732, 88.5031, 102.88, 116.711, 143.722, 170.334, 276.663"\
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "9.1948, 11.633, 16.3269, 20.9479, 25.5608, 34.7366, 43.8473, 61.9828, 80.1145, 116.536, 153.218", \
            "9.99121, 12.442, 17.1724, 21.797, 26.4099, 35.597, 44.7187, 62.8524, 80.969, 117.388, 154.13", \
            "11.4896, 14.0093, 18.8129, 23.4473, 28.0681, 37.3001, 46.4747, 64.6859, 82.8514, 119.317, 156.042", \
            "13.9427, 16.8478, 22.0865, 26.9134, 31.6086, 40.846, 49.9813, 68.1389, 86.2912, 122.726, 159.293", \
            "15.9653, 19.2285, 24.9858, 30.1398, 35.0252, 44.4209, 53.591, 71.7202, 89.8056, 126.053, 162.36", \
            "17.7084, 21.2754, 27.5076, 33.0048, 38.1296, 47.8134, 57.1361, 75.3941, 93.4955, 129.621, 165.705", \
            "20.6241, 24.7174, 31.7644, 37.9114, 43.5552, 54.0001, 63.8369, 82.6977, 101.08, 137.29, 173.147", \
            "23.0298, 27.6048, 35.3519, 42.0907, 48.2495, 59.5324, 69.9986, 89.6888, 108.541, 145.126, 180.982", \
            "26.8996, 32.3822, 41.3805, 49.1849, 56.3004, 69.2075, 80.9522, 102.43, 122.387, 160.068, 196.274", \
            "29.9805, 36.3157, 46.4793, 55.2485, 63.2194, 77.5747, 90.4743, 113.618, 134.665, 173.567, 210.335"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "7.50378, 9.34002, 12.8894, 16.3636, 19.832, 26.7603, 33.6809, 47.5087, 61.3364, 89.0437, 116.846", \
            "8.60181, 10.4178, 13.9788, 17.4669, 20.9491, 27.9029, 34.8276, 48.6169, 62.4009, 90.1073, 118.029", \
            "10.7038, 12.6892, 16.3209, 19.7634, 23.2156, 30.2019, 37.1892, 51.047, 64.8553, 92.5734, 120.464", \
            "13.6321, 16.2665, 20.633, 24.4579, 28.0908, 35.15, 42.0888, 55.8323, 69.579, 97.2179, 124.891", \
            "15.7312, 18.8284, 23.9781, 28.4356, 32.5033, 39.9974, 47.0679, 60.7727, 74.3745, 101.681, 128.988", \
            "17.415, 20.852, 26.6508, 31.6807, 36.2041, 44.298, 51.6908, 65.6488, 79.2826, 106.429, 133.47", \
            "20.0828, 24.012, 30.8046, 36.7348, 42.055, 51.4146, 59.7111, 74.7982, 89.0371, 116.606, 143.565", \
            "22.2251, 26.5175, 34.0707, 40.6905, 46.6623, 57.1964, 66.4833, 83.0701, 98.3085, 126.902, 154.167", \
            "25.7413, 30.6093, 39.3806, 47.0904, 54.1102, 66.6486, 77.7712, 97.4015, 114.858, 145.998, 174.333", \
            "28.7274, 34.1043, 43.9106, 52.5418, 60.4285, 74.6241, 87.288, 109.536, 128.968, 162.555, 192.124"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "12.5217, 17.5654, 27.8114, 38.0314, 48.2319, 68.6333, 89.058, 129.946, 170.838, 252.59, 334.307", \
            "12.8172, 17.7939, 27.9319, 38.1255, 48.3177, 68.694, 89.089, 129.939, 170.787, 252.392, 334.014", \
            "14.2009, 18.9091, 28.6295, 38.5968, 48.6342, 68.8011, 89.0797, 129.872, 170.743, 252.374, 334.021", \
            "17.8164, 22.3118, 31.4581, 40.9469, 50.5928, 70.1934, 90.1186, 130.555, 171.309, 253.052, 335.124", \
            "21.2037, 25.8084, 34.8328, 44.0386, 53.3822, 72.4177, 91.8624, 131.599, 171.962, 253.551, 335.868", \
            "24.2954, 29.0758, 38.2024, 47.3366, 56.5479, 75.2329, 94.286, 133.3, 173.133, 254.181, 336.296", \
            "30.0043, 35.0889, 44.6901, 54.0444, 63.3178, 81.8161, 100.445, 138.376, 177.163, 256.565, 337.414", \
            "35.4199, 40.7228, 50.9019, 60.6657, 70.1923, 88.8719, 107.402, 144.714, 182.679, 260.395, 339.646", \
            "45.9407, 51.5526, 62.8257, 73.4643, 83.6058, 102.978, 121.714, 158.571, 195.511, 270.636, 347.08", \
            "56.3712, 62.2226, 74.4017, 85.7767, 96.454, 116.504, 135.561, 172.397, 208.831, 282.326, 356.764"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "11.4, 15.1586, 22.7017, 30.2758, 37.8554, 53.0098, 68.1522, 98.4048, 128.631, 189.095, 249.656", \
            "12.101, 15.6517, 22.8909, 30.3289, 37.8393, 52.9222, 68.0318, 98.2734, 128.506, 188.996, 249.689", \
            "14.2432, 17.5207, 24.2159, 31.3051, 38.5579, 53.2836, 68.1797, 98.2537, 128.489, 189.122, 249.983", \
            "18.8673, 22.2703, 28.7039, 35.2818, 42.0024, 55.8385, 70.0862, 99.3219, 129.065, 189.201, 249.863", \
            "22.8698, 26.6186, 33.3887, 39.8999, 46.3988, 59.6577, 73.3272, 101.581, 130.573, 189.704, 249.711", \
            "26.4874, 30.4801, 37.6527, 44.3649, 50.9089, 63.9718, 77.2854, 104.765, 133.063, 191.103, 250.246", \
            "33.189, 37.4397, 45.2887, 52.5983, 59.5376, 72.8573, 86.0137, 112.708, 140.049, 196.184, 253.506", \
            "39.5059, 43.9326, 52.3671, 60.2338, 67.6292, 81.5517, 94.9699, 121.557, 148.385, 203.092, 258.815", \
            "51.5045, 56.3575, 65.9399, 74.7681, 82.9949, 98.2683, 112.56, 139.689, 166.136, 219.017, 272.394", \
            "63.0915, 68.4911, 79.2294, 88.9309, 97.8758, 114.31, 129.4, 157.218, 183.627, 235.517, 287.398"\
          );
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "8.78353, 11.2158, 15.9134, 20.5772, 25.1938, 34.3053, 43.3606, 61.5049, 79.7011, 116.091, 152.414", \
            "9.79074, 12.2407, 16.9145, 21.578, 26.2137, 35.3819, 44.4925, 62.7164, 80.9607, 117.428, 153.87", \
            "11.9917, 14.5659, 19.1869, 23.808, 28.4429, 37.658, 46.8185, 65.0818, 83.3159, 119.787, 156.314", \
            "15.4901, 18.6186, 23.8718, 28.7286, 33.4058, 42.5122, 51.5223, 69.5888, 87.7779, 124.374, 161.041", \
            "18.1445, 21.8061, 27.9517, 33.3335, 38.2868, 47.5701, 56.5517, 74.4299, 92.4442, 128.788, 165.217", \
            "20.4156, 24.4983, 31.4465, 37.4158, 42.7637, 52.4617, 61.5863, 79.4494, 97.3228, 133.314, 169.377", \
            "24.3693, 29.0802, 37.3007, 44.3515, 50.5373, 61.3481, 71.1057, 89.5259, 107.51, 143.214, 178.75", \
            "27.8344, 32.992, 42.1825, 50.1452, 57.1087, 69.1261, 79.7594, 99.2819, 117.834, 153.881, 189.283", \
            "33.8989, 39.6912, 50.3275, 59.7527, 68.0674, 82.4022, 94.9118, 117.135, 137.384, 175.095, 210.996", \
            "39.2126, 45.5667, 57.3507, 67.9395, 77.3742, 93.7224, 107.925, 132.713, 154.715, 194.48, 231.382"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "6.46199, 8.35725, 12.0111, 15.576, 19.0946, 26.039, 32.9436, 46.7678, 60.6079, 88.2739, 115.941", \
            "7.57036, 9.49769, 13.1104, 16.6561, 20.1772, 27.1558, 34.0923, 47.9304, 61.7595, 89.4446, 117.213", \
            "9.39545, 11.5928, 15.3374, 18.9391, 22.4907, 29.501, 36.4502, 50.2757, 64.074, 91.7414, 119.539", \
            "11.6526, 14.5518, 19.2561, 23.4031, 27.2153, 34.3451, 41.2296, 54.8986, 68.6426, 96.3425, 124.117", \
            "13.1325, 16.6382, 22.2757, 27.0912, 31.3531, 38.9491, 45.996, 59.6898, 73.3684, 100.906, 128.469", \
            "14.2648, 18.2557, 24.6535, 30.0852, 34.8333, 43.0693, 50.4604, 64.4348, 78.1667, 105.591, 132.948", \
            "15.9902, 20.6632, 28.2403, 34.6917, 40.3105, 49.8984, 58.2411, 73.3708, 87.671, 115.43, 142.705", \
            "17.2482, 22.3925, 30.9077, 38.1809, 44.5283, 55.377, 64.7805, 81.4816, 96.7713, 125.48, 153.059", \
            "18.9674, 24.8825, 34.9262, 43.5196, 51.0779, 64.1323, 75.5224, 95.4698, 113.076, 144.448, 173.266", \
            "20.2898, 26.8647, 38.1561, 47.8179, 56.3724, 71.2689, 84.327, 107.077, 126.814, 160.975, 191.395"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "12.6125, 17.6848, 27.8376, 38.0289, 48.2419, 68.6667, 89.0978, 130.014, 170.954, 252.697, 334.099", \
            "12.9338, 17.8304, 27.9077, 38.0787, 48.2762, 68.6907, 89.1545, 130.202, 171.266, 253.167, 334.758", \
            "15.0637, 19.5543, 28.9553, 38.6944, 48.6042, 68.695, 89.02, 130.033, 171.199, 253.499, 335.648", \
            "19.7393, 23.9677, 32.7038, 41.8034, 51.0978, 70.1703, 89.7608, 129.917, 170.754, 253.207, 335.984", \
            "23.2526, 27.84, 36.9963, 45.961, 54.878, 73.0983, 91.9583, 131.072, 171.26, 253.054, 335.538", \
            "26.2394, 31.3575, 41.237, 50.3386, 59.1206, 76.8464, 95.192, 133.395, 172.829, 253.472, 335.064", \
            "31.7216, 37.749, 48.9872, 58.7615, 67.811, 85.4604, 103.368, 140.286, 178.279, 256.183, 335.349", \
            "36.8275, 43.4475, 55.8188, 66.4533, 76.1098, 94.3653, 112.346, 148.626, 185.557, 261.101, 337.996", \
            "46.4776, 53.8556, 67.9297, 80.0883, 91.0409, 111.056, 129.871, 166.215, 202.218, 275.021, 348.866", \
            "56.0892, 64.0366, 79.2855, 92.5501, 104.536, 126.176, 146.024, 183.266, 219.35, 291.288, 363.638"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "9.77336, 13.502, 21.0072, 28.5669, 36.136, 51.2474, 66.3465, 96.5831, 126.862, 187.389, 247.745", \
            "10.3934, 13.9006, 21.1654, 28.6081, 36.1188, 51.2042, 66.3377, 96.6937, 127.068, 187.674, 248.108", \
            "12.7456, 16.0058, 22.6317, 29.6013, 36.7902, 51.4932, 66.422, 96.6049, 126.967, 187.829, 248.76", \
            "17.3322, 20.681, 27.0564, 33.5108, 40.1422, 53.8651, 68.0324, 97.1862, 126.983, 187.564, 248.813", \
            "20.978, 24.6446, 31.5978, 38.111, 44.5254, 57.6167, 71.1731, 99.3339, 128.392, 187.993, 248.623", \
            "24.2952, 28.3081, 35.8868, 42.6501, 49.0705, 61.8923, 75.0775, 102.478, 130.833, 189.23, 248.847", \
            "30.5962, 35.2158, 43.7619, 51.1857, 57.9647, 70.9219, 83.868, 110.371, 137.634, 193.788, 251.262", \
            "36.4841, 41.4959, 50.8546, 59.0127, 66.3425, 79.8874, 92.9904, 119.209, 145.84, 200.388, 256.134", \
            "47.4271, 52.8917, 63.627, 73.1376, 81.6223, 96.7344, 110.656, 137.302, 163.594, 216.562, 270.199", \
            "58.0265, 63.8894, 75.7079, 86.2878, 95.7437, 112.337, 127.202, 154.767, 181.317, 233.928, 286.619"\
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "9.41649, 11.7702, 16.4097, 20.9875, 25.5404, 34.6125, 43.669, 61.7817, 79.9139, 152.827", \
            "10.5303, 12.8866, 17.4795, 22.0841, 26.6707, 35.7896, 44.8723, 63.0131, 81.1628, 154.195", \
            "12.8583, 15.3733, 19.929, 24.4749, 29.0291, 38.1256, 47.2073, 65.3535, 83.4936, 156.419", \
            "16.6837, 19.7306, 24.8218, 29.5194, 34.0793, 43.0725, 52.0544, 70.1108, 88.2544, 161.139", \
            "19.6882, 23.1861, 29.0804, 34.2386, 39.0431, 48.2162, 57.221, 75.229, 93.3135, 165.781", \
            "22.3157, 26.1315, 32.7598, 38.4556, 43.6185, 53.1838, 62.3585, 80.4617, 98.5248, 170.563", \
            "27.0623, 31.2838, 38.9788, 45.6351, 51.577, 62.2212, 72.0245, 90.7224, 108.992, 180.723", \
            "31.3546, 35.8844, 44.3212, 51.7233, 58.368, 70.1597, 80.7585, 100.393, 119.144, 191.261", \
            "38.8959, 44.068, 53.7729, 62.3269, 70.0916, 83.8959, 96.0884, 117.882, 137.935, 211.922", \
            "45.4996, 51.4025, 62.3864, 71.9541, 80.6257, 96.0524, 109.612, 133.43, 154.826, 231.219"\
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "6.4593, 8.36852, 12.0131, 15.5259, 18.9982, 25.9323, 32.8705, 46.7125, 60.5056, 115.975", \
            "7.13521, 9.04269, 12.6749, 16.2236, 19.7311, 26.7078, 33.6656, 47.5245, 61.3265, 116.907", \
            "8.24245, 10.3542, 14.1524, 17.7443, 21.259, 28.2243, 35.1666, 48.9998, 62.777, 118.272", \
            "9.73426, 12.2652, 16.6588, 20.5594, 24.2274, 31.3152, 38.2876, 52.1086, 65.8619, 121.155", \
            "10.6997, 13.6003, 18.55, 22.853, 26.8015, 34.2251, 41.3649, 55.299, 69.0492, 124.01", \
            "11.3586, 14.6199, 20.069, 24.7641, 29.0146, 36.8464, 44.2312, 58.4038, 72.231, 127.032", \
            "12.1145, 16.0231, 22.3688, 27.7931, 32.6385, 41.3487, 49.3348, 64.2381, 78.4543, 133.622", \
            "12.4004, 16.8406, 23.9975, 30.0921, 35.5067, 45.1054, 53.7455, 69.542, 84.3335, 140.491", \
            "12.2629, 17.5086, 26.0768, 33.335, 39.7689, 51.0263, 60.9405, 78.6016, 94.7141, 153.622", \
            "11.7689, 17.6055, 27.3042, 35.4957, 42.7624, 55.4317, 66.4831, 85.8914, 103.305, 165.201"\
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "14.04, 19.0713, 29.3815, 39.6014, 49.7655, 70.0603, 90.3949, 131.208, 172.109, 335.28", \
            "14.3773, 19.2912, 29.3672, 39.5257, 49.7035, 70.0977, 90.5406, 131.489, 172.407, 335.436", \
            "16.0124, 20.8843, 30.3959, 40.1389, 50.0715, 70.2202, 90.5522, 131.429, 172.37, 336.196", \
            "20.0841, 25.1756, 34.1211, 43.1982, 52.5853, 71.931, 91.7222, 132.009, 172.81, 338.214", \
            "23.8876, 29.3417, 38.3939, 47.2093, 56.2463, 74.886, 94.0588, 133.404, 173.593, 338.272", \
            "27.2397, 33.0311, 42.529, 51.3796, 60.2755, 78.4717, 97.1637, 135.646, 175.137, 338.035", \
            "33.1675, 39.4368, 50.0073, 59.4015, 68.4902, 86.5792, 104.856, 142.196, 180.476, 339.142", \
            "38.6238, 45.1863, 56.6718, 66.8483, 76.4642, 95.0565, 113.383, 150.184, 187.606, 342.475", \
            "48.9193, 55.9117, 68.8663, 80.6103, 91.4647, 111.55, 130.457, 167.052, 203.51, 352.861", \
            "58.7965, 66.291, 80.5263, 93.5456, 105.439, 126.876, 146.447, 183.301, 219.362, 365.208"\
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "9.74333, 13.4762, 21.0545, 28.6237, 36.1757, 51.2435, 66.3, 96.4451, 126.641, 247.89", \
            "10.3204, 13.8715, 21.2081, 28.6667, 36.1707, 51.2332, 66.3313, 96.5549, 126.759, 247.736", \
            "11.9674, 15.3049, 22.233, 29.4025, 36.7094, 51.5356, 66.5128, 96.6476, 126.848, 248.215", \
            "15.3928, 18.7778, 25.342, 32.0868, 39.0209, 53.2555, 67.8031, 97.4277, 127.465, 249.746", \
            "18.6808, 22.294, 28.8993, 35.4869, 42.1895, 55.9193, 70.0053, 98.9188, 128.505, 250.212", \
            "21.8675, 25.685, 32.4477, 39.03, 45.6196, 59.0025, 72.7153, 100.977, 130.057, 250.473", \
            "27.9883, 32.0928, 39.1798, 45.9585, 52.571, 65.7086, 79.0099, 106.345, 134.534, 251.927", \
            "33.7479, 38.0634, 45.4882, 52.6028, 59.4306, 72.6984, 85.8868, 112.693, 140.226, 254.91", \
            "44.3163, 49.0197, 57.3565, 65.3229, 72.7867, 86.7332, 100.069, 126.449, 153.192, 263.955", \
            "54.1219, 59.2585, 68.7089, 77.5563, 85.6678, 100.373, 114.009, 140.364, 166.735, 275.077"\
          );
        }
      }
    }
  }
}
