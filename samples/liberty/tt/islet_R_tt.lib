/* Sample of INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R, written by islet char --sample ci */
library (islet_R_tt) {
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
  cell (INVx1_ASAP7_75t_R) {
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
      value : 35.41345;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 37.7212928;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 36.5673714;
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
            "6.75379563, 9.21021214, 13.5715435, 21.38957, 35.4886766, 60.9852541, 107.136781, 190.692945", \
            "7.97806903, 10.4407269, 14.8220799, 22.6631366, 36.7814181, 62.2925984, 108.458331, 192.041431", \
            "10.2856661, 12.7355136, 17.1230685, 24.9855948, 39.1280735, 64.6593453, 110.841236, 194.444409", \
            "13.5991584, 16.7968597, 21.3546674, 29.2273173, 43.3937373, 68.9506167, 115.154296, 198.777524", \
            "18.0172367, 22.4390781, 28.5379327, 36.9661483, 51.1539214, 76.7378324, 122.969409, 206.617", \
            "23.7230697, 29.8915375, 38.3653659, 49.7724834, 65.2422423, 90.8711808, 137.137087, 220.816567", \
            "30.9740446, 39.4717359, 51.2795596, 67.1594616, 88.216499, 116.461176, 162.816114, 246.544297", \
            "40.1936275, 51.6431664, 67.84236, 89.9443187, 119.284103, 157.842686, 209.240024, 293.139559" \
          );
        }
        rise_transition (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "8.85720514, 14.0396302, 23.4289745, 40.4380354, 71.2503688, 127.066277, 228.173037, 411.324425", \
            "9.17695069, 14.131043, 23.4292366, 40.4381942, 71.2504451, 127.065991, 228.173719, 411.323297", \
            "10.4881638, 15.0611807, 23.8626513, 40.4687198, 71.2505325, 127.06581, 228.172936, 411.324482", \
            "13.6801547, 17.715907, 25.8095201, 41.5471379, 71.42491, 127.066093, 228.172901, 411.32409", \
            "19.0922115, 23.6826888, 30.8711855, 45.3448927, 73.6247917, 127.519024, 228.173522, 411.323291", \
            "26.6495849, 32.7874657, 41.4876067, 54.7336664, 80.7691531, 131.758957, 229.140393, 411.323738", \
            "37.2690409, 45.7626851, 57.5117979, 73.7293892, 97.9697236, 144.962619, 237.080892, 413.230326", \
            "52.2028995, 63.9545743, 80.2346468, 102.243574, 132.126171, 176.293199, 261.257916, 427.875818" \
          );
        }
        cell_fall (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "6.02691212, 8.08428076, 11.7410565, 18.3066474, 30.1573315, 51.5960878, 90.410039, 160.687604", \
            "7.22951119, 9.30137515, 12.9781578, 19.5619591, 31.4264922, 52.8753925, 91.7004508, 162.004191", \
            "9.37051864, 11.5484591, 15.2407167, 21.8449292, 33.728296, 55.1912167, 94.0276875, 164.346871", \
            "12.291151, 15.2484413, 19.3789455, 26.0033184, 37.9075937, 59.388869, 98.2394864, 168.572529", \
            "16.1591188, 20.2197444, 25.8478539, 33.5624915, 45.5006085, 67.0036981, 105.871493, 176.218985", \
            "21.1571279, 26.7537812, 34.5066834, 45.0175728, 59.2195581, 80.8196605, 119.709619, 190.072368", \
            "27.4799473, 35.1507427, 45.8410394, 60.3396525, 79.7220785, 105.687918, 144.79858, 215.183868", \
            "35.309473, 45.7253332, 60.359169, 80.3498635, 107.105288, 142.575218, 189.858869, 260.693378" \
          );
        }
        fall_transition (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "6.8895196, 10.9239882, 18.2340424, 31.4772972, 55.4674965, 98.9253053, 177.64653, 320.246167", \
            "7.29234247, 11.0908224, 18.2344337, 31.4771738, 55.4675577, 98.9251239, 177.647515, 320.247924", \
            "8.63151098, 12.098409, 18.8288191, 31.6009582, 55.4677071, 98.9253115, 177.647005, 320.247964", \
            "11.6439637, 14.7718525, 20.8989605, 32.9022804, 55.8488462, 98.9252927, 177.646828, 320.246094", \
            "16.0697135, 20.029835, 25.9561537, 36.9088141, 58.4417111, 99.7924155, 177.646772, 320.246112", \
            "22.6918905, 27.7991064, 35.247122, 46.2426015, 65.9576898, 104.735289, 179.404981, 320.246481", \
            "32.4839393, 39.3138552, 49.0100223, 62.8281553, 82.996638, 118.605135, 188.608725, 323.627779", \
            "46.9863281, 56.3094176, 69.3347708, 87.4106814, 112.79676, 149.573298, 213.987921, 340.554495" \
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
            "0.242559586, 0.248428635, 0.253216896, 0.25655641, 0.258680706, 0.259911166, 0.260328094, 0.259728055", \
            "0.23524187, 0.24179759, 0.248125422, 0.253124686, 0.256542108, 0.258631537, 0.259587643, 0.259205214", \
            "0.22921941, 0.234846692, 0.241655061, 0.248137776, 0.253175834, 0.25654768, 0.258361412, 0.258538223", \
            "0.227037862, 0.230237591, 0.235472981, 0.242058105, 0.248411439, 0.253366129, 0.256428893, 0.257478716", \
            "0.231534251, 0.231550102, 0.233327434, 0.2375124, 0.243369773, 0.249191916, 0.253656434, 0.255905298", \
            "0.247347763, 0.24368125, 0.240680967, 0.239692691, 0.24166202, 0.245959737, 0.250642927, 0.25399326", \
            "0.283594232, 0.275513684, 0.26640154, 0.257758713, 0.251626875, 0.249478438, 0.250763513, 0.253215841", \
            "0.357529413, 0.344018132, 0.327114764, 0.307973925, 0.289013591, 0.273522557, 0.263782868, 0.259516908" \
          );
        }
        fall_power (power_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "-0.0474568841, -0.0425353888, -0.0387862327, -0.0362861038, -0.0347322047, -0.0337860076, -0.033183095, -0.032791785", \
            "-0.0543214557, -0.0481596499, -0.0427891784, -0.0388560227, -0.0362904399, -0.0347186351, -0.0337642982, -0.033161275", \
            "-0.0610761378, -0.0548666246, -0.0483202312, -0.0427726127, -0.0387998066, -0.03623672, -0.034679181, -0.0337341557", \
            "-0.0650841891, -0.0605981591, -0.054441952, -0.0479382161, -0.042478851, -0.0385961628, -0.0361100947, -0.0346044293", \
            "-0.0630453673, -0.0616975175, -0.0582529172, -0.0528459338, -0.0468733741, -0.0417845039, -0.0381767909, -0.0358664957", \
            "-0.0503357999, -0.053013677, -0.0542839997, -0.0530785398, -0.0493969886, -0.0446766548, -0.0404452703, -0.037390275", \
            "-0.0180773711, -0.0260034782, -0.0339017493, -0.0401479253, -0.0432177741, -0.042882701, -0.0405774006, -0.0379741964", \
            "0.0511479296, 0.036180003, 0.0188930515, 0.00128421311, -0.0141293912, -0.0250865402, -0.0309268768, -0.0330847301" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.615062003;
      rise_capacitance : 0.615075956;
      fall_capacitance : 0.61504805;
      input_voltage : default_VDD_VSS_input;
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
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
      value : 21.4868123;
      when : "!A & !B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 32.9464456;
      when : "!A & B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 35.3338692;
      when : "A & !B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 50.4542186;
      when : "A & B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 35.0553364;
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
            "7.76612089, 9.61057363, 12.8933939, 18.7724114, 29.3589168, 48.482488, 83.0639648, 145.61687", \
            "8.99072624, 10.8452835, 14.1441614, 20.0422806, 30.6459464, 49.7836621, 84.3815811, 146.96465", \
            "11.2918948, 13.1451605, 16.4518716, 22.3663198, 32.9911933, 52.1480787, 86.7644087, 149.372219", \
            "15.0364747, 17.2782882, 20.696855, 26.6193525, 37.2613909, 56.4410058, 91.0813141, 153.717058", \
            "20.1079172, 23.1714939, 27.751591, 34.3735628, 45.0359486, 64.236988, 98.9063873, 161.577061", \
            "26.8500999, 31.0781906, 37.3942552, 46.4394606, 59.0778319, 78.3901648, 113.094042, 175.80942", \
            "35.7676232, 41.533555, 50.2322595, 62.7419195, 80.0807093, 103.720869, 138.801851, 201.583861", \
            "47.7582406, 55.4465874, 67.2052412, 84.3684515, 108.359066, 140.877634, 184.528059, 248.227504" \
          );
        }
        rise_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "9.87103403, 13.7514511, 20.790104, 33.5478155, 56.6578058, 98.5121399, 174.316088, 311.609685", \
            "10.077802, 13.8313596, 20.7933993, 33.5478008, 56.6577703, 98.512769, 174.315481, 311.608956", \
            "11.1894496, 14.6922085, 21.2966318, 33.6677825, 56.657855, 98.5129384, 174.316393, 311.609214", \
            "14.0815519, 17.233835, 23.3168472, 34.9905161, 57.1156614, 98.5132968, 174.316337, 311.609742", \
            "19.4613196, 22.9342475, 28.4372969, 39.1319305, 59.9181089, 99.6472268, 174.323125, 311.608859", \
            "27.039084, 31.6661014, 38.5719128, 48.8576287, 67.8963781, 105.1442, 176.719668, 311.662079", \
            "37.6177404, 43.9837034, 53.3449852, 66.720364, 85.8803202, 120.058331, 187.099742, 316.341729", \
            "52.3160033, 61.0708492, 73.9838436, 92.2596453, 117.55946, 152.936044, 214.566371, 335.566091" \
          );
        }
        cell_fall (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "7.21485793, 9.01607888, 12.2349788, 18.0220659, 28.4690066, 47.3702424, 81.5937859, 143.544296", \
            "8.16639995, 9.98011371, 13.2155612, 19.0187554, 29.4787982, 48.387979, 82.614879, 144.615877", \
            "9.75276263, 11.6326208, 14.8831384, 20.7061629, 31.1845797, 50.1070422, 84.3426605, 146.331713", \
            "11.979228, 14.2081456, 17.8173955, 23.7104322, 34.2144311, 53.1584071, 87.4095313, 149.408164", \
            "15.0719145, 17.8774517, 22.1924814, 28.9069252, 39.6833759, 58.6634463, 92.9403732, 154.957081", \
            "18.8862649, 22.7062924, 28.336611, 36.5799313, 48.9963242, 68.6181311, 102.948629, 164.99722", \
            "23.1358102, 28.4698657, 36.2118962, 47.1420282, 62.6075468, 85.3974749, 121.041064, 183.172814", \
            "27.5617361, 34.8885753, 45.5644802, 60.5533724, 81.1680567, 109.761598, 151.356151, 216.016103" \
          );
        }
        fall_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "8.41559295, 12.0436742, 18.62223, 30.5421793, 52.1363486, 91.2552359, 162.117027, 290.481577", \
            "8.57334829, 12.1140173, 18.628518, 30.5423568, 52.1364713, 91.2552023, 162.117279, 290.481246", \
            "9.27235198, 12.700903, 19.0378957, 30.7050449, 52.1377763, 91.2549418, 162.116583, 290.481252", \
            "11.2081567, 14.3283056, 20.3344364, 31.6355514, 52.6250063, 91.3019114, 162.117399, 290.480905", \
            "14.3590231, 17.889404, 23.8490504, 34.3879471, 54.5556173, 92.345835, 162.277214, 290.480142", \
            "19.8579648, 23.8206732, 30.3239994, 41.1792076, 60.03594, 96.1672684, 164.316773, 290.834493", \
            "29.0369324, 33.7012925, 41.1478809, 53.0618362, 72.6504047, 106.61458, 171.606294, 294.707624", \
            "43.7099577, 49.504924, 58.5364073, 72.477302, 94.2943881, 129.738909, 191.041942, 308.29262" \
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
            "7.01754994, 8.94153976, 12.2981032, 18.2316412, 28.852615, 47.9960581, 82.5895311, 145.14937", \
            "8.17780872, 10.1012118, 13.4832137, 19.4560477, 30.1144456, 49.2869455, 83.9047403, 146.499835", \
            "10.4363016, 12.3286621, 15.7063517, 21.706851, 32.4079293, 51.6204372, 86.2720605, 148.898917", \
            "13.6947293, 16.2235421, 19.8695797, 25.8668749, 36.5988204, 55.8578767, 90.5547344, 153.223914", \
            "18.0643264, 21.5355065, 26.5285139, 33.5281137, 44.2760253, 63.5712753, 98.3219007, 161.047449", \
            "23.8193047, 28.6121347, 35.5115687, 45.088744, 58.1655045, 77.6232721, 112.424233, 175.220335", \
            "31.3834873, 37.9028895, 47.4041028, 60.6668563, 78.6383255, 102.767765, 138.02896, 200.907766", \
            "41.4900785, 50.180481, 63.0208016, 81.2307083, 106.130485, 139.366874, 183.545947, 247.447741" \
          );
        }
        rise_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "8.4628876, 12.3461932, 19.3817257, 32.1285666, 55.2201195, 97.0497102, 172.823444, 310.081314", \
            "8.65488082, 12.3747098, 19.381966, 32.1287281, 55.2201876, 97.0500748, 172.822232, 310.081389", \
            "9.9172697, 13.3086254, 19.8405868, 32.1965434, 55.2202872, 97.0501303, 172.822967, 310.082468", \
            "13.1159176, 16.0463012, 21.9551876, 33.518663, 55.6163247, 97.0503118, 172.82324, 310.080386", \
            "18.3930435, 21.9869629, 27.3068008, 37.7733146, 58.4214234, 98.1153371, 172.823427, 310.080954", \
            "25.6203225, 30.468295, 37.5518642, 47.7615701, 66.5285916, 103.617795, 175.153229, 310.119489", \
            "35.7274293, 42.4142929, 52.0709929, 65.6576053, 84.8055419, 118.674003, 185.541513, 314.736221", \
            "49.9869981, 59.1225186, 72.4155076, 91.0036005, 116.503688, 151.882456, 213.16352, 333.97358" \
          );
        }
        cell_fall (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "6.93298405, 8.78324477, 12.0445455, 17.8625797, 28.328995, 47.2378181, 81.4548509, 143.395765", \
            "7.99188233, 9.85710161, 13.1453094, 18.9923591, 29.4828025, 48.4094858, 82.6418694, 144.611999", \
            "9.99855985, 11.8926203, 15.1934379, 21.067274, 31.5872741, 50.5379024, 84.7890066, 146.778619", \
            "12.6501276, 15.2291724, 18.9986879, 24.8842893, 35.4286322, 54.4066789, 88.6805245, 150.690397", \
            "16.0745971, 19.5463944, 24.6017613, 31.7758215, 42.4519354, 61.4489702, 95.7454432, 157.775308", \
            "20.3217912, 25.0074471, 31.8471962, 41.4936555, 54.8615069, 74.2811349, 108.586361, 170.629639", \
            "25.4125689, 31.6927051, 40.9198142, 53.9937267, 72.0341706, 96.6633322, 131.941209, 193.975251", \
            "31.2325303, 39.5884609, 51.9341322, 69.5584988, 94.0237856, 127.32001, 172.374329, 236.390802" \
          );
        }
        fall_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "8.41327924, 12.0432534, 18.6219475, 30.5421627, 52.1367057, 91.2549232, 162.11636, 290.481864", \
            "8.66505294, 12.1196047, 18.6227032, 30.5421474, 52.1364149, 91.2551448, 162.117319, 290.481249", \
            "9.97533398, 13.139183, 19.2095018, 30.6845696, 52.1365203, 91.2547278, 162.1174, 290.479122", \
            "13.1272103, 15.8739709, 21.4078809, 32.1604615, 52.6912962, 91.2554743, 162.116302, 290.479677", \
            "17.2502213, 21.0257023, 26.6333155, 36.5009794, 55.7085911, 92.5992971, 162.148546, 290.480923", \
            "23.5242537, 28.1364311, 35.2410057, 46.0910949, 63.9105184, 98.422538, 164.916552, 290.609408", \
            "33.0154217, 38.9347441, 47.8290266, 61.0903601, 81.1722502, 113.59529, 175.832021, 295.941507", \
            "47.2337619, 55.061872, 66.6281319, 83.4453539, 107.952384, 144.525288, 203.610698, 316.075502" \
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
            "0.273349672, 0.275361564, 0.277404767, 0.27919343, 0.280660553, 0.28170305, 0.281474963, 0.27797172", \
            "0.268665921, 0.271203248, 0.274039367, 0.276744341, 0.278978296, 0.280583605, 0.280799212, 0.277658563", \
            "0.26447296, 0.26689015, 0.27006627, 0.273514722, 0.27668154, 0.279092652, 0.279978919, 0.277441311", \
            "0.262770565, 0.264225792, 0.266683477, 0.270066937, 0.27378473, 0.277082819, 0.278890975, 0.277248722", \
            "0.266056398, 0.266005653, 0.266629012, 0.268436239, 0.2714354, 0.274898613, 0.277588977, 0.277164266", \
            "0.278185553, 0.276263464, 0.27422616, 0.272816251, 0.272869164, 0.274558533, 0.276921544, 0.277542801", \
            "0.306456208, 0.302273256, 0.296788303, 0.290626303, 0.285054032, 0.281470139, 0.280328365, 0.280049898", \
            "0.364323089, 0.357467838, 0.347721277, 0.335211645, 0.321108684, 0.30762374, 0.297129124, 0.290491023" \
          );
        }
        fall_power (power_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "-0.0284784781, -0.0266318978, -0.0250117741, -0.0237996103, -0.0229801478, -0.0224498865, -0.022101387, -0.0218683186", \
            "-0.0318543455, -0.0294668735, -0.0271320615, -0.0252277998, -0.0238790634, -0.023004826, -0.0224524859, -0.0220906026", \
            "-0.0355298858, -0.0329951214, -0.0301162878, -0.0274350002, -0.0253484962, -0.0239187946, -0.0230155486, -0.0224535225", \
            "-0.0384380514, -0.03634459, -0.03352946, -0.0303830574, -0.0275300635, -0.0253627771, -0.0239101609, -0.0230059624", \
            "-0.0390501196, -0.0378456169, -0.0359003856, -0.0331712934, -0.030079317, -0.0272796314, -0.0251878371, -0.0238000962", \
            "-0.034211717, -0.0343931147, -0.0341357388, -0.0331050612, -0.0311639362, -0.028701562, -0.0263821319, -0.0246344338", \
            "-0.0161656318, -0.0189520743, -0.0218907118, -0.0244119721, -0.0259338564, -0.0261452692, -0.0253684774, -0.0242776694", \
            "0.031601789, 0.0241440995, 0.0151094244, 0.00548713966, -0.00347946186, -0.0107186509, -0.015633481, -0.0184745863" \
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
            "0.227205327, 0.233699919, 0.239769702, 0.244424525, 0.247533161, 0.249249938, 0.249070846, 0.245295325", \
            "0.219009675, 0.225757738, 0.233206537, 0.239800368, 0.244650478, 0.247631811, 0.248292039, 0.244990852", \
            "0.212087381, 0.217624075, 0.225076122, 0.233073422, 0.239916829, 0.244695487, 0.246715686, 0.244384463", \
            "0.208923339, 0.212108839, 0.217587068, 0.225176106, 0.233302802, 0.240094484, 0.24402903, 0.243273873", \
            "0.211836389, 0.212409732, 0.214541644, 0.219216109, 0.226329388, 0.234068483, 0.240041161, 0.241485685", \
            "0.224106247, 0.22216415, 0.220550253, 0.220461927, 0.223245075, 0.228964538, 0.235449443, 0.239128572", \
            "0.25240696, 0.247819649, 0.242177604, 0.236359406, 0.232046724, 0.231178047, 0.234001, 0.237665614", \
            "0.309733503, 0.302104667, 0.291824656, 0.27921809, 0.265610865, 0.25356768, 0.245896433, 0.243206964" \
          );
        }
        fall_power (power_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "-0.0352789526, -0.031430157, -0.0280924935, -0.0256418427, -0.0240272118, -0.0230200331, -0.0223934478, -0.0220075795", \
            "-0.04115849, -0.0365810258, -0.0320329735, -0.0283165793, -0.0257049581, -0.024035923, -0.0230121473, -0.0223846445", \
            "-0.0467403123, -0.0423770862, -0.037196601, -0.0322452217, -0.0283507577, -0.0256833723, -0.0240097045, -0.0229913496", \
            "-0.0499043378, -0.0469218145, -0.0424457704, -0.0371055624, -0.0320792536, -0.0281926527, -0.025570762, -0.0239391191", \
            "-0.0481593151, -0.0473013658, -0.045083317, -0.0411676484, -0.0362002242, -0.0314455421, -0.027786455, -0.0253266044", \
            "-0.0380646233, -0.0397387924, -0.0408256429, -0.0404172768, -0.0379662985, -0.0340902437, -0.0301147471, -0.0269848181", \
            "-0.0128264406, -0.0176688626, -0.0230840648, -0.0280297801, -0.0311830416, -0.0316756501, -0.0300184079, -0.0276014862", \
            "0.0407821585, 0.0318402719, 0.0205579973, 0.00796027759, -0.00422831219, -0.0140062825, -0.0199960697, -0.0225009613" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.483949724;
      rise_capacitance : 0.489058917;
      fall_capacitance : 0.478840532;
      input_voltage : default_VDD_VSS_input;
    }
    pin (B) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.515242958;
      rise_capacitance : 0.515253042;
      fall_capacitance : 0.515232874;
      input_voltage : default_VDD_VSS_input;
    }
  }
}
