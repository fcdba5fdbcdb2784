/* Written by cornerwatch from its own ngspice runs of the ASAP7 kit netlists; regenerate, do not edit. */
library (cornerwatch_L_tt_0p45v_m40c) {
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
  nom_temperature : -40;
  operating_conditions (tt_0p45v_m40c) {
    process : 1;
    voltage : 0.45;
    temperature : -40;
  }
  default_operating_conditions : tt_0p45v_m40c;
  voltage_map (VDD, 0.45);
  voltage_map (VSS, 0);
  lu_table_template (delay_template_9x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
  }
  lu_table_template (delay_template_9x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_10x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
    index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
    index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
  }
  lu_table_template (delay_template_11x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
    index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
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
      capacitance : 0.502601;
      rise_capacitance : 0.502601;
      fall_capacitance : 0.502599;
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
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "28.184, 33.732, 44.3632, 64.7672, 104.99, 185.901, 348.901", \
            "29.9595, 35.5856, 46.2041, 66.5869, 106.989, 188.01, 350.016", \
            "33.8151, 39.4044, 50.0728, 70.5693, 111.172, 192.179, 354.141", \
            "41.6797, 47.1809, 58.0142, 78.592, 119.184, 200.123, 362.571", \
            "56.8923, 62.2645, 73.0305, 93.587, 134.153, 215.238, 378.132", \
            "70.4948, 75.9086, 86.5308, 107.074, 147.752, 229.048, 392.117", \
            "82.6475, 88.2201, 98.7734, 119.326, 160.126, 241.489, 404.457", \
            "103.769, 109.811, 120.411, 140.97, 181.847, 263.132, 425.753", \
            "121.908, 128.465, 139.215, 159.725, 200.505, 281.682, 444.131"\
          );
        }
        cell_fall (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "32.2137, 36.6013, 44.6825, 59.4449, 88.0428, 145.564, 261.837", \
            "33.8858, 38.4938, 46.6444, 61.3941, 90.1686, 147.889, 263.899", \
            "37.7707, 42.3635, 50.546, 65.3764, 94.2661, 151.808, 267.469", \
            "45.9774, 50.4485, 58.7908, 73.7191, 102.511, 159.824, 275.317", \
            "62.7194, 67.0642, 75.2955, 90.2094, 119.006, 176.518, 292.099", \
            "78.3813, 82.8109, 90.8509, 105.762, 134.72, 192.479, 308.079", \
            "92.6864, 97.3427, 105.309, 120.286, 149.402, 207.226, 322.706", \
            "117.971, 123.271, 131.379, 146.529, 175.737, 233.455, 348.758", \
            "139.983, 145.991, 154.421, 169.665, 198.753, 256.359, 371.747"\
          );
        }
        rise_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "16.9752, 26.9907, 47.4657, 88.4966, 170.455, 335.135, 667.339", \
            "16.8988, 26.9897, 47.3196, 88.2371, 170.469, 335.486, 665.933", \
            "16.8723, 27.0728, 47.2558, 88.0537, 170.25, 335.443, 665.675", \
            "16.9196, 27.1433, 47.2506, 88.1415, 170.128, 335.169, 666.195", \
            "17.3679, 27.4501, 47.421, 88.3409, 170.196, 335.125, 667.115", \
            "18.2233, 28.076, 47.8559, 88.5812, 170.35, 335.277, 667.612", \
            "19.2484, 28.8689, 48.4436, 88.8964, 170.544, 335.43, 667.739", \
            "21.3864, 30.6103, 49.7901, 89.6894, 170.994, 335.731, 667.713", \
            "23.4277, 32.3482, 51.1862, 90.6219, 171.565, 336.12, 667.806"\
          );
        }
        fall_transition (delay_template_9x7) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "15.016, 21.7617, 35.4412, 62.9414, 118.014, 229.19, 454.198", \
            "14.9102, 21.7555, 35.3033, 62.7345, 118.004, 229.44, 453.689", \
            "14.8886, 21.8152, 35.2333, 62.7054, 117.98, 229.272, 452.685", \
            "14.9599, 21.9057, 35.1801, 62.7479, 117.926, 229.08, 452.215", \
            "15.2707, 22.2091, 35.227, 62.6032, 117.764, 229.217, 453.18", \
            "16.2044, 22.9578, 35.7358, 62.8116, 117.828, 229.365, 453.68", \
            "17.4508, 23.9819, 36.5664, 63.3207, 118.093, 229.499, 453.724", \
            "20.108, 26.2587, 38.5437, 64.7275, 118.926, 229.915, 453.694", \
            "22.5945, 28.4787, 40.5399, 66.3105, 120.032, 230.624, 454.028"\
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
      capacitance : 0.57181;
      rise_capacitance : 0.57181;
      fall_capacitance : 0.571356;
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
        cell_rise (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "10.9728, 13.5339, 16.1196, 21.3074, 26.4735, 36.7294, 46.9611, 67.4623, 87.9507, 169.108, 332.357", \
            "12.9842, 15.5457, 18.0887, 23.1541, 28.2383, 38.4537, 48.6741, 69.081, 89.3955, 169.739, 331.516", \
            "17.2368, 19.7804, 22.2701, 27.2888, 32.408, 42.7373, 53.0121, 73.3383, 93.5102, 174.027, 336.788", \
            "25.1613, 27.8211, 30.368, 35.4584, 40.617, 50.9277, 61.1282, 81.4111, 101.727, 183.352, 346.668", \
            "32.4021, 35.4598, 38.2675, 43.6444, 48.9015, 59.1709, 69.2708, 89.5321, 110.015, 192.26, 355.05", \
            "39.0369, 42.6683, 45.8733, 51.7133, 57.1583, 67.4624, 77.5021, 97.7446, 118.317, 200.683, 362.718", \
            "50.96, 55.9229, 60.0655, 67.0571, 73.0798, 83.8066, 93.9598, 114.29, 134.915, 216.857, 377.68", \
            "61.5388, 67.8751, 72.9846, 81.2226, 88.006, 99.6008, 110.206, 130.902, 151.563, 232.95, 393.365", \
            "71.0412, 78.7128, 84.7785, 94.3085, 101.976, 114.755, 126.076, 147.394, 168.147, 249.238, 409.955", \
            "79.649, 88.5883, 95.5897, 106.443, 115.072, 129.222, 141.412, 163.526, 184.477, 265.667, 427.202", \
            "94.7682, 106.015, 114.802, 128.323, 138.972, 156.072, 170.184, 194.236, 215.945, 298.468, 462.587"\
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "8.48151, 10.2733, 12.0883, 15.7184, 19.3339, 26.5713, 33.8567, 48.4804, 63.049, 120.579, 236.202", \
            "10.3269, 12.161, 13.9907, 17.6176, 21.2206, 28.4144, 35.6306, 50.112, 64.5578, 121.729, 236.858", \
            "14.3077, 16.2194, 18.0416, 21.6357, 25.2447, 32.4814, 39.706, 54.1153, 68.4964, 125.989, 241.867", \
            "21.5974, 23.8945, 25.9244, 29.74, 33.412, 40.5493, 47.6242, 61.9116, 76.3644, 134.447, 250.107", \
            "27.7519, 30.6311, 33.0746, 37.3826, 41.269, 48.4905, 55.5403, 69.8636, 84.4494, 142.906, 258.169", \
            "33.1675, 36.6845, 39.6058, 44.5113, 48.7271, 56.2637, 63.4552, 77.9343, 92.6169, 151.078, 265.771", \
            "42.833, 47.6011, 51.4404, 57.5852, 62.6377, 71.2516, 79.0508, 94.0253, 108.793, 166.793, 280.484", \
            "51.3806, 57.3476, 62.0487, 69.4356, 75.4396, 85.4449, 94.0902, 109.746, 124.614, 182.287, 295.718", \
            "58.9403, 66.0617, 71.6111, 80.2645, 87.2804, 98.8276, 108.452, 124.973, 140.075, 197.85, 311.717", \
            "65.6417, 73.8634, 80.2551, 90.2003, 98.2599, 111.415, 122.095, 139.646, 155.139, 213.471, 328.273", \
            "77.0325, 87.2652, 95.2885, 107.831, 117.99, 134.369, 147.241, 167.224, 183.917, 244.484, 362.03"\
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "14.0367, 19.1671, 24.3482, 34.7869, 45.2182, 65.9757, 86.7098, 128.303, 169.956, 335.61, 667.743", \
            "14.0319, 19.2031, 24.344, 34.578, 44.8263, 65.4472, 86.1507, 127.564, 168.844, 332.571, 661.971", \
            "14.4989, 19.5751, 24.6219, 34.6943, 44.8658, 65.468, 86.1464, 127.294, 168.217, 332.077, 663.927", \
            "17.1199, 21.7217, 26.3315, 35.7464, 45.5479, 65.8032, 86.2622, 127.062, 167.824, 332.634, 666.639", \
            "20.7975, 24.9679, 29.1473, 37.8403, 47.1061, 66.6145, 86.5661, 126.814, 167.411, 332.381, 666.231", \
            "24.8324, 28.7368, 32.6261, 40.8092, 49.612, 68.2946, 87.5847, 126.972, 167.131, 331.422, 664.683", \
            "33.102, 36.9601, 40.6476, 48.3277, 56.5092, 73.8075, 91.8044, 129.221, 168.091, 329.604, 661.02", \
            "41.1096, 45.3367, 49.126, 56.676, 64.5032, 80.8532, 97.8912, 133.706, 171.329, 329.565, 658.406", \
            "48.6218, 53.4108, 57.4499, 65.0564, 72.6851, 88.4137, 104.814, 139.524, 176.164, 331.454, 657.402", \
            "55.5847, 61.0004, 65.3562, 73.1312, 80.6699, 96.0095, 111.997, 145.962, 181.886, 334.823, 657.908", \
            "67.9844, 74.6235, 79.6665, 87.9746, 95.5645, 110.606, 126.199, 159.366, 194.455, 344.298, 662.374"\
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "9.55265, 12.961, 16.4516, 23.5037, 30.5484, 44.5441, 58.5038, 86.4901, 114.518, 225.874, 448.869", \
            "9.55632, 12.9126, 16.3557, 23.3007, 30.2808, 44.27, 58.239, 86.1269, 113.949, 224.462, 446.97", \
            "10.392, 13.5431, 16.8313, 23.5323, 30.3638, 44.2166, 58.1137, 85.8566, 113.565, 224.549, 447.702", \
            "13.6221, 16.288, 19.1575, 25.2182, 31.639, 44.9801, 58.5064, 85.805, 113.425, 225.216, 447.779", \
            "17.3964, 19.9342, 22.5999, 28.2032, 34.1962, 46.8208, 59.7861, 86.387, 113.714, 225.468, 447.866", \
            "21.0883, 23.7642, 26.4391, 31.8636, 37.5328, 49.4353, 61.789, 87.5536, 114.388, 225.213, 447.161", \
            "28.0884, 31.3284, 34.2994, 39.8025, 45.1372, 55.9715, 67.2804, 91.4161, 117.064, 224.775, 444.914", \
            "34.7412, 38.6146, 41.9614, 47.7575, 53.0377, 63.3504, 74.0173, 96.9504, 121.499, 225.796, 443.527", \
            "41.0273, 45.517, 49.2451, 55.4253, 60.8207, 71.0171, 81.3987, 103.574, 127.21, 228.487, 443.694", \
            "46.9079, 51.9804, 56.0858, 62.7055, 68.3224, 78.6599, 88.9845, 110.706, 133.645, 232.517, 445.355", \
            "57.5358, 63.6592, 68.4923, 76.0712, 82.2957, 93.3056, 103.864, 125.256, 147.373, 243.151, 452.078"\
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
      capacitance : 0.453821;
      rise_capacitance : 0.453821;
      fall_capacitance : 0.437219;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.480063;
      rise_capacitance : 0.479988;
      fall_capacitance : 0.480063;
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
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "12.4655, 14.3992, 16.3535, 20.2494, 24.1378, 31.8898, 39.5731, 69.6148, 99.2962, 129.213, 252.343", \
            "14.3159, 16.2918, 18.2934, 22.2379, 26.129, 33.8491, 41.5307, 71.9585, 102.16, 132.404, 254.727", \
            "18.3632, 20.3575, 22.3899, 26.3271, 30.1538, 37.7561, 45.4071, 76.0856, 106.525, 136.846, 258.093", \
            "26.4261, 28.5374, 30.6278, 34.5168, 38.2325, 45.7178, 53.3682, 84.1026, 114.513, 144.788, 265.51", \
            "34.1356, 36.4886, 38.7191, 42.7293, 46.48, 53.9943, 61.6585, 92.2044, 122.462, 152.727, 273.516", \
            "41.317, 44.0085, 46.4742, 50.7915, 54.7302, 62.4567, 70.1985, 100.503, 130.602, 160.887, 281.849", \
            "54.1295, 57.6404, 60.7473, 66.0328, 70.6693, 79.2544, 87.3377, 117.378, 147.269, 177.649, 298.944", \
            "65.3612, 69.7204, 73.5224, 79.9521, 85.4857, 95.2311, 103.863, 134.175, 164.073, 194.595, 316.154", \
            "84.9389, 90.8764, 95.988, 104.695, 112.111, 124.446, 134.54, 166.769, 197.282, 228.241, 350.392", \
            "102.166, 109.572, 115.909, 126.741, 135.922, 150.81, 162.547, 197.753, 229.441, 261.017, 384.069"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "10.7479, 12.4494, 14.1989, 17.6996, 21.1936, 28.1573, 35.0659, 62.241, 89.2715, 116.5, 227.487", \
            "12.5511, 14.2247, 15.9708, 19.476, 22.9732, 29.943, 36.8799, 64.3922, 91.7816, 119.179, 229.262", \
            "15.9183, 17.5652, 19.3205, 22.8347, 26.321, 33.2718, 40.228, 67.9819, 95.5481, 122.989, 232.448", \
            "22.1192, 23.8939, 25.7866, 29.4411, 32.9523, 39.8601, 46.7537, 74.3086, 101.777, 129.183, 238.633", \
            "27.8581, 29.825, 31.9048, 35.8364, 39.505, 46.5234, 53.4062, 80.7378, 108.048, 135.368, 244.64", \
            "33.0884, 35.2749, 37.5632, 41.8443, 45.7573, 53.0354, 60.0117, 87.3096, 114.541, 141.809, 250.86", \
            "42.2061, 44.9301, 47.6989, 52.7903, 57.3128, 65.3572, 72.7417, 100.501, 127.814, 155.123, 263.922", \
            "50.0571, 53.427, 56.7349, 62.6939, 67.874, 76.8167, 84.7752, 113.493, 141.1, 168.566, 277.312", \
            "63.4747, 68.249, 72.6779, 80.4003, 86.9162, 97.779, 107.086, 138.443, 167.008, 194.953, 303.983", \
            "74.7389, 80.9266, 86.4743, 95.9516, 103.812, 116.658, 127.383, 161.728, 191.536, 220.107, 329.909"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "15.373, 19.2485, 23.1863, 31.0575, 38.8755, 54.4057, 69.8629, 131.147, 192.088, 253.407, 503.182", \
            "15.1793, 19.1153, 23.0851, 30.9546, 38.737, 54.1868, 69.606, 131.312, 193.002, 254.84, 503.653", \
            "15.6558, 19.4929, 23.3743, 31.0698, 38.6971, 53.9394, 69.289, 131.333, 193.339, 255.074, 500.499", \
            "18.0037, 21.4727, 25.0214, 32.1106, 39.257, 53.934, 69.0468, 130.951, 192.872, 254.302, 497.811", \
            "21.4334, 24.6385, 27.9107, 34.4483, 41.1168, 55.1303, 69.8456, 130.867, 192.344, 253.706, 498.658", \
            "25.2655, 28.3413, 31.4362, 37.5705, 43.8601, 57.2984, 71.6122, 131.406, 192.075, 253.229, 499.956", \
            "33.0979, 36.2156, 39.193, 44.9111, 50.7366, 63.3292, 76.8777, 133.816, 192.415, 252.607, 500.517", \
            "40.6937, 44.1167, 47.1898, 52.8486, 58.4767, 70.5096, 83.389, 137.569, 194.123, 253.046, 499.571", \
            "54.9175, 59.3529, 62.9736, 69.1318, 74.8407, 86.3724, 98.3399, 148.526, 202.102, 258.855, 500.607", \
            "67.9175, 73.5945, 78.0087, 85.0979, 91.2355, 102.824, 114.375, 162.488, 214.538, 269.986, 507.625"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "11.964, 15.2554, 18.6003, 25.307, 31.9687, 45.1864, 58.332, 110.444, 162.291, 214.421, 425.997", \
            "11.9395, 15.2469, 18.5804, 25.2276, 31.8296, 44.9599, 58.0727, 110.553, 162.996, 215.512, 426.194", \
            "12.434, 15.6925, 18.9458, 25.4331, 31.9063, 44.8775, 57.9358, 110.541, 163.045, 215.388, 424.003", \
            "14.0735, 17.2744, 20.3672, 26.4794, 32.6424, 45.2594, 58.159, 110.433, 162.654, 214.721, 422.483", \
            "16.0616, 19.3238, 22.3649, 28.2369, 34.1473, 46.3935, 59.0533, 110.624, 162.42, 214.402, 423.067", \
            "18.256, 21.6262, 24.6788, 30.4376, 36.1931, 48.1689, 60.6098, 111.334, 162.556, 214.405, 424.132", \
            "22.9707, 26.589, 29.7493, 35.5277, 41.2032, 52.9093, 64.9825, 113.883, 163.761, 215.051, 425.509", \
            "27.7962, 31.674, 35.0024, 40.9878, 46.7591, 58.4144, 70.2136, 117.438, 166.004, 216.512, 426.01", \
            "37.1774, 41.6133, 45.3709, 52.0076, 58.186, 70.0528, 81.5548, 126.447, 173.056, 222.077, 427.915", \
            "46.0293, 51.0587, 55.2917, 62.6607, 69.315, 81.5554, 92.995, 136.758, 182.294, 230.277, 432.58"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x11) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "11.4874, 13.5407, 15.5388, 19.4637, 23.3392, 30.9876, 38.563, 68.6688, 98.6569, 128.696, 250.991", \
            "13.3351, 15.3762, 17.3861, 21.3371, 25.2361, 32.9276, 40.5292, 70.6006, 100.514, 130.476, 252.116", \
            "17.2954, 19.2772, 21.2617, 25.1944, 29.1019, 36.8712, 44.5978, 75.0757, 105.142, 135.176, 256.796", \
            "21.3113, 23.295, 25.2552, 29.1401, 33.0341, 40.8482, 48.6655, 79.4528, 109.621, 139.698, 261.483", \
            "25.2342, 27.329, 29.3334, 33.2265, 37.1135, 44.9438, 52.7967, 83.657, 113.827, 143.92, 265.78", \
            "32.5902, 35.1154, 37.375, 41.4688, 45.4029, 53.2428, 61.0856, 91.8048, 121.932, 152.078, 273.813", \
            "39.2768, 42.3348, 44.9692, 49.452, 53.539, 61.4624, 69.3021, 99.8907, 130.038, 160.268, 281.704", \
            "51.0323, 55.1264, 58.6198, 64.2388, 68.9548, 77.4527, 85.4922, 116.209, 146.536, 176.952, 297.926", \
            "61.291, 66.2921, 70.6413, 77.6251, 83.251, 92.7629, 101.281, 132.582, 163.164, 193.756, 314.683", \
            "79.1844, 85.8181, 91.7518, 101.486, 109.156, 121.258, 131.224, 164.607, 195.885, 226.889, 348.582", \
            "94.8943, 103.085, 110.463, 122.712, 132.358, 147.18, 158.836, 195.036, 227.324, 258.94, 382.241"\
          );
        }
        cell_fall (delay_template_11x11) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "10.4967, 12.2125, 13.9627, 17.4716, 20.9542, 27.8569, 34.7315, 62.0543, 89.3174, 116.631, 226.791", \
            "12.1948, 13.9344, 15.7142, 19.2415, 22.7024, 29.5291, 36.326, 63.4815, 90.6688, 117.926, 227.773", \
            "15.6887, 17.4382, 19.229, 22.7899, 26.2884, 33.1789, 40.054, 67.5578, 94.8755, 122.118, 231.553", \
            "19.1002, 20.9316, 22.7604, 26.3597, 29.8949, 36.8582, 43.8089, 71.5378, 98.9006, 126.13, 235.553", \
            "22.3319, 24.329, 26.2616, 29.9751, 33.5826, 40.6394, 47.6369, 75.3469, 102.638, 129.851, 239.39", \
            "28.1934, 30.644, 32.9052, 37.0175, 40.8593, 48.1556, 55.2244, 82.7083, 109.818, 137.024, 246.66", \
            "33.353, 36.2868, 38.9434, 43.5825, 47.7373, 55.3534, 62.5407, 89.9626, 116.998, 144.23, 253.708", \
            "42.1371, 45.9485, 49.433, 55.3256, 60.2867, 68.8147, 76.464, 104.443, 131.634, 158.976, 267.978", \
            "49.5628, 54.1484, 58.4377, 65.6782, 71.5813, 81.2844, 89.632, 118.792, 146.393, 173.921, 282.678", \
            "61.973, 68.0189, 73.7884, 83.5958, 91.4231, 103.759, 113.842, 146.326, 175.216, 203.364, 312.491", \
            "72.2051, 79.6573, 86.7489, 98.8344, 108.463, 123.446, 135.392, 171.782, 202.372, 231.455, 342.065"\
          );
        }
        rise_transition (delay_template_11x11) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "13.5042, 17.387, 21.2888, 29.0852, 36.8518, 52.2922, 67.6605, 128.94, 190.273, 251.844, 500.525", \
            "13.4522, 17.335, 21.253, 29.0635, 36.8363, 52.2996, 67.6817, 128.833, 189.862, 251.088, 498.781", \
            "13.8367, 17.465, 21.2524, 28.945, 36.68, 52.1609, 67.6154, 129.122, 190.402, 251.757, 499.038", \
            "14.7676, 18.0605, 21.637, 29.0801, 36.6605, 51.9327, 67.2693, 128.858, 190.553, 252.314, 500.173", \
            "16.1925, 19.2238, 22.6153, 29.772, 37.1077, 51.9817, 67.0435, 128.291, 190.163, 252.213, 500.731", \
            "19.8884, 22.5979, 25.7109, 32.3172, 39.1031, 53.044, 67.4432, 127.415, 189.032, 251.184, 500.264", \
            "24.0316, 26.6171, 29.5759, 35.7832, 42.1193, 55.2714, 69.085, 127.593, 188.544, 250.381, 498.844", \
            "32.4166, 35.1311, 38.0845, 44.0091, 49.9024, 62.1182, 75.0466, 130.766, 189.992, 250.647, 496.193", \
            "40.3967, 43.4997, 46.6724, 52.7423, 58.5744, 70.39, 82.7396, 136.157, 193.584, 252.831, 495.113", \
            "54.7611, 58.889, 62.7357, 69.5621, 75.6983, 87.4373, 99.2544, 149.616, 204.086, 260.847, 497.345", \
            "67.2068, 72.3942, 76.9838, 84.746, 91.3948, 103.508, 115.258, 164.091, 216.714, 271.828, 504.006"\
          );
        }
        fall_transition (delay_template_11x11) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.08, 1.44, 2.16, 2.88, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "11.9669, 15.2528, 18.5281, 25.1278, 31.7448, 44.9225, 58.0407, 110.24, 162.479, 214.888, 425.578", \
            "12.0067, 15.2788, 18.546, 25.1022, 31.6525, 44.7144, 57.7518, 109.833, 161.972, 214.25, 424.649", \
            "12.7369, 15.7576, 18.836, 25.1895, 31.6655, 44.7091, 57.7977, 110.239, 162.587, 214.869, 424.308", \
            "14.0608, 16.8407, 19.6695, 25.661, 31.9437, 44.8274, 57.869, 110.37, 162.865, 215.278, 424.692", \
            "15.6851, 18.3565, 21.0244, 26.6904, 32.7239, 45.3014, 58.1662, 110.306, 162.714, 215.192, 425.009", \
            "19.2352, 21.9286, 24.4963, 29.7472, 35.3179, 47.16, 59.5129, 110.322, 162.111, 214.444, 424.908", \
            "22.8299, 25.6623, 28.2904, 33.3981, 38.6654, 49.8928, 61.7466, 111.067, 162.015, 213.946, 424.131", \
            "29.7607, 32.898, 35.8057, 41.1264, 46.2789, 56.9158, 68.042, 114.743, 163.952, 214.728, 422.498", \
            "36.3178, 39.7163, 42.9328, 48.7599, 54.1691, 64.7898, 75.5352, 120.297, 167.935, 217.457, 422.08", \
            "48.4551, 52.3849, 56.1956, 63.1623, 69.3725, 80.6195, 91.2288, 133.751, 179.043, 226.459, 425.17", \
            "59.4318, 63.9861, 68.3918, 76.4226, 83.4275, 95.5109, 106.344, 147.998, 191.917, 237.974, 432.367"\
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
      capacitance : 0.457193;
      rise_capacitance : 0.457193;
      fall_capacitance : 0.447464;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.49063;
      rise_capacitance : 0.49063;
      fall_capacitance : 0.490242;
    }
    pin (B2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.531719;
      rise_capacitance : 0.531719;
      fall_capacitance : 0.530731;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.498055;
      rise_capacitance : 0.498055;
      fall_capacitance : 0.487636;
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
        cell_rise (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.9344, 22.6594, 25.3868, 36.2511, 57.8581, 100.601, 185.989, 358.461", \
            "21.8812, 24.6403, 27.3789, 38.2058, 59.8394, 102.851, 188.626, 360.998", \
            "25.6178, 28.3428, 31.0737, 41.9335, 63.5842, 106.719, 192.563, 364.35", \
            "32.7564, 35.4117, 38.0975, 48.9285, 70.4851, 113.72, 200.175, 372.213", \
            "46.026, 48.9784, 51.807, 62.8482, 84.4308, 127.527, 213.972, 385.999", \
            "57.9911, 61.5257, 64.7142, 76.5119, 98.6423, 141.784, 228.017, 399.868", \
            "68.8615, 73.0477, 76.6702, 89.4987, 112.49, 155.961, 242.256, 414.128", \
            "88.0461, 93.5428, 98.0989, 113.287, 138.381, 183.108, 270.306, 442.967", \
            "104.777, 111.517, 117.009, 134.61, 161.94, 208.387, 297.15, 471.317"\
          );
        }
        cell_fall (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.2481, 14.9942, 16.7217, 23.6599, 37.5329, 64.9546, 119.564, 229.005", \
            "15.0005, 16.7978, 18.5431, 25.4349, 39.2296, 66.5774, 121.225, 231.295", \
            "18.2634, 20.0753, 21.8467, 28.7863, 42.6339, 70.1706, 124.795, 234.808", \
            "24.712, 26.5721, 28.407, 35.3847, 49.0542, 76.7045, 131.821, 241.826", \
            "36.396, 38.5983, 40.6589, 48.2052, 62.1325, 89.8479, 145.028, 254.511", \
            "46.3153, 49.06, 51.4943, 60.1115, 75.1471, 103.449, 158.7, 267.847", \
            "55.0408, 58.4097, 61.2866, 71.1548, 87.6019, 116.785, 172.335, 281.439", \
            "70.0747, 74.7562, 78.5909, 91.0565, 110.402, 141.688, 198.399, 308.188", \
            "82.8626, 88.8164, 93.6071, 108.58, 130.621, 164.153, 222.499, 333.684"\
          );
        }
        rise_transition (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "25.329, 30.5483, 35.7814, 56.5978, 98.2349, 181.277, 346.634, 680.169", \
            "25.3166, 30.5759, 35.8187, 56.616, 98.346, 181.798, 347.574, 681.397", \
            "25.3813, 30.6835, 35.9374, 56.628, 98.006, 181.316, 347.519, 679.934", \
            "26.2173, 31.397, 36.5791, 57.223, 98.3314, 181.39, 348.805, 680.757", \
            "30.1147, 34.7588, 39.516, 59.2071, 99.244, 180.652, 347.216, 680.827", \
            "35.4374, 39.865, 44.3659, 63.241, 102.001, 181.298, 345.942, 680.57", \
            "41.0649, 45.5801, 50.0359, 68.5089, 106.416, 184.082, 346.613, 680.49", \
            "52.1114, 57.2524, 61.9808, 80.499, 117.856, 194.021, 353.5, 684.184", \
            "62.5867, 68.5603, 73.7839, 93.0286, 130.779, 207.003, 365.29, 693.424"\
          );
        }
        fall_transition (delay_template_9x8) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.54, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.4945, 20.7686, 24.0373, 37.1376, 63.6117, 116.415, 221.044, 430.558", \
            "17.569, 20.8458, 24.089, 37.1257, 63.5861, 116.322, 220.848, 432.123", \
            "17.8269, 21.0893, 24.2958, 37.2127, 63.4222, 115.863, 220.407, 431.524", \
            "19.506, 22.5828, 25.6177, 38.1509, 63.8379, 116.002, 221.699, 431.741", \
            "24.5186, 27.2833, 30.0476, 41.8684, 66.1775, 116.327, 221.228, 431.321", \
            "30.146, 32.9247, 35.6272, 47.0908, 70.3179, 118.456, 221.514, 431.663", \
            "35.6951, 38.6914, 41.4843, 52.9249, 75.5218, 122.173, 223.179, 432.01", \
            "46.2009, 49.8966, 53.1069, 65.0808, 87.2572, 132.286, 230.007, 434.878", \
            "56.0638, 60.5549, 64.3029, 77.1909, 99.587, 144.127, 239.961, 441.482"\
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_11x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "19.4559, 25.0556, 35.9945, 46.8189, 57.5954, 100.587, 186.434, 359.473", \
            "21.2846, 26.9229, 37.7852, 48.5759, 59.351, 102.421, 188.276, 360.86", \
            "24.8256, 30.4295, 41.3347, 52.2438, 63.1314, 106.523, 192.721, 365.301", \
            "31.6532, 37.1306, 47.985, 59.077, 70.1497, 113.795, 199.945, 372.438", \
            "38.3331, 43.972, 54.9252, 66.0932, 77.1942, 120.682, 206.677, 379.553", \
            "44.7682, 50.745, 61.9593, 73.1972, 84.2793, 127.555, 213.529, 386.813", \
            "56.6766, 63.5941, 75.6979, 87.2102, 98.3058, 141.38, 227.564, 401.207", \
            "67.3104, 75.3398, 88.6709, 100.674, 111.925, 155.158, 241.701, 415.222", \
            "76.8586, 86.0756, 100.831, 113.493, 125.031, 168.713, 255.709, 428.979", \
            "85.5228, 95.9616, 112.239, 125.666, 137.593, 181.943, 269.48, 442.574", \
            "100.839, 113.738, 133.109, 148.221, 161.119, 207.27, 296.129, 469.365"\
          );
        }
        cell_fall (delay_template_11x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "13.3457, 16.8487, 23.871, 30.8204, 37.6964, 64.9908, 119.792, 229.389", \
            "15.0385, 18.5487, 25.5627, 32.4948, 39.3585, 66.6397, 121.169, 230.613", \
            "18.638, 22.1999, 29.1925, 36.1262, 43.0143, 70.4266, 125.042, 234.578", \
            "25.7297, 29.51, 36.4688, 43.4209, 50.356, 77.8236, 132.593, 242.372", \
            "32.3327, 36.5292, 43.7728, 50.8759, 57.8697, 85.1844, 139.872, 250.076", \
            "38.3954, 43.1003, 50.8862, 58.2676, 65.3702, 92.5937, 147.184, 257.555", \
            "49.0478, 54.9559, 64.2401, 72.4188, 79.9094, 107.449, 162.168, 272.496", \
            "58.1252, 65.3582, 76.3655, 85.5396, 93.6105, 122.099, 177.378, 287.567", \
            "66.0418, 74.6217, 87.3992, 97.6667, 106.441, 136.299, 192.401, 302.491", \
            "73.0893, 82.9891, 97.5155, 108.911, 118.455, 149.916, 206.986, 317.085", \
            "85.3339, 97.7017, 115.566, 129.194, 140.338, 175.294, 234.56, 345.11"\
          );
        }
        rise_transition (delay_template_11x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "23.4883, 34.1433, 55.0918, 75.8699, 96.6576, 179.912, 346.14, 680.594", \
            "23.4662, 33.9315, 54.6143, 75.2603, 95.9857, 179.149, 344.899, 678.193", \
            "23.6313, 33.8911, 54.6792, 75.4964, 96.3487, 179.806, 345.913, 679.552", \
            "24.4028, 34.3124, 55.0474, 75.9605, 96.8923, 180.398, 346.219, 679.974", \
            "26.0935, 35.729, 56.0789, 76.6449, 97.2951, 180.172, 345.723, 680.987", \
            "28.4072, 37.7986, 57.6395, 77.713, 97.9527, 179.906, 345.122, 681.948", \
            "33.9558, 42.9827, 61.9573, 81.2077, 100.715, 180.698, 344.416, 682.24", \
            "39.901, 48.7799, 67.3412, 86.1691, 105.222, 183.509, 344.981, 681.383", \
            "45.7895, 54.7215, 73.2672, 91.9865, 110.814, 187.803, 346.965, 680.886", \
            "51.4489, 60.5963, 79.3927, 98.1993, 116.958, 193.036, 350.183, 681.387", \
            "61.9089, 71.83, 91.5414, 110.814, 129.702, 204.891, 359.202, 685.542"\
          );
        }
        fall_transition (delay_template_11x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 200, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "17.5383, 24.0561, 37.3915, 50.6255, 63.7439, 115.966, 220.99, 431.167", \
            "17.7017, 24.1309, 37.2428, 50.3659, 63.4485, 115.701, 220.266, 429.84", \
            "18.1546, 24.3033, 37.2011, 50.3239, 63.4779, 116.063, 220.764, 430.66", \
            "20.6556, 26.1444, 38.2048, 51.1338, 64.2632, 116.644, 220.861, 431.662", \
            "24.2084, 29.4067, 40.8186, 53.33, 66.11, 117.237, 220.34, 432.653", \
            "28.0795, 33.2264, 44.2468, 56.2921, 68.5979, 118.175, 219.98, 433.112", \
            "35.7958, 41.1842, 52.0004, 63.321, 74.7471, 121.444, 220.497, 432.697", \
            "43.018, 48.8368, 59.983, 70.9789, 81.8119, 126.312, 222.767, 432.044", \
            "49.6887, 56.0132, 67.8024, 78.7871, 89.2878, 132.24, 226.488, 432.27", \
            "55.8731, 62.7549, 75.3448, 86.5165, 96.8766, 138.803, 231.287, 433.681", \
            "67.0944, 75.2164, 89.53, 101.361, 111.804, 152.793, 242.893, 439.685"\
          );
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "19.1277, 24.6022, 30.2956, 35.9095, 46.8484, 57.568, 78.8364, 100.149, 143.048, 186.185, 359.899", \
            "20.8241, 26.3771, 32.039, 37.6097, 48.4759, 59.1426, 80.3887, 101.757, 144.732, 187.747, 359.754", \
            "24.2224, 29.5951, 35.2349, 40.8368, 51.8201, 62.6222, 84.1302, 105.713, 148.94, 192.047, 363.792", \
            "31.3501, 36.5235, 42.1533, 47.7666, 58.8003, 69.6914, 91.3825, 113.064, 156.36, 199.517, 371.557", \
            "38.4303, 43.8463, 49.577, 55.1982, 66.1829, 77.0607, 98.7899, 120.48, 163.674, 206.697, 378.426", \
            "45.0506, 50.9657, 56.8916, 62.5804, 73.6082, 84.5358, 106.364, 128.084, 171.187, 214.075, 385.393", \
            "56.9356, 64.2355, 70.78, 76.8131, 88.2673, 99.5004, 121.693, 143.525, 186.558, 229.313, 400.156", \
            "67.4847, 76.3459, 83.7179, 90.3122, 102.527, 114.249, 136.944, 158.939, 201.997, 244.735, 415.546", \
            "85.9346, 97.883, 107.183, 115.218, 129.429, 142.395, 166.351, 188.808, 232.127, 274.999, 446.31", \
            "101.873, 116.744, 128.055, 137.649, 154.049, 168.387, 193.792, 216.895, 260.793, 304.012, 476.309"\
          );
        }
        cell_fall (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "11.6745, 15.1903, 18.7416, 22.2529, 29.2012, 36.0935, 49.8089, 63.4982, 90.8524, 118.204, 228.511", \
            "13.4898, 16.9982, 20.5289, 24.0228, 30.9195, 37.7566, 51.4243, 65.1351, 92.5215, 119.791, 229.353", \
            "16.9646, 20.3973, 23.9119, 27.4219, 34.393, 41.3149, 55.1307, 68.9389, 96.4036, 123.717, 233.469", \
            "23.6353, 27.4066, 31.08, 34.6265, 41.5734, 48.455, 62.2329, 76.0426, 103.59, 131.065, 241.154", \
            "29.7199, 34.2249, 38.3333, 42.0823, 49.1158, 55.9287, 69.5281, 83.2522, 110.8, 138.299, 247.888", \
            "35.0781, 40.4451, 45.1335, 49.2308, 56.584, 63.4928, 77.0931, 90.7861, 118.311, 145.779, 254.701", \
            "44.2068, 51.3556, 57.2902, 62.2534, 70.6747, 78.1932, 92.3941, 106.314, 133.954, 161.401, 269.345", \
            "52.0944, 60.8842, 67.9702, 73.8171, 83.5333, 91.9594, 107.25, 121.681, 149.667, 177.19, 284.733", \
            "65.7439, 77.2594, 86.3158, 93.8143, 106.216, 116.705, 134.674, 150.496, 179.581, 207.45, 315.124", \
            "77.2586, 91.0941, 101.882, 110.897, 125.863, 138.373, 159.075, 176.446, 206.96, 235.417, 343.972"\
          );
        }
        rise_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "23.4959, 33.7843, 44.4147, 54.9975, 75.9121, 96.6393, 137.96, 179.34, 262.48, 346.081, 682.087", \
            "23.5592, 33.8921, 44.4432, 54.9317, 75.7044, 96.3513, 137.645, 179.081, 262.245, 345.528, 678.022", \
            "23.7131, 33.9129, 44.4243, 54.9024, 75.6788, 96.3571, 137.786, 179.405, 262.867, 346.191, 676.915", \
            "25.0365, 34.5529, 44.711, 54.9919, 75.6072, 96.3085, 137.969, 179.8, 263.468, 346.813, 677.684", \
            "27.6288, 36.6211, 46.2814, 56.1529, 76.2131, 96.6601, 138.265, 180.159, 263.744, 346.873, 678.358", \
            "31.0291, 39.788, 48.9775, 58.3788, 77.7051, 97.6831, 138.784, 180.376, 263.462, 346.232, 678.433", \
            "38.7866, 47.6279, 56.2012, 64.8672, 82.8716, 101.764, 141.111, 181.308, 262.45, 344.198, 677.547", \
            "46.6256, 55.9088, 64.2773, 72.5685, 89.7141, 107.715, 145.31, 183.944, 262.807, 343.315, 676.749", \
            "61.1119, 71.6573, 80.2477, 88.3892, 104.76, 121.714, 156.956, 193.279, 268.443, 346.56, 676.833", \
            "73.9047, 85.7878, 94.9107, 103.251, 119.531, 136.082, 170.17, 205.237, 278.175, 354.528, 679.957"\
          );
        }
        fall_transition (delay_template_10x11) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04");
          values ( \
            "15.715, 22.2187, 28.9092, 35.5987, 48.8621, 61.9951, 88.095, 114.178, 166.528, 219.119, 430.667", \
            "15.9222, 22.3222, 28.9085, 35.5375, 48.7285, 61.8181, 87.9183, 114.067, 166.46, 218.841, 428.498", \
            "16.4526, 22.4006, 28.8265, 35.3922, 48.5346, 61.6192, 87.79, 114.053, 166.61, 218.989, 427.783", \
            "19.1916, 24.3837, 30.3661, 36.6025, 49.2733, 62.0699, 87.9432, 114.035, 166.413, 218.785, 428.442", \
            "22.8089, 27.7102, 33.3134, 39.1672, 51.1963, 63.5502, 88.8731, 114.576, 166.344, 218.354, 428.416", \
            "26.5507, 31.4733, 36.8129, 42.3404, 53.7976, 65.7305, 90.4481, 115.664, 166.651, 218.164, 428.089", \
            "33.901, 39.3074, 44.446, 49.5945, 60.2922, 71.5651, 95.12, 119.296, 168.647, 219.092, 427.664", \
            "40.9857, 47.0596, 52.2966, 57.3671, 67.7316, 78.5752, 101.18, 124.426, 172.256, 221.62, 427.947", \
            "54.3695, 61.8005, 67.6166, 72.9609, 83.3167, 93.7513, 115.098, 136.956, 182.332, 229.729, 430.578", \
            "66.7222, 75.4657, 82.0147, 87.82, 98.5254, 108.87, 129.527, 150.514, 194.233, 240.152, 435.982"\
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "20.0823, 25.4966, 36.391, 47.2942, 58.0847, 101.039, 187.24, 359.464", \
            "21.7335, 27.1749, 38.1514, 49.122, 60.008, 103.176, 189.428, 362.388", \
            "25.2972, 30.6894, 41.6601, 52.6782, 63.6229, 106.721, 192.328, 365.364", \
            "32.5948, 37.8464, 48.8363, 59.9352, 70.9616, 114.239, 199.672, 372.394", \
            "39.9191, 45.3304, 56.4113, 67.5592, 78.6147, 121.965, 207.62, 380.321", \
            "46.9335, 52.7533, 64.0451, 75.2783, 86.3598, 129.651, 215.453, 388.05", \
            "59.6113, 66.6593, 78.905, 90.5829, 101.851, 145.081, 230.925, 402.831", \
            "70.7442, 79.1038, 92.8096, 105.343, 117.039, 160.54, 246.393, 417.507", \
            "90.0645, 100.683, 117.873, 132.799, 145.786, 190.707, 277.107, 447.728", \
            "106.991, 119.598, 140.272, 157.656, 172.103, 219.236, 307.011, 478.633"\
          );
        }
        cell_fall (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "11.841, 15.2943, 22.2374, 29.1072, 35.9599, 63.5945, 118.948, 228.722", \
            "13.5151, 17.0582, 23.968, 30.8929, 37.8188, 65.466, 120.558, 230.649", \
            "16.7377, 20.3277, 27.2817, 34.2835, 41.2838, 68.9469, 123.628, 233.595", \
            "22.9337, 26.6447, 33.7216, 40.7526, 47.7587, 75.4733, 130.211, 239.929", \
            "28.5381, 32.6554, 40.1209, 47.2827, 54.327, 82.0658, 136.963, 246.642", \
            "33.6404, 38.2932, 46.3141, 53.7184, 60.8664, 88.6636, 143.597, 253.178", \
            "42.682, 48.5091, 57.8762, 66.0374, 73.6079, 101.876, 156.767, 265.92", \
            "50.654, 57.6155, 68.4428, 77.5958, 85.7995, 115.025, 170.034, 278.724", \
            "64.7047, 73.6791, 87.3961, 98.7597, 108.481, 140.465, 196.406, 304.628", \
            "77.0314, 87.8596, 104.292, 117.77, 129.025, 164.141, 221.649, 330.16"\
          );
        }
        rise_transition (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "25.4566, 35.8364, 56.7753, 77.7717, 98.6885, 182.159, 349.609, 683.769", \
            "25.4028, 35.7695, 56.7256, 77.7145, 98.6662, 182.321, 349.923, 685.409", \
            "25.373, 35.7209, 56.6155, 77.6333, 98.6633, 182.399, 348.855, 682.993", \
            "26.7654, 36.7453, 56.9063, 77.5169, 98.3437, 181.871, 347.395, 680.526", \
            "29.8031, 39.2674, 58.2919, 78.1555, 98.4952, 181.349, 347.249, 681.86", \
            "33.3612, 42.4453, 60.4939, 79.6555, 99.4926, 181.437, 347.63, 683.909", \
            "40.7706, 49.6951, 66.6277, 84.7189, 103.654, 183.331, 348.596, 686.083", \
            "48.1502, 57.4151, 73.9597, 91.3352, 109.525, 186.731, 349.662, 686.047", \
            "62.1936, 72.7391, 89.5072, 106.087, 123.195, 196.06, 353.709, 685.859", \
            "75.0004, 87.0673, 104.625, 120.913, 137.393, 207.397, 361.138, 689.168"\
          );
        }
        fall_transition (delay_template_10x8) {
          index_1 ("5, 10, 20, 40, 60, 80, 120, 160, 240, 320");
          index_2 ("0.36, 0.72, 1.44, 2.16, 2.88, 5.76, 11.52, 23.04");
          values ( \
            "15.7708, 22.2299, 35.4956, 48.7493, 61.9044, 114.428, 219.974, 430.26", \
            "15.8802, 22.3043, 35.472, 48.723, 61.9335, 114.573, 220.044, 431.089", \
            "16.2102, 22.4582, 35.4479, 48.6583, 61.8655, 114.428, 219.328, 429.909", \
            "17.9325, 23.844, 36.4154, 49.4028, 62.4448, 114.577, 218.776, 428.496", \
            "20.3784, 26.1037, 38.1507, 50.7888, 63.572, 115.08, 218.982, 428.877", \
            "23.1018, 28.713, 40.2931, 52.5974, 65.1106, 115.85, 219.428, 429.789", \
            "28.8092, 34.4367, 45.4849, 57.2878, 69.3152, 118.402, 220.747, 431.124", \
            "34.4979, 40.3787, 51.3177, 62.8454, 74.5135, 122.122, 222.712, 431.73", \
            "45.1896, 51.9673, 63.3864, 74.7983, 86.0629, 131.495, 228.551, 433.321", \
            "54.8413, 62.7526, 75.0709, 86.6404, 97.7523, 141.877, 236.255, 436.838"\
          );
        }
      }
    }
  }
}
