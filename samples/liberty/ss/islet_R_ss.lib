/* Sample of INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R, written by islet char --sample ci */
library (islet_R_ss) {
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
      value : 268.155418;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 805.468972;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 536.812195;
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
            "9.97648902, 13.9746465, 21.103197, 33.9244459, 57.0842451, 98.9941872, 174.87873, 312.304038", \
            "11.1474264, 15.1698005, 22.3294495, 35.1772926, 58.3567471, 100.280637, 176.179231, 313.626876", \
            "13.3693133, 17.3937875, 24.5781705, 37.4578747, 60.6650577, 102.608966, 178.523255, 315.990456", \
            "17.4011173, 21.5286953, 28.7133939, 41.6185026, 64.8579251, 106.829567, 182.764622, 320.250553", \
            "22.7897417, 28.4844965, 36.3084168, 49.2197431, 72.4847251, 114.487888, 190.44987, 327.957844", \
            "29.5251632, 37.5235595, 48.4460183, 63.0744437, 86.3648928, 128.394508, 204.386992, 341.920148", \
            "37.6011052, 48.7236661, 64.0517318, 84.531267, 111.554901, 153.649255, 229.670744, 367.231711", \
            "46.9403674, 62.0630859, 83.290808, 112.002692, 149.85244, 199.363334, 275.530454, 413.125645" \
          );
        }
        rise_transition (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "14.4655207, 22.9915627, 38.4373796, 66.418623, 117.106088, 208.924253, 375.248159, 676.534837", \
            "14.4660153, 22.9914178, 38.4374968, 66.4181504, 117.106089, 208.924283, 375.247648, 676.53465", \
            "15.3429847, 23.3454476, 38.4381282, 66.4189565, 117.106119, 208.924271, 375.24813, 676.535265", \
            "18.1881228, 25.46023, 39.6341518, 66.6336698, 117.106208, 208.924261, 375.248163, 676.534775", \
            "24.8037737, 31.0929508, 43.949142, 69.2546711, 117.779117, 208.924292, 375.248188, 676.534513", \
            "34.9516993, 42.8967808, 54.5472192, 77.5363474, 122.983499, 210.466503, 375.248152, 676.534443", \
            "49.1629719, 60.1991549, 75.4185229, 97.0516582, 138.433384, 220.352728, 378.386943, 676.534459", \
            "69.1522052, 84.5542034, 105.741197, 134.268254, 174.046435, 248.774439, 396.756894, 682.581206" \
          );
        }
        cell_fall (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "8.41991718, 11.5522122, 17.1446975, 27.2133193, 45.4096302, 78.3438707, 137.981393, 245.982159", \
            "9.68334815, 12.8419894, 18.4605119, 28.548959, 46.7591779, 79.7035157, 139.352366, 247.376898", \
            "12.0405031, 15.215391, 20.8606358, 30.9752838, 49.2056183, 82.1638725, 141.824327, 249.865652", \
            "16.0895182, 19.5897431, 25.2499523, 35.3901878, 53.6452445, 86.6226594, 146.297021, 254.352409", \
            "21.6318976, 26.5320002, 33.2617255, 43.435407, 61.7121047, 94.7100438, 154.401345, 262.470315", \
            "29.1161883, 35.9663865, 45.3453609, 57.9405062, 76.3802695, 109.39269, 169.096987, 277.178599", \
            "39.1401282, 48.6788882, 61.7935161, 79.3582324, 102.614557, 136.059185, 195.764245, 303.845128", \
            "52.5378583, 65.6867231, 83.9276732, 108.489056, 140.93089, 183.521298, 244.165252, 352.221756" \
          );
        }
        fall_transition (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "10.3968076, 16.5322148, 27.6484809, 47.7857913, 84.2642423, 150.342744, 270.041656, 486.870503", \
            "10.4276197, 16.5321606, 27.6486112, 47.785847, 84.2641491, 150.342652, 270.041059, 486.870145", \
            "11.3080151, 16.9728115, 27.7167427, 47.785921, 84.2643446, 150.342961, 270.041651, 486.870244", \
            "13.9436121, 19.0040204, 28.9920832, 48.1630478, 84.2642546, 150.342504, 270.041543, 486.870253", \
            "19.5515467, 24.2377989, 33.1318144, 50.8899478, 85.2708559, 150.342832, 270.041589, 486.869324", \
            "27.9891994, 34.1029005, 43.0028998, 58.8529112, 90.6434361, 152.533767, 270.050716, 486.870293", \
            "40.7323718, 48.8893335, 60.4726711, 77.0388929, 105.52531, 162.708117, 274.405936, 486.923492", \
            "59.8763465, 71.113889, 86.6795925, 108.247901, 138.702861, 190.115842, 293.281572, 495.186451" \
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
            "0.190313499, 0.193612278, 0.19603562, 0.197613094, 0.19855456, 0.199038987, 0.19914516, 0.198893762", \
            "0.185643146, 0.189909769, 0.193469356, 0.195982301, 0.197580854, 0.198464881, 0.19880596, 0.198631069", \
            "0.180876894, 0.185351646, 0.189836056, 0.193477343, 0.195993856, 0.197522838, 0.198257477, 0.198315668", \
            "0.177943184, 0.181292273, 0.185655338, 0.190071904, 0.193620026, 0.196045106, 0.197389838, 0.197823078", \
            "0.179461942, 0.180514932, 0.183055658, 0.186823531, 0.190805179, 0.1940091, 0.196133268, 0.19710664", \
            "0.189094327, 0.187093037, 0.186063566, 0.186806897, 0.189237892, 0.192246157, 0.194746724, 0.196270495", \
            "0.213342647, 0.207601422, 0.201591078, 0.196604471, 0.193971607, 0.193782788, 0.194930898, 0.196098691", \
            "0.264481025, 0.254174282, 0.241679228, 0.228280853, 0.216083409, 0.207147876, 0.202124241, 0.199843818" \
          );
        }
        fall_power (power_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "-0.0309381977, -0.0281402653, -0.0261662234, -0.0249157591, -0.0241655254, -0.0237241667, -0.0234572263, -0.0233207843", \
            "-0.0352404806, -0.0313152916, -0.0282631944, -0.0262015786, -0.0249265395, -0.0241785079, -0.0237524203, -0.0235186659", \
            "-0.0402547059, -0.0355840833, -0.0313865015, -0.0282433779, -0.0261747648, -0.0249163886, -0.0241975587, -0.0238104963", \
            "-0.0443708151, -0.0400821465, -0.035331722, -0.0311455403, -0.0280721897, -0.0260751266, -0.0248842878, -0.0242306341", \
            "-0.0447355023, -0.04242656, -0.0386935455, -0.0343530988, -0.0305016688, -0.0276763732, -0.0258697031, -0.0248196879", \
            "-0.0373526776, -0.038306218, -0.037768336, -0.0354737536, -0.0322325842, -0.0291858296, -0.0269169906, -0.02548412", \
            "-0.0156862402, -0.0209626776, -0.0257096428, -0.028661729, -0.0292555098, -0.0282174655, -0.0267347684, -0.0255188027", \
            "0.0326084197, 0.0217508762, 0.00951537587, -0.00233603457, -0.0117995882, -0.0177878299, -0.0208450766, -0.0222581592" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.574053424;
      rise_capacitance : 0.574088323;
      fall_capacitance : 0.574018525;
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
      value : 112.017915;
      when : "!A & !B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 261.85262;
      when : "!A & B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 268.012172;
      when : "A & !B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1074.05413;
      when : "A & B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 428.984208;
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
            "11.2630808, 14.270024, 19.6386294, 29.2797294, 46.667791, 78.0992646, 134.968352, 237.908499", \
            "12.4389288, 15.4656113, 20.8584845, 30.5219847, 47.9281773, 79.374027, 136.259232, 239.226513", \
            "14.662026, 17.6970208, 23.1087021, 32.7986127, 50.2298412, 81.6963224, 138.5999, 241.590329", \
            "18.8132921, 21.8469426, 27.2601181, 36.9666011, 54.4236802, 85.9160948, 142.843622, 245.857454", \
            "24.8945252, 28.9296162, 34.8851289, 44.5948436, 62.0657447, 93.5832921, 150.539759, 253.582453", \
            "32.7328546, 38.3410988, 46.6265094, 58.3744709, 75.9896093, 107.520998, 164.503288, 267.579961", \
            "42.6365878, 50.3484533, 61.8452365, 78.1950864, 100.650908, 132.846605, 189.849088, 292.954737", \
            "55.0977277, 65.4637348, 81.1443532, 103.760741, 135.031158, 177.065252, 235.827157, 338.971184" \
          );
        }
        rise_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "15.7749443, 22.1836007, 33.7911365, 54.8081064, 92.8581516, 161.750969, 286.502433, 512.430657", \
            "15.7793683, 22.1843573, 33.7911679, 54.808058, 92.8581384, 161.750843, 286.50214, 512.431381", \
            "16.4434252, 22.5255611, 33.8426549, 54.8083161, 92.858207, 161.750815, 286.502057, 512.430507", \
            "18.9789498, 24.5656007, 35.1933257, 55.2762352, 92.8599799, 161.750774, 286.502224, 512.430758", \
            "25.0718664, 30.03885, 39.6945462, 58.4170531, 94.2510868, 161.796008, 286.502344, 512.431108", \
            "35.2502178, 41.307707, 50.3812764, 67.3620549, 100.653796, 164.931373, 286.712584, 512.431421", \
            "49.3728439, 57.7411159, 69.9645527, 87.3204148, 117.60934, 177.245543, 292.989413, 512.976007", \
            "69.0760919, 80.6691885, 97.618429, 121.430163, 154.207591, 208.674246, 316.010356, 524.951559" \
          );
        }
        cell_fall (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "10.360276, 13.1870205, 18.2569852, 27.394665, 43.9101554, 73.8034794, 127.929979, 225.95253", \
            "11.480857, 14.3287492, 19.4205475, 28.5763515, 45.1061977, 75.0106701, 129.156538, 227.223355", \
            "13.327926, 16.1930235, 21.3092655, 30.4899112, 47.0397244, 76.9572516, 131.111704, 229.184348", \
            "16.3756728, 19.4529795, 24.5917446, 33.800796, 50.3781225, 80.3170112, 134.484902, 232.56498", \
            "20.7054341, 24.4262927, 30.3171074, 39.7474739, 56.3601332, 86.3288736, 140.518576, 238.613147", \
            "26.6092525, 31.4763478, 38.7939224, 49.8809497, 67.1928784, 97.2067311, 151.427117, 249.542175", \
            "34.0210637, 40.7826901, 50.6026845, 64.6759748, 85.2963421, 116.922482, 171.201282, 269.344044", \
            "43.054689, 52.4573102, 66.0532435, 85.0730617, 111.518052, 149.464425, 207.030609, 305.250868" \
          );
        }
        fall_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "12.7455667, 18.3954016, 28.6326184, 47.1786019, 80.775393, 141.634352, 251.880075, 451.583879", \
            "12.749554, 18.3958918, 28.6327482, 47.1786851, 80.7753601, 141.634414, 251.879466, 451.584178", \
            "13.1339167, 18.6172455, 28.6705969, 47.1791158, 80.775329, 141.634688, 251.87984, 451.583927", \
            "14.5695561, 19.8014208, 29.5484453, 47.5846423, 80.7878021, 141.634745, 251.879799, 451.584102", \
            "18.3358447, 23.2451275, 32.2985842, 49.5668423, 81.9053637, 141.819209, 251.879624, 451.584074", \
            "24.8377503, 30.3322975, 39.5411341, 55.398671, 86.0705919, 144.157642, 252.370872, 451.584155", \
            "36.2326234, 42.4833095, 52.596056, 69.1993085, 97.5937305, 152.381236, 256.990273, 452.63344", \
            "55.2052596, 62.7430358, 74.5644695, 93.1544908, 123.172911, 174.221063, 272.61204, 461.418969" \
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
            "10.4009896, 13.5060521, 18.9512401, 28.6412304, 46.0557554, 77.5007219, 134.377422, 237.326406", \
            "11.4825526, 14.6149554, 20.1089394, 29.8494091, 47.3047169, 78.7785291, 135.678756, 238.653782", \
            "13.6179592, 16.7383723, 22.2597536, 32.0530534, 49.562678, 81.0793983, 138.011905, 241.017193", \
            "17.6086243, 20.7932605, 26.2919505, 36.1117653, 53.6762593, 85.2491817, 142.22806, 245.270975", \
            "22.9093493, 27.4000857, 33.8146356, 43.6124999, 61.2032189, 92.8317685, 149.870351, 252.964352", \
            "29.6592685, 35.9019156, 44.8339332, 57.1627964, 74.9931166, 106.650734, 163.746646, 266.904959", \
            "38.066924, 46.6313489, 59.0232084, 76.2005771, 99.3430546, 131.837083, 188.97162, 292.19104", \
            "48.4752438, 59.9685798, 76.8558038, 100.624571, 132.882221, 175.688517, 234.805707, 338.086133" \
          );
        }
        rise_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "13.777514, 20.1685482, 31.7464546, 52.7219235, 90.7188469, 159.548667, 284.230723, 510.085333", \
            "13.7782807, 20.168596, 31.7469042, 52.7213591, 90.7188465, 159.548616, 284.230137, 510.086053", \
            "14.4301367, 20.4292889, 31.7476743, 52.7221522, 90.7187244, 159.548621, 284.230761, 510.085274", \
            "17.2109258, 22.5892567, 33.064977, 53.0893549, 90.7188375, 159.548658, 284.230742, 510.085437", \
            "23.8535736, 28.3815245, 37.7293008, 56.239062, 91.9929605, 159.556651, 284.230789, 510.085653", \
            "33.5892372, 39.8655837, 48.8045265, 65.3827234, 98.4170421, 162.597854, 284.39666, 510.085885", \
            "47.1252097, 55.8438534, 68.3751621, 85.8081361, 115.600972, 174.943759, 290.580054, 510.580355", \
            "66.2023206, 78.2315747, 95.6120044, 119.777548, 152.759862, 206.629189, 313.641015, 522.466783" \
          );
        }
        cell_fall (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "10.0680888, 12.9573626, 18.0769509, 27.2485914, 43.785684, 73.6904002, 127.825738, 225.850178", \
            "11.1252797, 14.0493802, 19.2096454, 28.4165559, 44.9796482, 74.9022338, 129.053278, 227.104935", \
            "13.1757614, 16.1143872, 21.3104337, 30.5596158, 47.1590845, 77.1074838, 131.277739, 229.349397", \
            "16.869666, 20.0141007, 25.2147277, 34.4947274, 51.1335361, 81.1160311, 135.310967, 233.403205", \
            "21.7781398, 26.0958893, 32.3719208, 41.7374443, 58.395305, 88.408438, 142.631243, 240.746127", \
            "28.2147386, 34.0797936, 42.5825603, 54.5358029, 71.6881244, 101.699108, 155.934214, 254.065403", \
            "36.5159499, 44.4578825, 56.0254604, 72.2813677, 94.6195114, 125.953273, 180.147112, 278.256123", \
            "47.1077811, 57.7782365, 73.4227449, 95.5434511, 125.970701, 167.186631, 224.25703, 322.254358" \
          );
        }
        fall_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "12.7449649, 18.3951799, 28.6324977, 47.178606, 80.7752258, 141.634661, 251.880018, 451.583554", \
            "12.7458054, 18.3955638, 28.6325453, 47.1785757, 80.7752882, 141.634413, 251.879751, 451.584177", \
            "13.4218756, 18.7114626, 28.6406508, 47.1787567, 80.7753267, 141.634651, 251.879416, 451.58356", \
            "16.0028925, 20.7632421, 30.0077133, 47.6397478, 80.7752063, 141.634584, 251.879814, 451.582793", \
            "21.7668669, 26.0744413, 34.366586, 50.6903609, 82.1777861, 141.695401, 251.879919, 451.583563", \
            "29.619537, 35.4796294, 44.4611392, 59.2116579, 88.3146808, 144.832499, 252.160211, 451.58417", \
            "41.9026628, 49.2880543, 60.4748438, 77.4503813, 104.327265, 156.5715, 258.384705, 452.284608", \
            "60.640042, 70.3742364, 84.7481227, 105.786946, 136.971492, 186.10763, 280.277879, 464.114751" \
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
            "0.208853071, 0.210094195, 0.211330309, 0.212473231, 0.213492418, 0.214227535, 0.214211994, 0.212694067", \
            "0.205948648, 0.207676538, 0.209494799, 0.211165146, 0.212582214, 0.213593265, 0.213781768, 0.212402285", \
            "0.202911444, 0.20485271, 0.207125631, 0.209404597, 0.211377558, 0.212841592, 0.21334572, 0.212204598", \
            "0.201014199, 0.202573702, 0.204780875, 0.207367916, 0.209871447, 0.211842912, 0.212833724, 0.212046376", \
            "0.202346662, 0.202834694, 0.204009369, 0.205984466, 0.208459131, 0.210787569, 0.212269727, 0.211979726", \
            "0.209948601, 0.208888397, 0.20803807, 0.207937892, 0.208886533, 0.210579886, 0.212109012, 0.21225642", \
            "0.229114132, 0.226106405, 0.222390326, 0.218608651, 0.215709401, 0.214335334, 0.214185749, 0.213872552", \
            "0.269488477, 0.264144377, 0.256790603, 0.247782088, 0.238278308, 0.229927844, 0.224004828, 0.22020442" \
          );
        }
        fall_power (power_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "-0.0188716482, -0.0178467404, -0.0170070975, -0.0164131783, -0.01603075, -0.0157998838, -0.0156649671, -0.0156183339", \
            "-0.0209202356, -0.0194303452, -0.0181120738, -0.0171220175, -0.0164650164, -0.016066507, -0.0158437441, -0.0157420128", \
            "-0.0235246347, -0.0216612569, -0.0198086979, -0.0182790206, -0.0171959867, -0.0165088647, -0.0161167755, -0.0159239974", \
            "-0.0260675124, -0.0242055307, -0.0220371154, -0.0199712008, -0.0183391164, -0.0172247277, -0.0165482496, -0.0161923729", \
            "-0.0272655639, -0.0259363267, -0.0240557703, -0.0218591641, -0.0198029897, -0.0182139862, -0.0171689916, -0.0165686205", \
            "-0.0246863961, -0.0244287111, -0.0237038997, -0.0223790423, -0.0206578882, -0.0189994966, -0.017730396, -0.0169329025", \
            "-0.0129346186, -0.0146302846, -0.0162884106, -0.017475673, -0.0178703036, -0.0175731344, -0.0170196638, -0.0165621011", \
            "0.0197676398, 0.0145567082, 0.00836513627, 0.00194053469, -0.00379283086, -0.00814295257, -0.011024022, -0.0128719578" \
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
            "0.179170922, 0.183024039, 0.186236108, 0.18850469, 0.189894062, 0.190466463, 0.189962624, 0.187854638", \
            "0.173837644, 0.178474573, 0.18290451, 0.18637256, 0.188693163, 0.189874335, 0.189743762, 0.187769365", \
            "0.168424487, 0.172952425, 0.178149818, 0.182913652, 0.186473583, 0.188613323, 0.189124104, 0.187543813", \
            "0.164835116, 0.168146936, 0.172887781, 0.178281506, 0.183091358, 0.186471317, 0.187969986, 0.18706501", \
            "0.165362724, 0.166657615, 0.169422135, 0.173826732, 0.178968329, 0.183449704, 0.186173189, 0.186272479", \
            "0.172830143, 0.171883901, 0.171619793, 0.172934985, 0.176206806, 0.180453789, 0.184004829, 0.185264877", \
            "0.192006356, 0.188704677, 0.184931778, 0.181594706, 0.180041757, 0.180915161, 0.183243868, 0.184848759", \
            "0.232161597, 0.226237212, 0.218443373, 0.209339997, 0.200301531, 0.193323146, 0.189670659, 0.188317861" \
          );
        }
        fall_power (power_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "-0.0227919231, -0.0204841463, -0.0186413646, -0.0173688011, -0.0165672154, -0.0160891023, -0.0158143846, -0.0156928914", \
            "-0.0266409918, -0.023545266, -0.0208011982, -0.0187551956, -0.0174089165, -0.016593288, -0.0161279473, -0.0158888917", \
            "-0.0309727404, -0.0274781372, -0.0239014083, -0.0209066886, -0.0187746656, -0.0174161654, -0.0166214978, -0.0161965237", \
            "-0.0343778504, -0.0313588658, -0.0275867942, -0.0238391452, -0.0208033365, -0.0186983243, -0.0173932558, -0.0166617865", \
            "-0.0345886848, -0.0330460752, -0.0303660395, -0.0268309595, -0.0232857752, -0.0204365968, -0.0184994172, -0.0173321031", \
            "-0.0285870926, -0.0291985969, -0.0289931667, -0.0274718786, -0.0248487754, -0.0220042512, -0.0196732198, -0.0181052197", \
            "-0.0113776478, -0.014656206, -0.018047038, -0.0206269641, -0.0215656774, -0.0209102606, -0.0195328903, -0.0182349803", \
            "0.0264891435, 0.0199194637, 0.0117763011, 0.00301264018, -0.00486351399, -0.0104789214, -0.0135744395, -0.0149716932" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.450506525;
      rise_capacitance : 0.454320672;
      fall_capacitance : 0.446692377;
      input_voltage : default_VDD_VSS_input;
    }
    pin (B) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.480331811;
      rise_capacitance : 0.480356009;
      fall_capacitance : 0.480307612;
      input_voltage : default_VDD_VSS_input;
    }
  }
}
