/* Sample of INVx1_ASAP7_75t_SL, NAND2xp5_ASAP7_75t_SL, written by islet char --sample ci */
library (islet_SL_ss) {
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
      value : 13576.6572;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 32755.7859;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 23166.2216;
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
            "6.59806972, 9.25495042, 13.995296, 22.5043462, 37.853213, 65.6099353, 115.855194, 206.840451", \
            "7.4665693, 10.0864623, 14.811817, 23.3205084, 38.6752536, 66.4387742, 116.691673, 207.688787", \
            "9.0648562, 11.7572492, 16.4111885, 24.876431, 40.2090687, 67.9638581, 118.214997, 209.216998", \
            "11.1294822, 14.4846037, 19.5301932, 27.8681913, 43.1060936, 70.7990348, 121.014639, 211.999851", \
            "14.0265358, 18.1037333, 24.3105549, 33.6048253, 48.6213258, 76.1270159, 126.208333, 217.108777", \
            "18.0807312, 23.1258495, 30.7205798, 42.1120425, 59.0501924, 86.2141179, 135.941833, 226.576157", \
            "23.7491968, 30.1024206, 39.5630584, 53.5650922, 74.3601282, 105.14758, 154.310431, 244.291156", \
            "31.7830446, 39.8474594, 51.8012628, 69.3058981, 94.9372534, 132.776405, 188.652839, 277.662229" \
          );
        }
        rise_transition (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "10.1272587, 16.0179601, 26.7501035, 46.1924454, 81.4133326, 145.214406, 260.787193, 470.14071", \
            "10.8595547, 16.4074032, 26.8143101, 46.1929859, 81.4134659, 145.214457, 260.787206, 470.140223", \
            "12.6469741, 17.8339808, 27.7715618, 46.5009428, 81.4133822, 145.214706, 260.78699, 470.139576", \
            "16.5588316, 21.2017144, 30.4824137, 48.3550299, 82.1478969, 145.214683, 260.786725, 470.14086", \
            "22.5381428, 28.0775708, 36.6927546, 53.4078185, 85.6465515, 146.716111, 260.793526, 470.14053", \
            "32.1378346, 38.5654786, 48.7664625, 64.7379434, 94.9459037, 153.203707, 263.674322, 470.180433", \
            "48.1152812, 55.7136615, 67.6158872, 86.2767727, 115.523646, 170.195277, 275.583836, 475.538858", \
            "75.2574722, 84.1910591, 98.3696684, 120.239213, 154.24218, 207.500891, 306.506755, 497.269485" \
          );
        }
        cell_fall (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "5.61146093, 7.70740007, 11.4506472, 18.1818304, 30.3374073, 52.3303119, 92.1503162, 164.265857", \
            "6.47234082, 8.55479996, 12.2936486, 19.0258494, 31.1842987, 53.1807333, 93.0059032, 165.130089", \
            "7.74554074, 10.1747371, 13.8917436, 20.6022667, 32.7473532, 54.7362594, 94.5592933, 166.687534", \
            "9.18979155, 12.2537753, 16.7723462, 23.5611351, 35.6534169, 57.6021049, 97.3987718, 169.513662", \
            "10.7904178, 14.6766167, 20.4045106, 28.726233, 41.0765811, 62.9172572, 102.62479, 174.679232", \
            "12.3508409, 17.2869096, 24.5803055, 35.1586218, 50.3793016, 72.8043751, 112.305592, 184.180774", \
            "13.4631105, 19.7172697, 28.9988777, 42.498213, 61.8781062, 89.6023613, 130.276997, 201.768023", \
            "13.336433, 21.2179521, 32.9801768, 50.1763223, 74.9402979, 110.275257, 160.652458, 234.385011" \
          );
        }
        fall_transition (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "7.4888868, 11.7273339, 19.5942678, 33.8468967, 59.6659877, 106.436781, 191.158602, 344.62968", \
            "8.2762145, 12.2471743, 19.766326, 33.8468778, 59.6660577, 106.436657, 191.158247, 344.629497", \
            "10.2552861, 13.8527385, 20.9028716, 34.3755473, 59.6817365, 106.436316, 191.159317, 344.628899", \
            "14.0985005, 17.6056489, 24.0028723, 36.6135595, 60.8467389, 106.538984, 191.159283, 344.630261", \
            "20.1078778, 24.264622, 30.915759, 42.4167403, 65.0935903, 108.805117, 191.411509, 344.629331", \
            "30.0715708, 35.0401548, 42.7270166, 54.9364108, 75.7905341, 116.698893, 195.685094, 345.152013", \
            "46.5216137, 52.7594349, 62.0713178, 76.1887154, 98.3783951, 136.253194, 210.18793, 353.064185", \
            "74.181911, 82.0281242, 93.7891015, 111.021969, 136.814137, 177.087512, 245.781286, 379.541371" \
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
            "0.195917194, 0.199979961, 0.203582826, 0.206156269, 0.20766222, 0.208111565, 0.207390315, 0.205009503", \
            "0.196682557, 0.199197221, 0.202236177, 0.204923879, 0.206756442, 0.207517062, 0.207015808, 0.204767881", \
            "0.208383022, 0.206725619, 0.206334311, 0.206881711, 0.207592276, 0.207873295, 0.207166165, 0.204838663", \
            "0.242295169, 0.234078728, 0.226195335, 0.219955641, 0.215598497, 0.212547963, 0.209846552, 0.206374359", \
            "0.317235804, 0.301001044, 0.281796667, 0.26223241, 0.245043097, 0.231610766, 0.221528096, 0.213313212", \
            "0.466797467, 0.441607999, 0.408334763, 0.368915552, 0.327965835, 0.29077339, 0.260684305, 0.237751766", \
            "0.751604323, 0.716936192, 0.667767695, 0.603392927, 0.527186192, 0.447283147, 0.373721359, 0.313350448", \
            "1.28127914, 1.23695558, 1.17080936, 1.07794229, 0.957109693, 0.81411156, 0.663559309, 0.524047068" \
          );
        }
        fall_power (power_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "-0.0378735566, -0.0347094757, -0.0321739646, -0.030514519, -0.0296959609, -0.0296579824, -0.0304714308, -0.0324250406", \
            "-0.0375981027, -0.035197341, -0.0328576742, -0.0310979075, -0.0301175836, -0.029952749, -0.0306952701, -0.0326759949", \
            "-0.0287692258, -0.0294367617, -0.0293810648, -0.0290826806, -0.0289866246, -0.029344072, -0.0304039613, -0.0325786313", \
            "-0.000249252336, -0.00727963881, -0.0134167918, -0.0182577, -0.0220108984, -0.0250686751, -0.0279148333, -0.0312152571", \
            "0.0678446328, 0.0510396977, 0.0330989207, 0.0163894022, 0.0022534412, -0.0090421676, -0.0179238211, -0.0253113821", \
            "0.21004948, 0.180997285, 0.145369914, 0.107109378, 0.0708591713, 0.0396435859, 0.0145231374, -0.00495530291", \
            "0.487551888, 0.444927906, 0.3872661, 0.317104714, 0.241722, 0.16981758, 0.107487892, 0.0572783292", \
            "1.010338, 0.953651986, 0.871586888, 0.761682694, 0.628677614, 0.485846742, 0.349227564, 0.230453744" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.613104531;
      rise_capacitance : 0.613119393;
      fall_capacitance : 0.613089669;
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
      value : 5557.63563;
      when : "!A & !B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 13347.7511;
      when : "!A & B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 13555.8867;
      when : "A & !B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 43666.9325;
      when : "A & B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 19032.0515;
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
            "7.56451632, 9.5539874, 13.1089144, 19.4905092, 30.994095, 51.7844182, 89.3967365, 157.470839", \
            "8.43065832, 10.3990667, 13.9397542, 20.3154941, 31.8192061, 52.6129967, 90.2322994, 158.320352", \
            "10.1883743, 12.1089925, 15.5870708, 21.9117345, 33.3811829, 54.155592, 91.7672439, 159.859348", \
            "12.7038904, 15.056641, 18.8214345, 25.015079, 36.3662438, 57.0529447, 94.6102337, 162.67556", \
            "16.4374891, 19.2285087, 23.7396413, 30.8475537, 42.1063528, 62.5553812, 99.9300983, 167.876639", \
            "22.0994541, 25.4666223, 30.8597887, 39.3614107, 52.5595914, 73.0708565, 109.995803, 177.591336", \
            "30.81272, 34.9615175, 41.5398826, 51.7752692, 67.582639, 91.8503041, 129.162116, 195.929016", \
            "44.5309302, 49.7032275, 57.8639754, 70.4308571, 89.5498834, 118.651531, 162.998684, 230.766774" \
          );
        }
        rise_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "11.6637193, 16.0983103, 24.1487262, 38.7340497, 65.1421346, 112.958171, 199.548513, 356.375887", \
            "12.2979992, 16.4934538, 24.2842324, 38.7358183, 65.1421688, 112.957903, 199.548604, 356.37562", \
            "13.9933484, 17.9148782, 25.3321689, 39.2587765, 65.1810207, 112.958012, 199.548113, 356.374986", \
            "17.8128338, 21.348546, 28.2152984, 41.4040178, 66.3990325, 113.140146, 199.548366, 356.376476", \
            "24.5335255, 28.4630368, 34.7891363, 46.9506031, 70.551695, 115.558266, 199.994417, 356.375436", \
            "35.2720948, 39.8103629, 47.2461692, 59.1427929, 80.9172838, 123.358168, 204.594929, 357.30168", \
            "53.4027072, 58.7292424, 67.332746, 81.1713608, 103.198756, 142.441612, 219.004087, 365.864406", \
            "84.7086248, 90.9156339, 101.054889, 117.103394, 142.55448, 182.927988, 253.868397, 392.244649" \
          );
        }
        cell_fall (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "6.37077621, 8.1359714, 11.2861319, 16.9427879, 27.1480153, 45.6047667, 79.0210078, 139.536478", \
            "6.79783752, 8.55650139, 11.7075817, 17.3696574, 27.5809845, 46.0424177, 79.4610993, 139.981283", \
            "7.32301923, 9.29443945, 12.5012818, 18.1405826, 28.3381368, 46.7912022, 80.2035796, 140.720488", \
            "7.8501498, 10.1074112, 13.7442919, 19.6653306, 29.7945365, 48.1953193, 81.5692789, 142.059766", \
            "8.13105183, 10.8699403, 15.1591143, 21.8664373, 32.6389898, 50.9190551, 84.1685014, 144.56383", \
            "7.60537047, 10.9956174, 16.2720052, 24.3097112, 36.6189631, 56.1447215, 89.2005804, 149.338142", \
            "5.20715837, 9.43182233, 16.0210767, 25.9998062, 40.8916083, 63.3734211, 98.7593337, 158.557822", \
            "-1.09888471, 4.1723932, 12.4352463, 24.9756039, 43.5728484, 70.929739, 111.860707, 175.97779" \
          );
        }
        fall_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "8.92781074, 12.7413693, 19.6934988, 32.3099542, 55.1699037, 96.5814211, 171.598148, 307.48924", \
            "9.46631019, 13.129165, 19.8935025, 32.3276016, 55.1698262, 96.5820779, 171.599377, 307.48965", \
            "10.9138477, 14.301343, 20.7834625, 32.9163937, 55.3536081, 96.58146, 171.598971, 307.489212", \
            "14.236299, 17.4567876, 23.2589226, 34.7384171, 56.5082672, 97.0274263, 171.599346, 307.488351", \
            "20.0742098, 23.302915, 29.1610431, 39.6176267, 60.0998188, 99.2635122, 172.494746, 307.491639", \
            "30.3844469, 33.8392703, 39.7955239, 50.3155675, 69.2905841, 106.086103, 176.728172, 309.186983", \
            "47.6829108, 51.6954194, 58.4167822, 69.5596253, 88.6693409, 123.02387, 189.406411, 317.057155", \
            "77.9648947, 82.114596, 89.8199871, 102.629434, 123.335525, 158.118867, 220.324987, 340.336553" \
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
            "6.89657877, 8.96347632, 12.6010196, 19.0521454, 30.6057584, 51.4280048, 89.0599983, 157.147308", \
            "7.72418877, 9.74909381, 13.3690195, 19.8273117, 31.3992213, 52.24093, 89.8902273, 157.996145", \
            "9.33555056, 11.4036443, 14.9405841, 21.3488595, 32.9029079, 53.7452449, 91.4038703, 159.523826", \
            "11.4068668, 14.0048917, 18.0549582, 24.3557195, 35.8010513, 56.5777231, 94.2035475, 162.314318", \
            "14.4290016, 17.5665724, 22.4571726, 29.9444921, 41.4153474, 61.977787, 99.4508036, 167.468836", \
            "18.7845335, 22.6752212, 28.6621317, 37.7586486, 51.4898969, 72.3201748, 109.390301, 177.099123", \
            "25.0566512, 29.9729257, 37.4738415, 48.7098817, 65.4691531, 90.5215868, 128.301157, 195.271226", \
            "34.2491589, 40.5078366, 50.0287368, 64.1798438, 84.9872029, 115.655936, 161.227557, 229.706663" \
          );
        }
        rise_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "9.60652649, 14.042498, 22.0806323, 36.6420443, 63.0224044, 110.809249, 197.37213, 354.178003", \
            "10.1702046, 14.3305219, 22.1087323, 36.6426176, 63.0224342, 110.809276, 197.372509, 354.17788", \
            "11.9106211, 15.766026, 23.1414289, 37.0587936, 63.0224564, 110.809042, 197.371771, 354.177381", \
            "15.9190187, 19.2501387, 26.0242481, 39.1708459, 64.1626041, 110.935934, 197.372898, 354.178159", \
            "22.0968885, 26.2662611, 32.665171, 44.719846, 68.2823819, 113.290526, 197.763214, 354.177467", \
            "32.2491182, 37.0385968, 44.7982737, 56.9852594, 78.6581959, 121.074542, 202.309706, 355.051766", \
            "49.391714, 55.0808441, 64.1311846, 78.4525917, 101.005571, 140.183004, 216.742341, 363.576271", \
            "78.9151843, 85.4548355, 96.2916714, 113.18987, 139.457522, 180.678488, 251.654588, 390.059457" \
          );
        }
        cell_fall (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "6.26144188, 8.05470361, 11.2327187, 16.9119193, 27.1325064, 45.5974164, 79.0112319, 139.514245", \
            "6.99510329, 8.77067986, 11.9428274, 17.625629, 27.853301, 46.325495, 79.7468122, 140.259162", \
            "8.09313945, 10.203105, 13.3489012, 19.0025536, 29.2129615, 47.6766809, 81.0954433, 141.610798", \
            "9.262081, 11.8132901, 15.7466149, 21.6551864, 31.7981351, 50.2060957, 83.5870372, 144.081633", \
            "10.5277786, 13.6929239, 18.5447787, 25.8361598, 36.7022024, 54.9802628, 88.2355281, 148.638325", \
            "11.5906226, 15.5559419, 21.6320319, 30.7167898, 44.1299207, 63.9551506, 96.9744341, 157.124352", \
            "11.8936334, 16.8709586, 24.5135928, 35.9467339, 52.7476098, 77.2742182, 113.318347, 173.04606", \
            "10.3939166, 16.6247213, 26.2257632, 40.63214, 61.8305728, 92.6420611, 137.316019, 202.734831" \
          );
        }
        fall_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "8.89180305, 12.7298917, 19.6921182, 32.3098838, 55.1698618, 96.5814678, 171.598048, 307.489349", \
            "9.68021874, 13.2169955, 19.8673941, 32.3108337, 55.1696511, 96.581361, 171.59896, 307.489785", \
            "11.6844809, 14.9071749, 21.1449206, 33.0126318, 55.2707374, 96.5815949, 171.598687, 307.489606", \
            "15.8443456, 18.7987732, 24.4477994, 35.5572228, 56.8342116, 96.9517182, 171.598847, 307.489769", \
            "21.567772, 25.3115251, 31.6847702, 41.751582, 61.701148, 99.9981729, 172.442146, 307.489773", \
            "31.7598093, 35.9872194, 42.8409389, 54.2577808, 73.0875568, 109.083065, 178.196732, 309.180767", \
            "48.9820022, 54.1074208, 62.1425665, 74.747514, 95.3115622, 129.829835, 194.923426, 319.857293", \
            "78.451603, 84.5724571, 94.4296637, 109.501565, 132.6152, 169.79263, 232.594651, 350.428999" \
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
            "0.226733121, 0.228075729, 0.229432457, 0.230536095, 0.231145654, 0.230956243, 0.229206162, 0.224442661", \
            "0.227338924, 0.228068733, 0.229040528, 0.230019698, 0.230655111, 0.230557814, 0.228933354, 0.224323047", \
            "0.235728005, 0.234458473, 0.233404714, 0.232703334, 0.232189023, 0.231408837, 0.229453856, 0.22475203", \
            "0.260938145, 0.256138888, 0.250610121, 0.245209383, 0.240571011, 0.236699909, 0.232763454, 0.227409269", \
            "0.318204345, 0.308859281, 0.296456631, 0.282157476, 0.267959587, 0.255490989, 0.244984418, 0.236489313", \
            "0.433911914, 0.419637908, 0.39887194, 0.371731647, 0.340703832, 0.309918909, 0.282774201, 0.262268246", \
            "0.654952159, 0.635849254, 0.606306262, 0.563991239, 0.509397184, 0.447493294, 0.386399228, 0.335146489", \
            "1.06600578, 1.04230393, 1.00426327, 0.946325522, 0.864299907, 0.759490612, 0.64218094, 0.527944526" \
          );
        }
        fall_power (power_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "-0.0248287997, -0.0231674742, -0.0217192434, -0.0207316892, -0.0202980077, -0.0204731305, -0.021406124, -0.0234371792", \
            "-0.0256222518, -0.0241201737, -0.0226011858, -0.0214098932, -0.0207655006, -0.0207841558, -0.0216217619, -0.0236453924", \
            "-0.0207455391, -0.0206324215, -0.0202954429, -0.0199565654, -0.0198856095, -0.0202773281, -0.0213593477, -0.0235365473", \
            "-0.00124412927, -0.00449564371, -0.00780944087, -0.0108552427, -0.0136044384, -0.0161832526, -0.0188475008, -0.0220902414", \
            "0.049471317, 0.040517221, 0.0298816846, 0.0188109093, 0.00841812189, -0.000760738382, -0.00869043026, -0.0157993931", \
            "0.159338802, 0.14308599, 0.121462489, 0.0960264477, 0.0696652441, 0.0450362311, 0.0235446595, 0.00550159675", \
            "0.375250393, 0.351474562, 0.316977271, 0.271580544, 0.21852162, 0.163700486, 0.112622177, 0.0683515137", \
            "0.781426496, 0.750317131, 0.702602594, 0.634419823, 0.545543202, 0.442088701, 0.335339858, 0.23596046" \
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
            "0.183890035, 0.1884037, 0.192948861, 0.196592944, 0.198941336, 0.19979606, 0.198656989, 0.194295348", \
            "0.182583056, 0.185959792, 0.190152923, 0.194216372, 0.197283863, 0.198814629, 0.198181195, 0.194135632", \
            "0.18929661, 0.189860186, 0.191573279, 0.194152268, 0.196700842, 0.198288917, 0.197919313, 0.194158969", \
            "0.212525767, 0.208859979, 0.205431146, 0.203094004, 0.201946872, 0.201255809, 0.199704643, 0.195448827", \
            "0.265999368, 0.257452033, 0.246737826, 0.235275978, 0.224873787, 0.216432641, 0.20936353, 0.201680987", \
            "0.373483654, 0.359939818, 0.340893493, 0.316875646, 0.290377914, 0.264913573, 0.242782406, 0.223747116", \
            "0.577860005, 0.559468656, 0.531827241, 0.493355454, 0.444922915, 0.390827171, 0.337721573, 0.290483996", \
            "0.956907608, 0.933898814, 0.897809409, 0.844253105, 0.770316554, 0.677356501, 0.573128831, 0.469731776" \
          );
        }
        fall_power (power_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "-0.0288581835, -0.0262165101, -0.0238034865, -0.0220390355, -0.0210659067, -0.0209015179, -0.0216347522, -0.0235626749", \
            "-0.0292571784, -0.0271843768, -0.0249167073, -0.0229845757, -0.0217501099, -0.0213645026, -0.0219511905, -0.0238322779", \
            "-0.0232093078, -0.0231806243, -0.0226128886, -0.0217933895, -0.021179005, -0.021111955, -0.0218708883, -0.0238479249", \
            "-0.00263733708, -0.00653317342, -0.0102453303, -0.0132766505, -0.0156553819, -0.0177149723, -0.019891092, -0.0227687912", \
            "0.0465985097, 0.0370608602, 0.0258601074, 0.0145132223, 0.00431829291, -0.00423513622, -0.0113316355, -0.017643176", \
            "0.148977195, 0.1327438, 0.111192585, 0.0859796538, 0.0601900459, 0.0366064077, 0.016620706, 0.000292916172", \
            "0.34791957, 0.324535103, 0.290891479, 0.246885024, 0.195778129, 0.143445979, 0.0953317954, 0.0544960621", \
            "0.721596562, 0.690971229, 0.644509146, 0.5786995, 0.493547546, 0.395195458, 0.29454668, 0.20184442" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.486830401;
      rise_capacitance : 0.487040945;
      fall_capacitance : 0.486619856;
      input_voltage : default_VDD_VSS_input;
    }
    pin (B) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.512914663;
      rise_capacitance : 0.512924437;
      fall_capacitance : 0.51290489;
      input_voltage : default_VDD_VSS_input;
    }
  }
}
