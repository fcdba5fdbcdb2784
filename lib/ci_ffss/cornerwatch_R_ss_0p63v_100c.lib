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
            "25.8155, 31.4011, 41.634, 61.2846, 99.8035, 176.307, 330.35", \
            "27.2787, 32.7811, 42.8612, 62.4085, 101.018, 177.922, 332.914", \
            "30.4884, 35.9649, 46.0148, 65.5252, 104.098, 180.935, 336.007", \
            "36.9433, 42.5053, 52.595, 72.1001, 110.639, 187.328, 342.149", \
            "48.1961, 53.9718, 64.1134, 83.6247, 122.168, 198.789, 353.205", \
            "56.3106, 62.2294, 72.3864, 91.9324, 130.535, 207.169, 361.268", \
            "65.1465, 71.229, 81.4327, 101.031, 139.742, 216.449, 370.223", \
            "76.6817, 82.9925, 93.3152, 112.991, 151.88, 228.77, 382.211", \
            "89.1548, 95.6899, 106.168, 125.954, 165.074, 242.252, 395.485"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "29.2836, 34.328, 42.9567, 58.8853, 89.4041, 149.325, 270.525", \
            "30.6135, 35.5861, 44.0611, 59.8044, 90.2829, 150.634, 273.203", \
            "33.5763, 38.5283, 46.9978, 62.7015, 93.1382, 153.5, 276.243", \
            "39.7822, 44.816, 53.3464, 69.067, 99.4952, 159.678, 281.851", \
            "51.0374, 56.3436, 64.9801, 80.748, 111.21, 171.291, 292.732", \
            "59.0352, 64.5747, 73.3313, 89.1794, 119.702, 179.798, 300.844", \
            "67.3612, 73.1569, 82.106, 98.0971, 128.75, 188.945, 309.66", \
            "77.5934, 83.6862, 92.9508, 109.213, 140.141, 200.593, 321.033", \
            "88.0562, 94.3895, 104.006, 120.639, 151.98, 212.845, 333.19"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "17.3586, 27.4507, 48.0278, 89.3592, 173.284, 342.744, 680.694", \
            "17.4038, 27.4623, 48.0684, 89.6462, 173.893, 343.098, 680.179", \
            "17.3052, 27.3614, 48.0156, 89.6874, 173.946, 342.731, 679.073", \
            "17.4837, 27.428, 47.9825, 89.6406, 173.967, 342.948, 679.606", \
            "18.8295, 28.4018, 48.5011, 89.8661, 174.135, 343.463, 680.946", \
            "20.2772, 29.5506, 49.2578, 90.2228, 174.192, 343.466, 681.3", \
            "22.1183, 31.0663, 50.336, 90.7837, 174.267, 343.28, 681.313", \
            "24.7889, 33.3294, 52.0548, 91.8249, 174.574, 343.075, 681.147", \
            "27.9026, 36.0413, 54.2561, 93.3828, 175.364, 343.228, 681.132"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "15.743, 23.0661, 37.8127, 67.248, 127.054, 248.98, 493.357", \
            "15.8129, 23.1346, 37.8552, 67.4163, 127.496, 249.39, 492.869", \
            "15.7047, 23.0745, 37.8794, 67.5418, 127.639, 249.183, 491.628", \
            "15.8191, 23.0248, 37.7075, 67.3747, 127.592, 249.393, 492.097", \
            "17.3124, 24.1759, 38.3603, 67.6487, 127.697, 249.719, 493.383", \
            "18.9942, 25.7413, 39.617, 68.4216, 127.999, 249.736, 493.737", \
            "21.0735, 27.7491, 41.3356, 69.5868, 128.527, 249.739, 493.823", \
            "23.9293, 30.5094, 43.7728, 71.4143, 129.561, 249.991, 493.876", \
            "27.1011, 33.5418, 46.5353, 73.7112, 131.178, 250.806, 494.22"\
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
            "9.994, 12.1301, 14.9041, 19.1719, 24.6069, 31.8167, 43.7999, 58.161, 82.0969, 158.759, 312.121", \
            "11.3633, 13.4949, 16.2702, 20.5661, 26.051, 33.3261, 45.4085, 59.8753, 83.9428, 160.695, 314.193", \
            "14.3945, 16.6293, 19.432, 23.715, 29.1681, 36.3968, 48.399, 62.7814, 86.7455, 163.352, 317.367", \
            "19.8263, 22.6363, 25.8337, 30.3432, 35.7898, 42.8485, 54.5188, 68.5716, 92.1839, 168.803, 324.612", \
            "23.9841, 27.4704, 31.2814, 36.3635, 42.1603, 49.3808, 61.0518, 74.9909, 98.4102, 174.918, 331.396", \
            "27.2607, 31.3739, 35.829, 41.6266, 47.9992, 55.6535, 67.6544, 81.72, 105.133, 181.426, 337.667", \
            "31.7358, 36.7738, 42.2633, 49.3592, 56.9628, 65.7383, 78.8363, 93.5475, 117.322, 193.288, 348.186", \
            "36.1808, 42.163, 48.7711, 57.4103, 66.6672, 77.1449, 92.1383, 108.143, 132.86, 208.825, 361.776", \
            "40.9127, 47.9092, 55.7578, 66.2028, 77.5328, 90.3008, 108.046, 126.097, 152.516, 229.304, 380.418", \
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
            "14.5016, 19.0739, 25.0434, 34.2713, 46.0397, 61.6913, 87.8773, 119.486, 172.329, 340.907, 675.32", \
            "14.498, 18.895, 24.8261, 34.1307, 46.0414, 61.8659, 88.2592, 119.996, 172.85, 341.013, 676.658", \
            "15.8849, 19.8317, 25.4027, 34.3928, 46.0786, 61.7153, 87.8922, 119.437, 172.05, 339.621, 675.682", \
            "20.8759, 24.2742, 29.1468, 37.2453, 48.0897, 62.931, 88.2407, 119.188, 171.386, 339.056, 676.872", \
            "26.2895, 29.6557, 34.238, 41.769, 51.94, 66.0358, 90.3979, 120.564, 172.037, 339.471, 678.817", \
            "31.2761, 34.9076, 39.5261, 46.8443, 56.605, 70.1263, 93.6247, 122.962, 173.482, 339.824, 679.414", \
            "38.7623, 43.1657, 48.312, 55.8659, 65.4263, 78.3417, 100.649, 128.646, 177.357, 340.587, 678.209", \
            "46.7389, 52.2625, 58.4518, 66.9102, 76.8288, 89.5369, 110.895, 137.554, 184.206, 343.021, 676.132", \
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
            "11.7901, 14.5405, 18.4729, 24.8711, 33.229, 44.4256, 63.156, 85.739, 123.521, 244.36, 486.544", \
            "16.1517, 18.6294, 22.1212, 27.8642, 35.5156, 45.9582, 63.745, 85.543, 122.562, 243.151, 488.425", \
            "20.6862, 23.2914, 26.7004, 32.1116, 39.2621, 49.0764, 66.0001, 87.0247, 123.193, 242.942, 489.564", \
            "24.8383, 27.7398, 31.2768, 36.6146, 43.493, 52.881, 69.1522, 89.5395, 124.905, 243.287, 489.48", \
            "31.2131, 34.747, 38.7428, 44.3291, 51.1338, 60.1779, 75.7564, 95.3406, 129.497, 244.967, 488.056", \
            "38.3613, 42.695, 47.4177, 53.658, 60.8132, 69.911, 85.1693, 104.138, 137.108, 248.943, 486.654", \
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
            "11.2564, 12.869, 14.9579, 18.1663, 22.2507, 28.5837, 36.717, 47.5375, 65.5246, 123.097, 238.743", \
            "12.7133, 14.3154, 16.3918, 19.5962, 23.6984, 30.0772, 38.2686, 49.1504, 67.1929, 124.588, 239.247", \
            "15.7609, 17.4117, 19.5167, 22.7415, 26.8625, 33.2729, 41.512, 52.4685, 70.6517, 128.483, 243.625", \
            "21.4197, 23.3879, 25.7352, 29.1386, 33.3251, 39.7111, 47.8777, 58.7685, 76.9469, 135.108, 250.508", \
            "26.0399, 28.4221, 31.1611, 34.955, 39.414, 45.9816, 54.2093, 65.0842, 83.1861, 141.114, 255.687", \
            "29.858, 32.6469, 35.8203, 40.1154, 45.0011, 51.9574, 60.4409, 71.4645, 89.6221, 147.312, 260.811", \
            "35.2851, 38.6956, 42.6052, 47.8555, 53.6711, 61.6186, 70.8956, 82.5266, 101.146, 158.826, 270.736", \
            "40.866, 44.9138, 49.648, 56.0818, 63.1783, 72.6435, 83.2706, 96.056, 115.719, 174.157, 284.983", \
            "47.9033, 52.7182, 58.4965, 66.5308, 75.4908, 87.3294, 100.219, 115.078, 136.812, 197.544, 308.33", \
            "55.4366, 61.0465, 67.9079, 77.6355, 88.6342, 103.186, 118.798, 136.296, 160.884, 225.499, 337.867"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "10.3556, 11.8707, 13.835, 16.8639, 20.737, 26.7606, 34.5031, 44.7954, 61.8749, 116.444, 226.496", \
            "11.7175, 13.2628, 15.2394, 18.2738, 22.1526, 28.181, 35.9224, 46.2146, 63.3044, 117.835, 227.369", \
            "14.1679, 15.7891, 17.8133, 20.8913, 24.8053, 30.8575, 38.602, 48.8967, 66.0374, 120.957, 231.032", \
            "18.2869, 20.1938, 22.4605, 25.7737, 29.8471, 35.9753, 43.6879, 53.9011, 70.9841, 126.149, 236.39", \
            "21.6075, 23.8562, 26.4447, 30.098, 34.442, 40.7883, 48.6035, 58.8395, 75.8963, 130.927, 240.456", \
            "24.403, 26.9871, 29.9066, 33.9318, 38.6042, 45.2761, 53.3332, 63.7383, 80.9044, 135.832, 244.508", \
            "28.4662, 31.5862, 35.0617, 39.7551, 45.0726, 52.4658, 61.1522, 72.0894, 89.7175, 144.805, 252.32", \
            "32.6997, 36.4178, 40.5473, 46.0836, 52.2743, 60.7143, 70.3803, 82.2131, 100.721, 156.598, 263.467", \
            "37.9659, 42.4714, 47.4978, 54.2504, 61.7591, 71.8421, 83.1045, 96.4613, 116.583, 174.46, 281.693", \
            "43.3479, 48.7044, 54.7219, 62.8523, 71.8906, 83.9264, 97.1369, 112.415, 134.685, 195.726, 304.725"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "15.7812, 19.1662, 23.6713, 30.6745, 39.5688, 53.2641, 70.8323, 94.3542, 133.832, 260.892, 512.365", \
            "15.8036, 19.0289, 23.4242, 30.3668, 39.2791, 53.0918, 70.86, 94.6411, 134.422, 261.305, 510.633", \
            "17.1272, 20.0646, 24.1709, 30.7917, 39.4379, 53.0243, 70.6786, 94.4558, 134.369, 261.707, 511.998", \
            "21.8126, 24.4542, 28.0874, 34.0027, 41.8938, 54.6024, 71.4749, 94.5493, 133.748, 260.675, 514.306", \
            "26.822, 29.4975, 32.9861, 38.5463, 45.9529, 57.9802, 74.1094, 96.3336, 134.36, 259.32, 514.048", \
            "31.5277, 34.4209, 37.9991, 43.5127, 50.7294, 62.3656, 77.9414, 99.4213, 136.301, 258.882, 512.911", \
            "38.8474, 42.3174, 46.3607, 52.2477, 59.5997, 71.0534, 86.0698, 106.607, 141.873, 260.511, 511.233", \
            "46.8698, 51.1826, 56.0686, 62.8527, 70.8417, 82.5989, 97.3968, 117.234, 151.084, 265.677, 511.145", \
            "57.4557, 63.0214, 69.2997, 77.7256, 87.0543, 99.7755, 114.779, 134.171, 166.757, 277.063, 515.152", \
            "69.3769, 76.3502, 84.2323, 94.6138, 105.629, 119.744, 135.384, 154.78, 186.686, 293.834, 524.851"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "12.7561, 15.7385, 19.7145, 25.9012, 33.7668, 45.8859, 61.4308, 82.2299, 117.103, 229.233, 451.953", \
            "12.7752, 15.6832, 19.5921, 25.7274, 33.5889, 45.7685, 61.4307, 82.3849, 117.433, 229.344, 450.27", \
            "13.4435, 16.222, 19.992, 25.967, 33.6982, 45.7749, 61.3929, 82.3532, 117.457, 229.474, 450.703", \
            "16.0246, 18.6466, 22.1796, 27.7982, 35.1402, 46.7635, 61.9857, 82.5918, 117.31, 228.994, 452.089", \
            "19.0567, 21.6705, 25.127, 30.5657, 37.6489, 48.8889, 63.6796, 83.7814, 117.797, 228.362, 452.346", \
            "22.1584, 24.8474, 28.3379, 33.7483, 40.7201, 51.7168, 66.1509, 85.7692, 119.055, 228.249, 452.094", \
            "27.485, 30.3905, 34.072, 39.6364, 46.6355, 57.4581, 71.4822, 90.4482, 122.665, 229.472, 451.581", \
            "34.0267, 37.253, 41.2684, 47.1929, 54.4302, 65.3002, 79.0867, 97.5346, 128.786, 232.973, 451.766", \
            "43.6369, 47.3524, 51.9103, 58.4752, 66.2247, 77.4164, 91.1586, 109.218, 139.573, 240.786, 454.392", \
            "55.3668, 59.6643, 64.8626, 72.1912, 80.5839, 92.2745, 106.179, 124.098, 153.905, 252.773, 461.131"\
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
            "11.7913, 13.4936, 15.6527, 18.9261, 23.0641, 29.4456, 37.6141, 48.4768, 66.5553, 124.33, 239.165", \
            "14.6693, 16.3983, 18.5705, 21.849, 25.9768, 32.3413, 40.5196, 51.4375, 69.6244, 127.451, 242.251", \
            "19.8724, 21.9446, 24.3974, 27.9222, 32.1963, 38.6215, 46.7616, 57.5726, 75.5883, 133.325, 249.051", \
            "23.9965, 26.5572, 29.5004, 33.5555, 38.2413, 44.9788, 53.249, 64.0518, 81.932, 139.414, 255.393", \
            "27.3195, 30.3554, 33.8211, 38.5001, 43.7346, 50.9794, 59.5779, 70.5611, 88.4918, 145.795, 261.594", \
            "31.9295, 35.6766, 39.9834, 45.7625, 52.0763, 60.4658, 69.9573, 81.5912, 99.9704, 157.298, 272.515", \
            "36.574, 41.0454, 46.2636, 53.3424, 61.0612, 71.1058, 82.0413, 94.8615, 114.234, 172.179, 286.857", \
            "41.6163, 46.8649, 53.0937, 61.6921, 71.1633, 83.4191, 96.4199, 111.056, 132.109, 191.615, 306.255", \
            "48.6442, 54.9819, 62.6219, 73.3697, 85.396, 101.013, 117.31, 135.007, 159.139, 222.298, 338.242"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "10.0715, 11.6227, 13.6099, 16.6564, 20.5629, 26.638, 34.4054, 44.6824, 61.7233, 116.397, 226.074", \
            "11.4229, 13.0062, 15.0215, 18.0895, 21.9884, 28.0311, 35.7879, 46.1072, 63.2661, 118.075, 227.346", \
            "14.1853, 15.8304, 17.8882, 20.9882, 24.8909, 30.9141, 38.6614, 49.0072, 66.2442, 121.136, 230.445", \
            "18.9983, 21.0068, 23.3822, 26.7841, 30.8878, 37.0185, 44.7424, 54.9688, 72.0052, 126.823, 237.04", \
            "22.8145, 25.2687, 28.1053, 32.028, 36.5615, 43.0448, 50.9364, 61.18, 78.0988, 132.707, 243.134", \
            "25.9566, 28.825, 32.1228, 36.6157, 41.6776, 48.6781, 56.9243, 67.3776, 84.3792, 138.865, 249.053", \
            "30.4537, 33.9384, 37.9561, 43.4113, 49.4598, 57.5592, 66.7024, 77.8392, 95.3479, 149.955, 259.428", \
            "35.113, 39.2501, 44.0536, 50.6274, 57.9195, 67.5422, 78.0696, 90.3911, 108.946, 164.266, 273.034", \
            "40.1945, 45.0784, 50.7923, 58.6967, 67.5269, 79.1363, 91.5847, 105.662, 125.916, 182.86, 291.426", \
            "47.0819, 53.0687, 60.1212, 69.9755, 81.0753, 95.6863, 111.151, 128.124, 151.394, 211.976, 321.684"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "13.8034, 17.1995, 21.6516, 28.5625, 37.4081, 51.1261, 68.7535, 92.3223, 131.81, 258.871, 510.926", \
            "13.881, 17.1794, 21.6118, 28.5673, 37.4676, 51.2167, 68.8511, 92.4299, 131.94, 258.641, 508.082", \
            "15.0665, 18.0349, 22.1793, 28.8442, 37.4999, 51.0229, 68.5479, 92.1709, 131.962, 259.48, 508.67", \
            "19.8275, 22.434, 26.0387, 31.9255, 39.7883, 52.4679, 69.3438, 92.4927, 131.911, 259.276, 510.405", \
            "25.0531, 27.7305, 31.1935, 36.6764, 43.9815, 55.9055, 72, 94.3071, 132.617, 258.198, 510.639", \
            "29.897, 32.8579, 36.4365, 41.8332, 48.8637, 60.2928, 75.7566, 97.2639, 134.389, 257.711, 510.312", \
            "37.2254, 40.8736, 44.9824, 50.7304, 57.7964, 68.907, 83.7043, 104.168, 139.538, 258.829, 509.469", \
            "44.989, 49.5815, 54.6246, 61.3251, 69.0167, 80.3897, 94.9338, 114.637, 148.427, 263.262, 509.421", \
            "53.6363, 59.3996, 65.7524, 73.9881, 82.922, 95.2137, 110.005, 129.326, 161.874, 272.41, 512.277", \
            "66.1197, 73.5474, 81.8431, 92.4938, 103.576, 117.748, 133.506, 152.967, 184.716, 291.244, 522.934"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "12.7722, 15.7781, 19.7099, 25.8119, 33.6365, 45.7905, 61.4038, 82.2515, 117.13, 229.247, 452.073", \
            "12.8215, 15.7373, 19.6455, 25.7809, 33.649, 45.8268, 61.4537, 82.3401, 117.315, 229.286, 449.609", \
            "14.0218, 16.6503, 20.2953, 26.1567, 33.7851, 45.7197, 61.1933, 82.0654, 117.262, 230.08, 450.645", \
            "18.2798, 20.64, 23.8661, 29.1131, 36.0855, 47.2503, 62.0325, 82.2838, 116.854, 229.334, 452.609", \
            "22.6371, 25.1082, 28.3156, 33.3713, 40.0042, 50.62, 64.7462, 84.2163, 117.686, 228.293, 452.623", \
            "26.6516, 29.3748, 32.7457, 37.8512, 44.387, 54.7181, 68.3912, 87.217, 119.659, 228.054, 451.918", \
            "32.9023, 36.1288, 39.928, 45.393, 52.1012, 62.3758, 75.6797, 93.7793, 124.84, 229.514, 450.498", \
            "39.9045, 43.752, 48.1733, 54.3317, 61.5986, 72.276, 85.6118, 103.318, 133.269, 234.066, 450.131", \
            "48.1542, 52.7854, 58.0727, 65.2999, 73.5369, 85.0981, 98.8898, 116.572, 145.789, 243.083, 453.108", \
            "60.5297, 66.3981, 73.0926, 82.0894, 91.979, 105.155, 120, 138.15, 167.118, 261.504, 464.524"\
          );
        }
      }
    }
  }
}
