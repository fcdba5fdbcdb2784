/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_SL_tt_0p70v_25c) {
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
  nom_voltage : 0.7;
  nom_temperature : 25;
  operating_conditions (tt_0p70v_25c) {
    process : 1;
    voltage : 0.7;
    temperature : 25;
  }
  default_operating_conditions : tt_0p70v_25c;
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  lu_table_template (delay_template_8x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_9x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 7.92, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.92, 11.52, 15.12, 23.04");
  }
  lu_table_template (delay_template_9x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
    index_2 ("0.72, 1.44, 2.07, 2.88, 4.32, 5.76, 7.92, 11.52, 16.56, 23.04, 31.68, 46.08");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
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
      capacitance : 0.562172;
      rise_capacitance : 0.562172;
      fall_capacitance : 0.562169;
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
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.4069, 14.86, 19.3337, 27.9403, 44.9845, 78.9621, 147.062", \
            "13.3647, 15.8686, 20.3324, 28.9155, 45.969, 79.9863, 148.211", \
            "15.1233, 17.6449, 22.0875, 30.6713, 47.7758, 81.8058, 150.149", \
            "17.7026, 20.1794, 24.6083, 33.1799, 50.2966, 84.3108, 152.581", \
            "20.9811, 23.4909, 27.9411, 36.4692, 53.5648, 87.522, 155.562", \
            "23.0437, 25.6922, 30.2178, 38.7124, 55.7687, 89.7021, 157.655", \
            "24.4457, 27.2266, 31.857, 40.3601, 57.4009, 91.3559, 159.305", \
            "26.0242, 28.9456, 33.7648, 42.3761, 59.4675, 93.5284, 161.557", \
            "27.2336, 30.2107, 35.2265, 44.0621, 61.3105, 95.5537, 163.725"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.9232, 15.2402, 19.2999, 26.8242, 41.5516, 70.8058, 129.315", \
            "13.9665, 16.3439, 20.4112, 27.9227, 42.6298, 71.8592, 130.487", \
            "16.1116, 18.5357, 22.579, 30.0902, 44.8529, 74.0964, 132.933", \
            "19.7775, 22.2366, 26.3299, 33.8511, 48.5853, 77.7952, 136.605", \
            "25.3596, 27.8447, 32.0999, 39.7609, 54.497, 83.6308, 142.234", \
            "29.8672, 32.4151, 36.8104, 44.6216, 59.4171, 88.5368, 147.036", \
            "33.8196, 36.4639, 40.98, 48.9139, 63.792, 92.9488, 151.406", \
            "39.9134, 42.7576, 47.4487, 55.5396, 70.5778, 99.8982, 158.426", \
            "46.7238, 49.8212, 54.6969, 62.9406, 78.1909, 107.825, 166.642"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "8.5787, 13.1046, 22.4048, 41.5316, 80.3368, 158.378, 314.941", \
            "8.52833, 13.1524, 22.4121, 41.527, 80.3446, 158.416, 314.939", \
            "8.79762, 13.4221, 22.5576, 41.5879, 80.4056, 158.462, 314.97", \
            "9.6907, 14.1272, 23.0391, 41.8419, 80.5086, 158.438, 315.009", \
            "11.3249, 15.5156, 24.1602, 42.5757, 80.8811, 158.592, 315.129", \
            "12.7667, 16.8468, 25.316, 43.429, 81.3977, 158.85, 315.266", \
            "14.1128, 18.131, 26.4735, 44.348, 82.0145, 159.167, 315.402", \
            "16.3376, 20.2754, 28.4652, 46.0341, 83.2661, 159.915, 315.768", \
            "19.0357, 22.8705, 30.9255, 48.2354, 85.0698, 161.215, 316.609"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "8.0407, 11.7031, 19.1047, 34.3631, 65.5384, 128.549, 255.245", \
            "7.98695, 11.7446, 19.1326, 34.377, 65.541, 128.55, 255.184", \
            "8.25035, 11.9926, 19.2662, 34.4353, 65.5589, 128.682, 255.371", \
            "9.34583, 12.8926, 19.8895, 34.8069, 65.7168, 128.691, 255.369", \
            "11.2131, 14.5818, 21.3421, 35.8382, 66.3209, 128.865, 255.359", \
            "12.7487, 16.0542, 22.7167, 36.8943, 66.9914, 129.178, 255.539", \
            "14.16, 17.4288, 24.0315, 37.971, 67.7264, 129.542, 255.697", \
            "16.4892, 19.6934, 26.2246, 39.9007, 69.1992, 130.42, 256.064", \
            "19.323, 22.4276, 28.8868, 42.4002, 71.3393, 131.992, 256.964"\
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
      capacitance : 0.661151;
      rise_capacitance : 0.661138;
      fall_capacitance : 0.661151;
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
        cell_rise (delay_template_9x12) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.07, 2.88, 4.32, 5.76, 7.92, 11.52, 16.56, 23.04, 31.68, 46.08");
          values ( \
            "4.81211, 7.06059, 8.94944, 11.347, 15.5794, 19.7999, 26.1439, 36.7515, 51.5956, 70.6528, 96.1138, 138.878", \
            "5.84086, 8.14155, 9.99623, 12.3725, 16.6131, 20.8499, 27.2075, 37.8154, 52.6335, 71.6236, 96.9538, 139.48", \
            "7.48555, 10.1584, 12.1591, 14.6095, 18.8657, 23.0781, 29.3843, 39.9123, 54.6671, 73.6412, 98.9868, 141.519", \
            "9.92434, 13.3442, 15.8422, 18.7209, 23.3625, 27.7125, 34.0344, 44.4334, 59.0102, 77.8997, 103.283, 145.869", \
            "13.644, 17.914, 21.1103, 24.8035, 30.6185, 35.8227, 42.9558, 53.8865, 68.4635, 87.0168, 111.874, 153.578", \
            "16.684, 21.5998, 25.2832, 29.5541, 36.3073, 42.3251, 50.429, 62.4279, 77.7342, 96.4902, 121.087, 162.024", \
            "19.3604, 24.8897, 28.9883, 33.7173, 41.2029, 47.8772, 56.8342, 69.9941, 86.4329, 105.915, 130.747, 171.406", \
            "23.5163, 30.0228, 34.7376, 40.1167, 48.6115, 56.2021, 66.4166, 81.4832, 100.14, 121.505, 147.542, 188.647", \
            "28.1877, 35.7487, 41.112, 47.1755, 56.7211, 65.2786, 76.8739, 94.1053, 115.415, 139.351, 167.501, 210.164"\
          );
        }
        cell_fall (delay_template_9x12) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.07, 2.88, 4.32, 5.76, 7.92, 11.52, 16.56, 23.04, 31.68, 46.08");
          values ( \
            "4.32079, 6.25356, 7.86286, 9.91076, 13.5354, 17.1525, 22.5904, 31.6935, 44.4496, 60.8284, 82.7049, 119.491", \
            "5.11849, 7.25329, 8.87416, 10.9021, 14.5055, 18.1186, 23.5604, 32.6718, 45.4249, 61.769, 83.5586, 120.169", \
            "6.10737, 8.7479, 10.6224, 12.8339, 16.5664, 20.1988, 25.6016, 34.6239, 47.3097, 63.6603, 85.5232, 122.243", \
            "7.17183, 10.6241, 13.0755, 15.8579, 20.2287, 24.1856, 29.7607, 38.7372, 51.2499, 67.5094, 89.4256, 126.236", \
            "8.11512, 12.4933, 15.6779, 19.3192, 25.0161, 30.0607, 36.823, 46.8267, 59.7442, 75.8931, 97.3355, 133.18", \
            "8.38961, 13.4626, 17.15, 21.3728, 28.0316, 33.9632, 41.893, 53.3696, 67.5035, 84.2582, 105.708, 140.992", \
            "8.26426, 13.9515, 18.0639, 22.7618, 30.1839, 36.8029, 45.6693, 58.5358, 74.1691, 92.0552, 114.124, 149.571", \
            "7.43868, 14.0368, 18.8098, 24.2292, 32.7494, 40.3175, 50.4727, 65.3778, 83.5692, 103.888, 127.884, 164.808", \
            "5.94868, 13.4375, 18.9285, 25.1247, 34.7722, 43.3004, 54.7734, 71.775, 92.7248, 116.04, 142.957, 182.823"\
          );
        }
        rise_transition (delay_template_9x12) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.07, 2.88, 4.32, 5.76, 7.92, 11.52, 16.56, 23.04, 31.68, 46.08");
          values ( \
            "6.98117, 11.6701, 15.84, 21.2175, 30.8053, 40.4157, 54.8667, 79.0191, 112.902, 156.544, 214.863, 312.225", \
            "7.9602, 12.402, 16.4019, 21.6094, 31.015, 40.5397, 54.9478, 79.1006, 112.949, 156.404, 214.361, 311.258", \
            "10.409, 14.6236, 18.3031, 23.1496, 32.0925, 41.3042, 55.4015, 79.288, 113.028, 156.428, 214.194, 310.698", \
            "14.9216, 19.5011, 23.1046, 27.6811, 36.0174, 44.6177, 57.9159, 80.8492, 113.832, 156.782, 214.4, 311.219", \
            "22.608, 28.2263, 32.429, 37.3848, 45.7241, 53.8718, 66.1815, 87.464, 118.629, 160.051, 216.673, 313.177", \
            "29.678, 35.9999, 40.7997, 46.3229, 55.2567, 63.6148, 75.7848, 96.2986, 126.145, 166.077, 221.219, 315.996", \
            "36.5324, 43.3169, 48.5373, 54.5128, 64.0873, 72.8935, 85.408, 105.861, 134.986, 173.753, 227.456, 320.162", \
            "48.1938, 55.5207, 61.202, 67.7352, 78.3383, 88.1055, 101.72, 122.969, 151.791, 189.255, 240.917, 330.253", \
            "62.8287, 70.5545, 76.6488, 83.7853, 95.6585, 106.714, 121.932, 144.708, 173.967, 210.666, 260.54, 346.429"\
          );
        }
        fall_transition (delay_template_9x12) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.07, 2.88, 4.32, 5.76, 7.92, 11.52, 16.56, 23.04, 31.68, 46.08");
          values ( \
            "5.7122, 9.43156, 12.739, 17.039, 24.7509, 32.4942, 44.1338, 63.575, 90.8329, 125.911, 172.755, 251.042", \
            "6.82696, 10.3149, 13.4412, 17.5487, 25.0209, 32.6289, 44.1847, 63.6083, 90.8516, 125.819, 172.453, 250.513", \
            "9.38946, 12.8293, 15.6857, 19.4379, 26.4213, 33.6793, 44.8618, 63.9168, 90.9383, 125.798, 172.325, 250.288", \
            "13.963, 17.9881, 20.9067, 24.5106, 31.0048, 37.6874, 48.0674, 66.1104, 92.2287, 126.44, 172.615, 250.621", \
            "21.9158, 26.751, 30.274, 34.4263, 41.2702, 47.7793, 57.4876, 74.1886, 98.5718, 131.043, 175.74, 252.454", \
            "29.2862, 34.6746, 38.7222, 43.421, 50.9754, 57.9135, 67.8229, 84.1553, 107.437, 138.393, 181.409, 255.925", \
            "36.3679, 42.279, 46.7447, 51.8523, 60.0283, 67.496, 77.9361, 94.4871, 117.301, 147.269, 188.958, 261.379", \
            "48.2583, 55.0243, 60.0364, 65.6513, 74.6932, 83.0357, 94.5874, 112.175, 135.249, 164.629, 204.922, 274.435", \
            "63.0637, 70.5936, 76.1075, 82.2484, 92.2703, 101.641, 114.605, 133.888, 158.17, 187.847, 227.344, 294.274"\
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
      capacitance : 0.528273;
      rise_capacitance : 0.528273;
      fall_capacitance : 0.52375;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.553858;
      rise_capacitance : 0.553858;
      fall_capacitance : 0.553771;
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
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.92, 11.52, 15.12, 23.04");
          values ( \
            "5.64889, 7.25232, 10.4785, 13.6663, 16.8388, 23.1797, 29.5253, 39.0328, 54.8276, 70.6175, 105.732", \
            "6.72727, 8.35106, 11.5635, 14.739, 17.9134, 24.2744, 30.648, 40.2041, 56.0681, 71.894, 107.01", \
            "8.70975, 10.5378, 13.8509, 16.9953, 20.123, 26.4186, 32.7645, 42.3153, 58.2054, 74.0637, 109.222", \
            "11.7941, 14.0833, 18.0172, 21.4748, 24.748, 31.1075, 37.3864, 46.7708, 62.4552, 78.2467, 113.412", \
            "16.9138, 19.707, 24.5952, 28.8836, 32.8251, 40.071, 46.7919, 56.3491, 71.8054, 87.282, 121.834", \
            "21.4212, 24.6365, 30.1844, 35.0921, 39.6017, 47.8019, 55.2524, 65.5341, 81.475, 96.9849, 131.099", \
            "25.5782, 29.2057, 35.3186, 40.691, 45.6218, 54.5994, 62.7468, 73.8722, 90.6856, 106.59, 140.781", \
            "32.3676, 36.6231, 43.5867, 49.5901, 55.0891, 65.1818, 74.4224, 87.0155, 105.653, 122.667, 157.796", \
            "40.4412, 45.3689, 53.2738, 59.9742, 66.1238, 77.5209, 88.0454, 102.403, 123.371, 141.977, 178.893"\
          );
        }
        cell_fall (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.92, 11.52, 15.12, 23.04");
          values ( \
            "4.75481, 6.2899, 9.32336, 12.3185, 15.3001, 21.2645, 27.2337, 36.1672, 50.9914, 65.8163, 98.8434", \
            "5.08714, 6.70375, 9.77004, 12.7698, 15.7537, 21.7234, 27.7023, 36.6631, 51.5413, 66.3973, 99.3858", \
            "5.4082, 7.31738, 10.6345, 13.7092, 16.701, 22.6278, 28.561, 37.486, 52.3656, 67.2471, 100.254", \
            "5.44684, 7.79058, 11.7128, 15.1723, 18.3964, 24.5282, 30.4993, 39.3771, 54.1626, 69.0002, 101.932", \
            "4.60771, 7.49372, 12.3903, 16.6691, 20.5409, 27.5685, 34.061, 43.304, 58.1832, 72.8898, 105.301", \
            "3.2159, 6.55726, 12.2131, 17.161, 21.5894, 29.4899, 36.639, 46.5614, 61.995, 76.8568, 109.104", \
            "1.46739, 5.2111, 11.4902, 16.9937, 21.8887, 30.5459, 38.3207, 48.9905, 65.243, 80.5607, 113.219", \
            "-2.16055, 2.17211, 9.39366, 15.7, 21.2826, 31.0888, 39.854, 51.7943, 69.672, 86.1324, 120.304", \
            "-7.13353, -2.19495, 6.11148, 13.2404, 19.5319, 30.5596, 40.3773, 53.7028, 73.509, 91.5015, 128.05"\
          );
        }
        rise_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.92, 11.52, 15.12, 23.04");
          values ( \
            "8.30243, 11.7257, 18.8097, 26.0229, 33.2598, 47.7032, 62.124, 83.7783, 119.963, 156.216, 236.078", \
            "9.20049, 12.4697, 19.2616, 26.291, 33.4232, 47.7973, 62.2362, 83.9564, 120.2, 156.423, 236.174", \
            "11.6458, 14.7997, 21.0636, 27.6615, 34.4713, 48.4104, 62.5709, 84.0235, 120.02, 156.153, 236.12", \
            "16.5536, 19.8757, 25.8389, 31.9489, 38.2876, 51.4238, 64.9417, 85.6458, 120.812, 156.508, 236.381", \
            "25.285, 29.1165, 35.8189, 42.0611, 48.1533, 60.3844, 72.9139, 92.29, 125.736, 160.161, 238.015", \
            "33.5228, 37.7477, 45.1008, 51.8107, 58.0994, 70.2076, 82.307, 100.881, 133.038, 166.323, 241.807", \
            "41.4306, 46.0069, 53.8573, 61.0352, 67.6665, 80.0739, 92.1448, 110.397, 141.771, 174.18, 247.501", \
            "54.7611, 59.9427, 68.6662, 76.5851, 83.8599, 97.1096, 109.534, 127.792, 158.505, 189.859, 260.178", \
            "71.5019, 77.3643, 87.2802, 96.1019, 104.154, 118.526, 131.578, 150.191, 180.639, 211.172, 278.774"\
          );
        }
        fall_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.92, 11.52, 15.12, 23.04");
          values ( \
            "6.77045, 10.0268, 16.6458, 23.3654, 30.1101, 43.5934, 57.0646, 77.2807, 111.037, 144.869, 219.539", \
            "7.59178, 10.7527, 17.1018, 23.6623, 30.3143, 43.7156, 57.1757, 77.419, 111.198, 144.968, 219.357", \
            "9.71997, 12.7259, 18.6029, 24.8193, 31.2344, 44.3199, 57.5703, 77.6202, 111.249, 144.968, 219.413", \
            "14.074, 17.0246, 22.6624, 28.4682, 34.4749, 46.8802, 59.6018, 79.0486, 112.018, 145.376, 219.662", \
            "22.4271, 25.4405, 31.2629, 36.9707, 42.7037, 54.3687, 66.316, 84.7052, 116.273, 148.614, 221.449", \
            "30.2998, 33.5888, 39.6913, 45.5813, 51.3521, 62.8016, 74.3669, 92.1086, 122.647, 154.079, 225.078", \
            "37.9389, 41.4867, 47.8972, 54.062, 59.9859, 71.467, 82.8939, 100.303, 130.161, 160.859, 230.091", \
            "51.1111, 54.8791, 61.8268, 68.5044, 74.7815, 86.5858, 98.0753, 115.317, 144.503, 174.267, 240.949", \
            "67.9835, 71.7297, 79.2671, 86.4812, 93.193, 105.581, 117.37, 134.715, 163.518, 192.511, 256.796"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "5.04808, 6.74901, 10.069, 13.3064, 16.5239, 21.3307, 29.3009, 38.8211, 54.6308, 73.5726, 105.3", \
            "6.05802, 7.86919, 11.1394, 14.3423, 17.5439, 22.3415, 30.3123, 39.8403, 55.6734, 74.6807, 106.613", \
            "7.68712, 9.74288, 13.2792, 16.563, 19.7597, 24.5113, 32.4288, 41.9514, 57.8373, 76.9477, 109.102", \
            "10.1718, 12.7079, 17.0421, 20.7948, 24.2328, 29.1164, 37.0023, 46.3948, 62.1075, 81.1058, 113.097", \
            "14.0122, 17.2831, 22.7678, 27.4535, 31.6681, 37.4233, 46.123, 55.8767, 71.5695, 90.1874, 121.285", \
            "16.8514, 20.6584, 26.8793, 32.1893, 36.9837, 43.4891, 53.1103, 63.5431, 79.7504, 98.4835, 129.318", \
            "20.1082, 24.5067, 31.5536, 37.5281, 42.9194, 50.2184, 60.9308, 72.3384, 89.5577, 108.89, 140.047", \
            "25.1687, 30.4292, 38.7747, 45.7533, 51.9982, 60.4416, 72.8516, 85.9801, 105.329, 126.307, 159.007", \
            "29.5838, 35.5604, 45.0452, 52.9166, 59.9199, 69.3869, 83.3421, 98.0916, 119.593, 142.434, 177.153"\
          );
        }
        cell_fall (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "4.7416, 6.29493, 9.32712, 12.3408, 15.3473, 19.8429, 27.3091, 36.2458, 51.1082, 68.9345, 98.8266", \
            "5.47031, 7.2716, 10.3367, 13.2945, 16.2551, 20.7108, 28.1621, 37.1133, 52.0159, 69.9108, 99.9741", \
            "6.3002, 8.47057, 12.0572, 15.2064, 18.2116, 22.6479, 30.0373, 38.9466, 53.8473, 71.7961, 101.977", \
            "7.20893, 9.91227, 14.4551, 18.2615, 21.6716, 26.4163, 33.9339, 42.7913, 57.5365, 75.3149, 105.168", \
            "7.89603, 11.3875, 17.064, 21.9155, 26.2822, 32.1973, 40.9736, 50.5733, 65.6391, 83.1824, 112.17", \
            "7.92264, 11.998, 18.4058, 23.9231, 28.9347, 35.725, 45.668, 56.2293, 72.1795, 90.1395, 119.168", \
            "7.52614, 12.1957, 19.4409, 25.6836, 31.3465, 39.0063, 50.1977, 61.9709, 79.3582, 98.3697, 128.269", \
            "6.21873, 11.5429, 20.1044, 27.4555, 34.0391, 42.8952, 55.8737, 69.5796, 89.6479, 111.045, 143.526", \
            "4.71283, 10.4159, 20.0594, 28.319, 35.6572, 45.5071, 59.9967, 75.3876, 97.9428, 121.762, 157.164"\
          );
        }
        rise_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "6.58712, 10.0886, 17.2461, 24.4639, 31.6917, 42.5356, 60.62, 82.3507, 118.635, 162.226, 234.843", \
            "7.56029, 10.7788, 17.5788, 24.6269, 31.7695, 42.5579, 60.6118, 82.314, 118.545, 162.115, 234.932", \
            "10.0538, 13.0625, 19.3058, 25.9315, 32.7746, 43.258, 61.0247, 82.5638, 118.655, 162.132, 235.109", \
            "14.6158, 18.0375, 24.2524, 30.3692, 36.6229, 46.3047, 63.0511, 83.7649, 119.095, 162.267, 235.434", \
            "22.7318, 27.0481, 34.2415, 40.4877, 46.4272, 55.323, 70.6444, 89.8586, 123.312, 164.952, 236.29", \
            "29.4777, 34.272, 42.0844, 48.8053, 55.0046, 63.961, 78.9252, 97.4504, 129.651, 169.834, 238.877", \
            "37.8014, 42.9355, 51.3194, 58.7562, 65.5408, 75.02, 90.1896, 108.419, 139.625, 178.339, 244.795", \
            "52.1879, 57.4623, 66.7279, 75.4596, 83.4006, 94.1209, 110.303, 128.753, 159.244, 196.392, 259.705", \
            "66.5737, 71.7214, 81.825, 91.7099, 100.684, 112.577, 129.877, 148.829, 179.217, 215.605, 277.073"\
          );
        }
        fall_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "6.76977, 9.97524, 16.5902, 23.3087, 30.0625, 40.2214, 57.1625, 77.4694, 111.294, 151.894, 219.635", \
            "8.09122, 10.9218, 17.1423, 23.6302, 30.2237, 40.2418, 57.0945, 77.3696, 111.182, 151.822, 219.843", \
            "10.7949, 13.5846, 19.3184, 25.4023, 31.665, 41.2861, 57.6995, 77.6896, 111.259, 151.778, 219.979", \
            "15.0863, 18.4671, 24.4623, 30.3215, 36.1939, 45.1738, 60.6368, 79.7422, 112.299, 152.113, 219.821", \
            "23.1272, 27.1311, 34.11, 40.3246, 46.1819, 54.8275, 69.4527, 87.4759, 118.365, 156.457, 221.7", \
            "29.9164, 34.3189, 41.8005, 48.3853, 54.5081, 63.3569, 77.9681, 95.6837, 125.774, 162.737, 226.005", \
            "38.282, 43.0832, 51.0909, 58.2146, 64.803, 74.1299, 89.0848, 106.809, 136.433, 172.455, 233.838", \
            "52.8035, 57.8435, 66.7356, 74.969, 82.4795, 92.7848, 108.614, 126.75, 156.313, 191.579, 251.001", \
            "67.4265, 72.3551, 82.0284, 91.2982, 99.6732, 110.92, 127.651, 146.289, 176.088, 211.17, 269.671"\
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
      capacitance : 1.05631;
      rise_capacitance : 1.05631;
      fall_capacitance : 1.05424;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.877824;
      rise_capacitance : 0.864247;
      fall_capacitance : 0.877824;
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
        cell_rise (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.8752, 14.9704, 19.0109, 26.9007, 42.4157, 72.9984, 134.044", \
            "13.8563, 15.922, 19.9293, 27.7699, 43.2252, 73.8681, 135.17", \
            "15.515, 17.5523, 21.5553, 29.3874, 44.8258, 75.4535, 136.823", \
            "17.9464, 19.9344, 23.9023, 31.7127, 47.1339, 77.7143, 139.026", \
            "21.3632, 23.2913, 27.1339, 34.8269, 50.1492, 80.6913, 141.932", \
            "25.9386, 27.9381, 31.7528, 39.233, 54.2794, 84.6766, 145.751", \
            "29.2887, 31.4341, 35.3699, 42.7536, 57.5783, 87.7873, 148.669", \
            "32.098, 34.3718, 38.4422, 45.7955, 60.4778, 90.5309, 151.239"\
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.5402, 12.8367, 15.0757, 19.0304, 26.5036, 41.1296, 70.2734", \
            "12.0585, 13.36, 15.6285, 19.6118, 27.0655, 41.6827, 70.9488", \
            "13.2133, 14.4849, 16.7661, 20.8074, 28.3156, 42.9341, 72.1785", \
            "15.2638, 16.5402, 18.8558, 22.9535, 30.5195, 45.1508, 74.2596", \
            "18.3227, 19.7053, 22.1664, 26.4049, 34.1105, 48.8295, 77.8509", \
            "22.5427, 24.1381, 26.8831, 31.4559, 39.5475, 54.6237, 83.9244", \
            "25.4541, 27.1937, 30.1622, 35.0498, 43.5504, 59.0858, 88.8695", \
            "27.6143, 29.4501, 32.5981, 37.7654, 46.6436, 62.6369, 92.9421"\
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.6568, 15.9219, 24.563, 42.1792, 77.7456, 149.185, 291.704", \
            "11.7163, 15.9165, 24.5757, 42.2272, 77.8123, 149.297, 291.864", \
            "11.9636, 16.1066, 24.7466, 42.3216, 77.8274, 149.321, 292.044", \
            "12.4376, 16.522, 25.0435, 42.5325, 78.0376, 149.378, 291.734", \
            "13.3247, 17.2171, 25.486, 42.8674, 78.4039, 149.611, 291.523", \
            "15.1633, 18.653, 26.5243, 43.4684, 78.6431, 149.832, 292.133", \
            "17.0027, 20.2316, 27.7997, 44.2283, 78.8043, 149.698, 292.364", \
            "18.812, 21.8627, 29.1705, 45.1271, 79.1003, 149.541, 292.314"\
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.6142, 8.46747, 12.1819, 19.6053, 34.7008, 65.2502, 127.113", \
            "6.72145, 8.53781, 12.2422, 19.6761, 34.7285, 65.3009, 127.311", \
            "7.07503, 8.84886, 12.5079, 19.8713, 34.8589, 65.3825, 127.33", \
            "7.82072, 9.53699, 13.1392, 20.3528, 35.1872, 65.5532, 127.31", \
            "9.3395, 11.01, 14.4609, 21.506, 36.111, 66.1488, 127.515", \
            "12.1516, 13.7686, 17.0293, 24.0278, 38.4142, 67.981, 128.639", \
            "14.5961, 16.1728, 19.3865, 26.4659, 40.8019, 70.1129, 130.281", \
            "16.787, 18.3463, 21.5742, 28.7362, 43.0922, 72.291, 132.161"\
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.51479, 9.53943, 13.469, 21.1865, 28.8899, 36.5688, 48.0346, 67.0562, 128.06", \
            "8.09401, 10.1245, 14.0664, 21.7409, 29.3982, 37.0607, 48.5413, 67.6342, 129.021", \
            "9.32418, 11.3986, 15.3585, 22.9662, 30.5534, 38.1674, 49.6035, 68.6728, 130.267", \
            "11.5764, 13.8236, 17.9787, 25.7331, 33.306, 40.849, 52.1588, 71.0511, 132.365", \
            "15.3903, 18.0178, 22.7535, 31.2316, 39.1453, 46.8148, 58.1298, 76.8574, 137.315", \
            "18.6997, 21.6628, 26.9391, 36.141, 44.523, 52.498, 64.0791, 82.9693, 143.044", \
            "21.6844, 24.9459, 30.6996, 40.5591, 49.4272, 57.7742, 69.7446, 88.9795, 149.081", \
            "26.3854, 30.1062, 36.5894, 47.5015, 57.215, 66.2586, 79.0213, 99.0713, 159.868", \
            "31.7763, 36.0057, 43.3134, 55.5025, 66.2731, 76.2023, 90.011, 111.245, 173.608"\
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "5.77812, 7.3547, 10.4312, 16.4599, 22.4681, 28.4645, 37.4299, 52.3024, 99.8931", \
            "6.20873, 7.81968, 10.9039, 16.8965, 22.8559, 28.8262, 37.7848, 52.6878, 100.537", \
            "6.90805, 8.64127, 11.8503, 17.8643, 23.7867, 29.7239, 38.646, 53.5231, 101.496", \
            "7.72726, 9.74369, 13.3744, 19.7829, 25.804, 31.7415, 40.6135, 55.394, 103.056", \
            "8.26473, 10.7569, 15.2005, 22.7335, 29.431, 35.7467, 44.8762, 59.7137, 106.623", \
            "8.18259, 11.0418, 16.0964, 24.605, 32.0478, 38.908, 48.5799, 63.8833, 110.911", \
            "7.69655, 10.8716, 16.4269, 25.755, 33.8803, 41.297, 51.5993, 67.565, 115.341", \
            "6.24539, 9.90973, 16.2238, 26.7461, 35.8992, 44.2045, 55.6014, 72.8826, 122.77", \
            "4.02542, 8.18272, 15.3298, 27.1058, 37.3176, 46.5626, 59.1896, 78.1183, 131.232"\
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "12.5532, 16.9427, 25.8268, 43.5833, 61.3819, 79.2286, 106.052, 150.769, 293.486", \
            "13.1675, 17.3654, 26.0409, 43.6873, 61.4737, 79.3315, 106.169, 150.874, 293.609", \
            "14.9772, 18.8755, 27.153, 44.3551, 61.8714, 79.5512, 106.224, 150.835, 294.197", \
            "19.497, 23.2544, 30.957, 47.1462, 63.9401, 81.0686, 107.133, 151.163, 294.915", \
            "29.117, 33.0185, 40.4021, 55.4875, 71.1745, 87.2766, 112.007, 154.378, 295.915", \
            "38.5667, 42.609, 50.0283, 64.7734, 79.8685, 95.296, 119.027, 159.95, 298.098", \
            "47.7617, 51.9723, 59.5221, 74.2439, 89.0758, 104.106, 127.162, 166.969, 301.843", \
            "63.403, 67.99, 75.889, 90.9116, 105.701, 120.437, 142.833, 181.343, 311.625", \
            "83.1704, 88.2639, 96.7655, 112.406, 127.402, 142.07, 164.098, 201.679, 327.99"\
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "9.67927, 12.9513, 19.6361, 33.1563, 46.7519, 60.3624, 80.7791, 114.774, 223.317", \
            "10.4869, 13.6065, 20.0305, 33.3411, 46.8517, 60.4194, 80.8097, 114.813, 223.674", \
            "12.5393, 15.4976, 21.5399, 34.3147, 47.4835, 60.8214, 80.9921, 114.824, 223.938", \
            "17.1262, 19.951, 25.5806, 37.4703, 49.9636, 62.7848, 82.364, 115.525, 224.146", \
            "26.6971, 29.5321, 34.981, 46.0624, 57.6437, 69.6053, 88.0504, 119.733, 225.956", \
            "36.1692, 39.0915, 44.5751, 55.4672, 66.634, 78.1085, 95.8074, 126.325, 229.484", \
            "45.4055, 48.4437, 54.0363, 64.9936, 76.0262, 87.2533, 104.482, 134.119, 234.322", \
            "61.091, 64.3901, 70.3216, 81.66, 92.7746, 103.865, 120.646, 149.225, 245.152", \
            "80.8914, 84.519, 91.0373, 103.045, 114.455, 125.574, 142.086, 169.804, 261.73"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "~A";
        cell_rise (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.188, 15.1393, 18.9061, 26.3732, 41.4705, 71.704, 132.771", \
            "13.8905, 15.851, 19.6577, 27.2078, 42.3617, 72.6808, 133.692", \
            "15.0879, 17.0008, 20.8428, 28.4909, 43.7045, 74.1083, 135.111", \
            "16.923, 18.7694, 22.5973, 30.2186, 45.3586, 75.7928, 136.927", \
            "19.2111, 21.0729, 24.8461, 32.362, 47.3811, 77.723, 138.94", \
            "21.3458, 23.322, 27.0849, 34.4923, 49.4006, 79.5091, 140.567", \
            "22.1732, 24.2003, 28.0217, 35.3798, 50.1797, 80.0772, 140.89", \
            "22.7153, 24.7549, 28.655, 35.9773, 50.6369, 80.2651, 140.69"\
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.3357, 12.5203, 14.6618, 18.5668, 25.9837, 40.5095, 69.7131", \
            "12.3029, 13.4957, 15.6531, 19.6019, 27.0418, 41.5625, 70.7624", \
            "14.1331, 15.3935, 17.5788, 21.542, 29.0103, 43.5571, 72.7574", \
            "17.0628, 18.3846, 20.6245, 24.6195, 32.1153, 46.6932, 75.8679", \
            "21.7342, 23.1014, 25.4483, 29.5513, 37.1185, 51.7515, 80.8908", \
            "29.1035, 30.5759, 33.1133, 37.4442, 45.2455, 60.1086, 89.3919", \
            "34.448, 36.0431, 38.7273, 43.2434, 51.2688, 66.3753, 95.8862", \
            "40.407, 42.1718, 45.0329, 49.7632, 58.0443, 73.4604, 103.331"\
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.9147, 17.2659, 26.0229, 43.7154, 79.2919, 150.551, 293.264", \
            "13.1563, 17.4495, 26.0572, 43.781, 79.4686, 150.829, 293.485", \
            "13.0898, 17.4339, 26.098, 43.8951, 79.4841, 150.705, 293.468", \
            "12.9153, 17.3286, 26.0422, 43.7658, 79.2643, 150.46, 293.63", \
            "13.3916, 17.6402, 26.0298, 43.4328, 79.0434, 150.617, 293.886", \
            "14.9419, 18.7779, 26.6653, 43.435, 78.5335, 150.35, 293.572", \
            "16.3774, 20.0246, 27.6511, 43.9056, 78.1773, 149.616, 293.063", \
            "18.2421, 21.7502, 29.1309, 44.8191, 78.1305, 148.844, 292.432"\
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.65983, 8.59053, 12.322, 19.7101, 34.8191, 65.3328, 127.41", \
            "6.79998, 8.67867, 12.3566, 19.7128, 34.767, 65.3003, 127.338", \
            "7.17069, 9.03919, 12.6567, 19.9564, 34.9682, 65.5006, 127.437", \
            "7.85854, 9.70003, 13.2292, 20.3835, 35.2647, 65.6872, 127.52", \
            "9.27968, 10.9416, 14.3201, 21.2908, 35.8636, 66.0361, 127.748", \
            "12.0009, 13.5041, 16.729, 23.4291, 37.5104, 67.2272, 128.476", \
            "14.1722, 15.7099, 18.8564, 25.3519, 39.1599, 68.5627, 129.337", \
            "16.739, 18.3514, 21.4436, 27.7343, 41.3262, 70.4497, 130.75"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "7.11679, 9.19612, 13.1914, 16.5935, 20.9465, 27.7164, 36.3825, 47.8452, 66.8174, 89.5895, 127.941", \
            "7.69533, 9.703, 13.6437, 17.0506, 21.4131, 28.1902, 36.8774, 48.3926, 67.463, 90.3131, 128.673", \
            "8.70694, 10.8587, 14.9172, 18.3431, 22.6808, 29.3866, 37.998, 49.4719, 68.5673, 91.4776, 129.853", \
            "10.4058, 12.9038, 17.3774, 20.9596, 25.3663, 32.0498, 40.5562, 51.8957, 70.8877, 93.8061, 132.183", \
            "11.8334, 14.5897, 19.4939, 23.3424, 27.9758, 34.8406, 43.4057, 54.7, 73.5668, 96.3644, 134.509", \
            "13.0583, 16.048, 21.3588, 25.4833, 30.3792, 37.5059, 46.2399, 57.6069, 76.4405, 99.1096, 136.948", \
            "14.844, 18.2353, 24.186, 28.7392, 34.0739, 41.7095, 50.88, 62.5774, 81.5898, 104.166, 141.568", \
            "16.7007, 20.5823, 27.2272, 32.2372, 38.0801, 46.3815, 56.219, 68.5275, 88.0582, 110.79, 147.992", \
            "19.0172, 23.5426, 31.0565, 36.6667, 43.2247, 52.5261, 63.431, 76.806, 97.434, 120.809, 158.334", \
            "21.3823, 26.5425, 34.9606, 41.2542, 48.6417, 59.1157, 71.3005, 86.0187, 108.194, 132.71, 171.254"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "6.06075, 7.63182, 10.701, 13.3364, 16.7088, 21.9559, 28.6912, 37.6252, 52.4362, 70.2288, 100.236", \
            "7.02889, 8.56887, 11.6003, 14.2296, 17.5923, 22.8233, 29.5561, 38.5137, 53.3817, 71.2218, 101.226", \
            "8.46036, 10.267, 13.5689, 16.2681, 19.6236, 24.7791, 31.419, 40.3095, 55.1641, 73.0285, 102.99", \
            "10.2838, 12.5988, 16.6494, 19.739, 23.3728, 28.6958, 35.3548, 44.1785, 58.9213, 76.6926, 106.423", \
            "11.5761, 14.215, 18.8566, 22.3847, 26.4681, 32.2707, 39.2702, 48.2787, 63.0537, 80.7142, 110.088", \
            "12.6239, 15.5042, 20.5979, 24.5024, 29.0212, 35.3662, 42.8386, 52.1995, 67.1808, 84.8128, 113.897", \
            "14.1047, 17.3212, 23.0196, 27.4477, 32.6079, 39.8284, 48.1758, 58.3213, 73.9595, 91.817, 120.774", \
            "15.5645, 19.1423, 25.4623, 30.4145, 36.2202, 44.3608, 53.724, 64.9245, 81.705, 100.301, 129.796", \
            "17.2377, 21.3052, 28.4424, 34.0359, 40.6117, 49.8606, 60.5257, 73.2379, 91.9896, 112.251, 143.49", \
            "18.8539, 23.4583, 31.4843, 37.7263, 45.0705, 55.4435, 67.4664, 81.8491, 103.011, 125.578, 159.551"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "10.9616, 15.361, 24.26, 32.0405, 42.0406, 57.6022, 77.6307, 104.361, 148.918, 202.372, 291.505", \
            "11.3726, 15.7543, 24.4888, 32.1938, 42.1718, 57.7686, 77.8758, 104.699, 149.335, 202.803, 291.941", \
            "13.2925, 17.2853, 25.4656, 32.9211, 42.7194, 58.1568, 78.1449, 104.878, 149.446, 202.911, 292.242", \
            "17.9453, 21.6746, 29.1734, 36.0753, 45.2762, 60.0097, 79.3838, 105.631, 149.882, 203.392, 293.255", \
            "22.4635, 26.2425, 33.6213, 40.2595, 49.047, 63.1461, 81.8356, 107.405, 150.944, 204.001, 293.576", \
            "26.8843, 30.7289, 38.1744, 44.7465, 53.3229, 66.981, 85.0975, 110.013, 152.752, 205.179, 294.064", \
            "34.5571, 38.4655, 46.1069, 52.7623, 61.2544, 74.5144, 91.945, 115.939, 157.386, 208.632, 295.941", \
            "44.3481, 48.3137, 56.151, 63.0004, 71.6004, 84.7365, 101.727, 124.97, 165.146, 214.995, 300.142", \
            "59.3976, 63.4494, 71.4673, 78.5791, 87.4315, 100.692, 117.514, 140.221, 179.17, 227.358, 309.607", \
            "78.5517, 82.6952, 90.8768, 98.2041, 107.316, 120.848, 137.775, 160.302, 198.466, 245.318, 324.968"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "9.58331, 12.891, 19.621, 25.5408, 33.1822, 45.0949, 60.406, 80.7895, 114.705, 155.394, 223.37", \
            "10.5939, 13.7191, 20.108, 25.8488, 33.3569, 45.1638, 60.4304, 80.8254, 114.796, 155.516, 223.462", \
            "13.2973, 16.1739, 22.0064, 27.4044, 34.5847, 46.0047, 60.9142, 81.009, 114.766, 155.471, 223.633", \
            "18.5246, 21.5655, 27.2559, 32.2826, 38.9124, 49.5371, 63.6131, 82.8768, 115.758, 155.951, 223.88", \
            "23.3432, 26.6048, 32.616, 37.6535, 44.088, 54.2605, 67.7385, 86.2964, 118.237, 157.58, 224.47", \
            "28.053, 31.4279, 37.7478, 42.9329, 49.3788, 59.3687, 72.4869, 90.5324, 121.691, 160.233, 225.947", \
            "36.2194, 39.7227, 46.4313, 51.9112, 58.5549, 68.5571, 81.4135, 98.9191, 129.086, 166.475, 230.294", \
            "46.5239, 50.2755, 57.3429, 63.124, 70.0849, 80.3638, 93.2723, 110.529, 139.945, 176.26, 238.088", \
            "62.0562, 66.301, 73.8622, 79.9881, 87.4117, 98.302, 111.694, 129.112, 158.097, 193.386, 252.99", \
            "81.4245, 86.2325, 94.4172, 100.916, 108.873, 120.598, 134.811, 152.811, 181.872, 216.507, 274.31"\
          );
        }
      }
    }
  }
}
