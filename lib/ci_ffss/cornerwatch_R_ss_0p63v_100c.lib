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
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_10x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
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
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "25.8171, 31.2971, 41.4048, 60.9442, 99.3328, 175.753, 330.474", \
            "27.2936, 32.7872, 42.8951, 62.451, 100.959, 177.626, 332.741", \
            "30.5026, 35.9672, 46.1174, 65.6976, 104.177, 180.728, 335.612", \
            "37.0321, 42.4995, 52.6293, 72.2209, 110.745, 187.319, 341.97", \
            "48.2663, 53.9473, 64.0415, 83.5891, 122.183, 198.841, 353.125", \
            "57.362, 63.2838, 73.4338, 92.9669, 131.569, 208.219, 362.163", \
            "65.0907, 71.2105, 81.4607, 101.022, 139.632, 216.273, 369.984", \
            "78.1151, 84.5125, 94.9749, 114.651, 153.323, 230.029, 383.526", \
            "89.2035, 95.7683, 106.394, 126.192, 164.983, 241.86, 395.361"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "29.2817, 34.2133, 42.6765, 58.3583, 88.613, 148.493, 270.33", \
            "30.6699, 35.6399, 44.149, 59.8675, 90.2115, 150.295, 272.404", \
            "33.6672, 38.593, 47.1452, 62.9053, 93.2655, 153.345, 275.288", \
            "39.9127, 44.8645, 53.4167, 69.2064, 99.6163, 159.703, 281.409", \
            "51.0121, 56.3573, 64.9642, 80.7594, 111.248, 171.37, 292.72", \
            "59.8046, 65.5395, 74.312, 90.1643, 120.69, 180.83, 301.934", \
            "66.9797, 72.9983, 81.9848, 97.951, 128.515, 188.674, 309.623", \
            "78.5446, 84.8948, 94.2834, 110.536, 141.226, 201.468, 322.261", \
            "88.0776, 94.5843, 104.265, 120.79, 151.668, 212.082, 332.854"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "17.3525, 27.4611, 48.0836, 89.7933, 173.981, 342.788, 681.318", \
            "17.459, 27.4407, 47.9667, 89.7408, 173.941, 342.524, 681.311", \
            "17.4261, 27.3985, 47.9551, 89.7818, 173.938, 342.279, 680.924", \
            "17.5088, 27.4847, 48.0273, 89.8506, 174.187, 342.704, 680.996", \
            "18.6954, 28.4157, 48.5446, 90.0714, 174.583, 343.303, 681.003", \
            "20.318, 29.6982, 49.3365, 90.4502, 174.812, 343.407, 680.728", \
            "21.9728, 31.0367, 50.2439, 90.95, 175.026, 343.392, 680.501", \
            "25.0799, 33.6218, 52.163, 92.175, 175.603, 343.482, 680.407", \
            "27.8676, 36.0063, 54.0719, 93.5547, 176.4, 343.859, 680.727"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "15.7516, 23.0985, 37.8489, 67.5425, 127.683, 249.216, 493.487", \
            "15.8672, 23.1119, 37.7818, 67.4976, 127.641, 249.071, 493.239", \
            "15.8517, 23.0797, 37.7746, 67.5445, 127.668, 248.993, 493.023", \
            "15.8777, 23.124, 37.7402, 67.4681, 127.736, 249.318, 493.365", \
            "17.0959, 24.2719, 38.4934, 67.8281, 128.031, 249.67, 493.525", \
            "18.84, 25.8992, 39.7608, 68.6386, 128.482, 249.77, 493.328", \
            "20.6292, 27.569, 41.1471, 69.6137, 129.033, 249.885, 493.187", \
            "23.9997, 30.7086, 43.8678, 71.6937, 130.338, 250.385, 493.261", \
            "27.0311, 33.5251, 46.386, 73.7692, 131.814, 251.223, 493.735"\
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
        cell_rise (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "9.91438, 12.315, 14.7707, 19.6658, 24.514, 34.136, 43.7218, 62.8706, 82.0315, 120.417, 158.841, 312.576", \
            "11.4612, 13.7903, 16.1933, 21.0501, 25.9142, 35.6221, 45.3035, 64.6163, 83.8914, 122.355, 160.699, 313.614", \
            "14.6153, 17.0666, 19.4829, 24.308, 29.1462, 38.8279, 48.4858, 67.7418, 86.9553, 125.314, 163.61, 316.813", \
            "17.4869, 20.2491, 22.8019, 27.695, 32.5052, 42.0745, 51.6223, 70.7001, 89.7852, 128.025, 166.357, 320.376", \
            "19.9703, 23.1214, 25.8911, 30.9684, 35.8177, 45.3388, 54.8031, 73.7214, 92.6817, 130.792, 169.128, 323.699", \
            "24.0002, 27.9731, 31.2811, 36.949, 42.0682, 51.7767, 61.2608, 80.077, 98.8956, 136.789, 175.044, 329.907", \
            "27.1793, 31.9247, 35.7983, 42.1976, 47.7577, 57.967, 67.711, 86.7296, 105.566, 143.343, 181.467, 336.026", \
            "32.0955, 38.1538, 43.0763, 51.0282, 57.7038, 69.4478, 80.1739, 100.224, 119.436, 157.245, 195.138, 348.622", \
            "35.9555, 43.079, 48.9109, 58.3584, 66.2345, 79.7951, 91.7855, 113.289, 133.133, 171.239, 209.027, 361.573", \
            "42.1546, 50.9849, 58.3414, 70.4666, 80.6255, 97.8086, 112.428, 137.131, 158.54, 197.776, 235.776, 387.528", \
            "47.3191, 57.557, 66.2013, 80.6458, 92.8204, 113.245, 130.254, 158.004, 181.097, 221.916, 260.563, 412.744"\
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "8.37582, 10.2585, 12.1839, 16.0122, 19.8006, 27.3392, 34.8757, 49.9536, 65.0383, 95.2268, 125.411, 246.37", \
            "9.97944, 11.8437, 13.7414, 17.5463, 21.3488, 28.9597, 36.5727, 51.766, 66.9154, 97.12, 127.225, 247.525", \
            "13.2214, 15.2525, 17.1883, 20.9824, 24.7712, 32.3728, 39.9674, 55.0931, 70.1645, 100.262, 130.363, 251.121", \
            "16.1301, 18.4752, 20.5717, 24.492, 28.3017, 35.8448, 43.3456, 58.2945, 73.2381, 103.228, 133.37, 254.745", \
            "18.6575, 21.3652, 23.6942, 27.8658, 31.7759, 39.3365, 46.7739, 61.571, 76.3986, 106.279, 136.427, 258.105", \
            "22.8691, 26.2925, 29.1498, 34.0029, 38.2867, 46.1507, 53.6482, 68.3708, 83.0833, 112.801, 142.88, 264.501", \
            "26.3676, 30.4302, 33.799, 39.3923, 44.1652, 52.5941, 60.3784, 75.3325, 90.0932, 119.754, 149.736, 270.913", \
            "32.2145, 37.3466, 41.6009, 48.5938, 54.434, 64.3768, 73.1422, 89.1574, 104.354, 134.183, 164.034, 284.198", \
            "37.185, 43.2146, 48.2164, 56.4685, 63.3671, 74.9889, 84.9641, 102.425, 118.305, 148.563, 178.414, 297.859", \
            "45.6199, 53.2124, 59.5167, 70.023, 78.8948, 93.789, 106.237, 126.834, 144.347, 175.921, 206.135, 325.189", \
            "52.7856, 61.7931, 69.2866, 81.8474, 92.506, 110.359, 125.069, 148.657, 167.883, 201.116, 232.036, 351.752"\
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "14.4551, 19.7345, 25.0571, 35.6169, 46.0744, 66.9267, 87.8632, 129.974, 172.168, 256.454, 340.623, 676.252", \
            "14.6948, 19.6819, 24.8796, 35.4042, 45.9261, 66.9565, 88.0474, 130.348, 172.609, 256.809, 340.759, 676.042", \
            "16.0907, 20.6642, 25.5737, 35.7519, 46.0847, 66.9288, 87.9366, 130.161, 172.338, 256.209, 339.699, 673.796", \
            "18.3368, 22.6217, 27.2203, 36.8654, 46.7975, 67.1165, 87.8273, 129.807, 171.943, 255.842, 339.327, 673.752", \
            "20.9451, 25.0851, 29.4397, 38.5853, 48.103, 67.8282, 88.1494, 129.694, 171.658, 255.574, 339.26, 674.928", \
            "26.2934, 30.4778, 34.5965, 43.0709, 51.9446, 70.6263, 90.1407, 130.533, 171.817, 255.334, 339.317, 677.609", \
            "31.2498, 35.7449, 39.895, 48.1296, 56.6528, 74.6057, 93.424, 132.612, 173.012, 255.63, 339.457, 679.059", \
            "39.672, 45.0953, 49.7604, 58.3744, 66.843, 84.1179, 101.953, 139.074, 177.705, 257.935, 340.508, 678.966", \
            "46.6561, 53.089, 58.5279, 68.0981, 76.9852, 94.2249, 111.497, 147.1, 184.264, 262.143, 343.029, 677.688", \
            "58.5395, 66.8457, 73.9259, 85.826, 96.0061, 114.001, 130.873, 164.684, 199.869, 274.156, 351.977, 677.504", \
            "69.337, 79.2638, 87.8037, 101.878, 113.377, 132.46, 149.425, 182.474, 216.578, 288.626, 364.293, 682.182"\
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "10.3512, 14.0908, 17.925, 25.5771, 33.1565, 48.2252, 63.3071, 93.5845, 123.915, 184.549, 245.151, 487.094", \
            "10.6315, 14.1292, 17.8404, 25.4196, 33.0173, 48.1915, 63.389, 93.8598, 124.317, 185.003, 245.447, 486.349", \
            "12.0686, 15.2239, 18.6632, 25.8899, 33.2825, 48.2297, 63.2953, 93.6014, 123.938, 184.394, 244.627, 485.55", \
            "14.0973, 17.0752, 20.2808, 27.0739, 34.1255, 48.5998, 63.357, 93.2855, 123.405, 183.647, 243.829, 485.696", \
            "16.31, 19.2498, 22.3048, 28.7315, 35.4545, 49.4328, 63.8349, 93.2752, 123.089, 183.068, 243.268, 486.31", \
            "20.6999, 23.8224, 26.7929, 32.7785, 39.0163, 52.174, 65.9168, 94.3268, 123.415, 182.67, 242.786, 487.527", \
            "24.7722, 28.2446, 31.3179, 37.1861, 43.1764, 55.806, 69.0439, 96.545, 124.905, 183.254, 243, 488.039", \
            "31.9553, 36.2475, 39.7796, 45.994, 51.989, 64.2399, 76.8871, 103.051, 130.153, 186.556, 245.029, 487.707", \
            "38.262, 43.3511, 47.4589, 54.3897, 60.7475, 73.1501, 85.5669, 110.871, 136.995, 191.615, 248.629, 487.243", \
            "49.595, 56.1336, 61.429, 70.0808, 77.5013, 90.7934, 103.225, 127.585, 152.378, 204.284, 258.789, 489.048", \
            "60.2271, 68.0867, 74.5006, 84.8313, 93.3306, 107.645, 120.301, 144.228, 168.235, 218.405, 271.178, 494.942"\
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
        cell_rise (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "11.3358, 13.1668, 15.002, 18.626, 22.2259, 29.4222, 36.6177, 50.9913, 65.3627, 94.1618, 123.022, 238.649", \
            "12.653, 14.4915, 16.3392, 20.0145, 23.673, 30.9575, 38.2069, 52.6438, 67.048, 95.8336, 124.583, 239.322", \
            "15.7856, 17.615, 19.4233, 23.0545, 26.7098, 34.0172, 41.2932, 55.7969, 70.286, 99.25, 128.153, 243.218", \
            "21.6222, 23.827, 25.8177, 29.546, 33.1681, 40.3618, 47.5597, 61.9946, 76.4693, 105.476, 134.486, 250.184", \
            "26.2702, 29.0489, 31.4532, 35.6508, 39.4792, 46.8235, 54.0689, 68.4853, 82.8671, 111.641, 140.465, 255.813", \
            "30.0479, 33.3678, 36.2072, 41.011, 45.2204, 53.0032, 60.4787, 75.0668, 89.4382, 118.019, 146.62, 261.288", \
            "36.0392, 40.2333, 43.8322, 49.8748, 55.043, 64.1675, 72.4798, 87.9194, 102.596, 131.184, 159.539, 273.031", \
            "40.8345, 45.7045, 49.9266, 57.0977, 63.2528, 73.9334, 83.3302, 100.039, 115.339, 144.384, 172.797, 285.786", \
            "48.654, 54.5852, 59.8257, 68.9439, 76.9099, 90.6545, 102.354, 122.029, 139.019, 169.729, 198.858, 312.436", \
            "55.287, 62.1119, 68.2267, 79.0368, 88.5862, 105.061, 118.905, 141.547, 160.399, 193.214, 223.48, 338.879"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "10.3959, 12.1188, 13.8519, 17.2939, 20.7212, 27.5634, 34.3948, 48.044, 61.7003, 89.0676, 116.483, 226.445", \
            "11.754, 13.5234, 15.259, 18.6962, 22.1332, 29.0107, 35.8767, 49.5854, 63.2841, 90.6673, 118.011, 227.302", \
            "14.2488, 16.0991, 17.8486, 21.2842, 24.7243, 31.6141, 38.4884, 52.2087, 65.9293, 93.3883, 120.824, 230.386", \
            "18.4047, 20.5744, 22.5273, 26.1972, 29.7524, 36.7085, 43.5561, 57.1693, 70.8089, 98.2285, 125.74, 235.785", \
            "21.7222, 24.2754, 26.5243, 30.5946, 34.3917, 41.5984, 48.5474, 62.1968, 75.7974, 103.103, 130.522, 240.261", \
            "24.5053, 27.4248, 29.9702, 34.4789, 38.5793, 46.1691, 53.338, 67.1956, 80.8598, 108.135, 135.457, 244.649", \
            "29.0706, 32.6427, 35.7345, 41.1199, 45.8967, 54.4529, 62.2637, 76.8701, 90.9051, 118.427, 145.711, 253.995", \
            "32.7958, 36.9415, 40.5301, 46.7582, 52.2283, 61.8471, 70.4179, 85.9992, 100.597, 128.655, 156.106, 264.019", \
            "38.8108, 43.96, 48.4393, 56.2247, 63.0173, 74.7454, 84.8967, 102.63, 118.574, 148.12, 176.28, 284.715", \
            "43.6922, 49.7224, 54.9923, 64.1733, 72.1657, 85.8463, 97.5042, 117.371, 134.724, 165.961, 195.074, 305.014"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "15.9263, 19.776, 23.759, 31.7134, 39.6021, 55.3067, 71.0146, 102.513, 134.105, 197.468, 260.876, 512.878", \
            "15.9725, 19.729, 23.6542, 31.543, 39.3995, 55.0934, 70.8337, 102.454, 134.165, 197.593, 260.829, 511.169", \
            "17.0731, 20.5305, 24.2397, 31.8452, 39.5234, 54.9976, 70.614, 102.158, 133.914, 197.51, 260.876, 511.676", \
            "21.5036, 24.5674, 27.864, 34.7321, 41.8153, 56.4365, 71.4943, 102.371, 133.757, 197.045, 260.506, 514.364", \
            "26.563, 29.6336, 32.7947, 39.2615, 45.9126, 59.7426, 74.1291, 103.885, 134.363, 196.397, 259.233, 514.195", \
            "31.3674, 34.6834, 37.9254, 44.3341, 50.796, 64.1146, 77.938, 106.583, 136.066, 196.564, 258.408, 512.585", \
            "39.7794, 43.8729, 47.599, 54.4853, 61.0592, 74.061, 87.2133, 114.189, 142.005, 199.681, 259.414, 509.548", \
            "46.9246, 51.8895, 56.2601, 63.9885, 71.0309, 84.3253, 97.2839, 123.297, 149.967, 205.522, 263.493, 508.973", \
            "59.0831, 65.7223, 71.4513, 81.1721, 89.5441, 104.237, 117.554, 142.927, 168.394, 221.393, 276.998, 514.54", \
            "69.8434, 78.0025, 85.0171, 96.7159, 106.478, 122.811, 136.848, 162.441, 187.537, 239.362, 293.645, 525.424"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "12.8683, 16.22, 19.7286, 26.7553, 33.7285, 47.6077, 61.4823, 89.3025, 117.213, 173.183, 229.17, 452.125", \
            "12.9053, 16.1855, 19.6535, 26.6447, 33.6094, 47.5033, 61.4127, 89.3222, 117.308, 173.301, 229.154, 450.987", \
            "13.528, 16.6321, 19.9871, 26.8432, 33.7224, 47.503, 61.3425, 89.1932, 117.174, 173.195, 229.085, 451.397", \
            "16.1374, 19.0433, 22.1946, 28.6582, 35.1873, 48.4323, 61.917, 89.3497, 117.091, 172.874, 228.772, 452.982", \
            "19.2315, 22.1368, 25.2169, 31.4553, 37.7266, 50.4918, 63.578, 90.361, 117.578, 172.619, 228.119, 452.833", \
            "22.3195, 25.3365, 28.4546, 34.6532, 40.8108, 53.275, 66.0338, 92.1704, 118.802, 172.923, 227.809, 451.923", \
            "28.2654, 31.6331, 34.9724, 41.3712, 47.5523, 59.8031, 72.1633, 97.3029, 122.917, 175.279, 228.832, 450.336", \
            "33.9615, 37.7156, 41.3267, 48.0559, 54.4101, 66.7414, 78.9549, 103.484, 128.366, 179.343, 231.743, 450.259", \
            "44.828, 49.3264, 53.4823, 60.95, 67.7887, 80.6276, 92.9121, 116.923, 140.976, 190.205, 241.002, 454.336", \
            "55.2077, 60.398, 65.0729, 73.279, 80.6235, 94.0547, 106.57, 130.519, 154.24, 202.601, 252.475, 461.989"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 17.28, 23.04");
          values ( \
            "10.4368, 12.2489, 14.1186, 17.8349, 21.5049, 28.7706, 35.993, 50.3949, 64.788, 122.46, 180.146, 237.903", \
            "11.7749, 13.6024, 15.4889, 19.2567, 22.9754, 30.2955, 37.5365, 51.955, 66.3677, 124.035, 181.612, 239.288", \
            "14.855, 16.6786, 18.5236, 22.2366, 25.9391, 33.2626, 40.5162, 54.9622, 69.3873, 127.07, 184.866, 242.977", \
            "20.0758, 22.3245, 24.4087, 28.3459, 32.1484, 39.5866, 46.9052, 61.3515, 75.6794, 133.105, 191.25, 250", \
            "24.042, 26.9239, 29.5003, 34.0926, 38.2864, 46.1284, 53.6062, 68.0705, 82.2687, 139.168, 197.163, 255.922", \
            "27.237, 30.7239, 33.8232, 39.1966, 43.9067, 52.3316, 60.0887, 74.7407, 88.929, 145.454, 203.142, 261.642", \
            "29.9429, 33.956, 37.5364, 43.684, 48.9506, 58.0706, 66.2161, 81.2359, 95.5484, 151.943, 209.331, 267.507", \
            "32.317, 36.7805, 40.7868, 47.6612, 53.4885, 63.3704, 71.9872, 87.5203, 102.068, 158.558, 215.713, 273.582", \
            "36.4098, 41.6055, 46.3243, 54.4958, 61.4056, 72.8941, 82.6004, 99.4451, 114.69, 171.89, 228.818, 286.216", \
            "43.0684, 49.3755, 55.1997, 65.5179, 74.3691, 89.0118, 101.059, 120.984, 138.055, 197.889, 255.127, 312.158", \
            "48.6047, 55.8412, 62.5866, 74.7084, 85.2366, 102.731, 117.007, 140.04, 159.084, 222.273, 280.425, 337.613"\
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 17.28, 23.04");
          values ( \
            "10.0736, 11.7765, 13.5352, 17.0364, 20.5019, 27.3819, 34.2349, 47.9123, 61.5844, 116.373, 171.256, 226.354", \
            "11.3681, 13.0946, 14.8709, 18.4136, 21.9147, 28.8275, 35.6849, 49.3639, 63.0455, 117.807, 172.566, 227.539", \
            "14.2544, 16.0287, 17.8021, 21.331, 24.8301, 31.7447, 38.6019, 52.2833, 65.9622, 120.749, 175.734, 231.063", \
            "19.1195, 21.3366, 23.3788, 27.1876, 30.8249, 37.8839, 44.8058, 58.4743, 72.0584, 126.675, 181.994, 237.774", \
            "22.8363, 25.6145, 28.1067, 32.545, 36.5811, 44.0734, 51.1786, 64.9049, 78.3983, 132.61, 187.781, 243.458", \
            "25.8776, 29.1675, 32.1127, 37.2594, 41.7923, 49.8786, 57.286, 71.243, 84.7646, 138.711, 193.597, 248.971", \
            "28.5029, 32.2344, 35.5874, 41.416, 46.4665, 55.2343, 63.0391, 77.3891, 91.0604, 144.96, 199.577, 254.617", \
            "30.8454, 34.96, 38.6733, 45.1331, 50.6936, 60.1871, 68.4555, 83.3219, 97.2397, 151.295, 205.709, 260.45", \
            "34.9488, 39.712, 44.0402, 51.6256, 58.1546, 69.1354, 78.4364, 94.564, 109.167, 163.992, 218.236, 272.551", \
            "41.6769, 47.5064, 52.8493, 62.3532, 70.6111, 84.4391, 95.8851, 114.873, 131.202, 188.638, 243.286, 297.377", \
            "47.1937, 53.9608, 60.1947, 71.374, 81.1486, 97.5437, 111.012, 132.856, 151.032, 211.733, 267.393, 321.821"\
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 17.28, 23.04");
          values ( \
            "13.9528, 17.7301, 21.6389, 29.5321, 37.4156, 53.1055, 68.7689, 100.204, 131.797, 258.645, 384.935, 510.119", \
            "13.7829, 17.62, 21.5796, 29.5432, 37.481, 53.2649, 68.9966, 100.497, 132.104, 258.666, 384.262, 508.638", \
            "14.9903, 18.5604, 22.2909, 29.8941, 37.5811, 53.0748, 68.664, 100.045, 131.616, 258.35, 384.404, 509.407", \
            "19.8389, 22.9566, 26.1924, 32.9248, 39.9507, 54.5632, 69.5927, 100.281, 131.424, 257.533, 384.096, 510.508", \
            "25.0473, 28.117, 31.1808, 37.4597, 44.0273, 57.8421, 72.2245, 101.925, 132.352, 257.099, 383.681, 510.933", \
            "29.8156, 33.083, 36.2186, 42.4244, 48.7784, 62.0471, 75.8832, 104.628, 134.282, 257.2, 383.223, 510.645", \
            "34.0895, 37.6838, 41.0424, 47.4431, 53.7825, 66.7581, 80.1913, 108.113, 137.026, 257.885, 382.932, 510.014", \
            "37.94, 41.9258, 45.5994, 52.3782, 58.8519, 71.7404, 84.9001, 112.144, 140.378, 259.142, 382.991, 509.412", \
            "44.7112, 49.538, 53.9706, 61.8147, 68.8416, 81.9882, 94.8966, 121.159, 148.268, 263.171, 384.455, 509.093", \
            "56.1962, 62.5922, 68.5758, 78.8711, 87.4579, 101.988, 115.09, 140.445, 166.132, 275.412, 392.211, 513.074", \
            "66.5226, 74.2349, 81.5538, 94.0801, 104.233, 120.446, 134.144, 159.409, 184.437, 290.432, 404.041, 521.785"\
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 100, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 17.28, 23.04");
          values ( \
            "12.9012, 16.2524, 19.7018, 26.6733, 33.6516, 47.5546, 61.4286, 89.2335, 117.136, 229.062, 340.747, 451.934", \
            "12.742, 16.1174, 19.6, 26.6256, 33.6483, 47.6254, 61.5503, 89.408, 117.333, 229.034, 340.051, 450.455", \
            "14.0556, 17.1321, 20.362, 27.0104, 33.7817, 47.467, 61.2432, 88.9849, 116.901, 228.924, 340.506, 451.646", \
            "18.4968, 21.2007, 24.0153, 29.9429, 36.1716, 49.128, 62.4239, 89.5171, 116.987, 228.335, 340.482, 453.075", \
            "22.827, 25.5915, 28.3844, 34.1352, 40.116, 52.536, 65.3145, 91.4942, 118.219, 227.894, 339.788, 452.993", \
            "26.6909, 29.6902, 32.656, 38.5461, 44.4863, 56.5848, 68.9394, 94.2722, 120.251, 227.961, 339.074, 452.219", \
            "30.2035, 33.4856, 36.6964, 42.8782, 48.9091, 60.8808, 72.9445, 97.5945, 122.913, 228.629, 338.66, 451.301", \
            "33.4689, 37.0385, 40.518, 47.0679, 53.2746, 65.2743, 77.169, 101.301, 126.058, 229.873, 338.688, 450.571", \
            "39.5175, 43.6316, 47.6546, 55.0383, 61.7453, 74.1139, 85.9391, 109.428, 133.324, 233.825, 340.192, 450.26", \
            "50.569, 55.6364, 60.6716, 69.7768, 77.6988, 91.3739, 103.617, 126.756, 149.698, 245.647, 348.025, 454.643", \
            "60.958, 66.8537, 72.7804, 83.4606, 92.5697, 107.692, 120.606, 143.994, 166.597, 260.094, 359.868, 463.918"\
          );
        }
      }
    }
  }
}
