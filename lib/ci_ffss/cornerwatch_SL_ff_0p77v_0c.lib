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
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.92, 11.52, 15.84, 23.04");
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
            "9.91275, 11.7458, 14.9562, 21.1047, 33.4183, 57.7812, 106.731", \
            "10.7454, 12.5986, 15.8561, 21.9827, 34.25, 58.6927, 107.937", \
            "12.1025, 13.9165, 17.2091, 23.3486, 35.59, 60.0193, 109.246", \
            "14.0754, 15.8416, 19.1067, 25.2261, 37.4686, 61.864, 110.968", \
            "16.4779, 18.2849, 21.5569, 27.6924, 39.9136, 64.2776, 113.325", \
            "18.6677, 20.6423, 24.0977, 30.3827, 42.5791, 67.0007, 116.114", \
            "19.5519, 21.6546, 25.2815, 31.7024, 43.9855, 68.5444, 117.718", \
            "19.9704, 22.1606, 25.9151, 32.4581, 44.8729, 69.5689, 118.783"\
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.1195, 11.9271, 14.9666, 20.6306, 31.8576, 54.0151, 98.6372", \
            "11.0823, 12.9318, 16.0157, 21.6765, 32.8615, 55.0912, 100.074", \
            "12.9403, 14.7909, 17.8977, 23.5722, 34.7213, 56.946, 101.915", \
            "16.1371, 17.9774, 21.0816, 26.7718, 37.9248, 60.1514, 104.953", \
            "21.0357, 22.8905, 26.0634, 31.858, 43.0565, 65.3059, 110.077", \
            "28.4525, 30.4661, 33.8955, 39.9569, 51.2775, 73.5821, 118.372", \
            "34.4677, 36.6673, 40.3475, 46.6737, 58.2024, 80.6364, 125.436", \
            "39.6906, 42.0652, 45.9665, 52.5376, 64.3118, 86.951, 131.875"\
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.61918, 9.90736, 16.6607, 30.6277, 59.0722, 116.435, 231.583", \
            "6.67956, 9.97308, 16.711, 30.6652, 59.113, 116.364, 231.521", \
            "6.97495, 10.2241, 16.8998, 30.8114, 59.2149, 116.318, 231.367", \
            "7.74197, 10.9133, 17.4002, 31.1122, 59.3486, 116.391, 231.509", \
            "9.28832, 12.3475, 18.5268, 31.8755, 59.7131, 116.602, 231.84", \
            "12.2132, 15.1061, 20.955, 33.8274, 61.0691, 117.406, 232.204", \
            "14.9437, 17.6918, 23.3581, 35.926, 62.8169, 118.665, 232.77", \
            "17.493, 20.1061, 25.6387, 38.0025, 64.6849, 120.199, 233.735"\
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "6.2921, 9.12179, 14.8967, 26.8044, 51.1263, 100.414, 199.595", \
            "6.3711, 9.1959, 14.9552, 26.8278, 51.1364, 100.421, 199.792", \
            "6.7199, 9.49086, 15.1743, 26.9747, 51.2182, 100.397, 199.7", \
            "7.65366, 10.3329, 15.8108, 27.4006, 51.4171, 100.471, 199.809", \
            "9.43575, 11.985, 17.1665, 28.4029, 51.9986, 100.745, 200.16", \
            "12.5231, 14.9395, 19.8989, 30.6596, 53.6476, 101.696, 200.518", \
            "15.2986, 17.6297, 22.5107, 32.987, 55.5817, 103.05, 201.054", \
            "17.8776, 20.1316, 24.9559, 35.2639, 57.6083, 104.67, 202.033"\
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
            "3.7526, 5.27417, 8.3717, 11.0488, 14.4705, 20.5674, 26.6678, 35.775, 50.8487, 68.9467, 99.546", \
            "4.65216, 6.27765, 9.39923, 12.0596, 15.4529, 21.5118, 27.5997, 36.7173, 51.8321, 69.9747, 100.596", \
            "5.95456, 7.96786, 11.393, 14.0995, 17.4668, 23.4449, 29.4828, 38.5818, 53.746, 71.9643, 102.586", \
            "7.9835, 10.5614, 14.7922, 17.9301, 21.6028, 27.748, 33.7511, 42.7379, 57.8014, 75.9653, 106.34", \
            "9.64485, 12.6141, 17.4993, 21.0948, 25.206, 31.8062, 37.9996, 47.0532, 62.0367, 80.0296, 110.01", \
            "11.1036, 14.4067, 19.8032, 23.7649, 28.2668, 35.3764, 41.8957, 51.198, 66.2633, 84.1489, 113.801", \
            "13.9828, 17.9333, 24.244, 28.8549, 34.0984, 42.2998, 49.64, 59.7527, 75.4602, 93.5535, 123.064", \
            "15.9999, 20.3724, 27.2894, 32.3327, 38.0661, 47.0052, 54.9445, 65.7468, 82.2069, 100.809, 130.703", \
            "19.6839, 24.7565, 32.7229, 38.5225, 45.0803, 55.2588, 64.2614, 76.4184, 94.6216, 114.676, 146.023", \
            "23.8923, 29.7263, 38.8328, 45.4526, 52.8932, 64.4138, 74.6163, 88.3961, 108.871, 131.006, 164.673"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 125, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.88, 4.14, 5.76, 8.64, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "3.47322, 4.87981, 7.67279, 10.081, 13.1803, 18.7319, 24.2993, 32.6111, 46.3516, 62.8538, 90.8965", \
            "4.03439, 5.65776, 8.55768, 10.9725, 14.0509, 19.5589, 25.0991, 33.3933, 47.1316, 63.6427, 91.674", \
            "4.61313, 6.718, 10.0741, 12.6423, 15.7798, 21.2672, 26.766, 35.0293, 48.798, 65.3795, 93.4128", \
            "5.17338, 7.9228, 12.2056, 15.3515, 18.9715, 24.8333, 30.3976, 38.6088, 52.3002, 68.8204, 96.5687", \
            "5.3722, 8.55493, 13.508, 17.1603, 21.3194, 27.826, 33.727, 42.1488, 55.8853, 72.2964, 99.675", \
            "5.39031, 8.91522, 14.3943, 18.4344, 23.0328, 30.1748, 36.5335, 45.3656, 59.3609, 75.7845, 102.936", \
            "5.07203, 9.2011, 15.6434, 20.3717, 25.7597, 34.1439, 41.5305, 51.4936, 66.5669, 83.555, 110.93", \
            "4.58821, 9.09676, 16.1601, 21.3398, 27.2338, 36.4169, 44.5139, 55.3693, 71.5069, 89.2876, 117.366", \
            "3.24321, 8.37376, 16.4526, 22.3948, 29.1279, 39.6225, 48.9251, 61.413, 79.7601, 99.4636, 129.572", \
            "1.25562, 7.00329, 16.1255, 22.8393, 30.4252, 42.2503, 52.7891, 67.0184, 87.9165, 110.063, 143.022"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 125, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.88, 4.14, 5.76, 8.64, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "5.41621, 8.72916, 15.6314, 21.7648, 29.6705, 43.7657, 57.8828, 79.0481, 114.26, 156.471, 226.958", \
            "6.62605, 9.7347, 16.1575, 22.0666, 29.8426, 43.8729, 57.9934, 79.1996, 114.487, 156.768, 227.413", \
            "9.09264, 12.2571, 18.1887, 23.6953, 31.0929, 44.6731, 58.4961, 79.4237, 114.55, 156.96, 228.179", \
            "13.3288, 16.8747, 22.8404, 28.0468, 34.9633, 47.7452, 60.9183, 81.0924, 115.394, 157.338, 228.495", \
            "17.2013, 21.1195, 27.5376, 32.8234, 39.6112, 51.9347, 64.5997, 84.0869, 117.516, 158.729, 229.053", \
            "21.0047, 25.2284, 32.1371, 37.6353, 44.4833, 56.613, 68.9336, 87.8683, 120.492, 160.911, 230.129", \
            "29.5168, 34.1979, 41.967, 48.0007, 55.2308, 67.4648, 79.5037, 97.748, 129.034, 167.829, 234.485", \
            "36.0741, 40.9483, 49.1623, 55.5592, 63.1313, 75.6842, 87.8158, 105.944, 136.648, 174.493, 239.462", \
            "49.0333, 54.0441, 62.8539, 69.857, 78.0847, 91.4846, 104.159, 122.608, 152.904, 189.557, 252.083", \
            "65.7058, 70.6482, 79.961, 87.607, 96.6179, 111.184, 124.718, 143.891, 174.306, 210.252, 270.922"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 125, 160, 230, 320");
          index_2 ("0.72, 1.44, 2.88, 4.14, 5.76, 8.64, 11.52, 15.84, 23.04, 31.68, 46.08");
          values ( \
            "4.72323, 7.50791, 13.344, 18.5374, 25.271, 37.3496, 49.463, 67.5954, 97.7057, 133.831, 194.46", \
            "6.03122, 8.59861, 14.0604, 19.0256, 25.5767, 37.5068, 49.576, 67.7124, 97.8604, 134.003, 194.656", \
            "8.46537, 11.2078, 16.3854, 20.9758, 27.1128, 38.5116, 50.2362, 68.0687, 98.0412, 134.266, 195.307", \
            "12.8334, 16.0193, 21.3914, 25.8314, 31.5593, 42.1311, 53.1525, 70.1704, 99.2323, 134.861, 195.486", \
            "16.8595, 20.3919, 26.1778, 30.8105, 36.5356, 46.7735, 57.3493, 73.7184, 101.899, 136.719, 196.267", \
            "20.7538, 24.5904, 30.7909, 35.6652, 41.5431, 51.7635, 62.1149, 78.0249, 105.45, 139.469, 197.807", \
            "29.3337, 33.7318, 40.7441, 46.113, 52.4522, 63.057, 73.3501, 88.7628, 115.032, 147.583, 203.497", \
            "35.8883, 40.5956, 48.1166, 53.8343, 60.5255, 71.5266, 81.9852, 97.366, 123.209, 155.02, 209.527", \
            "48.7927, 53.8511, 62.1704, 68.5365, 75.873, 87.693, 98.6959, 114.48, 140.248, 171.35, 224.062", \
            "65.4141, 70.5829, 79.6499, 86.73, 94.8169, 107.679, 119.492, 136.105, 162.424, 193.376, 244.945"\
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
            "4.53549, 5.63517, 7.92341, 12.5014, 17.0766, 21.6539, 30.7811, 39.8468, 53.3789, 76.054", \
            "5.46665, 6.69087, 8.99945, 13.4933, 18.0275, 22.5818, 31.6907, 40.771, 54.3584, 77.1414", \
            "7.12889, 8.57612, 11.0567, 15.5547, 20.0528, 24.5825, 33.6518, 42.6964, 56.2473, 79.0022", \
            "9.9191, 11.6209, 14.5808, 19.6524, 24.3326, 28.8722, 37.8172, 46.7335, 60.1674, 82.7713", \
            "14.6397, 16.6996, 20.35, 26.5968, 32.0401, 37.0555, 46.4952, 55.5917, 69.0012, 91.1877", \
            "18.826, 21.2267, 25.3954, 32.4488, 38.5803, 44.1812, 54.5071, 64.1658, 77.9762, 100.22", \
            "22.7477, 25.4452, 30.0639, 37.7413, 44.4307, 50.5557, 61.7626, 72.0672, 86.4901, 109.189", \
            "30.1819, 33.3285, 38.6889, 47.3989, 54.9843, 61.9585, 74.6433, 86.1307, 101.901, 126.038", \
            "37.203, 40.7018, 46.6627, 56.2922, 64.6508, 72.3274, 86.2388, 98.7631, 115.825, 141.546"\
          );
        }
        cell_fall (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 15.84, 23.04");
          values ( \
            "3.74056, 4.90582, 7.15834, 11.6356, 16.125, 20.6296, 29.621, 38.5458, 51.8533, 74.1174", \
            "3.8227, 5.10767, 7.45561, 11.9541, 16.4003, 20.8548, 29.7875, 38.7105, 52.0695, 74.4599", \
            "3.86688, 5.32889, 7.94056, 12.6068, 17.0819, 21.5325, 30.4369, 39.3322, 52.6653, 75.0392", \
            "3.55541, 5.2901, 8.39902, 13.6209, 18.3328, 22.8727, 31.7798, 40.6195, 53.8857, 76.1611", \
            "2.0893, 4.25086, 8.20233, 14.6311, 20.0601, 25.0455, 34.4255, 43.4593, 56.779, 78.8661", \
            "0.170066, 2.70519, 7.27211, 14.6667, 20.7974, 26.3313, 36.5001, 46.0285, 59.7409, 82.0421", \
            "-2.0113, 0.845469, 5.84913, 13.9886, 20.7512, 26.8348, 37.8695, 48.0035, 62.3012, 85.1413", \
            "-6.8742, -3.51661, 2.13028, 11.4705, 19.3169, 26.363, 38.9631, 50.276, 65.8749, 90.2003", \
            "-11.9949, -8.23724, -1.95656, 8.47906, 17.2144, 24.9982, 38.7917, 51.0679, 67.8505, 93.7036"\
          );
        }
        rise_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 15.84, 23.04");
          values ( \
            "6.54133, 9.02081, 14.1497, 24.6075, 35.1584, 45.7259, 66.8687, 88.017, 119.747, 172.695", \
            "7.63643, 9.95497, 14.8163, 24.9386, 35.2893, 45.7431, 66.8152, 87.992, 119.816, 172.95", \
            "10.2299, 12.4056, 16.9419, 26.4118, 36.2981, 46.4199, 67.0402, 87.9237, 119.506, 172.67", \
            "15.2195, 17.4972, 21.9756, 30.7845, 39.9592, 49.4825, 69.1817, 89.4225, 120.465, 173.481", \
            "24.6363, 27.2318, 32.2441, 41.077, 49.724, 58.5928, 76.9715, 96.0177, 125.553, 176.514", \
            "33.7632, 36.6021, 42.11, 51.4193, 60.0742, 68.7456, 86.4862, 104.763, 133.04, 181.727", \
            "42.7964, 45.829, 51.6441, 61.4354, 70.2894, 78.9929, 96.5468, 114.433, 141.873, 188.776", \
            "60.8965, 64.1476, 70.1688, 80.7201, 90.1289, 99.1874, 117.026, 134.738, 161.309, 205.901", \
            "79.0721, 82.3295, 88.3371, 99.5083, 109.51, 119.028, 137.398, 155.214, 181.42, 224.707"\
          );
        }
        fall_transition (delay_template_9x10) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 15.84, 23.04");
          values ( \
            "5.60241, 8.11607, 13.2327, 23.5412, 33.9303, 44.345, 65.2075, 86.0986, 117.467, 169.835", \
            "6.61744, 8.94329, 13.8409, 23.907, 34.1425, 44.4656, 65.2604, 86.1536, 117.554, 169.983", \
            "8.82588, 11.0281, 15.6437, 25.1917, 35.0713, 45.1424, 65.5873, 86.2395, 117.416, 169.812", \
            "13.168, 15.3471, 19.8528, 28.8481, 38.1418, 47.728, 67.4534, 87.622, 118.407, 170.73", \
            "22.1813, 24.2144, 28.7274, 37.37, 46.1333, 55.1875, 73.9008, 93.1499, 122.756, 173.438", \
            "31.3269, 33.208, 37.6115, 46.198, 54.8383, 63.6822, 81.8011, 100.359, 128.888, 177.688", \
            "40.4704, 42.2366, 46.4292, 55.0605, 63.7438, 72.5157, 90.2899, 108.389, 136.125, 183.389", \
            "58.6354, 60.2179, 63.8895, 72.6591, 81.5696, 90.3871, 107.924, 125.564, 152.336, 197.484", \
            "76.6219, 78.0798, 81.3447, 90.1977, 99.3039, 108.233, 125.781, 143.233, 169.466, 213.282"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "3.98421, 5.1871, 7.55516, 9.85181, 12.1326, 16.693, 21.2579, 28.1047, 39.4879, 53.1013, 75.8824", \
            "4.81644, 6.15433, 8.55791, 10.8356, 13.1047, 17.6547, 22.208, 29.0342, 40.3905, 54.009, 76.8734", \
            "6.05237, 7.69142, 10.4228, 12.8452, 15.1667, 19.7024, 24.2067, 30.9806, 42.3055, 55.9261, 78.7752", \
            "8.07209, 10.1066, 13.4556, 16.3513, 18.9999, 23.8715, 28.485, 35.2737, 46.5161, 59.9822, 82.4474", \
            "11.2395, 13.8516, 18.1053, 21.7362, 25.0013, 30.8362, 36.108, 43.4546, 54.9989, 68.3908, 90.3654", \
            "13.8663, 16.9403, 21.9139, 26.1209, 29.8858, 36.568, 42.5132, 50.5994, 62.8727, 76.6774, 98.8687", \
            "16.2185, 19.6691, 25.2523, 29.9633, 34.1551, 41.5562, 48.1095, 56.952, 70.1321, 84.6222, 107.461", \
            "19.899, 23.9119, 30.3911, 35.8479, 40.6681, 49.1334, 56.6303, 66.7291, 81.5881, 97.5362, 121.988", \
            "24.0295, 28.6949, 36.1247, 42.3535, 47.84, 57.4749, 66.0378, 77.5985, 94.5337, 112.444, 139.264"\
          );
        }
        cell_fall (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "3.83803, 5.00719, 7.28638, 9.5019, 11.7158, 16.1731, 20.6517, 27.3681, 38.5192, 51.8736, 74.3167", \
            "4.35073, 5.74409, 8.15629, 10.3879, 12.6005, 17.0419, 21.4979, 28.1846, 39.3109, 52.6696, 75.1627", \
            "4.85803, 6.62735, 9.50807, 11.9908, 14.3342, 18.8573, 23.3065, 29.9546, 41.031, 54.3596, 76.7915", \
            "5.44201, 7.63041, 11.2139, 14.2928, 17.0846, 22.1388, 26.8247, 33.5883, 44.6369, 57.8216, 79.8845", \
            "5.79062, 8.49162, 13.0024, 16.9244, 20.4485, 26.6712, 32.1983, 39.7715, 51.469, 64.8839, 86.7891", \
            "5.56623, 8.70556, 13.9611, 18.4745, 22.5233, 29.6766, 35.992, 44.5043, 57.2662, 71.4414, 93.9888", \
            "5.02162, 8.53438, 14.4168, 19.4121, 23.8893, 31.8188, 38.8277, 48.2399, 62.1633, 77.3154, 100.901", \
            "3.68931, 7.7014, 14.4695, 20.1744, 25.2834, 34.3521, 42.3979, 53.2115, 69.0865, 86.0494, 111.78", \
            "1.79396, 6.28408, 13.9335, 20.3812, 26.145, 36.384, 45.5012, 57.7976, 75.8509, 94.9863, 123.493"\
          );
        }
        rise_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "5.07403, 7.56083, 12.7134, 17.9121, 23.1624, 33.7407, 44.3487, 60.2521, 86.6984, 118.403, 171.47", \
            "6.19682, 8.50544, 13.3189, 18.3469, 23.488, 33.9321, 44.4593, 60.2783, 86.6375, 118.345, 171.695", \
            "8.68428, 10.9718, 15.3258, 19.9762, 24.8299, 34.8498, 45.0664, 60.5631, 86.6784, 118.419, 172.22", \
            "13.0666, 15.7784, 20.305, 24.7232, 29.2276, 38.5077, 48.0713, 62.7986, 88.0776, 119.263, 172.561", \
            "21.5342, 24.7529, 30.0533, 34.8142, 39.3766, 48.2598, 57.1517, 70.8321, 94.5629, 124.131, 174.884", \
            "29.7463, 33.2052, 39.0496, 44.2321, 49.1114, 58.2658, 67.1075, 80.4389, 103.332, 131.741, 180.312", \
            "37.8139, 41.4043, 47.6708, 53.2191, 58.4259, 68.0298, 77.0717, 90.3998, 112.896, 140.547, 187.504", \
            "51.9789, 55.5828, 62.3878, 68.4986, 74.2158, 84.6222, 94.169, 107.826, 130.188, 157.108, 202.196", \
            "70.5509, 73.9119, 81.1122, 87.8271, 94.1073, 105.455, 115.685, 129.949, 152.562, 179.097, 222.788"\
          );
        }
        fall_transition (delay_template_9x11) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 230, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 7.92, 11.52, 15.84, 23.04");
          values ( \
            "5.74166, 8.13869, 13.1628, 18.2774, 23.4581, 33.9099, 44.3924, 60.1031, 86.2282, 117.564, 170.073", \
            "7.08452, 9.30532, 13.9446, 18.8579, 23.8924, 34.1396, 44.4966, 60.1026, 86.1701, 117.556, 170.341", \
            "9.59282, 12.0258, 16.3541, 20.9213, 25.6614, 35.4288, 45.4105, 60.6069, 86.3043, 117.581, 170.564", \
            "13.7245, 16.6161, 21.2914, 25.8221, 30.3881, 39.6659, 49.1268, 63.611, 88.3644, 118.825, 170.855", \
            "22.0875, 25.2658, 30.5871, 35.5013, 40.2623, 49.5298, 58.6802, 72.484, 95.9894, 124.987, 174.616", \
            "30.2595, 33.6355, 39.4438, 44.7073, 49.7509, 59.3207, 68.514, 82.1451, 105.113, 133.287, 181.248", \
            "38.2778, 41.7558, 47.9913, 53.5866, 58.9057, 68.833, 78.1997, 91.9072, 114.741, 142.499, 189.38", \
            "52.433, 55.7752, 62.5414, 68.6892, 74.4512, 85.0069, 94.7975, 108.898, 131.942, 159.477, 205.294", \
            "71.2649, 74.0569, 81.0658, 87.7388, 93.9588, 105.248, 115.621, 130.363, 153.968, 181.62, 226.854"\
          );
        }
      }
    }
  }
}
