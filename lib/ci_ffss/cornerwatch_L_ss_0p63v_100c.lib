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
            "19.9378, 24.2593, 32.2773, 47.7542, 78.142, 138.383, 259.884", \
            "21.1889, 25.4649, 33.4247, 48.8503, 79.249, 139.566, 260.981", \
            "23.9103, 28.1222, 36.0236, 51.4379, 81.8526, 142.193, 263.572", \
            "28.712, 32.9645, 40.8792, 56.28, 86.6648, 147.087, 268.685", \
            "32.5575, 36.8833, 44.8433, 60.2378, 90.5875, 151.058, 272.764", \
            "35.7415, 40.1424, 48.1538, 63.553, 93.8784, 154.374, 276.099", \
            "40.3086, 44.8507, 52.9621, 68.3823, 98.6784, 159.182, 280.831", \
            "45.0383, 49.7745, 58.0197, 73.4739, 103.748, 164.235, 285.713", \
            "50.9318, 55.9546, 64.3935, 79.9096, 110.189, 170.664, 291.892", \
            "56.977, 62.2934, 70.9458, 86.5695, 116.934, 177.461, 298.486"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "22.0306, 25.9766, 32.7077, 45.1355, 69.0737, 116.078, 211.325", \
            "23.2, 27.1182, 33.8072, 46.1899, 70.1152, 117.16, 212.455", \
            "25.8581, 29.7168, 36.3738, 48.7646, 72.6745, 119.654, 214.885", \
            "31.025, 34.9403, 41.6414, 54.005, 77.8425, 124.857, 220.276", \
            "35.3535, 39.3708, 46.1786, 58.5703, 82.4086, 129.553, 225.147", \
            "38.9855, 43.1033, 50.0341, 62.4882, 86.3576, 133.617, 229.275", \
            "44.2499, 48.5362, 55.6832, 68.2737, 92.2037, 139.572, 235.138", \
            "49.8035, 54.2987, 61.7022, 74.4669, 98.4563, 145.85, 241.134", \
            "56.9551, 61.74, 69.4723, 82.4762, 106.558, 153.945, 248.792", \
            "64.6404, 69.71, 77.756, 91.036, 115.317, 162.794, 257.305"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.2462, 22.2391, 38.8385, 72.5774, 140.816, 277.976, 551.837", \
            "14.2123, 22.2442, 38.8528, 72.6398, 141.015, 278.179, 551.547", \
            "14.2825, 22.3346, 38.8885, 72.5687, 140.944, 278.155, 551.685", \
            "14.8923, 22.8146, 39.1516, 72.6465, 140.88, 277.971, 551.977", \
            "15.722, 23.4895, 39.5786, 72.8819, 140.915, 277.767, 551.883", \
            "16.583, 24.2203, 40.0709, 73.1698, 141.004, 277.643, 551.72", \
            "18.0377, 25.5061, 40.992, 73.7297, 141.241, 277.604, 551.514", \
            "19.7681, 27.0911, 42.2102, 74.5193, 141.649, 277.762, 551.43", \
            "22.1955, 29.3658, 44.0884, 75.8542, 142.464, 278.256, 551.591", \
            "24.9766, 31.9914, 46.3949, 77.6638, 143.739, 279.159, 552.138"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.8538, 18.6952, 30.4931, 54.4348, 103.252, 202.114, 400.139", \
            "12.8354, 18.7622, 30.5515, 54.461, 103.322, 202.106, 399.377", \
            "12.7895, 18.7523, 30.5429, 54.4301, 103.292, 202.169, 399.617", \
            "13.393, 19.1635, 30.7352, 54.4783, 103.21, 202.009, 399.849", \
            "14.4067, 20.0202, 31.3535, 54.8782, 103.341, 201.897, 399.865", \
            "15.4531, 20.982, 32.1253, 55.4272, 103.614, 201.941, 399.949", \
            "17.1343, 22.6034, 33.4943, 56.4356, 104.199, 202.199, 400.157", \
            "19.0041, 24.4527, 35.1157, 57.6665, 104.973, 202.606, 400.333", \
            "21.4802, 26.908, 37.3488, 59.4535, 106.191, 203.257, 400.427", \
            "24.2146, 29.5857, 39.8717, 61.6236, 107.836, 204.215, 400.563"\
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
            "7.87088, 9.55639, 11.7394, 15.5972, 19.4407, 26.1473, 34.717, 46.0649, 64.8893, 87.4487, 125.07, 246.029", \
            "9.19105, 10.8738, 13.0267, 16.8296, 20.6341, 27.3021, 35.8623, 47.2434, 66.1752, 88.8761, 126.661, 247.391", \
            "11.6262, 13.4503, 15.675, 19.4963, 23.2754, 29.8764, 38.3625, 49.6905, 68.6157, 91.3728, 129.28, 249.977", \
            "15.3097, 17.6927, 20.4509, 24.8343, 28.8622, 35.5558, 43.929, 55.0156, 73.5975, 96.1355, 134.026, 255.504", \
            "17.9642, 20.8647, 24.2138, 29.3993, 33.9463, 41.1186, 49.6949, 60.7519, 79.0903, 101.368, 139.052, 260.7", \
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
            "6.63734, 7.94283, 9.64173, 12.6527, 15.6526, 20.8835, 27.5755, 36.4537, 51.1826, 68.8069, 98.1734, 192.923", \
            "8.00635, 9.33459, 11.0072, 13.9545, 16.9107, 22.1111, 28.8084, 37.7166, 52.5129, 70.2372, 99.7459, 194.411", \
            "10.345, 11.875, 13.6671, 16.6709, 19.6197, 24.7943, 31.475, 40.3785, 55.1938, 72.9643, 102.556, 197.033", \
            "13.5377, 15.6753, 18.0765, 21.7955, 25.1279, 30.5343, 37.1635, 45.8473, 60.3525, 77.9581, 107.6, 202.658", \
            "15.7167, 18.3517, 21.3278, 25.8831, 29.8062, 35.8107, 42.7496, 51.5001, 65.8824, 83.3316, 112.835, 207.702", \
            "17.4393, 20.4579, 23.8839, 29.1629, 33.6802, 40.4353, 47.949, 57.0655, 71.6233, 89.0562, 118.412, 212.672", \
            "20.2053, 23.8283, 27.9172, 34.3016, 39.8341, 48.0893, 57.0162, 67.3179, 82.8434, 100.675, 130.019, 223.132", \
            "22.4046, 26.5416, 31.1501, 38.3687, 44.7024, 54.251, 64.5593, 76.2221, 93.1236, 111.757, 141.517, 234.213", \
            "25.3369, 30.2541, 35.642, 44.0497, 51.5044, 62.9075, 75.331, 89.2834, 108.814, 129.274, 160.453, 254.052", \
            "28.0126, 33.7568, 40.0164, 49.7387, 58.3929, 71.7553, 86.4554, 102.988, 125.731, 148.72, 182.323, 278.84"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.035, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "11.6793, 15.3535, 20.1829, 28.7568, 37.2863, 52.1885, 71.3792, 97.0135, 139.712, 190.801, 275.74, 547.575", \
            "12.3077, 15.7888, 20.4417, 28.8351, 37.2727, 52.098, 71.2477, 96.8638, 139.576, 190.727, 275.784, 547.506", \
            "14.4705, 17.6017, 21.8616, 29.7561, 37.8617, 52.3002, 71.1407, 96.5429, 139.179, 190.429, 275.727, 547.599", \
            "19.6305, 22.6584, 26.5953, 33.7901, 41.233, 54.7212, 72.6935, 97.3608, 139.353, 190.244, 275.23, 546.683", \
            "24.4701, 27.7833, 31.7973, 38.7495, 45.8058, 58.6139, 75.8474, 99.7537, 140.86, 191.092, 275.535, 546.752", \
            "28.7135, 32.4366, 36.7453, 43.8143, 50.7557, 63.1927, 79.8846, 103.108, 143.257, 192.645, 276.256, 546.887", \
            "35.8653, 40.3973, 45.5233, 53.4343, 60.7056, 73.1039, 89.2583, 111.501, 149.946, 197.554, 279.026, 546.884", \
            "42.0125, 47.1784, 53.1059, 62.1483, 70.1369, 83.1055, 99.3078, 121.089, 158.33, 204.419, 283.732, 547.63", \
            "51.7522, 57.7193, 64.802, 75.7983, 85.2841, 99.8539, 116.899, 138.714, 174.919, 219.245, 295.62, 552.706", \
            "63.4776, 70.3082, 78.6116, 91.7717, 103.071, 119.86, 138.461, 161.07, 197.158, 240.489, 314.715, 565.397"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.035, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "8.3976, 11.0489, 14.511, 20.6564, 26.7915, 37.5272, 51.3245, 69.7101, 100.317, 136.978, 198.015, 393.876", \
            "9.00249, 11.4884, 14.7898, 20.7642, 26.8119, 37.4723, 51.2304, 69.6178, 100.307, 137.107, 198.304, 393.855", \
            "11.2858, 13.4766, 16.4208, 21.9162, 27.6416, 37.9329, 51.4046, 69.5983, 100.212, 137.085, 198.456, 393.934", \
            "16.1671, 18.3713, 21.1734, 26.1783, 31.3372, 40.7562, 53.3912, 70.7973, 100.561, 136.846, 197.765, 393.39", \
            "20.5537, 23.0462, 26.0629, 31.1116, 36.0904, 45.0285, 57.02, 73.6565, 102.385, 137.79, 197.898, 393.226", \
            "24.4984, 27.3134, 30.6431, 35.9853, 41.0293, 49.8113, 61.4129, 77.4556, 105.244, 139.741, 198.886, 393.401", \
            "31.549, 34.9233, 38.8828, 45.0426, 50.5493, 59.5851, 70.9892, 86.3839, 112.789, 145.679, 202.767, 394.24", \
            "37.9588, 41.7626, 46.2573, 53.262, 59.3961, 69.0868, 80.806, 96.0993, 121.721, 153.383, 208.553, 396.122", \
            "48.3941, 52.8026, 58.077, 66.4513, 73.755, 84.9507, 97.7925, 113.607, 138.777, 169.068, 221.644, 402.818", \
            "60.9986, 66.1724, 72.3859, 82.3905, 91.1519, 104.371, 118.913, 135.839, 161.243, 190.724, 241.292, 416.525"\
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
            "9.01174, 11.9534, 14.8365, 17.6779, 23.3338, 29.0008, 37.5196, 51.7141, 68.7254, 97.0399, 187.647", \
            "10.2196, 13.1913, 16.0466, 18.878, 24.552, 30.245, 38.7836, 52.9685, 69.9342, 98.155, 188.583", \
            "12.7376, 15.8532, 18.6869, 21.4873, 27.1419, 32.8392, 41.3801, 55.5443, 72.4734, 100.672, 191.483", \
            "16.9569, 20.7774, 24.0275, 27.0616, 32.9088, 38.6406, 47.1389, 61.1882, 78.0083, 106.116, 196.914", \
            "20.2543, 24.7496, 28.5485, 31.9819, 38.3062, 44.2787, 52.9431, 67.0676, 83.8628, 111.838, 201.932", \
            "23.0472, 28.0906, 32.3723, 36.2012, 43.0908, 49.4282, 58.432, 72.8398, 89.7468, 117.656, 206.887", \
            "27.816, 33.7312, 38.7828, 43.2889, 51.2901, 58.4809, 68.4208, 83.7858, 101.242, 129.319, 217.228", \
            "31.9242, 38.5407, 44.2001, 49.2621, 58.2696, 66.3312, 77.3278, 93.8987, 112.17, 140.769, 228.197", \
            "38.1526, 45.7711, 52.3066, 58.1862, 68.7482, 78.238, 91.0646, 109.869, 129.817, 159.835, 247.947", \
            "45.101, 53.8028, 61.313, 68.1118, 80.4255, 91.5335, 106.467, 127.948, 150.072, 182.243, 272.665"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.87136, 10.5107, 13.1038, 15.6654, 20.7768, 25.9092, 33.63, 46.4812, 61.8516, 87.3994, 169.327", \
            "8.7315, 11.3766, 13.9417, 16.493, 21.6177, 26.7699, 34.5044, 47.3473, 62.6848, 88.1696, 170.029", \
            "10.2437, 13.0758, 15.6939, 18.2557, 23.3619, 28.4937, 36.2102, 49.0257, 64.3285, 89.7929, 171.991", \
            "12.2063, 15.6428, 18.6658, 21.4998, 26.8932, 32.134, 39.888, 52.6784, 67.942, 93.3912, 175.702", \
            "13.449, 17.451, 20.9013, 24.0838, 29.97, 35.5063, 43.5009, 56.4594, 71.7789, 97.1915, 178.987", \
            "14.3283, 18.8488, 22.6866, 26.1984, 32.5957, 38.4853, 46.8204, 60.078, 75.5415, 100.953, 182.083", \
            "15.4397, 20.8985, 25.4292, 29.5315, 36.8976, 43.5252, 52.6554, 66.7217, 82.6766, 108.314, 188.552", \
            "16.011, 22.2724, 27.4208, 32.051, 40.3112, 47.6642, 57.6368, 72.6546, 89.2915, 115.463, 195.673", \
            "16.32, 23.6885, 29.7638, 35.2005, 44.8531, 53.3799, 64.7876, 81.5576, 99.6072, 127.187, 208.835", \
            "16.1644, 24.5681, 31.5792, 37.8504, 48.974, 58.7804, 71.8211, 90.7171, 110.633, 140.327, 225.107"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "13.189, 19.5293, 25.9219, 32.3174, 45.089, 57.8207, 76.8755, 108.645, 146.881, 210.813, 414.911", \
            "13.497, 19.6727, 25.9782, 32.3246, 45.0527, 57.7786, 76.8609, 108.71, 147.031, 211.003, 414.504", \
            "15.5898, 21.2047, 27.1006, 33.1627, 45.5394, 58.072, 77.0184, 108.838, 147.226, 211.26, 414.44", \
            "20.647, 25.8605, 31.2297, 36.7735, 48.2753, 60.1374, 78.3518, 109.422, 147.367, 211.219, 415.593", \
            "25.3426, 30.9854, 36.3213, 41.6212, 52.4852, 63.7281, 81.1426, 111.187, 148.28, 211.351, 415.908", \
            "29.5157, 35.8438, 41.4401, 46.7427, 57.3173, 68.1619, 84.9725, 114.108, 150.288, 212.246, 415.559", \
            "36.8356, 44.4049, 50.8196, 56.561, 67.3554, 78.0055, 94.2307, 122.135, 156.786, 216.482, 415.552", \
            "43.3854, 51.864, 59.15, 65.5756, 77.1653, 88.1083, 104.292, 131.564, 165.143, 223.008, 417.743", \
            "53.8807, 63.5496, 72.2133, 79.8945, 93.2409, 105.115, 121.783, 148.721, 181.211, 236.942, 425.638", \
            "66.3804, 77.3535, 87.4799, 96.5261, 111.922, 125.03, 142.584, 169.732, 201.675, 255.961, 439.25"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "10.2052, 15.6951, 21.18, 26.6717, 37.6618, 48.6356, 65.0746, 92.4894, 125.464, 180.543, 356.585", \
            "10.4073, 15.8601, 21.2884, 26.7545, 37.7331, 48.704, 65.1366, 92.5527, 125.551, 180.65, 356.234", \
            "11.7473, 16.94, 22.1086, 27.3847, 38.1448, 48.9963, 65.3194, 92.6583, 125.651, 180.774, 356.315", \
            "15.4275, 20.3849, 25.2003, 30.1044, 40.2479, 50.647, 66.4793, 93.2907, 125.93, 180.814, 356.81", \
            "19.2858, 24.3103, 29.0614, 33.8089, 43.535, 53.5166, 68.8034, 94.8978, 126.911, 181.153, 356.868", \
            "23.0052, 28.2144, 33.0525, 37.7983, 47.3475, 57.0633, 71.9344, 97.3896, 128.742, 182.144, 356.771", \
            "29.9636, 35.6535, 40.8322, 45.7763, 55.3886, 64.9274, 79.3599, 103.932, 134.18, 185.927, 357.547", \
            "36.4447, 42.6228, 48.1906, 53.4266, 63.3538, 72.9743, 87.2974, 111.377, 140.826, 191.216, 359.879", \
            "47.089, 54.0229, 60.2268, 65.9927, 76.6278, 86.6094, 101.068, 124.767, 153.317, 202.013, 366.385", \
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
            "8.20003, 11.2556, 14.1915, 17.0799, 22.1203, 28.5891, 37.1637, 51.3515, 68.3161, 96.5916, 187.274", \
            "9.48285, 12.5372, 15.4146, 18.2632, 23.2785, 29.7515, 38.3533, 52.6056, 69.6375, 97.9433, 188.379", \
            "11.9218, 15.2188, 18.084, 20.8617, 25.7785, 32.2123, 40.8299, 55.1248, 72.1803, 100.525, 191.482", \
            "15.6023, 19.8076, 23.1859, 26.1959, 31.2252, 37.6575, 46.2209, 60.382, 77.2835, 105.528, 197.073", \
            "18.2929, 23.2752, 27.3178, 30.8165, 36.3665, 43.1116, 51.8144, 65.9535, 82.7266, 110.796, 202.132", \
            "20.5412, 26.1122, 30.7258, 34.7278, 40.939, 48.2065, 57.2736, 71.6292, 88.4191, 116.375, 207.193", \
            "23.9562, 30.3396, 35.7344, 40.4876, 47.8349, 56.189, 66.2009, 81.3627, 98.5071, 126.506, 216.399", \
            "27.757, 35.0124, 41.1632, 46.6621, 55.2649, 65.0143, 76.4385, 93.0476, 111.043, 139.499, 228.748", \
            "32.7719, 41.1713, 48.2579, 54.6628, 64.8599, 76.5356, 90.1024, 109.199, 128.917, 158.665, 248.166", \
            "38.159, 47.8001, 55.9349, 63.3304, 75.2298, 88.9813, 104.957, 127.087, 149.17, 181.054, 272.305"\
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
            "23.8093, 33.3793, 41.4553, 48.6847, 60.1182, 73.2067, 88.4699, 109.873, 131.375, 162.089, 246.822"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "11.1555, 17.5447, 23.9884, 30.3824, 41.498, 55.7451, 74.7752, 106.677, 145.19, 209.498, 412.719", \
            "11.4795, 17.5182, 23.8434, 30.2045, 41.3329, 55.6364, 74.7566, 106.798, 145.418, 209.746, 412.741", \
            "13.6842, 19.0559, 24.9504, 31.0421, 41.8871, 55.9782, 74.9206, 106.76, 145.194, 209.331, 413.168", \
            "18.7813, 23.8858, 29.2124, 34.7318, 44.7238, 57.9846, 76.1485, 107.16, 144.994, 208.662, 414.018", \
            "23.2636, 28.9361, 34.274, 39.553, 48.9768, 61.5396, 78.9327, 108.972, 145.981, 208.83, 414.342", \
            "27.2213, 33.6957, 39.3663, 44.6747, 53.8626, 65.9797, 82.7652, 111.889, 147.991, 209.754, 414.193", \
            "33.4467, 41.1901, 47.6539, 53.3474, 62.6741, 74.5219, 90.6653, 118.548, 153.216, 213.008, 414.13", \
            "40.7218, 49.6032, 57.0301, 63.447, 73.5268, 85.6984, 101.679, 128.691, 162.043, 219.722, 416.017", \
            "50.9553, 61.003, 69.6692, 77.2791, 89.0216, 102.476, 119.123, 145.917, 178.184, 233.638, 423.326", \
            "62.8435, 74.1114, 84.1642, 93.2006, 107.142, 122.596, 140.709, 168.204, 200.083, 253.994, 437.416"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "10.1979, 15.727, 21.2534, 26.747, 36.3301, 48.6418, 65.0822, 92.5876, 125.718, 180.978, 356.55", \
            "10.6316, 15.8369, 21.1932, 26.6057, 36.1469, 48.473, 64.9694, 92.5917, 125.832, 181.115, 356.243", \
            "12.8525, 17.6475, 22.622, 27.7336, 36.9007, 48.9235, 65.1855, 92.6123, 125.743, 180.986, 356.995", \
            "17.5739, 22.4475, 27.1285, 31.8005, 40.1658, 51.3229, 66.7331, 93.2126, 125.643, 180.381, 357.752", \
            "21.7086, 27.0407, 31.859, 36.4516, 44.4671, 55.0879, 69.8226, 95.3576, 126.934, 180.791, 357.718", \
            "25.4959, 31.3187, 36.4385, 41.1611, 49.1662, 59.5635, 73.8745, 98.6634, 129.441, 182.276, 357.545", \
            "31.7275, 38.2805, 43.9799, 49.1053, 57.479, 67.935, 81.956, 105.928, 135.615, 186.756, 358.035", \
            "39.2681, 46.5484, 52.895, 58.5825, 67.6904, 78.6571, 92.8463, 116.452, 145.276, 194.718, 360.917", \
            "50.1068, 58.3254, 65.5328, 72.0457, 82.4208, 94.5506, 109.569, 133.428, 161.674, 209.427, 369.412", \
            "62.898, 72.2307, 80.4881, 87.9988, 99.9467, 113.643, 129.977, 154.704, 182.893, 229.561, 384.276"\
          );
        }
      }
    }
  }
}
