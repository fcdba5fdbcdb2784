/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_SL_ff_0p77v_0c) {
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
  nom_voltage : 0.77;
  nom_temperature : 0;
  operating_conditions (ff_0p77v_0c) {
    process : 1;
    voltage : 0.77;
    temperature : 0;
  }
  default_operating_conditions : ff_0p77v_0c;
  voltage_map (VDD, 0.77);
  voltage_map (VSS, 0);
  lu_table_template (delay_template_8x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_9x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 15.84, 23.04");
  }
  lu_table_template (delay_template_9x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.56, 11.52, 15.84, 23.04");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 125, 160, 230, 320");
    index_2 ("0.72, 1.44, 2.88, 4.14, 5.76, 8.64, 11.52, 15.84, 23.04, 31.68, 46.08");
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
      capacitance : 0.611121;
      rise_capacitance : 0.611121;
      fall_capacitance : 0.61111;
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
        cell_rise (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "9.91491, 11.7457, 14.9644, 21.1127, 33.4171, 57.7996, 106.864", \
            "10.7382, 12.5833, 15.847, 21.9813, 34.2538, 58.7083, 107.982", \
            "12.0955, 13.9001, 17.1993, 23.3521, 35.6046, 60.0329, 109.212", \
            "14.0665, 15.8297, 19.0976, 25.2255, 37.4594, 61.8632, 110.951", \
            "16.4687, 18.298, 21.5556, 27.6935, 39.9001, 64.2718, 113.367", \
            "18.6797, 20.7379, 24.1218, 30.3583, 42.5689, 66.9935, 116.164", \
            "19.5853, 21.8181, 25.3353, 31.6528, 43.97, 68.5501, 117.777", \
            "20.0206, 22.3685, 26.001, 32.4115, 44.8669, 69.6021, 118.869"\
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.1234, 11.9293, 14.9792, 20.6495, 31.8588, 54.0186, 98.8348", \
            "11.0798, 12.9204, 16.0064, 21.6749, 32.8594, 55.093, 100.183", \
            "12.939, 14.7833, 17.8913, 23.5748, 34.7418, 56.973, 101.935", \
            "16.1337, 17.9769, 21.084, 26.7667, 37.9167, 60.166, 104.951", \
            "21.0342, 22.898, 26.0734, 31.8561, 43.0393, 65.3147, 110.105", \
            "28.4438, 30.4628, 33.8873, 39.9457, 51.2723, 73.5887, 118.406", \
            "34.4592, 36.6586, 40.3303, 46.6503, 58.1931, 80.6477, 125.508", \
            "39.6907, 42.0605, 45.9512, 52.511, 64.2999, 86.9775, 132.006"\
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.61897, 9.90655, 16.6658, 30.6389, 59.0635, 116.468, 231.528", \
            "6.68476, 9.96527, 16.7031, 30.6683, 59.107, 116.379, 231.496", \
            "6.98381, 10.219, 16.8921, 30.8281, 59.2306, 116.317, 231.381", \
            "7.75793, 10.9181, 17.3968, 31.1315, 59.3685, 116.367, 231.51", \
            "9.30004, 12.3452, 18.5309, 31.8749, 59.7359, 116.591, 231.816", \
            "12.1814, 15.0253, 20.958, 33.8049, 61.1023, 117.427, 232.211", \
            "14.9007, 17.5486, 23.3498, 35.8851, 62.8243, 118.665, 232.804", \
            "17.4676, 19.9338, 25.6178, 37.9413, 64.6456, 120.144, 233.758"\
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.29528, 9.13325, 14.9251, 26.8134, 51.1309, 100.409, 199.609", \
            "6.37561, 9.1941, 14.9493, 26.8058, 51.1356, 100.416, 199.833", \
            "6.72631, 9.49322, 15.1691, 26.9726, 51.2314, 100.39, 199.749", \
            "7.66475, 10.3418, 15.8114, 27.4212, 51.4378, 100.453, 199.825", \
            "9.45021, 11.9977, 17.1595, 28.3994, 52.0079, 100.729, 200.139", \
            "12.5182, 14.9587, 19.9203, 30.6482, 53.6758, 101.718, 200.536", \
            "15.2946, 17.6672, 22.5763, 32.9771, 55.591, 103.062, 201.121", \
            "17.8986, 20.1939, 25.055, 35.2461, 57.5697, 104.631, 202.098"\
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
      capacitance : 0.734563;
      rise_capacitance : 0.734563;
      fall_capacitance : 0.734522;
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
          index_1 ("5, 10, 20, 40, 60, 80, 125, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.88, 4.14, 5.76, 8.64, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "3.753, 5.27315, 8.37008, 11.0474, 14.4717, 20.5768, 26.6844, 35.7961, 50.8666, 68.9684, 99.6459", \
            "4.65238, 6.27589, 9.3997, 12.0595, 15.4532, 21.5178, 27.6131, 36.7374, 51.8507, 69.9894, 100.65", \
            "5.95886, 7.96674, 11.393, 14.1, 17.4681, 23.4484, 29.4884, 38.5895, 53.7537, 71.9718, 102.618", \
            "7.9921, 10.5617, 14.793, 17.932, 21.6045, 27.7482, 33.7504, 42.7361, 57.7966, 75.9593, 106.353", \
            "9.64852, 12.6107, 17.501, 21.1004, 25.2112, 31.8068, 37.9976, 47.0495, 62.0322, 80.0268, 110.024", \
            "11.1037, 14.4016, 19.8049, 23.7732, 28.2749, 35.3775, 41.8913, 51.1907, 66.2595, 84.1533, 113.826", \
            "13.9836, 17.9304, 24.2471, 28.8649, 34.1059, 42.2953, 49.6253, 59.7331, 75.4515, 93.5653, 123.103", \
            "16.0035, 20.3701, 27.296, 32.3423, 38.0695, 46.9942, 54.9224, 65.7194, 82.1916, 100.816, 130.737", \
            "19.692, 24.7446, 32.7349, 38.5294, 45.0762, 55.2422, 64.2372, 76.3899, 94.6004, 114.67, 146.034", \
            "23.9096, 29.6989, 38.8403, 45.4516, 52.8839, 64.4045, 74.6095, 88.3901, 108.866, 131.003, 164.678"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 125, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.88, 4.14, 5.76, 8.64, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "3.4745, 4.88055, 7.67204, 10.0805, 13.1827, 18.7426, 24.3159, 32.6303, 46.3683, 62.8739, 90.9597", \
            "4.03101, 5.65437, 8.5578, 10.9731, 14.0528, 19.5665, 25.1129, 33.4127, 47.1523, 63.6633, 91.7171", \
            "4.61507, 6.7114, 10.0703, 12.6409, 15.7807, 21.2717, 26.7734, 35.0389, 48.8066, 65.3856, 93.4296", \
            "5.20298, 7.92343, 12.2045, 15.3519, 18.9717, 24.8335, 30.3991, 38.6101, 52.2942, 68.8054, 96.5586", \
            "5.40935, 8.54814, 13.5049, 17.1634, 21.3229, 27.8266, 33.7276, 42.1489, 55.8791, 72.2833, 99.6684", \
            "5.43089, 8.90493, 14.3867, 18.4369, 23.0379, 30.1773, 36.5351, 45.367, 59.3599, 75.7812, 102.941", \
            "5.10794, 9.19386, 15.6317, 20.3681, 25.7582, 34.1416, 41.5283, 51.4939, 66.572, 83.5633, 110.941", \
            "4.61308, 9.09041, 16.1522, 21.3343, 27.2264, 36.4084, 44.5064, 55.3658, 71.5092, 89.2902, 117.36", \
            "3.25491, 8.36055, 16.4566, 22.3927, 29.1183, 39.6115, 48.9172, 61.4105, 79.7582, 99.4458, 129.519", \
            "1.28254, 6.98617, 16.1367, 22.8437, 30.4243, 42.2542, 52.8021, 67.0421, 87.9373, 110.055, 142.967"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 125, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.88, 4.14, 5.76, 8.64, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "5.41523, 8.72419, 15.6291, 21.7661, 29.6741, 43.7713, 57.8873, 79.0458, 114.244, 156.45, 226.96", \
            "6.63278, 9.73648, 16.159, 22.0691, 29.8438, 43.8717, 57.9901, 79.1928, 114.476, 156.759, 227.411", \
            "9.09592, 12.266, 18.1959, 23.7027, 31.0966, 44.6686, 58.4866, 79.4117, 114.538, 156.944, 228.126", \
            "13.3075, 16.882, 22.8364, 28.0464, 34.9656, 47.7473, 60.9192, 81.0897, 115.38, 157.3, 228.379", \
            "17.1509, 21.1194, 27.5231, 32.8148, 39.6087, 51.9362, 64.6007, 84.0814, 117.492, 158.675, 228.918", \
            "20.9288, 25.2221, 32.1202, 37.6254, 44.4793, 56.6133, 68.9348, 87.8643, 120.468, 160.853, 229.989", \
            "29.427, 34.1948, 41.9585, 47.9974, 55.227, 67.4659, 79.5157, 97.7702, 129.047, 167.805, 234.379", \
            "36.0027, 40.9502, 49.1628, 55.5634, 63.13, 75.6884, 87.8394, 105.992, 136.697, 174.505, 239.396", \
            "49.0098, 54.0223, 62.8611, 69.8766, 78.0977, 91.499, 104.2, 122.691, 152.999, 189.61, 252.067", \
            "65.7247, 70.5589, 79.951, 87.6355, 96.6498, 111.205, 124.755, 143.969, 174.395, 210.283, 270.885"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 125, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.88, 4.14, 5.76, 8.64, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "4.72268, 7.502, 13.3382, 18.5303, 25.2632, 37.3424, 49.4544, 67.5805, 97.6822, 133.805, 194.425", \
            "6.03865, 8.60249, 14.0606, 19.0237, 25.5734, 37.502, 49.5692, 67.702, 97.848, 133.996, 194.655", \
            "8.46689, 11.2193, 16.3893, 20.977, 27.1144, 38.5159, 50.2431, 68.0783, 98.0558, 134.292, 195.353", \
            "12.8198, 16.0314, 21.382, 25.8219, 31.5564, 42.1366, 53.1567, 70.1638, 99.212, 134.846, 195.51", \
            "16.8229, 20.3914, 26.1649, 30.8038, 36.5376, 46.7807, 57.348, 73.6961, 101.853, 136.676, 196.269", \
            "20.6973, 24.5812, 30.782, 35.668, 41.5525, 51.7703, 62.1092, 77.9982, 105.403, 139.424, 197.8", \
            "29.2667, 33.7238, 40.7424, 46.1261, 52.4626, 63.053, 73.3403, 88.7548, 115.028, 147.58, 203.513", \
            "35.8348, 40.5889, 48.1183, 53.8487, 60.5327, 71.5195, 81.9829, 97.3855, 123.247, 155.054, 209.575", \
            "48.7829, 53.8186, 62.1757, 68.5532, 75.8867, 87.7013, 98.7217, 114.549, 140.338, 171.414, 224.15", \
            "65.4646, 70.4993, 79.6407, 86.7381, 94.8321, 107.69, 119.514, 136.161, 162.479, 193.384, 245.014"\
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
      capacitance : 0.590056;
      rise_capacitance : 0.590056;
      fall_capacitance : 0.584906;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.615471;
      rise_capacitance : 0.615456;
      fall_capacitance : 0.615471;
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
        cell_rise (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 15.84, 23.04");
          values ( \
            "4.48619, 5.62276, 7.9297, 12.5203, 17.0748, 21.636, 30.7716, 39.8759, 53.4807, 76.25", \
            "5.45767, 6.70248, 8.98857, 13.502, 18.041, 22.5891, 31.6908, 40.7756, 54.3812, 77.1936", \
            "7.11845, 8.59052, 11.066, 15.5983, 20.0845, 24.5871, 33.6341, 42.6889, 56.265, 79.0424", \
            "9.91902, 11.6337, 14.5823, 19.6887, 24.3138, 28.7947, 37.7133, 46.6786, 60.2148, 82.9499", \
            "14.638, 16.7168, 20.3151, 26.5714, 31.9688, 36.9376, 46.3464, 55.4591, 68.9157, 91.1967", \
            "18.8264, 21.244, 25.3479, 32.4178, 38.5278, 44.1003, 54.3967, 64.0481, 77.8683, 100.183", \
            "22.7531, 25.4604, 30.0276, 37.7441, 44.4352, 50.5407, 61.7053, 71.9827, 86.4029, 109.2", \
            "30.1801, 33.314, 38.6655, 47.4593, 55.079, 62.0259, 74.5918, 85.9849, 101.734, 126.093", \
            "37.1963, 40.6294, 46.5894, 56.3348, 64.7352, 72.3566, 86.0535, 98.4105, 115.432, 141.514"\
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 15.84, 23.04");
          values ( \
            "3.75629, 4.90565, 7.17065, 11.6561, 16.1241, 20.605, 29.5764, 38.5126, 51.8567, 74.1491", \
            "3.84932, 5.09656, 7.43446, 11.9487, 16.4015, 20.8545, 29.7793, 38.6946, 52.0439, 74.399", \
            "3.87576, 5.35589, 7.92746, 12.5969, 17.0805, 21.534, 30.4457, 39.3481, 52.6797, 75.002", \
            "3.54934, 5.36832, 8.41031, 13.6258, 18.3147, 22.8306, 31.7428, 40.625, 53.9442, 76.1948", \
            "2.10727, 4.30618, 8.21234, 14.6594, 20.0763, 25.0552, 34.4663, 43.5487, 56.8999, 78.8666", \
            "0.192924, 2.74774, 7.31884, 14.7138, 20.8214, 26.3461, 36.5373, 46.0993, 59.8175, 81.943", \
            "-1.97652, 0.894017, 5.92133, 14.0339, 20.7638, 26.8239, 37.8521, 48.0041, 62.3002, 84.9657", \
            "-6.8367, -3.47023, 2.20629, 11.5053, 19.3204, 26.3253, 38.8855, 50.2151, 65.8483, 90.0925", \
            "-11.9484, -8.20936, -1.8821, 8.54811, 17.2614, 25.007, 38.7725, 51.0932, 67.9751, 93.8866"\
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 15.84, 23.04");
          values ( \
            "6.60806, 9.05556, 14.1518, 24.6222, 35.1737, 45.7351, 66.8825, 88.0618, 119.878, 173.027", \
            "7.71627, 9.99385, 14.8041, 24.9223, 35.2875, 45.7459, 66.7973, 87.9296, 119.685, 172.772", \
            "10.2681, 12.4648, 16.892, 26.325, 36.267, 46.4311, 67.0664, 87.9174, 119.444, 172.587", \
            "15.2145, 17.6353, 22.0181, 30.754, 39.9855, 49.5513, 69.2489, 89.4412, 120.417, 173.405", \
            "24.6615, 27.4255, 32.2794, 40.9872, 49.6626, 58.5816, 76.9937, 96.0187, 125.504, 176.394", \
            "33.834, 36.8085, 42.0656, 51.2465, 59.971, 68.7247, 86.5123, 104.747, 132.939, 181.551", \
            "42.8799, 45.9933, 51.5814, 61.2309, 70.1849, 78.9884, 96.573, 114.384, 141.726, 188.633", \
            "60.9765, 64.0711, 69.9984, 80.4869, 90.0966, 99.2868, 117.106, 134.702, 161.221, 206.044", \
            "79.2667, 81.9955, 87.9219, 99.2195, 109.566, 119.257, 137.583, 155.279, 181.499, 225.188"\
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 15.84, 23.04");
          values ( \
            "5.68047, 8.11316, 13.1829, 23.526, 33.9449, 44.3769, 65.2654, 86.1885, 117.633, 170.196", \
            "6.73247, 9.0203, 13.8338, 23.8923, 34.1429, 44.4665, 65.2351, 86.0895, 117.442, 169.872", \
            "8.89901, 11.0864, 15.579, 25.1264, 35.0563, 45.1496, 65.5841, 86.2023, 117.339, 169.753", \
            "13.4105, 15.5257, 19.863, 28.8387, 38.1876, 47.7896, 67.4651, 87.5635, 118.295, 170.715", \
            "22.3721, 24.3524, 28.7232, 37.2949, 46.0414, 55.0618, 73.6796, 92.8609, 122.463, 173.391", \
            "31.2949, 33.141, 37.6207, 46.2398, 54.8463, 63.6431, 81.6671, 100.166, 128.691, 177.757", \
            "40.3403, 42.0057, 46.4746, 55.2331, 63.8829, 72.6153, 90.313, 108.357, 136.083, 183.63", \
            "58.375, 59.7542, 63.9544, 72.87, 81.7438, 90.53, 107.972, 125.513, 152.237, 197.685", \
            "76.2235, 77.4121, 81.335, 90.1888, 99.1986, 108.043, 125.375, 142.63, 168.729, 212.795"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.56, 11.52, 15.84, 23.04");
          values ( \
            "3.96672, 5.18836, 7.53751, 9.83504, 12.131, 16.7278, 21.3134, 27.022, 39.5132, 53.1057, 75.9268", \
            "4.80515, 6.16598, 8.54236, 10.8095, 13.0799, 17.6471, 22.2187, 27.921, 40.4191, 54.0505, 76.9795", \
            "6.04805, 7.68363, 10.4054, 12.838, 15.1673, 19.7046, 24.2024, 29.8361, 42.2836, 55.9191, 78.804", \
            "8.07724, 10.0882, 13.4492, 16.3601, 19.0091, 23.8601, 28.4553, 34.1094, 46.4944, 59.9706, 82.3678", \
            "11.2662, 13.8647, 18.1238, 21.7581, 25.0124, 30.8081, 36.0614, 42.2298, 55.0349, 68.4308, 90.2228", \
            "13.8823, 16.9531, 21.9224, 26.1285, 29.8867, 36.5417, 42.4768, 49.2862, 62.9283, 76.7342, 98.7318", \
            "16.2192, 19.6743, 25.2502, 29.9556, 34.1456, 41.538, 48.0889, 55.5345, 70.1823, 84.6847, 107.37", \
            "19.8906, 23.9104, 30.3838, 35.8316, 40.6546, 49.1294, 56.6193, 65.0956, 81.5739, 97.559, 121.955", \
            "24.0435, 28.699, 36.1295, 42.3561, 47.848, 57.4847, 66.0086, 75.6603, 94.3658, 112.309, 139.146"\
          );
        }
        cell_fall (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.56, 11.52, 15.84, 23.04");
          values ( \
            "3.81609, 5.00937, 7.27827, 9.49452, 11.72, 16.2052, 20.6999, 26.3005, 38.5454, 51.8746, 74.3024", \
            "4.34291, 5.7585, 8.15111, 10.3732, 12.5837, 17.0332, 21.5018, 27.0869, 39.3376, 52.6988, 75.1862", \
            "4.85441, 6.62096, 9.49467, 11.9866, 14.3346, 18.858, 23.3064, 28.8502, 41.0488, 54.3823, 76.7613", \
            "5.40263, 7.60398, 11.2014, 14.2918, 17.0827, 22.1238, 26.8039, 32.4595, 44.6551, 57.8366, 79.7539", \
            "5.76539, 8.51081, 13.0181, 16.9336, 20.4439, 26.64, 32.1614, 38.533, 51.5151, 64.9348, 86.6518", \
            "5.55981, 8.73224, 13.9636, 18.4714, 22.5094, 29.6471, 35.9651, 43.1398, 57.3185, 71.4961, 93.867", \
            "5.01683, 8.54306, 14.3971, 19.3926, 23.8656, 31.7942, 38.8136, 46.7471, 62.2133, 77.3726, 100.816", \
            "3.6766, 7.68927, 14.4442, 20.1534, 25.2626, 34.3366, 42.3866, 51.482, 69.0928, 86.0763, 111.732", \
            "1.78225, 6.28196, 13.9427, 20.3934, 26.1527, 36.3784, 45.4709, 55.7744, 75.7486, 94.8976, 123.379"\
          );
        }
        rise_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.56, 11.52, 15.84, 23.04");
          values ( \
            "5.06818, 7.5959, 12.735, 17.9219, 23.1727, 33.7567, 44.3625, 57.6066, 86.6764, 118.353, 171.322", \
            "6.18239, 8.49534, 13.3283, 18.3535, 23.4905, 33.9305, 44.4561, 57.6383, 86.6356, 118.327, 171.562", \
            "8.68665, 10.9574, 15.3368, 19.9819, 24.8247, 34.8262, 45.0323, 57.9318, 86.6491, 118.391, 172.109", \
            "13.0718, 15.7871, 20.2947, 24.7078, 29.2268, 38.5307, 48.0967, 60.331, 88.0465, 119.163, 172.295", \
            "21.4967, 24.7498, 29.9959, 34.719, 39.3028, 48.2538, 57.1923, 68.5954, 94.6416, 124.125, 174.655", \
            "29.7522, 33.1937, 38.9844, 44.098, 48.968, 58.1863, 67.1188, 78.3093, 103.53, 131.879, 180.252", \
            "37.9145, 41.3878, 47.6033, 53.0789, 58.259, 67.9273, 77.0956, 88.3444, 113.185, 140.774, 187.55", \
            "52.2593, 55.5884, 62.3487, 68.4091, 74.0938, 84.5603, 94.2492, 105.815, 130.537, 157.373, 202.315", \
            "70.9135, 73.9552, 81.1423, 87.8384, 94.0933, 105.485, 115.833, 127.905, 152.906, 179.355, 222.982"\
          );
        }
        fall_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.56, 11.52, 15.84, 23.04");
          values ( \
            "5.72688, 8.15979, 13.1605, 18.2701, 23.4576, 33.9229, 44.4097, 57.502, 86.2328, 117.548, 169.988", \
            "7.04314, 9.28748, 13.9454, 18.8655, 23.906, 34.1609, 44.5181, 57.5149, 86.1666, 117.511, 170.168", \
            "9.572, 12.0247, 16.3632, 20.9225, 25.6581, 35.4224, 45.4037, 58.0556, 86.3091, 117.578, 170.476", \
            "13.6747, 16.6195, 21.2901, 25.8146, 30.3907, 39.6925, 49.1679, 61.2222, 88.3866, 118.771, 170.618", \
            "21.9909, 25.2804, 30.6058, 35.4901, 40.2481, 49.5521, 58.7544, 70.2972, 96.13, 125.021, 174.423", \
            "30.2191, 33.6629, 39.4454, 44.643, 49.6457, 59.2409, 68.5304, 80.0015, 105.318, 133.406, 181.219", \
            "38.2914, 41.7719, 47.9649, 53.4764, 58.7295, 68.677, 78.1728, 89.7549, 114.961, 142.643, 189.456", \
            "52.4994, 55.7735, 62.5188, 68.5992, 74.2906, 84.8561, 94.7766, 106.701, 132.144, 159.609, 205.483", \
            "71.3087, 74.0508, 81.1447, 87.8295, 94.0154, 105.301, 115.752, 128.166, 154.191, 181.785, 227.21"\
          );
        }
      }
    }
  }
}
