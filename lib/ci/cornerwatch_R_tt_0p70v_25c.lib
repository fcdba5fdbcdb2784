/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_R_tt_0p70v_25c) {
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
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
  }
  lu_table_template (delay_template_11x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
  }
  lu_table_template (delay_template_12x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
  }
  lu_table_template (delay_template_12x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
    index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
  }
  cell (BUFx2_ASAP7_75t_R) {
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
      capacitance : 0.531481;
      rise_capacitance : 0.531462;
      fall_capacitance : 0.531481;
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
            "17.7123, 21.2126, 27.4093, 39.2686, 62.7626, 109.427, 203.292", \
            "19.1455, 22.6302, 28.8164, 40.6645, 64.159, 110.88, 204.794", \
            "22.2356, 25.7108, 31.9087, 43.7911, 67.3075, 114.015, 207.825", \
            "27.8327, 31.3843, 37.6423, 49.5474, 73.0867, 119.855, 213.677", \
            "32.4791, 36.1008, 42.4088, 54.3327, 77.888, 124.699, 218.541", \
            "36.4294, 40.1091, 46.4593, 58.4044, 81.9666, 128.784, 222.632", \
            "42.9856, 46.7757, 53.2162, 65.2095, 88.7523, 135.522, 229.361", \
            "48.419, 52.324, 58.8668, 70.909, 94.4085, 141.108, 234.938", \
            "57.3834, 61.5112, 68.2591, 80.3864, 103.8, 150.407, 244.266", \
            "64.8517, 69.1661, 76.0833, 88.2764, 111.646, 158.249, 252.214"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "19.0725, 22.3513, 27.8142, 37.9576, 57.7928, 96.9218, 176.056", \
            "20.4785, 23.7767, 29.2593, 39.413, 59.2639, 98.4676, 177.674", \
            "23.5887, 26.8471, 32.3347, 42.5388, 62.4248, 101.642, 180.806", \
            "29.6787, 33.0134, 38.5448, 48.7515, 68.6194, 107.895, 187.127", \
            "34.9125, 38.3689, 43.971, 54.192, 74.0481, 113.354, 192.589", \
            "39.3698, 42.9389, 48.6276, 58.8886, 78.7453, 118.051, 197.255", \
            "46.6994, 50.4607, 56.3554, 66.7441, 86.6008, 125.855, 204.966", \
            "52.7174, 56.641, 62.7549, 73.2903, 93.1439, 132.336, 211.361", \
            "62.6603, 66.8449, 73.3496, 84.1477, 104.015, 143.155, 222.107", \
            "71.0836, 75.4572, 82.2426, 93.2347, 113.158, 152.356, 231.369"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.9159, 17.0963, 29.6256, 54.9166, 106.143, 209.422, 415.384", \
            "10.9414, 17.0944, 29.5636, 54.8627, 106.122, 209.316, 415.36", \
            "10.976, 17.0804, 29.5546, 54.9077, 106.159, 209.186, 415.129", \
            "11.3944, 17.3841, 29.7546, 55.0427, 106.257, 209.24, 415.087", \
            "12.0171, 17.8964, 30.077, 55.1927, 106.343, 209.352, 415.178", \
            "12.6969, 18.4761, 30.4495, 55.3661, 106.427, 209.442, 415.268", \
            "14.0553, 19.6645, 31.2501, 55.7784, 106.62, 209.569, 415.396", \
            "15.3359, 20.8054, 32.0648, 56.2519, 106.857, 209.674, 415.486", \
            "17.6258, 22.8722, 33.6402, 57.2855, 107.44, 209.93, 415.669", \
            "19.6133, 24.6807, 35.106, 58.3504, 108.119, 210.281, 415.924"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "9.9948, 14.882, 24.5593, 44.1266, 83.8713, 164.347, 325.561", \
            "10.0109, 14.8732, 24.504, 44.0919, 83.9188, 164.395, 325.525", \
            "10.0377, 14.8021, 24.421, 44.083, 83.9594, 164.354, 325.307", \
            "10.4936, 15.1249, 24.6004, 44.1494, 83.9771, 164.378, 325.316", \
            "11.1848, 15.7573, 25.064, 44.3941, 84.0753, 164.465, 325.473", \
            "11.9375, 16.4781, 25.6339, 44.7411, 84.2396, 164.561, 325.621", \
            "13.4296, 17.9288, 26.8396, 45.5538, 84.6744, 164.758, 325.83", \
            "14.8231, 19.287, 28.0091, 46.4053, 85.18, 164.974, 325.965", \
            "17.2943, 21.6874, 30.1377, 48.065, 86.275, 165.503, 326.201", \
            "19.4277, 23.7487, 32.0117, 49.6168, 87.4036, 166.147, 326.512"\
          );
        }
      }
    }
  }
  cell (INVx1_ASAP7_75t_R) {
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
      capacitance : 0.615102;
      rise_capacitance : 0.615092;
      fall_capacitance : 0.615102;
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
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "6.7689, 8.27813, 9.78085, 12.7725, 15.7488, 21.6405, 27.4681, 39.0544, 50.6461, 73.9207, 97.2647, 191.024", \
            "8.28258, 9.81684, 11.2857, 14.2249, 17.197, 23.1389, 29.0318, 40.7391, 52.4189, 75.7564, 99.0556, 192.365", \
            "11.2616, 12.9887, 14.508, 17.4372, 20.3776, 26.2894, 32.1926, 43.9494, 55.6615, 79.0158, 102.328, 195.883", \
            "13.681, 15.7642, 17.5145, 20.6662, 23.6738, 29.5868, 35.4589, 47.1512, 58.8064, 82.0995, 105.431, 199.365", \
            "15.7008, 18.1672, 20.2051, 23.701, 26.8724, 32.9039, 38.8001, 50.4659, 62.0711, 85.29, 108.607, 202.648", \
            "19.0013, 22.1643, 24.7703, 29.0543, 32.7043, 39.2444, 45.3812, 57.2288, 68.8672, 92.0426, 115.297, 208.913", \
            "21.6917, 25.4315, 28.5342, 33.5862, 37.7815, 45.023, 51.5801, 63.8817, 75.7346, 99.0461, 122.262, 215.071", \
            "26.0257, 30.6621, 34.5702, 40.9745, 46.2404, 55.051, 62.6978, 76.3889, 89.0401, 113.056, 136.366, 227.61", \
            "29.5358, 34.8639, 39.421, 46.9767, 53.2208, 63.596, 72.4372, 87.8051, 101.517, 126.607, 150.246, 240.577", \
            "32.5674, 38.4714, 43.5837, 52.1521, 59.2867, 71.1504, 81.1821, 98.3026, 113.179, 139.538, 163.684, 253.78", \
            "35.3005, 41.7089, 47.3128, 56.793, 64.7465, 78.0122, 89.193, 108.048, 124.11, 151.828, 176.6, 266.979", \
            "40.2199, 47.5112, 53.9723, 65.0637, 74.4895, 90.3216, 103.639, 125.771, 144.126, 174.612, 200.826, 292.758"\
          );
        }
        cell_fall (delay_template_12x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "6.03822, 7.30065, 8.56106, 11.0815, 13.5924, 18.546, 23.4336, 33.157, 42.8956, 62.4431, 82.0338, 160.929", \
            "7.53306, 8.83803, 10.0792, 12.5602, 15.0594, 20.0261, 24.9468, 34.766, 44.5995, 64.2572, 83.86, 162.424", \
            "10.2753, 11.8183, 13.1661, 15.707, 18.1892, 23.0995, 28.005, 37.8596, 47.7363, 67.4516, 87.1007, 165.823", \
            "12.3929, 14.2985, 15.9083, 18.7338, 21.3267, 26.2952, 31.2031, 41.0169, 50.834, 70.4759, 90.1449, 169.199", \
            "14.1229, 16.383, 18.2789, 21.4821, 24.2899, 29.4737, 34.4694, 44.3025, 54.0658, 73.6077, 93.2551, 172.405", \
            "16.946, 19.8111, 22.23, 26.2307, 29.5964, 35.4766, 40.8468, 50.9645, 60.7635, 80.2261, 99.7984, 178.492", \
            "19.285, 22.6429, 25.5029, 30.2412, 34.1855, 40.8801, 46.761, 57.4114, 67.4404, 87.0415, 106.577, 184.425", \
            "23.127, 27.274, 30.8483, 36.8342, 41.8158, 50.0945, 57.1037, 69.2127, 80.0998, 100.509, 120.204, 196.49", \
            "26.2392, 31.0256, 35.1852, 42.2044, 48.0662, 57.7713, 65.9034, 79.684, 91.7105, 113.378, 133.533, 209.064", \
            "28.8699, 34.2029, 38.8696, 46.7865, 53.4224, 64.4258, 73.6362, 89.1293, 102.4, 125.558, 146.39, 221.971", \
            "31.1711, 36.9858, 42.102, 50.8217, 58.1599, 70.3682, 80.6062, 97.7801, 112.312, 137.06, 158.708, 234.943", \
            "35.1297, 41.7753, 47.6669, 57.7925, 66.3885, 80.8025, 92.9513, 113.288, 130.243, 158.197, 181.683, 260.354"\
          );
        }
        rise_transition (delay_template_12x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "8.8903, 12.0303, 15.2351, 21.6618, 28.0758, 40.8581, 53.6006, 79.0454, 104.49, 155.453, 206.535, 411.226", \
            "9.28547, 12.2794, 15.3772, 21.6733, 28.036, 40.8436, 53.6847, 79.3608, 104.982, 156.06, 207.028, 410.915", \
            "11.3259, 13.9798, 16.7656, 22.5898, 28.6381, 41.0841, 53.7547, 79.3705, 105.095, 156.409, 207.463, 411.424", \
            "13.7761, 16.3017, 18.8945, 24.3277, 30.0336, 41.9418, 54.223, 79.359, 104.858, 156.09, 207.273, 412.512", \
            "16.1709, 18.7473, 21.2861, 26.4919, 31.9244, 43.309, 55.1486, 79.6285, 104.705, 155.554, 206.732, 413.298", \
            "20.478, 23.4221, 26.1027, 31.2267, 36.3539, 46.9577, 58.0303, 81.2131, 105.302, 154.963, 205.727, 413.722", \
            "24.1611, 27.5981, 30.5839, 35.9459, 41.0368, 51.2556, 61.8246, 84.0097, 107.224, 155.597, 205.632, 413.386", \
            "30.2286, 34.6438, 38.3824, 44.6873, 50.2124, 60.5347, 70.7527, 91.7976, 113.753, 159.885, 208.235, 412.721", \
            "35.3213, 40.5812, 45.0687, 52.5269, 58.804, 69.8569, 80.2349, 100.863, 122.045, 166.488, 213.304, 413.302", \
            "39.9593, 45.9507, 51.1258, 59.7303, 66.8395, 78.8585, 89.6294, 110.231, 130.953, 174.163, 219.721, 415.324", \
            "44.3858, 51.0321, 56.8299, 66.5015, 74.4228, 87.4598, 98.7188, 119.506, 139.972, 182.3, 226.863, 418.565", \
            "52.9791, 60.7905, 67.6709, 79.1996, 88.5709, 103.523, 115.805, 137.262, 157.593, 198.887, 242.084, 427.632"\
          );
        }
        fall_transition (delay_template_12x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "6.92271, 9.36264, 11.8534, 16.8513, 21.8563, 31.8551, 41.8137, 61.6486, 81.456, 121.134, 160.912, 320.318", \
            "7.39765, 9.71999, 12.0938, 16.919, 21.8298, 31.7739, 41.7592, 61.7225, 81.6626, 121.481, 161.229, 320.061", \
            "9.42018, 11.5173, 13.6245, 17.9892, 22.5719, 32.1333, 41.9333, 61.784, 81.7547, 121.715, 161.558, 320.773", \
            "11.6304, 13.7275, 15.7357, 19.8095, 24.0906, 33.1507, 42.5879, 61.9718, 81.6728, 121.409, 161.272, 321.626", \
            "13.6875, 15.929, 17.9798, 21.963, 26.0457, 34.6652, 43.7211, 62.5287, 81.8251, 121.102, 160.841, 322.099", \
            "17.2921, 19.9556, 22.2676, 26.4078, 30.3635, 38.4467, 46.9163, 64.6952, 83.167, 121.326, 160.519, 322.143", \
            "20.4041, 23.4879, 26.1134, 30.6015, 34.6566, 42.5937, 50.7528, 67.8357, 85.6535, 122.754, 161.227, 321.749", \
            "25.777, 29.5635, 32.779, 38.111, 42.6598, 50.9625, 59.0668, 75.5609, 92.578, 128.041, 165.067, 321.522", \
            "30.5358, 34.8849, 38.6192, 44.8086, 49.9851, 59.0453, 67.4882, 84.0208, 100.687, 135.066, 170.885, 322.897", \
            "34.9852, 39.8174, 44.0148, 51.0156, 56.8372, 66.7823, 75.7277, 92.6085, 109.182, 142.863, 177.742, 325.793", \
            "39.2705, 44.5413, 49.1597, 56.9138, 63.3583, 74.2088, 83.7152, 101.091, 117.717, 150.962, 185.124, 329.845", \
            "47.5984, 53.6812, 59.0547, 68.1582, 75.7433, 88.3096, 98.9364, 117.436, 134.38, 167.235, 200.453, 340.176"\
          );
        }
      }
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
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
      capacitance : 0.489072;
      rise_capacitance : 0.489072;
      fall_capacitance : 0.47636;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.515264;
      rise_capacitance : 0.515264;
      fall_capacitance : 0.515168;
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
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "7.74199, 8.9139, 10.0699, 12.3093, 14.5095, 18.8905, 23.2609, 31.9602, 40.6254, 57.9401, 75.2914, 145.543", \
            "9.37697, 10.4958, 11.6085, 13.8106, 16.0125, 20.4367, 24.8597, 33.6454, 42.3651, 59.7242, 77.0738, 147.222", \
            "12.451, 13.628, 14.7515, 16.9458, 19.1389, 23.5652, 28.0049, 36.8294, 45.5781, 62.9636, 80.3168, 150.381", \
            "15.1076, 16.4912, 17.7511, 20.1004, 22.3631, 26.825, 31.2528, 40.0284, 48.7328, 66.0693, 83.4206, 153.536", \
            "17.3931, 19.0238, 20.4705, 23.0669, 25.4702, 30.0573, 34.5215, 43.2835, 51.9418, 69.1979, 86.5117, 156.555", \
            "21.1882, 23.2958, 25.1351, 28.3075, 31.0964, 36.1427, 40.8497, 49.8051, 58.4873, 75.661, 92.8839, 162.548", \
            "24.3271, 26.8362, 29.0288, 32.767, 35.9881, 41.6525, 46.7671, 56.1749, 65.0525, 82.3214, 99.509, 168.758", \
            "29.5265, 32.639, 35.3961, 40.1265, 44.1997, 51.2544, 57.4133, 68.1609, 77.7696, 95.6648, 113.016, 181.886", \
            "33.9287, 37.4777, 40.6677, 46.2262, 51.076, 59.5068, 66.7825, 79.0916, 89.6546, 108.532, 126.305, 195.488", \
            "41.5409, 45.739, 49.6002, 56.5154, 62.6972, 73.5789, 82.9314, 98.3389, 110.973, 132.27, 151.332, 222.55", \
            "48.3024, 53.0317, 57.4483, 65.5001, 72.8024, 85.7491, 96.8786, 115.064, 129.693, 153.561, 174.181, 248.431"\
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "7.19699, 8.3611, 9.48897, 11.6694, 13.8232, 18.1386, 22.4653, 31.1111, 39.7386, 56.9747, 74.2205, 143.753", \
            "8.39979, 9.51717, 10.6174, 12.7905, 14.9653, 19.3308, 23.6964, 32.396, 41.0537, 58.2958, 75.5091, 144.858", \
            "10.3692, 11.5759, 12.7519, 15.0382, 17.2775, 21.6833, 26.0419, 34.7108, 43.3508, 60.5862, 77.8094, 147.145", \
            "12.0276, 13.4004, 14.7062, 17.1696, 19.5087, 23.9902, 28.3556, 36.9915, 45.5986, 62.8146, 80.0676, 149.529", \
            "13.4349, 14.9827, 16.4277, 19.0891, 21.5535, 26.168, 30.5903, 39.2551, 47.8556, 65.0546, 82.3123, 151.767", \
            "15.7173, 17.6019, 19.3238, 22.3993, 25.1548, 30.1506, 34.8021, 43.6959, 52.3857, 69.6311, 86.8865, 156.09", \
            "17.5349, 19.7312, 21.7168, 25.2057, 28.2759, 33.7332, 38.7036, 47.9831, 56.8757, 74.2932, 91.585, 160.492", \
            "20.3597, 23.1111, 25.5736, 29.8413, 33.5403, 39.989, 45.706, 55.9931, 65.4971, 83.5445, 101.08, 169.781", \
            "22.5267, 25.7597, 28.6389, 33.6104, 37.9019, 45.3283, 51.822, 63.2306, 73.4748, 92.3799, 110.344, 179.423", \
            "25.7436, 29.7804, 33.3639, 39.5589, 44.9093, 54.1243, 62.0798, 75.7001, 87.5018, 108.383, 127.501, 198.457", \
            "28.1035, 32.7943, 36.9605, 44.1896, 50.4507, 61.2187, 70.4593, 86.0882, 99.3763, 122.281, 142.703, 216.278"\
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "9.89759, 12.2632, 14.675, 19.4876, 24.2817, 33.838, 43.3664, 62.4029, 81.4699, 119.723, 158.039, 310.729", \
            "10.1835, 12.4393, 14.7712, 19.4998, 24.2654, 33.8315, 43.4051, 62.562, 81.7448, 120.143, 158.489, 311.074", \
            "11.9873, 14.0476, 16.1688, 20.5411, 25.0414, 34.2661, 43.6451, 62.6108, 81.7125, 120.054, 158.414, 311.851", \
            "14.2826, 16.2804, 18.2508, 22.2842, 26.487, 35.2779, 44.3655, 62.9418, 81.7773, 119.802, 158.062, 312.454", \
            "16.5574, 18.6124, 20.5383, 24.3862, 28.3854, 36.8307, 45.6485, 63.8008, 82.2967, 119.837, 157.841, 312.585", \
            "20.6576, 23.0318, 25.1027, 28.9792, 32.8565, 40.9414, 49.3792, 66.7992, 84.6155, 121.023, 158.229, 312.007", \
            "24.2037, 26.9925, 29.3556, 33.5618, 37.5671, 45.6359, 53.9038, 70.8257, 88.0795, 123.396, 159.67, 311.16", \
            "30.2129, 33.7925, 36.8047, 41.9453, 46.5332, 55.1483, 63.5125, 80.035, 96.5614, 130.16, 164.729, 310.731", \
            "35.3739, 39.5943, 43.1735, 49.2542, 54.5507, 64.0483, 72.8259, 89.4622, 105.663, 138.156, 171.455, 312.65", \
            "44.432, 49.6188, 54.0825, 61.7592, 68.3948, 79.7977, 89.6946, 107.237, 123.458, 154.985, 186.845, 321.544", \
            "52.6553, 58.6159, 63.785, 72.7482, 80.4954, 93.5832, 104.588, 123.295, 139.944, 171.417, 202.736, 333.873"\
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "8.38185, 10.6048, 12.8517, 17.3381, 21.8196, 30.775, 39.7129, 57.564, 75.4322, 111.259, 147.126, 290.171", \
            "8.67897, 10.835, 13.0235, 17.4346, 21.8711, 30.782, 39.7144, 57.6197, 75.5726, 111.534, 147.448, 290.326", \
            "9.75775, 11.8421, 13.9325, 18.1615, 22.4504, 31.1549, 39.9612, 57.7353, 75.6256, 111.514, 147.377, 290.495", \
            "11.128, 13.2032, 15.2316, 19.3031, 23.4416, 31.9098, 40.5458, 58.0729, 75.7782, 111.417, 147.158, 290.67", \
            "12.5431, 14.6507, 16.662, 20.6491, 24.6864, 32.9683, 41.4486, 58.7123, 76.1926, 111.495, 147.044, 290.72", \
            "15.2848, 17.5236, 19.5918, 23.5792, 27.5468, 35.6287, 43.8932, 60.7198, 77.7725, 112.342, 147.385, 290.621", \
            "17.8801, 20.2796, 22.4579, 26.5642, 30.5725, 38.628, 46.7976, 63.3409, 80.055, 113.946, 148.428, 290.522", \
            "22.7332, 25.4488, 27.8735, 32.3297, 36.5638, 44.8492, 53.0622, 69.3833, 85.6641, 118.491, 151.932, 291.023", \
            "27.2673, 30.2705, 32.9284, 37.7612, 42.2876, 50.9629, 59.3728, 75.7348, 91.8028, 123.909, 156.53, 292.733", \
            "35.7341, 39.2644, 42.3527, 47.9114, 53.0349, 62.5707, 71.493, 88.2329, 104.208, 135.548, 167.131, 298.994", \
            "43.7252, 47.7613, 51.2588, 57.4919, 63.1598, 73.4831, 82.8978, 100.102, 116.175, 147.25, 178.319, 307.463"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_12x11) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "6.96955, 9.41054, 11.6938, 13.922, 18.3494, 22.7812, 31.6309, 40.4175, 57.816, 75.1116, 144.929", \
            "8.58133, 10.9219, 13.1262, 15.3336, 19.7883, 24.2632, 33.1835, 42.0255, 59.5175, 76.8874, 146.791", \
            "11.391, 13.9625, 16.2071, 18.4131, 22.8476, 27.3034, 36.2029, 45.0525, 62.632, 80.1296, 150.163", \
            "13.7291, 16.7437, 19.2139, 21.5377, 26.0577, 30.513, 39.3466, 48.1345, 65.6638, 83.1662, 152.997", \
            "15.7228, 19.2256, 22.0147, 24.5409, 29.2656, 33.79, 42.6174, 51.3534, 68.7941, 86.2377, 155.707", \
            "19.0232, 23.4629, 26.9571, 29.9804, 35.3012, 40.1254, 49.1723, 57.9371, 75.2957, 92.6198, 161.368", \
            "21.7384, 26.9844, 31.1461, 34.6788, 40.6944, 45.9529, 55.4714, 64.4494, 81.9358, 99.2409, 167.495", \
            "26.1995, 32.681, 37.9652, 42.4283, 49.8749, 56.1781, 67.0733, 76.8593, 95.135, 112.73, 180.714", \
            "29.9492, 37.3377, 43.5163, 48.7807, 57.5839, 64.9844, 77.4945, 88.3515, 107.847, 126.033, 194.44", \
            "33.2975, 41.416, 48.3436, 54.3072, 64.3545, 72.8144, 86.9715, 98.9871, 119.895, 138.834, 208.109", \
            "36.3839, 45.1351, 52.7175, 59.305, 70.4907, 79.9456, 95.6957, 108.871, 131.255, 151.027, 221.459", \
            "42.0322, 51.8979, 60.6161, 68.2982, 81.5071, 92.7529, 111.426, 126.792, 152.082, 173.597, 246.851"\
          );
        }
        cell_fall (delay_template_12x11) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "6.89251, 9.25497, 11.4891, 13.6695, 18.0015, 22.3449, 31.045, 39.7094, 56.9081, 74.0317, 143.211", \
            "8.36908, 10.6512, 12.7944, 14.9478, 19.3078, 23.699, 32.4723, 41.1851, 58.4525, 75.6264, 144.826", \
            "10.7808, 13.3983, 15.6218, 17.7842, 22.1219, 26.4896, 35.2421, 43.967, 61.3364, 78.6591, 148.022", \
            "12.6716, 15.7748, 18.2631, 20.5754, 25.0439, 29.4349, 38.1374, 46.8052, 64.1406, 81.4915, 150.668", \
            "14.2411, 17.8185, 20.6428, 23.1893, 27.9269, 32.4282, 41.1548, 49.7756, 67.023, 84.3165, 153.107", \
            "16.7707, 21.1976, 24.7182, 27.7991, 33.2369, 38.1169, 47.1369, 55.8069, 72.9644, 90.1131, 158.085", \
            "18.7822, 23.9367, 28.0957, 31.6914, 37.8696, 43.2298, 52.7818, 61.6926, 78.9821, 96.0892, 163.483", \
            "21.9276, 28.255, 33.4914, 37.9863, 45.5661, 51.9754, 62.9534, 72.7195, 90.8395, 108.234, 175.32", \
            "24.4123, 31.6491, 37.7577, 43.0081, 51.8497, 59.3025, 71.879, 82.7434, 102.143, 120.167, 187.79", \
            "26.5213, 34.4971, 41.3314, 47.2316, 57.2096, 65.6507, 79.8278, 91.8636, 112.74, 131.58, 200.29", \
            "28.3903, 36.9923, 44.447, 50.9179, 61.9256, 71.287, 86.9985, 100.199, 122.618, 142.37, 212.524", \
            "31.6684, 41.313, 49.796, 57.241, 70.0554, 81.0586, 99.5636, 114.954, 140.418, 162.1, 235.761"\
          );
        }
        rise_transition (delay_template_12x11) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "8.58376, 13.2703, 18.1067, 22.937, 32.5366, 42.0727, 61.0639, 80.0477, 118.119, 156.313, 309.425", \
            "8.87453, 13.3272, 18.0675, 22.8632, 32.48, 42.0907, 61.2917, 80.4776, 118.773, 156.931, 308.751", \
            "10.741, 14.7103, 19.0471, 23.5547, 32.8154, 42.24, 61.3086, 80.5006, 118.909, 157.165, 309.152", \
            "13.0676, 16.9468, 20.959, 25.1348, 33.8589, 42.9075, 61.5125, 80.4485, 118.66, 156.96, 310.042", \
            "15.3306, 19.4164, 23.2733, 27.2039, 35.452, 44.1223, 62.196, 80.7774, 118.598, 156.8, 310.77", \
            "19.3521, 24.1568, 28.1141, 31.8727, 39.5669, 47.6873, 64.8299, 82.6614, 119.434, 157.1, 311.48", \
            "22.8249, 28.366, 32.7078, 36.5892, 44.186, 52.0482, 68.5466, 85.7247, 121.397, 158.298, 311.605", \
            "28.7742, 35.4809, 40.7745, 45.281, 53.4656, 61.404, 77.3437, 93.6219, 127.448, 162.787, 312.121", \
            "33.9123, 41.4809, 47.7099, 53.0052, 62.2393, 70.6662, 86.6541, 102.455, 134.985, 169.043, 314.125", \
            "38.5603, 46.8732, 53.9979, 60.1011, 70.5082, 79.5837, 95.9241, 111.51, 143.163, 176.24, 317.572", \
            "42.909, 51.9314, 59.909, 66.7904, 78.3626, 88.1282, 104.963, 120.495, 151.568, 183.907, 322.091", \
            "51.1179, 61.5327, 71.0749, 79.3661, 93.0643, 104.142, 122.099, 137.801, 168.3, 199.679, 333.103"\
          );
        }
        fall_transition (delay_template_12x11) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "8.49828, 12.8982, 17.4148, 21.9204, 30.8848, 39.8046, 57.5874, 75.3658, 111.004, 146.745, 290.091", \
            "8.9043, 13.0244, 17.3948, 21.8349, 30.7863, 39.7658, 57.7351, 75.6918, 111.52, 147.228, 289.558", \
            "10.8637, 14.5308, 18.486, 22.6254, 31.1958, 39.9616, 57.7398, 75.6509, 111.54, 147.355, 289.965", \
            "12.9582, 16.6697, 20.407, 24.2909, 32.4035, 40.812, 58.0938, 75.6934, 111.29, 147.073, 290.337", \
            "14.8747, 18.9059, 22.6067, 26.3412, 34.0969, 42.1803, 58.9488, 76.1697, 111.295, 146.878, 290.452", \
            "18.2086, 23.0284, 26.9699, 30.6736, 38.0982, 45.775, 61.7612, 78.2903, 112.349, 147.271, 290.344", \
            "21.1458, 26.6195, 30.955, 34.8355, 42.3109, 49.8694, 65.428, 81.4497, 114.551, 148.719, 290.298", \
            "26.4496, 32.7684, 37.878, 42.3229, 50.4643, 58.2878, 73.7183, 89.2129, 120.968, 153.833, 291.537", \
            "31.2919, 38.1357, 43.9167, 48.9805, 58.0521, 66.4275, 82.235, 97.609, 128.615, 160.55, 294.608", \
            "35.8164, 43.0953, 49.491, 55.1522, 65.1775, 74.1779, 90.5567, 106.013, 136.633, 167.922, 298.943", \
            "40.1182, 47.8244, 54.7987, 61.0182, 71.9462, 81.5613, 98.5645, 114.201, 144.649, 175.49, 304.055", \
            "48.2992, 56.8949, 64.9322, 72.1437, 84.6578, 95.3671, 113.567, 129.669, 160.129, 190.456, 315.464"\
          );
        }
      }
    }
  }
  cell (MAJIxp5_ASAP7_75t_R) {
    area : 0.10206;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.09745;
      rise_capacitance : 1.09745;
      fall_capacitance : 1.06504;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.946906;
      rise_capacitance : 0.946906;
      fall_capacitance : 0.915231;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.586112;
      rise_capacitance : 0.586112;
      fall_capacitance : 0.586108;
    }
    pin (Y) {
      direction : output;
      function : "!((A * B) + (A * C) + (B * C))";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 23.04;
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "13.7678, 17.0105, 20.0628, 23.0134, 28.818, 34.5831, 46.0652, 57.5073, 80.3398, 103.172, 149.011, 195.242", \
            "14.7411, 17.9523, 21.0211, 24.0093, 29.9045, 35.759, 47.3933, 58.9529, 81.9533, 104.908, 150.961, 197.433", \
            "17.3202, 20.4232, 23.4288, 26.3953, 32.2942, 38.1657, 49.8151, 61.3661, 84.3417, 107.309, 153.537, 200.324", \
            "22.3429, 25.8348, 28.9997, 32.0213, 37.8924, 43.6663, 55.0796, 66.4198, 89.1278, 112.009, 158.367, 205.411", \
            "26.415, 30.5746, 34.1421, 37.4091, 43.5369, 49.4135, 60.8549, 72.144, 94.7224, 117.506, 163.727, 210.598", \
            "29.7809, 34.5863, 38.6053, 42.1959, 48.7637, 54.9229, 66.6813, 78.1137, 100.76, 123.497, 169.488, 216.006", \
            "35.2027, 41.0701, 45.9472, 50.2402, 57.9199, 64.9216, 77.8219, 89.9239, 113.155, 135.979, 181.546, 227.301", \
            "39.6048, 46.3042, 51.9452, 56.9214, 65.7785, 73.7465, 88.0705, 101.096, 125.275, 148.405, 193.8, 239.016", \
            "46.9383, 54.9595, 61.9263, 68.1402, 79.2116, 89.0678, 106.31, 121.36, 147.888, 172.096, 218.057, 263.072", \
            "53.365, 62.4951, 70.6203, 77.9305, 90.9704, 102.516, 122.428, 139.422, 168.444, 194.081, 241.48, 287.151"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "10.9467, 13.4468, 15.7663, 17.9858, 22.3478, 26.7032, 35.4272, 44.1372, 61.4836, 78.782, 113.488, 148.578", \
            "12.0996, 14.5668, 16.8906, 19.1354, 23.5691, 27.9955, 36.8245, 45.5964, 63.0019, 80.3286, 115.094, 150.282", \
            "14.7647, 17.2034, 19.5013, 21.7481, 26.2132, 30.6637, 39.4893, 48.223, 65.5569, 82.8657, 117.728, 153.084", \
            "19.4198, 22.341, 24.9183, 27.3397, 31.9601, 36.4181, 45.0823, 53.6093, 70.6485, 87.8452, 122.761, 158.201", \
            "23.0428, 26.6015, 29.6472, 32.414, 37.4835, 42.183, 51.0149, 59.533, 76.4442, 93.5265, 128.263, 163.456", \
            "26.029, 30.1695, 33.6852, 36.8332, 42.4823, 47.5837, 56.8767, 65.5977, 82.6059, 99.6451, 134.154, 168.993", \
            "30.8826, 35.9741, 40.3009, 44.1571, 51.0099, 57.0797, 67.7367, 77.2739, 95.0219, 112.231, 146.422, 180.605", \
            "34.834, 40.6856, 45.6769, 50.1351, 58.0795, 65.1129, 77.3145, 87.9395, 106.907, 124.593, 158.819, 192.636", \
            "41.2448, 48.3201, 54.4019, 59.8527, 69.6381, 78.3794, 93.5594, 106.526, 128.535, 147.806, 183.205, 217.229", \
            "46.5578, 54.6365, 61.6461, 67.9471, 79.3041, 89.5125, 107.333, 122.501, 147.682, 168.943, 206.489, 241.585"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "16.3254, 22.4375, 28.6305, 34.7987, 47.1156, 59.442, 84.1768, 109.021, 158.901, 208.85, 308.551, 407.789", \
            "16.2717, 22.3332, 28.529, 34.717, 47.0889, 59.4708, 84.2936, 109.188, 159.066, 208.92, 308.318, 407.285", \
            "16.9336, 22.6254, 28.6286, 34.6932, 46.9209, 59.2404, 84.0505, 108.98, 158.918, 208.787, 308.257, 407.613", \
            "20.817, 26.1086, 31.5647, 37.12, 48.5152, 60.213, 84.195, 108.647, 158.237, 208.239, 308.86, 410.257", \
            "25.108, 30.6061, 35.8918, 41.1692, 51.9463, 63.0543, 86.0524, 109.779, 158.533, 208.299, 309.567, 412.48", \
            "28.95, 34.9217, 40.3211, 45.5466, 56.0179, 66.7338, 88.9527, 112.005, 159.764, 208.941, 309.915, 413.271", \
            "35.3701, 42.4492, 48.4754, 54.006, 64.5704, 75.0413, 96.3904, 118.42, 164.192, 211.699, 310.389, 412.527", \
            "40.7162, 48.808, 55.6343, 61.7388, 72.9687, 83.6861, 104.847, 126.246, 170.351, 216.169, 311.967, 411.826", \
            "49.8559, 59.5909, 68.0084, 75.4559, 88.6201, 100.449, 122.253, 143.183, 185.188, 228.544, 319.565, 415.037", \
            "58.1632, 69.2187, 79.0399, 87.7414, 102.838, 115.911, 138.831, 159.891, 201.06, 243.111, 331.162, 423.484"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "12.1556, 16.6485, 21.1292, 25.5942, 34.5528, 43.5408, 61.5703, 79.6726, 116.062, 152.583, 225.675, 298.664", \
            "12.1345, 16.5367, 21.017, 25.503, 34.511, 43.5448, 61.651, 79.8102, 116.262, 152.796, 225.862, 298.883", \
            "13.1686, 17.0684, 21.2905, 25.6219, 34.4383, 43.3539, 61.3219, 79.403, 115.778, 152.31, 225.636, 299.312", \
            "16.8859, 20.6225, 24.5091, 28.4672, 36.5663, 44.865, 61.8746, 79.2649, 114.794, 150.978, 224.609, 299.517", \
            "20.466, 24.6461, 28.6132, 32.4656, 40.151, 47.9802, 64.1418, 80.8549, 115.454, 151.135, 224.588, 299.955", \
            "23.7172, 28.4118, 32.5963, 36.493, 44.043, 51.6322, 67.2737, 83.5046, 117.298, 152.375, 225.101, 300.132", \
            "29.5237, 35.0734, 39.7617, 43.95, 51.7414, 59.3319, 74.6546, 90.367, 122.899, 156.667, 227.013, 300.032", \
            "34.655, 40.8842, 46.0921, 50.7034, 59.1117, 67.0736, 82.6416, 98.2016, 129.865, 162.452, 230.247, 300.811", \
            "43.5878, 51.0571, 57.3815, 62.9972, 73.0432, 82.1541, 98.8917, 114.68, 145.495, 176.503, 240.498, 307.109", \
            "51.6303, 60.3289, 67.8237, 74.4826, 86.2183, 96.5399, 114.652, 130.969, 161.705, 192.01, 253.954, 318.165"\
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "12.3681, 15.3345, 18.2933, 21.2158, 27.0008, 32.7528, 44.2336, 55.7163, 101.779, 194.883", \
            "13.4931, 16.4508, 19.4221, 22.3768, 28.2419, 34.0683, 45.6612, 57.2145, 103.348, 196.391", \
            "15.7683, 18.8216, 21.8313, 24.8053, 30.6963, 36.5445, 48.1746, 59.762, 106.1, 199.746", \
            "19.8754, 23.3401, 26.5659, 29.6375, 35.5771, 41.4104, 52.9958, 64.5709, 111.126, 205.366", \
            "26.1215, 30.3895, 34.2779, 37.8373, 44.3996, 50.5953, 62.5716, 74.3345, 120.965, 214.464", \
            "30.8201, 35.7409, 40.2955, 44.4378, 51.9049, 58.7491, 71.5533, 83.771, 130.799, 223.541", \
            "34.6871, 40.1812, 45.3367, 50.0353, 58.4332, 65.9985, 79.7935, 92.6067, 140.42, 232.95", \
            "41.1229, 47.6546, 53.8554, 59.536, 69.6346, 78.5725, 94.3601, 108.485, 158.609, 251.995", \
            "46.6549, 54.162, 61.2725, 67.7922, 79.3481, 89.4808, 107.065, 122.459, 175.285, 270.466"\
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "9.93329, 12.188, 14.4407, 16.653, 21.0276, 25.3952, 34.1584, 42.933, 77.9206, 148.266", \
            "11.3096, 13.5694, 15.8284, 18.0576, 22.4694, 26.863, 35.6537, 44.444, 79.4677, 149.788", \
            "13.706, 16.0561, 18.3319, 20.5617, 24.9755, 29.376, 38.1835, 46.9956, 82.1932, 152.831", \
            "17.4539, 20.2401, 22.7677, 25.1278, 29.6483, 34.0754, 42.8688, 51.6557, 86.8994, 157.642", \
            "22.8522, 26.4198, 29.6375, 32.5208, 37.7397, 42.5899, 51.8266, 60.8034, 96.0989, 166.202", \
            "26.9085, 31.077, 34.9159, 38.3482, 44.4295, 49.9105, 59.9782, 69.4418, 105.366, 175.273", \
            "30.2091, 34.9257, 39.3033, 43.2356, 50.1646, 56.3185, 67.3523, 77.4425, 114.42, 184.682", \
            "35.4445, 41.2039, 46.5232, 51.3369, 59.819, 67.2645, 80.256, 91.7108, 131.401, 203.359", \
            "39.595, 46.3432, 52.5028, 58.0888, 67.9401, 76.5438, 91.3454, 104.126, 146.762, 221.011"\
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "16.3757, 22.3711, 28.5719, 34.7688, 47.0992, 59.3802, 83.9508, 108.626, 208.078, 407.362", \
            "16.4712, 22.4022, 28.5477, 34.7148, 47.0388, 59.3526, 84.0214, 108.78, 208.232, 407.095", \
            "17.2829, 22.9925, 28.9717, 35.0258, 47.2129, 59.4457, 84.0093, 108.687, 208.001, 407.864", \
            "20.244, 25.6676, 31.2836, 37.0213, 48.7133, 60.5664, 84.5505, 108.805, 207.566, 409.611", \
            "26.5025, 32.0829, 37.512, 42.962, 54.0297, 65.2842, 88.1797, 111.488, 207.876, 409.224", \
            "32.0149, 38.0727, 43.7765, 49.3437, 60.3738, 71.41, 93.676, 116.291, 210.196, 408.091", \
            "36.9691, 43.5411, 49.7007, 55.5804, 66.8991, 77.9591, 99.9423, 122.118, 214.046, 408.265", \
            "46.0682, 53.5796, 60.7254, 67.3766, 79.6118, 91.0502, 113.061, 134.871, 224.347, 412.728", \
            "54.7019, 63.0473, 71.0651, 78.4269, 91.5984, 103.542, 125.94, 147.766, 236.133, 420.726"\
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04");
          values ( \
            "12.1351, 16.5713, 21.092, 25.6144, 34.6274, 43.6025, 61.5416, 79.5623, 152.411, 298.526", \
            "12.2271, 16.6266, 21.0853, 25.563, 34.5407, 43.5225, 61.5119, 79.5787, 152.418, 298.42", \
            "13.0198, 17.2789, 21.6079, 25.9895, 34.8412, 43.7429, 61.6251, 79.612, 152.327, 299.272", \
            "15.5765, 19.6924, 23.8082, 27.9679, 36.412, 44.9688, 62.3066, 79.8862, 151.912, 300.231", \
            "21.0552, 25.3966, 29.5405, 33.5803, 41.6012, 49.6827, 66.1291, 82.9235, 152.759, 299.703", \
            "26.1468, 30.8456, 35.2877, 39.5031, 47.6142, 55.6007, 71.6404, 87.922, 155.687, 299.501", \
            "30.8799, 35.9059, 40.7154, 45.2219, 53.6669, 61.7645, 77.7036, 93.6938, 159.867, 300.579", \
            "39.7528, 45.3517, 50.8857, 56.0317, 65.3392, 73.8764, 90.0351, 105.841, 170.143, 306.114", \
            "48.273, 54.4305, 60.6075, 66.3231, 76.4433, 85.4571, 102.026, 117.903, 181.445, 314.495"\
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "11.1523, 14.2266, 17.2136, 20.1667, 26.0574, 31.9374, 43.6311, 55.2324, 78.2789, 101.284, 194.377", \
            "12.3143, 15.4512, 18.4604, 21.4258, 27.3317, 33.2245, 44.9517, 56.5999, 79.7593, 102.886, 196.635", \
            "15.055, 18.1961, 21.1709, 24.1151, 29.9946, 35.8624, 47.5438, 59.162, 82.309, 105.475, 199.724", \
            "19.8486, 23.5197, 26.7595, 29.8327, 35.7779, 41.6134, 53.1772, 64.6975, 87.7551, 110.938, 205.369", \
            "23.5639, 27.9784, 31.737, 35.1419, 41.4413, 47.4381, 59.1164, 70.6524, 93.6614, 116.766, 210.562", \
            "26.6003, 31.6947, 35.9936, 39.7974, 46.6218, 52.9381, 64.9587, 76.6428, 99.7019, 122.713, 215.601", \
            "31.4743, 37.6657, 42.9407, 47.564, 55.6454, 62.851, 75.977, 88.248, 111.738, 134.721, 226.078", \
            "35.4134, 42.4906, 48.6157, 54.0106, 63.3858, 71.5888, 86.0678, 99.1489, 123.421, 146.64, 237.251", \
            "41.8946, 50.4736, 58.0571, 64.8089, 76.5509, 86.6743, 103.943, 118.865, 145.246, 169.472, 260.389", \
            "47.4421, 57.3537, 66.1882, 74.0942, 87.8621, 99.672, 119.518, 136.267, 164.971, 190.528, 283.154"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "8.90579, 11.2397, 13.4998, 15.7299, 20.1791, 24.6353, 33.5321, 42.3661, 59.8674, 77.2772, 147.714", \
            "10.1645, 12.5408, 14.8363, 17.0864, 21.5546, 26.0211, 34.9398, 43.8048, 61.388, 78.897, 149.888", \
            "12.9072, 15.3534, 17.6692, 19.9307, 24.4027, 28.8526, 37.7123, 46.5187, 64.0378, 81.5597, 153.006", \
            "17.3647, 20.4369, 23.1287, 25.614, 30.2861, 34.7794, 43.5652, 52.2529, 69.6093, 87.0914, 158.59", \
            "20.6453, 24.4337, 27.6952, 30.5898, 35.7671, 40.5341, 49.5608, 58.3222, 75.6894, 93.1388, 164.135", \
            "23.3068, 27.7011, 31.501, 34.8297, 40.6318, 45.8116, 55.3204, 64.3278, 81.8866, 99.3506, 169.702", \
            "27.6278, 32.9604, 37.647, 41.766, 48.8579, 55.0127, 65.8411, 75.6465, 93.9858, 111.678, 181.067", \
            "31.1317, 37.2135, 42.6142, 47.4071, 55.6933, 62.8366, 75.1367, 85.9289, 105.375, 123.537, 192.704", \
            "36.741, 44.0905, 50.6586, 56.5652, 66.9045, 75.8431, 91.0056, 103.878, 125.932, 145.486, 215.973", \
            "41.2815, 49.7499, 57.3076, 64.1448, 76.2072, 86.6864, 104.409, 119.249, 143.988, 165.195, 238.353"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "16.226, 22.3593, 28.5886, 34.8143, 47.2378, 59.6333, 84.4207, 109.257, 159.057, 208.92, 407.953", \
            "16.3324, 22.3509, 28.5552, 34.7776, 47.2403, 59.7164, 84.7012, 109.7, 159.598, 209.284, 406.658", \
            "17.896, 23.3062, 29.1697, 35.1571, 47.2931, 59.5542, 84.3143, 109.255, 159.251, 209.114, 407.281", \
            "22.7038, 27.5324, 32.8062, 38.2585, 49.4846, 61.0097, 84.6929, 108.961, 158.432, 208.426, 409.262", \
            "27.3565, 32.2831, 37.3277, 42.4811, 53.1076, 64.0897, 86.8599, 110.406, 158.867, 208.271, 408.763", \
            "31.3296, 36.6349, 41.7615, 46.882, 57.3103, 68.0254, 90.2009, 113.144, 160.495, 208.974, 407.359", \
            "37.7964, 44.0916, 49.8764, 55.4088, 66.203, 76.9297, 98.6073, 120.728, 166.151, 212.748, 405.726", \
            "43.2691, 50.5865, 57.2477, 63.4365, 75.0273, 86.1026, 107.778, 129.452, 173.533, 218.681, 406.932", \
            "53.138, 62.373, 70.7375, 78.255, 91.5773, 103.559, 125.762, 147.168, 189.9, 233.401, 415.489", \
            "62.4056, 73.3321, 83.1185, 91.7348, 106.521, 119.337, 142.268, 163.824, 206.233, 249.121, 428.206"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "12.0257, 16.5344, 21.071, 25.6201, 34.7438, 43.8705, 62.1043, 80.3231, 116.749, 153.173, 299.039", \
            "12.2052, 16.5304, 20.997, 25.513, 34.6287, 43.792, 62.1501, 80.4926, 117.045, 153.432, 298.73", \
            "13.9819, 17.8857, 22.0118, 26.2502, 34.9534, 43.8378, 61.8775, 80.0841, 116.61, 153.099, 299.338", \
            "18.4421, 22.2657, 26.0422, 29.8362, 37.6602, 45.8067, 62.7721, 80.2836, 116.125, 152.497, 300.248", \
            "22.3958, 26.5231, 30.3758, 34.0882, 41.5477, 49.2764, 65.4852, 82.3776, 117.295, 153.044, 299.724", \
            "25.8377, 30.2726, 34.3557, 38.1883, 45.6645, 53.2654, 69.0782, 85.5246, 119.556, 154.5, 298.848", \
            "31.8427, 36.7878, 41.4386, 45.7443, 53.8035, 61.6261, 77.31, 93.2618, 125.913, 159.367, 298.587", \
            "37.2141, 42.6748, 47.9268, 52.7847, 61.6577, 69.9451, 85.912, 101.699, 133.499, 165.877, 300.872", \
            "47.068, 53.731, 60.1675, 66.0733, 76.534, 85.8245, 102.697, 118.614, 149.733, 180.952, 310.429", \
            "56.3305, 64.2839, 71.8107, 78.6141, 90.4037, 100.566, 118.377, 134.661, 165.784, 196.59, 323.196"\
          );
        }
      }
    }
  }
}
