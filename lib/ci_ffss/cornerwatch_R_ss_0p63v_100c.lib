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
    index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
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
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "25.8139, 31.3674, 41.5145, 61.0182, 99.4176, 175.965, 330.287", \
            "27.2999, 32.8304, 42.9307, 62.4524, 101.022, 177.909, 332.86", \
            "30.5201, 36.0028, 46.0984, 65.646, 104.216, 181, 335.871", \
            "36.9947, 42.4967, 52.5793, 72.1261, 110.695, 187.397, 342.067", \
            "48.2457, 53.9385, 63.9975, 83.4788, 122.083, 198.827, 353.208", \
            "56.3439, 62.2101, 72.2908, 91.7407, 130.377, 207.153, 361.255", \
            "65.1549, 71.2218, 81.3875, 100.852, 139.551, 216.384, 370.172", \
            "76.6549, 82.9777, 93.3226, 112.889, 151.733, 228.706, 382.151", \
            "89.1036, 95.6653, 106.237, 125.994, 165.076, 242.299, 395.515"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "29.277, 34.2968, 42.7791, 58.4532, 88.7892, 148.826, 270.473", \
            "30.6067, 35.6936, 44.1907, 59.8473, 90.2563, 150.638, 273.2", \
            "33.5275, 38.5724, 47.1009, 62.8148, 93.2525, 153.594, 276.107", \
            "39.7735, 44.7789, 53.3195, 69.0861, 99.5365, 159.728, 281.727", \
            "51.0953, 56.3301, 64.9171, 80.689, 111.184, 171.334, 292.705", \
            "59.0843, 64.5793, 73.2893, 89.0815, 119.618, 179.798, 300.79", \
            "67.3728, 73.1512, 82.0824, 97.9879, 128.636, 188.912, 309.555", \
            "77.5497, 83.6338, 92.9296, 109.151, 140.096, 200.618, 320.937", \
            "87.9859, 94.312, 104.029, 120.731, 152.154, 213.081, 333.246"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "17.3675, 27.4578, 48.0719, 89.642, 173.959, 343.321, 680.561", \
            "17.3321, 27.3971, 48.0068, 89.6849, 174.046, 343.136, 680.112", \
            "17.1907, 27.258, 47.9528, 89.7221, 173.943, 342.646, 679.444", \
            "17.4131, 27.3608, 47.978, 89.7593, 174.016, 342.862, 679.982", \
            "18.8127, 28.4017, 48.5302, 89.9689, 174.191, 343.322, 680.89", \
            "20.2634, 29.5626, 49.2831, 90.3024, 174.258, 343.336, 681.047", \
            "22.0958, 31.0713, 50.3456, 90.8492, 174.362, 343.223, 681.011", \
            "24.7533, 33.3107, 52.0342, 91.8736, 174.713, 343.157, 680.961", \
            "27.8617, 35.9928, 54.1943, 93.3963, 175.521, 343.447, 681.16"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "15.7495, 23.0709, 37.8411, 67.4423, 127.609, 249.578, 493.261", \
            "15.7658, 23.1051, 37.8312, 67.4313, 127.625, 249.482, 492.62", \
            "15.5942, 22.9696, 37.8451, 67.5769, 127.674, 249.166, 491.747", \
            "15.7124, 22.9199, 37.741, 67.5399, 127.72, 249.388, 492.297", \
            "17.2604, 24.1722, 38.474, 67.833, 127.818, 249.657, 493.331", \
            "18.9489, 25.7464, 39.6977, 68.5507, 128.086, 249.664, 493.564", \
            "21.0228, 27.7315, 41.3543, 69.6602, 128.603, 249.704, 493.623", \
            "23.8726, 30.4585, 43.7272, 71.4459, 129.651, 250.044, 493.756", \
            "27.0508, 33.4726, 46.4487, 73.711, 131.276, 250.943, 494.24"\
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
            "9.99401, 12.1301, 14.9041, 19.1719, 24.6069, 31.8167, 43.7999, 58.161, 82.0969, 158.759, 312.121", \
            "11.3633, 13.4949, 16.2702, 20.5661, 26.051, 33.3261, 45.4085, 59.8753, 83.9428, 160.695, 314.193", \
            "14.3945, 16.6293, 19.432, 23.715, 29.1681, 36.3968, 48.399, 62.7814, 86.7455, 163.352, 317.367", \
            "19.8263, 22.6363, 25.8337, 30.3432, 35.7898, 42.8485, 54.5188, 68.5716, 92.1839, 168.803, 324.612", \
            "23.9841, 27.4704, 31.2814, 36.3635, 42.1603, 49.3808, 61.0518, 74.9909, 98.4102, 174.918, 331.396", \
            "27.2607, 31.3739, 35.829, 41.6266, 47.9992, 55.6535, 67.6544, 81.72, 105.133, 181.426, 337.667", \
            "31.7358, 36.7738, 42.2633, 49.3592, 56.9628, 65.7383, 78.8363, 93.5475, 117.322, 193.288, 348.186", \
            "36.1808, 42.163, 48.7711, 57.4103, 66.6672, 77.1449, 92.1383, 108.143, 132.86, 208.825, 361.776", \
            "40.9127, 47.9092, 55.7578, 66.2028, 77.5328, 90.3008, 108.046, 126.097, 152.516, 229.303, 380.418", \
            "47.2809, 55.6747, 65.2614, 78.2805, 92.634, 108.851, 130.943, 152.453, 182.099, 261.71, 411.848"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04, 46.08");
          values ( \
            "8.40557, 10.1006, 12.3007, 15.652, 19.9076, 25.5753, 35.0368, 46.3754, 65.2146, 125.386, 246.151", \
            "9.94239, 11.6518, 13.8509, 17.2055, 21.47, 27.1499, 36.6359, 48.0096, 66.8985, 127.105, 247.84", \
            "13.16, 15.0007, 17.2485, 20.6075, 24.8534, 30.4982, 39.9144, 51.2131, 70.0235, 130.234, 251.494", \
            "18.6664, 21.0705, 23.758, 27.448, 31.8166, 37.4249, 46.6427, 57.6882, 76.1998, 136.445, 259.131", \
            "22.9507, 25.952, 29.2315, 33.5384, 38.3486, 44.2238, 53.5434, 64.5196, 82.8455, 142.912, 265.991", \
            "26.491, 30.0224, 33.8825, 38.8812, 44.2917, 50.6495, 60.353, 71.4794, 89.8055, 149.658, 272.455", \
            "31.6783, 35.9831, 40.7317, 46.8888, 53.454, 60.9115, 71.7226, 83.5101, 102.227, 161.905, 283.634", \
            "37.2935, 42.4083, 48.0934, 55.5477, 63.557, 72.5728, 85.194, 98.2635, 117.975, 177.952, 298.307", \
            "43.719, 49.7525, 56.4884, 65.4334, 75.1968, 86.2403, 101.422, 116.487, 137.96, 199.119, 318.326", \
            "52.7882, 60.1752, 68.4608, 79.6019, 91.9492, 106.03, 125.215, 143.619, 168.357, 232.694, 351.614"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04, 46.08");
          values ( \
            "14.5016, 19.0739, 25.0434, 34.2713, 46.0397, 61.6913, 87.8774, 119.486, 172.329, 340.907, 675.32", \
            "14.498, 18.895, 24.8261, 34.1307, 46.0414, 61.8659, 88.2592, 119.996, 172.85, 341.013, 676.658", \
            "15.8849, 19.8317, 25.4027, 34.3928, 46.0786, 61.7153, 87.8922, 119.437, 172.05, 339.621, 675.683", \
            "20.8759, 24.2742, 29.1468, 37.2453, 48.0897, 62.931, 88.2407, 119.188, 171.386, 339.056, 676.872", \
            "26.2895, 29.6557, 34.238, 41.769, 51.94, 66.0358, 90.3979, 120.564, 172.037, 339.471, 678.817", \
            "31.2761, 34.9076, 39.5261, 46.8443, 56.605, 70.1263, 93.6247, 122.962, 173.482, 339.824, 679.414", \
            "38.7623, 43.1657, 48.312, 55.8659, 65.4263, 78.3417, 100.649, 128.646, 177.357, 340.587, 678.209", \
            "46.7389, 52.2625, 58.4518, 66.9102, 76.8288, 89.5369, 110.895, 137.554, 184.206, 343.022, 676.132", \
            "55.8776, 62.8195, 70.504, 80.5163, 91.4117, 104.427, 125.255, 150.777, 195.442, 349.295, 676", \
            "69.4766, 78.5308, 88.5175, 101.118, 113.939, 128.048, 149.011, 173.739, 216.595, 365.032, 683.124"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04, 46.08");
          values ( \
            "10.4082, 13.7046, 18.0361, 24.7237, 33.2284, 44.5022, 63.3065, 85.9747, 123.9, 245.282, 486.739", \
            "10.4727, 13.5851, 17.8355, 24.5317, 33.1127, 44.5025, 63.4697, 86.2693, 124.289, 245.414, 486.692", \
            "11.79, 14.5404, 18.4728, 24.8711, 33.229, 44.4256, 63.156, 85.739, 123.521, 244.36, 486.544", \
            "16.1517, 18.6293, 22.1212, 27.8642, 35.5156, 45.9582, 63.7451, 85.543, 122.562, 243.151, 488.425", \
            "20.6862, 23.2914, 26.7004, 32.1116, 39.2621, 49.0764, 66.0001, 87.0247, 123.193, 242.942, 489.564", \
            "24.8383, 27.7398, 31.2768, 36.6146, 43.493, 52.881, 69.1522, 89.5396, 124.905, 243.287, 489.48", \
            "31.2131, 34.747, 38.7428, 44.3291, 51.1338, 60.1779, 75.7564, 95.3407, 129.497, 244.967, 488.056", \
            "38.3613, 42.695, 47.4177, 53.658, 60.8132, 69.9111, 85.1693, 104.138, 137.108, 248.943, 486.654", \
            "46.9964, 52.3109, 58.0232, 65.3318, 73.2963, 82.8886, 98.236, 116.806, 148.701, 256.672, 487.69", \
            "60.3259, 67.1778, 74.5004, 83.6674, 93.1808, 103.897, 119.861, 138.274, 169.189, 273.073, 496.026"\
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
            "11.2586, 12.8723, 14.9611, 18.1702, 22.2568, 28.5926, 36.7275, 47.5475, 65.5292, 123.074, 238.754", \
            "12.7163, 14.3195, 16.3961, 19.5985, 23.6964, 30.0674, 38.2483, 49.1168, 67.1406, 124.522, 239.375", \
            "15.7545, 17.409, 19.5176, 22.7428, 26.8601, 33.2623, 41.4905, 52.4345, 70.6043, 128.465, 243.945", \
            "21.402, 23.3774, 25.7327, 29.1432, 33.3336, 39.7211, 47.8858, 58.7733, 76.9496, 135.137, 250.783", \
            "26.0207, 28.4132, 31.1601, 34.9595, 39.4222, 45.9929, 54.221, 65.0942, 83.1922, 141.101, 255.754", \
            "29.8416, 32.6436, 35.8231, 40.1178, 45.0015, 51.9577, 60.4419, 71.4656, 89.6194, 147.264, 260.732", \
            "35.2754, 38.7056, 42.6204, 47.8612, 53.6635, 61.6023, 70.8793, 82.5153, 101.139, 158.774, 270.564", \
            "40.8603, 44.9376, 49.6836, 56.1063, 63.1813, 72.6274, 83.2507, 96.0457, 115.728, 174.154, 284.829", \
            "47.895, 52.7505, 58.5564, 66.592, 75.5294, 87.3373, 100.214, 115.081, 136.85, 197.618, 308.249", \
            "55.4298, 61.0835, 67.9855, 77.7301, 88.7104, 103.221, 118.805, 136.302, 160.925, 225.607, 337.824"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "10.3558, 11.8712, 13.8355, 16.8652, 20.7404, 26.7667, 34.5104, 44.8012, 61.8728, 116.409, 226.479", \
            "11.7191, 13.259, 15.2328, 18.2665, 22.1467, 28.1766, 35.9165, 46.2026, 63.2782, 117.783, 227.451", \
            "14.1647, 15.7756, 17.795, 20.8717, 24.7876, 30.8425, 38.5869, 48.8769, 66.0061, 120.919, 231.216", \
            "18.2879, 20.1866, 22.4519, 25.7674, 29.8447, 35.9774, 43.6919, 53.9039, 70.9813, 126.138, 236.537", \
            "21.6127, 23.8543, 26.4417, 30.0966, 34.4436, 40.7941, 48.6116, 58.8471, 75.8983, 130.897, 240.474", \
            "24.4093, 26.9862, 29.9032, 33.9267, 38.5988, 45.2727, 53.3322, 63.7382, 80.8999, 135.783, 244.436", \
            "28.4709, 31.5866, 35.0596, 39.7466, 45.0564, 52.4444, 61.1308, 72.0708, 89.6999, 144.749, 252.191", \
            "32.7013, 36.4249, 40.56, 46.0908, 52.2661, 60.6885, 70.3465, 82.1806, 100.696, 156.559, 263.341", \
            "37.9677, 42.4975, 47.5494, 54.3084, 61.7969, 71.8447, 83.0827, 96.4327, 116.565, 174.46, 281.608", \
            "43.3628, 48.7622, 54.8275, 62.983, 72.004, 83.9924, 97.1614, 112.42, 134.697, 195.773, 304.686"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "15.7848, 19.169, 23.6749, 30.681, 39.5789, 53.2766, 70.8446, 94.3631, 133.831, 260.861, 512.421", \
            "15.8072, 19.0252, 23.4197, 30.3631, 39.2741, 53.0766, 70.8214, 94.5626, 134.274, 261.047, 510.773", \
            "17.1135, 20.0525, 24.1669, 30.7933, 39.437, 53.0097, 70.6393, 94.3803, 134.24, 261.599, 512.79", \
            "21.7828, 24.4348, 28.0838, 34.009, 41.8987, 54.5973, 71.4574, 94.5186, 133.701, 260.663, 515.015", \
            "26.7905, 29.4757, 32.9799, 38.5494, 45.9541, 57.9728, 74.0939, 96.3094, 134.314, 259.168, 514.129", \
            "31.5046, 34.4047, 37.9957, 43.5155, 50.7283, 62.3553, 77.9232, 99.3938, 136.246, 258.646, 512.626", \
            "38.8488, 42.3244, 46.3761, 52.2622, 59.604, 71.0432, 86.0486, 106.575, 141.816, 260.284, 510.84", \
            "46.899, 51.2264, 56.1228, 62.9007, 70.8697, 82.6002, 97.3786, 117.204, 151.04, 265.542, 510.91", \
            "57.5005, 63.1127, 69.4234, 77.8515, 87.1515, 99.8243, 114.789, 134.157, 166.736, 277.029, 515.105", \
            "69.4055, 76.4831, 84.4456, 94.863, 105.853, 119.9, 135.47, 154.817, 186.695, 293.831, 524.841"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "12.7593, 15.7379, 19.7153, 25.9068, 33.7772, 45.8989, 61.442, 82.2352, 117.096, 229.197, 451.971", \
            "12.7785, 15.6735, 19.579, 25.7161, 33.5817, 45.7633, 61.4199, 82.3586, 117.373, 229.219, 450.349", \
            "13.4332, 16.2013, 19.9711, 25.9491, 33.6837, 45.7637, 61.3815, 82.3356, 117.422, 229.434, 451.105", \
            "16.0059, 18.6279, 22.1673, 27.7903, 35.1338, 46.7593, 61.9857, 82.5966, 117.317, 229.003, 452.445", \
            "19.033, 21.6513, 25.1163, 30.559, 37.6412, 48.8808, 63.6743, 83.7794, 117.79, 228.278, 452.341", \
            "22.1322, 24.8267, 28.3259, 33.739, 40.708, 51.7024, 66.138, 85.7575, 119.033, 228.108, 451.875", \
            "27.4616, 30.3733, 34.0629, 39.6279, 46.6214, 57.4393, 71.4638, 90.4306, 122.638, 229.334, 451.3", \
            "34.0151, 37.2499, 41.2735, 47.1968, 54.4256, 65.2876, 79.0721, 97.5207, 128.768, 232.897, 451.59", \
            "43.6443, 47.3763, 51.947, 58.511, 66.2485, 77.4248, 91.1574, 109.212, 139.567, 240.773, 454.345", \
            "55.3838, 59.7137, 64.9363, 72.27, 80.6486, 92.3142, 106.197, 124.098, 153.895, 252.764, 461.1"\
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
            "10.3906, 12.0702, 14.2016, 17.4467, 21.5813, 27.9818, 36.1498, 46.9614, 64.9144, 122.545, 237.72", \
            "11.7913, 13.4936, 15.6527, 18.9261, 23.0641, 29.4456, 37.6141, 48.4768, 66.5553, 124.33, 239.164", \
            "14.6693, 16.3983, 18.5705, 21.849, 25.9768, 32.3413, 40.5196, 51.4375, 69.6244, 127.451, 242.251", \
            "19.8724, 21.9446, 24.3974, 27.9222, 32.1963, 38.6215, 46.7616, 57.5726, 75.5883, 133.325, 249.051", \
            "23.9965, 26.5572, 29.5004, 33.5555, 38.2413, 44.9788, 53.249, 64.0518, 81.932, 139.414, 255.393", \
            "27.3195, 30.3554, 33.8211, 38.5001, 43.7346, 50.9794, 59.5779, 70.5611, 88.4918, 145.795, 261.594", \
            "31.9295, 35.6766, 39.9834, 45.7625, 52.0763, 60.4658, 69.9573, 81.5912, 99.9704, 157.298, 272.515", \
            "36.574, 41.0454, 46.2636, 53.3424, 61.0612, 71.1058, 82.0413, 94.8615, 114.234, 172.179, 286.857", \
            "41.6163, 46.8649, 53.0937, 61.6921, 71.1633, 83.4191, 96.4199, 111.056, 132.109, 191.615, 306.255", \
            "48.6442, 54.9819, 62.6219, 73.3697, 85.3961, 101.013, 117.31, 135.007, 159.139, 222.298, 338.242"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "10.0715, 11.6227, 13.6099, 16.6564, 20.5629, 26.638, 34.4054, 44.6824, 61.7233, 116.397, 226.074", \
            "11.4229, 13.0062, 15.0215, 18.0895, 21.9884, 28.0311, 35.7879, 46.1072, 63.2661, 118.075, 227.346", \
            "14.1853, 15.8304, 17.8882, 20.9882, 24.8909, 30.9141, 38.6614, 49.0072, 66.2442, 121.136, 230.445", \
            "18.9983, 21.0068, 23.3822, 26.7841, 30.8878, 37.0185, 44.7424, 54.9687, 72.0052, 126.823, 237.04", \
            "22.8145, 25.2687, 28.1053, 32.028, 36.5615, 43.0448, 50.9363, 61.18, 78.0988, 132.707, 243.134", \
            "25.9566, 28.825, 32.1228, 36.6157, 41.6775, 48.6781, 56.9243, 67.3776, 84.3792, 138.865, 249.053", \
            "30.4537, 33.9384, 37.9561, 43.4113, 49.4598, 57.5592, 66.7024, 77.8392, 95.3479, 149.955, 259.428", \
            "35.113, 39.2501, 44.0536, 50.6274, 57.9195, 67.5423, 78.0696, 90.3911, 108.946, 164.266, 273.034", \
            "40.1945, 45.0784, 50.7923, 58.6967, 67.527, 79.1363, 91.5847, 105.663, 125.916, 182.86, 291.426", \
            "47.0819, 53.0687, 60.1212, 69.9755, 81.0754, 95.6863, 111.151, 128.124, 151.394, 211.976, 321.684"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "13.8034, 17.1995, 21.6516, 28.5625, 37.4081, 51.1261, 68.7535, 92.3222, 131.81, 258.87, 510.922", \
            "13.881, 17.1794, 21.6118, 28.5674, 37.4676, 51.2167, 68.8511, 92.4299, 131.94, 258.641, 508.08", \
            "15.0665, 18.0349, 22.1794, 28.8442, 37.4999, 51.0228, 68.5479, 92.1708, 131.962, 259.48, 508.67", \
            "19.8275, 22.434, 26.0387, 31.9255, 39.7883, 52.4678, 69.3438, 92.4926, 131.911, 259.276, 510.405", \
            "25.0531, 27.7305, 31.1935, 36.6764, 43.9815, 55.9054, 72, 94.3071, 132.617, 258.198, 510.639", \
            "29.897, 32.8579, 36.4365, 41.8332, 48.8637, 60.2928, 75.7566, 97.2638, 134.389, 257.711, 510.312", \
            "37.2254, 40.8736, 44.9824, 50.7303, 57.7963, 68.9069, 83.7042, 104.168, 139.538, 258.829, 509.469", \
            "44.9891, 49.5815, 54.6246, 61.325, 69.0166, 80.3896, 94.9337, 114.637, 148.427, 263.262, 509.421", \
            "53.6363, 59.3996, 65.7524, 73.9881, 82.922, 95.2137, 110.005, 129.326, 161.874, 272.41, 512.277", \
            "66.1198, 73.5474, 81.8431, 92.4938, 103.576, 117.748, 133.506, 152.967, 184.716, 291.244, 522.934"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "12.7722, 15.7781, 19.7099, 25.8119, 33.6365, 45.7905, 61.4039, 82.2515, 117.13, 229.247, 452.074", \
            "12.8215, 15.7374, 19.6457, 25.781, 33.649, 45.8268, 61.4536, 82.3401, 117.315, 229.286, 449.608", \
            "14.0213, 16.6503, 20.2954, 26.1567, 33.7851, 45.7197, 61.1933, 82.0654, 117.262, 230.08, 450.645", \
            "18.2785, 20.6395, 23.8661, 29.1134, 36.0859, 47.2508, 62.033, 82.2844, 116.854, 229.334, 452.609", \
            "22.6357, 25.108, 28.3162, 33.3724, 40.0053, 50.6207, 64.7466, 84.2166, 117.686, 228.294, 452.623", \
            "26.6505, 29.375, 32.7468, 37.8526, 44.3881, 54.7184, 68.391, 87.2166, 119.658, 228.055, 451.918", \
            "32.9017, 36.1294, 39.9292, 45.3941, 52.1015, 62.3749, 75.6783, 93.7779, 124.839, 229.514, 450.498", \
            "39.9042, 43.7525, 48.174, 54.3318, 61.5977, 72.274, 85.6095, 103.316, 133.268, 234.066, 450.132", \
            "48.1541, 52.7856, 58.0727, 65.2992, 73.5352, 85.0957, 98.8874, 116.571, 145.788, 243.083, 453.109", \
            "60.5297, 66.3981, 73.0923, 82.0884, 91.9774, 105.153, 119.998, 138.149, 167.118, 261.504, 464.525"\
          );
        }
      }
    }
  }
}
