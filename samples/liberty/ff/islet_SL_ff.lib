/* Sample of INVx1_ASAP7_75t_SL, NAND2xp5_ASAP7_75t_SL, written by islet char --sample ci */
library (islet_SL_ff) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.77);
  voltage_map (VSS, 0);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 0;
  nom_voltage : 0.77;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_0P77V_0C) {
    process : 1;
    temperature : 0;
    voltage : 0.77;
  }
  default_operating_conditions : PVT_0P77V_0C;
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
    vih : 0.77;
    vimin : 0;
    vimax : 0.77;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.77;
    vomin : 0;
    vomax : 0.77;
  }
  cell (INVx1_ASAP7_75t_SL) {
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
      value : 2056.81317;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2119.75362;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2088.2834;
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
            "3.75170652, 5.00544798, 7.26812995, 11.3361763, 18.6667498, 31.9116715, 55.8745315, 99.2453483", \
            "4.4603717, 5.85080416, 8.07039251, 12.1126082, 19.4314161, 32.6723614, 56.6359974, 100.016948", \
            "5.46157654, 7.06400599, 9.60066521, 13.6196618, 20.8858706, 34.0932688, 58.0384769, 101.413048", \
            "6.96990662, 8.86420974, 11.8002648, 16.3908815, 23.6694969, 36.776475, 60.6492703, 103.979627", \
            "9.14560793, 11.4904231, 15.0221113, 20.3887488, 28.7037721, 41.8730393, 65.5592964, 108.748204", \
            "12.2840696, 15.2481901, 19.6556036, 26.1707382, 35.9502513, 51.015233, 74.845318, 117.695537", \
            "16.9044921, 20.6739566, 26.2621212, 34.429054, 46.363011, 64.1413641, 91.4348816, 134.571391", \
            "23.9223269, 28.7059735, 35.8170885, 46.187048, 61.1791904, 82.9360748, 115.20904, 164.654882" \
          );
        }
        rise_transition (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "5.41418457, 8.08876219, 13.0928033, 22.3910447, 39.3985672, 70.2065766, 126.014772, 227.10983", \
            "6.33483324, 8.82879463, 13.6261043, 22.6537031, 39.4059542, 70.2069354, 126.015595, 227.110416", \
            "8.29077763, 10.5624633, 15.0207073, 23.6512591, 39.9529314, 70.2667504, 126.015071, 227.110946", \
            "11.0944119, 13.8209186, 18.2072882, 26.2473723, 41.8123366, 71.2836831, 126.152386, 227.110703", \
            "16.0789004, 19.0045287, 23.9177687, 32.0227967, 46.5882513, 74.7165258, 128.035395, 227.377704", \
            "24.5942638, 27.9847668, 33.373937, 42.255029, 57.0220332, 83.4389628, 134.323673, 230.834128", \
            "39.3491833, 43.2030339, 49.532184, 59.4154594, 75.4999999, 102.2837, 150.192172, 242.308107", \
            "66.7560906, 69.8432962, 76.8725077, 88.5478646, 106.596551, 135.732793, 184.256167, 271.10826" \
          );
        }
        cell_fall (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "3.47577623, 4.62148481, 6.6769797, 10.3715866, 17.0347014, 29.0808233, 50.8841459, 90.3657265", \
            "3.9290972, 5.28846506, 7.36438273, 11.0459624, 17.7019467, 29.7450963, 51.5487482, 91.0343127", \
            "4.44780722, 6.05470723, 8.53080308, 12.3312234, 18.9581582, 30.978956, 52.7685783, 92.2480533", \
            "5.00215404, 6.95463666, 9.91964159, 14.4237118, 21.3251966, 33.290131, 55.029106, 94.4735", \
            "5.4255615, 7.84675676, 11.4891119, 16.9264915, 25.1086591, 37.6151771, 59.2497302, 98.5934611", \
            "5.41135936, 8.43847913, 12.978676, 19.6977653, 29.621935, 44.4698117, 67.1207566, 106.274165", \
            "4.38663686, 8.17258232, 13.859658, 22.2593632, 34.5637935, 52.6208289, 79.5444541, 120.56929", \
            "1.30664008, 6.01377078, 13.1273909, 23.6578312, 39.0612406, 61.4895785, 94.2829799, 143.081673" \
          );
        }
        fall_transition (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "4.73162426, 6.97583222, 11.2018134, 19.0887808, 33.6302481, 59.9709886, 107.687544, 194.12315", \
            "5.77643038, 7.83498146, 11.8498063, 19.4636601, 33.6786473, 59.9713174, 107.687845, 194.121814", \
            "7.6258815, 9.77847362, 13.4564692, 20.6670433, 34.3996294, 60.1144751, 107.688182, 194.124973", \
            "10.5784022, 12.9161543, 16.9265995, 23.6313267, 36.6373712, 61.4463785, 107.981019, 194.12522", \
            "15.7111151, 18.3248699, 22.5641112, 29.7657689, 42.0589826, 65.568229, 110.43337, 194.680304", \
            "24.3571772, 27.5156371, 32.3714928, 40.0762531, 53.0580498, 75.4395201, 117.977258, 199.168059", \
            "39.1600908, 42.9433905, 48.8692063, 57.8181511, 71.8172273, 95.2723105, 135.903671, 212.908767", \
            "66.0737565, 69.5719329, 76.5662109, 87.5309264, 103.912132, 129.320898, 171.75179, 245.429375" \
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
            "0.33835324, 0.343434857, 0.349871825, 0.355995772, 0.360775575, 0.363997377, 0.365550772, 0.36378252", \
            "0.358922687, 0.356600555, 0.356809065, 0.359028561, 0.361900742, 0.364337178, 0.365612876, 0.36396361", \
            "0.418342124, 0.404855004, 0.392116648, 0.38245248, 0.376300623, 0.372827744, 0.370533296, 0.36698188", \
            "0.548888237, 0.521921362, 0.490134633, 0.457838255, 0.429656719, 0.40796823, 0.392519596, 0.380556069", \
            "0.808343995, 0.766608193, 0.711330964, 0.645869455, 0.577715603, 0.515643799, 0.465391332, 0.427437814", \
            "1.30089785, 1.24409773, 1.16265628, 1.05554122, 0.928706945, 0.795336366, 0.671604258, 0.569097519", \
            "2.21468304, 2.14311505, 2.0348244, 1.88093255, 1.67969547, 1.44149031, 1.18982658, 0.954146663", \
            "3.89040121, 3.80457238, 3.66997018, 3.46799816, 3.18258569, 2.81057146, 2.37058281, 1.90456471" \
          );
        }
        fall_power (power_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "-0.0797941954, -0.0749031246, -0.0696313853, -0.0651388336, -0.0618711161, -0.0597278014, -0.0583193024, -0.0574115394", \
            "-0.0643562199, -0.0652135242, -0.0642540362, -0.0623555892, -0.0604801261, -0.0590568006, -0.0581028408, -0.0574351589", \
            "-0.0142348851, -0.0262713953, -0.0364690234, -0.0438061011, -0.0486956726, -0.0518692218, -0.05390945, -0.0551667866", \
            "0.10461119, 0.0758900023, 0.0452224236, 0.0170309341, -0.0061218669, -0.0236729657, -0.0361833707, -0.044564765", \
            "0.351757567, 0.3025642, 0.241709042, 0.176385952, 0.114883207, 0.0626434956, 0.0218155476, -0.00772779254", \
            "0.832067692, 0.761031022, 0.663502727, 0.5436502, 0.414914421, 0.292685906, 0.187394912, 0.104285195", \
            "1.73429389, 1.64118553, 1.50453591, 1.318698, 1.09151579, 0.847577623, 0.615044442, 0.413505835", \
            "3.3997498, 3.28489789, 3.10874056, 2.85260515, 2.50636337, 2.08439914, 1.63163171, 1.19911667" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.734554777;
      rise_capacitance : 0.734553021;
      fall_capacitance : 0.734556533;
      input_voltage : default_VDD_VSS_input;
    }
  }
  cell (NAND2xp5_ASAP7_75t_SL) {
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
      value : 716.242994;
      when : "!A & !B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2011.99327;
      when : "!A & B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2056.46302;
      when : "A & !B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2826.10472;
      when : "A & B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1902.701;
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
            "4.47594769, 5.42323617, 7.12199754, 10.1731186, 15.6696042, 25.5975747, 43.5489101, 76.0102598", \
            "5.31958967, 6.27615929, 7.94256334, 10.967728, 16.4472041, 26.3658838, 44.3156675, 76.7816291", \
            "6.55267735, 7.66267155, 9.51522508, 12.5267971, 17.9440448, 27.8169378, 45.7392447, 78.1970601", \
            "8.53292115, 9.79344858, 11.8812887, 15.3106924, 20.8375896, 30.5859185, 48.4121492, 80.8113971", \
            "11.6367723, 13.1394594, 15.574665, 19.4861809, 25.7971506, 35.8938974, 53.4860837, 85.7059834", \
            "16.5136724, 18.3598942, 21.3164395, 25.958902, 33.2274116, 44.781604, 63.1658601, 94.9632327", \
            "24.3362743, 26.6341739, 30.2976523, 35.9873236, 44.6990594, 58.0920204, 79.1625722, 112.564805", \
            "37.2141136, 40.082592, 44.6561319, 51.7337242, 62.4607021, 78.5972576, 103.115697, 141.436426" \
          );
        }
        rise_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "6.50662468, 8.5208878, 12.2608912, 19.1748872, 31.9074885, 54.9873269, 96.7921271, 172.512882", \
            "7.37992496, 9.25796255, 12.8233403, 19.5303693, 31.9957611, 54.987772, 96.7929728, 172.512683", \
            "9.38934525, 11.052738, 14.3318259, 20.6669327, 32.7118993, 55.2189063, 96.7923271, 172.51145", \
            "12.7280929, 14.6212292, 17.7877134, 23.5813724, 34.9096088, 56.600103, 97.2747829, 172.513113", \
            "18.5266307, 20.5341073, 23.9922137, 29.9651686, 40.3647843, 60.7323974, 99.8737994, 173.449437", \
            "28.6826614, 30.9634527, 34.7097591, 41.0074876, 51.8506547, 70.7733196, 107.515223, 178.25903", \
            "46.5271762, 49.1275454, 53.4609245, 60.4104842, 71.855846, 91.5075919, 125.847113, 192.263261", \
            "79.5564706, 81.5900714, 86.1742894, 94.1999877, 106.98402, 127.75231, 163.3457, 225.599717" \
          );
        }
        cell_fall (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "3.72311237, 4.66395074, 6.34137304, 9.34470438, 14.7481339, 24.504337, 42.1555028, 74.1335707", \
            "3.79558215, 4.84752455, 6.59278922, 9.58142067, 14.9784136, 24.7319571, 42.3812592, 74.3416214", \
            "3.86932121, 5.0126512, 6.90075517, 10.0801341, 15.4521557, 25.1766019, 42.8055789, 74.7507328", \
            "3.77118212, 5.1123334, 7.25408404, 10.6874631, 16.3792948, 26.0950414, 43.6531744, 75.5439491", \
            "3.13694113, 4.75870438, 7.32918185, 11.3235248, 17.5837733, 27.8348663, 45.3831268, 77.1272192", \
            "1.30592627, 3.29351083, 6.44558707, 11.3044318, 18.6933855, 30.0972936, 48.6126993, 80.3286334", \
            "-2.96246407, -0.51069425, 3.39121286, 9.40514568, 18.4693369, 32.0421684, 52.777569, 86.2676234", \
            "-11.9005378, -8.88941322, -4.0614232, 3.41744633, 14.6922084, 31.4217705, 56.220008, 93.87149" \
          );
        }
        fall_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "5.60004046, 7.61360605, 11.3366123, 18.167041, 30.7310088, 53.5494995, 94.8871453, 169.767734", \
            "6.37414016, 8.23245291, 11.8107717, 18.5146565, 30.8862584, 53.550817, 94.8859117, 169.771737", \
            "8.03978272, 9.8976851, 13.0884978, 19.4446672, 31.4930906, 53.8660567, 94.9039904, 169.771407", \
            "11.0029355, 12.7132977, 15.9938273, 21.9197511, 33.3033597, 55.0051605, 95.4672112, 169.828757", \
            "16.570098, 18.2675736, 21.3341597, 27.0956337, 37.9053907, 58.4229366, 97.6026764, 170.814897", \
            "26.1855396, 28.0185753, 31.2734297, 36.9422636, 47.271956, 66.8268476, 103.929324, 174.770729", \
            "43.7328166, 45.2013944, 48.5406941, 54.6759268, 65.1632552, 83.839712, 119.175668, 186.362131", \
            "77.9168263, 78.1296883, 79.880568, 85.6333314, 96.9710347, 116.236747, 150.0776, 213.968208" \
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
            "3.95094359, 4.93000526, 6.67585883, 9.77998761, 15.3224707, 25.2835472, 43.2570399, 75.7310584", \
            "4.65508381, 5.75318393, 7.45274166, 10.5293192, 16.0639033, 26.0280014, 44.0103714, 76.4986033", \
            "5.62029141, 6.87053683, 8.88537654, 12.0248408, 17.5035444, 27.4364604, 45.4049747, 77.8956386", \
            "7.10844591, 8.58969871, 10.9178536, 14.5838722, 20.3059344, 30.1334253, 48.0277622, 80.477934", \
            "9.27446172, 11.1130839, 13.9450689, 18.262007, 24.9296085, 35.3059589, 53.0072904, 85.3098787", \
            "12.418753, 14.7462858, 18.2999412, 23.6210005, 31.5688422, 43.6832789, 62.4763719, 94.434336", \
            "17.0638987, 20.0318029, 24.5506766, 31.2670901, 41.1318066, 55.6734381, 77.6609765, 111.689658", \
            "24.124481, 27.9076398, 33.6765223, 42.2357939, 54.7225278, 72.8387165, 99.3375394, 139.213339" \
          );
        }
        rise_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "5.07459623, 7.08392298, 10.8266469, 17.803304, 30.5393069, 53.6091786, 95.4022347, 171.10576", \
            "5.94650392, 7.80829061, 11.3789059, 18.1003055, 30.5807388, 53.609583, 95.4027213, 171.106695", \
            "7.97022906, 9.60472394, 12.8471297, 19.1964316, 31.2705693, 53.7981238, 95.4025391, 171.107547", \
            "10.8729943, 12.9054309, 16.3101023, 22.0507768, 33.4119231, 55.1452901, 95.8436025, 171.107281", \
            "16.1974264, 18.3813178, 22.0423468, 28.293837, 38.7746149, 59.2115957, 98.4085892, 172.008007", \
            "25.3562093, 27.9346748, 32.0506069, 38.7058274, 49.9603325, 69.0975951, 105.977478, 176.801777", \
            "41.3610905, 44.2272041, 49.134478, 56.825512, 68.9499999, 89.270273, 124.041259, 190.718665", \
            "71.3988272, 73.293452, 78.3444379, 87.4877124, 101.704391, 123.771627, 160.511742, 223.569073" \
          );
        }
        cell_fall (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "3.80626073, 4.7550572, 6.44401031, 9.45935775, 14.8719336, 24.6338242, 42.2825093, 74.2291651", \
            "4.2295509, 5.39703439, 7.11579342, 10.1157684, 15.5213085, 25.2813509, 42.9332432, 74.8844768", \
            "4.68996639, 6.02207054, 8.13821884, 11.3924208, 16.7697781, 26.502604, 44.1376447, 76.0825582", \
            "5.22355519, 6.81610686, 9.30812853, 13.1717378, 19.1313277, 28.8223577, 46.3952684, 78.2948065", \
            "5.64998486, 7.60759137, 10.6427811, 15.2713423, 22.3192637, 33.1239764, 50.6541007, 82.4289053", \
            "5.66102057, 8.09635362, 11.8596271, 17.5512509, 26.075235, 38.9040311, 58.4563665, 90.2001881", \
            "4.69183759, 7.72912728, 12.4259773, 19.5125243, 30.0478533, 45.6455874, 68.9537177, 104.356639", \
            "1.71500293, 5.48389245, 11.3411151, 20.1976283, 33.3426661, 52.6726746, 81.0954005, 123.39098" \
          );
        }
        fall_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "5.7222629, 7.66781061, 11.3180146, 18.1378129, 30.7306306, 53.5496596, 94.885778, 169.768512", \
            "6.80162972, 8.59477783, 12.0543589, 18.6028088, 30.8381966, 53.5499675, 94.8879003, 169.769575", \
            "9.02467815, 10.6618525, 13.8016882, 19.9985768, 31.775295, 53.8611807, 94.8882248, 169.771772", \
            "11.6063221, 13.735668, 17.5416231, 23.2167503, 34.39464, 55.6327817, 95.5532888, 169.771954", \
            "16.8145095, 19.0276594, 22.772104, 29.3642416, 40.2350799, 60.4786923, 98.8460304, 171.056845", \
            "25.8731479, 28.4376136, 32.5871762, 39.3475184, 51.0202467, 71.0235692, 107.727073, 177.131048", \
            "41.6993581, 44.5487881, 49.4395948, 57.1760826, 69.4626062, 90.3720511, 126.762847, 193.31352", \
            "71.3715345, 73.1968444, 78.2846035, 87.4268122, 101.722396, 124.06234, 161.718073, 227.709902" \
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
            "0.406633249, 0.408170401, 0.410273328, 0.412571156, 0.414683179, 0.416337571, 0.416547124, 0.411576348", \
            "0.41964337, 0.417985963, 0.416845516, 0.416498709, 0.416798403, 0.417374375, 0.417124002, 0.412046491", \
            "0.461765338, 0.454263458, 0.445693134, 0.437533297, 0.430948772, 0.426309644, 0.422680357, 0.416040679", \
            "0.55965153, 0.544433875, 0.524228735, 0.501036558, 0.478316174, 0.459072658, 0.444158431, 0.430395847", \
            "0.759265991, 0.735738604, 0.701214253, 0.656059306, 0.604666338, 0.554247788, 0.510877662, 0.475456513", \
            "1.14154613, 1.11025357, 1.06118179, 0.990089687, 0.898118676, 0.794388206, 0.692795381, 0.604482001", \
            "1.85231086, 1.81396393, 1.75153138, 1.65495773, 1.51639076, 1.33843624, 1.13903866, 0.944003411", \
            "3.15652994, 3.1116491, 3.03692518, 2.91687787, 2.73315558, 2.47142343, 2.13696186, 1.76365363" \
          );
        }
        fall_power (power_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "-0.0550341987, -0.0517245206, -0.0480490184, -0.044723927, -0.0421770455, -0.0404514941, -0.0393281345, -0.0386006851", \
            "-0.0473376577, -0.0466351558, -0.0451402334, -0.0432277253, -0.0414513323, -0.0401175871, -0.0392406192, -0.0386659146", \
            "-0.0135430784, -0.0188282969, -0.0239187947, -0.0280639511, -0.031180269, -0.033479005, -0.0351657951, -0.0363366151", \
            "0.0749986503, 0.0599177707, 0.0419850797, 0.0236388003, 0.0070681634, -0.00669539096, -0.0174234904, -0.0252293859", \
            "0.266302448, 0.239145285, 0.202476445, 0.15911239, 0.114570134, 0.0738237073, 0.0395690956, 0.0128248743", \
            "0.640984362, 0.601920844, 0.544159475, 0.466858461, 0.375887545, 0.282508135, 0.196885853, 0.124726096", \
            "1.34437752, 1.29411119, 1.21564693, 1.10124373, 0.949431375, 0.771429783, 0.588853897, 0.421281683", \
            "2.64171988, 2.58082289, 2.48242153, 2.33110686, 2.11305403, 1.82568578, 1.48970097, 1.14522539" \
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
            "0.312930139, 0.31964051, 0.328248354, 0.337105151, 0.344513326, 0.349732562, 0.352064625, 0.347947723", \
            "0.322552318, 0.324674377, 0.32917247, 0.335603332, 0.342396193, 0.347986689, 0.350999255, 0.347826029", \
            "0.359606269, 0.35472361, 0.350751835, 0.349163836, 0.349989925, 0.352043491, 0.353338164, 0.349778673", \
            "0.447385925, 0.434247449, 0.418118354, 0.401491892, 0.387273162, 0.376801989, 0.369200444, 0.360466356", \
            "0.625345773, 0.603951555, 0.573864303, 0.536310136, 0.495687242, 0.457597198, 0.425631938, 0.398799511", \
            "0.964039861, 0.935047715, 0.891006487, 0.829451891, 0.752440569, 0.667708914, 0.585653928, 0.513618347", \
            "1.59154175, 1.55569166, 1.4987429, 1.41308797, 1.29402314, 1.14511158, 0.980096734, 0.817875277", \
            "2.74058788, 2.69840354, 2.62960147, 2.52147549, 2.36000841, 2.13645326, 1.85710807, 1.54640934" \
          );
        }
        fall_power (power_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "-0.0608051238, -0.0567928752, -0.0520238809, -0.0474905274, -0.043907305, -0.0414350696, -0.0398253605, -0.0388567694", \
            "-0.0510186105, -0.0506611217, -0.0489878058, -0.0463819382, -0.0436961741, -0.0415374741, -0.0400496332, -0.0390860844", \
            "-0.0168281875, -0.0230432262, -0.0287305675, -0.0328011038, -0.035176486, -0.0364202899, -0.0371008113, -0.0374997117", \
            "0.0649472381, 0.049534337, 0.0314408328, 0.0133823719, -0.00220085999, -0.0142841804, -0.0230210722, -0.0289871727", \
            "0.234849985, 0.208618384, 0.173597886, 0.132678648, 0.091206936, 0.0540494092, 0.0238953795, 0.0013738558", \
            "0.56449481, 0.526995495, 0.472546974, 0.400841076, 0.317638688, 0.233103083, 0.156396258, 0.0932449653", \
            "1.1828378, 1.1341231, 1.05960318, 0.952976218, 0.813984739, 0.653625055, 0.490660676, 0.342049609", \
            "2.32329931, 2.26357778, 2.16907693, 2.02653667, 1.82467822, 1.56327225, 1.26276794, 0.95750669" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.588667671;
      rise_capacitance : 0.589960741;
      fall_capacitance : 0.587374601;
      input_voltage : default_VDD_VSS_input;
    }
    pin (B) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.61545404;
      rise_capacitance : 0.615443345;
      fall_capacitance : 0.615464735;
      input_voltage : default_VDD_VSS_input;
    }
  }
}
