/* Written by WUDEL from its own ngspice runs at tt_025C_0v25; conventions (units, thresholds, derate) from sky130_fd_sc_hd__tt_025C_1v80.lib. */
library ("sky130_fd_sc_hd__inv_1__wudel_tt_025C_0v25") {
    define(def_sim_opt,library,string);
    define(default_arc_mode,library,string);
    define(default_constraint_arc_mode,library,string);
    define(driver_model,library,string);
    define(leakage_sim_opt,library,string);
    define(min_pulse_width_mode,library,string);
    define(simulator,library,string);
    define(switching_power_split_model,library,string);
    define(sim_opt,timing,string);
    define(violation_delay_degrade_pct,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 13252812.9950764589;
    default_output_pin_cap : 0.0000000000;
    default_arc_mode : "worst_edges";
    default_constraint_arc_mode : "worst";
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "tt_025C_0v25";
    operating_conditions ("tt_025C_0v25") {
        voltage : 0.2500000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_outputs_13_13") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    }
    lu_table_template ("del_1_13_13") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    }
    library_features("report_delay_calculation");
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 0.2500000000);
    voltage_map("LOWLVPWR", 0.2500000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 0.2500000000);
    voltage_map("VPWR", 0.2500000000);
    voltage_map("VPWRIN", 0.2500000000);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    min_pulse_width_mode : "max";
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 0.2500000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    simulation : "true";
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    switching_power_split_model : "true";
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 6.26691e-06;
            when : "!A";
        }
        leakage_power () {
            value : 2.75192e-06;
            when : "A";
        }
        area : 3.7536;
        cell_leakage_power : 4.509415e-06;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.001376613333;
            direction : "input";
            fall_capacitance : 0.001205973333;
            max_transition : 13252813;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.001547253333;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1812843;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                fall_power ("power_outputs_13_13") {
                    index_1("88352.08663, 134139.8487, 203656.8608, 309200.1431, 469440.2584, 712724.0019, 1082087.763, 1642870.827, 2494274.826, 3786912.68, 5749448.424, 8729052.748, 13252813");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("-3.466418666e-05, -4.430500382e-05, -6.027151796e-05, -8.655997103e-05, -0.0001297015489, -0.0002003981606, -0.0003158466119, -0.0005048107557, -0.0008134320605, -0.001317944844, -0.002142498111, -0.00348994458, -0.005691212838", \
                        "-3.519576946e-05, -4.478604086e-05, -6.073009226e-05, -8.699012398e-05, -0.0001301232432, -0.0002007210344, -0.0003162222067, -0.0005050841653, -0.0008137890523, -0.001318397563, -0.002142766386, -0.003490206181, -0.005692122148", \
                        "-3.563202714e-05, -4.532170197e-05, -6.127176185e-05, -8.753517053e-05, -0.0001306329942, -0.0002012488327, -0.0003168165834, -0.0005056579996, -0.0008143471564, -0.00131884818, -0.002143377927, -0.003490763816, -0.005692502687", \
                        "-3.597857631e-05, -4.576578504e-05, -6.180758748e-05, -8.814213703e-05, -0.0001313065607, -0.0002019933835, -0.0003174981619, -0.000506434719, -0.0008150827035, -0.001319605574, -0.002144166779, -0.003491574178, -0.005693298139", \
                        "-3.600385103e-05, -4.598956315e-05, -6.220977171e-05, -8.87065938e-05, -0.0001320742779, -0.0002028561626, -0.0003184936613, -0.0005074483747, -0.0008161961488, -0.001320777161, -0.002145324958, -0.003492723044, -0.005694530212", \
                        "-3.540910482e-05, -4.567648076e-05, -6.222937621e-05, -8.912004649e-05, -0.0001327685203, -0.0002038339927, -0.0003196804416, -0.0005088721797, -0.0008177809565, -0.001322413873, -0.002147057054, -0.003494524514, -0.005696401697", \
                        "-3.381399407e-05, -4.440927525e-05, -6.140909828e-05, -8.881577005e-05, -0.0001330064672, -0.0002046348773, -0.0003210940273, -0.0005106423636, -0.0008197857059, -0.001324731818, -0.00214948874, -0.003497048092, -0.005698936524", \
                        "-3.034251872e-05, -4.138676493e-05, -5.900558798e-05, -8.714438149e-05, -0.0001323199416, -0.0002048453564, -0.0003220880877, -0.0005125066832, -0.0008223810488, -0.001327790864, -0.002152896037, -0.003500690714, -0.005702759666", \
                        "-2.40744903e-05, -3.56557739e-05, -5.404675319e-05, -8.312561437e-05, -0.0001295630827, -0.0002034721813, -0.0003221798849, -0.0005140015813, -0.0008252466069, -0.001331610542, -0.002157514841, -0.0035057768, -0.005708266695", \
                        "-1.329300747e-05, -2.556463486e-05, -4.479738136e-05, -7.52160039e-05, -0.0001230927604, -0.0001991550195, -0.0003201028461, -0.0005142181274, -0.0008276308607, -0.001336154484, -0.002163543252, -0.003512933761, -0.005716098006", \
                        "4.312195975e-06, -8.537596094e-06, -2.892418925e-05, -6.081169546e-05, -0.0001107533339, -0.0001893074102, -0.0003134558851, -0.0005110797775, -0.0008281247575, -0.001339880901, -0.002170394579, -0.003522249868, -0.005727001569", \
                        "3.259232255e-05, 1.892610993e-05, -2.54447917e-06, -3.62355315e-05, -8.866650551e-05, -0.0001704936371, -0.0002987765152, -0.0005013105598, -0.0008237776868, -0.001341010014, -0.002176719224, -0.003533145543, -0.005741473235", \
                        "7.724819443e-05, 6.263368939e-05, 3.978393713e-05, 4.113063187e-06, -5.113170199e-05, -0.000136831972, -0.0002703570363, -0.0004794978854, -0.0008096271073, -0.001335318794, -0.002179302407, -0.003543587886, -0.005758799793");
                }
                rise_power ("power_outputs_13_13") {
                    index_1("88352.08663, 134139.8487, 203656.8608, 309200.1431, 469440.2584, 712724.0019, 1082087.763, 1642870.827, 2494274.826, 3786912.68, 5749448.424, 8729052.748, 13252813");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("8.095508738e-05, 9.14318503e-05, 0.0001082693083, 0.0001354071698, 0.0001792112037, 0.0002499767287, 0.000365407457, 0.0005532689963, 0.0008595883045, 0.001360507175, 0.002179276001, 0.003516650059, 0.005698717145", \
                        "8.02521648e-05, 9.060199819e-05, 0.0001073906177, 0.0001345284276, 0.0001783538865, 0.0002493700257, 0.0003647491228, 0.0005527666137, 0.0008594513393, 0.001360137112, 0.002178360648, 0.003516303731, 0.005698891203", \
                        "7.968377508e-05, 8.994211876e-05, 0.0001066521866, 0.0001336243443, 0.0001774415025, 0.000248492371, 0.0003640421346, 0.0005521427362, 0.0008590139733, 0.00136008791, 0.002178259828, 0.003513995846, 0.005698455507", \
                        "7.935899973e-05, 8.953587112e-05, 0.0001060221864, 0.0001328573577, 0.0001765665455, 0.0002475315206, 0.0003631604066, 0.0005513839727, 0.0008583700297, 0.001359517591, 0.002177793165, 0.00351441515, 0.00569688575", \
                        "7.958906905e-05, 8.947301255e-05, 0.0001057418845, 0.0001324218659, 0.0001758058785, 0.0002466178367, 0.0003620882177, 0.0005503518051, 0.0008574649051, 0.001358671759, 0.002177075391, 0.003513696602, 0.005696917906", \
                        "8.045000565e-05, 9.015481029e-05, 0.0001061471621, 0.0001324259541, 0.0001754355502, 0.0002458912708, 0.0003610791692, 0.0005492930707, 0.0008563459905, 0.001357593587, 0.002176148766, 0.003513225566, 0.005694459172", \
                        "8.249872293e-05, 9.200426656e-05, 0.0001075695616, 0.000133274681, 0.0001758390893, 0.0002458203143, 0.0003604923938, 0.0005482888392, 0.0008550285956, 0.001356230797, 0.002174883234, 0.00351223535, 0.005693873877", \
                        "8.642042339e-05, 9.551657557e-05, 0.0001105764878, 0.0001358229379, 0.0001775679127, 0.0002467145767, 0.0003606624118, 0.0005476232024, 0.0008538683586, 0.001354705111, 0.002173163419, 0.003510363215, 0.005691300336", \
                        "9.306127033e-05, 0.0001016941369, 0.0001163451006, 0.0001407230242, 0.000181712337, 0.0002496483814, 0.0003623037076, 0.0005480983601, 0.0008533060381, 0.001353304851, 0.002171204863, 0.003508113096, 0.005688344944", \
                        "0.0001042292226, 0.0001124333864, 0.0001263120098, 0.0001498743556, 0.0001895330122, 0.0002560419281, 0.00036688703, 0.0005508263352, 0.0008542760209, 0.001352676451, 0.002169335681, 0.003505406259, 0.005683430683", \
                        "0.0001223804174, 0.0001299032424, 0.0001429670477, 0.0001652726124, 0.000203519994, 0.0002681970692, 0.0003767890948, 0.0005578989753, 0.0008584697766, 0.001354219451, 0.002168551545, 0.003502874276, 0.005675953664", \
                        "0.0001512088459, 0.0001580824192, 0.0001700354446, 0.0001909291846, 0.0002272160434, 0.000289529526, 0.0003951277585, 0.0005727572091, 0.0008689116566, 0.001360372793, 0.002170759579, 0.003501691888, 0.00566221183", \
                        "0.0001963627484, 0.0002024342583, 0.0002132964206, 0.0002325261483, 0.0002663781352, 0.0003255394368, 0.0004275531225, 0.0006004004672, 0.0008909723684, 0.00137581227, 0.002179672781, 0.00350466225, 0.005623097437");
                }
                related_pin : "A";
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_13_13") {
                    index_1("88352.08663, 134139.8487, 203656.8608, 309200.1431, 469440.2584, 712724.0019, 1082087.763, 1642870.827, 2494274.826, 3786912.68, 5749448.424, 8729052.748, 13252813");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("68274.4, 72718.1, 78729.1, 88404.4, 104214, 130094, 172464, 241192, 352197, 535387, 830682, 1317750, 2111570", \
                        "89128.5, 96051.1, 104742, 115324, 131069, 156872, 199130, 268373, 380895, 562087, 862590, 1345270, 2141070", \
                        "113454, 124031, 137413, 153482, 171908, 197631, 239761, 308831, 422141, 605186, 902538, 1384960, 2185000", \
                        "139332, 155567, 176031, 200602, 228688, 259671, 301697, 370515, 483207, 668200, 966251, 1452730, 2244830", \
                        "162675, 187186, 218286, 255696, 298428, 345416, 395664, 464339, 576900, 761222, 1063140, 1548890, 2342400", \
                        "175773, 211902, 258260, 314479, 379230, 450698, 527004, 607211, 719346, 903143, 1204530, 1698210, 2497770", \
                        "165247, 217316, 285195, 368416, 465339, 573088, 688432, 809350, 936013, 1119510, 1419970, 1912410, 2714530", \
                        "111170, 183705, 279852, 400420, 542899, 703420, 877109, 1060050, 1248740, 1448440, 1748260, 2239370, 3044910", \
                        "-17540.7, 80111.8, 212221, 381315, 586215, 821611, 1079930, 1354650, 1639830, 1931670, 2247600, 2737510, 3540900", \
                        "-267061, -139723, 35492.4, 265472, 551180, 888116, 1266670, 1675270, 2103540, 2544510, 2992580, 3495520, 4296520", \
                        "-707251, -546011, -320341, -17990, 368183, 837287, 1378900, 1977220, 2614950, 3276980, 3953760, 4639000, 5447100", \
                        "-1444190, -1244850, -961855, -575422, -69451.4, 563183, 1317430, 2174330, 3108690, 4095170, 5112360, 6148180, 7193690", \
                        "-2639540, -2397300, -2049820, -1567420, -923101, -95404.5, 921913, 2117380, 3458740, 4907630, 6423800, 7981860, 9561290");
                }
                cell_rise ("del_1_13_13") {
                    index_1("88352.08663, 134139.8487, 203656.8608, 309200.1431, 469440.2584, 712724.0019, 1082087.763, 1642870.827, 2494274.826, 3786912.68, 5749448.424, 8729052.748, 13252813");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("210416, 248442, 309700, 408452, 568072, 826733, 1247280, 1932810, 3051220, 4878970, 7863810, 12744000, 20713000", \
                        "236287, 274031, 335042, 433693, 593379, 852397, 1273410, 1959410, 3078650, 4906230, 7892410, 12770900, 20745700", \
                        "277189, 314513, 375104, 473406, 632897, 891995, 1313480, 1999950, 3119620, 4948100, 7933820, 12810300, 20784300", \
                        "340977, 377772, 437783, 535522, 694594, 953447, 1374790, 2061710, 3182040, 5010840, 7997600, 12877200, 20847200", \
                        "439626, 475766, 535040, 631928, 790181, 1048380, 1469440, 2156580, 3276780, 5106090, 8093720, 12973100, 20943300", \
                        "591249, 626589, 684665, 780303, 937420, 1194600, 1614880, 2301290, 3422150, 5250960, 8239030, 13120000, 21093700", \
                        "802454, 851351, 914811, 1008660, 1163930, 1419290, 1837870, 2522870, 3642830, 5472950, 8460240, 13341300, 21316400", \
                        "1086400, 1155160, 1245710, 1358570, 1511480, 1764000, 2179950, 2862630, 3980570, 5809140, 8798100, 13678500, 21653200", \
                        "1471740, 1565170, 1690870, 1850380, 2042220, 2292430, 2704110, 3382910, 4497300, 6322900, 9309500, 14192300, 22165500", \
                        "2002790, 2125750, 2294170, 2513260, 2783150, 3098900, 3506960, 4179260, 5287820, 7108190, 10090300, 14969500, 22947700", \
                        "2746790, 2904220, 3123190, 3414320, 3782710, 4225960, 4733430, 5398070, 6496990, 8308610, 11283000, 16155700, 24128200", \
                        "3806750, 4002800, 4279870, 4655830, 5143560, 5747240, 6459180, 7262390, 8346700, 10143800, 13105300, 17966500, 25929200", \
                        "5338240, 5577800, 5920770, 6393740, 7020910, 7818850, 8789100, 9917460, 11175300, 12950000, 15889800, 20731700, 28677400");
                }
                fall_transition ("del_1_13_13") {
                    index_1("88352.08663, 134139.8487, 203656.8608, 309200.1431, 469440.2584, 712724.0019, 1082087.763, 1642870.827, 2494274.826, 3786912.68, 5749448.424, 8729052.748, 13252813");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("26844.4, 29780.8, 35829.7, 47547.8, 69236.5, 106693, 167945, 267991, 431493, 698679, 1135300, 1848690, 3014600", \
                        "41295.9, 42693.8, 45959.5, 54380.4, 72283.2, 106856, 167924, 267989, 431499, 698667, 1135170, 1848630, 3014620", \
                        "64374, 66364.5, 68762, 72384.1, 84334.5, 112355, 168181, 267951, 431448, 698624, 1135200, 1848760, 3014630", \
                        "99875.7, 102734, 106040, 109477, 114002, 131783, 176882, 268303, 431466, 698580, 1135140, 1848750, 3014390", \
                        "153506, 157896, 162734, 167731, 172467, 178339, 206681, 280716, 431634, 698668, 1135200, 1848740, 3014610", \
                        "232068, 239561, 247736, 255729, 262992, 268964, 277210, 324709, 448287, 698726, 1135360, 1848710, 3014640", \
                        "343075, 356787, 371548, 385995, 398493, 408474, 415979, 429635, 511370, 719131, 1135360, 1848550, 3014640", \
                        "494037, 518683, 546363, 573637, 597684, 616768, 630330, 639642, 664759, 807828, 1158720, 1848800, 3014630", \
                        "693737, 735573, 784498, 835844, 883061, 921681, 949628, 968005, 979269, 1029730, 1280980, 1873140, 3014690", \
                        "955098, 1020420, 1100740, 1190460, 1279680, 1356860, 1416210, 1456610, 1480840, 1495250, 1598400, 2038220, 3038390", \
                        "1299160, 1393580, 1515770, 1659830, 1814370, 1961240, 2082490, 2171330, 2228340, 2260920, 2278740, 2488590, 3254410", \
                        "1757650, 1887160, 2059940, 2275170, 2521970, 2775590, 3008180, 3192710, 3321940, 3402370, 3446190, 3475390, 3888840", \
                        "2382820, 2551230, 2783770, 3085090, 3449420, 3853090, 4256950, 4615420, 4891270, 5078280, 5186600, 5247180, 5310850");
                }
                rise_transition ("del_1_13_13") {
                    index_1("88352.08663, 134139.8487, 203656.8608, 309200.1431, 469440.2584, 712724.0019, 1082087.763, 1642870.827, 2494274.826, 3786912.68, 5749448.424, 8729052.748, 13252813");
                    index_2("0.0005, 0.0008170572, 0.001335165, 0.002181813, 0.003565333, 0.005826163, 0.009520618, 0.01555778, 0.0254232, 0.04154442, 0.06788835, 0.1109373, 0.1812843");
                    values("176686, 227002, 309222, 443578, 663132, 1021900, 1608190, 2566230, 4131790, 6690090, 10870600, 17702100, 28865600", \
                        "176683, 226998, 309219, 443577, 663131, 1021910, 1608180, 2566230, 4131790, 6690080, 10870600, 17702100, 28865600", \
                        "176666, 226990, 309213, 443574, 663125, 1021910, 1608180, 2566230, 4131790, 6690080, 10870600, 17702100, 28865600", \
                        "176653, 226970, 309202, 443562, 663121, 1021900, 1608180, 2566230, 4131790, 6690080, 10870600, 17702100, 28865600", \
                        "187086, 230658, 309152, 443527, 663085, 1021890, 1608180, 2566220, 4131780, 6690080, 10870600, 17702100, 28865600", \
                        "225182, 258545, 323257, 445068, 663080, 1021870, 1608160, 2566220, 4131780, 6690080, 10870600, 17702100, 28865600", \
                        "310320, 330445, 376957, 475112, 668001, 1021840, 1608150, 2566210, 4131780, 6690090, 10870600, 17702100, 28865600", \
                        "452562, 472446, 498684, 566019, 719782, 1030830, 1608110, 2566180, 4131770, 6690070, 10870600, 17702100, 28865600", \
                        "644618, 678769, 718217, 761457, 864316, 1111520, 1620630, 2566140, 4131710, 6690060, 10870600, 17702100, 28865600", \
                        "900481, 954923, 1021340, 1093570, 1166430, 1331870, 1738880, 2580390, 4131650, 6690010, 10870600, 17702100, 28865600", \
                        "1241250, 1322470, 1425210, 1545220, 1670000, 1789700, 2066320, 2745940, 4144450, 6689910, 10870500, 17702100, 28865600", \
                        "1700380, 1814010, 1963630, 2146320, 2351090, 2556210, 2750180, 3221970, 4367130, 6697800, 10870300, 17702000, 28865500", \
                        "2329670, 2480380, 2685440, 2947330, 3257330, 3593520, 3918130, 4234600, 5049770, 6984170, 10872500, 17701600, 28865300");
                }
            }
        }
    }
}
