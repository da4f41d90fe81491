/* Sample of INVx1_ASAP7_75t_L, NAND2xp5_ASAP7_75t_L, written by islet char --sample ci */
library (islet_L_ss) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.63);
  voltage_map (VSS, 0);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 0.63;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_0P63V_100C) {
    process : 1;
    temperature : 100;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_100C;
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
    vih : 0.63;
    vimin : 0;
    vimax : 0.63;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.63;
    vomin : 0;
    vomax : 0.63;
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
      value : 2077.48826;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5173.3798;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3625.43403;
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
            "7.89951814, 11.0639986, 16.6942632, 26.7994982, 45.0333921, 78.0146443, 137.722844, 245.846565", \
            "8.89777293, 12.0613009, 17.7077528, 27.8339378, 46.086329, 79.0814136, 138.802577, 246.945057", \
            "10.845837, 13.9701256, 19.6044295, 29.7395014, 48.0078249, 81.0187626, 140.752929, 248.911146", \
            "13.652853, 17.4892471, 23.1616595, 33.2680582, 51.5318841, 84.5487988, 144.292907, 252.462829", \
            "17.1792285, 22.186096, 29.4050529, 39.8112692, 58.0190391, 91.0052055, 150.737285, 258.906314", \
            "21.7370963, 28.1760473, 37.5939544, 50.9712639, 69.9695774, 102.852522, 162.507213, 270.631098", \
            "27.7108657, 35.9237373, 48.0273474, 65.4732345, 90.0262275, 124.597898, 184.065342, 292.027509", \
            "35.5732588, 46.0672732, 61.5246625, 83.9424531, 115.955045, 160.76431, 223.552163, 331.17761" \
          );
        }
        rise_transition (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "11.7311162, 18.6290254, 31.1272424, 53.7677948, 94.7819603, 169.077437, 303.659968, 547.448954", \
            "12.0805359, 18.7029465, 31.1273121, 53.7681091, 94.7820253, 169.077186, 303.66001, 547.449461", \
            "13.5706253, 19.7622555, 31.5760474, 53.7692351, 94.782041, 169.077336, 303.660079, 547.449985", \
            "17.0119866, 22.6726441, 33.7290796, 54.9254217, 94.9072156, 169.077458, 303.660114, 547.449417", \
            "23.1337428, 29.0100698, 39.1749827, 59.0578445, 97.2446485, 169.436426, 303.660532, 547.450077", \
            "31.482735, 39.2638246, 50.656339, 69.0675405, 104.955378, 173.919273, 304.446219, 547.45012", \
            "43.9743455, 53.8058283, 68.4306929, 89.623838, 123.212087, 188.105985, 312.819519, 549.012017", \
            "63.3217205, 75.6986726, 94.1589024, 121.235537, 160.132705, 221.287595, 338.734641, 564.434026" \
          );
        }
        cell_fall (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "6.65424739, 9.11780055, 13.5082631, 21.4018069, 35.6574593, 61.4524437, 108.158051, 192.738506", \
            "7.69201668, 10.164893, 14.5709729, 22.4793416, 36.7464938, 62.5501389, 109.265282, 193.863084", \
            "9.58301683, 12.1220456, 16.5319888, 24.4505649, 38.7287901, 64.541385, 111.264613, 195.875164", \
            "12.0076362, 15.3743571, 20.155606, 28.0691607, 42.3473549, 68.1627717, 114.889936, 199.507427", \
            "15.0295498, 19.474245, 25.8265806, 34.7084145, 48.9695496, 74.7660109, 121.481053, 206.093519", \
            "18.7153481, 24.5511356, 32.9439596, 44.7353861, 61.0701084, 86.8296723, 133.490766, 218.063725", \
            "23.0616191, 30.6914871, 41.7209858, 57.306812, 78.9713176, 108.799649, 155.412901, 239.867748", \
            "27.9270552, 37.8536318, 52.2774823, 72.7724408, 101.417513, 140.978503, 195.253954, 279.648031" \
          );
        }
        fall_transition (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "8.42580454, 13.3867575, 22.3759231, 38.6606576, 68.1598819, 121.596997, 218.395894, 393.740875", \
            "8.86660858, 13.559186, 22.3761191, 38.6607006, 68.1598909, 121.59678, 218.396089, 393.741773", \
            "10.3723001, 14.6880125, 23.0173853, 38.7721648, 68.1597798, 121.596901, 218.395996, 393.742604", \
            "13.8841238, 17.675883, 25.3237401, 40.2030208, 68.5305618, 121.596823, 218.395895, 393.742234", \
            "19.1527376, 23.8193307, 30.9728922, 44.6520877, 71.3741573, 122.452507, 218.396053, 393.742747", \
            "27.397164, 33.1527463, 41.8526399, 55.0822977, 79.7059412, 127.865767, 220.140009, 393.742631", \
            "40.3518942, 47.6918685, 58.4979848, 74.544334, 98.7642011, 143.229803, 230.210594, 397.101943", \
            "60.8204219, 70.5013871, 84.3828849, 104.397438, 133.773568, 177.892655, 258.314096, 415.611424" \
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
            "0.191728621, 0.195977435, 0.199409559, 0.201767023, 0.203220826, 0.203967534, 0.204105522, 0.203600753", \
            "0.187584206, 0.192004009, 0.196273881, 0.199619765, 0.201870555, 0.203154349, 0.203622608, 0.20324474", \
            "0.186769663, 0.189647175, 0.193468011, 0.197228255, 0.200152144, 0.202079402, 0.202977017, 0.202878411", \
            "0.194274142, 0.193613671, 0.194479726, 0.196670686, 0.199202942, 0.201246237, 0.202428907, 0.202553826", \
            "0.217803353, 0.212153977, 0.207106359, 0.203936429, 0.202847012, 0.20294197, 0.203224455, 0.202986146", \
            "0.270563296, 0.258941613, 0.245474406, 0.232213471, 0.221483489, 0.214247328, 0.209774499, 0.206750259", \
            "0.376764193, 0.358199547, 0.334231722, 0.306355835, 0.278092997, 0.253533319, 0.235009734, 0.222166511", \
            "0.580492613, 0.554053501, 0.51760347, 0.471062702, 0.417033034, 0.361430212, 0.311709743, 0.27267549" \
          );
        }
        fall_power (power_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "-0.0352818775, -0.0318948448, -0.0293338109, -0.0276498631, -0.0266484753, -0.0261238736, -0.0259326503, -0.0260463668", \
            "-0.0390206356, -0.0350452341, -0.0316163468, -0.029134565, -0.0275592024, -0.0266769428, -0.0262946241, -0.0263144261", \
            "-0.0407258522, -0.0373810565, -0.0337978227, -0.0307720305, -0.0286454541, -0.0273521804, -0.0267186946, -0.0266091156", \
            "-0.035807449, -0.0351731975, -0.0333543455, -0.0310521638, -0.0290540576, -0.0276869273, -0.0269563577, -0.0267897341", \
            "-0.0161700571, -0.0206446336, -0.0238461388, -0.0253727905, -0.0257881556, -0.0258238564, -0.0259141948, -0.0262286118", \
            "0.0319573153, 0.0202037038, 0.00801541914, -0.00258087217, -0.0105296319, -0.0160694323, -0.0199127311, -0.0226832377", \
            "0.133201548, 0.112338599, 0.0871894901, 0.0606820693, 0.0364018056, 0.0165953598, 0.00162098352, -0.00917201036", \
            "0.331911261, 0.300517335, 0.258903872, 0.209165022, 0.156514887, 0.10727606, 0.065859596, 0.0337279574" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.593538053;
      rise_capacitance : 0.593574273;
      fall_capacitance : 0.593501833;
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
      value : 843.142516;
      when : "!A & !B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2039.09849;
      when : "!A & B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2076.77203;
      when : "A & !B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 6897.55325;
      when : "A & B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2964.14157;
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
            "9.00913887, 11.3823964, 15.6144626, 23.2058019, 36.8887038, 61.6178613, 106.35753, 187.335803", \
            "10.0087019, 12.3861207, 16.6302051, 24.2372862, 37.93586, 62.677892, 107.431708, 188.43293", \
            "11.9563691, 14.3129036, 18.5461375, 26.1545096, 39.8623806, 64.6165833, 109.383306, 190.402685", \
            "15.1941629, 17.9114268, 22.1549824, 29.7263571, 43.4152206, 68.1639652, 112.936564, 193.968221", \
            "19.4421343, 22.9417563, 28.3441147, 36.3757346, 49.9868166, 74.6806104, 119.42286, 200.448206", \
            "25.2398307, 29.6681989, 36.5937941, 47.0124838, 62.1311679, 86.6863626, 131.311781, 212.263476", \
            "33.4529164, 39.0063826, 47.7356541, 61.039522, 80.6687746, 108.747321, 153.162748, 233.889063", \
            "45.4336463, 52.4205822, 63.3799121, 80.1209784, 105.123552, 141.528554, 193.126894, 273.578218" \
          );
        }
        rise_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "13.1618332, 18.3429777, 27.7315734, 44.7331223, 75.5143026, 131.24511, 232.161983, 414.924169", \
            "13.4132174, 18.4263749, 27.7349657, 44.7332234, 75.514268, 131.245203, 232.161787, 414.924219", \
            "14.7220455, 19.442368, 28.3005704, 44.8409979, 75.5142474, 131.245142, 232.161974, 414.923998", \
            "17.9059967, 22.2603066, 30.5589583, 46.3094529, 75.9586736, 131.245088, 232.161677, 414.924309", \
            "24.0521691, 28.415495, 36.0676746, 50.8072573, 78.9992532, 132.34606, 232.162021, 414.923658", \
            "32.7296061, 38.4342393, 47.2556098, 61.122737, 87.5317138, 138.236525, 234.481779, 414.925039", \
            "45.6977347, 52.8806194, 64.0534627, 80.9066745, 106.485401, 154.058236, 245.534117, 419.472026", \
            "65.8731066, 74.8814884, 88.875401, 110.134625, 141.672193, 188.602551, 274.545735, 439.868549" \
          );
        }
        cell_fall (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "7.86392181, 9.99377191, 13.8003338, 20.64611, 33.0073307, 55.3734888, 95.870078, 169.184609", \
            "8.57751583, 10.7208325, 14.5452239, 21.4079276, 33.7825204, 56.1569595, 96.6609464, 170.014532", \
            "9.76094467, 11.9652853, 15.7984264, 22.6761455, 35.065458, 57.4509702, 97.9617128, 171.317934", \
            "11.2167564, 13.8226427, 18.0482352, 24.9612975, 37.3566907, 59.7486963, 100.263751, 173.623837", \
            "13.0178519, 16.2085669, 21.1702218, 28.9654718, 41.5660778, 63.9435933, 104.445713, 177.796893", \
            "14.8495033, 18.9586442, 25.1682206, 34.4863731, 48.7873424, 71.6655402, 112.112775, 185.412398", \
            "16.2906866, 21.6005019, 29.6142368, 41.3817811, 58.6365188, 84.737657, 126.21385, 199.38106", \
            "16.4440388, 23.2858596, 33.6572059, 48.8757788, 70.771595, 102.427766, 149.900222, 225.048137" \
          );
        }
        fall_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "10.1944281, 14.646993, 22.719943, 37.3485928, 63.8505732, 111.859545, 198.827495, 356.365447", \
            "10.4064122, 14.7418384, 22.7284573, 37.3488138, 63.85059, 111.859954, 198.827782, 356.365789", \
            "11.3098307, 15.486443, 23.2419722, 37.5478873, 63.8517554, 111.859449, 198.827786, 356.365871", \
            "13.848869, 17.5491541, 24.8554404, 38.6849957, 64.4332546, 111.905673, 198.82771, 356.365829", \
            "18.1699122, 22.2454969, 29.2018005, 42.0402833, 66.749, 113.13603, 198.996567, 356.364624", \
            "26.0057173, 30.3005649, 37.6825799, 50.4720865, 73.3213902, 117.658566, 201.370182, 356.735256", \
            "39.1118616, 44.0536563, 52.1730898, 65.6986657, 88.8021365, 130.059822, 209.919709, 361.206549", \
            "59.6410993, 65.9916957, 75.9200982, 91.4124568, 116.33514, 158.240003, 232.855824, 377.066162" \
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
            "8.231092, 10.6978797, 15.0174638, 22.6747389, 36.400612, 61.1553279, 105.910303, 186.901809", \
            "9.16460767, 11.6236783, 15.9643189, 23.6591171, 37.4223636, 62.2063937, 106.984779, 187.999742", \
            "11.0708381, 13.4738047, 17.7899722, 25.4976433, 39.2940684, 64.1124239, 108.920214, 189.96231", \
            "13.8681486, 16.8785181, 21.3094045, 28.9686778, 42.7608875, 67.6001735, 112.43618, 193.506705", \
            "17.4558385, 21.3272047, 27.1373289, 35.5136888, 49.2226127, 74.0254763, 118.859914, 199.947127", \
            "22.3122876, 27.2346794, 34.7002204, 45.6523669, 61.2429519, 85.9109901, 130.65235, 211.696901", \
            "28.9972606, 35.2597744, 44.7647926, 58.8318326, 79.1484456, 107.786713, 152.368678, 233.220294", \
            "38.2825525, 46.3071917, 58.4452022, 76.3873731, 102.48687, 139.798969, 192.077441, 272.751244" \
          );
        }
        rise_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "11.1709304, 16.3402139, 25.7063181, 42.6740568, 73.4121588, 129.093952, 229.958826, 412.670643", \
            "11.3467952, 16.3406047, 25.7063259, 42.6742, 73.4121607, 129.093778, 229.958412, 412.670682", \
            "12.7706949, 17.3849487, 26.1745841, 42.7029423, 73.4122226, 129.093858, 229.959086, 412.670485", \
            "16.1822923, 20.3466282, 28.4870789, 44.139272, 73.7686766, 129.093588, 229.958525, 412.670635", \
            "22.2461591, 26.8516984, 34.1706147, 48.7102909, 76.7788925, 130.10035, 229.959086, 412.670246", \
            "30.4568455, 36.4367083, 45.5566842, 59.2465541, 85.4100201, 135.966937, 232.182024, 412.670317", \
            "43.0107055, 50.4850069, 61.9920698, 79.1905008, 104.666644, 151.931921, 243.222156, 417.120327", \
            "62.7259262, 72.1326011, 86.5365298, 108.188997, 140.091244, 186.919058, 272.456333, 437.534629" \
          );
        }
        cell_fall (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "7.62175161, 9.79794134, 13.6457865, 20.5220634, 32.902953, 55.2781661, 95.773708, 169.096802", \
            "8.49227603, 10.6782914, 14.5475915, 21.4482597, 33.8498408, 56.2404205, 96.7492922, 170.091344", \
            "10.2137185, 12.3907843, 16.2580719, 23.1716351, 35.5915047, 57.9982219, 98.5201829, 171.877436", \
            "12.2661674, 15.1759423, 19.4934797, 26.3897269, 38.8049051, 61.2158449, 101.744586, 175.110544", \
            "14.8008757, 18.5291077, 24.1230744, 32.2931436, 44.7551965, 67.1289863, 107.635296, 180.990606", \
            "17.7569092, 22.5438967, 29.7486939, 40.2836241, 55.3923608, 78.0289688, 118.439419, 191.723123", \
            "20.9366166, 27.0919175, 36.3741779, 49.9815041, 69.5241043, 97.2343967, 138.305331, 211.387366", \
            "23.8535605, 31.7636808, 43.7196847, 61.2870148, 86.5730133, 122.469915, 173.027051, 247.493894" \
          );
        }
        fall_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "10.1909419, 14.6459219, 22.7197891, 37.3486626, 63.8505451, 111.859801, 198.827732, 356.36565", \
            "10.4851193, 14.7293884, 22.7201042, 37.3486931, 63.8503172, 111.860059, 198.827648, 356.365719", \
            "11.9903573, 15.9118182, 23.4001394, 37.5079163, 63.8506399, 111.85987, 198.827647, 356.365435", \
            "15.5275974, 18.9788016, 25.8743325, 39.1867003, 64.4737124, 111.859575, 198.827252, 356.365698", \
            "20.6542075, 25.1056903, 31.7103088, 44.0193309, 67.8494728, 113.346514, 198.846917, 356.365181", \
            "28.6748424, 33.7833396, 41.9730815, 54.743657, 76.9431374, 119.816699, 201.895885, 356.475466", \
            "41.7499463, 47.9956427, 57.6562948, 72.7165268, 96.3736104, 136.612508, 213.980534, 362.306104", \
            "62.7271152, 70.7715952, 82.846566, 100.912729, 128.496637, 171.674558, 244.713478, 384.566473" \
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
            "0.217644135, 0.219193464, 0.220757594, 0.222138732, 0.223256443, 0.223966068, 0.223769042, 0.221723062", \
            "0.215058184, 0.216788611, 0.218752985, 0.220624811, 0.222198941, 0.223237938, 0.223294269, 0.221462982", \
            "0.214647009, 0.215802211, 0.217471878, 0.219398889, 0.221217216, 0.222574853, 0.222907867, 0.221317202", \
            "0.220244259, 0.219717017, 0.219690574, 0.220343669, 0.221473612, 0.222568483, 0.222950277, 0.221518526", \
            "0.238146344, 0.235006751, 0.231528488, 0.228516045, 0.226557011, 0.225567814, 0.224788117, 0.222904439", \
            "0.278968985, 0.272589759, 0.264188439, 0.254634551, 0.24552301, 0.238216967, 0.232870675, 0.228216022", \
            "0.361614995, 0.351631294, 0.337259536, 0.318621501, 0.297432371, 0.276735496, 0.259308336, 0.24566501", \
            "0.520119976, 0.506359371, 0.48539435, 0.455799238, 0.417983302, 0.375236447, 0.333238462, 0.297185499" \
          );
        }
        fall_power (power_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "-0.0218227327, -0.0203858645, -0.019169081, -0.0183004, -0.0177677422, -0.0175127452, -0.0174879438, -0.0177245958", \
            "-0.0242873832, -0.0224353786, -0.0206851505, -0.0193136342, -0.0184028546, -0.0179038427, -0.0177463324, -0.0179132325", \
            "-0.0260579217, -0.0242734947, -0.022298092, -0.0205258004, -0.0192181964, -0.0184166002, -0.0180690864, -0.0181345752", \
            "-0.0241718153, -0.0233876522, -0.0221485047, -0.0207109722, -0.0194602646, -0.0186119286, -0.0182088683, -0.0182440789", \
            "-0.0124463321, -0.0140189026, -0.0153255417, -0.016104476, -0.01647174, -0.0167169122, -0.017051949, -0.0175730289", \
            "0.0211572021, 0.0154326167, 0.00888202978, 0.00245325413, -0.00307318321, -0.00749397606, -0.0109887721, -0.0137881176", \
            "0.0977897867, 0.0862641941, 0.0713785384, 0.0544198192, 0.0374866832, 0.0223872498, 0.00990738944, 6.62506656e-05", \
            "0.251533296, 0.233841838, 0.208765488, 0.176605727, 0.140005656, 0.103231011, 0.0700592084, 0.0424171818" \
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
            "0.180232614, 0.184922341, 0.18924608, 0.192538328, 0.19467656, 0.19573232, 0.19548851, 0.193349515", \
            "0.175294651, 0.179959037, 0.185080156, 0.189577119, 0.192832741, 0.194712362, 0.195005695, 0.193088882", \
            "0.17302538, 0.176339543, 0.180941862, 0.185932556, 0.190193814, 0.193062452, 0.194120242, 0.192726662", \
            "0.177501116, 0.178147517, 0.180226706, 0.183763935, 0.187846081, 0.191264081, 0.193056545, 0.192299147", \
            "0.19463067, 0.191888071, 0.189529736, 0.188658231, 0.189587196, 0.191529952, 0.193013447, 0.192498846", \
            "0.234003861, 0.227654311, 0.219755683, 0.211507964, 0.204774073, 0.20056815, 0.198235808, 0.195850355", \
            "0.313221547, 0.303033607, 0.288941085, 0.271325298, 0.252172027, 0.234537702, 0.220683508, 0.210293609", \
            "0.464483213, 0.450223223, 0.429308643, 0.40084129, 0.36545621, 0.32631042, 0.288752852, 0.257213011" \
          );
        }
        fall_power (power_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "-0.0264132906, -0.0236627526, -0.0212965092, -0.0195845131, -0.0185030486, -0.0179150299, -0.0176989443, -0.0178301759", \
            "-0.0298149369, -0.0267174944, -0.0236754553, -0.0212218917, -0.0195421287, -0.0185523253, -0.0181004162, -0.018098242", \
            "-0.0315014088, -0.0289748985, -0.025941338, -0.0230548559, -0.0208233259, -0.0193715571, -0.0186119589, -0.018431654", \
            "-0.0279372001, -0.0273150208, -0.0257863592, -0.0236421188, -0.0215356915, -0.019946263, -0.0190108845, -0.0187046966", \
            "-0.0131475194, -0.0157599545, -0.0178652001, -0.0188756002, -0.0189064929, -0.0185415228, -0.0182717191, -0.0183289777", \
            "0.0229489044, 0.0160500765, 0.00810812544, 0.000472693833, -0.00564892852, -0.00998672202, -0.0129831977, -0.015190477", \
            "0.0983485866, 0.0863422311, 0.0706229617, 0.0524982393, 0.0344311886, 0.0187308441, 0.00636489971, -0.00283877352", \
            "0.245513696, 0.227815083, 0.202774674, 0.170543898, 0.133611295, 0.0963927735, 0.0631353041, 0.0360945879" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.469153644;
      rise_capacitance : 0.470753252;
      fall_capacitance : 0.467554037;
      input_voltage : default_VDD_VSS_input;
    }
    pin (B) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.496703767;
      rise_capacitance : 0.496729765;
      fall_capacitance : 0.496677769;
      input_voltage : default_VDD_VSS_input;
    }
  }
}
