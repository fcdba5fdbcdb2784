/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_R_tt_0p70v_25c) {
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
  lu_table_template (delay_template_9x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
    index_2 ("0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 8.28, 11.52, 15.84, 23.04, 46.08");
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
      capacitance : 0.531481;
      rise_capacitance : 0.531462;
      fall_capacitance : 0.531481;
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
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "17.8486, 21.1933, 27.4158, 39.4839, 63.1368, 109.78, 203.073", \
            "19.4276, 22.7375, 28.8517, 40.7893, 64.3695, 111.155, 205.254", \
            "22.5514, 25.8532, 31.9317, 43.8235, 67.3717, 114.133, 208.46", \
            "28.0865, 31.493, 37.6231, 49.5222, 73.1003, 119.865, 214.055", \
            "32.6812, 36.189, 42.3705, 54.2709, 77.8646, 124.648, 218.687", \
            "36.6034, 40.1926, 46.4203, 58.3187, 81.9081, 128.698, 222.629", \
            "42.3954, 46.1054, 52.4211, 64.3288, 87.8879, 134.663, 228.466", \
            "48.5706, 52.4245, 58.8713, 70.8163, 94.3253, 141.057, 234.761", \
            "56.5111, 60.5701, 67.2248, 79.2537, 102.702, 149.379, 243.024", \
            "64.992, 69.2609, 76.1327, 88.2689, 111.695, 158.375, 252.078"\
          );
        }
        cell_fall (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "19.1712, 22.3142, 27.8124, 38.1556, 58.1795, 97.3224, 175.68", \
            "20.735, 23.8713, 29.3024, 39.5355, 59.4796, 98.7544, 177.92", \
            "23.9116, 27.0038, 32.4032, 42.5948, 62.4811, 101.709, 181.108", \
            "29.9371, 33.1232, 38.5785, 48.7777, 68.6513, 107.847, 187.144", \
            "35.0955, 38.4375, 43.9872, 54.1996, 74.0508, 113.24, 192.435", \
            "39.5115, 42.9932, 48.6451, 58.8802, 78.7082, 117.897, 197.023", \
            "45.9989, 49.6774, 55.5131, 65.8213, 85.6253, 124.809, 203.832", \
            "52.8699, 56.7479, 62.8195, 73.2601, 93.0626, 132.232, 211.139", \
            "61.7024, 65.8213, 72.2255, 82.8903, 102.738, 141.912, 220.7", \
            "71.2465, 75.5784, 82.3042, 93.2216, 113.186, 152.455, 231.24"\
          );
        }
        rise_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.0811, 17.0349, 29.5859, 54.9142, 106.07, 209.29, 415.451", \
            "11.2604, 17.1651, 29.6111, 54.907, 106.064, 209.195, 415.28", \
            "11.3346, 17.1976, 29.633, 54.9702, 106.092, 209.068, 415.021", \
            "11.6552, 17.4436, 29.7858, 55.1097, 106.263, 209.279, 415.138", \
            "12.1736, 17.8868, 30.0682, 55.2813, 106.443, 209.537, 415.3", \
            "12.7686, 18.4043, 30.4101, 55.4734, 106.59, 209.713, 415.392", \
            "13.8599, 19.362, 31.0706, 55.8457, 106.797, 209.858, 415.43", \
            "15.2463, 20.5883, 31.9623, 56.3779, 107.042, 209.907, 415.374", \
            "17.2712, 22.3925, 33.3558, 57.2885, 107.481, 209.954, 415.264", \
            "19.6248, 24.5028, 35.0861, 58.5401, 108.2, 210.165, 415.255"\
          );
        }
        fall_transition (delay_template_10x7) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.1573, 14.8282, 24.5149, 44.1809, 83.8841, 164.246, 325.567", \
            "10.2936, 14.9661, 24.5648, 44.1731, 83.9228, 164.389, 325.727", \
            "10.253, 14.9138, 24.5327, 44.1792, 83.9372, 164.35, 325.502", \
            "10.5702, 15.1797, 24.7151, 44.2885, 84.004, 164.426, 325.506", \
            "11.1998, 15.7725, 25.1617, 44.5581, 84.1491, 164.552, 325.655", \
            "11.9217, 16.4657, 25.7099, 44.9078, 84.332, 164.657, 325.786", \
            "13.2064, 17.7057, 26.7273, 45.5942, 84.6972, 164.8, 325.929", \
            "14.7721, 19.2126, 28.0039, 46.5111, 85.222, 164.977, 326.012", \
            "16.9643, 21.3048, 29.8309, 47.9184, 86.1248, 165.344, 326.102", \
            "19.4198, 23.6246, 31.9184, 49.6492, 87.3825, 166.01, 326.329"\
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
      capacitance : 0.615102;
      rise_capacitance : 0.615092;
      fall_capacitance : 0.615102;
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
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 8.28, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "6.72764, 8.23185, 9.75735, 12.3977, 15.7419, 20.8855, 27.4542, 37.6368, 50.7022, 68.0951, 97.0634, 190.586", \
            "8.24008, 9.78398, 11.3096, 13.9299, 17.2578, 22.4042, 28.9999, 39.2427, 52.3905, 69.8738, 98.9271, 192.456", \
            "11.1119, 12.8405, 14.4457, 17.1105, 20.4414, 25.5727, 32.1542, 42.3929, 55.5566, 73.0941, 102.313, 196.493", \
            "15.6136, 17.9532, 20.0019, 23.172, 26.8392, 32.162, 38.7758, 48.9555, 62.0401, 79.5323, 108.809, 203.251", \
            "18.9955, 21.9527, 24.5129, 28.3632, 32.6098, 38.4459, 45.3733, 55.7204, 68.8223, 86.2512, 115.381, 209.001", \
            "21.7509, 25.253, 28.2802, 32.7951, 37.6779, 44.1771, 51.6085, 62.3458, 75.6456, 93.138, 122.176, 214.812", \
            "25.6624, 29.959, 33.6857, 39.2489, 45.2222, 52.9887, 61.5237, 73.2915, 87.2922, 105.211, 134.369, 225.648", \
            "29.6702, 34.7816, 39.2544, 45.9833, 53.2465, 62.6401, 72.7392, 86.1541, 101.446, 120.305, 150.034, 240.425", \
            "34.0542, 40.0392, 45.3391, 53.3982, 62.1928, 73.6234, 85.8076, 101.576, 118.854, 139.276, 170.171, 260.481", \
            "40.2009, 47.3666, 53.7954, 63.7078, 74.6899, 89.1222, 104.501, 124.036, 144.634, 167.815, 201.051, 292.854"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 8.28, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "6.02865, 7.28501, 8.55262, 10.756, 13.5553, 17.8641, 23.3754, 31.9452, 42.9633, 57.6228, 81.9979, 160.761", \
            "7.49757, 8.83892, 10.1329, 12.335, 15.1201, 19.4175, 24.9277, 33.5148, 44.5737, 59.2904, 83.7225, 162.382", \
            "10.1907, 11.8059, 13.2327, 15.5067, 18.2816, 22.532, 28.0028, 36.5671, 47.6288, 62.3881, 86.9669, 166.065", \
            "14.112, 16.3423, 18.2408, 21.0796, 24.2706, 28.8266, 34.441, 43.0418, 54.0621, 68.7692, 93.3665, 172.58", \
            "17.002, 19.7708, 22.1495, 25.6857, 29.5373, 34.7491, 40.8162, 49.6958, 60.7766, 75.4244, 99.8652, 178.323", \
            "19.3798, 22.6209, 25.4306, 29.6207, 34.1407, 40.0938, 46.7542, 56.1031, 67.4213, 82.1528, 106.524, 184.154", \
            "22.8025, 26.7579, 30.2176, 35.3978, 40.962, 48.1639, 55.9565, 66.4046, 78.5018, 93.7384, 118.322, 194.933", \
            "26.3381, 31.0548, 35.207, 41.4358, 48.128, 56.7717, 66.0251, 78.132, 91.6357, 107.966, 133.296, 209.453", \
            "30.1649, 35.7002, 40.6021, 47.9785, 55.9414, 66.3005, 77.4249, 91.8433, 107.48, 125.607, 152.369, 228.979", \
            "35.3285, 41.924, 47.8041, 56.7308, 66.4909, 79.3747, 93.3549, 111.436, 130.589, 151.831, 181.374, 260.29"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 8.28, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "8.94324, 11.9799, 15.1866, 20.8551, 28.1122, 39.315, 53.6381, 75.8743, 104.479, 142.668, 206.414, 410.607", \
            "9.40899, 12.2917, 15.3778, 20.9066, 28.0849, 39.2816, 53.6727, 76.0497, 104.812, 143.119, 206.863, 410.808", \
            "11.42, 13.9313, 16.6735, 21.7493, 28.5545, 39.4163, 53.5903, 75.8733, 104.74, 143.334, 207.605, 413.177", \
            "16.2711, 18.7164, 21.2243, 25.7727, 31.8856, 41.8124, 55.0689, 76.4115, 104.64, 142.944, 207.411, 415.208", \
            "20.5494, 23.3421, 25.9902, 30.4924, 36.2938, 45.5938, 58.0784, 78.4196, 105.65, 143.012, 206.602, 414.039", \
            "24.2007, 27.4342, 30.3584, 35.0789, 40.887, 49.945, 61.9831, 81.5965, 107.945, 144.295, 206.655, 412.436", \
            "29.5593, 33.5623, 37.0772, 42.495, 48.7778, 58.0457, 69.8921, 88.7889, 113.975, 148.777, 208.987, 410.941", \
            "35.3274, 40.2246, 44.5331, 51.0603, 58.329, 68.439, 80.6151, 99.189, 123.386, 156.672, 214.613, 411.831", \
            "42.0897, 48.0278, 53.3239, 61.3208, 70.0099, 81.5008, 94.454, 113.063, 136.479, 168.39, 224.173, 416.322", \
            "52.4223, 59.8502, 66.5442, 76.6413, 87.4044, 100.996, 115.275, 134.334, 157.194, 187.861, 241.526, 427.817"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 220, 320");
          index_2 ("0.72, 1.08, 1.44, 2.07, 2.88, 4.14, 5.76, 8.28, 11.52, 15.84, 23.04, 46.08");
          values ( \
            "6.95319, 9.32707, 11.8089, 16.1992, 21.8467, 30.5953, 41.7797, 59.1164, 81.4123, 111.209, 160.981, 320.273", \
            "7.48245, 9.72178, 12.081, 16.3119, 21.8493, 30.5429, 41.7356, 59.1323, 81.506, 111.346, 161.033, 319.889", \
            "9.47724, 11.4539, 13.5301, 17.3543, 22.5307, 30.8778, 41.8247, 59.062, 81.4293, 111.415, 161.498, 322.151", \
            "13.7454, 15.821, 17.8427, 21.3857, 26.0548, 33.6091, 43.7292, 60.0783, 81.7672, 111.324, 161.387, 324.209", \
            "17.3503, 19.8065, 22.0712, 25.7666, 30.3253, 37.4638, 46.9892, 62.5099, 83.32, 111.982, 161.102, 323.033", \
            "20.4793, 23.3266, 25.8772, 29.8705, 34.5618, 41.6308, 50.879, 65.86, 85.9614, 113.764, 161.741, 321.541", \
            "25.2486, 28.6963, 31.7303, 36.3583, 41.5707, 49.0073, 58.2804, 72.851, 92.1372, 118.763, 164.934, 320.45", \
            "30.6029, 34.6968, 38.3082, 43.7941, 49.8637, 58.1625, 67.9355, 82.5351, 101.295, 126.927, 171.356, 322.014", \
            "37.0736, 41.9008, 46.2031, 52.7586, 59.9705, 69.5513, 80.2441, 95.2938, 113.841, 138.721, 181.619, 327.404", \
            "47.1694, 53.0575, 58.3376, 66.4065, 75.2517, 86.7303, 98.9112, 114.96, 133.682, 158.072, 199.602, 340.215"\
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
      capacitance : 0.489072;
      rise_capacitance : 0.489072;
      fall_capacitance : 0.47636;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.515264;
      rise_capacitance : 0.515264;
      fall_capacitance : 0.515168;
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
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.76193, 10.0412, 12.0008, 14.49, 18.3442, 23.2821, 30.9274, 40.7133, 53.7353, 75.4782, 146.052", \
            "9.31522, 11.5824, 13.532, 16.0256, 19.8971, 24.8566, 32.5317, 42.353, 55.4132, 77.1855, 147.623", \
            "12.3578, 14.7813, 16.7437, 19.2212, 23.0741, 28.0378, 35.7427, 45.5939, 58.6663, 80.4351, 150.838", \
            "17.3378, 20.4908, 22.7653, 25.4489, 29.4479, 34.4919, 42.2245, 52.0157, 64.9581, 86.584, 156.958", \
            "21.1814, 25.1591, 27.9183, 31.0246, 35.4425, 40.8031, 48.7646, 58.621, 71.5174, 93.0443, 163.223", \
            "24.3421, 29.0662, 32.3287, 35.9278, 40.9024, 46.745, 55.1351, 65.2392, 78.2498, 99.8052, 169.816", \
            "28.94, 34.7294, 38.7919, 43.2542, 49.3067, 56.1811, 65.6154, 76.4652, 89.9666, 111.838, 181.862", \
            "33.8826, 40.7203, 45.6468, 51.1196, 58.5352, 66.8169, 77.8061, 89.8983, 104.335, 126.955, 197.61", \
            "40.443, 48.5475, 54.5857, 61.416, 70.7341, 81.0633, 94.4496, 108.613, 124.764, 148.957, 221.54", \
            "47.8229, 57.2714, 64.5162, 72.8306, 84.2342, 96.8301, 112.964, 129.652, 148.062, 174.551, 250.45"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.21931, 9.44882, 11.3609, 13.8053, 17.6172, 22.521, 30.1229, 39.8459, 52.7638, 74.2959, 144.051", \
            "8.36656, 10.591, 12.503, 14.9524, 18.7682, 23.6737, 31.2894, 41.0428, 53.9938, 75.5365, 145.066", \
            "10.3889, 12.7829, 14.8032, 17.32, 21.154, 26.036, 33.6142, 43.3449, 56.2909, 77.8484, 147.333", \
            "13.412, 16.3484, 18.7296, 21.5402, 25.6013, 30.59, 38.1899, 47.8764, 60.7604, 82.2851, 151.737", \
            "15.6517, 19.1713, 21.9516, 25.1313, 29.5674, 34.8408, 42.6613, 52.4572, 65.3797, 86.897, 156.107", \
            "17.4451, 21.5295, 24.7016, 28.2663, 33.1339, 38.7807, 46.9528, 56.9908, 70.0695, 91.6728, 160.688", \
            "19.9281, 24.9176, 28.7254, 32.9456, 38.5998, 44.9897, 53.945, 64.6033, 78.1513, 100.107, 169.121", \
            "22.3532, 28.3538, 32.8849, 37.883, 44.5236, 51.9066, 61.9879, 73.6129, 87.9593, 110.619, 180.23", \
            "25.1161, 32.4258, 37.9196, 43.9878, 52.0365, 60.8933, 72.7208, 85.9269, 101.667, 125.701, 197.076", \
            "27.6732, 36.3338, 42.8515, 50.0893, 59.7116, 70.2499, 84.1256, 99.2629, 116.805, 142.771, 217.114"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "9.87996, 14.5715, 18.7772, 24.1822, 32.5726, 43.3269, 60.0175, 81.4818, 110.158, 158.036, 310.87", \
            "10.1681, 14.6837, 18.8198, 24.1831, 32.5592, 43.3424, 60.1334, 81.7662, 110.66, 158.78, 311.578", \
            "11.8944, 15.9616, 19.7987, 24.8873, 32.9906, 43.5759, 60.2235, 81.8067, 110.738, 159.03, 312.827", \
            "16.4631, 20.3429, 23.8055, 28.3989, 35.8359, 45.7451, 61.5874, 82.3875, 110.583, 158.294, 313.699", \
            "20.6103, 24.9649, 28.5248, 33.0336, 40.1468, 49.5485, 64.6108, 84.5118, 111.72, 158.313, 313.144", \
            "24.1908, 29.2242, 33.1112, 37.7944, 44.8842, 54.0326, 68.5541, 87.7369, 114.081, 159.537, 312.62", \
            "29.5678, 35.782, 40.3983, 45.6619, 53.134, 62.2829, 76.3638, 94.743, 119.968, 163.716, 312.834", \
            "35.495, 42.9842, 48.5238, 54.6819, 63.0022, 72.6151, 86.7345, 104.677, 129.035, 171.168, 315.326", \
            "43.4819, 52.5383, 59.3176, 66.8083, 76.6099, 87.3277, 102.154, 120.154, 143.963, 184.59, 322.819", \
            "52.6209, 63.311, 71.3905, 80.3188, 91.8434, 104.043, 120.136, 138.775, 162.628, 202.473, 336.022"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "8.41087, 12.8427, 16.7554, 21.7854, 29.6212, 39.6872, 55.3143, 75.4012, 102.223, 146.983, 290.005", \
            "8.65831, 12.9877, 16.8444, 21.8322, 29.6365, 39.701, 55.3857, 75.6004, 102.603, 147.566, 290.445", \
            "9.71446, 13.8507, 17.5552, 22.3805, 29.9982, 39.9126, 55.4827, 75.6541, 102.67, 147.699, 290.854", \
            "12.4698, 16.5598, 20.0872, 24.6425, 31.8744, 41.3939, 56.4938, 76.1914, 102.73, 147.329, 291.316", \
            "15.2487, 19.5311, 23.0887, 27.5807, 34.6222, 43.8552, 58.5069, 77.6612, 103.574, 147.453, 291.244", \
            "17.8968, 22.432, 26.1124, 30.6625, 37.6695, 46.755, 61.0911, 79.803, 105.159, 148.304, 291.197", \
            "22.2509, 27.2241, 31.1813, 35.9598, 43.1194, 52.1851, 66.2551, 84.4582, 109.069, 151.068, 291.646", \
            "27.4481, 32.9373, 37.2632, 42.4173, 49.9566, 59.2422, 73.3094, 91.211, 115.209, 156.058, 293.484", \
            "34.9155, 41.1621, 46.052, 51.8197, 60.062, 69.8901, 84.2982, 102.159, 125.701, 165.413, 298.882", \
            "43.8672, 51.0685, 56.6589, 63.1763, 72.2978, 82.8686, 97.8928, 116.021, 139.467, 178.532, 308.834"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.10463, 9.34423, 11.3413, 13.8743, 17.7612, 22.7244, 30.4115, 40.2268, 53.2241, 74.8452, 145.299", \
            "8.66745, 10.8916, 12.8459, 15.3548, 19.247, 24.2406, 31.9845, 41.8771, 54.9743, 76.7308, 147.416", \
            "11.4656, 14.0082, 16.0049, 18.4907, 22.3336, 27.2932, 35.0331, 44.9732, 58.1828, 80.1626, 151.196", \
            "15.7636, 19.2633, 21.7364, 24.5763, 28.6824, 33.7513, 41.4835, 51.3479, 64.4802, 86.4111, 156.998", \
            "18.6461, 22.9291, 25.9452, 29.3072, 33.9396, 39.3677, 47.3117, 57.2092, 70.2656, 92.0074, 161.72", \
            "21.7197, 26.8673, 30.5518, 34.6198, 40.0506, 46.1162, 54.5609, 64.704, 77.8251, 99.4583, 168.256", \
            "25.7039, 31.9496, 36.524, 41.5868, 48.2386, 55.4116, 64.9253, 75.8136, 89.4088, 111.291, 179.512", \
            "30.0146, 37.3826, 42.8722, 48.9905, 57.017, 65.5856, 76.6878, 88.9182, 103.572, 126.309, 194.936", \
            "35.7035, 44.4477, 51.0353, 58.4446, 68.2444, 78.7774, 92.378, 106.971, 123.691, 148.342, 218.997", \
            "41.9796, 52.1627, 59.866, 68.6013, 80.2933, 93.0201, 109.543, 127.057, 146.514, 173.961, 248.351"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.03173, 9.18513, 11.1337, 13.6148, 17.4263, 22.3001, 29.8708, 39.5694, 52.438, 73.8498, 143.396", \
            "8.45123, 10.6073, 12.5081, 14.9513, 18.7478, 23.6368, 31.2542, 41.0201, 53.9705, 75.4867, 145.261", \
            "10.8214, 13.39, 15.3841, 17.8339, 21.5941, 26.4517, 34.0671, 43.8787, 56.9339, 78.6689, 148.901", \
            "14.261, 17.8532, 20.3907, 23.27, 27.3777, 32.4029, 40.0369, 49.7608, 62.7065, 84.3554, 154.153", \
            "16.4769, 20.8113, 23.8832, 27.3028, 31.9883, 37.4301, 45.3204, 55.0875, 67.9421, 89.3681, 158.219", \
            "18.7668, 23.8833, 27.5778, 31.686, 37.1931, 43.3222, 51.7699, 61.8178, 74.7524, 96.0695, 163.945", \
            "21.6123, 27.7236, 32.2327, 37.2802, 43.9845, 51.2393, 60.8107, 71.6744, 85.1605, 106.81, 174.123", \
            "24.5071, 31.6644, 37.0203, 43.0563, 51.065, 59.6726, 70.84, 83.1216, 97.7944, 120.469, 188.319", \
            "28.0233, 36.4794, 42.8619, 50.1057, 59.7668, 70.2178, 83.8109, 98.5082, 115.413, 140.265, 210.437", \
            "31.5686, 41.3422, 48.7479, 57.2068, 68.5963, 81.0656, 97.4323, 115.036, 134.801, 162.708, 237.04"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "8.91791, 13.2195, 17.404, 22.828, 31.2143, 41.925, 58.5413, 79.9254, 108.507, 156.26, 309.485", \
            "9.36405, 13.4705, 17.5654, 22.9368, 31.3264, 42.1168, 58.9081, 80.4979, 109.233, 156.931, 309.149", \
            "11.043, 14.8143, 18.6051, 23.6685, 31.7379, 42.2886, 58.8969, 80.4061, 109.156, 157.031, 310.491", \
            "15.4935, 19.4035, 22.8447, 27.3129, 34.5013, 44.153, 59.7811, 80.4968, 108.694, 156.446, 312.404", \
            "19.0861, 23.6095, 27.1291, 31.4092, 38.0985, 47.1086, 61.938, 81.9108, 109.433, 156.557, 312.406", \
            "23.0372, 28.5, 32.3997, 36.7851, 43.2431, 51.7733, 65.8887, 85.0996, 111.806, 157.904, 311.959", \
            "28.1749, 34.951, 39.6122, 44.5488, 51.285, 59.7137, 73.3507, 91.8066, 117.48, 161.963, 312.007", \
            "33.7944, 41.8362, 47.4195, 53.2913, 60.9937, 70.019, 83.7846, 101.79, 126.498, 169.198, 314.184", \
            "41.4543, 50.9222, 57.7122, 65.0513, 74.6414, 85.2293, 99.9606, 117.891, 141.692, 182.428, 321.415", \
            "50.3349, 61.3095, 69.408, 78.3924, 90.2118, 102.823, 119.108, 137.49, 160.89, 200.303, 334.595"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 57.5, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "8.77779, 12.8254, 16.7423, 21.8262, 29.6938, 39.7389, 55.3057, 75.3208, 102.065, 146.758, 290.238", \
            "9.3235, 13.1728, 16.9569, 21.9321, 29.734, 39.7975, 55.4777, 75.6489, 102.512, 147.154, 289.933", \
            "11.0868, 14.6984, 18.1656, 22.7894, 30.2099, 39.9849, 55.4481, 75.5274, 102.412, 147.27, 291.437", \
            "15.0356, 18.9388, 22.2105, 26.4022, 33.1152, 42.1215, 56.7002, 76.0097, 102.283, 146.816, 292.456", \
            "18.0255, 22.5056, 25.9924, 30.2008, 36.6676, 45.2372, 59.1767, 77.8046, 103.37, 147.099, 291.747", \
            "21.3268, 26.5599, 30.5047, 35.0089, 41.5267, 49.8739, 63.3255, 81.3156, 106.102, 148.742, 291.005", \
            "25.8207, 31.9923, 36.634, 41.7679, 48.7888, 57.3148, 70.6079, 88.0995, 112.058, 153.271, 291.512", \
            "31.0763, 38.0857, 43.4151, 49.3249, 57.2644, 66.4985, 80.2076, 97.6125, 120.997, 160.884, 294.735", \
            "38.695, 46.6374, 52.7535, 59.6771, 69.0529, 79.6491, 94.4943, 112.315, 135.419, 174.091, 303.222", \
            "47.9131, 56.8838, 63.8228, 71.8019, 82.7151, 94.8742, 111.209, 129.858, 153.149, 191.252, 317.079"\
          );
        }
      }
    }
  }
  cell (MAJIxp5_ASAP7_75t_R) {
    area : 0.10206;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.09745;
      rise_capacitance : 1.09745;
      fall_capacitance : 1.06504;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.946906;
      rise_capacitance : 0.946906;
      fall_capacitance : 0.915231;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.586112;
      rise_capacitance : 0.586112;
      fall_capacitance : 0.586108;
    }
    pin (Y) {
      direction : output;
      function : "!((A * B) + (A * C) + (B * C))";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 23.04;
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "13.8478, 16.9714, 19.6154, 22.9426, 28.0515, 34.5649, 44.6122, 57.4253, 74.4292, 102.792, 195.262", \
            "14.8244, 17.9066, 20.5818, 23.9538, 29.1237, 35.7107, 45.8803, 58.8647, 76.0973, 104.803, 197.992", \
            "17.2409, 20.2803, 22.9579, 26.3368, 31.5084, 38.0854, 48.2344, 61.2013, 78.4313, 107.169, 200.499", \
            "22.2426, 25.6973, 28.5498, 32.0201, 37.1897, 43.6631, 53.5968, 66.3046, 83.2686, 111.722, 204.425", \
            "26.3739, 30.4679, 33.6829, 37.4557, 42.8867, 49.5039, 59.4816, 72.1397, 88.9946, 117.249, 209.001", \
            "29.7534, 34.4842, 38.1175, 42.2862, 48.1327, 55.0781, 65.3351, 78.1592, 95.0842, 123.279, 214.097", \
            "34.5489, 40.2531, 44.6013, 49.5062, 56.2162, 63.9533, 75.0262, 88.4784, 105.836, 134.211, 223.727", \
            "39.563, 46.2751, 51.4355, 57.2403, 65.0969, 73.9856, 86.3659, 100.937, 119.175, 148.131, 236.684", \
            "46.0886, 54.0518, 60.2851, 67.3425, 76.8789, 87.5389, 102.031, 118.51, 138.359, 168.611, 257.032", \
            "53.3547, 62.6614, 70.0741, 78.5417, 90.0077, 102.736, 119.738, 138.543, 160.463, 192.641, 282.492"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "11.064, 13.4299, 15.439, 17.9472, 21.7893, 26.7076, 34.3313, 44.0699, 56.9731, 78.4356, 148.498", \
            "12.2463, 14.5428, 16.5714, 19.1171, 23.0106, 27.9854, 35.6915, 45.5339, 58.5672, 80.2191, 150.642", \
            "14.8492, 17.1566, 19.1994, 21.7562, 25.6496, 30.6059, 38.2755, 48.0829, 61.0983, 82.7682, 153.206", \
            "19.4947, 22.3544, 24.6731, 27.4247, 31.4291, 36.3719, 43.9069, 53.5221, 66.3432, 87.8221, 157.63", \
            "23.103, 26.6324, 29.3815, 32.5345, 36.9358, 42.1472, 49.8447, 59.4955, 72.2749, 93.6214, 162.54", \
            "26.043, 30.1873, 33.3744, 36.975, 41.8837, 47.5243, 55.6102, 65.5103, 78.4225, 99.7713, 167.908", \
            "30.2627, 35.3022, 39.1624, 43.4933, 49.3148, 55.8446, 64.8936, 75.5653, 89.0381, 110.708, 177.979", \
            "34.7029, 40.6286, 45.1808, 50.307, 57.2086, 64.905, 75.3763, 87.346, 101.907, 124.415, 191.455", \
            "40.4087, 47.3818, 52.784, 58.9361, 67.3065, 76.68, 89.3341, 103.456, 119.982, 144.263, 212.38", \
            "46.5642, 54.6219, 60.9356, 68.2144, 78.2252, 89.4986, 104.674, 121.36, 140.356, 167.158, 238.149"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "16.4457, 22.3475, 27.7342, 34.6933, 45.5117, 59.4131, 81.0681, 108.986, 146.31, 208.616, 407.543", \
            "16.4453, 22.2574, 27.6527, 34.6516, 45.5468, 59.5462, 81.3472, 109.443, 146.956, 209.407, 407.906", \
            "17.1051, 22.6146, 27.8116, 34.6107, 45.2773, 59.0746, 80.6756, 108.625, 146.046, 208.49, 407.891", \
            "20.9982, 26.2181, 30.9608, 37.1876, 47.1024, 60.1416, 80.8415, 107.93, 144.577, 206.489, 408.337", \
            "25.2024, 30.6447, 35.2778, 41.2416, 50.6957, 63.1644, 83.0736, 109.317, 145.127, 206.297, 409.184", \
            "28.9457, 34.8331, 39.5869, 45.5302, 54.7949, 66.9308, 86.2913, 111.876, 146.951, 207.279, 409.516", \
            "34.5288, 41.3967, 46.6665, 52.944, 62.3335, 74.3103, 93.1621, 117.966, 152.007, 210.801, 409.465", \
            "40.6065, 48.8054, 54.9702, 62.0177, 72.0402, 84.2805, 103.001, 127.265, 160.361, 217.382, 410.052", \
            "48.8199, 58.8855, 66.4608, 74.8672, 86.2175, 99.2976, 118.382, 142.41, 174.684, 229.747, 414.233", \
            "58.3558, 70.308, 79.3845, 89.3225, 102.307, 116.606, 136.56, 160.865, 192.851, 246.628, 424.075"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.035, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "12.3452, 16.6215, 20.4926, 25.5196, 33.3831, 43.5228, 59.3325, 79.7172, 106.984, 152.571, 298.82", \
            "12.2736, 16.5018, 20.3968, 25.4556, 33.3619, 43.5565, 59.4606, 79.9776, 107.403, 153.132, 299.01", \
            "13.0686, 17.0248, 20.7626, 25.6592, 33.3755, 43.3959, 59.116, 79.4837, 106.801, 152.488, 299.063", \
            "16.7214, 20.5184, 23.9745, 28.4591, 35.5513, 44.863, 59.6605, 79.0855, 105.502, 150.452, 298.616", \
            "20.468, 24.6128, 28.0986, 32.4565, 39.2136, 48.0364, 62.1043, 80.7171, 106.285, 150.361, 298.461", \
            "23.7078, 28.3508, 32.0394, 36.4742, 43.1589, 51.7586, 65.4062, 83.4796, 108.402, 151.634, 298.309", \
            "28.5494, 34.056, 38.2521, 43.0702, 50.0078, 58.6342, 72.049, 89.6392, 113.811, 155.74, 298.338", \
            "34.092, 40.5514, 45.4403, 50.9207, 58.5172, 67.5841, 81.2106, 98.6654, 122.314, 162.916, 299.745", \
            "42.0915, 49.7983, 55.693, 62.2507, 71.0787, 81.1478, 95.5522, 113.265, 136.609, 175.845, 305.435", \
            "51.7748, 60.8683, 67.9011, 75.7185, 86.0546, 97.4373, 113.003, 131.344, 154.767, 193.181, 317.006"\
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "12.3334, 15.2588, 21.1053, 26.2127, 32.788, 42.9962, 56.0658, 102.308, 194.905", \
            "13.444, 16.4077, 22.3053, 27.4303, 34.0031, 44.1941, 57.2489, 103.537, 196.682", \
            "15.814, 18.8936, 24.8254, 29.9287, 36.4554, 46.5804, 59.5857, 105.991, 200.061", \
            "19.9515, 23.4262, 29.6568, 34.816, 41.3294, 51.3928, 64.324, 110.59, 204.488", \
            "26.0328, 30.3878, 37.837, 43.6196, 50.6152, 61.0784, 74.2289, 120.335, 212.654", \
            "30.1189, 35.1117, 43.6645, 50.1621, 57.8264, 68.9664, 82.6019, 129.083, 220.595", \
            "34.486, 40.1478, 49.9806, 57.401, 66.0027, 78.1716, 92.6201, 140.092, 231.417", \
            "40.2076, 46.7381, 58.2989, 67.0303, 77.0225, 90.7981, 106.625, 156.283, 248.524", \
            "46.5653, 54.1001, 67.5873, 77.776, 89.328, 104.962, 122.496, 175.396, 269.909"\
          );
        }
        cell_fall (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "9.91989, 12.1611, 16.6143, 20.4879, 25.4972, 33.298, 43.2721, 78.3132, 148.261", \
            "11.285, 13.5515, 18.0102, 21.8738, 26.853, 34.6083, 44.5513, 79.6301, 149.907", \
            "13.6994, 16.0813, 20.5512, 24.3787, 29.2971, 36.9727, 46.8616, 82.0508, 152.926", \
            "17.441, 20.2662, 25.1191, 29.0576, 34.0081, 41.653, 51.4793, 86.5623, 157.237", \
            "22.784, 26.4537, 32.5211, 37.129, 42.6186, 50.7146, 60.7972, 95.9186, 165.543", \
            "26.305, 30.573, 37.6763, 42.968, 49.1024, 57.8638, 68.4526, 104.155, 173.458", \
            "29.9735, 34.9017, 43.2051, 49.3544, 56.3587, 66.0952, 77.5006, 114.412, 184.006", \
            "34.5783, 40.4007, 50.3501, 57.7244, 66.0246, 77.2857, 90.0541, 129.331, 200.288", \
            "39.384, 46.2385, 58.0428, 66.8019, 76.589, 89.6512, 104.11, 146.675, 220.141"\
          );
        }
        rise_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "16.29, 22.3005, 34.7356, 45.4798, 59.2357, 80.6831, 108.436, 208.003, 407.219", \
            "16.3969, 22.3722, 34.7674, 45.527, 59.3282, 80.8509, 108.668, 208.2, 407.69", \
            "17.1615, 22.9537, 35.1165, 45.7575, 59.4376, 80.7927, 108.427, 207.838, 409.562", \
            "20.0897, 25.5863, 37.1028, 47.3025, 60.5105, 81.2559, 108.276, 206.813, 410.737", \
            "26.5351, 32.1151, 43.1111, 52.7888, 65.3529, 85.1695, 111.129, 207.082, 409.504", \
            "31.544, 37.5553, 48.8002, 58.4282, 70.7887, 90.1677, 115.504, 209.374, 408.62", \
            "37.2398, 43.9239, 55.9583, 65.8239, 78.2015, 97.3342, 122.173, 213.955, 409.056", \
            "45.1529, 52.8354, 66.3855, 76.8852, 89.5893, 108.742, 133.249, 222.915, 412.779", \
            "54.5202, 63.2998, 78.6188, 89.9894, 103.289, 122.806, 147.325, 235.644, 420.991"\
          );
        }
        fall_transition (delay_template_9x9) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 11.52, 23.04");
          values ( \
            "12.1216, 16.5577, 25.5605, 33.3719, 43.4233, 59.1307, 79.4626, 152.443, 298.482", \
            "12.2193, 16.6115, 25.5617, 33.3863, 43.4656, 59.2004, 79.5372, 152.461, 299.236", \
            "13.0399, 17.2938, 26.0341, 33.7513, 43.7031, 59.2392, 79.3513, 152.095, 301.174", \
            "15.5145, 19.7179, 28.0656, 35.4102, 44.9183, 59.8624, 79.3688, 151.088, 301.637", \
            "20.9306, 25.4087, 33.6274, 40.6488, 49.6943, 63.9305, 82.5894, 151.945, 300.321", \
            "25.4531, 30.2496, 38.7341, 45.8148, 54.8225, 68.8544, 87.1063, 154.668, 299.87", \
            "30.882, 36.0791, 45.1347, 52.4974, 61.6797, 75.7193, 93.7037, 159.482, 300.832", \
            "38.6933, 44.4599, 54.5747, 62.529, 72.1522, 86.4408, 104.311, 168.357, 305.134", \
            "48.057, 54.516, 65.9428, 74.6665, 84.8952, 99.6272, 117.615, 180.713, 313.843"\
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "11.081, 14.1716, 17.1904, 20.1529, 25.2897, 31.8597, 40.5771, 55.0226, 72.2955, 101.113, 194.499", \
            "12.2397, 15.3891, 18.4558, 21.4542, 26.6363, 33.2544, 42.0397, 56.6127, 74.0401, 103.086, 197.124", \
            "14.9769, 18.1334, 21.1433, 24.0902, 29.2054, 35.7704, 44.5231, 59.0948, 76.5547, 105.674, 200.022", \
            "19.8246, 23.5396, 26.761, 29.7596, 34.8251, 41.2793, 49.9121, 64.368, 81.7848, 110.962, 205.462", \
            "23.5006, 27.9985, 31.756, 35.0792, 40.4331, 47.0393, 55.7463, 70.2267, 87.6251, 116.734, 210.594", \
            "26.4699, 31.6838, 36.0158, 39.7552, 45.5836, 52.5426, 61.5094, 76.1873, 93.644, 122.654, 215.542", \
            "30.7071, 36.9437, 42.1813, 46.6669, 53.4888, 61.3194, 71.0278, 86.3715, 104.14, 133.119, 224.493", \
            "35.1463, 42.4186, 48.6465, 54.0238, 62.16, 71.2803, 82.2018, 98.7681, 117.261, 146.59, 237.019", \
            "40.8699, 49.4435, 56.9721, 63.5766, 73.623, 84.748, 97.6918, 116.488, 136.524, 167.066, 257.939", \
            "47.1562, 57.137, 66.0833, 74.0444, 86.2459, 99.709, 115.116, 136.815, 159.092, 191.803, 285.251"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "8.84917, 11.2291, 13.5157, 15.742, 19.6045, 24.5746, 31.2045, 42.2031, 55.3166, 77.1143, 147.767", \
            "10.1583, 12.5757, 14.9033, 17.1589, 21.0485, 26.0378, 32.6996, 43.7809, 57.0149, 79.0089, 150.212", \
            "12.8636, 15.3942, 17.7373, 19.9745, 23.8011, 28.7039, 35.2824, 46.3072, 59.5514, 81.6309, 153.145", \
            "17.2911, 20.4848, 23.1752, 25.5793, 29.4955, 34.3804, 40.8793, 51.7843, 64.9624, 87.0592, 158.532", \
            "20.5279, 24.4478, 27.7191, 30.5478, 34.9475, 40.1756, 46.9007, 57.9496, 71.1652, 93.225, 164.078", \
            "23.1355, 27.6757, 31.5041, 34.7912, 39.794, 45.5417, 52.6952, 64.1063, 77.4824, 99.5396, 169.622", \
            "26.89, 32.3033, 36.9399, 40.9443, 46.9912, 53.7569, 61.8613, 74.2065, 88.1087, 110.375, 179.465", \
            "30.8314, 37.1532, 42.6232, 47.3979, 54.6432, 62.6857, 72.1015, 85.9018, 100.783, 123.722, 192.593", \
            "35.806, 43.3391, 49.8939, 55.677, 64.5368, 74.3878, 85.783, 101.98, 118.688, 143.259, 213.62", \
            "41.0269, 49.9335, 57.7037, 64.6114, 75.28, 87.189, 100.901, 120.054, 139.229, 166.382, 240.496"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "16.067, 22.1562, 28.4899, 34.7994, 45.7468, 59.7192, 78.3, 109.313, 146.643, 208.978, 407.719", \
            "16.1827, 22.1591, 28.4357, 34.7197, 45.67, 59.6928, 78.3673, 109.515, 146.899, 209.058, 406.445", \
            "17.7935, 23.2123, 29.0893, 35.0997, 45.7492, 59.5665, 78.1269, 109.257, 146.703, 208.971, 406.976", \
            "22.6522, 27.5459, 32.7674, 38.2058, 48.0592, 61.1145, 78.9283, 109.223, 146.122, 208.227, 408.711", \
            "27.258, 32.3074, 37.3152, 42.4654, 51.8019, 64.2345, 81.3003, 110.552, 146.522, 207.723, 408.153", \
            "31.1876, 36.6838, 41.7919, 46.9102, 56.0561, 68.1372, 84.6754, 113.063, 148.131, 208.191, 406.966", \
            "36.8564, 43.3493, 49.0271, 54.4666, 63.8217, 75.8058, 91.9129, 119.312, 153.125, 211.288, 405.924", \
            "42.9119, 50.7074, 57.3657, 63.5118, 73.6285, 86.0244, 102.142, 128.959, 161.73, 218.023, 407.457", \
            "51.2126, 60.7995, 68.9438, 76.2531, 87.7837, 101.19, 117.831, 144.537, 176.539, 231.089, 414.451", \
            "61.2135, 72.678, 82.3887, 90.9485, 104.063, 118.724, 136.237, 163.397, 195.233, 248.85, 427.493"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.07, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "11.8836, 16.3725, 20.9829, 25.5827, 33.5977, 43.8556, 57.4909, 80.1975, 107.479, 153.037, 299.055", \
            "12.0899, 16.4036, 20.9344, 25.5009, 33.5122, 43.8106, 57.5283, 80.3727, 107.758, 153.319, 298.997", \
            "13.9277, 17.7459, 21.8838, 26.1666, 33.8461, 43.8885, 57.4176, 80.129, 107.475, 153.066, 299.431", \
            "18.4861, 22.168, 25.8962, 29.7118, 36.6234, 45.87, 58.6116, 80.4458, 107.194, 152.481, 300.226", \
            "22.4291, 26.5077, 30.3257, 34.0447, 40.5951, 49.3138, 61.4131, 82.3771, 108.346, 152.789, 299.536", \
            "25.7821, 30.329, 34.4067, 38.2306, 44.7495, 53.2535, 64.979, 85.3075, 110.574, 154.012, 298.471", \
            "30.8403, 36.1486, 40.7745, 44.9812, 51.8695, 60.4824, 72.0349, 91.7558, 116.112, 157.944, 297.8", \
            "36.6013, 42.8006, 48.1582, 52.9706, 60.6337, 69.8079, 81.6265, 101.172, 124.866, 165.215, 300.024", \
            "44.8634, 52.3414, 58.7762, 64.5238, 73.4878, 83.7766, 96.3957, 116.307, 139.685, 178.801, 308.368", \
            "54.9967, 63.9633, 71.6264, 78.4282, 88.8763, 100.513, 114.242, 135.001, 158.578, 197.216, 323.255"\
          );
        }
      }
    }
  }
}
