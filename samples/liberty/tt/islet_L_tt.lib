/* Sample of INVx1_ASAP7_75t_L, NAND2xp5_ASAP7_75t_L, written by islet char --sample ci */
library (islet_L_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_template_8x8_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
    index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
  }
  lu_table_template (delay_template_8x8_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
    index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
  }
  power_lut_template (power_template_8x8_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
    index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
  }
  power_lut_template (power_template_8x8_2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
    index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
  }
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : 0.7;
    vimin : 0;
    vimax : 0.7;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.7;
    vomin : 0;
    vomax : 0.7;
  }
  cell (INVx1_ASAP7_75t_L) {
    area : 0.04374;
    pg_pin (VDD) {
      direction : input;
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      direction : input;
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 291.265678;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 383.57939;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 337.422534;
      related_pg_pin : VDD;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_capacitance : 46.08;
      output_voltage : default_VDD_VSS_output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "5.5849323, 7.62137891, 11.239436, 17.7161001, 29.3829572, 50.469305, 88.6300781, 157.715138", \
            "6.63511318, 8.65626001, 12.2779667, 18.7691134, 30.4519787, 51.5519138, 89.7252467, 158.831296", \
            "8.35626305, 10.6251889, 14.2240324, 20.7127834, 32.4058894, 53.5191667, 91.7055662, 160.826581", \
            "10.5937819, 13.5289644, 17.8033181, 24.3080689, 35.9896407, 57.1059167, 95.3006312, 164.434251", \
            "13.6097375, 17.3688015, 22.8779258, 30.7662293, 42.5747139, 63.6625524, 101.846137, 170.979272", \
            "17.7635939, 22.5422738, 29.6033599, 39.7991127, 54.2477898, 75.6627173, 113.78957, 182.887132", \
            "23.5815703, 29.6792945, 38.6701932, 51.7422535, 70.442317, 96.7824773, 135.59955, 204.590169", \
            "31.8471911, 39.6846406, 51.1851456, 67.8499874, 91.8307841, 125.94465, 173.83114, 244.17104" \
          );
        }
        rise_transition (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "7.60719961, 11.9216964, 19.8819176, 34.3034895, 60.4281967, 107.752708, 193.479616, 348.768872", \
            "8.28033524, 12.3337874, 19.9936601, 34.3036469, 60.4284019, 107.752771, 193.479508, 348.76861", \
            "9.92458252, 13.6728012, 20.9164627, 34.6757289, 60.4284832, 107.75286, 193.479542, 348.767654", \
            "13.165371, 16.724648, 23.4538, 36.4789278, 61.2767503, 107.786898, 193.479026, 348.768311", \
            "17.4919965, 22.148589, 29.0142749, 41.1778648, 64.6830475, 109.470784, 193.584729, 348.766323", \
            "23.8984391, 29.7022236, 38.4195967, 51.230774, 73.2862223, 115.78091, 196.776769, 349.005293", \
            "33.7223631, 40.9254586, 51.7911695, 67.8908585, 91.4338396, 131.450734, 208.346751, 354.927861", \
            "49.0915411, 58.1786062, 71.7067082, 91.7792249, 121.274275, 164.23107, 236.812177, 376.023823" \
          );
        }
        cell_fall (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "4.98731309, 6.70597294, 9.76081293, 15.2390333, 25.1192656, 42.987072, 75.3324945, 133.900888", \
            "5.9662877, 7.68488269, 10.7490452, 16.239564, 26.131024, 44.0076951, 76.3620424, 134.946911", \
            "7.29838849, 9.43594574, 12.5768609, 18.0740886, 27.9748885, 45.8602175, 78.2226998, 136.818598", \
            "8.8963496, 11.6655264, 15.6685422, 21.4401183, 31.3433258, 49.2319112, 81.5982378, 140.201028", \
            "10.7729263, 14.3500391, 19.5531391, 26.9545787, 37.4950939, 55.3796237, 87.7373097, 146.335489", \
            "12.8342832, 17.4524632, 24.1894773, 33.825089, 47.3946637, 66.5763852, 98.9201683, 157.487976", \
            "14.8127029, 20.7795024, 29.4935338, 41.9873524, 59.6682598, 84.4176071, 119.255306, 177.791484", \
            "16.1139434, 23.8194522, 35.0900059, 51.2683937, 74.2126359, 106.475998, 151.481459, 214.679796" \
          );
        }
        fall_transition (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "6.060839, 9.39489277, 15.6595716, 27.0296358, 47.6267122, 84.937185, 152.523358, 274.950874", \
            "6.79358962, 9.92327497, 15.8741908, 27.0298507, 47.6267208, 84.9371676, 152.523055, 274.951537", \
            "8.53879025, 11.3801778, 16.9503015, 27.6144211, 47.6922958, 84.9372465, 152.523586, 274.952498", \
            "11.4170085, 14.6302982, 19.7160619, 29.7047388, 48.8912949, 85.1346294, 152.523617, 274.950957", \
            "15.6386704, 19.4796628, 25.4235294, 34.8340396, 52.8302105, 87.4426494, 152.955678, 274.950517", \
            "22.2299737, 26.9366324, 34.0910255, 45.001511, 62.2249037, 94.7330526, 157.284702, 275.81093", \
            "32.5567158, 38.5411257, 47.3743943, 60.5652633, 80.4859976, 111.846604, 170.644149, 283.800096", \
            "48.8426737, 56.7059409, 68.024613, 84.3809922, 108.521404, 144.774269, 201.732636, 308.158909" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "0.245227598, 0.251801293, 0.257796113, 0.262328805, 0.265359378, 0.267186042, 0.267938764, 0.267344892", \
            "0.24039217, 0.246025198, 0.252508983, 0.258348816, 0.262710467, 0.265548402, 0.266977374, 0.266683486", \
            "0.242530698, 0.244722513, 0.249073724, 0.254574141, 0.259667307, 0.26347882, 0.265707743, 0.266014353", \
            "0.258616406, 0.255451958, 0.254144795, 0.25549435, 0.258712426, 0.262225859, 0.264755145, 0.265506061", \
            "0.299840542, 0.290181276, 0.280176113, 0.272145647, 0.267744628, 0.26654674, 0.266832797, 0.266709599", \
            "0.386720905, 0.36948536, 0.348386242, 0.325730526, 0.30531182, 0.29026281, 0.280824159, 0.274978253", \
            "0.557229722, 0.531167997, 0.496549017, 0.454444924, 0.408697248, 0.365735124, 0.331213103, 0.306668348", \
            "0.880326694, 0.844278331, 0.793634738, 0.727239526, 0.646914134, 0.55927049, 0.475349292, 0.405455576" \
          );
        }
        fall_power (power_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "-0.0535960544, -0.0481444528, -0.0436035712, -0.0403819549, -0.0383071885, -0.0370295404, -0.0362201126, -0.0357260357", \
            "-0.0584616786, -0.0529816064, -0.0475263204, -0.0431177988, -0.0400500361, -0.0381011599, -0.036906105, -0.0361527555", \
            "-0.0584120546, -0.0551141542, -0.0504952387, -0.045787243, -0.0419939106, -0.03936432, -0.0377059721, -0.0366889177", \
            "-0.046435112, -0.0479944483, -0.0474986162, -0.0451955577, -0.0422997133, -0.0398212793, -0.0380805705, -0.0369801208", \
            "-0.0107554395, -0.0196569941, -0.0275016297, -0.032679536, -0.0350727918, -0.0357585734, -0.0358166329, -0.0357341887", \
            "0.0696746926, 0.0509741104, 0.0302284811, 0.0105628626, -0.00528081576, -0.0164596914, -0.0238077775, -0.0285252924", \
            "0.233293555, 0.20255282, 0.164051704, 0.121418649, 0.0800625253, 0.0446964661, 0.0174183131, -0.00209979102", \
            "0.54925611, 0.504847292, 0.444416659, 0.369619451, 0.287093674, 0.206281649, 0.135409541, 0.0788831542" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.638082986;
      rise_capacitance : 0.638094786;
      fall_capacitance : 0.638071186;
      input_voltage : default_VDD_VSS_input;
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
    area : 0.05832;
    pg_pin (VDD) {
      direction : input;
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      direction : input;
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 114.437171;
      when : "!A & !B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 284.103407;
      when : "!A & B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 291.106517;
      when : "A & !B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 511.386133;
      when : "A & B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 300.258307;
      related_pg_pin : VDD;
    }
    pin (Y) {
      direction : output;
      function : "(!A) + (!B)";
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_capacitance : 23.04;
      output_voltage : default_VDD_VSS_output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "6.48351286, 8.01101487, 10.7298772, 15.5957157, 24.3521995, 40.1656454, 68.7592445, 120.475057", \
            "7.52811157, 9.05240884, 11.7751353, 16.6512231, 25.4203256, 41.2456553, 69.8527095, 121.595818", \
            "9.44265911, 11.0337518, 13.7403439, 18.6099863, 27.3825054, 43.2174757, 71.8370732, 123.599116", \
            "12.0878529, 14.1318247, 17.3176023, 22.2464877, 30.9975911, 46.8239118, 75.4475221, 127.224359", \
            "15.7673908, 18.3449131, 22.3956782, 28.527752, 37.656674, 53.4379649, 82.0351294, 133.810235", \
            "21.0707401, 24.2849321, 29.3768008, 37.1787964, 48.7380866, 65.5673831, 94.0853677, 145.806371", \
            "28.9684107, 32.9905187, 39.3462113, 49.1322684, 63.8267273, 85.282738, 116.121341, 167.710619", \
            "41.0305184, 46.1168213, 54.1090855, 66.3465842, 84.7587894, 112.010704, 151.440704, 207.692911" \
          );
        }
        rise_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "8.68458024, 11.9407954, 17.9016094, 28.7153354, 48.3063185, 83.7893152, 148.050369, 264.438835", \
            "9.23584796, 12.3178605, 18.0588228, 28.7202342, 48.3065561, 83.7891958, 148.050946, 264.43828", \
            "10.7137099, 13.5878426, 19.0248271, 29.2637202, 48.3941915, 83.7893416, 148.05053, 264.436553", \
            "13.8957304, 16.5336095, 21.5898465, 31.263149, 49.6119154, 84.070447, 148.051095, 264.437712", \
            "18.4239948, 21.8207465, 27.1193782, 36.1492774, 53.4842933, 86.5023535, 148.695204, 264.438261", \
            "25.1237689, 29.3350124, 35.9657365, 46.147197, 62.5397532, 93.7572488, 153.332791, 265.753398", \
            "35.3715819, 40.5907982, 48.800611, 61.4180385, 80.422711, 110.337284, 166.70952, 274.390766", \
            "51.5300496, 58.0872255, 68.2640081, 83.8431326, 107.393529, 142.448024, 196.896164, 298.847634" \
          );
        }
        cell_fall (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "5.72988804, 7.18061909, 9.76461625, 14.3989338, 22.7543467, 37.8621771, 65.2121095, 114.708148", \
            "6.33502994, 7.7920169, 10.3880762, 15.0369338, 23.4048429, 38.5213172, 65.8748293, 115.408858", \
            "7.08179367, 8.75910572, 11.4906494, 16.1491956, 24.5303058, 39.6576721, 67.0186074, 116.553732", \
            "8.0049919, 9.97052793, 13.1051579, 18.1649521, 26.575195, 41.7102012, 69.0775554, 118.616538", \
            "8.92084074, 11.3893558, 15.1759405, 21.0049378, 30.2212366, 45.4687984, 72.8315486, 122.365404", \
            "9.45845872, 12.6385648, 17.4528678, 24.6024854, 35.3443769, 52.1012997, 79.7058875, 129.211352", \
            "9.03563578, 13.106695, 19.2971192, 28.4229232, 41.6978574, 61.3510411, 91.7669339, 141.738108", \
            "6.33564407, 11.5648979, 19.5372494, 31.3072338, 48.3026883, 72.6940673, 108.49069, 163.644297" \
          );
        }
        fall_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "7.21677668, 10.238623, 15.7562088, 25.7736614, 43.9262236, 76.8101288, 136.378922, 244.285844", \
            "7.66050847, 10.5752174, 15.9478353, 25.8049544, 43.9260733, 76.8101342, 136.377992, 244.285709", \
            "8.79304618, 11.5043045, 16.6750837, 26.3204636, 44.1227209, 76.8094864, 136.377409, 244.283234", \
            "11.0091703, 13.8612889, 18.6291189, 27.80274, 45.1149208, 77.2634954, 136.383778, 244.284372", \
            "14.7491701, 17.6908394, 22.8295603, 31.6536098, 48.036931, 79.1839379, 137.279416, 244.32992", \
            "21.3176672, 24.4845415, 29.8904119, 39.1954677, 55.2771192, 84.7385039, 140.911102, 245.987708", \
            "31.8667328, 35.6685813, 41.821982, 51.8934596, 68.8497946, 98.0357814, 151.241106, 252.739368", \
            "48.1613044, 53.1217248, 60.8686165, 72.7967384, 91.5662206, 122.511904, 175.431724, 271.704389" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "5.81273012, 7.40672841, 10.1990554, 15.1278566, 23.9290974, 39.7709727, 68.3819233, 120.11038", \
            "6.81952591, 8.38973916, 11.1811491, 16.132303, 24.9640229, 40.8334867, 69.4681373, 121.225435", \
            "8.52285214, 10.325283, 13.0772385, 18.0197055, 26.8698658, 42.7673261, 71.430146, 123.216635", \
            "10.7399433, 13.0288838, 16.4812555, 21.5767311, 30.4063634, 46.3129365, 74.9997052, 126.816873", \
            "13.8313881, 16.7243767, 21.1235636, 27.6010884, 36.9751523, 52.8428968, 81.5238023, 133.358778", \
            "18.230576, 21.8883494, 27.4615892, 35.7396696, 47.7290542, 64.8681825, 93.4820923, 145.289852", \
            "24.5699051, 29.249621, 36.3348394, 46.8424437, 62.1858793, 84.1795249, 115.394101, 167.092472", \
            "33.8371484, 39.8819437, 48.9891695, 62.3969329, 81.9038872, 110.072016, 150.201132, 206.915804" \
          );
        }
        rise_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "7.19194785, 10.4830905, 16.447166, 27.2523761, 46.827193, 82.2872823, 146.521001, 262.876674", \
            "7.7903424, 10.8230757, 16.5407601, 27.252474, 46.8272694, 82.286722, 146.520955, 262.877088", \
            "9.40481352, 12.1767864, 17.5330256, 27.7325673, 46.8696355, 82.2871118, 146.520712, 262.879046", \
            "12.6470514, 15.298143, 20.1986788, 29.762645, 48.0588085, 82.5215235, 146.521188, 262.87751", \
            "16.854735, 20.4480918, 25.9815759, 34.7718835, 51.9706986, 84.9211579, 147.118482, 262.879087", \
            "23.2296191, 27.6615022, 34.5444001, 44.9576206, 61.186606, 92.234524, 151.725783, 264.148302", \
            "33.1577096, 38.6455611, 47.1373077, 60.0459278, 79.2975171, 109.041306, 165.188979, 272.756457", \
            "48.7888843, 55.7712028, 66.3859109, 82.3437791, 106.222297, 141.514402, 195.727223, 297.355137" \
          );
        }
        cell_fall (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "5.55840541, 7.04271816, 9.66019178, 14.321826, 22.6952711, 37.8117146, 65.1572806, 114.660672", \
            "6.43226733, 7.91210999, 10.5390128, 15.2178774, 23.6095547, 38.7405996, 66.0995619, 115.620074", \
            "7.64433128, 9.48927805, 12.2083565, 16.8893352, 25.2925256, 40.4374116, 67.8083315, 117.343825", \
            "9.02432188, 11.3524472, 14.864989, 20.0020462, 28.401364, 43.5457182, 70.9217927, 120.46541", \
            "10.5981816, 13.5449262, 18.0166675, 24.6019553, 34.119534, 49.2582519, 76.6123567, 126.143253", \
            "12.2041504, 15.9482381, 21.6337385, 30.0465651, 42.2318829, 59.6574067, 87.0406143, 136.510848", \
            "13.4464244, 18.2295543, 25.4839761, 36.213702, 51.8103842, 74.1607957, 105.905347, 155.483407", \
            "13.5077581, 19.6338688, 28.9231625, 42.647746, 62.5779606, 91.2164991, 131.993942, 189.685008" \
          );
        }
        fall_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "7.20179141, 10.2272591, 15.7548343, 25.7738511, 43.9261645, 76.8097096, 136.37884, 244.285938", \
            "7.94875039, 10.721958, 15.9617167, 25.7752527, 43.9259341, 76.8092155, 136.378848, 244.285927", \
            "9.71362571, 12.2455195, 17.1452931, 26.4905899, 44.073529, 76.8100111, 136.377713, 244.285915", \
            "12.6697919, 15.6087436, 20.0569015, 28.822607, 45.5845155, 77.2569435, 136.378869, 244.283936", \
            "16.5365733, 19.9984651, 25.6392041, 34.1946767, 50.0045196, 80.1922722, 137.366453, 244.284591", \
            "23.0379547, 27.0608438, 33.4775887, 43.7268423, 59.7622812, 88.390111, 142.893635, 246.255084", \
            "33.4983894, 38.473725, 46.1276897, 57.9782602, 76.6183882, 106.029969, 157.930764, 256.483414", \
            "50.1829003, 56.6243875, 66.2796544, 80.6399015, 102.396877, 136.266491, 189.804061, 283.909071" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "0.285583169, 0.287898042, 0.290381157, 0.292639256, 0.294486598, 0.295828586, 0.29589241, 0.292488587", \
            "0.282279701, 0.284484788, 0.287247986, 0.29012895, 0.292673318, 0.294595505, 0.295155931, 0.292248312", \
            "0.283534236, 0.284368339, 0.286065731, 0.288497666, 0.291144254, 0.293483363, 0.294533845, 0.292204626", \
            "0.29510412, 0.293313694, 0.291908735, 0.291566582, 0.292383869, 0.293843211, 0.294794196, 0.292874772", \
            "0.326248186, 0.320971753, 0.314564891, 0.308167146, 0.303227161, 0.300331078, 0.298758314, 0.295994528", \
            "0.393276022, 0.38393546, 0.371039133, 0.355376638, 0.339189485, 0.325241544, 0.314953554, 0.306948169", \
            "0.52556531, 0.511860843, 0.491485423, 0.463885998, 0.430715817, 0.396173854, 0.365410298, 0.341132927", \
            "0.775985508, 0.757852487, 0.729570511, 0.688305028, 0.633268434, 0.56777655, 0.499608208, 0.438031651" \
          );
        }
        fall_power (power_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "-0.0329889348, -0.0305788664, -0.0283532061, -0.0266233347, -0.025431915, -0.0246645375, -0.024163939, -0.0238708155", \
            "-0.0365678638, -0.0338798468, -0.0310208534, -0.0285220836, -0.0266661849, -0.0254347535, -0.0246617954, -0.0241795716", \
            "-0.0380015629, -0.0359580912, -0.0332870563, -0.0304847051, -0.0281041597, -0.0263792959, -0.0252616109, -0.0245703198", \
            "-0.032463457, -0.0323337099, -0.031489013, -0.0299245431, -0.028100918, -0.0265238594, -0.0254036545, -0.0246971085", \
            "-0.0101576244, -0.013693731, -0.0172028764, -0.0199308082, -0.0215656789, -0.0223879062, -0.0228510531, -0.0231712718", \
            "0.0476915206, 0.0381590616, 0.0267080269, 0.0148140942, 0.00414597137, -0.00439986464, -0.0108176306, -0.0154770436", \
            "0.172712995, 0.155595926, 0.132597301, 0.105212605, 0.076673541, 0.0503981653, 0.0283909375, 0.0111798951", \
            "0.416665552, 0.391958839, 0.355974281, 0.308054505, 0.251136705, 0.191646089, 0.136283702, 0.089190004" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "0.229658915, 0.236578759, 0.243795927, 0.249876565, 0.254214174, 0.256845106, 0.257346046, 0.253984293", \
            "0.223426036, 0.229346375, 0.236826271, 0.244345924, 0.250457884, 0.254581933, 0.256161345, 0.25338128", \
            "0.222733528, 0.225906958, 0.231349946, 0.238483788, 0.245633051, 0.251280544, 0.254265161, 0.252637318", \
            "0.233180851, 0.232473361, 0.233362046, 0.236810199, 0.242313688, 0.248139986, 0.252188113, 0.251882599", \
            "0.262986531, 0.258085059, 0.252803713, 0.248867302, 0.247922013, 0.249792458, 0.252498926, 0.252566962", \
            "0.326754788, 0.317451342, 0.305260884, 0.291311156, 0.278209633, 0.268798561, 0.26352542, 0.259734474", \
            "0.451739919, 0.437728197, 0.41784614, 0.392021758, 0.362039325, 0.332105411, 0.307012092, 0.288304628", \
            "0.687547624, 0.668573094, 0.640252357, 0.60075395, 0.549931126, 0.490734845, 0.430131864, 0.376412711" \
          );
        }
        fall_power (power_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "-0.0402508342, -0.0360591576, -0.0320806024, -0.028946254, -0.0267867976, -0.02541303, -0.0245546377, -0.0240573356", \
            "-0.0445639243, -0.0405180274, -0.0359711734, -0.0318452465, -0.0287165325, -0.0266224489, -0.0253118409, -0.0245063508", \
            "-0.0449136294, -0.042500601, -0.0388576529, -0.0346735533, -0.0309187789, -0.0281127344, -0.0262618213, -0.0251151454", \
            "-0.0361569455, -0.0368992596, -0.0364233205, -0.0344525326, -0.0316425044, -0.0289507028, -0.0269168841, -0.025575801", \
            "-0.00982398579, -0.0149598252, -0.0200755803, -0.0238478955, -0.025571322, -0.0257186779, -0.0252261642, -0.024694517", \
            "0.0492551549, 0.038551587, 0.0254993761, 0.0118519005, -0.000117836761, -0.0089579743, -0.0147572934, -0.0183903079", \
            "0.168782303, 0.151504597, 0.128177799, 0.100110399, 0.0705554962, 0.0434265478, 0.0214368172, 0.00522813995", \
            "0.398626101, 0.374092047, 0.338688408, 0.291797779, 0.236068045, 0.177413629, 0.122624, 0.0766651732" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.505922122;
      rise_capacitance : 0.50899317;
      fall_capacitance : 0.502851074;
      input_voltage : default_VDD_VSS_input;
    }
    pin (B) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.53465103;
      rise_capacitance : 0.534656079;
      fall_capacitance : 0.534645982;
      input_voltage : default_VDD_VSS_input;
    }
  }
}
