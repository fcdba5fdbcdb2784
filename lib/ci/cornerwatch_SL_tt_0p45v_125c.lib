/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_SL_tt_0p45v_125c) {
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
    index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 115, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_10x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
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
      capacitance : 0.538179;
      rise_capacitance : 0.53817;
      fall_capacitance : 0.538179;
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
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "18.8089, 22.9185, 30.4342, 44.8548, 73.168, 129.401, 242.457", \
            "20.0606, 24.1478, 31.6866, 46.0567, 74.3307, 130.564, 243.476", \
            "22.7021, 26.7246, 34.2998, 48.6857, 76.9562, 133.172, 245.97", \
            "27.2587, 31.3194, 38.8472, 53.1727, 81.4436, 137.664, 250.422", \
            "30.4173, 34.568, 42.0911, 56.4086, 84.7035, 140.921, 253.667", \
            "33.7011, 37.9691, 45.54, 59.9172, 88.2563, 144.452, 257.186", \
            "37.7352, 42.1812, 49.8752, 64.3938, 92.7967, 148.954, 261.683", \
            "41.7862, 46.4526, 54.3276, 69.0147, 97.482, 153.623, 266.377", \
            "46.6469, 51.6145, 59.7718, 74.6617, 103.221, 159.427, 272.259", \
            "51.4429, 56.713, 65.1916, 80.2911, 108.992, 165.381, 278.337"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "20.984, 24.7434, 31.0495, 42.3766, 64.0594, 106.832, 192.757", \
            "22.1238, 25.8772, 32.1828, 43.4699, 65.1253, 107.873, 193.95", \
            "24.7009, 28.3808, 34.6983, 46.0396, 67.7132, 110.35, 196.387", \
            "29.6443, 33.3816, 39.7087, 51.0276, 72.6531, 115.185, 201.087", \
            "33.301, 37.1459, 43.5318, 54.8838, 76.5263, 119.06, 204.895", \
            "37.2274, 41.1973, 47.7101, 59.1957, 80.9155, 123.485, 209.259", \
            "42.2216, 46.3647, 53.1011, 64.8505, 86.7132, 129.351, 215.071", \
            "47.4813, 51.8303, 58.8381, 70.8912, 92.916, 135.664, 221.383", \
            "54.2244, 58.8512, 66.2489, 78.6664, 100.917, 143.903, 229.734", \
            "61.4975, 66.4067, 74.2353, 87.0234, 109.586, 152.97, 239.06"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.3583, 22.2715, 38.2173, 70.8533, 136.984, 269.418, 535.745", \
            "14.2798, 22.1617, 38.1247, 70.669, 136.765, 269.088, 534.102", \
            "14.3714, 22.1763, 38.2035, 70.6418, 136.732, 269.448, 533.429", \
            "15.3537, 22.8808, 38.7133, 70.9319, 136.911, 269.991, 533.869", \
            "16.4611, 23.7775, 39.3217, 71.3082, 137.086, 270.142, 534.262", \
            "17.8604, 24.9924, 40.1888, 71.8733, 137.333, 270.161, 534.556", \
            "19.8656, 26.8387, 41.6191, 72.867, 137.799, 270.125, 534.766", \
            "22.2056, 29.0874, 43.5039, 74.2664, 138.565, 270.235, 534.963", \
            "25.503, 32.337, 46.403, 76.5695, 140.073, 270.909, 535.516", \
            "29.3258, 36.1398, 49.9506, 79.5857, 142.387, 272.503, 536.821"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.205, 18.7512, 29.7783, 52.2868, 97.9769, 190.55, 377.27", \
            "13.1945, 18.7533, 29.756, 52.1413, 97.8151, 190.361, 376.288", \
            "13.1847, 18.7282, 29.7604, 52.0909, 97.7827, 190.546, 375.955", \
            "14.0994, 19.4162, 30.2663, 52.4257, 97.9431, 190.63, 375.984", \
            "15.3825, 20.5016, 31.077, 52.9866, 98.2688, 190.782, 376.266", \
            "17.0382, 21.999, 32.2717, 53.8304, 98.7667, 191.019, 376.658", \
            "19.3061, 24.1462, 34.1232, 55.2203, 99.6109, 191.392, 377.125", \
            "21.7944, 26.5614, 36.3419, 57.0294, 100.797, 191.934, 377.532", \
            "25.175, 29.8896, 39.5394, 59.8247, 102.846, 193.078, 378.128", \
            "29.0668, 33.7524, 43.3532, 63.3314, 105.733, 195.101, 379.282"\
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
      capacitance : 0.625213;
      rise_capacitance : 0.625213;
      fall_capacitance : 0.624784;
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
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "7.48789, 9.27928, 11.0671, 14.1777, 18.1648, 24.3588, 32.3004, 42.8418, 60.3448, 81.3452, 116.408, 228.574", \
            "8.65883, 10.4821, 12.2669, 15.3652, 19.3496, 25.5518, 33.5071, 44.0763, 61.6342, 82.6798, 117.744, 229.521", \
            "10.9564, 13.0158, 14.8921, 18.0047, 21.9276, 28.039, 35.9446, 46.518, 64.1387, 85.2646, 120.394, 231.952", \
            "14.3173, 17.0179, 19.3655, 23.0095, 27.2743, 33.545, 41.4032, 51.8037, 69.1515, 90.0942, 125.153, 236.951", \
            "16.6558, 19.8698, 22.6784, 26.9995, 31.8932, 38.7057, 46.7934, 57.1669, 74.3139, 95.0638, 129.963, 241.749", \
            "18.5693, 22.1774, 25.3529, 30.2701, 35.808, 43.3081, 51.8588, 62.4717, 79.69, 100.384, 135.16, 246.74", \
            "21.4131, 25.5596, 29.2227, 34.9482, 41.4446, 50.159, 59.7864, 71.2516, 89.1032, 109.999, 144.713, 255.766", \
            "24.4902, 29.1954, 33.354, 39.8651, 47.2908, 57.3256, 68.3786, 81.2405, 100.422, 121.99, 156.965, 267.507", \
            "28.4396, 33.8595, 38.6734, 46.1952, 54.7245, 66.3507, 79.3336, 94.3467, 115.912, 138.994, 174.991, 285.706", \
            "32.6561, 38.7939, 44.2876, 52.8792, 62.6059, 75.9218, 90.9488, 108.345, 132.828, 158.093, 196.021, 308.489"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "6.20091, 7.54116, 8.89934, 11.256, 14.2624, 18.9421, 24.9799, 33.0268, 46.3986, 62.421, 89.1176, 174.455", \
            "7.44015, 8.80911, 10.1662, 12.5272, 15.5509, 20.2392, 26.2576, 34.2843, 47.6584, 63.6846, 90.3367, 175.352", \
            "9.56379, 11.2224, 12.7173, 15.1605, 18.1863, 22.8436, 28.8506, 36.9028, 50.3375, 66.4081, 93.0609, 177.844", \
            "12.2749, 14.663, 16.7296, 19.8721, 23.4003, 28.364, 34.4097, 42.3175, 55.4649, 71.3248, 97.8632, 182.726", \
            "14.0294, 16.9502, 19.4882, 23.3348, 27.5595, 33.2199, 39.6904, 47.7429, 60.8032, 76.495, 102.849, 187.6", \
            "15.3616, 18.6824, 21.5792, 26.007, 30.8916, 37.3481, 44.4764, 52.9858, 66.3136, 82.038, 108.301, 192.879", \
            "17.1393, 21.0051, 24.3903, 29.6219, 35.4748, 43.2389, 51.6663, 61.3488, 75.7119, 91.9115, 118.315, 202.563", \
            "18.8113, 23.2383, 27.1302, 33.1695, 39.9717, 49.0974, 59.0727, 70.4122, 86.5894, 103.923, 131.031, 215.132", \
            "20.5509, 25.7021, 30.2622, 37.3383, 45.2769, 56.0159, 67.9594, 81.6356, 100.76, 120.325, 149.304, 234.388", \
            "21.9007, 27.7751, 33.0231, 41.1784, 50.3268, 62.7402, 76.6851, 92.8073, 115.289, 137.761, 169.711, 257.91"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "11.4412, 15.5758, 19.7403, 27.0012, 36.2784, 50.6505, 69.1319, 93.8081, 134.908, 184.159, 266.345, 529.618", \
            "12.1001, 15.9989, 20.0091, 27.1169, 36.3031, 50.613, 69.0676, 93.7721, 134.954, 184.26, 266.449, 529.374", \
            "14.7758, 18.2259, 21.843, 28.4162, 37.1224, 50.9401, 68.9805, 93.3525, 134.444, 184.104, 266.971, 529.503", \
            "20.9016, 24.1524, 27.448, 33.4074, 41.403, 54.3068, 71.3906, 94.7841, 134.893, 184.053, 266.724, 529.466", \
            "26.4141, 29.9557, 33.3529, 39.2012, 46.8412, 59.1153, 75.4448, 97.9748, 136.958, 185.159, 266.88, 529.214", \
            "31.3144, 35.3157, 39.0229, 45.0762, 52.6463, 64.5683, 80.358, 102.184, 140.124, 187.317, 267.919, 529.309", \
            "39.0719, 43.892, 48.2627, 55.0213, 62.9411, 74.8062, 90.1041, 111.048, 147.426, 192.92, 271.405, 529.897", \
            "48.3145, 53.9447, 59.0269, 66.7954, 75.5987, 88.0932, 103.438, 123.839, 158.785, 202.457, 278.377, 531.814", \
            "61.8715, 68.2724, 74.0669, 83.1677, 93.5269, 107.637, 123.908, 144.399, 178.295, 220.162, 293.092, 538.653", \
            "78.3077, 85.3309, 91.8147, 102.299, 114.375, 130.568, 148.459, 169.852, 203.726, 244.629, 315.312, 552.983"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "8.00185, 10.8604, 13.7485, 18.778, 25.2232, 35.2694, 48.236, 65.5249, 94.2611, 128.717, 186.274, 370.176", \
            "8.80574, 11.4076, 14.13, 19.0108, 25.3733, 35.3406, 48.2245, 65.47, 94.2151, 128.667, 186.117, 369.584", \
            "11.5847, 13.8354, 16.2005, 20.5566, 26.4342, 35.9191, 48.4279, 65.3921, 94.0247, 128.639, 186.387, 369.391", \
            "17.3727, 19.6556, 21.8783, 25.7938, 31.057, 39.7085, 51.3508, 67.4383, 95.1404, 129.164, 186.451, 369.008", \
            "22.5501, 25.1713, 27.5907, 31.6007, 36.739, 44.9429, 55.8861, 71.1257, 97.7541, 130.874, 187.209, 368.877", \
            "27.3584, 30.3605, 33.0606, 37.3667, 42.6363, 50.6782, 61.1391, 75.6948, 101.358, 133.566, 188.848, 369.282", \
            "35.249, 38.8765, 42.0741, 46.9825, 52.6925, 60.8653, 70.9769, 84.8012, 109.143, 139.858, 193.189, 370.489", \
            "44.7901, 49.0765, 52.8205, 58.462, 64.828, 73.5837, 83.9273, 97.521, 120.807, 149.962, 200.971, 373.331", \
            "58.8097, 63.8152, 68.2139, 74.9607, 82.4161, 92.451, 103.884, 117.988, 140.693, 168.338, 216.716, 382.029", \
            "75.7821, 81.4233, 86.5118, 94.5192, 103.403, 115.288, 128.459, 143.775, 166.801, 193.719, 240.218, 399.036"\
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
      capacitance : 0.495171;
      rise_capacitance : 0.495171;
      fall_capacitance : 0.494387;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.521907;
      rise_capacitance : 0.521867;
      fall_capacitance : 0.521907;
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
          index_1 ("5, 10, 20, 40, 80, 115, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "8.60455, 11.1805, 13.856, 16.5315, 21.8621, 27.168, 35.0926, 48.2388, 63.9456, 90.0226, 174.15", \
            "9.76306, 12.3047, 14.9894, 17.685, 23.0376, 28.3516, 36.2832, 49.4491, 65.1951, 91.3547, 175.568", \
            "12.382, 14.956, 17.5818, 20.2449, 25.5551, 30.8322, 38.7132, 51.8107, 67.5106, 93.6685, 178.007", \
            "16.4008, 19.693, 22.6916, 25.5755, 31.0899, 36.3938, 44.1729, 56.9913, 72.3689, 98.192, 182.677", \
            "22.0848, 26.6761, 30.6984, 34.3472, 40.9274, 46.9087, 55.2607, 68.3917, 83.6918, 109.154, 192.687", \
            "26.1605, 31.4428, 36.119, 40.3411, 47.9034, 54.6827, 63.9394, 77.9926, 93.801, 119.429, 201.785", \
            "30.8396, 36.7762, 42.0914, 46.8745, 55.4351, 63.1208, 73.5716, 89.0982, 105.942, 132.241, 213.663", \
            "38.2073, 45.0953, 51.2667, 56.7624, 66.5848, 75.5134, 87.8137, 105.99, 125.039, 153.259, 234.944", \
            "44.8132, 52.5014, 59.3583, 65.4294, 76.288, 86.2452, 100.103, 120.648, 141.881, 172.356, 255.868"\
          );
        }
        cell_fall (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.46506, 9.85099, 12.2873, 14.7305, 19.6062, 24.462, 31.7175, 43.7462, 58.1012, 81.9652, 159.349", \
            "8.16232, 10.592, 13.0287, 15.4761, 20.37, 25.2456, 32.5261, 44.6018, 59.026, 82.981, 160.107", \
            "9.29644, 12.04, 14.5907, 17.0714, 21.9349, 26.7465, 33.9431, 45.9472, 60.3757, 84.4253, 161.572", \
            "10.7421, 14.1852, 17.136, 19.857, 24.9677, 29.8713, 37.0756, 48.9629, 63.2124, 87.0433, 164.218", \
            "11.849, 16.375, 20.1481, 23.5192, 29.6161, 35.2203, 43.1113, 55.5348, 69.9185, 93.59, 170.074", \
            "11.9816, 17.2379, 21.6258, 25.511, 32.4568, 38.7393, 47.4084, 60.6708, 75.5895, 99.5765, 175.516", \
            "11.6377, 17.6433, 22.7048, 27.1614, 35.0655, 42.1462, 51.7965, 66.2545, 82.0906, 106.855, 182.856", \
            "10.2575, 17.2714, 23.3049, 28.6034, 37.934, 46.2296, 57.444, 73.9787, 91.6219, 118.274, 196.092", \
            "8.48948, 16.2409, 23.0183, 28.9802, 39.4539, 48.7401, 61.2614, 79.6229, 98.9922, 127.68, 208.389"\
          );
        }
        rise_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "13.2305, 19.2765, 25.5103, 31.7658, 44.2287, 56.6272, 75.165, 105.99, 142.904, 204.385, 401.19", \
            "13.8311, 19.6881, 25.735, 31.8517, 44.1473, 56.454, 74.9185, 105.74, 142.791, 204.615, 402.326", \
            "16.2314, 21.6557, 27.2761, 33.0379, 44.8058, 56.7458, 74.8452, 105.35, 142.284, 204.143, 402.16", \
            "22.2075, 27.1784, 32.1982, 37.426, 48.3725, 59.6939, 77.0448, 106.557, 142.594, 203.47, 400.845", \
            "33.2032, 38.8992, 44.0628, 49.1394, 59.4186, 69.8509, 85.748, 113.016, 146.963, 205.67, 401.178", \
            "41.6578, 48.3699, 54.2332, 59.6783, 70.0683, 80.1738, 95.2857, 121.171, 153.726, 210.801, 403.409", \
            "51.812, 59.5123, 66.2093, 72.2424, 83.2852, 93.5753, 108.487, 133.548, 164.955, 220.253, 407.687", \
            "68.9449, 77.5807, 85.2509, 92.1899, 104.848, 116.323, 132.175, 157.393, 188, 241.165, 419.516", \
            "85.3307, 94.428, 102.758, 110.44, 124.656, 137.495, 154.76, 181, 211.684, 263.769, 435.137"\
          );
        }
        fall_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "10.1826, 15.3497, 20.7182, 26.1287, 36.9389, 47.7023, 63.7883, 90.4922, 122.409, 175.604, 346.806", \
            "10.6269, 15.6402, 20.8885, 26.2025, 36.8882, 47.5864, 63.6292, 90.355, 122.413, 175.884, 347.394", \
            "12.6022, 17.2176, 22.1426, 27.1995, 37.5074, 47.9379, 63.697, 90.1529, 122.113, 175.664, 347.554", \
            "17.5687, 21.8295, 26.32, 30.9628, 40.5785, 50.4543, 65.5416, 91.1429, 122.352, 175.06, 346.334", \
            "27.5822, 32.1172, 36.558, 40.9697, 49.9161, 59.0256, 72.9776, 96.9321, 126.587, 177.551, 347.109", \
            "35.8171, 40.7436, 45.4528, 50.0054, 58.9786, 67.9052, 81.3963, 104.422, 132.98, 182.471, 349.36", \
            "45.836, 51.2429, 56.3448, 61.1704, 70.474, 79.5221, 92.9087, 115.309, 142.845, 190.681, 353.343", \
            "62.6767, 68.706, 74.3983, 79.6765, 89.7091, 99.2879, 113.061, 135.266, 161.905, 207.809, 363.567", \
            "78.8315, 85.1676, 91.3052, 96.9734, 107.698, 117.848, 132.185, 154.698, 181.143, 226.085, 376.618"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.77914, 10.5206, 13.2092, 15.8905, 20.5794, 26.5818, 35.8382, 47.641, 63.3038, 89.3686, 173.225", \
            "8.90034, 11.8494, 14.5358, 17.1802, 21.8104, 27.7738, 37.0342, 48.898, 64.6683, 90.8857, 174.968", \
            "11.3044, 14.4756, 17.1588, 19.7475, 24.2702, 30.1403, 39.3235, 51.1384, 66.883, 93.0999, 177.264", \
            "14.6696, 18.6923, 21.9783, 24.907, 29.6384, 35.4884, 44.4798, 56.0298, 71.4923, 97.4564, 181.656", \
            "17.1987, 21.9403, 25.8442, 29.2609, 34.5384, 40.7128, 49.8366, 61.332, 76.6254, 102.333, 186.044", \
            "19.2979, 24.631, 29.0561, 32.925, 38.8141, 45.4882, 55.0121, 66.6961, 82.0116, 107.593, 190.683", \
            "22.814, 29.088, 34.3464, 38.9586, 45.97, 53.7693, 64.4883, 77.0465, 92.897, 118.68, 200.793", \
            "25.8728, 32.8571, 38.7539, 43.945, 51.8966, 60.771, 72.8431, 86.6276, 103.45, 129.892, 211.622", \
            "30.6695, 38.5952, 45.3663, 51.3607, 60.6583, 71.1709, 85.5104, 101.629, 120.556, 148.73, 231.082", \
            "36.1943, 45.0974, 52.7992, 59.6628, 70.4106, 82.6997, 99.574, 118.443, 140.068, 170.855, 255.634"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.23264, 9.68104, 12.1223, 14.556, 18.8142, 24.2765, 32.7265, 43.5395, 57.9279, 81.9094, 159.2", \
            "8.2453, 10.8906, 13.3405, 15.7403, 19.933, 25.343, 33.7777, 44.6319, 59.1062, 83.1946, 160.427", \
            "10.0855, 13.0126, 15.5394, 17.9441, 22.0891, 27.4406, 35.8263, 46.6471, 61.0894, 85.135, 162.269", \
            "12.2899, 16.0635, 19.2891, 22.1718, 26.733, 32.2233, 40.5298, 51.1119, 65.2192, 88.8677, 165.709", \
            "13.677, 18.1562, 22.0155, 25.4383, 30.6751, 36.6492, 45.2431, 55.8491, 69.8036, 93.1554, 169.403", \
            "14.6085, 19.6967, 24.0538, 27.9093, 33.7784, 40.3539, 49.5109, 60.4453, 74.5257, 97.8293, 173.592", \
            "15.7547, 21.8523, 27.0257, 31.5832, 38.5435, 46.3067, 56.8594, 68.9371, 83.8322, 107.629, 182.958", \
            "16.4455, 23.3005, 29.1455, 34.2959, 42.1928, 51.0201, 62.9737, 76.4325, 92.5407, 117.317, 192.808", \
            "17.1247, 24.9264, 31.7057, 37.7101, 46.976, 57.3834, 71.5276, 87.3904, 105.89, 132.917, 209.909", \
            "17.4803, 26.1613, 33.8568, 40.7231, 51.3879, 63.4397, 79.9175, 98.4505, 119.832, 150.036, 230.7"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "10.9205, 17.1464, 23.2852, 29.4233, 40.1586, 53.9466, 75.4048, 103.062, 140.059, 201.863, 398.484", \
            "11.4697, 17.282, 23.3013, 29.43, 40.2325, 54.13, 75.7194, 103.483, 140.562, 202.446, 399.765", \
            "13.9516, 19.1535, 24.7091, 30.4821, 40.8366, 54.3437, 75.5542, 103.06, 139.973, 201.68, 398.866", \
            "20.1307, 24.9929, 29.9144, 35.0328, 44.4033, 56.992, 77.2835, 104.07, 140.409, 201.658, 399.479", \
            "25.8186, 30.9733, 35.8597, 40.7703, 49.6456, 61.6013, 81.0317, 106.904, 142.306, 202.549, 399.592", \
            "30.8792, 36.5972, 41.8009, 46.7926, 55.5201, 67.0968, 85.8387, 110.842, 145.232, 204.201, 399.279", \
            "40.01, 46.9443, 53.1168, 58.6688, 67.7132, 79.089, 97.0158, 120.692, 153.299, 209.722, 399.733", \
            "48.5657, 56.456, 63.5088, 69.7295, 79.4804, 91.2013, 108.99, 131.909, 163.204, 217.541, 402.833", \
            "62.978, 71.9124, 79.9969, 87.2116, 98.4183, 111.373, 129.875, 152.391, 182.323, 234.203, 413.311", \
            "81.0034, 90.6961, 99.6209, 107.814, 120.718, 135.371, 155.266, 178.092, 207.406, 257.69, 431.783"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "10.0826, 15.4915, 20.8407, 26.1807, 35.5079, 47.4661, 66.051, 90.014, 122.124, 175.851, 347.095", \
            "10.8313, 15.7414, 20.8977, 26.1696, 35.4913, 47.4873, 66.1257, 90.146, 122.335, 176.156, 347.482", \
            "13.6733, 18.0127, 22.6044, 27.4682, 36.3296, 47.9336, 66.1464, 89.8333, 121.802, 175.459, 346.762", \
            "19.5077, 23.9828, 28.0743, 32.3664, 40.3859, 51.1305, 68.3638, 91.2004, 122.392, 175.224, 346.28", \
            "24.5592, 29.7237, 34.0886, 38.3504, 46.0087, 56.1416, 72.5061, 94.4403, 124.663, 176.292, 345.714", \
            "29.3518, 35.099, 39.9015, 44.3714, 52.0142, 61.8392, 77.5984, 98.7556, 128.031, 178.387, 345.567", \
            "38.5078, 45.1181, 50.7058, 55.6875, 63.7174, 73.5673, 88.8816, 109.056, 136.845, 184.989, 347.46", \
            "47.2801, 54.51, 60.6909, 66.137, 74.7455, 85.0523, 100.565, 120.384, 147.268, 193.795, 352.125", \
            "62.0263, 70.0305, 77.0099, 83.1917, 92.9197, 104.349, 120.838, 140.823, 167.022, 211.796, 364.592", \
            "80.3847, 89.1586, 97.0141, 104.062, 115.166, 128.039, 145.97, 166.671, 192.794, 236.503, 384.635"\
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
      capacitance : 0.993439;
      rise_capacitance : 0.993365;
      fall_capacitance : 0.993439;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.824275;
      rise_capacitance : 0.821762;
      fall_capacitance : 0.824275;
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
        sdf_cond : "~B";
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.4603, 24.2893, 31.6008, 45.8704, 73.9385, 129.595, 240.76", \
            "21.6349, 25.4452, 32.7504, 46.9992, 75.0816, 130.904, 242.227", \
            "24.1305, 27.8772, 35.1295, 49.367, 77.4473, 133.306, 244.683", \
            "28.252, 31.9028, 39.0337, 53.2234, 81.3057, 137.2, 248.678", \
            "34.2589, 37.8817, 44.9149, 58.9832, 86.9905, 142.779, 254.204", \
            "38.3482, 42.0139, 49.0137, 62.9642, 90.8521, 146.487, 257.759", \
            "42.7897, 46.5227, 53.491, 67.299, 95.0238, 150.477, 261.552", \
            "48.6089, 52.4251, 59.3516, 72.98, 100.492, 155.742, 266.586", \
            "54.8886, 58.7669, 65.6493, 79.1196, 106.454, 161.574, 272.252"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.1277, 22.1392, 25.6052, 31.6251, 42.781, 64.2923, 106.847", \
            "20.7351, 22.7381, 26.2221, 32.2616, 43.4093, 64.9886, 107.699", \
            "22.1106, 24.0764, 27.5244, 33.5956, 44.7681, 66.3659, 109.125", \
            "24.6445, 26.7178, 30.2299, 36.3523, 47.5575, 69.1442, 111.897", \
            "28.2253, 30.5627, 34.3834, 40.7802, 52.2156, 73.9239, 116.696", \
            "30.4704, 32.9604, 37.0361, 43.7251, 55.4345, 77.3538, 120.264", \
            "32.752, 35.3634, 39.7062, 46.7454, 58.7971, 81.0251, 124.191", \
            "35.5358, 38.2619, 42.9182, 50.4043, 62.9236, 85.6262, 129.238", \
            "38.3285, 41.1575, 46.1031, 54.0249, 67.0533, 90.315, 134.493"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.4923, 28.3268, 44.2591, 76.3542, 141.074, 270.964, 530.761", \
            "20.4919, 28.3171, 44.2136, 76.3322, 141.169, 271.095, 530.867", \
            "20.5782, 28.432, 44.2608, 76.3583, 141.203, 271.067, 530.896", \
            "21.2002, 28.9972, 44.5996, 76.5761, 141.391, 271.2, 531.003", \
            "22.8013, 30.3788, 45.5069, 77.0326, 141.568, 271.283, 530.624", \
            "24.0968, 31.4932, 46.3552, 77.4829, 141.624, 271.203, 530.404", \
            "25.6323, 32.8211, 47.4642, 78.1494, 141.725, 271.054, 530.277", \
            "27.8802, 34.776, 49.1702, 79.3103, 142.059, 270.892, 530.251", \
            "30.6089, 37.1645, 51.2818, 80.9055, 142.805, 270.969, 530.408"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.2755, 14.0621, 19.6843, 30.7911, 53.0126, 98.1563, 189.695", \
            "11.2472, 14.0696, 19.6308, 30.6808, 52.9432, 98.2203, 189.796", \
            "11.4561, 14.2671, 19.7468, 30.7055, 52.9084, 98.2014, 189.709", \
            "12.4253, 15.1749, 20.5088, 31.2844, 53.2587, 98.3217, 189.629", \
            "14.6405, 17.3756, 22.4794, 32.9903, 54.6526, 99.1266, 189.836", \
            "16.3937, 19.1548, 24.177, 34.5531, 56.0125, 100.083, 190.34", \
            "18.4333, 21.221, 26.2299, 36.507, 57.7482, 101.451, 191.27", \
            "21.3085, 24.1018, 29.1527, 39.3618, 60.3546, 103.724, 193.089", \
            "24.6525, 27.4149, 32.5237, 42.7155, 63.5378, 106.729, 195.771"\
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "12.7388, 16.3076, 23.3842, 29.5487, 37.4426, 47.8998, 65.2259, 85.9641, 120.514, 231.348", \
            "13.3411, 16.8495, 23.9029, 30.0836, 38.0022, 48.5035, 65.9186, 86.7533, 121.407, 232.38", \
            "14.7432, 18.2486, 25.2016, 31.3146, 39.1709, 49.6326, 67.051, 87.9286, 122.64, 233.616", \
            "17.3031, 21.1607, 28.2477, 34.2857, 41.9962, 52.2804, 69.5065, 90.2922, 125.019, 235.937", \
            "21.2139, 25.8661, 33.8742, 40.3079, 48.2712, 58.6608, 75.793, 96.312, 130.58, 240.47", \
            "24.3793, 29.5732, 38.4703, 45.4942, 54.02, 64.8965, 82.3999, 102.976, 136.989, 245.642", \
            "27.1917, 32.7616, 42.3881, 49.9813, 59.1101, 70.581, 88.6719, 109.543, 143.598, 251.422", \
            "31.587, 37.6556, 48.333, 56.8037, 66.9135, 79.4305, 98.7129, 120.388, 154.984, 262.376", \
            "36.5837, 43.2205, 55.0691, 64.5046, 75.7124, 89.4516, 110.258, 133.144, 168.867, 276.975"\
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "8.94333, 11.4214, 16.3468, 20.6334, 26.1245, 33.4072, 45.4736, 59.8951, 83.8684, 160.515", \
            "9.70115, 12.1906, 17.064, 21.3184, 26.7857, 34.0589, 46.1402, 60.5945, 84.6188, 161.449", \
            "11.1678, 13.7306, 18.5915, 22.8281, 28.2708, 35.5216, 47.5962, 62.0659, 86.1135, 162.926", \
            "13.3535, 16.3794, 21.6365, 25.9658, 31.3934, 38.5526, 50.4801, 64.8577, 88.899, 165.718", \
            "15.9426, 19.8302, 26.3006, 31.2713, 37.2275, 44.7934, 56.9889, 71.3867, 95.2837, 171.458", \
            "17.5427, 22.0106, 29.5423, 35.2656, 41.9889, 50.3083, 63.2912, 78.1675, 102.313, 177.896", \
            "18.6923, 23.5785, 31.9885, 38.403, 45.8651, 54.9602, 68.8675, 84.4457, 109.169, 184.735", \
            "20.042, 25.4943, 35.1538, 42.5839, 51.1606, 61.4832, 76.9874, 93.9445, 120.066, 196.804", \
            "20.9872, 27.0632, 37.9883, 46.4275, 56.1442, 67.7808, 85.098, 103.753, 131.847, 211.343"\
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "21.9406, 30.0569, 46.2936, 60.4427, 78.6298, 102.912, 143.457, 192.157, 273.339, 533.035", \
            "22.1686, 30.1214, 46.2607, 60.3926, 78.5776, 102.878, 143.479, 192.245, 273.485, 533.296", \
            "23.5313, 31.1756, 47.0054, 60.942, 78.9116, 102.998, 143.413, 192.132, 273.431, 533.442", \
            "28.2552, 35.3425, 50.272, 63.6063, 80.972, 104.474, 144.296, 192.66, 273.72, 533.773", \
            "39.3078, 46.1014, 59.8922, 72.2689, 88.5365, 110.777, 148.923, 195.815, 275.298, 533.706", \
            "50.0097, 57.0384, 70.601, 82.6086, 98.2887, 119.648, 156.317, 201.644, 279.131, 533.933", \
            "60.2449, 67.5927, 81.3569, 93.3825, 108.881, 129.752, 165.374, 209.438, 285.129, 535.86", \
            "77.4935, 85.3343, 99.7886, 112.233, 127.886, 148.458, 183, 225.553, 298.877, 543.208", \
            "98.9662, 107.352, 122.785, 135.871, 151.95, 172.575, 206.559, 248.096, 319.579, 557.81"\
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "14.6677, 19.9457, 30.7902, 40.2578, 52.3794, 68.5074, 95.3946, 127.694, 181.538, 353.502", \
            "15.1093, 20.2646, 30.8581, 40.1832, 52.2095, 68.3103, 95.2498, 127.617, 181.483, 353.522", \
            "16.9836, 21.8119, 31.9265, 40.9699, 52.7371, 68.6093, 95.3457, 127.621, 181.469, 353.705", \
            "22.1967, 26.5954, 35.8299, 44.2403, 55.353, 70.552, 96.5218, 128.264, 181.712, 353.584", \
            "33.0287, 37.5143, 46.17, 53.8693, 64.0549, 78.0851, 102.361, 132.504, 184.111, 353.811", \
            "43.3611, 48.1112, 56.8914, 64.4898, 74.3396, 87.7002, 110.662, 139.29, 188.877, 355.076", \
            "53.4411, 58.3648, 67.4182, 75.1611, 84.983, 98.0251, 120.13, 147.628, 195.563, 358.135", \
            "70.7999, 75.8762, 85.4381, 93.6039, 103.668, 116.606, 137.995, 164.341, 210.339, 367.43", \
            "92.7201, 97.9879, 108.212, 116.924, 127.414, 140.548, 161.751, 187.502, 232.167, 384.019"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "~A";
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "21.0854, 24.5683, 31.4792, 45.1949, 72.7394, 127.794, 238.802", \
            "22.1077, 25.6283, 32.5637, 46.2849, 73.8282, 129.041, 240.167", \
            "24.0796, 27.6521, 34.651, 48.4936, 76.1161, 131.442, 242.684", \
            "27.4233, 31.0053, 37.9641, 51.8688, 79.573, 134.961, 246.22", \
            "32.386, 35.967, 42.7734, 56.5469, 84.1594, 139.51, 250.747", \
            "35.6517, 39.284, 46.049, 59.7019, 87.1951, 142.457, 253.621", \
            "39.0448, 42.7423, 49.517, 63.0847, 90.4575, 145.592, 256.617", \
            "43.2236, 47.0089, 53.8462, 67.3735, 94.6292, 149.584, 260.366", \
            "47.3961, 51.2708, 58.201, 71.7376, 98.9213, 153.702, 264.183"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.5062, 21.4649, 24.8747, 30.9067, 42.0654, 63.3623, 106.005", \
            "20.2648, 22.1968, 25.6146, 31.6276, 42.7184, 64.0595, 106.929", \
            "22.2783, 24.241, 27.6598, 33.6669, 44.729, 66.1102, 109.047", \
            "25.9322, 28.0217, 31.4986, 37.5926, 48.7277, 70.151, 112.982", \
            "31.0543, 33.2564, 36.9662, 43.3748, 54.8132, 76.4621, 119.327", \
            "34.5426, 36.8387, 40.6854, 47.2771, 58.952, 80.8208, 123.809", \
            "38.2945, 40.7269, 44.733, 51.5164, 63.4469, 85.5713, 128.749", \
            "43.0874, 45.7223, 49.9831, 57.0581, 69.3346, 91.8168, 135.332", \
            "48.1585, 51.0042, 55.5684, 63.0011, 75.6771, 98.6062, 142.617"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.4755, 30.4113, 46.4791, 78.7022, 143.646, 273.611, 533.205", \
            "22.6012, 30.4189, 46.4421, 78.6458, 143.57, 273.501, 533.043", \
            "22.8289, 30.6205, 46.6212, 78.7733, 143.559, 273.34, 532.969", \
            "23.132, 30.8298, 46.7797, 78.8417, 143.603, 273.464, 533.161", \
            "23.6492, 31.0667, 46.8016, 78.6786, 143.313, 273.139, 532.276", \
            "24.6075, 31.7517, 47.1204, 78.7275, 143.119, 272.772, 531.582", \
            "26.112, 32.9355, 47.8364, 79.0085, 142.974, 272.432, 531.255", \
            "28.4054, 34.8836, 49.2548, 79.7324, 142.984, 272.176, 531.425", \
            "31.0537, 37.2577, 51.2067, 80.9621, 143.405, 272.22, 532.041"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3911, 14.2108, 19.8767, 30.991, 53.265, 98.1252, 189.632", \
            "11.4257, 14.1575, 19.8201, 30.8814, 53.12, 98.0549, 189.744", \
            "11.7362, 14.395, 19.9762, 30.8985, 53.0622, 98.0672, 189.819", \
            "12.7432, 15.3924, 20.7987, 31.4438, 53.4107, 98.3871, 189.923", \
            "14.757, 17.2968, 22.535, 32.9999, 54.7344, 99.3539, 190.275", \
            "16.4843, 18.9029, 24.0036, 34.3877, 55.9444, 100.217, 190.678", \
            "18.6324, 20.9284, 25.8907, 36.132, 57.4377, 101.336, 191.379", \
            "21.7247, 23.9157, 28.757, 38.7307, 59.6703, 103.163, 192.828", \
            "25.2962, 27.4305, 32.1921, 41.8684, 62.4607, 105.664, 195.11"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "12.1124, 15.8434, 23.089, 29.3141, 37.2535, 49.5049, 65.1269, 85.8202, 120.185, 231.112", \
            "12.5798, 16.305, 23.6014, 29.8494, 37.8146, 50.1179, 65.817, 86.5998, 121.051, 231.956", \
            "13.7856, 17.5659, 24.7817, 30.9507, 38.8451, 51.0863, 66.7562, 87.5426, 122.036, 233.067", \
            "16.0691, 20.2483, 27.5506, 33.6716, 41.4833, 53.6004, 69.1496, 89.8565, 124.383, 235.843", \
            "17.8196, 22.3595, 30.2224, 36.5991, 44.5396, 56.6672, 72.1209, 92.6793, 127.035, 238.225", \
            "19.2557, 24.1362, 32.6383, 39.3793, 47.5682, 59.833, 75.2843, 95.7461, 129.909, 240.495", \
            "21.3054, 26.7745, 36.271, 43.6634, 52.4091, 65.1396, 80.8219, 101.322, 135.311, 244.823", \
            "23.3798, 29.538, 40.0674, 48.2118, 57.7282, 71.2741, 87.5439, 108.4, 142.505, 251.143", \
            "25.8751, 32.9194, 44.7276, 53.8605, 64.5053, 79.4164, 96.8518, 118.614, 153.406, 261.861", \
            "28.4002, 36.3532, 49.5107, 59.6921, 71.5723, 88.0843, 107.044, 130.181, 166.308, 275.932"\
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "9.08749, 11.59, 16.509, 20.7843, 26.2869, 34.8102, 45.6602, 59.9821, 83.7073, 160.482", \
            "10.1407, 12.6355, 17.5364, 21.794, 27.2799, 35.7965, 46.6588, 61.0089, 84.7854, 161.698", \
            "12.3175, 14.9635, 19.8372, 24.0182, 29.4282, 37.8866, 48.738, 63.1205, 86.9916, 164.229", \
            "15.684, 18.9851, 24.3833, 28.6857, 34.1054, 42.4856, 53.225, 67.5175, 91.3846, 168.888", \
            "18.0876, 21.9212, 28.2153, 33.0033, 38.7613, 47.3378, 58.0913, 72.2831, 95.957, 172.909", \
            "19.9803, 24.2543, 31.4195, 36.7781, 43.0165, 51.9859, 62.9313, 77.1571, 100.703, 176.913", \
            "22.6742, 27.5946, 35.9866, 42.281, 49.4391, 59.3342, 70.9321, 85.5668, 109.282, 184.643", \
            "25.4889, 31.082, 40.6206, 47.8998, 56.1573, 67.3501, 80.0789, 95.6612, 120.187, 195.492", \
            "28.9195, 35.3666, 46.233, 54.6664, 64.3114, 77.3458, 91.9261, 109.295, 135.661, 212.389", \
            "32.2624, 39.6091, 51.8591, 61.4031, 72.4063, 87.367, 104.059, 123.655, 152.575, 232.424"\
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "19.7505, 27.7794, 44.0314, 58.1685, 76.3261, 104.613, 141.082, 189.834, 271.213, 530.973", \
            "19.82, 27.6929, 43.9138, 58.1112, 76.3535, 104.728, 141.231, 189.958, 271.241, 530.846", \
            "21.5098, 28.8266, 44.4562, 58.4111, 76.5013, 104.775, 141.191, 189.811, 270.931, 530.182", \
            "26.5838, 33.2605, 47.7906, 61.0231, 78.4219, 105.985, 141.878, 190.156, 271.12, 530.91", \
            "32.0986, 38.6168, 52.4169, 65.023, 81.6951, 108.317, 143.344, 190.906, 271.291, 530.923", \
            "37.4381, 44.1399, 57.6253, 69.7446, 85.8114, 111.63, 145.849, 192.617, 272.134, 530.567", \
            "46.35, 53.552, 67.0645, 78.7305, 94.1244, 118.961, 152.054, 197.502, 275.224, 530.059", \
            "57.4334, 65.0854, 79.0396, 90.6547, 105.749, 129.932, 162.038, 206.092, 281.616, 531.207", \
            "74.1858, 82.2125, 97.0959, 109.172, 124.47, 148.432, 179.746, 222.415, 295.519, 538.437", \
            "95.167, 103.524, 119.646, 132.593, 148.58, 172.925, 204.069, 246.055, 317.665, 555.316"\
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "14.6885, 19.9687, 30.7717, 40.2028, 52.2907, 71.078, 95.2725, 127.598, 181.501, 353.481", \
            "15.2325, 20.2685, 30.8699, 40.199, 52.2092, 70.95, 95.1436, 127.487, 181.393, 353.571", \
            "17.6893, 22.1268, 32.0686, 41.0578, 52.7814, 71.2515, 95.236, 127.394, 181.088, 353.464", \
            "23.8191, 27.8326, 36.8132, 45.0092, 55.9213, 73.4664, 96.6172, 128.051, 181.171, 354.145", \
            "29.7717, 34.0221, 42.8022, 50.4968, 60.7269, 77.3206, 99.479, 129.924, 182.02, 354.124", \
            "35.4327, 40.0547, 49.034, 56.5242, 66.3267, 82.1916, 103.488, 132.972, 183.879, 354.028", \
            "44.9619, 50.161, 59.6815, 67.2309, 76.7745, 91.9282, 112.172, 140.278, 189.192, 354.985", \
            "56.7962, 62.5557, 72.7261, 80.6733, 90.4149, 105.385, 124.932, 151.814, 198.655, 359.011", \
            "74.4293, 80.9263, 92.0677, 100.784, 111.284, 126.758, 146.053, 171.907, 216.635, 370.542", \
            "96.0782, 103.482, 115.904, 125.607, 137.206, 153.738, 173.408, 198.919, 242.39, 391.284"\
          );
        }
      }
    }
  }
}
