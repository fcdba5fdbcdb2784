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
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_9x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
  }
  lu_table_template (delay_template_10x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.2, 8.64, 11.52, 17.28, 23.04");
  }
  lu_table_template (delay_template_11x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
    index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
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
        cell_rise (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.3863, 14.8327, 19.3342, 27.9548, 44.9981, 78.9166, 147.017", \
            "13.3292, 15.8177, 20.3226, 28.9173, 45.9713, 79.9412, 148.104", \
            "15.1315, 17.5978, 22.0652, 30.6748, 47.783, 81.7729, 149.97", \
            "17.7345, 20.1733, 24.6094, 33.2212, 50.3185, 84.2823, 152.497", \
            "20.9922, 23.498, 27.9293, 36.4936, 53.5482, 87.4362, 155.544", \
            "24.4094, 27.1489, 31.7123, 40.3006, 57.4146, 91.362, 159.412", \
            "26.1086, 29.0231, 33.7916, 42.5096, 59.7422, 93.8475, 161.906", \
            "27.1135, 30.138, 35.1018, 43.98, 61.3378, 95.5827, 163.628"\
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "12.8846, 15.2108, 19.3028, 26.8241, 41.5128, 70.6895, 129.314", \
            "13.9369, 16.3118, 20.4146, 27.9164, 42.6116, 71.8512, 130.596", \
            "16.1276, 18.5056, 22.5742, 30.0786, 44.8004, 74.0464, 132.787", \
            "19.7955, 22.1983, 26.2942, 33.8502, 48.5688, 77.8145, 136.63", \
            "25.3464, 27.8543, 32.0736, 39.7172, 54.4065, 83.5867, 142.364", \
            "33.7593, 36.5546, 41.0561, 48.8774, 63.6664, 92.9153, 151.534", \
            "40.5995, 43.6187, 48.3942, 56.4577, 71.4781, 100.951, 159.573", \
            "46.5703, 49.7472, 54.744, 63.0461, 78.3229, 108.062, 166.84"\
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "8.54182, 13.0811, 22.395, 41.5125, 80.3017, 158.467, 314.772", \
            "8.56669, 13.1341, 22.4182, 41.5261, 80.3087, 158.42, 314.816", \
            "8.87464, 13.3782, 22.5644, 41.6025, 80.3804, 158.468, 314.921", \
            "9.74396, 14.1098, 23.0737, 41.902, 80.5742, 158.533, 315.059", \
            "11.3657, 15.5476, 24.1886, 42.6245, 80.93, 158.577, 315.283", \
            "14.1445, 18.1688, 26.478, 44.3525, 82.0039, 159.147, 315.65", \
            "16.69, 20.6308, 28.7694, 46.2922, 83.4829, 160.184, 316.104", \
            "19.111, 22.9659, 30.9842, 48.2683, 85.1375, 161.473, 316.816"\
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.99756, 11.6767, 19.0994, 34.345, 65.4949, 128.588, 255.211", \
            "8.03076, 11.7309, 19.1132, 34.3417, 65.4793, 128.549, 255.171", \
            "8.37337, 11.9883, 19.2644, 34.4414, 65.5367, 128.667, 255.338", \
            "9.37357, 12.8883, 19.9438, 34.8732, 65.7548, 128.713, 255.49", \
            "11.2109, 14.5718, 21.3637, 35.8856, 66.3467, 128.771, 255.595", \
            "14.2165, 17.4166, 23.9893, 37.9565, 67.7268, 129.514, 255.981", \
            "16.8849, 20.0223, 26.5178, 40.1632, 69.4138, 130.691, 256.457", \
            "19.3969, 22.4814, 28.9315, 42.3776, 71.2647, 132.109, 257.174"\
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
        cell_rise (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "4.81173, 7.03573, 9.1864, 11.3148, 15.5543, 19.7881, 28.2516, 36.7042, 53.5687, 70.4161, 104.257, 138.475", \
            "5.88042, 8.1318, 10.2404, 12.3484, 16.5849, 20.8268, 29.3168, 37.8054, 54.7305, 71.5956, 105.385, 139.546", \
            "7.48601, 10.1252, 12.41, 14.584, 18.8142, 23.0094, 31.4272, 39.8785, 56.7947, 73.6618, 107.389, 141.447", \
            "9.8565, 13.2673, 16.1236, 18.6798, 23.3235, 27.6796, 36.0916, 44.3984, 61.0586, 77.8308, 111.63, 145.734", \
            "11.8431, 15.7566, 19.0429, 21.9748, 27.2325, 32.0081, 40.8162, 49.2011, 65.7311, 82.3427, 115.906, 149.75", \
            "13.6029, 17.8886, 21.5079, 24.7568, 30.5892, 35.8209, 45.2053, 53.8636, 70.5363, 87.0997, 120.407, 153.904", \
            "16.6859, 21.5863, 25.7485, 29.5092, 36.2698, 42.2886, 52.8779, 62.3544, 79.8958, 96.7514, 129.932, 162.945", \
            "19.4044, 24.8651, 29.4962, 33.6747, 41.1464, 47.7773, 59.4372, 69.8018, 88.555, 106.044, 139.618, 172.534", \
            "21.8814, 27.8769, 32.9343, 37.4778, 45.5397, 52.6716, 65.256, 76.4521, 96.4835, 114.772, 149.092, 182.217", \
            "24.1733, 30.6814, 36.1328, 41.0069, 49.5929, 57.1657, 70.5709, 82.5259, 103.801, 122.949, 158.219, 191.755", \
            "28.3261, 35.7954, 41.9629, 47.4287, 56.9647, 65.3414, 80.2171, 93.5253, 117.085, 137.932, 175.322, 209.984"\
          );
        }
        cell_fall (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "4.32262, 6.23952, 8.06286, 9.87915, 13.5199, 17.1634, 24.4441, 31.712, 46.2171, 60.7071, 89.7949, 119.228", \
            "5.16237, 7.23561, 9.07514, 10.8813, 14.4983, 18.124, 25.3983, 32.6872, 47.235, 61.7326, 90.7902, 120.234", \
            "6.17097, 8.72537, 10.841, 12.7881, 16.4904, 20.1153, 27.3597, 34.6326, 49.1873, 63.6907, 92.7144, 122.121", \
            "7.20114, 10.5549, 13.3554, 15.8243, 20.1795, 24.1261, 31.534, 38.7279, 53.0432, 67.4365, 96.5326, 126.009", \
            "7.77343, 11.6696, 14.9489, 17.8499, 22.9462, 27.4483, 35.4916, 42.9249, 57.268, 71.5471, 100.37, 129.501", \
            "8.1028, 12.4295, 16.0652, 19.2975, 25.0272, 30.0813, 38.9197, 46.8111, 61.5377, 75.8827, 104.483, 133.219", \
            "8.33906, 13.3788, 17.5712, 21.3152, 28.0341, 33.9918, 44.3151, 53.3083, 69.394, 84.3641, 113.157, 141.534", \
            "8.21995, 13.8516, 18.504, 22.6682, 30.1657, 36.8224, 48.366, 58.4088, 76.0868, 92.0491, 121.748, 150.36", \
            "7.8618, 13.9974, 19.0536, 23.5863, 31.7434, 38.9788, 51.5515, 62.5278, 81.7641, 98.8499, 129.867, 159.111", \
            "7.34789, 13.9199, 19.3382, 24.199, 32.9306, 40.6671, 54.1435, 65.9549, 86.649, 104.874, 137.403, 167.51", \
            "6.11089, 13.406, 19.4524, 24.8702, 34.5613, 43.1452, 58.1823, 71.4477, 94.7347, 115.103, 150.755, 182.854"\
          );
        }
        rise_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "6.98832, 11.6169, 16.3971, 21.2113, 30.8489, 40.4782, 59.7673, 79.0971, 117.736, 156.321, 233.627, 311.326", \
            "8.04526, 12.3685, 16.9174, 21.5536, 30.9835, 40.5415, 59.8431, 79.2212, 117.905, 156.443, 233.488, 310.944", \
            "10.5601, 14.6833, 18.8661, 23.1724, 32.1195, 41.3405, 60.1946, 79.3306, 117.873, 156.395, 233.314, 310.638", \
            "15.0876, 19.583, 23.6606, 27.7083, 36.0436, 44.6523, 62.47, 80.8826, 118.624, 156.785, 233.572, 311.17", \
            "18.9856, 24.022, 28.4265, 32.6057, 40.8251, 49.0872, 66.095, 83.7895, 120.457, 157.929, 234.103, 311.58", \
            "22.6584, 28.1514, 32.9367, 37.3595, 45.729, 53.8776, 70.3644, 87.4617, 123.073, 159.777, 235.062, 312.052", \
            "29.7298, 35.8826, 41.2999, 46.2204, 55.1989, 63.5702, 79.8236, 96.2725, 130.33, 165.647, 238.861, 314.289", \
            "36.5934, 43.1956, 49.0591, 54.3886, 64.0499, 72.9046, 89.5874, 105.97, 139.235, 173.525, 244.782, 318.464", \
            "43.3168, 50.2553, 56.4403, 62.0952, 72.3974, 81.808, 99.2145, 115.853, 148.832, 182.415, 252.042, 324.125", \
            "49.9268, 57.1402, 63.5807, 69.5114, 80.4062, 90.3766, 108.603, 125.64, 158.619, 191.735, 260.074, 330.797", \
            "62.9012, 70.5615, 77.4509, 83.8783, 95.8549, 106.863, 126.67, 144.583, 177.947, 210.59, 277.187, 345.874"\
          );
        }
        fall_transition (delay_template_11x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "5.71727, 9.4126, 13.2133, 17.0577, 24.7968, 32.5571, 48.1043, 63.6603, 94.7184, 125.719, 187.844, 250.412", \
            "6.87208, 10.2881, 13.8593, 17.5204, 25.0215, 32.6574, 48.1021, 63.6406, 94.7514, 125.784, 187.789, 250.181", \
            "9.43062, 12.7921, 16.072, 19.4357, 26.462, 33.7352, 48.6698, 63.9236, 94.84, 125.81, 187.63, 249.901", \
            "13.9785, 17.8345, 21.1694, 24.4171, 31.0344, 37.7907, 51.7288, 66.2114, 96.1243, 126.518, 187.944, 250.363", \
            "18.0652, 22.3945, 26.045, 29.4736, 36.1571, 42.7285, 56.0249, 69.8308, 98.6125, 128.214, 188.808, 250.854", \
            "21.9537, 26.6474, 30.613, 34.2769, 41.224, 47.8346, 60.8239, 74.1441, 101.945, 130.767, 190.339, 251.664", \
            "29.3439, 34.6136, 39.1271, 43.2384, 50.8522, 57.8582, 70.9861, 83.9536, 110.551, 138.135, 195.627, 255.152", \
            "36.4105, 42.1701, 47.1423, 51.6394, 59.8727, 67.3654, 81.1094, 94.2657, 120.492, 147.308, 203.065, 260.862", \
            "43.3023, 49.496, 54.8535, 59.6834, 68.4586, 76.4131, 90.8933, 104.463, 130.793, 157.213, 211.698, 268.063", \
            "50.0755, 56.6611, 62.3519, 67.4776, 76.7455, 85.1301, 100.338, 114.383, 141.045, 167.319, 220.929, 276.177", \
            "63.3769, 70.6389, 76.9098, 82.5615, 92.7335, 101.905, 118.422, 133.376, 160.903, 187.249, 239.914, 293.666"\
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
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "5.66428, 7.27484, 10.4978, 13.6846, 16.8605, 23.2145, 29.5645, 42.2163, 54.8196, 80.0718, 105.595", \
            "6.75659, 8.35344, 11.5572, 14.7521, 17.9305, 24.2839, 30.6406, 43.337, 56.006, 81.3813, 106.991", \
            "8.72378, 10.5043, 13.8251, 17.0071, 20.1439, 26.421, 32.7311, 45.4015, 58.1019, 83.5923, 109.302", \
            "11.7837, 14.0336, 17.9951, 21.5111, 24.809, 31.1377, 37.3484, 49.77, 62.3399, 87.8492, 113.63", \
            "16.8567, 19.6605, 24.5913, 28.9316, 32.9154, 40.1896, 46.8884, 59.4762, 71.7561, 96.5415, 121.697", \
            "21.3333, 24.5749, 30.1473, 35.1002, 39.6599, 47.9198, 55.3749, 68.8584, 81.4473, 106.164, 130.967", \
            "25.4966, 29.1429, 35.2354, 40.6602, 45.646, 54.65, 62.7427, 77.2229, 90.4873, 115.866, 140.807", \
            "33.251, 37.601, 44.5481, 50.6955, 56.3101, 66.4207, 75.5325, 91.9093, 106.837, 134.472, 160.466", \
            "40.4518, 45.3797, 53.0615, 59.8077, 65.9586, 77.0543, 87.1011, 105.27, 121.817, 151.832, 179.168"\
          );
        }
        cell_fall (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "4.75735, 6.31005, 9.33347, 12.3351, 15.3236, 21.2971, 27.2667, 39.1564, 50.9935, 74.7018, 98.6761", \
            "5.07642, 6.69094, 9.76826, 12.774, 15.7549, 21.7156, 27.6837, 39.6061, 51.5039, 75.3404, 99.4015", \
            "5.33541, 7.28654, 10.6489, 13.6933, 16.6621, 22.5789, 28.5108, 40.3964, 52.2862, 76.1387, 100.218", \
            "5.3871, 7.76406, 11.7071, 15.1455, 18.3742, 24.5256, 30.5081, 42.3604, 54.1965, 77.9584, 101.923", \
            "4.60432, 7.5507, 12.4463, 16.6667, 20.5209, 27.537, 34.0263, 46.3029, 58.1852, 81.657, 105.184", \
            "3.1961, 6.65219, 12.3419, 17.2316, 21.6307, 29.5044, 36.6292, 49.69, 61.9605, 85.6755, 109.148", \
            "1.39152, 5.25432, 11.5702, 17.0435, 21.9397, 30.6153, 38.3768, 52.3702, 65.2582, 89.6633, 113.437", \
            "-2.74001, 1.71239, 8.98181, 15.3921, 21.1181, 31.1776, 40.0948, 55.9625, 70.2873, 96.6295, 121.528", \
            "-6.95038, -2.03229, 6.05403, 13.181, 19.5349, 30.6708, 40.5157, 57.9759, 73.6225, 101.936, 128.139"\
          );
        }
        rise_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "8.1528, 11.6716, 18.8405, 26.0349, 33.2634, 47.7306, 62.1696, 91.014, 119.878, 177.742, 235.822", \
            "9.10137, 12.32, 19.2274, 26.28, 33.422, 47.8216, 62.2793, 91.2348, 120.183, 178.128, 236.358", \
            "11.6913, 14.6535, 21.036, 27.6591, 34.4697, 48.4172, 62.5991, 91.2535, 120.053, 177.995, 236.583", \
            "16.6947, 19.897, 25.8788, 31.9026, 38.149, 51.2074, 64.7617, 92.5978, 120.909, 178.524, 237.332", \
            "25.3233, 29.1318, 35.8025, 42.0115, 48.0747, 60.2695, 72.8019, 98.8543, 125.835, 181.531, 238.799", \
            "33.5211, 37.7605, 45.0531, 51.794, 58.1316, 70.2666, 82.3216, 107.116, 132.917, 186.539, 241.813", \
            "41.4727, 46.0727, 53.7895, 60.9961, 67.6977, 80.1992, 92.2653, 116.545, 141.566, 193.454, 246.92", \
            "56.8817, 62.1134, 70.5925, 78.6694, 86.1749, 99.8352, 112.479, 136.775, 161.02, 210.55, 261.348", \
            "71.9963, 77.7743, 87.1409, 96.1206, 104.435, 119.276, 132.592, 157.283, 181.255, 229.484, 278.647"\
          );
        }
        fall_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "6.81703, 10.0386, 16.6688, 23.3671, 30.1028, 43.5973, 57.079, 84.0228, 110.984, 165.008, 219.21", \
            "7.52222, 10.7016, 17.0759, 23.6405, 30.2895, 43.6849, 57.1433, 84.1359, 111.149, 165.215, 219.475", \
            "9.72877, 12.721, 18.5615, 24.8344, 31.2757, 44.3597, 57.6005, 84.3324, 111.222, 165.293, 219.823", \
            "13.9042, 16.9658, 22.6304, 28.4429, 34.429, 46.8077, 59.5438, 85.5945, 112.077, 165.874, 220.562", \
            "22.112, 25.4218, 31.3519, 37.0963, 42.8002, 54.3932, 66.3207, 90.986, 116.401, 168.654, 222.153", \
            "30.144, 33.4434, 39.5628, 45.5989, 51.4411, 62.9, 74.4315, 98.1368, 122.629, 173.213, 225.11", \
            "37.9838, 41.2326, 47.5162, 53.8959, 59.9817, 71.5788, 82.9852, 106.153, 129.996, 179.202, 229.645", \
            "53.1991, 56.4764, 63.1714, 70.2129, 76.8215, 88.9456, 100.445, 123.204, 146.308, 193.642, 241.932", \
            "68.0842, 71.5761, 78.7566, 86.3304, 93.3855, 106.071, 117.804, 140.532, 163.295, 209.54, 256.46"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.2, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "5.02997, 6.74858, 10.0765, 13.335, 16.5437, 22.9008, 29.2296, 35.5421, 41.8422, 54.4235, 79.6517, 105.17", \
            "6.09406, 7.86472, 11.1424, 14.3454, 17.5271, 23.8981, 30.2789, 36.6458, 42.9892, 55.6141, 80.8093, 106.24", \
            "7.70413, 9.7406, 13.2791, 16.5539, 19.7402, 26.0748, 32.4317, 38.8009, 45.1638, 57.8477, 83.1866, 108.791", \
            "10.1513, 12.6826, 17.0383, 20.8268, 24.2858, 30.7463, 36.9948, 43.2076, 49.4321, 61.9551, 87.3432, 113.161", \
            "12.2076, 15.1294, 20.1036, 24.3999, 28.2632, 35.2273, 41.6758, 47.9241, 54.1076, 66.4838, 91.6122, 117.207", \
            "14.0343, 17.3025, 22.7531, 27.4484, 31.6824, 39.2547, 46.0988, 52.5691, 58.8586, 71.2597, 96.1756, 121.475", \
            "17.2659, 21.1372, 27.4004, 32.732, 37.5712, 46.263, 54.0016, 61.1114, 67.8282, 80.6579, 105.646, 130.683", \
            "20.1503, 24.5237, 31.5305, 37.4279, 42.7669, 52.3685, 60.9015, 68.6677, 75.9053, 89.4506, 115.113, 140.372", \
            "25.2595, 30.4482, 38.7818, 45.7268, 51.9271, 62.9814, 72.8115, 81.7586, 90.0488, 105.314, 133.205, 159.659", \
            "29.7143, 35.6019, 45.0867, 52.9718, 59.9431, 72.2686, 83.22, 93.2103, 102.469, 119.427, 149.756, 177.69"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.2, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "4.72511, 6.31304, 9.36404, 12.3981, 15.3948, 21.3395, 27.2746, 33.2094, 39.1408, 50.9925, 74.7313, 98.6769", \
            "5.5159, 7.26901, 10.3392, 13.3045, 16.2593, 22.1959, 28.1643, 34.138, 40.1001, 51.9749, 75.6402, 99.4497", \
            "6.33078, 8.46316, 12.0406, 15.1802, 18.183, 24.1049, 30.0342, 35.9808, 41.9318, 53.8203, 77.5971, 101.555", \
            "7.2157, 9.87378, 14.4277, 18.2702, 21.7034, 27.9612, 33.8997, 39.7549, 45.6002, 57.3369, 81.0775, 105.119", \
            "7.6815, 10.7422, 15.9551, 20.3844, 24.3217, 31.2847, 37.5944, 43.6203, 49.5275, 61.245, 84.7916, 108.577", \
            "7.90264, 11.3293, 17.04, 21.9133, 26.2884, 34.0135, 40.8653, 47.243, 53.3669, 65.2758, 88.7836, 112.341", \
            "7.91565, 11.9709, 18.4936, 24.0739, 29.1532, 38.207, 46.1609, 53.3787, 60.1178, 72.7809, 96.8141, 120.389", \
            "7.55069, 12.1136, 19.3472, 25.5338, 31.1749, 41.2792, 50.173, 58.1905, 65.5906, 79.2356, 104.39, 128.529", \
            "6.22932, 11.5704, 20.0495, 27.2618, 33.7833, 45.4708, 55.832, 65.2011, 73.8251, 89.5442, 117.643, 143.653", \
            "4.66726, 10.6076, 20.1251, 28.1525, 35.3556, 48.247, 59.7383, 70.1934, 79.8516, 97.448, 128.496, 156.568"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.2, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "6.55568, 10.0976, 17.2893, 24.5023, 31.7312, 46.1986, 60.6549, 75.1002, 89.5391, 118.408, 176.175, 234.114", \
            "7.52238, 10.7241, 17.5841, 24.6392, 31.7766, 46.1799, 60.6597, 75.1558, 89.6435, 118.567, 176.302, 234.176", \
            "10.0724, 13.0177, 19.3324, 25.9804, 32.8149, 46.8128, 61.0567, 75.4174, 89.8304, 118.714, 176.635, 234.943", \
            "14.6488, 18.1201, 24.2593, 30.3176, 36.546, 49.5689, 63.1201, 76.9686, 90.9909, 119.348, 176.893, 235.372", \
            "18.7331, 22.7539, 29.3276, 35.3462, 41.3267, 53.6953, 66.621, 79.9213, 93.4684, 121.06, 177.61, 235.533", \
            "22.6215, 27.0622, 34.1835, 40.4425, 46.4406, 58.4974, 70.9593, 83.7873, 96.8926, 123.719, 179.145, 236.263", \
            "30.1721, 35.1991, 43.2319, 50.1561, 56.5044, 68.5687, 80.5917, 92.8387, 105.334, 130.992, 184.417, 239.793", \
            "37.5503, 42.959, 51.6176, 59.163, 65.9708, 78.4831, 90.5517, 102.638, 114.865, 139.837, 191.7, 245.445", \
            "51.9161, 57.7016, 67.2176, 75.7943, 83.5388, 97.4692, 110.36, 122.816, 135.094, 159.567, 209.334, 260.487", \
            "65.9699, 71.8053, 82.0401, 91.5132, 100.15, 115.629, 129.606, 142.722, 155.336, 179.849, 228.478, 277.888"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.2, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "6.77497, 9.98874, 16.628, 23.3527, 30.105, 43.6193, 57.1287, 70.6368, 84.1467, 111.167, 165.18, 219.217", \
            "7.96161, 10.8919, 17.1164, 23.6243, 30.2477, 43.6466, 57.1374, 70.6613, 84.1929, 111.231, 165.162, 219.113", \
            "10.7689, 13.5756, 19.2852, 25.3687, 31.6471, 44.5383, 57.6917, 70.9915, 84.3745, 111.265, 165.307, 219.753", \
            "15.0504, 18.4416, 24.4195, 30.1965, 36.0419, 48.1276, 60.6098, 73.3331, 86.2168, 112.329, 165.598, 219.978", \
            "19.063, 22.9003, 29.3785, 35.302, 41.0961, 52.8381, 64.8791, 77.1454, 89.5834, 114.885, 166.915, 220.438", \
            "23.0129, 27.1802, 34.0778, 40.2611, 46.166, 57.8417, 69.6431, 81.6068, 93.7204, 118.375, 169.264, 221.837", \
            "30.6469, 35.3526, 42.9283, 49.6217, 55.8651, 67.7899, 79.5016, 91.2075, 102.975, 126.823, 176.024, 226.96", \
            "38.0644, 43.1674, 51.3009, 58.4515, 65.0541, 77.4316, 89.3354, 101.069, 112.759, 136.263, 184.426, 234.131", \
            "52.5912, 58.1054, 67.1741, 75.1682, 82.484, 95.9661, 108.601, 120.776, 132.692, 156.201, 203.391, 251.465", \
            "66.9647, 72.5555, 82.4297, 91.2026, 99.2028, 113.814, 127.271, 140.013, 152.298, 176.136, 223.023, 270.113"\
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
        cell_rise (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.8622, 14.974, 19.0157, 26.8521, 42.2967, 72.8579, 134.107", \
            "13.8217, 15.91, 19.9415, 27.7785, 43.2018, 73.8163, 135.141", \
            "15.5118, 17.5472, 21.5493, 29.4027, 44.8425, 75.4671, 136.789", \
            "17.9518, 19.9442, 23.8796, 31.6874, 47.1193, 77.7187, 138.987", \
            "21.3294, 23.303, 27.1313, 34.7869, 50.1292, 80.6862, 141.897", \
            "25.9061, 27.9177, 31.7388, 39.2187, 54.3383, 84.7258, 145.795", \
            "29.3395, 31.4009, 35.305, 42.7263, 57.6537, 87.8356, 148.724", \
            "32.2591, 34.3533, 38.3374, 45.7392, 60.5219, 90.5272, 151.231"\
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.5574, 12.8249, 15.0462, 19.0376, 26.5344, 41.1077, 70.2206", \
            "12.1154, 13.381, 15.6115, 19.6101, 27.0922, 41.6825, 70.9248", \
            "13.2621, 14.53, 16.7844, 20.8245, 28.3393, 42.9588, 72.2988", \
            "15.2334, 16.5344, 18.8422, 22.9515, 30.5214, 45.146, 74.4031", \
            "18.2984, 19.687, 22.1438, 26.4137, 34.1085, 48.7918, 77.8839", \
            "22.5456, 24.112, 26.8502, 31.468, 39.5535, 54.6205, 83.8581", \
            "25.4976, 27.1784, 30.1146, 35.0636, 43.6199, 59.2211, 88.9089", \
            "27.706, 29.4751, 32.5724, 37.8201, 46.8259, 62.9688, 93.2229"\
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.5983, 15.8804, 24.5805, 42.2276, 77.8309, 149.249, 292.272", \
            "11.6755, 15.9162, 24.6168, 42.299, 77.8826, 149.315, 292.102", \
            "11.9587, 16.1047, 24.7409, 42.3563, 77.886, 149.352, 292.108", \
            "12.4714, 16.5304, 25.0279, 42.5044, 78.0762, 149.459, 292.012", \
            "13.3491, 17.2696, 25.547, 42.8604, 78.5136, 149.648, 291.958", \
            "15.0178, 18.7001, 26.6525, 43.4412, 78.6437, 149.53, 292.135", \
            "16.7069, 20.2658, 28.0184, 44.2545, 78.8249, 149.514, 292.371", \
            "18.4288, 21.9076, 29.513, 45.3017, 79.3166, 149.785, 292.766"\
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.56238, 8.44609, 12.1585, 19.6192, 34.7284, 65.2651, 127.197", \
            "6.66654, 8.50776, 12.2156, 19.6509, 34.704, 65.307, 127.293", \
            "7.06874, 8.86441, 12.4862, 19.8447, 34.8441, 65.4069, 127.424", \
            "7.83802, 9.57483, 13.1128, 20.3211, 35.2126, 65.5806, 127.389", \
            "9.31545, 10.9934, 14.4868, 21.4792, 36.1427, 66.1648, 127.597", \
            "11.9895, 13.7118, 17.1717, 23.9628, 38.4146, 67.9146, 128.623", \
            "14.3186, 16.1318, 19.6458, 26.397, 40.8152, 70.0878, 130.271", \
            "16.4054, 18.3277, 21.9412, 28.7153, 43.1493, 72.3798, 132.271"\
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "7.52049, 9.53106, 13.4498, 21.1636, 28.8481, 36.5111, 51.7601, 66.9487, 128.164", \
            "8.0593, 10.0662, 14.0086, 21.7424, 29.4124, 37.0701, 52.3469, 67.5859, 128.93", \
            "9.28089, 11.3366, 15.3188, 23.0079, 30.6228, 38.2403, 53.4845, 68.741, 130.274", \
            "11.5524, 13.7961, 18.0283, 25.8191, 33.3626, 40.8763, 55.9548, 71.1224, 132.436", \
            "15.4262, 18.0242, 22.7698, 31.2419, 39.1082, 46.7271, 61.7551, 76.7633, 137.022", \
            "18.7293, 21.6333, 26.8263, 36.0757, 44.4862, 52.4487, 67.8049, 82.8931, 142.604", \
            "21.7036, 24.8787, 30.4756, 40.4402, 49.4091, 57.7867, 73.6579, 89.0017, 148.724", \
            "27.0547, 30.7146, 37.0346, 48.2207, 58.1978, 67.4034, 84.4581, 100.535, 161.179", \
            "31.856, 35.9603, 42.9414, 55.179, 66.0319, 75.9873, 94.1979, 111.074, 173.111"\
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "5.79523, 7.37119, 10.4222, 16.4338, 22.4372, 28.4272, 40.3619, 52.2434, 99.9479", \
            "6.24562, 7.82745, 10.8856, 16.8824, 22.8484, 28.814, 40.7413, 52.6496, 100.522", \
            "6.92797, 8.64723, 11.8391, 17.8648, 23.7998, 29.7345, 41.6199, 53.5226, 101.574", \
            "7.69078, 9.74997, 13.3612, 19.7824, 25.823, 31.7553, 43.5619, 55.3928, 103.226", \
            "8.23433, 10.8025, 15.2, 22.7336, 29.4525, 35.7577, 47.8389, 59.6708, 106.704", \
            "8.14546, 11.0736, 16.0681, 24.5894, 32.0757, 38.9355, 51.6781, 63.8218, 110.866", \
            "7.64212, 10.8588, 16.3294, 25.6987, 33.9078, 41.3488, 54.9049, 67.5487, 115.299", \
            "6.0051, 9.66717, 15.9023, 26.6645, 36.1067, 44.6086, 59.823, 73.6519, 123.831", \
            "4.14521, 8.12717, 14.995, 26.8653, 37.2682, 46.6298, 63.3013, 78.2845, 131.316"\
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "12.4715, 16.929, 25.8406, 43.6405, 61.4656, 79.318, 115.053, 150.778, 293.949", \
            "13.0387, 17.3736, 26.1146, 43.7501, 61.4932, 79.3103, 115.047, 150.802, 293.966", \
            "14.8696, 18.8626, 27.1439, 44.3349, 61.8517, 79.5398, 115.164, 150.896, 294.193", \
            "19.5254, 23.2627, 30.8292, 47.0349, 63.9147, 81.1242, 116.082, 151.397, 294.237", \
            "29.0517, 32.8962, 40.2505, 55.309, 70.9515, 87.0607, 120.342, 154.539, 295.172", \
            "38.4867, 42.4193, 49.9549, 64.6399, 79.6016, 94.9882, 126.961, 160.1, 297.806", \
            "47.8445, 51.8152, 59.4985, 74.1581, 88.8511, 103.836, 134.893, 167.153, 301.976", \
            "66.325, 70.2761, 78.1132, 93.158, 107.883, 122.555, 152.528, 183.542, 313.475", \
            "84.6074, 88.4255, 96.3684, 111.938, 126.896, 141.488, 170.851, 201.034, 327.151"\
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "9.63888, 12.9309, 19.619, 33.1918, 46.8066, 60.4144, 87.6098, 114.784, 223.658", \
            "10.3895, 13.5552, 20.0409, 33.3241, 46.7941, 60.3419, 87.5273, 114.743, 223.817", \
            "12.534, 15.4426, 21.5001, 34.2494, 47.4178, 60.7772, 87.7407, 114.834, 223.819", \
            "17.168, 19.9531, 25.6003, 37.5093, 50.0194, 62.856, 89.0715, 115.684, 223.945", \
            "26.6183, 29.4274, 35.0384, 46.1405, 57.6093, 69.4714, 94.1456, 119.685, 225.586", \
            "36.1033, 38.8203, 44.5049, 55.4818, 66.5543, 77.9262, 101.62, 126.283, 229.278", \
            "45.4866, 48.0797, 53.8174, 64.9504, 75.9854, 87.1639, 110.277, 134.291, 234.613", \
            "63.9612, 66.3719, 72.2191, 83.8717, 95.1454, 106.235, 128.685, 151.787, 247.717", \
            "82.2615, 84.598, 90.5775, 102.656, 114.127, 125.162, 147.118, 169.514, 261.91"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.1588, 15.1482, 18.9376, 26.3715, 41.455, 71.7438, 132.794", \
            "13.8782, 15.8658, 19.6805, 27.1971, 42.3377, 72.6278, 133.669", \
            "15.0676, 17.017, 20.8364, 28.4312, 43.6841, 74.0608, 135.205", \
            "16.8563, 18.8015, 22.603, 30.157, 45.3734, 75.8291, 137.203", \
            "19.109, 21.1169, 24.8929, 32.3605, 47.401, 77.771, 139.217", \
            "21.31, 23.3724, 27.118, 34.5359, 49.3857, 79.5221, 140.779", \
            "22.2599, 24.3315, 28.077, 35.4588, 50.1742, 80.1018, 141.118", \
            "22.7236, 24.7908, 28.5408, 35.8816, 50.4884, 80.2151, 140.93"\
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.2997, 12.5383, 14.7044, 18.5904, 26.0366, 40.6083, 69.7039", \
            "12.2397, 13.4868, 15.6528, 19.5521, 26.9861, 41.525, 70.7134", \
            "14.0625, 15.3641, 17.5851, 21.5296, 28.9859, 43.5363, 72.8039", \
            "17.0117, 18.3355, 20.6128, 24.6345, 32.1383, 46.7347, 76.02", \
            "21.7637, 23.0822, 25.3976, 29.5292, 37.1214, 51.7829, 81.0329", \
            "29.2046, 30.6329, 33.0794, 37.4598, 45.3307, 60.168, 89.487", \
            "35.2676, 36.8512, 39.4369, 44.0296, 52.2002, 67.2982, 96.8504", \
            "40.5279, 42.2701, 44.9978, 49.7712, 58.1935, 73.573, 103.45"\
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "12.9285, 17.3125, 26.0694, 43.7403, 79.3007, 150.538, 293.317", \
            "13.1407, 17.4271, 26.0774, 43.7296, 79.4016, 150.785, 293.466", \
            "13.1323, 17.4587, 26.0931, 43.7402, 79.3954, 150.778, 293.398", \
            "13.0748, 17.3627, 25.9542, 43.6706, 79.2824, 150.611, 293.503", \
            "13.6043, 17.608, 25.8907, 43.4601, 79.0208, 150.436, 293.511", \
            "15.0018, 18.7816, 26.7055, 43.4905, 78.6713, 150.331, 293.603", \
            "16.4888, 20.2012, 27.9216, 43.9814, 78.4451, 149.788, 293.271", \
            "18.0207, 21.664, 29.207, 44.7161, 78.4339, 149.214, 292.704"\
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "6.63208, 8.59254, 12.3104, 19.703, 34.7818, 65.3358, 127.208", \
            "6.71137, 8.64315, 12.3037, 19.6596, 34.7148, 65.2566, 127.213", \
            "7.07469, 9.02703, 12.6451, 19.9575, 34.9031, 65.4315, 127.417", \
            "7.86938, 9.70416, 13.2311, 20.4553, 35.2265, 65.6697, 127.641", \
            "9.3804, 10.9472, 14.3233, 21.3144, 35.818, 66.0016, 127.791", \
            "12.0956, 13.5019, 16.7945, 23.4606, 37.542, 67.1764, 128.436", \
            "14.5033, 15.9521, 19.202, 25.6472, 39.486, 68.7193, 129.499", \
            "16.6871, 18.2092, 21.4223, 27.7121, 41.4051, 70.3926, 130.801"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "7.10584, 9.20161, 13.2094, 17.0818, 20.9354, 28.6453, 36.3429, 51.6473, 66.8537, 97.222, 127.823", \
            "7.64621, 9.67888, 13.6704, 17.5398, 21.3914, 29.1018, 36.8013, 52.1204, 67.3615, 97.8461, 128.592", \
            "8.71045, 10.8531, 14.9166, 18.7616, 22.5734, 30.2209, 37.8865, 53.2032, 68.4952, 99.1402, 130.049", \
            "10.3329, 12.8585, 17.3145, 21.3797, 25.2971, 32.9542, 40.5313, 55.6849, 70.9119, 101.582, 132.51", \
            "11.7237, 14.5549, 19.3759, 23.7576, 27.9094, 35.7935, 43.4013, 58.4208, 73.4865, 103.91, 134.6", \
            "12.947, 16.0409, 21.2029, 25.8801, 30.2766, 38.4826, 46.2384, 61.303, 76.2948, 106.487, 136.896", \
            "15.0178, 18.5601, 24.3746, 29.5843, 34.4246, 43.3092, 51.5225, 67.0619, 82.196, 112.237, 142.242", \
            "16.7273, 20.6478, 27.0625, 32.7622, 38.0058, 47.5426, 56.272, 72.5093, 88.0144, 118.264, 148.138", \
            "19.422, 23.9727, 31.408, 37.9698, 43.9468, 54.7122, 64.467, 82.2495, 98.7568, 130.011, 160.197", \
            "21.4901, 26.5664, 34.8437, 42.1242, 48.7426, 60.6333, 71.3465, 90.6387, 108.225, 140.81, 171.708"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "6.05437, 7.64209, 10.724, 13.7108, 16.6857, 22.663, 28.6655, 40.6442, 52.5504, 76.2904, 100.173", \
            "6.99162, 8.53761, 11.6125, 14.591, 17.5511, 23.4959, 29.4668, 41.4032, 53.3021, 77.1141, 101.138", \
            "8.44707, 10.2429, 13.5599, 16.5906, 19.5382, 25.4121, 31.3111, 43.1653, 55.0678, 79.019, 103.204", \
            "10.2299, 12.5534, 16.5932, 20.0734, 23.2894, 29.3813, 35.2949, 47.0211, 58.8057, 82.6245, 106.652", \
            "11.553, 14.1821, 18.751, 22.7353, 26.3746, 33.0401, 39.2458, 51.1186, 62.8378, 86.4074, 110.121", \
            "12.6379, 15.496, 20.4751, 24.8844, 28.9213, 36.2205, 42.8424, 55.1101, 66.9306, 90.4081, 113.903", \
            "14.3418, 17.5872, 23.2473, 28.3255, 32.9899, 41.3795, 48.8602, 62.2594, 74.679, 98.5737, 122.067", \
            "15.6335, 19.2123, 25.4539, 31.0616, 36.2018, 45.4454, 53.6886, 68.3171, 81.5911, 106.451, 130.397", \
            "17.5291, 21.6619, 28.8404, 35.2656, 41.1408, 51.7409, 61.2716, 78.1955, 93.3043, 120.679, 146.16", \
            "18.9617, 23.5479, 31.4641, 38.5146, 44.9788, 56.7176, 67.3368, 86.247, 103.043, 132.971, 160.205"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "10.8622, 15.2913, 24.2371, 33.1585, 42.0632, 59.8502, 77.6329, 113.199, 148.767, 220.009, 291.567", \
            "11.4129, 15.7153, 24.3856, 33.1786, 42.0541, 59.9089, 77.8043, 113.569, 149.248, 220.5, 291.954", \
            "13.4773, 17.3671, 25.4703, 33.9806, 42.68, 60.304, 78.0615, 113.703, 149.355, 220.689, 292.388", \
            "18.2073, 21.7949, 29.3138, 37.188, 45.3245, 62.1183, 79.3418, 114.412, 149.841, 221.268, 293.495", \
            "22.6842, 26.2911, 33.809, 41.3344, 49.0467, 65.0995, 81.7603, 116.059, 151.001, 221.936, 294.036", \
            "27.0907, 30.7674, 38.4366, 45.8626, 53.3535, 68.8864, 85.0611, 118.566, 152.929, 223.133, 294.75", \
            "35.8597, 39.6779, 47.5815, 55.1138, 62.5227, 77.5451, 93.0259, 125.135, 158.331, 226.803, 296.996", \
            "44.5105, 48.4378, 56.4664, 64.1992, 71.7112, 86.6138, 101.718, 132.854, 165.098, 231.894, 300.518", \
            "61.4603, 65.5643, 73.7443, 81.8257, 89.6343, 104.753, 119.684, 149.911, 180.983, 245.235, 311.179", \
            "78.2364, 82.4533, 90.7721, 99.1161, 107.204, 122.728, 137.816, 167.864, 198.401, 261.1, 325.187"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "9.57397, 12.8512, 19.6063, 26.3867, 33.1676, 46.7301, 60.2916, 87.4025, 114.504, 168.77, 223.304", \
            "10.6461, 13.7189, 20.0652, 26.6012, 33.2612, 46.7658, 60.3595, 87.5668, 114.713, 168.948, 223.467", \
            "13.4012, 16.2368, 21.9925, 28.1035, 34.4571, 47.5226, 60.8194, 87.7005, 114.745, 169.163, 224.15", \
            "18.6943, 21.6115, 27.2523, 32.9764, 38.8652, 51.0506, 63.6196, 89.452, 115.859, 169.786, 224.829", \
            "23.538, 26.6221, 32.6065, 38.3404, 44.0578, 55.7306, 67.7648, 92.6471, 118.288, 171.113, 225.378", \
            "28.2667, 31.4733, 37.7554, 43.6209, 49.3376, 60.8021, 72.5152, 96.7035, 121.712, 173.488, 226.817", \
            "37.5692, 41.0245, 47.7059, 53.9396, 59.8599, 71.3263, 82.7445, 106.078, 130.202, 180.287, 231.853", \
            "46.6491, 50.3705, 57.3441, 63.9568, 70.1588, 81.8584, 93.2442, 116.201, 139.805, 188.651, 238.746", \
            "64.2854, 68.5212, 75.9331, 83.1572, 89.922, 102.391, 114.166, 137.216, 160.423, 207.718, 255.694", \
            "81.6645, 86.3009, 94.0468, 101.719, 108.992, 122.381, 134.794, 158.432, 181.661, 228.164, 274.818"\
          );
        }
      }
    }
  }
}
