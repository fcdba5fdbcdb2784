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
    index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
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
            "18.8921, 23.0159, 30.4749, 44.8163, 73.1173, 129.428, 242.439", \
            "20.111, 24.2014, 31.7017, 46.047, 74.3363, 130.64, 243.531", \
            "22.7122, 26.7419, 34.3055, 48.7145, 76.9865, 133.197, 246.026", \
            "27.264, 31.3315, 38.8487, 53.1922, 81.4463, 137.607, 250.386", \
            "30.4243, 34.5827, 42.0907, 56.4122, 84.6932, 140.844, 253.561", \
            "33.7108, 37.9842, 45.537, 59.9086, 88.2419, 144.373, 257.02", \
            "37.7498, 42.1923, 49.8671, 64.3753, 92.7836, 148.887, 261.482", \
            "41.8052, 46.4565, 54.3131, 68.9876, 97.469, 153.577, 266.19", \
            "46.6682, 51.6077, 59.7503, 74.6237, 103.202, 159.409, 272.146", \
            "51.4642, 56.6946, 65.1637, 80.2427, 108.966, 165.395, 278.345"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "21.0749, 24.8248, 31.0789, 42.3483, 63.9996, 106.812, 192.724", \
            "22.1786, 25.9204, 32.1992, 43.472, 65.1197, 107.889, 193.944", \
            "24.7202, 28.4082, 34.729, 46.0832, 67.7403, 110.353, 196.395", \
            "29.643, 33.3902, 39.7157, 51.0424, 72.6508, 115.157, 201.094", \
            "33.3002, 37.1466, 43.5258, 54.8825, 76.5193, 119.038, 204.89", \
            "37.2313, 41.1942, 47.7015, 59.1942, 80.9195, 123.476, 209.228", \
            "42.2307, 46.3598, 53.0961, 64.8595, 86.7376, 129.357, 215", \
            "47.4929, 51.8258, 58.8365, 70.9065, 92.9521, 135.678, 221.287", \
            "54.2373, 58.8494, 66.2465, 78.6727, 100.946, 143.92, 229.652", \
            "61.516, 66.4082, 74.2252, 87.0034, 109.592, 152.993, 239.047"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.3509, 22.1868, 38.1899, 70.8909, 137.001, 269.482, 535.832", \
            "14.2851, 22.1083, 38.1477, 70.7627, 136.828, 269.288, 534.374", \
            "14.3719, 22.1587, 38.2476, 70.7202, 136.75, 269.58, 533.76", \
            "15.3412, 22.8681, 38.7193, 70.9283, 136.86, 269.997, 533.974", \
            "16.4494, 23.7586, 39.3116, 71.2845, 137.036, 270.12, 534.208", \
            "17.8504, 24.9707, 40.1778, 71.8559, 137.31, 270.148, 534.419", \
            "19.8553, 26.8207, 41.6186, 72.8713, 137.816, 270.145, 534.647", \
            "22.1947, 29.0774, 43.5136, 74.2872, 138.606, 270.283, 534.926", \
            "25.4951, 32.3366, 46.415, 76.5909, 140.11, 270.952, 535.553", \
            "29.3257, 36.1462, 49.9538, 79.5879, 142.386, 272.488, 536.827"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.2231, 18.771, 29.8042, 52.3218, 97.9804, 190.58, 377.305", \
            "13.2099, 18.7413, 29.7793, 52.178, 97.8301, 190.447, 376.397", \
            "13.1923, 18.7217, 29.8235, 52.1744, 97.8267, 190.636, 376.148", \
            "14.0914, 19.3997, 30.2766, 52.4657, 97.9583, 190.659, 376.164", \
            "15.3797, 20.4763, 31.0558, 52.9938, 98.2689, 190.797, 376.427", \
            "17.0331, 21.9694, 32.2449, 53.8242, 98.7599, 191.034, 376.818", \
            "19.2911, 24.1228, 34.1124, 55.2168, 99.6024, 191.411, 377.295", \
            "21.7745, 26.5528, 36.3461, 57.0316, 100.788, 191.949, 377.695", \
            "25.1629, 29.8981, 39.543, 59.8244, 102.837, 193.076, 378.238", \
            "29.0737, 33.771, 43.3419, 63.32, 105.725, 195.079, 379.298"\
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
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "7.45978, 8.98637, 10.9743, 14.0899, 18.1031, 24.3209, 32.261, 42.7843, 60.2592, 81.2229, 116.206, 228.334", \
            "8.64227, 10.2045, 12.1856, 15.2806, 19.2991, 25.5365, 33.4807, 44.0227, 61.5981, 82.727, 117.924, 229.986", \
            "10.931, 12.6833, 14.7431, 17.8243, 21.7926, 28.0002, 35.938, 46.4583, 63.9935, 85.1147, 120.368, 232.514", \
            "14.2677, 16.5848, 19.1877, 22.8014, 27.0999, 33.4551, 41.3579, 51.73, 68.99, 89.8431, 124.859, 237.174", \
            "16.6033, 19.3906, 22.5449, 26.8492, 31.7476, 38.6064, 46.7813, 57.2497, 74.4305, 95.0868, 129.804, 241.714", \
            "18.5371, 21.6809, 25.2664, 30.1779, 35.6924, 43.1896, 51.8382, 62.6234, 79.9695, 100.597, 135.136, 246.548", \
            "21.4094, 25.0301, 29.1802, 34.929, 41.379, 50.0001, 59.6601, 71.2958, 89.3459, 110.258, 144.775, 255.462", \
            "24.4963, 28.6102, 33.3199, 39.8758, 47.2621, 57.1538, 68.1542, 81.106, 100.479, 122.151, 157.042, 267.242", \
            "28.4737, 33.2356, 38.6646, 46.1884, 54.6938, 66.2238, 79.1299, 94.1479, 115.862, 139.12, 175.15, 285.613", \
            "32.7286, 38.1783, 44.3755, 52.9203, 62.6235, 75.9229, 90.9187, 108.307, 132.935, 158.423, 196.437, 308.6"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "6.18992, 7.31472, 8.81452, 11.1738, 14.2067, 18.9123, 24.9489, 32.9742, 46.3114, 62.2992, 88.941, 174.322", \
            "7.45625, 8.62467, 10.1192, 12.4627, 15.505, 20.2236, 26.2385, 34.2373, 47.5958, 63.6521, 90.3691, 175.524", \
            "9.56347, 10.9898, 12.6369, 15.0584, 18.1297, 22.8736, 28.897, 36.8713, 50.1815, 66.2217, 92.9837, 178.267", \
            "12.253, 14.3236, 16.6196, 19.7277, 23.2943, 28.3481, 34.4273, 42.2917, 55.3548, 71.17, 97.7602, 183.179", \
            "14.0044, 16.5487, 19.3924, 23.2094, 27.4495, 33.1733, 39.7168, 47.834, 60.9262, 76.59, 102.906, 187.887", \
            "15.3531, 18.2461, 21.5024, 25.9093, 30.79, 37.2734, 44.4796, 53.1071, 66.5359, 82.2543, 108.433, 192.947", \
            "17.1572, 20.5237, 24.3387, 29.564, 35.3885, 43.1077, 51.5511, 61.3315, 75.8385, 92.0949, 118.427, 202.348", \
            "18.8346, 22.7021, 27.0979, 33.1383, 39.9057, 48.9438, 58.8613, 70.2296, 86.5502, 104.007, 131.088, 214.803", \
            "20.5954, 25.1186, 30.2607, 37.3118, 45.2285, 55.9104, 67.7821, 81.4469, 100.719, 120.46, 149.409, 234.106", \
            "21.977, 27.175, 33.0972, 41.2148, 50.3494, 62.7593, 76.6891, 92.8406, 115.517, 138.194, 170.057, 257.778"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "11.4161, 14.9972, 19.6501, 26.8922, 36.1772, 50.5854, 69.0993, 93.7703, 134.819, 184.022, 266.14, 529.446", \
            "12.0815, 15.4644, 19.9427, 27.0309, 36.2498, 50.6792, 69.2731, 94.0634, 135.335, 184.816, 267.255, 530.319", \
            "14.771, 17.7864, 21.8511, 28.433, 37.1766, 51.088, 69.2241, 93.6223, 134.643, 184.231, 267.09, 530.125", \
            "20.8778, 23.7494, 27.4888, 33.469, 41.4494, 54.3261, 71.4136, 94.8279, 134.912, 183.973, 266.518, 529.793", \
            "26.3721, 29.4993, 33.3537, 39.2057, 46.8089, 59.0331, 75.3652, 97.9515, 136.985, 185.124, 266.642, 529.147", \
            "31.2951, 34.8126, 38.9916, 45.0109, 52.5305, 64.4081, 80.2143, 102.121, 140.15, 187.291, 267.627, 528.998", \
            "39.1069, 43.3049, 48.1692, 54.8242, 62.686, 74.5327, 89.8669, 110.907, 147.395, 192.847, 271.067, 529.697", \
            "48.3904, 53.2577, 58.8696, 66.4999, 75.2642, 87.7614, 103.138, 123.624, 158.666, 202.309, 278.052, 532.167", \
            "62.0021, 67.571, 74.0205, 83.0116, 93.329, 107.396, 123.656, 144.215, 178.167, 219.965, 292.744, 539.398", \
            "78.4746, 84.7009, 92.0044, 102.399, 114.394, 130.495, 148.392, 169.901, 203.796, 244.499, 314.812, 553.073"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "7.99095, 10.4357, 13.6541, 18.7069, 25.2089, 35.3064, 48.2758, 65.548, 94.2844, 128.727, 186.156, 370.231", \
            "8.81169, 11.0694, 14.0898, 18.9443, 25.3239, 35.3381, 48.2589, 65.5445, 94.4077, 129.01, 186.532, 370.002", \
            "11.5993, 13.6413, 16.3084, 20.6407, 26.5191, 36.0529, 48.6106, 65.5914, 94.2176, 128.825, 186.579, 370.092", \
            "17.3266, 19.4874, 22.0776, 25.9954, 31.1998, 39.7944, 51.4319, 67.5225, 95.1653, 129.065, 186.207, 369.405", \
            "22.4636, 24.9026, 27.717, 31.7276, 36.7801, 44.8855, 55.8197, 71.0987, 97.7146, 130.703, 186.8, 368.954", \
            "27.3008, 30.0184, 33.1088, 37.4006, 42.5704, 50.4993, 60.974, 75.6211, 101.329, 133.414, 188.402, 369.24", \
            "35.2753, 38.4452, 42.0283, 46.9319, 52.557, 60.6159, 70.784, 84.769, 109.224, 139.849, 192.882, 370.645", \
            "44.8757, 48.5546, 52.7118, 58.3897, 64.7307, 73.407, 83.8349, 97.6054, 121.028, 150.139, 200.928, 374.003", \
            "58.9376, 63.2854, 68.1859, 74.9088, 82.361, 92.3861, 103.892, 118.106, 140.907, 168.565, 216.833, 383.1", \
            "75.9825, 81.0598, 86.7741, 94.6239, 103.406, 115.234, 128.368, 143.661, 166.708, 193.658, 240.091, 399.699"\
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
            "8.60156, 11.176, 13.8464, 16.5131, 21.8223, 27.1117, 35.0236, 48.1656, 63.8736, 89.9518, 174.065", \
            "9.7633, 12.3063, 14.9888, 17.6786, 23.0156, 28.3167, 36.2374, 49.3983, 65.145, 91.3076, 175.521", \
            "12.3824, 14.9567, 17.5822, 20.2446, 25.5513, 30.8238, 38.6995, 51.793, 67.4919, 93.6509, 177.993", \
            "16.4006, 19.6924, 22.6912, 25.5763, 31.0921, 36.3959, 44.174, 56.9913, 72.3687, 98.1917, 182.677", \
            "22.0843, 26.6762, 30.6984, 34.3476, 40.9285, 46.9102, 55.2621, 68.3929, 83.6926, 109.154, 192.686", \
            "26.1604, 31.444, 36.1197, 40.3415, 47.9037, 54.6831, 63.9398, 77.9927, 93.8004, 119.428, 201.785", \
            "30.8401, 36.7791, 42.0933, 46.8755, 55.4352, 63.1206, 73.5713, 89.0977, 105.941, 132.239, 213.664", \
            "38.2082, 45.0992, 51.2692, 56.7636, 66.5847, 75.513, 87.8133, 105.99, 125.038, 153.257, 234.945", \
            "44.8129, 52.5036, 59.3595, 65.4294, 76.2871, 86.2442, 100.102, 120.648, 141.882, 172.356, 255.868"\
          );
        }
        cell_fall (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.46664, 9.85763, 12.2936, 14.7316, 19.5919, 24.433, 31.6734, 43.6971, 58.0688, 81.9701, 159.313", \
            "8.16227, 10.5976, 13.0391, 15.4889, 20.3811, 25.2506, 32.5216, 44.5925, 59.0274, 83.0088, 160.114", \
            "9.2955, 12.0397, 14.5913, 17.0729, 21.9373, 26.748, 33.9417, 45.9428, 60.3723, 84.4273, 161.559", \
            "10.7423, 14.1865, 17.137, 19.8575, 24.9675, 29.8709, 37.0751, 48.9625, 63.2127, 87.0461, 164.221", \
            "11.8491, 16.3759, 20.1486, 23.5189, 29.6152, 35.2193, 43.1107, 55.5351, 69.9193, 93.5914, 170.076", \
            "11.9814, 17.2383, 21.626, 25.5109, 32.456, 38.7385, 47.4079, 60.6709, 75.5896, 99.5761, 175.516", \
            "11.6374, 17.6434, 22.7051, 27.1614, 35.0651, 42.1457, 51.7963, 66.2546, 82.0903, 106.854, 182.855", \
            "10.2573, 17.2711, 23.3048, 28.6032, 37.9335, 46.2292, 57.4438, 73.979, 91.6219, 118.273, 196.091", \
            "8.4896, 16.2404, 23.0179, 28.9796, 39.4531, 48.7394, 61.2613, 79.6237, 98.9933, 127.681, 208.389"\
          );
        }
        rise_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "13.234, 19.2805, 25.5136, 31.7679, 44.2286, 56.6258, 75.1624, 105.988, 142.902, 204.385, 401.18", \
            "13.8312, 19.6886, 25.735, 31.8504, 44.1435, 56.4488, 74.9127, 105.735, 142.788, 204.614, 402.325", \
            "16.2311, 21.6558, 27.2768, 33.0385, 44.8058, 56.745, 74.8436, 105.347, 142.28, 204.137, 402.157", \
            "22.2082, 27.1774, 32.1973, 37.4252, 48.3718, 59.6933, 77.0442, 106.556, 142.592, 203.467, 400.842", \
            "33.2044, 38.8972, 44.0608, 49.1376, 59.4176, 69.8507, 85.7489, 113.018, 146.965, 205.67, 401.175", \
            "41.6583, 48.3667, 54.2307, 59.6766, 70.0679, 80.1745, 95.2873, 121.174, 153.728, 210.801, 403.408", \
            "51.8107, 59.5058, 66.2047, 72.2399, 83.2853, 93.5766, 108.488, 133.55, 164.957, 220.253, 407.689", \
            "68.9421, 77.5708, 85.2448, 92.1873, 104.849, 116.325, 132.176, 157.394, 188.001, 241.165, 419.518", \
            "85.3311, 94.4217, 102.756, 110.44, 124.658, 137.496, 154.76, 180.998, 211.681, 263.766, 435.136"\
          );
        }
        fall_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "10.1894, 15.3575, 20.7263, 26.1357, 36.9433, 47.7051, 63.7896, 90.4909, 122.404, 175.593, 346.806", \
            "10.6277, 15.6425, 20.8929, 26.2082, 36.8956, 47.5948, 63.638, 90.3624, 122.417, 175.881, 347.395", \
            "12.6018, 17.2178, 22.1436, 27.2008, 37.5096, 47.9413, 63.7022, 90.1595, 122.119, 175.665, 347.555", \
            "17.5683, 21.8303, 26.3207, 30.9628, 40.5772, 50.4524, 65.5395, 91.1412, 122.35, 175.057, 346.332", \
            "27.5815, 32.118, 36.5585, 40.9696, 49.9151, 59.0242, 72.9763, 96.9315, 126.587, 177.552, 347.11", \
            "35.8163, 40.7444, 45.4533, 50.0054, 58.9781, 67.9048, 81.3963, 104.423, 132.981, 182.473, 349.36", \
            "45.8355, 51.2437, 56.3453, 61.1704, 70.4738, 79.5221, 92.9093, 115.31, 142.846, 190.682, 353.341", \
            "62.6761, 68.7065, 74.3985, 79.6762, 89.7087, 99.288, 113.062, 135.267, 161.906, 207.808, 363.565", \
            "78.831, 85.1677, 91.3049, 96.9726, 107.697, 117.847, 132.185, 154.699, 181.145, 226.086, 376.618"\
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
            "7.78195, 10.5627, 13.2669, 15.9409, 20.5998, 26.5687, 35.7981, 47.5935, 63.266, 89.3529, 173.16", \
            "8.89482, 11.8798, 14.5663, 17.1989, 21.809, 27.7532, 36.9941, 48.8481, 64.6241, 90.8633, 174.913", \
            "11.297, 14.4992, 17.1861, 19.769, 24.2807, 30.1385, 39.3044, 51.1061, 66.8499, 93.0862, 177.265", \
            "14.6622, 18.6836, 21.9847, 24.9175, 29.6413, 35.4815, 44.4658, 56.0103, 71.4724, 97.4632, 181.795", \
            "17.2015, 21.9309, 25.8504, 29.2743, 34.5469, 40.7123, 49.8292, 61.3165, 76.6048, 102.339, 186.25", \
            "19.3088, 24.6319, 29.067, 32.9391, 38.8183, 45.4786, 54.9927, 66.6709, 81.9848, 107.592, 190.891", \
            "22.816, 29.0977, 34.3567, 38.9598, 45.9439, 53.7139, 64.4196, 76.9897, 92.8578, 118.654, 200.932", \
            "25.8537, 32.8648, 38.7594, 43.9341, 51.8479, 60.6871, 72.7512, 86.5632, 103.409, 129.835, 211.686", \
            "30.6346, 38.6037, 45.3708, 51.3477, 60.6149, 71.1121, 85.4749, 101.634, 120.557, 148.641, 231.099", \
            "36.1716, 45.1148, 52.8107, 59.6662, 70.4177, 82.7431, 99.698, 118.623, 140.202, 170.816, 255.749"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.2333, 9.69493, 12.1397, 14.5677, 18.8084, 24.2506, 32.6848, 43.4972, 57.897, 81.8927, 159.15", \
            "8.247, 10.8958, 13.3473, 15.7444, 19.9267, 25.3216, 33.7406, 44.5908, 59.0728, 83.1737, 160.382", \
            "10.0893, 13.0106, 15.5426, 17.9501, 22.0946, 27.4406, 35.8176, 46.6335, 61.0766, 85.1284, 162.263", \
            "12.2992, 16.0502, 19.2848, 22.1706, 26.7318, 32.2226, 40.5303, 51.113, 65.2228, 88.8808, 165.76", \
            "13.7049, 18.1579, 22.0219, 25.4413, 30.6705, 36.6439, 45.2431, 55.8549, 69.8165, 93.1834, 169.492", \
            "14.6504, 19.7176, 24.0729, 27.9201, 33.7761, 40.3468, 49.507, 60.4499, 74.5426, 97.8657, 173.691", \
            "15.776, 21.8845, 27.0484, 31.592, 38.5336, 46.2842, 56.8325, 68.9215, 83.8379, 107.659, 183.033", \
            "16.4191, 23.3238, 29.1597, 34.2935, 42.1685, 50.9814, 62.9305, 76.4001, 92.5264, 117.319, 192.853", \
            "17.0592, 24.9429, 31.7126, 37.7003, 46.9476, 57.3531, 71.5131, 87.3858, 105.875, 132.878, 209.926", \
            "17.4492, 26.1986, 33.8733, 40.7246, 51.3872, 63.4679, 80.0032, 98.5578, 119.897, 150.02, 230.728"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "10.9234, 17.1709, 23.3304, 29.4731, 40.1961, 53.966, 75.4173, 103.092, 140.12, 201.953, 398.465", \
            "11.4671, 17.2785, 23.304, 29.4319, 40.2243, 54.1106, 75.6971, 103.47, 140.564, 202.463, 399.77", \
            "13.9541, 19.1257, 24.6808, 30.4606, 40.8288, 54.3498, 75.5683, 103.066, 139.96, 201.655, 398.864", \
            "20.1563, 24.9842, 29.9018, 35.0288, 44.4205, 57.0258, 77.314, 104.077, 140.386, 201.603, 399.241", \
            "25.8571, 30.9738, 35.8457, 40.7547, 49.6392, 61.6057, 81.0415, 106.918, 142.323, 202.552, 399.26", \
            "30.9165, 36.5957, 41.7772, 46.7639, 55.5047, 67.1058, 85.8769, 110.907, 145.314, 204.273, 398.97", \
            "40.0388, 46.9517, 53.092, 58.645, 67.7357, 79.1769, 97.1635, 120.857, 153.446, 209.856, 399.584", \
            "48.5842, 56.4879, 63.5062, 69.7336, 79.5505, 91.3489, 109.185, 132.081, 163.317, 217.661, 402.83", \
            "62.9878, 71.9842, 80.0364, 87.2524, 98.5014, 111.485, 129.966, 152.413, 182.284, 234.259, 413.375", \
            "81.0465, 90.7987, 99.6744, 107.836, 120.701, 135.292, 155.103, 177.88, 207.218, 257.734, 431.686"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "10.0743, 15.4785, 20.8073, 26.1374, 35.4728, 47.4533, 66.0636, 90.044, 122.162, 175.878, 346.989", \
            "10.8363, 15.7277, 20.8945, 26.1708, 35.4932, 47.487, 66.1264, 90.1539, 122.351, 176.171, 347.479", \
            "13.6673, 17.978, 22.5998, 27.4786, 36.3457, 47.9497, 66.169, 89.8691, 121.845, 175.489, 346.79", \
            "19.5513, 23.9469, 28.0614, 32.3739, 40.4104, 51.1621, 68.4006, 91.2461, 122.445, 175.271, 346.331", \
            "24.6225, 29.6984, 34.0837, 38.3616, 46.0273, 56.1568, 72.52, 94.4674, 124.708, 176.34, 345.739", \
            "29.421, 35.0895, 39.9014, 44.3811, 52.0291, 61.8511, 77.6105, 98.7842, 128.079, 178.435, 345.555", \
            "38.5443, 45.1361, 50.6985, 55.6723, 63.7128, 73.5783, 88.9068, 109.098, 136.897, 185.033, 347.424", \
            "47.2613, 54.5547, 60.6849, 66.1074, 74.7261, 85.0563, 100.587, 120.414, 147.297, 193.824, 352.111", \
            "61.9692, 70.1319, 77.0362, 83.1805, 92.9059, 104.346, 120.837, 140.814, 166.994, 211.781, 364.603", \
            "80.4063, 89.3396, 97.0845, 104.081, 115.164, 128.029, 145.954, 166.641, 192.738, 236.467, 384.61"\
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
            "20.4453, 24.2746, 31.5732, 45.8198, 73.8671, 129.52, 240.684", \
            "21.6318, 25.4396, 32.7382, 46.9751, 75.038, 130.849, 242.177", \
            "24.1332, 27.8774, 35.1302, 49.3666, 77.436, 133.283, 244.665", \
            "28.254, 31.9031, 39.0366, 53.2286, 81.3081, 137.195, 248.676", \
            "34.2606, 37.882, 44.9157, 58.9844, 86.9894, 142.773, 254.194", \
            "38.3503, 42.0149, 49.0141, 62.9641, 90.8495, 146.481, 257.747", \
            "42.7915, 46.5239, 53.4918, 67.2991, 95.0218, 150.472, 261.541", \
            "48.6089, 52.426, 59.3531, 72.9813, 100.492, 155.743, 266.582", \
            "54.8864, 58.767, 65.6516, 79.1223, 106.457, 161.58, 272.256"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.1237, 22.1457, 25.5989, 31.6029, 42.7604, 64.2769, 106.835", \
            "20.7346, 22.7465, 26.2269, 32.2628, 43.4155, 64.9977, 107.709", \
            "22.1087, 24.0773, 27.5254, 33.5975, 44.7717, 66.3703, 109.129", \
            "24.6446, 26.7171, 30.229, 36.351, 47.5552, 69.1438, 111.892", \
            "28.2252, 30.5617, 34.3824, 40.7792, 52.2154, 73.9265, 116.693", \
            "30.4686, 32.958, 37.0342, 43.7237, 55.4348, 77.3565, 120.261", \
            "32.7488, 35.3601, 39.7037, 46.7433, 58.7969, 81.027, 124.188", \
            "35.5324, 38.2589, 42.9156, 50.4016, 62.9226, 85.6269, 129.235", \
            "38.3263, 41.156, 46.1014, 54.0223, 67.0516, 90.3148, 134.49"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.4931, 28.3375, 44.2675, 76.3443, 141.065, 270.961, 530.761", \
            "20.492, 28.3198, 44.2179, 76.3277, 141.161, 271.088, 530.869", \
            "20.5817, 28.4315, 44.2618, 76.3579, 141.201, 271.065, 530.896", \
            "21.2043, 28.9948, 44.5961, 76.5736, 141.391, 271.197, 530.992", \
            "22.8048, 30.3758, 45.5028, 77.0297, 141.566, 271.275, 530.611", \
            "24.1012, 31.4916, 46.3532, 77.4824, 141.624, 271.198, 530.394", \
            "25.6382, 32.8216, 47.4644, 78.1515, 141.729, 271.056, 530.273", \
            "27.8871, 34.7786, 49.1723, 79.3146, 142.067, 270.901, 530.252", \
            "30.6146, 37.1676, 51.2848, 80.9102, 142.814, 270.982, 530.408"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.2652, 14.083, 19.684, 30.7723, 53.005, 98.1661, 189.712", \
            "11.2425, 14.0943, 19.6529, 30.7101, 52.9618, 98.2244, 189.805", \
            "11.4555, 14.2741, 19.7527, 30.731, 52.9182, 98.1954, 189.715", \
            "12.4339, 15.174, 20.5011, 31.2871, 53.2553, 98.3155, 189.632", \
            "14.6505, 17.3749, 22.4739, 32.986, 54.6505, 99.126, 189.839", \
            "16.4006, 19.1538, 24.1746, 34.5523, 56.0152, 100.085, 190.344", \
            "18.4374, 21.2197, 26.2312, 36.5125, 57.7561, 101.456, 191.274", \
            "21.3108, 24.1008, 29.1586, 39.3756, 60.3677, 103.73, 193.092", \
            "24.6545, 27.4148, 32.534, 42.7362, 63.5542, 106.736, 195.772"\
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
            "12.7328, 16.3057, 23.3734, 29.525, 37.4062, 47.8547, 65.178, 85.9194, 120.476, 231.307", \
            "13.3413, 16.8511, 23.9045, 30.0815, 37.9954, 48.4932, 65.9076, 86.7444, 121.401, 232.373", \
            "14.7443, 18.2489, 25.2042, 31.3176, 39.173, 49.6331, 67.0498, 87.9266, 122.637, 233.611", \
            "17.3038, 21.1609, 28.2492, 34.2876, 41.9976, 52.281, 69.5062, 90.2916, 125.018, 235.935", \
            "21.2142, 25.8663, 33.8746, 40.3083, 48.2714, 58.6608, 75.7928, 96.3118, 130.58, 240.468", \
            "24.3794, 29.5733, 38.4704, 45.4943, 54.02, 64.8963, 82.3996, 102.976, 136.989, 245.64", \
            "27.1918, 32.7616, 42.3881, 49.9813, 59.11, 70.5809, 88.6717, 109.543, 143.598, 251.42", \
            "31.5871, 37.6556, 48.3331, 56.8038, 66.9135, 79.4305, 98.7129, 120.388, 154.984, 262.375", \
            "36.5839, 43.2206, 55.0692, 64.5048, 75.7126, 89.4518, 110.258, 133.144, 168.867, 276.975"\
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "8.94071, 11.4153, 16.3451, 20.6279, 26.1079, 33.3774, 45.4329, 59.8542, 83.8387, 160.5", \
            "9.70215, 12.1879, 17.062, 21.315, 26.7783, 34.0465, 46.1247, 60.5805, 84.6113, 161.445", \
            "11.1685, 13.7311, 18.5918, 22.8284, 28.271, 35.5217, 47.5964, 62.0661, 86.1126, 162.918", \
            "13.353, 16.38, 21.6372, 25.9661, 31.3931, 38.5517, 50.4788, 64.8565, 88.8981, 165.717", \
            "15.942, 19.8306, 26.3004, 31.2705, 37.2263, 44.7921, 56.9878, 71.3861, 95.2838, 171.457", \
            "17.5422, 22.0107, 29.5415, 35.2642, 41.9874, 50.3071, 63.2905, 78.1671, 102.313, 177.894", \
            "18.6919, 23.5783, 31.9876, 38.4017, 45.8638, 54.9592, 68.8669, 84.4453, 109.169, 184.733", \
            "20.0421, 25.4941, 35.1533, 42.5834, 51.1603, 61.483, 76.9871, 93.9442, 120.066, 196.803", \
            "20.9876, 27.063, 37.9884, 46.428, 56.1448, 67.7812, 85.0981, 103.753, 131.848, 211.344"\
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "21.9422, 30.0666, 46.2934, 60.4325, 78.6137, 102.897, 143.45, 192.161, 273.347, 533.023", \
            "22.1688, 30.1314, 46.2634, 60.3877, 78.568, 102.868, 143.474, 192.245, 273.488, 533.291", \
            "23.5311, 31.1808, 47.0053, 60.9384, 78.9061, 102.993, 143.409, 192.131, 273.431, 533.444", \
            "28.2571, 35.3454, 50.2715, 63.6053, 80.9719, 104.475, 144.298, 192.662, 273.72, 533.769", \
            "39.31, 46.1023, 59.8912, 72.2684, 88.5375, 110.779, 148.924, 195.814, 275.292, 533.698", \
            "50.0107, 57.0381, 70.6, 82.6083, 98.2895, 119.649, 156.318, 201.642, 279.127, 533.928", \
            "60.2451, 67.5919, 81.3562, 93.3827, 108.882, 129.753, 165.374, 209.437, 285.127, 535.858", \
            "77.4929, 85.3332, 99.7885, 112.234, 127.887, 148.46, 183.001, 225.553, 298.877, 543.208", \
            "98.9649, 107.351, 122.786, 135.873, 151.952, 172.576, 206.56, 248.097, 319.58, 557.809"\
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "14.6621, 19.9635, 30.7964, 40.2486, 52.3614, 68.4899, 95.3886, 127.701, 181.551, 353.501", \
            "15.1077, 20.2785, 30.8635, 40.1782, 52.1986, 68.3002, 95.2482, 127.624, 181.492, 353.519", \
            "16.9811, 21.8148, 31.9241, 40.9627, 52.7273, 68.6007, 95.3427, 127.623, 181.474, 353.705", \
            "22.1951, 26.5951, 35.8278, 44.2373, 55.3503, 70.5509, 96.5226, 128.266, 181.713, 353.585", \
            "33.0292, 37.5146, 46.1677, 53.8666, 64.0532, 78.0849, 102.362, 132.504, 184.109, 353.81", \
            "43.3624, 48.1119, 56.8887, 64.4861, 74.3369, 87.6993, 110.663, 139.29, 188.877, 355.075", \
            "53.4424, 58.3657, 67.4163, 75.1586, 84.9815, 98.0255, 120.132, 147.63, 195.564, 358.135", \
            "70.8004, 75.8771, 85.4391, 93.6055, 103.671, 116.61, 137.999, 164.344, 210.34, 367.429", \
            "92.7195, 97.9882, 108.215, 116.929, 127.42, 140.554, 161.755, 187.504, 232.166, 384.016"\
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
            "21.0488, 24.5609, 31.4233, 45.1017, 72.7062, 127.899, 238.866", \
            "22.0941, 25.6937, 32.5729, 46.2149, 73.7858, 129.03, 239.836", \
            "24.0299, 27.6711, 34.6534, 48.4554, 76.1635, 131.553, 242.444", \
            "27.361, 30.8976, 37.9199, 51.8428, 79.678, 135.205, 246.27", \
            "32.4011, 35.8695, 42.8011, 56.5635, 84.2312, 139.721, 250.885", \
            "35.7168, 39.2264, 46.0999, 59.7214, 87.2116, 142.601, 253.725", \
            "39.1373, 42.707, 49.5616, 63.0793, 90.4188, 145.685, 256.675", \
            "43.3266, 46.979, 53.8663, 67.3189, 94.5441, 149.647, 260.365", \
            "47.5071, 51.2434, 58.2028, 71.644, 98.8158, 153.753, 264.119"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.4721, 21.4547, 24.8775, 30.9029, 42.0765, 63.4255, 106.033", \
            "20.2508, 22.2274, 25.6504, 31.6291, 42.7276, 64.0494, 106.681", \
            "22.2211, 24.2091, 27.6527, 33.664, 44.801, 66.2384, 109.059", \
            "25.8711, 27.9174, 31.4331, 37.5609, 48.7664, 70.2794, 113.187", \
            "31.0673, 33.2481, 36.9723, 43.3548, 54.7703, 76.4468, 119.369", \
            "34.5809, 36.8538, 40.7166, 47.2724, 58.9007, 80.7922, 123.796", \
            "38.3495, 40.7432, 44.7674, 51.5206, 63.4133, 85.5922, 128.752", \
            "43.1659, 45.7504, 50.0241, 57.0739, 69.3421, 91.9358, 135.392", \
            "48.2586, 51.0631, 55.6365, 63.045, 75.737, 98.8078, 142.695"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "22.4534, 30.397, 46.5048, 78.7046, 143.708, 273.598, 532.794", \
            "22.5354, 30.4318, 46.4961, 78.6366, 143.557, 273.348, 532.211", \
            "22.7768, 30.6274, 46.6499, 78.7492, 143.474, 273.173, 532.396", \
            "23.094, 30.7874, 46.6994, 78.7616, 143.456, 273.222, 532.765", \
            "23.653, 31.1601, 46.6694, 78.518, 143.327, 273.154, 532.056", \
            "24.6253, 31.9022, 46.9814, 78.5185, 143.199, 273.013, 531.54", \
            "26.1453, 33.0949, 47.7371, 78.7882, 143.105, 272.878, 531.265", \
            "28.4588, 35.0145, 49.2216, 79.5652, 143.218, 272.837, 531.322", \
            "31.1008, 37.3296, 51.2061, 80.8992, 143.802, 273.092, 531.798"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3505, 14.2266, 19.8679, 30.9865, 53.2384, 98.1642, 189.639", \
            "11.4103, 14.175, 19.8402, 30.8846, 53.1169, 98.1805, 189.63", \
            "11.729, 14.3607, 19.9734, 30.9212, 53.0762, 98.239, 189.735", \
            "12.7778, 15.4002, 20.7813, 31.4905, 53.3929, 98.3982, 189.778", \
            "14.7629, 17.3407, 22.5129, 33.1084, 54.7996, 99.3251, 190.057", \
            "16.4946, 18.9243, 24.0097, 34.5314, 56.07, 100.289, 190.578", \
            "18.6774, 20.9399, 25.9525, 36.2778, 57.5897, 101.522, 191.417", \
            "21.7875, 23.8858, 28.8327, 38.8123, 59.7912, 103.417, 192.926", \
            "25.2907, 27.2736, 32.1574, 41.8141, 62.4776, 105.866, 195.103"\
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
            "12.0878, 15.8296, 23.0834, 29.301, 37.2254, 49.468, 65.109, 85.8546, 120.316, 231.279", \
            "12.5513, 16.3146, 23.5996, 29.8376, 37.7833, 50.0602, 65.7593, 86.594, 121.169, 231.991", \
            "13.7211, 17.524, 24.7333, 30.9227, 38.8263, 51.0654, 66.7628, 87.6483, 122.348, 233.275", \
            "16.0035, 20.1299, 27.4607, 33.6237, 41.4673, 53.6123, 69.1971, 89.9434, 124.503, 235.506", \
            "17.798, 22.3317, 30.1502, 36.5166, 44.4704, 56.6255, 72.1004, 92.6497, 126.939, 237.552", \
            "19.2639, 24.1655, 32.5671, 39.2515, 47.4363, 59.7404, 75.2364, 95.71, 129.82, 239.849", \
            "21.3424, 26.8064, 36.1774, 43.473, 52.1942, 64.9967, 80.8136, 101.448, 135.524, 244.536", \
            "23.4345, 29.5351, 39.9704, 48.0056, 57.4735, 71.1119, 87.6269, 108.798, 143.209, 251.315", \
            "25.9545, 32.9091, 44.7124, 53.7472, 64.3107, 79.3022, 97.0783, 119.352, 154.681, 262.373", \
            "28.5584, 36.414, 49.6654, 59.7815, 71.5697, 88.1439, 107.479, 131.216, 167.959, 276.372"\
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "9.04902, 11.5604, 16.4701, 20.7361, 26.2297, 34.7543, 45.631, 60.0137, 83.8593, 160.803", \
            "10.1071, 12.6459, 17.5571, 21.7861, 27.2348, 35.7189, 46.5809, 60.9668, 84.8095, 161.547", \
            "12.2985, 14.9602, 19.8466, 24.0181, 29.4116, 37.8463, 48.6937, 63.1126, 87.0683, 164.129", \
            "15.6781, 18.9181, 24.2935, 28.6124, 34.0537, 42.4356, 53.1435, 67.381, 91.1968, 168.581", \
            "18.0825, 21.8893, 28.1289, 32.8861, 38.6316, 47.1812, 57.866, 71.9563, 95.5527, 172.599", \
            "19.9904, 24.2507, 31.342, 36.6326, 42.8347, 51.7767, 62.6704, 76.8219, 100.345, 176.819", \
            "22.7058, 27.5702, 35.8899, 42.0919, 49.2031, 59.1245, 70.7836, 85.4677, 109.265, 184.844", \
            "25.5252, 31.0052, 40.5128, 47.6868, 55.8916, 67.1928, 80.1535, 95.9655, 120.673, 195.866", \
            "28.9717, 35.2843, 46.1953, 54.5153, 64.108, 77.3473, 92.3607, 110.191, 136.877, 213.095", \
            "32.4075, 39.6462, 52.0039, 61.457, 72.444, 87.7054, 104.988, 125.234, 154.631, 233.826"\
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "19.6853, 27.794, 44.0471, 58.2032, 76.3771, 104.673, 141.124, 189.803, 271.014, 530.564", \
            "19.713, 27.8183, 43.9727, 58.095, 76.2999, 104.702, 141.289, 190.097, 271.392, 530.773", \
            "21.3911, 28.9561, 44.5962, 58.4893, 76.5313, 104.809, 141.304, 190.033, 271.25, 530.227", \
            "26.4401, 33.0626, 47.7607, 61.0732, 78.5114, 106.078, 141.953, 190.238, 271.241, 530.491", \
            "32.0485, 38.3896, 52.5438, 65.3099, 82.0828, 108.788, 143.865, 191.454, 271.772, 530.273", \
            "37.4733, 43.9411, 57.8794, 70.2228, 86.4353, 112.36, 146.628, 193.393, 272.753, 529.879", \
            "46.4962, 53.3473, 67.299, 79.2745, 94.8677, 119.77, 152.798, 198.128, 275.653, 529.783", \
            "57.6844, 64.8951, 79.1724, 91.1267, 106.422, 130.562, 162.427, 206.222, 281.587, 531.631", \
            "74.5301, 82.1677, 97.2281, 109.579, 124.959, 148.648, 179.461, 221.645, 294.531, 538.988", \
            "95.3871, 103.596, 119.841, 132.906, 148.731, 172.45, 202.745, 243.913, 315.012, 554.37"\
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "14.6612, 19.9817, 30.776, 40.1923, 52.2805, 71.0885, 95.3012, 127.618, 181.473, 353.435", \
            "15.1659, 20.186, 30.7663, 40.1043, 52.1534, 70.9609, 95.2164, 127.598, 181.493, 353.042", \
            "17.7857, 22.1225, 32.0159, 41.0245, 52.79, 71.3252, 95.4054, 127.711, 181.611, 353.142", \
            "23.9605, 28.027, 36.9085, 45.0666, 55.978, 73.5355, 96.7238, 128.25, 181.475, 353.112", \
            "29.8181, 34.2337, 42.929, 50.5891, 60.8477, 77.5026, 99.7325, 130.252, 182.293, 352.645", \
            "35.4496, 40.1685, 49.0746, 56.5762, 66.4502, 82.4198, 103.826, 133.406, 184.226, 352.57", \
            "45.0105, 50.0755, 59.5763, 67.197, 76.8285, 92.0793, 112.46, 140.765, 189.792, 354.197", \
            "56.8978, 62.3542, 72.6231, 80.6414, 90.3792, 105.331, 125.024, 152.299, 199.667, 359.229", \
            "74.624, 80.7697, 92.1525, 100.882, 111.152, 126.362, 145.806, 172.294, 217.994, 371.366", \
            "96.3798, 103.507, 116.258, 125.87, 136.981, 152.96, 172.693, 198.899, 243.427, 391.252"\
          );
        }
      }
    }
  }
}
