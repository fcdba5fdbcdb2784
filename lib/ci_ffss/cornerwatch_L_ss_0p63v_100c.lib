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
  lu_table_template (delay_template_10x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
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
            "19.9379, 24.2593, 32.2773, 47.7542, 78.142, 138.383, 259.884", \
            "21.1889, 25.4648, 33.4248, 48.8503, 79.2491, 139.566, 260.981", \
            "23.9103, 28.1222, 36.0237, 51.4379, 81.8526, 142.193, 263.573", \
            "28.7119, 32.9645, 40.8792, 56.28, 86.6648, 147.087, 268.685", \
            "32.5575, 36.8833, 44.8433, 60.2379, 90.5875, 151.058, 272.764", \
            "35.7415, 40.1424, 48.1538, 63.553, 93.8784, 154.374, 276.099", \
            "40.3086, 44.8507, 52.9621, 68.3823, 98.6784, 159.182, 280.83", \
            "45.0383, 49.7745, 58.0197, 73.4739, 103.748, 164.235, 285.713", \
            "50.9318, 55.9546, 64.3935, 79.9096, 110.189, 170.664, 291.892", \
            "56.977, 62.2934, 70.9458, 86.5695, 116.934, 177.461, 298.486"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "22.0306, 25.9765, 32.7076, 45.1355, 69.0731, 116.077, 211.324", \
            "23.1998, 27.1181, 33.8072, 46.1898, 70.1148, 117.159, 212.455", \
            "25.8579, 29.7168, 36.3738, 48.7647, 72.6744, 119.654, 214.885", \
            "31.0249, 34.9404, 41.6414, 54.005, 77.8425, 124.857, 220.276", \
            "35.3534, 39.3708, 46.1786, 58.5703, 82.4086, 129.553, 225.147", \
            "38.9855, 43.1034, 50.0341, 62.4883, 86.3576, 133.617, 229.275", \
            "44.2499, 48.5363, 55.6833, 68.2738, 92.2036, 139.572, 235.138", \
            "49.8035, 54.2988, 61.7023, 74.4669, 98.4562, 145.85, 241.134", \
            "56.9551, 61.74, 69.4724, 82.4762, 106.558, 153.945, 248.792", \
            "64.6404, 69.71, 77.756, 91.036, 115.317, 162.794, 257.305"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.246, 22.2391, 38.8385, 72.5772, 140.816, 277.976, 551.837", \
            "14.2124, 22.2443, 38.8527, 72.6396, 141.015, 278.179, 551.547", \
            "14.2829, 22.3347, 38.8884, 72.5687, 140.944, 278.154, 551.685", \
            "14.8928, 22.8147, 39.1515, 72.6465, 140.88, 277.971, 551.977", \
            "15.7223, 23.4895, 39.5785, 72.8819, 140.915, 277.767, 551.883", \
            "16.5832, 24.2202, 40.0708, 73.1698, 141.004, 277.643, 551.72", \
            "18.0378, 25.506, 40.9919, 73.7297, 141.241, 277.604, 551.514", \
            "19.7681, 27.091, 42.2101, 74.5192, 141.649, 277.762, 551.43", \
            "22.1955, 29.3658, 44.0884, 75.8541, 142.464, 278.256, 551.591", \
            "24.9766, 31.9914, 46.3949, 77.6638, 143.739, 279.159, 552.138"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.8537, 18.6952, 30.4932, 54.435, 103.252, 202.112, 400.138", \
            "12.8349, 18.7621, 30.5517, 54.4615, 103.322, 202.106, 399.376", \
            "12.7891, 18.7523, 30.5431, 54.4309, 103.294, 202.17, 399.616", \
            "13.3926, 19.1637, 30.7353, 54.4786, 103.211, 202.011, 399.849", \
            "14.4063, 20.0204, 31.3537, 54.8785, 103.341, 201.897, 399.864", \
            "15.4529, 20.9823, 32.1257, 55.4275, 103.614, 201.94, 399.947", \
            "17.1341, 22.6037, 33.4947, 56.4358, 104.199, 202.198, 400.153", \
            "19.004, 24.4529, 35.116, 57.6667, 104.973, 202.605, 400.33", \
            "21.4802, 26.9081, 37.3488, 59.4536, 106.191, 203.256, 400.425", \
            "24.2146, 29.5856, 39.8715, 61.6234, 107.836, 204.216, 400.562"\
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
            "7.87089, 9.5564, 11.7394, 15.5972, 19.4407, 26.1474, 34.7171, 46.065, 64.8894, 87.4488, 125.07, 246.029", \
            "9.19104, 10.8738, 13.0267, 16.8296, 20.6341, 27.3021, 35.8623, 47.2434, 66.1752, 88.8761, 126.661, 247.391", \
            "11.6262, 13.4503, 15.675, 19.4963, 23.2754, 29.8764, 38.3624, 49.6904, 68.6157, 91.3728, 129.28, 249.977", \
            "15.3097, 17.6927, 20.4509, 24.8343, 28.8622, 35.5558, 43.929, 55.0156, 73.5975, 96.1355, 134.026, 255.504", \
            "17.9641, 20.8647, 24.2138, 29.3993, 33.9462, 41.1186, 49.6949, 60.7519, 79.0903, 101.368, 139.052, 260.7", \
            "20.1065, 23.4189, 27.2664, 33.2157, 38.3451, 46.1899, 55.2175, 66.4919, 84.8179, 106.942, 144.414, 265.846", \
            "23.6352, 27.5609, 32.1467, 39.322, 45.5192, 54.8221, 65.0852, 77.2552, 96.1247, 118.323, 155.605, 276.424", \
            "26.5987, 30.9945, 36.1197, 44.2208, 51.3018, 61.9612, 73.5543, 86.8933, 106.76, 129.413, 166.846, 287.338", \
            "30.9605, 36.0413, 41.9252, 51.3147, 59.6636, 72.3869, 86.1849, 101.68, 123.691, 147.607, 185.862, 306.674", \
            "35.5802, 41.4422, 48.1942, 59.0134, 68.7405, 83.7217, 100.017, 118.101, 142.951, 168.803, 208.67, 331.049"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.035, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "6.63731, 7.9428, 9.6417, 12.6527, 15.6526, 20.8835, 27.5755, 36.4537, 51.1826, 68.8069, 98.1734, 192.923", \
            "8.00635, 9.33459, 11.0072, 13.9545, 16.9107, 22.1111, 28.8084, 37.7166, 52.5129, 70.2372, 99.7459, 194.411", \
            "10.345, 11.875, 13.6671, 16.6709, 19.6197, 24.7944, 31.4751, 40.3785, 55.1938, 72.9643, 102.556, 197.033", \
            "13.5377, 15.6753, 18.0765, 21.7955, 25.1279, 30.5343, 37.1635, 45.8473, 60.3525, 77.9581, 107.6, 202.658", \
            "15.7166, 18.3518, 21.3278, 25.8831, 29.8062, 35.8107, 42.7496, 51.5001, 65.8824, 83.3316, 112.835, 207.702", \
            "17.4393, 20.4579, 23.8839, 29.1629, 33.6802, 40.4353, 47.949, 57.0655, 71.6233, 89.0562, 118.412, 212.672", \
            "20.2053, 23.8283, 27.9172, 34.3016, 39.8341, 48.0893, 57.0162, 67.318, 82.8434, 100.675, 130.019, 223.132", \
            "22.4046, 26.5416, 31.1501, 38.3687, 44.7024, 54.251, 64.5593, 76.2221, 93.1236, 111.757, 141.517, 234.213", \
            "25.3369, 30.2541, 35.642, 44.0497, 51.5044, 62.9075, 75.331, 89.2834, 108.814, 129.274, 160.453, 254.052", \
            "28.0126, 33.7568, 40.0164, 49.7387, 58.3929, 71.7552, 86.4553, 102.988, 125.731, 148.72, 182.323, 278.84"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.035, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "11.6793, 15.3535, 20.1829, 28.7569, 37.2863, 52.1885, 71.3794, 97.0137, 139.712, 190.802, 275.74, 547.575", \
            "12.3077, 15.7888, 20.4417, 28.835, 37.2727, 52.098, 71.2478, 96.8639, 139.576, 190.728, 275.784, 547.505", \
            "14.4705, 17.6017, 21.8616, 29.7561, 37.8618, 52.3005, 71.141, 96.5431, 139.179, 190.43, 275.727, 547.599", \
            "19.6305, 22.6584, 26.5953, 33.7901, 41.233, 54.7214, 72.6937, 97.361, 139.353, 190.244, 275.23, 546.683", \
            "24.4701, 27.7833, 31.7973, 38.7495, 45.8059, 58.614, 75.8476, 99.7538, 140.86, 191.092, 275.535, 546.752", \
            "28.7135, 32.4367, 36.7453, 43.8143, 50.7557, 63.1928, 79.8847, 103.108, 143.257, 192.645, 276.255, 546.887", \
            "35.8653, 40.3974, 45.5233, 53.4343, 60.7056, 73.1039, 89.2582, 111.501, 149.946, 197.553, 279.026, 546.884", \
            "42.0125, 47.1784, 53.1059, 62.1483, 70.1369, 83.1054, 99.3077, 121.088, 158.33, 204.419, 283.732, 547.63", \
            "51.7522, 57.7192, 64.802, 75.7982, 85.2841, 99.8538, 116.899, 138.714, 174.918, 219.245, 295.62, 552.706", \
            "63.4776, 70.3082, 78.6115, 91.7717, 103.071, 119.86, 138.461, 161.07, 197.158, 240.489, 314.716, 565.397"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.035, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "8.39758, 11.0489, 14.511, 20.6564, 26.7915, 37.5272, 51.3245, 69.71, 100.317, 136.978, 198.015, 393.876", \
            "9.0025, 11.4883, 14.7898, 20.7642, 26.812, 37.4725, 51.2306, 69.6179, 100.307, 137.107, 198.304, 393.855", \
            "11.2858, 13.4765, 16.4207, 21.9162, 27.6417, 37.9332, 51.405, 69.5986, 100.212, 137.085, 198.456, 393.934", \
            "16.1671, 18.3713, 21.1734, 26.1782, 31.3372, 40.7563, 53.3914, 70.7975, 100.562, 136.846, 197.765, 393.39", \
            "20.5538, 23.0462, 26.0629, 31.1116, 36.0905, 45.0286, 57.0202, 73.6566, 102.385, 137.79, 197.898, 393.226", \
            "24.4984, 27.3134, 30.6431, 35.9853, 41.0294, 49.8114, 61.413, 77.4556, 105.244, 139.741, 198.886, 393.402", \
            "31.549, 34.9233, 38.8829, 45.0427, 50.5494, 59.5852, 70.9892, 86.3838, 112.789, 145.679, 202.767, 394.24", \
            "37.9588, 41.7626, 46.2573, 53.262, 59.3962, 69.0868, 80.8059, 96.0992, 121.721, 153.383, 208.553, 396.122", \
            "48.3941, 52.8026, 58.0771, 66.4513, 73.755, 84.9507, 97.7924, 113.607, 138.777, 169.068, 221.644, 402.818", \
            "60.9986, 66.1724, 72.3859, 82.3905, 91.1519, 104.371, 118.913, 135.839, 161.243, 190.725, 241.292, 416.525"\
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
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "9.01175, 11.9534, 14.8365, 17.6779, 23.3338, 29.0008, 37.5196, 51.7141, 68.7255, 97.04, 187.647", \
            "10.2196, 13.1913, 16.0467, 18.8781, 24.5521, 30.2451, 38.7837, 52.9685, 69.9343, 98.1551, 188.583", \
            "12.7376, 15.8532, 18.6869, 21.4873, 27.142, 32.8392, 41.3802, 55.5443, 72.4734, 100.672, 191.483", \
            "16.9569, 20.7774, 24.0275, 27.0617, 32.9088, 38.6406, 47.1389, 61.1883, 78.0084, 106.116, 196.914", \
            "20.2543, 24.7495, 28.5485, 31.982, 38.3062, 44.2788, 52.9432, 67.0677, 83.8629, 111.838, 201.932", \
            "23.0472, 28.0906, 32.3723, 36.2012, 43.0908, 49.4282, 58.4321, 72.8399, 89.7469, 117.656, 206.887", \
            "27.816, 33.7312, 38.7828, 43.2889, 51.2901, 58.481, 68.4209, 83.7858, 101.242, 129.319, 217.228", \
            "31.9242, 38.5407, 44.2001, 49.2621, 58.2697, 66.3312, 77.3278, 93.8987, 112.17, 140.769, 228.197", \
            "38.1527, 45.7711, 52.3066, 58.1862, 68.7482, 78.238, 91.0646, 109.869, 129.817, 159.835, 247.947", \
            "45.101, 53.8028, 61.313, 68.1118, 80.4255, 91.5335, 106.467, 127.948, 150.072, 182.243, 272.665"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.87135, 10.5107, 13.1038, 15.6654, 20.7768, 25.9092, 33.63, 46.4812, 61.8516, 87.3994, 169.327", \
            "8.7315, 11.3766, 13.9417, 16.493, 21.6178, 26.7699, 34.5044, 47.3474, 62.6849, 88.1698, 170.03", \
            "10.2437, 13.0758, 15.6939, 18.2557, 23.3619, 28.4938, 36.2102, 49.0258, 64.3286, 89.793, 171.991", \
            "12.2064, 15.6428, 18.6658, 21.4998, 26.8931, 32.134, 39.888, 52.6784, 67.9419, 93.3912, 175.702", \
            "13.449, 17.451, 20.9013, 24.0838, 29.97, 35.5062, 43.5009, 56.4593, 71.7789, 97.1915, 178.987", \
            "14.3284, 18.8488, 22.6866, 26.1984, 32.5957, 38.4852, 46.8203, 60.0779, 75.5415, 100.953, 182.083", \
            "15.4397, 20.8985, 25.4292, 29.5315, 36.8976, 43.5252, 52.6554, 66.7217, 82.6766, 108.314, 188.552", \
            "16.0109, 22.2724, 27.4208, 32.0511, 40.3113, 47.6642, 57.6368, 72.6546, 89.2915, 115.463, 195.673", \
            "16.32, 23.6885, 29.7638, 35.2005, 44.8532, 53.3799, 64.7877, 81.5576, 99.6072, 127.187, 208.835", \
            "16.1644, 24.5681, 31.5792, 37.8504, 48.974, 58.7804, 71.8211, 90.7171, 110.633, 140.327, 225.107"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "13.1891, 19.5293, 25.9219, 32.3174, 45.089, 57.8206, 76.8753, 108.645, 146.882, 210.813, 414.911", \
            "13.497, 19.6727, 25.9784, 32.3249, 45.053, 57.7788, 76.8611, 108.71, 147.031, 211.004, 414.504", \
            "15.5898, 21.2047, 27.1006, 33.1628, 45.5395, 58.0721, 77.0185, 108.838, 147.226, 211.26, 414.44", \
            "20.6469, 25.8604, 31.2296, 36.7736, 48.2754, 60.1376, 78.3521, 109.423, 147.367, 211.219, 415.593", \
            "25.3425, 30.9854, 36.3213, 41.6212, 52.4854, 63.7283, 81.1429, 111.188, 148.281, 211.351, 415.908", \
            "29.5156, 35.8438, 41.4401, 46.7428, 57.3174, 68.162, 84.9728, 114.108, 150.288, 212.247, 415.559", \
            "36.8356, 44.4048, 50.8196, 56.561, 67.3554, 78.0055, 94.2308, 122.135, 156.786, 216.482, 415.552", \
            "43.3854, 51.864, 59.15, 65.5756, 77.1653, 88.1083, 104.292, 131.564, 165.143, 223.008, 417.743", \
            "53.8807, 63.5496, 72.2133, 79.8945, 93.2409, 105.115, 121.783, 148.721, 181.211, 236.942, 425.638", \
            "66.3803, 77.3535, 87.4799, 96.5261, 111.922, 125.03, 142.584, 169.732, 201.675, 255.961, 439.25"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "10.2052, 15.6952, 21.1801, 26.6718, 37.6618, 48.6355, 65.0744, 92.4893, 125.464, 180.543, 356.584", \
            "10.4073, 15.8602, 21.2884, 26.7545, 37.7331, 48.704, 65.1368, 92.5531, 125.551, 180.652, 356.234", \
            "11.7475, 16.94, 22.1086, 27.3847, 38.1448, 48.9964, 65.3196, 92.6587, 125.652, 180.775, 356.315", \
            "15.4279, 20.3849, 25.2003, 30.1044, 40.2478, 50.6469, 66.4791, 93.2905, 125.93, 180.814, 356.809", \
            "19.286, 24.3103, 29.0614, 33.8089, 43.5348, 53.5164, 68.803, 94.8974, 126.911, 181.153, 356.868", \
            "23.0053, 28.2143, 33.0526, 37.7983, 47.3473, 57.0631, 71.934, 97.3891, 128.742, 182.143, 356.771", \
            "29.9635, 35.6534, 40.8322, 45.7763, 55.3886, 64.9273, 79.3598, 103.932, 134.18, 185.927, 357.547", \
            "36.4446, 42.6228, 48.1907, 53.4267, 63.3538, 72.9743, 87.2973, 111.377, 140.826, 191.216, 359.879", \
            "47.089, 54.023, 60.2269, 65.9928, 76.6279, 86.6094, 101.068, 124.766, 153.317, 202.013, 366.385", \
            "60.0504, 67.8252, 74.7296, 81.0893, 92.5766, 103.058, 117.83, 141.398, 169.329, 216.703, 376.91"\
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
            "8.20004, 11.2557, 14.1915, 17.0799, 22.1203, 28.5891, 37.1637, 51.3514, 68.3161, 96.5916, 187.274", \
            "9.48284, 12.5372, 15.4146, 18.2632, 23.2785, 29.7515, 38.3533, 52.6056, 69.6375, 97.9434, 188.379", \
            "11.9218, 15.2187, 18.0839, 20.8617, 25.7785, 32.2122, 40.8299, 55.1248, 72.1804, 100.525, 191.482", \
            "15.6023, 19.8075, 23.1858, 26.1959, 31.2252, 37.6575, 46.2209, 60.3821, 77.2838, 105.528, 197.073", \
            "18.2929, 23.2752, 27.3178, 30.8165, 36.3665, 43.1117, 51.8144, 65.9536, 82.7268, 110.797, 202.132", \
            "20.5412, 26.1122, 30.7258, 34.7278, 40.9392, 48.2066, 57.2737, 71.6292, 88.4192, 116.375, 207.193", \
            "23.9562, 30.3396, 35.7344, 40.4876, 47.835, 56.1891, 66.201, 81.3627, 98.507, 126.506, 216.399", \
            "27.757, 35.0124, 41.1632, 46.6621, 55.265, 65.0144, 76.4385, 93.0475, 111.043, 139.499, 228.748", \
            "32.7719, 41.1713, 48.2579, 54.6628, 64.8599, 76.5356, 90.1024, 109.199, 128.917, 158.664, 248.166", \
            "38.159, 47.8001, 55.9349, 63.3303, 75.2297, 88.9811, 104.956, 127.087, 149.17, 181.054, 272.305"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.59593, 10.3151, 12.9333, 15.509, 20.018, 25.8344, 33.5744, 46.4023, 61.7333, 87.2627, 169.397", \
            "8.74648, 11.4916, 14.0826, 16.6353, 21.1203, 26.921, 34.6609, 47.5286, 62.9192, 88.48, 170.344", \
            "10.7758, 13.8126, 16.4541, 18.9909, 23.4328, 29.2099, 36.9488, 49.8286, 65.2351, 90.8497, 173.193", \
            "13.548, 17.553, 20.8002, 23.6871, 28.4252, 34.335, 42.0696, 54.783, 69.9787, 95.4418, 178.256", \
            "15.3588, 20.1595, 24.0943, 27.5226, 32.8951, 39.2343, 47.1979, 59.9483, 75.0345, 100.329, 182.826", \
            "16.7473, 22.1404, 26.6307, 30.5661, 36.6408, 43.5717, 51.9842, 65.0586, 80.2488, 105.51, 187.459", \
            "18.6345, 24.8563, 30.097, 34.7589, 41.9627, 50.0214, 59.4789, 73.5593, 89.3131, 114.837, 195.963", \
            "20.4, 27.5439, 33.5515, 38.9395, 47.348, 56.7715, 67.6828, 83.4015, 100.267, 126.572, 207.391", \
            "22.2456, 30.6061, 37.6153, 43.9014, 53.8022, 65.0265, 78.0321, 96.3813, 115.275, 143.346, 225.187", \
            "23.8093, 33.3793, 41.4553, 48.6848, 60.1182, 73.2067, 88.4699, 109.873, 131.375, 162.089, 246.822"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "11.1555, 17.5447, 23.9884, 30.3824, 41.498, 55.7451, 74.7752, 106.677, 145.19, 209.498, 412.719", \
            "11.4795, 17.5182, 23.8434, 30.2045, 41.333, 55.6365, 74.7567, 106.798, 145.418, 209.746, 412.74", \
            "13.6842, 19.0557, 24.9503, 31.042, 41.8871, 55.9782, 74.9206, 106.76, 145.194, 209.331, 413.168", \
            "18.7813, 23.8855, 29.2122, 34.7317, 44.7237, 57.9846, 76.1485, 107.16, 144.994, 208.662, 414.018", \
            "23.2636, 28.9359, 34.2739, 39.553, 48.9769, 61.5397, 78.9328, 108.972, 145.981, 208.83, 414.342", \
            "27.2213, 33.6957, 39.3663, 44.6747, 53.8627, 65.9798, 82.7653, 111.889, 147.991, 209.754, 414.193", \
            "33.4467, 41.1901, 47.6539, 53.3475, 62.6742, 74.5221, 90.6654, 118.548, 153.216, 213.007, 414.13", \
            "40.7218, 49.6032, 57.0301, 63.447, 73.5268, 85.6985, 101.679, 128.691, 162.042, 219.721, 416.016", \
            "50.9553, 61.003, 69.6692, 77.2791, 89.0215, 102.476, 119.123, 145.917, 178.183, 233.637, 423.325", \
            "62.8434, 74.1114, 84.1643, 93.2006, 107.142, 122.596, 140.709, 168.203, 200.083, 253.995, 437.416"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "10.1979, 15.727, 21.2534, 26.747, 36.3301, 48.6418, 65.0822, 92.5876, 125.718, 180.978, 356.55", \
            "10.6316, 15.8369, 21.1932, 26.6057, 36.1469, 48.473, 64.9694, 92.5917, 125.832, 181.115, 356.243", \
            "12.8525, 17.6475, 22.6219, 27.7336, 36.9007, 48.9235, 65.1855, 92.6123, 125.744, 180.986, 356.995", \
            "17.5739, 22.4475, 27.1285, 31.8005, 40.1658, 51.3229, 66.7331, 93.2126, 125.643, 180.381, 357.752", \
            "21.7087, 27.0407, 31.859, 36.4516, 44.4671, 55.0879, 69.8226, 95.3576, 126.934, 180.791, 357.718", \
            "25.4959, 31.3187, 36.4385, 41.1611, 49.1662, 59.5635, 73.8745, 98.6634, 129.441, 182.276, 357.545", \
            "31.7275, 38.2805, 43.9799, 49.1053, 57.479, 67.9349, 81.956, 105.928, 135.615, 186.756, 358.035", \
            "39.2681, 46.5484, 52.895, 58.5825, 67.6904, 78.6571, 92.8463, 116.452, 145.276, 194.718, 360.917", \
            "50.1068, 58.3254, 65.5328, 72.0457, 82.4208, 94.5506, 109.569, 133.428, 161.674, 209.427, 369.412", \
            "62.898, 72.2307, 80.4881, 87.9988, 99.9467, 113.643, 129.977, 154.704, 182.893, 229.561, 384.276"\
          );
        }
      }
    }
  }
}
