/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_L_tt_0p45v_125c) {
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
  nom_voltage : 0.45;
  nom_temperature : 125;
  operating_conditions (tt_0p45v_125c) {
    process : 1;
    voltage : 0.45;
    temperature : 125;
  }
  default_operating_conditions : tt_0p45v_125c;
  voltage_map (VDD, 0.45);
  voltage_map (VSS, 0);
  lu_table_template (delay_template_9x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_9x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.54, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 28.75, 40, 62.5, 80, 115, 160, 220, 320");
    index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 195, 230, 320");
    index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04, 46.08");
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
      capacitance : 0.51842;
      rise_capacitance : 0.518405;
      fall_capacitance : 0.51842;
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
            "25.6891, 31.2413, 41.3591, 60.8548, 99.3655, 175.88, 328.47", \
            "27.2966, 32.8253, 42.8884, 62.3354, 100.857, 177.405, 330.067", \
            "30.4794, 35.959, 46.0991, 65.5779, 103.956, 180.365, 333.078", \
            "36.7631, 42.2828, 52.4631, 71.9917, 110.326, 186.696, 339.417", \
            "47.6686, 53.4302, 63.5526, 83.0222, 121.368, 197.968, 350.882", \
            "55.3368, 61.2457, 71.4224, 90.8955, 129.205, 205.855, 358.747", \
            "63.4559, 69.5588, 79.9232, 99.4649, 137.721, 214.285, 366.945", \
            "72.4117, 78.8086, 89.5007, 109.191, 147.426, 223.863, 376.2", \
            "84.6562, 91.5407, 102.782, 122.788, 161.149, 237.589, 389.664"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "29.6261, 34.6101, 42.9562, 58.1957, 87.6218, 145.524, 261.147", \
            "31.0855, 36.0545, 44.3656, 59.5469, 88.8953, 146.796, 262.871", \
            "33.9375, 38.8717, 47.254, 62.4741, 91.6723, 149.317, 265.462", \
            "39.9746, 44.9123, 53.3198, 68.6138, 97.7967, 155.329, 271.479", \
            "50.9713, 56.2069, 64.628, 79.9123, 109.132, 166.945, 283.468", \
            "58.6334, 64.0899, 72.6595, 87.9822, 117.194, 175.143, 291.739", \
            "66.4108, 72.0931, 80.9802, 96.4806, 125.733, 183.708, 300.102", \
            "74.5713, 80.5469, 89.918, 105.772, 135.185, 193.176, 309.2", \
            "85.3561, 91.8011, 101.893, 118.392, 148.258, 206.464, 322.061"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "18.2814, 28.5412, 49.4366, 91.7525, 177.41, 349.322, 692.834", \
            "18.2276, 28.4385, 49.3372, 91.7378, 177.54, 349.57, 692.852", \
            "18.0901, 28.3455, 49.2882, 91.7136, 177.52, 349.819, 692.859", \
            "18.3599, 28.5484, 49.3853, 91.7127, 177.512, 349.982, 692.625", \
            "20.0176, 29.8213, 50.1845, 92.0693, 177.546, 349.757, 692.071", \
            "21.8502, 31.3108, 51.218, 92.6148, 177.622, 349.42, 691.57", \
            "24.2236, 33.2996, 52.6743, 93.4717, 177.864, 349.147, 691.128", \
            "27.1809, 35.8439, 54.6342, 94.7641, 178.458, 349.213, 691.098", \
            "31.5442, 39.6962, 57.7706, 97.1011, 179.969, 350.204, 692.187"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "16.6354, 23.8872, 38.315, 67.3579, 126.136, 245.282, 484.827", \
            "16.6571, 23.892, 38.2522, 67.3301, 126.24, 245.197, 484.182", \
            "16.553, 23.8863, 38.2059, 67.2826, 126.356, 245.54, 484.062", \
            "16.8077, 24.0588, 38.1777, 67.0855, 126.188, 245.553, 483.966", \
            "18.4275, 25.3072, 39.2094, 67.6846, 126.394, 245.591, 484.632", \
            "20.4301, 27.1729, 40.8171, 68.758, 126.874, 245.557, 484.689", \
            "23.0274, 29.6473, 42.9408, 70.2801, 127.674, 245.637, 484.41", \
            "26.1264, 32.622, 45.5275, 72.2955, 128.964, 246.204, 484.378", \
            "30.5156, 36.892, 49.3394, 75.5302, 131.48, 248.05, 485.475"\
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
      capacitance : 0.595525;
      rise_capacitance : 0.595525;
      fall_capacitance : 0.595093;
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
        cell_rise (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 195, 230, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04, 46.08");
          values ( \
            "9.98432, 12.1107, 14.8242, 19.0387, 24.4492, 32.8302, 43.5718, 57.8992, 81.7847, 157.851, 310.422", \
            "11.3809, 13.5273, 16.2636, 20.4895, 25.8939, 34.279, 45.0591, 59.4475, 83.4241, 159.803, 312.504", \
            "14.4015, 16.5893, 19.293, 23.4417, 28.7819, 37.1367, 47.9329, 62.3774, 86.4904, 163.262, 315.537", \
            "19.6114, 22.2407, 25.215, 29.5249, 34.9086, 43.2103, 53.8821, 68.1987, 92.2879, 169.524, 321.851", \
            "23.3266, 26.6402, 30.2663, 35.2088, 41.0177, 49.5674, 60.2355, 74.3759, 98.2018, 175.399, 328.107", \
            "26.1604, 30.1638, 34.531, 40.2898, 46.7535, 55.8341, 66.7212, 80.8088, 104.367, 181.247, 334.227", \
            "30.5207, 35.7038, 41.4285, 48.8559, 56.8723, 67.4896, 79.3473, 93.7989, 117.17, 193.313, 346.265", \
            "33.9526, 40.0508, 46.8686, 55.7585, 65.2896, 77.6095, 90.801, 106.116, 129.909, 205.828, 358.378", \
            "36.4931, 43.2269, 50.8197, 60.7909, 71.5002, 85.235, 99.6745, 115.988, 140.543, 216.804, 369.037", \
            "38.7384, 45.9923, 54.2321, 65.1278, 76.8722, 91.9027, 107.575, 124.99, 150.534, 227.558, 379.635", \
            "43.6734, 51.9197, 61.4307, 74.1977, 88.0923, 105.944, 124.514, 144.786, 173.275, 253.488, 406.009"\
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 195, 230, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04, 46.08");
          values ( \
            "8.19869, 9.79009, 11.8516, 15.0373, 19.1055, 25.4145, 33.5336, 44.3806, 62.4257, 119.88, 235.646", \
            "9.7491, 11.3505, 13.4203, 16.605, 20.6607, 26.9691, 35.1253, 46.0392, 64.1969, 121.962, 238.088", \
            "12.8928, 14.5596, 16.6358, 19.8059, 23.8597, 30.1828, 38.3488, 49.2626, 67.44, 125.274, 241.038", \
            "18.0333, 20.1887, 22.6504, 26.1621, 30.4344, 36.848, 44.94, 55.7104, 73.7968, 131.914, 247.53", \
            "21.8657, 24.6763, 27.7879, 31.9658, 36.7294, 43.4859, 51.6603, 62.3411, 80.2749, 138.45, 254.162", \
            "24.9641, 28.4017, 32.1854, 37.1093, 42.5018, 49.8307, 58.3257, 69.0988, 86.9658, 145.029, 260.674", \
            "30.0409, 34.5233, 39.4723, 45.8094, 52.5755, 61.4218, 71.0688, 82.5177, 100.635, 158.451, 273.568", \
            "34.2377, 39.5437, 45.4259, 52.9781, 61.047, 71.5064, 82.591, 95.1274, 113.991, 172.031, 286.63", \
            "37.4049, 43.3095, 49.8784, 58.3504, 67.438, 79.2179, 91.5841, 105.232, 125.039, 183.756, 298.151", \
            "40.2116, 46.6304, 53.8001, 63.0893, 73.0907, 86.0783, 99.6782, 114.487, 135.396, 195.166, 309.631", \
            "46.2774, 53.7498, 62.193, 73.2657, 85.2699, 100.933, 117.387, 135.098, 159.102, 222.645, 338.34"\
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 195, 230, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04, 46.08");
          values ( \
            "14.7344, 19.5025, 25.5385, 34.8823, 46.8925, 65.5781, 89.6195, 121.722, 175.209, 345.762, 687.748", \
            "14.9715, 19.5271, 25.4464, 34.7364, 46.7471, 65.4908, 89.6537, 121.905, 175.527, 346.238, 688.208", \
            "16.6177, 20.7609, 26.3251, 35.23, 46.88, 65.2411, 89.1491, 121.338, 175.217, 346.971, 688.142", \
            "22.0876, 25.7503, 30.7133, 38.7857, 49.5561, 66.9125, 89.9831, 121.525, 174.91, 346.352, 687.789", \
            "28.0226, 31.6149, 36.3219, 43.8772, 53.9605, 70.3913, 92.5563, 123.211, 175.565, 345.774, 688.666", \
            "33.6307, 37.3939, 42.1071, 49.4552, 59.0983, 74.7725, 96.0735, 125.802, 177.011, 345.585, 689.152", \
            "43.2512, 47.7354, 53.0268, 60.7374, 70.2112, 84.9731, 104.877, 132.953, 181.968, 346.349, 687.74", \
            "51.1697, 56.5816, 62.8521, 71.5668, 81.5787, 96.1771, 115.235, 142.062, 189.183, 349.026, 685.723", \
            "57.2443, 63.4999, 70.738, 80.5698, 91.3938, 106.303, 125.009, 151.037, 196.768, 352.958, 685.092", \
            "62.8421, 69.9224, 78.1355, 89.153, 100.94, 116.418, 135.03, 160.483, 205.08, 358.118, 685.874", \
            "76.1034, 85.1283, 95.6405, 109.535, 123.836, 141.204, 160.268, 185.047, 227.783, 375.053, 693.458"\
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 195, 230, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04, 46.08");
          values ( \
            "10.2704, 13.513, 17.674, 24.1632, 32.5267, 45.5251, 62.2187, 84.4753, 121.505, 239.761, 477.629", \
            "10.4914, 13.6116, 17.713, 24.1583, 32.486, 45.4842, 62.2571, 84.6508, 121.837, 240.276, 478.259", \
            "12.0863, 14.8351, 18.5929, 24.6462, 32.6067, 45.2177, 61.7155, 83.999, 121.352, 240.51, 477.558", \
            "17.1423, 19.5274, 22.8071, 28.1547, 35.3322, 47.0125, 62.684, 84.2721, 121.09, 240.177, 476.992", \
            "22.3004, 24.7556, 27.9947, 33.0581, 39.719, 50.6269, 65.4782, 86.1813, 121.922, 239.874, 477.741", \
            "27.1099, 29.8166, 33.2406, 38.3189, 44.7359, 55.099, 69.2367, 89.0719, 123.634, 239.875, 478.311", \
            "35.6818, 39.0533, 43.1253, 48.7549, 55.2995, 65.1921, 78.3272, 96.7599, 129.216, 241.205, 477.912", \
            "43.2223, 47.2929, 52.1234, 58.613, 65.7578, 75.7629, 88.3992, 105.908, 136.768, 244.563, 477.326", \
            "49.2583, 53.9219, 59.4195, 66.7321, 74.5712, 84.956, 97.4523, 114.452, 144.277, 248.905, 477.762", \
            "54.938, 60.164, 66.3041, 74.4347, 83.0178, 93.923, 106.465, 123.157, 152.211, 254.204, 479.279", \
            "68.5527, 75.0811, 82.7053, 92.7472, 103.142, 115.577, 128.701, 145.186, 173.1, 270.381, 487.296"\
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
      capacitance : 0.470576;
      rise_capacitance : 0.470576;
      fall_capacitance : 0.466253;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.497534;
      rise_capacitance : 0.49748;
      fall_capacitance : 0.497534;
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
          index_2 ("0.36, 0.54, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "11.3043, 13.212, 15.0783, 18.2678, 22.2998, 28.5429, 36.6022, 47.3751, 65.2731, 122.092, 236.402", \
            "12.7202, 14.6155, 16.463, 19.6244, 23.6463, 29.9191, 38.0396, 48.8983, 66.9442, 124.078, 238.399", \
            "15.8163, 17.6825, 19.4764, 22.5561, 26.5148, 32.7421, 40.8356, 51.6824, 69.7537, 127.067, 241.354", \
            "21.4329, 23.5998, 25.5524, 28.762, 32.7608, 38.9258, 46.8746, 57.5499, 75.4761, 132.967, 247.582", \
            "25.7543, 28.4461, 30.8397, 34.5882, 38.9584, 45.3339, 53.2965, 63.8789, 81.677, 139.111, 253.554", \
            "29.2486, 32.4806, 35.3735, 39.7868, 44.6862, 51.4851, 59.659, 70.3025, 88.0806, 145.426, 259.5", \
            "34.2332, 38.2466, 41.8767, 47.3689, 53.3014, 61.1779, 70.1508, 81.2922, 99.3345, 156.651, 270.053", \
            "39.465, 44.1824, 48.4801, 55.0536, 62.2306, 71.7167, 82.2031, 94.5745, 113.529, 171.257, 283.97", \
            "46.3111, 51.7704, 56.7754, 64.5697, 73.3299, 85.1798, 98.2661, 113.152, 134.406, 193.872, 306.126", \
            "54.0019, 60.1829, 65.8892, 74.9254, 85.346, 99.7835, 115.898, 133.99, 158.63, 221.622, 334.542"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.54, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "10.3087, 12.053, 13.7835, 16.7778, 20.5978, 26.5352, 34.1915, 44.3994, 61.3354, 115.127, 223.459", \
            "11.6122, 13.3754, 15.1135, 18.1071, 21.9213, 27.8543, 35.5074, 45.7181, 62.6859, 116.637, 225.121", \
            "13.9189, 15.7356, 17.4834, 20.4655, 24.2711, 30.2158, 37.8895, 48.1177, 65.1068, 119.117, 227.534", \
            "17.583, 19.7153, 21.6793, 24.8964, 28.8656, 34.9385, 42.6786, 52.9163, 69.859, 123.886, 232.689", \
            "20.3344, 22.8635, 25.1708, 28.8506, 33.1957, 39.5788, 47.4888, 57.7754, 74.6429, 128.453, 237.248", \
            "22.5486, 25.4776, 28.1367, 32.307, 37.0891, 43.8881, 52.0855, 62.5402, 79.4572, 133.106, 241.602", \
            "25.6312, 29.2106, 32.4252, 37.3725, 42.9126, 50.55, 59.4493, 70.4563, 87.7968, 141.595, 249.501", \
            "28.6514, 32.9322, 36.7483, 42.5635, 49.0197, 57.7955, 67.7845, 79.795, 98.1178, 152.807, 260.26", \
            "32.1678, 37.2903, 41.8677, 48.8445, 56.6001, 67.1013, 78.8746, 92.6722, 112.936, 169.855, 277.411", \
            "35.5959, 41.5321, 46.8864, 55.1244, 64.3462, 76.8415, 90.7402, 106.75, 129.554, 189.916, 298.758"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.54, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "16.4512, 20.5019, 24.5597, 31.6255, 40.6564, 54.6514, 72.6297, 96.6328, 136.73, 265.307, 521.395", \
            "16.5248, 20.474, 24.4699, 31.4803, 40.5051, 54.5741, 72.7225, 96.992, 137.473, 266.324, 521.853", \
            "17.9496, 21.5558, 25.2921, 31.9638, 40.6897, 54.4712, 72.4217, 96.5637, 136.923, 265.456, 521.31", \
            "23.012, 26.1977, 29.5321, 35.5613, 43.5937, 56.5519, 73.7513, 97.2056, 136.847, 264.524, 521.678", \
            "28.6974, 31.8105, 34.9849, 40.6338, 48.1422, 60.3544, 76.7544, 99.3715, 138.01, 264.095, 520.904", \
            "34.1, 37.3605, 40.5801, 46.1276, 53.3441, 64.9981, 80.6954, 102.504, 140.09, 264.275, 519.868", \
            "42.6204, 46.4132, 49.9744, 55.7881, 62.9514, 74.1007, 88.9244, 109.577, 145.49, 266.121, 518.109", \
            "51.9661, 56.5604, 60.7634, 67.3982, 75.1249, 86.3977, 100.76, 120.473, 154.725, 271.07, 517.31", \
            "64.0675, 69.7325, 75.0057, 83.3551, 92.6984, 105.23, 119.909, 139.107, 171.795, 283.049, 521.05", \
            "77.6102, 84.5019, 91.091, 101.659, 113.283, 128.014, 143.933, 163.443, 195.424, 302.941, 533.294"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.54, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "12.9613, 16.4873, 20.0174, 26.1776, 34.08, 46.3591, 62.1362, 83.1806, 118.302, 230.748, 455.091", \
            "12.9623, 16.4662, 19.9948, 26.1661, 34.0931, 46.4198, 62.2729, 83.4362, 118.748, 231.444, 455.615", \
            "13.7819, 17.0865, 20.5107, 26.5711, 34.3816, 46.546, 62.2338, 83.2403, 118.381, 230.854, 455.238", \
            "17.3333, 20.3642, 23.4893, 29.0555, 36.3446, 47.9121, 63.056, 83.5567, 118.178, 230.101, 455.15", \
            "21.3337, 24.4349, 27.4719, 32.6581, 39.4736, 50.4736, 65.0621, 85.0174, 119.065, 230.099, 454.371", \
            "25.3173, 28.5775, 31.6692, 36.7346, 43.2832, 53.8519, 67.9209, 87.2855, 120.637, 230.572, 453.839", \
            "32.0945, 35.5812, 38.8409, 44.0844, 50.5982, 60.7908, 74.1877, 92.6232, 124.666, 232.169, 453.301", \
            "40.419, 44.1229, 47.6075, 53.2896, 60.1429, 70.3535, 83.3705, 101.06, 131.687, 235.7, 453.326", \
            "52.6838, 56.6567, 60.4589, 66.8558, 74.4589, 85.2107, 98.3191, 115.638, 144.916, 244.393, 456.391", \
            "67.7149, 72.0826, 76.2984, 83.5234, 92.0708, 103.802, 117.549, 135.055, 163.67, 259.695, 465.94"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "10.3642, 12.013, 14.1317, 17.3853, 21.5025, 27.8327, 35.9292, 46.6843, 64.5295, 85.8769, 121.422, 235.728", \
            "11.7216, 13.3653, 15.4592, 18.684, 22.8027, 29.1825, 37.3566, 48.2091, 66.2046, 87.7221, 123.529, 238.395", \
            "14.6457, 16.4007, 18.5597, 21.8159, 25.9253, 32.2658, 40.3986, 51.2256, 69.2117, 90.72, 126.517, 241.33", \
            "19.5872, 21.7979, 24.363, 27.9701, 32.221, 38.5081, 46.4815, 57.1427, 74.9946, 96.4634, 132.27, 247.055", \
            "23.4185, 26.1235, 29.2085, 33.4038, 38.094, 44.6634, 52.7088, 63.3186, 81.0257, 102.357, 138.038, 252.522", \
            "26.5017, 29.6635, 33.2653, 38.1167, 43.4038, 50.506, 58.8613, 69.6136, 87.3365, 108.594, 144.115, 257.954", \
            "30.8209, 34.6635, 39.0605, 45.0003, 51.4123, 59.7207, 68.9842, 80.3687, 98.5309, 119.914, 155.289, 267.844", \
            "35.259, 39.7832, 44.9769, 52.0764, 59.8372, 69.824, 80.5707, 93.1795, 112.422, 134.356, 169.889, 281.217", \
            "40.8597, 46.1867, 52.3057, 60.8127, 70.3648, 82.8182, 95.9725, 110.779, 132.212, 155.496, 191.877, 302.548", \
            "46.8206, 52.9841, 60.0746, 70.06, 81.5119, 96.6797, 112.659, 130.239, 154.674, 180.048, 218.144, 329.627"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "9.94233, 11.4687, 13.435, 16.4733, 20.3454, 26.3231, 33.9731, 44.1403, 61.0596, 81.3513, 115.105, 223.256", \
            "11.2604, 12.7809, 14.7128, 17.7037, 21.5533, 27.5442, 35.2282, 45.4399, 62.43, 82.8273, 116.803, 225.332", \
            "13.9231, 15.5802, 17.5951, 20.6311, 24.4826, 30.4513, 38.1135, 48.311, 65.2844, 85.6575, 119.642, 228.175", \
            "18.2253, 20.367, 22.8303, 26.2831, 30.3396, 36.3159, 43.8754, 53.9731, 70.884, 91.2267, 125.126, 233.718", \
            "21.4996, 24.1174, 27.09, 31.1565, 35.7092, 42.0277, 49.6929, 59.7674, 76.5523, 96.7298, 130.449, 239.277", \
            "24.0875, 27.1327, 30.589, 35.2993, 40.4769, 47.374, 55.3744, 65.6074, 82.4203, 102.515, 136.063, 244.729", \
            "27.6333, 31.327, 35.5203, 41.2463, 47.5144, 55.6244, 64.557, 75.4604, 92.7741, 113.034, 146.478, 254.379", \
            "31.1806, 35.56, 40.5094, 47.2855, 54.7694, 64.4445, 74.831, 87.01, 105.54, 126.473, 160.18, 267.136", \
            "35.4753, 40.7021, 46.5623, 54.6159, 63.6598, 75.5249, 88.1711, 102.574, 123.522, 146.049, 180.812, 287.254", \
            "39.7454, 45.8401, 52.6539, 62.06, 72.7658, 87.0205, 102.268, 119.403, 143.558, 168.456, 205.217, 312.618"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "14.144, 17.6536, 22.1849, 29.2229, 38.2451, 52.247, 70.2381, 94.2178, 134.152, 182.082, 262.188, 519.161", \
            "14.1696, 17.5734, 22.0446, 29.0349, 38.033, 52.0635, 70.159, 94.3137, 134.515, 182.671, 262.976, 520.557", \
            "15.613, 18.7219, 22.9507, 29.6812, 38.4448, 52.2428, 70.1729, 94.2249, 134.375, 182.489, 262.615, 519.174", \
            "20.8501, 23.5032, 27.1862, 33.1835, 41.1981, 54.1372, 71.2866, 94.6271, 134.134, 182.041, 262.366, 519.159", \
            "26.697, 29.2861, 32.7341, 38.2447, 45.6068, 57.668, 73.9484, 96.4313, 135.007, 182.369, 262.525, 519.501", \
            "32.169, 34.9443, 38.4353, 43.7913, 50.7717, 62.1922, 77.7679, 99.4843, 137.078, 183.621, 262.976, 518.949", \
            "40.2618, 43.663, 47.6813, 53.4084, 60.3739, 71.3507, 86.1712, 106.829, 142.75, 187.59, 264.824, 517.481", \
            "48.6749, 53.0231, 58.0266, 64.8049, 72.5396, 83.9435, 98.5669, 118.361, 152.413, 195.081, 269.359, 516.856", \
            "60.0004, 65.6425, 72.0244, 80.596, 90.1741, 103.367, 118.749, 138.046, 169.998, 209.947, 280.367, 520.366", \
            "73.4788, 80.5198, 88.3719, 99.0365, 111.015, 126.839, 143.789, 163.293, 193.863, 231.658, 298.817, 531.543"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "12.939, 16.0577, 20.0218, 26.1825, 34.1053, 46.4019, 62.1654, 83.1439, 118.127, 160.2, 230.446, 454.977", \
            "13.0656, 16.0565, 19.9204, 25.9905, 33.8515, 46.1348, 61.9634, 83.0737, 118.254, 160.495, 230.923, 455.855", \
            "14.3857, 17.1358, 20.798, 26.6514, 34.3034, 46.3676, 62.0394, 83.0572, 118.2, 160.42, 230.772, 455.064", \
            "19.1071, 21.6336, 24.9279, 30.2097, 37.2187, 48.4956, 63.4274, 83.7573, 118.252, 160.194, 230.533, 455.115", \
            "24.2813, 26.8634, 30.0646, 35.0537, 41.5588, 52.0732, 66.2263, 85.7555, 119.281, 160.513, 230.393, 455.372", \
            "29.0451, 31.8474, 35.1995, 40.2138, 46.4826, 56.4724, 70.026, 88.8812, 121.472, 161.846, 230.807, 454.961", \
            "36.2906, 39.6595, 43.5741, 49.0833, 55.4675, 65.1364, 78.056, 95.9885, 127.09, 165.909, 232.89, 454.118", \
            "44.449, 48.5488, 53.2062, 59.5455, 66.6234, 76.7433, 89.5059, 106.665, 136.181, 173.198, 237.683, 454.346", \
            "56.1044, 61.1032, 66.5761, 74.0549, 82.6047, 94.3773, 107.832, 124.546, 152.393, 187.3, 248.668, 458.694", \
            "70.1461, 76.1271, 82.473, 91.3202, 101.787, 115.928, 130.825, 147.772, 174.613, 207.888, 266.651, 470.332"\
          );
        }
      }
    }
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
      capacitance : 0.489426;
      rise_capacitance : 0.489426;
      fall_capacitance : 0.488046;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.523343;
      rise_capacitance : 0.523343;
      fall_capacitance : 0.522952;
    }
    pin (B2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.555319;
      rise_capacitance : 0.555319;
      fall_capacitance : 0.554342;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.521213;
      rise_capacitance : 0.521213;
      fall_capacitance : 0.519224;
    }
    pin (Y) {
      direction : output;
      function : "!((A1 * A2) + (B1 * B2))";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 23.04;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "18.3506, 23.2822, 33.0395, 41.5354, 52.4262, 66.8878, 90.9027, 167.791, 323.405", \
            "19.4989, 24.4313, 34.2581, 42.8233, 53.7954, 68.3565, 92.5171, 169.635, 324.707", \
            "21.8662, 26.654, 36.3948, 44.9747, 55.9566, 70.5028, 94.6177, 171.605, 326.043", \
            "25.9786, 30.7978, 40.503, 49.1183, 60.1209, 74.6438, 98.6928, 175.745, 330.534", \
            "31.93, 37.7844, 48.5065, 57.5886, 68.8745, 83.4792, 107.379, 183.909, 338.311", \
            "36.1375, 43.1726, 55.3612, 65.1677, 76.9738, 91.881, 115.82, 191.561, 344.532", \
            "39.4664, 47.4912, 61.1132, 71.7252, 84.2068, 99.6413, 123.951, 199.502, 351.43", \
            "44.2462, 53.6387, 69.4726, 81.479, 95.2903, 111.966, 137.516, 214.227, 365.845", \
            "49.5081, 60.2808, 78.4917, 92.1312, 107.643, 126.088, 153.723, 233.567, 386.823"\
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "13.2473, 16.6974, 23.6052, 29.6045, 37.3072, 47.5156, 64.3694, 117.992, 227.234", \
            "14.4293, 17.8631, 24.7633, 30.7827, 38.4998, 48.7164, 65.5817, 119.233, 228.111", \
            "16.7643, 20.1951, 27.0939, 33.1268, 40.8281, 50.9966, 67.7963, 121.417, 229.88", \
            "21.1163, 24.7571, 31.8061, 37.8932, 45.5879, 55.7033, 72.4504, 126.291, 234.983", \
            "27.8978, 32.472, 40.6158, 47.224, 55.262, 65.5664, 82.3984, 136.325, 244.723", \
            "33.0711, 38.63, 48.1243, 55.4763, 64.1249, 74.9008, 92.0682, 145.874, 253.301", \
            "37.355, 43.7794, 54.5422, 62.6825, 72.0727, 83.5217, 101.304, 155.395, 262.204", \
            "43.6225, 51.3509, 64.0589, 73.5254, 84.3043, 97.168, 116.472, 172.15, 279.127", \
            "50.3778, 59.5403, 74.4101, 85.4317, 97.9341, 112.676, 134.236, 193.199, 302.094"\
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "27.5174, 38.2264, 59.5243, 78.022, 101.747, 133.359, 186.056, 355.133, 695.648", \
            "27.3715, 38.0147, 59.4191, 78.0779, 102.032, 133.938, 187.021, 356.354, 694.846", \
            "27.8161, 38.2637, 59.5553, 78.1238, 101.965, 133.755, 186.764, 356.254, 693.827", \
            "30.625, 40.4359, 60.9436, 79.0053, 102.371, 133.778, 186.579, 356.63, 695.013", \
            "39.2153, 48.2703, 67.2445, 84.2663, 106.624, 137.056, 188.759, 357.088, 694.446", \
            "48.073, 57.2092, 75.4706, 91.8275, 113.418, 142.912, 193.177, 357.986, 692.287", \
            "56.2279, 65.9701, 84.268, 100.313, 121.391, 150.131, 199.122, 360.648, 691.851", \
            "68.9723, 80.2024, 99.5735, 115.635, 136.282, 164.153, 211.555, 368.963, 695.833", \
            "83.7083, 96.814, 118.121, 134.69, 155.321, 182.73, 229.098, 383.684, 707.079"\
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "20.0737, 27.1345, 41.2706, 53.5877, 69.4134, 90.4905, 125.536, 237.573, 463.696", \
            "20.1322, 27.0597, 41.1859, 53.5588, 69.4595, 90.6185, 125.749, 237.713, 462.621", \
            "20.9488, 27.613, 41.504, 53.7183, 69.41, 90.3195, 125.188, 237.095, 461.423", \
            "24.1952, 30.3107, 43.3181, 55.0033, 70.2229, 90.7369, 125.319, 237.391, 461.828", \
            "32.7489, 38.4829, 50.2308, 61.1052, 75.5507, 95.2697, 128.853, 239.019, 461.435", \
            "41.243, 47.2168, 58.6184, 69.0734, 82.939, 101.844, 134.1, 240.934, 459.911", \
            "49.1628, 55.645, 67.2723, 77.5755, 91.0466, 109.271, 140.334, 244.125, 459.949", \
            "62.0242, 69.5743, 82.2026, 92.6121, 105.757, 123.205, 152.802, 252.85, 464.638", \
            "77.6952, 86.5252, 100.688, 111.527, 124.667, 141.718, 170.407, 267.985, 476.872"\
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "17.7837, 22.7341, 27.6687, 32.5647, 41.0773, 51.9608, 66.4172, 90.4658, 167.528, 322.882", \
            "18.9411, 23.9315, 28.8921, 33.8, 42.3425, 53.2904, 67.8479, 92.0533, 169.411, 324.83", \
            "20.8401, 25.8024, 30.8172, 35.7938, 44.4477, 55.506, 70.1624, 94.4611, 171.908, 327.266", \
            "24.4078, 29.543, 34.6372, 39.6612, 48.3588, 59.4442, 74.1166, 98.421, 175.969, 331.649", \
            "29.9116, 36.2048, 41.9798, 47.4176, 56.451, 67.633, 82.2381, 106.323, 183.484, 338.918", \
            "33.2305, 40.5556, 47.1206, 53.1591, 62.8608, 74.4471, 89.2463, 113.38, 190.367, 345.117", \
            "36.5395, 44.8942, 52.3733, 59.2057, 69.9439, 82.3396, 97.7407, 122.38, 199.731, 353.583", \
            "40.215, 49.5838, 58.0482, 65.8068, 77.8866, 91.5384, 108.084, 133.889, 212.501, 365.592", \
            "45.5057, 56.2248, 65.9985, 75.0042, 89.0167, 104.707, 123.332, 151.467, 233.132, 386.355"\
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "13.3364, 16.7138, 20.1506, 23.5897, 29.6127, 37.3428, 47.5963, 64.5628, 118.443, 227.032", \
            "14.6083, 18.0473, 21.5077, 24.944, 30.951, 38.6696, 48.9238, 65.9057, 119.829, 228.364", \
            "17.2682, 20.7215, 24.2258, 27.6896, 33.7224, 41.4597, 51.7309, 68.7351, 122.771, 231.482", \
            "22.5861, 26.2367, 29.823, 33.3056, 39.327, 47.0506, 57.3206, 74.3456, 128.603, 237.629", \
            "31.0178, 35.9946, 40.4739, 44.4972, 50.9366, 58.7746, 68.9882, 85.8546, 139.944, 248.583", \
            "36.4485, 42.6157, 48.0982, 52.9006, 60.1813, 68.5041, 78.9611, 95.9566, 150.101, 258.165", \
            "42.148, 49.471, 56.0207, 61.7835, 70.3493, 79.7062, 90.9827, 108.739, 163.636, 270.946", \
            "48.6713, 57.0704, 64.6575, 71.4434, 81.6188, 92.6348, 105.54, 125.025, 181.833, 288.387", \
            "58.1019, 67.877, 76.7611, 84.8616, 97.3161, 111.027, 126.881, 149.751, 210.769, 317.262"\
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "25.0046, 35.6414, 46.2757, 56.8746, 75.3367, 98.9759, 130.444, 182.936, 351.799, 691.755", \
            "25.0153, 35.5832, 46.222, 56.856, 75.4081, 99.1759, 130.809, 183.547, 352.933, 692.821", \
            "25.4511, 35.8106, 46.3428, 56.91, 75.4045, 99.1689, 130.869, 183.805, 353.697, 693.034", \
            "28.4398, 38.1276, 48.124, 58.2848, 76.2682, 99.5994, 130.957, 183.67, 353.901, 694.44", \
            "37.4344, 46.3618, 55.4028, 64.7509, 81.6097, 103.842, 134.085, 185.445, 353.451, 693.785", \
            "45.3479, 54.3407, 63.1005, 72.0912, 88.3337, 109.866, 139.278, 189.389, 354.337, 691.955", \
            "54.4886, 64.0756, 73.1455, 82.1901, 98.2128, 119.236, 147.823, 196.468, 357.416, 690.643", \
            "65.4315, 76.005, 85.9714, 95.5561, 111.898, 132.705, 160.544, 207.616, 364.008, 691.691", \
            "82.3715, 94.4001, 105.826, 116.449, 133.721, 154.713, 182.02, 227.606, 379.209, 699.784"\
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "20.126, 27.0736, 34.1219, 41.1843, 53.5009, 69.2552, 90.201, 125.123, 237.371, 463.135", \
            "20.1881, 27.0869, 34.1148, 41.1801, 53.5222, 69.319, 90.3249, 125.34, 237.738, 463.278", \
            "21.2862, 27.8546, 34.5819, 41.4175, 53.4922, 69.0983, 89.9919, 125.001, 237.834, 464.051", \
            "25.6151, 31.6352, 37.6708, 43.9141, 55.2279, 70.1916, 90.55, 125.106, 238.01, 465.528", \
            "36.0541, 41.8962, 47.2518, 52.8196, 63.1376, 77.0128, 96.1069, 128.919, 238.484, 464.033", \
            "44.3059, 50.5013, 56.0479, 61.644, 71.749, 85.0803, 103.286, 134.605, 240.417, 462.101", \
            "53.7815, 60.6107, 66.8713, 72.941, 83.2996, 96.3559, 113.813, 143.69, 245.442, 461.857", \
            "65.6189, 73.2298, 80.5187, 87.3882, 98.4212, 111.553, 128.57, 157.3, 255.219, 465.508", \
            "84.7228, 93.5423, 102.249, 110.268, 122.474, 136.169, 153.208, 181.224, 275.591, 478.426"\
          );
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x10) {
          index_1 ("5, 10, 20, 28.75, 40, 62.5, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "16.8508, 21.909, 26.2959, 31.8595, 40.4087, 51.2942, 68.1256, 89.7205, 166.611, 321.43", \
            "17.8412, 22.8596, 27.2575, 32.8568, 41.4817, 52.4774, 69.4712, 91.2321, 168.434, 323.659", \
            "19.9762, 24.9651, 29.385, 34.9987, 43.6436, 54.674, 71.7071, 93.4782, 170.708, 327.009", \
            "22.004, 27.0357, 31.462, 37.0617, 45.671, 56.6505, 73.5992, 95.2727, 172.4, 329.351", \
            "24.529, 29.8162, 34.3131, 39.9252, 48.4941, 59.3873, 76.1871, 97.6909, 174.552, 331.772", \
            "28.8659, 35.0018, 39.8458, 45.6575, 54.3115, 65.1529, 81.7546, 102.972, 179.185, 335.893", \
            "31.6381, 38.4401, 43.6486, 49.7604, 58.6683, 69.6447, 86.2661, 107.384, 183.187, 339.147", \
            "36.109, 44.0805, 50.0726, 56.9628, 66.7106, 78.3381, 95.4133, 116.639, 192.012, 346.456", \
            "40.5635, 49.7638, 56.7153, 64.6952, 75.8216, 88.7145, 106.898, 128.703, 204.249, 357.274", \
            "45.2814, 55.778, 63.8286, 73.1525, 86.14, 100.925, 120.991, 144.049, 220.856, 373.061", \
            "51.667, 63.8215, 73.3226, 84.4614, 100.051, 117.656, 140.907, 166.545, 247.065, 399.953"\
          );
        }
        cell_fall (delay_template_11x10) {
          index_1 ("5, 10, 20, 28.75, 40, 62.5, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "11.4629, 15.1, 18.2205, 22.1644, 28.2109, 35.892, 47.7383, 62.8922, 116.634, 224.955", \
            "12.7731, 16.3549, 19.432, 23.3588, 29.436, 37.1996, 49.1876, 64.4993, 118.607, 227.358", \
            "15.3629, 19.0238, 22.1016, 26.011, 32.0898, 39.8849, 51.9229, 67.2623, 121.307, 230.245", \
            "17.6436, 21.5245, 24.6699, 28.5938, 34.6518, 42.4026, 54.37, 69.6333, 123.589, 232.766", \
            "20.3357, 24.6269, 27.9602, 31.9813, 38.0583, 45.7589, 57.6164, 72.7575, 126.588, 235.919", \
            "24.7121, 29.9231, 33.8311, 38.3003, 44.6878, 52.4787, 64.252, 79.2206, 132.767, 241.838", \
            "27.4628, 33.3424, 37.748, 42.6861, 49.5043, 57.5443, 69.4211, 84.37, 137.737, 246.333", \
            "32.0293, 39.0439, 44.3656, 50.2727, 58.1533, 67.0032, 79.4867, 94.7184, 148.007, 255.591", \
            "36.862, 45.0216, 51.2749, 58.2521, 67.5108, 77.7022, 91.5391, 107.674, 161.543, 268.289", \
            "42.2556, 51.6221, 58.8097, 66.9066, 77.7947, 89.8844, 105.995, 123.901, 179.586, 286.246", \
            "49.6607, 60.6893, 69.117, 78.7391, 91.9722, 106.971, 126.866, 148.089, 208.41, 316.993"\
          );
        }
        rise_transition (delay_template_11x10) {
          index_1 ("5, 10, 20, 28.75, 40, 62.5, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "24.9632, 35.6214, 44.9239, 56.8531, 75.3571, 99.093, 135.974, 183.425, 352.813, 691.064", \
            "25.0834, 35.607, 44.8698, 56.806, 75.3859, 99.2592, 136.357, 184.021, 353.507, 691.556", \
            "25.771, 35.8709, 45.0224, 56.906, 75.4584, 99.3385, 136.507, 184.312, 354.267, 693.647", \
            "27.4065, 37.0159, 45.8605, 57.4623, 75.706, 99.3095, 136.197, 183.8, 353.71, 694.343", \
            "30.2187, 39.2413, 47.6039, 58.7474, 76.4835, 99.6227, 136.01, 183.193, 352.592, 694.068", \
            "36.4078, 44.8523, 52.5107, 62.8853, 79.6839, 101.91, 137.251, 183.472, 351.206, 692.494", \
            "41.0499, 49.5217, 56.9496, 66.9693, 83.2361, 104.868, 139.455, 184.93, 351.172, 691.361", \
            "49.3694, 58.5206, 66.074, 75.9469, 91.6839, 112.472, 145.779, 189.862, 353.005, 689.827", \
            "58.5363, 68.967, 77.2733, 87.6619, 103.494, 123.75, 155.824, 198.386, 357.744, 689.387", \
            "69.1373, 81.3201, 90.9381, 102.53, 119.211, 139.39, 170.446, 211.52, 366.699, 691.524", \
            "84.8001, 99.6579, 111.369, 125.036, 143.575, 164.439, 195.012, 234.799, 385.292, 700.702"\
          );
        }
        fall_transition (delay_template_11x10) {
          index_1 ("5, 10, 20, 28.75, 40, 62.5, 80, 115, 160, 220, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "17.0723, 24.0758, 30.2762, 38.2513, 50.5949, 66.3598, 90.7731, 122.152, 234.403, 459.258", \
            "17.1447, 24.0708, 30.2258, 38.1697, 50.5196, 66.3545, 90.9334, 122.524, 235.056, 459.759", \
            "18.1926, 24.714, 30.6594, 38.399, 50.5308, 66.2165, 90.7384, 122.391, 235.188, 460.303", \
            "19.9963, 26.0768, 31.722, 39.1721, 50.9897, 66.4028, 90.6518, 122.108, 234.861, 461.015", \
            "22.834, 28.4754, 33.7641, 40.8564, 52.2642, 67.2815, 91.0613, 122.083, 234.25, 461.21", \
            "28.7891, 34.0866, 38.9581, 45.5492, 56.2726, 70.5313, 93.3081, 123.277, 233.317, 459.766", \
            "33.2296, 38.5987, 43.3611, 49.7364, 60.0761, 73.8474, 95.9283, 125.117, 233.294, 458.165", \
            "41.4202, 47.332, 52.2101, 58.4995, 68.4644, 81.5971, 102.618, 130.513, 235.216, 455.848", \
            "50.8641, 57.6918, 63.0629, 69.7328, 79.8757, 92.7608, 112.954, 139.633, 240.655, 455.668", \
            "62.1757, 70.1932, 76.4301, 84.0314, 95.0864, 108.28, 128.001, 153.627, 251.023, 459.62", \
            "79.2154, 89.0499, 96.7609, 106.051, 118.985, 133.285, 153.124, 177.986, 271.804, 472.732"\
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "17.7264, 22.6798, 27.0191, 32.534, 41.0385, 51.9099, 66.3635, 90.4507, 167.8, 322.819", \
            "18.6574, 23.6432, 27.9654, 33.4823, 42.0436, 53.032, 67.6488, 91.9441, 169.294, 323.109", \
            "21.0157, 25.9978, 30.2958, 35.8133, 44.4119, 55.4477, 70.0896, 94.3608, 171.661, 326.007", \
            "25.7868, 30.8954, 35.2292, 40.7851, 49.4031, 60.3891, 74.9034, 98.9809, 176.362, 331.934", \
            "33.8286, 40.1346, 45.008, 50.9153, 59.7334, 70.7443, 85.1945, 109.204, 186.739, 341.818", \
            "38.9442, 46.4602, 52.0961, 58.7036, 68.2464, 79.8211, 94.6873, 119.015, 196.548, 350.092", \
            "43.9396, 52.7332, 59.3486, 67.0234, 77.8736, 90.6243, 106.461, 131.596, 209.395, 361.059", \
            "50.0917, 60.3232, 68.1832, 77.3546, 90.2352, 105.015, 122.711, 149.599, 228.729, 378.756", \
            "56.8433, 68.4411, 77.5303, 88.2253, 103.257, 120.336, 140.344, 169.697, 251.685, 401.743"\
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "11.66, 15.2019, 18.2658, 22.1578, 28.1764, 35.8893, 46.1357, 63.1247, 117.137, 225.542", \
            "12.7427, 16.3164, 19.4199, 23.3608, 29.4405, 37.2121, 47.5117, 64.5358, 118.342, 226.115", \
            "14.876, 18.5646, 21.7221, 25.7049, 31.8173, 39.6023, 49.8919, 66.864, 120.565, 228.789", \
            "18.7599, 22.9489, 26.2952, 30.3771, 36.5072, 44.2353, 54.4321, 71.3089, 125.235, 234.397", \
            "24.5701, 29.9137, 33.9502, 38.6546, 45.3705, 53.4728, 63.8865, 80.928, 135.209, 243.914", \
            "28.3923, 34.6299, 39.3149, 44.7039, 52.2091, 60.9784, 71.9296, 89.4465, 144.062, 251.727", \
            "32.3777, 39.6056, 45.0606, 51.3146, 59.9101, 69.7083, 81.5831, 99.9897, 155.334, 262.007", \
            "37.4367, 45.9601, 52.4497, 59.9059, 70.1038, 81.5354, 95.0002, 115.067, 172.186, 278.566", \
            "42.857, 52.7876, 60.3892, 69.1484, 81.1263, 94.455, 109.874, 132.141, 192.261, 299.981"\
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "27.4551, 38.1981, 47.6429, 59.6756, 78.2381, 101.992, 133.631, 186.45, 356.254, 695.188", \
            "27.3552, 37.9732, 47.3872, 59.4395, 78.1029, 102.04, 133.934, 187.089, 356.893, 693.497", \
            "28.056, 38.4239, 47.7067, 59.6323, 78.1653, 102.022, 133.919, 187.228, 357.607, 694.098", \
            "32.0638, 41.6269, 50.3099, 61.608, 79.3938, 102.571, 133.9, 186.84, 358.224, 698.251", \
            "42.3316, 51.3595, 59.3205, 69.6471, 86.0125, 107.606, 137.223, 188.122, 356.98, 698.227", \
            "50.6027, 60.1989, 68.2356, 78.3497, 94.1154, 114.831, 143.303, 192.461, 357.298, 695.472", \
            "59.8948, 70.8011, 79.4676, 89.8865, 105.558, 125.767, 153.353, 200.897, 361.12, 694.056", \
            "72.3639, 85.5567, 95.6122, 107.076, 123.379, 143.564, 170.554, 216.626, 371.855, 697.481", \
            "86.6963, 102.503, 114.245, 127.144, 144.614, 165.309, 192.232, 237.518, 389.199, 707.938"\
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 3.96, 5.76, 11.52, 23.04");
          values ( \
            "17.0543, 24.1226, 30.3613, 38.3348, 50.6466, 66.3921, 87.3559, 122.368, 234.98, 459.824", \
            "17.0917, 24.0708, 30.2304, 38.1291, 50.401, 66.1795, 87.2434, 122.422, 235.066, 458.903", \
            "17.9385, 24.6505, 30.6789, 38.4642, 50.6334, 66.3457, 87.3661, 122.507, 235.049, 458.61", \
            "21.4395, 27.3954, 32.993, 40.3878, 52.1148, 67.3874, 87.9554, 122.632, 235.187, 460.128", \
            "30.3535, 35.7452, 40.7514, 47.4303, 58.1601, 72.3238, 91.6831, 124.933, 235.682, 460.162", \
            "37.7149, 43.3009, 48.2822, 54.7974, 65.1435, 78.7327, 97.3178, 129.401, 237.497, 459.331", \
            "46.3782, 52.545, 57.833, 64.5092, 74.8025, 88.0511, 105.992, 136.901, 241.779, 459.71", \
            "58.8822, 66.0954, 72.0479, 79.2168, 89.7668, 102.861, 120.237, 149.939, 251.13, 463.781", \
            "74.1986, 82.6273, 89.3415, 97.1044, 108.045, 121.156, 138.207, 167.098, 265.519, 473.345"\
          );
        }
      }
    }
  }
}
