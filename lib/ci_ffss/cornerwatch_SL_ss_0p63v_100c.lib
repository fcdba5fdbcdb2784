/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_SL_ss_0p63v_100c) {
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
    index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_9x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
    index_2 ("0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04");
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
      capacitance : 0.530156;
      rise_capacitance : 0.530156;
      fall_capacitance : 0.530151;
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
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "16.5774, 20.2055, 26.8468, 39.7449, 65.2838, 116.214, 218.629", \
            "17.6639, 21.2706, 27.8865, 40.7769, 66.3621, 117.358, 219.659", \
            "19.8446, 23.4044, 29.9712, 42.8526, 68.4393, 119.342, 221.401", \
            "23.2882, 26.8758, 33.4082, 46.233, 71.7844, 122.682, 224.796", \
            "27.8899, 31.6055, 38.1739, 50.9318, 76.4296, 127.37, 229.673", \
            "30.6761, 34.4857, 41.1198, 53.8787, 79.3642, 130.332, 232.688", \
            "33.3614, 37.2713, 44.0183, 56.8323, 82.3391, 133.347, 235.7", \
            "36.3888, 40.4336, 47.3869, 60.349, 85.9394, 137.02, 239.303", \
            "39.1584, 43.3554, 50.5697, 63.7598, 89.5015, 140.677, 242.834"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "17.9554, 21.2578, 26.9288, 37.4025, 57.727, 98.0151, 179.762", \
            "18.9772, 22.2829, 27.964, 38.4214, 58.7706, 99.0791, 180.467", \
            "21.2959, 24.5633, 30.2146, 40.6396, 61.0064, 101.313, 182.402", \
            "25.4877, 28.8072, 34.4978, 44.8957, 65.2294, 105.584, 186.714", \
            "31.8146, 35.2739, 41.1948, 51.7402, 72.0848, 112.441, 193.631", \
            "36.2416, 39.8056, 45.9303, 56.6677, 77.0891, 117.422, 198.514", \
            "41.1864, 44.8838, 51.2328, 62.2097, 82.7673, 123.116, 204.064", \
            "47.8341, 51.7435, 58.3727, 69.6578, 90.444, 130.916, 211.75", \
            "55.1035, 59.2832, 66.1944, 77.7806, 98.8535, 139.592, 220.48"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.5136, 19.3562, 33.503, 62.3832, 120.968, 238.889, 473.958", \
            "12.5159, 19.3096, 33.4551, 62.4022, 121.117, 239.159, 474.527", \
            "12.7516, 19.4608, 33.5353, 62.3751, 121.014, 238.881, 474.3", \
            "13.665, 20.2062, 34.0486, 62.6119, 121.013, 238.632, 474.316", \
            "15.7131, 21.9894, 35.3977, 63.5245, 121.44, 238.768, 474.847", \
            "17.4197, 23.5504, 36.6675, 64.4736, 121.995, 239.042, 475.133", \
            "19.4771, 25.4973, 38.3311, 65.7808, 122.869, 239.522, 475.359", \
            "22.4347, 28.3649, 40.8903, 67.8964, 124.455, 240.519, 475.715", \
            "25.9063, 31.7711, 44.042, 70.6345, 126.702, 242.125, 476.451"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.56, 16.5655, 26.7585, 47.6412, 90.2825, 176.733, 350.603", \
            "11.5216, 16.4959, 26.7061, 47.6216, 90.3787, 176.87, 350.346", \
            "11.7496, 16.6282, 26.804, 47.6071, 90.3196, 176.831, 350.207", \
            "12.8061, 17.5451, 27.5172, 47.9882, 90.3449, 176.628, 350.22", \
            "15.1497, 19.6452, 29.224, 49.2713, 91.0307, 176.908, 350.765", \
            "17.026, 21.3844, 30.7161, 50.482, 91.8303, 177.314, 351.028", \
            "19.2227, 23.5038, 32.6044, 52.0435, 92.9551, 177.904, 351.187", \
            "22.3121, 26.582, 35.432, 54.4445, 94.8323, 179.03, 351.501", \
            "25.8797, 30.1837, 38.8351, 57.4495, 97.3634, 180.829, 352.353"\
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
      capacitance : 0.613136;
      rise_capacitance : 0.613136;
      fall_capacitance : 0.612952;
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
        cell_rise (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "6.60199, 9.81643, 13.0773, 16.297, 21.0969, 29.0718, 38.6129, 54.4761, 73.5031, 105.244, 206.963", \
            "7.71764, 10.9211, 14.0987, 17.2698, 22.0524, 30.0641, 39.6686, 55.6041, 74.6618, 106.392, 208.03", \
            "9.64777, 13.1843, 16.404, 19.5199, 24.1908, 32.0714, 41.6058, 57.5132, 76.5807, 108.337, 210.036", \
            "12.4889, 16.9386, 20.6812, 24.0467, 28.8377, 36.6812, 46.1125, 61.8871, 80.847, 112.524, 214.372", \
            "16.5943, 22.2512, 27.094, 31.3738, 37.1881, 46.048, 56.0211, 71.9594, 90.6741, 121.722, 221.996", \
            "19.9343, 26.4578, 32.097, 37.1066, 43.8619, 53.9172, 64.8472, 81.6493, 100.743, 131.735, 230.578", \
            "22.8511, 30.1305, 36.3892, 41.9466, 49.4368, 60.5426, 72.473, 90.4123, 110.261, 141.708, 239.891", \
            "27.2356, 35.6558, 42.7946, 49.1124, 57.6336, 70.2963, 83.8485, 103.861, 125.324, 158.122, 256.434", \
            "31.928, 41.5775, 49.6625, 56.8102, 66.4676, 80.8532, 96.2348, 118.701, 142.239, 177.055, 276.782"\
          );
        }
        cell_fall (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "5.60751, 8.15552, 10.709, 13.237, 17.0288, 23.3715, 30.9888, 43.6479, 58.7854, 83.9685, 164.601", \
            "6.75268, 9.30977, 11.8032, 14.2933, 18.0561, 24.3871, 32.0102, 44.6737, 59.7991, 84.9592, 165.636", \
            "8.26705, 11.3274, 14.01, 16.5392, 20.2705, 26.5291, 34.1032, 46.7321, 61.8393, 86.9908, 167.769", \
            "9.93656, 14.1065, 17.5049, 20.4588, 24.5263, 30.9869, 38.6026, 51.1641, 66.1437, 91.168, 172.015", \
            "11.7847, 17.3392, 21.9362, 25.9192, 31.2333, 39.0938, 47.5854, 60.6238, 75.5749, 100.195, 179.559", \
            "12.8247, 19.3355, 24.794, 29.5372, 35.8461, 45.0827, 54.8119, 69.1521, 84.8853, 109.852, 188.075", \
            "13.3693, 20.6705, 26.8458, 32.1922, 39.2592, 49.6062, 60.5133, 76.3955, 93.3325, 119.246, 197.319", \
            "13.6315, 22.0129, 29.2037, 35.4162, 43.5544, 55.4735, 68.1756, 86.7041, 106.017, 134.246, 213.802", \
            "13.404, 22.7593, 30.882, 37.9554, 47.2473, 60.8908, 75.5579, 97.0914, 119.32, 150.805, 234.029"\
          );
        }
        rise_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "10.1375, 17.3064, 24.6606, 31.9842, 42.9325, 61.1772, 83.1235, 119.776, 163.76, 236.98, 470.232", \
            "11.09, 17.8257, 24.9455, 32.1546, 43.0253, 61.2248, 83.1551, 119.79, 163.739, 236.896, 470.402", \
            "13.7278, 19.879, 26.4598, 33.2813, 43.7738, 61.6187, 83.3181, 119.769, 163.64, 236.741, 470.05", \
            "19.2888, 25.4493, 31.5416, 37.7832, 47.4817, 64.3062, 85.1668, 120.803, 164.226, 237.079, 470.672", \
            "28.6073, 35.8807, 42.3476, 48.4827, 57.5738, 73.0115, 92.2271, 125.599, 167.066, 238.006, 470.63", \
            "36.9194, 45.1414, 52.337, 58.904, 68.199, 83.312, 101.717, 133.577, 173.424, 242.313, 471.457", \
            "45.0067, 53.905, 61.738, 68.8195, 78.6276, 94.0374, 112.271, 143.382, 182.163, 249.335, 474.048", \
            "58.7529, 68.4778, 77.1561, 85.068, 95.9694, 112.558, 131.313, 162.177, 199.936, 264.878, 482.161", \
            "75.5383, 86.1102, 95.6746, 104.516, 116.761, 135.071, 154.97, 186.322, 223.556, 286.679, 496.605"\
          );
        }
        fall_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "7.49856, 12.7037, 18.0641, 23.42, 31.4623, 44.8919, 61.0178, 87.899, 120.152, 173.884, 345.015", \
            "8.55084, 13.3407, 18.4518, 23.6655, 31.5811, 44.8873, 60.9361, 87.7771, 120.04, 173.798, 345.057", \
            "11.3529, 15.718, 20.3497, 25.175, 32.6603, 45.4914, 61.1843, 87.6942, 119.769, 173.422, 345.02", \
            "16.8823, 21.4628, 25.8155, 30.1778, 36.9547, 48.8189, 63.6696, 89.2193, 120.545, 173.519, 345.255", \
            "26.3232, 31.8772, 36.7765, 41.2849, 47.8308, 58.853, 72.5413, 96.251, 125.681, 176.244, 344.582", \
            "34.9591, 41.3778, 46.9923, 51.9909, 58.8824, 69.8872, 83.1551, 105.909, 134.136, 182.794, 346.484", \
            "43.2555, 50.4326, 56.6962, 62.1801, 69.5517, 80.9195, 94.2309, 116.669, 144.254, 191.559, 350.722", \
            "57.2246, 65.3999, 72.574, 78.8138, 87.1102, 99.5503, 113.543, 136.251, 163.395, 209.091, 361.561", \
            "74.4356, 83.4638, 91.5152, 98.5923, 108.069, 122.108, 137.348, 160.935, 188.003, 232.433, 378.796"\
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
      capacitance : 0.487003;
      rise_capacitance : 0.487003;
      fall_capacitance : 0.484754;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.512959;
      rise_capacitance : 0.512934;
      fall_capacitance : 0.512959;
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
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "7.62629, 10.0007, 14.8368, 19.6065, 24.3646, 32.6875, 43.3842, 57.6335, 81.3492, 109.859, 157.845", \
            "8.71459, 11.0209, 15.8279, 20.6071, 25.3795, 33.7307, 44.4586, 58.7343, 82.4595, 110.914, 158.683", \
            "10.8737, 13.354, 18.1485, 22.8685, 27.5938, 35.8929, 46.5799, 60.8207, 84.5408, 113.047, 160.854", \
            "14.3608, 17.5, 22.8565, 27.6921, 32.3857, 40.5381, 51.0436, 65.1354, 88.7961, 117.358, 165.19", \
            "19.8184, 23.7453, 30.4424, 36.2172, 41.5072, 50.1715, 60.8303, 74.8068, 98.1143, 126.229, 173.157", \
            "24.6292, 29.0476, 36.6578, 43.3327, 49.3971, 59.0567, 70.4628, 84.8721, 108.216, 135.918, 181.783", \
            "29.0722, 33.9342, 42.2293, 49.5868, 56.2952, 66.9155, 79.2194, 94.3515, 118.164, 145.824, 191.09", \
            "36.176, 41.8216, 51.1178, 59.3566, 66.9086, 78.9153, 92.7467, 109.401, 134.676, 163.02, 208.311", \
            "44.3574, 51.0217, 61.5059, 70.6719, 79.0922, 92.5788, 108.181, 126.809, 154.374, 184.305, 230.804"\
          );
        }
        cell_fall (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "6.38285, 8.53328, 12.8222, 17.0635, 21.2988, 28.7016, 38.209, 50.8674, 71.9221, 97.2255, 139.815", \
            "6.84989, 9.09162, 13.3671, 17.56, 21.7764, 29.1987, 38.7567, 51.4664, 72.5468, 97.7958, 140.17", \
            "7.50832, 9.97186, 14.4433, 18.6737, 22.8709, 30.2375, 39.7415, 52.4173, 73.5025, 98.7832, 141.11", \
            "8.08464, 11.039, 16.1916, 20.7811, 25.1274, 32.5419, 42.0085, 54.6487, 75.7523, 101.083, 143.362", \
            "7.98126, 11.758, 18.1526, 23.6158, 28.5837, 36.6595, 46.5036, 59.2603, 80.2117, 105.193, 146.698", \
            "7.17038, 11.5311, 18.9582, 25.2413, 30.8803, 39.8514, 50.4523, 63.7668, 85.0204, 109.884, 150.762", \
            "5.88002, 10.7216, 19.0516, 26.0605, 32.3102, 42.1663, 53.6447, 67.775, 89.7697, 114.941, 155.727", \
            "2.96996, 8.54445, 18.2084, 26.2617, 33.3993, 44.6117, 57.5798, 73.295, 97.0737, 123.429, 165.021", \
            "-1.02819, 5.34145, 16.3079, 25.3469, 33.3377, 45.9007, 60.4375, 77.9662, 104.083, 132.354, 175.844"\
          );
        }
        rise_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "11.7318, 17.1142, 28.092, 39.0469, 49.986, 69.1217, 93.7235, 126.53, 181.246, 247.023, 356.907", \
            "12.4328, 17.6431, 28.3297, 39.125, 49.9761, 69.0602, 93.6937, 126.583, 181.359, 247.011, 356.391", \
            "14.9655, 19.674, 29.6264, 39.9871, 50.5479, 69.307, 93.7268, 126.535, 181.366, 247.102, 356.536", \
            "20.7276, 25.1189, 34.1473, 43.8089, 53.8135, 71.7915, 95.4335, 127.487, 181.575, 246.969, 356.683", \
            "31.0384, 36.0814, 45.1996, 54.2967, 63.5392, 80.1303, 102.164, 132.468, 184.499, 248.482, 357.311", \
            "40.5133, 46.2402, 56.206, 65.4649, 74.4872, 90.3335, 111.278, 140.245, 190.447, 252.738, 359.4", \
            "49.7124, 56.0649, 66.8583, 76.5571, 85.7253, 101.404, 121.792, 149.853, 198.54, 259.188, 363.429", \
            "65.3128, 72.6178, 84.5244, 95.1392, 104.959, 121.133, 141.367, 168.575, 215.377, 273.735, 374.313", \
            "84.378, 92.6092, 105.574, 117.3, 128.098, 145.373, 166.077, 193.009, 238.539, 295.042, 392.28"\
          );
        }
        fall_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "8.95156, 13.6435, 23.093, 32.5718, 42.052, 58.6502, 80.0103, 108.493, 155.909, 212.83, 308.214", \
            "9.62128, 14.12, 23.3452, 32.7148, 42.13, 58.6721, 80.0164, 108.501, 155.872, 212.628, 307.589", \
            "11.8158, 15.9382, 24.5929, 33.5971, 42.7649, 59.0166, 80.136, 108.484, 155.847, 212.695, 307.776", \
            "16.7371, 20.7137, 28.698, 37.0279, 45.6626, 61.2295, 81.7212, 109.483, 156.277, 212.837, 307.986", \
            "26.3447, 30.4581, 38.4013, 46.3525, 54.4345, 68.9328, 88.1309, 114.434, 159.455, 214.736, 308.894", \
            "35.5355, 39.853, 48.083, 56.0988, 64.0401, 78.0286, 96.4374, 121.721, 165.243, 219.047, 311.264", \
            "44.3688, 49.0107, 57.5912, 65.7723, 73.745, 87.5776, 105.59, 130.204, 172.502, 224.887, 315.019", \
            "59.2977, 64.5492, 73.7898, 82.3757, 90.5879, 104.554, 122.362, 146.293, 187.042, 237.485, 324.583", \
            "78.1125, 83.8933, 93.8841, 103.028, 111.652, 126.036, 143.919, 167.449, 207.035, 255.918, 340.387"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "6.8873, 9.43987, 14.3389, 19.1739, 23.9878, 31.181, 43.1042, 57.3414, 81.0217, 109.488, 157.149", \
            "8.01884, 10.5434, 15.3485, 20.1529, 24.9627, 32.1591, 44.0861, 58.3348, 82.0792, 110.688, 158.7", \
            "10.0087, 12.7031, 17.5171, 22.2911, 27.0846, 34.2804, 46.2332, 60.5049, 84.2372, 112.792, 160.706", \
            "12.8833, 16.2842, 21.8916, 26.9159, 31.7349, 38.845, 50.6226, 64.7537, 88.3883, 116.911, 164.695", \
            "15.1412, 19.1416, 25.6696, 31.2109, 36.3114, 43.6064, 55.404, 69.425, 92.9058, 121.33, 168.873", \
            "17.1302, 21.5813, 28.8781, 34.9941, 40.514, 48.2151, 60.311, 74.3938, 97.7826, 126.044, 173.187", \
            "20.6758, 25.7994, 34.2599, 41.4006, 47.7942, 56.503, 69.6139, 84.2293, 107.791, 135.822, 182.137", \
            "23.851, 29.5329, 38.8852, 46.831, 53.9585, 63.6013, 77.8472, 93.3009, 117.505, 145.656, 191.507", \
            "28.7689, 35.3504, 45.9923, 55.0282, 63.151, 74.1251, 90.2256, 107.385, 133.363, 162.455, 208.47", \
            "34.2134, 41.8853, 54.005, 64.2099, 73.3764, 85.7757, 104.004, 123.317, 151.869, 182.762, 230.044"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "6.26912, 8.4535, 12.7508, 17.0124, 21.2666, 27.6392, 38.2199, 50.8648, 71.903, 97.1757, 139.461", \
            "7.21598, 9.46093, 13.7026, 17.9115, 22.1387, 28.4956, 39.0782, 51.7444, 72.841, 98.2153, 140.759", \
            "8.52405, 11.1482, 15.6199, 19.8624, 24.0845, 30.4191, 40.9692, 53.6115, 74.6837, 100.052, 142.643", \
            "9.90708, 13.3396, 18.8989, 23.6809, 28.1443, 34.575, 45.0289, 57.4912, 78.37, 103.651, 146.105", \
            "10.7425, 14.7661, 21.3052, 26.7689, 31.692, 38.5287, 49.2357, 61.7288, 82.5215, 107.655, 149.695", \
            "11.3101, 15.7893, 23.0959, 29.198, 34.6361, 42.0314, 53.2608, 66.0176, 86.8987, 111.906, 153.448", \
            "11.9176, 17.0945, 25.5862, 32.7591, 39.1486, 47.714, 60.2934, 73.9803, 95.4983, 120.541, 161.403", \
            "12.0457, 17.7706, 27.2304, 35.2621, 42.4331, 52.0323, 65.9822, 80.816, 103.408, 128.949, 169.791", \
            "11.6318, 18.1326, 29.0209, 38.251, 46.4976, 57.5674, 73.6532, 90.5453, 115.509, 142.694, 184.74", \
            "10.6902, 17.9903, 30.337, 40.7649, 50.0837, 62.6493, 81.0333, 100.346, 128.487, 158.329, 203.015"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "9.64778, 15.0549, 26.0994, 37.0346, 47.9164, 64.241, 91.5501, 124.453, 179.378, 245.141, 353.847", \
            "10.3735, 15.5173, 26.1443, 36.9128, 47.7609, 64.1177, 91.5056, 124.471, 179.48, 245.411, 354.733", \
            "12.9053, 17.5888, 27.4397, 37.7741, 48.3842, 64.5485, 91.7954, 124.688, 179.585, 245.34, 354.536", \
            "18.6347, 23.2337, 32.2164, 41.6792, 51.5791, 66.9093, 93.17, 125.28, 179.387, 244.684, 353.932", \
            "23.6459, 28.6552, 37.6742, 46.718, 56.096, 70.654, 95.8158, 126.941, 180.046, 244.837, 354.135", \
            "28.2465, 33.7263, 43.2446, 52.2494, 61.3447, 75.3332, 99.5438, 129.731, 181.778, 245.9, 354.832", \
            "37.1301, 43.394, 54.1108, 63.5537, 72.5877, 86.0379, 108.983, 137.675, 187.713, 250.166, 357.376", \
            "45.8456, 52.6987, 64.3393, 74.4158, 83.7932, 97.3398, 119.81, 147.541, 195.897, 256.627, 361.605", \
            "60.5568, 68.2087, 80.9884, 92.1582, 102.491, 116.959, 139.716, 166.673, 212.966, 271.199, 372.479", \
            "78.4593, 86.952, 100.968, 113.394, 124.953, 140.841, 164.665, 191.56, 236.537, 292.676, 390.244"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "8.92558, 13.6191, 23.1473, 32.618, 42.0727, 56.255, 79.9206, 108.383, 155.914, 212.897, 307.274", \
            "9.90345, 14.2327, 23.3584, 32.6343, 42.0142, 56.1825, 79.9064, 108.444, 156.054, 213.132, 307.908", \
            "12.7929, 16.6105, 25.0043, 33.7816, 42.8184, 56.6642, 80.1354, 108.566, 156.097, 213.109, 308.009", \
            "18.2995, 22.3845, 30.4173, 38.4507, 46.742, 59.6492, 81.962, 109.448, 156.054, 212.586, 307.55", \
            "23.1482, 27.7814, 36.1553, 43.9892, 51.9064, 64.1844, 85.4922, 111.965, 157.389, 213.134, 307.588", \
            "27.7661, 32.8266, 41.6245, 49.5694, 57.4113, 69.3939, 90.0416, 115.714, 160.037, 214.871, 308.364", \
            "36.7377, 42.3703, 51.8974, 60.3605, 68.4505, 80.4059, 100.455, 125.093, 167.675, 220.74, 311.852", \
            "45.4667, 51.5214, 61.6692, 70.6737, 79.1648, 91.4287, 111.436, 135.566, 176.979, 228.605, 317.451", \
            "60.2443, 66.9221, 78.1309, 87.9511, 97.1537, 110.195, 130.737, 154.692, 195.001, 244.903, 330.63", \
            "78.6748, 86.0402, 98.6103, 109.372, 119.405, 133.458, 154.988, 179.274, 219.1, 267.731, 350.715"\
          );
        }
      }
    }
  }
}
