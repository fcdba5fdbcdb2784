/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_SL_tt_0p70v_25c) {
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
  lu_table_template (delay_template_8x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_9x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 200, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
  }
  lu_table_template (delay_template_11x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
  }
  lu_table_template (delay_template_11x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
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
      capacitance : 0.562172;
      rise_capacitance : 0.562172;
      fall_capacitance : 0.562169;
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
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.3803, 14.8289, 19.3252, 27.9241, 44.9757, 78.9729, 147.158", \
            "13.3359, 15.8353, 20.3309, 28.9184, 45.9643, 79.953, 148.205", \
            "15.1363, 17.6131, 22.0696, 30.6849, 47.7884, 81.7736, 150.026", \
            "17.6964, 20.1591, 24.6106, 33.2363, 50.3399, 84.3405, 152.607", \
            "20.9323, 23.4473, 27.9188, 36.4919, 53.5389, 87.4685, 155.671", \
            "24.376, 27.0802, 31.7238, 40.3537, 57.405, 91.3138, 159.48", \
            "26.0965, 28.9651, 33.8317, 42.6289, 59.7821, 93.7854, 161.945", \
            "27.1111, 30.091, 35.1533, 44.1314, 61.4175, 95.5342, 163.666"\
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.8793, 15.2239, 19.2975, 26.7948, 41.5079, 70.7199, 129.374", \
            "13.9433, 16.325, 20.4166, 27.9263, 42.6375, 71.8692, 130.658", \
            "16.1312, 18.5028, 22.5672, 30.1004, 44.8315, 74.0366, 132.858", \
            "19.7755, 22.199, 26.3126, 33.8878, 48.6093, 77.8302, 136.672", \
            "25.3295, 27.8638, 32.0946, 39.727, 54.4275, 83.6129, 142.285", \
            "33.7173, 36.5032, 41.0213, 48.8549, 63.6903, 92.959, 151.456", \
            "40.5652, 43.5755, 48.3789, 56.506, 71.6125, 101.056, 159.447", \
            "46.567, 49.7545, 54.7909, 63.1945, 78.5769, 108.212, 166.614"\
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "8.54481, 13.0582, 22.4019, 41.5138, 80.3288, 158.489, 314.772", \
            "8.5592, 13.0996, 22.4049, 41.5152, 80.3255, 158.431, 314.817", \
            "8.85537, 13.376, 22.5717, 41.5998, 80.349, 158.432, 314.947", \
            "9.69661, 14.1293, 23.1126, 41.9216, 80.5508, 158.561, 315.166", \
            "11.2848, 15.5255, 24.2133, 42.6225, 80.9539, 158.695, 315.205", \
            "14.0787, 18.1053, 26.4892, 44.3497, 82.0563, 159.27, 315.289", \
            "16.6608, 20.5716, 28.7946, 46.3057, 83.5272, 160.303, 315.759", \
            "19.0976, 22.9074, 31.0158, 48.2874, 85.1596, 161.587, 316.579"\
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.99298, 11.6565, 19.1024, 34.35, 65.5378, 128.652, 255.184", \
            "8.03022, 11.6963, 19.1089, 34.349, 65.5076, 128.552, 255.16", \
            "8.34015, 11.9572, 19.2622, 34.451, 65.5296, 128.614, 255.329", \
            "9.35052, 12.8908, 19.9684, 34.902, 65.786, 128.773, 255.5", \
            "11.1717, 14.549, 21.3858, 35.8905, 66.3882, 128.937, 255.5", \
            "14.1522, 17.3486, 24.0035, 37.9732, 67.7633, 129.616, 255.711", \
            "16.8509, 19.9657, 26.5515, 40.2062, 69.4694, 130.763, 256.156", \
            "19.3851, 22.439, 28.9807, 42.4348, 71.3299, 132.178, 256.939"\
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
      capacitance : 0.661151;
      rise_capacitance : 0.661138;
      fall_capacitance : 0.661151;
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
        cell_rise (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "4.81175, 7.03664, 9.1868, 11.3141, 15.5527, 19.7873, 28.2536, 36.7101, 53.5813, 70.4306, 104.272, 138.502", \
            "5.88055, 8.13222, 10.2407, 12.348, 16.5845, 20.8274, 29.3162, 37.7987, 54.7073, 71.5556, 105.318, 139.464", \
            "7.48605, 10.1253, 12.4101, 14.5837, 18.8146, 23.0121, 31.4317, 39.8798, 56.784, 73.6397, 107.35, 141.395", \
            "9.85727, 13.2679, 16.1243, 18.6802, 23.3233, 27.6791, 36.0907, 44.3969, 61.0562, 77.8278, 111.622, 145.717", \
            "11.8435, 15.7569, 19.0436, 21.9756, 27.2325, 32.0072, 40.8148, 49.2008, 65.7344, 82.3484, 115.908, 149.742", \
            "13.6026, 17.8885, 21.5085, 24.7577, 30.5896, 35.8204, 45.2045, 53.8645, 70.5419, 87.1083, 120.413, 153.899", \
            "16.6851, 21.586, 25.7491, 29.5103, 36.2704, 42.2885, 52.8776, 62.3552, 79.9003, 96.7587, 129.94, 162.944", \
            "19.4037, 24.8651, 29.4971, 33.6757, 41.1469, 47.7773, 59.4369, 69.8017, 88.5564, 106.048, 139.623, 172.535", \
            "21.881, 27.8772, 32.9353, 37.4788, 45.54, 52.6716, 65.2557, 76.4514, 96.4825, 114.772, 149.095, 182.218", \
            "24.173, 30.6818, 36.1339, 41.0078, 49.5931, 57.1658, 70.5709, 82.5251, 103.798, 122.947, 158.221, 191.756", \
            "28.3258, 35.7954, 41.9637, 47.4292, 56.9649, 65.342, 80.2183, 93.5253, 117.082, 137.929, 175.322, 209.984"\
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "4.32259, 6.24059, 8.06301, 9.87838, 13.5199, 17.1652, 24.4467, 31.7151, 46.2284, 60.7293, 89.8224, 119.232", \
            "5.16192, 7.23619, 9.07498, 10.8802, 14.4979, 18.1253, 25.3963, 32.675, 47.2038, 61.6914, 90.7437, 120.183", \
            "6.17083, 8.72561, 10.8405, 12.787, 16.4904, 20.1177, 27.3632, 34.631, 49.169, 63.6565, 92.6579, 122.051", \
            "7.20178, 10.5552, 13.3558, 15.8246, 20.1796, 24.1261, 31.5343, 38.728, 53.0405, 67.4296, 96.5166, 125.983", \
            "7.774, 11.6698, 14.9493, 17.8503, 22.9458, 27.4473, 35.4906, 42.9246, 57.2674, 71.5449, 100.364, 129.489", \
            "8.1032, 12.4296, 16.0656, 19.298, 25.0272, 30.0807, 38.9192, 46.8112, 61.5378, 75.8819, 104.48, 133.211", \
            "8.33922, 13.3786, 17.5712, 21.3154, 28.0343, 33.9919, 44.3154, 53.3089, 69.3945, 84.3642, 113.156, 141.531", \
            "8.21996, 13.851, 18.5035, 22.6679, 30.1657, 36.8225, 48.3664, 58.4094, 76.0869, 92.0491, 121.749, 150.36", \
            "7.86181, 13.9968, 19.0529, 23.5858, 31.7431, 38.9788, 51.5518, 62.528, 81.7638, 98.8495, 129.868, 159.112", \
            "7.34802, 13.9196, 19.3376, 24.1984, 32.9301, 40.6669, 54.1436, 65.9548, 86.6482, 104.873, 137.404, 167.511", \
            "6.11131, 13.4068, 19.4526, 24.8701, 34.5609, 43.145, 58.1823, 71.4474, 94.7336, 115.102, 150.755, 182.853"\
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "6.98849, 11.6171, 16.3975, 21.2116, 30.8483, 40.4772, 59.7687, 79.1044, 117.753, 156.339, 233.636, 311.33", \
            "8.04628, 12.3686, 16.9181, 21.5549, 30.9843, 40.5403, 59.8391, 79.2176, 117.907, 156.448, 233.492, 310.943", \
            "10.5609, 14.6831, 18.8667, 23.1736, 32.1188, 41.335, 60.179, 79.3111, 117.863, 156.402, 233.329, 310.631", \
            "15.0855, 19.5819, 23.6601, 27.7077, 36.0404, 44.6451, 62.4577, 80.8747, 118.644, 156.829, 233.618, 311.168", \
            "18.9841, 24.0215, 28.4258, 32.6047, 40.823, 49.0832, 66.0907, 83.7943, 120.495, 157.993, 234.165, 311.592", \
            "22.6587, 28.1523, 32.936, 37.3579, 45.7272, 53.8751, 70.3621, 87.4673, 123.106, 159.831, 235.114, 312.062", \
            "29.7311, 35.8863, 41.3011, 46.2192, 55.1969, 63.5682, 79.821, 96.2723, 130.341, 165.666, 238.879, 314.284", \
            "36.5926, 43.2007, 49.0634, 54.3898, 64.0489, 72.9032, 89.5849, 105.967, 139.233, 173.525, 244.782, 318.453", \
            "43.3135, 50.2601, 56.4466, 62.0989, 72.3977, 81.8073, 99.2126, 115.85, 148.826, 182.409, 252.037, 324.117", \
            "49.9219, 57.1434, 63.5877, 69.5165, 80.4076, 90.3764, 108.602, 125.638, 158.615, 191.729, 260.07, 330.792", \
            "62.8972, 70.5594, 77.4552, 83.8826, 95.8565, 106.864, 126.671, 144.585, 177.948, 210.591, 277.189, 345.872"\
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "5.71715, 9.41312, 13.2135, 17.0578, 24.7979, 32.5606, 48.1153, 63.6796, 94.7516, 125.76, 187.887, 250.465", \
            "6.87253, 10.2873, 13.8588, 17.52, 25.0208, 32.6576, 48.1079, 63.6534, 94.7756, 125.815, 187.826, 250.222", \
            "9.43121, 12.7902, 16.0715, 19.4369, 26.4637, 33.7354, 48.6698, 63.9293, 94.8614, 125.839, 187.642, 249.874", \
            "13.9785, 17.8332, 21.1691, 24.4168, 31.0314, 37.7848, 51.7238, 66.2153, 96.15, 126.554, 187.955, 250.315", \
            "18.0655, 22.3945, 26.0461, 29.4748, 36.1561, 42.7253, 56.0213, 69.8319, 98.6274, 128.238, 188.821, 250.829", \
            "21.9545, 26.6478, 30.6142, 34.2786, 41.2249, 47.8337, 60.8214, 74.1434, 101.953, 130.782, 190.352, 251.656", \
            "29.3446, 34.6139, 39.1272, 43.2388, 50.8524, 57.8571, 70.9828, 83.9503, 110.552, 138.14, 195.636, 255.159", \
            "36.4105, 42.1705, 47.1421, 51.6391, 59.872, 67.3636, 81.1054, 94.2617, 120.49, 147.309, 203.073, 260.871", \
            "43.3014, 49.4967, 54.8536, 59.6834, 68.4584, 76.4117, 90.8898, 104.46, 130.792, 157.216, 211.705, 268.072", \
            "50.074, 56.6619, 62.3524, 67.4782, 76.7463, 85.1297, 100.336, 114.381, 141.047, 167.323, 220.936, 276.185", \
            "63.3746, 70.6392, 76.9102, 82.5627, 92.7357, 101.906, 118.422, 133.377, 160.908, 187.257, 239.921, 293.669"\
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
      capacitance : 0.528273;
      rise_capacitance : 0.528273;
      fall_capacitance : 0.52375;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.553858;
      rise_capacitance : 0.553858;
      fall_capacitance : 0.553771;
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
          index_1 ("5, 10, 20, 40, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "5.65168, 7.23726, 10.4809, 13.6691, 16.8461, 23.1939, 29.5325, 42.1729, 54.7804, 80.0785, 105.698", \
            "6.75839, 8.36227, 11.5576, 14.7421, 17.9166, 24.2524, 30.5826, 43.2366, 55.8818, 81.2424, 106.867", \
            "8.70924, 10.5019, 13.8176, 17.0241, 20.1777, 26.4449, 32.7288, 45.3645, 58.0475, 83.5175, 109.199", \
            "11.7479, 14.0018, 17.9967, 21.55, 24.8609, 31.1751, 37.3755, 49.8168, 62.3924, 87.8341, 113.492", \
            "16.8287, 19.6407, 24.607, 28.9599, 32.9296, 40.1593, 46.8431, 59.4735, 71.7936, 96.5486, 121.542", \
            "21.3206, 24.5764, 30.1471, 35.0936, 39.6476, 47.8895, 55.3331, 68.8288, 81.4416, 106.124, 130.734", \
            "25.4922, 29.1538, 35.2301, 40.6456, 45.6361, 54.644, 62.7274, 77.1933, 90.4565, 115.769, 140.48", \
            "29.4518, 33.4809, 40.0146, 45.8279, 51.1644, 60.7697, 69.3835, 84.7932, 98.8545, 125.201, 150.348", \
            "33.2478, 37.6076, 44.5616, 50.7282, 56.3665, 66.4956, 75.5917, 91.9201, 106.817, 134.36, 160.115", \
            "40.4426, 45.3751, 53.1033, 59.9073, 66.103, 77.2309, 87.2616, 105.375, 121.891, 151.842, 178.973"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "4.76656, 6.30415, 9.34016, 12.3377, 15.3251, 21.2923, 27.2525, 39.1604, 51.0464, 74.8591, 98.9143", \
            "5.07457, 6.70197, 9.75923, 12.7587, 15.7378, 21.681, 27.6287, 39.545, 51.4605, 75.3226, 99.3799", \
            "5.34903, 7.27431, 10.6251, 13.7165, 16.7053, 22.6079, 28.5202, 40.3982, 52.2968, 76.1419, 100.157", \
            "5.42095, 7.76526, 11.704, 15.1819, 18.42, 24.5593, 30.53, 42.3654, 54.194, 77.9337, 101.827", \
            "4.6111, 7.53413, 12.4654, 16.6995, 20.5396, 27.5334, 34.0205, 46.2927, 58.1751, 81.6645, 105.16", \
            "3.19146, 6.62225, 12.3641, 17.2561, 21.6351, 29.4879, 36.621, 49.7009, 61.9755, 85.6822, 109.085", \
            "1.39027, 5.23846, 11.6115, 17.0784, 21.9529, 30.6146, 38.3885, 52.3953, 65.269, 89.6089, 113.26", \
            "-0.627156, 3.55488, 10.436, 16.3988, 21.717, 31.1185, 39.4975, 54.4515, 68.0215, 93.2482, 117.381", \
            "-2.74078, 1.72002, 9.04041, 15.4312, 21.1383, 31.2016, 40.1361, 56.0012, 70.2882, 96.5153, 121.259", \
            "-6.97871, -2.04575, 6.07569, 13.1772, 19.5179, 30.6743, 40.5471, 58.018, 73.6421, 101.881, 127.982"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "8.15869, 11.669, 18.8155, 26.0311, 33.2861, 47.7887, 62.2347, 91.0923, 120.003, 177.987, 236.167", \
            "9.10433, 12.3748, 19.229, 26.2699, 33.4169, 47.831, 62.2943, 91.2738, 120.261, 178.197, 236.282", \
            "11.6918, 14.7362, 21.0714, 27.6717, 34.4768, 48.4277, 62.6133, 91.2942, 120.136, 178.089, 236.571", \
            "16.7452, 19.9758, 25.8907, 31.9233, 38.1842, 51.2305, 64.7383, 92.4976, 120.806, 178.525, 237.498", \
            "25.3427, 29.1865, 35.8257, 42.0124, 48.0566, 60.2182, 72.7241, 98.7504, 125.75, 181.628, 239.314", \
            "33.4694, 37.7678, 45.1182, 51.8168, 58.1035, 70.1976, 82.2678, 107.108, 132.926, 186.683, 242.417", \
            "41.4004, 46.0815, 53.8946, 61.0556, 67.6986, 80.1641, 92.2695, 116.622, 141.644, 193.62, 247.549", \
            "49.1825, 54.2064, 62.372, 69.9533, 76.9891, 90.0147, 102.384, 126.662, 151.188, 201.791, 254.232", \
            "56.8524, 62.1856, 70.6793, 78.6708, 86.1107, 99.751, 112.462, 136.855, 161.082, 210.663, 261.927", \
            "71.9829, 77.823, 87.0239, 95.8396, 104.066, 118.89, 132.289, 157.097, 181.054, 229.338, 278.969"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "6.76208, 9.99369, 16.6654, 23.3734, 30.1243, 43.6488, 57.1392, 84.0809, 111.047, 165.111, 219.383", \
            "7.52384, 10.6671, 17.0816, 23.6578, 30.3219, 43.7448, 57.214, 84.2026, 111.201, 165.195, 219.364", \
            "9.7039, 12.6379, 18.5246, 24.7739, 31.2192, 44.347, 57.62, 84.384, 111.293, 165.374, 219.904", \
            "13.8554, 16.8939, 22.6125, 28.4268, 34.4211, 46.8028, 59.5183, 85.5354, 112.032, 165.959, 220.871", \
            "22.0785, 25.3804, 31.3437, 37.0765, 42.7845, 54.3818, 66.2953, 90.9359, 116.354, 168.732, 222.545", \
            "30.113, 33.4328, 39.5706, 45.5743, 51.4139, 62.8914, 74.43, 98.1221, 122.6, 173.279, 225.505", \
            "37.9584, 41.2435, 47.5391, 53.8827, 59.9646, 71.5873, 83.0076, 106.158, 129.977, 179.284, 230.084", \
            "45.6385, 48.9184, 55.3939, 62.0764, 68.4225, 80.2927, 91.7272, 114.595, 137.975, 186.249, 235.886", \
            "53.1826, 56.5072, 63.1866, 70.1823, 76.7842, 88.9377, 100.452, 123.191, 146.284, 193.79, 242.503", \
            "68.04, 71.5745, 78.6972, 86.2073, 93.2492, 105.963, 117.714, 140.438, 163.222, 209.72, 257.106"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "5.03223, 6.74936, 10.0834, 13.3382, 16.5446, 22.9041, 29.2362, 41.8485, 54.4234, 79.6342, 105.132", \
            "6.06171, 7.84309, 11.1337, 14.3385, 17.5237, 23.9026, 30.2852, 42.9835, 55.5921, 80.7655, 106.184", \
            "7.70963, 9.7347, 13.2648, 16.5434, 19.7381, 26.0862, 32.4441, 45.1559, 57.8213, 83.1566, 108.772", \
            "10.1626, 12.6667, 17.0005, 20.7861, 24.2536, 30.7311, 36.9849, 49.4163, 61.9372, 87.3394, 113.161", \
            "12.1992, 15.1041, 20.0624, 24.356, 28.2297, 35.209, 41.6574, 54.0839, 66.4684, 91.6188, 117.199", \
            "14.0133, 17.2737, 22.7227, 27.4282, 31.6824, 39.2702, 46.101, 58.8365, 71.2389, 96.1615, 121.417", \
            "17.2349, 21.1036, 27.3854, 32.7565, 37.6385, 46.3524, 54.0595, 67.8273, 80.6344, 105.575, 130.507", \
            "20.1203, 24.4927, 31.5152, 37.4561, 42.8417, 52.4717, 60.9777, 75.9256, 89.4429, 115.031, 140.152", \
            "22.7741, 27.5804, 35.2781, 41.741, 47.5609, 57.9563, 67.1606, 83.2806, 97.6546, 124.283, 149.926", \
            "25.2382, 30.4352, 38.7556, 45.7074, 51.9238, 63, 72.8331, 90.077, 105.353, 133.204, 159.537", \
            "29.6952, 35.6036, 45.0526, 52.9029, 59.8548, 72.1822, 83.1577, 102.478, 119.501, 149.875, 177.753"\
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "4.72466, 6.31342, 9.36557, 12.3973, 15.3925, 21.3376, 27.2743, 39.1411, 50.9928, 74.7378, 98.6969", \
            "5.50828, 7.27698, 10.3398, 13.3001, 16.2564, 22.1977, 28.1659, 40.0922, 51.9573, 75.613, 99.4179", \
            "6.31366, 8.46743, 12.0307, 15.1691, 18.1772, 24.1062, 30.0353, 41.925, 53.8064, 77.574, 101.521", \
            "7.18129, 9.85, 14.3915, 18.2374, 21.681, 27.9493, 33.8872, 45.586, 57.33, 81.0885, 105.125", \
            "7.64979, 10.7124, 15.9104, 20.344, 24.2958, 31.2741, 37.5837, 49.5193, 61.2514, 84.8118, 108.554", \
            "7.87467, 11.2997, 17.0089, 21.8956, 26.2895, 34.0289, 40.8751, 53.3734, 65.2915, 88.7771, 112.226", \
            "7.88813, 11.9428, 18.5045, 24.1231, 29.2284, 38.2837, 46.2141, 60.1459, 72.7962, 96.7185, 120.067", \
            "7.53082, 12.0993, 19.3871, 25.6183, 31.2836, 41.3758, 50.2354, 65.6205, 79.2477, 104.259, 128.124", \
            "6.94728, 11.9454, 19.8758, 26.6384, 32.7665, 43.7036, 53.349, 70.0903, 84.7771, 111.237, 135.984", \
            "6.23729, 11.6065, 20.1197, 27.3503, 33.8753, 45.5298, 55.8539, 73.8345, 89.5721, 117.608, 143.404", \
            "4.69672, 10.694, 20.2256, 28.2435, 35.4314, 48.2767, 59.7347, 79.8622, 97.5227, 128.634, 156.622"\
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "6.55908, 10.0944, 17.2833, 24.4969, 31.7256, 46.1907, 60.6484, 89.5453, 118.425, 176.184, 234.077", \
            "7.57925, 10.7402, 17.5832, 24.6327, 31.7656, 46.1633, 60.6463, 89.6533, 118.597, 176.327, 234.16", \
            "10.1119, 13.0148, 19.3312, 25.9673, 32.7974, 46.8047, 61.0636, 89.8545, 118.736, 176.627, 234.911", \
            "14.7095, 18.1364, 24.3036, 30.3407, 36.5531, 49.5752, 63.1359, 91.0104, 119.351, 176.857, 235.35", \
            "18.7586, 22.731, 29.399, 35.3983, 41.3439, 53.6955, 66.6407, 93.5213, 121.109, 177.627, 235.587", \
            "22.6343, 27.0254, 34.2656, 40.4891, 46.4216, 58.4394, 70.939, 96.9522, 123.799, 179.215, 236.402", \
            "30.2028, 35.1613, 43.2799, 50.1229, 56.3544, 68.3573, 80.4622, 105.373, 131.093, 184.544, 240.027", \
            "37.591, 42.8977, 51.5995, 59.0414, 65.7125, 78.1665, 90.3579, 114.904, 139.955, 191.822, 245.647", \
            "44.8362, 50.3655, 59.5014, 67.481, 74.6151, 87.73, 100.288, 124.951, 149.647, 200.258, 252.6", \
            "51.9744, 57.6401, 67.15, 75.6174, 83.2049, 97.0596, 110.119, 135.16, 159.706, 209.349, 260.434", \
            "66.0493, 71.8335, 82.0302, 91.3701, 99.8117, 115.145, 129.276, 155.33, 179.905, 228.308, 277.518"\
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "6.76957, 9.98387, 16.6123, 23.3397, 30.0952, 43.6098, 57.1196, 84.1462, 111.174, 165.184, 219.21", \
            "8.03964, 10.9281, 17.1252, 23.621, 30.2385, 43.6307, 57.1192, 84.1816, 111.227, 165.161, 219.113", \
            "10.8377, 13.5553, 19.2899, 25.3546, 31.6211, 44.5148, 57.6776, 84.3671, 111.254, 165.289, 219.738", \
            "15.2276, 18.4752, 24.5224, 30.2722, 36.0739, 48.1113, 60.5798, 86.1906, 112.314, 165.598, 219.983", \
            "19.1422, 22.8828, 29.5099, 35.4126, 41.1484, 52.8246, 64.856, 89.5838, 114.905, 166.936, 220.445", \
            "23.0073, 27.1221, 34.1858, 40.3383, 46.1777, 57.7974, 69.611, 93.7384, 118.414, 169.285, 221.827", \
            "30.6119, 35.2677, 42.9597, 49.607, 55.7862, 67.6886, 79.4533, 103.02, 126.89, 176.048, 226.935", \
            "38.0425, 43.0609, 51.2563, 58.3621, 64.9087, 77.2909, 89.2805, 112.835, 136.365, 184.465, 234.104", \
            "45.3615, 50.6264, 59.2617, 66.7967, 73.6991, 86.6224, 98.971, 122.821, 146.288, 193.749, 242.442", \
            "52.6145, 58.0482, 67.0879, 75.022, 82.2607, 95.7342, 108.496, 132.789, 156.343, 203.432, 251.402", \
            "67.0385, 72.674, 82.4503, 91.095, 98.952, 113.469, 127.041, 152.306, 176.212, 222.999, 269.974"\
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
      capacitance : 1.05631;
      rise_capacitance : 1.05631;
      fall_capacitance : 1.05424;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.877824;
      rise_capacitance : 0.864247;
      fall_capacitance : 0.877824;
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
        cell_rise (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.8599, 14.9784, 19.0196, 26.8548, 42.3163, 72.9106, 134.178", \
            "13.8193, 15.916, 19.954, 27.7898, 43.2153, 73.8177, 135.033", \
            "15.5177, 17.5507, 21.5566, 29.4105, 44.8602, 75.4963, 136.738", \
            "17.9663, 19.9448, 23.877, 31.6822, 47.1273, 77.7686, 139.055", \
            "21.3363, 23.3088, 27.1356, 34.7899, 50.1415, 80.7083, 141.962", \
            "25.9024, 27.9252, 31.7445, 39.2273, 54.3552, 84.7135, 145.81", \
            "29.3329, 31.4026, 35.3019, 42.7319, 57.6734, 87.8233, 148.737", \
            "32.2542, 34.3521, 38.3301, 45.7484, 60.5548, 90.5355, 151.268"\
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.5562, 12.8338, 15.0501, 19.04, 26.5758, 41.1992, 70.3267", \
            "12.1011, 13.3843, 15.6127, 19.6099, 27.1154, 41.7196, 70.9253", \
            "13.2421, 14.5247, 16.7792, 20.8208, 28.3542, 42.9865, 72.2976", \
            "15.2223, 16.5307, 18.8393, 22.9483, 30.5318, 45.1803, 74.4332", \
            "18.2941, 19.6856, 22.1473, 26.4156, 34.1114, 48.8201, 77.917", \
            "22.5461, 24.1092, 26.8526, 31.4781, 39.5567, 54.6304, 83.8678", \
            "25.498, 27.1757, 30.1213, 35.0905, 43.6389, 59.2259, 88.9047", \
            "27.7063, 29.4754, 32.5875, 37.8648, 46.8643, 62.9802, 93.2188"\
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.5986, 15.8782, 24.5706, 42.2283, 77.8227, 149.235, 292.262", \
            "11.6718, 15.9166, 24.6071, 42.3018, 77.8925, 149.313, 292.133", \
            "11.9399, 16.1068, 24.7366, 42.3653, 77.8938, 149.306, 292.094", \
            "12.4331, 16.5297, 25.0274, 42.5133, 78.0494, 149.395, 292.046", \
            "13.3387, 17.2665, 25.5396, 42.8585, 78.4602, 149.614, 292.035", \
            "15.021, 18.6923, 26.6531, 43.4574, 78.6212, 149.531, 292.132", \
            "16.7086, 20.2614, 28.0362, 44.2951, 78.8276, 149.516, 292.331", \
            "18.4277, 21.9062, 29.5417, 45.354, 79.3256, 149.773, 292.714"\
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.56348, 8.45719, 12.1713, 19.6192, 34.7259, 65.2849, 127.172", \
            "6.65992, 8.51167, 12.2114, 19.646, 34.7087, 65.3513, 127.309", \
            "7.04534, 8.86887, 12.4848, 19.8359, 34.8389, 65.428, 127.43", \
            "7.79297, 9.57267, 13.1008, 20.2998, 35.1834, 65.5928, 127.407", \
            "9.29544, 10.993, 14.4889, 21.501, 36.1778, 66.1961, 127.622", \
            "11.9965, 13.7029, 17.1849, 23.9875, 38.4555, 67.9034, 128.609", \
            "14.3327, 16.1229, 19.6478, 26.3992, 40.8341, 70.0646, 130.254", \
            "16.4172, 18.3244, 21.9444, 28.7205, 43.1776, 72.3823, 132.281"\
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "7.52332, 9.53916, 13.4486, 21.1676, 28.8935, 36.5935, 51.8689, 67.0467, 128.228", \
            "8.05053, 10.0682, 14.0107, 21.7314, 29.4175, 37.0992, 52.4068, 67.6553, 128.981", \
            "9.2705, 11.3332, 15.3199, 22.9833, 30.5973, 38.2276, 53.4978, 68.7665, 130.28", \
            "11.5538, 13.7924, 18.0276, 25.8199, 33.3897, 40.9311, 56.0339, 71.1923, 132.451", \
            "15.4285, 18.0397, 22.7863, 31.2577, 39.1612, 46.8127, 61.8474, 76.8187, 137.05", \
            "18.73, 21.6548, 26.8422, 36.0771, 44.5196, 52.5076, 67.8531, 82.8965, 142.63", \
            "21.7025, 24.8959, 30.4787, 40.4249, 49.4248, 57.8234, 73.6748, 88.9727, 148.741", \
            "27.0521, 30.7205, 37.0128, 48.1855, 58.2007, 67.4297, 84.4664, 100.501, 161.184", \
            "31.8538, 35.9604, 42.9064, 55.1381, 66.0381, 76.0242, 94.2289, 111.068, 173.111"\
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "5.79783, 7.37328, 10.4197, 16.4401, 22.5339, 28.5976, 40.5572, 52.3995, 100.034", \
            "6.23471, 7.8171, 10.8867, 16.8715, 22.8737, 28.8859, 40.8499, 52.7545, 100.656", \
            "6.92959, 8.64098, 11.8335, 17.8541, 23.7958, 29.7419, 41.6341, 53.5301, 101.603", \
            "7.71162, 9.74982, 13.3594, 19.7987, 25.853, 31.786, 43.5815, 55.4052, 103.251", \
            "8.24292, 10.7991, 15.2079, 22.7454, 29.447, 35.7353, 47.814, 59.664, 106.71", \
            "8.14682, 11.0674, 16.0695, 24.5956, 32.0575, 38.8982, 51.6479, 63.8193, 110.854", \
            "7.64053, 10.8524, 16.3282, 25.7079, 33.8963, 41.3212, 54.8873, 67.5572, 115.283", \
            "6.00401, 9.66465, 15.9053, 26.6867, 36.1147, 44.601, 59.8153, 73.66, 123.814", \
            "4.14627, 8.1289, 15.0037, 26.8961, 37.2879, 46.6313, 63.2899, 78.2796, 131.299"\
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "12.4797, 16.9212, 25.8351, 43.6442, 61.4612, 79.3089, 115.047, 150.783, 293.955", \
            "13.0423, 17.3677, 26.1218, 43.7715, 61.5082, 79.3194, 115.053, 150.81, 293.934", \
            "14.882, 18.8708, 27.1478, 44.3513, 61.8673, 79.5554, 115.19, 150.935, 294.185", \
            "19.5188, 23.2729, 30.8246, 46.9926, 63.8588, 81.0789, 116.079, 151.42, 294.278", \
            "29.0526, 32.8746, 40.2304, 55.3224, 71.0255, 87.1869, 120.487, 154.626, 295.267", \
            "38.4883, 42.3789, 49.9199, 64.6895, 79.7376, 95.1732, 127.115, 160.144, 297.876", \
            "47.8471, 51.777, 59.4558, 74.1926, 88.9611, 103.979, 134.98, 167.124, 302.012", \
            "66.3343, 70.2592, 78.0587, 93.1278, 107.909, 122.611, 152.55, 183.482, 313.532", \
            "84.6161, 88.4227, 96.3076, 111.876, 126.897, 141.54, 170.918, 201.058, 327.297"\
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "9.63579, 12.9247, 19.6078, 33.1906, 46.8145, 60.4302, 87.6386, 114.819, 223.656", \
            "10.3836, 13.5476, 20.0301, 33.3265, 46.8055, 60.3565, 87.5461, 114.765, 223.766", \
            "12.5332, 15.4272, 21.4907, 34.2655, 47.439, 60.8007, 87.7836, 114.9, 223.806", \
            "17.1972, 19.9553, 25.5997, 37.4762, 49.9736, 62.8295, 89.1154, 115.773, 224.013", \
            "26.6288, 29.4173, 35.0194, 46.1306, 57.6691, 69.6021, 94.3138, 119.794, 225.696", \
            "36.1062, 38.8105, 44.4775, 55.4904, 66.6601, 78.1023, 101.774, 126.318, 229.371", \
            "45.4928, 48.078, 53.7803, 64.9258, 76.0477, 87.2846, 110.353, 134.245, 234.683", \
            "63.9743, 66.3791, 72.1468, 83.7267, 95.0658, 106.227, 128.684, 151.716, 247.802", \
            "82.2687, 84.5968, 90.4605, 102.402, 113.937, 125.077, 147.126, 169.51, 262.04"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.1589, 15.1474, 18.9372, 26.3715, 41.474, 71.8341, 132.916", \
            "13.8784, 15.867, 19.6818, 27.1961, 42.3457, 72.6511, 133.586", \
            "15.0673, 17.0181, 20.8366, 28.4319, 43.7038, 74.1001, 135.155", \
            "16.8554, 18.8013, 22.6024, 30.1567, 45.3921, 75.8819, 137.232", \
            "19.1081, 21.1163, 24.8935, 32.3602, 47.4045, 77.797, 139.25", \
            "21.311, 23.3729, 27.119, 34.5369, 49.3844, 79.5279, 140.795", \
            "22.261, 24.3322, 28.0773, 35.4592, 50.1725, 80.1016, 141.124", \
            "22.7242, 24.7913, 28.5403, 35.8803, 50.485, 80.2104, 140.929"\
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.2994, 12.5346, 14.6995, 18.5938, 26.0721, 40.6599, 69.738", \
            "12.2396, 13.4859, 15.6504, 19.5596, 27.022, 41.5458, 70.6839", \
            "14.063, 15.3652, 17.5842, 21.5291, 28.9878, 43.5052, 72.7305", \
            "17.0118, 18.336, 20.6121, 24.6321, 32.1393, 46.7384, 76.0184", \
            "21.764, 23.0817, 25.3968, 29.5278, 37.1213, 51.7981, 81.0588", \
            "29.2046, 30.6326, 33.0793, 37.4598, 45.3248, 60.1602, 89.4763", \
            "35.267, 36.8512, 39.4367, 44.0301, 52.1977, 67.2924, 96.8401", \
            "40.5271, 42.2705, 44.9976, 49.7728, 58.1974, 73.579, 103.456"\
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.9286, 17.3132, 26.0702, 43.7396, 79.2955, 150.534, 293.31", \
            "13.1409, 17.4276, 26.0785, 43.7298, 79.4048, 150.792, 293.47", \
            "13.1324, 17.4586, 26.0935, 43.739, 79.3972, 150.78, 293.378", \
            "13.075, 17.3625, 25.9535, 43.6681, 79.286, 150.62, 293.47", \
            "13.604, 17.6078, 25.8896, 43.4576, 79.0237, 150.448, 293.489", \
            "15.0007, 18.7814, 26.7045, 43.4888, 78.6673, 150.331, 293.596", \
            "16.4875, 20.2015, 27.9215, 43.9813, 78.4419, 149.788, 293.269", \
            "18.0196, 21.665, 29.2082, 44.7181, 78.4347, 149.218, 292.705"\
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.63228, 8.59406, 12.3199, 19.7001, 34.762, 65.3417, 127.209", \
            "6.71227, 8.64246, 12.3117, 19.6662, 34.7523, 65.3201, 127.189", \
            "7.0751, 9.02569, 12.6482, 19.9524, 34.9342, 65.4884, 127.393", \
            "7.86843, 9.70079, 13.2288, 20.4448, 35.2524, 65.7543, 127.688", \
            "9.3794, 10.9447, 14.3158, 21.2993, 35.8351, 66.0847, 127.851", \
            "12.0923, 13.5014, 16.7865, 23.4467, 37.5446, 67.1968, 128.432", \
            "14.4979, 15.951, 19.197, 25.6464, 39.5093, 68.7515, 129.485", \
            "16.6801, 18.207, 21.4204, 27.7251, 41.4577, 70.463, 130.808"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "7.1061, 9.20119, 13.212, 17.0834, 20.936, 28.6497, 36.3547, 51.6653, 66.8643, 97.2179, 127.842", \
            "7.6467, 9.67841, 13.6716, 17.541, 21.3944, 29.1152, 36.8272, 52.1586, 67.3941, 97.8557, 128.601", \
            "8.71087, 10.8527, 14.9159, 18.7606, 22.5729, 30.2245, 37.8947, 53.2132, 68.4966, 99.1143, 130.007", \
            "10.3325, 12.8587, 17.3143, 21.3791, 25.2968, 32.9563, 40.5369, 55.6954, 70.9222, 101.582, 132.499", \
            "11.7231, 14.5549, 19.3759, 23.7573, 27.9093, 35.7952, 43.4056, 58.4307, 73.5003, 103.925, 134.612", \
            "12.9464, 16.0409, 21.2029, 25.88, 30.2765, 38.4829, 46.24, 61.3085, 76.3041, 106.501, 136.911", \
            "15.0177, 18.5601, 24.3748, 29.5846, 34.4244, 43.3078, 51.5205, 67.0606, 82.1965, 112.241, 142.247", \
            "16.7276, 20.6478, 27.0628, 32.7625, 38.0056, 47.5409, 56.2692, 72.506, 88.0116, 118.262, 148.136", \
            "19.4227, 23.9728, 31.408, 37.97, 43.9467, 54.7113, 64.4657, 82.2482, 98.7555, 130.009, 160.194", \
            "21.4909, 26.5663, 34.843, 42.1237, 48.7421, 60.633, 71.3469, 90.6405, 108.228, 140.812, 171.709"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "6.05492, 7.64178, 10.7191, 13.7076, 16.6859, 22.6674, 28.6705, 40.6503, 52.562, 76.3163, 100.204", \
            "6.99286, 8.54045, 11.6111, 14.5886, 17.549, 23.4924, 29.4594, 41.3877, 53.2822, 77.0895, 101.104", \
            "8.44779, 10.2446, 13.56, 16.5912, 19.5399, 25.414, 31.3104, 43.156, 55.0502, 78.9885, 103.16", \
            "10.2301, 12.5537, 16.5924, 20.073, 23.2908, 29.3861, 35.3003, 47.0227, 58.8038, 82.6201, 106.644", \
            "11.553, 14.1823, 18.7509, 22.7352, 26.3754, 33.0427, 39.2488, 51.1194, 62.8376, 86.4099, 110.125", \
            "12.638, 15.4963, 20.4753, 24.8844, 28.9214, 36.2213, 42.843, 55.1089, 66.9289, 90.4099, 113.907", \
            "14.3421, 17.5876, 23.2474, 28.3253, 32.9896, 41.3793, 48.8596, 62.2573, 74.6759, 98.5719, 122.066", \
            "15.6338, 19.2127, 25.4538, 31.0613, 36.2017, 45.4458, 53.6888, 68.3158, 81.5884, 106.447, 130.394", \
            "17.5295, 21.6625, 28.8404, 35.2654, 41.1411, 51.7422, 61.2732, 78.1961, 93.3034, 120.676, 146.157", \
            "18.9624, 23.5486, 31.4642, 38.5146, 44.9792, 56.7191, 67.3387, 86.2487, 103.044, 132.971, 160.206"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "10.8618, 15.2916, 24.2383, 33.1592, 42.0631, 59.8496, 77.6327, 113.198, 148.762, 219.993, 291.542", \
            "11.4126, 15.7152, 24.3862, 33.1792, 42.0556, 59.9147, 77.8155, 113.586, 149.262, 220.5, 291.943", \
            "13.4771, 17.3669, 25.4701, 33.9791, 42.6781, 60.3041, 78.0645, 113.709, 149.357, 220.678, 292.365", \
            "18.207, 21.7937, 29.3127, 37.1866, 45.3238, 62.1219, 79.3513, 114.431, 149.861, 221.275, 293.488", \
            "22.6839, 26.2903, 33.8073, 41.332, 49.0451, 65.1031, 81.7714, 116.084, 151.031, 221.957, 294.043", \
            "27.0903, 30.767, 38.4335, 45.8572, 53.3484, 68.8865, 85.0688, 118.588, 152.956, 223.155, 294.762", \
            "35.8591, 39.6778, 47.5771, 55.1058, 62.5148, 77.5421, 93.0291, 125.148, 158.348, 226.816, 297.001", \
            "44.5102, 48.4385, 56.4631, 64.1932, 71.706, 86.6137, 101.723, 132.865, 165.109, 231.899, 300.513", \
            "61.4606, 65.566, 73.7433, 81.8242, 89.6356, 104.763, 119.7, 149.932, 181, 245.237, 311.163", \
            "78.2359, 82.4543, 90.7711, 99.1165, 107.21, 122.746, 137.844, 167.901, 198.433, 261.109, 325.17"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "9.57485, 12.85, 19.6074, 26.3875, 33.168, 46.7327, 60.299, 87.4185, 114.522, 168.781, 223.304", \
            "10.6464, 13.718, 20.0673, 26.6034, 33.263, 46.769, 60.3666, 87.5814, 114.73, 168.958, 223.467", \
            "13.4012, 16.2365, 21.993, 28.1031, 34.4563, 47.5244, 60.8271, 87.7198, 114.77, 169.181, 224.149", \
            "18.6939, 21.6114, 27.2528, 32.9781, 38.8699, 51.067, 63.6515, 89.5118, 115.933, 169.851, 224.858", \
            "23.5377, 26.6219, 32.6068, 38.342, 44.0618, 55.7443, 67.7946, 92.7116, 118.373, 171.192, 225.417", \
            "28.2666, 31.4728, 37.7552, 43.6212, 49.3381, 60.8064, 72.5313, 96.7517, 121.782, 173.557, 226.85", \
            "37.5694, 41.0235, 47.7054, 53.9393, 59.8574, 71.3196, 82.7405, 106.092, 130.234, 180.324, 231.867", \
            "46.6497, 50.3694, 57.3442, 63.9575, 70.1574, 81.8506, 93.2344, 116.199, 139.815, 188.669, 238.751", \
            "64.2869, 68.5207, 75.9334, 83.1582, 89.922, 102.386, 114.159, 137.211, 160.425, 207.727, 255.697", \
            "81.6666, 86.3004, 94.0455, 101.717, 108.99, 122.378, 134.79, 158.431, 181.665, 228.171, 274.818"\
          );
        }
      }
    }
  }
}
