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
  lu_table_template (delay_template_9x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.2, 8.64, 11.52, 17.28, 23.04");
  }
  lu_table_template (delay_template_10x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 14.4, 17.28, 23.04, 34.56, 46.08");
  }
  lu_table_template (delay_template_11x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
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
            "9.91438, 11.6704, 14.9286, 21.1328, 33.4411, 57.9102, 107.207", \
            "10.7838, 12.5592, 15.801, 21.9667, 34.2746, 58.779, 108.097", \
            "12.1395, 13.9216, 17.1926, 23.3598, 35.6499, 60.1101, 109.393", \
            "14.0717, 15.8312, 19.0945, 25.2469, 37.5133, 61.9272, 111.126", \
            "16.575, 18.3328, 21.549, 27.6893, 39.9562, 64.3819, 113.441", \
            "18.9181, 20.8395, 24.1588, 30.3533, 42.628, 67.1339, 116.166", \
            "19.7476, 21.8473, 25.3575, 31.652, 43.9954, 68.6146, 117.744", \
            "20.0174, 22.2508, 25.9469, 32.3729, 44.8186, 69.5453, 118.764"\
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.1218, 11.8352, 14.937, 20.6644, 31.9004, 54.1517, 99.2047", \
            "11.1197, 12.8673, 15.9541, 21.6491, 32.9013, 55.216, 100.28", \
            "12.9953, 14.7797, 17.8796, 23.5758, 34.8126, 57.1065, 102.166", \
            "16.1168, 17.9433, 21.0654, 26.7803, 37.9738, 60.2426, 105.278", \
            "20.9543, 22.8304, 26.0447, 31.8531, 43.0618, 65.3922, 110.375", \
            "28.3942, 30.43, 33.9155, 39.9732, 51.2811, 73.6652, 118.533", \
            "34.5032, 36.6898, 40.3973, 46.7007, 58.1686, 80.6577, 125.592", \
            "39.8187, 42.1464, 46.0255, 52.5316, 64.1884, 86.8665, 132.022"\
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.5943, 9.85113, 16.6264, 30.6087, 59.1178, 116.486, 231.366", \
            "6.64865, 9.89534, 16.6465, 30.6177, 59.1006, 116.412, 231.274", \
            "6.95014, 10.2065, 16.8761, 30.7626, 59.158, 116.366, 231.275", \
            "7.73418, 10.9744, 17.4333, 31.094, 59.33, 116.422, 231.433", \
            "9.333, 12.4117, 18.5512, 31.8701, 59.7745, 116.698, 231.738", \
            "12.243, 15.07, 20.9401, 33.8145, 61.1127, 117.535, 232.171", \
            "14.8717, 17.5584, 23.334, 35.9152, 62.7771, 118.717, 232.889", \
            "17.3255, 19.9006, 25.6156, 37.9925, 64.5501, 120.125, 233.939"\
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.27651, 9.09685, 14.8749, 26.7934, 51.2361, 100.572, 199.792", \
            "6.33451, 9.14699, 14.8982, 26.7773, 51.1734, 100.5, 199.732", \
            "6.71582, 9.51135, 15.1632, 26.9371, 51.2437, 100.449, 199.849", \
            "7.69041, 10.4276, 15.8701, 27.4151, 51.5126, 100.457, 199.862", \
            "9.54225, 12.0543, 17.1922, 28.4015, 52.1385, 100.889, 200.208", \
            "12.5869, 14.9534, 19.9173, 30.6577, 53.7075, 101.856, 200.488", \
            "15.2414, 17.5952, 22.5457, 33.0106, 55.6005, 103.14, 201.081", \
            "17.7709, 20.0673, 24.9943, 35.2919, 57.5925, 104.697, 202.122"\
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
        cell_rise (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 14.4, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "3.77378, 5.32274, 8.38317, 11.4349, 14.4782, 20.5467, 26.6035, 32.6501, 38.6837, 50.7226, 74.8739, 99.3923", \
            "4.61086, 6.28472, 9.34717, 12.3792, 15.4134, 21.4859, 27.5726, 33.6629, 39.7434, 51.8625, 76.073, 100.528", \
            "5.91644, 7.96416, 11.3542, 14.4646, 17.4931, 23.481, 29.4867, 35.5316, 41.5989, 53.7487, 78.0726, 102.56", \
            "7.97233, 10.536, 14.6748, 18.2369, 21.5181, 27.7029, 33.722, 39.7164, 45.7195, 57.7633, 81.9757, 106.318", \
            "9.65137, 12.5929, 17.3321, 21.3532, 24.9894, 31.6701, 37.9613, 44.073, 50.0989, 62.0609, 85.9923, 109.998", \
            "11.1303, 14.394, 19.648, 24.0764, 28.0567, 35.2821, 41.936, 48.2617, 54.3966, 66.4032, 90.1651, 113.876", \
            "13.7449, 17.5652, 23.7024, 28.8309, 33.4048, 41.5884, 48.9628, 55.8094, 62.3067, 74.7265, 98.6802, 122.191", \
            "16.077, 20.3778, 27.2496, 32.9651, 38.0281, 47.0031, 55.0201, 62.4003, 69.3397, 82.4171, 107.072, 130.819", \
            "20.221, 25.3381, 33.3942, 40.0766, 45.9495, 56.2712, 65.4534, 73.8794, 81.753, 96.3735, 123.07, 147.95", \
            "23.8846, 29.6958, 38.7423, 46.2406, 52.8249, 64.3868, 74.6729, 84.1061, 92.8957, 109.084, 138.033, 164.351"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 14.4, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "3.4921, 4.92423, 7.68246, 10.449, 13.2127, 18.7233, 24.2277, 29.7291, 35.2231, 46.1935, 68.236, 90.6696", \
            "4.00084, 5.66559, 8.50077, 11.2742, 14.0377, 19.5519, 25.0852, 30.631, 36.1708, 47.208, 69.2543, 91.5822", \
            "4.60567, 6.70433, 10.0474, 13.0034, 15.8048, 21.2728, 26.744, 32.2514, 37.7778, 48.8359, 70.9801, 93.3552", \
            "5.21918, 7.88035, 12.1383, 15.7116, 18.8973, 24.7343, 30.3054, 35.7995, 41.2733, 52.2249, 74.2902, 96.6241", \
            "5.42106, 8.50963, 13.4126, 17.5245, 21.1612, 27.6606, 33.6227, 39.3127, 44.8612, 55.7992, 77.6971, 99.8092", \
            "5.4404, 8.89449, 14.3091, 18.8617, 22.9059, 30.0945, 36.552, 42.5631, 48.3041, 59.4072, 81.2868, 103.198", \
            "5.18793, 9.2418, 15.499, 20.7378, 25.4239, 33.7729, 41.1849, 47.9353, 54.231, 66.0532, 88.502, 110.407", \
            "4.64884, 9.15181, 16.1451, 21.9378, 27.1122, 36.3558, 44.5626, 52.0095, 58.9082, 71.6787, 95.2406, 117.622", \
            "3.0749, 8.1759, 16.4492, 23.197, 29.1621, 39.8106, 49.3067, 57.9608, 65.9808, 80.6989, 107.038, 131.096", \
            "1.35832, 6.88066, 16.1701, 23.7328, 30.3745, 42.1921, 52.7593, 62.4357, 71.4291, 87.914, 117.025, 143.01"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 14.4, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "5.40971, 8.73817, 15.6231, 22.609, 29.6484, 43.7709, 57.9029, 72.0316, 86.15, 114.348, 170.71, 227.269", \
            "6.64724, 9.70085, 16.17, 22.9483, 29.8509, 43.8097, 57.8774, 72.0033, 86.1503, 114.429, 170.879, 227.408", \
            "9.04963, 12.216, 18.2051, 24.5281, 31.0891, 44.5911, 58.373, 72.3055, 86.3212, 114.475, 170.971, 227.627", \
            "13.2244, 16.8263, 22.8942, 28.9062, 35.0705, 47.7927, 60.9114, 74.309, 87.9056, 115.496, 171.507, 227.991", \
            "17.1857, 21.0988, 27.608, 33.745, 39.8105, 52.0515, 64.6207, 77.5222, 90.6994, 117.646, 172.811, 228.679", \
            "21.0107, 25.1866, 32.1658, 38.5492, 44.672, 56.7207, 68.9336, 81.4472, 94.2543, 120.551, 174.699, 229.754", \
            "28.5492, 33.0951, 40.8576, 47.7189, 54.1052, 66.2622, 78.2204, 90.3007, 102.604, 127.854, 180.093, 233.493", \
            "36.1343, 40.7973, 49.1191, 56.3888, 63.076, 75.5983, 87.662, 99.6525, 111.735, 136.352, 187.149, 239.141", \
            "51.5422, 55.7788, 64.7775, 72.8003, 80.1256, 93.6422, 106.341, 118.62, 130.711, 154.841, 203.885, 253.837", \
            "67.2484, 70.556, 79.8536, 88.5747, 96.5684, 111.194, 124.662, 137.399, 149.705, 173.802, 221.941, 270.58"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 14.4, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "4.70592, 7.50458, 13.3287, 19.255, 25.2656, 37.3553, 49.4477, 61.5261, 73.5887, 97.6757, 145.88, 194.412", \
            "6.09801, 8.58886, 14.0557, 19.7561, 25.5937, 37.4721, 49.4814, 61.5528, 73.6459, 97.817, 146.077, 194.543", \
            "8.5276, 11.2241, 16.3784, 21.6497, 27.1197, 38.4534, 50.0997, 61.9224, 73.8455, 97.847, 146.139, 194.766", \
            "12.8276, 16.0325, 21.2935, 26.3898, 31.5735, 42.2254, 53.2296, 64.5022, 75.9673, 99.2852, 146.82, 195.081", \
            "16.8932, 20.4001, 25.9999, 31.2832, 36.4861, 46.8862, 57.4864, 68.3359, 79.4067, 102.051, 148.576, 196.068", \
            "20.7811, 24.565, 30.5847, 36.1288, 41.4559, 51.8397, 62.2164, 72.7624, 83.5133, 105.547, 151.039, 197.669", \
            "28.3757, 32.6349, 39.4958, 45.5528, 51.1954, 61.8122, 72.0673, 82.3057, 92.6632, 113.829, 157.627, 202.703", \
            "35.9478, 40.4768, 48.0205, 54.5351, 60.486, 71.4538, 81.8564, 92.0983, 102.353, 123.125, 165.832, 209.682", \
            "51.1516, 55.6006, 64.0747, 71.4262, 78, 89.8849, 100.987, 111.702, 122.207, 142.983, 184.617, 226.739", \
            "66.5645, 70.4008, 79.3999, 87.498, 94.729, 107.714, 119.686, 131.036, 141.955, 163.068, 204.259, 245.265"\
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
        cell_rise (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "4.48211, 5.65187, 7.98136, 10.2682, 12.5438, 17.0998, 21.6661, 30.7886, 39.8734, 58.0101, 76.2977", \
            "5.51413, 6.70674, 9.00806, 11.2478, 13.4963, 18.029, 22.5778, 31.6592, 40.7094, 58.824, 77.146", \
            "7.16659, 8.5496, 11.0656, 13.3459, 15.5815, 20.0699, 24.5914, 33.6631, 42.7371, 60.9437, 79.3389", \
            "9.90358, 11.5704, 14.5791, 17.2285, 19.6914, 24.3626, 28.9092, 37.9262, 46.9362, 65.0011, 83.1474", \
            "12.3644, 14.2304, 17.5815, 20.5833, 23.338, 28.3873, 33.1326, 42.302, 51.3125, 69.1641, 86.9456", \
            "14.6438, 16.6844, 20.31, 23.5833, 26.5835, 32.0239, 37.0471, 46.547, 55.6928, 73.4939, 91.0334", \
            "18.8486, 21.219, 25.3382, 29.0235, 32.3962, 38.5153, 44.1253, 54.5022, 64.1749, 82.3464, 99.8241", \
            "22.7733, 25.4539, 30.0137, 34.0311, 37.6946, 44.3705, 50.513, 61.781, 72.0853, 90.9658, 108.759", \
            "26.5201, 29.4898, 34.4399, 38.7483, 42.6643, 49.8197, 56.426, 68.494, 79.4069, 99.1139, 117.425", \
            "30.125, 33.3658, 38.6667, 43.2398, 47.3882, 54.9775, 61.9934, 74.7714, 86.2502, 106.811, 125.733", \
            "36.9752, 40.7175, 46.6435, 51.6971, 56.2769, 64.6601, 72.3977, 86.4234, 98.9424, 121.183, 141.393"\
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "3.72298, 4.8978, 7.19794, 9.4422, 11.6702, 16.1431, 20.6419, 29.6317, 38.5643, 56.3549, 74.2804", \
            "3.80643, 5.07764, 7.45048, 9.71563, 11.9481, 16.4029, 20.8667, 29.7871, 38.6772, 56.4657, 74.4684", \
            "3.85905, 5.31862, 7.92033, 10.2961, 12.5759, 17.0482, 21.5036, 30.4146, 39.3158, 57.1642, 75.225", \
            "3.53057, 5.30339, 8.40025, 11.1074, 13.6018, 18.2961, 22.844, 31.8138, 40.7171, 58.4754, 76.316", \
            "2.86441, 4.85007, 8.4278, 11.4958, 14.249, 19.2899, 24.0434, 33.2036, 42.1471, 59.7748, 77.3416", \
            "2.05913, 4.2236, 8.18795, 11.5676, 14.5711, 19.9919, 25.0041, 34.4608, 43.5333, 61.1708, 78.6008", \
            "0.181741, 2.7209, 7.25226, 11.0998, 14.5382, 20.7038, 26.2841, 36.5072, 46.039, 64.1042, 81.6601", \
            "-1.99793, 0.902482, 5.86304, 10.0592, 13.8583, 20.7062, 26.8574, 37.9221, 48.0269, 66.8133, 84.8136", \
            "-4.39535, -1.20631, 4.12595, 8.63535, 12.7537, 20.2096, 26.8861, 38.7603, 49.452, 69.0654, 87.6557", \
            "-6.91889, -3.51017, 2.1767, 6.99872, 11.4126, 19.4046, 26.541, 39.1447, 50.394, 70.8484, 90.0804", \
            "-12.0734, -8.31273, -1.90304, 3.55805, 8.5136, 17.3943, 25.2593, 39.0429, 51.2508, 73.259, 93.7442"\
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "6.50675, 9.04694, 14.1955, 19.3947, 24.64, 35.1925, 45.7748, 66.9464, 88.0932, 130.378, 172.848", \
            "7.60293, 9.91807, 14.7921, 19.8061, 24.9182, 35.2994, 45.7732, 66.7944, 87.8338, 130.032, 172.603", \
            "10.2213, 12.4379, 16.9231, 21.5754, 26.3942, 36.3373, 46.4938, 67.0943, 87.9251, 130.156, 173.102", \
            "15.0968, 17.5895, 22.0149, 26.3667, 30.8261, 40.0485, 49.5775, 69.2346, 89.4451, 130.998, 173.61", \
            "19.7616, 22.4543, 27.1758, 31.547, 35.8633, 44.6406, 53.7019, 72.5364, 92.0717, 132.529, 174.185", \
            "24.4361, 27.2095, 32.2129, 36.7098, 41.0227, 49.6322, 58.4457, 76.7188, 95.6843, 135.052, 175.651", \
            "33.7651, 36.5831, 41.9794, 46.7894, 51.275, 59.9769, 68.6822, 86.3957, 104.58, 142.202, 180.964", \
            "42.9293, 45.8054, 51.4789, 56.5853, 61.3025, 70.2867, 79.0884, 96.6431, 114.412, 150.884, 188.304", \
            "51.9069, 54.8827, 60.803, 66.1846, 71.1356, 80.444, 89.4128, 107.006, 124.584, 160.324, 196.781", \
            "60.7442, 63.8412, 70.006, 75.6495, 80.827, 90.4634, 99.6262, 117.354, 134.863, 170.133, 205.894", \
            "78.2, 81.5436, 88.1919, 94.3199, 99.9155, 110.168, 119.719, 137.804, 155.335, 190.096, 224.966"\
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "5.59663, 8.12276, 13.2365, 18.388, 23.5681, 33.975, 44.4136, 65.3181, 86.2138, 128, 169.933", \
            "6.57844, 8.9251, 13.7924, 18.7996, 23.8788, 34.1487, 44.4947, 65.2694, 86.0748, 127.781, 169.762", \
            "8.84689, 11.1201, 15.6107, 20.3028, 25.1432, 35.0745, 45.1776, 65.6174, 86.2413, 127.919, 170.128", \
            "13.0119, 15.4303, 19.8676, 24.3035, 28.8261, 38.1363, 47.7126, 67.3827, 87.5283, 128.756, 170.821", \
            "17.38, 19.7624, 24.2607, 28.6369, 33.0121, 41.9275, 51.0996, 70.0818, 89.6977, 130.148, 171.589", \
            "21.9815, 24.2368, 28.7116, 33.0626, 37.3746, 46.0955, 55.0344, 73.5332, 92.6917, 132.32, 172.984", \
            "31.3781, 33.3823, 37.6698, 41.9874, 46.2861, 54.919, 63.6753, 81.6158, 100.095, 138.279, 177.433", \
            "40.6256, 42.4784, 46.5726, 50.8905, 55.2424, 63.9299, 72.6388, 90.2849, 108.326, 145.434, 183.36", \
            "49.6309, 51.4076, 55.3719, 59.7324, 64.1663, 72.948, 81.6542, 99.1357, 116.894, 153.225, 190.2", \
            "58.4547, 60.1946, 64.0895, 68.5204, 73.045, 81.9302, 90.6545, 108.044, 125.614, 161.373, 197.61", \
            "75.8578, 77.5509, 81.4267, 86.0088, 90.6894, 99.754, 108.53, 125.835, 143.172, 178.156, 213.348"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x12) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.2, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "3.97797, 5.21473, 7.56848, 9.89276, 12.1851, 16.7254, 21.2707, 25.8251, 30.3771, 39.4652, 57.6329, 75.912", \
            "4.77351, 6.16691, 8.55745, 10.8478, 13.1264, 17.6788, 22.2262, 26.7692, 31.3077, 40.3762, 58.556, 76.9203", \
            "6.05198, 7.68941, 10.439, 12.8854, 15.2035, 19.7081, 24.1923, 28.6973, 33.2194, 42.2938, 60.5437, 78.9786", \
            "8.08323, 10.1003, 13.4556, 16.3806, 19.0279, 23.8427, 28.3991, 32.8957, 37.3849, 46.3804, 64.4681, 82.6841", \
            "11.2168, 13.8298, 18.086, 21.7474, 25.0292, 30.8513, 36.0975, 41.0199, 45.7455, 54.8783, 72.7067, 90.46", \
            "13.8224, 16.8828, 21.8849, 26.1108, 29.8876, 36.5856, 42.5424, 48.01, 53.1424, 62.7958, 81.0569, 98.9144", \
            "16.171, 19.5971, 25.2206, 29.9278, 34.1236, 41.5545, 48.128, 54.1138, 59.6806, 70.007, 89.1246, 107.487", \
            "20.3441, 24.3947, 31.0227, 36.5427, 41.4495, 50.1124, 57.7489, 64.6732, 71.0783, 82.8435, 104.138, 124.013", \
            "23.9917, 28.5893, 36.0549, 42.2692, 47.79, 57.5289, 66.1112, 73.8909, 81.0811, 94.2484, 117.795, 139.333"\
          );
        }
        cell_fall (delay_template_9x12) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.2, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "3.83898, 5.04094, 7.31249, 9.56232, 11.798, 16.2465, 20.7009, 25.1664, 29.6343, 38.5581, 56.3965, 74.3808", \
            "4.30955, 5.76538, 8.16943, 10.4106, 12.6305, 17.0661, 21.512, 25.9668, 30.4237, 39.3321, 57.1755, 75.1978", \
            "4.85047, 6.59641, 9.51371, 12.0411, 14.3794, 18.8279, 23.2235, 27.64, 32.0761, 40.978, 58.8588, 76.8986", \
            "5.44373, 7.59459, 11.2037, 14.3291, 17.1255, 22.1192, 26.7502, 31.2591, 35.7221, 44.5965, 62.3098, 80.09", \
            "5.70942, 8.49266, 12.9982, 16.8903, 20.3879, 26.6079, 32.179, 37.348, 42.2513, 51.5776, 69.3859, 86.8807", \
            "5.44299, 8.71389, 13.9343, 18.3976, 22.4096, 29.5823, 35.9813, 41.833, 47.2862, 57.4066, 76.09, 94.0138", \
            "4.87699, 8.51044, 14.3516, 19.3255, 23.7735, 31.7172, 38.7965, 45.2497, 51.2329, 62.2312, 82.159, 100.909", \
            "3.32574, 7.43783, 14.2939, 20.1438, 25.3263, 34.5254, 42.7158, 50.188, 57.1149, 69.8054, 92.4563, 113.228", \
            "1.70537, 6.14259, 13.7793, 20.3191, 26.0923, 36.3, 45.3862, 53.6952, 61.4163, 75.5827, 100.748, 123.505"\
          );
        }
        rise_transition (delay_template_9x12) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.2, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "5.03524, 7.54875, 12.7309, 17.9729, 23.2413, 33.7891, 44.3494, 54.9172, 65.4846, 86.6043, 128.831, 171.176", \
            "6.35583, 8.48386, 13.2932, 18.3547, 23.5002, 33.9123, 44.4164, 54.96, 65.5154, 86.6256, 128.881, 171.35", \
            "8.76588, 10.939, 15.3397, 20.0178, 24.8789, 34.8833, 45.0858, 55.3945, 65.7728, 86.6819, 128.969, 171.762", \
            "13.2254, 15.7976, 20.3228, 24.7044, 29.1886, 38.4688, 48.0393, 57.8146, 67.7561, 88.0432, 129.741, 172.316", \
            "21.6466, 24.7329, 30.0018, 34.7061, 39.2504, 48.1534, 57.0596, 66.1233, 75.3874, 94.4777, 134.243, 175.139", \
            "29.8787, 33.1573, 38.998, 44.1843, 49.0651, 58.2337, 67.071, 75.8993, 84.8449, 103.189, 141.334, 180.576", \
            "38.1155, 41.3503, 47.5369, 53.176, 58.4368, 68.109, 77.1782, 86.0474, 94.9066, 112.86, 149.867, 187.833", \
            "54.7239, 57.5354, 63.945, 70.3332, 76.3122, 87.1241, 96.9284, 106.199, 115.209, 132.966, 168.674, 204.985", \
            "71.5619, 73.796, 80.1703, 87.1123, 93.6866, 105.519, 116.057, 125.809, 135.098, 152.993, 188.138, 223.482"\
          );
        }
        fall_transition (delay_template_9x12) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.2, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "5.67646, 8.06491, 13.1575, 18.3032, 23.4986, 33.9416, 44.3986, 54.8533, 65.3036, 86.1927, 127.984, 169.909", \
            "7.45858, 9.27056, 13.9401, 18.889, 23.9139, 34.1146, 44.4526, 54.8592, 65.2939, 86.1826, 127.987, 169.955", \
            "9.84693, 11.9824, 16.3948, 21.0076, 25.743, 35.4549, 45.4019, 55.5044, 65.7114, 86.328, 128.034, 170.156", \
            "13.9556, 16.6143, 21.3289, 25.8814, 30.4491, 39.6892, 49.0924, 58.6649, 68.3961, 88.2577, 129.062, 170.68", \
            "22.2154, 25.257, 30.5547, 35.4955, 40.3352, 49.6861, 58.7856, 67.8631, 77.0328, 95.7796, 134.687, 174.68", \
            "30.3633, 33.5893, 39.385, 44.6609, 49.7605, 59.4182, 68.5947, 77.6009, 86.6093, 104.893, 142.666, 181.408", \
            "38.5307, 41.7506, 47.9108, 53.5356, 58.8933, 68.9039, 78.2876, 87.3956, 96.4284, 114.598, 151.766, 189.641", \
            "55.1983, 58.0287, 64.376, 70.6837, 76.6169, 87.4729, 97.4421, 106.942, 116.217, 134.548, 171.268, 208.126", \
            "72.3173, 74.4963, 80.6289, 87.4329, 93.8852, 105.59, 116.197, 126.165, 135.771, 154.469, 191.204, 227.55"\
          );
        }
      }
    }
  }
}
