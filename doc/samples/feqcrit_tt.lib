/* Written by `feqcrit characterize feqcrit.toml --corner tt` from feqcrit's own ngspice runs. */
library ("feqcrit_tt") {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("KAPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_leakage_power_density : 0;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  lu_table_template ("feqcrit_10x10") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.753600;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.002428;
      rise_capacitance : 0.002433;
      fall_capacitance : 0.002422;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      max_capacitance : 0.1403430;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("feqcrit_10x10") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2023920, 0.2823110, 0.4665270, 0.6507430, 1.0753700, 1.5000000");
          index_2 ("0.0005000, 0.0008897, 0.0012794, 0.0022766, 0.0032737, 0.0058253, 0.0083768, 0.0214347, 0.0548471, 0.1403430");
          values ("0.0249029, 0.0280819, 0.0312030, 0.0390094, 0.0466567, 0.0658710, 0.0848545, 0.1810780, 0.4271180, 1.0562700", \
            "0.0302204, 0.0333220, 0.0363963, 0.0441722, 0.0518497, 0.0712081, 0.0903344, 0.1870080, 0.4325660, 1.0616100", \
            "0.0439636, 0.0469791, 0.0499451, 0.0575309, 0.0650976, 0.0843606, 0.1035100, 0.2005470, 0.4466940, 1.0745700", \
            "0.0682056, 0.0732465, 0.0778266, 0.0880886, 0.0969347, 0.1162980, 0.1352660, 0.2321780, 0.4788610, 1.1074800", \
            "0.0896991, 0.0964237, 0.1025220, 0.1161260, 0.1277770, 0.1524220, 0.1726810, 0.2691950, 0.5158820, 1.1451500", \
            "0.1078650, 0.1160020, 0.1233850, 0.1398520, 0.1539260, 0.1835660, 0.2078220, 0.3065320, 0.5530370, 1.1825800", \
            "0.1433510, 0.1540810, 0.1638610, 0.1857590, 0.2045170, 0.2439560, 0.2760500, 0.3932210, 0.6390810, 1.2686700", \
            "0.1741510, 0.1868840, 0.1985420, 0.2247940, 0.2473930, 0.2950540, 0.3338460, 0.4744770, 0.7255660, 1.3548100", \
            "0.2368300, 0.2530010, 0.2679090, 0.3018150, 0.3313220, 0.3942240, 0.4457740, 0.6324110, 0.9257700, 1.5539000", \
            "0.2935890, 0.3123360, 0.3296800, 0.3693640, 0.4041540, 0.4790110, 0.5408800, 0.7662120, 1.1174900, 1.7535700");
        }
        cell_fall ("feqcrit_10x10") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2023920, 0.2823110, 0.4665270, 0.6507430, 1.0753700, 1.5000000");
          index_2 ("0.0005000, 0.0008897, 0.0012794, 0.0022766, 0.0032737, 0.0058253, 0.0083768, 0.0214347, 0.0548471, 0.1403430");
          values ("0.0137087, 0.0150709, 0.0164041, 0.0197449, 0.0230271, 0.0313160, 0.0395348, 0.0813508, 0.1885450, 0.4630440", \
            "0.0182675, 0.0197365, 0.0210820, 0.0244606, 0.0277806, 0.0361426, 0.0444167, 0.0863882, 0.1931870, 0.4676660", \
            "0.0248291, 0.0272197, 0.0293987, 0.0342794, 0.0384842, 0.0474419, 0.0557398, 0.0978408, 0.2049420, 0.4784000", \
            "0.0321019, 0.0358985, 0.0393567, 0.0471131, 0.0537826, 0.0679139, 0.0795260, 0.1243280, 0.2315600, 0.5053510", \
            "0.0355526, 0.0405818, 0.0451592, 0.0554174, 0.0642335, 0.0828859, 0.0981794, 0.1544290, 0.2622260, 0.5361890", \
            "0.0365260, 0.0425878, 0.0481048, 0.0604628, 0.0710769, 0.0935173, 0.1118920, 0.1792570, 0.2929880, 0.5669530", \
            "0.0338856, 0.0419064, 0.0492097, 0.0655762, 0.0796345, 0.1093370, 0.1336260, 0.2223020, 0.3634060, 0.6377300", \
            "0.0274494, 0.0370825, 0.0458593, 0.0655444, 0.0824657, 0.1182350, 0.1474800, 0.2540650, 0.4227450, 0.7087580", \
            "0.0053128, 0.0179324, 0.0294557, 0.0553544, 0.0776641, 0.1249250, 0.1636180, 0.3045500, 0.5262860, 0.8729810", \
            "-0.0223791, -0.0073540, 0.0063747, 0.0373162, 0.0640247, 0.1207270, 0.1672380, 0.3368630, 0.6032340, 1.0171700");
        }
        rise_transition ("feqcrit_10x10") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2023920, 0.2823110, 0.4665270, 0.6507430, 1.0753700, 1.5000000");
          index_2 ("0.0005000, 0.0008897, 0.0012794, 0.0022766, 0.0032737, 0.0058253, 0.0083768, 0.0214347, 0.0548471, 0.1403430");
          values ("0.0201953, 0.0242867, 0.0283736, 0.0388411, 0.0493042, 0.0760765, 0.1028430, 0.2397960, 0.5903070, 1.4871300", \
            "0.0201972, 0.0242876, 0.0283770, 0.0388387, 0.0493057, 0.0760737, 0.1028420, 0.2398110, 0.5902850, 1.4871100", \
            "0.0235741, 0.0267854, 0.0301934, 0.0395052, 0.0493719, 0.0760681, 0.1028450, 0.2398210, 0.5902490, 1.4871100", \
            "0.0374575, 0.0408684, 0.0440404, 0.0509224, 0.0584190, 0.0803086, 0.1044580, 0.2398060, 0.5903000, 1.4869700", \
            "0.0504752, 0.0547489, 0.0586549, 0.0675420, 0.0754077, 0.0935487, 0.1142290, 0.2400020, 0.5903040, 1.4871000", \
            "0.0617963, 0.0669238, 0.0715665, 0.0819684, 0.0910111, 0.1108180, 0.1287620, 0.2442650, 0.5903080, 1.4871300", \
            "0.0836552, 0.0906139, 0.0968690, 0.1106740, 0.1223990, 0.1472340, 0.1680410, 0.2672190, 0.5904970, 1.4871000", \
            "0.1019040, 0.1104330, 0.1181190, 0.1350610, 0.1493430, 0.1790920, 0.2034500, 0.3008200, 0.5988660, 1.4870900", \
            "0.1371420, 0.1484200, 0.1587110, 0.1816780, 0.2011630, 0.2414350, 0.2736740, 0.3916370, 0.6483190, 1.4870800", \
            "0.1676620, 0.1809040, 0.1931090, 0.2207040, 0.2444260, 0.2938760, 0.3333960, 0.4740450, 0.7225860, 1.5001500");
        }
        fall_transition ("feqcrit_10x10") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2023920, 0.2823110, 0.4665270, 0.6507430, 1.0753700, 1.5000000");
          index_2 ("0.0005000, 0.0008897, 0.0012794, 0.0022766, 0.0032737, 0.0058253, 0.0083768, 0.0214347, 0.0548471, 0.1403430");
          values ("0.0080844, 0.0097312, 0.0113797, 0.0155916, 0.0197929, 0.0305916, 0.0413519, 0.0966031, 0.2377460, 0.5993460", \
            "0.0094550, 0.0107643, 0.0121367, 0.0159009, 0.0198748, 0.0305895, 0.0413695, 0.0965978, 0.2378160, 0.5992280", \
            "0.0154057, 0.0169465, 0.0183743, 0.0216622, 0.0245647, 0.0330770, 0.0425961, 0.0965972, 0.2378850, 0.5993620", \
            "0.0260943, 0.0283987, 0.0305045, 0.0352606, 0.0394166, 0.0484664, 0.0561345, 0.1003580, 0.2378840, 0.5990060", \
            "0.0362385, 0.0392542, 0.0419892, 0.0481147, 0.0534022, 0.0647801, 0.0743362, 0.1141790, 0.2390680, 0.5993980", \
            "0.0451742, 0.0487947, 0.0520718, 0.0593806, 0.0656599, 0.0790472, 0.0902065, 0.1330100, 0.2462280, 0.5992880", \
            "0.0632759, 0.0680629, 0.0723876, 0.0820044, 0.0902166, 0.1075760, 0.1218800, 0.1757470, 0.2770710, 0.6011960", \
            "0.0793740, 0.0851300, 0.0903314, 0.1018890, 0.1117470, 0.1325020, 0.1495130, 0.2128170, 0.3196510, 0.6147100", \
            "0.1124390, 0.1200230, 0.1268860, 0.1421520, 0.1551710, 0.1825110, 0.2047970, 0.2866250, 0.4209180, 0.6806910", \
            "0.1422960, 0.1513670, 0.1595970, 0.1779410, 0.1936010, 0.2264850, 0.2532470, 0.3508840, 0.5087130, 0.7743080");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
    area : 5.004800;
    pg_pin ("KAPWR") {
      pg_type : backup_power;
      voltage_name : "KAPWR";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.005502;
      rise_capacitance : 0.005501;
      fall_capacitance : 0.005504;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      max_capacitance : 0.4225110;
      max_transition : 1.5;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("feqcrit_10x10") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2023920, 0.2823110, 0.4665270, 0.6507430, 1.0753700, 1.5000000");
          index_2 ("0.0005000, 0.0015374, 0.0047271, 0.0096308, 0.0145346, 0.0296126, 0.0446905, 0.0910518, 0.1374130, 0.4225110");
          values ("0.0168918, 0.0198068, 0.0282124, 0.0405788, 0.0527478, 0.0898446, 0.1267780, 0.2401970, 0.3539830, 1.0534100", \
            "0.0226401, 0.0254483, 0.0338249, 0.0462920, 0.0585490, 0.0958118, 0.1328710, 0.2464600, 0.3598530, 1.0587900", \
            "0.0343631, 0.0382853, 0.0475148, 0.0598895, 0.0721685, 0.1095720, 0.1467410, 0.2605960, 0.3742190, 1.0718600", \
            "0.0527382, 0.0590869, 0.0740652, 0.0909537, 0.1043380, 0.1416280, 0.1788330, 0.2928660, 0.4066690, 1.1050000", \
            "0.0685520, 0.0771136, 0.0972701, 0.1197900, 0.1375040, 0.1789780, 0.2160920, 0.3301100, 0.4439620, 1.1428700", \
            "0.0816788, 0.0920778, 0.1166350, 0.1440340, 0.1654840, 0.2150780, 0.2535520, 0.3674450, 0.4812940, 1.1804800", \
            "0.1068660, 0.1206260, 0.1534800, 0.1903630, 0.2191920, 0.2852490, 0.3350900, 0.4538270, 0.5675580, 1.2668500", \
            "0.1283170, 0.1447050, 0.1842150, 0.2289730, 0.2640680, 0.3443490, 0.4045540, 0.5404720, 0.6540510, 1.3531400", \
            "0.1709570, 0.1919830, 0.2433980, 0.3026580, 0.3496090, 0.4575250, 0.5382490, 0.7182660, 0.8524590, 1.5522800", \
            "0.2086050, 0.2332030, 0.2938580, 0.3645650, 0.4210870, 0.5519970, 0.6502200, 0.8685100, 1.0298600, 1.7517300");
        }
        cell_fall ("feqcrit_10x10") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2023920, 0.2823110, 0.4665270, 0.6507430, 1.0753700, 1.5000000");
          index_2 ("0.0005000, 0.0015374, 0.0047271, 0.0096308, 0.0145346, 0.0296126, 0.0446905, 0.0910518, 0.1374130, 0.4225110");
          values ("0.0184693, 0.0215599, 0.0304740, 0.0435066, 0.0562833, 0.0951513, 0.1338410, 0.2526000, 0.3717190, 1.1029500", \
            "0.0224740, 0.0255408, 0.0345745, 0.0478256, 0.0607503, 0.0998610, 0.1386780, 0.2575630, 0.3764340, 1.1075200", \
            "0.0305579, 0.0347766, 0.0451073, 0.0583602, 0.0713859, 0.1107580, 0.1497330, 0.2689470, 0.3878600, 1.1182200", \
            "0.0405491, 0.0470775, 0.0630839, 0.0817563, 0.0968273, 0.1364000, 0.1754670, 0.2949300, 0.4140360, 1.1449000", \
            "0.0467471, 0.0552976, 0.0762060, 0.1005240, 0.1201190, 0.1665900, 0.2055720, 0.3250230, 0.4441920, 1.1754500", \
            "0.0503009, 0.0605252, 0.0855198, 0.1145510, 0.1379090, 0.1931940, 0.2360560, 0.3552910, 0.4744380, 1.2059100", \
            "0.0534534, 0.0667835, 0.0994456, 0.1374210, 0.1679440, 0.2400050, 0.2956750, 0.4256640, 0.5445350, 1.2759300", \
            "0.0528500, 0.0686636, 0.1075220, 0.1528330, 0.1892920, 0.2753130, 0.3416490, 0.4944300, 0.6151360, 1.3460200", \
            "0.0445788, 0.0648685, 0.1149840, 0.1738170, 0.2213540, 0.3337560, 0.4203870, 0.6192360, 0.7703840, 1.5080500", \
            "0.0312634, 0.0550626, 0.1140530, 0.1836590, 0.2401250, 0.3741090, 0.4775380, 0.7147360, 0.8946100, 1.6708100");
        }
        rise_transition ("feqcrit_10x10") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2023920, 0.2823110, 0.4665270, 0.6507430, 1.0753700, 1.5000000");
          index_2 ("0.0005000, 0.0015374, 0.0047271, 0.0096308, 0.0145346, 0.0296126, 0.0446905, 0.0910518, 0.1374130, 0.4225110");
          values ("0.0112000, 0.0148306, 0.0259977, 0.0431545, 0.0603070, 0.1130220, 0.1657390, 0.3278420, 0.4899580, 1.4868300", \
            "0.0116106, 0.0148443, 0.0259958, 0.0431536, 0.0603066, 0.1130350, 0.1657430, 0.3278660, 0.4899310, 1.4868000", \
            "0.0180793, 0.0202063, 0.0284140, 0.0436336, 0.0603047, 0.1130270, 0.1657580, 0.3278630, 0.4899570, 1.4868300", \
            "0.0294913, 0.0332744, 0.0427608, 0.0543045, 0.0672965, 0.1141450, 0.1657570, 0.3278640, 0.4899580, 1.4867100", \
            "0.0407593, 0.0456800, 0.0575324, 0.0716152, 0.0832628, 0.1229050, 0.1693680, 0.3278440, 0.4899250, 1.4867800", \
            "0.0505400, 0.0565577, 0.0707490, 0.0870684, 0.1005220, 0.1366680, 0.1786240, 0.3284000, 0.4899750, 1.4868300", \
            "0.0696600, 0.0779240, 0.0971821, 0.1185260, 0.1354700, 0.1765580, 0.2116550, 0.3424400, 0.4926350, 1.4868200", \
            "0.0860362, 0.0961527, 0.1199100, 0.1460010, 0.1663200, 0.2141100, 0.2523310, 0.3685190, 0.5070010, 1.4867700", \
            "0.1187150, 0.1320720, 0.1642590, 0.2000630, 0.2276290, 0.2902210, 0.3380430, 0.4530230, 0.5689920, 1.4867900", \
            "0.1478150, 0.1635540, 0.2022580, 0.2461870, 0.2802160, 0.3566750, 0.4137140, 0.5460330, 0.6540720, 1.5000800");
        }
        fall_transition ("feqcrit_10x10") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2023920, 0.2823110, 0.4665270, 0.6507430, 1.0753700, 1.5000000");
          index_2 ("0.0005000, 0.0015374, 0.0047271, 0.0096308, 0.0145346, 0.0296126, 0.0446905, 0.0910518, 0.1374130, 0.4225110");
          values ("0.0103657, 0.0138635, 0.0246452, 0.0412336, 0.0578242, 0.1088260, 0.1598420, 0.3166910, 0.4735470, 1.4379500", \
            "0.0106756, 0.0138826, 0.0246500, 0.0412300, 0.0578144, 0.1088250, 0.1598450, 0.3166560, 0.4735470, 1.4380300", \
            "0.0164074, 0.0193225, 0.0273138, 0.0419083, 0.0578182, 0.1088330, 0.1598400, 0.3166950, 0.4735490, 1.4379300", \
            "0.0273234, 0.0316253, 0.0421406, 0.0546019, 0.0667199, 0.1108370, 0.1598610, 0.3166900, 0.4734860, 1.4381000", \
            "0.0375571, 0.0431661, 0.0566219, 0.0723086, 0.0852159, 0.1224410, 0.1658760, 0.3166980, 0.4735170, 1.4380500", \
            "0.0464185, 0.0531588, 0.0691864, 0.0876114, 0.1025890, 0.1395820, 0.1782600, 0.3187620, 0.4735410, 1.4381000", \
            "0.0639967, 0.0728952, 0.0939768, 0.1178720, 0.1369890, 0.1828050, 0.2194160, 0.3397600, 0.4803040, 1.4379700", \
            "0.0793512, 0.0899878, 0.1152880, 0.1438940, 0.1666180, 0.2204040, 0.2627720, 0.3739510, 0.5019210, 1.4380100", \
            "0.1105300, 0.1242690, 0.1573450, 0.1949950, 0.2248090, 0.2944600, 0.3483000, 0.4753330, 0.5831780, 1.4402300", \
            "0.1385840, 0.1546990, 0.1938990, 0.2389350, 0.2747090, 0.3580070, 0.4218400, 0.5702400, 0.6866130, 1.4686500");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
    area : 6.256000;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.001616;
      rise_capacitance : 0.001618;
      fall_capacitance : 0.001614;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SLEEP") {
      direction : input;
      capacitance : 0.001623;
      rise_capacitance : 0.001626;
      fall_capacitance : 0.001619;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "A | SLEEP";
      max_capacitance : 0.1412150;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("feqcrit_10x10") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.3744190, 0.4665270, 0.6507430, 1.0753700, 1.5000000");
          index_2 ("0.0005000, 0.0008904, 0.0012807, 0.0022806, 0.0032805, 0.0058417, 0.0084028, 0.0215234, 0.0551310, 0.1412150");
          values ("0.0588254, 0.0621781, 0.0654389, 0.0735272, 0.0813862, 0.1010100, 0.1202780, 0.2175380, 0.4655340, 1.0996900", \
            "0.0637374, 0.0670820, 0.0703341, 0.0784030, 0.0862545, 0.1058870, 0.1251850, 0.2225100, 0.4702860, 1.1045500", \
            "0.0749560, 0.0782611, 0.0814777, 0.0894779, 0.0972831, 0.1168840, 0.1362120, 0.2337850, 0.4814660, 1.1146600", \
            "0.0965117, 0.0998593, 0.1031110, 0.1111430, 0.1189210, 0.1384460, 0.1577450, 0.2554860, 0.5037870, 1.1387100", \
            "0.1251430, 0.1286880, 0.1320680, 0.1402830, 0.1481550, 0.1677440, 0.1870680, 0.2849690, 0.5333440, 1.1671100", \
            "0.1357200, 0.1394160, 0.1429070, 0.1512900, 0.1592350, 0.1788440, 0.1981200, 0.2960230, 0.5444480, 1.1793500", \
            "0.1438210, 0.1476910, 0.1513100, 0.1598950, 0.1679400, 0.1876090, 0.2068560, 0.3046050, 0.5531750, 1.1878900", \
            "0.1549380, 0.1591980, 0.1631160, 0.1721930, 0.1805010, 0.2003900, 0.2196280, 0.3171270, 0.5658600, 1.2002300", \
            "0.1650090, 0.1701200, 0.1747700, 0.1852500, 0.1944260, 0.2152610, 0.2346910, 0.3318060, 0.5801310, 1.2148400", \
            "0.1626270, 0.1684590, 0.1737530, 0.1856020, 0.1958180, 0.2181000, 0.2380140, 0.3350140, 0.5829500, 1.2178300");
        }
        cell_fall ("feqcrit_10x10") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.3744190, 0.4665270, 0.6507430, 1.0753700, 1.5000000");
          index_2 ("0.0005000, 0.0008904, 0.0012807, 0.0022806, 0.0032805, 0.0058417, 0.0084028, 0.0215234, 0.0551310, 0.1412150");
          values ("0.1961150, 0.2004070, 0.2043470, 0.2132990, 0.2211270, 0.2381760, 0.2526870, 0.3111700, 0.4315420, 0.7112960", \
            "0.1980840, 0.2023660, 0.2062990, 0.2152410, 0.2230650, 0.2401190, 0.2546490, 0.3134540, 0.4326530, 0.7127650", \
            "0.2073900, 0.2116590, 0.2155800, 0.2244990, 0.2323060, 0.2493350, 0.2638590, 0.3227350, 0.4421530, 0.7212260", \
            "0.2348910, 0.2391570, 0.2430750, 0.2519840, 0.2597810, 0.2767880, 0.2912960, 0.3501940, 0.4698490, 0.7486230", \
            "0.3035530, 0.3078070, 0.3117120, 0.3205930, 0.3283660, 0.3453340, 0.3598270, 0.4187570, 0.5386070, 0.8184820", \
            "0.3435160, 0.3477740, 0.3516830, 0.3605700, 0.3683490, 0.3853300, 0.3998340, 0.4588180, 0.5787030, 0.8583050", \
            "0.3814190, 0.3858550, 0.3899130, 0.3990640, 0.4069990, 0.4241990, 0.4388230, 0.4980470, 0.6180630, 0.8977210", \
            "0.4484910, 0.4533150, 0.4577150, 0.4676020, 0.4761210, 0.4943560, 0.5096740, 0.5707670, 0.6916810, 0.9716500", \
            "0.5769770, 0.5825460, 0.5876270, 0.5990340, 0.6088190, 0.6294630, 0.6463670, 0.7110950, 0.8356250, 1.1175400", \
            "0.6851920, 0.6913240, 0.6969250, 0.7095130, 0.7203220, 0.7431010, 0.7616380, 0.8304120, 0.9574040, 1.2411000");
        }
        rise_transition ("feqcrit_10x10") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.3744190, 0.4665270, 0.6507430, 1.0753700, 1.5000000");
          index_2 ("0.0005000, 0.0008904, 0.0012807, 0.0022806, 0.0032805, 0.0058417, 0.0084028, 0.0215234, 0.0551310, 0.1412150");
          values ("0.0242995, 0.0281836, 0.0321030, 0.0422558, 0.0525382, 0.0791453, 0.1059190, 0.2434950, 0.5960410, 1.4990100", \
            "0.0243012, 0.0281891, 0.0321089, 0.0422655, 0.0525358, 0.0791466, 0.1059150, 0.2434970, 0.5960430, 1.4990300", \
            "0.0243497, 0.0282331, 0.0321502, 0.0422956, 0.0525647, 0.0791540, 0.1059140, 0.2434830, 0.5960400, 1.4989500", \
            "0.0255667, 0.0293205, 0.0331109, 0.0429951, 0.0530788, 0.0793719, 0.1059990, 0.2434970, 0.5960210, 1.4988600", \
            "0.0289216, 0.0323848, 0.0359177, 0.0452633, 0.0549436, 0.0806788, 0.1070900, 0.2439380, 0.5960440, 1.4989900", \
            "0.0310563, 0.0343588, 0.0377324, 0.0467114, 0.0561078, 0.0813392, 0.1074600, 0.2442090, 0.5961540, 1.4990500", \
            "0.0332217, 0.0364072, 0.0396476, 0.0482921, 0.0573846, 0.0821118, 0.1079320, 0.2444690, 0.5964320, 1.4989900", \
            "0.0374771, 0.0405365, 0.0436037, 0.0517043, 0.0602601, 0.0839081, 0.1090940, 0.2447020, 0.5967600, 1.4989300", \
            "0.0463488, 0.0495087, 0.0525175, 0.0600351, 0.0677295, 0.0891641, 0.1127030, 0.2454140, 0.5973180, 1.4995100", \
            "0.0540107, 0.0574384, 0.0606352, 0.0682278, 0.0755617, 0.0954242, 0.1174030, 0.2465010, 0.5974640, 1.4998900");
        }
        fall_transition ("feqcrit_10x10") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.3744190, 0.4665270, 0.6507430, 1.0753700, 1.5000000");
          index_2 ("0.0005000, 0.0008904, 0.0012807, 0.0022806, 0.0032805, 0.0058417, 0.0084028, 0.0215234, 0.0551310, 0.1412150");
          values ("0.0396566, 0.0422423, 0.0446544, 0.0503173, 0.0554990, 0.0675969, 0.0787927, 0.1313800, 0.2627060, 0.6151850", \
            "0.0396564, 0.0422420, 0.0446567, 0.0503172, 0.0554996, 0.0676043, 0.0787863, 0.1313210, 0.2626060, 0.6155780", \
            "0.0396567, 0.0422420, 0.0446568, 0.0503190, 0.0555019, 0.0676061, 0.0787998, 0.1313860, 0.2627050, 0.6153200", \
            "0.0396577, 0.0422436, 0.0446598, 0.0503262, 0.0555148, 0.0676247, 0.0788261, 0.1314000, 0.2627080, 0.6153320", \
            "0.0397128, 0.0423111, 0.0447382, 0.0504295, 0.0556345, 0.0677747, 0.0789688, 0.1314650, 0.2627040, 0.6155870", \
            "0.0403223, 0.0428807, 0.0452757, 0.0509089, 0.0560723, 0.0681347, 0.0792675, 0.1316540, 0.2626580, 0.6156180", \
            "0.0431549, 0.0455968, 0.0478741, 0.0532285, 0.0581527, 0.0697556, 0.0805799, 0.1323240, 0.2630630, 0.6156800", \
            "0.0489183, 0.0514579, 0.0537949, 0.0591759, 0.0640349, 0.0753861, 0.0859876, 0.1363260, 0.2647580, 0.6159680", \
            "0.0602565, 0.0630867, 0.0656723, 0.0715004, 0.0765627, 0.0877151, 0.0977203, 0.1458480, 0.2722790, 0.6186460", \
            "0.0694717, 0.0725501, 0.0753677, 0.0817132, 0.0871842, 0.0989316, 0.1089990, 0.1551590, 0.2776840, 0.6224230");
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("feqcrit_10x10") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.3744190, 0.4665270, 0.6507430, 1.0753700, 1.5000000");
          index_2 ("0.0005000, 0.0008904, 0.0012807, 0.0022806, 0.0032805, 0.0058417, 0.0084028, 0.0215234, 0.0551310, 0.1412150");
          values ("0.0626496, 0.0660051, 0.0692671, 0.0773591, 0.0852262, 0.1048780, 0.1241760, 0.2215200, 0.4692080, 1.1039600", \
            "0.0674592, 0.0708116, 0.0740695, 0.0821514, 0.0900102, 0.1096680, 0.1289910, 0.2263990, 0.4740460, 1.1086200", \
            "0.0787511, 0.0820709, 0.0852991, 0.0933160, 0.1011300, 0.1207430, 0.1400800, 0.2377520, 0.4856410, 1.1188600", \
            "0.1018070, 0.1051680, 0.1084110, 0.1164100, 0.1241860, 0.1437220, 0.1630350, 0.2608080, 0.5091960, 1.1420800", \
            "0.1336950, 0.1372100, 0.1405700, 0.1487590, 0.1566260, 0.1762280, 0.1955690, 0.2934860, 0.5419090, 1.1763600", \
            "0.1458250, 0.1494680, 0.1529220, 0.1612520, 0.1691780, 0.1887910, 0.2080850, 0.3060510, 0.5545340, 1.1897200", \
            "0.1553500, 0.1591400, 0.1627020, 0.1712010, 0.1792090, 0.1988640, 0.2181330, 0.3159590, 0.5646020, 1.1989700", \
            "0.1690640, 0.1731900, 0.1770050, 0.1859150, 0.1941370, 0.2139640, 0.2332150, 0.3308190, 0.5796360, 1.2146800", \
            "0.1843140, 0.1892130, 0.1936780, 0.2037920, 0.2127280, 0.2333040, 0.2526830, 0.3499250, 0.5984220, 1.2335700", \
            "0.1864430, 0.1920080, 0.1970650, 0.2084160, 0.2182490, 0.2399900, 0.2597280, 0.3568090, 0.6049600, 1.2400500");
        }
        cell_fall ("feqcrit_10x10") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.3744190, 0.4665270, 0.6507430, 1.0753700, 1.5000000");
          index_2 ("0.0005000, 0.0008904, 0.0012807, 0.0022806, 0.0032805, 0.0058417, 0.0084028, 0.0215234, 0.0551310, 0.1412150");
          values ("0.2105510, 0.2148900, 0.2188710, 0.2279140, 0.2358190, 0.2530240, 0.2676470, 0.3264540, 0.4471650, 0.7271140", \
            "0.2134990, 0.2178220, 0.2217930, 0.2308220, 0.2387190, 0.2559260, 0.2705700, 0.3297150, 0.4493640, 0.7296550", \
            "0.2232310, 0.2275370, 0.2314930, 0.2404950, 0.2483740, 0.2655570, 0.2802010, 0.3394660, 0.4593810, 0.7390740", \
            "0.2479710, 0.2522670, 0.2562140, 0.2651930, 0.2730530, 0.2901980, 0.3048210, 0.3640880, 0.4842410, 0.7638210", \
            "0.3064030, 0.3106770, 0.3146040, 0.3235360, 0.3313570, 0.3484360, 0.3630210, 0.4222540, 0.5424970, 0.8229310", \
            "0.3394990, 0.3438020, 0.3477500, 0.3567190, 0.3645630, 0.3816720, 0.3962750, 0.4555590, 0.5758140, 0.8559210", \
            "0.3699490, 0.3744320, 0.3785400, 0.3878480, 0.3959570, 0.4134440, 0.4282410, 0.4878670, 0.6082730, 0.8884320", \
            "0.4258640, 0.4305550, 0.4348510, 0.4445700, 0.4530210, 0.4712960, 0.4867390, 0.5483600, 0.6699650, 0.9504620", \
            "0.5391990, 0.5443390, 0.5490440, 0.5596660, 0.5688700, 0.5886410, 0.6052110, 0.6701730, 0.7954650, 1.0779800", \
            "0.6387120, 0.6442700, 0.6493560, 0.6608220, 0.6707320, 0.6919280, 0.7095640, 0.7776840, 0.9058400, 1.1899300");
        }
        rise_transition ("feqcrit_10x10") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.3744190, 0.4665270, 0.6507430, 1.0753700, 1.5000000");
          index_2 ("0.0005000, 0.0008904, 0.0012807, 0.0022806, 0.0032805, 0.0058417, 0.0084028, 0.0215234, 0.0551310, 0.1412150");
          values ("0.0245843, 0.0284698, 0.0323832, 0.0425229, 0.0527833, 0.0793590, 0.1061070, 0.2436330, 0.5961630, 1.4991500", \
            "0.0245821, 0.0284646, 0.0323815, 0.0425177, 0.0527827, 0.0793589, 0.1061120, 0.2436290, 0.5961500, 1.4991700", \
            "0.0245863, 0.0284736, 0.0323882, 0.0425301, 0.0527896, 0.0793580, 0.1061100, 0.2436430, 0.5961320, 1.4991200", \
            "0.0255026, 0.0292775, 0.0330899, 0.0430199, 0.0531378, 0.0794719, 0.1061450, 0.2436360, 0.5961660, 1.4990200", \
            "0.0284684, 0.0319906, 0.0355796, 0.0450389, 0.0548131, 0.0806727, 0.1071280, 0.2440170, 0.5961210, 1.4991700", \
            "0.0303441, 0.0337185, 0.0371607, 0.0462952, 0.0558134, 0.0812421, 0.1074520, 0.2443330, 0.5963060, 1.4990800", \
            "0.0322631, 0.0355176, 0.0388353, 0.0476637, 0.0569123, 0.0818911, 0.1078620, 0.2445540, 0.5965340, 1.4990100", \
            "0.0360635, 0.0391760, 0.0423129, 0.0506205, 0.0593745, 0.0834313, 0.1088470, 0.2448050, 0.5968650, 1.4992000", \
            "0.0441280, 0.0472594, 0.0502747, 0.0579341, 0.0658444, 0.0878714, 0.1118680, 0.2454030, 0.5974160, 1.4997400", \
            "0.0511070, 0.0544666, 0.0576197, 0.0652193, 0.0727111, 0.0931896, 0.1157790, 0.2463100, 0.5976740, 1.5001400");
        }
        fall_transition ("feqcrit_10x10") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.3744190, 0.4665270, 0.6507430, 1.0753700, 1.5000000");
          index_2 ("0.0005000, 0.0008904, 0.0012807, 0.0022806, 0.0032805, 0.0058417, 0.0084028, 0.0215234, 0.0551310, 0.1412150");
          values ("0.0396564, 0.0422416, 0.0446563, 0.0503163, 0.0554956, 0.0675840, 0.0787667, 0.1313280, 0.2627080, 0.6156010", \
            "0.0396570, 0.0422419, 0.0446549, 0.0503169, 0.0554975, 0.0675920, 0.0787681, 0.1313710, 0.2626480, 0.6153120", \
            "0.0396568, 0.0422425, 0.0446567, 0.0503178, 0.0554989, 0.0676025, 0.0787922, 0.1313550, 0.2626750, 0.6155830", \
            "0.0396569, 0.0422436, 0.0446579, 0.0503232, 0.0555096, 0.0676213, 0.0788097, 0.1313540, 0.2627180, 0.6156160", \
            "0.0397284, 0.0423247, 0.0447472, 0.0504319, 0.0556298, 0.0677427, 0.0789330, 0.1314390, 0.2627200, 0.6155930", \
            "0.0407652, 0.0432681, 0.0456176, 0.0511646, 0.0562757, 0.0682552, 0.0793511, 0.1316650, 0.2627730, 0.6156050", \
            "0.0429623, 0.0455500, 0.0479418, 0.0534750, 0.0584927, 0.0701762, 0.0810138, 0.1325360, 0.2630690, 0.6155560", \
            "0.0460227, 0.0486801, 0.0511471, 0.0568892, 0.0620952, 0.0741168, 0.0851601, 0.1364350, 0.2649830, 0.6157630", \
            "0.0529498, 0.0557504, 0.0583424, 0.0643299, 0.0697129, 0.0820012, 0.0931382, 0.1443610, 0.2719870, 0.6187350", \
            "0.0596461, 0.0625796, 0.0652885, 0.0715154, 0.0770621, 0.0895867, 0.1008110, 0.1517230, 0.2773040, 0.6223090");
        }
      }
    }
  }
}
