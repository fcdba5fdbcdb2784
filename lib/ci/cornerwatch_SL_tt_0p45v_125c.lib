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
            "18.7519, 22.8143, 30.3384, 44.821, 72.9799, 128.848, 242.549", \
            "20.0901, 24.1362, 31.5856, 46.0151, 74.1817, 130.001, 243.32", \
            "22.8255, 26.8671, 34.3081, 48.7871, 77.0863, 133.007, 246.149", \
            "27.2155, 31.3132, 38.8144, 53.3703, 81.7927, 137.792, 250.708", \
            "30.2166, 34.3983, 41.9979, 56.6129, 85.0771, 141.077, 253.813", \
            "33.3617, 37.6593, 45.405, 60.0967, 88.5865, 144.571, 257.137", \
            "37.2787, 41.7432, 49.7049, 64.508, 93.0217, 149.002, 261.424", \
            "41.2889, 45.9343, 54.1255, 69.0456, 97.5902, 153.613, 265.99", \
            "46.2339, 51.0974, 59.5539, 74.6109, 103.223, 159.387, 271.847", \
            "51.2676, 56.3301, 65.021, 80.2203, 108.958, 165.369, 278.039"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "20.9397, 24.6634, 30.9882, 42.3511, 63.9277, 106.486, 192.896", \
            "22.1652, 25.8618, 32.1452, 43.5021, 65.0735, 107.524, 193.868", \
            "24.8935, 28.5422, 34.7903, 46.203, 67.8568, 110.249, 196.439", \
            "29.6172, 33.3489, 39.7045, 51.2131, 72.9207, 115.284, 201.208", \
            "33.0326, 36.8925, 43.4273, 55.049, 76.7983, 119.185, 204.962", \
            "36.7507, 40.7672, 47.5505, 59.3357, 81.1442, 123.584, 209.238", \
            "41.5847, 45.7934, 52.9185, 64.9502, 86.8556, 129.398, 214.945", \
            "46.8065, 51.1853, 58.6464, 70.9422, 92.9729, 135.672, 221.185", \
            "53.7078, 58.2512, 66.0705, 78.674, 100.91, 143.902, 229.514", \
            "61.3686, 66.037, 74.1472, 87.0479, 109.584, 153.004, 238.907"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "14.3511, 22.1274, 38.1713, 70.8729, 137.175, 269.847, 535.55", \
            "14.1272, 21.9793, 38.1357, 70.6792, 136.869, 269.712, 534.459", \
            "14.2984, 22.1115, 38.2388, 70.5719, 136.587, 269.715, 533.913", \
            "15.3345, 22.9443, 38.7494, 70.7827, 136.616, 269.864, 533.862", \
            "16.415, 23.8842, 39.3985, 71.1619, 136.802, 269.935, 533.929", \
            "17.792, 25.1387, 40.33, 71.7579, 137.107, 269.987, 534.054", \
            "19.804, 27.034, 41.8301, 72.7935, 137.666, 270.086, 534.314", \
            "22.1748, 29.3139, 43.7377, 74.2081, 138.508, 270.349, 534.733", \
            "25.5031, 32.5468, 46.5787, 76.4668, 140.03, 271.113, 535.567", \
            "29.3214, 36.2624, 49.98, 79.3557, 142.235, 272.602, 536.969"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.2501, 18.6911, 29.7698, 52.3165, 98.0648, 190.601, 377.326", \
            "13.0197, 18.5432, 29.749, 52.1976, 97.9361, 190.712, 376.916", \
            "13.1428, 18.6622, 29.813, 52.0928, 97.7326, 190.716, 376.556", \
            "14.0749, 19.5141, 30.3318, 52.2978, 97.7017, 190.614, 376.283", \
            "15.167, 20.5523, 31.1188, 52.8191, 97.9841, 190.723, 376.406", \
            "16.6465, 21.9819, 32.2869, 53.6769, 98.5174, 190.977, 376.724", \
            "18.8651, 24.1348, 34.1362, 55.1329, 99.478, 191.433, 377.226", \
            "21.4668, 26.6526, 36.3915, 57.0178, 100.797, 192.077, 377.741", \
            "25.0477, 30.1086, 39.6096, 59.854, 102.951, 193.293, 378.445", \
            "29.0872, 34.0029, 43.3506, 63.3036, 105.825, 195.264, 379.562"\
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
            "7.77625, 10.5625, 13.2661, 15.9353, 20.5899, 26.565, 35.8216, 47.658, 63.3671, 89.4605, 173.151", \
            "8.89231, 11.9073, 14.5918, 17.1984, 21.7501, 27.644, 36.8714, 48.7596, 64.5902, 90.8812, 174.876", \
            "11.28, 14.5086, 17.1856, 19.7428, 24.193, 29.9815, 39.1037, 50.9208, 66.7186, 93.0287, 177.174", \
            "14.6552, 18.7009, 21.9686, 24.8643, 29.5129, 35.2695, 44.2006, 55.762, 71.2731, 97.2813, 181.248", \
            "17.1705, 21.9513, 25.8427, 29.2305, 34.4197, 40.4872, 49.5538, 61.0883, 76.4585, 102.206, 185.55", \
            "19.2365, 24.646, 29.0724, 32.9212, 38.7312, 45.3005, 54.7781, 66.5375, 81.9779, 107.631, 190.31", \
            "22.6885, 29.0925, 34.3642, 38.9608, 45.9143, 53.6431, 64.3631, 77.0621, 93.1169, 119.03, 200.718", \
            "25.7185, 32.8456, 38.7497, 43.9202, 51.8296, 60.6771, 72.7948, 86.7277, 103.751, 130.33, 211.618", \
            "30.5372, 38.5804, 45.3401, 51.3099, 60.593, 71.1492, 85.5821, 101.757, 120.739, 148.968, 230.811", \
            "36.1396, 45.1118, 52.7869, 59.6314, 70.4003, 82.7938, 99.7787, 118.566, 140.028, 170.705, 254.845"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.22927, 9.72806, 12.1895, 14.6122, 18.8326, 24.2642, 32.7174, 43.5755, 58.0282, 82.0656, 159.168", \
            "8.24537, 10.932, 13.3829, 15.749, 19.8606, 25.1935, 33.5883, 44.4633, 58.9972, 83.1671, 160.287", \
            "10.0863, 12.9971, 15.516, 17.909, 22.0106, 27.2934, 35.6118, 46.42, 60.9134, 85.0905, 162.275", \
            "12.2943, 16.024, 19.2429, 22.1181, 26.6236, 32.0182, 40.2408, 50.8305, 65.0331, 88.8585, 165.611", \
            "13.6702, 18.1535, 22.038, 25.4602, 30.6081, 36.427, 44.9067, 55.5513, 69.6535, 93.2133, 169.22", \
            "14.5818, 19.7213, 24.1331, 28.0118, 33.8116, 40.2203, 49.2466, 60.2343, 74.4944, 98.0219, 173.451", \
            "15.6613, 21.8582, 27.091, 31.6904, 38.6438, 46.3113, 56.7828, 68.9406, 84.0337, 108.041, 182.975", \
            "16.291, 23.2601, 29.1398, 34.3206, 42.2413, 51.0516, 63.0022, 76.548, 92.8098, 117.738, 192.9", \
            "16.9543, 24.8624, 31.6412, 37.6519, 46.9484, 57.4189, 71.662, 87.5738, 106.064, 133.083, 209.94", \
            "17.4077, 26.1591, 33.8258, 40.677, 51.3612, 63.5172, 80.1607, 98.6975, 119.892, 149.875, 230.498"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "10.9241, 17.16, 23.3007, 29.4287, 40.143, 53.9274, 75.4397, 103.223, 140.381, 202.3, 398.271", \
            "11.4653, 17.2779, 23.3058, 29.4263, 40.1971, 54.0635, 75.6617, 103.499, 140.695, 202.696, 399.742", \
            "13.9764, 19.0987, 24.6577, 30.4487, 40.8214, 54.3259, 75.5031, 102.955, 139.823, 201.546, 398.829", \
            "20.1417, 24.9112, 29.9014, 35.118, 44.6064, 57.2014, 77.333, 103.869, 139.954, 200.955, 398.126", \
            "25.893, 31.0157, 36.0386, 41.0838, 50.0752, 61.9703, 81.1483, 106.749, 141.942, 201.982, 398.018", \
            "31.0584, 36.7691, 42.1192, 47.2527, 56.0969, 67.6005, 86.1113, 110.936, 145.264, 204.222, 398.398", \
            "40.3142, 47.2054, 53.4373, 59.0973, 68.3004, 79.7299, 97.6354, 121.363, 154.159, 210.915, 400.446", \
            "48.8702, 56.6662, 63.6851, 69.9778, 79.9332, 91.8171, 109.708, 132.778, 164.38, 219.263, 404.349", \
            "63.1975, 72.0103, 80.0025, 87.2574, 98.6489, 111.712, 130.179, 152.751, 183.033, 235.688, 414.78", \
            "81.1818, 90.7685, 99.598, 107.777, 120.667, 135.099, 154.523, 177.144, 206.782, 258.023, 432.006"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "10.086, 15.5079, 20.8538, 26.1848, 35.4966, 47.4557, 66.097, 90.1907, 122.473, 176.32, 346.923", \
            "10.8287, 15.7704, 20.9257, 26.1918, 35.5015, 47.4889, 66.1424, 90.2183, 122.49, 176.374, 347.41", \
            "13.6476, 18.024, 22.6142, 27.4776, 36.3551, 47.9891, 66.2192, 89.8777, 121.786, 175.391, 346.777", \
            "19.5178, 23.9822, 28.0665, 32.3599, 40.4076, 51.1973, 68.4295, 91.1701, 122.191, 174.793, 345.458", \
            "24.6016, 29.728, 34.0543, 38.2819, 45.9302, 56.1011, 72.4827, 94.367, 124.481, 175.929, 344.822", \
            "29.4222, 35.1338, 39.8534, 44.2444, 51.8345, 61.7012, 77.5409, 98.7695, 128.094, 178.452, 345.276", \
            "38.6212, 45.2521, 50.6809, 55.5341, 63.4917, 73.4134, 88.9297, 109.392, 137.507, 185.966, 348.388", \
            "47.3911, 54.7109, 60.6987, 66.0122, 74.58, 84.9842, 100.718, 120.868, 148.171, 195.15, 353.447", \
            "62.0979, 70.2567, 77.0472, 83.1284, 92.8783, 104.39, 120.932, 141.042, 167.556, 212.839, 365.428", \
            "80.4538, 89.3504, 97.0297, 104.007, 115.134, 127.959, 145.608, 166.075, 192.307, 236.543, 384.328"\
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
        cell_rise (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.4599, 24.2737, 31.5746, 45.8334, 73.8855, 129.529, 240.71", \
            "21.644, 25.4328, 32.7298, 46.973, 75.0402, 130.85, 242.185", \
            "24.1755, 27.8937, 35.1359, 49.3658, 77.4353, 133.288, 244.676", \
            "28.326, 31.9441, 39.0679, 53.2462, 81.3221, 137.21, 248.707", \
            "34.3244, 37.9176, 44.9567, 59.0135, 87.0063, 142.77, 254.221", \
            "38.3978, 42.0424, 49.0553, 62.9934, 90.8608, 146.46, 257.757", \
            "42.8222, 46.551, 53.538, 67.3295, 95.0318, 150.445, 261.543", \
            "48.6231, 52.4681, 59.4201, 73.0235, 100.514, 155.729, 266.593", \
            "54.8904, 58.8401, 65.7587, 79.1943, 106.507, 161.598, 272.299"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.1154, 22.1465, 25.6005, 31.603, 42.7619, 64.2742, 106.826", \
            "20.7286, 22.746, 26.2238, 32.257, 43.4128, 64.9971, 107.704", \
            "22.0809, 24.0604, 27.5156, 33.5915, 44.7709, 66.3724, 109.133", \
            "24.5886, 26.6705, 30.1991, 36.3423, 47.5657, 69.1522, 111.908", \
            "28.2018, 30.5341, 34.3602, 40.7741, 52.2219, 73.9238, 116.734", \
            "30.4727, 32.9564, 37.0324, 43.7249, 55.4257, 77.3278, 120.294", \
            "32.762, 35.3748, 39.721, 46.7537, 58.7797, 80.982, 124.211", \
            "35.5256, 38.2714, 42.9452, 50.4255, 62.9134, 85.5881, 129.26", \
            "38.2745, 41.1478, 46.1325, 54.0613, 67.0658, 90.3057, 134.543"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.5086, 28.3638, 44.2695, 76.3271, 140.989, 270.854, 530.664", \
            "20.5012, 28.3277, 44.2259, 76.3893, 141.173, 271.008, 530.854", \
            "20.6369, 28.4561, 44.2817, 76.4278, 141.219, 271, 530.873", \
            "21.3163, 29.0796, 44.7024, 76.6312, 141.32, 271.091, 530.841", \
            "22.8807, 30.4169, 45.6209, 77.0968, 141.524, 271.356, 530.505", \
            "24.1413, 31.4676, 46.3943, 77.5245, 141.642, 271.456, 530.42", \
            "25.6645, 32.7671, 47.4379, 78.1657, 141.786, 271.394, 530.358", \
            "27.9376, 34.7731, 49.1494, 79.3344, 142.146, 271.199, 530.266", \
            "30.7345, 37.3, 51.3803, 81.013, 142.937, 271.199, 530.276"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.2781, 14.0839, 19.6822, 30.7818, 53.0137, 98.1651, 189.7", \
            "11.2483, 14.0822, 19.6444, 30.7141, 52.9685, 98.2402, 189.804", \
            "11.491, 14.2826, 19.7553, 30.7341, 52.9224, 98.2055, 189.686", \
            "12.5096, 15.2149, 20.5342, 31.3038, 53.2646, 98.3227, 189.605", \
            "14.728, 17.3881, 22.5068, 33.0107, 54.65, 99.1167, 189.831", \
            "16.4754, 19.1382, 24.1893, 34.5718, 56.0043, 100.061, 190.331", \
            "18.5173, 21.1938, 26.2338, 36.5267, 57.7421, 101.429, 191.256", \
            "21.4057, 24.1003, 29.1739, 39.3959, 60.3685, 103.723, 193.088", \
            "24.7683, 27.4744, 32.5986, 42.7879, 63.5949, 106.779, 195.82"\
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "12.7275, 16.3017, 23.3728, 29.525, 37.4078, 47.8607, 65.193, 85.9413, 120.495, 231.327", \
            "13.3397, 16.8499, 23.901, 30.0737, 37.9844, 48.4836, 65.9094, 86.7629, 121.431, 232.372", \
            "14.7278, 18.2381, 25.1942, 31.3023, 39.1524, 49.6118, 67.04, 87.9365, 122.663, 233.634", \
            "17.2701, 21.1398, 28.247, 34.2934, 42.017, 52.3248, 69.591, 90.4008, 125.105, 236.069", \
            "21.1978, 25.8547, 33.8853, 40.326, 48.2995, 58.7041, 75.8414, 96.3172, 130.465, 240.546", \
            "24.3807, 29.5752, 38.4913, 45.5106, 54.0248, 64.8795, 82.3174, 102.773, 136.599, 245.517", \
            "27.1966, 32.7724, 42.4227, 50.0057, 59.1102, 70.5385, 88.5306, 109.256, 143.112, 251.242", \
            "31.575, 37.6744, 48.3987, 56.8618, 66.9452, 79.4146, 98.5984, 120.146, 154.585, 262.339", \
            "36.5374, 43.2465, 55.1827, 64.6259, 75.8207, 89.5292, 110.271, 133.078, 168.717, 277.266"\
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "8.93828, 11.3968, 16.3445, 20.6436, 26.1328, 33.4072, 45.4652, 59.8809, 83.8423, 160.537", \
            "9.70007, 12.1687, 17.0471, 21.3026, 26.7653, 34.0351, 46.1228, 60.5905, 84.6243, 161.447", \
            "11.1634, 13.726, 18.586, 22.8117, 28.2433, 35.4888, 47.5713, 62.0584, 86.1218, 162.96", \
            "13.3383, 16.3609, 21.6261, 25.9643, 31.4131, 38.6073, 50.5859, 64.9886, 88.9991, 165.875", \
            "15.94, 19.8106, 26.287, 31.2671, 37.2405, 44.8284, 57.0306, 71.3756, 95.1293, 171.503", \
            "17.5624, 22.025, 29.571, 35.287, 41.994, 50.2823, 63.1776, 77.9038, 101.821, 177.659", \
            "18.7163, 23.6166, 32.053, 38.4517, 45.8834, 54.9284, 68.7194, 84.1251, 108.612, 184.448", \
            "20.0243, 25.5235, 35.2286, 42.6433, 51.1952, 61.4828, 76.9043, 93.7361, 119.684, 196.69", \
            "20.8534, 27.013, 38.0042, 46.4381, 56.1488, 67.7831, 85.0804, 103.683, 131.689, 211.457"\
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "21.9589, 30.0933, 46.297, 60.4094, 78.5711, 102.844, 143.4, 192.127, 273.342, 532.944", \
            "22.1817, 30.1696, 46.3074, 60.4206, 78.5907, 102.883, 143.484, 192.26, 273.519, 533.306", \
            "23.5868, 31.2124, 47.0263, 60.9586, 78.9325, 103.027, 143.447, 192.164, 273.454, 533.422", \
            "28.3847, 35.3492, 50.2021, 63.5296, 80.9081, 104.427, 144.258, 192.622, 273.69, 533.735", \
            "39.4623, 46.1101, 59.8591, 72.2382, 88.5166, 110.766, 148.918, 195.821, 275.335, 533.682", \
            "50.1704, 57.1099, 70.7074, 82.7067, 98.3685, 119.714, 156.389, 201.749, 279.292, 533.992", \
            "60.3973, 67.7215, 81.5806, 93.5745, 109.018, 129.852, 165.478, 209.587, 285.343, 535.953", \
            "77.6109, 85.5285, 100.147, 112.518, 128.064, 148.566, 183.106, 225.709, 299.086, 543.275", \
            "99.0695, 107.613, 123.267, 136.25, 152.182, 172.707, 206.672, 248.246, 319.753, 557.811"\
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "14.6647, 19.9703, 30.7986, 40.2475, 52.3596, 68.4895, 95.3916, 127.709, 181.566, 353.54", \
            "15.099, 20.2736, 30.8639, 40.178, 52.1989, 68.3031, 95.2579, 127.642, 181.521, 353.56", \
            "16.9858, 21.8082, 31.9247, 40.9627, 52.7273, 68.6033, 95.3536, 127.643, 181.499, 353.708", \
            "22.2043, 26.5547, 35.7979, 44.2146, 55.3315, 70.5318, 96.5014, 128.246, 181.7, 353.573", \
            "33.073, 37.4771, 46.1762, 53.8873, 64.0749, 78.1014, 102.374, 132.524, 184.151, 353.775", \
            "43.5096, 48.2167, 57.0452, 64.6069, 74.416, 87.7539, 110.725, 139.389, 189.028, 355.092", \
            "53.6661, 58.6147, 67.7077, 75.3547, 85.0877, 98.0854, 120.203, 147.752, 195.747, 358.172", \
            "71.0333, 76.2789, 85.9004, 93.8935, 103.803, 116.659, 138.038, 164.416, 210.45, 367.414", \
            "92.8853, 98.4823, 108.864, 117.367, 127.651, 140.649, 161.776, 187.499, 232.138, 383.908"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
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
