/* Sample of INVx1_ASAP7_75t_L, NAND2xp5_ASAP7_75t_L, written by islet char --sample ci */
library (islet_L_ff) {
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
      value : 186.020088;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 162.559672;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 174.28988;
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
            "4.2351633, 5.6438795, 8.15475406, 12.6459752, 20.7250345, 35.3148358, 61.7087667, 109.474002", \
            "5.17744175, 6.62576588, 9.12491548, 13.6186244, 21.7068791, 36.3073477, 62.7119107, 110.498367", \
            "6.41118489, 8.23775047, 10.9550111, 15.4292506, 23.5132255, 38.1178017, 64.5295454, 112.329056", \
            "8.14405869, 10.4001589, 13.7888175, 18.7916541, 26.8465712, 41.4354172, 67.8416113, 115.644713", \
            "10.6095017, 13.4082624, 17.6157386, 23.8464654, 32.9668641, 47.5283508, 73.8979738, 121.679572", \
            "14.1363627, 17.6681962, 22.9180544, 30.6782186, 42.0654385, 58.6401566, 84.9916809, 132.699523", \
            "19.2313265, 23.7535551, 30.4111435, 40.1278787, 54.3347245, 75.0684332, 105.148373, 152.852399", \
            "26.7385584, 32.5644623, 41.1104139, 53.4661102, 71.2925921, 97.1846394, 134.851518, 189.396415" \
          );
        }
        rise_transition (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "5.67241857, 8.60811669, 14.0963879, 24.2804902, 42.7320228, 76.1560467, 136.703648, 246.378969", \
            "6.48480567, 9.2446891, 14.5055139, 24.3834952, 42.7317916, 76.1563841, 136.703621, 246.379714", \
            "8.26054302, 10.7621028, 15.716546, 25.1866151, 43.0082007, 76.1565337, 136.703353, 246.380798", \
            "10.7258609, 13.8035268, 18.4935473, 27.4408241, 44.5360158, 76.7430504, 136.703325, 246.380064", \
            "14.4471267, 18.0719712, 23.7411229, 32.4886642, 48.6834561, 79.5917299, 137.849913, 246.38098", \
            "20.395674, 24.6872303, 31.3944548, 41.7731608, 57.8241491, 87.1657811, 143.095903, 248.54277", \
            "29.947674, 35.2222384, 43.228995, 55.5381761, 74.4550686, 103.708889, 156.876053, 258.134283", \
            "45.4405333, 52.0923181, 62.0271474, 76.8056714, 99.2767093, 133.666319, 186.817337, 283.14967" \
          );
        }
        cell_fall (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "3.92661998, 5.19247684, 7.4439118, 11.4742306, 18.7331774, 31.8516485, 55.5925181, 98.5772679", \
            "4.66277794, 6.06952269, 8.32077018, 12.3571503, 19.6240861, 32.7499302, 56.4986611, 99.4957673", \
            "5.49594623, 7.28216386, 9.92751237, 13.9874166, 21.2562776, 34.3860814, 58.1400051, 101.145119", \
            "6.46968166, 8.70838209, 12.0310064, 16.8792536, 24.2510188, 37.3758998, 61.1258875, 104.132369", \
            "7.5089672, 10.3310662, 14.5169792, 20.6337744, 29.4793568, 42.8422403, 66.5750545, 109.563413", \
            "8.40578651, 11.9941528, 17.2976164, 25.0298659, 36.2166074, 52.3078436, 76.5184187, 119.467842", \
            "8.73054901, 13.3127005, 20.0753714, 29.9001746, 44.0683588, 64.4440086, 93.6619803, 137.520535", \
            "7.64350307, 13.4942221, 22.1392859, 34.6857204, 52.7179578, 78.5526594, 115.575871, 168.573783" \
          );
        }
        fall_transition (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "4.85225182, 7.28574269, 11.8553464, 20.3966914, 35.925844, 64.0569802, 115.01513, 207.321811", \
            "5.74002866, 8.00701506, 12.3610744, 20.5816377, 35.9262188, 64.0563536, 115.015087, 207.322023", \
            "7.47268285, 9.65996372, 13.7212093, 21.5476602, 36.3651148, 64.0594586, 115.014223, 207.321652", \
            "9.8484447, 12.5283003, 16.7407666, 24.0795008, 38.1879926, 64.9489344, 115.055229, 207.32296", \
            "13.7116994, 16.8111051, 21.7330912, 29.5334771, 42.8482793, 68.3357016, 116.724027, 207.417156", \
            "19.933172, 23.6879589, 29.4358121, 38.4337299, 52.669802, 76.8488127, 122.950281, 210.514442", \
            "29.899482, 34.6839727, 41.736382, 52.3106169, 68.6996449, 94.5346878, 138.440505, 221.880341", \
            "46.0581109, 52.2880998, 61.3446278, 74.4152891, 93.7525919, 123.533421, 170.356789, 250.014257" \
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
            "0.318365107, 0.326804577, 0.335639495, 0.343054391, 0.348373382, 0.351781052, 0.353411341, 0.352214405", \
            "0.317875314, 0.322696082, 0.329961843, 0.337839948, 0.34449813, 0.349229051, 0.351865172, 0.351273478", \
            "0.334003979, 0.331997295, 0.332940943, 0.336997659, 0.342406325, 0.347297627, 0.350525572, 0.350638509", \
            "0.380520939, 0.369778182, 0.359639805, 0.35285958, 0.350409206, 0.35099257, 0.352246033, 0.351775303", \
            "0.481862555, 0.460969882, 0.436185101, 0.410937515, 0.38978338, 0.375260174, 0.366582312, 0.36047666", \
            "0.683167469, 0.650636744, 0.608016843, 0.557450354, 0.504544198, 0.45713976, 0.420448933, 0.394498857", \
            "1.06652823, 1.02114678, 0.957570058, 0.875174672, 0.777641409, 0.674550435, 0.579361978, 0.502289198", \
            "1.78030178, 1.7213507, 1.63452676, 1.51426952, 1.35959199, 1.17684384, 0.982715637, 0.800910779" \
          );
        }
        fall_power (power_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "-0.0816898701, -0.0741604064, -0.0670720164, -0.0615742359, -0.0578216238, -0.0554308108, -0.0538888728, -0.0529321814", \
            "-0.0838979939, -0.0783805034, -0.0716174338, -0.065272405, -0.0603962307, -0.0570929422, -0.0549808896, -0.0536004734", \
            "-0.0727093078, -0.0727984277, -0.0702578725, -0.0659669476, -0.0615803249, -0.0581052572, -0.0557303504, -0.0541738911", \
            "-0.0338620828, -0.0432166747, -0.0505068586, -0.0543036658, -0.0551727552, -0.0546472198, -0.0538818089, -0.0532447697", \
            "0.0580562404, 0.0358502144, 0.0123142612, -0.00869402474, -0.0245667697, -0.0352029636, -0.0419643249, -0.0461931469", \
            "0.249101849, 0.210763088, 0.163975643, 0.114156398, 0.067863382, 0.0297432771, 0.00115583599, -0.0189231635", \
            "0.621765784, 0.565216669, 0.489151171, 0.397222715, 0.299360757, 0.206997609, 0.128394222, 0.0671224711", \
            "1.32471707, 1.24862155, 1.13951406, 0.994471814, 0.820382588, 0.635255094, 0.459282516, 0.307235066" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.706321258;
      rise_capacitance : 0.706320623;
      fall_capacitance : 0.706321894;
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
      value : 78.7849785;
      when : "!A & !B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 179.629751;
      when : "!A & B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 185.932549;
      when : "A & !B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 216.74623;
      when : "A & B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 165.273377;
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
            "5.02739828, 6.08740994, 7.97385041, 11.346647, 17.4087921, 28.3490003, 48.1231598, 83.8645158", \
            "6.02327797, 7.07269647, 8.95290743, 12.3261663, 18.3939811, 29.3419514, 49.1264106, 84.8949244", \
            "7.52796812, 8.79569476, 10.8047117, 14.1589392, 20.2166911, 31.1626508, 50.9527526, 86.7355894", \
            "9.66010689, 11.1985635, 13.6692535, 17.5144627, 23.5940191, 34.5124084, 54.2884296, 90.074315", \
            "12.8157496, 14.6773763, 17.6820371, 22.3991822, 29.5946441, 40.6848329, 60.4056933, 96.1624133", \
            "17.6038233, 19.8901327, 23.5503507, 29.2927988, 38.1378302, 51.4448041, 71.6417593, 107.302704", \
            "24.9995967, 27.8641419, 32.4078773, 39.4488886, 50.2305086, 66.59702, 91.0034064, 127.713202", \
            "36.6800932, 40.3141146, 46.0485915, 54.8460169, 68.1226432, 88.0933639, 118.117929, 162.648226" \
          );
        }
        rise_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "6.63074515, 8.8499671, 12.9553894, 20.5607749, 34.3832037, 59.4272953, 104.788718, 186.953523", \
            "7.32739809, 9.43354853, 13.3783822, 20.7385283, 34.3870752, 59.4272476, 104.788383, 186.954055", \
            "8.94214662, 10.8846211, 14.5991618, 21.6416053, 34.8651078, 59.4746326, 104.790302, 186.954556", \
            "11.6876718, 13.8947545, 17.3996884, 24.0143512, 36.649158, 60.4738651, 104.93345, 186.951876", \
            "15.7326446, 18.3128193, 22.5197959, 29.2081413, 41.1016692, 63.8601478, 106.867835, 187.268423", \
            "22.2119504, 25.258923, 30.2014624, 38.1029466, 50.5643914, 72.0656935, 113.15552, 190.917938", \
            "32.7534611, 36.4775178, 42.3626312, 51.6487292, 66.2874503, 89.1991948, 128.156231, 202.451081", \
            "50.1073739, 54.8181778, 62.1114464, 73.2469389, 90.4429258, 117.307828, 159.102771, 229.744825" \
          );
        }
        cell_fall (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "4.39021084, 5.45175593, 7.33793968, 10.7083953, 16.7718348, 27.7224318, 47.5388501, 83.4343249", \
            "4.7444106, 5.9127764, 7.80731425, 11.1868822, 17.260996, 28.2202209, 48.0404764, 83.9231525", \
            "5.1278607, 6.42654962, 8.56111615, 12.0612746, 18.1391359, 29.1047145, 48.9296057, 84.8150098", \
            "5.52726038, 7.07080388, 9.5078469, 13.4025063, 19.7726987, 30.7331187, 50.5538904, 86.4357207", \
            "5.6779518, 7.60606661, 10.5766536, 15.1156593, 22.2150891, 33.7499977, 53.5540228, 89.4112119", \
            "5.16930445, 7.59285758, 11.3271533, 16.9266177, 25.2977238, 38.2111893, 59.0656508, 94.8998408", \
            "3.16189697, 6.22466988, 10.9541082, 18.0346671, 28.4346736, 43.7647601, 67.2114593, 104.94401", \
            "-2.01965594, 1.86945696, 7.8977129, 16.9319482, 30.1536774, 49.2870494, 77.2352409, 119.763658" \
          );
        }
        fall_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "5.79962867, 8.008315, 12.0614106, 19.5384237, 33.149057, 57.8102611, 102.485909, 183.415562", \
            "6.35193654, 8.46867659, 12.4303036, 19.7521868, 33.1859, 57.8109926, 102.486512, 183.415615", \
            "7.71554629, 9.64911596, 13.3517186, 20.4326553, 33.6321257, 57.9496999, 102.48591, 183.414482", \
            "9.71690749, 11.852332, 15.689223, 22.2585849, 34.9490714, 58.7595014, 102.767973, 183.415721", \
            "13.5526793, 15.6948234, 19.5189724, 26.3729765, 38.423729, 61.2703814, 104.271083, 183.934984", \
            "20.0655689, 22.44056, 26.4667936, 33.4380802, 45.797098, 67.7073873, 108.958877, 186.713834", \
            "30.3570062, 33.3173959, 38.0979814, 45.7832484, 58.5984305, 80.9937574, 120.733113, 195.351049", \
            "47.0550534, 50.7642553, 56.7646587, 66.1025889, 80.5900231, 104.106266, 144.734947, 216.765953" \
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
            "4.42247774, 5.52621134, 7.4706849, 10.9013278, 17.0097109, 27.9809332, 47.7759944, 83.5352592", \
            "5.35892487, 6.47391038, 8.39914321, 11.8326042, 17.9589506, 28.9521504, 48.7678393, 84.5543214", \
            "6.55538577, 7.98703311, 10.1952098, 13.6044129, 19.7266181, 30.732598, 50.5674946, 86.3797147", \
            "8.29233346, 10.0382569, 12.7447344, 16.8272611, 23.0330496, 34.0222231, 53.8595922, 89.6898922", \
            "10.8259344, 12.9851421, 16.3137484, 21.3561787, 28.8498878, 40.1117614, 59.9116574, 95.7315115", \
            "14.5075757, 17.2456234, 21.4122742, 27.655477, 36.9501669, 50.6331584, 71.0469909, 106.797673", \
            "19.898906, 23.4249565, 28.7502688, 36.6225217, 48.182235, 65.1946629, 90.0944469, 127.081609", \
            "27.9501212, 32.5167214, 39.3977841, 49.5008282, 64.1382112, 85.3535227, 116.355351, 161.577189" \
          );
        }
        rise_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "5.33451582, 7.53743701, 11.6792221, 19.3069283, 33.125766, 58.1597846, 103.506808, 185.652802", \
            "6.1083895, 8.16474546, 12.0783417, 19.4342217, 33.1260948, 58.1599568, 103.506476, 185.653205", \
            "7.88498304, 9.70043497, 13.3431272, 20.3398693, 33.5521536, 58.180555, 103.507956, 185.652334", \
            "10.3234872, 12.6854587, 16.2428161, 22.7634753, 35.3389284, 59.1452848, 103.6246, 185.653609", \
            "14.0808359, 16.8295857, 21.2434336, 28.089556, 39.8598282, 62.5412007, 105.527884, 185.946514", \
            "20.2138949, 23.468073, 28.6396742, 36.8048571, 49.5117331, 70.8536464, 111.836471, 189.559611", \
            "30.1085172, 34.176473, 40.4254408, 50.0451004, 65.0211674, 88.2184559, 127.008953, 201.149944", \
            "46.2027573, 51.3840637, 59.3042089, 71.0894332, 88.8222436, 116.155356, 158.304875, 228.739125" \
          );
        }
        cell_fall (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "4.33393927, 5.41474364, 7.3238407, 10.7158317, 16.7948134, 27.7537396, 47.5661356, 83.4249128", \
            "5.05216976, 6.23674864, 8.14156619, 11.5395302, 17.6300989, 28.601243, 48.4253963, 84.2972572", \
            "5.78429762, 7.30015178, 9.62500062, 13.0923663, 19.1819599, 30.1572138, 49.9894203, 85.8725529", \
            "6.65385132, 8.51815057, 11.3891295, 15.6887219, 22.0626411, 33.0277266, 52.8503772, 88.7331222", \
            "7.5616044, 9.87564756, 13.4360911, 18.7939118, 26.694742, 38.3104796, 58.1090684, 93.9585748", \
            "8.2674353, 11.1781466, 15.6345217, 22.3163882, 32.2026849, 46.6407535, 67.7404511, 103.543308", \
            "8.28404071, 11.9725477, 17.6054361, 26.0100924, 38.3828362, 56.4882595, 82.7759577, 121.049764", \
            "6.67316615, 11.3565684, 18.5107323, 29.1620405, 44.7672601, 67.4736021, 100.477961, 148.234935" \
          );
        }
        fall_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "5.8722507, 8.01364953, 12.026764, 19.5360272, 33.1489984, 57.8100054, 102.485539, 183.415677", \
            "6.79131605, 8.78567616, 12.5875543, 19.7567617, 33.1498496, 57.8104531, 102.486137, 183.415974", \
            "8.82170802, 10.5227951, 14.0708985, 20.8777392, 33.7597692, 57.8749614, 102.485488, 183.416061", \
            "10.8579484, 13.3869516, 17.2451638, 23.6410116, 35.9034112, 59.1255757, 102.689081, 183.413875", \
            "14.5458571, 17.274754, 21.798102, 29.2874369, 40.9649317, 63.1318014, 105.072319, 183.859062", \
            "20.8326331, 24.0064062, 29.0596774, 37.2435189, 50.6542043, 72.332443, 112.458958, 188.31019", \
            "31.0770342, 35.0452313, 41.124138, 50.4719132, 65.3190423, 89.4802707, 129.13816, 201.813277", \
            "47.8146192, 52.9073594, 60.6305351, 72.0881669, 89.2830774, 116.227479, 159.875359, 232.030849" \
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
            "0.381984062, 0.38490918, 0.388304725, 0.39161163, 0.394382501, 0.396452321, 0.396887928, 0.391655907", \
            "0.380807746, 0.382643807, 0.385448185, 0.388826139, 0.392117732, 0.394807575, 0.395878564, 0.391592869", \
            "0.391201243, 0.390019857, 0.38963559, 0.390517022, 0.392396065, 0.394564791, 0.39572819, 0.392126722", \
            "0.424850854, 0.419090102, 0.412495125, 0.406519178, 0.402456481, 0.400456787, 0.399321948, 0.395213298", \
            "0.501549872, 0.490227616, 0.474973227, 0.457212692, 0.439859232, 0.425759637, 0.415638941, 0.406563033", \
            "0.656572356, 0.639236129, 0.613710325, 0.579870092, 0.540708044, 0.501842834, 0.468719098, 0.442615597", \
            "0.952942829, 0.929669003, 0.893380488, 0.840832004, 0.772204714, 0.69336246, 0.614840529, 0.546553577", \
            "1.50446847, 1.47547536, 1.42869749, 1.35694287, 1.25440664, 1.12179059, 0.970481487, 0.819647303" \
          );
        }
        fall_power (power_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "-0.0518792801, -0.0480940691, -0.0442403373, -0.0409969475, -0.0386377867, -0.0370714484, -0.0360446303, -0.0354018455", \
            "-0.0552631776, -0.0519753404, -0.0479520586, -0.0439718122, -0.0407246968, -0.0384262512, -0.0369149399, -0.0359258188", \
            "-0.0508678923, -0.0497978723, -0.047653119, -0.0446880076, -0.0416665621, -0.0392042996, -0.0374836319, -0.0363497916", \
            "-0.0271287014, -0.0305920792, -0.0336033163, -0.035379569, -0.0358815753, -0.0356952482, -0.0353977412, -0.0351719226", \
            "0.0383674058, 0.0273068536, 0.0144324762, 0.00169463212, -0.0091103512, -0.017350648, -0.0233448943, -0.0275955143", \
            "0.183908491, 0.162840648, 0.135000522, 0.102768374, 0.0704013581, 0.0416738895, 0.0182312164, 0.000254093589", \
            "0.472027765, 0.440757875, 0.395469006, 0.336094404, 0.267534488, 0.198409617, 0.136097366, 0.0842591457", \
            "1.01502778, 0.973686157, 0.910607109, 0.820716048, 0.703829543, 0.56906088, 0.432768625, 0.308975769" \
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
            "0.29623454, 0.30507807, 0.315447188, 0.325192383, 0.332751266, 0.33777115, 0.339761478, 0.33579258", \
            "0.291973649, 0.298036681, 0.30694946, 0.317288684, 0.32675733, 0.333858399, 0.33754665, 0.334554942", \
            "0.300161432, 0.301392813, 0.305369691, 0.312532128, 0.321367704, 0.329505362, 0.334782163, 0.33350253", \
            "0.331391695, 0.32677554, 0.322810655, 0.321600196, 0.324186034, 0.329285299, 0.333982106, 0.3337083", \
            "0.402882893, 0.392143581, 0.378669205, 0.364487153, 0.3529538, 0.346339948, 0.343681832, 0.340366965", \
            "0.546054041, 0.528964708, 0.505042608, 0.474915799, 0.441732555, 0.410984197, 0.386990238, 0.369089562", \
            "0.818210177, 0.794741482, 0.759713114, 0.711325134, 0.650579723, 0.582699592, 0.516769415, 0.460715875", \
            "1.32326848, 1.29351535, 1.24724186, 1.17915925, 1.08602911, 0.969553762, 0.838610883, 0.708751869" \
          );
        }
        fall_power (power_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "-0.061281514, -0.0557120838, -0.0497772173, -0.0446271326, -0.0408252226, -0.038297157, -0.0366705129, -0.0356992502", \
            "-0.0637133189, -0.0596931921, -0.0542830725, -0.0485728292, -0.0437254927, -0.0402229429, -0.0379148896, -0.0364325562", \
            "-0.0561123021, -0.0557490707, -0.053638371, -0.0498577975, -0.0455187132, -0.0417466897, -0.0390132238, -0.0371943285", \
            "-0.0284924432, -0.0336287867, -0.0381421717, -0.0406176478, -0.0407468414, -0.0394812997, -0.0379758748, -0.0367583352", \
            "0.0369139259, 0.0245782511, 0.010123632, -0.00412999958, -0.0156991393, -0.0235310787, -0.0282659873, -0.0310429969", \
            "0.172408822, 0.151354049, 0.123552025, 0.0912773077, 0.0587484882, 0.0302167168, 0.00803632114, -0.00779337454", \
            "0.435915195, 0.405269663, 0.361496131, 0.304721558, 0.239458802, 0.173386984, 0.113832577, 0.0654336066", \
            "0.931857511, 0.891074958, 0.829853821, 0.743983468, 0.634018056, 0.508569024, 0.38147171, 0.265547688" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.563060766;
      rise_capacitance : 0.566247612;
      fall_capacitance : 0.55987392;
      input_voltage : default_VDD_VSS_input;
    }
    pin (B) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.591901849;
      rise_capacitance : 0.591896575;
      fall_capacitance : 0.591907123;
      input_voltage : default_VDD_VSS_input;
    }
  }
}
