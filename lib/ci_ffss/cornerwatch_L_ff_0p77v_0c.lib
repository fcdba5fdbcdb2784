/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_L_ff_0p77v_0c) {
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
    index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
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
      capacitance : 0.59231;
      rise_capacitance : 0.59231;
      fall_capacitance : 0.592276;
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
            "11.0906, 13.1503, 16.7304, 23.5787, 37.2027, 63.9749, 117.79", \
            "12.1783, 14.2206, 17.7808, 24.6317, 38.2275, 65.0537, 119.077", \
            "14.1058, 16.1563, 19.7117, 26.5813, 40.1794, 67.0687, 121.181", \
            "16.8177, 18.8748, 22.4758, 29.3575, 42.9505, 69.837, 123.862", \
            "20.1124, 22.1997, 25.9472, 32.897, 46.4572, 73.2935, 127.21", \
            "23.7924, 26.0168, 29.9767, 37.0127, 50.5415, 77.4316, 131.422", \
            "26.0554, 28.3782, 32.4609, 39.5658, 53.1409, 80.1522, 134.251", \
            "27.7233, 30.1051, 34.2714, 41.4511, 55.1145, 82.2547, 136.438"\
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "11.3909, 13.4406, 16.8064, 23.0351, 35.3161, 59.3881, 107.856", \
            "12.6736, 14.6338, 17.9667, 24.2165, 36.4819, 60.6153, 109.372", \
            "15.0005, 16.9849, 20.3462, 26.6282, 38.8764, 63.0409, 111.908", \
            "18.6487, 20.732, 24.1961, 30.4972, 42.7259, 66.8947, 115.695", \
            "24.0128, 26.1716, 29.8201, 36.2354, 48.4913, 72.6534, 121.24", \
            "32.1574, 34.4432, 38.3636, 44.9369, 57.1873, 81.4006, 129.879", \
            "38.7391, 41.1301, 45.2622, 51.9853, 64.2941, 88.6708, 137.324", \
            "44.4226, 46.9114, 51.2131, 58.089, 70.5351, 95.151, 144.101"\
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.91601, 10.5791, 17.9257, 33.1131, 63.9989, 126.074, 250.54", \
            "7.02376, 10.6485, 17.9542, 33.1259, 64.0117, 126.087, 250.579", \
            "7.2563, 10.856, 18.1141, 33.2401, 64.0364, 126.041, 250.555", \
            "7.78704, 11.3825, 18.5224, 33.4975, 64.1315, 126.054, 250.621", \
            "8.8474, 12.4287, 19.3854, 34.0489, 64.3711, 126.153, 250.808", \
            "10.837, 14.3512, 21.1045, 35.2883, 65.0745, 126.491, 250.999", \
            "12.6852, 16.1046, 22.7194, 36.5907, 65.9923, 127.02, 251.18", \
            "14.4041, 17.7147, 24.2116, 37.8686, 66.9955, 127.685, 251.478"\
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.45903, 9.6409, 15.8313, 28.546, 54.6046, 107.104, 212.698", \
            "6.54607, 9.65157, 15.8165, 28.5374, 54.5796, 107.088, 212.873", \
            "6.82083, 9.86541, 15.9814, 28.6506, 54.5891, 107.032, 212.916", \
            "7.51225, 10.5571, 16.5578, 29.0384, 54.7747, 107.041, 212.802", \
            "8.7476, 11.7753, 17.5973, 29.7931, 55.1979, 107.193, 212.827", \
            "10.8146, 13.7892, 19.4445, 31.2578, 56.1274, 107.701, 213.154", \
            "12.7128, 15.6232, 21.1907, 32.7622, 57.2335, 108.329, 213.342", \
            "14.5187, 17.3408, 22.8317, 34.2385, 58.4216, 109.08, 213.583"\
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
      capacitance : 0.706353;
      rise_capacitance : 0.706344;
      fall_capacitance : 0.706353;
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
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "4.22106, 5.96277, 7.66764, 9.35821, 12.7115, 16.0642, 22.7888, 29.5075, 42.8821, 56.1902, 82.7674, 109.501", \
            "5.36435, 7.262, 8.99264, 10.6686, 13.9777, 17.2931, 23.9639, 30.6513, 44.014, 57.3452, 83.9937, 110.791", \
            "6.94348, 9.30366, 11.2894, 13.1137, 16.5648, 19.9069, 26.5205, 33.154, 46.4958, 59.8388, 86.5012, 113.258", \
            "9.28285, 12.3137, 14.8723, 17.1746, 21.2789, 24.9441, 31.7046, 38.2924, 51.5742, 64.9452, 91.6693, 118.295", \
            "11.1525, 14.6772, 17.6714, 20.3847, 25.1852, 29.3402, 36.6073, 43.3749, 56.7377, 70.0964, 96.6908, 123.047", \
            "12.7749, 16.7263, 20.0657, 23.101, 28.494, 33.1354, 41.0491, 48.1616, 61.8031, 75.2241, 101.715, 127.829", \
            "15.6286, 20.3203, 24.2101, 27.7209, 33.9977, 39.4463, 48.655, 56.659, 71.3021, 85.1875, 111.926, 137.892", \
            "18.1711, 23.4728, 27.8063, 31.6811, 38.6137, 44.6944, 55.0631, 64.0195, 79.9823, 94.661, 122.17, 148.385", \
            "22.6307, 28.8862, 33.953, 38.4396, 46.4403, 53.5502, 65.9303, 76.708, 95.5269, 112.169, 141.972, 169.337", \
            "26.4882, 33.5327, 39.2385, 44.2767, 53.2414, 61.2612, 75.4163, 87.843, 109.389, 128.046, 160.445, 189.325"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "3.92374, 5.47083, 7.00587, 8.52617, 11.5466, 14.5645, 20.5983, 26.6221, 38.6399, 50.6183, 74.5529, 98.6461", \
            "4.7917, 6.56753, 8.15432, 9.67238, 12.6568, 15.6427, 21.6452, 27.6614, 39.6872, 51.6857, 75.68, 99.8346", \
            "5.81353, 8.1302, 10.0406, 11.7675, 14.9624, 18.0017, 23.9713, 29.9443, 41.9325, 53.9081, 77.8781, 101.994", \
            "6.9922, 10.0116, 12.5525, 14.8309, 18.8154, 22.2887, 28.5718, 34.5965, 46.5741, 58.5601, 82.5532, 106.514", \
            "7.68273, 11.2283, 14.2068, 16.9062, 21.6459, 25.6989, 32.6784, 39.0326, 51.2487, 63.2804, 87.1631, 110.836", \
            "8.13034, 12.1443, 15.4611, 18.4785, 23.8345, 28.4259, 36.1798, 42.9989, 55.6687, 67.863, 91.7231, 115.174", \
            "8.56865, 13.3988, 17.2804, 20.7858, 27.0633, 32.5118, 41.6864, 49.5445, 63.5137, 76.4085, 100.807, 124.262", \
            "8.61632, 14.0825, 18.452, 22.3658, 29.3552, 35.4639, 45.845, 54.7304, 70.2364, 84.1517, 109.683, 133.627", \
            "8.17547, 14.5022, 19.6849, 24.3069, 32.4657, 39.6248, 52.0103, 62.7607, 81.3951, 97.6546, 126.22, 151.884", \
            "7.55757, 14.4926, 20.3117, 25.5054, 34.6277, 42.6553, 56.7187, 69.0814, 90.5766, 109.14, 140.968, 168.72"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "5.68561, 9.32306, 13.0602, 16.8352, 24.4624, 32.1299, 47.4682, 62.7775, 93.3385, 123.901, 185.134, 246.43", \
            "6.70508, 10.1536, 13.656, 17.2441, 24.6333, 32.1776, 47.4278, 62.7337, 93.3546, 123.983, 185.316, 246.744", \
            "8.89411, 12.3068, 15.5612, 18.8947, 25.8759, 33.1246, 47.9653, 63.0085, 93.382, 123.938, 185.225, 246.669", \
            "12.445, 16.3918, 19.7937, 23.0523, 29.6617, 36.4944, 50.583, 64.9999, 94.4638, 124.486, 185.388, 246.841", \
            "15.4443, 19.9727, 23.7834, 27.2408, 33.9019, 40.5962, 54.2489, 68.1788, 96.7336, 126.046, 186.059, 246.99", \
            "18.1531, 23.1889, 27.4318, 31.1684, 38.0803, 44.8117, 58.2882, 71.9158, 99.7946, 128.481, 187.49, 247.627", \
            "23.1486, 28.9579, 33.9561, 38.2692, 45.8872, 52.9448, 66.5438, 79.9888, 107.176, 135.021, 192.311, 250.8", \
            "27.8821, 34.1981, 39.8064, 44.6598, 53.0552, 60.5802, 74.6262, 88.2068, 115.245, 142.659, 198.756, 255.881", \
            "36.8592, 43.8136, 50.4136, 56.2489, 66.1815, 74.7467, 90.0153, 104.219, 131.637, 158.821, 213.618, 268.9", \
            "45.3447, 52.8477, 60.2998, 66.9945, 78.3302, 87.9039, 104.454, 119.395, 147.49, 174.799, 229.05, 283.219"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08");
          values ( \
            "4.86916, 7.87205, 10.9734, 14.1254, 20.5358, 27.0024, 39.9332, 52.8197, 78.5346, 104.259, 155.807, 207.423", \
            "5.9756, 8.86699, 11.7867, 14.7552, 20.8749, 27.1562, 39.9167, 52.7633, 78.5128, 104.291, 155.92, 207.65", \
            "8.13329, 11.1033, 13.8848, 16.6302, 22.3152, 28.2543, 40.5383, 53.0852, 78.5355, 104.203, 155.775, 207.548", \
            "11.6063, 15.0596, 18.0624, 20.841, 26.3617, 32.0229, 43.6398, 55.5262, 79.9469, 104.987, 156.035, 207.662", \
            "14.7088, 18.5992, 21.9344, 24.9569, 30.7453, 36.4569, 47.8182, 59.251, 82.7306, 107.012, 157.037, 207.955", \
            "17.5593, 21.8658, 25.5317, 28.8184, 34.9663, 40.8485, 52.2062, 63.4099, 86.2567, 109.916, 158.886, 208.903", \
            "22.8318, 27.8996, 32.1727, 35.9307, 42.747, 49.034, 60.7267, 71.9241, 94.3154, 117.272, 164.625, 212.964", \
            "27.801, 33.4571, 38.2587, 42.4409, 49.8644, 56.5622, 68.78, 80.2786, 102.843, 125.599, 171.992, 219.051", \
            "37.122, 43.5796, 49.2994, 54.2936, 62.9121, 70.4639, 83.9303, 96.323, 119.899, 142.909, 188.536, 234.024", \
            "45.851, 52.9691, 59.5098, 65.2624, 75.053, 83.4752, 98.2371, 111.573, 136.323, 159.847, 205.402, 250.076"\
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
      capacitance : 0.566249;
      rise_capacitance : 0.566249;
      fall_capacitance : 0.557552;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.591925;
      rise_capacitance : 0.5919;
      fall_capacitance : 0.591925;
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
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "5.00965, 6.35821, 8.89735, 11.3891, 13.887, 18.9113, 23.9463, 33.9757, 43.9425, 63.8324, 83.8737", \
            "6.22942, 7.552, 10.1082, 12.6376, 15.1559, 20.1873, 25.2187, 35.2563, 45.2439, 65.1636, 85.2058", \
            "8.17989, 9.75144, 12.5614, 15.1861, 17.7262, 22.7176, 27.6905, 37.6645, 47.6644, 67.7187, 87.8975", \
            "11.0921, 13.1961, 16.7792, 19.8935, 22.7245, 27.929, 32.8856, 42.6903, 52.5721, 72.5639, 92.715", \
            "13.5173, 15.9317, 20.0835, 23.7051, 26.9367, 32.6355, 37.8265, 47.7841, 57.6831, 77.6128, 97.6415", \
            "15.7133, 18.3592, 22.9157, 26.9286, 30.5123, 36.755, 42.3117, 52.6776, 62.7647, 82.8086, 102.811", \
            "19.7124, 22.7466, 27.9208, 32.4861, 36.6033, 43.8266, 50.1969, 61.6981, 72.4643, 93.1886, 113.473", \
            "23.3794, 26.743, 32.4387, 37.4299, 41.9616, 50.0126, 57.146, 69.8536, 81.4557, 103.202, 124.059", \
            "30.0767, 33.9922, 40.6024, 46.3723, 51.6427, 61.1258, 69.5851, 84.5003, 97.7778, 121.835, 144.165", \
            "36.2025, 40.5938, 48.0437, 54.588, 60.576, 71.3644, 80.9767, 97.8076, 112.593, 138.855, 162.691"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "4.40346, 5.73418, 8.2519, 10.7427, 13.2449, 18.279, 23.3251, 33.381, 43.3727, 63.3065, 83.3963", \
            "4.77411, 6.25534, 8.88733, 11.4109, 13.9111, 18.9119, 23.9252, 33.9524, 43.9502, 63.9317, 84.0758", \
            "5.24893, 6.96204, 9.83994, 12.4937, 15.0619, 20.1107, 25.1288, 35.1487, 45.159, 65.2111, 85.4129", \
            "5.58534, 7.7068, 11.165, 14.2219, 17.0613, 22.4062, 27.5528, 37.6471, 47.6568, 67.6427, 87.6952", \
            "5.58428, 8.05367, 12.0567, 15.5291, 18.6717, 24.4094, 29.7897, 40.1201, 50.209, 70.1465, 90.0245", \
            "5.39585, 8.18166, 12.6675, 16.503, 19.9241, 26.069, 31.7342, 42.414, 52.6761, 72.706, 92.5268", \
            "4.6176, 7.95661, 13.245, 17.6711, 21.5768, 28.5207, 34.8154, 46.3744, 57.1774, 77.759, 97.7929", \
            "3.47763, 7.25151, 13.1685, 18.0892, 22.4349, 30.1523, 37.0893, 49.6104, 61.074, 82.474, 102.98", \
            "0.752474, 5.09863, 11.9721, 17.7669, 22.9195, 32.0477, 40.1596, 54.5061, 67.3112, 90.5516, 112.275", \
            "-1.97588, 2.74042, 10.3761, 16.9125, 22.7391, 33.0182, 42.0854, 57.9616, 71.9583, 96.9617, 119.948"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "6.67033, 9.48487, 15.0441, 20.7025, 26.426, 37.9058, 49.3619, 72.2165, 95.0509, 140.771, 186.636", \
            "7.49481, 10.1716, 15.4839, 20.9775, 26.6063, 38.0111, 49.455, 72.3296, 95.1864, 140.955, 186.957", \
            "9.70991, 12.3075, 17.2748, 22.4293, 27.7811, 38.78, 49.9377, 72.4368, 95.0983, 140.863, 187.202", \
            "13.4459, 16.4014, 21.5013, 26.4455, 31.4891, 41.8401, 52.4143, 74.0164, 96.1075, 141.406, 187.749", \
            "16.623, 20.0087, 25.579, 30.6591, 35.6694, 45.733, 55.9288, 76.8074, 98.3099, 142.742, 188.398", \
            "19.6051, 23.3562, 29.3832, 34.705, 39.8146, 49.8334, 59.8413, 80.2452, 101.274, 144.809, 189.571", \
            "25.2391, 29.5142, 36.2914, 42.1966, 47.701, 58.0646, 68.0862, 88.1219, 108.565, 150.625, 193.662", \
            "30.5424, 35.1425, 42.5593, 49.103, 55.1207, 66.1245, 76.4507, 96.5972, 116.804, 157.867, 199.536", \
            "40.5204, 45.4986, 54.144, 61.9948, 69.1052, 81.642, 92.9007, 113.9, 134.192, 174.257, 214.168", \
            "50.0824, 55.3531, 65.2361, 74.3264, 82.469, 96.5274, 108.797, 130.9, 151.585, 191.393, 230.39"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "5.80297, 8.58309, 14.0851, 19.6789, 25.324, 36.628, 47.9117, 70.4349, 92.9344, 137.982, 183.258", \
            "6.60464, 9.19727, 14.4663, 19.9432, 25.5205, 36.7616, 48.0313, 70.5791, 93.1097, 138.176, 183.462", \
            "8.29013, 10.8603, 15.8871, 21.0876, 26.4509, 37.4055, 48.4745, 70.7303, 93.0774, 138.046, 183.491", \
            "11.3601, 14.0892, 19.1511, 24.1353, 29.2458, 39.7313, 50.3916, 71.9942, 93.8977, 138.484, 183.956", \
            "14.4758, 17.2849, 22.4326, 27.4059, 32.4447, 42.6832, 53.0484, 74.1031, 95.5868, 139.651, 184.802", \
            "17.4783, 20.4299, 25.6892, 30.7011, 35.7259, 45.8314, 56.0055, 76.6618, 97.7964, 141.302, 185.956", \
            "23.0304, 26.3597, 31.9672, 37.1499, 42.2461, 52.3124, 62.3308, 82.5455, 103.18, 145.625, 189.127", \
            "28.1954, 31.8263, 37.8642, 43.3305, 48.6096, 58.8523, 68.9076, 88.9868, 109.325, 150.911, 193.351", \
            "38.1284, 42.0187, 48.907, 55.119, 60.9469, 71.8738, 82.2869, 102.558, 122.679, 163.178, 204.075", \
            "48.0473, 51.9541, 59.601, 66.5901, 73.0258, 84.7748, 95.6788, 116.393, 136.558, 176.547, 216.532"\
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
            "4.47741, 5.83975, 8.41837, 10.9532, 13.4895, 18.5546, 23.5873, 28.5894, 33.5724, 43.5203, 63.5036, 83.754", \
            "5.55895, 7.00655, 9.64651, 12.196, 14.7202, 19.7515, 24.7755, 29.7901, 34.7956, 44.7939, 64.8335, 85.0545", \
            "7.1336, 8.9357, 11.9808, 14.6654, 17.2037, 22.1854, 27.1833, 32.2049, 37.2344, 47.2851, 67.3395, 87.4345", \
            "9.4388, 11.813, 15.6967, 18.9491, 21.8619, 27.2246, 32.3386, 37.3613, 42.3482, 52.2903, 72.1641, 92.0342", \
            "11.3668, 14.146, 18.6676, 22.485, 25.8726, 31.8766, 37.3239, 42.5026, 47.5485, 57.4773, 77.1844, 96.8437", \
            "13.0837, 16.1965, 21.2228, 25.504, 29.3161, 35.9807, 41.8659, 47.3311, 52.5636, 62.6849, 82.4496, 102.011", \
            "16.117, 19.7839, 25.6303, 30.6292, 35.1123, 42.9366, 49.7446, 55.9342, 61.7286, 72.6089, 93.0482, 112.788", \
            "18.8194, 22.9453, 29.4907, 35.0612, 40.0586, 48.8202, 56.468, 63.3907, 69.808, 81.637, 103.167, 123.444", \
            "23.6282, 28.5005, 36.2573, 42.785, 48.6055, 58.8679, 67.9198, 76.1359, 83.7148, 97.4697, 121.599, 143.451", \
            "27.8925, 33.3859, 42.2056, 49.5742, 56.1131, 67.6637, 77.9053, 87.2262, 95.8199, 111.337, 138.077, 161.693"\
          );
        }
        cell_fall (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.2, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "4.38575, 5.71604, 8.22673, 10.7432, 13.2704, 18.3246, 23.3552, 28.3612, 33.3505, 43.3089, 63.2868, 83.4948", \
            "5.20289, 6.71259, 9.33175, 11.8628, 14.3662, 19.367, 24.3835, 29.4036, 34.4177, 44.4261, 64.4455, 84.6119", \
            "6.13401, 8.07903, 11.2436, 13.9882, 16.5461, 21.5213, 26.5073, 31.5234, 36.5499, 46.5924, 66.6118, 86.649", \
            "7.14453, 9.67469, 13.8048, 17.2358, 20.2819, 25.8249, 31.0367, 36.1013, 41.0953, 50.9995, 70.738, 90.4675", \
            "7.77835, 10.701, 15.493, 19.5284, 23.1058, 29.4319, 35.1089, 40.4282, 45.5485, 55.5107, 75.1143, 94.6255", \
            "8.18712, 11.4384, 16.7335, 21.2524, 25.2854, 32.3618, 38.5791, 44.2783, 49.6621, 59.9257, 79.6981, 99.1684", \
            "8.5184, 12.3487, 18.4523, 23.7248, 28.477, 36.8298, 44.1059, 50.6695, 56.7477, 67.9949, 88.7511, 108.611", \
            "8.40639, 12.7585, 19.5657, 25.4465, 30.7578, 40.1317, 48.3342, 55.7264, 62.5283, 74.9229, 97.1055, 117.761", \
            "7.55946, 12.7918, 20.863, 27.7392, 33.92, 44.8782, 54.5724, 63.3679, 71.4633, 86.0847, 111.468, 134.21", \
            "6.5526, 12.4383, 21.5899, 29.268, 36.1343, 48.3396, 59.2149, 69.1413, 78.3092, 94.8727, 123.32, 148.26"\
          );
        }
        rise_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.2, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "5.28779, 8.12109, 13.7651, 19.4676, 25.1969, 36.6424, 48.0557, 59.4593, 70.8688, 93.7241, 139.575, 185.562", \
            "6.32836, 8.83888, 14.1035, 19.6405, 25.279, 36.652, 48.0805, 59.545, 71.0293, 94.0018, 139.893, 185.847", \
            "8.58207, 10.9761, 15.8538, 21.0426, 26.3972, 37.3731, 48.5501, 59.8398, 71.1923, 93.9839, 139.736, 185.784", \
            "12.1082, 15.1421, 20.3421, 25.2384, 30.1806, 40.4045, 50.9737, 61.7612, 72.6983, 94.8955, 140.206, 186.364", \
            "15.0967, 18.6381, 24.4631, 29.5557, 34.4746, 44.4139, 54.6053, 65.0045, 75.5705, 97.1139, 141.476, 187.005", \
            "17.856, 21.7598, 28.1595, 33.6162, 38.7132, 48.6842, 58.7093, 68.8718, 79.1793, 100.204, 143.614, 188.299", \
            "23.0902, 27.4901, 34.7614, 41.0059, 46.6538, 57.1279, 67.2146, 77.2398, 87.3131, 107.729, 149.694, 192.823", \
            "28.0845, 32.8749, 40.8012, 47.7725, 54.0161, 65.2085, 75.6104, 85.7372, 95.7892, 115.952, 156.996, 198.959", \
            "37.427, 43.0045, 52.2163, 60.4899, 67.8401, 80.5284, 91.7578, 102.32, 112.566, 132.699, 172.852, 213.411", \
            "46.1871, 52.5791, 63.272, 72.7306, 81.0402, 95.085, 107.144, 118.211, 128.759, 149.133, 189.058, 228.933"\
          );
        }
        fall_transition (delay_template_10x12) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.2, 8.64, 11.52, 17.28, 23.04");
          values ( \
            "5.80021, 8.56866, 14.0964, 19.6857, 25.3235, 36.63, 47.9219, 59.1981, 70.4677, 93.0059, 138.137, 183.401", \
            "7.09464, 9.50156, 14.6435, 20.0249, 25.5155, 36.6519, 47.8937, 59.188, 70.5033, 93.1275, 138.288, 183.521", \
            "9.332, 11.6984, 16.6633, 21.7543, 26.9459, 37.5954, 48.4984, 59.5548, 70.6981, 93.106, 138.125, 183.438", \
            "12.5657, 15.5706, 21.0998, 26.1678, 31.1536, 41.2644, 51.5967, 62.1017, 72.7424, 94.3461, 138.512, 183.545", \
            "15.5446, 18.9326, 25.0036, 30.4115, 35.5685, 45.6996, 55.8096, 65.9898, 76.274, 97.1834, 140.215, 184.382", \
            "18.3861, 22.0774, 28.5526, 34.3269, 39.7574, 50.1459, 60.2578, 70.3178, 80.4251, 100.909, 143.014, 186.268", \
            "23.8282, 28.0146, 35.0859, 41.4801, 47.4372, 58.4857, 68.8996, 79.0627, 89.1485, 109.345, 150.334, 192.181", \
            "29.014, 33.626, 41.2248, 48.1405, 54.537, 66.2011, 77.02, 87.4523, 97.7004, 117.972, 158.502, 199.508", \
            "38.6796, 44.1404, 52.956, 60.8322, 67.9738, 80.6986, 92.2722, 103.269, 113.929, 134.667, 175.21, 215.552", \
            "47.7404, 54.0538, 64.2932, 73.1032, 80.9226, 94.6044, 106.851, 118.354, 129.405, 150.686, 191.693, 231.99"\
          );
        }
      }
    }
  }
}
