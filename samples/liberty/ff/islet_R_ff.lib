/* Sample of INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R, written by islet char --sample ci */
library (islet_R_ff) {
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
      value : 37.2040176;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 12.8682132;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 25.0361154;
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
            "4.93388782, 6.56331672, 9.45210065, 14.6144788, 23.9053398, 40.691135, 71.0625218, 126.031174", \
            "6.10270074, 7.72349015, 10.6195308, 15.7984802, 25.1066102, 41.9065588, 72.2912948, 127.285715", \
            "7.88997227, 9.85460653, 12.77891, 17.9662153, 27.2915535, 44.10958, 74.5102893, 129.522152", \
            "10.275057, 12.8793288, 16.5767107, 21.9332136, 31.2714949, 48.1087909, 78.5287172, 133.560769", \
            "13.4232147, 16.9347127, 21.8819256, 28.7449391, 38.5149642, 55.3731759, 85.8160853, 140.869815", \
            "17.5701659, 22.2629715, 28.9408299, 38.1658194, 50.7820575, 68.5498191, 99.0313561, 154.115085", \
            "23.1295734, 29.2990808, 38.1999186, 50.6524812, 67.648891, 90.6971994, 122.955336, 178.113188", \
            "30.7227191, 38.7687908, 50.450959, 67.0214773, 89.9594306, 121.04599, 162.999276, 221.506724" \
          );
        }
        rise_transition (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "6.1414264, 9.519976, 15.8407508, 27.2981196, 48.0535594, 85.6519661, 153.760084, 277.132516", \
            "6.80197427, 9.972096, 16.0043491, 27.2985723, 48.0539403, 85.6517034, 153.758473, 277.131492", \
            "8.43740646, 11.3107206, 16.9519091, 27.765817, 48.0904652, 85.6521749, 153.759029, 277.133653", \
            "11.4025038, 14.3644608, 19.5066401, 29.6262449, 49.0873128, 85.7823985, 153.758874, 277.133522", \
            "15.4049231, 19.3107965, 25.0667157, 34.3675105, 52.6043467, 87.7249478, 154.06184, 277.133307", \
            "21.1002244, 26.2303405, 33.6184867, 44.2931574, 61.2949497, 94.243542, 157.722806, 277.748019", \
            "29.2769337, 36.0465016, 45.7834847, 59.5230976, 79.0957442, 110.073047, 169.677554, 284.522224", \
            "41.3417808, 50.1978854, 63.0277017, 81.1601996, 106.437876, 142.14546, 198.433084, 306.322624" \
          );
        }
        cell_fall (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "4.59821637, 6.05076214, 8.62419236, 13.2287084, 21.5244826, 36.5203578, 63.6619863, 112.795237", \
            "5.69087284, 7.14827195, 9.73410221, 14.3543418, 22.6637737, 37.6703676, 64.8222459, 113.980955", \
            "7.15927221, 9.05002358, 11.7733088, 16.4079367, 24.7335217, 39.7536001, 66.9171843, 116.089581", \
            "9.05421311, 11.565461, 15.1250981, 20.1517653, 28.4976036, 43.5341981, 70.7112162, 119.896117", \
            "11.399266, 14.7577518, 19.5153973, 26.1215906, 35.3280182, 50.3969961, 77.5904082, 126.788647", \
            "14.1969916, 18.6656019, 25.0386997, 33.8951223, 46.0351939, 62.8177444, 90.0664102, 139.281247", \
            "17.365483, 23.2765829, 31.7567319, 43.6297469, 59.9307174, 82.1034405, 112.612638, 161.925279", \
            "20.6255221, 28.4151251, 39.6304191, 55.4260888, 77.2863592, 107.084798, 147.437257, 202.81399" \
          );
        }
        fall_transition (delay_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "5.15023611, 7.93253341, 13.1635836, 22.7004699, 39.9770486, 71.2721941, 127.963752, 230.655631", \
            "5.85212003, 8.44631671, 13.4033637, 22.7126842, 39.9766621, 71.2721274, 127.963629, 230.653862", \
            "7.51476337, 9.84182087, 14.4479186, 23.3237318, 40.0856388, 71.2727178, 127.963755, 230.656395", \
            "10.0106537, 12.797259, 17.0914133, 25.3537045, 41.3072404, 71.5536307, 127.963039, 230.656316", \
            "13.6663558, 17.0861887, 22.2609143, 30.2374089, 45.1295368, 73.897898, 128.554679, 230.65551", \
            "19.0998654, 23.4635156, 29.89509, 39.4295928, 54.0568628, 80.968869, 132.939758, 231.807945", \
            "27.2421367, 32.9264288, 41.1736426, 53.093955, 70.5441739, 97.2034731, 145.89806, 239.897764", \
            "39.5599899, 47.115535, 57.9019906, 73.2283355, 95.1156499, 126.915965, 175.360026, 263.519714" \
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
            "0.310126068, 0.319201749, 0.327582615, 0.333972115, 0.338263574, 0.340896891, 0.341988113, 0.340662294", \
            "0.301162286, 0.309484283, 0.319010254, 0.327621507, 0.33407666, 0.338314763, 0.340483967, 0.33971537", \
            "0.297393385, 0.302464335, 0.310394513, 0.319707981, 0.328124043, 0.334384482, 0.338109221, 0.338494005", \
            "0.303198806, 0.303592399, 0.306756534, 0.313190649, 0.321480224, 0.329265224, 0.334760256, 0.336691705", \
            "0.325180043, 0.320211175, 0.316378937, 0.315657159, 0.319078236, 0.325188287, 0.331297464, 0.334682574", \
            "0.375949368, 0.364763668, 0.35217692, 0.340429079, 0.332502691, 0.330146914, 0.331995081, 0.334545797", \
            "0.479564738, 0.460843972, 0.437353889, 0.410717345, 0.384499285, 0.363406244, 0.350393745, 0.344231954", \
            "0.680657267, 0.652633448, 0.615431422, 0.5693895, 0.517153928, 0.464633823, 0.419571262, 0.387157294" \
          );
        }
        fall_power (power_template_8x8_1) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.72, 1.30424208, 2.36256583, 4.27966355, 7.75238511, 14.0430373, 25.4382224, 46.08");
          values ( \
            "-0.0754811747, -0.0674728124, -0.0606697227, -0.0557851529, -0.052618229, -0.0506590131, -0.0494247778, -0.0486331951", \
            "-0.0846556578, -0.0762354974, -0.0676762583, -0.0606416705, -0.0556970789, -0.0525350033, -0.0505836104, -0.0493551566", \
            "-0.0904591001, -0.0840602318, -0.0756486143, -0.0671324804, -0.0602268707, -0.0554116722, -0.0523510471, -0.0504581431", \
            "-0.0881714618, -0.0860053382, -0.0809152797, -0.0734391872, -0.0656483764, -0.0592744566, -0.0548338307, -0.0520084309", \
            "-0.0711051028, -0.0746188434, -0.0760125521, -0.0739401385, -0.0687969163, -0.0626545388, -0.0574485985, -0.0537574501", \
            "-0.0269184318, -0.0379072807, -0.0486229041, -0.056801931, -0.0605330405, -0.0599311777, -0.0570771281, -0.0540877028", \
            "0.0687749994, 0.0475554978, 0.0234049566, -0.00072120649, -0.0214203702, -0.0358631407, -0.0436624841, -0.0468894556", \
            "0.261078982, 0.226728714, 0.183665057, 0.135224741, 0.086558736, 0.0430305818, 0.00905547868, -0.0140834817" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.677978801;
      rise_capacitance : 0.677989267;
      fall_capacitance : 0.677968334;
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
      value : 30.8136805;
      when : "!A & !B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 32.2143023;
      when : "!A & B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 37.1164788;
      when : "A & !B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 17.3326953;
      when : "A & B";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 29.3692892;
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
            "5.80547145, 7.02909655, 9.20130008, 13.0822096, 20.0573512, 32.6462958, 55.402291, 96.5345157", \
            "6.96654974, 8.19220284, 10.3729113, 14.2666599, 21.2565853, 33.8588822, 56.6291874, 97.7919368", \
            "8.99618616, 10.3570599, 12.5409336, 16.441555, 23.444696, 36.0624073, 58.849777, 100.036777", \
            "11.8063522, 13.5855181, 16.3195851, 20.4242784, 27.4364588, 40.0687921, 62.8740838, 104.087633", \
            "15.6177218, 17.985775, 21.6110472, 26.9598348, 34.6982216, 47.3510741, 70.1763574, 111.419296", \
            "20.8021891, 23.9309599, 28.7626278, 35.9044935, 46.1123995, 60.5365516, 83.4205764, 124.699741", \
            "28.0622635, 32.1224532, 38.4611438, 47.9546759, 61.6164463, 80.7220523, 107.299613, 148.751164", \
            "38.581748, 43.8041348, 51.989011, 64.3763646, 82.4867701, 108.072311, 143.362217, 191.987368" \
          );
        }
        rise_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "7.02225283, 9.57787336, 14.3016875, 22.8809072, 38.4330753, 66.6093473, 117.646368, 210.087205", \
            "7.54393335, 9.96516056, 14.4898899, 22.9015355, 38.4335788, 66.6088611, 117.645306, 210.08654", \
            "8.98017066, 11.2067637, 15.4545148, 23.4971914, 38.5881859, 66.6097779, 117.644695, 210.085191", \
            "11.9136514, 14.1162286, 18.0115483, 25.5224474, 39.8935364, 67.0376235, 117.645731, 210.086406", \
            "16.0066505, 18.8914549, 23.3732497, 30.4280492, 43.8408903, 69.6454456, 118.594634, 210.085203", \
            "21.8027158, 25.5721569, 31.3191104, 39.9001089, 52.948761, 77.0706055, 123.565543, 211.991945", \
            "30.0295204, 34.9877727, 42.5362021, 53.651926, 69.7728161, 93.7419759, 137.279924, 221.24642", \
            "42.0159963, 48.4875513, 58.3778997, 72.9852743, 93.9694002, 123.835781, 167.621125, 246.345375" \
          );
        }
        cell_fall (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "5.35990274, 6.61262097, 8.84135895, 12.8328585, 20.0234588, 33.0198599, 56.5502562, 99.0985057", \
            "6.11313755, 7.37511796, 9.61622705, 13.6230656, 20.8272344, 33.8332669, 57.3631205, 99.9649283", \
            "7.11861393, 8.58290771, 10.9821052, 15.0050126, 22.2271153, 35.2486429, 58.7885984, 101.39645", \
            "8.50795751, 10.2579961, 13.0206406, 17.4483588, 24.7482529, 37.7923911, 61.3492008, 103.969738", \
            "10.1454795, 12.4237324, 15.861005, 21.0533068, 29.1497118, 42.3973346, 65.9838218, 108.623194", \
            "11.7605653, 14.8271068, 19.3710026, 25.9592529, 35.6068218, 50.3721408, 74.3742916, 117.053198", \
            "13.0215425, 17.1107504, 23.1822708, 31.9043033, 44.2448518, 61.9859194, 88.8390148, 132.307979", \
            "13.3396115, 18.7010067, 26.7209168, 38.3057987, 54.6233586, 77.3905446, 109.794233, 158.541168" \
          );
        }
        fall_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "6.27509085, 8.83292474, 13.5125042, 22.0122042, 37.4153173, 65.3196855, 115.867629, 207.431914", \
            "6.66586645, 9.13966894, 13.6957918, 22.0562208, 37.4152431, 65.3193345, 115.868103, 207.431257", \
            "7.66908175, 9.96362892, 14.3472502, 22.5235052, 37.6174864, 65.3201857, 115.867548, 207.433449", \
            "9.49798169, 11.9748846, 16.1040101, 23.8685487, 38.5303756, 65.7742144, 115.894256, 207.431509", \
            "12.5221577, 15.1704424, 19.6742555, 27.3491383, 41.2058537, 67.5595147, 116.768875, 207.513102", \
            "17.6640075, 20.6270973, 25.5527366, 33.7648711, 47.7525943, 72.6683786, 120.167968, 209.141571", \
            "25.987266, 29.4803642, 35.1547192, 44.3242582, 59.3211054, 84.5977779, 129.68271, 215.476864", \
            "38.4292472, 43.009792, 50.1319466, 61.0877478, 78.1689404, 105.575774, 151.34902, 232.972526" \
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
            "5.12298121, 6.40551608, 8.64435446, 12.5826696, 19.5988078, 32.2138256, 54.9860188, 96.1286863", \
            "6.25060428, 7.51431479, 9.75577963, 13.7179974, 20.765708, 33.4088346, 56.2054337, 97.3847551", \
            "8.00901318, 9.5639994, 11.8599764, 15.8254543, 22.8994265, 35.5758689, 58.404011, 99.6156752", \
            "10.3575989, 12.400604, 15.4104918, 19.7357066, 26.8173991, 39.5242476, 62.389492, 103.641953", \
            "13.5257128, 16.2492956, 20.2551716, 25.9618979, 34.0006816, 46.7285224, 69.6306829, 110.931798", \
            "17.8277613, 21.4261865, 26.7711444, 34.4102484, 45.0484848, 59.8133454, 82.7935789, 124.15274", \
            "23.8051579, 28.5057107, 35.5430315, 45.7267728, 60.0031564, 79.6048558, 106.554075, 148.118775", \
            "32.2765456, 38.4092645, 47.5992743, 60.9841451, 79.9982471, 106.333428, 142.191315, 191.219812" \
          );
        }
        rise_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "5.80080896, 8.38941185, 13.1261986, 21.7086889, 37.2568756, 65.4219464, 116.44358, 208.861735", \
            "6.41633426, 8.78147957, 13.2766319, 21.7090656, 37.256808, 65.4221979, 116.442083, 208.864203", \
            "8.03221469, 10.1416943, 14.2913867, 22.2821429, 37.3714927, 65.4218437, 116.441353, 208.865453", \
            "10.9703985, 13.2976644, 16.9866379, 24.365835, 38.6661265, 65.8066638, 116.442782, 208.864561", \
            "14.8125879, 17.8599531, 22.4788964, 29.4254348, 42.6818721, 68.4012334, 117.341291, 208.865615", \
            "20.3059072, 24.2967608, 30.2533254, 38.9892684, 51.9615607, 75.9028368, 122.300778, 210.715484", \
            "28.269204, 33.4823506, 41.292889, 52.6304497, 68.8915859, 92.7764162, 136.104956, 219.961668", \
            "40.1304199, 46.9098732, 57.0918566, 71.9522625, 93.1143177, 123.051218, 166.697692, 245.170278" \
          );
        }
        cell_fall (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "5.17178329, 6.46038033, 8.72457453, 12.7450651, 19.9547427, 32.960402, 56.4797082, 99.0451484", \
            "6.17421799, 7.46109651, 9.73723094, 13.7791596, 21.0107149, 34.0341242, 57.5694062, 100.160313", \
            "7.58075297, 9.22840464, 11.638605, 15.6911192, 22.9427391, 35.9869527, 59.53999, 102.149973", \
            "9.30053286, 11.4532939, 14.6360256, 19.2189488, 26.4845939, 39.5458332, 63.117413, 105.744961", \
            "11.3511798, 14.1809475, 18.3810233, 24.4065096, 32.9228748, 46.0409556, 69.622763, 112.262952", \
            "13.6739438, 17.3640487, 22.8854109, 30.8645913, 42.0836179, 57.7106403, 81.4678575, 124.107426", \
            "16.076219, 20.8724322, 28.0722011, 38.5587112, 53.4348926, 74.0902273, 102.614009, 145.64217", \
            "18.0657711, 24.3009094, 33.6666315, 47.3432616, 66.890142, 94.293601, 132.059159, 183.954495" \
          );
        }
        fall_transition (delay_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "6.2740702, 8.82095446, 13.5108607, 22.0122484, 37.4155777, 65.3194577, 115.86797, 207.431493", \
            "6.96600065, 9.2962461, 13.7212542, 22.0144251, 37.4155156, 65.3195776, 115.867204, 207.433053", \
            "8.65095037, 10.7517569, 14.8507834, 22.7172594, 37.5835659, 65.3199779, 115.867848, 207.434693", \
            "11.2158444, 13.9472008, 17.6421791, 24.9690661, 39.0549564, 65.8035577, 115.866374, 207.43355", \
            "14.5455867, 17.6837186, 22.6601475, 30.105073, 43.3351619, 68.6801492, 116.933492, 207.435173", \
            "19.7978098, 23.6145594, 29.5349301, 38.661799, 52.6254143, 76.6269599, 122.361451, 209.557553", \
            "27.8674533, 32.6727197, 39.9980891, 51.0431489, 67.7454581, 93.3599739, 136.939621, 219.61848", \
            "40.2361901, 46.4840104, 55.8259822, 69.6227615, 90.0166635, 120.479561, 167.100211, 246.201081" \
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
            "0.363059897, 0.36610727, 0.369381763, 0.372387402, 0.374786372, 0.376512618, 0.376572077, 0.371436901", \
            "0.356755063, 0.360005775, 0.364045782, 0.368192283, 0.371826566, 0.374533051, 0.375400505, 0.370815365", \
            "0.353381023, 0.355610729, 0.359114711, 0.363585453, 0.368146599, 0.371986757, 0.373937742, 0.370502669", \
            "0.356880094, 0.357030624, 0.358206068, 0.360938576, 0.364956799, 0.369284922, 0.37229255, 0.370387501", \
            "0.372896503, 0.370335877, 0.367735758, 0.366115426, 0.366500351, 0.368806906, 0.371602782, 0.371083227", \
            "0.411492209, 0.405729281, 0.398184598, 0.389785976, 0.382399758, 0.377820408, 0.376258504, 0.374890626", \
            "0.491497934, 0.482008564, 0.468425408, 0.45093361, 0.431348857, 0.412933896, 0.398837227, 0.389499576", \
            "0.647017894, 0.633402689, 0.612823196, 0.584099256, 0.547850375, 0.507413221, 0.468607796, 0.436875931" \
          );
        }
        fall_power (power_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "-0.0454310464, -0.0421685351, -0.039055916, -0.0365701971, -0.0348224504, -0.0336765195, -0.032915939, -0.0324417752", \
            "-0.0507100309, -0.0470835892, -0.0430882345, -0.0394802417, -0.0367316846, -0.0348725262, -0.0336801763, -0.0329153442", \
            "-0.0550815972, -0.0519749688, -0.0478869494, -0.0434788431, -0.0396205962, -0.0367575722, -0.034858797, -0.0336554895", \
            "-0.0560865388, -0.0542890832, -0.0513609301, -0.0473722149, -0.0430394732, -0.0392721959, -0.0365153154, -0.0347022757", \
            "-0.0490428091, -0.0493580102, -0.0489691764, -0.0473803897, -0.0445171283, -0.0410635382, -0.0379921739, -0.035725599", \
            "-0.0229622552, -0.0271384699, -0.0314877447, -0.0351132731, -0.0371744488, -0.0373825973, -0.0363321226, -0.0350112832", \
            "0.0445255494, 0.0337383732, 0.0206451458, 0.00681741082, -0.00584778248, -0.0158737733, -0.0226626651, -0.0266791414", \
            "0.190095989, 0.171021799, 0.145241167, 0.114240449, 0.0815183198, 0.0509513318, 0.0252629945, 0.00563332341" \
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
            "0.288370353, 0.297917458, 0.308042999, 0.31667075, 0.322858931, 0.326710757, 0.32774919, 0.32284209", \
            "0.277996778, 0.286424569, 0.297171046, 0.308089219, 0.317044895, 0.323187006, 0.325864875, 0.32201898", \
            "0.272172309, 0.277570527, 0.286263243, 0.297442783, 0.308589742, 0.317464249, 0.322523053, 0.320631354", \
            "0.274809888, 0.276338686, 0.280491378, 0.288338029, 0.298971945, 0.309730951, 0.317490961, 0.31839336", \
            "0.290725883, 0.288471937, 0.287022741, 0.288239905, 0.293717354, 0.302575168, 0.311613463, 0.31553652", \
            "0.328812633, 0.322767339, 0.315458485, 0.30828585, 0.30381691, 0.304426467, 0.309388591, 0.314032191", \
            "0.406631953, 0.396363396, 0.382535188, 0.365692313, 0.347891753, 0.332915812, 0.324345483, 0.321594355", \
            "0.556928347, 0.541739785, 0.520219774, 0.491856258, 0.457466927, 0.420266062, 0.386115985, 0.360696181" \
          );
        }
        fall_power (power_template_8x8_2) {
          index_1 ("5, 9.05723664, 16.4067071, 29.7198858, 53.8360077, 97.5210923, 176.654322, 320");
          index_2 ("0.36, 0.652121038, 1.18128291, 2.13983178, 3.87619255, 7.02151865, 12.7191112, 23.04");
          values ( \
            "-0.0561981549, -0.0502927623, -0.0445727314, -0.0399989964, -0.0368161906, -0.0347759217, -0.0334982558, -0.0327114409", \
            "-0.0637602244, -0.0578696208, -0.0511071567, -0.0448474541, -0.0400337045, -0.0367817126, -0.034727549, -0.0334548717", \
            "-0.0684118766, -0.0641563262, -0.0580186088, -0.0509902577, -0.0446225936, -0.0398223485, -0.0366280492, -0.0346222199", \
            "-0.0666645517, -0.0652506903, -0.0619122138, -0.0563940479, -0.0498030398, -0.0437954676, -0.0392914314, -0.0363034067", \
            "-0.053664312, -0.0557444185, -0.0568981479, -0.0559074278, -0.0522714851, -0.0470644421, -0.0420682836, -0.0382490993", \
            "-0.0203222085, -0.0268138708, -0.0339288245, -0.0402122096, -0.0439002044, -0.0440996516, -0.0417810549, -0.0388125741", \
            "0.051359823, 0.0390283356, 0.0236692674, 0.00684804304, -0.00907387246, -0.0215049074, -0.0289094952, -0.0320291282", \
            "0.194550995, 0.174962003, 0.148512212, 0.116348067, 0.0814830355, 0.0478533943, 0.0194327918, -0.00117606006" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.536234681;
      rise_capacitance : 0.540956963;
      fall_capacitance : 0.531512399;
      input_voltage : default_VDD_VSS_input;
    }
    pin (B) {
      direction : input;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      capacitance : 0.567997796;
      rise_capacitance : 0.568003759;
      fall_capacitance : 0.567991833;
      input_voltage : default_VDD_VSS_input;
    }
  }
}
