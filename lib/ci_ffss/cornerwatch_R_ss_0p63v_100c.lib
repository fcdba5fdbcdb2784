/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_R_ss_0p63v_100c) {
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
  lu_table_template (delay_template_9x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
    index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04, 46.08");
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
      capacitance : 0.50398;
      rise_capacitance : 0.50398;
      fall_capacitance : 0.503979;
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
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "25.8044, 31.3349, 41.4676, 60.9691, 99.3198, 175.719, 329.941", \
            "27.3029, 32.8568, 42.9311, 62.3843, 100.88, 177.668, 332.494", \
            "30.4902, 36.0212, 46.1153, 65.5941, 104.098, 180.872, 335.871", \
            "36.9512, 42.4844, 52.5764, 72.0948, 110.648, 187.417, 342.375", \
            "48.222, 53.9657, 64.0656, 83.5693, 122.215, 199.071, 353.678", \
            "56.3412, 62.2597, 72.4003, 91.9264, 130.634, 207.481, 361.628", \
            "65.1843, 71.2888, 81.5161, 101.107, 139.894, 216.716, 370.324", \
            "75.1862, 81.4899, 91.856, 111.555, 150.458, 227.295, 380.393", \
            "89.1495, 95.6866, 106.265, 126.151, 165.273, 242.277, 394.979"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "29.2624, 34.2597, 42.7369, 58.4265, 88.7108, 148.569, 270.03", \
            "30.674, 35.7344, 44.1741, 59.7908, 90.1814, 150.5, 272.853", \
            "33.623, 38.6299, 47.0701, 62.7234, 93.1578, 153.507, 275.989", \
            "39.8043, 44.7879, 53.2681, 69.0177, 99.5034, 159.747, 281.884", \
            "51.0612, 56.36, 64.9545, 80.7391, 111.273, 171.525, 293.181", \
            "59.0573, 64.6287, 73.3636, 89.2114, 119.792, 180.055, 301.324", \
            "67.382, 73.2151, 82.1803, 98.1895, 128.882, 189.176, 310.021", \
            "76.2863, 82.3548, 91.6437, 107.939, 138.85, 199.247, 319.695", \
            "88.0648, 94.3637, 104.113, 120.899, 152.246, 212.954, 333.121"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "17.3648, 27.4425, 48.0736, 89.7116, 173.931, 342.957, 680.868", \
            "17.4848, 27.4497, 47.9817, 89.7087, 174.017, 342.796, 680.452", \
            "17.4794, 27.4087, 47.9281, 89.6945, 173.974, 342.619, 680.235", \
            "17.6302, 27.5213, 48.0031, 89.7152, 174.017, 342.951, 680.79", \
            "18.8227, 28.451, 48.5661, 89.9126, 174.034, 343.139, 681.066", \
            "20.1969, 29.5394, 49.2637, 90.2203, 174.026, 342.958, 680.788", \
            "22.0171, 31.0164, 50.2815, 90.7678, 174.135, 342.747, 680.454", \
            "24.357, 32.9705, 51.7328, 91.6934, 174.529, 342.734, 680.348", \
            "27.9286, 36.0542, 54.2118, 93.5286, 175.682, 343.367, 680.972"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "15.7476, 23.076, 37.8835, 67.57, 127.696, 249.41, 493.39", \
            "15.8968, 23.1324, 37.7769, 67.4527, 127.662, 249.284, 492.745", \
            "15.8758, 23.1011, 37.7446, 67.4684, 127.657, 249.131, 492.263", \
            "15.9311, 23.1027, 37.7208, 67.4443, 127.69, 249.449, 492.803", \
            "17.2576, 24.2204, 38.4745, 67.7906, 127.754, 249.582, 493.213", \
            "18.8378, 25.6556, 39.6034, 68.4684, 127.973, 249.453, 493.009", \
            "20.866, 27.5398, 41.1884, 69.5601, 128.488, 249.424, 492.773", \
            "23.3823, 29.9045, 43.2679, 71.1602, 129.473, 249.768, 492.842", \
            "27.1167, 33.4466, 46.505, 73.9132, 131.559, 251.101, 493.847"\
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
      capacitance : 0.574114;
      rise_capacitance : 0.574101;
      fall_capacitance : 0.574114;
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
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04, 46.08");
          values ( \
            "9.99381, 12.1247, 14.8896, 19.1406, 24.5533, 31.7386, 43.6966, 58.0443, 81.9765, 158.658, 312.019", \
            "11.3594, 13.4902, 16.2633, 20.5526, 26.026, 33.286, 45.3509, 59.8079, 83.8733, 160.64, 314.131", \
            "14.3898, 16.6261, 19.4312, 23.7166, 29.1698, 36.395, 48.3893, 62.7649, 86.7246, 163.336, 317.34", \
            "19.8235, 22.634, 25.8335, 30.3468, 35.7972, 42.8578, 54.5267, 68.5765, 92.1856, 168.805, 324.602", \
            "23.9825, 27.4684, 31.28, 36.3644, 42.1641, 49.3865, 61.0574, 74.9948, 98.412, 174.919, 331.387", \
            "27.26, 31.3722, 35.8271, 41.6258, 48.0001, 55.6556, 67.6565, 81.7208, 105.133, 181.425, 337.66", \
            "31.7359, 36.7728, 42.2615, 49.3574, 56.9614, 65.7371, 78.8348, 93.5449, 117.318, 193.285, 348.182", \
            "36.1812, 42.1625, 48.77, 57.4087, 66.6653, 77.1427, 92.1355, 108.139, 132.855, 208.822, 361.777", \
            "40.9129, 47.909, 55.7573, 66.2019, 77.5315, 90.2992, 108.044, 126.095, 152.512, 229.3, 380.422", \
            "47.2806, 55.6744, 65.2612, 78.2805, 92.6342, 108.851, 130.945, 152.455, 182.098, 261.705, 411.848"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04, 46.08");
          values ( \
            "8.40506, 10.0955, 12.288, 15.6229, 19.8546, 25.4951, 34.9288, 46.2533, 65.0885, 125.276, 246.04", \
            "9.93953, 11.6486, 13.8467, 17.1957, 21.4475, 27.1096, 36.5754, 47.9387, 66.8258, 127.049, 247.777", \
            "13.1571, 14.9995, 17.2508, 20.6137, 24.8598, 30.4992, 39.9039, 51.1932, 69.9978, 130.215, 251.469", \
            "18.6645, 21.069, 23.7594, 27.455, 31.8284, 37.438, 46.652, 57.6918, 76.1976, 136.443, 259.12", \
            "22.9494, 25.9496, 29.2302, 33.5406, 38.3547, 44.232, 53.5505, 64.5236, 82.8455, 142.91, 265.98", \
            "26.4902, 30.02, 33.88, 38.8805, 44.2936, 50.6532, 60.3567, 71.4814, 89.8047, 149.656, 272.446", \
            "31.6783, 35.9814, 40.7293, 46.8867, 53.4528, 60.9113, 71.7229, 83.5097, 102.225, 161.902, 283.63", \
            "37.294, 42.4076, 48.0922, 55.5463, 63.5555, 72.5717, 85.1933, 98.2622, 117.972, 177.949, 298.308", \
            "43.7193, 49.7525, 56.4883, 65.433, 75.1961, 86.2398, 101.421, 116.486, 137.956, 199.114, 318.33", \
            "52.7871, 60.1744, 68.4602, 79.6011, 91.9483, 106.03, 125.216, 143.62, 168.355, 232.684, 351.611"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04, 46.08");
          values ( \
            "14.5019, 19.0742, 25.0429, 34.2691, 46.0352, 61.6844, 87.8691, 119.479, 172.328, 340.918, 675.322", \
            "14.5004, 18.8976, 24.8281, 34.1309, 46.0383, 61.8582, 88.2462, 119.981, 172.839, 341.016, 676.658", \
            "15.8869, 19.8339, 25.405, 34.3952, 46.0804, 61.7155, 87.8894, 119.433, 172.047, 339.627, 675.684", \
            "20.8763, 24.2744, 29.1474, 37.247, 48.0926, 62.9348, 88.2447, 119.192, 171.39, 339.061, 676.872", \
            "26.2896, 29.6555, 34.2379, 41.7697, 51.9416, 66.0383, 90.4007, 120.567, 172.039, 339.473, 678.815", \
            "31.2763, 34.9074, 39.5257, 46.8443, 56.6057, 70.1275, 93.626, 122.963, 173.482, 339.824, 679.412", \
            "38.7626, 43.1655, 48.3114, 55.8654, 65.426, 78.3416, 100.649, 128.645, 177.356, 340.585, 678.208", \
            "46.7391, 52.2621, 58.4511, 66.9094, 76.8281, 89.5364, 110.894, 137.553, 184.205, 343.02, 676.132", \
            "55.8775, 62.819, 70.5032, 80.5155, 91.411, 104.426, 125.255, 150.776, 195.441, 349.294, 676", \
            "69.4763, 78.5304, 88.5171, 101.117, 113.938, 128.048, 149.011, 173.738, 216.594, 365.031, 683.124"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04, 46.08");
          values ( \
            "10.4071, 13.7053, 18.0378, 24.7257, 33.2298, 44.502, 63.3036, 85.9693, 123.894, 245.28, 486.736", \
            "10.4709, 13.5839, 17.8351, 24.5319, 33.1128, 44.5016, 63.4664, 86.2642, 124.284, 245.414, 486.689", \
            "11.7895, 14.5398, 18.4727, 24.8718, 33.2303, 44.4268, 63.1567, 85.7401, 123.524, 244.371, 486.551", \
            "16.1513, 18.6289, 22.1213, 27.8652, 35.5176, 45.9609, 63.7485, 85.5473, 122.568, 243.16, 488.429", \
            "20.6852, 23.2906, 26.7001, 32.1119, 39.2631, 49.078, 66.0021, 87.027, 123.196, 242.945, 489.564", \
            "24.8373, 27.739, 31.2763, 36.6146, 43.4934, 52.8816, 69.1529, 89.5402, 124.906, 243.287, 489.479", \
            "31.2125, 34.7467, 38.7426, 44.3292, 51.1339, 60.1778, 75.7559, 95.3398, 129.496, 244.966, 488.055", \
            "38.3612, 42.6951, 47.418, 53.6583, 60.8133, 69.9108, 85.1685, 104.136, 137.107, 248.941, 486.653", \
            "46.9964, 52.3112, 58.0235, 65.3321, 73.2964, 82.8884, 98.2356, 116.806, 148.7, 256.671, 487.69", \
            "60.3261, 67.1779, 74.5006, 83.6677, 93.1812, 103.898, 119.861, 138.275, 169.19, 273.074, 496.027"\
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
      capacitance : 0.454326;
      rise_capacitance : 0.454326;
      fall_capacitance : 0.443429;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.480383;
      rise_capacitance : 0.480352;
      fall_capacitance : 0.480383;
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
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "11.2558, 12.8671, 14.9513, 18.1485, 22.2176, 28.5295, 36.6419, 47.4421, 65.4065, 122.946, 238.578", \
            "12.7143, 14.3188, 16.3953, 19.5962, 23.6908, 30.0567, 38.2338, 49.1019, 67.1321, 124.524, 239.171", \
            "15.7583, 17.4123, 19.522, 22.7521, 26.876, 33.2855, 41.5209, 52.4746, 70.6627, 128.534, 243.649", \
            "21.4148, 23.3814, 25.733, 29.1459, 33.3415, 39.7321, 47.8948, 58.7792, 76.96, 135.174, 250.534", \
            "26.034, 28.408, 31.1457, 34.9458, 39.4143, 45.9881, 54.2116, 65.0774, 83.177, 141.152, 255.684", \
            "29.8516, 32.6279, 35.7941, 40.0894, 44.9814, 51.9437, 60.425, 71.4417, 89.598, 147.33, 260.79", \
            "35.2808, 38.6799, 42.5781, 47.8189, 53.6312, 61.5781, 70.8526, 82.4803, 101.103, 158.823, 270.698", \
            "40.8687, 44.9207, 49.6515, 56.0722, 63.1523, 72.5995, 83.213, 95.9909, 115.658, 174.136, 284.935", \
            "47.9197, 52.7761, 58.5793, 66.6123, 75.5442, 87.3354, 100.184, 115.016, 136.744, 197.51, 308.282", \
            "55.4681, 61.1659, 68.0923, 77.8465, 88.819, 103.302, 118.844, 136.289, 160.848, 225.481, 337.847"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "10.3555, 11.8667, 13.8273, 16.8478, 20.7067, 26.707, 34.4248, 44.6942, 61.7515, 116.301, 226.361", \
            "11.7177, 13.2675, 15.251, 18.2919, 22.1711, 28.1901, 35.9153, 46.1904, 63.2656, 117.794, 227.308", \
            "14.1678, 15.7928, 17.8257, 20.9152, 24.8372, 30.8907, 38.6298, 48.9179, 66.0583, 121.002, 231.014", \
            "18.2907, 20.1932, 22.4625, 25.7847, 29.868, 36.0027, 43.7143, 53.9242, 71.0116, 126.215, 236.373", \
            "21.6112, 23.8476, 26.4317, 30.0889, 34.442, 40.7971, 48.6139, 58.8486, 75.9109, 130.981, 240.433", \
            "24.4053, 26.9728, 29.8824, 33.9059, 38.5843, 45.2647, 53.3257, 63.7326, 80.9071, 135.874, 244.482", \
            "28.4684, 31.5746, 35.0378, 39.722, 45.0366, 52.4309, 61.1193, 72.0604, 89.7007, 144.83, 252.292", \
            "32.7066, 36.4279, 40.5548, 46.08, 52.2554, 60.6786, 70.3342, 82.165, 100.684, 156.603, 263.435", \
            "37.9854, 42.5309, 47.5826, 54.3345, 61.8151, 71.8521, 83.0769, 96.4127, 116.533, 174.446, 281.662", \
            "43.3846, 48.825, 54.905, 63.0583, 72.0667, 84.0333, 97.1769, 112.409, 134.656, 195.717, 304.715"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "15.782, 19.1653, 23.6711, 30.6761, 39.572, 53.2672, 70.8328, 94.3492, 133.817, 260.854, 512.283", \
            "15.8035, 19.0275, 23.4236, 30.368, 39.2815, 53.0936, 70.8595, 94.638, 134.419, 261.315, 510.608", \
            "17.1267, 20.0627, 24.1706, 30.7952, 39.4447, 53.0333, 70.6886, 94.4686, 134.395, 261.796, 512.051", \
            "21.813, 24.4499, 28.0838, 34.0043, 41.9018, 54.6148, 71.4862, 94.5569, 133.76, 260.749, 514.339", \
            "26.8211, 29.4873, 32.9725, 38.5353, 45.9484, 57.9815, 74.1091, 96.3265, 134.349, 259.357, 514.043", \
            "31.5244, 34.4057, 37.9762, 43.4879, 50.7086, 62.3501, 77.9256, 99.4003, 136.278, 258.896, 512.88", \
            "38.8428, 42.304, 46.3373, 52.2153, 59.5634, 71.0161, 86.031, 106.566, 141.833, 260.506, 511.181", \
            "46.8703, 51.1917, 56.0765, 62.8493, 70.8227, 82.5629, 97.3484, 117.179, 151.031, 265.657, 511.083", \
            "57.4726, 63.0883, 69.3954, 77.8209, 87.121, 99.7948, 114.758, 134.125, 166.704, 277.038, 515.093", \
            "69.4169, 76.4959, 84.4519, 94.8606, 105.843, 119.882, 135.447, 154.79, 186.667, 293.829, 524.825"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "12.7553, 15.7402, 19.7173, 25.9026, 33.765, 45.8804, 61.4242, 82.2255, 117.105, 229.242, 451.932", \
            "12.7749, 15.6863, 19.5985, 25.7361, 33.5977, 45.7754, 61.435, 82.3879, 117.438, 229.361, 450.254", \
            "13.4437, 16.2236, 19.9974, 25.9773, 33.7117, 45.7891, 61.4055, 82.3649, 117.474, 229.525, 450.705", \
            "16.0289, 18.6473, 22.1815, 27.8049, 35.1523, 46.7794, 62.0013, 82.6059, 117.329, 229.049, 452.076", \
            "19.0613, 21.6661, 25.1191, 30.5595, 37.6477, 48.8933, 63.6857, 83.7875, 117.807, 228.406, 452.32", \
            "22.1617, 24.8382, 28.3211, 33.7292, 40.7039, 51.7058, 66.1434, 85.7644, 119.058, 228.285, 452.064", \
            "27.4872, 30.3819, 34.0542, 39.611, 46.6064, 57.4284, 71.4544, 90.425, 122.654, 229.497, 451.549", \
            "34.0318, 37.2612, 41.2753, 47.1912, 54.4153, 65.2707, 79.0487, 97.4964, 128.759, 232.983, 451.731", \
            "43.6519, 47.4032, 51.9842, 58.5493, 66.2743, 77.4261, 91.1367, 109.18, 139.537, 240.781, 454.358", \
            "55.397, 59.7737, 65.0296, 72.3776, 80.7406, 92.367, 106.213, 124.094, 153.886, 252.771, 461.116"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "10.3913, 12.0689, 14.1966, 17.4359, 21.5626, 27.9496, 36.1011, 46.8949, 64.8284, 122.444, 237.631", \
            "11.7887, 13.4927, 15.6525, 18.9256, 23.0605, 29.4338, 37.5906, 48.4399, 66.5035, 124.267, 239.107", \
            "14.6675, 16.3991, 18.5736, 21.8541, 25.9823, 32.3442, 40.5175, 51.4293, 69.6091, 127.43, 242.227", \
            "19.8717, 21.945, 24.3986, 27.9243, 32.199, 38.6242, 46.7636, 57.5733, 75.5875, 133.325, 249.046", \
            "23.9963, 26.5572, 29.5005, 33.5559, 38.2419, 44.9797, 53.2498, 64.0523, 81.9323, 139.416, 255.391", \
            "27.3193, 30.3552, 33.8209, 38.5, 43.7347, 50.9797, 59.5783, 70.5612, 88.4918, 145.796, 261.592", \
            "31.9291, 35.6761, 39.983, 45.7625, 52.0766, 60.4663, 69.9577, 81.5913, 99.9702, 157.298, 272.513", \
            "36.5734, 41.0445, 46.2631, 53.3425, 61.0618, 71.1067, 82.0423, 94.862, 114.234, 172.178, 286.855", \
            "41.6159, 46.8639, 53.0929, 61.692, 71.1639, 83.4202, 96.4212, 111.057, 132.109, 191.613, 306.253", \
            "48.645, 54.9814, 62.6208, 73.3688, 85.3958, 101.014, 117.311, 135.008, 159.139, 222.296, 338.242"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "10.0727, 11.6206, 13.6039, 16.6449, 20.543, 26.6023, 34.3507, 44.6084, 61.6299, 116.291, 225.977", \
            "11.4208, 13.0055, 15.022, 18.0898, 21.9851, 28.0185, 35.7629, 46.0693, 63.2154, 118.018, 227.292", \
            "14.1836, 15.8313, 17.8913, 20.993, 24.8955, 30.9156, 38.6575, 48.9974, 66.228, 121.117, 230.422", \
            "18.9973, 21.007, 23.3834, 26.7864, 30.8908, 37.0213, 44.744, 54.9684, 72.0028, 126.822, 237.035", \
            "22.8138, 25.2686, 28.1055, 32.0288, 36.5628, 43.0463, 50.9375, 61.1803, 78.0983, 132.708, 243.133", \
            "25.9562, 28.8249, 32.1229, 36.616, 41.6781, 48.6788, 56.9248, 67.3777, 84.379, 138.867, 249.053", \
            "30.4535, 33.9385, 37.9563, 43.4114, 49.4599, 57.5593, 66.7024, 77.839, 95.3475, 149.956, 259.429", \
            "35.113, 39.2502, 44.0538, 50.6275, 57.9195, 67.5422, 78.0696, 90.391, 108.946, 164.266, 273.034", \
            "40.1945, 45.0783, 50.7922, 58.6964, 67.5267, 79.1362, 91.585, 105.663, 125.917, 182.86, 291.426", \
            "47.0816, 53.068, 60.1202, 69.9743, 81.0744, 95.6861, 111.152, 128.126, 151.396, 211.976, 321.684"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "13.8041, 17.2012, 21.6544, 28.5643, 37.4066, 51.1201, 68.7451, 92.3144, 131.807, 258.875, 510.915", \
            "13.8814, 17.1807, 21.614, 28.5691, 37.4672, 51.2131, 68.8458, 92.4252, 131.939, 258.648, 508.074", \
            "15.067, 18.0356, 22.1805, 28.8456, 37.5007, 51.0223, 68.5457, 92.1673, 131.958, 259.478, 508.665", \
            "19.8278, 22.4341, 26.039, 31.9261, 39.7891, 52.4685, 69.3438, 92.4917, 131.908, 259.273, 510.401", \
            "25.0532, 27.7304, 31.1935, 36.6768, 43.9821, 55.906, 72.0003, 94.3071, 132.616, 258.199, 510.638", \
            "29.897, 32.8577, 36.4365, 41.8335, 48.864, 60.293, 75.7565, 97.2635, 134.389, 257.713, 510.314", \
            "37.2254, 40.8734, 44.9825, 50.7306, 57.7964, 68.9064, 83.7032, 104.167, 139.537, 258.831, 509.472", \
            "44.9894, 49.5814, 54.6246, 61.3252, 69.0164, 80.3887, 94.9321, 114.635, 148.425, 263.262, 509.424", \
            "53.6374, 59.3996, 65.7519, 73.9875, 82.9212, 95.2123, 110.003, 129.324, 161.872, 272.41, 512.278", \
            "66.1226, 73.5478, 81.8419, 92.4915, 103.573, 117.745, 133.503, 152.964, 184.713, 291.242, 522.93"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "12.7715, 15.7807, 19.7154, 25.8188, 33.643, 45.7956, 61.4075, 82.254, 117.132, 229.253, 452.084", \
            "12.8202, 15.7376, 19.647, 25.7829, 33.6504, 45.8263, 61.45, 82.3326, 117.303, 229.273, 449.603", \
            "14.0217, 16.651, 20.2965, 26.1583, 33.7869, 45.721, 61.1934, 82.0641, 117.26, 230.08, 450.65", \
            "18.2792, 20.6402, 23.8668, 29.1143, 36.0871, 47.2523, 62.0347, 82.2867, 116.858, 229.342, 452.616", \
            "22.6363, 25.1085, 28.3167, 33.3728, 40.0057, 50.6211, 64.7471, 84.2174, 117.688, 228.298, 452.626", \
            "26.6511, 29.3755, 32.7473, 37.853, 44.3882, 54.7182, 68.3906, 87.2162, 119.658, 228.057, 451.92", \
            "32.9023, 36.1299, 39.9297, 45.3943, 52.1014, 62.3744, 75.6773, 93.7768, 124.838, 229.515, 450.5", \
            "39.9048, 43.7529, 48.1743, 54.3319, 61.5975, 72.2734, 85.6086, 103.315, 133.267, 234.067, 450.135", \
            "48.1544, 52.7855, 58.0724, 65.2986, 73.5345, 85.0948, 98.8864, 116.57, 145.787, 243.084, 453.113", \
            "60.5294, 66.3969, 73.0905, 82.0863, 91.9753, 105.152, 119.997, 138.148, 167.117, 261.504, 464.526"\
          );
        }
      }
    }
  }
}
