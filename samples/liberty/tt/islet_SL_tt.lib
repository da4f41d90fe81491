/* Sample of INVx1_ASAP7_75t_SL, NAND2xp5_ASAP7_75t_SL, written by islet char --sample ci */
library (islet_SL_tt) {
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
      value : 2883.84854;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4030.36893;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3457.10873;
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
            "4.81232673, 6.58059111, 9.74341374, 15.4164089, 25.6381236, 44.1112063, 77.5407416, 138.058437", \
            "5.72900324, 7.45253679, 10.5890004, 16.2526678, 26.4751046, 44.9527549, 78.3886174, 138.919991", \
            "6.95094402, 9.04532991, 12.2374722, 17.8494476, 28.0413623, 46.5047687, 79.9358392, 140.470594", \
            "8.73441623, 11.2232389, 15.066953, 20.9028194, 30.9999387, 49.3950441, 82.7837928, 143.297884", \
            "11.3205386, 14.3526939, 18.9644252, 25.9867425, 36.5978115, 54.8212534, 88.0740145, 148.495709", \
            "15.0319073, 18.8333209, 24.5077196, 32.985757, 45.7730488, 65.0269509, 97.9707443, 158.134719", \
            "20.4042363, 25.2416926, 32.3971159, 42.8893712, 58.3840418, 81.6183402, 116.522688, 176.132014", \
            "28.3662245, 34.5455106, 43.6695079, 56.9368298, 76.174247, 104.390002, 146.551703, 209.803463" \
          );
        }
        rise_transition (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "6.98515409, 10.7274814, 17.7285842, 30.5776481, 53.854253, 96.0190816, 172.399048, 310.758518", \
            "7.80128344, 11.350859, 18.072242, 30.6224936, 53.8541436, 96.0195116, 172.398608, 310.758694", \
            "9.64803994, 12.8984824, 19.2547514, 31.3590063, 54.0244215, 96.0194669, 172.399708, 310.758566", \
            "12.8377395, 16.3125011, 22.1387586, 33.5787332, 55.4213937, 96.402596, 172.39956, 310.75862", \
            "17.6939332, 21.7249641, 28.2445247, 38.8761595, 59.5301736, 99.010304, 173.160327, 310.756966", \
            "25.8504636, 30.4720875, 37.8638103, 49.7333253, 69.1958362, 106.548232, 177.968613, 312.204743", \
            "39.4699291, 45.0173039, 53.6163726, 67.1222016, 88.6839341, 124.114676, 191.722334, 321.002859", \
            "62.9192722, 69.3007563, 79.6800378, 95.5335767, 120.133611, 159.254851, 223.593434, 346.006246" \
          );
        }
        cell_fall (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "4.32272134, 5.84002358, 8.55038238, 13.4176085, 22.1979411, 38.0767245, 66.8216079, 118.875347", \
            "5.04486339, 6.62785806, 9.32794362, 14.1920989, 22.9731357, 38.8542226, 67.603318, 119.664039", \
            "5.83857154, 7.82735424, 10.8048246, 15.6462534, 24.4107857, 40.2815374, 69.0258142, 121.088433", \
            "6.75138258, 9.20085476, 12.8805954, 18.358866, 27.0913639, 42.9205667, 71.6343593, 123.679417", \
            "7.65417174, 10.7150318, 15.283761, 22.0387184, 32.013396, 47.8233224, 76.4496018, 128.427687", \
            "8.27301308, 12.1279483, 17.8682417, 26.2958418, 38.630484, 56.7543759, 85.3758021, 137.185838", \
            "8.07783607, 12.9399234, 20.1869716, 30.8084791, 46.2407449, 68.6867214, 101.57403, 153.400849", \
            "6.07333071, 12.1867448, 21.3318778, 34.756439, 54.237156, 82.3662833, 123.132568, 182.764021" \
          );
        }
        fall_transition (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "5.71576005, 8.68450982, 14.2385327, 24.5748672, 43.3009848, 77.2220057, 138.670628, 249.979405", \
            "6.64255501, 9.41196876, 14.7171554, 24.700675, 43.3009993, 77.2220652, 138.670493, 249.978404", \
            "8.71940216, 11.1864149, 16.1198237, 25.6383156, 43.6375165, 77.2222957, 138.670641, 249.978357", \
            "11.7180209, 14.6812818, 19.4091891, 28.2809597, 45.420404, 77.9287621, 138.670718, 249.978273", \
            "16.8347879, 20.1568821, 25.5520107, 34.2955744, 50.3195707, 81.2592966, 140.040507, 249.979836", \
            "25.3107738, 29.3136621, 35.4667128, 45.2807844, 61.244141, 90.2491369, 146.182597, 252.549191", \
            "39.3369541, 44.3783612, 51.8950453, 63.2087196, 81.0406844, 110.046594, 162.581651, 263.788788", \
            "63.127384, 69.3503407, 78.8552966, 92.7809642, 113.464602, 145.828093, 198.43788, 293.609224" \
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
            "0.253961723, 0.259357591, 0.264943459, 0.269572893, 0.272855273, 0.274884307, 0.275693845, 0.274600986", \
            "0.259170743, 0.260950173, 0.264350444, 0.268270222, 0.271654358, 0.274016361, 0.275129196, 0.274313969", \
            "0.283785162, 0.278727313, 0.275414008, 0.274338977, 0.274702429, 0.275539543, 0.275923021, 0.274818687", \
            "0.344898678, 0.330795655, 0.315806189, 0.302644336, 0.29293646, 0.286615948, 0.282474461, 0.278767833", \
            "0.47239476, 0.44788315, 0.417332499, 0.383947944, 0.352568103, 0.326990461, 0.308188523, 0.294621536", \
            "0.720443212, 0.684582809, 0.63561943, 0.574913756, 0.50795589, 0.443391047, 0.388764364, 0.347056438", \
            "1.18679688, 1.13919722, 1.06996621, 0.976424144, 0.860860305, 0.732919717, 0.608054724, 0.500690894", \
            "2.04829248, 1.98896861, 1.89871481, 1.76869057, 1.59408285, 1.37910328, 1.1405964, 0.906437762" \
          );
        }
        fall_power (power_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "-0.0557356626, -0.0511657314, -0.0469673044, -0.0437741542, -0.0416381341, -0.0403380695, -0.0395936769, -0.0392285978", \
            "-0.0524278614, -0.0501266452, -0.0471045392, -0.0442529403, -0.04209531, -0.0406892607, -0.0398876868, -0.039521468", \
            "-0.0329941144, -0.0365110837, -0.0384303221, -0.0390320155, -0.0390459858, -0.0389485156, -0.0389406375, -0.0390744416", \
            "0.0203644096, 0.00686269179, -0.00592432272, -0.0163185521, -0.0240096954, -0.0294461523, -0.033197542, -0.0357597088", \
            "0.138925986, 0.111780294, 0.080927381, 0.0506421884, 0.0243441653, 0.00347400997, -0.0119709779, -0.0227531674", \
            "0.377686246, 0.334610876, 0.279129902, 0.216202891, 0.153755127, 0.0983528719, 0.053408082, 0.0197310602", \
            "0.8348567, 0.774817007, 0.690654297, 0.583304365, 0.461927412, 0.340941194, 0.232610131, 0.143931557", \
            "1.68765462, 1.61031264, 1.4956489, 1.33655236, 1.13488474, 0.907397652, 0.680229503, 0.475913168" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.661139974;
      rise_capacitance : 0.661143001;
      fall_capacitance : 0.661136947;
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
      value : 1076.40972;
      when : "!A & !B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2828.30115;
      when : "!A & B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2882.89357;
      when : "A & !B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5373.77218;
      when : "A & B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 3040.34415;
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
            "5.61864991, 6.9467218, 9.3205791, 13.5778761, 21.2456005, 35.0955368, 60.1406523, 105.437774", \
            "6.52677781, 7.8296695, 10.1826861, 14.4272292, 22.090369, 35.9404201, 60.9908499, 106.304621", \
            "8.03671794, 9.51272525, 11.8761873, 16.0667066, 23.6885553, 37.5137321, 62.5530882, 107.870092", \
            "10.2448755, 11.9588363, 14.7661383, 19.2251933, 26.7353967, 40.4698222, 65.4480703, 110.735298", \
            "13.6571091, 15.6785402, 18.9621205, 24.2262726, 32.5043079, 46.0659045, 70.8662472, 116.03358", \
            "18.9479564, 21.4116339, 25.3508301, 31.5594054, 41.3185904, 56.5168458, 81.0816905, 125.918887", \
            "27.2695867, 30.336823, 35.1965026, 42.7267813, 54.3106411, 72.2499723, 100.001851, 144.50845", \
            "40.6738363, 44.527702, 50.6126872, 59.9603593, 74.0966807, 95.4759867, 128.261221, 178.764543" \
          );
        }
        rise_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "8.16297514, 10.9869583, 16.2151691, 25.8412204, 43.2929484, 74.9002688, 132.144686, 235.82136", \
            "8.90086692, 11.5851768, 16.6140679, 25.9694455, 43.2932273, 74.900739, 132.144613, 235.821442", \
            "10.6740261, 13.1356323, 17.8614358, 26.8380323, 43.6682822, 74.9033892, 132.14391, 235.821213", \
            "14.182773, 16.6193105, 20.9093878, 29.2896031, 45.3830682, 75.7286628, 132.180652, 235.820914", \
            "19.6526065, 22.4848955, 27.2267399, 35.0353317, 50.0295627, 78.9892177, 133.796567, 235.920615", \
            "28.9399207, 32.1618912, 37.4766982, 46.2498417, 60.6202011, 87.6113027, 139.861951, 238.972123", \
            "44.7617913, 48.5989194, 54.7401196, 64.5931511, 80.6843497, 106.937824, 155.685242, 250.122802", \
            "72.3584112, 76.7618501, 84.082566, 95.5945412, 113.699712, 143.036831, 190.806088, 278.985054" \
          );
        }
        cell_fall (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "4.75843511, 6.00963537, 8.23945321, 12.2345307, 19.431241, 32.4375217, 55.979044, 98.6243076", \
            "5.04371746, 6.36406726, 8.58675234, 12.5822815, 19.7824505, 32.7921541, 56.3344269, 98.965094", \
            "5.28340306, 6.75918408, 9.21014483, 13.251637, 20.433193, 33.4309957, 56.96535, 99.5894466", \
            "5.46981545, 7.18789377, 9.93191468, 14.3720856, 21.7137615, 34.6583235, 58.1509885, 100.745716", \
            "5.25193504, 7.34757877, 10.6290261, 15.7155533, 23.7786589, 37.0582545, 60.4345333, 102.93201", \
            "4.03989547, 6.62764045, 10.6770012, 16.8489085, 26.2139167, 40.8555431, 64.8666228, 107.135366", \
            "0.678954759, 3.90142546, 8.95425505, 16.6381958, 28.1037131, 45.2519738, 71.8139833, 115.250042", \
            "-6.9653832, -2.95202245, 3.37505059, 13.0227653, 27.3784037, 48.4822024, 79.7473373, 127.910285" \
          );
        }
        fall_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "6.72235675, 9.36593309, 14.2284368, 23.1886777, 39.4664683, 68.9576091, 122.382986, 219.160263", \
            "7.34650516, 9.87916957, 14.6228753, 23.3899226, 39.4792845, 68.958146, 122.381632, 219.158303", \
            "9.03244797, 11.2326285, 15.665472, 24.135237, 39.938879, 69.0596395, 122.38279, 219.159816", \
            "11.7422165, 14.1248757, 18.3996552, 26.22552, 41.3924263, 69.8960251, 122.606578, 219.160763", \
            "16.9719035, 19.3033481, 23.5193714, 31.3109578, 45.397073, 72.6796553, 124.156405, 219.577556", \
            "25.9219051, 28.5127094, 32.9225919, 40.5926999, 54.5499845, 80.1346407, 129.369004, 222.445296", \
            "40.9273969, 43.9306673, 49.0355995, 57.4171418, 71.4875774, 96.676033, 143.051276, 232.061094", \
            "68.003964, 70.6240399, 76.2220085, 85.9506256, 101.638327, 127.404433, 172.982575, 257.015015" \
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
            "5.04000983, 6.41912197, 8.85666002, 13.1757169, 20.8913459, 34.7738918, 59.8388045, 105.148806", \
            "5.92856421, 7.25917965, 9.66493775, 13.975765, 21.7002687, 35.5971447, 60.6781808, 106.009002", \
            "7.14345962, 8.78087542, 11.2982116, 15.5482724, 23.2411919, 37.1297951, 62.2151421, 107.559468", \
            "8.93782652, 10.8634345, 13.9074993, 18.6210702, 26.2057065, 40.0200295, 65.0650783, 110.396751", \
            "11.6016683, 13.9509723, 17.5937127, 23.210151, 31.8088404, 45.5118547, 70.4061146, 115.643781", \
            "15.4903798, 18.4452498, 22.9614586, 29.7700456, 40.068824, 55.7085774, 80.4818257, 125.43782", \
            "21.2184506, 24.9889497, 30.7155786, 39.2302101, 51.8129433, 70.6111485, 99.0072488, 143.824221", \
            "29.8546896, 34.6865567, 42.0155916, 52.8534008, 68.6630556, 91.7328032, 125.939003, 177.443736" \
          );
        }
        rise_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "6.55228936, 9.36325629, 14.6653591, 24.2907944, 41.7284684, 73.3173241, 130.538849, 234.19287", \
            "7.32564513, 9.98301695, 14.9956627, 24.3530755, 41.7287616, 73.3166703, 130.538348, 234.193298", \
            "9.16569678, 11.5533034, 16.2417772, 25.2049031, 42.0393928, 73.3173493, 130.539472, 234.193708", \
            "12.4377022, 15.1525463, 19.3016706, 27.6442126, 43.7272964, 74.0801333, 130.551089, 234.191778", \
            "17.5037602, 20.5145719, 25.5025112, 33.3975226, 48.364029, 77.3179593, 132.125212, 234.272134", \
            "26.1687558, 29.6479392, 35.2432747, 44.3573209, 58.9458555, 85.9415448, 138.190133, 237.285849", \
            "40.7445474, 44.9614711, 51.6091127, 61.9699982, 78.5731659, 105.223953, 154.037071, 248.4748", \
            "66.1590551, 70.819951, 78.8558228, 91.3457, 110.406392, 140.59205, 189.041693, 277.40304" \
          );
        }
        cell_fall (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "4.73227287, 6.00094801, 8.25077333, 12.2642152, 19.4743238, 32.4877939, 56.0264491, 98.6404208", \
            "5.42156045, 6.71836879, 8.95417364, 12.9638169, 20.1767346, 33.1956693, 56.7410948, 99.3624062", \
            "6.05429724, 7.72081393, 10.3269448, 14.3155586, 21.5068517, 34.5129514, 58.0528512, 100.676807", \
            "6.82903115, 8.83224105, 11.948391, 16.7210885, 24.0302622, 36.9843974, 60.4824049, 103.080926", \
            "7.56295378, 10.0327421, 13.8451068, 19.626412, 28.3389419, 41.6277201, 65.0219027, 107.525881", \
            "7.9321833, 11.0163574, 15.7611412, 22.9025876, 33.5408452, 49.404963, 73.5037653, 115.809612", \
            "7.3285434, 11.1980644, 17.1482889, 26.0810556, 39.2924309, 58.7475961, 87.5752511, 131.243901", \
            "4.6287111, 9.47350824, 16.9446574, 28.1680172, 44.7354383, 68.9690108, 104.409086, 156.724072" \
          );
        }
        fall_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "6.76169902, 9.34693999, 14.2049709, 23.1870801, 39.4664918, 68.9580373, 122.382705, 219.160352", \
            "7.72212429, 10.1379771, 14.7340449, 23.3666822, 39.4668235, 68.9579194, 122.383293, 219.159743", \
            "9.88685588, 11.9981386, 16.2730106, 24.4859707, 40.0065964, 68.9730129, 122.383286, 219.158277", \
            "12.8354948, 15.6118831, 19.7344616, 27.4033929, 42.1599282, 70.1359706, 122.494763, 219.157596", \
            "17.8508771, 20.7256321, 25.6048536, 33.6803871, 47.5675519, 74.1845355, 124.71281, 219.426249", \
            "26.5678236, 29.8929905, 35.2138199, 43.9719314, 58.8254962, 84.0889393, 132.201216, 223.571428", \
            "41.2300275, 45.3018958, 51.6717739, 61.5311199, 77.3727763, 104.167168, 150.24062, 237.30309", \
            "66.5241754, 71.2462406, 79.075344, 91.0737487, 109.228467, 137.940613, 186.229199, 270.064654" \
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
            "0.300353254, 0.302174608, 0.304293567, 0.306345782, 0.308074203, 0.309273369, 0.309112504, 0.304943927", \
            "0.303624233, 0.304005089, 0.304949217, 0.306297338, 0.307751636, 0.308910886, 0.308871721, 0.305068004", \
            "0.320965033, 0.317973969, 0.315117632, 0.313013606, 0.311815451, 0.311284406, 0.310350404, 0.306326158", \
            "0.366510186, 0.358497751, 0.348667811, 0.338497142, 0.329626076, 0.322895039, 0.317744141, 0.311433281", \
            "0.464308144, 0.45036972, 0.431051216, 0.407525416, 0.382945548, 0.360899259, 0.343218754, 0.328402781", \
            "0.656639159, 0.63667177, 0.606624554, 0.565580232, 0.516156753, 0.464633559, 0.41798551, 0.379534002", \
            "1.01903787, 0.993385411, 0.952764408, 0.892500974, 0.811129406, 0.714009209, 0.613087978, 0.521290838", \
            "1.68844573, 1.65744058, 1.60685184, 1.52790142, 1.41208562, 1.25688961, 1.07281549, 0.882025459" \
          );
        }
        fall_power (power_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "-0.0367998207, -0.0342154989, -0.0316562915, -0.0295611062, -0.0280852286, -0.0271682198, -0.026666611, -0.0264681512", \
            "-0.0363827059, -0.0345966873, -0.0324245201, -0.0303299831, -0.0286821651, -0.0275834159, -0.0269669528, -0.0267336872", \
            "-0.0248132425, -0.0258032359, -0.0262936131, -0.0263056111, -0.0261401336, -0.0260296578, -0.0260665054, -0.0262630125", \
            "0.0127395013, 0.00623351653, -0.000755526309, -0.00721630629, -0.0126347636, -0.0169469775, -0.0202744566, -0.0227628855", \
            "0.102547606, 0.0878318126, 0.0694810937, 0.0495844067, 0.0306457666, 0.0142273813, 0.000961574177, -0.00910066687", \
            "0.28804316, 0.26397931, 0.23050973, 0.189137237, 0.144402028, 0.101672148, 0.06442505, 0.0343456047", \
            "0.644058975, 0.610914461, 0.561273345, 0.493019251, 0.409145625, 0.318651053, 0.232055803, 0.156492245", \
            "1.30721666, 1.26524645, 1.19951334, 1.10262446, 0.970829651, 0.809655486, 0.635921692, 0.469464862" \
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
            "0.237388125, 0.243409626, 0.25029742, 0.256636437, 0.261474449, 0.26455918, 0.265327039, 0.261532423", \
            "0.238222289, 0.241768507, 0.247066531, 0.253175626, 0.258716985, 0.262741737, 0.264342561, 0.261202059", \
            "0.253096035, 0.252165507, 0.25276181, 0.255282417, 0.258914726, 0.262373374, 0.264116382, 0.261465526", \
            "0.294790085, 0.288103536, 0.280892204, 0.274892846, 0.271235412, 0.269640126, 0.268509833, 0.264686908", \
            "0.38442582, 0.371604775, 0.354668852, 0.335257024, 0.31643725, 0.30087367, 0.289016407, 0.278375406", \
            "0.559588558, 0.54071259, 0.513293648, 0.477191914, 0.435142382, 0.392618735, 0.354881101, 0.3235723", \
            "0.888331182, 0.863729761, 0.82588456, 0.771526808, 0.700281333, 0.616931526, 0.531092493, 0.452708198", \
            "1.49416992, 1.46418199, 1.41638942, 1.34373716, 1.2402137, 1.10508516, 0.946710985, 0.782186763" \
          );
        }
        fall_power (power_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "-0.0423861886, -0.0387214985, -0.0349186787, -0.0316956245, -0.0293686072, -0.0278859771, -0.0270325796, -0.0266479873", \
            "-0.0407764546, -0.0386865645, -0.0358132715, -0.0328058306, -0.0303014033, -0.0285531526, -0.0275023364, -0.0269992722", \
            "-0.0273371149, -0.0289220983, -0.0295844766, -0.0292361721, -0.0283795451, -0.0275422467, -0.026994311, -0.0267859908", \
            "0.0104487546, 0.00301475822, -0.00475408679, -0.0114836453, -0.0165145246, -0.0200080267, -0.0224156355, -0.0241262759", \
            "0.0943828213, 0.0794000035, 0.0607828205, 0.0408412402, 0.0223477346, 0.00704253661, -0.00464601295, -0.0130579256", \
            "0.262827749, 0.239393977, 0.207027307, 0.167237553, 0.124544945, 0.0842567108, 0.0499986237, 0.0232928722", \
            "0.584443486, 0.55223182, 0.504637415, 0.439934886, 0.361182703, 0.276855176, 0.19675714, 0.127972695", \
            "1.18323371, 1.14219265, 1.07886859, 0.986747178, 0.862891819, 0.713149387, 0.55313617, 0.400747072" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.527174346;
      rise_capacitance : 0.528271817;
      fall_capacitance : 0.526076876;
      input_voltage : default_VDD_VSS_input;
    }
    pin (B) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.553856345;
      rise_capacitance : 0.553856935;
      fall_capacitance : 0.553855754;
      input_voltage : default_VDD_VSS_input;
    }
  }
}
