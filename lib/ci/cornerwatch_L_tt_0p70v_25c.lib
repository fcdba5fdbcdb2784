/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_L_tt_0p70v_25c) {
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
  lu_table_template (delay_template_9x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_9x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
  }
  lu_table_template (delay_template_9x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 62.5, 80, 120, 160, 230, 320");
    index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
  }
  lu_table_template (delay_template_10x12) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
    index_2 ("0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 31.68, 46.08");
  }
  lu_table_template (delay_template_10x13) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
    index_2 ("0.36, 0.5175, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 8.28, 11.52, 15.84, 23.04");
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
      capacitance : 0.546808;
      rise_capacitance : 0.546793;
      fall_capacitance : 0.546808;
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
            "14.408, 17.3101, 22.5343, 32.4208, 51.8399, 90.3286, 167.983", \
            "15.5585, 18.4164, 23.6436, 33.5483, 52.9779, 91.5507, 169.181", \
            "17.9423, 20.8018, 26.0209, 35.9372, 55.3735, 93.977, 171.545", \
            "21.6914, 24.6085, 29.8348, 39.7629, 59.2157, 97.902, 175.557", \
            "26.7495, 29.7719, 35.0073, 44.9286, 64.367, 103.14, 180.884", \
            "29.8077, 32.9344, 38.2055, 48.1054, 67.5171, 106.301, 184.011", \
            "32.7465, 36.0153, 41.3843, 51.2919, 70.6938, 109.476, 187.084", \
            "36.1289, 39.6026, 45.1803, 55.1753, 74.623, 113.429, 190.887", \
            "39.423, 43.1086, 48.9566, 59.1328, 78.7153, 117.616, 194.973"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "15.1892, 17.9243, 22.589, 31.1141, 47.6195, 80.1889, 146.301", \
            "16.3872, 19.1211, 23.7585, 32.2578, 48.7754, 81.418, 147.508", \
            "19.0614, 21.8331, 26.437, 34.9115, 51.4493, 84.0805, 149.903", \
            "23.6537, 26.5274, 31.1973, 39.7182, 56.2828, 88.9856, 154.874", \
            "30.4177, 33.4208, 38.2347, 46.8895, 63.5052, 96.3454, 162.433", \
            "34.9738, 38.0796, 43.0076, 51.7404, 68.3826, 101.248, 167.276", \
            "39.8652, 43.1037, 48.2081, 57.069, 73.7539, 106.597, 172.433", \
            "46.2719, 49.7169, 55.141, 64.2647, 81.0598, 113.884, 179.46", \
            "53.318, 57.0313, 62.8649, 72.3538, 89.3611, 122.282, 187.744"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "9.40611, 14.5756, 25.1737, 46.7166, 90.1589, 177.605, 352.378", \
            "9.34515, 14.5234, 25.0707, 46.6361, 90.1561, 177.755, 352.608", \
            "9.51516, 14.6812, 25.1492, 46.6471, 90.0909, 177.67, 352.801", \
            "10.2536, 15.2853, 25.5246, 46.8364, 90.2173, 177.723, 353.054", \
            "11.6547, 16.4713, 26.3359, 47.3008, 90.5164, 177.861, 353.311", \
            "12.7072, 17.4221, 27.0633, 47.7372, 90.7123, 177.863, 353.303", \
            "13.9493, 18.588, 28.0248, 48.3641, 91.0039, 177.879, 353.216", \
            "15.7511, 20.3097, 29.5255, 49.4499, 91.6203, 178.08, 353.175", \
            "17.9064, 22.3669, 31.3849, 50.933, 92.6362, 178.651, 353.423"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "8.62729, 12.7724, 21.0636, 37.9603, 72.1273, 141.188, 280.147", \
            "8.5658, 12.7522, 20.9879, 37.8766, 72.1927, 141.475, 280.172", \
            "8.7076, 12.9099, 21.0644, 37.8421, 72.0721, 141.373, 280.146", \
            "9.55996, 13.6449, 21.5507, 38.0826, 72.1643, 141.402, 280.378", \
            "11.2148, 15.1211, 22.711, 38.914, 72.7192, 141.671, 280.622", \
            "12.3643, 16.1991, 23.6492, 39.6172, 73.1129, 141.774, 280.641", \
            "13.642, 17.4398, 24.7846, 40.4917, 73.5949, 141.897, 280.609", \
            "15.4555, 19.2316, 26.4662, 41.8548, 74.4609, 142.269, 280.651", \
            "17.6501, 21.3879, 28.514, 43.6226, 75.7931, 143.102, 281.01"\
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
      capacitance : 0.638131;
      rise_capacitance : 0.6381;
      fall_capacitance : 0.638131;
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
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "5.6032, 8.19045, 10.6612, 13.0987, 17.3418, 22.7792, 30.0139, 42.0461, 56.4506, 80.4184, 109.225, 157.592", \
            "6.86486, 9.53334, 11.992, 14.3982, 18.5937, 24.0015, 31.236, 43.3184, 57.8152, 81.9488, 110.932, 159.518", \
            "9.02997, 12.0666, 14.6852, 17.1441, 21.3385, 26.7132, 33.9197, 45.9952, 60.5047, 84.6638, 113.682, 162.292", \
            "12.0948, 16.068, 19.3375, 22.2136, 26.7699, 32.2844, 39.4879, 51.4593, 65.8565, 89.9093, 118.85, 167.248", \
            "14.3413, 19.1389, 23.078, 26.4675, 31.6204, 37.5413, 44.9772, 57.0375, 71.3834, 95.2604, 123.962, 171.904", \
            "16.2326, 21.6852, 26.1737, 30.0296, 35.8213, 42.2889, 50.1493, 62.5356, 76.9943, 100.807, 129.298, 176.79", \
            "19.5079, 25.9273, 31.2281, 35.8342, 42.7961, 50.4499, 59.4253, 72.921, 88.0234, 112.135, 140.487, 187.363", \
            "22.3828, 29.5364, 35.4528, 40.6454, 48.5863, 57.3489, 67.5111, 82.389, 98.4782, 123.32, 151.861, 198.474", \
            "26.7666, 34.9952, 41.8211, 47.8576, 57.2011, 67.6309, 79.7303, 97.1193, 115.248, 141.928, 171.306, 218.013", \
            "31.5972, 41.0383, 48.9053, 55.8797, 66.739, 78.9754, 93.2449, 113.607, 134.342, 163.684, 194.598, 242.002"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "4.99373, 7.19095, 9.26874, 11.3168, 14.8915, 19.4828, 25.6038, 35.8067, 48.0334, 68.3703, 92.7965, 133.832", \
            "6.11175, 8.44813, 10.5399, 12.5657, 16.0915, 20.6514, 26.7836, 37.0552, 49.3685, 69.8211, 94.3503, 135.508", \
            "7.81493, 10.648, 13.0055, 15.1539, 18.7343, 23.2719, 29.3586, 39.586, 51.8764, 72.3151, 96.8599, 138.062", \
            "9.89692, 13.6922, 16.7689, 19.4368, 23.5682, 28.4234, 34.6345, 44.8332, 57.0238, 77.3457, 101.824, 142.874", \
            "11.199, 15.7697, 19.4912, 22.6982, 27.5442, 32.9917, 39.6417, 50.1319, 62.3701, 82.5483, 106.771, 147.337", \
            "12.1455, 17.3459, 21.5934, 25.2665, 30.8024, 36.9172, 44.1637, 55.1894, 67.6714, 87.8592, 111.881, 151.985", \
            "13.4954, 19.6816, 24.7308, 29.1409, 35.8547, 43.2435, 51.7986, 64.2623, 77.6739, 98.4262, 122.459, 162.089", \
            "14.4046, 21.3682, 27.0479, 32.0421, 39.7094, 48.1893, 57.9777, 72.0157, 86.6859, 108.542, 133.058, 172.745", \
            "15.3396, 23.4078, 30.0201, 35.8655, 44.8906, 54.9318, 66.5744, 83.2405, 100.337, 124.754, 150.785, 191.35", \
            "15.9354, 25.1211, 32.7368, 39.4861, 49.9311, 61.6081, 75.2355, 94.8555, 114.897, 142.808, 171.288, 213.711"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "7.59249, 12.9326, 18.3591, 23.8099, 33.3365, 45.5343, 61.7556, 88.7979, 121.299, 175.504, 240.496, 348.531", \
            "8.50542, 13.412, 18.6109, 23.9326, 33.3442, 45.4906, 61.7138, 88.8222, 121.411, 175.662, 240.543, 348.264", \
            "10.8706, 15.3596, 20.1311, 25.1219, 34.131, 45.9492, 61.9041, 88.7757, 121.236, 175.394, 240.213, 347.937", \
            "15.0531, 19.9261, 24.4484, 29.0501, 37.424, 48.5822, 63.828, 89.8046, 121.582, 175.294, 240.226, 348.835", \
            "18.4755, 24.182, 29.0175, 33.6506, 41.8062, 52.5105, 67.0825, 92.0142, 122.841, 175.698, 240.393, 349.398", \
            "21.4933, 28.0022, 33.3356, 38.2105, 46.4343, 56.9138, 70.9886, 95.0256, 124.952, 176.834, 240.967, 349.662", \
            "26.8562, 34.6041, 40.9713, 46.5501, 55.404, 66.014, 79.698, 102.64, 131.241, 181.332, 243.904, 350.701", \
            "31.7031, 40.3171, 47.5706, 53.8944, 63.6746, 74.9059, 88.8095, 111.434, 139.291, 188.003, 248.98, 353.328", \
            "39.5276, 49.2517, 57.7273, 65.2095, 76.6878, 89.4327, 104.44, 127.565, 155.014, 202.194, 260.903, 361.271", \
            "48.9913, 59.8461, 69.5459, 78.2322, 91.607, 106.281, 123.019, 147.515, 175.256, 221.564, 278.375, 374.926"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "6.08014, 10.2404, 14.487, 18.7529, 26.2329, 35.851, 48.6626, 70.0062, 95.637, 138.373, 189.611, 274.84", \
            "6.98303, 10.8625, 14.8671, 18.9637, 26.2794, 35.815, 48.6044, 69.9874, 95.689, 138.488, 189.699, 274.825", \
            "9.31234, 12.9273, 16.5751, 20.3609, 27.2617, 36.424, 48.8808, 69.9584, 95.5171, 138.301, 189.622, 275.031", \
            "13.3828, 17.418, 21.0783, 24.6832, 31.1054, 39.6157, 51.2964, 71.3724, 96.1399, 138.274, 189.398, 275.053", \
            "16.7171, 21.4691, 25.5616, 29.3574, 35.768, 43.9699, 55.0854, 74.225, 98.0748, 139.184, 189.641, 274.802", \
            "19.7317, 25.1197, 29.6666, 33.7493, 40.3751, 48.5323, 59.3378, 77.8039, 100.896, 141.024, 190.679, 274.947", \
            "25.2802, 31.6226, 36.9107, 41.5714, 48.8854, 57.4207, 68.1884, 86.0453, 108.192, 146.793, 194.865, 276.906", \
            "30.4004, 37.4716, 43.3599, 48.5492, 56.6365, 65.8383, 77.0332, 94.9582, 116.725, 154.313, 201.025, 280.826", \
            "38.6796, 46.8514, 53.6659, 59.6932, 69.0904, 79.6432, 92.0525, 110.9, 132.739, 169.371, 214.299, 290.756", \
            "48.6244, 58.0655, 65.9685, 72.9769, 83.923, 96.1837, 110.319, 130.799, 153.276, 189.501, 232.986, 306.286"\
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
      capacitance : 0.508989;
      rise_capacitance : 0.508989;
      fall_capacitance : 0.50037;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.53468;
      rise_capacitance : 0.53465;
      fall_capacitance : 0.53468;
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
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "6.4912, 8.33988, 10.1811, 12.0046, 15.6519, 19.3171, 24.8215, 33.9416, 44.7716, 62.6592, 120.444", \
            "7.79686, 9.70305, 11.5262, 13.329, 16.9564, 20.6189, 26.1346, 35.2917, 46.1744, 64.1484, 122.127", \
            "10.1513, 12.2913, 14.2015, 16.0365, 19.6564, 23.2745, 28.7123, 37.7811, 48.639, 66.6798, 124.961", \
            "13.7573, 16.5217, 18.8926, 21.0722, 25.1032, 28.8798, 34.333, 43.2785, 54.0204, 72.0006, 130.218", \
            "19.0264, 22.7222, 25.8951, 28.7923, 34.0302, 38.7223, 45.1145, 54.863, 65.9013, 83.7663, 140.661", \
            "22.8651, 27.1263, 30.7949, 34.1468, 40.2402, 45.7085, 53.0674, 63.9097, 75.6473, 93.9247, 150.438", \
            "27.3265, 32.1373, 36.2931, 40.0833, 47.0122, 53.2812, 61.7239, 73.9838, 86.8674, 106.204, 163.497", \
            "33.6167, 39.0862, 43.8382, 48.1618, 56.0958, 63.3361, 73.1526, 87.4025, 102.153, 123.573, 183.491", \
            "40.9275, 47.1038, 52.5146, 57.4375, 66.4766, 74.756, 86.0377, 102.475, 119.405, 143.489, 207.553"\
          );
        }
        cell_fall (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "5.69194, 7.49742, 9.24989, 10.9858, 14.4709, 17.9828, 23.261, 31.9976, 42.3588, 59.4747, 114.885", \
            "6.43155, 8.36148, 10.1318, 11.8588, 15.3121, 18.7938, 24.0421, 32.7688, 43.157, 60.3508, 115.966", \
            "7.39477, 9.55023, 11.4678, 13.2876, 16.827, 20.3227, 25.5434, 34.2125, 44.5658, 61.7605, 117.381", \
            "8.47336, 11.0728, 13.3878, 15.5216, 19.4653, 23.1657, 28.5085, 37.2141, 47.569, 64.7879, 120.255", \
            "9.35057, 12.8148, 15.8402, 18.5574, 23.3944, 27.7363, 33.741, 43.0901, 53.8382, 71.3051, 126.241", \
            "9.44604, 13.5845, 17.1428, 20.2859, 25.8106, 30.7183, 37.4053, 47.5534, 58.8961, 76.8671, 131.942", \
            "9.08556, 13.9082, 18.0555, 21.6761, 27.9862, 33.5675, 41.1104, 52.3462, 64.596, 83.4957, 139.606", \
            "8.01703, 13.5647, 18.4235, 22.6646, 30.0424, 36.555, 45.3032, 58.1479, 71.8489, 92.4132, 151.055", \
            "6.41967, 12.5648, 18.0578, 22.9072, 31.3931, 38.8852, 48.9189, 63.5395, 78.926, 101.567, 163.896"\
          );
        }
        rise_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "8.70871, 12.6476, 16.6895, 20.7535, 28.8957, 37.0255, 49.1894, 69.4359, 93.7518, 134.319, 264.011", \
            "9.41086, 13.1655, 17.0362, 20.9891, 29.0364, 37.1559, 49.3562, 69.6711, 94.0152, 134.533, 264.215", \
            "11.6206, 15.022, 18.5525, 22.2358, 29.915, 37.8112, 49.8019, 69.8904, 94.0506, 134.429, 264.762", \
            "15.9402, 19.5538, 23.0383, 26.5226, 33.6183, 40.9046, 52.0964, 71.1882, 94.5787, 134.366, 265.296", \
            "22.6121, 27.3185, 31.6051, 35.5325, 42.7026, 49.5134, 59.7162, 77.261, 99.233, 137.431, 265.609", \
            "27.5305, 32.972, 37.9113, 42.3665, 50.1939, 57.239, 67.379, 84.4598, 105.754, 142.783, 267.132", \
            "33.3096, 39.5034, 45.072, 50.0761, 58.859, 66.5885, 77.2897, 94.5873, 115.586, 151.575, 271.337", \
            "41.5435, 48.6084, 54.9003, 60.5757, 70.7777, 79.8229, 91.968, 110.416, 131.607, 166.72, 281.104", \
            "51.3966, 59.2713, 66.3718, 72.8527, 84.746, 95.3834, 109.38, 129.537, 151.399, 186.199, 296.302"\
          );
        }
        fall_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.21468, 10.9331, 14.67, 18.4178, 25.9438, 33.4719, 44.7442, 63.5176, 86.0764, 123.715, 244.068", \
            "7.74511, 11.3975, 15.0117, 18.6745, 26.1183, 33.626, 44.9084, 63.7119, 86.2776, 123.876, 244.237", \
            "9.37647, 12.7934, 16.181, 19.666, 26.8541, 34.1901, 45.2952, 63.9054, 86.3313, 123.835, 244.56", \
            "12.6293, 16.1035, 19.4401, 22.7932, 29.6245, 36.5839, 47.1761, 65.1178, 87.0001, 124.009, 244.734", \
            "18.7456, 22.5592, 26.137, 29.6016, 36.3761, 43.0919, 53.2019, 70.2854, 91.2173, 126.992, 245.649", \
            "23.7093, 27.8113, 31.6312, 35.2635, 42.2384, 49.0388, 59.1268, 75.9386, 96.3844, 131.295, 247.443", \
            "29.5995, 34.141, 38.2948, 42.1442, 49.4745, 56.5553, 66.8777, 83.7032, 103.854, 138.007, 251.184", \
            "38.02, 43.2274, 47.9122, 52.1277, 60.1181, 67.7775, 78.6918, 95.9114, 116.017, 149.555, 259.273", \
            "48.269, 54.1358, 59.4771, 64.2217, 73.1307, 81.5467, 93.2639, 111.179, 131.544, 164.855, 271.836"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x13) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 8.28, 11.52, 15.84, 23.04");
          values ( \
            "5.83705, 6.7276, 7.82648, 9.70495, 11.5466, 15.202, 18.846, 24.2977, 33.3469, 45.9566, 62.1357, 83.7617, 120.162", \
            "7.09145, 8.02876, 9.13937, 11.0007, 12.8175, 16.4404, 20.0772, 25.5492, 34.6719, 47.4033, 63.7214, 85.498, 122.116", \
            "9.14533, 10.2781, 11.5555, 13.5889, 15.486, 19.143, 22.7551, 28.1792, 37.2605, 49.9866, 66.3136, 88.0965, 124.711", \
            "12.0945, 13.6053, 15.303, 17.9313, 20.2566, 24.4098, 28.2272, 33.7102, 42.6906, 55.2651, 71.5057, 93.2731, 129.793", \
            "14.3876, 16.1713, 18.2035, 21.3795, 24.178, 29.0416, 33.311, 39.1588, 48.3381, 60.9115, 77.0564, 98.6708, 134.841", \
            "16.4119, 18.4031, 20.6832, 24.2855, 27.4859, 33.0324, 37.8147, 44.1745, 53.7861, 66.573, 82.7425, 104.233, 140.045", \
            "19.5996, 21.8881, 24.4866, 28.6206, 32.3454, 38.8675, 44.4728, 51.7851, 62.4276, 75.9741, 92.529, 114.075, 149.556", \
            "23.226, 25.8579, 28.783, 33.4001, 37.5941, 45.0445, 51.5111, 59.9492, 72.0527, 86.9492, 104.474, 126.604, 162.284", \
            "28.08, 31.214, 34.6034, 39.8369, 44.5882, 53.1446, 60.693, 70.6466, 84.9176, 102.118, 121.633, 145.342, 182.261", \
            "33.3421, 37.0633, 41.0248, 47.0258, 52.4367, 62.2392, 70.9895, 82.643, 99.4192, 119.455, 141.66, 167.783, 207.017"\
          );
        }
        cell_fall (delay_template_10x13) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 8.28, 11.52, 15.84, 23.04");
          values ( \
            "5.56637, 6.39172, 7.40963, 9.17084, 10.9142, 14.388, 17.8544, 23.0456, 31.6804, 43.7374, 59.2119, 79.8741, 114.601", \
            "6.65832, 7.5448, 8.57906, 10.3239, 12.0439, 15.4872, 18.9433, 24.1447, 32.8353, 44.9926, 60.5805, 81.3573, 116.227", \
            "8.09862, 9.22019, 10.4693, 12.4552, 14.3053, 17.8445, 21.3067, 26.4764, 35.1221, 47.2611, 62.8574, 83.6628, 118.58", \
            "9.7788, 11.2869, 12.9763, 15.6289, 17.9878, 22.1661, 25.9482, 31.2938, 39.9162, 51.9008, 67.3829, 88.1696, 123.035", \
            "10.8323, 12.6123, 14.6192, 17.8215, 20.6788, 25.6365, 29.9476, 35.7683, 44.7225, 56.7926, 72.2056, 92.8299, 127.33", \
            "11.5919, 13.5973, 15.8481, 19.4743, 22.7414, 28.4073, 33.2696, 39.682, 49.2125, 61.6385, 77.1544, 97.6706, 131.802", \
            "12.4695, 14.8183, 17.4143, 21.6018, 25.4185, 32.0899, 37.8061, 45.2579, 56.0353, 69.5005, 85.6086, 106.281, 140.128", \
            "13.0424, 15.763, 18.73, 23.4727, 27.8192, 35.4862, 42.0918, 50.7214, 63.1358, 78.2633, 95.6553, 117.144, 151.359", \
            "13.3039, 16.4794, 19.9297, 25.3639, 30.3475, 39.2227, 46.9344, 57.0823, 71.7658, 89.5204, 109.355, 132.867, 168.739", \
            "13.2654, 16.8706, 20.8176, 26.9829, 32.6203, 42.7245, 51.5876, 63.3501, 80.5035, 101.288, 124.236, 150.703, 189.53"\
          );
        }
        rise_transition (delay_template_10x13) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 8.28, 11.52, 15.84, 23.04");
          values ( \
            "7.31173, 9.08259, 11.3659, 15.3951, 19.4237, 27.5118, 35.6171, 47.774, 68.0203, 96.3545, 132.784, 181.352, 262.198", \
            "8.05254, 9.66818, 11.8113, 15.695, 19.6296, 27.5991, 35.6545, 47.8153, 68.1418, 96.5899, 133.141, 181.902, 263.271", \
            "10.3392, 11.816, 13.7368, 17.2356, 20.8502, 28.3764, 36.1673, 48.1061, 68.2471, 96.5526, 132.977, 181.638, 263.099", \
            "14.6277, 16.3784, 18.3897, 21.7185, 25.0464, 31.99, 39.2494, 50.4869, 69.7118, 97.1889, 133.083, 181.56, 263.331", \
            "17.9431, 20.0679, 22.4234, 26.0933, 29.5469, 36.4024, 43.362, 54.0318, 72.3492, 98.8749, 134.052, 182.132, 263.798", \
            "20.7831, 23.2395, 25.9601, 30.1064, 33.8537, 40.9293, 47.831, 58.1959, 75.8669, 101.575, 135.978, 183.39, 264.356", \
            "25.2682, 28.1651, 31.4081, 36.3399, 40.683, 48.481, 55.6779, 66.0435, 83.2123, 107.938, 141.109, 187.117, 266.169", \
            "30.6517, 33.9292, 37.6206, 43.2879, 48.2881, 57.1364, 65.0602, 76.0351, 93.4039, 117.609, 149.658, 194.053, 270.592", \
            "38.6635, 42.3312, 46.4451, 52.8326, 58.5701, 68.854, 78.0401, 90.4299, 108.988, 133.388, 164.62, 207.362, 280.9", \
            "48.6349, 52.6871, 57.1944, 64.2635, 70.734, 82.5323, 93.1354, 107.247, 127.557, 152.866, 184.005, 225.754, 296.884"\
          );
        }
        fall_transition (delay_template_10x13) {
          index_1 ("5, 10, 20, 40, 60, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.5175, 0.72, 1.08, 1.44, 2.16, 2.88, 3.96, 5.76, 8.28, 11.52, 15.84, 23.04");
          values ( \
            "7.29091, 8.90529, 10.987, 14.6994, 18.4398, 25.9687, 33.5082, 44.8012, 63.5977, 89.9128, 123.742, 168.821, 243.931", \
            "8.22948, 9.65783, 11.5683, 15.1085, 18.735, 26.1051, 33.5605, 44.8221, 63.667, 90.0688, 123.985, 169.194, 244.671", \
            "10.6874, 12.0613, 13.8282, 17.0584, 20.3712, 27.2218, 34.3135, 45.2285, 63.7674, 89.9781, 123.795, 168.995, 244.731", \
            "14.5683, 16.3263, 18.3348, 21.6083, 24.7775, 31.196, 37.8111, 48.0276, 65.5759, 90.8141, 123.937, 168.8, 244.593", \
            "17.5869, 19.668, 22.0052, 25.6883, 29.1084, 35.7131, 42.2602, 52.1479, 68.9745, 93.2817, 125.522, 169.627, 244.614", \
            "20.3628, 22.6881, 25.2996, 29.3993, 33.1465, 40.1504, 46.8417, 56.6734, 73.11, 96.7529, 128.207, 171.428, 245.198", \
            "25.0485, 27.7058, 30.6629, 35.3138, 39.5605, 47.3236, 54.4517, 64.5282, 80.8324, 103.87, 134.332, 176.178, 247.785", \
            "30.8591, 33.8606, 37.1157, 42.2107, 46.9066, 55.4955, 63.2549, 73.9398, 90.662, 113.606, 143.422, 184.091, 253.573", \
            "39.4605, 42.924, 46.5329, 52.0868, 57.2576, 66.8386, 75.53, 87.343, 105.205, 128.72, 158.39, 198.245, 265.811", \
            "49.9533, 53.96, 58.0115, 64.1355, 69.8496, 80.5371, 90.2954, 103.466, 122.858, 147.464, 177.6, 217.328, 283.842"\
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
      capacitance : 0.529792;
      rise_capacitance : 0.529792;
      fall_capacitance : 0.524853;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.563039;
      rise_capacitance : 0.563039;
      fall_capacitance : 0.562892;
    }
    pin (B2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.597561;
      rise_capacitance : 0.597526;
      fall_capacitance : 0.597561;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.564703;
      rise_capacitance : 0.564703;
      fall_capacitance : 0.559593;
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
        cell_rise (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "9.75142, 12.0539, 16.6271, 21.2127, 25.8017, 33.809, 44.0452, 57.6165, 80.1695, 153.101", \
            "10.7189, 13.0387, 17.5976, 22.1765, 26.7649, 34.7777, 45.0247, 58.6099, 81.1822, 154.218", \
            "12.3912, 14.7974, 19.416, 24.0114, 28.6022, 36.6081, 46.8431, 60.422, 83.0129, 156.158", \
            "15.076, 17.8768, 22.9464, 27.7135, 32.355, 40.3421, 50.5056, 64.0069, 86.5443, 159.561", \
            "19.3733, 22.7938, 28.7623, 34.1129, 39.1312, 47.4992, 57.898, 71.5246, 94.0719, 166.272", \
            "22.9765, 26.7797, 33.4396, 39.3858, 44.8867, 53.8876, 64.8334, 78.9027, 101.774, 173.574", \
            "26.1609, 30.2513, 37.5028, 43.9918, 49.9663, 59.6459, 71.2363, 85.8786, 109.26, 181.173", \
            "31.1017, 35.6132, 43.7836, 51.1163, 57.85, 68.6692, 81.4001, 97.1191, 121.584, 194.503", \
            "36.7046, 41.7209, 50.9576, 59.2545, 66.8543, 78.9827, 93.057, 110.11, 136.056, 211.025"\
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "7.47509, 9.25539, 12.7672, 16.2658, 19.76, 25.8646, 33.6806, 44.0352, 61.1928, 116.551", \
            "8.15796, 9.99969, 13.5213, 17.0003, 20.4731, 26.5483, 34.342, 44.6863, 61.8555, 117.36", \
            "9.44988, 11.4449, 15.0773, 18.5857, 22.0613, 28.1273, 35.9156, 46.2755, 63.4996, 119.104", \
            "11.3554, 13.7298, 17.8325, 21.579, 25.164, 31.2906, 39.086, 49.4485, 66.7049, 122.2", \
            "13.8835, 16.8761, 21.8553, 26.2589, 30.3177, 36.9846, 45.1731, 55.8007, 73.1966, 128.07", \
            "15.4913, 18.957, 24.6867, 29.7251, 34.3152, 41.7124, 50.5617, 61.7462, 79.5935, 134.403", \
            "16.5541, 20.4119, 26.8292, 32.4419, 37.5329, 45.6688, 55.2481, 67.1141, 85.6298, 141.021", \
            "17.7496, 22.1562, 29.6334, 36.1196, 41.9865, 51.3111, 62.1336, 75.2502, 95.161, 152.505", \
            "18.7877, 23.7235, 32.3126, 39.7364, 46.4415, 57.065, 69.293, 83.911, 105.664, 166.204"\
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "14.0813, 19.1751, 29.3747, 39.5923, 49.8051, 67.6583, 90.5999, 121.19, 172.187, 335.624", \
            "14.2886, 19.355, 29.4639, 39.6197, 49.8094, 67.6826, 90.6933, 121.366, 172.394, 335.45", \
            "15.4678, 20.3136, 30.109, 40.062, 50.1075, 67.8034, 90.6674, 121.236, 172.257, 336.064", \
            "18.9467, 23.5935, 32.7716, 42.2668, 51.9657, 69.1942, 91.6082, 121.763, 172.451, 336.941", \
            "25.556, 30.5498, 39.6152, 48.725, 58.0059, 74.5304, 96.1198, 125.322, 174.761, 337.302", \
            "31.3988, 36.8549, 46.3567, 55.5328, 64.7338, 80.9775, 102.088, 130.578, 178.85, 338.47", \
            "36.8045, 42.6102, 52.6379, 62.094, 71.4193, 87.6798, 108.602, 136.65, 184.016, 340.755", \
            "45.7107, 51.9187, 62.8616, 73.006, 82.7669, 99.4043, 120.378, 148.081, 194.417, 347.07", \
            "56.7443, 63.366, 75.4205, 86.4612, 96.8478, 114.132, 135.432, 163.104, 208.842, 358.183"\
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.14, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "11.4885, 15.2213, 22.6957, 30.2601, 37.8439, 51.0968, 68.1052, 90.7647, 128.518, 249.497", \
            "11.8835, 15.5359, 22.8638, 30.3365, 37.8721, 51.0978, 68.112, 90.7841, 128.513, 249.299", \
            "13.337, 16.789, 23.8038, 31.0429, 38.4058, 51.4152, 68.2414, 90.7649, 128.434, 249.89", \
            "16.8954, 20.2853, 26.929, 33.7868, 40.8173, 53.3325, 69.6378, 91.6323, 128.778, 250.341", \
            "23.8547, 27.5341, 34.1338, 40.7333, 47.4367, 59.3265, 74.8276, 95.8468, 131.685, 250.891", \
            "30.2801, 34.2591, 41.0746, 47.7329, 54.3953, 66.0819, 81.2029, 101.64, 136.499, 252.97", \
            "36.2257, 40.4583, 47.623, 54.4978, 61.2684, 72.9979, 88.0088, 108.133, 142.294, 256.294", \
            "45.9274, 50.5191, 58.4675, 65.8924, 73.0122, 85.0829, 100.202, 120.114, 153.499, 264.154", \
            "57.89, 62.8781, 71.9072, 80.1003, 87.7371, 100.357, 115.773, 135.679, 168.582, 276.539"\
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 62.5, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "9.30587, 11.6975, 16.3576, 20.3795, 25.544, 33.5645, 43.8315, 57.4563, 80.1134, 107.373, 153.216", \
            "10.0137, 12.4344, 17.1763, 21.2347, 26.4208, 34.459, 44.7395, 58.3719, 81.0313, 108.308, 154.253", \
            "11.4916, 14.0538, 18.901, 22.9615, 28.1303, 36.153, 46.4321, 60.0654, 82.7108, 109.951, 155.791", \
            "13.9605, 16.9116, 22.156, 26.3547, 31.5961, 39.6499, 49.9314, 63.5542, 86.1455, 113.238, 158.632", \
            "16.1518, 19.4885, 25.2867, 29.802, 35.3066, 43.5922, 54.0186, 67.7142, 90.2802, 117.206, 162.113", \
            "17.6225, 21.2167, 27.4216, 32.207, 37.9665, 46.5138, 57.14, 70.9761, 93.6158, 120.494, 165.147", \
            "20.5393, 24.6255, 31.6354, 37.0145, 43.3884, 52.6413, 63.8803, 78.225, 101.287, 128.306, 172.759", \
            "23.0409, 27.5402, 35.2375, 41.153, 48.1189, 58.1066, 70.0411, 85.0229, 108.716, 136.106, 180.723", \
            "26.7402, 31.8807, 40.6553, 47.4055, 55.3131, 66.5124, 79.6507, 95.8044, 120.776, 149.073, 194.446", \
            "30.6507, 36.556, 46.6027, 54.3055, 63.2777, 75.8526, 90.3876, 107.958, 134.587, 164.202, 210.93"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 62.5, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "7.61355, 9.41939, 12.9486, 15.9537, 19.8183, 25.8714, 33.6808, 44.0767, 61.3441, 82.0478, 116.745", \
            "8.59065, 10.4021, 14.0161, 17.0822, 20.9917, 27.0744, 34.8869, 45.2661, 62.5139, 83.2519, 118.143", \
            "10.6689, 12.7039, 16.4061, 19.4429, 23.314, 29.3743, 37.1868, 47.5659, 64.8139, 85.5744, 120.515", \
            "13.6741, 16.2954, 20.6459, 23.9665, 28.0298, 34.2, 42.0141, 52.3235, 69.4179, 89.9671, 124.428", \
            "15.9782, 19.0763, 24.2588, 28.1623, 32.7595, 39.4169, 47.5185, 57.9427, 74.9685, 95.2726, 129.13", \
            "17.4081, 20.813, 26.5452, 30.8864, 35.9328, 43.0721, 51.5436, 62.2232, 79.3879, 99.6488, 133.215", \
            "20.0315, 24.0415, 30.7775, 35.9449, 41.9192, 50.2077, 59.7452, 71.3553, 89.3364, 109.944, 143.408", \
            "22.1158, 26.6024, 34.1511, 39.9623, 46.7082, 56.0763, 66.766, 79.5324, 98.7342, 120.097, 154.005", \
            "25.0872, 30.1391, 38.8696, 45.5945, 53.4536, 64.467, 77.0481, 91.8742, 113.489, 136.596, 171.967", \
            "28.2762, 33.8111, 43.7629, 51.4699, 60.5153, 73.2708, 87.8918, 105.037, 129.58, 155.058, 192.799"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 62.5, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "12.7404, 17.6329, 27.8225, 36.7969, 48.3106, 66.1802, 89.1498, 119.801, 170.894, 232.145, 334.079", \
            "12.9491, 17.7833, 27.8723, 36.7918, 48.2637, 66.111, 89.0897, 119.764, 170.857, 232.055, 333.97", \
            "14.3603, 18.9844, 28.6829, 37.3905, 48.6687, 66.2937, 89.0638, 119.548, 170.469, 231.636, 333.871", \
            "17.8089, 22.2744, 31.4364, 39.7639, 50.6461, 67.787, 90.1013, 120.206, 170.942, 232.403, 335.865", \
            "21.4696, 26.1338, 35.2354, 43.3383, 53.8785, 70.4927, 92.2072, 121.684, 171.799, 233.053, 336.891", \
            "24.1678, 29.0385, 38.2501, 46.2931, 56.6709, 72.973, 94.2828, 123.287, 172.83, 233.687, 337.241", \
            "29.9448, 35.2391, 44.9084, 53.052, 63.3277, 79.2445, 99.9363, 128.122, 176.489, 236.218, 338.24", \
            "35.2744, 40.9056, 51.1794, 59.6185, 70.0431, 85.9117, 106.327, 134.02, 181.484, 240.1, 340.227", \
            "44.0005, 50.0578, 61.5055, 70.6596, 81.6365, 97.8537, 118.258, 145.576, 192.005, 249.046, 346.148", \
            "54.8649, 61.3062, 74.1778, 84.3022, 96.1298, 113.089, 133.874, 161.194, 206.988, 262.73, 357.012"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 62.5, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "11.5376, 15.1985, 22.7238, 29.3601, 37.8939, 51.143, 68.1511, 90.8174, 128.586, 173.899, 249.477", \
            "12.1418, 15.6028, 22.879, 29.3993, 37.8464, 51.0381, 68.0391, 90.7296, 128.531, 173.883, 249.699", \
            "14.4625, 17.6214, 24.3432, 30.5336, 38.6542, 51.4685, 68.1431, 90.5756, 128.209, 173.612, 249.889", \
            "19.0046, 22.2777, 28.7469, 34.5489, 42.1433, 54.2238, 70.1423, 91.8383, 128.724, 173.721, 249.909", \
            "23.3277, 27.0275, 33.8484, 39.6165, 46.996, 58.6223, 73.9248, 94.8603, 130.705, 174.768, 249.819", \
            "26.4318, 30.4221, 37.5554, 43.4335, 50.8246, 62.3191, 77.3426, 97.8594, 133.034, 176.389, 250.386", \
            "33.0824, 37.5828, 45.3583, 51.6181, 59.2793, 70.8689, 85.7087, 105.751, 139.943, 182.026, 253.783", \
            "39.2816, 44.1636, 52.5702, 59.2568, 67.3073, 79.2448, 94.244, 114.218, 147.942, 189.174, 259.138", \
            "49.4819, 54.8286, 64.4129, 71.9011, 80.7215, 93.458, 109.028, 129.278, 162.779, 203.133, 270.878", \
            "62.0752, 67.8555, 78.9664, 87.525, 97.3641, 111.17, 127.569, 148.372, 182.017, 221.842, 287.849"\
          );
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "8.7844, 11.2487, 15.9389, 19.9813, 25.1556, 33.1561, 43.3721, 56.9273, 79.4968, 106.717, 152.68", \
            "9.81552, 12.231, 16.9144, 20.9951, 26.2266, 34.3051, 44.6083, 58.2734, 81.0207, 108.452, 154.784", \
            "11.9508, 14.5175, 19.2261, 23.2632, 28.4564, 36.5208, 46.8409, 60.5412, 83.3574, 110.919, 157.557", \
            "15.427, 18.6121, 23.9858, 28.2259, 33.4797, 41.4821, 51.6538, 65.1812, 87.8659, 115.439, 162.149", \
            "18.1533, 21.8619, 28.0452, 32.7528, 38.3689, 46.6098, 56.8169, 70.2462, 92.7378, 120.116, 166.454", \
            "20.4688, 24.568, 31.469, 36.6979, 42.8019, 51.4773, 61.9082, 75.3933, 97.7983, 124.989, 170.885", \
            "24.4368, 29.1204, 37.1533, 43.312, 50.4091, 60.1606, 71.3747, 85.3545, 108.011, 135.117, 180.42", \
            "27.8975, 33.0524, 41.931, 48.8176, 56.78, 67.6291, 79.8327, 94.6311, 117.98, 145.377, 190.552", \
            "33.9245, 39.8864, 50.0603, 58.0385, 67.3861, 80.2041, 94.4543, 111.219, 136.574, 165.201, 211.05", \
            "39.1448, 45.8369, 57.1274, 65.9964, 76.4704, 90.9541, 107.066, 125.776, 153.319, 183.505, 230.646"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "6.45288, 8.36063, 12.0412, 15.1577, 19.0997, 25.1759, 32.9568, 43.306, 60.5265, 81.2468, 116.166", \
            "7.59174, 9.49691, 13.0999, 16.2093, 20.1789, 26.3141, 34.1593, 44.5723, 61.8732, 82.6813, 117.751", \
            "9.39128, 11.6057, 15.3728, 18.4933, 22.456, 28.5867, 36.4316, 46.841, 64.1386, 84.9708, 120.081", \
            "11.6208, 14.6294, 19.4012, 22.9484, 27.1525, 33.3605, 41.135, 51.4271, 68.6441, 89.4829, 124.51", \
            "13.1069, 16.69, 22.3618, 26.5176, 31.2673, 37.9359, 45.9382, 56.2943, 73.4684, 94.2015, 128.933", \
            "14.2643, 18.2723, 24.6533, 29.3875, 34.7488, 42.0539, 50.4881, 61.0904, 78.3661, 99.0533, 133.551", \
            "16.0142, 20.6763, 28.1411, 33.8091, 40.26, 48.8823, 58.4185, 69.8678, 87.8227, 108.823, 143.36", \
            "17.2778, 22.4713, 30.773, 37.142, 44.458, 54.2511, 64.9489, 77.4904, 96.5866, 118.364, 153.51", \
            "19.0179, 25.0876, 34.7256, 42.145, 50.779, 62.4887, 75.33, 90.184, 112.08, 136.055, 173.294", \
            "20.2945, 27.0801, 37.8472, 46.1096, 55.78, 69.0408, 83.7293, 100.719, 125.384, 151.704, 191.426"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "12.5235, 17.5845, 27.8068, 36.7406, 48.2025, 66.0117, 88.9304, 119.542, 170.632, 231.982, 334.257", \
            "12.9151, 17.8458, 27.9317, 36.8218, 48.2838, 66.1439, 89.1448, 119.858, 171.108, 232.705, 335.674", \
            "14.8921, 19.4219, 28.9399, 37.5298, 48.7336, 66.3405, 89.1585, 119.762, 171.025, 232.874, 336.726", \
            "19.5901, 23.852, 32.6462, 40.6966, 51.2965, 68.1378, 90.221, 120.163, 170.874, 232.625, 337.004", \
            "23.2668, 27.9663, 37.029, 44.9135, 55.1134, 71.2814, 92.6016, 121.728, 171.455, 232.406, 335.883", \
            "26.3127, 31.6078, 41.3025, 49.2589, 59.2932, 75.0495, 95.8236, 124.276, 173.01, 232.928, 334.892", \
            "31.7179, 37.9649, 48.9578, 57.4194, 67.6746, 83.3459, 103.696, 131.356, 178.56, 236.556, 335.305", \
            "36.7785, 43.5972, 55.6302, 64.779, 75.6475, 91.8236, 112.326, 139.741, 186.03, 242.588, 338.642", \
            "46.409, 53.8667, 67.4516, 77.974, 90.3186, 108.028, 129.508, 157.235, 202.847, 257.736, 350.155", \
            "55.6619, 63.6283, 78.5149, 90.2276, 103.899, 123.089, 145.676, 174.06, 219.745, 273.938, 364.319"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.07, 2.88, 4.14, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "9.67004, 13.4459, 20.9998, 27.6149, 36.1265, 49.3557, 66.3542, 89.0299, 126.878, 172.39, 248.436", \
            "10.2918, 13.8625, 21.1629, 27.6768, 36.1412, 49.3715, 66.4099, 89.156, 127.141, 172.87, 249.506", \
            "12.7466, 15.9832, 22.6235, 28.7564, 36.8824, 49.7622, 66.516, 89.036, 126.869, 172.685, 249.953", \
            "17.2428, 20.6448, 26.9961, 32.6775, 40.2188, 52.3148, 68.2747, 90.0166, 127.084, 172.58, 250.078", \
            "21.0012, 24.8313, 31.6354, 37.3072, 44.6123, 56.2033, 71.4989, 92.4519, 128.496, 173.127, 249.63", \
            "24.4169, 28.6088, 35.966, 41.837, 49.1684, 60.5613, 75.4446, 95.7973, 130.914, 174.579, 249.658", \
            "30.7153, 35.4124, 43.6657, 50.105, 57.8813, 69.4898, 84.1724, 103.917, 137.775, 179.835, 252.147", \
            "36.5723, 41.6271, 50.5552, 57.5561, 65.9327, 78.1281, 93.0979, 112.781, 146.045, 187.04, 257.191", \
            "47.4475, 53.1101, 63.1734, 71.1501, 80.6786, 94.2486, 110.286, 130.569, 163.712, 203.663, 271.075", \
            "57.6326, 63.9066, 75.0501, 83.8758, 94.3902, 109.207, 126.357, 147.489, 181.082, 220.739, 286.691"\
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "9.40033, 11.7522, 16.436, 21.0065, 25.5454, 32.3499, 43.6918, 57.2807, 79.9079, 152.854", \
            "10.5286, 12.8573, 17.4842, 22.0937, 26.6849, 33.5437, 44.9217, 58.5286, 81.1927, 154.323", \
            "12.9358, 15.3936, 19.9434, 24.5032, 29.0692, 35.8933, 47.2072, 60.7504, 83.3549, 156.441", \
            "16.7873, 19.7955, 24.8505, 29.5601, 34.1353, 40.8793, 52.034, 65.4584, 87.9787, 160.573", \
            "22.4261, 26.2255, 32.7464, 38.4623, 43.6947, 51.0346, 62.6582, 76.249, 98.6138, 169.232", \
            "26.5563, 30.7833, 38.2674, 44.8639, 50.8102, 58.9558, 71.4286, 85.5235, 108.059, 177.588", \
            "31.3108, 35.9783, 44.3136, 51.7709, 58.5071, 67.6655, 81.4, 96.4661, 119.795, 189.36", \
            "37.8515, 43.0949, 52.3668, 60.7614, 68.4357, 78.9292, 94.5698, 111.378, 136.609, 208.2", \
            "45.2819, 51.1594, 61.4818, 70.8375, 79.4675, 91.3507, 109.078, 127.951, 155.732, 231.181"\
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "6.47465, 8.3668, 12.0363, 15.5606, 19.041, 24.2588, 32.9638, 43.369, 60.6069, 115.942", \
            "7.14099, 9.03589, 12.7219, 16.2742, 19.7652, 24.9729, 33.64, 44.0213, 61.2869, 116.936", \
            "8.21968, 10.324, 14.1817, 17.7989, 21.3163, 26.5258, 35.1542, 45.4832, 62.7009, 118.36", \
            "9.67167, 12.2395, 16.654, 20.5703, 24.2548, 29.5912, 38.2952, 48.6449, 65.843, 121.022", \
            "11.383, 14.6535, 20.0712, 24.7555, 29.0206, 34.9711, 44.2919, 55.0298, 72.4437, 126.77", \
            "12.1386, 15.9121, 22.1233, 27.4646, 32.2543, 38.8135, 48.8477, 60.1289, 78.0091, 132.396", \
            "12.4996, 16.8019, 23.9355, 30.0648, 35.4911, 42.8152, 53.8171, 65.9264, 84.6798, 140.056", \
            "12.3883, 17.3326, 25.6745, 32.8621, 39.1766, 47.6044, 60.066, 73.5205, 93.8842, 151.846", \
            "11.8989, 17.4707, 27.0236, 35.2711, 42.5243, 52.1736, 66.3086, 81.3725, 103.8, 165.608"\
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "14.0135, 18.9987, 29.3044, 39.5623, 49.7657, 65.0168, 90.4172, 120.955, 171.988, 335.528", \
            "14.4295, 19.2312, 29.3747, 39.5812, 49.7874, 65.095, 90.6308, 121.31, 172.444, 335.668", \
            "16.315, 20.7626, 30.3241, 40.1719, 50.1547, 65.2673, 90.66, 121.284, 172.401, 335.774", \
            "20.7336, 25.1894, 34.1308, 43.347, 52.7924, 67.2497, 91.8443, 121.856, 172.536, 336.966", \
            "27.6793, 32.9652, 42.5516, 51.649, 60.6196, 74.1517, 97.2244, 125.761, 174.851, 337.865", \
            "32.7758, 38.6424, 49.134, 58.7428, 67.8818, 81.3118, 103.824, 131.525, 179.277, 338.854", \
            "38.7851, 45.2726, 56.7487, 67.1467, 76.8371, 90.7104, 113.279, 140.49, 186.961, 341.961", \
            "47.4098, 54.6999, 67.401, 78.8918, 89.5491, 104.516, 127.998, 155.329, 200.875, 350.638", \
            "57.8495, 65.9756, 80.0766, 92.7423, 104.459, 120.736, 145.669, 173.816, 219.415, 365.76"\
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 115, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 3.96, 5.76, 7.92, 11.52, 23.04");
          values ( \
            "9.75002, 13.4055, 20.9983, 28.5725, 36.1222, 47.4231, 66.2382, 88.831, 126.566, 247.858", \
            "10.4269, 13.8941, 21.2129, 28.6903, 36.2136, 47.5217, 66.3818, 89.0213, 126.762, 247.763", \
            "12.0854, 15.3661, 22.193, 29.3721, 36.7111, 47.8356, 66.5004, 88.9984, 126.614, 247.687", \
            "15.4796, 18.8115, 25.3123, 32.083, 39.0515, 49.7038, 67.7664, 89.7699, 126.951, 248.21", \
            "22.1306, 25.7022, 32.4411, 39.1071, 45.7699, 55.8559, 72.9926, 94.0387, 130.002, 249.187", \
            "27.5784, 31.3534, 38.3909, 45.2396, 51.9276, 61.895, 78.6679, 99.18, 134.215, 250.731", \
            "34.0053, 38.1302, 45.557, 52.7047, 59.5689, 69.6422, 86.3349, 106.502, 140.692, 254.117", \
            "43.0195, 47.7662, 55.8962, 63.5338, 70.7752, 81.2501, 98.2468, 118.352, 151.886, 261.916", \
            "53.6943, 59.1893, 68.3825, 76.7086, 84.496, 95.5943, 113.215, 133.606, 166.99, 274.653"\
          );
        }
      }
    }
  }
}
